# Set-up, the main job and the tests. The package is imported from this checkout.

PYTHON ?= python3
VENV := build/venv
RUN := PYTHONPATH=$(CURDIR) $(VENV)/bin/python

STUDY_CELLS := $(addprefix sky130_fd_sc_hd__,inv_1 inv_2 inv_4 nand2_1 nor2_1)

# the kit of make, make extract and make signoff (make KIT=sky130_fd_sc_hdll); its short name names its configuration
KIT ?= sky130_fd_sc_hd
SHORT_sky130_fd_sc_hd := hd
SHORT_sky130_fd_sc_hdll := hdll
SHORT_sg13g2_stdcell := sg13g2
SHORT = $(or $(SHORT_$(KIT)),$(error unknown KIT $(KIT) (known: sky130_fd_sc_hd sky130_fd_sc_hdll sg13g2_stdcell)))

.PHONY: all setup extract extract-kits extract-studies extract-receivers characterise signoff studies test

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
	signoff extract signoff/$(SHORT).toml

# the netlists of every kit's library, which the tests read
extract-kits: setup
	signoff extract signoff/hd.toml
	signoff extract signoff/hdll.toml
	signoff extract signoff/sg13g2.toml

# each kit's receiver, the gate behind every struck output of a run with --receiver
extract-receivers: setup
	signoff extract signoff/hd.toml sky130_fd_sc_hd__inv_1 --out build/signoff/extract-receivers-hd
	signoff extract signoff/hdll.toml sky130_fd_sc_hdll__inv_1 --out build/signoff/extract-receivers-hdll
	signoff extract signoff/sg13g2.toml sg13g2_inv_1 --out build/signoff/extract-receivers-sg13g2

characterise: extract extract-receivers
	$(RUN) -m ecglitchwatch characterise --kit $(KIT) $(ARGS)

# sign-off of the kit's libraries that the last characterise wrote under its run folder
signoff:
	signoff run signoff/$(SHORT).toml

# kit cells that the studies characterise beside the library's own
extract-studies: setup
	signoff extract signoff/hd.toml $(STUDY_CELLS) --out build/signoff/extract-studies

studies: extract extract-studies
	$(RUN) -m ecglitchwatch study tau-beta $(ARGS)
	$(RUN) -m ecglitchwatch study table-1 $(ARGS)

test: extract-kits extract-studies extract-receivers
	$(RUN) -m pytest -q tests
