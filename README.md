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
 bench phases ph7..ph0, 8 GHz -- phase_buffer x8 -- c7..c0 ---------------------^
```

## Results

Every figure names the run that made it. "Schematic" means the transistor netlists of
circuits/ in ngspice; no layout exists, and wire loads are estimated (0.15 fF per net,
1 fF per phase net).

RESULTS_TABLE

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
