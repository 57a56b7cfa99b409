module modalyn_sequencer #(
    parameter int PRESET_CYCLES  = 8,
    parameter int RELEASE_CYCLES = 64
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        soft_reset,
    input  logic        term_override,
    input  logic        offset_override,
    input  logic [15:0] timeout_cycles,
    input  logic [15:0] idle_cycles,
    input  logic        line_live,

    input  logic        term_done,
    input  logic        offset_done,
    input  logic        offset_no_crossing,
    input  logic        sweep_done,
    input  logic        sweep_failed,

    output logic [3:0]  state_code,
    output logic        term_start,
    output logic        offset_start,
    output logic        sweep_start,
    output logic        abort,
    output logic        calibrating_term,
    output logic        calibrating_offset,
    output logic        sweeping,
    output logic        hold_selects,
    output logic        locked,
    output logic        lock_entry,

    output logic        term_finished,
    output logic        offset_finished,
    output logic        term_timeout,
    output logic        offset_timeout,
    output logic        offset_line_live,
    output logic        sync_timeout
);

    typedef enum logic [3:0] {
        IDLE     = 4'd0,
        TERM     = 4'd1,
        OFFSET   = 4'd2,
        RELEASE  = 4'd3,
        SWEEP    = 4'd4,
        LOCKED   = 4'd5,
        FAILED   = 4'd6
    } state_t;

    state_t      state;
    logic [15:0] elapsed;
    logic        expired;
    logic [15:0] quiet;
    logic        searching;

    assign state_code         = state;
    assign calibrating_term   = (state == TERM);
    assign calibrating_offset = (state == OFFSET) && searching;
    assign sweeping           = (state == SWEEP);
    assign locked             = (state == LOCKED);

    // a start with both overrides enters the release state directly, so its first cycles still load
    assign hold_selects = (state == IDLE) || (state == TERM) || (state == OFFSET) ||
                          (state == RELEASE && elapsed < 16'(PRESET_CYCLES));

    // each stage gets TIMEOUT cycles from its start
    assign expired = (elapsed >= timeout_cycles);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            elapsed          <= '0;
            term_start       <= 1'b0;
            offset_start     <= 1'b0;
            sweep_start      <= 1'b0;
            abort            <= 1'b0;
            lock_entry       <= 1'b0;
            term_finished    <= 1'b0;
            offset_finished  <= 1'b0;
            term_timeout     <= 1'b0;
            offset_timeout   <= 1'b0;
            offset_line_live <= 1'b0;
            sync_timeout     <= 1'b0;
            quiet            <= '0;
            searching        <= 1'b0;
        end else begin
            term_start   <= 1'b0;
            offset_start <= 1'b0;
            sweep_start  <= 1'b0;
            abort        <= 1'b0;
            lock_entry   <= 1'b0;
            elapsed      <= (elapsed == 16'hFFFF) ? elapsed : elapsed + 16'd1;

            // idle line count, restarted by every high of the detect
            if (line_live) quiet <= '0;
            else if (quiet != 16'hFFFF) quiet <= quiet + 16'd1;

            if (soft_reset) begin
                state            <= IDLE;
                abort            <= 1'b1;
                searching        <= 1'b0;
                term_finished    <= 1'b0;
                offset_finished  <= 1'b0;
                term_timeout     <= 1'b0;
                offset_timeout   <= 1'b0;
                offset_line_live <= 1'b0;
                sync_timeout     <= 1'b0;
            end else begin
                case (state)
                    IDLE, LOCKED, FAILED: if (start) begin
                        term_finished    <= 1'b0;
                        offset_finished  <= 1'b0;
                        term_timeout     <= 1'b0;
                        offset_timeout   <= 1'b0;
                        offset_line_live <= 1'b0;
                        sync_timeout     <= 1'b0;
                        elapsed          <= '0;
                        if (!term_override) begin
                            term_start <= 1'b1;
                            state      <= TERM;
                        end else if (!offset_override) begin
                            searching <= 1'b0;
                            state     <= OFFSET;
                        end else begin
                            state <= RELEASE;
                        end
                    end

                    TERM: if (term_done) begin
                        term_finished <= 1'b1;
                        elapsed       <= '0;
                        if (!offset_override) begin
                            searching <= 1'b0;
                            state     <= OFFSET;
                        end else begin
                            state <= RELEASE;
                        end
                    end else if (expired) begin
                        term_timeout <= 1'b1;
                        abort        <= 1'b1;
                        state        <= FAILED;
                    end

                    // The search shorts the CTLE input only after idle_cycles of an idle line, and data seen
                    // before or during it fails the stage, because a search on data ends at any code. The
                    // time-out restarts with the search, so a line that goes idle late still gets a whole
                    // search and never ends with offset_timeout.
                    OFFSET: if (!searching) begin
                        if (expired) begin
                            offset_line_live <= 1'b1;
                            abort            <= 1'b1;
                            state            <= FAILED;
                        end else if (!line_live && quiet >= idle_cycles) begin
                            offset_start <= 1'b1;
                            searching    <= 1'b1;
                            elapsed      <= '0;
                        end
                    end else if (line_live) begin
                        offset_line_live <= 1'b1;
                        abort            <= 1'b1;
                        searching        <= 1'b0;
                        state            <= FAILED;
                    end else if (offset_done && !offset_no_crossing) begin
                        offset_finished <= 1'b1;
                        searching       <= 1'b0;
                        elapsed         <= '0;
                        state           <= RELEASE;
                    end else if ((offset_done && offset_no_crossing) || expired) begin
                        offset_timeout <= 1'b1;
                        abort          <= 1'b1;
                        searching      <= 1'b0;
                        state          <= FAILED;
                    end

                    // the aligners need data edges to move off their presets
                    RELEASE: if (elapsed == 16'(RELEASE_CYCLES - 1)) begin
                        elapsed     <= '0;
                        sweep_start <= 1'b1;
                        state       <= SWEEP;
                    end

                    SWEEP: if (sweep_done && !sweep_failed) begin
                        lock_entry <= 1'b1;
                        state      <= LOCKED;
                    end else if ((sweep_done && sweep_failed) || expired) begin
                        sync_timeout <= 1'b1;
                        abort        <= 1'b1;
                        state        <= FAILED;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
