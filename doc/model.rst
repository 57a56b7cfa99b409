Budget model
============

The budget model (``model/``) predicts the slice's eye, its data edges, the selects that the
pair controller settles on, the sampling instant and the margins, from block figures
measured at one corner. It is written in Python with numpy, and the logic and the C training
code run against its cycle face. Its time axis starts at the first transmitted bit, with the
channel's pure delay left out as in the lane. The lane's lead-in is a whole number of UI, so
instants taken modulo one UI are the same in both.

Voltage
-------

The CTLE output is built by superposing the measured pulse response ``p(t)`` on the
transmitted symbols (+1 and -1 for PRBS7 from state 1111111, 0 for the idle line)::

    v(t) = ctle_baseline + sum over n of s[n] p(t - n UI)

The PRBS eye is taken over the lane's own bits (21 to 142 of the sequence the lane sends),
on the pulse's time grid, by the same rule as the lane's eye measurement. Its height is the
largest difference between the lowest one and the highest zero, and its widths are the open
spans around that delay where the difference exceeds 0 and 26 mV. The 26 mV span is the
plus and minus 13 mV eye that the sampler needs. The worst-case eye is the peak-distortion
eye of the same pulse, in which every cursor other than the main one closes the eye by its
magnitude.

Data edges
----------

The limiter is AC-coupled, so its trip level follows the CTLE output through a low-pass of
time constant ``time_constant`` (about 8.6 ns at tt, some 70 bits). After bit n the level is::

    level[n] = keep level[n-1] + (1 - keep) s[n] A / UI,   keep = exp(-UI / time_constant)

where ``A`` is the area of the pulse response. The line is idle before the first bit, so the
level starts at zero. PRBS7 from state 1111111 starts with 19 zeros in its first 24 bits, which
at tt pulls the level to 15 mV below zero by bit 23 and moves rising edges up to 5 ps earlier
and falling edges later. With the pattern repeated, the level wanders from -6.5 to +11.9 mV at
tt. A data edge is the first crossing of the level in force after the bit before the change,
found between the centres of the two bits that differ. It is solved once for each local pattern
at a level of zero and then moved by the level over the slope there. Its time at the aligners
adds ``delay_rise`` for the rising aligner (din rising) or ``delay_fall`` for the falling one,
which is clocked by dinb rising. The model prints the spread of the rising and of the falling
edges over the pattern repeated for ever, modulo one UI.

Selects
-------

Each aligner's first column samples the eight phases at its own data edge. Flop k reads 1
when phase k has risen within the last half UI before the edge less ``decision`` (or
``decision_fall`` for the falling aligner), because the phases are taken to be high for
exactly half a UI. Both second columns are retimed on rising din, so at each rising edge the
controller sees the rising column captured at the rising edge before and the falling column
captured at the falling edge between them.

At every rising din edge the pair controller applies the following rule, on the wants of the
interval that ends at that edge:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - clause
     - rule
   * - taps
     - The early tap is the second-column bit at the pointer and the late tap the bit one
       phase later.
   * - want
     - Late high wants up. Early and late both low want down. Early high and late low want
       nothing.
   * - filter
     - A pointer moves only when the same want was seen at the edge before. The filter is
       not cleared by a move.
   * - rising pointer
     - Its move is refused only where it would leave the falling pointer three steps away.
   * - push
     - Where the rising move is refused, the falling pointer is moved one step towards it,
       whatever the falling aligner wants. A refused falling move pushes nothing.
   * - together
     - Where both want the same direction, both move.
   * - falling pointer alone
     - It moves when that keeps the separation within two steps and the rising aligner does
       not want the opposite direction.
   * - load
     - Load holds both pointers at their presets and clears the wants, so the first move
       after release comes at the second rising edge.
   * - detect
     - While the model's signal detect is low, a rising edge clears the wants and moves
       neither pointer, as the pair controller does, so the first move after the detect
       asserts needs two agreeing wants.
   * - rotation
     - The upper three bits of the phase offset rotate both pointers. The lowest bit
       advances the rotated select that is earlier (the falling one when they are equal).

A pointer change is taken to reach the composed clock one UI after its update edge.

Sampling instant and margins
----------------------------

The sampler decides at::

    phase0 + m UI/8 + latency + (e[d] - e[d_loaded]) UI + aperture_delay

