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

| part | transistors | plan's budget |
|---|---|---|
| aligner, each (circuits/aligner.sp) | 788 | 800 |
| pair controller (circuits/aligner_pair.sp) | 242 | 150 |
| whole lane (circuits/lane.sp) | 2146 | about 2000 |

The counts are instances of the device wrappers in circuits/, counted through the
hierarchy. The pointer register's next-pointer multiplexer is four NMOS pass gates whose
weak high the master's keeper restores when the master closes, which brings the aligner under
its budget. The pair controller is still 92 over its own.

## Results

Every figure names the run that made it and whether it comes from the schematic (the
transistor netlists of circuits/ in ngspice, with estimated wire loads of 0.15 fF a net and
1 fF a phase net; no layout exists) or from the budget model. The run below is `bash .ci/run`
on a clean clone of commit 12f4e3d with an empty HOME (`signoff run signoff/lane.toml`, 8 cores).

The lane bench first measures the blocks at its corner, trains the logic and the C code on the
model built from them, and then runs the whole transistor lane from the codes found, with one
fixed mismatch draw (2207 devices, seed 20261219) in the block decks and in the lane. PRBS7
runs through the channel with 16 settling bits and 127 checked bits. The eye is the CTLE
output's over 122 bits. The sampling instant is the mean of the sampling clock's rising edges
from the eye centre, its spread the distance between the earliest and the latest, and the
sampling margin the smallest distance from a sampling edge to the plus and minus 13 mV eye.

| corner | codes: term, trim, offset, ctle, presets | errors / bits (schematic) | eye height, mVppd (schematic / model) | width at +-13 mV, UI (schematic / model) | selects at the end (schematic / model) | sampling instant and spread, UI (schematic) | sampling margin, UI (schematic / model) | agreement, eye / margin (%) | energy, pJ/bit (schematic) | lane CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16, -8, 3, 1, 0 7 | 0 / 127 | 146.5 / 139.5 | 0.764 / 0.721 | 6 7 / 6 0 | +0.06, 0.31 | 0.215 / 0.238 | 4.8 / 10.3 | 0.213 | 2212 |
| ss_hot | 3, -7, 0, 0, 0 0 | 0 / 127 | 131.0 / 122.7 | 0.755 / 0.703 | 7 0 / 7 0 | +0.16, 0.20 | 0.275 / 0.260 | 6.3 / 5.7 | 0.171 | 939 |
| ss_cold | 3, -7, 1, 0, 0 7 | 0 / 127 | 141.5 / 131.5 | 0.765 / 0.706 | 7 7 / 7 0 | +0.15, 0.20 | 0.210 / 0.288 | 7.1 / 37.2 | 0.159 | 1352 |
| ff_cold | 28, -8, 6, 3, 7 6 | 0 / 127 | 151.6 / 145.0 | 0.762 / 0.716 | 6 6 / 6 7 | +0.03, 0.18 | 0.244 / 0.270 | 4.3 / 11.0 | 0.283 | 1801 |

Every corner carries PRBS7 without error from the trained codes, and the model's eye height agrees
within 7.1%. The sampling margin misses its 0.25 UI at tt, ss_cold and ff_cold. The lane's selects
keep moving after the load is released, and where the falling select ends a step away from the
model's (tt, ss_cold, ff_cold) the instant moves by up to half a step, so at ss_cold the margin
agreement is 37% (signoff/pending). The model's own timing margin at 1e-12 with 1 ps rms random
jitter is 0.151, 0.178, 0.207 and 0.194 UI at tt, ss_hot, ss_cold and ff_cold.

doc/lane_eye.png shows the CTLE-output eye of each corner over the same bits with the sampling
clock's rising edges folded onto it in red, drawn by benches/plot_eye.py from the lane waveforms
of that run.

The lane CPU seconds are those of the corner's ngspice lane run, with the blocks stage (175 to
231 CPU s) and the training before it, while the whole sign-off shared the 8 cores. The
lane runs trapezoidal integration with a 3 ps step. Only ss_hot ran through with it; tt stopped
at 14.04 ns, ss_cold at 2.29 ns and ff_cold at 1.91 ns with 'timestep too small', and those
corners were taken again with a 2 ps step (Design failures, on the integration settings). The
seconds above include the stopped run.

