module modalyn_synchroniser #(
    parameter int WIDTH = 1,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] meta;

    if (FALLING) begin : g_falling
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) {out, meta} <= '0;
            else        {out, meta} <= {meta, in};
        end
    end else begin : g_rising
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) {out, meta} <= '0;
            else        {out, meta} <= {meta, in};
        end
    end

endmodule
