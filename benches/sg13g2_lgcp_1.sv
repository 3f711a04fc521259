`timescale 1ns / 1ps

// behavioural stand-in for the kit's integrated clock gate, for Icarus only; synthesis and the
// flow take the kit's own cell
module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

    logic enabled;

    always_latch
        if (!CLK)
            enabled = GATE;

    assign GCLK = CLK && enabled;

endmodule
