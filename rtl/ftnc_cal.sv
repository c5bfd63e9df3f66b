// Successive-approximation trim of the auxiliary weight code from the CDS comparator.
`timescale 1ns / 1ps

module ftnc_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       test_en,
    output logic       test_pol,
    output logic       track,
    output logic       strobe,
    output logic       done
);

    // SCHEDULE
    localparam logic [5:0] CODE_RESET   = 6'b100000;
    localparam logic [4:0] WARMUP_LAST  = 5'd15;
    localparam logic [4:0] HOLD_LOW     = 5'd4;   // track falls on the settled low level
    localparam logic [4:0] POL_HIGH     = 5'd5;
    localparam logic [4:0] STROBE_HIGH  = 5'd9;   // first strobe sees +2r
    localparam logic [4:0] TRACK_HIGH   = 5'd10;
    localparam logic [4:0] HOLD_HIGH    = 5'd11;
    localparam logic [4:0] POL_LOW      = 5'd12;
    localparam logic [4:0] STROBE_LOW   = 5'd16;  // second strobe sees -2r

    typedef enum logic [1:0] {IDLE, WARMUP, SEARCH} state_t;

    state_t      state;
    logic [4:0]  step;
    logic [2:0]  bit_index;
    logic        first_decision;
    logic [2:0]  start_sync;
    logic        start_rise;
    logic [5:0]  bit_mask;
    logic [5:0]  decided_code;
    logic        clear_bit;

    // START SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_sync <= 3'b000;
        else
            start_sync <= {start_sync[1:0], start};
    end

    assign start_rise = start_sync[1] & ~start_sync[2];

    // DECISION
    // Only a low first decision followed by a high second one clears the bit. Equal decisions
    // mean the residual is inside the comparator offset, and the bit is kept.
    assign bit_mask     = 6'b000001 << bit_index;
    assign clear_bit    = ~first_decision & cmp;
    assign decided_code = clear_bit ? (code & ~bit_mask) : code;

    // SEQUENCER
    // cmp needs no synchroniser: it is sampled one full clock after the strobe rose, and the
    // comparator holds it from its decision (under 20 ns) until the next strobe.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            step           <= 5'd0;
            bit_index      <= 3'd5;
            first_decision <= 1'b0;
            code           <= CODE_RESET;
            test_en        <= 1'b0;
            test_pol       <= 1'b0;
            track          <= 1'b0;
            strobe         <= 1'b0;
            done           <= 1'b0;
        end else if (start_rise) begin
            state          <= WARMUP;
            step           <= 5'd0;
            bit_index      <= 3'd5;
            first_decision <= 1'b0;
            code           <= CODE_RESET;
            test_en        <= 1'b1;
            test_pol       <= 1'b0;
            track          <= 1'b1;
            strobe         <= 1'b0;
            done           <= 1'b0;
        end else begin
            case (state)
                WARMUP: begin
                    if (step == WARMUP_LAST) begin
                        state    <= SEARCH;
                        step     <= 5'd0;
                        test_pol <= 1'b0;
                    end else begin
                        step     <= step + 5'd1;
                        test_pol <= step[1:0] == 2'd3 ? ~test_pol : test_pol;
                    end
                end

                SEARCH: begin
                    step <= step + 5'd1;
                    case (step + 5'd1)
                        HOLD_LOW:    track    <= 1'b0;
                        POL_HIGH:    test_pol <= 1'b1;
                        STROBE_HIGH: strobe   <= 1'b1;
                        TRACK_HIGH: begin
                            strobe         <= 1'b0;
                            track          <= 1'b1;
                            first_decision <= cmp;
                        end
                        HOLD_HIGH:   track    <= 1'b0;
                        POL_LOW:     test_pol <= 1'b0;
                        STROBE_LOW:  strobe   <= 1'b1;
                        default: ;
                    endcase

                    if (step == STROBE_LOW) begin
                        step   <= 5'd0;
                        strobe <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state   <= IDLE;
                            code    <= decided_code;
                            test_en <= 1'b0;
                            done    <= 1'b1;
                        end else begin
                            code      <= decided_code | (bit_mask >> 1);
                            bit_index <= bit_index - 3'd1;
                            track     <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
