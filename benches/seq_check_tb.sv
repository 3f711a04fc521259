`timescale 1ns / 1ps

module olobiquad_seq_tb;

    // times of the 50% crossings of the transistor testbench's sources, in ns
    parameter real period = 500.0;
    parameter real first_edge = 250.5;
    parameter real reset_release = 600.5;
    parameter real start = 100.0;
    parameter real stop = 114000.0;
    parameter string output_file = "rtl_changes.txt";

    logic clk;
    logic rst_n;
    logic hold;
    logic ready;

    olobiquad_seq dut (.clk, .rst_n, .hold, .ready);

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
        #(reset_release);
        rst_n = 1'b1;
    end

    // watched nets, named as in the synthesised netlist
    localparam int count = 11;
    string names [count] = '{"hold", "ready", "sync_0", "run_n", "count_1", "count_2",
                             "count_3", "count_4", "count_5", "count_6", "count_7"};
    wire [count-1:0] watched = {dut.count[7:1], dut.sync, ready, hold};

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
