module modalyn_logic (
    input  logic        clk,
    input  logic        clk2g,
    input  logic        rst_n,

    input  logic        apb_psel,
    input  logic        apb_penable,
    input  logic        apb_pwrite,
    input  logic [5:0]  apb_paddr,
    input  logic [31:0] apb_pwdata,
    output logic        apb_pready,
    output logic [31:0] apb_prdata,
    output logic        apb_pslverr,

    output logic        demux_reset,
    input  logic [3:0]  nibble,
    input  logic        term_cmp,
    output logic        term_swap,
    output logic        term_enable,
    output logic [4:0]  term_code,
    output logic [5:0]  offset_trim,
    output logic        cal_en,
    input  logic        signal_detect,
    output logic [3:0]  phase_offset,
    output logic        align_load,
    output logic [2:0]  preset_rising,
    output logic [2:0]  preset_falling,
    input  logic [2:0]  select_rising,
    input  logic [2:0]  select_falling,
    output logic [1:0]  ctle_trim,
    output logic [15:0] word,
    output logic        word_valid
);

    import modalyn_regs_pkg::*;

    localparam int TERM_SETTLE_CYCLES   = 8;
    localparam int OFFSET_SETTLE_WORDS  = 8;
    localparam int MAJORITY_WORDS       = 4;
    localparam int PRESET_CYCLES        = 8;
    localparam int RELEASE_CYCLES       = 64;
    localparam int SWEEP_SETTLE_CYCLES  = 8;
    localparam int SYNC_CYCLES          = 16;
    localparam int CHECK_WORDS          = 16;
    localparam logic [3:0] ALIGN_WORD   = 4'h5;

    modalyn__in_t  hwif_in;
    modalyn__out_t hwif_out;

    logic        rst_n_clk, rst_n_clk2g;
    logic [15:0] gear_word;
    logic        gear_valid;
    logic        term_cmp_sync;
    logic        detect_caught, detect_sync;
    logic [5:0]  selects_sync, selects_last, selects_held;

    logic [3:0]  state_code;
    logic        term_start, offset_start, sweep_start, abort;
    logic        calibrating_term, calibrating_offset, sweeping, hold_selects, locked, lock_entry;
    logic        term_finished, offset_finished, term_timeout, offset_timeout, offset_line_live, sync_timeout;

    logic [4:0]  search_term_code;
    logic        search_term_swap, term_done;
    logic [5:0]  search_offset_trim;
    logic        offset_done, offset_no_crossing;
    logic [3:0]  sweep_phase;
    logic        sweep_done, sweep_failed, resync;

    logic        prbs_sync, prbs_checked, prbs_error;
    logic [31:0] prbs_bits, prbs_errors;

    logic        align_write_taken, preset_refused;

    // resets
    modalyn_reset_synchroniser u_reset_clk (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_n_sync (rst_n_clk)
    );

    modalyn_reset_synchroniser #(.FALLING(1'b1)) u_reset_clk2g (
        .clk        (clk2g),
        .rst_n      (rst_n),
        .rst_n_sync (rst_n_clk2g)
    );

    // data path
    modalyn_gearbox u_gearbox (
        .clk2g      (clk2g),
        .rst_n      (rst_n_clk2g),
        .nibble     (nibble),
        .word       (gear_word),
        .word_valid (gear_valid)
    );

    modalyn_fifo u_fifo (
        .write_clk    (clk2g),
        .write_rst_n  (rst_n_clk2g),
        .write_enable (gear_valid),
        .write_data   (gear_word),
        .read_clk     (clk),
        .read_rst_n   (rst_n_clk),
        .read_data    (word),
        .read_valid   (word_valid)
    );

    modalyn_prbs7_checker u_checker (
        .clk        (clk),
        .rst_n      (rst_n_clk),
        .word       (word),
        .word_valid (word_valid),
        .resync     (resync),
        .clear      (lock_entry || hwif_out.CTRL.prbs_clear.value),
        .sync       (prbs_sync),
        .checked    (prbs_checked),
        .word_error (prbs_error),
        .bits       (prbs_bits),
        .errors     (prbs_errors)
    );

    // analog inputs
    modalyn_synchroniser u_term_cmp_sync (
        .clk   (clk),
        .rst_n (rst_n_clk),
        .in    (term_cmp),
        .out   (term_cmp_sync)
    );

    // A detect high shorter than a clk period can fall between two samples, so it sets this flop
    // asynchronously, and the flop is cleared only once the synchroniser has passed it on. The synthesis
    // front end takes one asynchronous control a flop, so the reset clears it on clk. A 1 left by
    // power-up without clk reads as a detect high of a few cycles after the reset.
    always_ff @(posedge clk or posedge signal_detect) begin
        if (signal_detect)                  detect_caught <= 1'b1;
        else if (!rst_n_clk || detect_sync) detect_caught <= 1'b0;
    end

    modalyn_synchroniser u_detect_sync (
        .clk   (clk),
        .rst_n (rst_n_clk),
        .in    (detect_caught),
        .out   (detect_sync)
    );

    modalyn_synchroniser #(.WIDTH(6)) u_select_sync (
        .clk   (clk),
        .rst_n (rst_n_clk),
        .in    ({select_falling, select_rising}),
        .out   (selects_sync)
    );

    // the pointers move asynchronously, so a read-back value is taken only once it has held for a cycle
    always_ff @(posedge clk or negedge rst_n_clk) begin
        if (!rst_n_clk) begin
            selects_last <= '0;
            selects_held <= '0;
        end else begin
            selects_last <= selects_sync;
            if (selects_sync == selects_last) selects_held <= selects_sync;
        end
    end

    // bring-up
    modalyn_sequencer #(
        .PRESET_CYCLES  (PRESET_CYCLES),
        .RELEASE_CYCLES (RELEASE_CYCLES)
    ) u_sequencer (
        .clk                (clk),
        .rst_n              (rst_n_clk),
        .start              (hwif_out.CTRL.start.value),
        .soft_reset         (hwif_out.CTRL.soft_reset.value),
        .term_override      (hwif_out.CTRL.term_override.value),
        .offset_override    (hwif_out.CTRL.offset_override.value),
        .timeout_cycles     (hwif_out.TIMEOUT.cycles.value),
        .idle_cycles        (hwif_out.IDLE_WAIT.cycles.value),
        .line_live          (detect_sync),
        .term_done          (term_done),
        .offset_done        (offset_done),
        .offset_no_crossing (offset_no_crossing),
        .sweep_done         (sweep_done),
        .sweep_failed       (sweep_failed),
        .state_code         (state_code),
        .term_start         (term_start),
        .offset_start       (offset_start),
        .sweep_start        (sweep_start),
        .abort              (abort),
        .calibrating_term   (calibrating_term),
        .calibrating_offset (calibrating_offset),
        .sweeping           (sweeping),
        .hold_selects       (hold_selects),
        .locked             (locked),
        .lock_entry         (lock_entry),
        .term_finished      (term_finished),
        .offset_finished    (offset_finished),
        .term_timeout       (term_timeout),
        .offset_timeout     (offset_timeout),
        .offset_line_live   (offset_line_live),
        .sync_timeout       (sync_timeout)
    );

    modalyn_term_cal #(.SETTLE_CYCLES(TERM_SETTLE_CYCLES)) u_term_cal (
        .clk        (clk),
        .rst_n      (rst_n_clk),
        .start      (term_start),
        .abort      (abort),
        .comparator (term_cmp_sync),
        .code       (search_term_code),
        .swap       (search_term_swap),
        .done       (term_done)
    );

    modalyn_offset_cal #(
        .SETTLE_WORDS   (OFFSET_SETTLE_WORDS),
        .MAJORITY_WORDS (MAJORITY_WORDS)
    ) u_offset_cal (
        .clk         (clk),
        .rst_n       (rst_n_clk),
        .start       (offset_start),
        .abort       (abort),
        .word        (word),
        .word_valid  (word_valid),
        .trim        (search_offset_trim),
        .done        (offset_done),
        .no_crossing (offset_no_crossing)
    );

    modalyn_phase_sweep #(
        .SETTLE_CYCLES (SWEEP_SETTLE_CYCLES),
        .SYNC_CYCLES   (SYNC_CYCLES),
        .CHECK_WORDS   (CHECK_WORDS)
    ) u_phase_sweep (
        .clk          (clk),
        .rst_n        (rst_n_clk),
        .start        (sweep_start),
        .abort        (abort),
        .verify_only  (hwif_out.CTRL.phase_override.value),
        .preset       (hwif_out.ALIGN.phase.value),
        .prbs_sync    (prbs_sync),
        .prbs_checked (prbs_checked),
        .prbs_error   (prbs_error),
        .resync       (resync),
        .phase        (sweep_phase),
        .done         (sweep_done),
        .failed       (sweep_failed)
    );

    // preset pair check
    // The register block has no hook for a check on the written value, so the pair is judged from the
    // bus in the setup cycle, where the block also takes the request, and gates the write through swwe.
    function automatic logic presets_adjacent(logic [2:0] rising, logic [2:0] falling);
        logic [2:0] apart;
        apart = rising - falling;
        return apart <= 3'd2 || apart >= 3'd6;
    endfunction

    always_ff @(posedge clk or negedge rst_n_clk) begin
        if (!rst_n_clk) begin
            align_write_taken <= 1'b1;
            preset_refused    <= 1'b0;
        end else if (apb_psel && !apb_penable && apb_pwrite && apb_paddr[5:2] == ALIGN_WORD) begin
            align_write_taken <= presets_adjacent(apb_pwdata[10:8], apb_pwdata[14:12]);
            preset_refused    <= !presets_adjacent(apb_pwdata[10:8], apb_pwdata[14:12]);
        end
    end

    // registers
    modalyn_regs u_regs (
        .clk           (clk),
        .arst_n        (rst_n_clk),
        .s_apb_psel    (apb_psel),
        .s_apb_penable (apb_penable),
        .s_apb_pwrite  (apb_pwrite),
        .s_apb_paddr   (apb_paddr),
        .s_apb_pwdata  (apb_pwdata),
        .s_apb_pready  (apb_pready),
        .s_apb_prdata  (apb_prdata),
        .s_apb_pslverr (apb_pslverr),
        .hwif_in       (hwif_in),
        .hwif_out      (hwif_out)
    );

    always_comb begin
        hwif_in = '0;

        hwif_in.STATUS.state.next            = state_code;
        hwif_in.STATUS.term_done.next        = term_finished;
        hwif_in.STATUS.offset_done.next      = offset_finished;
        hwif_in.STATUS.offset_timeout.next   = offset_timeout;
        hwif_in.STATUS.term_timeout.next     = term_timeout;
        hwif_in.STATUS.sync_timeout.next     = sync_timeout;
        hwif_in.STATUS.offset_line_live.next = offset_line_live;
        hwif_in.STATUS.signal_detect.next    = detect_sync;
        hwif_in.STATUS.lock.next             = locked && prbs_sync;
        hwif_in.STATUS.prbs_sync.next        = prbs_sync;

        // results land in the registers that drive the pins outside their own stage
        hwif_in.TERM.code.next    = search_term_code;
        hwif_in.TERM.code.we      = term_done;
        hwif_in.OFFSET.trim.next  = search_offset_trim;
        hwif_in.OFFSET.trim.we    = offset_done && !offset_no_crossing;
        hwif_in.ALIGN.phase.next  = sweep_phase;
        hwif_in.ALIGN.phase.we    = sweep_done && !sweep_failed;

        hwif_in.ALIGN.select_rising.next  = selects_held[2:0];
        hwif_in.ALIGN.select_falling.next = selects_held[5:3];
        hwif_in.ALIGN.preset_refused.next = preset_refused;
        hwif_in.ALIGN.phase.swwe          = align_write_taken;
        hwif_in.ALIGN.load.swwe           = align_write_taken;
        hwif_in.ALIGN.preset_rising.swwe  = align_write_taken;
        hwif_in.ALIGN.preset_falling.swwe = align_write_taken;

        hwif_in.PRBS_BITS.count.next   = prbs_bits;
        hwif_in.PRBS_ERRORS.count.next = prbs_errors;
    end

    // slice resets
    // Both pins drive asynchronous controls in the slice (the divider reset and the pointer latches),
    // so each comes from a flop and never from decoded state.
    always_ff @(posedge clk or negedge rst_n_clk) begin
        if (!rst_n_clk) begin
            demux_reset <= 1'b1;
            align_load  <= 1'b1;
        end else begin
            demux_reset <= hwif_out.CTRL.demux_hold.value;
            align_load  <= hold_selects || hwif_out.ALIGN.load.value;
        end
    end

    // pins
    assign term_code      = calibrating_term ? search_term_code : hwif_out.TERM.code.value;
    assign term_swap      = calibrating_term && search_term_swap;
    assign term_enable    = calibrating_term;
    assign offset_trim    = calibrating_offset ? search_offset_trim : hwif_out.OFFSET.trim.value;
    assign cal_en         = calibrating_offset;
    assign phase_offset   = sweeping ? sweep_phase : hwif_out.ALIGN.phase.value;
    assign preset_rising  = hwif_out.ALIGN.preset_rising.value;
    assign preset_falling = hwif_out.ALIGN.preset_falling.value;
    assign ctle_trim      = hwif_out.CTLE.trim.value;

endmodule
