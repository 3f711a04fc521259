`timescale 1ns / 1ps

module olobiquad_model #(
    parameter real    PHASE_NS    = 240.0,
    parameter integer CI1         = 41,
    parameter integer CIN         = 3,
    parameter integer CFB         = 3,
    parameter integer CD          = 4,
    parameter integer CI2         = 53,
    parameter integer CA          = 3,
    parameter real    UNIT_FF     = 47.9,
    parameter real    GM_US       = 475.0,
    parameter real    COUT_FF     = 2667.0,
    parameter real    CIN_OTA_FF  = 497.0,
    parameter real    SLEW_UA     = 39.65,
    parameter real    OFFSET_MV   = 0.0,
    parameter real    WIRE_VG_FF  = 20.0,
    parameter real    WIRE_V1_FF  = 51.0,
    parameter real    WIRE_OUT_FF = 57.0,
    parameter real    SAR_FF      = 2000.0,
    parameter real    SAR_LEVEL   = 0.0,
    parameter real    LEAK1_PA    = 0.0,
    parameter real    LEAK2_PA    = 0.0
) (
    input  real  vdd,
    input  real  vdd_dig,
    input  real  vss,
    input  logic clk,
    input  logic rst_n,
    input  logic fsel0,
    input  logic fsel1,
    input  logic fsel2,
    input  logic pd,
    input  real  ibias,
    input  real  vcm,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    output logic ready
);

    localparam integer POINTS = 64;

    logic fclk;
    logic hold;

    olobiquad_seq seq (
        .clk   (clk),
        .rst_n (rst_n),
        .fsel0 (fsel0),
        .fsel1 (fsel1),
        .fsel2 (fsel2),
        .pd    (pd),
        .fclk  (fclk),
        .hold  (hold),
        .ready (ready)
    );

    // settings, from the parameters or a file named by +olobiquad_params=
    real phase_ns, unit_ff, gm_us, cout_ff, cin_ota_ff, slew_ua, offset;
    real wire_vg_ff, wire_v1_ff, wire_out_ff, sar_ff, sar_level;
    real leak1_pa, leak2_pa;
    real ci1, cin, cfb, cd, ci2, ca;

    // dc gain against differential output, and the input error it leaves
    real gain_vod [0:POINTS-1];
    real gain_db [0:POINTS-1];
    real inverse [0:POINTS-1];
    real error [0:POINTS-1];
    integer count;

    // state, in differential volts and per-side charge in fF V
    real q1, v1, q2, v2;
    real sample_in, sample_v1, sample_v2;
    real vout;
    logic rst;

    // time of the last fclk edge, for the length of each phase at a divided clock
    real edge_ns;

    assign outp = vcm + 0.5 * vout;
    assign outn = vcm - 0.5 * vout;

    function automatic real inverse_at(input real v);
        integer i;
        if (v <= gain_vod[0])
            return inverse[0];
        if (v >= gain_vod[count-1])
            return inverse[count-1];
        i = 0;
        while (gain_vod[i+1] < v)
            i = i + 1;
        return inverse[i] + (inverse[i+1] - inverse[i]) * (v - gain_vod[i]) / (gain_vod[i+1] - gain_vod[i]);
    endfunction

    // OTA input for output v, the integral of 1 / A(v) from 0, so the gain
    // table's slope sets the distortion
    function automatic real input_error(input real v);
        integer i;
        if (v <= gain_vod[0])
            return error[0] + (v - gain_vod[0]) * inverse[0];
        if (v >= gain_vod[count-1])
            return error[count-1] + (v - gain_vod[count-1]) * inverse[count-1];
        i = 0;
        while (gain_vod[i+1] < v)
            i = i + 1;
        return error[i] + 0.5 * (v - gain_vod[i]) * (inverse[i] + inverse_at(v));
    endfunction

    // Output at which the node charge q = feedback (vx - v) + shunt vx holds,
    // with the OTA's input vx = -(offset + input_error(v)).
    function automatic real settled(input real q, input real feedback, input real shunt);
        real total, v, f;
        integer k;
        total = feedback + shunt;
        v = -(q + total * offset) / feedback;
        for (k = 0; k < 6; k = k + 1) begin
            f = feedback * v + total * (offset + input_error(v)) + q;
            v = v - f / (feedback + total * inverse_at(v));
        end
        return v;
    endfunction

    // slewing at rate, then linear settling with tau, for span
    function automatic real settle(input real start, input real target, input real tau,
                                   input real rate, input real span);
        real step, size, sign, slewing;
        step = target - start;
        size = step < 0.0 ? -step : step;
        sign = step < 0.0 ? -1.0 : 1.0;
        if (size <= rate * tau)
            return target - step * $exp(-span / tau);
        slewing = size / rate - tau;
        if (slewing >= span)
            return start + sign * rate * span;
        return target - sign * rate * tau * $exp(-(span - slewing) / tau);
    endfunction

    // one phase of an integrator from its node charge, start value and load
    function automatic real phase(input real q, input real feedback, input real shunt,
                                  input real load, input real start, input real span);
        real beta, effective;
        beta = feedback / (feedback + shunt);
        effective = load + (1.0 - beta) * feedback;
        // slew_ua is the current of one side, and the state is differential
        return settle(start, settled(q, feedback, shunt), effective / (beta * gm_us),
                      2.0 * slew_ua / effective, span);
    endfunction

    // virtual ground for node charge q and output v
    function automatic real ground(input real q, input real feedback, input real shunt, input real v);
        return (q + feedback * v) / (feedback + shunt);
    endfunction

    task automatic clear;
        q1 = 0.0;
        v1 = 0.0;
        q2 = 0.0;
        v2 = 0.0;
    endtask

    task automatic read_settings(input string path);
        integer fd, code;
        string key;
        real value, level;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "olobiquad_model: cannot open %s", path);
        count = 0;
        while ($fscanf(fd, "%s", key) == 1) begin
            if (key == "gain") begin
                code = $fscanf(fd, "%f %f", level, value);
                if (code != 2)
                    $fatal(1, "olobiquad_model: %s: gain needs an output and a gain in dB", path);
                if (count == POINTS)
                    $fatal(1, "olobiquad_model: %s: more than %0d gain points", path, POINTS);
                gain_vod[count] = level;
                gain_db[count] = value;
                count = count + 1;
            end else begin
                if ($fscanf(fd, "%f", value) != 1)
                    $fatal(1, "olobiquad_model: %s: %s has no number", path, key);
                if (key == "phase_ns")
                    phase_ns = value;
                else if (key == "ci1")
                    ci1 = value;
                else if (key == "cin")
                    cin = value;
                else if (key == "cfb")
                    cfb = value;
                else if (key == "cd")
                    cd = value;
                else if (key == "ci2")
                    ci2 = value;
                else if (key == "ca")
                    ca = value;
                else if (key == "unit_ff")
                    unit_ff = value;
                else if (key == "gm_us")
                    gm_us = value;
                else if (key == "cout_ff")
                    cout_ff = value;
                else if (key == "cin_ota_ff")
                    cin_ota_ff = value;
                else if (key == "slew_ua")
                    slew_ua = value;
                else if (key == "offset_mv")
                    offset = 1e-3 * value;
                else if (key == "wire_vg_ff")
                    wire_vg_ff = value;
                else if (key == "wire_v1_ff")
                    wire_v1_ff = value;
                else if (key == "wire_out_ff")
                    wire_out_ff = value;
                else if (key == "sar_ff")
                    sar_ff = value;
                else if (key == "sar_level")
                    sar_level = value;
                else if (key == "leak1_pa")
                    leak1_pa = value;
                else if (key == "leak2_pa")
                    leak2_pa = value;
                else
                    $fatal(1, "olobiquad_model: %s: unknown setting %s", path, key);
            end
        end
        if (!$feof(fd))
            $fatal(1, "olobiquad_model: %s: unreadable text after %s", path, key);
        $fclose(fd);
        if (count == 0)
            $fatal(1, "olobiquad_model: %s: no gain points", path);
    endtask

    // typical OTA gain, extracted layout at tt_1p20V_27C
    task automatic typical_gain;
        real points [0:24];
        integer i;
        points = '{45.59, 49.27, 53.19, 56.48, 58.32, 59.12, 59.49, 59.71, 59.85, 59.95, 60.01, 60.05,
                   60.06, 60.05, 60.01, 59.95, 59.85, 59.71, 59.49, 59.12, 58.32, 56.48, 53.19, 49.27, 45.59};
        for (i = 0; i < 25; i = i + 1) begin
            gain_vod[i] = 0.05 * i - 0.6;
            gain_db[i] = points[i];
        end
        count = 25;
    endtask

    initial begin
        string path;
        integer i;
        real zero;

        phase_ns = PHASE_NS;
        ci1 = CI1;
        cin = CIN;
        cfb = CFB;
        cd = CD;
        ci2 = CI2;
        ca = CA;
        unit_ff = UNIT_FF;
        gm_us = GM_US;
        cout_ff = COUT_FF;
        cin_ota_ff = CIN_OTA_FF;
        slew_ua = SLEW_UA;
        offset = 1e-3 * OFFSET_MV;
        wire_vg_ff = WIRE_VG_FF;
        wire_v1_ff = WIRE_V1_FF;
        wire_out_ff = WIRE_OUT_FF;
        sar_ff = SAR_FF;
        sar_level = SAR_LEVEL;
        leak1_pa = LEAK1_PA;
        leak2_pa = LEAK2_PA;
        typical_gain;
        if ($value$plusargs("olobiquad_params=%s", path))
            read_settings(path);

        if (count < 2)
            $fatal(1, "olobiquad_model: the gain table needs at least two points");
        for (i = 0; i < count; i = i + 1) begin
            if (i > 0 && gain_vod[i] <= gain_vod[i-1])
                $fatal(1, "olobiquad_model: gain points must rise in output (point %0d)", i);
            inverse[i] = 10.0 ** (-gain_db[i] / 20.0);
        end
        if (ci1 <= 0 || cin <= 0 || cfb <= 0 || cd <= 0 || ci2 <= 0 || ca <= 0 || unit_ff <= 0.0
                || gm_us <= 0.0 || slew_ua <= 0.0 || phase_ns <= 0.0 || cout_ff < 0.0)
            $fatal(1, "olobiquad_model: unit counts, unit, gm, slew and phase must be positive");

        // error table, referred to zero output
        error[0] = 0.0;
        for (i = 1; i < count; i = i + 1)
            error[i] = error[i-1] + 0.5 * (gain_vod[i] - gain_vod[i-1]) * (inverse[i] + inverse[i-1]);
        zero = input_error(0.0);
        for (i = 0; i < count; i = i + 1)
            error[i] = error[i] - zero;

        clear;
        vout = 0.0;
        rst = 1'b1;
        edge_ns = -1.0;
    end

    // time since the last fclk edge, a half clk period before the first
    function automatic real half_ns;
        return edge_ns < 0.0 ? 250.0 : $realtime - edge_ns;
    endfunction

    // A divided clock lengthens each phase by its extra clk periods. The leakage into each
    // virtual ground (differential, pA) adds its charge over the whole half period, the
    // non-overlap included, in fF V.
    task automatic leak(input real half);
        q1 = q1 + 1e-6 * leak1_pa * half;
        q2 = q2 + 1e-6 * leak2_pa * half;
    endtask

    // end of p1: settle, sample, then the sampled charges join the virtual grounds in p2.
    // rst follows hold only in p1, as the clock generator's latch does.
    always @(negedge fclk) begin
        real u, vg, out, half, span;
        half = half_ns();
        span = phase_ns + (half > 250.0 ? half - 250.0 : 0.0);
        edge_ns = $realtime;
        rst = hold !== 1'b0;
        if (rst) begin
            clear;
        end else begin
            u = unit_ff;
            leak(half);
            vg = cin_ota_ff + wire_vg_ff;
            v1 = phase(q1, ci1 * u, vg, cout_ff + wire_v1_ff + ca * u, v1, span);
            out = cout_ff + wire_out_ff + cfb * u + sar_ff;
            v2 = phase(q2, ci2 * u, vg, out, v2, span);
        end
        sample_in = inp - inn;
        sample_v1 = v1;
        sample_v2 = v2;
        vout = v2;
        if (!rst) begin
            q1 = q1 - cin * unit_ff * sample_in + cfb * unit_ff * sample_v2;
            q2 = q2 - ca * unit_ff * sample_v1;
        end
    end

    // end of p2: integrate, then the sampling capacitors leave with their charge and
    // the SAR, precharged to sar_level, connects to the output
    always @(posedge fclk) begin
        real u, vg, feedback, shunt, x, out, half, span;
        half = half_ns();
        span = phase_ns + (half > 250.0 ? half - 250.0 : 0.0);
        edge_ns = $realtime;
        if (rst) begin
            clear;
        end else begin
            u = unit_ff;
            vg = cin_ota_ff + wire_vg_ff;
            leak(half);

            feedback = (ci1 + cd) * u;
            shunt = (cin + cfb) * u + vg;
            v1 = phase(q1, feedback, shunt, cout_ff + wire_v1_ff, v1, span);
            x = ground(q1, feedback, shunt, v1);
            q1 = ci1 * u * (x - v1) + vg * x;

            feedback = ci2 * u;
            shunt = ca * u + vg;
            v2 = phase(q2, feedback, shunt, cout_ff + wire_out_ff, v2, span);
            x = ground(q2, feedback, shunt, v2);
            q2 = feedback * (x - v2) + vg * x;
        end
        vout = v2;
        if (!rst) begin
            out = cout_ff + wire_out_ff + cfb * unit_ff;
            v2 = (out * v2 + sar_ff * sar_level) / (out + sar_ff);
        end
    end

endmodule
