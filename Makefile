XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := power_stage phase_gen comparator bias_gen divider
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt
BENCH ?= converter
PYTHON ?= python3

.PHONY: all netlist layout bench test signoff clean plot plot-layout crossings model-curves trim-sweep datasheet-curves

all: netlist

netlist: $(NETLISTS)

# Only the divider's schematic is typed out by its script in tools/, and make keeps the two in step.
xschem/%.sch: tools/%_sch.py
	$(PYTHON) $< $@

# xschem needs its own folder in HOME, and runs started together want an in-memory undo
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -q -x -n -s --tcl 'set top_is_subckt 1; set undo_type memory' \
	    --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist $*.sch >/dev/null
	@test -s $@

# LAYOUT
# Each block's script writes build/layout/BLOCK.gds, and the resistor layers that Magic leaves out are added after.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/lib/draw.tcl $(wildcard tools/resistor_layers.py)
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.magic.log 2>&1
	@test -s $@ || { echo "layout: $< wrote no $@, see build/layout/$*.magic.log" >&2; exit 1; }
	test ! -f tools/resistor_layers.py || $(KLAYOUT_PYTHON) tools/resistor_layers.py $@

bench: netlist
	signoff sim signoff/gersc.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/gersc.toml

clean:
	rm -rf build

# The datasheet's waveforms, from the typical runs of the last sign-off
SIGNOFF_SPEC := build/signoff/gersc/spec
plot:
	PYTHONPATH=. $(PYTHON) tools/plot_converter.py $(SIGNOFF_SPEC)/converter/tt_iload_1e-05_vdd_3.0/converter.dat \
	    doc/converter_tt_3v0_10ua.png "Extracted core, converter bench of the last sign-off, tt, 3.0 V, 10 uA, code 8"
	PYTHONPATH=. $(PYTHON) tools/plot_datasheet.py startup $(SIGNOFF_SPEC)/startup/tt/startup.dat \
	    doc/startup_tt.png "Extracted core, startup bench of the last sign-off, tt, 3.0 V, 10 uA"

# Mean output against trim code: the model of the last sign-off at tt, 3.0 V, and the converter at codes 0, 8
# and 15 at tt and every supply, outside CI (9 runs). Code 15 at 2.7 V misses the bursts row, whose limit is
# held at mid-code, so the run's verdict is ignored here.
CODE_RUNS := build/signoff/gersc.sim.converter/spec/converter
datasheet-curves: netlist layout plot
	-signoff sim -j 8 signoff/gersc.toml converter --corner tt --at code=0,8,15 --at iload=1e-5
	PYTHONPATH=. $(PYTHON) tools/plot_datasheet.py trim $(SIGNOFF_SPEC)/model_blocks/tt_vdd_3.0/model_parameters.json \
	    $(CODE_RUNS) doc/trim_codes.png "Model (line) and converter runs (circles), core extracted, tt, 10 uA"

# Each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := slow_cold fast_hot_low slow_mos_fast_passives fast_mos_slow_passives
crossings: netlist layout
	@mkdir -p build
	for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings/crossings.toml bias_startup --corner $$corner --at ramp=1e-5; \
	    for bench in comparator_release phases divider_step; do \
	        signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner; \
	    done; \
	done 2>&1 | tee build/crossings.txt

# The drawn core as one PNG, from the GDS of the last `make layout`
plot-layout: layout
	$(KLAYOUT_PYTHON) tools/plot_layout.py doc/core_layout.png build/layout/comparator.gds build/layout/bias_gen.gds build/layout/divider.gds

# Efficiency against load from the model at each corner and supply, outside CI. The transistor points
# come from the converter runs of the last sign-off in build/signoff/gersc, where there is one. The sweep runs
# the model's row at supplies that it does not judge, so its verdict is ignored here; the plot refuses
# a corner or supply without parameters.
MODEL_RUNS := build/signoff/gersc.sim.model_blocks/spec/model_blocks
model-curves: netlist layout
	-signoff sim -j 3 signoff/gersc.toml model_blocks --corner tt,slow,fast --at vdd=2.7,3.0,3.3
	PYTHONPATH=. $(PYTHON) tools/plot_model.py doc/model_efficiency.png $(MODEL_RUNS) \
	    $(wildcard build/signoff/gersc/spec)

# The production trim on more mismatch samples than CI, outside CI. The seed draws samples that CI never
# runs, and each corner's logs are kept before the next corner's run empties the folder. About an hour on
# 8 cores; the page lists every sample, failures too.
SWEEP_SEED := 7
SWEEP_JOBS ?= 8
SWEEP := tt:30 slow:20 fast:20
SWEEP_RUNS := build/signoff/gersc.sim.trim/spec/trim
trim-sweep: netlist layout
	rm -rf build/trim-sweep && mkdir -p build/trim-sweep
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')" >build/trim-sweep/commit
	for run in $(SWEEP); do \
	    corner=$${run%%:*}; \
	    signoff sim -j $(SWEEP_JOBS) signoff/gersc.toml trim --corner $$corner --samples $${run##*:} --seed $(SWEEP_SEED) \
	        >build/trim-sweep/$$corner.txt 2>&1; \
	    for log in $(SWEEP_RUNS)/*/command.log; do \
	        mkdir -p build/trim-sweep/$$corner/$$(basename $$(dirname $$log)); \
	        cp $$log build/trim-sweep/$$corner/$$(basename $$(dirname $$log))/; \
	    done; \
	done
	PYTHONPATH=. $(PYTHON) -m gersc.sweep build/trim-sweep doc/trim_sweep.md \
	    "<!-- generated by make trim-sweep (gersc/sweep.py) -->" "" "# Production trim sweep" "" \
	    "Seed $(SWEEP_SEED) of signoff sim, commit $$(cat build/trim-sweep/commit), $$(date -u +%Y-%m-%d)."
