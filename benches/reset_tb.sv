`timescale 1ns / 1ps

module reset_tb;

    localparam real Period = 500.0;
    localparam int  ReportLimit = 20;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic [2:0] fsel = 3'bxxx;
    logic pd = 1'bx;
    logic fclk;
    logic hold;
    logic ready;
    bit   checking = 0;
    int   samples = 0;
    int   unknown_outputs = 0;

    olobiquad_seq sequencer (
        .clk  (clk),
        .rst_n(rst_n),
        .fsel0(fsel[0]),
        .fsel1(fsel[1]),
        .fsel2(fsel[2]),
        .pd   (pd),
        .fclk (fclk),
        .hold (hold),
        .ready(ready)
    );

    always #(Period / 2.0) clk = ~clk;

    task automatic sample(input string where);
        samples++;
        if ($isunknown(fclk)) begin
            unknown_outputs++;
            if (unknown_outputs <= ReportLimit)
                $display("reset_tb: %0.1f ns, %s: fclk is %b", $realtime, where, fclk);
        end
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

    task automatic low_phase(input real fraction);
        @(negedge clk);
        #(Period / 2.0 * fraction);
    endtask

    task automatic toggle_pd(input int times);
        repeat (times) begin
            low_phase(0.5);
            pd = 1'b1;
            repeat (2) @(posedge clk);
            low_phase(0.5);
            pd = 1'b0;
            repeat (2) @(posedge clk);
        end
    endtask

    initial begin
        // reset from an unknown state with the clock running and fsel and pd unknown
        #(Period * 1.2);
        rst_n = 1'b0;
        #1;
        checking = 1;
        sample("reset asserted");
        repeat (3) @(posedge clk);

        // code and pd set during reset, pd toggled, then release at a divided code
        low_phase(0.3);
        fsel = 3'd2;
        pd = 1'b0;
        toggle_pd(2);
        low_phase(0.5);
        rst_n = 1'b1;
        repeat (950) @(posedge clk);

        // power-down and wake-up while ready
        toggle_pd(1);
        repeat (40) @(posedge clk);

        // reset again once ready, back to code 0
        low_phase(0.4);
        rst_n = 1'b0;
        #1 sample("reset asserted");
        low_phase(0.3);
        fsel = 3'd0;
        repeat (4) @(posedge clk);
        low_phase(0.5);
        rst_n = 1'b1;
        repeat (300) @(posedge clk);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
