# Modalyn

Modalyn is an 8 Gb/s NRZ receive slice for accelerator-to-accelerator links on a carrier
board. It is a pre-layout design on the ASAP7 FinFET predictive models at 0.7 V, with
hand-written ngspice subcircuits for every block of the data and clock paths. Clocking is
full rate. The pad signal is terminated, equalised by two CTLE stages and sampled by a
StrongARM latch, and the decisions are demultiplexed 1:4 into 2 GHz nibbles. The sampling
clock comes from two digital phase aligners, one for rising and one for falling data
edges, that select among eight 8 GHz bench phases, and a current-mode interpolator that
averages the two selections. The aligners follow Lee, Seong, Choi and Lee, "Clock and Data
Recovery Circuit Using Digital Phase Aligner and Phase Interpolator" (sections II.A and
II.B), scaled from 1 Gb/s to 8 Gb/s.

```
 TX model -- channel -- pads -- rx_term -- ctle -- ctle --+-- sampler -- demux --> q3..q0, clk2g
 0.45 Vppd   300 mm FR4,      100 ohm,    7.5 dB  7.5 dB  |   StrongARM  1:4, /4
 25 ps       2 vias,          5-bit trim  at 4 GHz        |   offset trim
 50 ohm      14 dB at 4 GHz                               |                   ^ clk
                                                          +-- signal_detect -- detect --> pair controller, logic
                                                          +-- limiter -- din --+-- rising aligner --- ccr --+
                                                                         dinb -+-- falling aligner -- ccf --+-- interpolator -- cml_to_cmos
                                                                               +-- pair controller (moves both, on rising din)
 bench phases ph7..ph0, 8 GHz -- phase_buffer x8 -- c7..c0 ---------------------^

 q3..q0, clk2g --> logic (rtl/, 500 MHz): 4:16 gearbox, PRBS7 checker, sequencer, register block
                   term, trim, offset, ctle trim, load, presets --> back to the slice
```

The logic trains the slice at power-up: termination calibration against the replica leg in
term_cal, offset calibration with the line idle, the CTLE input shorted and the selects held,
release of the selects, and a sweep of the 16 phase offsets against the PRBS7 checker, ending
locked or with a flagged time-out. rtl/README.rst gives its ports, registers and states, and
sw/README.rst the C training code that drives it. The budget model (doc/model.rst) predicts the
eye, the selects, the sampling instant and the margins from block simulations made at the same
corner (doc/blocks.rst), and the logic and the C code train against it.

## Clock recovery

Each aligner samples the eight phases on its own data edge with a first column of flops,
whose masters regenerate during the data pulse, and samples that column again on rising din
with a second column. One pair controller, clocked on rising din, reads both second columns
at each aligner's pointer (an early and a late tap) and both one-hot pointers, all from
registers of that clock, so it has a whole din period to decide. A pointer moves one step
when two updates in a row want the same direction. A move that would put the pointers more
than two steps apart is not taken. A refused rising move pushes the falling pointer one step
towards it, and a refused falling move pushes nothing. The upper three bits of the 4-bit
phase offset rotate both pointers, and its lowest bit advances the earlier rotated select
(the falling one where they are equal), so the interpolator's inputs are never farther apart
than the pointers.

Each rotated select passes two latches in its own phase's domain. The first is open while
the phase is low and regenerates while it is high, and the second is open while the phase
and the one before it are both high, so a select changes only while the phase it gates is
high. A latch keeps its phase while none of the other seven is held, so the old select is
let go through its own first latch only once another latch holds, and for one period two
phases are selected. The hold term reads the other latches alone, never the selects, so a
slowly falling select cannot release its own latch early (Design failures). Load holds both
pointers at their presets and clears the wants.

The pointer register's master shuts on the inverted update clock and opens two gates later,
and its slave opens only once the master is shut, so a settled next pointer never runs
through. Load opens both latches, so the presets reach the pointers with no din edge. A domino
check in the pair controller, judged while the masters are open, finds a pointer that is empty
or has two neighbouring bits set, as a split update would leave it; a flop takes the check at
rising din and loads both presets for one update period, and the preset register holds only a
pair at most two steps apart, so the repair leaves a legal pair. Patterns with bits set further
apart come only from power-up, where the logic holds load.

The second column's master regenerates while din is high, after the first column's slave has
closed, so both columns resolve a boundary flop that sampled near balance. The pointer MTBF
(benches/mtbf.py) counts both, at the PRBS7 update rate with 1 ps rms jitter on the model's
edges, at the slow corners with doubled wire loads: 30.9 years at ss_hot and 1.6e6 years at
ss_cold in the whole run of b40640d (schematic time constants), against 10 years.

