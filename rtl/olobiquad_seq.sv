`timescale 1ns / 1ps

module olobiquad_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic fsel0,
    input  logic fsel1,
    input  logic fsel2,
    input  logic pd,
    output logic fclk,
    output logic hold,
    output logic ready
);

    localparam logic [7:0] HoldCycles = 8'd48;
    localparam logic [7:0] ReadyCycles = 8'd176;

    logic [1:0] sync;
    logic [1:0] pd_sync;
    logic       request;
    logic       idle;
    logic [2:0] code;
    logic       stopped;
    logic       divided;
    logic [5:0] half;
    logic [5:0] half_count;
    logic       tick;
    logic       stop;
    logic [7:0] count;
    logic       enable;
    logic       gated_clk;

    // power-down synchroniser, on clk itself
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            pd_sync <= 2'b00;
        else
            pd_sync <= {pd_sync[0], pd};

    // Every other register stops while fclk is stopped for pd, since their clock load alone
    // exceeded the power-down budget. The gate opens as soon as pd_sync[0] falls, one edge before
    // idle ends, so the code is still loaded on the last idle edge. It stays open for the edge
    // after the stop, which clears the request.
    assign enable = !(stopped && pd_sync[1] && pd_sync[0] && !request);

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK (clk),
        .GATE(enable)
    );

    // reset synchroniser
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    // A power-down request seen while running is kept until fclk has stopped, so a pd pulse
    // shorter than an fclk period still runs hold and ready again, since the bias block has
    // acted on it directly. It also keeps the sequencer idle for one edge after the stop, the
    // edge that loads the code.
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            request <= 1'b0;
        else
            request <= !stopped && (request || pd_sync[1]);

    assign idle = !sync[1] || pd_sync[1] || request;

    // code, taken only while stopped and idle, so it never changes on the edge that restarts fclk
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            code <= 3'd0;
        else if (stopped && idle)
            code <= {fsel2, fsel1, fsel0};

    // clk edges in a half period of fclk, less one
    always_comb
        case (code)
            3'd2:    half = 6'd1;
            3'd3:    half = 6'd3;
            3'd4:    half = 6'd7;
            3'd5:    half = 6'd15;
            3'd6:    half = 6'd31;
            3'd7:    half = 6'd63;
            default: half = 6'd0;
        endcase

    // the clk edge that raises fclk, and the one that stops it
    assign tick = code == 3'd0 || (!divided && half_count == half);
    assign stop = tick && idle;

    // divider, stopped. rst_n stops it at once, which can cut the running phase short. That is
    // kept because hold rises at the same moment and the filter's state is discarded.
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            stopped    <= 1'b1;
            divided    <= 1'b1;
            half_count <= 6'd0;
        end else if (stopped || stop) begin
            stopped    <= stopped ? idle : 1'b1;
            divided    <= 1'b1;
            half_count <= 6'd0;
        end else if (half_count == half) begin
            divided    <= !divided;
            half_count <= 6'd0;
        end else begin
            half_count <= half_count + 6'd1;
        end

    // fclk passes clk until the reset synchroniser has released, so the switched-capacitor
    // common-mode feedback keeps refreshing while rst_n is low, and is held high in power-down
    assign fclk = stopped ? sync[1] || clk : (code == 3'd0 ? clk : divided);

    // hold and ready in fclk cycles, counted from the edge that restarts fclk
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            count <= 8'd0;
            hold  <= 1'b1;
            ready <= 1'b0;
        end else if (stopped || stop) begin
            count <= stopped && !idle ? 8'd1 : 8'd0;
            hold  <= 1'b1;
            ready <= 1'b0;
        end else if (tick && !ready) begin
            count <= count + 8'd1;
            if (count + 8'd1 == HoldCycles)
                hold <= 1'b0;
            if (count + 8'd1 == HoldCycles + ReadyCycles)
                ready <= 1'b1;
        end

endmodule
