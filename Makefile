PDK ?= sky130A
export PDK

CELLS := wacmul_bias wacmul_core wacmul_ota wacmul_dac wacmul_comp
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/wacmul.toml
CORE_CONFIG := signoff/wacmul_core.toml
LOGIC := rtl/wacmul_clock_gate.sv rtl/wacmul_cal.sv
SHELL := /bin/bash

.PHONY: all netlists cosim layout layout_png test logic top experiments offset_spread warmup records plots schematic_pngs signoff check clean

all: netlists cosim layout

netlists: $(NETLISTS)

# the core's drawn subcells
build/xschem/wacmul_core.spice: xschem/wacmul_squarer.sch xschem/wacmul_squarer.sym \
	xschem/wacmul_input.sch xschem/wacmul_input.sym

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

cosim: build/cosim/wacmul_cal build/cosim/wacmul_cal_gates

layout: build/layout/wacmul_core.gds

# magic exits 0 even when the script stops on an error, so the run is judged by the GDS it leaves
build/layout/wacmul_core.gds: layout/wacmul_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@

layout_png: doc/wacmul_core_layout.png

doc/wacmul_core_layout.png: build/layout/wacmul_core.gds layout/render.py
	GDS=$< PNG=$@ klayout -zz -r layout/render.py

build/cosim/wacmul_cal: $(LOGIC) benches/wacmul_cal_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# the routed logic, which the whole-circuit bench runs in its kit cells and reads the power of
FLOW_RESULTS := build/flow/results/sky130hd/wacmul_cal/base
KIT_VERILOG = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog

$(FLOW_RESULTS)/6_final.odb: $(LOGIC) flow/config.mk flow/wacmul_cal.sdc flow/report.tcl flow/logic_flow.py
	python3 flow/logic_flow.py build/flow > build/flow.log
	@test -s $@

# -s names the one root, since the kit's library leaves every unused cell a root of its own.
# The cells run with zero delay: with unit delays Icarus runs ahead of a time step that ngspice
# then rejects, and d_cosim stops on the time reversal.
build/cosim/wacmul_cal_gates: $(FLOW_RESULTS)/6_final.odb benches/wacmul_cal_gates_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s wacmul_cal_gates_cosim -o $@ \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $(FLOW_RESULTS)/6_final.v benches/wacmul_cal_gates_cosim.sv

# unit tests of the measurements
test:
	python3 -m unittest discover -s tests -p 'test_*.py'

# the logic's self-checking bench and reset test, as sign-off runs them
logic:
	sh benches/logic.sh logic_tb
	sh benches/logic.sh logic_reset

# the whole circuit at typical, calibration then pilot detection
top: all
	signoff sim $(CONFIG) top --corner typical

# core variants under mismatch (typical; chopping schemes at slow and fast), outside CI; figures in doc/design_notes.md
experiments: netlists
	python3 experiments/core_variants.py | tee build/experiments.log
	set -o pipefail; python3 experiments/chopper.py | tee build/experiments_chopper.log

# the core's offset at zero input over 30 fixed-seed mismatch samples at typical, schematic and extracted,
# and the group currents on the schematic, outside CI; figures in doc/design_notes.md
OFFSET_SAMPLES ?= 30
offset_spread: netlists layout
	@mkdir -p build/offset
	cp $(CONFIG) build/offset/offset_spread.toml
	for bench in offset_core offset_groups; do \
	  printf '\n[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\n\n[[spec]]\nname = "%s"\nfigure = "%s.offset_na"\nmax = 1000\nunit = "nA"\ncell = "wacmul_core"\nsamples = $(OFFSET_SAMPLES)\ncorners = ["typical"]\nstretch = true\nabout = "offset spread, outside CI"\n' \
	    $$bench $$bench $$bench $$bench >> build/offset/offset_spread.toml; done
	signoff sim build/offset/offset_spread.toml offset_core --corner typical --samples $(OFFSET_SAMPLES) --schematic -j 2 --out build/offset/schematic
	signoff sim build/offset/offset_spread.toml offset_core --corner typical --samples $(OFFSET_SAMPLES) -j 2 --out build/offset/extracted
	signoff sim build/offset/offset_spread.toml offset_groups --corner typical --samples $(OFFSET_SAMPLES) --schematic -j 2 --out build/offset/groups
	set -o pipefail; for view in schematic extracted; do echo "$$view:"; \
	  python3 benches/offset_stats.py build/offset/$$view/spec/values.csv --row offset_core --min-samples $(OFFSET_SAMPLES) || exit 1; \
	done | tee build/offset/offset_spread.log

# whole-circuit warm-up at every corner, outside CI; figures in doc/design_notes.md
warmup: all
	@mkdir -p build
	set -o pipefail; signoff sim $(CONFIG) warmup_top --corner typical,slow,fast --samples 5 -j 2 --out build/warmup | tee build/warmup.log

# long records on the model at every corner, outside CI; figures in doc/model_records.md
PLOT_PYTHON ?= /usr/bin/python3
records: netlists layout
	$(PLOT_PYTHON) benches/model_records.py --out build/records | tee build/records.log
	cp build/records/residual_histogram.png build/records/pilot_loop.png doc/

# the datasheet's curves from runs of the sign-off benches at typical and at the rows' corners, outside CI
plots: all
	signoff sim $(CONFIG) core_dc --corner typical --samples 0 --out build/plots/core_dc
	signoff sim $(CONFIG) core_thd --corner typical --samples 0 --out build/plots/core_thd
	signoff sim $(CONFIG) core_ac --corner typical,slow --samples 0 --out build/plots/core_ac
	signoff sim $(CONFIG) ota_loop --corner slow --samples 0 --out build/plots/ota_loop
	signoff sim $(CONFIG) top --corner typical --samples 0 --out build/plots/top
	signoff sim $(CONFIG) core_noise --corner typical,slow,fast --samples 0 --out build/plots/core_noise
	$(PLOT_PYTHON) benches/datasheet_plots.py

# schematics drawn to PNG for the datasheet
SCHEMATIC_PNGS := $(CELLS:%=doc/schematics/%.png) doc/schematics/wacmul_squarer.png doc/schematics/wacmul_input.png
schematic_pngs: $(SCHEMATIC_PNGS)

doc/schematics/%.png: xschem/%.sch
	@mkdir -p build/svg doc/schematics $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -q -x --svg --plotfile build/svg/$*.svg $<
	rsvg-convert --width 1000 --keep-aspect-ratio build/svg/$*.svg -o $@

# only a last line of SIGNOFF PASS is signed off; OPEN means every miss is listed in signoff/pending
signoff: all
	@mkdir -p build
	set -o pipefail; signoff run $(CORE_CONFIG) 2>&1 | tee build/signoff_core.log
	@tail -n 1 build/signoff_core.log | grep -qE '^SIGNOFF (PASS|OPEN)'
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -qE '^SIGNOFF (PASS|OPEN)'

check: test signoff

clean:
	rm -rf build
