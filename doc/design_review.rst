Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it by arithmetic and small
behavioural models. A second reading of the plan added cases S1 to S4. Each case below
held for the plan, and the plan was changed. No limit was eased.

The last column names the test or run that covers each case. Where that test needs a part
that is not built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Picking the range whose mid is nearest the target solves codes anywhere from 19 to 49.
       A part locked hot at ff near code 49 needs code 67 when cold, so the coarse code
       saturates and the loop slips every 50 to 60 cycles.
     - serious
     - Pick the range whose W_target/W_mid is nearest 0.95. Each range spans a period ratio of
       2.0 and ranges sit 1.34 apart, so solved codes land in 18 to 52 with 16.5% headroom
       each way.
     - Model ramp from both ends at every corner, finder run at the starting temperature, and
       a logic case at each window edge. The blocks bench ramps the model both ways at N = 12
       and 16 with the finder run at the starting temperature (model_ramp_slips,
       model_ramp_unlocks), and the logic bench's window_edges case locks 1% either side of
       a tie between two ranges.
   * - R2
     - Each corner is measured at one temperature, so the ramp's other end has no DCO table,
       and a probe ring's drift is not this DCO's.
     - serious
     - The blocks bench also measures the DCO at -40 and 125 C at each corner's process and
       supply, and the model interpolates in temperature.
     - The blocks bench measures every range's mid and the picked ranges' grid at -40 and
       125 C on transistors, prints the tables' temperatures, and the model's ramps
       interpolate between them (``model/plant.py``).
   * - R3
     - Count error, integer rounding and curvature add to 1.2 to 1.4 coarse steps after the
       finder.
     - serious
     - Round the solved code, load the remainder into the fine code as 16 + round(10.3 r), add
       the half-count correction only where the counter truncates, hold curvature to 0.45 step.
     - Finder against the closed form on synthetic linear and bowed tables, then on transistor
       tables. ``tests/test_finder.py`` runs the finder against the closed form on synthetic
       linear and bowed tables with counts off by one each way and targets at codes 18 and
       52. The blocks bench measures the codes the finder solves on transistors and prints
       the closed-form comparison (model_finder_steps).
   * - R4
     - A lock window on the filter output never closes because the output dithers over 5 to 7
       codes, and a slowly slipping loop passed the count test.
     - serious
     - Window on the integrator's integer part, no run over 16 equal decisions, window count
       within 1 of N/4 times 64, loss on a run over 4/Ki decisions.
     - Logic bench cases no_false_lock (starts 6 and 12 fine codes off both ways),
       drift_recentring (no loss at five recentrings) and pinned_loss, and the hand-worked
       cases of ``tests/test_tracking.py``.
       (lock detector). The settling measure of the loop bench already uses the integrator's
       integer part.
   * - R5
     - Whole-code integral steps without gears need 950 to 1550 cycles to acquire from one
       coarse step off.
     - serious
     - Gears after release, Ki of 1/2 for 150 cycles, 1/8 to cycle 300, then 1/16.
     - ``model/study.py`` acquisition from one coarse step both ways at N = 12 and 16 (worst 98
       cycles, loop model guide), and the gears checked cycle by cycle against the model in
       ``tests/test_rtl.py``.
   * - R6
     - At N = 12 a plain divide-by-3 has 1/3 or 2/3 duty, which leaves a 1.33 ns correct-sign
       region on one side and lets a 10-code start error run away.
     - serious
     - div34 gives 50% duty in both modes by retiming the divide-by-3 state on the falling edge.
     - div34 bench prints the duty at N = 12 and 16 (``bench/dividers.py``).
   * - R7
     - A whole-code proportional step limit-cycles near 31 MHz with 6 dB of peaking and 16 to 23
       ps of TIE.
     - moderate
     - A quarter-unit proportional element switched between bank_bias's levels, a first-order
       sigma-delta on the fine code, bandwidth measured at 5 ps peak modulation.
     - Model bandwidth from ``model/study.py`` (its measurement tested in
       ``tests/test_model.py``), the proportional step in the DCO tuning table
       (``bench/dco.py``), and TIE of the settling and ten-cycle runs (stretch rows).
   * - R8
     - One-fin coarse units give only 1.38 to 1.55 of period ratio per range.
     - serious
     - Coarse units of about 8 to 10 fins, fine units of about one fin, and a per-node
       capacitance table.
     - ``bench/dco.py`` prints each range's period ratio, and the DCO node capacitance guide
       keeps the table. The blocks bench prints each range's period ratio and holds the dco_low,
       dco_high, band_overlap and range_overlap rows.
   * - R9
     - A monitor that compares only in lock loses lock within 64 cycles of a 2% error and never
       flags a late onset.
     - serious
     - Arm the monitor at first lock, compare until restart or reset, hold the alarm until read.
     - monitor_latency row: the SystemVerilog monitor replayed under cocotb against the model,
       64 onsets over a window, both signs, N = 12 and 16 (blocks bench), and the logic
       bench's monitor case.
   * - R10
     - Without a hold, the first feedback edge after the finder lands anywhere in a prescaler
       period.
     - moderate
     - Both dividers take an active-low hold from the sequencer and are released on one
       reference edge.
     - Divider release bench (``bench/dividers.py``), the sequencer's release in
       ``tests/test_rtl.py``, and the settling and ten-cycle runs, which start from the released
       state. The transistor div34 holds its output high while held, where the settling run's
       behavioural divider holds it low, so the decision sampled at the release edge differs.
   * - R11
     - The drift tracker could step past coarse 0 or 63.
     - moderate
     - Block both moves at the limits and set a status bit.
     - Logic bench case coarse_limits, at coarse 63 and 0, and the hand-worked limit cases
       of ``tests/test_tracking.py``.
   * - R12
     - The prescaler and counter rates were below what range 3 reaches at ff and -40 C.
     - minor
     - The prescaler counts to 10 GHz at ff and -40 C, and manual codes above the fastest
       visited code are clamped.
     - Prescaler bench sweeps its highest working input frequency at each corner
       (``bench/dividers.py``). The clamp is checked by the logic bench's registers case and
       ``tests/test_rtl.py``.
   * - R13
     - With a weak latch the ring has a static state with out_p equal to out_n at every stage.
     - moderate
     - The enable holds stage 0's outputs opposite.
     - DCO start bench from the out_p = out_n state at range 3 (``bench/decks/dco_start.sp``),
       run at the three corners and both crossings.
   * - R14
     - About 2,000 instances at a 2 ps step cost 64 core-minutes a corner, and band edges at
       every code 430.
     - serious
     - One device per bank code line, band edges at the carries of bits 3 to 5 only, short
       oscillator runs from a saved state.
     - The loop bench prints its CPU time (loop_cpu_s), and the README records CI's time.
   * - R15
     - Ten cycles from preset codes show the preset's residual, not the lock's dither.
     - minor
     - TIE is also taken from the held lock of the settling run.
     - tie_stretch and tie_settled_stretch rows of the loop bench.
   * - S1
     - Splitting a transistor into parallel instances draws an independent offset for each, so
       four instances halve the specified 15 mV and the spacing row can pass on a failing
       design.
     - serious
     - Every schematic transistor is one instance of its whole fin count, so one offset applies
       to each transistor. The spacing budget is redone on that basis before the phase buffers
       are sized for spacing.
     - The phases bench draws one 15 mV offset per schematic transistor, 30 seeds at every
       corner.
   * - S2
     - Locked at Ki = 1/16, a 2% jump reverses the detector every 25 cycles. No run reaches 4/Ki
       and the integrator never pins, so lock stays asserted while the loop slips.
     - serious
     - Also declare loss of lock when a 64-cycle window count differs from N/4 times 64 by 2 or
       more. The locked count error is at most 1, so no false unlock is added.
     - Logic bench case loss_and_relock (a 2% DCO step, loss flagged, relock), and the
       fault_logic patch, which drops the window-count rule and fails that case.
   * - S3
     - The dividers' held state was undefined. Held low at count zero, the first feedback edge
       comes 2 ns after the reference edge, the edge of the correct-sign region, and the
       Ki = 1/2 gear then swings the integrator past its range.
     - serious
     - While held, the dividers sit in the state from which the first rising feedback edge
       comes exactly N DCO periods after the first DCO edge after release.
     - Divider release bench at each corner for both N (``bench/dividers.py``), and the model
       and settling run start from that phase.
   * - S4
     - With a quarter-unit proportional step, the Ki = 1/2 gear swings the integrator by about
       6 codes, and settling from V codes takes about 32 V^2 cycles, so a finder error near its
       limit misses the start-up budget.
     - serious
     - Gear the proportional path too, adding whole fine codes of the detector's sign during
       acquisition, then return to the quarter-unit element.
     - ``model/study.py`` acquisition from a full one-step finder error (without the geared
       term up to 3500 cycles, with it 98), and the acquisition term checked against the model
       in ``tests/test_rtl.py``.

