`timescale 1ns / 1ps

module logic_tb;

    localparam real Period = 500.0;
    localparam int  SyncEdges = 2;
    localparam int  HoldCycles = 48;
    localparam int  ReadyCycles = 176;
    localparam int  Sequences = 20;
    localparam real Tolerance = 1.0e-3;
    localparam real Settle = 10.0;
    localparam int  ReportLimit = 20;

    real  vdd = 1.2;
    real  vcm = 0.6;
    real  inp = 0.7;
    real  inn = 0.5;
    real  outp;
    real  outn;
    logic clk = 1'b0;
    logic rst_n;
    logic pd = 1'b0;
    logic [2:0] fsel = 3'd0;
    logic fclk;
    logic hold;
    logic ready;
    logic model_ready;

    int  failures = 0;
    int  ready_rises = 0;
    int  expected_rises = 0;
    bit  was_ready = 0;
    real difference;
    real ready_difference[Sequences];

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

    olobiquad_model model (
        .vdd    (vdd),
        .vdd_dig(vdd),
        .vss    (0.0),
        .clk    (clk),
        .rst_n  (rst_n),
        .fsel0  (fsel[0]),
        .fsel1  (fsel[1]),
        .fsel2  (fsel[2]),
        .pd     (pd),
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

    // expected outputs, from the rising clk edges since each release
    int   released = 0;
    logic pd_early = 1'b0;
    logic pd_late = 1'b0;
    bit   requested = 0;
    bit   running = 0;
    int   code = 0;
    int   taken = 0;
    int   since = 0;
    int   cycles = 0;
    logic expected_fclk = 1'b1;
    logic expected_hold = 1'b1;
    logic expected_ready = 1'b0;

    function automatic logic divided_level(input int code, input int since);
        return since % (1 << code) < (1 << code) / 2;
    endfunction

    always @(negedge rst_n) begin
        released = 0;
        pd_early = 1'b0;
        pd_late = 1'b0;
        requested = 0;
        running = 0;
        expected_fclk = clk;
        expected_hold = 1'b1;
        expected_ready = 1'b0;
    end

    always @(posedge clk)
        if (rst_n === 1'b1) begin
            bit idle;
            bit stopped;

            released++;
            idle = released <= SyncEdges || pd_late || requested;
            stopped = !running;
            if (stopped) begin
                if (idle) begin
                    taken = fsel;
                end else begin
                    running = 1;
                    code = taken;
                    since = 0;
                    cycles = 1;
                end
            end else begin
                since++;
                if (since % (1 << code) == 0) begin
                    if (idle)
                        running = 0;
                    else
                        cycles++;
                end
            end
            requested = !stopped && (requested || pd_late);
            pd_late = pd_early;
            pd_early = pd;

            expected_fclk = !running || code == 0 || divided_level(code, since);
            expected_hold = !running || cycles < HoldCycles;
            if (running && cycles >= HoldCycles + ReadyCycles && !expected_ready)
                expected_rises++;
            expected_ready = running && cycles >= HoldCycles + ReadyCycles;
        end else begin
            expected_fclk = 1'b1;
        end

    // fclk passes clk while rst_n is low and until the reset synchroniser releases
    function automatic bit passing();
        return !running && (rst_n !== 1'b1 || released < SyncEdges);
    endfunction

    always @(negedge clk)
        if ((running && code == 0) || passing())
            expected_fclk = 1'b0;

    // outputs after every clk edge, and at once when rst_n falls
    task automatic compare(input string where);
        if (fclk !== expected_fclk)
            fail($sformatf("%s: fclk is %b, expected %b", where, fclk, expected_fclk));
        if (hold !== expected_hold)
            fail($sformatf("%s: hold is %b, expected %b", where, hold, expected_hold));
        if (ready !== expected_ready)
            fail($sformatf("%s: ready is %b, expected %b", where, ready, expected_ready));
        if (model_ready !== ready)
            fail($sformatf("%s: model ready is %b, sequencer ready %b", where, model_ready, ready));
    endtask

    always @(clk) begin
        #(Settle);
        if (rst_n !== 1'bx)
            compare($sformatf("%s clk edge, code %0d, %0d since release", clk ? "rising" : "falling",
                              code, released));
    end

    always @(negedge rst_n) begin
        #1;
        compare("1 ns after rst_n fell");
    end

    // shortest fclk phase in clk periods, at code 0 and at codes 1 to 7. A phase that rst_n
    // cuts short is left out, since the stop on rst_n is asynchronous by design.
    realtime fclk_changed = -1.0;
    int      code_at_change = 0;
    real     fclk_min = 1.0e9;
    real     fclk0_min = 1.0e9;
    int      fclk_phases = 0;
    int      fclk0_phases = 0;
    int      cut_phases = 0;
    bit      running_at_change = 0;
    realtime reset_fell = -10.0;

    always @(negedge rst_n)
        reset_fell = $realtime;

    always @(fclk) begin
        real length;

        if (fclk_changed >= 0.0 && !$isunknown(fclk)) begin
            length = ($realtime - fclk_changed) / Period;
            if ($realtime - reset_fell < 2.0 || fclk_changed - reset_fell < 2.0 && fclk_changed >= reset_fell) begin
                cut_phases++;
            end else if (code == 0 || code_at_change == 0 || !running || !running_at_change) begin
                fclk0_phases++;
                if (length < fclk0_min)
                    fclk0_min = length;
            end else begin
                fclk_phases++;
                if (length < fclk_min)
                    fclk_min = length;
            end
        end
        if (!$isunknown(fclk)) begin
            fclk_changed = $realtime;
            code_at_change = code;
            running_at_change = running;
        end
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

    // stimulus, changed only in the low phase of clk
    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic low_phase(input real fraction);
        @(negedge clk);
        #(Period / 2.0 * fraction);
    endtask

    task automatic release_reset;
        low_phase(0.5);
        rst_n = 1'b1;
    endtask

    task automatic assert_reset(input int edges);
        low_phase(0.4);
        rst_n = 1'b0;
        wait_edges(edges);
        release_reset();
    endtask

    task automatic set_code(input int value);
        low_phase(0.3);
        fsel = value;
    endtask

    function automatic int cycle_edges(input int value);
        return 1 << value;
    endfunction

    // from a release to a few fclk cycles after ready, at the code being taken
    task automatic run_to_ready(input int value);
        wait_edges((SyncEdges + 1 + HoldCycles + ReadyCycles + 4) * cycle_edges(value));
    endtask

    task automatic wait_fclk(input logic level);
        while (fclk !== level)
            @(fclk);
    endtask

    // pd from the low phase of clk; fclk must be stopped high with hold set and ready clear
    // after the synchroniser and at most one fclk period
    task automatic power_down;
        int limit;

        limit = SyncEdges + cycle_edges(code);
        low_phase(0.5);
        pd = 1'b1;
        wait_edges(limit);
        #(Settle);
        if (fclk !== 1'b1 || hold !== 1'b1 || ready !== 1'b0)
            fail($sformatf("%0d clk edges after pd rose at code %0d: fclk %b, hold %b, ready %b",
                           limit, code, fclk, hold, ready));
    endtask

    task automatic wake_up;
        low_phase(0.5);
        pd = 1'b0;
    endtask

    initial begin
        real final_difference;

        // power-up reset at code 0, then a full sequence
        #1 rst_n = 1'b0;
        wait_edges(4);
        release_reset();
        run_to_ready(0);

        // reset while ready
        assert_reset(3);
        run_to_ready(0);

        // reset during hold, then between hold and ready
        wait_edges(30);
        assert_reset(1);
        wait_edges(SyncEdges + HoldCycles + 60);
        assert_reset(2);
        run_to_ready(0);

        // glitch of 50 ns inside the low phase of the clock
        @(negedge clk);
        #100 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        run_to_ready(0);

        // glitch of 200 ns across a rising edge
        @(negedge clk);
        #150 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        run_to_ready(0);

        // every divided code from reset, the code set while rst_n is low
        for (int value = 1; value < 8; value++) begin
            low_phase(0.4);
            rst_n = 1'b0;
            wait_edges(2);
            set_code(value);
            wait_edges(2);
            release_reset();
            run_to_ready(value);
        end

        // a code changed while running has no effect until the next reset
        set_code(3);
        assert_reset(3);
        wait_edges(20 * cycle_edges(3));
        set_code(6);
        wait_edges((HoldCycles + 20) * cycle_edges(3));
        set_code(0);
        run_to_ready(3);

        // pd during hold, released at the same code
        set_code(2);
        assert_reset(2);
        wait_edges(12 * cycle_edges(2));
        power_down();
        wait_edges(20);
        wake_up();
        run_to_ready(2);

        // pd in the middle of a high fclk phase while counting to ready, and a new code
        // taken at wake-up
        set_code(4);
        assert_reset(2);
        wait_edges((HoldCycles + 40) * cycle_edges(4));
        wait_fclk(1'b0);
        wait_fclk(1'b1);
        wait_edges(cycle_edges(4) / 4);
        power_down();
        set_code(5);
        wait_edges(8);
        wake_up();
        run_to_ready(5);

        // pd in the middle of a low fclk phase after ready, with a code changed while running
        // and taken at wake-up
        set_code(1);
        wait_edges(20 * cycle_edges(5));
        wait_fclk(1'b0);
        wait_edges(cycle_edges(5) / 4);
        power_down();
        wait_edges(30);
        wake_up();
        run_to_ready(1);

        // pd after ready at code 0
        set_code(0);
        assert_reset(2);
        run_to_ready(0);
        power_down();
        wait_edges(6);
        wake_up();
        run_to_ready(0);

        // a pd pulse of two clk periods in a low phase at code 7 still stops fclk and
        // restarts hold and ready
        set_code(7);
        assert_reset(2);
        wait_edges((HoldCycles + 10) * cycle_edges(7));
        wait_fclk(1'b0);
        wait_edges(4);
        low_phase(0.5);
        pd = 1'b1;
        wait_edges(2);
        low_phase(0.5);
        pd = 1'b0;
        wait_edges(cycle_edges(7));
        #(Settle);
        if (fclk !== 1'b1 || hold !== 1'b1 || ready !== 1'b0)
            fail($sformatf("one fclk period after a short pd pulse: fclk %b, hold %b, ready %b",
                           fclk, hold, ready));
        run_to_ready(7);

        // pd toggled while rst_n is low, rst_n released with pd high, then rst_n during pd
        set_code(1);
        low_phase(0.4);
        rst_n = 1'b0;
        wait_edges(2);
        low_phase(0.5);
        pd = 1'b1;
        wait_edges(3);
        low_phase(0.5);
        pd = 1'b0;
        wait_edges(3);
        low_phase(0.5);
        pd = 1'b1;
        wait_edges(2);
        release_reset();
        wait_edges(20);
        assert_reset(3);
        wait_edges(20);
        wake_up();
        run_to_ready(1);

        // settling of each sequence against the final output
        @(negedge clk);
        final_difference = difference;
        if (expected_rises != Sequences)
            fail($sformatf("the expected outputs rose to ready %0d times, the stimulus plans %0d",
                           expected_rises, Sequences));
        if (ready_rises != expected_rises)
            fail($sformatf("ready rose %0d times, expected %0d", ready_rises, expected_rises));
        if (!(abs(final_difference) >= 0.5 * abs(inp - inn)))
            fail($sformatf("final differential output %g V does not follow the input %g V", final_difference, inp - inn));
        for (int index = 0; index < Sequences && index < ready_rises; index++)
            if (!(abs(ready_difference[index] - final_difference) <= Tolerance * abs(final_difference)))
                fail($sformatf("sequence %0d: output %g V when ready rose, final %g V", index + 1,
                               ready_difference[index], final_difference));

        $display("fclk_phases = %0d", fclk_phases);
        $display("fclk0_phases = %0d", fclk0_phases);
        $display("cut_phases = %0d", cut_phases);
        $display("fclk_min_clk = %.4f", fclk_min);
        $display("fclk0_min_clk = %.4f", fclk0_min);
        $display("failures = %0d", failures);
        $finish;
    end

    function automatic real abs(input real value);
        return value < 0.0 ? -value : value;
    endfunction

endmodule
