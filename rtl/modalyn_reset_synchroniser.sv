module modalyn_reset_synchroniser #(
    parameter bit FALLING = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_sync
);

    logic [1:0] stages;

    if (FALLING) begin : g_falling
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n) stages <= '0;
            else        stages <= {stages[0], 1'b1};
        end
    end else begin : g_rising
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) stages <= '0;
            else        stages <= {stages[0], 1'b1};
        end
    end

    assign rst_n_sync = stages[1];

endmodule
