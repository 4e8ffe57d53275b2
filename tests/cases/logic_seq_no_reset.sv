// ======================================================================
// logic_seq_no_reset.sv  Sequencer stand-in whose flops have no reset
// ======================================================================

module nv_seq (
    input  logic clk,
    input  logic en,
    input  logic pg_cmp,
    output logic bias_en,
    output logic ss_rel,
    output logic pg
);

    always_ff @(posedge clk) begin
        if (en) {pg, ss_rel, bias_en} <= {ss_rel, bias_en, 1'b1};
    end

endmodule
