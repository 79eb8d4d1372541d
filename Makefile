# Set-up, the main job and the tests. The package is imported from this checkout.

PYTHON ?= python3
VENV := build/venv
RUN := PYTHONPATH=$(CURDIR) $(VENV)/bin/python

STUDY_CELLS := $(addprefix sky130_fd_sc_hd__,inv_1 inv_2 inv_4 nand2_1 nor2_1)

.PHONY: all setup extract extract-studies characterise studies test

all: characterise

# Only the dependencies stay installed, so that every run imports this checkout.
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet ".[test]"
	$(VENV)/bin/pip uninstall --quiet --yes ecglitchwatch
	rm -rf build/lib *.egg-info
	touch $@

setup: $(VENV)/.done

extract: setup
	signoff extract signoff/hd.toml

characterise: extract
	$(RUN) -m ecglitchwatch characterise $(ARGS)

# kit cells that the studies characterise beside the library's own
extract-studies: setup
	signoff extract signoff/hd.toml $(STUDY_CELLS) --out build/signoff/extract-studies

studies: extract extract-studies
	$(RUN) -m ecglitchwatch study tau-beta $(ARGS)
	$(RUN) -m ecglitchwatch study table-1 $(ARGS)

test: extract extract-studies
	$(RUN) -m pytest -q tests
