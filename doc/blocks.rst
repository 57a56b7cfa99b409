Block figures
=============

The budget model takes its parameters from block simulations made at the corner it models.
Bench model (``python3 benches/slice.py model``) runs them as a block stage of short ngspice
decks, each of which includes the corner's header and netlist from signoff. The stage writes
``figures.json`` in the bench folder, and the bench then builds the model from that file and
prints the model's rows. ``make figures`` runs the same stage at tt, ss_hot, ss_cold and
ff_cold with wire_scale 1 and copies each corner's file to ``tests/cases/figures_<corner>.json``
for the logic bench, with a ``generated_by`` entry that names the command. The meaning and
units of each figure are given in the budget model's reference (Budget model, Block figures).

Every deck uses the lane's codes for its corner from ``tests/cases/lane_codes.toml`` and the
lane's fixed mismatch draw, and every block in it is a transistor netlist from ``circuits/``.
A deck that fails, a measurement that finds no edge or no flip, and a search that ends at
the edge of its range stop the bench with a non-zero exit.

Every deck runs through ``modalyn.spice.run``, single-threaded in the bench folder. A run fails
on a non-zero exit, on a failure line in its log (ngspice can stop with exit status 0) and on
a missing output file. Each run appends its name and CPU seconds to ``cpu.txt`` in the bench
folder, and the bench prints the sum of its runs as ``cpu_s``.

Decks
-----

.. list-table::
   :header-rows: 1
   :widths: 12 38 30 20

   * - deck
     - circuits
     - stimulus
     - figures
   * - pulse
     - two copies of rx_term, bias and both CTLE stages behind ``channel_undelayed``, the
       limiter and the sampler's input pair as load
     - transmitter model resting at zeros with one isolated one, and resting at ones with one
       isolated zero
     - pulse, ctle_baseline, front-end power
   * - ctle
     - one copy of the same front end, line idle
     - cal_en low, then high, then 10 uA across the CTLE outputs
     - CTLE output with cal_en, its output resistance and common mode
   * - sampler_0, sampler_1
     - sampler, fed through half the CTLE's differential output resistance at the CTLE's
       common mode
     - dc input searched by bisection at each trim code, then the sensitivity and aperture
       sequences of the sampler characterisation bench
     - trip point against code, sensitivity, aperture
   * - term_cal
     - term_cal with an 800 ohm reference from vdd and enable high, and rx_term with its pads held at 0.65 vdd
       plus and minus 10 mV
     - one dc sweep over every code, with swap low and then high
     - cmp, cmp_swapped, r_diff
   * - clock_0 to clock_2
     - eight phase buffers, the gating and merge of both aligners with held selects, bias,
       interpolator, cml_to_cmos, sampler and the demux's divider (the demux less its capture
       and retime flops, which load neither clk nor clkb), held in reset until 0.3 ns
     - the lane's bench phases, selects 3 and 3, 3 and 4, 3 and 5
     - duty_pct, phase_error_ui
   * - limiter
     - limiter
     - the 1010 CTLE waveform described below
     - delays that place the data of the path run
   * - path
     - ``circuits/lane.sp`` less rx_term and both CTLE stages: limiter, phase buffers, both
       aligners and their pair controller, interpolator, converter, sampler, demux and every
       wire load of the lane
     - 1010 CTLE waveform through the CTLE's load resistors, the lane's bench phases,
       supplies, codes, solver options and time steps, with abstol 1e-10 and vntol 1e-5
     - phase0, latency, selects, limiter, buffered phase delay and edge, clock-path power
   * - flop
     - the clock drivers of aligner_pair and sixteen aligner_flop on its two first-column clocks
     - din and dinb through 500 ohm, and one phase edge a flop at its own offset from its
       data edge
     - decision, decision_fall

The path deck is written from ``circuits/lane.sp`` when the bench runs, so its instance
names, ports and wire loads follow the lane. Its CTLE outputs are driven by a behavioural
source through the CTLE's load resistors (625 ohm times rscale a leg). The source holds the
idle baseline, then from its first zero after 20 ps carries the first four odd harmonics of
the CTLE output for a 1010 pattern, computed from the measured pulse response. The waveform
is smooth, so it adds no breakpoints, and its edges are those the CTLE gives. Its phase is
chosen so that rising din edges fall in the middle of the stable window of select 5, and the
presets are the selects that the model's capture rule gives for those edges. Load is held
until 0.3 ns and the deck runs to 0.92 ns, which leaves three sampling-clock edges after 0.55 ns
at every corner. Every figure of the path deck is taken from 0.55 ns on, and the selects must
not change over that window.

