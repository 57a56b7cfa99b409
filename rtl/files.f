rtl/generated/modalyn_regs_pkg.sv
rtl/generated/modalyn_regs.sv
rtl/modalyn_synchroniser.sv
rtl/modalyn_reset_synchroniser.sv
rtl/modalyn_gearbox.sv
rtl/modalyn_fifo.sv
rtl/modalyn_prbs7_checker.sv
rtl/modalyn_term_cal.sv
rtl/modalyn_offset_cal.sv
rtl/modalyn_phase_sweep.sv
rtl/modalyn_sequencer.sv
rtl/modalyn_logic.sv
