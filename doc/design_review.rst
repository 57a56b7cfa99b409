Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from
the requirements and the plan alone. Each finding below was shown with a failing case, and
the plan was changed for each. A second reading of the plan added S1 to S4, which were
entered here after the shortest simulation that would show each, where one could be run.
M1 was found later on the netlist, over mismatch draws of the front end.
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
     - aligner_bound bench at every corner (separation never above 2), met; clock bench at
       0, 1 and 2 steps, met
   * - R2
     - A select that changes asynchronously to the phases cuts a runt pulse into the
       composed clock; a two-step move has no safe window.
     - serious
     - Each select bit passes a latch that is transparent only while its own phase is
       high, and the pointer moves one step per update.
     - aligner_step bench at every corner (one rising edge per UI with the select stepped
       across a phase period), met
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
     - lane and model print the eye width at plus and minus 13 mV; lane_sampling_margin row
       (0.25 UI) on the lane at every corner
   * - R7
     - A 20% margin agreement is finer than one aligner step at small margins.
     - serious
     - Filtered selects, a wide margin by design, and the lane prints its selects.
     - lane bench prints its selects beside the model's; eye_agreement (4.3 to 7.1%, met) and
       margin_agreement (open at ss_cold, 37.2%) rows at every corner
   * - R8
     - Offset calibration with data present or with no clock ends anywhere.
     - serious
     - Calibration needs an idle line and selects held by the ALIGN override.
     - logic bench: cold training at four corners' figures (offset calibration with an idle
       line and held selects), offsets above and below the trim range end with
       offset_timeout; C training cases on the model bench at every corner
   * - R9
     - Rotating both selects moves their mean a full step.
     - moderate
     - A 4-bit offset whose lowest bit advances one select only (see S4).
     - logic bench phase sweep over 16 codes at four corners' figures; model margin against
       the offset code (model/budget.py --sweep)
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
     - Where the bound refuses a rising move, the pair controller pushes the falling
       pointer one step towards it.
     - aligner_bound bench, deadlock start, releases at every corner, met
   * - S2
     - A step to the earlier phase deselects the old phase at once while the new latch
       is still closed, so the composed clock misses a low pulse.
     - serious
     - Make before break: the old select is held until the new phase's latch has taken
       its select.
     - aligner_step bench, steps down, met at every corner
   * - S3
     - An idle line gives all-zero decisions, which a PRBS7 checker seeded from the
       received bits accepts, so training passes without data.
     - serious
     - Seven consecutive zeros count as loss of sync and a failed offset; the sweep
       waits for nonzero PRBS7 with a flagged time-out.
     - logic bench cases idle_line_sweep (idle line reading zeros, and reading ones): the
       sweep ends with its sync time-out and never locks; logic fault
       checker_without_zero_rule
   * - S4
     - Rotating the later select by the lowest offset bit puts the interpolator inputs
       three steps apart.
     - serious
     - The lowest bit advances whichever rotated select is earlier, the falling one if
       they are equal.
     - clock bench cases with the lowest bit set and the pair two apart (interpolator
       inputs one step apart), met at every corner; aligner_bound at offset 0101
       (inputs at most 2.2 steps apart), met

