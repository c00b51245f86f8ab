# TACET build: xschem netlists, the Icarus image of the control logic, the Python tests

CELLS := tia_amp tia_feedback bias sample_tg dac_switch cdac top_switch comparator sr_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
VENV := build/venv
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export PYTHONPATH := $(CURDIR)/model

.PHONY: all netlists channel crossings pytest clean
all: netlists rtl

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile xschemrc -n -s -q -x -o $(@D) -N $(@F) --tcl 'set undo_type memory' $<
	@test -s $@

include rtl/rtl.mk

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# The transistor channel at typical, with its codes
channel: all
	signoff sim signoff/tacet.toml channel --corner tt

# Crossings of the specification's ranges, outside CI. Each configuration in crossings/ runs its
# own benches at every crossing, and the report is written even when a row is missed.
CROSSING_CORNERS := ss_cold_rc_low,ff_hot_1v62,ss_hot,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot
CROSSING_CONFIGS := tacet
CROSSING_BENCHES_tacet := tia_loop tia_noise startup comparator_noise channel

crossing_command = signoff sim crossings/$(1).toml $(CROSSING_BENCHES_$(1)) --corner $(CROSSING_CORNERS) -j 3 --out build/crossings/$(1)

define crossing_run
printf 'config = "crossings/$(1).toml"\nbenches = "$(CROSSING_BENCHES_$(1))"\ncommand = "$(call crossing_command,$(1))"\n' > build/crossings/$(1).run
$(call crossing_command,$(1)) > build/crossings/$(1).log 2>&1; echo "status = $$?" >> build/crossings/$(1).run
tail -n 20 build/crossings/$(1).log

endef

crossings: all
	@mkdir -p build/crossings
	$(foreach config,$(CROSSING_CONFIGS),$(call crossing_run,$(config)))
	$(PYTHON) crossings/report.py --corners $(CROSSING_CORNERS) --output doc/crossings.md $(CROSSING_CONFIGS:%=build/crossings/%)
	@! grep -h '^status' $(CROSSING_CONFIGS:%=build/crossings/%.run) | grep -qv '= 0$$'

pytest: all $(VENV)/done
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