Review of the first loop
------------------------

Once the first loop had locked on transistors at the three corners, it was read again
against the remaining rows, and the Python model was run on the measured step sizes. Cases
L1 to L6 came from that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - One 15 mV offset on the 3-fin first inverter of phase_buf moves an edge 1.17 ps on the
       ring's 35 ps edge, and each ring stage adds about 1.2 ps sigma, so adjacent spacing
       reaches about 5.4 ps worst of 30 seeds against 4 ps. The buffer bench drives each
       buffer from a pulse source and never sees the ring's own mismatch.
     - serious
     - A circuit change that keeps one offset per schematic transistor. The phase section
       now ties each phase to its complement with a cross-coupled latch of eight slvt fins,
       which averages a node's rise with its complement's fall. An AC-coupled self-biased
       first inverter and resistors between adjacent phases were run and not kept.
     - The phases bench (ring, eight phase buffers, their sampler loads, the latches and
       taps, 30 seeds, N = 12 and 16, every corner, doubled wire loads). The latch took the
       worst spacing at tt from 11.99 to 6.76 ps. The ring's fixed legs set most of what is
       left, so the row stays open at 7.22 ps (ss_hot, N = 12) with its three attempts in
       the failure notes. The nominal spacing row (the short phases_nominal bench) and the
       faults fault_layout and fault_circuit guard the section's symmetry.
   * - L2
     - The agreement figure (71%) compares the model with the settling run, whose oscillator
       is the model's own fit and whose filter is bit-matched, so dither cannot explain it.
     - serious
     - Built. The wrapper logs the loop's state each cycle, and the model starts from the
       step run's state one cycle before the step, on the wrapper's oscillator and delays
       with the run's own detector delay. The step is in the loop bench at every corner. A
       rerun of the step at the commit that read 71% read 20.4%, its run starting the step
       1/8 code below the model (failure notes, One reference step reads the dither state).
     - step_mismatch_pct at every corner in the loop bench (loop guide, Agreement with the
       model), the state tests in ``tests/test_loop_state.py`` and
       ``tests/test_loop_options.py``.
   * - L3
     - The sigma-delta dithers a 6.7 ps-a-cycle fine unit at the reference rate and p is
       registered, so held TIE stays at 30 to 33 ps in the model and gains alone cannot reach
       15 ps.
     - moderate (stretch)
     - Built. timbre_dither runs the fine code's sigma-delta on the prescaler clock and takes
       the reference domain's word through a toggle synchroniser, p follows the detector's
       output with no register, and the last gear takes Ki 1/32, gear 1 Ki 1/16 for 200
       cycles. The model, the logic bench's harness, both runs of the loop bench and the
       flow carry the prescaler clock.
     - The model's held TIE over sixteen lock fractions at each corner's table (Loop model,
       Deterministic jitter study) is 6.35 ps at worst with no slip on a 0.5% step. The
       tie_stretch and tie_settled_stretch rows stay missed at tt, with the attempts in the
       failure notes (Deterministic TIE stretch rows after the prescaler dither).
   * - L4
     - timbre_pi could move the integrator only through its load, which also clears the
       gear, fraction and accumulator, so each drift recentring restarted acquisition. The
       logic guide listed gains that put start-up near 2,033 cycles.
     - moderate
     - A recentring input that moves the integrator by exactly 640 (10 codes) and keeps
       fraction, accumulator and gear. The guide takes the model's gains (100 and 100 cycles,
       kf 2, 1, 0).
     - Logic bench case drift_recentring, the recentring cases of ``tests/test_tracking.py``,
       and the model's ramps in the blocks bench (model_ramp_slips, model_ramp_unlocks).
   * - L5
     - The settling deck passes the detector's output to the logic through an ideal
       multiplying source, loads the detector with pin capacitors, and clocks the logic from
       an ideal copy of the reference.
     - moderate
     - Built. early drives the logic through the bridge with no source between, loaded by
       the input stages of the kit cells the flow maps the sampling flop and the p gate to,
       and early_b by the same. The logic is clocked from ref_clk through a stand-in of the
       flow's clock tree in kit cells. The behavioural divider holds fb high as div34 does.
     - Settling runs at every corner in the loop bench, and the deck test in
       ``tests/test_settle.py`` that refuses a B, E, F, G or H element.
   * - L6
     - The frequency-estimation start-up was not in the landed loop: a Python helper picked
       the preset codes, no logic counted the prescaler, and the ten-cycle run never read
       count_fe.
     - serious
     - The finder logic solves the loop bench's preset codes from counts, and the ten-cycle
       run reads count_fe through the counter logic every cycle.
     - Loop bench at every corner: the finder logic's codes under Icarus (finder_loop row),
       and the counter's count errors in the ten-cycle run (counter_tran row).

