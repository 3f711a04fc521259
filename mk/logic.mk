LOGIC_MODEL ?= model/olobiquad_model.sv

.PHONY: logic flow

logic:
	tclsh benches/logic.tcl $(LOGIC_MODEL)

flow:
	tclsh benches/flow.tcl
