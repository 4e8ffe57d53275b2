// ======================================================================
// navela_model.sv  Real-number model of the Navela regulator
// ======================================================================

`timescale 1ns/1ps

module navela_model (
    input  real  vin,
    input  real  vref,
    input  real  iload,
    input  logic bias_en,
    input  logic ss_rel,
    output real  vout,
    output real  vgate,
    output logic pg_cmp
);

    // ------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------
    // Loop defaults are the tt block runs of the model bench (3.0 V,
    // 27 C, extracted nv_ea and nv_gmz), and the wake-up defaults the tt
    // runs of the bias, ss and pg benches; +params=FILE replaces any of
    // them with lines of "name value" in SI units.
    real    step_ns         = 20.0;     // integration step

    real    ea_gm1          = 3.95e-5;  // input pair, FB to out1
    real    ea_ro1          = 1.85e5;   // out1 to ground
    real    ea_c1           = 1.08e-12; // out1 to ground
    real    ea_v1           = 0.824;    // out1 at balance
    real    ea_itail        = 5.94e-6;  // input pair tail
    real    ea_cc           = 2.95e-13; // Miller capacitor
    real    ea_rz           = 1.89e4;   // Miller zero resistor
    real    ea_gm2          = 4.91e-4;  // second stage, out1 to GATE
    real    ea_ro2          = 4.20e4;   // GATE to VIN
    real    ea_i2           = 2.90e-5;  // second stage at balance
    real    ea_i2max        = 7.48e-4;  // second stage at VOUT 1.65 V, its limit
    real    ea_cg           = 2.62e-12; // GATE to ground, pass gate included
    real    ea_cx           = 1.02e-13; // out1 to GATE beside the Miller branch

    real    pass_vsd        = 1.2;      // source-drain voltage of the table
    real    pass_lambda     = 0.239;    // current rise per volt of VSD
    real    pass_vsg_first  = 0.3;      // table start
    real    pass_vsg_step   = 0.1;      // table pitch
    integer pass_points     = 16;
    real    pass_id [0:31];             // drain current at each VSG

    real    div_rtop        = 1.024e5;  // VOUT to FB
    real    div_rbot        = 5.12e4;   // FB to ground
    real    fb_c            = 2.55e-13; // FB to ground

    real    gmz_kc1         = 8.06e-12; // K C1 of the Gm(s) cell
    real    gmz_pole_hz     = 2.07e7;   // its current pole

    real    out_c           = 2.2e-6;   // output capacitor
    real    out_esr         = 0.01;     // its series resistance

    real    ref_ratio       = 0.5;      // VREFH over VREF
    real    ss_slope        = 1824.0;   // V/s at VSS, 0.6 V in 329 us
    real    bias_start_s    = 2.0e-6;   // bias enable to working currents
    real    pg_ratio        = 0.68027;  // PGTAP over VOUT, 100/147
    real    pg_hyst         = 0.005;    // falling trip below rising
    real    pg_delay_s      = 1.03e-6;  // comparator and shifter delay

    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------
    real out1, zero, gate, output_node, capacitor, fb, lag;

    real vss;                         // soft-start capacitor
    real bias_time;                   // time since bias_en rose
    real pg_time;                     // time the comparator's input has differed from its output
    real model_fz_hz;
    logic bias_ready;

    // ------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------
    task read_parameters;
        reg [8*40-1:0] name;
        reg [8*256-1:0] path;
        real    value;
        integer file, count, index;
        if (!$value$plusargs("params=%s", path)) return;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("navela_model: cannot open %0s", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2) begin
                $display("navela_model: unreadable line in %0s", path);
                $fatal(1);
            end
            if      (name == "step_ns")         step_ns        = value;
            else if (name == "ea_gm1")          ea_gm1         = value;
            else if (name == "ea_ro1")          ea_ro1         = value;
            else if (name == "ea_c1")           ea_c1          = value;
            else if (name == "ea_v1")           ea_v1          = value;
            else if (name == "ea_itail")        ea_itail       = value;
            else if (name == "ea_cc")           ea_cc          = value;
            else if (name == "ea_rz")           ea_rz          = value;
            else if (name == "ea_gm2")          ea_gm2         = value;
            else if (name == "ea_ro2")          ea_ro2         = value;
            else if (name == "ea_i2")           ea_i2          = value;
            else if (name == "ea_i2max")        ea_i2max       = value;
            else if (name == "ea_cg")           ea_cg          = value;
            else if (name == "ea_cx")           ea_cx          = value;
            else if (name == "pass_vsd")        pass_vsd       = value;
            else if (name == "pass_lambda")     pass_lambda    = value;
            else if (name == "pass_vsg_first")  pass_vsg_first = value;
            else if (name == "pass_vsg_step")   pass_vsg_step  = value;
            else if (name == "pass_points")     pass_points    = $rtoi(value);
            else if (name == "div_rtop")        div_rtop       = value;
            else if (name == "div_rbot")        div_rbot       = value;
            else if (name == "fb_c")            fb_c           = value;
            else if (name == "gmz_kc1")         gmz_kc1        = value;
            else if (name == "gmz_pole_hz")     gmz_pole_hz    = value;
            else if (name == "out_c")           out_c          = value;
            else if (name == "out_esr")         out_esr        = value;
            else if (name == "ss_slope")        ss_slope       = value;
            else if (name == "bias_start_s")    bias_start_s   = value;
            else if (name == "pg_hyst")         pg_hyst        = value;
            else if (name == "pg_delay_s")      pg_delay_s     = value;
            else if ($sscanf(name, "pass_id_%d", index) == 1 && index >= 0 && index < 32)
                pass_id[index] = value;
            else begin
                $display("navela_model: unknown parameter %0s", name);
                $fatal(1);
            end
        end
        $fclose(file);
        if (pass_points < 2 || pass_points > 32) begin
            $display("navela_model: pass_points %0d lies outside 2 to 32", pass_points);
            $fatal(1);
        end
    endtask

    // ------------------------------------------------------------------
    // Pass device
    // ------------------------------------------------------------------
    // Drain current from the table, interpolated in log(I) so that the
    // subthreshold end keeps its slope; gm is the table's slope.
    function real pass_current(input real vsg, input real vsd);
        real position, fraction, low, high, current;
        integer index;
        position = (vsg - pass_vsg_first) / pass_vsg_step;
        if (position < 0.0) begin
            low      = pass_id[0];
            current  = low * $exp(position * $ln(pass_id[1] / pass_id[0]));
        end else if (position >= pass_points - 1) begin
            index    = pass_points - 2;
            fraction = position - index;
            current  = pass_id[index] + fraction * (pass_id[index + 1] - pass_id[index]);
        end else begin
            index    = $rtoi($floor(position));
            fraction = position - index;
            low      = $ln(pass_id[index]);
            high     = $ln(pass_id[index + 1]);
            current  = $exp(low + fraction * (high - low));
        end
        // Channel-length modulation, and triode below 0.1 V
        current = current * (1.0 + pass_lambda * (vsd - pass_vsd));
        if (vsd < 0.1) current = current * vsd / 0.1;
        if (vsd <= 0.0) current = 0.0;
        return current;
    endfunction

    // ------------------------------------------------------------------
    // Second stage and input pair
    // ------------------------------------------------------------------
    // The second stage runs in weak inversion, so its current grows
    // exponentially with out1 at the measured gm2 / i2; the linear law
    // read 15% less out1 swing between the 50 uA and 10 mA gate levels.
    function real stage_two(input real out1);
        real exponent;
        exponent = ea_gm2 / ea_i2 * (out1 - ea_v1);
        if (exponent > $ln(ea_i2max / ea_i2)) return ea_i2max;
        return ea_i2 * $exp(exponent);
    endfunction

    function real tanh_limited(input real x);
        if (x > 20.0)  return 1.0;
        if (x < -20.0) return -1.0;
        return ($exp(2.0 * x) - 1.0) / ($exp(2.0 * x) + 1.0);
    endfunction

    // ------------------------------------------------------------------
    // One step
    // ------------------------------------------------------------------
    task advance(input real dt);
        real reference, overdrive, slope, i1, g1, i2, g2;
        real vsg, vsd, ip, gmp, gdsp, dv;
        real lag_tau, kgmz, clamp, pull_up;
        real lag_a, lag_b, cap_g, cap_a, cap_b, fb_g, fb_a, fb_b, zero_g, zero_a, zero_b, zero_c;
        real m11, m12, m13, m21, m22, m32, m33, r1, r2, r3, determinant;

        // Bias, soft-start reference
        if (bias_en) bias_time = bias_time + dt;
        else         bias_time = 0.0;
        bias_ready = bias_en && bias_time >= bias_start_s;

        if (!ss_rel || !bias_ready) vss = fb;
        else                        vss = vss + ss_slope * dt;
        reference = vref * ref_ratio;
        if (vss < reference) reference = vss;

        // Input pair around the last FB
        overdrive = reference - fb;
        slope     = 1.0 - tanh_limited(ea_gm1 * overdrive / ea_itail) ** 2;
        i1        = ea_itail * tanh_limited(ea_gm1 * overdrive / ea_itail);
        g1        = ea_gm1 * slope;

        // Second stage around the last out1
        i2 = stage_two(out1);
        g2 = (i2 < ea_i2max) ? i2 * ea_gm2 / ea_i2 : 0.0;

        // Out1 held low before release, GATE pulled up while disabled
        clamp   = (bias_ready && ss_rel) ? 0.0 : 1.0e-3;
        pull_up = bias_en ? 0.0 : 1.0e-3;
        if (!bias_ready) begin
            i1 = 0.0; g1 = 0.0; i2 = 0.0; g2 = 0.0;
        end

        // Pass device around the last GATE and VOUT
        vsg  = vin - gate;
        vsd  = vin - output_node;
        ip   = pass_current(vsg, vsd);
        dv   = 1.0e-3;
        gmp  = (pass_current(vsg + dv, vsd) - pass_current(vsg - dv, vsd)) / (2.0 * dv);
        gdsp = (pass_current(vsg, vsd + dv) - pass_current(vsg, vsd - dv)) / (2.0 * dv);

        // Gm(s) cell, off until the bias runs
        lag_tau = 1.0 / (2.0 * 3.141592653589793 * gmz_pole_hz);
        kgmz    = bias_ready ? gmz_kc1 / lag_tau : 0.0;
        if (!bias_ready) lag = output_node;

        // Backward Euler on the seven nodes. The lag state, the output
        // capacitor, FB and the Miller zero node are each eliminated in
        // turn, which leaves three equations in out1, GATE and VOUT.
        lag_a       = lag_tau / dt / (lag_tau / dt + 1.0) * lag;
        lag_b       = 1.0 / (lag_tau / dt + 1.0);
        cap_g       = out_c / dt + 1.0 / out_esr;
        cap_a       = out_c / dt * capacitor / cap_g;
        cap_b       = 1.0 / out_esr / cap_g;
        fb_g        = fb_c / dt + 1.0 / div_rtop + 1.0 / div_rbot;
        fb_a        = (fb_c / dt * fb - kgmz * lag_a) / fb_g;
        fb_b        = (1.0 / div_rtop + kgmz - kgmz * lag_b) / fb_g;
        zero_g      = ea_cc / dt + 1.0 / ea_rz;
        zero_a      = ea_cc / dt * (zero - out1) / zero_g;
        zero_b      = ea_cc / dt / zero_g;
        zero_c      = 1.0 / ea_rz / zero_g;

        // out1: C1, ro1, Miller branch, Cx, input pair
        m11 = ea_c1 / dt + 1.0 / ea_ro1 + ea_cc / dt + ea_cx / dt + clamp - ea_cc / dt * zero_b;
        m12 = -ea_cc / dt * zero_c - ea_cx / dt;
        m13 = g1 * fb_b;
        r1  = ea_c1 / dt * out1 + ea_v1 / ea_ro1 + ea_cc / dt * (out1 - zero) + ea_cx / dt * (out1 - gate)
            + i1 + g1 * fb + ea_cc / dt * zero_a - g1 * fb_a;

        // GATE: Cg, ro2 to VIN, second stage, Rz, Cx
        m21 = g2 - zero_b / ea_rz - ea_cx / dt;
        m22 = ea_cg / dt + ea_cx / dt + 1.0 / ea_ro2 + 1.0 / ea_rz + pull_up - zero_c / ea_rz;
        r2  = ea_cg / dt * gate + ea_cx / dt * (gate - out1) + vin / ea_ro2 + pull_up * vin - i2 + g2 * out1
            + zero_a / ea_rz;

        // VOUT: pass, load, divider, ESR
        m32 = gmp;
        m33 = 1.0 / div_rtop + 1.0 / out_esr + gdsp - fb_b / div_rtop - cap_b / out_esr;
        r3  = ip + gmp * gate + gdsp * output_node - iload + fb_a / div_rtop + cap_a / out_esr;

        determinant = m11 * m22 * m33 - m12 * m21 * m33 + m13 * m21 * m32;
        out1        = (r1 * m22 * m33 - m12 * r2 * m33 + m13 * (r2 * m32 - m22 * r3)) / determinant;
        gate        = (m11 * r2 * m33 - r1 * m21 * m33 + m13 * m21 * r3) / determinant;
        output_node = (r3 - m32 * gate) / m33;
        fb          = fb_a + fb_b * output_node;
        capacitor   = cap_a + cap_b * output_node;
        lag         = bias_ready ? lag_a + lag_b * output_node : output_node;
        zero        = zero_a + zero_b * out1 + zero_c * gate;

        // Power-good comparator with hysteresis and delay
        if (!bias_en) begin
            pg_cmp  = 1'b0;
            pg_time = 0.0;
        end else if ((pg_cmp == 1'b0 && output_node * pg_ratio > vref) ||
                     (pg_cmp == 1'b1 && output_node * pg_ratio < vref * (1.0 - pg_hyst))) begin
            pg_time = pg_time + dt;
            if (pg_time >= pg_delay_s) begin
                pg_cmp  = ~pg_cmp;
                pg_time = 0.0;
            end
        end else begin
            pg_time = 0.0;
        end

        vout  = output_node;
        vgate = gate;
    endtask

    // ------------------------------------------------------------------
    // Start and time loop
    // ------------------------------------------------------------------
    integer index;
    initial begin
        for (index = 0; index < 32; index = index + 1) pass_id[index] = 1.0e-12;
        pass_id[0]  = 5.969e-10;  pass_id[1]  = 4.958e-09;  pass_id[2]  = 4.450e-08;  pass_id[3]  = 3.968e-07;
        pass_id[4]  = 3.393e-06;  pass_id[5]  = 2.642e-05;  pass_id[6]  = 1.796e-04;  pass_id[7]  = 9.777e-04;
        pass_id[8]  = 3.464e-03;  pass_id[9]  = 8.048e-03;  pass_id[10] = 1.429e-02;  pass_id[11] = 2.175e-02;
        pass_id[12] = 3.015e-02;  pass_id[13] = 3.933e-02;  pass_id[14] = 4.916e-02;  pass_id[15] = 5.953e-02;
        read_parameters();
        model_fz_hz = 1.0 / (2.0 * 3.141592653589793 * div_rtop * gmz_kc1);
        out1 = 0.0; zero = 0.0; gate = 0.0; output_node = 0.0; capacitor = 0.0; fb = 0.0; lag = 0.0;
        bias_time  = 0.0;
        pg_time    = 0.0;
        vss        = 0.0;
        bias_ready = 1'b0;
        pg_cmp     = 1'b0;
        #0;
        gate = vin;
        vout    = 0.0;
        vgate   = vin;
        forever begin
            #(step_ns);
            advance(step_ns * 1.0e-9);
        end
    end

endmodule
