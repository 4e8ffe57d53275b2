// ======================================================================
// navela_loadstep_tb.sv  Model load step, 50 uA to 10 mA
// ======================================================================

`timescale 1ns/1ps

module navela_loadstep_tb;

    real  vin, vref, iload, vout, vgate;
    logic bias_en, ss_rel, pg_cmp;

    navela_model dut (
        .vin     (vin),
        .vref    (vref),
        .iload   (iload),
        .bias_en (bias_en),
        .ss_rel  (ss_rel),
        .vout    (vout),
        .vgate   (vgate),
        .pg_cmp  (pg_cmp)
    );

    // ------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------
    real settle_us  = 1500.0;   // wake and settle at 50 uA
    real edge_us    = 0.1;      // load edge, as the transistor bench
    real heavy_us   = 40.0;     // time at 10 mA
    real fine_ns    = 2.0;      // step from 10 us before the edge, within 0.01 mV of 0.5 ns
    real idle       = 50.0e-6;
    real heavy      = 10.0e-3;

    real v_before, v_min, v_sum, v_heavy, undershoot_mv;
    integer samples;
    real t;

    initial begin
        if (!$value$plusargs("vin=%f", vin)) vin = 3.0;
        vref    = 1.2;
        iload   = idle;
        bias_en = 1'b1;
        ss_rel  = 1'b1;

        // Wake at the model's coarse step
        #(settle_us * 1000.0 - 10000.0);

        // Output before the step, last 10 us
        dut.step_ns = fine_ns;
        v_sum   = 0.0;
        samples = 0;
        repeat (1000) begin
            #10;
            v_sum   = v_sum + vout;
            samples = samples + 1;
        end
        v_before = v_sum / samples;
        if (v_before < 1.746 || v_before > 1.854) begin
            $display("navela_loadstep_tb: output not regulated before the step, %f V", v_before);
            $fatal(1);
        end

        // Load edge, then the lowest output
        v_min = v_before;
        for (t = 0.0; t < edge_us * 1000.0; t = t + fine_ns) begin
            iload = idle + (heavy - idle) * t / (edge_us * 1000.0);
            #(fine_ns);
            if (vout < v_min) v_min = vout;
        end
        // Settled level over the last 5 us at 10 mA
        iload   = heavy;
        v_sum   = 0.0;
        samples = 0;
        for (t = 0.0; t < heavy_us * 1000.0; t = t + fine_ns) begin
            #(fine_ns);
            if (vout < v_min) v_min = vout;
            if (t >= (heavy_us - 5.0) * 1000.0) begin
                v_sum   = v_sum + vout;
                samples = samples + 1;
            end
        end
        v_heavy = v_sum / samples;

        undershoot_mv = (v_before - v_min) * 1000.0;
        $display("model_undershoot_mv = %.4f", undershoot_mv);
        $display("model_settled_mv = %.4f", (v_before - v_heavy) * 1000.0);
        $display("model_fz_khz = %.4f", dut.model_fz_hz / 1000.0);
        $display("model_vout_v = %.5f", v_before);
        $finish;
    end

endmodule
