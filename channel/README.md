# Channel and transmitter model

## Channel

The channel is 300 mm of FR4 differential stripline on the carrier board. Each leg is modelled single-ended in odd mode at 50 ohm, with no coupling between the legs. A leg contains, from the transmitter side:

- the board's 100 nF coupling capacitor;
- a via with a 0.5 mm stub (0.1 nH, 80 fF, 0.1 nH, with 100 fF of stub capacitance at the barrel);
- the loss ladder;
- a lossless T line of 2.001 ns (Dk 4.0) that carries the delay;
- a second via like the first.

The stub is a capacitor because its quarter-wave resonance lies near 75 GHz. The coupling capacitor is ideal.

The loss ladder is fitted with the delay taken out. Its target is the loss of the bare line, a conductor term of sqrt(Rdc^2 + k^2 f) / (2 Z0) with Rdc = 2.4 ohm plus a dielectric term of pi f td Df with Df = 0.02. The conductor coefficient k is then scaled until SDD21 of the whole channel, with 200 fF pads at both ends and 50 ohm references per leg, is 14.0 dB at 4 GHz. The result, k = 1.686e-3 ohm/sqrt(Hz), is higher than a smooth trace would give and stands for a narrow, rough trace. It is not derived from a cross-section.

The ladder has five sections. Each section contains a series chain of five parallel R-L branches, whose resistance rises with frequency (the square-root skin term and the dielectric term together), and a shunt set of five series R-C branches, whose conductance rises with frequency. Every shunt branch is the dual of a series branch (Y = Z / Z0^2). This keeps each section matched to 50 ohm at all frequencies, so a short ladder does not ripple, and it splits the loss evenly between the series and shunt branches. The DC resistance is one series resistor with no shunt dual, so the ladder has no DC path to ground and does not load the receiver's common mode. The branch corners run from 15 MHz to 25 GHz and are fitted together with the branch resistances. The fitted ladder follows the target within 0.07 dB up to 12 GHz.

The element values are fixed board values and are not scaled by rscale or cscale. Only R, L, C and lossless T elements are used, because LTRA stalls in transient and TXL and CPL have no valid ac analysis.

| port | meaning |
|---|---|
| txp, txn | transmitter pads |
| rxp, rxn | receiver pads |

channel/channel.sp also holds channel_undelayed, the same channel without the lossless line, with the same ports. The line's delay shifts every bit alike, so a deck in which it would only be simulated time with no data in it, such as the transistor lane, takes channel_undelayed and counts its times from the transmitter without the 2.001 ns.

channel/fit.py holds the board constants, fits the ladder and writes channel/channel.sp. `python3 channel/fit.py --check` regenerates the netlist in memory and fails when the committed file differs from it by more than 0.2% in any value.

### Figures

All figures are from ngspice runs of channel/channel.sp with the transmitter model below, 200 fF and 50 ohm per leg at the far end. They are a model, not a transistor result.

| figure | value |
|---|---|
| SDD21 at 1 GHz | -5.78 dB |
| SDD21 at 2 GHz | -8.80 dB |
| SDD21 at 4 GHz | -14.00 dB |
| SDD21 at 8 GHz | -23.12 dB |
| group delay at 1 GHz, 4 GHz, 8 GHz | 2.099 ns, 2.053 ns, 2.010 ns |
| single-bit pulse peak (0.45 Vppd transmitter) | 89.7 mV differential |
| main cursor after the transmitted bit centre | 2.104 ns |
| first precursor, first and second postcursor | 7.2 mV, 38.3 mV, 17.9 mV |
| elements | 121 per leg, 242 in total |

doc/channel_loss.png shows SDD21 from 10 MHz to 10 GHz and is drawn by channel/plot_loss.py. No compliance with any standard is claimed.

### Python interface

channel/response.py gives the figures to the budget model.

| function | returns |
|---|---|
| `s21(freqs)` | complex SDD21 at the given frequencies from an ngspice ac run, with the pads and references above |
| `pulse_response(lead, stop, step, channel)` | time and differential receive-pad voltage for one bit from the mid level, from an ngspice transient of `channel` (default) or `channel_undelayed` |
| `pulse_by_ifft(lead, window, fmax)` | the same pulse from an inverse FFT of `s21` |

The pulse of one bit is an exact building block of the transmitted waveform, so the response to any pattern is the sum of shifted pulses, one per bit with sign plus or minus one.

## Transmitter

channel/tx.py writes the transmitter as a SPICE fragment for a testbench. Each leg is a PWL source behind 50 ohm with a 200 fF pad, and the pads are the nodes txp and txn. The source swings 0.9 Vppd open-circuit, which gives 0.45 Vppd at the pads into a matched 100 ohm load. The common mode is 0.35 V, which the coupling capacitors block. A 1 drives txp high.

Edges are linear ramps with 25 ps from 20% to 80% (41.7 ps from 0% to 100%), centred on the bit boundaries. A change from or to the mid level takes the same time as a full transition, so every waveform is an exact sum of single-bit pulses. The sources sit at the mid level for a lead-in time, so the operating point settles the coupling capacitors at their working charge. The first edge starts when a lead-in ends and its centre comes 20.8 ps later, and bit k is centred at lead + 20.8 ps + (k + 0.5) x 125 ps. After the last bit the sources hold its level.

The pattern is PRBS7 (x^7 + x^6 + 1) from the state 1111111, with each new bit the XOR of the two oldest state bits, shifted in at the bottom. It starts 0000001000001100001010001111.

```
python3 channel/tx.py --bits 170 --lead 0.5n --out tx.sp --sequence bits.txt
```

`--sequence` writes the sent bits as one line of 0 and 1. In Python, `tx.prbs7(count)` returns the same bits, `tx.bit_centres(count, lead)` their centre times, and `tx.fragment(tx.levels(bits), lead)` the fragment.

## Tests

tests/test_channel.py and tests/test_tx.py run in about ten seconds together. The channel test compares the transient pulse with the inverse FFT of SDD21 and requires agreement within 2% of the peak at every time step. It requires the pulse through channel_undelayed, moved by the line's delay, to match the pulse through the channel within 1% of the peak. It also requires that a doubled or negated SDD21 misses by more than 20%, that the loss at 4 GHz is 14 +- 0.5 dB, and that a missing or broken netlist fails. The transmitter test checks the PRBS7 period of 127, its 64 ones, its longest runs and its first bits, and the PWL levels, polarity, edges and timing, with a halved swing and swapped legs as cases that must fail. It also runs the fragment into 100 ohm in ngspice and measures 0.45 Vppd at the pads.
