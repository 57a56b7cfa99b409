module modalyn_phase_sweep #(
    parameter int SETTLE_CYCLES = 8,
    parameter int SYNC_CYCLES   = 16,
    parameter int CHECK_WORDS   = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       verify_only,
    input  logic [3:0] preset,
    input  logic       prbs_sync,
    input  logic       prbs_checked,
    input  logic       prbs_error,
    output logic       resync,
    output logic [3:0] phase,
    output logic       done,
    output logic       failed
);

    localparam int COUNT_WIDTH = $clog2(SETTLE_CYCLES + SYNC_CYCLES + CHECK_WORDS + 1);

    typedef enum logic [2:0] {IDLE, SETTLE, HUNT, CHECK, RECORD, SCAN, CENTRE} state_t;

    state_t                 state;
    logic                   centring;
    logic                   clean;
    logic [15:0]            passed;
    logic [COUNT_WIDTH-1:0] count;
    logic [4:0]             scan;
    logic [4:0]             run, run_next, best_length;
    logic [3:0]             best_end;

    // the checker hunts afresh at every code
    assign resync = (state == SETTLE);

    assign run_next = !passed[scan[3:0]] ? 5'd0 : (run == 5'd16) ? run : run + 5'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            centring    <= 1'b0;
            clean       <= 1'b0;
            passed      <= '0;
            count       <= '0;
            scan        <= '0;
            run         <= '0;
            best_length <= '0;
            best_end    <= '0;
            phase       <= '0;
            done        <= 1'b0;
            failed      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    // with the sweep overridden, only the lock check at the preset runs
                    IDLE: if (start) begin
                        phase    <= verify_only ? preset : 4'd0;
                        passed   <= '0;
                        centring <= verify_only;
                        failed   <= 1'b0;
                        count    <= '0;
                        state    <= SETTLE;
                    end

                    SETTLE: begin
                        count <= count + 1'b1;
                        if (count == COUNT_WIDTH'(SETTLE_CYCLES - 1)) begin
                            count <= '0;
                            state <= HUNT;
                        end
                    end

                    HUNT: begin
                        count <= count + 1'b1;
                        clean <= 1'b1;
                        if (prbs_sync) begin
                            count <= '0;
                            state <= CHECK;
                        end else if (count == COUNT_WIDTH'(SYNC_CYCLES - 1)) begin
                            clean <= 1'b0;
                            state <= RECORD;
                        end
                    end

                    CHECK: begin
                        if (!prbs_sync) begin
                            clean <= 1'b0;
                            state <= RECORD;
                        end else if (prbs_checked) begin
                            if (prbs_error) clean <= 1'b0;
                            count <= count + 1'b1;
                            if (count == COUNT_WIDTH'(CHECK_WORDS - 1)) state <= RECORD;
                        end
                    end

                    RECORD: begin
                        count <= '0;
                        if (centring) begin
                            failed <= !clean;
                            done   <= 1'b1;
                            state  <= IDLE;
                        end else begin
                            passed[phase] <= clean;
                            if (phase == 4'd15) begin
                                scan        <= '0;
                                run         <= '0;
                                best_length <= '0;
                                best_end    <= '0;
                                state       <= SCAN;
                            end else begin
                                phase <= phase + 4'd1;
                                state <= SETTLE;
                            end
                        end
                    end

                    // two turns round the mask find the widest circular run of clean codes
                    SCAN: begin
                        run  <= run_next;
                        scan <= scan + 5'd1;
                        if (run_next > best_length) begin
                            best_length <= run_next;
                            best_end    <= scan[3:0];
                        end
                        if (scan == 5'd31) state <= CENTRE;
                    end

                    CENTRE: begin
                        if (best_length == 5'd0) begin
                            failed <= 1'b1;
                            done   <= 1'b1;
                            state  <= IDLE;
                        end else begin
                            phase    <= best_end - best_length[4:1];
                            centring <= 1'b1;
                            state    <= SETTLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
