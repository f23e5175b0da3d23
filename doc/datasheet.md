# timbre-rx datasheet

timbre-rx is an all-digital bang-bang PLL on ASAP7 that multiplies a 250 MHz reference by 12 or 16 and drives eight 45-degree phases at 3.0 or 4.0 GHz into the quarter-rate samplers of four receive lanes. A four-stage pseudo-differential ring with range, coarse, fine and proportional banks is the oscillator. A sense-amplifier detector samples the divided clock on each reference edge, and a geared proportional-integral filter with a sigma-delta on the fine code closes the loop. At start-up a frequency finder counts prescaler edges over 256 reference cycles at each range's mid code, picks the range, measures that range's fastest coarse code and solves the coarse and fine codes by linear interpolation in the reciprocal of the count, so the loop only has to acquire inside its fine range. In lock a drift tracker steps the coarse code as temperature moves, a lock detector watches the integrator, the decisions and the 64-cycle count, and a frequency monitor raises an alarm when the count strays.

This is a pre-layout design of the analog blocks. Every figure here names its run and says whether it comes from the schematic (transistor netlists in ngspice on the kit's BSIM-CMG models), from the model (model/, the edge-by-edge loop model) or from the logic's routed layout. No analog block is drawn yet, so no analog figure comes from an extracted layout. In its place every analog sign-off bench runs with the layout stand-in, which doubles the wire load on every local net, and the margin table near the end gives every row at both wire loads. The logic alone goes through the OpenROAD flow, and its timing and power come from its routed layout with the flow's extracted parasitics (Logic).

## Operating conditions

| Corner | Process | Supply (V) | Temperature (C) | Passives | Wire load per net (fF) |
|---|---|---|---|---|---|
| tt | tt | 0.700 | 25 | nominal | 0.15 |
| ss_hot | ss | 0.665 | 125 | +15% | 0.1725 |
| ff_cold | ff | 0.735 | -40 | -15% | 0.1275 |
| ss_cold (crossing, outside CI) | ss | 0.665 | -40 | +15% | 0.1725 |
| ff_hot_low (crossing, outside CI) | ff | 0.665 | 125 | -15% | 0.1275 |

## Interfaces

The analog top level is analog/timbre_analog.sp, whose ports are listed in the analog top guide (doc/top.md). The logic is rtl/timbre_ctrl.sv, whose ports, registers, sequence and decision timing are in the logic guide (doc/logic.md). Codes count switched-out capacitance, so a higher range, coarse or fine code is faster, and p = 1 speeds the DCO by about a quarter of a fine step. Out of reset the logic starts the sequence at N = 16 by itself. Hold en low while the supply comes up and raise it before you release rst_n, so that the ring starts from the split state that its hold sets. A ring powered up with en already high can stay static, with out_p equal to out_n at every stage, and a restart of the logic does not start it. A low pulse on en does. You select N = 12, manual codes, gains and thresholds through the register port, and you read lock, lock lost, the finder's error bit, the coarse-limit bit, the monitor's alarm and the last window count there.

## Start-up and tracking

The blocks bench measures the DCO on transistors at each corner and at -40 and 125 C, then runs the model and the SystemVerilog monitor on those tables. The model runs on the delays that the blocks bench measures on transistors at the corner, with the logic's share from the routed flow (model guide, Timing of the codes). Every figure below comes from the CI run of commit 90d7000 (`.ci/run` on a clean clone, which runs `signoff run -j 17 signoff/timbre.toml` with wires 2), one run a corner, with the oscillator figures from the schematic and the rest from the model (the monitor rows from the model with the logic). The two finder bench rows come from the short finder bench, and every other row from the blocks bench.

| Figure | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|
| Lowest DCO frequency (GHz) | 1.697 | 1.369 | 1.971 | 2.8 at most | schematic |
| Highest DCO frequency (GHz) | 10.81 | 7.86 | 14.46 | 4.3 at least | schematic |
| Worst band overlap at the carries (MHz) | 40.2 | 29.8 | 51.4 | 0 at least | schematic |
| Worst overlap of adjacent ranges (MHz) | 2360 | 1480 | 3643 | 0 at least | schematic |
| Finder error at the solved codes, counts off by one (coarse steps) | 0.130 | 0.150 | 0.065 | 1 | model, DCO measured at the solved codes |
| Finder error on the finder bench, finder_short (coarse steps) | 0.130 | 0.147 | 0.064 | 1 | model, DCO measured at the codes the finder counts and solves |
| Reset to lock, worse of N = 12 and 16 (cycles) | 1548 | 1548 | 1548 | 2000 | model |
| Cycle slips in four 1 ms ramps between -40 and 125 C | 0 | 0 | 0 | 0 | model |
| Losses of lock in those ramps | 0 | 0 | 0 | 0 | model |
| Tracking bandwidth at 5 ps peak modulation (MHz) | 13.38 | 12.15 | 12.89 | 25 | model |
| Monitor latency after a 2% step, worst of 64 onsets (cycles) | 101 | 101 | 101 | 128 | model with logic |
| Monitor alarms in lock and through the ramps | 0 | 0 | 0 | 0 | model with logic |
| Cycle slips and losses of lock in the four ramps from both ends of the range pick | 0, 0 | 0, 0 | 0, 0 | 0, 0, project rows | model, tables scaled to a process point between the corners |
| Highest coarse code reached, ramps from the pick's highest code, -40 to 125 C | 56 | 58 | 53 | 62, project row | model, scaled tables |
| Lowest coarse code reached, ramps from the pick's lowest code, 125 to -40 C | 9 | 7 | 12 | 1 at least, project row | model, scaled tables |
| Bench CPU time (s) | 1445 | 1235 | 1368 | none | |
| Finder bench CPU time (s) | 126 | 102 | 100 | none | |

The finder's row is judged on the frequencies the DCO gives on transistors at every code the finder solves, with each of the five counts off by -1, 0 and +1. The finder bench (finder_short, figure finder.model_finder_steps) measures only the codes the finder counts and solves, which are the range mids, coarse 63 of the ranges it picks, the grid points its coarse step reads and the codes it solves, and then runs the model's finder on them the same way. The planted coarse bank fault is judged on its row, so sign-off never reruns the whole blocks bench for it. Reset to lock moves in steps of the 64-cycle window, because 1351 cycles of it are the fixed measurement, solve and hold sequence and the lock detector flags lock at a window boundary. At N = 16 the model locked in 1546 cycles at every corner. The blocks bench's transistor steps took 23 to 25 minutes of wall time a corner in the CI run, where the seventeen jobs of sign-off (three corners each of the blocks, finder, loop, phases and phases_nominal benches, the logic bench and the flow bench) share eight cores, and the random jitter step took 109 to 177 CPU seconds of it. The specification check took 1689 s and the planted faults 130 s. The CI log prints no time for the whole run, which took 1840 s (30.7 minutes) of wall time, inside the 45 minutes the architecture allows it (Budgets).

![DCO tuning at the three corners, blocks bench of the CI run of 10b8bc5, schematic, wires 2 (bench/blocks.py --plot on its three records)](plots/dco_tuning_corners.png)

![Cold start at N = 16, model on the logic bench's tt record, whose tables are copied from a tt blocks record (schematic), redrawn with the gear 0 of Ki 1/4 and kf 4 (model/plots.py --record tests/cases/logic_tt_record.json)](plots/model_cold_start_n16.png)

![Ramp from -40 to 125 C at N = 16, model on the logic bench's tt record, whose tables are copied from a tt blocks record (schematic), redrawn with the gear 0 of Ki 1/4 and kf 4 (model/plots.py --record tests/cases/logic_tt_record.json)](plots/model_ramp_n16.png)

## Oscillator

From the same blocks bench runs, schematic with wires 2. Mids are at coarse 32 and fine 16, and the period ratio is coarse 0 against coarse 63 at fine 16.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Range 0 to 3 mids (GHz) | 2.494, 3.299, 4.424, 5.943 | 1.945, 2.581, 3.473, 4.681 | 3.012, 3.973, 5.315, 7.125 |
| Period ratio, worst range | 2.521 | 2.274 | 2.893 |
| Fine span (coarse steps) | 3.08 to 3.09 | 3.09 | 3.08 to 3.09 |
| Proportional step (fine steps) | 0.246 to 0.304 | 0.269 to 0.294 | 0.281 to 0.298 |

The DCO guide (doc/dco.md) holds the sweep deck, its agreement with the single-code bench, the crossings and the start from the equal-output state.

## Closed loop

From the loop bench of the CI run of commit 90d7000, one run a corner, with wires 2. The finder logic solves the preset codes in Icarus from counts of the schematic DCO at the corner.

| Figure | tt | ss_hot | ff_cold | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Finder's codes at N = 16 (range, coarse, fine) | 1, 44, 21 | 2, 42, 20 | 1, 32, 20 | none | loop bench | logic on schematic counts |
| Finder's codes at N = 12 (range, coarse, fine) | 0, 44, 15 | 1, 43, 16 | 0, 32, 13 | none | loop bench | logic on schematic counts |
| Finder's miss, worse of N = 12 and 16 (coarse steps) | 0.115 | 0.119 | 0.020 | 1, project row | loop bench | schematic DCO |
| Settling from 0.4% and 100 ps off (cycles) | 108 | 249 | 106 | 700 | settling run | schematic detector, fitted oscillator |
| Release to the lock flag (cycles) | 194 | 194 | 194 | 649, project row | settling run | schematic detector, fitted oscillator |
| Wrong divider counts in ten cycles | 0 | 0 | 0 | 0 | ten-cycle transistor run, N = 16 | schematic |
| Wrong-sign corrections in ten cycles | 0 | 0 | 0 | 0 | ten-cycle transistor run, N = 16 | schematic |
| Counter cycles that miscount count_fe, of 13 | 0 | 0 | 0 | 0, project row | ten-cycle transistor run, N = 16 | schematic |
| Deterministic TIE in held lock (ps pp) | 14.59 | 14.22 | 16.91 | 15, stretch | settling run | schematic detector, fitted oscillator |
| Deterministic TIE in ten cycles (ps pp) | 18.69 | 23.88 | 5.55 | 15, stretch | ten-cycle transistor run | schematic |
| Model against the settling run on a 0.5% reference step (%) | 0.274 | 0.227 | 0.0048 | 20 | loop bench, step run | model from the run's logged state against the schematic detector and fitted oscillator |
| Loop bench CPU time (s) | 1600 | 2155 | 1890 | none | loop bench | |

The settling run keeps the transistor ref_buf and bbpd and uses a behavioural oscillator and dividers fitted to their transistor benches at the same corner. The detector drives the input stages of the logic's kit cells, and a clock tree stand-in of kit cells clocks the logic, so no ideal part stands between the detector and the logic (loop guide, The settling run). At ss_hot the settling figure is N = 12's. The wrapper stopped that run before the bench had seen held lock, so the bench ran it again to its end, which makes ss_hot's loop bench the dearest of the three (failure notes, Early stop before the bench's lock at ss_hot, N = 12). The step run starts in lock at N = 16 in the last gear and makes the row's reference step 60 edges after the release. The model runs on from the state the run logged in the cycle before the step, and the row takes the largest difference of the two frequency responses, each averaged over 16 cycles, as a share of the step (loop guide, Agreement with the model). The ten-cycle run has every analog block on transistors and the whole timbre_ctrl in Icarus through d_cosim, reading count_fe every cycle, and starts in lock at N = 16. Both TIE figures come from runs without device noise, so they are deterministic TIE, never random jitter. The held-lock TIE spans the cycles from 300, the first of the last gear, to the settling run's end, at least 100 cycles, since each run stops once the logic's wrapper has seen lock held. The release-to-lock figure is the project's own bound, the specification's 2,000 cycles less the 1351 the sequence spends before the release. The held-lock TIE stretch row is met at tt and ss_hot and missed at ff_cold (failure notes, Held-lock TIE at ff_cold over the stretch row on the deck without ideal parts), and the ten-cycle one is met at ff_cold and missed at tt and ss_hot.

## Power at 4 GHz

The analog top's power comes from the loop bench's ten-cycle transistor run of the CI run of commit 90d7000 (tran_power_mw), one run a corner with wires 2, in lock at N = 16 with every analog block on transistors. It covers the analog top only, and it rose from 1.02 mW at tt with the complement latches and the doubled wire loads (analog top guide, Earlier runs). The logic's power comes from the flow bench of the same run (logic_power_mw). It is the flow's estimate on the routed layout with the flow's extracted parasitics and the kit's typical libraries (TT, 0.70 V), with the activity of the logic simulation in lock at N = 16, the reference domain at 250 MHz and the prescaler domain at 1 GHz (Logic). The flow bench estimates power with the typical libraries alone, so the logic and the sum have no figure at ss_hot and ff_cold.

| Part | tt | ss_hot | ff_cold | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Analog top (mW) | 1.16 | 0.97 | 1.76 | none | loop bench, ten-cycle transistor run | schematic |
| Logic with the PLL at 4 GHz, prescaler domain included (mW) | 0.417 | not estimated | not estimated | none | flow bench | flow's estimate, typical library, routed layout |
| Sum (mW) | 1.58 | | | 24 at tt | | both rows above |

## Phase spacing

The phases bench runs the ring, the eight phase buffers with their sampler loads, the complement latches and the taps for 30 fixed seeds, each transistor with its own 15 mV sigma threshold offset (delvtrand), at the 3.0 and 4.0 GHz codes. The phase section guide (doc/phases.md) describes the bench and the circuit. Every figure below comes from the phases bench of the CI run of commit 90d7000, schematic, one run a corner, and the spacing with no mismatch, the power and the nominal bench's CPU time from its phases_nominal bench, which runs the nominal case alone. Each seed starts from the nominal run's node voltages, with its own offsets drawn.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Worst adjacent spacing error, N = 12 (ps) | 6.77 | 7.22 | 6.68 | 4 (2.5 stretch) |
| Worst adjacent spacing error, N = 16 (ps) | 5.08 | 5.36 | 4.67 | 4 (2.5 stretch) |
| Spacing error sigma (ps) | 2.05 | 2.06 | 2.09 | none |
| Worst spread of the eight phases in one seed (ps) | 8.66 | 8.70 | 8.89 | none |
| Spacing error with no mismatch (ps) | 0.01 | 0.10 | 0.04 | 0.5, project row (phases_nominal bench) |
| Phase section power at 4 GHz (mW) | 0.34 | 0.31 | 0.41 | none |
| Phases bench CPU time (s) | 632 | 602 | 663 | none |
| phases_nominal bench CPU time (s) | 74 | 71 | 99 | none |

The specification's 4 ps is missed at every corner, at N = 12 most. The ring's own stage mismatch, mostly its fixed legs, sets the error. The complement latch halved it, and the attempts that did not meet the row are in the failure notes.

## Random jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter is an estimate. The blocks bench measures the ring's impulse sensitivity function with 28 charge kicks in one transient and each device's thermal and flicker noise with .noise at 10 bias points of the cycle, at the 4.0 GHz code. The model folds this phase noise into the loop's linear transfer with the bang-bang detector's gain at the locked dither and integrates it from 10 kHz to 125 MHz at N = 16. The random jitter guide (doc/jitter.md) gives the method. Every figure below comes from the blocks bench of the CI run of commit 90d7000, estimate from ISF and .noise, schematic and model, one run a corner.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Random jitter, 10 kHz to 125 MHz, N = 16 (ps rms) | 0.474 | 0.640 | 0.361 | 5 |
| DCO share (ps rms) | 0.4731 | 0.6385 | 0.3612 | none |
| Reference buffer share (ps rms) | 0.021 | 0.036 | 0.011 | none |
| Phase buffer share (ps rms) | 0.009 | 0.013 | 0.007 | none |
| Locked limit cycle at the detector (ps rms) | 1.95 | 1.84 | 2.10 | none |
| -3 dB bandwidth of the linear transfer (MHz) | 23.8 | 21.6 | 21.9 | none |
| Peak of the reference transfer abs(H) (dB) | 4.10 | 4.28 | 4.18 | none |
| Peak of the DCO's error transfer abs(1 - H) (dB, at MHz) | 2.63 at 16.3 | 2.83 at 14.7 | 2.71 at 15.0 | none |

The fixed legs of the ring give most of the DCO's noise. The loop's error transfer peaks near the loop's bandwidth at every corner, ff_cold included, where in the CI run of commit 10b8bc5 it rose to the top of the band. The detector's aperture noise is not estimated.

![Phase noise by source at 4.0 GHz, N = 16, tt, estimate from ISF and .noise (model/jitter.py --plot on the tt blocks record of the CI run of 10b8bc5, wires 2)](plots/phase_noise_tt.png)

## Logic

The logic bench (`signoff sim signoff/timbre.toml logic`) runs timbre_ctrl in Icarus under cocotb around the model's plant on the tt tables. Every figure below comes from its run in the CI run of commit 90d7000, model with the logic. The cases are listed in the logic guide.

| Figure | Value | Limit |
|---|---|---|
| Failed cases | 0 | 0 |
| Cases run | 16 | 8 at least |
| Reset to lock, N = 16 and 12 (cycles) | 1545 and 1548 | 2000 |
| Monitor alarm after a 2% step, 16 onsets (cycles) | 29 to 93 | 128 |
| Relock after a 2% step (cycles) | 1600 | 2000 |
| Wall time of the 16 cases (s) | 176 | none |
| Bench CPU time (s) | 60.5 | none |

The flow bench (`signoff sim signoff/timbre.toml flow`) takes timbre_ctrl through the kit's stock OpenROAD flow to a routed layout, then times it at the kit's slow and fast corners with a 5% derate and estimates its power at the typical corner. The flow guide (Logic through the OpenROAD flow, How the bench measures) says how it measures. Every figure below is the flow bench's, from its run in the CI run of commit 90d7000. The flow times ref_clk at 4 ns and the prescaler clock at 833 ps, with the kit's RVT and LVT cells. Slack, violations, cells and area come from the routed layout with the flow's extracted parasitics. The power is the flow's estimate on the same layout with the kit's typical libraries, with the activity of the logic simulation in lock at N = 16 and the prescaler at 1 GHz.

| Figure | Flow bench figure | Value | Limit |
|---|---|---|---|
| Worst setup slack, worse of the slow and fast corners (ns) | setup_slack_ns | 0.0253 | 0 at least (slack_setup) |
| Worst hold slack, worse of the slow and fast corners (ns) | hold_slack_ns | 0.0192 | 0 at least (slack_hold) |
| Prescaler domain setup slack, slow corner (ns) | prescaler_setup_slack_ns | 0.0438 | 0 at least |
| Prescaler domain hold slack, fast corner (ns) | prescaler_hold_slack_ns | 0.0287 | 0 at least |
| Slack of the word's crossing into the prescaler domain, slow corner (ns) | crossing_slack_ns | 0.1179 | 0 at least |
| Delay from early to p, slow corner (ps) | early_to_p_ps | 54.75 | 80, the SDC's bound |
| Delay from the prescaler port to f, slow corner (ps) | prescaler_to_f_ps | 352.71 | 416.5, the SDC's output bound on f |
| Detailed router's final violations | route_violations | 0 | 0 (route_clean) |
| Cells, fill, decap and tap cells left out | flow_cells | 4450 | none |
| Core area (um2) | core_area_um2 | 1276.0 | none |
| Logic power with the PLL at 4 GHz, typical corner (mW) | logic_power_mw | 0.4172 | none, see Power at 4 GHz |
| Bench CPU time (s) | cpu_s | 799 | none |

In that run the flow took 905 s from synthesis to its final report and the bench 947 s of wall time, with two cores for the flow while the other sixteen jobs of sign-off shared the machine's eight. The setup slack is the slow corner's, on the path from early to p, and the hold slack the fast corner's. The bench prints the prescaler domain's and the crossing's slacks beside the worst ones, and no specification row reads them alone. The layout has no LVS, since the flow's own check fails as installed.

![Routed timbre_ctrl, M1 to M5, from the final GDS of the flow bench of the CI run of 10b8bc5 (flow/layout_png.py), routed logic](plots/flow_layout.png)

## Loop model

The filter's gains after the release are below. They are the reset values of the gain registers (logic guide, Registers), which the CI run of commit 90d7000 ran with.

| Gear | Cycles | ki shift | Ki | kf (fine codes) |
|---|---|---|---|---|
| 0 | 100 | 2 | 1/4 | 4 |
| 1 | 200 | 4 | 1/16 | 1 |
| 2 | until restart | 5 | 1/32 | 0 |

The model guide (doc/model.md) holds the gain study on a synthetic linear table and how the model takes a corner's tables.

## Dividers, detector and buffers

Every figure below comes from the schematic. The divider and detector rows come from the CI run of commit 90d7000 at wires 2, where the loop bench runs `bench/dividers.py` and the blocks bench runs `bench/detector.py`, one run a corner. The CI run does not give the other three, which come from `bench/dividers.py --run speed` and `bench/buffers.py` at the schematic's wire loads (wires 1), run before the layout stand-in. The block guides (doc/dividers.md, doc/detector.md, doc/buffers.md) hold the wires 1 figures of every row and the crossings too.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| div34 duty at N = 12 (%) | 49.82 | 49.73 | 49.87 | CI run, loop bench, wires 2 |
| First feedback edge after release, N = 16 (DCO periods) | 16.297 | 16.434 | 16.206 | CI run, loop bench, wires 2 |
| Highest prescaler input that divides correctly (GHz) | 33.5 | 22.5 | above 35.5 | bench/dividers.py --run speed, wires 1 |
| bbpd clock-to-q, q rising (ps) | 22.4 | 33.6 | 15.5 | CI run, blocks bench, wires 2 |
| bbpd timing offset, d rising (ps) | 2.84 | 5.02 | 1.89 | CI run, blocks bench, wires 2 |
| phase_buf delay with four sampler loads (ps) | 20.8 | 24.4 | 17.8 | bench/buffers.py, wires 1 |
| Phase spacing estimate, worst of 30 seeds (ps) | 4.2 | 4.5 | 4.0 | bench/buffers.py, wires 1 |

The doubled wire loads make the detector slower and its offset larger than at wires 1 (detector guide, Results).

The phase spacing estimate is a linear sensitivity estimate from bench/buffers.py, with one 15 mV offset on each schematic transistor of a buffer driven by a shaped node. It holds the first buffer alone, before the complement latch. The phases bench above, on the ring itself, is the figure of record.

## Margins with doubled wire loads

Nothing analog is drawn on ASAP7, so the layout stand-in doubles the wire load on every local net (wires 2, as the sign-off configuration locks it), and wires 1 is the schematic estimate.

Run S below was made on this tree with `make margins-schematic` (the sources of commit 56bcb5f with the flow scripts' shared reader and the blocks bench's 60-minute time-out, which change no figure) and Run L is the CI run of that commit. The tables above came from a later CI run, of commit 10b8bc5, after the logic's register clamps, the lock detector's gear, the model's ramps from both ends of the range pick, the fine dither on the prescaler clock, p straight from the detector and the last gear's Ki of 1/32. There the rows that the loop filter moves (lock_time, bandwidth, monitor_latency, jitter, the settling rows and both TIE stretch rows) and the logic and flow rows read as the tables above give them, and the pick-end rows, which came later, are in Start-up and tracking. Every other row reads as in Run L, power 0.1 uW higher. The tables above now come from the CI run of commit 90d7000, after the delays that the blocks bench measures on transistors, gear 0's Ki of 1/4 and kf of 4 and the settling deck without ideal parts. The sources digest that the generator prints is the same for both runs and for earlier ones, so it does not tell the trees apart. In Run S the phases bench ran at ff_cold with wires 1 and read 6.706 ps at N = 12 and 4.649 ps at N = 16, and at tt 6.627 and 4.950 ps (its logs under build/margins/wires1/spec/phases). At ss_hot it had finished 10 of its 30 seeds when it reached its 60-minute time-out, so signoff kept no spacing figure of that run and the table shows none for the row. The phases bench run alone afterwards at ss_hot with wires 1 (`signoff sim signoff/timbre.toml phases --corner ss_hot -D wires=1`, same tree) read 7.004 ps at N = 12 and 4.922 ps at N = 16, against 7.219 and 5.359 ps at wires 2. The phases and blocks benches of that run had been starved by their niceness beside the other jobs, and were reniced to 0 after 40 minutes so that the other corners could finish.

At wires 2 every row that was met before stays met, and the flow's rows are the same at both wire loads because the flow bench takes no wire factor.

<!-- margins: begin, written by bench/margins.py -->
Run S is `make margins-schematic` (signoff 1.6c, sources c23a5be5, verdict PARTIAL) at wires 1. Run L is the CI run of this tree (`.ci/run` on a clean clone of commit 56bcb5f, `signoff run -j 17 signoff/timbre.toml`) (signoff 1.6c, sources edec11f5, verdict OPEN) at wires 2. The sources digest stands for the files signoff read.

A margin is the distance inside the row's limit in the row's unit, negative outside it. A row with two bounds takes the nearer one. Moved is the margin at wires 2 less the margin at wires 1. Status is signoff's verdict on the row in each run, over all its corners. A stretch row gates nothing and has no verdict. Each row's description in the specification says whether its figure comes from the schematic or the model, and none comes from an extracted layout.

| Row | Limit | Corner | Run S, wires 1 | Margin | Run L, wires 2 | Margin | Moved | Status |
|---|---|---|---|---|---|---|---|---|
| dco_low | at most 2.8 GHz | tt | 1.6993 | +1.101 | 1.6973 | +1.103 | +0.00197 | S pass, L pass |
|  |  | ss_hot | 1.372 | +1.428 | 1.3693 | +1.431 | +0.00269 |  |
|  |  | ff_cold | 1.9728 | +0.8272 | 1.971 | +0.829 | +0.00181 |  |
| dco_high | at least 4.3 GHz | tt | 10.857 | +6.557 | 10.808 | +6.508 | -0.0487 | S pass, L pass |
|  |  | ss_hot | 7.9094 | +3.609 | 7.8644 | +3.564 | -0.04492 |  |
|  |  | ff_cold | 14.512 | +10.21 | 14.464 | +10.16 | -0.0484 |  |
| band_overlap | at least 0 MHz | tt | 40.257 | +40.26 | 40.187 | +40.19 | -0.0694 | S pass, L pass |
|  |  | ss_hot | 29.843 | +29.84 | 29.779 | +29.78 | -0.0638 |  |
|  |  | ff_cold | 51.426 | +51.43 | 51.354 | +51.35 | -0.0727 |  |
| range_overlap | at least 0 MHz | tt | 2361.8 | +2362 | 2359.7 | +2360 | -2.11 | S pass, L pass |
|  |  | ss_hot | 1483.5 | +1483 | 1480 | +1480 | -3.49 |  |
|  |  | ff_cold | 3644.4 | +3644 | 3643.5 | +3643 | -0.97 |  |
| finder | at most 1 steps | tt | 0.15013 | +0.8499 | 0.12954 | +0.8705 | +0.02059 | S pass, L pass |
|  |  | ss_hot | 0.11166 | +0.8883 | 0.15009 | +0.8499 | -0.03843 |  |
|  |  | ff_cold | 0.083919 | +0.9161 | 0.065265 | +0.9347 | +0.01865 |  |
| lock_time | at most 2000 cycles | tt | 1548 | +452 | 1548 | +452 | 0 | S pass, L pass |
|  |  | ss_hot | 1548 | +452 | 1548 | +452 | 0 |  |
|  |  | ff_cold | 1548 | +452 | 1548 | +452 | 0 |  |
| ramp_slips | at most 0 slips | tt | 0 | 0 | 0 | 0 | 0 | S pass, L pass |
|  |  | ss_hot | 0 | 0 | 0 | 0 | 0 |  |
|  |  | ff_cold | 0 | 0 | 0 | 0 | 0 |  |
| ramp_unlocks | at most 0 events | tt | 0 | 0 | 0 | 0 | 0 | S pass, L pass |
|  |  | ss_hot | 0 | 0 | 0 | 0 | 0 |  |
|  |  | ff_cold | 0 | 0 | 0 | 0 | 0 |  |
| jitter | at most 5 ps | tt | 0.88273 | +4.117 | 0.88693 | +4.113 | -0.004198 | S pass, L pass |
|  |  | ss_hot | 1.3282 | +3.672 | 1.2021 | +3.798 | +0.1262 |  |
|  |  | ff_cold | 0.6523 | +4.348 | 0.70071 | +4.299 | -0.04841 |  |
| bandwidth | at most 25 MHz | tt | 18.202 | +6.798 | 17.245 | +7.755 | +0.9568 | S pass, L pass |
|  |  | ss_hot | 16.552 | +8.448 | 16.435 | +8.565 | +0.1165 |  |
|  |  | ff_cold | 17.368 | +7.632 | 17.372 | +7.628 | -0.0035 |  |
| monitor_latency | at most 128 cycles | tt | 102 | +26 | 103 | +25 | -1 | S pass, L pass |
|  |  | ss_hot | 101 | +27 | 101 | +27 | 0 |  |
|  |  | ff_cold | 102 | +26 | 103 | +25 | -1 |  |
| monitor_quiet | at most 0 alarms | tt | 0 | 0 | 0 | 0 | 0 | S pass, L pass |
|  |  | ss_hot | 0 | 0 | 0 | 0 | 0 |  |
|  |  | ff_cold | 0 | 0 | 0 | 0 | 0 |  |
| spacing | at most 4 ps | tt | — (pending) | — | 6.7706 | -2.771 | — | S error (pending), L fail (pending) |
|  |  | ss_hot | — (pending) | — | 7.2191 | -3.219 | — |  |
|  |  | ff_cold | — (pending) | — | 6.6789 | -2.679 | — |  |
| spacing_stretch | at most 2.5 ps | tt | — (not measured) | — | 6.7706 | -4.271 | — | stretch |
|  |  | ss_hot | — (not measured) | — | 7.2191 | -4.719 | — |  |
|  |  | ff_cold | — (not measured) | — | 6.6789 | -4.179 | — |  |
| lock_tt_settle | at most 700 cycles | tt | 103 | +597 | 104 | +596 | -1 | S pass, L pass |
|  |  | ss_hot | — (tt only) | — | — (tt only) | — | — |  |
|  |  | ff_cold | — (tt only) | — | — (tt only) | — | — |  |
| lock_tt_count | at most 0 cycles | tt | 0 | 0 | 0 | 0 | 0 | S pass, L pass |
|  |  | ss_hot | — (tt only) | — | — (tt only) | — | — |  |
|  |  | ff_cold | — (tt only) | — | — (tt only) | — | — |  |
| lock_tt_sign | at most 0 cycles | tt | 0 | 0 | 0 | 0 | 0 | S pass, L pass |
|  |  | ss_hot | — (tt only) | — | — (tt only) | — | — |  |
|  |  | ff_cold | — (tt only) | — | — (tt only) | — | — |  |
| lock_settle | at most 700 cycles | tt | 103 | +597 | 104 | +596 | -1 | S pass, L pass |
|  |  | ss_hot | 100 | +600 | 100 | +600 | 0 |  |
|  |  | ff_cold | 107 | +593 | 101 | +599 | +6 |  |
| lock_count | at most 0 cycles | tt | 0 | 0 | 0 | 0 | 0 | S pass, L pass |
|  |  | ss_hot | 0 | 0 | 0 | 0 | 0 |  |
|  |  | ff_cold | 0 | 0 | 0 | 0 | 0 |  |
| lock_sign | at most 0 cycles | tt | 0 | 0 | 0 | 0 | 0 | S pass, L pass |
|  |  | ss_hot | 0 | 0 | 0 | 0 | 0 |  |
|  |  | ff_cold | 0 | 0 | 0 | 0 | 0 |  |
| agreement | at most 20 % | tt | — (pending) | — | — (pending) | — | — | S fail (pending), L fail (pending) |
|  |  | ss_hot | — (pending) | — | — (pending) | — | — |  |
|  |  | ff_cold | — (pending) | — | — (pending) | — | — |  |
| power | at most 24 mW | tt | 1.0996 | +22.9 | 1.1617 | +22.84 | -0.06214 | S pass, L pass |
|  |  | ss_hot | — (tt only) | — | — (tt only) | — | — |  |
|  |  | ff_cold | — (tt only) | — | — (tt only) | — | — |  |
| tie_stretch | at most 15 ps | tt | 21.425 | -6.425 | 21.503 | -6.503 | -0.0784 | stretch |
|  |  | ss_hot | 19.342 | -4.342 | 24.391 | -9.391 | -5.049 |  |
|  |  | ff_cold | 12.582 | +2.418 | 13.462 | +1.538 | -0.8797 |  |
| tie_settled_stretch | at most 15 ps | tt | 22.777 | -7.777 | 27.969 | -12.97 | -5.192 | stretch |
|  |  | ss_hot | 31.511 | -16.51 | 21.14 | -6.14 | +10.37 |  |
|  |  | ff_cold | 26.281 | -11.28 | 22.649 | -7.649 | +3.632 |  |
| logic_failures | at most 0 cases | tt | 0 | 0 | 0 | 0 | 0 | S pass, L pass |
|  |  | ss_hot | — (tt only) | — | — (tt only) | — | — |  |
|  |  | ff_cold | — (tt only) | — | — (tt only) | — | — |  |
| logic_cases | at least 8 cases | tt | 13 | +5 | 13 | +5 | 0 | S pass, L pass |
|  |  | ss_hot | — (tt only) | — | — (tt only) | — | — |  |
|  |  | ff_cold | — (tt only) | — | — (tt only) | — | — |  |
| slack_setup | at least 0 ns | tt | 0.1706 | +0.1706 | 0.1706 | +0.1706 | 0 | S pass, L pass |
|  |  | ss_hot | — (tt only) | — | — (tt only) | — | — |  |
|  |  | ff_cold | — (tt only) | — | — (tt only) | — | — |  |
| slack_hold | at least 0 ns | tt | 0.0199 | +0.0199 | 0.0199 | +0.0199 | 0 | S pass, L pass |
|  |  | ss_hot | — (tt only) | — | — (tt only) | — | — |  |
|  |  | ff_cold | — (tt only) | — | — (tt only) | — | — |  |
| route_clean | at most 0 violations | tt | 0 | 0 | 0 | 0 | 0 | S pass, L pass |
|  |  | ss_hot | — (tt only) | — | — (tt only) | — | — |  |
|  |  | ff_cold | — (tt only) | — | — (tt only) | — | — |  |
| release_n16 | at least 16, at most 17 periods | tt | 16.235 | +0.2355 | 16.297 | +0.2966 | +0.0611 | S pass, L pass |
|  |  | ss_hot | 16.334 | +0.3335 | 16.434 | +0.4344 | +0.1009 |  |
|  |  | ff_cold | 16.172 | +0.1717 | 16.206 | +0.2062 | +0.0345 |  |
| release_n12 | at least 12, at most 13 periods | tt | 12.178 | +0.1775 | 12.222 | +0.2216 | +0.0441 | S pass, L pass |
|  |  | ss_hot | 12.252 | +0.2518 | 12.326 | +0.326 | +0.0742 |  |
|  |  | ff_cold | 12.129 | +0.1293 | 12.155 | +0.1551 | +0.0258 |  |
| duty_n12 | at least 49, at most 51 % | tt | 49.861 | +0.8607 | 49.824 | +0.8244 | -0.0363 | S pass, L pass |
|  |  | ss_hot | 49.796 | +0.7959 | 49.731 | +0.7307 | -0.0652 |  |
|  |  | ff_cold | 49.902 | +0.9017 | 49.873 | +0.8731 | -0.0286 |  |
| duty_n16 | at least 49, at most 51 % | tt | 49.881 | +0.8809 | 49.707 | +0.7068 | -0.1741 | S pass, L pass |
|  |  | ss_hot | 49.764 | +0.7639 | 49.506 | +0.5057 | -0.2582 |  |
|  |  | ff_cold | 49.93 | +0.9302 | 49.839 | +0.8386 | -0.0916 |  |
| finder_short | at most 1 steps | tt | 0.14926 | +0.8507 | 0.12968 | +0.8703 | +0.01958 | S pass, L pass |
|  |  | ss_hot | 0.11491 | +0.8851 | 0.14718 | +0.8528 | -0.03228 |  |
|  |  | ff_cold | 0.086913 | +0.9131 | 0.064376 | +0.9356 | +0.02254 |  |
| spacing_nominal | at most 0.5 ps | tt | 0.014851 | +0.4851 | 0.010853 | +0.4891 | +0.003997 | S pass, L pass |
|  |  | ss_hot | 0.10021 | +0.3998 | 0.098283 | +0.4017 | +0.001925 |  |
|  |  | ff_cold | 0.037879 | +0.4621 | 0.042091 | +0.4579 | -0.004213 |  |
| finder_loop | at most 1 steps | tt | 0.13482 | +0.8652 | 0.11512 | +0.8849 | +0.0197 | S pass, L pass |
|  |  | ss_hot | 0.14918 | +0.8508 | 0.1188 | +0.8812 | +0.03038 |  |
|  |  | ff_cold | 0.029119 | +0.9709 | 0.020202 | +0.9798 | +0.008917 |  |
| counter_tran | at most 0 cycles | tt | 0 | 0 | 0 | 0 | 0 | S pass, L pass |
|  |  | ss_hot | 0 | 0 | 0 | 0 | 0 |  |
|  |  | ff_cold | 0 | 0 | 0 | 0 | 0 |  |
| counter_tran_cycles | at least 12 cycles | tt | 13 | +1 | 13 | +1 | 0 | S pass, L pass |
|  |  | ss_hot | 13 | +1 | 13 | +1 | 0 |  |
|  |  | ff_cold | 13 | +1 | 13 | +1 | 0 |  |
| lock_flag | at most 649 cycles | tt | 194 | +455 | 194 | +455 | 0 | S pass, L pass |
|  |  | ss_hot | 194 | +455 | 194 | +455 | 0 |  |
|  |  | ff_cold | 194 | +455 | 194 | +455 | 0 |  |
<!-- margins: end -->

The agreement row was pending in both runs above. The CI run of commit 90d7000 measures it at wires 2 and meets it at every corner (Closed loop), with margins of +19.73, +19.77 and +19.995 % at tt, ss_hot and ff_cold. No run at wires 1 has measured it, so it has no Moved figure yet.

## Not yet met or not yet built

signoff/pending lists every open row with its reason, and one row stays open. Phase spacing misses the specification's 4 ps at every corner after three recorded attempts (failure notes). The model's agreement with the settling run on a reference step is measured in CI at every corner by the loop bench's step run and met (Closed loop).

The flow is built. Its rows are met in the CI run, slack_setup by the flow bench's setup_slack_ns, slack_hold by its hold_slack_ns and route_clean by its route_violations (Logic). Its power estimate gives the logic's share of the power (Power at 4 GHz).

The stretch rows gate nothing. In the CI run of commit 90d7000 the spacing stretch row is missed at every corner, the held-lock TIE stretch row at ff_cold and the ten-cycle TIE stretch row at tt and ss_hot.
