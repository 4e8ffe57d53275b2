// ======================================================================
// logic_garbled.sv  Sequencer source cut off inside its port list
// ======================================================================

module nv_seq (
    input  logic clk,
    input  logic en,
    input  logic pg_cmp,
    output logic bias_en,