signal_detect compares the peak of the CTLE output, after two resistor-loaded gain stages, with
its common mode, and asserts detect while the line carries data, with hysteresis. While detect
is low the pair controller clears the stored wants, so noise on an idle line cannot walk the
pointers, and the first move after data returns needs two agreeing wants. It also holds the
pointer check precharged and clears the repair flop, so a long idle line with no edge leaves no
repair to fire when data returns (idle bench, quiet case). On an idle line the
limiter rests with din low and dinb high, from 15 Mohm pulls on its first-stage gates, which
also delay rising din edges by 4 to 7 ps and advance falling ones by 4 to 6 ps (limiter_tran at
3d94979, schematic). The interpolator averages the two aligners, but the lane's sampling margin at
tt still fell from 0.317 to 0.258 UI with them (doc/failures.rst, signoff/pending). The detect goes
to the logic through a catch flop that holds a high shorter than a clock period until the
synchroniser has seen it, and the logic starts offset calibration only after 64 cycles of idle
line, restarting the stage's time-out when the search starts.

| part | transistors | plan's budget |
|---|---|---|
| aligner, each (circuits/aligner.sp) | 796 | 800 |
| pair controller (circuits/aligner_pair.sp) | 310 | 150 |
| signal detect (circuits/signal_detect.sp) | 16 | |
| whole lane (circuits/lane.sp) | 2245 | about 2000 |

The counts are instances of the device wrappers in circuits/, counted through the
hierarchy. The pointer register's next-pointer multiplexer is four NMOS pass gates whose
weak high the master's keeper restores when the master closes, which brings the aligner under
its budget. The pair controller is 160 over its own, of which the pointer check, its flop, its
idle hold and the repair's load gate take 60.

## Results

Every figure names the run that made it and whether it comes from the schematic (the
transistor netlists of circuits/ in ngspice, with estimated wire loads of 0.15 fF a net and
1 fF a phase net; no layout exists) or from the budget model. The run below is `bash .ci/run`
on a clean clone of commit b40640d with an empty HOME (`signoff run signoff/lane.toml`, 8 cores,
nothing else on the machine).

The lane bench first measures the blocks at its corner, trains the logic and the C code on the
model built from them, and then runs the whole transistor lane from the codes found, with one
fixed mismatch draw (seed 20261219) in the block decks and in the lane. PRBS7 runs through the
channel with 16 settling bits and 127 checked bits. The eye is the CTLE output's over 122 bits.
The sampling instant is the mean of the sampling clock's rising edges from the eye centre, its
spread the distance between the earliest and the latest, and the sampling margin the smallest
distance from a sampling edge to the plus and minus 13 mV eye.

| corner | codes: term, trim, offset, ctle, presets | errors / bits (schematic) | eye height, mVppd (schematic / model) | width at +-13 mV, UI (schematic / model) | selects at the end (schematic / model) | sampling instant and spread, UI (schematic) | sampling margin, UI (schematic / model) | agreement, eye / margin (%) | energy, pJ/bit (schematic) | lane CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16, -4, 3, 1, 7 7 | 0 / 127 | 169.7 / 162.1 | 0.793 / 0.742 | 6 7 / 6 7 | +0.12, 0.14 | 0.259 / 0.232 | 4.5 / 10.1 | 0.262 | 1963 |
| ss_hot | 3, -4, 0, 0, 7 0 | 0 / 127 | 156.7 / 147.5 | 0.787 / 0.727 | 7 7 / 7 0 | +0.18, 0.18 | 0.290 / 0.301 | 5.9 / 3.6 | 0.211 | 1457 |
| ss_cold | 4, -3, 1, 0, 0 7 | 0 / 127 | 175.9 / 168.9 | 0.794 / 0.742 | 7 7 / 7 7 | +0.17, 0.14 | 0.253 / 0.260 | 4.0 / 2.9 | 0.202 | 1723 |
| ff_cold | 28, -5, 6, 3, 6 7 | 0 / 127 | 169.2 / 164.4 | 0.782 / 0.727 | 6 6 / 6 7 | +0.06, 0.13 | 0.280 / 0.296 | 2.8 / 5.5 | 0.343 | 2374 |

