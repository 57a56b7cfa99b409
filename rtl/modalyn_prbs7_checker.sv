module modalyn_prbs7_checker #(
    parameter int CLEAN_WORDS = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] word,
    input  logic        word_valid,
    input  logic        resync,
    input  logic        clear,
    output logic        sync,
    output logic        checked,
    output logic        word_error,
    output logic [31:0] bits,
    output logic [31:0] errors
);

    localparam int COUNT_WIDTH = $clog2(CLEAN_WORDS + 1);

    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] error_bits;
    logic [15:0] zero_runs;
    logic [4:0]  error_count;
    logic [COUNT_WIDTH-1:0] clean_count;
    logic        clean;

    // each bit is the xor of the bits 6 and 7 before it (x^7 + x^6 + 1)
    assign stream = {word, history};

    always_comb begin
        for (int i = 0; i < 16; i++) begin
            error_bits[i] = stream[i+7] ^ stream[i+1] ^ stream[i];
            zero_runs[i]  = ~|stream[i+7 -: 7];
        end
    end

    always_comb begin
        error_count = '0;
        for (int i = 0; i < 16; i++) error_count = error_count + 5'(error_bits[i]);
    end

    // an all-zero line also satisfies the recursion, and PRBS7 never holds more than six zeros
    assign clean = ~|error_bits & ~|zero_runs;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history     <= '0;
            clean_count <= '0;
            sync        <= 1'b0;
            checked     <= 1'b0;
            word_error  <= 1'b0;
        end else begin
            checked    <= 1'b0;
            word_error <= 1'b0;
            if (word_valid) history <= word[15:9];
            if (resync) begin
                clean_count <= '0;
                sync        <= 1'b0;
            end else if (word_valid) begin
                if (sync) begin
                    checked    <= 1'b1;
                    word_error <= |error_bits;
                    if (|zero_runs) begin
                        sync        <= 1'b0;
                        clean_count <= '0;
                    end
                end else if (!clean) begin
                    clean_count <= '0;
                end else if (clean_count == COUNT_WIDTH'(CLEAN_WORDS - 1)) begin
                    sync <= 1'b1;
                end else begin
                    clean_count <= clean_count + 1'b1;
                end
            end
        end
    end

    // counters saturate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bits   <= '0;
            errors <= '0;
        end else if (clear) begin
            bits   <= '0;
            errors <= '0;
        end else if (word_valid && sync) begin
            if (bits < 32'hFFFF_FFF0) bits <= bits + 32'd16;
            else                      bits <= '1;
            if (errors <= 32'hFFFF_FFFF - 32'(error_count)) errors <= errors + 32'(error_count);
            else                                             errors <= '1;
        end
    end

endmodule