where ``m`` is the circular mean of the two rotated selects, ``d`` their separation in steps,
``d_loaded`` the separation of the selects in the loaded run, ``e`` the interpolator's phase
error for held selects 0, 1 and 2 steps apart, and ``aperture_delay`` the centre of the
sampler's aperture after its clock edge. The loaded run's latency already holds the error at
its own separation, so only the difference is added. Every sampling edge is the edge of the
present selects nearest one UI after the last, so a select move shifts the clock and never
adds or drops an edge.

The sampling margin is the smallest distance, over the 127 checked bits, from a sampling edge
to the nearer boundary of the plus and minus 13 mV eye. The instant is the mean of those edges,
taken modulo one UI about their circular mean, against the middle of the same eye. That middle,
not the delay of the eye's greatest height, is the reference: the CTLE output's eye is flat on
top and leans, so its greatest height lies 15 to 26 ps before the middle at tt and ss_hot
(lane bench at d5a88a7, model and schematic), and an instant at the middle gives the largest
margin. The lane bench prints the same figures for the transistor lane and the distance between
the two instants (instant_agreement_ui), both on the axis of the first transmitted bit.

The timing margin at 1e-12 takes the sampler aperture and 7.03 times 1 ps of rms random jitter
from the sampling margin. The drift after training is the change of the sampling instant
when the codes trained on one figures file are run on another, for example the same corner at
the other end of the temperature range. The latency change between the two files is printed beside it.

Block figures
-------------

One JSON file a corner holds the block figures in SI units. ``model/figures.py`` loads it, and
a missing, non-numeric or non-finite figure, a list of the wrong length or a figure of the
wrong sign stops the model with a message that names the figure.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - figure
     - unit
     - meaning and constraint
   * - corner, vdd, temp, wire_scale, ui
     - V, C, s
     - corner of the runs, with vdd, wire_scale and ui positive
   * - pulse.dt, pulse.t0, pulse.v
     - s, V
     - differential CTLE output for one transmitted bit, (isolated one less all zeros)/2,
       sampled every dt from t0 after the bit's start, with dt positive, at least one
       positive sample, and the eye closed again before the record ends
   * - ctle_baseline
     - V
     - differential CTLE output with the line idle
   * - ctle_short_pass
     - 1
     - part of a live line's differential swing at the CTLE input that remains with cal_en
       asserted, the lesser of two ac runs at 1 and 4 GHz (above 0, at most 1)
   * - limiter.delay_rise, limiter.delay_fall
     - s
     - CTLE-output crossing to din rising mid-rail (rising data) and to dinb rising mid-rail
       (falling data), from the loaded run (positive)
   * - limiter.time_constant
     - s
     - time constant of the trip level, fitted to the din and dinb edges of the limiter driven
       by the model's own CTLE output for the lane's first 136 bits (positive)
   * - path.phase0
     - s
     - upward mid-rail crossing of phase 0, taken modulo one UI (phase k crosses k eighths of
       a UI later)
   * - path.decision, path.decision_fall
     - s
     - data-line crossing less the phase crossing at which a first-column flop reads 1 half
       the time, for the rising aligner (din rising) and the falling one (dinb rising)
   * - path.latency
     - s
     - sampling-clock rising edge at the sampler less the mean of the two rotated phase
       crossings, from the loaded run at phase offset 0 (positive)
   * - path.selects
     - steps
     - pointers (rising, falling) of the loaded run, 0 to 7
   * - clock.duty_pct
     - percent
     - sampling-clock duty cycle, between 0 and 100
   * - clock.phase_error_ui
     - UI
     - change of the clock delay for held selects 0, 1 and 2 steps apart, positive when later
   * - sampler.offset, sampler.trim_step
     - V
     - untrimmed input-referred offset of CTLE and sampler, and the trim step (not zero)
   * - sampler.trim_codes, sampler.trim_offset
     - V
     - codes -32 to 31 in order, and the input-referred offset at each with cal_en asserted
   * - sampler.aperture, sampler.sensitivity
     - s, V
     - width of the aperture (10% to 90% of the sampling function) and the least input
       decided, both not negative
   * - sampler.aperture_delay
     - s
     - centre of the aperture less the clock's mid-rail crossing
   * - term_cal.codes, term_cal.cmp, term_cal.cmp_swapped, term_cal.r_diff
     - ohm
     - codes 0 to 31 in order, comparator output (0 or 1) at each code with swap low and high,
       and the differential resistance (positive)
   * - energy.pj_per_bit
     - pJ
     - lane energy per bit (positive)

