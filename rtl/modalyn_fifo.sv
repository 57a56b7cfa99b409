module modalyn_fifo #(
    parameter int WIDTH = 16,
    parameter int DEPTH_LOG2 = 2
) (
    input  logic             write_clk,
    input  logic             write_rst_n,
    input  logic             write_enable,
    input  logic [WIDTH-1:0] write_data,

    input  logic             read_clk,
    input  logic             read_rst_n,
    output logic [WIDTH-1:0] read_data,
    output logic             read_valid
);

    localparam int DEPTH = 1 << DEPTH_LOG2;
    localparam logic [DEPTH_LOG2:0] FULL_MASK = (DEPTH_LOG2 + 1)'(3) << (DEPTH_LOG2 - 1);

    logic [WIDTH-1:0]    memory [DEPTH];
    logic [DEPTH_LOG2:0] write_binary, write_gray, write_gray_sync;
    logic [DEPTH_LOG2:0] read_binary, read_gray, read_gray_sync;
    logic [DEPTH_LOG2:0] write_binary_next, read_binary_next;
    logic                full, empty;

    function automatic logic [DEPTH_LOG2:0] to_gray(input logic [DEPTH_LOG2:0] value);
        return value ^ (value >> 1);
    endfunction

    // write side, falling edge of clk2g
    // a full write pointer differs from the read pointer in its top two Gray bits
    assign full = write_gray == (read_gray_sync ^ FULL_MASK);
    assign write_binary_next = write_binary + 1'b1;

    always_ff @(negedge write_clk) begin
        if (write_enable && !full) memory[write_binary[DEPTH_LOG2-1:0]] <= write_data;
    end

    always_ff @(negedge write_clk or negedge write_rst_n) begin
        if (!write_rst_n) begin
            write_binary <= '0;
            write_gray   <= '0;
        end else if (write_enable && !full) begin
            write_binary <= write_binary_next;
            write_gray   <= to_gray(write_binary_next);
        end
    end

    modalyn_synchroniser #(.WIDTH(DEPTH_LOG2 + 1), .FALLING(1'b1)) u_read_pointer_sync (
        .clk   (write_clk),
        .rst_n (write_rst_n),
        .in    (read_gray),
        .out   (read_gray_sync)
    );

    // read side
    modalyn_synchroniser #(.WIDTH(DEPTH_LOG2 + 1)) u_write_pointer_sync (
        .clk   (read_clk),
        .rst_n (read_rst_n),
        .in    (write_gray),
        .out   (write_gray_sync)
    );

    assign empty = read_gray == write_gray_sync;
    assign read_binary_next = read_binary + 1'b1;

    always_ff @(posedge read_clk or negedge read_rst_n) begin
        if (!read_rst_n) begin
            read_binary <= '0;
            read_gray   <= '0;
            read_data   <= '0;
            read_valid  <= 1'b0;
        end else begin
            read_valid <= !empty;
            if (!empty) begin
                read_data   <= memory[read_binary[DEPTH_LOG2-1:0]];
                read_binary <= read_binary_next;
                read_gray   <= to_gray(read_binary_next);
            end
        end
    end

endmodule
