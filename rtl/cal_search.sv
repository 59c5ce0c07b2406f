// ============================================================================
// cal_search.sv   successive-approximation search for the Gm trim code
// ============================================================================

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       retune,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done,
    output logic       ch_reset,
    output logic       chop,
    output logic       strobe,
    output logic       sc_enable,
    output logic       power_down,
    output logic       half,
    output logic       hold
);

    // ------------------------------------------------------------------------
    // Sequence constants
    // ------------------------------------------------------------------------
    localparam logic [3:0] SETTLE_LAST = 4'd15;
    localparam logic [3:0] RESET_LAST  = 4'd2;
    localparam logic [3:0] CHOP_FIRST  = 4'd7;
    localparam logic [3:0] STROBE_STEP = 4'd11;
    localparam logic [5:0] FIRST_TRIAL = 6'b100000;

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        SETTLE = 3'd1,
        SEARCH = 3'd2,
        FINISH = 3'd3,
        HOLD   = 3'd4
    } state_t;

    state_t     state, state_next;
    logic [3:0] step, step_next;
    logic [2:0] bit_index, bit_index_next;
    logic       retuning, retuning_next;
    logic [2:0] retune_sync;
    logic       retune_rise;

    logic [5:0] code_next;
    logic       done_next;
    logic       ch_reset_next;
    logic       chop_next;
    logic       strobe_next;
    logic       sc_enable_next;
    logic       power_down_next;
    logic       half_next;
    logic       hold_next;

    // ------------------------------------------------------------------------
    // Retune request
    // ------------------------------------------------------------------------
    // retune comes from the system's clock domain: two flops synchronise it
    // and the third finds its rising edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            retune_sync <= 3'b000;
        else
            retune_sync <= {retune_sync[1:0], retune};
    end

    assign retune_rise = retune_sync[1] & ~retune_sync[2];

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    always_comb begin
        state_next     = state;
        step_next      = step;
        bit_index_next = bit_index;
        code_next      = code;
        retuning_next  = retuning;

        case (state)
            IDLE: begin
                state_next = SETTLE;
                step_next  = 4'd0;
            end

            SETTLE: begin
                if (step == SETTLE_LAST) begin
                    state_next     = SEARCH;
                    step_next      = 4'd0;
                    bit_index_next = 3'd5;
                end else begin
                    step_next = step + 4'd1;
                end
            end

            SEARCH: begin
                if (step == STROBE_STEP) begin
                    code_next[bit_index] = cmp;
                    step_next            = 4'd0;
                    if (bit_index == 3'd0) begin
                        state_next = FINISH;
                    end else begin
                        bit_index_next              = bit_index - 3'd1;
                        code_next[bit_index - 3'd1] = 1'b1;
                    end
                end else begin
                    step_next = step + 4'd1;
                end
            end

            // Only a request seen after done starts a retune. The first cycle
            // opens the hold switch alone, so the filter's shifter gate is
            // isolated before the code or half moves.
            FINISH: begin
                if (retune_rise) begin
                    state_next    = HOLD;
                    retuning_next = 1'b1;
                end
            end

            HOLD: begin
                state_next     = SETTLE;
                step_next      = 4'd0;
                bit_index_next = 3'd5;
                code_next      = FIRST_TRIAL;
            end

            default: ;
        endcase

        if (state_next == FINISH)
            retuning_next = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Output decode for the coming cycle
    // ------------------------------------------------------------------------
    always_comb begin
        done_next       = 1'b0;
        ch_reset_next   = 1'b1;
        chop_next       = 1'b0;
        strobe_next     = 1'b0;
        sc_enable_next  = 1'b1;
        power_down_next = 1'b0;
        half_next       = 1'b1;
        hold_next       = retuning_next;

        case (state_next)
            SEARCH: begin
                ch_reset_next = (step_next <= RESET_LAST);
                chop_next     = (step_next >= CHOP_FIRST);
                strobe_next   = (step_next == STROBE_STEP);
            end

            FINISH: begin
                done_next       = 1'b1;
                sc_enable_next  = 1'b0;
                power_down_next = 1'b1;
                half_next       = 1'b0;
            end

            HOLD: begin
                sc_enable_next  = 1'b0;
                power_down_next = 1'b1;
                half_next       = 1'b0;
            end

            default: ;
        endcase
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    // Every output is a flop because each one drives analog switches directly.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            step       <= 4'd0;
            bit_index  <= 3'd5;
            retuning   <= 1'b0;
            code       <= FIRST_TRIAL;
            done       <= 1'b0;
            ch_reset   <= 1'b1;
            chop       <= 1'b0;
            strobe     <= 1'b0;
            sc_enable  <= 1'b0;
            power_down <= 1'b0;
            half       <= 1'b1;
            hold       <= 1'b0;
        end else begin
            state      <= state_next;
            step       <= step_next;
            bit_index  <= bit_index_next;
            retuning   <= retuning_next;
            code       <= code_next;
            done       <= done_next;
            ch_reset   <= ch_reset_next;
            chop       <= chop_next;
            strobe     <= strobe_next;
            sc_enable  <= sc_enable_next;
            power_down <= power_down_next;
            half       <= half_next;
            hold       <= hold_next;
        end
    end

endmodule
