# Control logic: the Icarus image that d_cosim loads, and the residue estimate table

RTL_SOURCES := rtl/tacet_ctrl.sv rtl/tacet_cosim.sv
RTL_INCLUDES := rtl/estimate_table.svh

.PHONY: rtl table

rtl: build/rtl/tacet_cosim.vvp

build/rtl/tacet_cosim.vvp: $(RTL_SOURCES) $(RTL_INCLUDES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I rtl -s tacet_cosim -o $@ $(RTL_SOURCES)

# The table is committed, so it is only rewritten on request (make table SIGMA_TT=... CLIP=...
# SIGMA_SOURCE="...") and never as a side effect of a build.
table: $(VENV)/done
	@test -n "$(SIGMA_TT)" -a -n "$(CLIP)" -a -n "$(SIGMA_SOURCE)" || { echo "give SIGMA_TT (LSB), CLIP (the range c, LSB) and SIGMA_SOURCE (the run that measured sigma)" >&2; exit 1; }
	PYTHONPATH=model $(VENV)/bin/python -m tacet.table --sigma $(SIGMA_TT) --clip $(CLIP) --source "$(SIGMA_SOURCE)" -o rtl/estimate_table.svh
