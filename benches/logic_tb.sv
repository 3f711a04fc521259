`timescale 1ns / 1ps

module logic_tb;

    localparam real Period = 500.0;
    localparam int  SyncEdges = 2;
    localparam int  HoldCycles = 48;
    localparam int  ReadyCycles = 176;
    localparam int  Sequences = 5;
    localparam real Tolerance = 1.0e-3;
    localparam int  ReportLimit = 20;

    real  vdd = 1.2;
    real  vcm = 0.6;
    real  inp = 0.7;
    real  inn = 0.5;
    real  outp;
    real  outn;
    logic clk = 1'b0;
    logic rst_n;
    logic hold;
    logic ready;
    logic model_ready;

    int  failures = 0;
    int  edges = 0;
    int  ready_rises = 0;
    bit  was_ready = 0;
    real difference;
    real ready_difference[Sequences];

    olobiquad_seq sequencer (
        .clk  (clk),
        .rst_n(rst_n),
        .fsel0(1'b0),
        .fsel1(1'b0),
        .fsel2(1'b0),
        .pd   (1'b0),
        .fclk (),
        .hold (hold),
        .ready(ready)
    );

    olobiquad_model model (
        .vdd    (vdd),
        .vdd_dig(vdd),
        .vss    (0.0),
        .clk    (clk),
        .rst_n  (rst_n),
        .fsel0  (1'b0),
        .fsel1  (1'b0),
        .fsel2  (1'b0),
        .pd     (1'b0),
        .ibias  (10.0e-6),
        .vcm    (vcm),
        .inp    (inp),
        .inn    (inn),
        .outp   (outp),
        .outn   (outn),
        .ready  (model_ready)
    );

    always #(Period / 2.0) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= ReportLimit)
            $display("logic_tb: %0.1f ns: %s", $realtime, message);
    endtask

    // rising edges since rst_n was released
    always @(negedge rst_n)
        edges = 0;

    always @(posedge clk)
        if (rst_n === 1'b1)
            edges++;

    // outputs after every rising edge
    always @(posedge clk) begin
        logic expected_hold;
        logic expected_ready;

        #10;
        expected_hold = rst_n !== 1'b1 || edges < SyncEdges + HoldCycles;
        expected_ready = rst_n === 1'b1 && edges >= SyncEdges + HoldCycles + ReadyCycles;
        if (hold !== expected_hold)
            fail($sformatf("edge %0d after release: hold is %b, expected %b", edges, hold, expected_hold));
        if (ready !== expected_ready)
            fail($sformatf("edge %0d after release: ready is %b, expected %b", edges, ready, expected_ready));
        if (model_ready !== ready)
            fail($sformatf("edge %0d after release: model ready is %b, sequencer ready %b", edges, model_ready, ready));
    end

    // asynchronous assert, checked before any clock edge
    always @(negedge rst_n) begin
        #1;
        if (hold !== 1'b1 || ready !== 1'b0 || model_ready !== 1'b0)
            fail($sformatf("1 ns after rst_n fell: hold %b, ready %b, model ready %b", hold, ready, model_ready));
    end

    // the output is valid at the end of phase 1, so it is read just ahead of the falling edge
    always @(posedge clk) begin
        #(Period / 2.0 - 2.0);
        difference = outp - outn;
        if (model_ready === 1'b1 && !was_ready) begin
            if (ready_rises < Sequences)
                ready_difference[ready_rises] = difference;
            ready_rises++;
        end
        was_ready = model_ready === 1'b1;
    end

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic release_reset;
        @(negedge clk);
        #(Period / 4.0);
        rst_n = 1'b1;
    endtask

    task automatic assert_reset(input int cycles);
        @(negedge clk);
        #(Period / 5.0);
        rst_n = 1'b0;
        wait_edges(cycles);
        release_reset();
    endtask

    initial begin
        real final_difference;

        // power-up reset, then a full sequence
        #1 rst_n = 1'b0;
        wait_edges(4);
        release_reset();
        wait_edges(SyncEdges + HoldCycles + ReadyCycles + 20);

        // reset while ready
        assert_reset(3);
        wait_edges(SyncEdges + HoldCycles + ReadyCycles + 20);

        // reset during hold, then between hold and ready
        wait_edges(30);
        assert_reset(1);
        wait_edges(SyncEdges + HoldCycles + 60);
        assert_reset(2);
        wait_edges(SyncEdges + HoldCycles + ReadyCycles + 20);

        // glitch of 50 ns inside the low phase of the clock
        @(negedge clk);
        #100 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        wait_edges(SyncEdges + HoldCycles + ReadyCycles + 20);

        // glitch of 200 ns across a rising edge
        @(negedge clk);
        #150 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        wait_edges(SyncEdges + HoldCycles + ReadyCycles + 1000);

        // settling of each sequence against the final output
        @(negedge clk);
        final_difference = difference;
        if (ready_rises != Sequences)
            fail($sformatf("ready rose %0d times, expected %0d", ready_rises, Sequences));
        if (!(abs(final_difference) >= 0.5 * abs(inp - inn)))
            fail($sformatf("final differential output %g V does not follow the input %g V", final_difference, inp - inn));
        for (int index = 0; index < Sequences && index < ready_rises; index++)
            if (!(abs(ready_difference[index] - final_difference) <= Tolerance * abs(final_difference)))
                fail($sformatf("sequence %0d: output %g V when ready rose, final %g V", index + 1,
                               ready_difference[index], final_difference));

        $display("failures = %0d", failures);
        $finish;
    end

    function automatic real abs(input real value);
        return value < 0.0 ? -value : value;
    endfunction

endmodule
