# Stand-in for the ORFS flow: writes the report excerpts into WORK_HOME, or fails when FAIL is set
LOGS = $(WORK_HOME)/logs/sky130hd/tacet_ctrl/base

all:
	test -z "$(FAIL)"
	test -f "$(DESIGN_CONFIG)"
	mkdir -p $(LOGS)
	cp $(CASES)/flow_report.json $(LOGS)/6_report.json
	cp $(CASES)/flow_route.log $(LOGS)/5_2_route.log
