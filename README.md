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
```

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
high. The old select is let go through its own first latch once a latch holds the new one,
so for one period two adjacent phases are selected. Load holds both pointers at their
presets and clears the wants.

| part | transistors | plan's budget |
|---|---|---|
| aligner, each (circuits/aligner.sp) | 812 | 800 |
| pair controller (circuits/aligner_pair.sp) | 242 | 150 |
| whole lane (circuits/lane.sp) | 2171 | about 2000 |

The counts are instances of the device wrappers in circuits/, counted through the
hierarchy. The aligner is 12 over its budget since its pointer register gained a keeper in
the master (32 devices), after the lane lost both pointers when din stayed high for seven
bits against the deck's 10 Mohm shunts.

## Results

Every figure names the run that made it. "Schematic" means the transistor netlists of
circuits/ in ngspice; no layout exists, and wire loads are estimated (0.15 fF per net,
1 fF per phase net). The run below is `bash .ci/run` on a clean clone of commit c23f9ce with
an empty HOME (`signoff run signoff/lane.toml`, schematic, 8 cores).

Whole lane, PRBS7 through the channel with 16 settling bits and 127 checked bits, codes from
tests/cases/lane_codes.toml (phase offset 0, presets 5 and 5). The eye is the CTLE output's,
over 122 bits. The sampling instant is the mean of the sampling clock's rising edges from the
eye centre, and its spread the distance between the earliest and the latest. The selects are
the pointers at the end of the run.

| corner | errors | bits checked | eye height (mVppd) | eye width (UI) | width at +-13 mV (UI) | energy (pJ/bit) | selects (rising, falling) | sampling instant (UI) | spread (UI) | lane CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 127 | 189.9 | 0.899 | 0.859 | 0.248 | 5, 5 | -0.34 | 0.19 | 2099 |
| ss_hot | 0 | 127 | 221.7 | 0.880 | 0.841 | 0.197 | 6, 6 | +0.22 | 0.15 | 1542 |
| ss_cold | 37 | 127 | 222.5 | 0.861 | 0.830 | 0.185 | 5, 6 | +0.22 | 0.20 | 2034 |
| ff_cold | 0 | 127 | 152.1 | 0.923 | 0.869 | 0.331 | 5, 5 | about +0.45 | see below | 2583 |

At ss_cold the sampling clock lost an edge about 0.1 ns after four of the select moves, and
the divider slipped a bit each time (Design failures, on the edges lost after select moves);
the first lane had no error at any corner. After load is released the selects move away from
their presets and back (at tt: rising 6, 7, 6, 5 and falling 6, 5 by 3.4 ns), and at ss_hot and
ss_cold the rising select keeps moving between 5, 6 and 7 through the run, which makes the
spread. At ff_cold the instants sit about 0.45 UI after the eye centre, at the eye's edge,
and some of them wrap to -0.5 UI, so the printed spread (1.0 UI) and mean (+0.39 UI) are not
meaningful there; the eye plot shows them. The CPU seconds are those of each corner's ngspice
run while the whole sign-off shared the machine's 8 cores.

doc/lane_eye.png shows the CTLE-output eye of each corner over the same bits, with the
sampling clock's rising edges folded onto it in red. benches/plot_eye.py drew it from the
lane waveforms of that run.

Block figures from the same run (schematic):

| figure | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|
| sampling clock duty (%), worst held case | 51.06 | 51.53 | 51.43 | 51.68 | clock |
| interpolator phase error (UI), worst case | 0.022 | 0.020 | 0.016 | 0.008 | clock |
| narrowest composed-clock pulse while the selects step (ps) | 50.7 | 53.5 | 51.5 | 49.7 | aligner_step |
| largest select separation (steps); deadlock start released | 2; yes | 2; yes | 2; yes | 2; yes | aligner_bound |
| first-column flop settling after din (ps) | 27.3 | 44.4 | 37.7 | 24.0 | aligner_flop |
| sampler offset after trim (mV), worst of 25 seeds | 2.40 | 2.09 | 2.44 | 2.52 | offset |
| return loss at code 16, 100 MHz to 4 GHz (dB) | 18.3 | 15.0 | 15.2 | 16.2 | term_ac |
| CTLE peaking at 4 GHz over DC, stage 1 (dB) | 7.87 | 7.51 | 8.61 | 6.36 | ctle_ac |
| CTLE output common mode (V) | 0.456 | 0.428 | 0.441 | 0.480 | frontend_op |

The channel's SDD21 at 4 GHz is 14.00 dB with both pads (doc/channel_loss.png, made by
channel/plot_loss.py from an ngspice ac run of the channel model). No figure comes from the
budget model yet, because it is not built.

With every wire load doubled, the clock bench of that run reads a worst phase error of
0.058 UI and a worst duty of 40.8%, both at ss_hot. Those worst cases follow a two-step jump
of a preset in the bench's sequence, and the same cases read 0.021 UI and 48.5% at ss_hot when
each was measured after its own operating point (`signoff sim` of the earlier deck), so the
bench's figure at doubled wires is not yet trusted (signoff/pending). The bench has since
been reordered so that no rotated select moves more than a step between cases. With that
order (`signoff sim signoff/lane.toml clock` at each corner, schematic) it read the same
worst figures at the normal wire loads at every corner, and a worst phase error of 0.019,
0.029, 0.028 and 0.012 UI at doubled wires (tt, ss_hot, ss_cold, ff_cold), with 47.3% duty at
ss_hot.

The lane simulates 19.6 ns with KLU, gear integration with a maximum step of 2 ps and a
charge tolerance of 0.1 fC, bench phases without breakpoints, and the channel's 2 ns delay
left out. The whole `.ci/run` took 45 minutes (2654 s in `signoff run`) on 8 cores. It ended
SIGNOFF FAIL on one item, prbs_errors at ss_cold. That row has since been listed in
signoff/pending as a regression, so the same run would end SIGNOFF OPEN; the whole run was not
repeated after that change. Open items are listed in signoff/pending.

The lane is noiseless, as ngspice devices are in transient, so a clean count proves the
bits that were checked and no error rate.

## Set-up and use

The project needs ngspice 45, the ASAP7 PDK under `$PDK_ROOT`, Python 3.11 with the
packages of requirements.txt, and `signoff`, the sign-off command installed on the
machine. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failed item stands in signoff/pending.

| command | what it does |
|---|---|
| `make lane` | runs the whole transistor lane at the typical corner and prints the error count, the bits checked, the codes used and the selects |
| `make check` | regenerates the channel and checks it against the committed netlist, runs the tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

On a fresh machine, `bash .ci/run` installs the Debian and Python packages and runs
`make check`.

## Contents

| folder | contents |
|---|---|
| circuits/ | one leaf subcircuit a file, the device wrappers (devices.sp), the aligner parent and the lane top level |
| channel/ | transmitter model, the channel's RLGC ladder and its generator |
| benches/ | ngspice decks and the lane script |
| modalyn/ | waveform, bit, eye and energy measurements used by the benches |
| signoff/ | the locked limits, the block fragments, lane.toml and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| doc/ | design review, design failures, plots |
