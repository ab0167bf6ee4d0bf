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

# PLATFORM AND DESIGN OF THE BLOCK FLOW
ROOT := $(CURDIR)
PLATFORM_DIR := $(ROOT)/platform/jigsaw_hv
DESIGN_CONFIG ?= $(ROOT)/block/config.mk
include $(PLATFORM_DIR)/config.mk
include $(DESIGN_CONFIG)
BLOCK_OUT := $(ROOT)/build/block/$(DESIGN_NAME)
export ROOT PLATFORM_DIR BLOCK_OUT

.PHONY: all venv views extract dc sides grids pin-capacitance options lib leakage fullswing onehot update-views compare mapping qcrit-screen datasheets flow block \
	bench-rtl block-checked update-block unit signoff test clean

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

# the grids of the committed side states chosen again at every corner, where only the simulator settings or the
# grid rules changed; outside CI, commit sides/
grids: dc
	$(STAGE) grids $(PY) -m jigsaw.search $(filter $(CELLS),$(LOGIC_CELLS)) --regrid --corners $(call listed,$(CORNERS)) --out sides
	$(PY) -m jigsaw.sides sides/*.toml --doc doc/sides.md

# the side states that draw the most charge on each pin searched again for the committed records, where only the
# capacitance search changed; outside CI, commit sides/
pin-capacitance: dc
	$(STAGE) pin-capacitance $(PY) -m jigsaw.search $(filter $(CELLS),$(LOGIC_CELLS)) --capacitance-only --corners $(call listed,$(CORNERS)) --out sides
	$(PY) -m jigsaw.sides sides/*.toml --doc doc/sides.md

# the transient options against the present ones on a fixed set of arcs, outside CI; see doc/characterisation.md
OPTION_TRIALS ?= max_step=1 max_step=2 trtol=7 method=gear sized=1 reltol=0.001
options: dc
	$(PY) -m jigsaw.options BPC51_X1 CMP42_X1 --corners tt,ss $(addprefix --trial ,$(OPTION_TRIALS)) --run build/options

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

# the mapping of bpm6x6 onto our cells, proven over every operand pair; see doc/bpm6x6.md
mapping: venv
	$(STAGE) mapping $(PY) -m jigsaw.mapping block/bpm6x6_mapping.toml

# the critical-charge screen and bisection of every node at tt, run when a netlist changes and not in CI; commit
# qcrit/, whose brackets signoff strikes again
qcrit-screen: dc
	$(STAGE) qcrit-screen $(PY) -m jigsaw.qcrit screen $(filter $(CELLS),$(LOGIC_CELLS)) --out qcrit

# the datasheet of every cell from the committed Liberty and LEF, the DC tables, the HR.2 reports and qcrit/;
# commit doc/datasheet
datasheets: dc
	$(PY) -m jigsaw.datasheet $(CELLS) --out doc/datasheet

# BLOCK FLOW
# Yosys links the netlist, OpenROAD places, routes and extracts it, KLayout streams the GDS and OpenSTA
# times it at three corners. Another design runs with DESIGN_CONFIG=path/config.mk.
flow: venv
	rm -rf $(BLOCK_OUT) && mkdir -p $(BLOCK_OUT)
	$(PY) -m jigsaw.platform $(KIT_TECH_LEF) --out $(TECH_LEF)
	yosys -q -l $(BLOCK_OUT)/synth.log -c flow/synth.tcl
	openroad -threads 1 -no_init -exit -log $(BLOCK_OUT)/flow.log flow/place_route.tcl > /dev/null
	$(PY) -m jigsaw.block stream --design $(DESIGN_NAME) --def $(BLOCK_OUT)/$(DESIGN_NAME).def \
		--lef $(TECH_LEF) $(SC_LEF) --gds $(GDS_FILES) --map $(GDS_LAYER_MAP) --out $(BLOCK_OUT)/$(DESIGN_NAME).gds
	sta -no_init -exit flow/sta.tcl > $(BLOCK_OUT)/sta.log 2>&1

# CENTRAL BLOCK
# the flow, then the Icarus bench on the netlist before and after routing, and the two committed reports;
# the bench of the structural netlist runs beside the flow
BENCH_OUT := $(ROOT)/build/block/bench

block: views
	$(STAGE) block $(MAKE) --no-print-directory block-checked

BENCH = iverilog -g2012 -gspecify -o $(BENCH_OUT)/$(1).vvp block/tb_central_block.v $(2) $(wildcard verilog/*.v) \
	&& vvp -n $(BENCH_OUT)/$(1).vvp > $(BENCH_OUT)/$(1).txt

bench-rtl:
	mkdir -p $(BENCH_OUT) && rm -f $(BENCH_OUT)/rtl.*
	$(call BENCH,rtl,$(VERILOG_FILES))

block-checked:
	$(MAKE) --no-print-directory -j2 bench-rtl flow
	rm -f $(BENCH_OUT)/routed.*
	$(call BENCH,routed,$(BLOCK_OUT)/$(DESIGN_NAME).routed.v)
	$(PY) -m jigsaw.block report --flow-log $(BLOCK_OUT)/flow.log --sta-log $(BLOCK_OUT)/sta.log \
		--bench "structural netlist" $(BENCH_OUT)/rtl.txt --bench "routed netlist" $(BENCH_OUT)/routed.txt \
		--die "$(DIE_AREA)" --core "$(CORE_AREA)" --out $(BLOCK_OUT)/report.md
	diff -u block/report.md $(BLOCK_OUT)/report.md
	diff -u block/timing.rpt $(BLOCK_OUT)/timing.rpt

# after a change of the block or of a cell; commit the two reports
update-block:
	-$(MAKE) --no-print-directory block
	cp $(BLOCK_OUT)/report.md $(BLOCK_OUT)/timing.rpt block/

# TESTS AND SIGN-OFF
# one pytest worker a core that this process may run on, each test in its own tmp_path; the tests of a module
# run in one worker, so that its fixtures are made once, and the modules go out in the order of
# tests/conftest.py; no cache is written into the repository
UNIT_WORKERS ?= $(shell nproc)

unit: lib fullswing onehot block
	$(STAGE) unit-tests $(PY) -m pytest -q -rx -p no:cacheprovider -n $(UNIT_WORKERS) --dist loadscope --no-loadscope-reorder tests

signoff: lib block
	$(STAGE) signoff signoff run $(SIGNOFF_CONFIG)

test: mapping unit signoff

clean:
	rm -rf build
