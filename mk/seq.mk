SEQ_NETLIST := build/seq/olobiquad_seq.spice
SEQ_VVP := build/seq/olobiquad_seq.vvp
SEQ_COSIM := build/seq/olobiquad_seq_cosim.spice

.PHONY: seq

seq: $(SEQ_NETLIST) $(SEQ_COSIM)

$(SEQ_NETLIST): rtl/olobiquad_seq.sv scripts/seq_netlist.tcl
	tclsh scripts/seq_netlist.tcl rtl/olobiquad_seq.sv $@

# the kit's clock gate is taken from its behavioural stand-in under benches
$(SEQ_VVP): rtl/olobiquad_seq.sv benches/sg13g2_lgcp_1.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/olobiquad_seq.sv benches/sg13g2_lgcp_1.sv

$(SEQ_COSIM): $(SEQ_VVP) scripts/seq_cosim.tcl
	tclsh scripts/seq_cosim.tcl $(SEQ_VVP) $@

# the synthesised netlist at transistor level against the rtl, edge by edge
.PHONY: seq-check

seq-check: $(SEQ_NETLIST)
	tclsh scripts/seq_check.tcl build/seq/check
