`timescale 1ns / 1ps

module olobiquad_seq_tb;

    // times of the 50% crossings of the transistor testbench's sources, in ns
    parameter real period = 500.0;
    parameter real first_edge = 250.5;
    parameter real reset_release = 600.5;
    parameter real code_change = 30125.5;
    parameter real power_down = 113625.5;
    parameter real wake_up = 116125.5;
    parameter real start = 100.0;
    parameter real stop = 165000.0;
    parameter string output_file = "rtl_changes.txt";

    logic clk;
    logic rst_n;
    logic fsel0;
    logic pd;
    logic fclk;
    logic hold;
    logic ready;

    olobiquad_seq dut (
        .clk  (clk),
        .rst_n(rst_n),
        .fsel0(fsel0),
        .fsel1(1'b0),
        .fsel2(1'b0),
        .pd   (pd),
        .fclk (fclk),
        .hold (hold),
        .ready(ready)
    );

    // Reset is driven at time zero, not initialised, so that the flops see its
    // falling edge as at power-up.
    initial begin
        clk = 1'b0;
        rst_n = 1'b0;
        #(first_edge);
        forever begin
            clk = 1'b1;
            #(period / 2);
            clk = 1'b0;
            #(period / 2);
        end
    end

    initial begin
        fsel0 = 1'b0;
        pd = 1'b0;
        #(reset_release);
        rst_n = 1'b1;
        #(code_change - reset_release);
        fsel0 = 1'b1;
        #(power_down - code_change);
        pd = 1'b1;
        #(wake_up - power_down);
        pd = 1'b0;
    end

    // watched nets, named as in the synthesised netlist
    localparam int count = 14;
    string names [count] = '{"hold", "ready", "fclk", "sync_1", "pd_sync_1", "request", "code_0",
                             "count_1", "count_2", "count_3", "count_4", "count_5", "count_6",
                             "count_7"};
    wire [count-1:0] watched = {dut.count[7:1], dut.code[0], dut.request, dut.pd_sync[1],
                                dut.sync[1], fclk, ready, hold};

    integer channel;
    logic [count-1:0] previous;

    // levels at the start, then every change
    initial begin
        channel = $fopen(output_file, "w");
        if (channel == 0) begin
            $display("cannot write %s", output_file);
            $fatal(1);
        end
        #(start);
        for (int i = 0; i < count; i++)
            $fdisplay(channel, "%.3f %s %b", $realtime, names[i], watched[i]);
        previous = watched;
        forever begin
            @(watched);
            for (int i = 0; i < count; i++)
                if (watched[i] !== previous[i])
                    $fdisplay(channel, "%.3f %s %b", $realtime, names[i], watched[i]);
            previous = watched;
        end
    end

    initial begin
        #(stop);
        $fclose(channel);
        $finish;
    end

endmodule