Block and model figures from the same run:

| figure | tt | ss_hot | ss_cold | ff_cold | bench | from |
|---|---|---|---|---|---|---|
| termination after calibration by the logic (ohm) | 100.0 | 100.6 | 99.2 | 99.9 | termination | schematic |
| return loss at the pad, 100 MHz to 4 GHz (dB) | 17.7 | 16.3 | 16.3 | 19.5 | termination | schematic |
| sampler offset after trim, worst of 25 seeds (mV) | 2.40 | 2.09 | 2.44 | 2.52 | offset | schematic |
| sampler kickback left at the next decision (mV) | 0.008 | 0.031 | 0.016 | 0.015 | sampler_kickback | schematic |
| largest trim step over 63 code pairs (mV) | 2.47 | 2.43 | 2.39 | 2.59 | sampler_char | schematic |
| CTLE boost at 4 GHz, both stages (dB) | 14.6 | 13.1 | 14.5 | 16.2 | ctle_ac | schematic |
| CTLE compression at 4 GHz (dB) | 0.38 | 0.45 | 0.51 | 0.36 | ctle_compression | schematic |
| CTLE output common mode (V) | 0.447 | 0.417 | 0.424 | 0.475 | frontend_op | schematic |
| sampling clock duty, worst held case (%) | 49.7 | 49.5 | 49.3 | 50.5 | clock | schematic |
| interpolator phase error, worst case (UI) | 0.023 | 0.020 | 0.019 | 0.013 | clock | schematic |
| the same with every wire load doubled (UI) | 0.019 | 0.034 | 0.033 | 0.015 | clock | schematic |
| narrowest composed-clock pulse while the selects step (ps) | 50.7 | 53.5 | 51.5 | 49.7 | aligner_step | schematic |
| largest select separation (steps) | 2 | 2 | 2 | 2 | aligner_bound | schematic |
| first-column flop settling after din (ps) | 27.3 | 44.4 | 37.7 | 24.0 | aligner_flop | schematic |
| timing margin at 1e-12, 1 ps rms (UI) | 0.151 | 0.178 | 0.207 | 0.194 | model | model |
| the same with every wire load doubled (UI) | 0.188 | 0.166 | 0.199 | 0.192 | model | model |
| cold training time (us) | 1.602 | 1.602 | 1.602 | 1.602 | model | model |

The channel's SDD21 at 4 GHz is 14.00 dB with both pads (doc/channel_loss.png, made by
channel/plot_loss.py from an ngspice ac run of the channel model). The crossed corners (ff at
100 C and 0.665 V, ss_cold at 0.735 V, and passives 20% against the transistors) are recorded by
`make crossings` in runs/crossings.txt. There the first CTLE stage's common mode and load drop,
and the CTLE peaking with passives 20% off, miss their rows, and four decks could not take the
passive crossing (signoff/pending).

The C training code, driving the Verilator-built RTL against the model of each corner's block
figures, locked every cold training in 801 clk cycles (1.602 us, model) and flagged both
offsets beyond the trim range. The logic bench (cocotb with Icarus) passed its 9 cases and the
reset test found no unknown output among 77.

The whole `.ci/run` took 56 minutes on 8 cores (3037 s in the specification check, 252 s for the
two planted faults, each caught: the logic fault by the logic bench and the trim-pair fault by the
model bench's cold_training row). It ended SIGNOFF FAIL on margin_agreement at ss_cold, which has
since been entered in signoff/pending (the other failed rows, lane_sampling_margin and the three
flow rows, were listed already), so the same run would end SIGNOFF OPEN. The whole run was not repeated after that change. The plan's CI table
aims at about 30 minutes, and the lane's CPU time keeps it longer (signoff/pending).

The lane is noiseless, as ngspice devices are in transient, so a clean count proves the
bits that were checked and no error rate.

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
| `make crossings` | runs each block's shortest bench at the crossed corners and records every row in runs/crossings.txt |
| `make regs` | regenerates the register block and the C header from rtl/modalyn.rdl |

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
| tests/ | pytest tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| runs/ | recorded results of the longer sweeps |
| doc/ | design review, design failures, model and block-figure references, plots |
