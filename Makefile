CELLS := wacmul_bias wacmul_core wacmul_ota wacmul_dac wacmul_comp
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists schematics clean

all: netlists

schematics: $(CELLS:%=xschem/%.sch)

netlists: $(NETLISTS)

xschem/%.sch xschem/%.sym: xschem/%.py xschem/schgen.py
	python3 xschem/$*.py

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

clean:
	rm -rf build
