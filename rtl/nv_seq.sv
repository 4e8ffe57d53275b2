// ======================================================================
// nv_seq.sv  Wake-up sequencer for the Navela regulator
// ======================================================================

module nv_seq (
    input  logic clk,
    input  logic en,
    input  logic pg_cmp,
    output logic bias_en,
    output logic ss_rel,
    output logic pg
);

    // ------------------------------------------------------------------
    // State codes and counts
    // ------------------------------------------------------------------
    // Thermometer codes {pg, ss_rel, bias_en}, so every output is a state flop
    localparam logic [2:0] OFF  = 3'b000;
    localparam logic [2:0] BIAS = 3'b001;
    localparam logic [2:0] RAMP = 3'b011;
    localparam logic [2:0] GOOD = 3'b111;

    // Hold BIAS for 10 cycles, because the Gm(s) cell moves FB by up to 0.1 V while it starts and
    // settles only 50 to 80 us after bias_en; a release before that leaves VSS off FB
    localparam logic [3:0] BIAS_LAST = 4'd9;   // 10 cycles of bias
    localparam logic [3:0] RAMP_LAST = 4'd7;   // 8 high samples
    localparam logic [3:0] GOOD_LAST = 4'd1;   // 2 low samples

    // ------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------
    // EN low clears both flops at once; release reaches the rest two edges later
    logic [1:0] en_sync;
    logic       run;

    always_ff @(posedge clk or negedge en) begin
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};
    end

    assign run = en_sync[1];

    // ------------------------------------------------------------------
    // Comparator synchroniser
    // ------------------------------------------------------------------
    // pg_cmp has no timing relation to clk; only pg_cmp_sync[1] feeds logic
    logic [1:0] pg_cmp_sync;
    logic       pg_ok;

    always_ff @(posedge clk or negedge run) begin
        if (!run) pg_cmp_sync <= 2'b00;
        else      pg_cmp_sync <= {pg_cmp_sync[0], pg_cmp};
    end

    assign pg_ok = pg_cmp_sync[1];

    // ------------------------------------------------------------------
    // State machine
    // ------------------------------------------------------------------
    (* fsm_encoding = "none" *) logic [2:0] state;
    logic [3:0] count;
    logic [2:0] state_next;
    logic [3:0] count_next;

    always_comb begin
        state_next = state;
        count_next = 4'd0;
        case (state)
            OFF: begin
                state_next = BIAS;
            end
            BIAS: begin
                if (count == BIAS_LAST) state_next = RAMP;
                else                    count_next = count + 4'd1;
            end
            RAMP: begin
                if (pg_ok && count == RAMP_LAST) state_next = GOOD;
                else if (pg_ok)                  count_next = count + 4'd1;
            end
            GOOD: begin
                if (!pg_ok && count == GOOD_LAST) state_next = RAMP;
                else if (!pg_ok)                  count_next = count + 4'd1;
            end
            default: begin
                state_next = OFF;
            end
        endcase
    end

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            state <= OFF;
            count <= 4'd0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------
    assign bias_en = state[0];
    assign ss_rel  = state[1];
    assign pg      = state[2];

endmodule
