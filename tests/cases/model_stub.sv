`timescale 1ns / 1ps

// test stand-in for model/olobiquad_model.sv until that model is written, a first-order
// 20 kHz low-pass of the differential input that is held at zero during hold
module olobiquad_model (
    input  real  vdd,
    input  real  vdd_dig,
    input  real  vss,
    input  logic clk,
    input  logic rst_n,
    input  real  ibias,
    input  real  vcm,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    output logic ready
);

    localparam real Period = 500.0e-9;
    localparam real Corner = 20.0e3;

    logic hold;
    real  alpha;
    real  difference;

    olobiquad_seq sequencer (
        .clk  (clk),
        .rst_n(rst_n),
        .hold (hold),
        .ready(ready)
    );

    initial begin
        alpha = 1.0 - $exp(-2.0 * 3.14159265358979 * Corner * Period);
        difference = 0.0;
    end

    always @(posedge clk or posedge hold)
        if (hold)
            difference <= 0.0;
        else
            difference <= difference + alpha * ((inp - inn) - difference);

    assign outp = vcm + difference / 2.0;
    assign outn = vcm - difference / 2.0;

endmodule
