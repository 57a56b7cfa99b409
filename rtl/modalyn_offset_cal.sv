module modalyn_offset_cal #(
    parameter int SETTLE_WORDS   = 8,
    parameter int MAJORITY_WORDS = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [15:0] word,
    input  logic        word_valid,
    output logic [5:0]  trim,
    output logic        done,
    output logic        no_crossing
);

    localparam int COUNT_WIDTH = $clog2(SETTLE_WORDS + MAJORITY_WORDS + 1);
    localparam int ONES_WIDTH  = $clog2(16 * MAJORITY_WORDS + 1);

    typedef enum logic [1:0] {IDLE, MEASURE, DECIDE} state_t;
    typedef enum logic [1:0] {LOW_END, HIGH_END, SEARCH} step_t;

    state_t                 state;
    step_t                  step;
    logic [5:0]             found, trial, result;
    logic [5:0]             weight;
    logic [COUNT_WIDTH-1:0] words;
    logic [ONES_WIDTH-1:0]  ones;
    logic [4:0]             word_ones;
    logic                   decision, low_sign;

    // the search runs on offset binary, code + 32
    assign trim = (state == IDLE) ? result : (trial ^ 6'h20);

    always_comb begin
        word_ones = '0;
        for (int i = 0; i < 16; i++) word_ones = word_ones + 5'(word[i]);
    end

    assign decision = ones > ONES_WIDTH'(8 * MAJORITY_WORDS);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            step        <= LOW_END;
            found       <= '0;
            trial       <= '0;
            weight      <= '0;
            result      <= '0;
            words       <= '0;
            ones        <= '0;
            low_sign    <= 1'b0;
            done        <= 1'b0;
            no_crossing <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: if (start) begin
                        step        <= LOW_END;
                        trial       <= 6'd0;
                        words       <= '0;
                        ones        <= '0;
                        no_crossing <= 1'b0;
                        state       <= MEASURE;
                    end

                    // majority over a fixed count of decisions once the trim has reached the demux output
                    MEASURE: if (word_valid) begin
                        words <= words + 1'b1;
                        if (words >= COUNT_WIDTH'(SETTLE_WORDS)) ones <= ones + ONES_WIDTH'(word_ones);
                        if (words == COUNT_WIDTH'(SETTLE_WORDS + MAJORITY_WORDS - 1)) state <= DECIDE;
                    end

                    DECIDE: begin
                        words <= '0;
                        ones  <= '0;
                        state <= MEASURE;
                        case (step)
                            LOW_END: begin
                                low_sign <= decision;
                                step     <= HIGH_END;
                                trial    <= 6'd63;
                            end

                            HIGH_END: if (decision == low_sign) begin
                                no_crossing <= 1'b1;
                                done        <= 1'b1;
                                state       <= IDLE;
                            end else begin
                                step   <= SEARCH;
                                found  <= '0;
                                weight <= 6'd16;
                                trial  <= 6'd32;
                            end

                            default: begin
                                if (decision == low_sign) found <= trial;
                                if (weight == 6'd0) begin
                                    result <= (decision == low_sign ? trial : found) ^ 6'h20;
                                    done   <= 1'b1;
                                    state  <= IDLE;
                                end else begin
                                    trial  <= (decision == low_sign ? trial : found) | weight;
                                    weight <= weight >> 1;
                                end
                            end
                        endcase
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
