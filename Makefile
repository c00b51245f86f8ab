# TACET build: xschem netlists, the Icarus image of the control logic, the estimate table

CELLS := tia_amp tia_feedback bias sample_tg dac_switch cdac top_switch comparator sr_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: all netlists rtl table test clean
all: netlists rtl

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile xschemrc -n -s -q -x -o $(@D) -N $(@F) --tcl 'set undo_type memory' $<
	@test -s $@

clean:
	rm -rf build