Review of the layout stand-in
-----------------------------

Once every bench ran at the doubled wire loads of the layout stand-in, with 30 seeds on
the phases bench and the random jitter estimate in the blocks bench, the netlists,
benches, block guides and the logs of a CI run on a clean clone were read against the rows
still open. Cases M1 to M9 came from that reading, and their figures are that CI run's
(schematic, wires 2). A case still open names the later step that covers it: the
phase-spacing step, the deterministic-jitter and drift-headroom step, the model-agreement
step, or the flow and sign-off budget step, which is under way. A sentence marked
**Result of the CI run** gives the figures of the CI run on a clean clone of commit
56bcb5f, which the project overview records.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The worst adjacent spacing of 30 seeds is 6.7 to 7.2 ps at N = 12 and 4.7 to 5.3 ps
       at N = 16, over the 4 ps limit. At 3.0 GHz the ring sits in range 0, where the fixed
       leg alone drives each transition and spends much of it near threshold, so offsets on
       the fixed legs alone give up to 4.6 ps rms a spacing at N = 12, far above the plan's
       1.2 ps sigma a stage. The best of three phase-section attempts reached 6.3 ps.
     - serious
     - Open, covered by the phase-spacing step. The ring and phase section change together,
       by more conducting drive at the operating points, stronger coupling inside the ring,
       averaging of adjacent phases or more overdrive where each phase is sensed, and each
       technique is first judged on a breakdown by device group.
     - spacing and spacing_stretch rows of the phases bench, 30 seeds at every corner, both
       still missed and listed in ``signoff/pending``. The bench has no group-breakdown
       mode yet.
   * - M2
     - Sign-off took 61 to 72 minutes on 8 cores, against an aim of 30 and a hard ceiling
       of 120. fault_circuit_model reran the whole blocks bench at three corners, a sixth
       of the CPU, and the ten-cycle run's main ngspice run took 651 s at ss_hot under
       load, over the plan's 10 minutes a run. The flow and the step runs still to come
       would bring the run close to the ceiling, where nothing lands.
     - serious
     - Under way in the flow and sign-off budget step. Faults rerun only short benches,
       every bench prints its CPU time, and CI stays under 45 minutes with the flow. In this
       tree fault_circuit_model reruns the short finder bench (finder_short row) in place of
       the blocks bench, fault_layout and fault_circuit rerun phases_nominal, and
       fault_logic reruns the logic bench. The blocks bench prints cpu_total_s, the loop
       bench loop_cpu_s, and the finder, phases, phases_nominal, logic and flow benches
       cpu_s. **Result of the CI run:** 3215 s of wall time with the flow, over the 45
       minutes. The faults took 278 s, and the specification check 2888 s for 21,354 CPU
       seconds, 7.4 cores busy on average. The blocks and loop benches' cuts saved about 2%
       each. A later CI run of commit 8665b34, with the divider decks' double run removed,
       three phases seeds at once and the pick-end ramps added, took 3142 s (52.4 minutes,
       21,373 CPU s in its specification check). The five cuts measured that change a step
       or a count each lose resolution (failure notes), so the budget stands in
       signoff/pending as budget:ci_minutes after three recorded attempts.
     - CI wall time in the project overview (Set-up and running), with its CPU table by
       bench and corner.
   * - M3
     - The model runs on default code, release and count delays (150, 40 and 30 ps) where
       the specification asks for parameters from block simulations at the same corner. The
       code delay sets the loop's latency, so the held TIE, the bandwidth and the step
       response all rest on an assumed figure.
     - serious
     - Built. The blocks bench steps each bank's code line on transistors
       (bench/code_delay.py), measures the prescaler's hold setup and the count path, adds
       the logic's share from the routed flow, and writes every delay the model uses into
       its record. The model's step order changed so that it takes the measured hand-over,
       and gear 0 moved to Ki 1/4 and kf 4 so that every cold start locks on the measured
       delays.
     - Parameter table of the loop model guide (Timing of the codes) with the deck of each
       figure, the test that a blocks record leaves the model no default delay, and the
       agreement row.
   * - M4
     - At ff_cold with wires 1 the phases bench stopped on a timestep too small about 96 ps
       after the ring's enable, in the code search, through both retries, so the datasheet's
       margin table has no phase figures there. A bench that cannot start at a supported
       condition hides what its row would show.
     - moderate
     - Under way in the flow and sign-off budget step, with a start that holds the code
       lines until the supply settles or whatever the failure shows. In this tree the
       phases bench limits its step to 2 ps on the ff process, the step at which its own
       notes record the code search passing at ff_cold with wires 1. The failure notes keep
       the stop. **Result of the CI run:** at wires 2 the phases bench ran at every corner
       with the 2 ps step and met every row it met before (spacing_nominal 0.011, 0.098 and
       0.042 ps). In the wires-1 run of the margin table it started at ff_cold and read
       6.706 ps at N = 12, and at ss_hot it reached its 60-minute time-out after 10 of
       30 seeds, so that cell of the table stays empty.
     - Margin table of the datasheet (Margins with doubled wire loads) filled at both wire
       loads and three corners, written by ``make margins``.
   * - M5
     - The range plan puts the 3.0 GHz code in range 0 at tt and ff_cold, where one device a
       side drives each transition, and the DCO reaches 1.70 to 10.81 GHz at tt where the
       corners need a span of about 2.5 to 1. The reach beyond that is paid for in mismatch
       at the operating points.
     - moderate
     - Open, covered by the phase-spacing step as part of M1's first technique. Leg weights
       and range plan are chosen so that both operating points sit in ranges where most of
       the drive conducts.
     - Group breakdown of the phases bench at both codes, not built yet, and the dco_low,
       dco_high and range_overlap rows of the blocks bench at every corner.
   * - M6
     - model/corner.py and bench/monitor_run.py imported each other, so the model hung on
       a bench and could be neither read nor tested below it.
     - minor
     - The corner's model figures and the replay of the monitor into the RTL now sit in
       ``bench/monitor_run.py`` (figures), which the blocks bench calls. model/corner.py
       gives the model's part as functions that return figures and records (short_steps,
       ramp_step) and imports nothing from bench/. The held-lock measure settle_cycle moved
       from the benches' waveform measurements into model/settling.py, which the settling
       run imports from the model.
     - ``tests/test_layers.py`` parses every module under model/ and fails on any import
       from bench/ and on any module it cannot parse, and it passes on this tree. The monitor figures of the synthetic tt
       record read the same before and after the move (``bench/monitor_run.py --figures``,
       monitor_flag_cycles 102, monitor_false_alarms 0).
   * - M7
     - The ten-cycle transistor run starts from preset codes, and its phase error climbs
       from -0.5 to 21.7 ps over six cycles before p turns it, so tran_tie_pp_ps (13.5 to
       24.4 ps) shows the preset's residual and not the held lock's dither, as R15
       foresaw.
     - minor
     - Both TIE rows stay as they are. The analog top level guide (Results) says that the
       ten-cycle TIE shows the preset's residual and that the stretch row is better judged
       on the settling run's held lock, and the datasheet (Closed loop) names the settling
       run's figure as the TIE in held lock. The loop bench guide does not say so yet.
     - tie_settled_stretch row of the loop bench for the held lock, with tie_stretch kept.
   * - M8
     - At a gear change the lock detector takes the filter's new ki shift one cycle late,
       so for that cycle its run limit of 4/Ki belongs to the previous gear.
     - minor
     - Closed. timbre_pi gives the gear of the update it applies, and the lock detector
       takes that gear's ki shift, in the RTL and in the model.
     - The logic bench's gear_change case, which fails on the RTL before the change (the
       lock fell on the first update of gear 1 on a run of 9 that its limit of 32 allows),
       and the model test test_lock_detector_takes_the_gear_of_the_update.
   * - M9
     - The DCO drifts 21 to 26% between -40 and 125 C, where the plan counted on 15%. With
       2.27 to 2.89 of period ratio a range, the nearest-0.95 pick solves coarse 24 to 47.
       A part that solves coarse 24 hot at ss keeps 27% of headroom down to coarse 0 as it
       cools, against up to 26% of drift, a margin of about one point that only the fine
       span covers. The ramps start only from the codes solved at the three CI corners
       (coarse 32 to 45), never from either end of the pick.
     - moderate
     - Closed. The model ramps from both ends of the pick at N = 12 and 16, on tables
       scaled to the process point between the corners where the finder solves its highest
       code at -40 C or its lowest at 125 C, and the blocks bench measures the grids those
       ramps need. No ramp saturated the coarse code, so the range pick stays.
     - The project rows pick_ramp_slips, pick_ramp_unlocks, pick_coarse_high and
       pick_coarse_low of the blocks bench at every corner (Loop model, Ends of the range
       pick). The model on the tt record of the CI run of 56bcb5f and whole blocks runs
       at ss_hot and ff_cold gave 0 slips, 0 losses of lock, coarse 53 to 58 at the top
       and 7 to 12 at the bottom.

