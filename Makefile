# ------------------------------------------------------------------------------
# Makefile   JESCA netlists, co-simulation build, benches and tests
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := jesca_bias jesca_opamp jesca_trimdac jesca_capnet jesca_clkgen
CONFIG   := signoff/jesca.toml
MAGICRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS  := jesca_opamp jesca_trimdac

.PHONY: all netlists cosim layout tt test clean tools crossings kit-rules

all: netlists cosim layout

tools:
	@for tool in xschem ngspice verilator magic signoff python3; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# ---------------------------------------------------------------- netlists
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: cells/%.sch
	@command -v xschem >/dev/null || { echo "missing tool: xschem"; exit 1; }
	@test -f $(XSCHEMRC) || { echo "missing xschemrc: $(XSCHEMRC)"; exit 1; }
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------- co-simulation
# The trim logic runs inside ngspice through d_cosim and a Verilator library.
# Verilator is used, not Icarus, because the Icarus shim hangs on a second
# analysis in one ngspice process and prints time-reversal errors at start-up.
TRIM_SOURCES := bench/jesca_trim_cosim.sv rtl/jesca_trim.sv
TRIM_VL_PARAMS ?=

cosim: build/trim_cosim_vl.so

# vlnggen names its library after the first *.v argument, so .sv sources give a bare ".so"
build/trim_cosim_vl.so: $(TRIM_SOURCES)
	@for tool in verilator ngspice; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@rm -rf build/trim_vl && mkdir -p build/trim_vl
	cd build/trim_vl && ngspice vlnggen -- --timing -Wno-fatal --top-module jesca_trim_cosim \
	  $(TRIM_VL_PARAMS) $(addprefix ../../,$(TRIM_SOURCES)) > vlnggen.log 2>&1
	@test -f build/trim_vl/.so || { cat build/trim_vl/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv build/trim_vl/.so $@

# ---------------------------------------------------------------- layout
# Each script runs in a folder of its own under build/layout and writes CELL.gds
# there; Magic's subcells stay beside it and nothing of it is committed.
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@command -v magic >/dev/null || { echo "missing tool: magic"; exit 1; }
	@test -f $(MAGICRC) || { echo "missing magicrc: $(MAGICRC)"; exit 1; }
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; echo "magic failed on $<"; exit 1; }
	@test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "$< wrote no $*.gds"; exit 1; }
	cp build/layout/$*/$*.gds $@

# ---------------------------------------------------------------- runs
# The main bench prints its figures and passes whenever it ran; a row that
# misses its limit is reported, not failed. The target fails when a row got
# no figure or signoff could not run.
TT_OUT := build/signoff/tt

tt: netlists cosim layout
	@rm -f $(TT_OUT)/spec/table.md
	@status=0; signoff sim $(CONFIG) settle_fast --corner tt -j 1 --out $(TT_OUT) || status=$$?; \
	  test -s $(TT_OUT)/spec/table.md || { echo "signoff sim wrote no results table (exit $$status)"; exit 1; }; \
	  if grep -q "| not measured |" $(TT_OUT)/spec/table.md; then echo "settle_fast gave no figure for a row"; exit 1; fi; \
	  test $$status -le 1 || exit $$status

# Every configuration in signoff/ runs, so that one that fails does not hide
# the verdicts of the others.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlists cosim layout
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory kit-rules
	@status=0; for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

# ---------------------------------------------------------------- kit rules
# LU.b and the wide-metal spacing rules, measured by the project's own script.
# KIT_RULES_GDS may name other layouts; each is checked in its only top cell.
KIT_RULES_GDS ?= $(LAYOUTS:%=build/layout/%.gds)

kit-rules: $(KIT_RULES_GDS)
	@python3 -c "import klayout.db" || { echo "missing Python module: klayout"; exit 1; }
	@status=0; for gds in $^; do python3 layout/kit_rules.py $$gds || status=1; done; exit $$status

# ---------------------------------------------------------------- crossings
# Short benches at the crossings of the specification's ranges, by hand and
# never in CI. Each line of doc/crossings.md names the command that made it.
CROSSINGS := crossings/jesca_crossings.toml

crossings: netlists
	@command -v signoff >/dev/null || { echo "missing tool: signoff"; exit 1; }
	python3 crossings/crossings.py --config $(CROSSINGS) --out build/crossings --doc doc/crossings.md

# ---------------------------------------------------------------- stock flow
# The trim logic from RTL to a routed layout in build/flow, with its figures.
.PHONY: flow

flow:
	flow/run.sh

# ---------------------------------------------------------------- model sweep
# Settling of the real-number model over step size, trim code and range, with
# the committed fit, by hand and never in CI. The plot is drawn even when a
# case misses, and the target then fails.
.PHONY: model-sweep

model-sweep:
	@for tool in iverilog vvp convert python3; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	python3 model/sweep.py --out build/model_sweep/model_sweep.csv; status=$$?; \
	  python3 doc/model_sweep_plot.py && exit $$status

clean:
	rm -rf build
