// Trim calibration state machine

`timescale 1ns/1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       cmp_en,
    output logic [5:0] trim,
    output logic       cal_done
);

    typedef enum logic [1:0] {
        IDLE,
        WARMUP,
        SEARCH,
        DONE
    } state_t;

    // Steps of one bit, counted from the edge that set its trial code
    localparam logic [2:0] FIRST_VOTE = 3'd1;
    localparam logic [2:0] LAST_VOTE  = 3'd5;

    logic [1:0] reset_sync;
    logic       core_rst_n;
    state_t     state;
    logic [2:0] step;
    logic [2:0] votes;
    logic [5:0] trial_bit;
    logic [2:0] tally;
    logic [5:0] kept_code;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign core_rst_n = reset_sync[1];

    // Count the four stored votes and the one at this edge
    assign tally     = votes + {2'b00, cmp};
    assign kept_code = (tally >= 3'd3) ? (trim & ~trial_bit) : trim;

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            state     <= IDLE;
            step      <= 3'd0;
            votes     <= 3'd0;
            trial_bit <= 6'b100000;
            trim      <= 6'd32;
            cmp_en    <= 1'b0;
            cal_done  <= 1'b0;
        end else begin
            case (state)
                // Start the preamp
                IDLE: begin
                    cmp_en <= 1'b1;
                    step   <= 3'd0;
                    state  <= WARMUP;
                end

                // Wait two cycles, then set the MSB trial code
                WARMUP: begin
                    step <= step + 3'd1;
                    if (step == 3'd1) begin
                        step  <= 3'd0;
                        trim  <= trial_bit;
                        state <= SEARCH;
                    end
                end

                // Skip one edge, take five votes, decide on the fifth
                SEARCH: begin
                    step <= step + 3'd1;
                    if (step >= FIRST_VOTE && step < LAST_VOTE)
                        votes <= tally;
                    if (step == LAST_VOTE) begin
                        step  <= 3'd0;
                        votes <= 3'd0;
                        if (trial_bit[0]) begin
                            trim     <= kept_code;
                            cmp_en   <= 1'b0;
                            cal_done <= 1'b1;
                            state    <= DONE;
                        end else begin
                            trim      <= kept_code | (trial_bit >> 1);
                            trial_bit <= trial_bit >> 1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
