Design failures
===============

Each entry records a circuit or bench that did not work, its cause and the fix.

Lane operating point with the demultiplexer clocked from the converter
----------------------------------------------------------------------

The first whole-lane transient stopped in its operating point: gmin stepping, source
stepping and the transient ramp all failed. Each block group converged on its own, and the
failure needed the interpolator, the converter and the demultiplexer together. The
converter is AC coupled and self-biased, so at DC the sampling clock sits at the trip
point, every latch of the divider is half open, and the Johnson counter has no isolated
solution for Newton to find.

The lane deck gives every node 10 Mohm to ground (``.options rshunt=1e7``), which lets
Newton find the operating point at tt, ss_hot and ff_cold. At ss_cold it still failed,
with NaN on every node during gmin stepping, once the sampler tail grew from 12 to 20 fins.
A gmin of 100 pS (``gmin=1e-10``) on top of the shunt converges at all four corners. The
shunt and gmin load every node of the lane, and their effect on the bias points has not been
measured. A converter or divider with a defined state at DC would remove the need for both.

Those two changes alone do not do it. Without the shunt and with the default gmin, the
operating point still failed at tt, with the sparse solver and with KLU, when the divider
was held by a reset from load (NOR gates in the master and slave loops of both flops) and
the converter's gates had 1 Mohm from its inputs beside the coupling capacitors. Neither
change is in the netlists. The time-step failure at the sampler below is a separate matter.

Lane transient stopped at the sampler with longer time steps
-------------------------------------------------------------

With KLU and a 5 ps maximum step, the lane deck cut to 4 ns at tt stopped with 'timestep too
small' at 2.61 ns; with gear integration it stopped at 0.86 ns, and with a 3 ps maximum step
and bench phases without breakpoints at 3.61 ns. The sparse solver stopped at the same
instant as KLU. Each time the sampling clock was rising, the sampler's tail had just switched
on and its drain nodes had fallen by 0.2 to 0.4 V in one step of 2 to 3 ps, where its latch
starts to regenerate with a time constant of a few picoseconds. Newton did not converge over
the next step, and no retry converged, down to steps of 1e-23 s; the node that ngspice
names, vref, is only the first node that the failed solution reaches. With 2 fF more on the
sampler's four internal nodes the 5 ps run passed, so the converter, whose edge coincides,
is not the cause. ngspice's default charge tolerance (chgtol, 10 fC) is far above the
charges of these nodes (0.1 to 0.5 fC), so the truncation error never shortened the step and
only the maximum step and the source breakpoints set it: the 3 ps runs with pulse phases
passed because the phase corners happened to keep the steps short near the sampling clock.

The lane deck sets ``chgtol=1e-16``, the charge of one 0.15 fF wire load at 0.7 V, so the
truncation error sets the step across the regeneration. With it, the same cut deck passes
with a 3 ps and with a 5 ps maximum step and with phases that have no breakpoints. The
sampler is unchanged, because a slower latch would be a weaker design.

Smooth bench phases high at the operating point
-----------------------------------------------

Bench phases made of one smooth periodic shape, to rid the lane of their breakpoints, stood
at their running levels at time zero, four of them high. With them the lane's operating point
failed at ff_cold under KLU (gmin and source stepping both failed), where pulse phases, all at
0 V at time zero, converge. Holding each phase at 0 V up to the flat bottom before its first
rise still left the first phase at 43 mV at time zero, and with the phases moved 1.4 ps
earlier (77 mV) the operating point failed at tt. Each phase now holds 0 V up to a flat bottom
of its shape after time zero, where the shape is 0 V with no slope, so all eight stand at
exactly 0 V at the operating point, and it converges at all four corners under KLU.

Limiter too slow at the slow corner
-----------------------------------

The first limiter (lvt devices, three inverters a side, 30 fF and 500 kohm input coupling)
gave 31 ps edges and 66% duty at ss_hot under an 80 mVppd input, because small lvt stages
are slow at 0.665 V. It now uses slvt devices and four inverters a side.

Limiter keepers loading the CTLE
--------------------------------

Cross-coupled keepers between the limiter's second-stage nodes made its input
non-capacitive and raised the second CTLE stage's peaking from 8.8 to 10.1 dB at ss_cold.
The keepers were removed, and the edges stay under 13 ps without them.

Limiter input coupling drooping over PRBS7
------------------------------------------

A high-pass corner near 75 MHz at the limiter input drooped over the long runs of PRBS7
and gave 8 to 10 ps of jitter on din at ss_hot. The coupling is now 50 fF and 1 Mohm
(about 20 MHz), which leaves 2 to 3.5 ps.

CTLE over-boost below Nyquist
-----------------------------

The first CTLE (1.1 kohm and 200 fF of degeneration, zero near 0.7 GHz) boosted 1 to 3 GHz
too much, and the eye width at plus and minus 13 mV was 0.73 UI at ss_cold. With 1.4 kohm
and 120 fF it is 0.80 UI at the same amplitude.

Termination trim short at ss_hot
--------------------------------

The first trim reached only 98.4 ohm at ss_hot because the switch resistance rises at the
slow corner. The trim now has a 0.36 mS LSB, a 65.5 ohm fixed leg and switches of 8 to 128
fins.

Edge measures counting from time zero
-------------------------------------

A CTLE bench's trig and targ measures counted edges from the start of the run, before the
input coupling had settled, and gave negative edge times. The measures now start after a
delay (``td``) past the settling.

Trim capacitors on the sampler's input-pair drains
--------------------------------------------------

MOS capacitors of 1 to 32 fins on the input-pair drains slowed integration to the whole
clock-high phase, so small inputs never resolved. Their 1-fin drivers also let the sign
bit's line bounce, which left it a quarter of its weight and made the code non-monotonic.
The trim is now a small pair beside the input pair, with its gates driven from two R-2R
ladders.

Sampler SR latch on the regeneration nodes
------------------------------------------

An SR latch wired straight to the StrongARM outputs loaded them with a gate capacitance that
depended on the held state, which gave tens of millivolts of hysteresis and a
non-monotonic trip point at ff_cold. Inverters now buffer the latch.

Slow NOR SR latch
-----------------

A NOR SR latch made q rise 55 ps after the clock, because of its series PMOS and the wait
for qb. A NAND latch behind two inverters, with direct-clear devices, gives 24 to 40 ps.

Dynamic divider with no operating point
---------------------------------------

A C2MOS divider and TSPC capture flops left floating nodes at DC, and ngspice found no
operating point. The demultiplexer now uses static transmission-gate flops.

Trim pair near threshold
------------------------

With its gates at about 0.35 V the trim pair sat near threshold, so the code steps ran from
0.8 mV at the centre to 3.5 mV at the ends. A 60 kohm and 300 kohm divider lifts the gates to
about 0.46 V, and the steps are now 2.4 to 2.6 mV.

Sampler aperture
----------------

With a 4-fin lvt tail the aperture was 6.1 ps at tt. An slvt input pair (8 fins) and an
slvt tail (20 fins) give 3.59 ps at ss_hot.

ngspice control-language traps
------------------------------

In a .control block, ``let x = a > b`` is taken as output redirection, and ``vector(n)``
holds 0 to n-1 rather than zeros. Both broke the first demultiplexer error count. The count
now uses ``gt``, ``lt`` and ``0*vector(n)``.

``let`` makes its vector in the current plot, and every transient makes a new plot, so the
first swept flop bench lost its results between runs. A scalar also cannot be indexed. The
bench keeps one vector element a run in the constants plot (``setplot const``).

Interpolator with single-pole input shaping
-------------------------------------------

With one RC pole on each input the interpolator was 6 ps off its midpoint for inputs two
steps apart at tt. Exponential edges are not symmetric, so the later input dominated. Two
poles and a divider towards vdd bring the error to 2 to 3 ps.

Interpolator pair gates at mid-rail
-----------------------------------

Pair gates at the CMOS mid-rail (0.35 V) left the tail in triode, and the tail current
collapsed at the crossing. The input divider lifts the gates to about 0.5 V, and the pairs
are slvt devices.

Converter feedback too low
--------------------------

Lowering the converter's feedback resistors to 20 kohm to settle faster weakened the duty
correction (53.2% against 52.3% from a 44% input) and added about 1 ps of interpolation
error at two steps. The feedback stays at 40 kohm, with about 0.9 ns of settling in each
clock bench case.

Clock bench operating point at ss_cold
--------------------------------------

The clock bench, with both aligners and the self-biased converter, found no operating point
at ss_cold. It uses the same ``rshunt`` as the lane deck.

Slow rotator output
-------------------

Four pass gates in series with no output inverter gave selects with edges of about 100 ps.
The old and the new select latch both sat near threshold, and both released. The rotator
now restores its outputs with inverters.

Merge delay spread over the phases
----------------------------------

The position of each phase in the merge stacks made its delay to cc differ by 3.1 ps rising
and 5.0 ps falling over the eight phases. Every merge stack is now split into two halves of
opposite order, and the spread is under 0.01 ps at tt.

Aligner bench data edges
------------------------

Din edges placed half a step after a phase landed on the next phase, because the first
column samples about 6 ps before the din edge. The benches place the edges 15 ps after
their phase.

Held select released by itself
------------------------------

When a select moved while its own latch was open, the old select counted as taken and
released itself before the new one was taken, which lost an edge (a 235 ps period) in the
aligner step bench at tt. Releasing the old select only once two or more latches hold a
settled select cures it. The rebuilt aligner goes further: the old select is let go only
through its own first latch, and only once some latch holds the rotated select, so a select
can no longer release itself.

Half-captured select
--------------------

A select caught as its latch closed counted at a half value and released the old one. In the
rebuilt aligner the first latch of each phase regenerates while its phase is high, and the
second latch passes it only while that phase and the one before are both high, so a select
caught at the closing edge is resolved before it can gate its phase.

Slow peer path
--------------

The path from the peer aligner's din edge to this aligner's pointer register took about
100 ps at tt (peer register 35 ps, window and selector 21 ps, move logic 29 ps, multiplexer),
longer than the 94 ps low pulse of the bound bench, so the deadlock case did not release.
Upsizing released it, but a stale peer value can still let the separation reach three
steps for an instant. The rebuilt aligners share one pair controller on rising din, which
reads both second columns and both pointers from registers on that same clock and has a
whole din period to decide, so no move is decided on a peer value that is still changing.

First-column flop slow to resolve at ss_hot
-------------------------------------------

With rvt keepers of one fin, the first-column flop took 58.7 ps after the din edge to settle
at ss_hot for the last phase edge taken before its capture flip, against a limit of 56 ps.
At 0.665 V the rvt keepers sit near threshold at mid-rail and held the master's lead so
weakly that feedthrough from the closing pass gate pulled it back from 110 mV to 30 mV, and
the master needed another 30 ps to resolve. With lvt keepers of the same size the master
regenerates from where the pass gate closed, and the latest settling at ss_hot is 44.7 ps. A
phase edge through 100 ohm still overwrites them, and the capture window stays at 1 to 2 ps
at every corner.

Operating point of the lane with the rebuilt aligners
-----------------------------------------------------

With the rebuilt aligners the lane's operating point failed at tt, through gmin stepping,
source stepping and the transient ramp, with the same shunt and gmin that had carried the
first aligners. The aligners alone converge through gmin stepping, and the lane without the
sampler and the demultiplexer through source stepping, so the failure comes from solving the
aligners together with a clock path whose self-biased converter holds the sampling clock at
its trip point at DC, where the sampler and the divider have no isolated solution. Neither
more iterations, more gmin or source steps, KLU, a smaller charge tolerance nor node sets on
the converter and the divider helped.

The lane and the clock bench now start the clock supply (phase buffers, aligners,
interpolator and converter) from zero and ramp it to vdd in 50 ps. At the operating point the
clock path is then unpowered and the sampling clock is low, so the sampler and the divider
have a defined state, and the lane converges through gmin stepping in about 40 s. The clock
bench gives the same duty and phase error as before within 0.07 points and 0.0005 UI at tt.

Selects moving after load release
---------------------------------

In the lane at tt, with presets 5 and 5, both selects moved after load was released at
0.75 ns: the rising one to 6, 7, 6 and back to 5 by 3.4 ns, the falling one to 6 and back to
5 by 2.65 ns. Two of those moves fall among the first checked bits, so the sampling instant
spreads over 0.19 to 0.25 UI, though no bit is in error. With the first-column clocks stopped
under load, the second columns held edges from before load for two updates after release,
so the first-column clocks now run under load. The lane moved the selects the same way
afterwards, so stale edges are not the cause, and the cause is not yet analysed. The moves
are listed in signoff/pending.

Lane with a 5 ps maximum step
-----------------------------

With the charge tolerance of 0.1 fC, a 5 ps maximum step passes the lane cut to 4 ns, but
the whole lane at tt stopped with 'timestep too small' at 10.67 ns. With 3 ps, the whole lane
passed at tt and ss_hot but stopped the same way at ss_cold (1.4486 ns, as the sampling
clock fell) and at ff_cold (18.42 ns). At ss_cold the lane cut at 1.7 ns stopped at the same
instant with 2.5 ps, and with 3 ps and a charge tolerance of 0.01 fC, and passed with 2 ps,
but the whole lane at ff_cold then stopped at 1.39 ns with 2 ps. No node was regenerating at
the ss_cold instant, and the cause in the circuit is not found. With gear integration and a
2 ps maximum step, both cut decks run through the instants where trapezoidal integration
stopped, and the lane now uses them.

Integration settings that stop at one instant
---------------------------------------------

