`timescale 1ns / 1ps

module reset_tb;

    localparam real Period = 500.0;
    localparam int  ReportLimit = 20;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic hold;
    logic ready;
    bit   checking = 0;
    int   samples = 0;
    int   unknown_outputs = 0;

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

    always #(Period / 2.0) clk = ~clk;

    task automatic sample(input string where);
        samples++;
        if ($isunknown(hold)) begin
            unknown_outputs++;
            if (unknown_outputs <= ReportLimit)
                $display("reset_tb: %0.1f ns, %s: hold is %b", $realtime, where, hold);
        end
        if ($isunknown(ready)) begin
            unknown_outputs++;
            if (unknown_outputs <= ReportLimit)
                $display("reset_tb: %0.1f ns, %s: ready is %b", $realtime, where, ready);
        end
    endtask

    always @(clk)
        if (checking) begin
            #1;
            sample(clk ? "rising edge" : "falling edge");
        end

    initial begin
        // reset from an unknown state with the clock running
        #(Period * 1.2);
        rst_n = 1'b0;
        #1;
        checking = 1;
        sample("reset asserted");
        repeat (8) @(posedge clk);

        // release, then reset again once ready
        @(negedge clk);
        #(Period / 4.0) rst_n = 1'b1;
        repeat (300) @(posedge clk);
        @(negedge clk);
        #(Period / 5.0) rst_n = 1'b0;
        #1 sample("reset asserted");
        repeat (4) @(posedge clk);
        @(negedge clk);
        #(Period / 4.0) rst_n = 1'b1;
        repeat (300) @(posedge clk);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