Every corner carries PRBS7 without error from the trained codes, samples at least 0.25 UI from
the plus and minus 13 mV eye, and agrees with the model within 10.1%. The lane releases load at
2.0 ns, into live data, as the logic does after training; released at 0.75 ns, before the first
din edge, its ss_cold margin had rested on a repair fired by the pointer check's operating-point
level, and with the pair controller's idle hold it fell to 0.228 UI in the whole run of 0107db9
(Design failures, lane released into live data). The mean instant still lies 0.053 to 0.073 UI
from the middle of the 13 mV eye at tt, ss_cold and ff_cold, and 0.09 UI from the model's at the
cold corners, against the aim of 0.05 (signoff/pending). The presets are the selects
that training read most often after lock. The lane CPU seconds are those of the corner's ngspice
lane run alone, with gear integration at a 3 ps step (Design failures, on the sampler's decision),
while the whole sign-off shared the 8 cores.

The bias sets the CTLE tails from vref over an on-chip resistor, through a replica of the input
pair whose gate sits at the pads' common mode by a divider of the termination's ratio. Over 50
fixed mismatch draws of the termination, bias and both CTLE stages (frontend_mismatch, same run)
the load drops of both stages stay within 0.214 and 0.285 V at every corner, against 0.25 V
within 20%, and the CTLE-output eye through the channel at the draws with the largest and the
smallest current is at least 150.6 mVppd and 0.839 UI at the slow corners. `make lane-draw` trains
and runs the lane as a chip with another draw: with draw 11 at ss_cold it received all 127 bits,
with an eye of 188.3 mVppd and a sampling margin of 0.301 UI (runs/lane_draw_11_ss_cold.txt,
cfbdf00, schematic).

doc/lane_eye.png shows the CTLE-output eye of each corner with the sampling clock's rising edges
folded onto it, drawn by benches/plot_eye.py from the lane waveforms of an earlier run
(12f4e3d). doc/datasheet.rst, generated by `make datasheet` from the same run as the table
above, gives every block figure at both wire scales, the energy by supply, the timing budget
and the drift after training.

The table below gives every row of signoff/lane.toml at every corner it runs at, from the same
run. A blank cell is a corner the row does not run at, and "missing" a figure the run did not
print. Rows at wire_scale 2 are the specification's doubled-wire rows; the other figures with
every wire load doubled are in runs/wire2x.txt (`make wire2x`, at adce767, an older netlist). The
lane at wire_scale 2 on 47a81a0 has no error at ss_hot and ss_cold, and its ss_cold sampling margin
of 0.1875 UI misses the 0.25 UI row; that miss and the sampler's doubled-wire rows stand in
signoff/pending.

<!-- every row: generated by doc/readme_results.py from bash .ci/run on a clean clone of b40640d -->
| row | limit | at | tt | ss_hot | ss_cold | ff_cold | unit | from |
|---|---|---|---|---|---|---|---|---|
| aligner_bound_extra | at most 0 |  | 0 | 0 | 0 | 0 | edges | schematic |
| aligner_bound_inputs | at most 2.2 |  | 1.014 | 1.021 | 1.02 | 1.017 | steps | schematic |
| aligner_bound_missing | at most 0 |  | 0 | 0 | 0 | 0 | edges | schematic |
| aligner_bound_released | at least 1 |  | 1 | 1 | 1 | 1 | flag | schematic |
| aligner_bound_separation | at most 2 |  | 2 | 2 | 2 | 2 | steps | schematic |
| aligner_bound_still | at most 0 |  | 0 | 0 | 0 | 0 | edges | schematic |
| aligner_flop_bubbles | at most 0 |  | 0 | 0 | 0 | 0 | bits | schematic |
| aligner_flop_settle | at most 56 |  | 22.32 | 29.41 | 30.68 | 18.19 | ps | schematic |
| aligner_flop_unresolved | at most 0 |  | 0 | 0 | 0 | 0 | bits | schematic |
| aligner_flop_window | at most 7.8 |  | 2 | 2 | 2 | 2 | ps | schematic |
| aligner_retime_settle | at most 56 |  | 21.84 | 28.31 | 28.88 | 17.21 | ps | schematic |
| aligner_step_counter | at most 0 |  | 0 | 0 | 0 | 0 | edges | schematic |
| aligner_step_counter_period | at least 124, at most 126 |  | 125.1 | 125.1 | 125.1 | 125.1 | ps | schematic |
| aligner_step_extra | at most 0 |  | 0 | 0 | 0 | 0 | edges | schematic |
| aligner_step_missing | at most 0 |  | 0 | 0 | 0 | 0 | edges | schematic |
| aligner_step_pulse | at least 40 |  | 50.49 | 53.56 | 51.21 | 49.21 | ps | schematic |
| bias_startup_fast | at least 0.235, at most 0.265 |  | 0.2513 | 0.251 | 0.2479 | 0.2521 | V | schematic |
| bias_startup_slow | at least 0.235, at most 0.265 |  | 0.2513 | 0.2509 | 0.2479 | 0.2521 | V | schematic |
| calibration_nibbles | at least 4 |  | 5 | 4 | 4 | 4 | nibbles | schematic |
| calibration_pointers | at least 1 |  | 1 | 1 | 1 | 1 | flag | schematic |
| calibration_trim_decisions | at least 1 |  | 1 | 1 | 1 | 1 | flag | schematic |
| clock_check_duty | at least 43.9, at most 44.1 |  | 44 |  |  |  | % | configured |
| clock_check_phase | at least 0.0315, at most 0.0325 |  | 0.032 |  |  |  | UI | configured |
| clock_duty | at least 45, at most 55 |  |  | 49.53 | 49.24 |  | % | schematic |
| clock_duty_every_corner | at least 45, at most 55 |  | 49.72 |  |  | 50.45 | % | schematic |
| clock_phase | at most 0.05 |  |  | 0.01992 | 0.0182 |  | UI | schematic |
| clock_phase_every_corner | at most 0.05 |  | 0.02286 |  |  | 0.01126 | UI | schematic |
| clock_phase_wire2x | at most 0.05 (stretch) | wire_scale=2.0 | 0.01906 | 0.03324 | 0.03304 | 0.01412 | UI | schematic |
| cold_training | at most 0 |  | 0 | 0 | 0 | 0 | cases | model |
| ctle_boost_band | at least 10.6, at most 16.6 |  | 14.65 | 13.2 | 14.37 | 16.17 | dB | schematic |
| ctle_chain_peaking | at least 12 |  | 14.65 | 13.2 | 14.37 | 16.17 | dB | schematic |
| ctle_compression_4g | at most 0.6 |  | 0.3681 | 0.4367 | 0.4906 | 0.3592 | dB | schematic |
| ctle_compression_slow | at most 0.5 |  | 0.1428 | 0.2991 | 0.12 | 0.1001 | dB | schematic |
| ctle_eye_height | at least 40 |  |  | 156.7 | 175.9 |  | mVppd | schematic |
| ctle_eye_height_draws | at least 40 |  |  | 150.6 | 168.4 |  | mVppd | schematic |
| ctle_eye_width | at least 0.45 |  |  | 0.8564 | 0.8481 |  | UI | schematic |
| ctle_eye_width_draws | at least 0.45 |  |  | 0.8466 | 0.8391 |  | UI | schematic |
| ctle_first_cm | at least 0.4, at most 0.5 |  | 0.4487 | 0.4141 | 0.417 | 0.4829 | V | schematic |
| ctle_first_load_drop | at least 0.235, at most 0.265 |  | 0.2513 | 0.2509 | 0.248 | 0.2521 | V | schematic |
| ctle_first_load_drop_bias_high | at least 0.2, at most 0.3 |  | 0.2842 | 0.2805 | 0.28 | 0.2866 | V | schematic |
| ctle_first_load_drop_draws_high | at most 0.3 |  | 0.2814 | 0.2769 | 0.2772 | 0.284 | V | schematic |
| ctle_first_load_drop_draws_low | at least 0.2 |  | 0.2174 | 0.2225 | 0.2141 | 0.2159 | V | schematic |
| ctle_gain_above_4g | at most 1.5 |  | 0.7837 | 0.3269 | 0.5733 | 0.9712 | dB | schematic |
| ctle_load_drop | at least 0.235, at most 0.265 |  | 0.2502 | 0.2464 | 0.2439 | 0.2528 | V | schematic |
| ctle_load_drop_draws_high | at most 0.3 |  | 0.2775 | 0.2647 | 0.2631 | 0.285 | V | schematic |
| ctle_load_drop_draws_low | at least 0.2 |  | 0.2227 | 0.2259 | 0.2191 | 0.2223 | V | schematic |
| ctle_output_cm | at least 0.4, at most 0.5 |  | 0.4498 | 0.4186 | 0.4211 | 0.4822 | V | schematic |
| ctle_stage1_peaking | at least 6, at most 9.5 |  | 7.337 | 6.656 | 7.264 | 8.096 | dB | schematic |
| ctle_stage2_peaking | at least 6, at most 9.5 |  | 7.317 | 6.541 | 7.109 | 8.076 | dB | schematic |
| demux_bits | at least 48 |  | 52 | 52 | 52 | 52 | bits | schematic |
| demux_errors | at most 0 |  | 0 | 0 | 0 | 0 | bits | schematic |
| demux_hold_margin | at least -8 |  | 51.38 | 48.47 | 49.74 | 52.88 | ps | schematic |
| demux_power | at most 500 |  | 25.76 |  |  |  | uW | schematic |
| demux_reset_hold | at most 70 |  | 0.5177 | 0.4164 | 0.3786 | 0.6464 | mV | schematic |
| demux_reset_release | at least 2, at most 2 |  | 2 | 2 | 2 | 2 | edges | schematic |
| demux_setup_margin | at least 23 |  | 64.4 | 65.55 | 63.02 | 62.58 | ps | schematic |
| demux_timing_captures | at most 0 |  | 0 | 0 | 0 | 0 | bits | schematic |
| divider_repair_clock_period | at most 62.6 |  | 62.5 | 62.5 | 62.5 | 62.5 | ps | schematic |
| divider_repair_period_checked | at least 12 |  | 15 | 15 | 15 | 15 | periods | schematic |
| divider_repair_period_checked_wire2x | at least 12 | wire_scale=2.0 |  | 15 | 15 |  | periods | schematic |
| divider_repair_period_slips | at most 0 |  | 0 | 0 | 0 | 0 | periods | schematic |
| divider_repair_period_slips_wire2x | at most 0 | wire_scale=2.0 |  | 0 | 0 |  | periods | schematic |
| divider_short_period_checked | at least 8 | wire_scale=2.0 |  | 10 | 10 |  | periods | schematic |
| divider_short_period_slips | at most 0 | wire_scale=2.0 |  | 0 | 0 |  | periods | schematic |
| energy | at most 1.8 |  | 0.2624 |  |  |  | pJ/bit | schematic |
| eye_agreement | at most 20 |  | 4.488 | 5.9 | 3.977 | 2.82 | % | schematic |
| flow_hold | at least 0 |  | 0.022 |  |  |  | ns | configured |
| flow_setup | at least 0 |  | 0.0302 |  |  |  | ns | configured |
| flow_violations | at most 0 |  | 0 |  |  |  | violations | configured |
| frontend_eye_height_target | at least 80 |  |  | 163.3 | 190 |  | mVppd | schematic |
| frontend_eye_width_target | at least 0.7 |  |  | 0.7909 | 0.7993 |  | UI | schematic |
| idle_detect_assert | at most 1000 |  | 307.6 | 804.8 | 368.1 | 171.8 | ps | schematic |
| idle_detect_release | at most 1500 |  | 1316 | 904.6 | 1480 | 1226 | ps | schematic |
| idle_noise_edges | at least 8 |  | 19 | 24 | 18 | 18 | edges | schematic |
| idle_pointer_moves | at most 0 |  | 0 | 0 | 0 | 0 | moves | schematic |
| idle_quiet_relock | at most 16 |  | 0 | 0 | 0 | 0 | UI | schematic |
| idle_quiet_relocked | at least 1 |  | 1 | 1 | 1 | 1 | flag | schematic |
| idle_quiet_repairs | at most 0 |  | 0 | 0 | 0 | 0 | repairs | schematic |
| idle_relock | at most 16 |  | 0 | 0 | 0 | 0 | UI | schematic |
| idle_relocked | at least 1 |  | 1 | 1 | 1 | 1 | flag | schematic |
| lane_instant | at most 0.05 |  | 0.0642 | 0.0057 | 0.0529 | 0.0734 | UI | schematic |
| lane_instant_agreement | at most 0.05 |  | 0.0261 | 0.0207 | 0.0963 | 0.0937 | UI | schematic |
| lane_sampling_margin | at least 0.25 |  | 0.2585 | 0.2904 | 0.2525 | 0.2804 | UI | schematic |
| lane_training_failures | at most 0 |  | 0 | 0 | 0 | 0 | cases | model |
| limiter_edges | at most 20 |  | 9.202 | 12.85 | 10.81 | 7.297 | ps | schematic |
| limiter_follows_data | at least 32, at most 32 |  | 32 | 32 | 32 | 32 | edges | schematic |
| limiter_self_bias | at most 9.5 |  | 0.3801 | 0.1253 | 0.4525 | 0.3847 | mV | schematic |
| limiter_swing | at least 90 |  | 100.6 | 100.1 | 101 | 100.6 | % | schematic |
| limiter_toggles | at least 1.95, at most 2.05 |  | 2.005 | 2.003 | 2.005 | 2.006 | GHz | schematic |
| limiter_toggles_complement | at least 1.95, at most 2.05 |  | 1.996 | 1.998 | 1.996 | 1.994 | GHz | schematic |
| logic_bench | at most 0 |  | 0 |  |  |  | cases | configured |
| logic_cases | at least 4 |  | 17 |  |  |  | cases | configured |
| margin_agreement | at most 20 |  | 10.1 | 3.555 | 2.853 | 5.508 | % | schematic |
| mismatch_draws | at least 50 |  | 50 | 50 | 50 | 50 | draws | schematic |
| offset_samples | at least 25 |  | 25 | 25 | 25 | 25 | samples | schematic |
| pointer_mtbf | at least 10 | wire_scale=2.0 |  | 30.94 | 1.602e+06 |  | years | schematic |
| pointer_repairs_in_lock | at most 0 |  | 0 | 0 | 0 | 0 | repairs | schematic |
| pointer_start_edges | at most 4 |  | 2 | 2 | 2 | 2 | edges | schematic |
| pointer_start_extra | at most 0 |  | 0 | 0 | 0 | 0 | edges | schematic |
| pointer_start_lost | at most 0 |  | 0 | 0 | 0 | 0 | edges | schematic |
| pointer_start_one_hot | at most 30 |  | 6 | 6 | 6 | 3 | ps | schematic |
| pointer_start_repair_edges | at most 4 |  | 2 | 3 | 2 | 2 | edges | schematic |
| pointer_start_separation | at most 2 |  | 0 | 0 | 0 | 0 | steps | schematic |
| prbs_bits | at least 127 |  | 127 | 127 | 127 | 127 | bits | schematic |
| prbs_bits_tt | at least 127 |  | 127 |  |  |  | bits | schematic |
| prbs_errors | at most 0 |  | 0 | 0 | 0 | 0 | bits | schematic |
| prbs_errors_tt | at most 0 |  | 0 |  |  |  | bits | schematic |
| reset_outputs | at least 1 |  | 79 |  |  |  | outputs | configured |
| reset_unknown | at most 0 |  | 0 |  |  |  | outputs | configured |
| return_loss | at least 12 |  | 17.75 | 16.27 | 16.27 | 19.47 | dB | schematic |
| sampler_aperture | at most 3.75 |  | 2.891 | 3.594 | 3.281 | 2.422 | ps | schematic |
| sampler_clk_to_q | at most 50 |  | 30.06 | 40.4 | 37.06 | 23.77 | ps | schematic |
| sampler_kickback | at most 1 |  | 0.00755 | 0.03029 | 0.01519 | 0.01389 | mV | schematic |
| sampler_kickback_check_left | at least 1.76, at most 1.8 |  | 1.779 |  |  |  | mV | configured |
| sampler_kickback_check_peak | at least 8.9, at most 9.2 |  | 9.041 |  |  |  | mV | configured |
| sampler_offset | at most 8 |  | 2.402 | 2.09 | 2.441 | 2.246 | mV | schematic |
| sampler_power | at most 300 |  | 31.11 |  |  |  | uW | schematic |
| sampler_sensitivity | at most 5 |  | 0.002441 | 0.1196 | 0.01709 | 0.01221 | mV | schematic |
| sampler_trim_monotonic | at most 0 |  | 0 | 0 | 0 | 0 | codes | schematic |
| sampler_trim_negative | at least 40 |  | 72.05 | 70.63 | 68.97 | 72.78 | mV | schematic |
| sampler_trim_positive | at least 40 |  | 72.05 | 70.62 | 68.96 | 72.8 | mV | schematic |
| sampler_trim_step | at most 4 |  | 2.473 | 2.434 | 2.395 | 2.629 | mV | schematic |
| signal_detect_assert_level | at most 59 |  | 16.04 | 43.64 | 16.04 | 15.33 | mVppd | schematic |
| signal_detect_assert_time | at most 1000 |  | 216.5 | 538.6 | 266.3 | 147.5 | ps | schematic |
| signal_detect_chatter | at most 0 |  | 0 | 0 | 0 | 0 | edges | schematic |
| signal_detect_current | at most 50 |  | 26.64 | 23.3 | 20.2 | 34.17 | uA | schematic |
| signal_detect_hysteresis | at least 2 |  | 4.484 | 14.47 | 5.046 | 6.714 | mVppd | schematic |
| signal_detect_release_level | at least 8 |  | 11.56 | 29.16 | 11 | 8.615 | mVppd | schematic |
| signal_detect_release_time | at most 2.5 |  | 1.692 | 1.443 | 2.04 | 1.463 | ns | schematic |
| term_cal_idle_current | at most 1 |  | 0.00534 | 0.04764 | 0.001023 | 0.002887 | uA | schematic |
| term_mid_return_loss | at least 12 |  | 17.75 | 14.25 | 14.36 | 16.69 | dB | schematic |
| term_nearest_return_loss | at least 12 |  | 17.75 | 16.27 | 16.27 | 19.47 | dB | schematic |
| term_trim_monotonic | at least 0.5 |  | 1.333 | 1.291 | 1.321 | 1.351 | % | schematic |
| term_trim_reaches_high | at least 102 |  | 133.3 | 160 | 160 | 106.7 | ohm | schematic |
| term_trim_reaches_low | at most 98 |  | 78.96 | 96.78 | 95.32 | 62.61 | ohm | schematic |
| term_trim_step | at most 3 |  | 2.222 | 2.107 | 2.189 | 2.271 | % | schematic |
| termination_ohm | at least 92, at most 108 |  | 100 | 100.6 | 100.6 | 99.87 | ohm | schematic |
| timing_margin | at least 0.15 (stretch) |  | 0.1562 | 0.2195 | 0.1784 | 0.2196 | UI | model |
| timing_margin_wire2x | at least 0.15 (stretch) | wire_scale=2.0 | 0.1646 | 0.1925 | 0.2054 | 0.1484 | UI | model |
| training_cases | at least 2 |  | 8 | 8 | 8 | 8 | cases | model |
| training_time | at most 4 (stretch) |  | 1.762 | 1.762 | 1.762 | 1.798 | us | model |
<!-- end of every row -->

The channel's SDD21 at 4 GHz is 14.00 dB with both pads (doc/channel_loss.png, made by
channel/plot_loss.py from an ngspice ac run of the channel model; `make channel` writes the
same channel as a four-port Touchstone file). The crossed corners (ff at 100 C and 0.665 V,
ss_cold at 0.735 V, and passives 20% against the transistors) are recorded by `make crossings`
in runs/crossings.txt. There the CTLE's peaking and boost band miss their rows with passives
20% off, because its trim is at the end of its range (signoff/pending).

