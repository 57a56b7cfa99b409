Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from
the requirements and the plan alone. Each finding below was shown with a failing case, and
the plan was changed for each. A second reading of the plan added S1 to S4, which were
entered here after the shortest simulation that would show each, where one could be run.
Each "met" or "open" below is the outcome of the whole ``signoff run signoff/lane.toml``
whose lane figures README.md gives, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - An isolated 1 after a run of zeros spreads the rising and falling crossings by
       up to 0.55 UI, so the two selects can end up four steps apart, the interpolator
       inputs are in antiphase and the sampling clock loses edges.
     - serious
     - A select move that would put the two pointers more than two steps apart is not
       taken.
     - aligner_bound bench (separation never above 2), which still reaches 3 steps for an
       instant at every corner and is listed as open; clock bench at 0, 1 and 2 steps, met
   * - R2
     - A select that changes asynchronously to the phases cuts a runt pulse into the
       composed clock; a two-step move has no safe window.
     - serious
     - Each select bit passes a latch that is transparent only while its own phase is
       high, and the pointer moves one step per update.
     - aligner_step bench (one rising edge per UI with the select stepped across a
       phase period), which still loses one edge at tt and ff_cold and is listed as open
   * - R3
     - A fixed tail current into a load resistor with 20% spread moves the CTLE output
       common mode 88 mV below the limiter's trip point at ss.
     - serious
     - CTLE tail current is a reference voltage across an on-chip resistor of the load's
       kind, so I times R holds; the limiter is AC coupled and self-biased.
     - frontend_op bench at all four corners (common mode rows, limiter toggles), met;
       lane at every corner, met
   * - R4
     - CMOS input edges of 3 ps into an interpolator with a 1.5 ps output time
       constant give a staircase instead of an average.
     - serious
     - The interpolator shapes its inputs to edges of about two phase steps.
     - clock bench phase and duty rows, all corners, met
   * - R5
     - Selects that follow the latest edge pass data-dependent jitter into the
       sampling instant.
     - serious
     - One step per update, and only when two edges of the same kind agree.
     - lane at every corner; the budget model with the select logic is not built yet
   * - R6
     - Timing and voltage budgets each spend the whole eye.
     - serious
     - One budget from the eye width at plus and minus 13 mV.
     - lane prints eye_width_13mv_ui; the model is not built yet
   * - R7
     - A 20% margin agreement is finer than one aligner step at small margins.
     - serious
     - Filtered selects, a wide margin by design, and the lane prints its selects.
     - lane prints its selects; the model and the agreement rows are not built yet
   * - R8
     - Offset calibration with data present or with no clock ends anywhere.
     - serious
     - Calibration needs an idle line and selects held by the ALIGN override.
     - not built yet (logic); the aligner's load input holds the selects
   * - R9
     - Rotating both selects moves their mean a full step.
     - moderate
     - A 4-bit offset whose lowest bit rotates one select only.
     - aligner rotator in the lane; the logic's sweep is not built yet
   * - R10
     - The first flop column has under one UI to resolve for an isolated 1.
     - moderate
     - First-column flops sized for a 56 ps din pulse at ss.
     - aligner_flop bench at every corner, met
   * - R11
     - A clock bench without the gating and merge misses about 6 points of duty.
     - moderate
     - The clock bench drives the real gating, merge, interpolator and converter with
       the sampler, divider and wire as load.
     - clock bench, met at every corner
   * - S1
     - With the rising pointer at 1, the falling at 7 and the data edges at phases 3
       and 5, both moves break the bound and are refused for ever.
     - serious
     - In the falling aligner a move that the bound refuses becomes a step towards the
       rising pointer.
     - aligner_bound bench, deadlock start, which releases at ss_hot, ss_cold and
       ff_cold but not at tt, and is listed as open
   * - S2
     - A step to the earlier phase deselects the old phase at once while the new latch
       is still closed, so the composed clock misses a low pulse.
     - serious
     - Make before break: the old select is held until the new phase's latch has taken
       its select.
     - aligner_step bench, steps down, listed as open with R2
   * - S3
     - An idle line gives all-zero decisions, which a PRBS7 checker seeded from the
       received bits accepts, so training passes without data.
     - serious
     - Seven consecutive zeros count as loss of sync and a failed offset; the sweep
       waits for nonzero PRBS7 with a flagged time-out.
     - not built yet (logic); listed in signoff/pending
   * - S4
     - Rotating the later select by the lowest offset bit puts the interpolator inputs
       three steps apart.
     - serious
     - The lowest bit advances whichever rotated select is earlier, the falling one if
       they are equal.
     - built into the aligner's rotator but not yet simulated; a clock bench case with an
       odd offset is listed as not built
