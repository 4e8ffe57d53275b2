// ======================================================================
// nv_seq_reset_tb.sv  Sequencer reset test for unknown outputs
// ======================================================================
`timescale 1ns/1ps

module nv_seq_reset_tb;

    // ------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------
    // Read outputs well after each event, since the gate netlist runs with unit cell delays
    localparam real CLOCK_HALF_NS  = 5000.0;    // 100 kHz
    localparam real CLOCK_PHASE_NS = 0.5;
    localparam real RESET_AT_NS    = 2000.0;    // ahead of the first clock edge
    localparam real SETTLE_NS      = 100.0;
    localparam int  RESET_EDGES    = 4;
    localparam int  WAKE_EDGES     = 40;
    localparam int  CMP_RISE_EDGE  = 20;

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------
    // EN and pg_cmp start unknown, as at power-up; pg_cmp stays unknown for as long as EN is low
    logic clk = 1'b0;
    logic en;
    logic pg_cmp;
    wire  bias_en;
    wire  ss_rel;
    wire  pg;

    nv_seq dut (
        .clk     (clk),
        .en      (en),
        .pg_cmp  (pg_cmp),
        .bias_en (bias_en),
        .ss_rel  (ss_rel),
        .pg      (pg)
    );

    initial begin
        #(CLOCK_PHASE_NS);
        forever #(CLOCK_HALF_NS) clk = ~clk;
    end

    // ------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------
    int unknown_outputs = 0;

    task automatic check_output(input logic value, input string name, input string when);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("FAIL  %9.3f us  %s: %s reads %b", $realtime / 1000.0, when, name, value);
        end
    endtask

    task automatic check_known(input string when);
        check_output(bias_en, "bias_en", when);
        check_output(ss_rel,  "ss_rel",  when);
        check_output(pg,      "pg",      when);
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    initial begin
        pg_cmp = 1'bx;

        // EN low, then the first clock edges
        #(RESET_AT_NS);
        en = 1'b0;
        #(SETTLE_NS);
        check_known("EN low, before any clock edge");
        for (int edge_index = 1; edge_index <= RESET_EDGES; edge_index++) begin
            @(posedge clk);
            #(SETTLE_NS);
            check_known($sformatf("EN low, clock edge %0d", edge_index));
        end

        // A whole wake after reset, with pg_cmp known from EN onwards
        @(negedge clk);
        pg_cmp = 1'b0;
        en     = 1'b1;
        for (int edge_index = 1; edge_index <= WAKE_EDGES; edge_index++) begin
            @(posedge clk);
            #(SETTLE_NS);
            check_known($sformatf("EN high, clock edge %0d", edge_index));
            if (edge_index == CMP_RISE_EDGE) pg_cmp = 1'b1;
        end
        $display("note  %9.3f us  outputs after the wake: pg %b, ss_rel %b, bias_en %b",
                 $realtime / 1000.0, pg, ss_rel, bias_en);

        // EN low again, between edges
        #(CLOCK_HALF_NS / 2.0);
        en = 1'b0;
        #(SETTLE_NS);
        check_known("EN low again, before the next clock edge");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