The path deck keeps the whole aligners, although its selects never move. The pointer
registers and the rotator set how the composed clock starts after the clock supply ramps up,
and the latency at the end of the run still follows that start at the slow corners, so ideal
selects in their place moved the latency and the limiter delays at ss_cold.

Conventions
-----------

All times are taken at mid-rail (vdd/2) crossings, and all voltages are differential,
positive leg less negative leg.

The pulse is half the difference between the copy with the isolated one and its own
operating point. Because the board AC-couples the line, the operating point of a line
resting at zeros is that of the idle line, so the same operating point gives ctle_baseline.
Its time axis starts where the isolated bit's first edge starts at the transmitter, which is
the lane's bit start, with the channel's pure delay left out. The mirrored response of the
copy with the isolated zero checks linearity, and the bench prints the largest difference
between the two as a share of the pulse peak (pulse_asymmetry_pct).

The limiter delays are measured from the crossing of the CTLE output through ctle_baseline,
the level at which the AC-coupled limiter trips for a balanced pattern, to din.

The trip point of the sampler is the differential input at which its decision flips, decided
on a 12 ps clock edge through 100 ohm that crosses mid-rail at 26 ps and read at 100 ps. The
trim offset at a code is that trip point less the CTLE output with cal_en asserted, so it is
the offset of CTLE and sampler together, referred to the CTLE output. The trip point is
searched at codes -32, 0 and 31 and then at the two codes around the zero of the line through
the ends, and the other codes are interpolated linearly between those measured. The trim
step is the mean step from -32 to 31.

Each of the sixteen flops of the flop deck stands for one first-column flop of the lane, with
that flop's mismatch, and each has its own phase edge. Its flip is searched by bisection over
24 ps in four runs, all sixteen at once, so each flip is known to 0.75 ps. The phase edges are
as fast as the buffered phases in the path run (their mean 10 to 90% rise time there), and
the offsets are taken between the mid-rail crossings at the flop's input and at din. The
decision is the mean flip of the eight flops of an aligner plus the mean delay of the phase
buffers in the path run, so it is referred to the bench phase as the model's capture rule
needs. The bench prints the spread of the eight flips (decision_spread_ps and
decision_fall_spread_ps).

The phase errors are the change of the delay from the mean of the two selected bench phases
to the rising clock edge, against the case with equal selects, so the first is zero by
definition. The duty is the case farthest from 50%.

The energy per bit is the front-end power of the pulse deck's operating point (rx_term and
both CTLE stages) plus the mean power of the path deck's three supplies over its window,
times one UI.

The sampler figures also hold ``aperture_delay``, the middle of the aperture after the mid-rail
crossing of the sampler's clock, taken from the step at the source.

Special cases
-------------

