# TACET build: xschem netlists, the Icarus image of the control logic, the drawn cells, the Python tests

CELLS := tia_amp tia_feedback bias sample_tg dac_switch cdac top_switch comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
VENV := build/venv
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export PYTHONPATH := $(CURDIR)/model

.PHONY: all netlists layout layout-picture channel comparator-memory crossings views pytest clean
all: netlists rtl layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile xschemrc -n -s -q -x -o $(@D) -N $(@F) --tcl 'set undo_type memory' $<
	@test -s $@

include rtl/rtl.mk

# Drawn cells, one Magic script each, with the helpers of layout/common.tcl. Magic exits 0 even when a script stops half way, so
# the old GDS is removed first and the new one must exist.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_CELLS := $(filter-out common,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# Pictures of the layouts for the docs, through KLayout's Python module
PYTHON_EXE ?= python3

layout-picture: $(LAYOUTS)
	$(foreach cell,$(LAYOUT_CELLS),$(PYTHON_EXE) layout/picture.py build/layout/$(cell).gds doc/$(cell)_layout.png &&) true

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

# The transistor channel at typical, with its codes
channel: all
	signoff sim signoff/tacet.toml channel --corner tt

# The comparator's trip point after a run of ones and after a run of zeros, at typical
# with the model bench's eight mismatch samples
comparator-memory: all $(VENV)/done
	signoff sim signoff/tacet.toml comparator_memory --corner tt --samples 8 -j 3

# The estimate table's range c from the residue's distribution with noisy trials at typical, and
# the SNDR of an ideal array at each candidate c
.PHONY: table-range
table-range: $(VENV)/done
	$(VENV)/bin/python -m tacet.table_range

# The SNDR of an ideal array with the estimate applied N conversions late, N = 0, 4, 8 and 24,
# at each corner's comparator noise
.PHONY: delayed-estimate
delayed-estimate: $(VENV)/done
	$(VENV)/bin/python -m tacet.delayed_estimate

# The trip point through the SAR's own switches at codes 0, 511 and 512, at every locked corner.
# Each corner searches its three codes side by side.
.PHONY: trip-codes
trip-codes: all $(VENV)/done
	signoff sim signoff/tacet.toml trip_codes --corner tt,ss_cold,ff_hot -j 3 --out build/trip_codes

# The TIA's noise device by device in both ranges, at 125 kHz and over the sampled band, outside CI.
# The table goes to build/tia_noise_trace/table.md.
TRACE_CORNERS ?= tt,ff_hot

.PHONY: tia-noise-trace
tia-noise-trace: all $(VENV)/done
	signoff sim trace/tacet.toml tia_noise_trace --corner $(TRACE_CORNERS) -j 2 --out build/tia_noise_trace
	$(VENV)/bin/python -m tacet.noise_trace build/tia_noise_trace --corners $(TRACE_CORNERS) --output build/tia_noise_trace/table.md

# The extracted array's couplings to TOP outside its MIM units, bit by bit
.PHONY: cdac-couplings
cdac-couplings: all $(VENV)/done
	signoff extract signoff/cdac.toml cdac
	$(VENV)/bin/python -m tacet.cdac_bench --couplings build/extracted/cdac.spice

# The extracted comparator's couplings to TAIL, side by side with their mirror images
.PHONY: comparator-couplings
comparator-couplings: all $(VENV)/done
	signoff extract signoff/comparator.toml comparator
	$(VENV)/bin/python -m tacet.comparator_couplings build/extracted/comparator.spice

# Crossings of the specification's ranges, outside CI. Each configuration in crossings/ runs its
# own benches at every crossing, and the report is written even when a row is missed.
CROSSING_CORNERS := ss_cold_rc_low,ff_hot_1v62,ss_hot,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot
CROSSING_CONFIGS := tacet cdac dac_switch top_switch sample_tg
CROSSING_BENCHES_tacet := tia_loop tia_noise startup comparator_noise model channel
CROSSING_BENCHES_cdac := cdac
CROSSING_BENCHES_dac_switch := dac_switch_settling
CROSSING_BENCHES_top_switch := top_switch_pedestal
CROSSING_BENCHES_sample_tg := sample_tg_settling
CROSSING_JOBS ?= 4

crossing_command = signoff sim crossings/$(1).toml $(CROSSING_BENCHES_$(1)) --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) --out build/crossings/$(1)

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

# Each drawn cell's own rows and the channel's benches on the schematics, outside CI, beside the last
# sign-off on the extracted layouts. The tacet runs take about 1.5 CPU-hours, so VIEWS_CONFIGS can leave
# them out, and the report is written even when a row is missed.
VIEWS_CONFIGS ?= comparator cdac dac_switch top_switch sample_tg tacet
VIEWS_BENCHES_comparator := comparator_noise
VIEWS_BENCHES_cdac := cdac
VIEWS_BENCHES_dac_switch := dac_switch_settling
VIEWS_BENCHES_top_switch := top_switch_pedestal
VIEWS_BENCHES_sample_tg := sample_tg_settling
VIEWS_BENCHES_tacet := channel agree model
VIEWS_SAMPLES_tacet := 0
VIEWS_JOBS ?= 2

views_command = signoff sim signoff/$(1).toml $(VIEWS_BENCHES_$(1)) --schematic$(if $(VIEWS_SAMPLES_$(1)), --samples $(VIEWS_SAMPLES_$(1))) -j $(VIEWS_JOBS) --out build/views/$(1)

define views_run
printf 'config = "signoff/$(1).toml"\nbenches = "$(VIEWS_BENCHES_$(1))"\n$(if $(VIEWS_SAMPLES_$(1)),samples = $(VIEWS_SAMPLES_$(1))\n)command = "$(call views_command,$(1))"\n' > build/views/$(1).run
$(call views_command,$(1)) > build/views/$(1).log 2>&1; echo "status = $$?" >> build/views/$(1).run
tail -n 5 build/views/$(1).log

endef

views: all $(VENV)/done
	@mkdir -p build/views
	$(foreach config,$(VIEWS_CONFIGS),$(call views_run,$(config)))
	$(PYTHON) views/report.py --output doc/views.md $(VIEWS_CONFIGS:%=build/views/%)
	@! grep -h '^status' $(VIEWS_CONFIGS:%=build/views/%.run) | grep -qv '= 0$$'

# The logic through the stock OpenROAD flow on 2 cores, from the RTL into build/flow
.PHONY: flow
flow: $(VENV)/done
	$(VENV)/bin/python -m tacet.flow_bench --work build/flow

pytest: all $(VENV)/done
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build

# Datasheet tables and plots from the last sign-off of both configurations (signoff run, or bash .ci/run).
.PHONY: datasheet
SHEET_DOCS ?= doc/datasheet.md README.md
SHEET_PLOTS ?= noise loop sndr pilot spectrum

SHEET_CONFIGS ?= tacet comparator cdac dac_switch top_switch sample_tg

datasheet: $(VENV)/doc
	$(VENV)/bin/python -m tacet.datasheet $(SHEET_CONFIGS:%=--run build/signoff/%) \
		$(SHEET_CONFIGS:%=--limits signoff/%.toml) $(SHEET_DOCS:%=--write %)
	$(VENV)/bin/python -m tacet.plots --run build/signoff/tacet --limits signoff/tacet.toml --out doc --plot $(SHEET_PLOTS)

$(VENV)/doc: $(VENV)/done
	$(VENV)/bin/pip install -q -e '.[doc]'
	touch $@