The C training code, driving the Verilator-built RTL against the model of each corner's block
figures, locked every cold training (1.762 to 1.798 us, model) and flagged both offsets beyond
the trim range. The logic bench (cocotb with Icarus) passed its 14 cases and the reset test found
no unknown output among 79. The logic routes on asap7 with 0.0247 ns of setup and 0.0236 ns of
hold slack over the slow and fast corners with a 5% derate and no routing violation
(doc/flow.rst, doc/layout.png).

The whole `.ci/run` of that run took about 69 minutes on 8 cores and 395.1 CPU minutes by the
shell's times, with nothing else on the machine. It ended SIGNOFF OPEN: the specification check
passed 135 of 137 items in 2686 s, and the two that failed (lane_instant and
lane_instant_agreement) stand in signoff/pending; the six planted faults were each caught, in
1236 s. The lane takes 142.4 of the 395.1 CPU minutes (Simulation cost).

The lane is noiseless, as ngspice devices are in transient, so a clean count proves the
bits that were checked and no error rate.

## Simulation cost

Every bench prints the CPU seconds of its run as `cpu_s` (a deck through benches/ngspice_cpu.sh,
a command bench for its whole process tree), and .ci/run keeps the CPU of the whole check in
build/ci_times.txt. `make cpu-table` writes the table below from a whole run, grouped by the CI
jobs of the plan with each job's budget. These are recorded figures of one run, not rows: no
gate reads them. The run of b40640d below had the 8-core machine to itself.

