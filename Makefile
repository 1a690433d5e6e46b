# olhv library: `make` builds the cells and updates the committed LEF, Liberty and Verilog, `make check` runs the tests.

PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
UV_VERSION := 0.13.15
IHP_GDSFACTORY := ihp-gdsfactory==2.0.1
TOOLS := .tools
UV := $(TOOLS)/bin/uv
VENV := .venv
PY := $(VENV)/bin/python
# stamps that name the pins, so that a changed pin rebuilds its environment
UV_DONE := $(TOOLS)/uv-$(UV_VERSION).done
VENV_DONE := $(VENV)/uv-$(UV_VERSION)-$(IHP_GDSFACTORY).done
export PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow

CELLS := $(sort $(basename $(notdir $(wildcard cells/*.cdl))))
# what the layout depends on; the characteriser and the timing views have their own lists below
SOURCES := $(wildcard olhvsynth/*.py olhvsynth/layout/*.py) olhvsynth/views/lef.py template/olhv.toml
BUILT_LEF := $(CELLS:%=build/lef/%.lef) build/lef/olhv_site.lef
CHARACTERISE := $(wildcard olhvsynth/characterise/*.py) olhvsynth/views/liberty.py template/timing.toml signoff/olhv.limits.toml
VERILOG := $(wildcard olhvsynth/views/verilog.py olhvsynth/views/liberty_read.py)
# the Liberty that the Verilog models take their delays from
TYPICAL_LIB := build/lib/olhv_tt_3p3V_25C.lib
JOBS ?= $(shell nproc)
LAYOUT_CASES := $(sort $(wildcard tests/cases/layout/*.cdl))
# benchmark netlists of the placer that the layout cases also build: several stages, Metal2, the largest
PLACER_CASES := $(patsubst %,tests/cases/placer/%.cdl,C04_AOI22 C10_MAJ3_AOI22 C12_CARRY2 C14_FA C16_AOI22_X4 C20_FA_MAJ3)
# signoff/cases.toml has no Verilog, Liberty or routed block, so only the drawn checks are run
CASE_CHECKS := lock,drc,abutment,lvs,pex,lef

.PHONY: all venv cells cases lef extract lib views block block-timing rule-change rule-sweep block-sim test signoff signoff-cases pending check bench clean distclean requirements

all: lef views

venv: $(VENV_DONE)

CHECK_PYTHON = $(PYTHON312) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' || \
    { echo "make: PYTHON312=$(PYTHON312) is not a Python 3.12 interpreter" >&2; exit 1; }

# uv in a virtual environment of its own, so that nothing is installed into the interpreter;
# the stamp comes last, so an interrupted install starts again from scratch
$(UV_DONE):
	@$(CHECK_PYTHON)
	rm -rf $(TOOLS)
	$(PYTHON312) -m venv $(TOOLS)
	$(TOOLS)/bin/python -m pip install -q --disable-pip-version-check uv==$(UV_VERSION)
	touch $@

# The machines set PYTHONDONTWRITEBYTECODE, so packages go in with their bytecode; otherwise
# every build compiles gdsfactory again. uv compiles only what it installs in that run, so
# compileall catches packages that an interrupted run left behind. aenum ships a Python 2
# module that it never imports on Python 3, which is the one file left out.
$(VENV_DONE): requirements.txt pyproject.toml $(UV_DONE)
	@$(CHECK_PYTHON)
	rm -f $(VENV)/*.done
	$(UV) venv --allow-existing -q -p $(PYTHON312) $(VENV)
	$(UV) pip sync --python $(PY) -q --compile-bytecode requirements.txt
	# ihp-gdsfactory pins older versions of its own dependencies, so it goes in without them
	$(UV) pip install --python $(PY) -q --compile-bytecode --no-deps $(IHP_GDSFACTORY)
	$(UV) pip install --python $(PY) -q --no-deps -e .
	$(PY) -m compileall -q -j 0 -x '/aenum/_py2\.py$$' $$($(PY) -c 'import sysconfig; print(sysconfig.get_path("purelib"))')
	touch $@

# a fresh clone's file times are arbitrary, so the pins are compiled again only on request
requirements: $(UV_DONE)
	$(UV) pip compile -q requirements.in -p $(PYTHON312) -o requirements.txt

# cells into build/: GDS and LEF
cells: build/cells.done

build/cells.done: $(VENV_DONE) $(SOURCES) $(wildcard cells/*.cdl cells/*.toml)
	mkdir -p build
	$(PY) -m olhvsynth $(CELLS:%=cells/%.cdl) --gds build/gds --lef build/lef > build/width.txt
	cat build/width.txt
	touch $@

# signoff's extraction, then the netlists that timing rests on: the same with the device models'
# own overlap and fringe capacitance, which Magic does not extract (doc/spec.md)
extract: build/extract.done

build/extract.done: build/cells.done olhvsynth/characterise/prelayout.py
	rm -rf build/extracted build/netlists
	signoff extract signoff/olhv.toml -D netlist=
	$(PY) -m olhvsynth.characterise.prelayout $(CELLS:%=build/extracted/%.spice) --out build/netlists
	touch $@

# Liberty at every corner and the Verilog models into build/
lib: build/verilog.done

# a run folder whose deck and netlist are unchanged keeps its results, so signoff's fault copies,
# which build with one worker, run only the decks that their patch changes
build/lib.done: build/extract.done $(CHARACTERISE)
	rm -rf build/lib
	$(PY) -m olhvsynth.characterise $(CELLS:%=cells/%.cdl) --extracted build/netlists --lef build/lef \
	    --runs build/characterise --lib build/lib --jobs $(JOBS)
	touch $@

build/verilog.done: build/lib.done $(VERILOG)
	rm -rf build/verilog
	$(PY) -m olhvsynth.views.verilog $(TYPICAL_LIB) --out build/verilog
	touch $@

# the routed block in build/block/: OpenROAD-flow-scripts on platform/olhv with the committed
# LEF and Liberty and the GDS of build/gds; the flow's log stays in build/block/flow.log
BLOCK_RESULTS := build/block/flow/results/olhv/olhv_block/base
# RULES=FILE takes the tap pitch from a copy of the rule table
RULES ?=
RULES_OPTION := $(if $(RULES),--rules $(RULES))
block: build/block.done

build/block.done: build/cells.done block/olhv_block.v block/olhv_block.sdc block/config.mk $(wildcard platform/olhv/* lef/*.lef lib/*.lib) olhvsynth/block/tap_pitch.py olhvsynth/block/taps.py
	rm -rf build/block
	mkdir -p build/block
	pitch=$$($(PY) -m olhvsynth.block.tap_pitch lef/TAP.lef $(RULES_OPTION)) && \
	    $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(CURDIR)/build/block/flow OLHV_TAP_PITCH=$$pitch NUM_CORES=$(JOBS) \
	    finish > build/block/flow.log 2>&1 || { tail -40 build/block/flow.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.def $(BLOCK_RESULTS)/6_final.v \
	    $(BLOCK_RESULTS)/6_final.spef build/block/
	$(PY) -m olhvsynth.block.taps build/block/6_final.def $(RULES_OPTION)
	touch $@

# the rule study's run in make check: every cell with Act_b grown by a quarter against the hand calculation and
# clean in the kit's decks run on that table, the control (the kit's layout fails against grown rules),
# and the block routed again with LU_a shortened by a quarter, whose rows must take more TAPs
RULE_CHANGE := build/rule_change
RULE_BLOCK := $(RULE_CHANGE)/block
rule-change: build/block.done
	$(PY) -m olhvsynth.studies.rule_change widths $(CELLS:%=cells/%.cdl) --folder $(RULE_CHANGE) --jobs $(JOBS)
	$(PY) -m olhvsynth.studies.rule_decks library $(RULE_CHANGE)/Act_b.json Act_b $(CELLS) \
	    --gds-dir $(RULE_CHANGE)/Act_b/gds --folder $(RULE_CHANGE)/decks --jobs $(JOBS)
	$(PY) -m olhvsynth.studies.rule_decks control --gds-dir build/gds --folder $(RULE_CHANGE)/control
	rm -rf $(RULE_BLOCK)
	mkdir -p $(RULE_BLOCK)
	table=$$($(PY) -m olhvsynth.studies.rule_change table --folder $(RULE_CHANGE)) && \
	    pitch=$$($(PY) -m olhvsynth.block.tap_pitch lef/TAP.lef --rules $$table) && \
	    $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(CURDIR)/$(RULE_BLOCK)/flow OLHV_TAP_PITCH=$$pitch NUM_CORES=$(JOBS) \
	    finish > $(RULE_BLOCK)/flow.log 2>&1 || { tail -40 $(RULE_BLOCK)/flow.log; exit 1; }
	$(PY) -m olhvsynth.block.taps $(RULE_BLOCK)/flow/results/olhv/olhv_block/base/6_final.def --rules $(RULE_CHANGE)/LU_a.json
	$(PY) -m olhvsynth.studies.rule_change taps build/block/6_final.def \
	    $(RULE_BLOCK)/flow/results/olhv/olhv_block/base/6_final.def --folder $(RULE_CHANGE)

# every rule the synthesiser reads, grown by a third and shrunk by a quarter: the library and the layout
# cases built with each copy, and the library run through the kit's decks on it; outside make check
rule-sweep: $(VENV_DONE)
	$(PY) -m olhvsynth.studies.rule_sweep --cells $(CELLS:%=cells/%.cdl) --cases $(LAYOUT_CASES) $(PLACER_CASES) \
	    --folder build/rule_sweep --jobs $(JOBS)

# setup and hold of the routed block at ss and ff, with its extracted parasitics, and the stages
# of the worst paths recomputed from the Liberty
block-timing: build/block.done
	$(PY) -m olhvsynth.block.timing build/block --lib-dir lib --sdc block/olhv_block.sdc
	$(PY) -m olhvsynth.block.path_check build/block --lib-dir lib --sdc block/olhv_block.sdc

# the structural block, or with BLOCK_NETLIST=build/block/6_final.v the routed one, against its
# behavioural model in Icarus Verilog with the cells' specify delays
BLOCK_NETLIST ?= block/olhv_block.v
block-sim:
	mkdir -p build/block_sim
	iverilog -g2012 -gspecify -o build/block_sim/tb.vvp $(wildcard verilog/*.v) $(BLOCK_NETLIST) \
	    block/olhv_block_model.v block/olhv_block_tb.v
	vvp -n build/block_sim/tb.vvp

# layout cases into build/cases/: every netlist of tests/cases/layout, TAP and the arrays of tests/cases/arrays
cases: build/cases.done

build/cases.done: $(VENV_DONE) $(SOURCES) $(LAYOUT_CASES) $(PLACER_CASES) $(PLACER_CASES:.cdl=.toml) $(wildcard tests/cases/layout/*.toml tests/cases/arrays/*) cells/TAP.cdl cells/TAP.toml
	rm -rf build/cases
	mkdir -p build/cases
	$(PY) -m olhvsynth $(LAYOUT_CASES) $(PLACER_CASES) cells/TAP.cdl --gds build/cases/gds --lef build/cases/lef
	$(PY) tests/cases/arrays/arrays.py build/cases/gds build/cases/lef/olhv_site.lef
	touch $@

# committed views
lef: cells
	mkdir -p lef
	cp $(BUILT_LEF) lef/

views: lib
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

test: lib
	$(PY) -m pytest -q

signoff: lib block
	signoff run signoff/olhv.toml

signoff-cases: cases
	signoff run signoff/cases.toml --only $(CASE_CHECKS)

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending | sed '/^$$/d'

# each step's time goes to the log, for the budget in doc/spec.md
check:
	@for step in venv cells extract lib block block-timing rule-change signoff signoff-cases test pending; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$step || exit 1; \
	    echo "check: $$step took $$(( $$(date +%s) - start )) s"; \
	done

# placer benchmark on one core, for doc/spec.md; not part of check
bench: venv
	$(PY) -m olhvsynth.studies.placer_benchmark

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV) $(TOOLS)
