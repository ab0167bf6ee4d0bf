# jigsaw-counter-lib: views, tests and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAGE := scripts/stage
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.toml))))
SIGNOFF_CONFIG := signoff/jigsaw.toml

.PHONY: all venv views update-views unit signoff test clean

all: views

# LOCAL ENVIRONMENT
$(VENV)/installed: pyproject.toml
	$(STAGE) venv sh -c '$(PYTHON) -m venv $(VENV) && $(PY) -m pip install --quiet --no-cache-dir --disable-pip-version-check $$($(PYTHON) scripts/dependencies.py pyproject.toml)'
	touch $@

venv: $(VENV)/installed

# VIEWS
views: venv
	$(STAGE) generator $(PY) -m jigsaw.build $(CELLS)

update-views: views
	cp build/lef/*.lef lef/

# TESTS AND SIGN-OFF
unit: views
	$(STAGE) unit-tests $(PY) -m pytest -q tests

signoff: views
	$(STAGE) signoff signoff run $(SIGNOFF_CONFIG)

test: unit signoff

clean:
	rm -rf build