An input-referred offset is the differential CTLE output, above its idle baseline, at which
the sampler's decision flips. The sampler decides 1 when the CTLE output above its baseline
exceeds the offset at the present trim code. With cal_en asserted the signal is scaled by
ctle_short_pass, because the short is a transistor beside the termination. On an idle line the
signal is then zero, so the decision is 1 exactly when the trimmed offset is negative. The offset bench prints the
opposite sign (its raw and residual figures are the negated flip points).

Cycle face
----------

``model.cycle.Slice`` is the model that the logic's bench and the training code step, one
call per clk2g cycle.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - call
     - result
   * - ``Slice(figures, line="prbs")``
     - a slice at power-up, both pointers at 0
   * - ``slice.comparator(term_code, swap)``
     - the term_cal comparator output for that code and swap
   * - ``slice.step(controls)``
     - the next four decisions, oldest first
   * - ``slice.selects()``
     - the pointers (rising, falling) after the last step
   * - ``slice.line``
     - ``"prbs"`` or ``"idle"``, and can change between steps

The controls are cal_en (0 or 1), offset_trim (-32 to 31), phase_offset (0 to 15),
align_load (0 or 1), preset_rising and preset_falling (0 to 7). With cal_en asserted the CTLE
input is shorted, and the line's signal at the sampler and at the detect is scaled by
ctle_short_pass, so a live line still reads as live and its decisions follow the data. The din
edges are taken at their open-line instants. The signal detect is a peak-hold envelope of the
sampled signal with the thresholds of ``model/detect.py``. The transmitter's PRBS7 generator
runs from the first bit whether or not the line is idle, and each new bit is sent as the line stands when it is generated. A step with the
line carrying PRBS7 and the rotated selects more than two steps apart stops with an error,
because the interpolator has no figure there and the transistors lose clock edges (the design
review, R1). The slice is deterministic.

Model bench
-----------

``python3 model/budget.py FIGURES.json`` runs the lane's sequence on the model with the
codes of the figures' corner in tests/cases/lane_codes.toml. Load is held for the first
0.5 ns, the selects settle for 16 bits and 127 bits are checked. Each code can be given on
the command line instead, ``--sweep`` adds the sampling margin at every phase offset, and
``--trained OTHER.json`` adds the drift from the figures the codes were trained on.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - output
     - meaning
   * - eye_height_mv, eye_width_ui, eye_width_13mv_ui
     - PRBS eye at the CTLE output over the lane's bits
   * - worst_height_mv, worst_width_ui, worst_width_13mv_ui
     - peak-distortion eye
   * - din_rising_spread_ui, din_falling_spread_ui
     - spread of the din edges over the pattern
   * - select_rising, select_falling
     - pointers at the end of the run, to compare with the lane's
   * - sampling_phase_ui, sampling_phase_spread_ui
     - mean sampling edge from the eye's best delay over the checked bits, and its spread
   * - sampling_margin_ui
     - margin to the plus and minus 13 mV eye
   * - instant_ui, instant_offset_ui
     - mean sampling instant over the checked bits from the middle of the plus and minus 13 mV
       eye, as a distance and with its sign (positive is late)
   * - instant_ps
     - that instant modulo one UI, from the start of the first transmitted bit
   * - timing_margin_ui
     - margin at 1e-12 with 1 ps rms random jitter and the aperture taken off
   * - errors, checked_bits
     - the model's own decisions against the sent bits

Limits
------

The model is noiseless apart from the stated random jitter, and its margins and rates are
estimates. The pulse response is taken to be linear, so the CTLE's compression at large swing
is not modelled. Neither are the sampler's kickback and the CTLE's common-mode motion, which
the single-ended limiter halves see. Against a 6 ns cut of the tt lane, the model's din edges
came 0.8 ps and its dinb edges 3.5 ps late on average, so its pointers sit a fraction of a step
later than the lane's and visit one more value. The pair controller makes no move until both
columns hold a data edge, whereas the lane releases load at 2.0 ns, after two rising din edges,
so its first updates act on captures of the limiter's first edges after the pattern's opening run
of zeros. The phases are
taken to have 50% duty, and select handover is taken as one UI. A change of the line between
idle and PRBS7 takes effect at the first bit that the transmitter has not yet generated, which
is a few bits ahead of the sampler.
