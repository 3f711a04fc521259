LOGIC_MODEL ?= tests/cases/model_stub.sv

.PHONY: logic flow

logic:
	tclsh benches/logic.tcl $(LOGIC_MODEL)

flow:
	tclsh benches/flow.tcl