After the handover change, gear integration with 100 pS of gmin stopped at ss_cold at 1.448 ns,
the same instant where trapezoidal integration had stopped before. The solution there is
ordinary (every node within the rails but the floating nodes of the dynamic latch stacks, 0.17 V
outside them), and the step collapsed to 1e-24 s, so Newton fails even with the capacitors held.
With the default gmin and 1 Gohm shunts, trapezoidal integration with xmu=0.3 and a 3 ps step ran
the whole lane at ss_cold (19 CPU minutes, no error) and ff_cold (24 CPU minutes, no error). With
the trimmed CTLE, the demux reset and the mismatch draw added, the same setting stopped at tt
(4.04 ns) and ss_cold (2.29 ns), while gear integration and trapezoidal integration with a 2 ps
step ran through the ss_cold instant. The node named is a different static net in each case
(txp, off2, trim2, trim3, vref), and the step collapses in one go, like a Newton failure. The
cause in the circuit is not found. Each failure came as the sampling clock rose or fell, with the
sampler's precharged nodes 7 mV above the supply. A copy of the tt deck with the default charge tolerance
stopped at 0.43 ns, also with its 100 nF coupling capacitors replaced by shorts, and at 1.92 ns
with an absolute tolerance of 0.1 nA. The lane bench therefore takes a run that stops again with a 2 ps step, and then with gear
integration (about 1.8 times the cost of the 2 ps trapezoidal run), and prints the setting that
finished (lane_solver) and the instant where the first one stopped (lane_first_stop_ns).

Bound bench too short after the rebuild
---------------------------------------

The rebuilt first column samples 2 to 4 ps ahead of the din edge, where the first one sampled
about 7 ps ahead, so data edges 15 ps after their phase were captured only 2.6 ps before the
next phase. They now come 10 ps after their phase, half a step past it at the capture. With
that alone the deadlock start still reached only 3 and 4 by the end of its case at tt, ss_hot
and ff_cold, because the wants are cleared under load and the first move waits one more
update. In the bound case, eight select-line changes fell inside the window that counted
them (4.0 to 5.6 ns) at every corner, while the selects still ended at 1 and 3 as intended:
a refused rising move pushes the falling select back before the rising one takes its step,
so the walk to the bound takes more updates than the window allowed. The deadlock case now
runs 500 ps longer and the bound case 1 ns longer, with the window from 5.6 to 7.1 ns. The
deadlock start then releases and the bound case makes no select change in the window at all
four corners.

Sampling clock edges lost after select moves at ss_cold
-------------------------------------------------------

The lane at ss_cold (gear integration, 2 ps maximum step) counted 37 errors in 127 bits. Both
selects moved between 5 and 6 all through the run, and the sampling clock lost an edge (a
period of 238 to 240 ps) at 3.03, 3.52, 9.52 and 14.77 ns, each about 0.1 ns after a select
move, so the divider slipped a bit each time.

A rerun of the first 3.7 ns with the select latches probed showed the cause in the aligner,
not in the interpolator. The old select's data gate held it by select or (held and not
taken), where taken was the OR of held-and-selected over the eight latches. The old latch was
itself the one taken, so when its select fell the gate saw neither term until taken had
fallen through three gates. The rotator's selects have 80 ps edges at ss_cold, and in that
window the old latch's first latch was open: it captured the release, so the old phase was
dropped at 3.03 ns while the new latch's first latch, closing on the same slow select, had
resolved the wrong way. For 100 ps no latch was held, the merged clock stood high and one
edge was missing. The step bench drives the selects with sharp edges and never showed it.

The hold term now depends only on the other seven latches: a latch keeps its phase while
none of the others is held (its sibling, the other pair of its half, and the other half,
from a 28-device handover cell). The release then waits for a second latch to hold, however
far or slowly the select moved. A first version compared a count of held latches, which
included the latch's own state; under a shared negative loop through that count the lane
stopped with 'timestep too small' at 0.19 ns, while many latches came up held, and it was
replaced.

Pointers lost when din stayed high
----------------------------------

In the lane at tt both pointers went empty at 18.2 ns, at the end of the longest run of ones,
and stayed empty; the held select latches kept the last selects, so no bit was lost. The
pointer register's master was dynamic, and over 875 ps the deck's 10 Mohm shunt had drained it
below the inverter's threshold while the open slave followed it. A din that stops high on an
idle line would do the same without the shunt. The master now has a clocked keeper (32
devices an aligner).

Clock bench cases after a two-step jump
---------------------------------------

Taking the clock bench's seven cases in one run, with each case measured 0.7 ns after its
presets switched, gave the per-case figures at the normal wire loads, but with the wire loads
doubled the two cases that followed a two-step preset jump read 41 to 43% duty and 0.055 to
0.058 UI at ss, against 48.5% and 0.021 UI when each case had its own operating point. The
cases now come in an order in which no rotated select moves more than a step, which gives
0.012 to 0.029 UI at doubled wires over the corners; at ss_hot one case still reads 47.3% duty,
so the settling at doubled wires stays listed in signoff/pending.

Clock bench operating point without shunts
------------------------------------------

With the divider reset and a DC path in the converter, the clock bench's operating point still
failed without its 10 Mohm shunts: dynamic gmin, true gmin and source stepping all failed,
whether the clock supply ramped from zero or started at vdd. The aligners alone fail the same
way, while the clock path without them converges in about 2 s at every corner. The shunts stay
in the clock bench until the aligners' dynamic nodes get a defined DC state.

Converter DC path too weak
--------------------------

A 1 Mohm path from each converter input to its first-stage gate let the keepers hold the state
opposite to the input at ss_cold (clk at 0.03 V, clkb at 0.60 V). At 300 kohm the first-stage
outputs stand about 50 mV apart and clk and clkb reach the rails at every corner for both input
signs, also from a deliberately wrong initial guess. The old converter sat at mid-rail.

Demux check counted a nibble twice
----------------------------------

Once the divider started from its reset, the 15th clk2g fall of the demux check did not exist,
and the failed measure kept its old value, so one nibble was counted twice (56 bits). The loop
now stops at 14 nibbles.

Kickback read at the wrong point
--------------------------------

Read at the clock's mid crossing with the clock still running, the kickback bench gave 0.86 mV,
but its sign followed the new bit, so it was the next decision's own kick and not a residue. The
bench now stops the clock after each decision and reads what is left where the next decision
would be.

CTLE bias latched at vdd
------------------------

The CTLE common-mode sink was first gated from bias_ctle, which closed a positive loop through
the pair replica and latched bias_ctle at vdd at every corner. The sink now has its own PMOS copy
and diode.

CTLE zero too low
-----------------

A zero at 370 MHz with a 9 GHz load pole put 4 GHz on the flat top of the boost, but boosted
1 GHz by 9.6 dB against 5.8 dB of channel loss, and the plus and minus 13 mV eye at ss_hot closed
to 0.575 UI. The zero now sits near 0.9 GHz at trim code 1, with the output pole at 10 GHz (tt)
and 7.3 GHz (ss).

CTLE second-stage tails near triode
-----------------------------------

With a 60-fin pair the second stage's tails sat at 0.09 to 0.11 V at ss_hot and its peaking fell
to 5.65 dB, under the 6 dB row. The pair has 120 fins (tails at 0.17 V). Doubling the tail fins
instead lowered bias_ctle and made the load drop worse.

Bias amplifier offset
---------------------

The bias loop's mirror diode and output ran at different drain voltages, which put the sensed
drop 2.9 to 4.9% above vref. A stacked mirror overshot to -6.7% at ss_hot. A 33 kohm tail
resistor in place of 50 kohm gives -2.2 to +3.2%.

CTLE compression in the second stage
------------------------------------

Of 0.67 dB of compression at 4 GHz at ss_cold, 0.53 dB was in the second stage. A 2.5 kohm shunt
across its outputs lowers the differential gain without moving the common mode and brings the
total to 0.51 dB.

Lane stopped after the bias change
----------------------------------

With only wire load on the new bias's tail_drain and common nodes, the lane at tt stopped with
'timestep too small' at 4.04 ns, where the old bias ran through. 50 fF on each node let the lane
deck cut at 4.3 ns run through. With the new CTLE the lane at ss_cold still stopped at 1.57 ns
with trapezoidal integration, with the new or the old bias, and the cause is not found.

Latency that did not settle geometrically
-----------------------------------------

With the planted trim fault the model bench stopped at tt because the last three latencies of
the path run (21.21, 21.19 and 21.04 ps) did not fall geometrically; the latency moves a few
tenths of a ps from cycle to cycle with the sampler's decisions. A last step under 0.5 ps
(0.004 UI) now counts as settled, in place of 0.1 ps.

Lane bench line refused by signoff
----------------------------------

The first lane bench that retried a stopped run wrote the stop message, which holds '=' signs,
to its error stream, and signoff took it as an unreadable figure and voided the bench at every
corner where a retry happened. The stop instant is now a figure (lane_first_stop_ns).

Model pointers a step later than the lane's
-------------------------------------------

In the whole run of 12f4e3d at tt the model's pointers settled about one step later than the
lane's in each aligner, so training, centred on the model, left the lane early in its eye. A
6 ns cut of the tt lane deck at the same codes, with din, dinb, the first-column clocks and both
first columns probed, showed that the first columns capture what the model predicts from the
lane's own din and dinb edges (19 of 20 captures), so the decision figures hold and the error
lay in the data edges.

The model took the limiter's trip level as the mean of the whole pattern. The limiter's input
coupling lets the level follow the local mean instead, and PRBS7 from 1111111 starts with 19
zeros in its first 24 bits. In the cut lane, din rose 20.4 ps after the CTLE crossing against
the 25.4 ps of the path run at a fixed level. The falling aligner is clocked by dinb rising,
which came 3.1 ps before din fell, while the model added the din falling delay.

The model now takes the trip level as the CTLE output through a first-order low-pass. Its time
constant is fitted at each corner to a limiter run driven by the model's own CTLE output for the
lane's first 136 bits: 8.6, 13.4, 13.0 and 5.3 ns at tt, ss_hot, ss_cold and ff_cold, with 0.3
to 0.5 ps rms of edge time left. The path run measures the falling delay to dinb rising (25.8 ps
at tt against 27.9 ps to din falling), and the flop bench the falling decision against dinb
rising. Against the cut lane the edges moved as follows (lane less model, mean over the edges
from 0.9 to 6 ns):

.. list-table::
   :header-rows: 1

   * - edge
     - before
     - after
   * - din rising
     - -5.5 ps
     - -0.8 ps
   * - dinb rising
     - -2.0 ps
     - -3.5 ps

The dinb error grew because two errors of opposite sign had cancelled before. What is left
comes from the CTLE output, which the linear pulse response follows to 11.8 mV rms over the cut
run (largest near the sampling instants), and from its common mode, which brings the crossing of
outn alone, and so dinb, about 0.9 ps ahead of the differential crossing at falling edges.

At the old codes (offset 3, presets 0 and 7) the mended model's pointers change within 50 ps of
the lane's at 2.9, 9.4, 10.4, 10.8, 14.7, 15.2, 15.4, 17.0 and 18.8 ns. After 10 ns the lane's
pointers stay on 6 and 7, while the model's rising and falling pointers also visit 0. Against the
centre of each one's own plus and minus 13 mV eye, the lane sampled from -0.167 to -0.035 UI and
the model from -0.180 to +0.070 UI over that time, so the early extreme, which sets the margin,
agrees to 0.013 UI.

Selects read once after lock
----------------------------

Training read the selects once, at lock, and the lane started from them. At tt they were 0 and 7,
while the lane settled on 6 and 7. The lane's rising select went 0, 1, 0, 7 and 6 and took until
about 5 ns, so the first checked bits (from 2.75 ns) sampled 0.275 UI after the eye delay.
Training now reads ALIGN 16 times, three cycles apart, after lock and reports the pair seen most
often. On the mended model that gives 7 and 0 at tt, ss_hot and ss_cold and 6 and 7 at ff_cold,
and a cold training takes 881 cycles in place of 801.

Phase sweep centre half a code early
------------------------------------

