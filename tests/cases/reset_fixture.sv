module reset_fixture_clean (
    input  logic       clk,
    input  logic       clk2g,
    input  logic       rst_n,
    input  logic [1:0] data,
    output logic [3:0] count,
    output logic       flag
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= count + {2'b0, data};
    end

    always_ff @(negedge clk2g or negedge rst_n) begin
        if (!rst_n) flag <= 1'b0;
        else        flag <= ^data;
    end

endmodule

module reset_fixture_unknown (
    input  logic       clk,
    input  logic       clk2g,
    input  logic       rst_n,
    input  logic [1:0] data,
    output logic [3:0] count,
    output logic [2:0] held,
    output logic       flag
);

    logic [2:0] spare;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= count + {2'b0, data};
    end

    // bit 1 has no reset and only loads from itself
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {spare[2], spare[0]} <= '0;
        else        {spare[2], spare[0]} <= {data[1], data[0]};
    end

    always_ff @(posedge clk) spare[1] <= spare[1] ^ data[0];

    assign held = spare;

    always_ff @(negedge clk2g or negedge rst_n) begin
        if (!rst_n) flag <= 1'b0;
        else        flag <= ^data;
    end

endmodule

module reset_fixture_no_clock (
    input  logic       clk,
    input  logic       rst_n,
    output logic       flag
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) flag <= 1'b0;
        else        flag <= ~flag;
    end

endmodule