Review of the phase-spacing change
----------------------------------

The plan's Phase spacing section and its changed budgets went to one reviewer, with the
requirements and the measured figures above, to be broken by reading. Each of P1 to P5
changed the plan. All five are open and covered by the phase-spacing step, and P5's wall
time also by the flow and sign-off budget step, which is under way.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A random sigma of 1.25 ps with the worst seed at 3.1 sigma is too loose for these
       fixed seeds, whose worst sits at 3.30 sigma at tt and 3.52 at ss_hot, and a
       systematic error adds to a spacing in full. It would give 4.33 ps at tt and 4.60 ps
       at ss_hot. The 480 spacings hold about 90 independent samples, since a seed's eight
       spacings sum to zero, the latch ties spacing k to k+4 and N = 16 is a scaled copy of
       N = 12.
     - serious
     - Random sigma at most (4.0 - 0.3) / 3.52 = 1.05 ps, 0.85 ps for the ring and 0.6 ps
       for the phase section, with the systematic part added linearly, and every technique
       judged on the worst of the 30 seeds.
     - spacing row of the phases bench, 30 seeds at every corner.
   * - P2
     - Leg averaging was credited with 0.5 to 0.6, which the seeds contradict. N = 16 runs
       one range above N = 12 on the same seeds, and its error fell to 0.75 at tt, the
       stage-delay ratio, where fin weighting predicts 0.574 (0.74 against 0.60 at ss_hot,
       0.69 against 0.57 at ff_cold). The extra leg bought 0.93 to 1.0. At 3.0 GHz at tt the
       same 13 seeds gave 1.91 ps rms in range 0 (coarse 44) and 1.88 ps rms in range 1
       (coarse 25, fine 13).
     - serious
     - Range 0 is measured against ranges 2 and 3 with offsets on the leg group alone, at
       one corner and frequency, before any re-weighting or larger banks. The budget
       carries 1.0 until then.
     - Group breakdown of the phases bench, not built yet.
   * - P3
     - Phase averaging was credited with the ideal 0.64, but an interpolator on the ring's
       slow edges draws its own 15 mV offsets. An imbalance of about 16% rms between its
       halves moves its output by a quarter of that times 41.7 ps, about 1.6 ps rms a
       spacing, which cancels the gain (2.06 ps against 2.0 ps now).
     - serious
     - The interpolator counts inside the phase section's 0.6 ps and is measured alone
       against the ideal average's 4.33 ps.
     - Group breakdown of the phases bench, not built yet.
   * - P4
     - Stronger coupling inside the ring was credited with 0.7, but the complement latch
       at the outputs already averages each node with its complement. What is left is each
       stage's common error, which no coupling between the halves reaches.
     - minor
     - No credit in the budget. The coupling is measured with the output latch in place.
     - Group breakdown of the phases bench, not built yet.
   * - P5
     - The CPU figures of 82 to 96 core-minutes a corner give 31 to 36 minutes on 8 cores
       at perfect packing before faults, logic and flow, so 45 minutes needs cuts of at
       least 20 minutes. Group-breakdown runs in CI would add 21 to 22 core-minutes a group
       and corner.
     - serious
     - Faults rerun only short benches, group runs are make targets outside CI, and the
       measured wall time stands in the row. In this tree no group run exists, and CI runs
       ``make test`` beside ``signoff run -j 17`` on each configuration, with the faults
       as M2 gives them. **Result of the CI run:** 52.4 minutes in all (commit 8665b34), as M2 gives it.
     - CI wall time in the project overview (Set-up and running).