At tt the mended model's sweep found codes 15 to 8 clean, a run of ten codes, and took code 3,
the earlier of the two middle codes (the run's last code less half its length). The zero-volt
eye, which the sweep's error count judges, has its centre within 0.006 UI of the centre of the
plus and minus 13 mV eye over the lane's bits, so the eye judged is not the cause. Between codes
3 and 4 the model's mean instant would sit 0.016 UI before that centre, and at code 3 it sits
0.051 UI before it. Its sampling edges then lie from -0.180 to +0.070 UI of the centre (margin
0.180 UI), where code 4 would give 0.233 UI. The error is less than the offset step of
0.0625 UI, and it comes from the rounding of an even run.

Lane margin after the model mend
--------------------------------

The lane bench ran at every corner with the mended model, training that reports the
selects seen most often, and the limiter's time constant fitted at the corner. Each counted no
error in 127 bits. At ss_hot each of the lane's ten select changes after 5 ns had a change of
the model's pointers within 60 ps, and the model made one more (9.44 ns).

.. list-table::
   :header-rows: 1

   * - corner
     - offset, presets
     - lane margin (UI)
     - model margin (UI)
     - agreement
     - selects at the end, lane and model
   * - tt
     - 3, 7 and 0
     - 0.2125
     - 0.1800
     - 15.3%
     - 6 7, 6 7
   * - ss_hot
     - 1, 7 and 0
     - 0.2722
     - 0.2597
     - 4.6%
     - 7 0, 7 0
   * - ss_cold
     - 1, 7 and 0
     - 0.2499
     - 0.2267
     - 9.3%
     - 7 7, 7 0
   * - ff_cold
     - 6, 6 and 7
     - 0.2618
     - 0.2702
     - 3.2%
     - 6 6, 6 7

Agreement at ss_cold came down from 37.2%, and the lane margins at ss_hot and ff_cold meet
0.25 UI. The ss_cold lane misses it by 0.0001 UI. The tt lane margin hardly moved from 0.2154 UI,
because its smallest margin no longer falls in the first checked bits but in the settled lane
(7.4 ns), where the instant dithers from -0.169 to -0.029 UI of its plus and minus 13 mV eye's
centre, about 0.1 UI early. Of that, about 0.05 UI is the sweep's rounding (see the entry above)
and the rest is the model's pointers sitting later than the lane's, which stretches the model's
wander on the late side (to +0.070 UI), so its clean run ends a code sooner. One code later
the settled tt lane would sample from about -0.107 to +0.033 UI, a margin near 0.275 UI against
the model's 0.233 UI at code 4, but that lane was not run. After release both lanes first moved
the falling select up by one (1.94 ns). Load is released at 0.75 ns, before the first data edge
(1.12 ns at tt), so the first two updates see the second columns' power-up state and the first
columns' captures of the limiter's start-up edges (0.19 and 0.20 ns). The model starts with no
capture and makes no such move.

The instant's wander sets a ceiling on the margin, whatever the centring. The din and dinb edges
spread over 0.196 to 0.239 UI across the corners, which is 1.6 to 1.9 steps, so each pointer
visits two or three values and the mean of the two rotated selects spans one to two steps
(0.125 to 0.25 UI), where the budget allows one step in all. With the plus and minus 13 mV eye
W wide, the margin is at most W/2 less half that span:

.. list-table::
   :header-rows: 1

   * - run
     - W (UI)
     - span of the instant (UI)
     - ceiling (UI)
     - margin at the model's best offset (UI)
   * - model, tt
     - 0.721
     - 0.250
     - 0.235
     - 0.233
   * - model, ss_hot
     - 0.703
     - 0.125
     - 0.289
     - 0.260
   * - model, ss_cold
     - 0.706
     - 0.191
     - 0.258
     - 0.229
   * - model, ff_cold
     - 0.716
     - 0.137
     - 0.290
     - 0.270
   * - lane, tt (after 5 ns)
     - 0.764
     - 0.140
     - 0.312
     -
   * - lane, ss_cold (after 5 ns)
     - 0.765
     - 0.161
     - 0.302
     -

The lanes leave room for 0.25 UI when the instant is centred within about 0.05 UI. The model at
tt does not, because its pointers visit one more value than the lane's, so a model figure at tt
stays under 0.25 UI while the lane can pass.

Crossed corners
---------------

``make crossings`` runs the block benches where process, supply, temperature and passives do
not move together as they do at the locked corners. The rows that the crossings missed are
below.

CTLE load drop off at the passive crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With passives 20% low at ss_hot the CTLE load drops fell to 0.211 and 0.216 V, with passives
20% high at ff_cold they rose to 0.283 and 0.279 V, and at ff, 100 C and 0.665 V (rscale 0.8)
the first stage's 0.269 V drop left its output common mode at 0.396 V. The bias loop held its
sense node at 0.179, 0.216 and 0.206 V where it should hold vref (0.2 V), and the CTLE tails
added -5.8, +4.7 and +4.7% against twenty times the reference current. The error amplifier's
output stood at the PMOS sources' gate, a PMOS gate-source voltage under vdd, and its mirror
diode at an NMOS gate-source voltage. Both currents followed 1/rscale, so the two levels moved
apart in opposite directions as the passives moved, and the amplifier's low gain turned the
difference into offset. At the locked corners rscale moves with the process, which kept the
error within 3%.

Each attempt below was judged on the operating point of the frontend_op deck at the four
corners and the three crossings, and the kept one on the benches themselves:

1. A second stage (an nlvt device into a PMOS diode that sets the sources' gate) puts the
   amplifier output at an NMOS gate-source voltage. The sense node came within -0.2 to -4.6% at
   the corners and at two crossings, but at -10.6% with passives low at ss_hot, where the output
   stood 32 mV over the mirror and the pair had 0.08 V of drain.
2. slvt mirror and driver (about 0.15 V of drain for the pair): -0.1 to -4.6%, and load drops
   of 0.228 and 0.230 V with passives low at ss_hot.
3. As 2 with a two-fin driver: +0.5 to +1.9%, but a first-stage drop of 0.265 V and a common
   mode of 0.3996 V at ff, 100 C and 0.665 V.
4. As 2 with a 26 kohm tail resistor: within 0.7% except -3.3% with passives low at ss_hot
   (drops 0.233 V), because the resistor's current there fell behind the reference as the
   tail rose.
5. As 2 with the tail from a two-fin PMOS copy of the reference and 200 kohm only to start
   the loop, so the mirror and the driver run at one current density everywhere: -1.8 to
   +0.4%. This one is kept.

The kept bias gave these figures in the frontend_op bench (first and second stage):

.. list-table::
   :header-rows: 1

   * - corner
     - drops before (V)
     - drops after (V)
     - first-stage common mode after (V)
   * - tt
     - 0.255, 0.253
     - 0.252, 0.251
     - 0.448
   * - ss_hot
     - 0.254, 0.248
     - 0.255, 0.249
     - 0.410
   * - ss_cold
     - 0.243, 0.241
     - 0.250, 0.245
     - 0.415
   * - ff_cold
     - 0.261, 0.260
     - 0.252, 0.253
     - 0.483
   * - ss_cold, 0.735 V
     - 0.253, 0.253
     - 0.249, 0.250
     - 0.486
   * - ff, 100 C, 0.665 V
     - 0.269, 0.259
     - 0.260, 0.253
     - 0.405
   * - ss_hot, passives 0.8
     - 0.211, 0.216
     - 0.238, 0.236
     - 0.427
   * - ff_cold, passives 1.2
     - 0.283, 0.279
     - 0.257, 0.257
     - 0.478

At the four corners every row of ctle_ac, ctle_compression and frontend_eye is still met. The
largest moves were 0.21 dB of chain peaking (14.53 to 14.32 dB at ss_cold), 0.013 dB of
compression and 5.8 mV of eye height (186.2 to 192.0 mV at ss_cold). With passives
low at ss_hot the second-stage drop keeps less than 1 mV of margin, because the CTLE tail
copies still run 4% short there.

CTLE peaking at the passive crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With passives 20% low at ss_hot the stage peaking fell to 5.66 and 5.89 dB (chain 11.55 dB
against 12), and with passives 20% high at ff_cold the chain boost rose to 16.78 dB against
16.6. The trim codes at these crossings (3 and 0) are already the ends of the range. At 4 GHz a
stage's boost is bounded by its degeneration, one plus gm times half of rdegen, and the trim
only moves the zero, so it cannot reach a product of gm and R that moved with the passives
alone. The chain peaking at each code (ctle_ac, old bias) shows it:

.. list-table::
   :header-rows: 1

   * - crossing
     - code 0 (dB)
     - code 1 (dB)
     - code 2 (dB)
     - code 3 (dB)
   * - ss_hot, passives 0.8
     - 7.69
     - 9.50
     - 10.70
     - 11.55
   * - ff_cold, passives 1.2
     - 16.78
     - 18.18
     - 19.15
     - 19.84

With the kept bias the tails carry their full current, sit nearer triode at ss_hot, and the
peaking there falls to 5.39 and 5.33 dB (chain 10.72 dB), while the boost at ff_cold is
16.81 dB. Neither is mended. A wider trim and a larger degeneration resistor would reach both,
but they move every corner and the lane's eye, and they were not tried.

CTLE compression with passives high at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ctle_compression is not one of the crossing benches. Run with passives 20% high at ff_cold it
gave 0.712 dB at 4 GHz with the old bias and 0.757 dB with the kept one, against 0.6 dB, with
the boost of 16.8 dB above. It is not mended.

Demux timing margins that lost their sign
-----------------------------------------

The first demux timing bench took the setup margin from the data's last crossing before the
capturing edge and the hold margin to its next crossing, so neither could be negative. With the
phases moved 45 ps late against the data at tt, to find what the flops need, the sampler's
output crossed the edge of c1 and r3 while both still took the right bit, and the bench read
0.04 ps of setup and 0.24 ps of hold with every bit right. Each margin is now taken against the
bit that the edge is meant for, with the change into it before a boundary and the change out of
it after, and the boundary lies a UI after the sampler's clock edge for that bit (for a retime
flop, two UI after its source flop's edge). A hold margin that passes the edge now turns
negative, and the same run reads -3.79 ps of hold at c1.

The sampler's clock edge for a bit was first taken as the one nearest the divider's clock edge.
Beyond half a UI of lag that is the edge of the bit before, and at -75.7 ps of lag the bench read
the previous bit as intended, with no bit wrong. The deck now carries the lag as a voltage
(lag_probe), and the edge is taken nearest the divider's edge less the lag.

At -55.05 ps of lag ngspice wrote one time point three times, with values that differ in the
twelfth digit, and the waveform reader refused the file. The bench leaves out a repeated time
whose values agree within 1 uV and still fails on any other repeat.

Lane stops at the sampler's decision
------------------------------------

The trapezoidal stops of the lane (``xmu=0.3``, 3 ps maximum step) all come as the sampler
fires. On the ff_cold deck cut at 2.5 ns the run stops at 1.906 ns and on the ss_cold deck at
2.292 ns, the instants of the whole run of 12f4e3d, each as the sampling clock rises through
mid-rail with the tail node and the pair drains already falling. The sampler alone repeats it:
driven by a smooth 8 GHz clock through 100 ohm and 10 fF, with a 20 mV sine at 3.1 GHz on its
inputs and the lane's options, it stops at 0.51 ns at ff_cold and 2.01 ns at tt and runs 20 ns
at ss_hot and ss_cold, in about a CPU second. Its StrongARM core without the trim pair, the
buffers and the latch stops at 0.13 ns at ff_cold.

The last accepted point is ordinary, but the next step has to carry the whole decision. A run
of the core with a 0.05 ps step shows the pair drains falling from 0.75 to 0.10 V within 3 ps
of the clock crossing mid-rail, and the latch regenerating with a time constant of 1.5 to 2 ps.
With ``xmu=0.3`` a 3 ps step gives a node of capacitance C a companion conductance of C/2.1 ps,
less than the latch's negative conductance of C/1.5 to C/2 ps, so the linearised step is
unstable and Newton runs away from the last point. BSIM-CMG has no voltage limiting through
OSDI, so the iterates leave the rails, and there the gate tunnelling current, exponential in
the oxide voltage, swamps everything else. In one stopped run the last point that ngspice
accepted, 5 fs after the one before, had the core's nodes between -117 and 34 V. No retry
recovers, down to a step of 4e-24 s. With the gate current switched off in a copy of the model
cards, for diagnosis only, the core runs 20 ns. With it on in a single device (the tail, one
reset device or one of the cross-coupled NMOS) the core stops within 4 ps of the instant where
it stops with all of them.

This is why the setting that finishes changes with bias, codes and circuit revisions, and why
the node that ngspice names means nothing. More iterations (``itl4=100``) and the sparse solver
in place of KLU stop the ff_cold cut deck at the same 1.906 ns, the first naming txp and the
second vref, which are only the first nodes of the matrix that had not converged.

Sampler and lane changes tried against the stop
-----------------------------------------------

Each was run on the sampler deck above at the four corners for 20 ns, on a lane deck cut at
2.5 ns, or on both.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - change
     - result
   * - 1 fF from each pair drain (da, db) to ground
     - sampler deck runs at every corner; 2 fF runs the ff_cold cut deck (222 CPU s)
   * - 1 fF between da and db
     - sampler deck runs at every corner; aperture 22.7 ps at tt and 43.8 ps at ss_hot (2.9 and
       3.6 ps without it), trim step 5.56 mV at ss_hot, so the sampler fails its own rows
   * - 0.3 or 0.5 fF between da and db, 1 fF on each latch node (la, lb)
     - ff_cold still stops (2.38, 0.76 and 4.26 ns)
   * - tail node held during reset, by a PMOS to vdd or by an NMOS to ground on the inverted clock
     - PMOS: tt, ss_cold and ff_cold stop; NMOS: ff_cold stops
   * - 1 fF on the four stack nodes of every select latch, which float up to 0.2 V outside the rails
     - ff_cold cut deck stops earlier, at 1.156 ns, also as the sampler fires
   * - ``xmu=0.5``
     - ff_cold cut deck runs (243 CPU s); the whole ff_cold lane with the smaller aligners stops
       at 6.276 ns as the sampler fires (500 CPU s); sampler deck stops at ff_cold (0.76 ns)
   * - ``trtol=1``
     - sampler deck runs at every corner; the ff_cold cut deck reached 0.52 ns in 2 CPU minutes
       and was stopped
   * - gear integration with the 3 ps maximum step
     - sampler deck runs at every corner; ff_cold and ss_cold cut decks run (345 and 271 CPU s,
       with the smaller aligners), where trapezoidal integration took 163 and 192 CPU s to its
       stops at 1.9 and 2.3 ns; the whole ff_cold lane with the smaller aligners runs through in
       2519 CPU s on a loaded machine, with no error in 127 bits and a sampling margin of 0.312 UI

Capacitance on the pair drains slows the integration that sets the aperture, which is already
3.6 ps at ss_hot against a row of 3.75 ps, so the sampler is left as it is. Gear integration
carries the decision at a 3 ps step but costs more than trapezoidal integration at 2 ps (1801
CPU s for the whole ff_cold lane of 12f4e3d), so neither setting brings the lane near 14 CPU
minutes a corner.

Lane without shunts at ff_cold
------------------------------

With the pointer registers' next multiplexer on nmos gates, the lane deck at ff_cold without
``rshunt`` and with the default gmin found its operating point through dynamic gmin stepping
in 25 CPU s, the clock supply starting from zero as in the lane bench. The same deck cut at
2.5 ns ran through with gear integration and a 3 ps step (307 CPU s). The other corners and the
whole lane were not run without the shunt, and the clock bench keeps its own.

Block stage cut to fit its CPU budget
-------------------------------------

The model bench's block stage cost 293 CPU s at tt (whole bench 335 s) against about 120 s in
the plan's CI table. Each change below was compared with the old deck figure by figure at tt
and ss_cold (``signoff sim signoff/lane.toml model --corner tt,ss_cold --at wire_scale=1.0``
on commits 1b2215d and 402b696, schematic). Kept where every training row and code stayed
the same:

- term_cal: 64 operating points, each with gmin stepping, became one dc sweep over code and
  input swap. Comparator decisions are identical and r_diff moves by 0.0005 ohm at most.
  13.4 to 1.0 CPU s.
- first-column flop: the whole pair controller became its twelve clock drivers (the update
  clock driver's gate loads din, so it stays), with a 2 ps maximum step in place of 0.5 ps.
  The decision moves by +0.014 ps at tt and +0.009 ps at ss_cold. 44 to 6.7 CPU s for the
  four bisection runs.
- trip-level track: PWL sources, with a breakpoint every 2 ps, became B-sources on the same
  points at the same 1 ps step. The track delays move by about +0.02 ps. 10.5 to 6.5 CPU s.
- sampler: reads at 100 and 225 ps in place of 130 and 251 ps, and ``noopiter`` at the
  operating points, where the plain Newton attempt failed at every one of the 55. Figures
  identical, 29.6 to 22.6 CPU s.
- Verilator build without optimisation: 20.5 to 15.6 s, training identical.

Tried and not kept:

- The loaded path run with the pointers held and the pair controller cut to its clock drivers
  took 60 s in place of 110 s at tt with the latency within 0.005 ps, but at ss_cold it moved
  the latency by +0.15 ps and the timing margin from 0.1547 to 0.1558 UI. There the latency is
  still settling at 1.0 ns (44.79, 44.02, then 43.82 ps), and it follows how the composed
  clock starts, which the pointer registers and the rotator set at power-up: the rotator
  alone replaced by wires moved it to 43.715 ps and ideal pointers to 43.998 ps. The path run
  keeps the whole aligners.
- The channel pulse run at a 2 ps step moved the ss_cold latency by -0.04 ps through the
  path's data source, and the timing margin to 0.1542 UI. It keeps its 1 ps step.
- The trip-level deck at a 2 or 3 ps step put the limiter edges +0.13 and +0.31 ps late.
- A pair controller cut to the first-column clock drivers alone moved the limiter rise by
  -0.41 ps, because din lost the update clock driver's gate load.

A second pass aimed at about 120 CPU s a model run, Verilator build and training included.
Before and after are ``signoff sim signoff/lane.toml model`` at every corner and wire scale
at commits 1b95796 and 7b4b3be (before) and 5dce9f3 (after), all schematic. The runs at tt,
ss_cold and ff_cold were made at fb0d6b7, which differs only in the pulse deck's operating-point
option and gave the same pulse figures there. Single decks were also rerun by hand from those
folders. The machine was shared with other runs, so CPU seconds are good to about a fifth.
Kept:

- clock cases: the demux is cut to its divider (clock complement, Johnson counter and phase
  drivers). The capture and retime flops load neither clk nor clkb. Duty moved by -0.009
  points at tt and -0.001 at ss_cold, the phase errors by 0.0001 UI at most, and a case costs
  about 15 CPU s in place of 22.
- sampler decks: source stepping (``noopiter gminsteps=0``) in place of gmin stepping at every
  operating point. Trip points, sensitivity and aperture are identical to the last digit at
  every corner, and sampler_0 took 14.7 CPU s in place of 20.0 at tt.
- path deck: ``abstol=1e-10 vntol=1e-5`` (116 in place of 124 CPU s on the 1.0 ns run at tt,
  latency +0.015 ps there and -0.03 ps at ss_cold), and a stop at 0.92 ns, which keeps the same
  last three clock edges at the ss corners and drops a fourth at tt and ff_cold. Together they
  moved the latency by +0.024 ps at tt and -0.020 ps at ss_cold, the phase edge by +0.035 ps and
  the timing margin by -0.0002 UI at both.

Tried and not kept:

- ``trtol=14`` on the path deck: 84 in place of 124 CPU s at tt, but the latency moved by
  +0.34 ps and the phase edge by +0.47 ps. ``chgtol=2e-16``: 97 CPU s, latency +0.20 ps and
  phase edge +0.22 ps.
- A conductance of 0.5 mS across each first-stage feedback resistor of the converter until
  0.30 ns, off at 0.32 ns. At tt the latency was settled from the first cycle of the window
  (22.687, 22.688, 22.713 and 22.708 ps), but at ss_cold it settled more slowly than without
  (45.41, 44.27 and 43.92 ps). The composed clock reaches the converter only at about 0.27 ns
  there, and with the conductance the gate rests at 0.25 to 0.28 V in place of its free
  0.328 V. Kept on until 0.36 ns it settled ss_hot with doubled wire loads (75.17, 75.04 and
  75.05 ps) but not ss_cold (45.37, 44.24 and 43.90 ps).
- Each converter gate held at its input less the settled voltage across its coupling
  capacitor (32.4 and 77.3 mV at ss_cold, from a 1.8 ns run) until 0.33 ns. The latency still
  took four cycles to settle (48.5, 44.9, 44.06, 43.78 and 43.72 ps), because holding the gate
  removes the ripple that the feedback resistor puts on the coupling capacitor, and the first
  stage's output mean is 30 mV off when the gate is released.
- Source stepping at the path and clock operating points: the path's took 783 iterations in
  place of 290, and both left a demux retime latch in its other state. ``gminfactor=3`` on the
  sampler decks took fewer iterations but more CPU (5.9 in place of 3.7 s for sampler_1).
  Source stepping at the pulse deck's operating point took 196 iterations in place of 2003
  (1.2 CPU s less) with the same point at tt, but at ss_hot it moved the pulse peak by
  +0.002 mV and the CTLE baseline by -0.0006 mV, and the model's eye height with them.

The path runs of 1.8 ns show where the figures stand. The latency settles at 22.70 ps at tt and
near 43.65 ps at ss_cold, where the bench reads 43.80 to 43.82 ps because the last step is
under the 0.5 ps noise rule. The limiter delays settle as slowly at ss_cold (rising 28.8, 27.6,
27.0 and 26.91 ps at 0.2, 0.45, 0.7 and 0.95 ns), so a window that starts before 0.55 ns moves
them by more than 0.3 ps whatever the converter does. The path deck holds 1427 transistors and
costs about 20 ms a Newton iteration, with about five iterations a time point, and the clock
composes only at 0.25 ns. Of the rest at tt, the Verilator build costs 13.8 CPU s (the
runtime's verilated.cpp 6.9 s and verilated_threads.cpp 3.8 s of it) and the training 13.7 s in
the Python model (93,000 receiver samples). The budget is out of reach with the deck contents
and tolerances above: the eight runs cost 194 to 246 CPU s against 120 (231 to 307 before), the
path deck alone 81 to 119 s.

Aligner benches cut to fit their CPU budget
-------------------------------------------

The three aligner benches ran the whole aligners and cost 4233 CPU s over their twelve runs
in the last whole run, against 30 CPU minutes in the plan's CI table. Each now holds the leaf
cells its rows need (``signoff sim signoff/lane.toml aligner_step,aligner_bound,aligner_flop``
at every corner, commits 1b2215d and b23fca3, schematic): the flop bench keeps the pair
controller's clock stages only, the step bench both clock paths with the pointer registers of
the two moving bits, and the bound bench takes its first-column captures from sources, which
give the thermometers that the real first column captured at every data edge of the old deck
at tt. Smooth bench phases replace the pulses. The twelve runs cost 1478 CPU s. Every row
holds, the largest moves being 0.0146 steps on the bound bench's input separation (ff_cold),
0.16 ps on the counter period and 0.51 ps on the narrowest pulse.

On the bound bench, smooth data edges with ngspice's default charge tolerance stopped with
'timestep too small' at ff_cold at 69.5 ps (node ph4), and so did every variant tried on a
short ff_cold run (no KLU, itl4=40, a 50 ps supply ramp, trtol=1, gear). A tolerance of
3e-16 stopped at 1.476 ns at tt. With 1e-16 the bench ran but cost 357 CPU s, and with the
ramps kept and 3e-16 the input separation moved by 0.014 steps more. The data edges stay
ramps, whose corners shorten the step where the pair's clocks switch, with the default
tolerance and a 3 ps maximum step.

The old bound deck's comment put each data edge 10 ps after its phase; that was measured from
the start of the phase ramp, and at mid-rail the edge is 4 ps after it (3.6 ps between the
buffered din and c3 at tt). The first column therefore captured right at the phase 3 edge,
which may explain why the bound case did not release at doubled wire loads before. With the
captures from sources the bound bench at wire_scale 2 releases at ss_hot and ss_cold, but
there both pointers go empty at their first move of the bound case (falling at 4.10 ns,
rising at 4.35 ns at ss_cold, the next bit never above 0.03 V), which fits the weak high of
the NMOS next-pointer multiplexer. The separation row counts only instants where both
pointers are one-hot and the still row only select changes, so both read met there. Not
mended (signoff/pending, wire2x_blocks).

Lane integration settings against the lane's CPU budget
-------------------------------------------------------

The lane's own ngspice run cost 1549 to 2527 CPU s a corner in the whole run of 97d1f09 (gear,
``.tran 5p STOP 0 3p``, ``chgtol=1e-16``), against 600 s in the plan. Each setting below was run
on the lane deck of tt cut to 4 ns (schematic, the codes of tests/cases/lane_codes.toml) and
compared with today's setting: the CTLE output in mV rms and the largest shift of a rising
sampling-clock edge in ps. Today's setting took 470 CPU s, 3311 accepted points with 1480
rejected, and 5.3 Newton iterations a point.

.. list-table::
   :header-rows: 1

   * - setting
     - CPU s
     - points, rejected
     - CTLE mV rms
     - clock ps
     - result
   * - gear, 3 ps, chgtol 1e-16, maxord 3
     - 467
     - 3311, 1480
     - 0.000
     - 0.00
     - no gain
   * - gear, 5 ps, chgtol 1e-16
     - 535
     - 3309, 1480
     - 0.005
     - 0.04
     - slower
   * - gear, 3 ps, chgtol 1e-16, abstol 1e-10, vntol 1e-5
     - 440
     - 3302, 1452
     - 0.006
     - 0.04
     - small gain
   * - gear, 3 ps, chgtol 1e-16, trtol 14
     - 341
     - 2324, 880
     - 0.061
     - 0.41
     - clock over 0.4 ps
   * - gear, 3 ps, chgtol 1e-16, reltol 2e-3
     - 367
     - 2326, 891
     - 0.060
     - 0.41
     - clock over 0.4 ps
   * - gear, 3 ps, chgtol 2e-16
     - 389
     - 2654, 1153
     - 0.032
     - 0.21
     - within both
   * - gear, 3 ps, chgtol 1e-15
     - 196
     - 1467, 126
     - 0.223
     - 1.23
     - clock over 0.4 ps
   * - gear, chgtol 1e-14 (ngspice's default)
     - 37
     - 197, 14
     - 
     - 
     - 'timestep too small' at 0.54 ns
   * - gear, 1.25, 1.5 and 2 ps caps, chgtol 1e-15
     - 373, 270, 209
     - 3282, 2754, 2089; almost none rejected
     - 0.013, 0.031, 0.089
     - 0.08, 0.17, 0.53
     - 2 ps over 0.4 ps
   * - trapezoidal, 3 ps, chgtol 1e-16
     - 321
     - 2133, 825
     - 0.031
     - 0.16
     - stops at ff_cold on the whole lane (below)
   * - trapezoidal, chgtol 1e-15, caps of 1.5, 2 and 2.5 ps
     - 315, 211, 207
     - 2753, 2085, 1683; none rejected
     - 0.039, 0.036, 0.049
     - 0.32, 0.14, 0.23
     - 2 ps stopped at ff_cold at 1.16 ns
   * - trapezoidal, 3 ps, chgtol 1e-16, xmu 0.45
     - 294
     - 2097, 747
     - 0.340
     - 0.58
     - clock over 0.4 ps; other aligner steps at ss_cold
   * - trapezoidal, 3 ps, chgtol 1e-16, ff_cold and ss_cold cut decks
     - 372, 255
     - 2556, 988; 1870, 591
     - 0.037 (ff_cold)
     - 0.10 (ff_cold)
     - runs through both
   * - trapezoidal, 3 ps, chgtol 1e-16, whole lane at tt, ss_hot, ss_cold
     - 1433, 1006, 1231
     - 10672, 8080, 9330; not printed
     -
     -
     - within every bound; stops at ff_cold at 7.516 ns
   * - gear, 3 ps, chgtol 2e-16, whole lane at tt, ss_hot, ss_cold, ff_cold
     - 1896, 1389, 1682, 2362
     - 13190, 10061, 11695, 16026; not printed
     -
     -
     - within every bound, kept

With chgtol at 1e-15 or looser a step cap under the sampler's regeneration time constant (1.5
to 2 ps) sets nearly every step, so almost no step is rejected, where a third are rejected
when the truncation error sets the step. Trapezoidal integration at a 1.5 ps cap with chgtol
1e-15 ran through at every corner and was taken to the whole lane bench (``signoff sim
signoff/lane.toml lane`` at each corner, commit 0cea9d6): 0 errors in 127 bits everywhere, eye
height and width within 0.1% of today's, the same selects at every corner, 1287 (tt), 1414
(ss_hot), 1510 (ss_cold) and 1361 (ff_cold) CPU s. At ss_cold the sampling margin fell from
0.2505 to 0.2490 UI, under the 0.25 UI row, so the setting was not kept and the lane stays with
gear at 3 ps. Even that setting is more than twice the 600 s budget: every setting within the
accuracy bounds costs at least 200 of today's 470 CPU s on the cut deck, so integration
settings alone cannot reach the budget, and fewer devices or a shorter window are left to
try. The stop under trapezoidal integration at a 2 ps cap is the sampler decision described
above, not yet mended in the circuit.

The rows from xmu 0.45 on were read while other jobs ran on the machine (load 7 to 11 on 8
cores), so their CPU seconds are high by up to a third, and the whole-lane rows give the lane's
own ngspice run (lane_cpu_s) and its accepted points. The cut-deck reference at ff_cold is gear
at 3 ps with chgtol 1e-16 (627 CPU s, 3981 points, 1828 rejected). On today's decks trapezoidal
integration at a 3 ps cap with chgtol 1e-16 no longer stops at 1.91 ns (ff_cold) or 2.29 ns
(ss_cold), the instants met with ``xmu=0.3`` on the decks of 12f4e3d. ngspice gives a capacitor
C the companion conductance C/(h(1-xmu)), so a smaller ``xmu`` takes it further below the
latch's negative conductance. With ``xmu=0.45`` every sampling-clock edge at tt moved by about
0.5 ps, and at ss_cold the rising select stepped to 6 at 2.96 ns and the clock edges moved by
up to 17 ps against plain trapezoidal integration, so 0.4 was not run. ``maxord`` can only
lower the order of trapezoidal integration, and ``maxord=3`` changed nothing under gear (row
above).

The whole lane with trapezoidal integration at 3 ps (``signoff sim signoff/lane.toml lane
--corner X -j 1``, commit 6c5b5f3, schematic) ran through at tt, ss_hot and ss_cold with 0
errors in 127 bits, eye heights within 0.004 mV, eye widths within 0.0001 UI, sampling margins
of 0.3121, 0.3176 and 0.2503 UI against 0.3128, 0.3178 and 0.2505, and the same selects, for
1433, 1006 and 1231 CPU s against 2117, 1664 and 1986 in the whole run of 1b95796. At ff_cold
it stopped with 'timestep too small' at 7.516 ns as the sampling clock rose through 0.2 V, and
the same deck run alone reached that instant after 641 CPU s. That is the sampler decision
described above, and the node named (txp) means nothing. The retry with gear would bring
ff_cold to about 3100 CPU s, so trapezoidal integration waits for the sampler to be mended.

The lane now integrates with gear at 3 ps and chgtol 2e-16 (commit d1fd081, schematic). At tt,
ss_hot, ss_cold and ff_cold it finds 0 errors in 127 bits, eye heights within 0.007 mV, eye
widths within 0.0001 UI, sampling margins of 0.3138, 0.3199, 0.2515 and 0.2553 UI, the same
selects and energy within 0.05%. It takes about a fifth fewer accepted points at every corner
and costs 1896, 1389, 1682 and 2362 CPU s. The lane still costs three to four times its 600 s
budget. The model bench's block runs take the lane's options and have no retry, so they keep
gear at 3 ps with chgtol 1e-16.

The window does not offer more. In the whole runs of 1b95796 every bit from the first is as
open at the eye centre as the worst checked bit, so the channel and the CTLE need no settling
time, and the 32nd nibble after the start of the checked bits is read at 18.24 to 18.28 ns,
before the checked bits end at 18.625 ns. The eye centre lies 0.143 to 0.177 ns after each
bit's start and its 13 mV boundary closes by 0.226 ns, so the 8 bits after the checked ones are
there for the eye's LATEST of 1.5 ns, where 0.5 ns would still hold the whole eye. Both
aligners, however, keep stepping by one select through the whole run (at tt the rising select
moves at 7.31, 9.42, 10.81, 15.18, 17.05 and 18.81 ns), and the selects are read at the end of
the run. Any run that ends before 19.27 ns reads 6 in place of 5 for the rising select at
ff_cold, so at most 0.35 ns (under 2%) can go. At the start, ff_cold's rising select leaves its
preset of 6 for 7, 6 and 5 at 1.90, 2.91 and 3.40 ns, and the corner's margin of 0.2567 UI
comes from the first checked sampling edge at 2.80 ns, while every edge after 4 ns has 0.273 UI
or more. The window was therefore left as it is.

Logic flow cost
---------------

The flow bench cost 1725 CPU s a run (``python3 flow/run.py`` at 1b2215d), and runs twice in a
whole sign-off with the layout fault, against 16 CPU minutes for both in the plan. Detailed
routing took 1194 s of it: pin access 180 s, then four passes of 403, 404, 151 and 29 s,
leaving 487, 41, 17 and 0 violations. Pin access solved rows of touching cells as 2029 large
groups (170 CPU s in global routing, and again in detailed routing), and each of the 16
OpenROAD stages read the libraries of both corners again (about 9 CPU s each).

One free site beside each cell took pin access to 45 CPU s; detailed routing now reuses the
access points that global routing found, with identical violation counts; signals route on
metal 2 to 5, which carried all signal wiring anyway; and the stock stage scripts run in one
OpenROAD process after synthesis. The run costs 1054 CPU s (commit be88b87) with setup slack
0.031 ns, hold slack 0.025 ns and no violation, and the fault run 1261 s.

Not mended: the second detailed-routing pass costs as much as the first, because the first
leaves 470 to 760 violations spread over the whole block, and every window that holds one is
routed again. A utilisation of 60% with density 0.70 (758 violations after the first pass),
clocks allowed down to metal 2 (531), global routing capacity cut to half on metal 2 to 5
(549), and the metal 2 rails removed (476) did not lower the count. Detailed routing on one
thread saved about 7% of CPU and doubled the wall time.

Measured again on the tree of commit 7b4b3be (bench ``flow`` by ``signoff sim`` with ``-j 1`` on
a machine shared with other jobs), the run cost 1145 CPU s, of which detailed routing took
918 s in passes of 415, 406, 61 and 14 s. The trials below routed again, on one thread, from
that run's global routing or through the whole flow, and compare the first pass, which sets
the cost of the second:

- One thread from the same global routing: 357 s and the same 676 violations. Kept, so the
  flow runs on one thread (commit a5fc9c7). The whole run then cost 1031 CPU s with the same
  figures and violation counts, and took 18.3 minutes in place of 11.9.
- Signals on metal 2 to 4, clocks on metal 3 and 4, vertical pins on metal 3: 374 s and 569
  violations. Not kept.
- 55% utilisation and density 0.65 on metal 2 to 4, a core of 53 global routing cells across
  in place of 61: 365 s and 696 violations. Not kept.
- The metal 2 rails and their vias taken out of the routed database, as a probe and not as a
  flow setting: 328 s and 661 violations.

Two thirds of the violations after the first pass lie within 0.25 um of the vertical edges of
its windows, and half are recheck markers that the router sets where it trims a dangling
piece of wire. They are spread over the whole block, so the second pass routes nearly every
window again. In a profile of the first pass, 58% of the time went to setting up each window
(22% to the costs of fixed shapes and 18% to setting up the rule checker) and 40% to routing,
so the cost of a pass follows the cells and pins rather than the area, the layers or the
power grid. The two passes alone cost about 780 CPU s on one thread, above the 480 s a run
of the plan before any other stage, and the fault's run costs as much as the bench (1141 CPU s
with the patch, setup slack -0.2829 ns). A stop after global routing when the slack there
already misses by far would save most of the fault's run, but the row judges the routed
logic, so it was not built.

Sampler, offset and front-end bench cost
----------------------------------------

These benches cost 1031 CPU s a corner at tt (commit 1b2215d) against about 360 in the plan's
CI table, and 247 s after the changes of commit 4f7cf28 (``signoff sim`` of each bench at tt,
schematic). Notes from that work:

- The sampler decks' operating point never converges by plain Newton, so gmin stepping always
  runs. ``noopiter gminfactor=3`` skips the direct attempt and takes 79 iterations in place of
  259. The front-end and term_cal operating points take about a third of their iterations
  with source stepping.
- With trapezoidal integration at a 1 ps cap the sampler trip point at code -32 is 1.6% above
  its converged value (72.06 against 70.94 mV at 0.25 ps), and at 2 or 3 ps it scatters by
  about 3 mV with any charge tolerance tried, so the trip benches keep 1 ps.
- The offset bench's first decision meets the output latch at its metastable operating point
  (q and qb near 0.32 V). With the clock now 2 ps after the operating point in place of 100 ps,
  every seed meets it there, and at ff_cold the trip points move by up to 0.27 mV: one seed's
  code goes from -3 to -2 and the trimmed offset row from 2.52 to 2.246 mV. Neither start is
  what the part sees. A decided previous bit would remove the effect at about 40% more cost,
  and was not built.
- An nfin=4 BSIM-CMG device is not four nfin=1 devices (clock to q differs by 0.14 ps), and m=
  on a subcircuit instance gave a wrong clock to q (26.5 against 29.9 ps). The demultiplexer's
  load replica is one flop and a current-controlled source that draws three times its current.
- The old 25 ns limiter run had not settled (ss_hot delays 35.2 and 40.2 ps against a settled
  37.5 and 37.6 ps). The pattern now starts at its own mean, and 3 ns settle it.

Clock bench from leaf cells
---------------------------

The clock bench ran both whole aligners for 8.2 ns at a 2 ps step and cost 579 CPU s at tt on
an idle machine (about 900 under load). It now holds, for each side, the pointer output stage,
the rotator, the eight select latches, the handover and the merge, with the lane's smooth
phases, and costs 199 CPU s at tt (commit cc0adad, schematic). That is still over the plan's
budget of about 90 s a run (signoff/pending, ci_time). The eight cases need about 0.7 ns of
settling and a measured period each. At 2 ps and about 4 Newton iterations a point, 1225
transistors cost 25 to 30 CPU s a simulated ns. A 3 or 4 ps cap moved the two-step phase error
by about 0.002 UI. ``trtol=14`` removed the rejected steps with delays within 0.07 ps. The deck
converges with no shunt.

Cases of 0.75 ns were tried first. At ff_cold the measured period then ended 118 ps after the
next case switched, and case 3 4 0 read 53.15% duty against 49.9% for the same selects
earlier, so the cases are 1 ns again. With doubled wire loads at ss_cold, the leaf-cell deck
switched at the old times read 48.53% and 0.0204 UI, against 45.94% and 0.0326 UI with the
whole aligners. Its pointers switch 40 to 75 ps sooner than a preset does through the
register's load pass gate, master and slave, and the case is still settling 0.7 ns later, so
the figures depend on which period is measured. The selects now switch on a whole UI, 75 ps
earlier, which reads 45.92% and 0.0333 UI and keeps the stricter reading.

Calibration bench start-up
--------------------------

The calibration bench (``benches/calibration.py``) starts both pointer registers with two bits set and
no din edge, to show that load alone repairs them. Initial conditions (``.ic``) on the registers'
pointer, complement and master nodes left the operating point without a solution at tt: gmin and
source stepping both failed, with the clock supply up from the start or ramped as in the lane, and
with only the pointer nodes set. Without the initial conditions it converged. The bits are now
forced through 100 ohm between 60 and 95 ps, once the clock supply is up, while load is low from 55
to 110 ps, and the forcing fades out with a tanh window so that it sets no breakpoint. With the
lane's charge tolerance of 1e-16 the run cost 259 CPU s (2.1 ns, tt). At 1e-15 it cost 130 CPU s,
but ff_cold stopped with 'timestep too small' at 68 ps with the forcing removed and load held high
as well, so the bench runs at 5e-16, which ran through at ff_cold.

Clock bench against its CPU budget
----------------------------------

The clock bench cost 191 to 322 CPU s a run in the whole run of 1b95796, against about 100 s
(18 CPU minutes for its ten runs). On the ss_cold deck with doubled wire loads (commit 7b4b3be,
schematic) the transient took 4121 time points, none rejected, and 16225 Newton iterations,
and the operating point 8 s. The step stays at the 2 ps maximum through the whole run, and
device evaluation takes 91% of the time, so the cost follows the simulated time, the step and
the 1225 transistors.

At ss with doubled wire loads the figures of a case still move when it is measured. The
interpolator bias stays between 0.4149 and 0.4151 V through the run, so nothing settles there.
The handover does settle. After the pointers switch at 5.1 ns at ss_cold, the old rising select
latch releases 0.44 ns after the rotated select has moved, so the composed clocks change about
0.5 ns after the switch. The converter's self-bias then recovers from that disturbance with a
time constant of about 140 ps (duty 41.1, 45.9, 48.5, 49.4 and 50.0% on successive periods).
The measured period falls inside that recovery, so the reading belongs to the switch itself.
What is left of the case before carries little into it, as switching 125 ps sooner after the
case before moved the figures at ss_cold with doubled wire loads by 0.03 points and 0.0003 UI.
A case therefore cannot be started nearer its held state without changing its reading. The
start of the run is set by the same two. The composed clocks begin only at 0.235 ns, when the
select latches first hold, and the converter settles by 0.9 ns. With the clock supply at vdd
from time zero the operating point still converged, and the start was the same.

The cases now follow each other seven UI apart in place of eight, and the first switch stays
after the first measured period, where the supply currents are read. A switch takes at least
80 ps to reach clk at ff_cold, and the measured period ends at most about 70 ps after the next
switch. Six UI would not do, as the cases of 0.75 ns above showed. With the first switch also
moved a UI earlier, the figures held but the supply currents of the first case moved by up to
0.5%, because the switch fell inside their window, so that switch was put back. At ss_cold
with doubled wire loads the seven-UI deck takes 3734 time points and 14693 Newton iterations,
9.4% fewer. Every figure of the eight settings is listed below (``signoff sim signoff/lane.toml
clock --corner X --at wire_scale=W -j 1`` at commit 7cc455b, schematic), with today's from the
whole run of 1b95796.

.. list-table::
   :header-rows: 1

   * - corner
     - wire_scale
     - duty %, 1b95796
     - duty %, 7cc455b
     - phase error UI, 1b95796
     - phase error UI, 7cc455b
     - CPU s, 1b95796
     - CPU s, 7cc455b
   * - tt
     - 1
     - 49.6877
     - 49.6953
     - 0.022884
     - 0.022772
     - 247.0
     - 232.4
   * - tt
     - 2
     - 49.2639
     - 49.2635
     - 0.0199456
     - 0.0200256
     - 286.8
     - 269.2
   * - ss_hot
     - 1
     - 49.5133
     - 49.5358
     - 0.0206696
     - 0.0207736
     - 260.0
     - 218.0
   * - ss_hot
     - 2
     - 46.2054
     - 46.1992
     - 0.0336032
     - 0.0338632
     - 252.8
     - 222.1
   * - ss_cold
     - 1
     - 49.3575
     - 49.2978
     - 0.018892
     - 0.018932
     - 265.4
     - 203.5
   * - ss_cold
     - 2
     - 45.9174
     - 45.8968
     - 0.0332904
     - 0.0335984
     - 273.2
     - 208.9
   * - ff_cold
     - 1
     - 50.4088
     - 50.4151
     - 0.011788
     - 0.01178
     - 265.8
     - 270.0
   * - ff_cold
     - 2
     - 49.6707
     - 49.614
     - 0.014664
     - 0.014608
     - 321.9
     - 256.5

The clock and buffer power are the same as today's at every setting, as the first case is
unchanged. The eight runs cost 1881 CPU s against 2173 in the whole run. With the planted
interpolator fault (pair a fed from one side) the bench reads 0.1176 UI at tt and 0.1169 UI at
ff_cold, against 0.1177 and 0.1170 UI in the whole run, and the phase row still fails.

The CPU seconds were read while other jobs kept the machine's eight cores busy, so they scatter
by about 15%. Today's deck read 259 CPU s at tt and 250 CPU s at ss_cold with doubled wire loads
in the same conditions.

Tried and not kept, each against today's deck at ss_cold with doubled wire loads unless named
(ngspice on the bench's own deck, schematic):

- A 3 ps maximum step took 3539 points (535 rejected) and 13971 iterations, 14% fewer, and
  moved the phase error by -0.0007 UI, but the seven-UI deck at ff_cold then stopped with
  'timestep too small' at 69 ps (xrising.xmerge.low). With 4 ps, 13925 iterations, 815 points
  rejected and -0.0014 UI.
- A charge tolerance of 1e-15 with a 3 ps step took 25% fewer iterations on the tt deck cut
  to 2.3 ns, with the first two cases within 0.04 points and 0.0002 UI, but the whole deck
  stopped at ff_cold at 0.43 ns (xrising.xmerge.gate0). With 4 and 5 ps steps the cut deck
  stopped at tt at 0.58 ns (c6) and 0.09 ns (c7). With 2 ps it saved no iteration.
- Gear integration at 2 ps took 36% more iterations on the cut deck.
- ``reltol`` of 2e-3 and 3e-3 saved 1.5 and 2.5% of the iterations and moved the second case's
  phase error by +0.0007 UI. ``abstol=1e-10 vntol=1e-5`` saved 2.5% with the same figures,
  which was not worth a change of tolerance. ``bypass=1`` changed nothing, as ngspice
  evaluates every OSDI device at every iteration.
- ``noopiter gminfactor=3`` halved the operating point at ss_cold with doubled wire loads
  (5.8 to 2.9 s) and lengthened it at ff_cold (3.5 to 3.8 s).
- Without the demultiplexer the seven-UI deck took the same iterations with 164 fewer
  transistors (13%), with the duty within 0.003 points, the phase error 0.0006 UI lower and
  the clock power 0.5% lower. The demultiplexer's clock input draws the charge of 0.47 to
  0.63 fF over the corners (driven from an ideal clock), about a fifth of what clk drives, and
  without it the bench reads a better phase error than the lane would give, so it stays.

The budget is out of reach with the cells the bench measures. The simulated time is set by
the handover and the converter's recovery, the step by the 2 ps maximum, since longer ones
stop at ff_cold, and the Newton iterations stay near four a point with every tolerance tried.
Even with every static block taken out (the demultiplexer, both rotators and both pointer
output stages, 452 of the 1225 transistors), the seven-UI deck would cost about 0.57 of
today's run, or 140 to 185 CPU s on the whole run's machine, and those blocks set the select
edges and the clock load that the figures at ss with doubled wire loads depend on.

Divider slip with doubled wire loads
------------------------------------

With every wire load doubled, the lane failed at both slow corners and the divider of the
demultiplexer failed first. At ss_hot the sampling clock kept all its edges, with periods of
113 to 142 ps, but clk2g ran at 625 ps, so the counter divided by five and the lane received
108 of its 127 bits. At ss_cold clk2g slipped twice and the lane made 11 errors (lane bench at
ss_hot and ss_cold with ``--at wire_scale=2.0`` before the mend below, schematic).

The divider fails without the clock path. The demultiplexer and the sampler on an ideal
100 ps clock with 12 ps edges (bench divider_period, commit ee01cd4 with that bench added,
schematic) hold six clock periods in every clk2g period at ss_hot and ss_cold. Probing the
counter on a 113 ps clock at ss_hot showed two causes. The local clkn inverter of two fins
drove sixteen pass gates and 2 fF of wire, so clkn rose 20 ps after clk fell and took about
40 ps to swing. For half of each phase every pass gate conducted through one device only. The
first flop's master also takes its data from bb, the second flop's slave node, which holds only
through a minimum feedback inverter (its pull-up in series with the reset device) while clk is
high. When that master opened, its own charge pulled bb from 0.62 to 0.33 V, and the master still
sat at 0.41 V when clk fell, so the count was lost.

All the trials below were at ss_hot unless named. A clkn inverter of four or six fins passed
at 113 ps but divided by five at 100 ps. Two-fin counter outputs alone still divided by five at
113 ps, and the bb feedback path (reset pull-up, feedback inverter and feedback pass gate) at two
fins alone did so at 100 ps. The four-fin clkn inverter with the two-fin feedback passed at
100 ps at both slow corners and divided by five at 90 ps. With the counter output inverters at
two fins as well, the counter divides by four at 90 ps at ss_hot and ss_cold, and this is the
netlist kept. These trials ran on a deck like divider_period's with other output loads (not
kept). The divider_period rows now read 0 slips in 9 periods at ss_hot and ss_cold
(commit 91117c7, schematic).

The lane at wire_scale 2 then received all 127 bits with no error at both slow corners, with
clk2g periods of 470 to 508 ps. Its sampling margin at ss_cold was 0.239 UI against the 0.25 UI
row (lane bench, commit 91117c7, schematic), which is the next failure at doubled wire loads.

Divider on the 62.5 ps clock of a repair
----------------------------------------

A pointer repair in lock can bring the composed clock's next edge up to 62 ps early, a period
of 62.5 ps (Design review, R37). The divider_period deck now runs a second sampler and
demultiplexer on a 62.5 ps clock beside the 100 ps one. With every wire load doubled the divider
of d5a88a7 held four periods in none of its 12 clk2g periods at tt and none of 5 at ss_cold,
and at ss_hot clk2g stopped after the release of rst. Only ff_cold held its count (divider_period with
``--at wire_scale=2.0`` at all four corners, the bench of f08cfdb on the divider of d5a88a7,
schematic).

Probing the counter at ss_hot showed the second flop's slave too slow for a 31 ps phase. Its
one-fin pass gate took bb from 0 to only 0.45 V while clk was low, and dbmb sagged from 0.66 to
0.55 V as it charged bb. When clk rose, the first flop's master opened onto bb and pulled it
down, and the feedback then restored the old state. The first flop's master sampled the weak bb
too slowly as well, reaching 0.2 to 0.4 V before it shut.

The trials ran at ss_hot with doubled wires on the bench deck cut to 2.6 ns. Two-fin slave pass
gates divided by ten, and by eight or nine with a six-fin clkn inverter. Two-fin master and
slave pass gates with the master output inverters at two fins (four in the series pull-up)
divided by five with a clkn inverter of six or eight fins. With the first flop's master reading
a copy of bb from an inverter on b, so that it no longer loads bb, the same sizes divide by four
at ss_hot and ss_cold, also with the clkn inverter at its four fins and the master pass gates at
one fin. That copy alone stopped clk2g; the copy with only the stronger master inverters divided
by six, and with only the two-fin slave gates by seven. The first netlist kept (f08cfdb) had the
copy, the two-fin slave gates and the stronger master inverters.

With that netlist the model bench's clock-path deck found no operating point at ss_cold, at
wire_scale 1 and 2 ('timestep too small' in the transient operating point), where the divider of
d5a88a7 converges in the same deck and the other three corners passed (model bench at f08cfdb,
schematic). The same deck converged with either the slave gates or the master inverters at their
old sizes, and with the master pass gates at two fins, with or without a six-fin clkn inverter,
so the failure follows Newton's path through the half-open counter rather than one device. The
netlist now also has two-fin master gates, which add four fins of gate to clk and four to clkn
in all. The model bench at ss_cold then met its rows at wire_scale 1 and 2, and the rows
divider_repair_period_slips read 0 slips in 15 periods at every corner with 1x and 2x wires
(commit d4c4478, schematic). The model bench at tt, ss_hot and ff_cold and the lane were not run
on d4c4478.

Calibration fault run stopped at ff_cold
----------------------------------------

In the whole .ci/run of 1484c34 the calibration bench passed at every corner, but its fault run
(the demultiplexer reset wired to load again) stopped with 'timestep too small' at 90 ps at
ff_cold, where load is low for the pointers' forcing and so also releases the divider. A run that
stops gives no figure, so the fault was not counted as caught. At a charge tolerance of 2.5e-16 and
1e-16 the same deck ran through its first 0.3 ns, and the bench now runs at 2.5e-16.

Logic bench cases after the pointer load moved into a flop
----------------------------------------------------------

With align_load and demux_reset driven from flops (one cycle behind the sequencer state), the
offset_above_range and offset_below_range cases read cal_en or align_load still high just after
the ending edge; the cases now wait two cycles before checking the pins. The reset_mid_calibration
case read STATUS.prbs_sync as 1 after the soft reset, because the line is live and the pointers sit
on their presets, so the checker is back in sync before STATUS is read; the case now checks that
the checker is out of sync in OFFSET, on the shorted input, and not after the soft reset. The
fault checker_without_zero_rule is then caught by two cases of the logic bench (idle_line_sweep and
reset_mid_calibration).

Live-line case that put the data back
-------------------------------------

The first run of the logic bench's soft_reset_on_live_line case reset the bench's own tracker of
align_load to its loading state while the pin was low, so the bench saw a select release at once
and put the data back on the line, and the detect stayed high where the case wanted an idle line.
The tracker now follows align_load only through the bench's drive step (commit 57437b4).

First-column and second-column time constants
---------------------------------------------

The pointer MTBF with the first column alone, its keeper loop on lvt devices and a dynamic second
column, was 3.5e-13 years at ss_hot with doubled wire loads, against 10 years. The first column's
regeneration time constant there was 8.4 ps. Each trial below ran on the flop bench at ss_hot with
``--at wire_scale=2.0`` (schematic).

- First column, keeper loop on lvt at 2 or 3 fins, or slvt at 2 fins: the phase edge no longer
  overdrives the keeper, and the capture flip moves outside the bench's sweep.
- First column, inverter and keeper slvt at 1 fin: 5.86 ps, settle 49.4 ps, 3 bits unresolved.
  Inverter at 2 fins: 4.56 ps, none unresolved. Inverter at 3 fins: 4.23 ps, settle 45.4 ps, kept.
  Inverter at 4 fins: 4.13 ps, settle 49.7 ps.
- Second column made to regenerate while din is high: an lvt keeper gave 5.32 ps, slvt 4.67 ps,
  slvt with a 3-fin inverter 4.79 ps and 5.4 to 6.4 years; a 4-fin inverter 4.55 ps, kept. A
  keeper at 2 fins wins over the write.
- With the first column's output inverter at 1 fin the second column's keeper won the write, so it
  is at 2 fins. A 1-fin nmos slave gate passed a high in about 50 ps, so it is one slvt nmos at 2
  fins.

The MTBF is then 857 years at ss_hot and 2.9e7 years at ss_cold with doubled wires (bench mtbf,
commit 9724f7b, schematic), and aligner_flop leaves no bit unresolved at wire_scale 2 at either
slow corner, against 8 and 1 before. With the pointer register's new clocks merged, the whole run
of 47a81a0 gives 29.1 years at ss_hot and 1.6e6 years at ss_cold. The ss_hot figure leans on the
credit for the clock buffers' delay after the din pulse (5.4 years without it on 9724f7b), and the
pair controller's clocks and loads changed with the merge; the drop was not traced further.

Time constant measures that misled
----------------------------------

Near balance the first column's master reopens on the falling din edge, so the captured output
says what the master decided after reopening, not at the capture. The balance search now judges
the sign of the master with din held 100 ps longer. The resolution time against the input offset
was not monotonic below 0.01 ps, and the slope of log|master - masterb| gave 13 ps on one column,
because the pair balances about 25 mV off zero. Tau is now the time two flops that straddle
balance take to move from 1 to 10 mV apart, over ln 10. An ngspice ``reset`` restores the deck's
own options, so the tolerance is set again after each one. Kickback into the shared clock moves
each flop's balance by up to 0.02 ps with the others' positions, so every run keeps flops at both
ends of the bracket. An unclocked keeper makes the second column's master bistable while
transparent, so it decides long before the clock edge; the bench holds each master at its level
through a 1 ohm switch that opens after the clock edge.

Limiter at mid-rail on an idle line
-----------------------------------

With both inputs at the common mode the limiter's self-biased stages sat at their trip points, so
din and dinb idled at 0.37 to 0.40 V and the limiter drew 425 to 1010 uA (operating point, no
mismatch). With mismatch the second stage amplifies the trip mismatch between the stages, and over
20 seeds din idled high at 3 at every corner, and 15 to 17 of 20 seeds did not idle at din low and
dinb high at ss_hot and ff_cold. Pulls of 15 Mohm on the first-stage gates shift each first-stage
output by about 23 mV, so din idles low and dinb high at all of 100 seeds at ss_hot and ff_cold, and
the idle current is 117 to 285 uA. Pulls of 40 and 30 Mohm left 11 and 5 of 100 seeds wrong at
ss_hot; 20 Mohm left none, with a worst din of 0.033 V. The offset delays rising din edges by 4 to
7 ps and advances falling ones by 4 to 6 ps (limiter_tran duty 45.3 to 47.0% against 50.1 to
50.5%; at a 37 mVppd input the front-end duty falls to 28 to 36%). The interpolator averages the
rising and falling aligners, so the sampling instant moves by 0.2 to 0.3 ps. A pull switched by
the detect would avoid the skew but needs a limiter port (limiter_tran and front-end benches,
commit 3d94979, schematic).

Signal detect trials
--------------------

- AC-coupled inverter amplifiers: their nonlinearity moved their bias under data, so the detect
  did not release for tens of ns, and it chattered at ss_hot. Replaced by resistor-loaded pairs.
- One pair: a gain of about 4, because the followers track at about 0.75 of the gate swing, so the
  assert level was 72 to 83 mVppd at ss_hot. A second pair was added.
- Two DC-coupled pairs: the first pair's offset (40 mV at tt) saturated the second. The second is
  now AC coupled, and its outputs are AC coupled onto their common mode, because its own offset
  made the rectifier half-wave.
- A threshold from a current ratio through ln(k) came out 2.7 times larger at ss_hot than at
  ss_cold; a divider drop sets it now.
- An output inverter tripping near 0.31 V sat under the comparator's 0.35 V high and chattered; it
  now trips near 0.25 V. A capacitive divider at the second stage loaded the first to about
  300 MHz and also chattered; it was removed.
- The operating point with hysteresis failed at ss_cold and ff_cold; the benches set
  ``.nodeset v(detect)=0``.
- The first committed detect (86ba784) did not release at two of seven mismatch draws at tt and
  one at ss_hot. Followers of 4 and 8 fins, an 8-fin comparator pair and a 30 fF peak capacitor
  mend it (bbc2103). On seeds 1 to 6, seed 1 still chatters once at tt and ss_cold, and at ff_cold
  four seeds release in 4.3 to 5.5 ns against 1.3 ns at the fixed seed.

Pointers on an idle line without the hold
-----------------------------------------

The idle bench run with the pair controller's detect tied high (``benches/idle.py --no-hold``,
commit e56ee9d, schematic) moved the pointers 7 times at tt and 5 times at ss_hot over the 4 ns of
seeded noise edges; at tt the falling pointer went 0, 1, 2 and the rising 0, 7, 6, 5, both became
not one-hot and neither relocked. With the hold no pointer moves and both are back within one step
at once. The first idle decks stopped at their initial point (a B-source divided by v(vdd) under
uic; now by {vdd}), kept din stuck because the initial state came from an operating point without
the mismatch alters, and started from a preset of 2 where the lock at tt is 0, so the pointers
walked to 6 within 2.5 ns.

Pointer register clocks and the weak high
-----------------------------------------

The first cut of the master-before-slave clocking gated each pointer latch's clock by the other's
(commit 7334c6b). At ss_cold with doubled wire loads the new bit's master then read the
multiplexer's passed high of 0.44 V as low as it shut, because its inverter tripped near 0.39 V;
both pointers went empty and the bound case's deadlock start was not released. The master inverter
is now on nslvt at 2 fins and trips near 0.25 V (2167b1a). The master's opening also waited on the
slave's clock lines, which each drive 32 gates, so a 62.5 ps din low never opened it and decided
moves never reached the pointers. The master now shuts on updateb, two gates after din, and opens
on a light two-gate chain (earlyclk, lateclk), and the multiplexer is on 2 fins (a087e8c). Even so
the bound case emptied the pointers at both slow corners with doubled wires, and 0.3 fF on earlyclk
decided it; a wider lateclk chain and master-clock pull-down mend it (3359593). aligner_bound at
wire_scale 2 at ss_hot and ss_cold then keeps both pointers one-hot through the bound case, the
longest non-one-hot spell being an ordinary move of 15 and 12 ps (schematic).

Pointer repair first cut
------------------------

The domino check first drove the repair directly. Its foot (masteron) rises about 55 ps after din
falls at tt, so in a 94 ps din low the check reached only 0.24 V, and the repair came as half-level
pulses that repaired nothing. A flop now samples the check at rising din and holds the repair for
one update period, and the empty chains are on slvt devices. During the repair at tt the presets
reached the two registers 3 ps apart, so the pair passed (3, 0) while the repair held both; the
separation row of pointer_start judges once the repair has let go. The repair of one case was still
held during the next case's load pulse and loaded the new presets, which the bench's own check of
the forced patterns caught; the cases are now an update period apart. The aligner_bound figure of
the longest non-one-hot spell came from a ``meas`` that can return an infinite time, which signoff
refuses, so the bench counts repairs instead.

Idle bench integration
----------------------

On the final pair controller and second column the idle deck with trapezoidal integration (KLU,
3 ps cap, default charge tolerance) stalled at ss_hot at 5.19 ns, during the idle line, with time
no longer advancing. With gear integration it ran at tt, ss_hot and ss_cold (167 to 182 CPU s) and
stopped at ff_cold with 'timestep too small' at 0.42 ns. On the ss_hot deck a charge tolerance of
1e-15 under gear, and 2e-16 under either method, stalled at 5.19 and 5.92 ns; on the ff_cold deck
trapezoidal integration with 2e-16 ran through. The bench now runs gear and takes a run that stops
again with trapezoidal integration, which at ff_cold meets every row (signoff sim at 4ecb0f2,
schematic). The node that stalls ss_hot was not found.

Once the pair controller held its check while detect is low (below), the idle deck stalled at
every corner under gear too, at 5.18 to 5.21 ns during the idle line, with the signal detect's
first-stage nodes moving by microvolts from step to step and time no longer advancing. At tt a
charge tolerance of 1e-16 under gear and trapezoidal integration stalled at the same instant,
and 1 Gohm or 1 Tohm from every node to ground ran through. The idle decks keep 1 Tohm, which
leaks a dynamic node's 1 fF over a millisecond and leaves the leakage that the quiet case is
about to the devices. The node without a path to ground was not found.

Quiet idle line and the pointer repair
--------------------------------------

On an idle line with no noise edge din rests low, so the pointer check is neither precharged nor
refreshed while its foot is on, and it leaks low through the one off device of every empty chain.
The repair flop's master follows it and mend leaks high, so the first data after a long idle
could fire a repair that loads both presets. The idle bench's quiet case starts check and the
repair flop at those leaked levels, with din at the limiter's own idle output and the presets
rewritten two steps from the lock after load. On the pair controller of d5a88a7 the return of
data fired one repair at tt and at ss_cold (both pointers to the presets and back within 11.9 and
12.0 UI, signoff sim, schematic). A plvt device now holds check precharged and an nlvt device
clears mend while detect is low, so the first repair after detect comes from a check taken on
data. With them the quiet case fired no repair at any corner and both pointers stayed at the lock. The hold
was taken back because it moved the lane's start-up at ss_cold (Whole run of 0107db9).

Lane margin with the limiter's idle pulls
-----------------------------------------

With the signal detect, the pointer repair and the regenerating second column, the lane at tt had
a sampling margin of 0.2576 UI (lane bench at cb93975, schematic), against 0.3167 UI in the whole
run of 527a20c. The same netlist without the limiter's 15 Mohm pulls gave 0.3167 UI at tt, so the
pulls' skew of rising against falling din edges costs the tt margin about 0.06 UI, where the
interpolator's averaging had been expected to cancel it. The row (0.25 UI) is still met at every
corner: 0.2576 (tt), 0.3024 (ss_hot), 0.2542 (ss_cold) and 0.2769 UI (ff_cold). A pull switched off
while detect is high would remove the skew with data present; it needs a limiter port and was not
built.

Path run selects moved after the limiter's idle pulls
-----------------------------------------------------

With the limiter's idle pulls the model bench's loaded path run stopped at tt and ss_cold with
"the selects moved from (5, 5) to (5, 4) in the measured window" (lane bench at the merge of the
signal detect, schematic). The run placed the rising din edges in the middle of their window, and
the pulls bring falling edges about 0.4 step (6 ps) ahead of rising ones, so the falling edges sat
on their window's edge and the falling pointer stepped. The path run now places the rising and
falling edges either side of the middle, half their skew apart (benches/slice.py, placement), and
runs through at every corner.

CTLE bias under mismatch draws
------------------------------

The CTLE tail replica's pair took its gate from a node held one load drop under vdd by a 5 uA
sink through 47 kohm, and that sink was a PMOS copy into an NMOS mirror, three one-fin devices.
Their threshold offsets moved the replica's gate, while the real input pair sits at the pads'
common mode, which does not move with them.
With the gate low the replica's tail fell into triode, the loop raised bias_ctle until the
replica carried its current, and the real tails, higher on their curves, carried about twice
theirs. Over 50 fixed draws of the termination, bias and both CTLE stages (frontend_mismatch at
bf917b9, schematic) the first stage's load drop reached 0.413 (tt), 0.430 (ss_hot), 0.503
(ss_cold) and 0.369 V (ff_cold) against a design value of 0.25 V, five of the draws put its
output common mode near 0.2 V at ss_cold, and with draw 11 the CTLE-output eye through the
channel at ss_cold was 1.2 mVppd and 0.175 UI. The three devices at 1.5 sigma each (+15, -15 and
+15 mV) gave a load drop of 0.497 V there. Every earlier mismatch run used the one fixed draw of
the lane, in which the bias is not disturbed, and the operating-point rows ran without mismatch.

Two changes were tried, each judged over the same 50 draws at the four corners:

1. The replica's gate from a 70k/130k divider, the termination's centre-tap ratio, so that it
   sits at the pads' common mode with no threshold in it. No draw crushed the stage, but the
   first stage's load drop still spread from 0.183 to 0.318 V. One-at-a-time offsets of one
   sigma showed the rest: about 10 to 15 mV of load drop each from the error amplifier's pair
   and mirror, the reference source, the CTLE copy and the tail replica, 33 mV sigma in all.
2. As 1, with the error amplifier, its second stage, the reference source, the CTLE copy and the
   tail replica at four times their fins, and the copies at four times their current (80 uA,
   with the sense resistor at 2.5 kohm), so each sigma halves. The load drop spread is 0.214 to
   0.285 V and the smallest eye at the two extreme draws is 139.7 mVppd and 0.826 UI. This one
   is kept. The bias draws 129 uA more at ss_cold (frontend_op, 199 against 70 uA).

``make lane-draw`` trains and runs the lane at ss_cold as a chip with draw 11 on every device.
Before the change (bf917b9) the lane received 6 errors in 127 checked bits from the codes trained
on its own model (termination 4, trim 29, offset 1, CTLE 0, presets 3 and 2), with a CTLE-output
eye of 2.6 mVppd and 0.255 UI, while the model built from that draw's block figures predicted
95.1 mVppd and no error. After it (cfbdf00, runs/lane_draw_11_ss_cold.txt) the lane received
all 127 bits, with an eye of 188.3 mVppd and 0.860 UI and a sampling margin of 0.301 UI, every
row of the lane bench met (schematic).

The named case of the bench now moves the three bias devices with the largest effect on the CTLE
current (the tail replica, the CTLE copy and the amplifier's mirror output) by 1.5 sigma each
towards a larger current, because the three devices of the old case are gone.

Front-end mismatch bench operating points
-----------------------------------------

With the limiter and the signal detect in the operating-point deck, about one case in ten needed
gmin or source stepping, and one at ss_hot failed all of them and the transient operating point.
The limiter's self-biased, AC-coupled stages were the cause: the termination, bias and CTLE alone
converged directly in every case. Neither draws DC current from the CTLE, so the deck now holds
those four blocks, and the eye runs keep the limiter as load.

Bias start-up bench
-------------------

Fed like the operating-point decks, through the board's 100 nF coupling, the pads stayed near
ground for hundreds of microseconds after the supply ramp and the first stage never drew current,
so the bench leaves the pads to the termination. With a 1 ns step cap the fast ramp stopped with
'timestep too small' at 21 ns as the loop snapped on, where 20 ps runs through; the fast run keeps
20 ps and the slow ramp, whose nodes move slowly, 5 ns.

Offset stage ended on a late idle line
--------------------------------------

The offset stage counted one TIMEOUT from its start for both the wait for an idle line and the
search. A line that went idle late left the search too few cycles, and the stage ended with
``offset_timeout``, which the training code reports as a trim that cannot converge (Design
review, R39). In the logic bench case late_idle_in_offset the search started 1005 cycles into
the stage, against a TIMEOUT of 1024, and needs about 106. The sequencer now restarts the
time-out when the search starts, and the search ran to cycle 1111 and the slice locked.

Detect high missed between two clk samples
------------------------------------------

``signal_detect`` went straight into a two-flop synchroniser, so a high of 1.2 ns placed between
two ``clk`` edges never reached the sequencer, and the search ran on and wrote OFFSET (Design
review, R40; logic bench case short_detect_in_search). A catch flop set by the detect now
feeds the synchroniser. It was first written with an asynchronous reset beside the asynchronous
set, which the slang front end of Yosys refused ("multiple asynchronous loads unsupported").
The catch flop is therefore cleared by the reset on ``clk``.

Ideal input short in the model
------------------------------

The model set its signal to zero under ``cal_en``, so its detect read every line as idle during
the offset search, while the transistor short (xshort, about 1.2 kohm across the 100 ohm
termination) leaves most of a live line at the CTLE input. Data that started during the search
then went unflagged on the model: the training case data_during_search on hand figures with a
nearly ideal short (5% of the line left) locked at trim 7 against the reference 10 with no
flag. The model now scales the line under ``cal_en`` by ``ctle_short_pass``, which the block
stage measures at each corner (Design review, R38).

Short divider from an operating point
-------------------------------------

The first measurement of ``ctle_short_pass`` held the transmitter at each of its two levels
and read the CTLE input at the operating point. Both readings were equal at every corner and the
measurement refused them, because the channel holds the board's 100 nF coupling capacitor, so
no DC level reaches the pads. The block stage now reads the swing at the CTLE input in two ac
runs, at 1 and 4 GHz, with and without ``cal_en``.

Sampling instant against the eye's peak
---------------------------------------

The lane and the model printed the sampling instant (sampling_phase_ui) from the delay at which
the CTLE-output eye is highest. That eye is flat on top and leans, so its highest point lies 15
to 26 ps before the middle of the plus and minus 13 mV eye, about which the margin is taken, and
on a flat top the highest point moves with a few tenths of a mV: at ss_hot the lane's lay at
149 ps and the model's at 160 ps, while the two middles were 0.4 ps apart (lane bench at
d5a88a7, schematic and model). The +0.10 (tt) and +0.20 UI (ss_hot) of sampling_phase_ui are
-0.065 and -0.004 UI from the middle of the 13 mV eye, and most of the difference between the
lane's and the model's sampling_phase_ui came from the two peaks, not from the instants. The
lane and the model now also print the mean instant against that middle (instant_ui,
instant_offset_ui), and the lane bench the distance between the two instants on the axis of the
first transmitted bit (instant_agreement_ui), for the rows lane_instant and
lane_instant_agreement (0.05 UI each).

The clock path's latency in the model is the loaded path run's (23.17 ps at tt). Taken edge by
edge with the same pointers, the model's sampling edges lay within 0.003 UI (0.4 ps) of the
lane's at tt and within 0.002 to 0.014 UI at ss_hot, so the model's latency is not in error. The
mean instants differed by 2.9 ps (tt) and 2.3 ps (ss_hot) because the pointers differ: at tt
the model's rising pointer spent 34 of the 127 checked bits on 0, where the lane's stayed on 6
and 7. Taking the limiter delays from the PRBS tracking run (33.1 and 27.5 ps at tt) in place of
the path run's 1010 delays (29.0 and 22.7 ps) put the model's instant 13 ps after the lane's at
tt and ss_hot, so the path run's delays stay.

Training centres the model's instant, and the lane's follows it within those few ps. At tt
on 1c8ff13 the sweep took code 2, where the model's instant lies -0.038 UI from the middle and
code 3 would put it at +0.017 UI. The sweep's mask is not read out, but the model's latest edge
at code 8 lies 0.418 UI after the middle and its earliest at code 13 0.457 UI before it, both
beyond the zero-volt eye (plus and minus 0.41 UI), which fits a clean run from 14 to 7 whose
centre is rounded to the earlier middle code. With code 3 at d5a88a7, the exact middle of a run
of nine, the model sat at -0.044 UI, because the ends of the clean run are set by the single
worst strobes against the bits they meet, not by the mean instant. The sweep's residue
(1/32 UI) and this end effect together reach the 0.05 UI aim at tt.

Limiter idle pulls towards ground
---------------------------------

Pulling both first-stage gates towards ground, in place of gatep to ground and gaten to vdd,
leaves din and dinb both low on an idle line (operating point of the limiter alone with 100
draws of 10 mV over the square root of the fins at each corner, every draw within 1 mV of
ground) and delays
din rising and dinb rising alike: 35.6 and 35.2 ps from the input crossing in limiter_tran at tt,
against 35.6 and 26.0 ps with the opposite pulls, and 28.9 and 29.2 ps in the path run against
29.0 and 22.7 ps (1c8ff13, schematic). The idle bench met every row at the four corners, and
frontend_eye, signal_detect and clock met theirs at tt. The lane did worse (lane bench at
3b6db58, schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - margin (UI)
     - instant, lane and model (UI)
     - instant agreement (UI)
     - margin agreement
   * - tt
     - 0.1909
     - -0.1185, -0.0385
     - 0.0825
     - 21.6%
   * - ss_hot
     - 0.2922
     - +0.0065, +0.0176
     - 0.0075
     - 3.3%
   * - ss_cold
     - 0.2536
     - -0.0795, -0.0031
     - 0.0823
     - 16.5%

At ff_cold the block stage's flop deck stopped with 'timestep too small' at 0.26 ns on din. At tt
and ss_cold the lane sampled about 10 ps before the model, where the opposite pulls had left
2 to 3 ps, and the cause in the lane's pointers was not found. The pulls also moved
limiter_self_bias from the average of two opposite offsets to their sum, 27.9 to 36.3 mV
against 9.5 (frontend_op), although each first stage sits 22.8 mV off its trip point with either
pair of pulls (operating point at tt). Pulls of 50 to 200 kohm from the second-stage outputs to
ground, which would leave the first stages alone, left din or dinb high in up to 40 of 40 draws
at ss_hot and ff_cold. The opposite pulls are back. A pull switched off by detect is not built:
it needs a limiter port, and a pull on the coupled gates leaves an offset on the coupling
capacitors that decays with the limiter's time constant (9.8 to 16 ns) after detect rises.

Instant rows with the opposite pulls
------------------------------------

With the opposite pulls restored, the lane received all 127 bits at every corner with these
instants (lane bench at 36f18e1, schematic; model at the same codes):

.. list-table::
   :header-rows: 1

   * - corner
     - offset code
     - margin (UI)
     - instant, lane and model (UI)
     - instant agreement (UI)
   * - tt
     - 3
     - 0.2573
     - -0.0649, -0.0440
     - 0.0234
   * - ss_hot
     - 0
     - 0.2921
     - -0.0042, +0.0175
     - 0.0182
   * - ss_cold
     - 1
     - 0.2529
     - -0.0493, +0.0411
     - 0.0963
   * - ff_cold
     - 6
     - 0.2790
     - -0.0722, +0.0197
     - 0.0914

At ss_cold and ff_cold the lane samples 12.0 and 11.4 ps before the model, while at tt and
ss_hot the two agree within 3 ps. The cause at the cold corners was not found.

Whole run of 0107db9
--------------------

The whole .ci/run of 0107db9 (clean clone, empty HOME) ended SIGNOFF FAIL on two items that had
passed in the run of b2dac99.

lane_sampling_margin fell to 0.228 UI at ss_cold against 0.25 (0.253 in the run of b2dac99, and
0.2529 on the lane of 36f18e1), from the same trained codes (termination 4, trim -3, offset 1,
CTLE 0, presets 0 and 7) and the same eye (170.9 mVppd, 0.796 UI at 13 mV). The sampling edges
spread over 0.313 UI against 0.190. On 36f18e1 both pointers stepped from their presets 1.22 ns
into the run and came back within 40 ps; on 0107db9 they stayed one step on until 2.72 ns, came
back to the presets as the checked bits began, and the falling pointer was still one step off
until 4.22 ns, so the first checked bits were sampled from other selects. The pair controller's
idle hold of the check and the repair flop is the suspect, because it acts only while detect is
low and the difference lies in the first nanoseconds after load. A lane run at ss_cold with the
pair controller of d5a88a7 and everything else of 0107db9 received all 127 bits at 0.2558 UI of
margin, with both pointers back at their presets 40 ps after their step (lane bench at ss_cold,
schematic), so the hold is the cause. The pair controller is back to that of d5a88a7, and the
quiet idle case stands unmet (signoff/pending, review_r36). A hold that leaves the start-up repair
alone was not found in the time.

The fault trim_pair_on_one_ladder was not decided: on its patched copy the model bench at ss_cold
stopped in the operating point of its clock_1 deck ('timestep too small'). The divider's two-fin
master gates had mended the same stop on the unpatched netlist (Divider on the 62.5 ps clock of a
repair), so that deck's operating point still hangs on the Newton path at ss_cold. No mend is in
place.

The run also took about 75 minutes, with lane runs of 1584 to 2537 CPU s against 780 to 1238 in
the run of b2dac99 at the same number of time points (signoff/pending, ci_time and lane_cpu_time).

Clock deck operating point
--------------------------

Cause: the model bench's clock decks start their operating point from zero on every node. With
the clock supply at zero the divider's counter is held only by its reset, and at ss_cold gmin
stepping fails on every deck (singular matrix at the counter's node a); source stepping then
carried the unpatched netlist through, but on the copy with the sampler's trim pair on one ladder
output (fault trim_pair_on_one_ladder) source stepping and the transient operating point failed
too, so the fault was not decided (whole run of c5714b8).

Fix: each clock deck names the state that reset forces, a = b = 1, as a .nodeset, so the Newton
search starts there. On that patched copy the clock_1 deck at ss_cold then went through dynamic
gmin stepping alone, and the model bench at ss_cold counted the cold-training failure
(cold_training 1 against 0, model bench at ss_cold, schematic). On the unpatched netlist the
model bench at ss_cold gave the same figures to the printed digits, and within 0.04 ps of latency
with doubled wires (model bench at ss_cold, schematic, before and after).

Lane released into live data
----------------------------

Cause: the lane bench let go of load and the demultiplexer reset at 0.75 ns, but the pattern's
first run of zeros kept din low until 1.13 ns, so no data edge had reached the pair controller.
A 5 ns lane run at ss_cold with the pair controller of d5a88a7 and probes on its check, repair
flop and load gate (schematic, same deck as the lane bench) showed detect high from 0.55 ns,
load low from 0.76 ns, and the pointer check low from the operating point until the first rising
din at 1.13 ns, with the repair flop's master following it. That edge passed the operating-point
level to the repair flop, and a repair rose at 1.18 ns and held both pointers at their presets,
with the wants cleared, until 2.67 ns, 80 ps before the checked bits. The ss_cold margin of that
pair controller (0.2529 to 0.2558 UI) was thus taken at presets that the aligners had not yet
tracked. The idle hold of the check starts the check precharged, because detect is low at the
operating point, so no repair fired, the aligners tracked from the first din edges after the
run of zeros, and a pointer stood one step off into the checked bits: 0.228 UI (whole run of
0107db9). The quiet idle case of the idle bench is the same mechanism at the return of data.

Fix: the idle hold of the check and repair flop stays, and the lane bench releases load at
2.0 ns, after two rising din edges (1.13 and 1.88 ns at ss_cold), as the logic releases it into
live data after training. The model's window moves with it, so both still check the same bits.
With the hold and this release every corner received all 127 bits without error (lane bench
runs before the commit and the whole .ci/run of b40640d gave the same figures, schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - margin (UI)
     - instant (UI)
     - instant agreement (UI)
     - margin agreement
   * - tt
     - 0.2585
     - 0.0642
     - 0.0261
     - 10.1%
   * - ss_hot
     - 0.2904
     - 0.0057
     - 0.0207
     - 3.6%
   * - ss_cold
     - 0.2525
     - 0.0529
     - 0.0963
     - 2.9%
   * - ff_cold
     - 0.2804
     - 0.0734
     - 0.0937
     - 5.5%

The instant rows stay open as before (signoff/pending). The lane runs cost 1876 (tt), 1399
(ss_hot), 1656 (ss_cold) and 2241 CPU s (ff_cold) with the longer window, beside up to seven other
runs on the 8 cores.

Pending key of the quiet idle row
---------------------------------

Cause: the quiet idle row stood in signoff/pending under idle:spec:idle_quiet_repairs, but pending
keys name the configuration, and the idle bench's rows belong to signoff/lane.toml. The key
matched nothing, so the row's miss failed the spec check of the whole run of c5714b8.

Fix: the key became lane:spec:idle_quiet_repairs, and the row left pending once the idle hold
met it at every corner (whole run of b40640d).
