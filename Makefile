# Set-up, the main job and the tests. The package is imported from this checkout.

PYTHON ?= python3
VENV := build/venv
RUN := PYTHONPATH=$(CURDIR) $(VENV)/bin/python

.PHONY: all setup extract characterise test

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

test: extract
	$(RUN) -m pytest -q tests
