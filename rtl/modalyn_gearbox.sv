module modalyn_gearbox (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [3:0]  nibble,
    output logic [15:0] word,
    output logic        word_valid
);

    logic [11:0] shift;
    logic [1:0]  count;

    // nibble[0] is the oldest bit, so new nibbles enter at the top and word[0] ends oldest
    always_ff @(negedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            shift      <= '0;
            count      <= '0;
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            shift      <= {nibble, shift[11:4]};
            count      <= count + 2'd1;
            word_valid <= (count == 2'd3);
            if (count == 2'd3) word <= {nibble, shift};
        end
    end

endmodule