The lane and model benches each simulate their own block stage at a corner, so neither reads
the other's runs and every run starts from its sources.

<!-- cpu table: generated by doc/cpu_table.py from bash .ci/run on a clean clone of b40640d -->
| CI job | bench | runs | CPU s a run | CPU minutes | job budget, CPU minutes |
|---|---|---|---|---|---|
| lane | lane | 4 | 1682 to 2662 | 142.4 | |
| lane | all | | | 142.4 | 60 |
| model | model | 12 (4 for faults) | 156 to 242 | 40.2 | |
| model | all | | | 40.2 | 24 |
| clock | clock | 10 (2 for faults) | 168 to 251 | 37.1 | |
| clock | clock_check | 1 | 0 | 0.0 | |
| clock | all | | | 37.1 | 18 |
| aligner step, bound and flop | aligner_step | 4 | 81 to 150 | 7.3 | |
| aligner step, bound and flop | aligner_bound | 4 | 251 to 286 | 17.9 | |
| aligner step, bound and flop | aligner_flop | 4 | 42 to 48 | 3.0 | |
| aligner step, bound and flop | aligner_retime | 4 | 18 | 1.2 | |
| aligner step, bound and flop | mtbf | 2 | 79 to 86 | 2.7 | |
| aligner step, bound and flop | all | | | 32.2 | 30 |
| calibration, pointer start and idle | calibration | 8 (4 for faults) | 199 to 371 | 34.3 | |
| calibration, pointer start and idle | pointer_start | 4 | 110 to 131 | 8.3 | |
| calibration, pointer start and idle | idle | 4 | 230 to 382 | 19.4 | |
| calibration, pointer start and idle | signal_detect | 4 | 10 to 11 | 0.7 | |
| calibration, pointer start and idle | all | | | 62.7 | 40 |
| sampler, offset, front end, termination, demultiplexer | sampler_char | 4 | 104 to 139 | 7.7 | |
| sampler, offset, front end, termination, demultiplexer | sampler_kickback | 4 | 14 to 17 | 1.0 | |
| sampler, offset, front end, termination, demultiplexer | sampler_kickback_check | 1 | 1 | 0.0 | |
| sampler, offset, front end, termination, demultiplexer | offset | 4 | 98 to 129 | 7.6 | |
| sampler, offset, front end, termination, demultiplexer | frontend_op | 4 | 3 to 4 | 0.2 | |
| sampler, offset, front end, termination, demultiplexer | ctle_ac | 4 | 0 to 2 | 0.1 | |
| sampler, offset, front end, termination, demultiplexer | ctle_compression | 4 | 6 to 8 | 0.5 | |
| sampler, offset, front end, termination, demultiplexer | term_ac | 4 | 0 | 0.0 | |
| sampler, offset, front end, termination, demultiplexer | term_code | 4 | 1 | 0.1 | |
| sampler, offset, front end, termination, demultiplexer | frontend_eye | 4 | 12 to 18 | 1.0 | |
| sampler, offset, front end, termination, demultiplexer | frontend_mismatch | 4 | 36 to 47 | 2.8 | |
| sampler, offset, front end, termination, demultiplexer | bias_startup | 4 | 13 to 15 | 0.9 | |
| sampler, offset, front end, termination, demultiplexer | limiter_tran | 4 | 1 to 2 | 0.1 | |
| sampler, offset, front end, termination, demultiplexer | termination | 4 | 3 to 7 | 0.4 | |
| sampler, offset, front end, termination, demultiplexer | demux_check | 4 | 30 to 35 | 2.2 | |
| sampler, offset, front end, termination, demultiplexer | demux_timing | 4 | 22 to 34 | 1.7 | |
| sampler, offset, front end, termination, demultiplexer | divider_period | 6 | 62 to 82 | 6.9 | |
| sampler, offset, front end, termination, demultiplexer | all | | | 33.2 | 24 |
| logic, reset, tests | logic | 3 (2 for faults) | 75 to 78 | 3.8 | |
| logic, reset, tests | reset | 1 | 0 | 0.0 | |
| logic, reset, tests | all | | | 3.8 | 3 |
| flow and the layout fault | flow | 2 (1 for faults) | 1191 to 1229 | 40.3 | |
| flow and the layout fault | all | | | 40.3 | 16 |
| every bench | all | 138 | | 392.0 | 215 |
| .ci/run | benches, tests, build and signoff | | | 395.1 | |
<!-- end of cpu table -->

