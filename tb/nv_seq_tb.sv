// ======================================================================
// nv_seq_tb.sv  Self-checking sequencer bench around the regulator model
// ======================================================================
`timescale 1ns/1ps

module nv_seq_tb;

    // ------------------------------------------------------------------
    // Timing and limits
    // ------------------------------------------------------------------
    // Shift the clock half a nanosecond off the model's whole-nanosecond steps, so pg_cmp never
    // moves on a clock edge and the edge counts below have one answer
    localparam real CLOCK_HALF_NS  = 5000.0;    // 100 kHz
    localparam real CLOCK_PHASE_NS = 0.5;
    localparam real MID_CYCLE_NS   = 3000.0;    // EN moves between edges
    localparam real WAKE_LIMIT_NS  = 1.0e6;     // enable to power-good
    localparam real WATCHDOG_NS    = 20.0e6;

    localparam int  SYNC_STAGES    = 2;
    localparam int  BIAS_CYCLES    = 10;
    localparam int  GOOD_SAMPLES   = 8;
    localparam int  LOW_SAMPLES    = 2;
    localparam int  ENABLE_TO_BIAS = SYNC_STAGES + 1;    // synchroniser, then OFF to BIAS
    localparam int  LOW_TO_DROP    = SYNC_STAGES + LOW_SAMPLES;
    localparam int  WAKE_CYCLES    = 150;                // wait bound for PG
    localparam int  HOLD_CYCLES    = 6;
    localparam int  STUCK_CYCLES   = 150;

    localparam real VOUT_NOMINAL   = 1.8;
    localparam real WAKE_ERROR     = 0.02;
    localparam real CHARGED_FLOOR  = 0.90;      // of nominal, through a warm re-enable
    localparam real COLD_CEILING   = 0.1;       // V

    localparam logic [2:0] OFF  = 3'b000;       // {pg, ss_rel, bias_en}
    localparam logic [2:0] BIAS = 3'b001;
    localparam logic [2:0] RAMP = 3'b011;
    localparam logic [2:0] GOOD = 3'b111;

    // ------------------------------------------------------------------
    // Regulator model and sequencer
    // ------------------------------------------------------------------
    logic clk = 1'b0;
    logic en;                                   // unknown until the power-up reset
    real  vin   = 3.0;
    real  vref  = 1.2;
    real  iload = 1.0e-3;                       // wake row load

    real  vout;
    real  vgate;
    logic pg_cmp_model;
    logic bias_en;
    logic ss_rel;
    logic pg;

    // Comparator override on the wire between model and sequencer
    logic cmp_forced   = 1'b0;
    logic cmp_override = 1'b0;
    logic pg_cmp;
    assign pg_cmp = cmp_override ? cmp_forced : pg_cmp_model;

    navela_model model (
        .vin     (vin),
        .vref    (vref),
        .iload   (iload),
        .bias_en (bias_en),
        .ss_rel  (ss_rel),
        .vout    (vout),
        .vgate   (vgate),
        .pg_cmp  (pg_cmp_model)
    );

    nv_seq dut (
        .clk     (clk),
        .en      (en),
        .pg_cmp  (pg_cmp),
        .bias_en (bias_en),
        .ss_rel  (ss_rel),
        .pg      (pg)
    );

    wire [2:0] outputs = {pg, ss_rel, bias_en};

    // ------------------------------------------------------------------
    // Clock and edge records
    // ------------------------------------------------------------------
    initial begin
        #(CLOCK_PHASE_NS);
        forever #(CLOCK_HALF_NS) clk = ~clk;
    end

    int  edge_count = 0;
    always @(posedge clk) edge_count++;

    int  bias_rise_edge;
    int  ss_rise_edge;
    int  pg_rise_edge;
    int  pg_fall_edge;
    int  cmp_rise_edge;
    int  bias_falls = 0;
    int  ss_falls   = 0;
    int  pg_rises   = 0;
    int  pg_falls   = 0;
    real pg_rise_time;
    real vout_at_pg;
    real vout_min;

    always @(posedge bias_en) bias_rise_edge = edge_count;
    always @(posedge ss_rel)  ss_rise_edge   = edge_count;
    always @(posedge pg_cmp)  cmp_rise_edge  = edge_count;
    always @(negedge bias_en) bias_falls++;
    always @(negedge ss_rel)  ss_falls++;

    always @(posedge pg) begin
        pg_rise_edge = edge_count;
        pg_rise_time = $realtime;
        vout_at_pg   = vout;
        pg_rises++;
    end

    always @(negedge pg) begin
        pg_fall_edge = edge_count;
        pg_falls++;
    end

    always @(negedge clk) if (vout < vout_min) vout_min = vout;

    // ------------------------------------------------------------------
    // Checks and summary
    // ------------------------------------------------------------------
    int failures = 0;
    bit finished = 1'b0;

    task automatic check(input bit passed, input string message);
        if (!passed) begin
            failures++;
            $display("FAIL  %9.1f us  %s", $realtime / 1000.0, message);
        end
    endtask

    task automatic expect_outputs(input logic [2:0] expected, input string where);
        check(outputs === expected,
              $sformatf("%s: pg ss_rel bias_en read %b, expected %b", where, outputs, expected));
    endtask

    task automatic finish_run();
        if (!finished) begin
            finished = 1'b1;
            $display("failures = %0d", failures);
            $finish;
        end
    endtask

    // Every wait below is bounded; this catches a bench that hangs all the same
    initial begin
        #(WATCHDOG_NS);
        check(1'b0, "watchdog: the bench did not reach its end");
        finish_run();
    end

    // ------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------
    int  enable_edge;
    real enable_time;

    task automatic raise_enable();
        @(posedge clk);
        #(MID_CYCLE_NS);
        en          = 1'b1;
        enable_edge = edge_count;
        enable_time = $realtime;
        vout_min    = vout;
    endtask

    // Drop EN between clock edges, so an output that clears only on an edge still reads high 1 ns later
    task automatic drop_enable(input logic [2:0] state_code, input string state_name);
        @(posedge clk);
        #(MID_CYCLE_NS);
        expect_outputs(state_code, $sformatf("%s before EN falls", state_name));
        en = 1'b0;
        #1;
        expect_outputs(OFF, $sformatf("%s, 1 ns after EN falls", state_name));
        repeat (HOLD_CYCLES) begin
            @(negedge clk);
            expect_outputs(OFF, $sformatf("%s, EN held low", state_name));
        end
    endtask

    task automatic await_output(input int index, input logic level, input int limit, output bit seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < limit && !seen; cycle++) begin
            @(negedge clk);
            seen = (outputs[index] === level);
        end
    endtask

    // bias_en and ss_rel follow EN at fixed counts. PG follows eight high pg_cmp samples counted from
    // RAMP, or from a later pg_cmp rise through the two synchroniser flops.
    task automatic check_wake(input string name);
        bit  seen;
        int  bias_before;
        int  ss_before;
        int  expected_edge;
        real error;

        bias_before = bias_falls;
        ss_before   = ss_falls;

        await_output(0, 1'b1, ENABLE_TO_BIAS + 2, seen);
        check(seen, $sformatf("%s: bias_en did not rise", name));
        check(!seen || bias_rise_edge - enable_edge == ENABLE_TO_BIAS,
              $sformatf("%s: bias_en rose %0d clock edges after EN, expected %0d",
                        name, bias_rise_edge - enable_edge, ENABLE_TO_BIAS));
        expect_outputs(BIAS, $sformatf("%s, BIAS", name));

        await_output(1, 1'b1, BIAS_CYCLES + 2, seen);
        check(seen, $sformatf("%s: ss_rel did not rise", name));
        check(!seen || ss_rise_edge - bias_rise_edge == BIAS_CYCLES,
              $sformatf("%s: ss_rel rose %0d clock edges after bias_en, expected %0d",
                        name, ss_rise_edge - bias_rise_edge, BIAS_CYCLES));

        await_output(2, 1'b1, WAKE_CYCLES, seen);
        check(seen, $sformatf("%s: PG did not rise within %0d cycles of ss_rel", name, WAKE_CYCLES));
        if (seen) begin
            expected_edge = ss_rise_edge + GOOD_SAMPLES;
            if (cmp_rise_edge + SYNC_STAGES + GOOD_SAMPLES > expected_edge)
                expected_edge = cmp_rise_edge + SYNC_STAGES + GOOD_SAMPLES;
            check(pg_rise_edge == expected_edge,
                  $sformatf("%s: PG rose %0d clock edges after pg_cmp and %0d after ss_rel, expected %0d and %0d",
                            name, pg_rise_edge - cmp_rise_edge, pg_rise_edge - ss_rise_edge,
                            expected_edge - cmp_rise_edge, expected_edge - ss_rise_edge));
            check(pg_rise_time - enable_time <= WAKE_LIMIT_NS,
                  $sformatf("%s: PG %0.1f us after EN, limit %0.1f us",
                            name, (pg_rise_time - enable_time) / 1000.0, WAKE_LIMIT_NS / 1000.0));
            error = (vout_at_pg - VOUT_NOMINAL) / VOUT_NOMINAL;
            check(error <= WAKE_ERROR && error >= -WAKE_ERROR,
                  $sformatf("%s: VOUT %0.4f V at PG, %0.2f %% from %0.1f V", name, vout_at_pg,
                            100.0 * error, VOUT_NOMINAL));
            $display("note  %9.1f us  %s: PG %0.1f us after EN, VOUT %0.4f V at PG", $realtime / 1000.0,
                     name, (pg_rise_time - enable_time) / 1000.0, vout_at_pg);
        end
        check(bias_falls == bias_before && ss_falls == ss_before,
              $sformatf("%s: bias_en fell %0d and ss_rel fell %0d times during the wake",
                        name, bias_falls - bias_before, ss_falls - ss_before));
        expect_outputs(GOOD, $sformatf("%s, GOOD", name));
    endtask

    // Called at a falling edge: the next rising edges sample the pattern, then the model drives
    // pg_cmp again from a falling edge
    task automatic force_samples(input string pattern);
        cmp_override = 1'b1;
        for (int i = 0; i < pattern.len(); i++) begin
            cmp_forced = (pattern[i] == "1");
            @(negedge clk);
        end
        cmp_override = 1'b0;
    endtask

    task automatic check_kept(input string pattern);
        int falls_before;
        check(pg_cmp_model === 1'b1, $sformatf("samples %s: model pg_cmp low before the override", pattern));
        expect_outputs(GOOD, $sformatf("samples %s, before", pattern));
        falls_before = pg_falls;
        force_samples(pattern);
        repeat (HOLD_CYCLES) @(negedge clk);
        check(pg_falls == falls_before, $sformatf("samples %s: PG fell on a pg_cmp glitch", pattern));
        expect_outputs(GOOD, $sformatf("samples %s, after", pattern));
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    initial begin : sequence_run
        bit seen;
        int low_edge;
        int bias_before;
        int ss_before;
        int rises_before;

        // Power-up reset
        #10;
        en = 1'b0;
        repeat (3) @(negedge clk);
        expect_outputs(OFF, "EN low from power-up");

        // EN low in OFF, between the second synchroniser edge and BIAS
        @(posedge clk);
        #(MID_CYCLE_NS);
        en = 1'b1;
        repeat (SYNC_STAGES - 1) @(posedge clk);
        drop_enable(OFF, "OFF");

        // EN low in BIAS
        raise_enable();
        await_output(0, 1'b1, ENABLE_TO_BIAS + 2, seen);
        check(seen, "BIAS case: bias_en did not rise");
        repeat (4) @(negedge clk);
        drop_enable(BIAS, "BIAS");

        // Wake from EN with VOUT at rest
        check(vout < COLD_CEILING, $sformatf("cold wake: VOUT %0.3f V before EN", vout));
        raise_enable();
        check_wake("cold wake");

        // Power-good filter in GOOD
        check_kept("0");
        check_kept("010");

        check(pg_cmp_model === 1'b1, "two low samples: model pg_cmp low before the override");
        expect_outputs(GOOD, "two low samples, before");
        bias_before = bias_falls;
        ss_before   = ss_falls;
        low_edge    = edge_count;
        force_samples("00");
        await_output(2, 1'b0, LOW_TO_DROP, seen);
        if (!seen) begin
            check(1'b0, $sformatf("two low samples: PG still high %0d clock edges after pg_cmp fell", LOW_TO_DROP));
        end else begin
            check(pg_fall_edge - low_edge == LOW_TO_DROP,
                  $sformatf("two low samples: PG fell %0d clock edges after pg_cmp, expected %0d",
                            pg_fall_edge - low_edge, LOW_TO_DROP));
            await_output(2, 1'b1, GOOD_SAMPLES + SYNC_STAGES + 2, seen);
            check(seen, "two low samples: PG did not come back");
            check(!seen || pg_rise_edge - cmp_rise_edge == SYNC_STAGES + GOOD_SAMPLES,
                  $sformatf("two low samples: PG back %0d clock edges after pg_cmp, expected %0d",
                            pg_rise_edge - cmp_rise_edge, SYNC_STAGES + GOOD_SAMPLES));
        end
        check(bias_falls == bias_before && ss_falls == ss_before,
              "two low samples: bias_en or ss_rel fell");

        // EN low in GOOD, then a re-enable with VOUT still charged
        drop_enable(GOOD, "GOOD");
        check(vout > CHARGED_FLOOR * VOUT_NOMINAL, $sformatf("re-enable: VOUT %0.3f V before EN", vout));
        raise_enable();
        check_wake("warm re-enable");
        check(vout_min > CHARGED_FLOOR * VOUT_NOMINAL,
              $sformatf("warm re-enable: VOUT fell to %0.3f V, floor %0.3f V",
                        vout_min, CHARGED_FLOOR * VOUT_NOMINAL));
        $display("note  %9.1f us  warm re-enable: VOUT %0.4f V at its lowest", $realtime / 1000.0, vout_min);

        // pg_cmp never rising: RAMP holds with ss_rel high and PG low
        drop_enable(GOOD, "GOOD, before the stuck comparator");
        cmp_forced   = 1'b0;
        cmp_override = 1'b1;
        raise_enable();
        await_output(1, 1'b1, ENABLE_TO_BIAS + BIAS_CYCLES + 2, seen);
        check(seen, "stuck comparator: ss_rel did not rise");
        rises_before = pg_rises;
        for (int cycle = 0; cycle < STUCK_CYCLES; cycle++) begin
            @(negedge clk);
            expect_outputs(RAMP, $sformatf("stuck comparator, cycle %0d of RAMP", cycle));
        end
        check(pg_rises == rises_before, "stuck comparator: PG rose");

        // EN low in RAMP
        drop_enable(RAMP, "RAMP");

        // One low sample in RAMP restarts the count of eight
        raise_enable();
        await_output(1, 1'b1, ENABLE_TO_BIAS + BIAS_CYCLES + 2, seen);
        check(seen, "filter restart: ss_rel did not rise");
        cmp_forced = 1'b1;
        repeat (5) @(negedge clk);
        cmp_forced = 1'b0;
        @(negedge clk);
        cmp_forced = 1'b1;
        await_output(2, 1'b1, GOOD_SAMPLES + SYNC_STAGES + 2, seen);
        check(seen, "filter restart: PG did not rise");
        check(!seen || pg_rise_edge - cmp_rise_edge == SYNC_STAGES + GOOD_SAMPLES,
              $sformatf("filter restart: PG rose %0d clock edges after the last pg_cmp rise, expected %0d",
                        pg_rise_edge - cmp_rise_edge, SYNC_STAGES + GOOD_SAMPLES));
        check(pg_cmp_model === 1'b1, "filter restart: model pg_cmp low on a settled output");
        @(negedge clk);
        cmp_override = 1'b0;
        repeat (HOLD_CYCLES) @(negedge clk);
        expect_outputs(GOOD, "model pg_cmp handed back");

        finish_run();
    end

endmodule