The first whole lane was then reviewed by reading its netlists and rerunning its benches,
which gave R12 to R21, and a second reading of the revised plan gave R22 to R25. The aligner
was rebuilt for R12, R13, R22 and R23: two flop columns, one pair controller on rising din
for both aligners, and two select latches a phase.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R12
     - The separation bound was decided on a peer pointer that arrived about 100 ps after
       the peer's edge, so the separation reached three steps, the deadlock start did not
       release at tt, and the falling select toggled at the bound.
     - serious
     - One pair controller decides both moves on rising din from the second columns and
       both pointers, all registers of that clock, with a whole din period to settle. A
       refused rising move pushes the falling pointer towards it; a refused falling move
       pushes nothing, and opposite moves that would break the bound are not taken together.
     - aligner_bound at every corner: separation at most 2, deadlock start released, no
       select change once the pair sits at the bound (row aligner_bound_still), met
   * - R13
     - A select that moved while its own latch was open released itself before the new
       one was held, and a half-captured select cut a 32 ps pulse.
     - serious
     - Each select passes a latch open while its phase is low and one open while it and the
       phase before are high. The old select is let go through its own first latch once a
       latch holds the rotated select.
     - aligner_step at every corner: no missing or extra edge, narrowest pulse 40 ps or
       more. The lane at ss_cold then lost edges: the old latch's hold term fell with its own
       select before taken fell, and the slow rotated select let the release in (Design
       failures). A latch now holds while none of the other seven is held (aligner_handover);
       lane at every corner
   * - R14
     - The sampling instant is set by an uncompensated clock-path latency.
     - serious
     - Training on the model at each corner: the lane bench measures the blocks, trains the
       logic and the C code on the model, and runs the lane from the codes found.
     - lane_sampling_margin (0.25 UI) and margin_agreement at every corner, met in the whole
       run of 97d1f09: margins of 0.251 to 0.318 UI and margin agreement of 2.7 to 17.1%, after
       the model's data edges took the limiter's coupled trip level and training reported the
       selects seen most often after lock (Design failures)
   * - R15
     - The lane cost about 65 CPU minutes a corner.
     - serious
     - KLU, a 3 ps maximum step and a charge tolerance of 0.1 fC, bench phases without
       breakpoints, the channel's pure delay left out, and smaller aligners. Trapezoidal
       integration stops as the sampler decides, because the latch regenerates within one
       step, so the lane integrates with gear at 3 ps and retries at 2 ps.
     - lane_cpu_s printed by the lane bench at every corner
   * - R16
     - CTLE boost spread and gain above Nyquist.
     - moderate
     - Lower zero (about 0.9 GHz), an output pole at 7 to 10 GHz and a 2-bit degeneration
       capacitor trim (ctle_trim register).
     - ctle_ac boost band and gain above 4 GHz rows and ctle_compression rows at every corner;
       the crossed corners miss the boost band and stage peaking (runs/crossings.txt,
       signoff/pending)
   * - R17
     - The bias loop holds I times R only to -12%.
     - moderate
     - The copy's drain voltage matched to the reference.
     - frontend_op I times R row at every corner
   * - R18
     - The termination trim is lopsided at ff_cold.
     - moderate
     - Fixed legs and segments rescaled so code 16 gives 100 ohm at tt and both ends reach 25%
       beyond; 15 pF on the centre tap.
     - termination bench (calibration by the logic on term_cal, then DC and return loss on
       transistors) at every corner; the crossed corners (runs/crossings.txt)
   * - R19
     - The lane needs 10 Mohm shunts and 100 pS of gmin for its operating point.
     - moderate
     - The divider takes a reset from load, the converter has a DC path to each first-stage
       gate, and the lane runs with the default gmin. The aligners' dynamic nodes still have
       no DC state, so the lane keeps 1 Gohm shunts and the clock bench 10 Mohm.
     - demux_check reset rows; lane deck at every corner (signoff/pending: lane_shunts)
   * - R20
     - Sampler kickback, untested trim steps, demux p1 sizing.
     - moderate
     - Kickback measured at the next decision, the trim step at all 63 code pairs, p1 sized
       like p3.
     - sampler_kickback and sampler_char rows at every corner; demux_timing setup and hold
       margins of every flop that crosses a phase at every corner
   * - R21
     - make lane and make check fail on a fresh machine with an empty HOME.
     - moderate
     - The Makefile installs the Python packages for both; tests and benches take the
       models from $PDK_ROOT.
     - .ci/run on a clean clone
   * - R22
     - An odd offset can put the interpolator inputs three steps apart.
     - serious
     - The pair controller advances the earlier rotated select for the lowest offset bit,
       the falling one when they are equal, so the rotated selects are never farther apart
       than the pointers.
     - clock bench cases with the lowest bit set and the pair two apart, aligner_bound at
       offset 0101, met
   * - R23
     - The release could arrive in the closing window and cut a runt.
     - serious
     - The release enters through the old select's first latch and acts in its next window.
     - aligner_step at every corner, met
   * - R24
     - Centring needs a model error budget.
     - serious
     - The model takes its latency from one loaded run of limiter, aligners and clock path
       at each corner (the model bench's block stage).
     - lane_sampling_margin and margin_agreement at every corner, met in the whole run of
       97d1f09 (see R14)
   * - R25
     - CPU and CI budgets did not add up.
     - serious
     - Budgets by part; see README.md for the counts and the CI time of the last whole run.
     - lane_cpu_s at every corner and the CI time: open, 1664 to 2467 CPU s a lane and 65
       minutes (334 CPU minutes) of CI in the whole .ci/run of 1b95796 (signoff/pending)
   * - R26
     - Offset calibration cannot finish on the transistors: load also held the demultiplexer's
       divider, so clk2g stood still in OFFSET and no word reached the logic, while the model
       and the C harness kept delivering nibbles.
     - serious
     - The demultiplexer has its own reset pin from the logic (demux_reset), released one
       cycle after the logic's reset and held again only by CTRL.demux_hold; load holds the
       pointers only. The C harness stops clk2g and the model delivers no nibble while the
       pin is high.
     - calibration bench at every corner (nibbles delivered with cal_en and load high on an
       idle line, and opposite decisions at trim codes -32 and +31), met in the whole run of
       1484c34, with the fault demux_reset_on_load; logic bench case demux_held, met
   * - R27
     - Pointers start and stay illegal without load.
     - serious
     - Load is held from reset until the select release on every start path, a start with
       both overrides included. A domino check in the pair controller, judged while the
       pointer masters are open, finds an empty pointer or two neighbouring bits set; a flop
       takes it at rising din and loads both presets for one update period. A pattern whose
       set bits are all apart (such as 0 and 4) comes only from power-up and is left to load.
     - logic bench case start_overridden, met; pointer_start bench at every corner (empty
       and two-hot starts: din edges until both are one-hot, at most 4), met in the whole
       .ci/run of 47a81a0; pointer_repairs_in_lock (no repair in aligner_bound), met
   * - R31
     - Load that needs a din edge cannot act on an idle line.
     - serious
     - Load opens both latches of the pointer register, so the presets reach the pointers
       with no din edge, and it wins over every hold.
     - calibration bench at every corner: both pointers forced two-hot, one-hot at their
       presets once load returns, with no din edge, met in the whole run of 1484c34
   * - R32
     - A repair by preset can jump past the separation bound.
     - moderate
     - The repair loads both presets together, and the preset register holds two 3-bit
       indices, reset to 0 and 0, and refuses a write of a pair more than two steps apart
       (ALIGN.preset_refused), so a repair always leaves a legal pair.
     - logic bench case preset_pair_refused, met; pointer_start case of a split falling
       pointer beside a locked rising one: separation at most 2 once the repair lets go, and
       no composed-clock edge lost or added, met in the whole .ci/run of 47a81a0
   * - R28
     - An idle line leaves din at mid-rail and the aligners free.
     - moderate
     - signal_detect on the CTLE outputs asserts detect while the line carries data and
       releases it on an idle line, with hysteresis. While detect is low the pair controller
       clears the stored wants, so both aligners stay and the first move after data returns
       needs two agreeing wants. 15 Mohm pulls on the limiter's first-stage gates give din
       low and dinb high on an idle line.
     - idle bench at every corner (seeded noise edges on din while detect is low: no pointer
       move, relock within 16 UI), and the signal_detect bench (levels and times), met in the
       whole .ci/run of 47a81a0
   * - R29
     - The second flop column adds no resolution.
     - moderate
     - The second column's master regenerates while din is high, after the first column's
       slave has closed, and the first column's keeper loop is on slvt devices.
     - aligner_flop and aligner_retime benches at every corner (time constant, window and
       settling), met in the whole .ci/run of 47a81a0; pointer_mtbf (below)
   * - R30
     - The pointer register's master could still be open as its slave opened.
     - moderate
     - The master shuts on updateb and opens on a two-gate chain after it; the slave opens
       only once the master is shut, and shuts before the master opens again. Load or a
       repair still opens both latches. The master's inverter trips near 0.25 V, under the
       multiplexer's weak high.
     - aligner_bound at wire_scale 2 at ss_hot and ss_cold with the pointers probed:
       separation at most 2, deadlock start released, no pointer empty (schematic, commit
       3359593); the lane at wire_scale 2 at both slow corners on 47a81a0: no error in 127
       bits, ss_cold sampling margin 0.1875 UI, open (signoff/pending, wire2x_lane)
   * - R33
     - The signal detect never reached the sequencer.
     - serious
     - The detect is synchronised into the logic, read in STATUS.signal_detect and by the
       sequencer. OFFSET raises cal_en only after 64 cycles of idle line (IDLE_WAIT), and a
       live line ends the stage with STATUS.offset_line_live. The model and the C harness
       give the detect as the block does.
     - logic bench cases soft_reset_on_live_line and detect_during_search, met, with the
       fault detect_not_at_sequencer caught; training case offset_on_live_line, met
   * - R34
     - The MTBF row was not well posed.
     - serious
     - The MTBF is per lane at the PRBS7 update rate, with the arrival density from the
       model's edges with 1 ps rms jitter at the worst phase, both columns' regeneration up
       to their slaves' closing counted, at ss_hot and ss_cold with doubled wire loads.
     - pointer_mtbf (at least 10 years), met in the whole .ci/run of 47a81a0
   * - R35
     - The CPU table did not add up.
     - serious
     - Every bench prints its CPU seconds, and README gives each job's measured cost beside
       its budget from a whole run. The lane keeps its measured cost until a setting reaches
       15 minutes.
     - README's cost table from the whole .ci/run of 1b95796: 334 CPU minutes against about
       175, open (signoff/pending, ci_time and lane_cpu_time)
   * - M1
     - Ordinary mismatch draws moved the bias replica's input level and crushed the first
       CTLE stage (ss_cold eye 1.2 mVppd).
     - serious
     - Level from a divider of the termination's ratio; matching devices four times larger.
     - frontend_mismatch rows over 50 draws, met

With every wire load doubled, the lane of the trained slice failed at both slow corners in the
demultiplexer's divider, which divided by five at ss_hot and slipped at ss_cold while the sampling
clock kept every edge. The local clock complement was too slow for its sixteen pass gates, and the
first counter flop took its data from a weakly held node of the second. Both were sized up
(doc/failures.rst, divider slip with doubled wire loads), and the rows divider_short_period_slips
and divider_short_period_checked hold the divider on a 100 ps clock at wire_scale 2 at ss_hot and
ss_cold, met in the whole run of 1484c34. The doubled-wire lane then received all 127 bits with no
error at both corners; its ss_cold sampling margin of 0.239 UI stays open (signoff/pending,
wire2x_lane).

Review of the pointer repair, signal detect and idle line
---------------------------------------------------------

A later review read the pointer repair, the signal detect, the limiter's idle pulls and their
benches. Each "met" below names the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R36
     - A quiet idle line leaves a stale pointer check, and a repair fires when data returns.
     - serious
     - While detect is low a plvt device holds the check precharged and an nlvt device clears
       the repair flop's output, so a quiet idle leaves no judgement behind and the first
       repair after detect comes from a check taken on data. The lane bench now releases load
       into live data, as the logic does, because the lane's margin at ss_cold had rested on a
       repair fired by the check's operating-point level (Design failures, lane released into
       live data).
     - idle bench quiet case at every corner (din at the limiter's own idle output, check and
       repair flop started at their leaked levels, presets two steps from the lock): repairs
       on return 0 and relock within 16 UI, met at 4 corners (signoff sim, schematic); the
       pair controller of d5a88a7 fired one repair at tt and at ss_cold
   * - R37
     - A pointer repair in lock can bring the next composed-clock edge 47 to 62 ps early, a
       period of 62.5 to 78 ps, and the divider was shown only on a 100 ps clock.
     - moderate
     - The first counter flop's master reads a copy of bb from an inverter on b, so it no
       longer loads the second flop's slave node, and the counter's pass gates and master
       output inverters are larger. The divider holds its count on a steady 62.5 ps clock.
     - divider_period with a second demultiplexer and sampler on a 62.5 ps clock, at every
       corner and with wire_scale 2 at every corner: 0 slips in 15 clk2g periods, met
       (divider_repair_period rows, signoff sim at d4c4478, schematic); demux_check,
       demux_timing and the clock rows at every corner, and the model bench at ss_cold,
       met on the same commit
   * - R38
     - The model set its signal to zero under cal_en, where the transistor short (about
       1.2 kohm across the 100 ohm termination) leaves most of a live line at the CTLE
       input, so data that started during the offset search was flagged only on the
       transistors.
     - minor
     - The block stage measures the part of the line that the short leaves
       (ctle_short_pass, the lesser of ac runs at 1 and 4 GHz: 0.953 at tt, 0.964 at ss_hot,
       0.971 at ss_cold and 0.935 at ff_cold, schematic, make figures at 3357b35), and the
       model scales its signal under cal_en by it, at the sampler and at the detect.
     - training case data_during_search (offset_line_live, with the model's detect high
       under cal_en), met at the four corners in the model bench of make figures at 3357b35
       and by ``python3 sw/train.py`` at 5219a2d; logic bench case data_during_search, met
       (cbc2600)
   * - R39
     - In OFFSET the wait for an idle line and the search shared one time-out, so a line
       that went idle late ended with offset_timeout.
     - minor
     - The sequencer restarts the time-out when the search starts.
     - logic bench case late_idle_in_offset (search from cycle 1005 to 1111 of the stage
       against a TIMEOUT of 1024, then lock), met (cbc2600)
   * - R40
     - A detect high shorter than one clk period could fall between two synchroniser
       samples.
     - minor
     - The detect sets a catch flop asynchronously, ahead of the synchroniser, and the flop
       is cleared on clk once the synchroniser has passed it on. The flow constraints cut the
       paths from signal_detect, which only sets that flop.
     - logic bench case short_detect_in_search (1.2 ns between two clk edges), met
       (cbc2600); reset test, met (cbc2600); flow bench (setup slack 0.0302 ns, hold slack
       0.022 ns, no violation) on the tree of ad7923d, met
   * - R41
     - The detect's assert level was held to 60 mVppd from the 80 mVppd design target, not
       to the swing of the specification's 40 mVppd eye.
     - minor
     - With the transmitter scaled until the CTLE-output eye is 40 mVppd, the CTLE output
       stands at a mean sampled level of 59.4 mVppd at ss_hot (105.9 mVppd sent, peak-to-peak
       80.6 mVppd) and 64.1 mVppd at ss_cold (93.1 mVppd sent), from frontend_eye with
       --swing at 6365012 (schematic, runs/eye40.txt). signal_detect_assert_level holds the
       smaller level, 59 mVppd, and the signal_detect bench runs with the lane's own mismatch
       draw. The detect circuit is unchanged.
     - signal_detect at every corner with the lane's draw: assert at 15.3 to 43.6 mVppd
       (ss_hot), release at 8.6 (ff_cold) to 29.2 mVppd, met (signoff sim at 7594810,
       schematic)