## Set-up and use

The project needs ngspice 45, the ASAP7 PDK under `$PDK_ROOT`, Python 3.11 with the
packages of requirements.txt, Icarus Verilog 13, Verilator 5, gcc, and `signoff`, the
sign-off command installed on the machine. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failed item stands in signoff/pending.

| command | what it does |
|---|---|
| `make lane` | runs the lane bench at the typical corner: the block stage, training by the logic and the C code on the model, then the whole transistor lane from the trained codes; it prints the error count, the bits checked, the codes, the lane's and the model's selects, the agreement figures and the CPU seconds |
| `make check` | regenerates the channel and checks it against the committed netlist, runs the tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make training` | builds the RTL with Verilator and the C training code with gcc, and runs every training case on the committed block figures of the four corners |
| `make figures` | remakes tests/cases/figures_<corner>.json from the model bench's block stage |
| `make lane-draw` | trains and runs the lane bench at one corner (DRAW_CORNER, ss_cold) as a chip with another mismatch draw (DRAW, 11) in place of the fixed one, and records it in runs/ |
| `make crossings` | runs each block's shortest bench at the crossed corners and records every row in runs/crossings.txt |
| `make regs` | regenerates the register block and the C header from rtl/modalyn.rdl |
| `make flow` | takes the logic through the stock OpenROAD flow on asap7 in build/flow, prints the slack and routing figures and writes the routed GDS (doc/flow.rst) |
| `make layout-plot` | draws doc/layout.png from the flow's routed GDS |
| `make wire2x` | runs every block bench and the model at each corner and the lane at the slow corners with every wire load doubled, and records each figure beside the whole run's in runs/wire2x.txt |
| `make datasheet` | regenerates doc/datasheet.rst and its plots from the last whole run and the doubled-wire record |
| `make readme-results` | rewrites the table of every row below from the last whole run |
| `make channel` | writes the channel's four-port S-parameters to build/channel/channel.s4p through scikit-rf |

On a fresh machine, `bash .ci/run` installs the Debian and Python packages and runs
`make check`.

## Contents

| folder | contents |
|---|---|
| circuits/ | one leaf subcircuit a file, the device wrappers (devices.sp), the aligner parent and the lane top level |
| channel/ | transmitter model, the channel's RLGC ladder and its generator |
| benches/ | ngspice decks, the lane and model bench script (slice.py), the termination, logic and reset benches |
| modalyn/ | waveform, bit, eye, energy and block measurements used by the benches |
| model/ | the budget model and its cycle face |
| rtl/ | the SystemVerilog logic, its SystemRDL register map and the generated register block |
| sw/ | the C training code, the Verilator harness and the Python driver |
| signoff/ | the locked limits, the block fragments, lane.toml and the pending list |
| flow/ | the OpenROAD flow script, its configuration and constraints for the logic |
| tests/ | pytest tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| runs/ | recorded results of the longer sweeps |
| doc/ | design review, design failures, model and block-figure references, plots |