At the end of the short path run the converter's self-bias is still settling, by a factor of
about 0.3 a cycle. The latency is therefore taken as the limit of the last three cycles
(Aitken's delta-squared), or as the last cycle where it moved by less than 0.5 ps, because
the latency moves a few tenths of a ps from cycle to cycle with the sampler's load. A run in
which fewer than three clock edges fall in the window, or the cycles do not settle
geometrically, stops the bench.

The aligners deliver no composed clock for about two UI after the clock supply ramps up, so
the sampling clock starts near 0.37 ns at tt and near 0.52 ns at ss_hot. This sets the length
of the path run, which dominates the cost of the stage.

The clock decks give the phase buffers only the merge gates as load, so their latency is not
used, only its change between the cases. They and the path deck take the bench phases, the
solver options and the time steps from the lane deck's own text when the bench runs.

The aperture search steps the input by 25 mV about biases of plus and minus 20 mV, so the
5 mV left beyond the trip point stays clear of the sensitivity. With 10 mV as in the sampler
characterisation bench, the lower search never flipped at tt with the lane's mismatch draw.

Mismatch draw
-------------

``model/mismatch.py`` draws one threshold offset for every device of the lane, with a fixed
seed, from a normal distribution of 10 mV sigma over the square root of the device's fin count.
Devices are found by walking the lane subcircuit through ``circuits/*.sp``, and each is named
by its instance path in the lane (``xctle1.xinp``). Each device draws from its own stream,
seeded by the fixed seed and its path, so a device added elsewhere leaves every other draw
unchanged.

A deck applies the table with ngspice ``alter`` commands on the BSIM-CMG instance inside each
wrapper (``alter @n.xone.xctle1.xinp.n1[delvtrand]=...``), at the top of its control block and
before its first analysis. ``mismatch.alter_lines(table, places)`` writes them, where places
maps each instance path of the deck to the lane path it stands for. A path that does not exist
in the deck is an ngspice error, which fails the run. The wrappers' own draw stays at zero
because ``mismatch`` is 0, and ``circuits/devices.sp`` is unchanged.

``reset`` rebuilds the circuit and drops every alter, so the block decks change their
stimulus with ``alter`` on sources and never use ``alterparam``. ``tests/test_mismatch.py``
holds the proof on a two-instance deck: the alter moves the named device's current and leaves
the other's, and the same table gives the same currents in a second deck with another seed,
other instance names and other devices around it.

The lane deck (``benches/lane.py``) does not apply the table yet. It can with
``mismatch.alter_lines(mismatch.draw(), {"xlane": ""})`` before its ``run``, and its trim code
must then come from training on these figures.

Results
-------

The figures below come from one run of ``make figures`` on the schematics, made before the last
changes to the CTLE bias and before tests/cases/figures_<corner>.json were made again, so they
differ from those files in the last digits (the model rows of the last whole run are in
README.md). The
blocks ran at the lane's codes, and the model rows at the foot use the codes that the C
training found on these figures in the same bench. The CPU seconds are those of the block
stage alone (blocks_cpu_s), with two corners running side by side on a shared machine.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - pulse peak (mV)
     - 97.0
     - 82.7
     - 95.2
     - 107.4
   * - pulse asymmetry against the isolated zero (% of peak)
     - 0.69
     - 0.63
     - 0.80
     - 0.74
   * - ctle_baseline (mV)
     - -1.22
     - -0.95
     - -1.22
     - -1.35
   * - limiter delay, rising and falling (ps)
     - 25.4, 27.9
     - 28.2, 36.9
     - 27.0, 32.8
     - 25.1, 19.9
   * - phase0 (ps)
     - 6.03
     - 6.06
     - 6.04
     - 6.06
   * - decision, rising and falling aligner (ps)
     - 8.58, 8.80
     - 12.31, 12.51
     - 10.76, 11.35
     - 6.84, 7.07
   * - phase buffer delay and 10 to 90% edge (ps)
     - 10.8, 7.6
     - 13.1, 10.1
     - 12.5, 8.5
     - 9.4, 6.2
   * - latency (ps, modulo one UI)
     - 21.0
     - 48.4
     - 41.9
     - 1.7
   * - selects of the loaded run (presets 5 and 5)
     - 5, 5
     - 5, 5
     - 5, 5
     - 5, 5
   * - duty, farthest case (%)
     - 48.9
     - 48.4
     - 48.5
     - 49.4
   * - phase error, 1 and 2 steps apart (UI)
     - 0.0049, 0.0218
     - 0.0037, 0.0212
     - 0.0031, 0.0188
     - 0.0041, 0.0122
   * - offset of CTLE and sampler at code 0 (mV)
     - -11.7
     - -10.5
     - -8.9
     - -12.2
   * - trim step (mV)
     - -1.63
     - -1.63
     - -1.51
     - -1.71
   * - aperture and its delay after the clock (ps)
     - 3.75, -0.34
     - 3.13, 0.62
     - 3.13, 0.62
     - 2.50, -0.36
   * - sensitivity (mV)
     - 2.34
     - 0.78
     - 2.03
     - 0.78
   * - energy (pJ/bit)
     - 0.218
     - 0.175
     - 0.163
     - 0.289
   * - block stage (CPU s)
     - 166
     - 144
     - 136
     - 162
   * - model eye height (mVppd) and width at +-13 mV (UI)
     - 139.5, 0.721
     - 122.7, 0.703
     - 131.5, 0.706
     - 145.0, 0.716
   * - model timing margin at 1e-12 (UI)
     - 0.154
     - 0.183
     - 0.207
     - 0.197

The termination comparator changes state at exactly one code at every corner, with swap low
and with swap high. The sensitivity and aperture are searched in 0.16 mV and 0.63 ps steps,
which sets the repeated values. The flips of the eight flops of an aligner spread over 1.5 ps,
which is the resolution of the search.
