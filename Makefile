# jigsaw-counter-lib: views, tests and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAGE := scripts/stage
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.toml))))
LOGIC_CELLS := $(sort $(basename $(notdir $(shell grep -l '^\[logic\]' cells/*.toml))))
ONEHOT_CELLS := $(sort $(basename $(notdir $(shell grep -l '^\[onehot\]' cells/*.toml))))
SIGNOFF_CONFIG := signoff/jigsaw.toml
CORNERS := tt ss ff
# FS.1 and the 1-hot groups are judged at tt and ss
JUDGED := $(filter tt ss,$(CORNERS))
comma := ,
space := $(subst ,, )
listed = $(subst $(space),$(comma),$(strip $(1)))

.PHONY: all venv views extract dc sides lib leakage fullswing onehot update-views compare unit signoff test clean

all: lib

# LOCAL ENVIRONMENT
$(VENV)/installed: pyproject.toml
	$(STAGE) venv sh -c '$(PYTHON) -m venv $(VENV) && $(PY) -m pip install --quiet --no-cache-dir --disable-pip-version-check $$($(PYTHON) scripts/dependencies.py pyproject.toml)'
	touch $@

venv: $(VENV)/installed

# VIEWS
views: venv
	$(STAGE) generator $(PY) -m jigsaw.build $(CELLS)

# EXTRACTION AND CHARACTERISATION
extract: views
	$(STAGE) extraction sh -c 'for cell in $(CELLS); do signoff extract $(SIGNOFF_CONFIG) $$cell || exit 1; done'

# every legal input state of every cell at every corner, solved once
dc: extract
	$(STAGE) dc-states $(PY) -m jigsaw.dc $(CELLS) --corners $(call listed,$(CORNERS)) --out build/dc

# the side-state search and the grid, run when a netlist changes and not in CI; commit sides/
sides: dc
	$(STAGE) sides $(PY) -m jigsaw.search $(filter $(CELLS),$(LOGIC_CELLS)) --corners $(call listed,$(CORNERS)) --out sides
	$(PY) -m jigsaw.sides sides/*.toml --doc doc/sides.md

lib: dc
	$(STAGE) characterise $(PY) -m jigsaw.characterise $(CELLS) --corners $(call listed,$(CORNERS))

fullswing: dc
	$(STAGE) full-swing $(PY) -m jigsaw.fullswing $(filter $(CELLS),$(LOGIC_CELLS)) --corners $(call listed,$(JUDGED)) --out build/fullswing

leakage: dc
	$(STAGE) leakage $(PY) -m jigsaw.characterise $(filter $(CELLS),$(LOGIC_CELLS)) --corners tt --leakage-only

onehot: dc
	$(STAGE) one-hot $(PY) -m jigsaw.onehot $(filter $(CELLS),$(ONEHOT_CELLS)) --corners $(call listed,$(JUDGED)) --out build/onehot

update-views: lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

compare: extract
	$(STAGE) compare $(PY) -m jigsaw.compare --out build/compare --doc doc/compare.md

# TESTS AND SIGN-OFF
unit: lib fullswing onehot
	$(STAGE) unit-tests $(PY) -m pytest -q tests

signoff: lib
	$(STAGE) signoff signoff run $(SIGNOFF_CONFIG)

test: unit signoff

clean:
	rm -rf build
