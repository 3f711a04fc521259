`timescale 1ns / 1ps

module model_tb;

    real vdd = 1.2;
    real vcm = 0.6;
    real ibias = 10e-6;
    real inp, inn, outp, outn;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic ready;
    logic [2:0] code = 3'd0;
    logic fell = 1'b0;

    real t_rst_ns, t_step_ns, t_end_ns, level, tone_hz, amplitude;
    string mode, record;
    integer fd;

    olobiquad_model dut (
        .vdd     (vdd),
        .vdd_dig (vdd),
        .vss     (0.0),
        .clk     (clk),
        .rst_n   (rst_n),
        .fsel0   (code[0]),
        .fsel1   (code[1]),
        .fsel2   (code[2]),
        .pd      (1'b0),
        .ibias   (ibias),
        .vcm     (vcm),
        .inp     (inp),
        .inn     (inn),
        .outp    (outp),
        .outn    (outn),
        .ready   (ready)
    );

    function automatic real setting(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model_tb: +%s= is not given", name);
        return value;
    endfunction

    function automatic real input_at(input real t);
        if (mode == "step")
            return t < t_step_ns ? -level : level;
        return amplitude * $sin(2.0 * 3.14159265358979323846 * tone_hz * t * 1e-9);
    endfunction

    initial begin
        integer number;
        if ($value$plusargs("code=%d", number)) begin
            if (number < 0 || number > 7)
                $fatal(1, "model_tb: +code= must be 0 to 7");
            code = number;
        end
        if (!$value$plusargs("mode=%s", mode) || !(mode == "step" || mode == "tone"))
            $fatal(1, "model_tb: +mode= must be step or tone");
        if (!$value$plusargs("record=%s", record))
            $fatal(1, "model_tb: +record= is not given");
        t_rst_ns = setting("t_rst_ns");
        t_end_ns = setting("t_end_ns");
        if (mode == "step") begin
            t_step_ns = setting("t_step_ns");
            level = setting("level");
        end else begin
            tone_hz = setting("tone_hz");
            amplitude = setting("amplitude");
        end
        fd = $fopen(record, "w");
        if (fd == 0)
            $fatal(1, "model_tb: cannot write %s", record);
        $fdisplay(fd, "time vin vout hold ready fell");
    end

    // clock and reset at the 50% points of the transistor harness's 1 ns edges
    initial begin
        #250.5;
        forever begin
            clk = 1'b1;
            #250;
            clk = 1'b0;
            #250;
        end
    end

    initial begin
        #0;
        #(t_rst_ns + 0.5) rst_n = 1'b1;
    end

    // input on whole nanoseconds, away from the clock edges
    initial begin
        #0;
        forever begin
            inp = vcm + 0.5 * input_at($realtime);
            inn = vcm - 0.5 * input_at($realtime);
            #1;
        end
    end

    // one row a clk cycle, fell marking the rows that follow an end of p1
    always @(negedge dut.fclk)
        fell = 1'b1;

    always @(negedge clk) begin
        #0.25;
        $fdisplay(fd, "%.9e %.12e %.12e %0d %0d %0d", $realtime * 1e-9, inp - inn, outp - outn,
                  dut.hold === 1'b0 ? 0 : 1, ready === 1'b1 ? 1 : 0, fell);
        fell = 1'b0;
    end

    initial begin
        #0;
        #(t_end_ns);
        $fclose(fd);
        $finish;
    end

endmodule
