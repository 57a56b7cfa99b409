`timescale 1ps / 1ps

module termination_tb;

    localparam int MAX_CYCLES = 4000;

    localparam logic [5:0] CTRL   = 6'h04;
    localparam logic [5:0] STATUS = 6'h08;
    localparam logic [5:0] TERM   = 6'h0C;

    logic        clk = 1'b0, clk2g = 1'b0, rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        pready, pslverr;
    logic [31:0] prdata;

    logic        term_cmp, term_swap, term_enable;
    logic [4:0]  term_code;

    // comparator table, bit n is the decision at code n
    logic [31:0] table_rows [0:1];
    string       table_file;

    logic [31:0] status, code;
    int          cycles;

    always #1000 clk = ~clk;
    always #250 clk2g = ~clk2g;

    // a powered-down term_cal parks its output high
    assign term_cmp = !term_enable ? 1'b1 : term_swap ? table_rows[1][term_code] : table_rows[0][term_code];

    modalyn_logic dut (
        .clk            (clk),
        .clk2g          (clk2g),
        .rst_n          (rst_n),
        .apb_psel       (psel),
        .apb_penable    (penable),
        .apb_pwrite     (pwrite),
        .apb_paddr      (paddr),
        .apb_pwdata     (pwdata),
        .apb_pready     (pready),
        .apb_prdata     (prdata),
        .apb_pslverr    (pslverr),
        .nibble         (4'b0),
        .term_cmp       (term_cmp),
        .term_swap      (term_swap),
        .term_enable    (term_enable),
        .term_code      (term_code),
        .offset_trim    (),
        .cal_en         (),
        .phase_offset   (),
        .align_load     (),
        .preset_rising  (),
        .preset_falling (),
        .select_rising  (3'b0),
        .select_falling (3'b0),
        .signal_detect  (1'b0),
        .ctle_trim      (),
        .word           (),
        .word_valid     ()
    );

    task automatic apb_write(input logic [5:0] address, input logic [31:0] data);
        @(negedge clk);
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(negedge clk);
        penable = 1'b1;
        do @(posedge clk); while (!pready);
        @(negedge clk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [5:0] address, output logic [31:0] data);
        @(negedge clk);
        psel = 1'b1; pwrite = 1'b0; paddr = address;
        @(negedge clk);
        penable = 1'b1;
        do @(posedge clk); while (!pready);
        data = prdata;
        @(negedge clk);
        psel = 1'b0; penable = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("table=%s", table_file)) begin
            $display("termination_tb: no +table= given");
            $fatal(1);
        end
        table_rows[0] = 'x;
        table_rows[1] = 'x;
        $readmemb(table_file, table_rows);
        if ($isunknown(table_rows[0]) || $isunknown(table_rows[1])) begin
            $display("termination_tb: table %s is incomplete", table_file);
            $fatal(1);
        end

        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (8) @(posedge clk);

        // start with the offset stage skipped, so bring-up stops after the termination
        apb_write(CTRL, 32'h9);

        cycles = 0;
        status = '0;
        while (!status[4] && !status[7] && cycles < MAX_CYCLES) begin
            apb_read(STATUS, status);
            cycles += 4;
        end
        apb_read(TERM, code);

        $display("term_cal_result code=%0d done=%0d timeout=%0d cycles=%0d",
                 code[4:0], status[4], status[7], cycles);
        $finish;
    end

endmodule
