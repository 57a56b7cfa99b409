module modalyn_term_cal #(
    parameter int SETTLE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       comparator,
    output logic [4:0] code,
    output logic       swap,
    output logic       done
);

    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES);

    typedef enum logic [1:0] {IDLE, SETTLE, DECIDE} state_t;

    state_t                  state;
    logic [2:0]              bit_index;
    logic [4:0]              found, first, result;
    logic [SETTLE_WIDTH-1:0] settle;
    logic [4:0]              trial, next_found;
    logic [4:0]              mean;
    logic                    too_high;

    assign trial = found | (5'd1 << bit_index);
    assign code  = (state == IDLE) ? result : trial;

    // swapped inputs invert the comparator, while its own offset keeps its sign
    assign too_high   = swap ? ~comparator : comparator;
    assign next_found = too_high ? found : trial;

    // the two searches straddle the true code by the comparator offset, so their mean cancels it
    assign mean = 5'(({1'b0, first} + {1'b0, next_found} + 6'd1) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            bit_index <= '0;
            found     <= '0;
            first     <= '0;
            result    <= 5'd16;
            settle    <= '0;
            swap      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                state <= IDLE;
                swap  <= 1'b0;
            end else begin
                case (state)
                    IDLE: if (start) begin
                        found     <= '0;
                        bit_index <= 3'd4;
                        swap      <= 1'b0;
                        settle    <= '0;
                        state     <= SETTLE;
                    end

                    SETTLE: begin
                        settle <= settle + 1'b1;
                        if (settle == SETTLE_WIDTH'(SETTLE_CYCLES - 1)) state <= DECIDE;
                    end

                    DECIDE: begin
                        settle <= '0;
                        found  <= next_found;
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            state     <= SETTLE;
                        end else if (!swap) begin
                            first     <= next_found;
                            found     <= '0;
                            bit_index <= 3'd4;
                            swap      <= 1'b1;
                            state     <= SETTLE;
                        end else begin
                            result <= mean;
                            swap   <= 1'b0;
                            done   <= 1'b1;
                            state  <= IDLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
