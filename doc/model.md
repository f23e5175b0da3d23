# Loop model

The loop model follows timbre-rx's bang-bang loop one reference edge at a time. It holds the DCO as a code-to-period table, the dividers and the detector as delays, and the filter as the exact integer logic that timbre_pi implements. You use it to choose the filter gains, to predict lock and tracking from the tables that the block benches measure, and to compare against the ngspice settling run. The closed-loop model pairs a plant on the measured tables with the whole control logic (model/control.py, cycle-exact with timbre_ctrl) and gives the blocks bench its model figures: finder error, cold start, temperature ramps, bandwidth and the frequency monitor, the last also replayed into the SystemVerilog under cocotb. The model is plain Python with numpy and lives in model/.

| Module | Contents |
|---|---|
| model/filter.py | `Gains`, `LoopFilter`, the bit-exact filter of the reference domain, and `Dither`, the sigma-delta of the prescaler domain |
| model/dco.py | `DcoTable` (CSV or synthetic linear table), `TemperatureTable` (tables at several temperatures) and `Dco`, the DCO phase between code changes |
| model/loop.py | `Reference`, `Divider`, `Detector`, `simulate`, `step_response`, the filter and dither loop of the gain study |
| model/bandwidth.py | tone fit, jitter transfer and its -3 dB point |
| model/plant.py | `Plant` (DCO over temperature, held dividers, prescaler counts, count_fe, detector, code changes in time order), `Delays`, `TemperatureProfile` |
| model/system.py | `System` (plant, `Control` and `Dither` in a closed loop), `Record`, and the runs `cold_starts`, `ramp`, `monitor_cases` |
| model/corner.py | `load` of a blocks bench record, the model's steps of one corner (`short_steps`, `ramp_step`), the ends of the range pick (`pick_end`, `pick_ramp_step`), `synthetic_record` |
| bench/monitor_run.py | replay of closed-loop records into timbre_counter and timbre_monitor under cocotb on Icarus, and `figures` of a blocks bench record |
| model/study.py | the gain study behind the first results below, and with `--jitter` the deterministic jitter study |
| model/plots.py | the four plots under doc/plots named model_*.png |

## Equations

Reference edge k falls at t(k), the sum of the reference periods before it. A frequency step shortens every period from a chosen cycle by the factor 1/(1 + step), and phase modulation adds A sin(2π f t) to each edge.

The DCO phase θ counts periods and grows at 1/T(r, c, F, p), where T comes from the table. New range and coarse codes take effect at t(k) + t_code, p at t(k) + t_p and each fine code at its prescaler count's DCO edge plus t_dither, and the phase stays continuous across every change. The phase is zero at the first rising DCO edge after the dividers' release, which comes at t(0) + t_release + φ T, with φ between 0 and 1.

The divider output rises at θ = jN for j = 1, 2, ... plus t_div and stays high for N/2 periods. The held divider stays low, so the first feedback edge lands N DCO periods after the first DCO edge that follows the release. The detector samples the divider output at t(k) + t_offset and reports early when it is high.

The filter takes the decision of edge k at edge k + 1 in gear g(k), with s = -1 when early and +1 when late. It forms a word that the prescaler domain takes, and the proportional bit follows the detector with no register.

| Step | Clock | Rule |
|---|---|---|
| integrator | reference | I = min(max(I + s (64 >> ki_shift[g]), 0), 2047) |
| word | reference | base B = floor(I / 64) + kf[g] s, unclamped, fraction I mod 64, clear 0 |
| hand-over | reference | the toggle H flips on every edge that changes the word |
| take | prescaler | the word is taken on the prescaler edge after the one whose sync1 first holds the new H, and clear empties A |
| sigma-delta | prescaler | A = A + fraction, carry c = 1 when A reaches 64, then A = A mod 64 |
| fine code | prescaler | F = min(max(B + c, 0), 31) |
| proportional | none | p = 1 when tracking and edge k's decision is late, 0 otherwise |
| held state | reference | I = 64 F_preset, word B = F_preset, fraction 0, clear 1 |

Gear g(k) is 0 for k below the first gear length, 1 for the next gear length and 2 after. The decision sampled at the release edge sees the held divider and reads late. The prescaler counts N / 4 times a reference cycle, so one fine unit of the sigma-delta lasts a quarter of a cycle at N = 16 and a third at N = 12. The hold runs the dividers for its first two cycles so that the preset crosses before the dividers stop.

The phase error of cycle k is the time of the feedback edge nearest t(k) minus t(k), positive when the feedback is late. A slip is a change in which feedback edge pairs with each reference edge. The DCO frequency of a cycle is the phase it gains over that reference period.

## Plant on measured tables

The plant is the analog side of the closed loop, edge by edge. It starts at reset with the dividers held and the DCO at the logic's reset codes (range 0, coarse 32, fine 16).

| Part | Model |
|---|---|
| DCO | The period comes from `TemperatureTable` at the codes and the die temperature, taken at each code change. The phase counts periods and is continuous across code changes, and its whole values are the DCO's rising edges. A DCO phase at reset between 0 and 1 places the first edge. |
| Temperature | Between two measured temperatures the period is linear in temperature. Outside the measured span the table raises `TableError`. `TemperatureProfile` gives the die temperature against time, constant or a linear ramp. |
| prescaler | Held, it stops and has no edges. Released on a reference edge plus the release delay, it rises on the first DCO edge after the release and on every fourth edge after it. Each rise is a prescaler count, which clocks the dither. |
| div34 | Held, fb is high, since div34's retiming flop is forced high (Dividers and counter front end, Design). Released, fb first rises N DCO periods after the releasing DCO edge, then every N periods, and is high for N/2 periods. |
| count_fe | Counts the prescaler's rising edges, each seen after the count delay, and keeps its count through a hold. The logic reads the 4-bit reflected Gray code of the count at each reference edge, g0 the least significant bit. |
| Detector | Samples fb at the reference edge plus the detector offset. early = 1 when fb is high. |
| Codes | Each code change waits for its time and takes effect in time order, as the timing table below gives it. |

The plant holds fb high during a hold, as the schematic does. model/loop.py holds it low. Only the decision sampled on the release edge differs between the two.

Each table temperature is read in its own right. A range whose p = 0 rows hold two or more coarse and fine codes at a temperature is a bilinear grid there, as in `DcoTable`. Rows off that grid (the coarse bank's carries that the blocks bench adds for band overlap) are left out and counted. A range measured at its mid alone answers at that code only, and any other code there raises `TableError` with the range, code and temperature. The ramps therefore need a range's grid at both ends of the span that the ramp crosses.

### Timing of the codes

The range and coarse codes change once a reference cycle, p once a cycle from the detector's decision, and the fine code on every prescaler count. `Delays` holds their timing. The blocks bench gives every delay below in its record, formed from parts it measures on transistors at the corner and from the logic's share in the routed flow. The defaults stand only for a record that leaves a delay out. The logic bench's record (tests/cases/logic_tt_record.json) is such a record, so the logic bench's plant still runs on the defaults, and its harness (tests/cocotb/logic_harness.py) still clocks all of an update's counts before the next sample, which refuses a hand-over after the p delay. Moving the logic bench onto measured delays is not done yet.

| Delay | Default (ps) | From | To |
|---|---|---|---|
| code_delay_ps | 150 | reference edge k | range and coarse codes of update k at the DCO |
| p_delay_ps | 150 | reference edge k | p of edge k's decision at the DCO |
| handover_ps | 0 | reference edge k | the earliest prescaler count that sees the toggle and word of update k |
| dither_delay_ps | 150 | a prescaler count's DCO edge | that count's fine code at the DCO |
| release_delay_ps | 40 | reference edge k | the earliest DCO edge that the prescaler takes as released: hold_n at the prescaler plus its setup time, less tap_buf's delay |
| count_delay_ps | 30 | a DCO edge | the Gray count it moves at count_fe's output |

Each delay is the sum of the parts below. A DCO edge is an edge of ring node 0, and a bank's part runs from its code line's 50% crossing at the DCO to the effective time of the new period. The figures come from the blocks bench's runs `bench/blocks.py --corner CORNER --wires 2` (schematic), whose records the model then refused (below).

| Delay | Parts | Measured by | tt (ps) | ss_hot (ps) | ff_cold (ps) |
|---|---|---|---|---|---|
| code_delay_ps | ref_buf, logic from ref_clk to c0, coarse bank | bbpd_decide.sp, the flow, dco_code_step.sp | 301.7 | 437.8 | 228.7 |
| p_delay_ps | ref_buf, detector clock to q, logic from early to p, p bank | bbpd_decide.sp, the flow, dco_code_step.sp | 121.2 | 167.3 | 97.8 |
| handover_ps | ref_buf, logic from ref_clk through the toggle's register to the dither's sync1 and its setup, less tap_buf, the prescaler and the prescaler clock's tree to sync1 | bbpd_decide.sp, the flow, buf_tap.sp, div_release.sp | 146.5 | 228.2 | 104.9 |
| dither_delay_ps | tap_buf, prescaler, logic from the prescaler port to f, fine bank | buf_tap.sp, div_release.sp, the flow, dco_code_step.sp | 302.2 | 416.4 | 231.9 |
| release_delay_ps | ref_buf, logic from ref_clk to hold_n, prescaler setup, less tap_buf | bbpd_decide.sp, the flow, div_setup.sp, buf_tap.sp | 249.3 | 376.3 | 179.7 |
| count_delay_ps | tap_buf, count_fe from the prescaler's clk pin to the first g bit that moves | buf_tap.sp, div_release.sp | 76.0 | 103.3 | 57.9 |

The parts measured on transistors read as below in the same runs.

| Part (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_buf, pad to clock | 16.8 | 21.4 | 13.6 |
| detector clock to q, d settled | 35.6 | 54.1 | 24.4 |
| tap_buf | 17.7 | 21.9 | 14.2 |
| prescaler, clk pin to output | 20.9 | 29.0 | 15.6 |
| prescaler setup for hold_n | 15.5 | 23.6 | 11.1 |
| count_fe, clk pin to the first g bit | 58.2 | 81.4 | 43.7 |
| coarse bank | 24.1 | 21.6 | 27.7 |
| fine bank | 22.5 | 21.0 | 27.1 |
| p bank | 38.1 | 43.5 | 39.3 |

The logic's share comes from one run of the flow on this tree (`flow/run.sh WORK`), whose routed design was then read at each library by flow/logic_share.tcl (the flow's `make run` with RUN_SCRIPT set to it and TIMBRE_CORNER to slow, fast or typical, as bench/flow.py runs flow/timing.tcl), outside the flow bench. The figures were read from its path reports. The bench holds it in `FLOW_DELAYS` in bench/blocks.py. Each figure is the flow's arrival less the transition of its input port, since the SDC drives that port from a kit cell that stands for the analog block's output stage, which the bench measures on transistors. ss_hot takes the slow library (0.63 V), ff_cold the fast one (0.77 V), and tt the kit's typical library (TT, 0.70 V), which is tt's own supply and which the flow's power report also reads. early_to_p and prescaler_to_f at the slow and fast libraries are the flow bench's figures (Logic through the OpenROAD flow, Results) less the port's transition.

| Logic's share (ps) | Slow | Typical | Fast |
|---|---|---|---|
| ref_clk to c0, clock tree, register and INVx1 | 394.8 | 260.8 | 187.4 |
| ref_clk to hold_n | 353.2 | 234.7 | 169.2 |
| early to p, NOR2x1 | 48.3 | 30.6 | 20.5 |
| prescaler port to f, clock tree, register and decoder | 344.5 | 241.1 | 175.1 |
| ref_clk to the dither's sync1, toggle register, and sync1's setup | 332.0 | 220.2 | 160.2 |
| prescaler clock's tree to sync1 | 74.3 | 51.9 | 39.1 |

The flow times every output into its 5 fF port load. On transistors the c0 line carries its bank as well, and the INVx1 takes 42.9 ps from its input to the line's 50% crossing. That difference is not in the model's code delay.

A count whose DCO edge falls at or after t(k) + handover_ps sees update k, and an earlier one sees update k - 1. The hand-over may fall before or after the p delay, and at all three corners the measured one comes after it (by 25 ps at tt, 61 ps at ss_hot and 7 ps at ff_cold). `Delays` refuses only the delays that the closed loop's order cannot place.

| Rule | Hazard it guards |
|---|---|
| code_delay_ps after the detector's sample and the release delay, and before the next cycle's samples | The sample and the release of edge k read update k - 1's range and coarse |
| p_delay_ps after the detector's sample, and before the next cycle's samples | p of edge k cannot act before the sample that decides it |
| handover_ps from 0 to the release delay | Update k - 1's counts are all clocked before update k holds or releases the dividers, so a later hand-over would clock counts that a held prescaler does not make |
| handover_ps plus dither_delay_ps after the detector's sample and the release delay | Update k's counts are clocked after edge k's sample and release, so their fine codes must not act before them |

model/loop.py's `LoopParameters` keeps the same rules for its p and dither delays and takes a hand-over from 0 to below the next edge's sample. Its loop once stopped with "DCO codes must change in time order" at dither delays of 250 ps and up (on the tt record with the hand-over at 110 ps). Taking a new p with none on its way applied every fine code in the queue, including those due after the new p. It now applies only a p still on its way.

The CI run of commit 10b8bc5 ran the model with the six delays left out, so that the defaults stood. The blocks bench then ran once at tt and once at ss_hot on this tree with every delay as measured (`build/venv/bin/python bench/blocks.py --corner CORNER --wires 2`, schematic). Every figure below comes from the model on those runs' tables and delays. ff_cold was not run.

| Row | tt, defaults, CI run of 10b8bc5 | tt, measured delays | ss_hot, measured delays | Limit |
|---|---|---|---|---|
| model_lock_cycles | 1612 | 1612 (1610 at N = 16) | 1676 (1610 at N = 16) | 2000 |
| model_ramp_slips, model_ramp_unlocks | 0, 0 | 0, 0 | 0, 1 (missed) | 0, 0 |
| model_bandwidth_mhz | 13.48 | 13.40 (13.00 at N = 12) | 12.09 (11.94 at N = 12) | 25 |
| monitor_flag_cycles | 101 | 101 | 101 | 128 |
| monitor_false_alarms | 0 | 0 | 0 | 0 |
| model_pick_ramp_slips, model_pick_ramp_unlocks | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| model_pick_coarse_high, model_pick_coarse_low | 56, 9 | 56, 9 | 58, 7 | 62, 1 |
| model_rj_ps | 0.475 | 0.394 | 0.557 | 5 |
| model_finder_steps | 0.130 | 0.130 | 0.150 | 1 |

With the gear 0 of that run (Ki 1/2, kf 2), the ramp of N = 12 from -40 C at ss_hot missed model_ramp_unlocks. Its start from reset at -40 C with the DCO phase 0 began tracking with a phase error of 772 ps (the measured release and divider delays), gear 0 swung the integrator from 12 to 23, 4 and 27 over its 100 cycles, so gear 1 began near 19 where lock lies near 12.5, and the slow gears then rang with up to 1700 ps of phase error for thousands of cycles. Gear 0 now takes Ki 1/4 and kf 4. On the tt and ss_hot records above and on the ff_cold record of the same step, every cold start at N = 12 and 16, ten DCO phases and -40, 25 and 125 C flags lock, by edge 1548 at the corner's temperature, and gear 0 settles in about 50 updates (failure notes, Acquisition gears against the measured delays at ss_hot). With it the model rows read lock 1548 cycles at each corner, ramp slips and unlocks 0 and 0, bandwidth 13.37, 12.15 and 12.89 MHz at tt, ss_hot and ff_cold, and the monitor, pick-end and finder rows as in the table. The CI run gives each corner's figures.

At tt the model part took 211 CPU s (cpu_model_s) and 115 s of wall time on two processes, of which the ramps took 81 CPU s and the pick-end ramps 95 CPU s. At ss_hot it took 156 CPU s. With the measured delays `System` clocks up to three spans of counts an edge against one, which cost 5% more CPU than the defaults over three ramps of 40,000 cycles from -40 C at each N (17.3 against 16.4 CPU s).

In reference cycle k the closed loop takes these steps. Each change takes effect at its own time, whatever the order in which the steps hand it over. The sample's bound below is t(k) plus the smaller of the detector offset (0 when negative) and handover_ps.

| Step | When | What |
|---|---|---|
| 1 | edge k | A frequency step at edge k rescales the DCO's segments after t(k) |
| 2 | each count up to the sample's bound | The plant finds the count's DCO edge under every change that reaches the DCO before it, the dither takes that edge with update k - 1's toggle and word, and its fine code waits for the edge plus the dither delay |
| 3 | t(k) + detector offset | Every change that reaches the DCO before the sample is applied, then the detector samples fb and count_fe's Gray code is read |
| 4 | edge k | The reference domain clocks with edge k - 1's decision and forms update k, and p = track and not early of edge k waits for t(k) + p delay |
| 5 | each count up to t(k) + handover_ps | As step 2, with update k - 1's word, so a count after the p delay sees edge k's p |
| 6 | t(k) + release delay, t(k) + code delay | The dividers are held or released, and range and coarse of update k wait for their time |
| 7 | each count from t(k) + handover_ps to t(k + 1) | As step 2, with update k's toggle and word |

Every DCO edge time is exact: the phase is a real number, piecewise linear between changes, and a count's edge is found on the segments that hold at its time. model/loop.py's `simulate` takes steps 2 to 5 and 7 in the same order. A `LoopState` of cycle k lies from t(k) plus the larger of the p delay and handover_ps to t(k + 1) plus the sample's bound, and `check_instant` refuses other instants.

The order before this one clocked update k's counts up to t(k + 1) + handover_ps before it sampled edge k + 1, so it needed the hand-over before the p delay. tests/test_model_order.py runs `System` and `simulate` at delays that order took and compares with its records (tests/cases/model_order_records.json, written by tests/cases/model_order_records.py at commit f5015ff). Every column matches to the digit but the fine code at the sample, which the order before read after changes that a count up to the hand-over had already applied. In the case with a 38 ps hand-over at N = 12 it differs at 7 of the 161 edges kept, and the new column is the DCO's code at the sample at every edge. The order before also stepped the DCO's frequency after the counts up to t(k) + handover_ps, so those counts missed the step.

The phase error of edge k is the lag of the fb edge paired with edge k at release, in ps at the present period, positive when fb is late. It is NaN while the logic is not tracking. It is not wrapped, so a slip shows as a jump of a whole reference period. A slip is a change of the fb edge nearest a reference edge, which is the same as a phase error beyond half a reference period.

## Closed-loop runs

`System` clocks the plant, `Control` and `Dither` once per reference edge in the order of the table above. At edge k `Dither.edge` runs on each prescaler count up to the sample that sees update k - 1, the plant samples the detector and count_fe, `Control.clock` runs the cycle that ends at edge k with the decision of edge k - 1 and the Gray code of edge k, the plant takes the p of edge k's decision, `Dither.edge` runs on the rest of update k - 1's counts, the plant takes the range, coarse and hold after edge k, and `Dither.edge` runs on each count up to edge k + 1 that sees update k. A dither that has taken its word and holds a fraction of 0 changes nothing on a count, so the run passes over its counts. The reset pin rises before edge 1 and the logic leaves reset on edge 3. At N = 12 the control register is written on that edge, because its reset value selects N = 16, and the sequence restarts as it does for a change of N. The record holds, for every edge, the phase error, the DCO's mean frequency over the cycle that starts there, temperature, range and coarse codes, the fine code at the DCO at the edge's sample, the p of the edge's decision, integrator, lock flag, loss pulse, alarm, state, decision, Gray code, the window count, and the inputs that timbre_ctrl gives its counter and monitor.

| Run | What it does | Figure |
|---|---|---|
| Cold start | From reset through the five gates, pick, solve, hold, release, geared acquisition and lock detection at N = 12 and 16, with the DCO phase at reset 0, 0.2, 0.4, 0.6 and 0.8 (these place the first DCO edge after the release across a whole period). | model_lock_cycles, the latest edge of the lock flag |
| Ramp | A cold start at -40 or 125 C, then from the first lock a linear ramp to the other end over 250,000 reference cycles (1 ms), and 512 cycles at the end, at N = 12 and 16. | model_ramp_slips and model_ramp_unlocks, totals over the four ramps from the first lock |
| Pick-end ramp | The same ramp on the corner's tables scaled to a process point where the finder solves its highest code at -40 C or its lowest at 125 C (Ends of the range pick, below). | model_pick_ramp_slips, model_pick_ramp_unlocks, model_pick_coarse_high and model_pick_coarse_low |
| Monitor | Lock at the corner's temperature, then after 128 cycles a 2% step of the DCO's frequency, of each sign, at 64 onsets one cycle apart, so at every position in the 64-cycle window, at N = 12 and 16. | monitor_flag_cycles, the worst cycles from the onset to the alarm |
| Lock hold | Lock at the corner's temperature and 2,048 cycles more, at N = 12 and 16. | part of monitor_false_alarms |

The monitor cases step the DCO, not the reference. The monitor exists to tell the receiver that its clock is not N times the reference, and a DCO that moves by 2% (a supply or bank fault, or a jump the loop cannot follow) is that deviation in the receiver's own clock. A reference step is a change of target that the loop is meant to follow. To the counter and the loop the two are the same to first order, a 2% error of the DCO against the reference, so a reference step of the opposite sign gives the same latency. The loop keeps acting after the step. It slips, and lock is lost at the same window that raises the alarm.

## Corner figures

`figures(record)` in bench/monitor_run.py runs every step above on one corner's record through model/corner.py, replays the monitor's records into the RTL, and returns the blocks bench's model figures. The record is the blocks bench's JSON (a dict, or the path of its file).

| Key | Content |
|---|---|
| corner | corner name |
| temperature | the corner's temperature in C |
| tables | temperature in C (as text, such as "-40") to rows `[range, coarse, fine, p, period_ps]`. The corner's own temperature holds every range's coarse 0, 32 and 63 at fine 0, 16 and 31, and p = 1 at coarse 32 fine 16. -40 and 125 C hold every range's mid, and the same grid for each range that the finder picks at any of the three temperatures at N = 12 or 16. |
| finder_rows | rows `[range, coarse, fine, 0, period_ps]` at the corner's own temperature, one for each code the finder solves there at N = 12 or 16. Optional for `load`, required by the figures. |
| delays | fb_delay_n12_ps, fb_delay_n16_ps (prescaler clock pin to fb) and bbpd_offset_rise_ps are required. tap_buf_delay_ps (0), code_delay_ps (150), release_delay_ps (40), count_delay_ps (30), handover_ps (0), dither_delay_ps (150) and p_delay_ps (150) are optional, with the defaults in parentheses, and the blocks bench gives every one of them (Timing of the codes), so `Corner.defaulted` is empty for its record. Other keys are ignored. |
| source | optional text on where the tables came from |

A missing key, a table at neither end temperature or not at the corner's own, a finder row off p = 0 or given twice, a row that is not five finite numbers, a grid with a missing point, a period that does not fall as the code rises, a code twice, or a missing or non-finite delay raises `RecordError`. The plant's divider delay is the fb delay plus tap_buf_delay_ps.

| Figure | Step | Table it uses |
|---|---|---|
| model_finder_steps | `model.finder.finder_error_steps` with the record's finder rows as `measured`, worse of N = 12 and 16. A case with the error bit set counts as 64 steps. | the corner's own temperature for the codes and the coarse step, the finder rows for the frequency |
| model_lock_cycles | cold starts, worst of both N and five phases | the corner's own temperature |
| model_ramp_slips, model_ramp_unlocks | the four ramps | all three, linear in temperature |
| model_pick_ramp_slips, model_pick_ramp_unlocks, model_pick_coarse_high, model_pick_coarse_low | the four pick-end ramps, run by the blocks bench's model part (`pick_figures` in bench/blocks.py) | all three, scaled |
| model_bandwidth_mhz | `model.bandwidth` at 5 ps peak modulation, on model/loop.py at the codes where each N locked in the cold start and with the record's delays (release, code, hand-over, dither and p), worse of N = 12 and 16 | the corner's own temperature |
| monitor_flag_cycles | monitor cases, replayed into the RTL | the corner's own temperature |
| monitor_false_alarms | alarms after the first lock in the lock holds, in the monitor cases before their onset, and in the four ramps, replayed into the RTL | all three |

figures also returns each N's lock cycles and bandwidth, the closed loop's own alarms in the ramps, and the CPU time of each step. The ramps run in worker processes (two by default) beside the other steps. A lock that never comes counts as the 4,000 cycles the run waits, and an alarm that never comes counts as the cycles run after the onset, so either fails its limit. A ramp whose start never locks counts as one loss of lock. When the loop never locks at the corner's own temperature at one N, the bandwidth and the monitor figures are not measured and are left out, so their rows read as not measured and fail.

bench/monitor_run.py replays records into timbre_counter and timbre_monitor, wrapped in tests/cocotb/monitor_harness.sv, under cocotb on Icarus. The harness reads the Gray code and the counter and monitor inputs of every edge from a file and writes the alarm and window count after every edge, so no Python runs per edge. The cocotb test tests/cocotb/monitor_replay.py then compares both with the closed loop's model, whose monitor is model/monitor.py, and any difference fails the run. Records are concatenated with two reset cycles between them.

| Function | Returns |
|---|---|
| `Trace.of(name, record, onset=None, quiet_from=None)` | a record's edges for the replay, with the edge of a step and of the first lock |
| `run(traces, folder)` | `MonitorResult`: flag_cycles (worst latency), false_alarms (alarm rises from the first lock up to any onset), edges, CPU time, and each trace's result. Raises `MonitorRunError` on a mismatch, a missing source or a failed simulation. |
| `step_traces(cases)` | a trace of each of `monitor_cases`' results |

### Finder row

The finder solves its codes from five gate counts by a straight line through coarse 32 and 63, and the corner's table reads the period linearly between coarse 0, 32 and 63 too. An error read on the table therefore repeats the finder's own assumption and can't see the bank's curvature or a coarse bit of the wrong weight. So the figure takes the frequency at each solved code from the DCO itself.

| Step | Function |
|---|---|
| Solve the codes on the corner's table over every combination of count offsets -1, 0 and +1 on the five counts (243 cases), bit-exact | `model.finder.solved_codes(table, n)` |
| Measure those codes on transistors at the corner and write them as finder_rows | bench/blocks.py |
| Read each case's error as the measured frequency less the target, over the table's coarse step at that code | `finder_error_steps(table, n, measured=periods)` |

A solved code that the finder rows lack raises an error naming it, and a record without finder rows fails `figures` with `RecordError`. The summary's line also gives the error at exact counts read on the table, and the closed form's code and error on the table, so the difference between the two readings is the DCO's departure from the finder's line. The synthetic record's finder rows come from its own linear period, so there both readings agree.

At tt the blocks bench's run `signoff sim signoff/timbre.toml blocks --corner tt --out build/finderfix/clean_tt` (schematic tables and finder rows, model figures) solved six codes, three at each N, and measured them 0.06 coarse steps slower than the table's line. It gave model_finder_steps = 0.151 where the table alone read 0.110. The codes are listed in DCO, The finder at its own codes.

The circuit fault tests/faults/fault_circuit_model.patch gives coarse bit 4 the weight of bit 3. On a copy with it, the same bench at tt (`--out build/finderfix/fault_tt`, schematic) solved (0, 34, 18) and (1, 35, 15) at exact counts, which read +0.753 and +1.038 coarse steps measured against +0.080 and +0.028 on the table. The model's finder step read 0.882 at N = 12 and 1.171 at N = 16. In that run the ramp from -40 C at N = 16 never locked, so the model part stopped with an error and the bench printed no model figure. The ramp now counts as a loss of lock, and in a sign-off run of the fault on a clean clone the N = 12 loop never locked at ff_cold, so the bandwidth and monitor figures are now left out there instead of stopping the bench.

### Ends of the range pick

The corner's ramps start from the codes the finder solves at the corner. A part between the corners can solve any code that the range pick allows, from about coarse 24 to 47, and then has less of the coarse bank left for the drift. So the blocks bench also ramps the model from both ends of the pick at N = 12 and 16. Each ramp runs on the corner's tables with every period, at every code and temperature, multiplied by one factor, and the scaled table stands for a process point between the corners. The scaling keeps each range's shape, the ranges' ratios and the drift in percent, which a real process point would move a little as well.

The ends follow from the finder's rule. The pick takes the range whose mid count R is nearest 0.95 of the target's count R_t, the smallest |20 R - 19 R_t|, and a tie keeps the lower range. Two adjacent ranges a and a + 1 therefore switch where R(a) + R(a + 1) = 1.9 R_t. A factor s on every period divides every count by s, so range a's mid meets its switch with a + 1 at s = (f(a) + f(a + 1)) / (1.9 f_t), with the mid frequencies f at the ramp's starting temperature and the target f_t. The solve's position x = 32 + 31 (W_mid - W_t) / (W_mid - W_top) rises as the range's counts fall. A range thus solves its highest code just below its switch with the range above and its lowest code just above its switch with the range below.

| End | Cold start at | Ramp to | Factor |
|---|---|---|---|
| Highest code | -40 C | 125 C | just below the switch of range a with a + 1 |
| Lowest code | 125 C | -40 C | just above the switch of range a - 1 with a |

`pick_end(corner, n, end)` works each end out as follows.

| Step | Rule |
|---|---|
| Choose the switch | Of the three switches, the one nearest a factor of 1 that keeps the table between the corners. The slow corner (ss) takes factors up to 1 only, the fast corner (ff) factors from 1 up, and tt either |
| Place it exactly | A bisection, to 1e-9 of the factor, finds the last factor at which all 81 combinations of count offsets -1, 0 and +1 on the four mids still pick the range. The plant's own counts lie within a count of the exact ones, so its finder picks that range too |
| Solve | `solved_codes` on the scaled table at the starting temperature, bit-exact over the 243 count offsets, gives the codes. The highest end's coarse figure is their highest coarse code and the lowest end's their lowest |
| Ramp | `ramp` on the scaled table, as for the corner's own ramps |

A ramp needs its range's grid at both end temperatures. When the record holds that range at its mid alone, or a relock reaches a code the record lacks, the ramp gives no figures, and the rows it bears on are left out and fail as not measured. `pick_end_ranges(name, mids)` gives the ranges the four ramps need, from the range mids at -40 and 125 C.

| Figure | Content |
|---|---|
| model_pick_ramp_slips, model_pick_ramp_unlocks | totals over the four ramps from their first lock, printed only when all four ran |
| model_pick_coarse_high | the highest coarse code that the two ramps from the highest end reach |
| model_pick_coarse_low | the lowest coarse code that the two ramps from the lowest end reach |
| model_pick_END_nN_factor, _solved_coarse, _slips, _unlocks, _coarse_min, _coarse_max, _cpu_s | each ramp's factor, its finder's coarse code and its figures, END high or low |

Coarse 63 or 0 is the end of the bank. A ramp that reaches it has no drift headroom left, and the fix is a change of the range pick, not of the ramp.

At tt these figures come from the blocks bench's model part (`model_figures` in bench/blocks.py, which runs `pick_figures`) on the schematic record of the CI run of commit 56bcb5f, wires 2, with the ramps on two processes. That run's records of ss_hot and ff_cold lacked one grid each, so those two corners come from whole blocks runs of this tree (`bench/blocks.py --corner CORNER --wires 2 --processes 2`, build/pick_grids), whose DCO step now also measures the ranges the pick's ends need. Every other figure of those two runs equals the CI run's.

| Corner | N | End | Range | Factor | Finder's coarse codes | Coarse reached | Slips, losses of lock |
|---|---|---|---|---|---|---|---|
| tt | 12 | highest | 0 | 1.1194 | 44 and 45 | 55 | 0, 0 |
| tt | 12 | lowest | 1 | 0.9138 | 26 | 10 | 0, 0 |
| tt | 16 | highest | 1 | 1.1173 | 45 | 56 | 0, 0 |
| tt | 16 | lowest | 2 | 0.9171 | 25 and 26 | 9 | 0, 0 |
| ss_hot | 12 | highest | 0 | 0.9766 | 46 | 58 | 0, 0 |
| ss_hot | 12 | lowest | 1 | 0.7946 | 25 and 26 | 7 | 0, 0 |
| ss_hot | 16 | highest | 1 | 0.9730 | 46 | 58 | 0, 0 |
| ss_hot | 16 | lowest | 2 | 0.7975 | 25 | 7 | 0, 0 |
| ff_cold | 12 | highest | 0 | 1.2233 | 43 | 53 | 0, 0 |
| ff_cold | 12 | lowest | 1 | 1.0084 | 27 | 13 | 0, 0 |
| ff_cold | 16 | highest | 1 | 1.2208 | 44 | 53 | 0, 0 |
| ff_cold | 16 | lowest | 2 | 1.0105 | 26 | 12 | 0, 0 |

No ramp saturated the coarse code or set the drift tracker's limit bit, and each locked at 1,546 or 1,548 edges in the range the pick chose, at one of the finder's codes. The highest end left 5 to 10 coarse codes at the top of the bank, and the lowest end 7 to 13 at the bottom. The drift takes 9 to 12 codes up and 14 to 18 down, because a coarse step is wider in frequency at the fast end of a range. The ramps took 28 to 41 CPU s each and added 105 to 124 CPU s to each corner's model part, which took 297 to 325 CPU s and 176 to 184 s of wall time in all. Run alone on two processes, the pick-end ramps of one corner took 61 to 83 s of wall time.

## Parameters

`LoopParameters` holds the plain figures that a bench can replace with measured ones.

| Parameter | Default | Meaning |
|---|---|---|
| table | linear table | `DcoTable` for range, coarse, fine and p |
| n | 16 | division ratio, 12 or 16 |
| range_code, coarse | 0, 32 | codes from the finder |
| fine_preset | 16 | fine code from the finder |
| gains | `Gains()` | shifts, gear lengths and kf, as below |
| reference | 4000 ps period | `Reference` with modulation or step |
| release_delay_ps | 40 | reference edge to the dividers' release (t_release) |
| divider_delay_ps | 60 | DCO edge to feedback edge (t_div) |
| detector_offset_ps | 0 | shift of the detector's sampling instant (t_offset) |
| code_delay_ps | 150 | reference edge to new range and coarse codes at the DCO (t_code), which `simulate` holds fixed |
| dco_phase | 0 | φ, the DCO's phase at release in periods |
| cycles | 1000 | reference cycles to run |
| handover_ps | 0 | reference edge to the earliest prescaler count that sees its update |
| dither_delay_ps | 150 | a prescaler count's DCO edge to its fine code at the DCO |
| p_delay_ps | 150 | reference edge to the p of its decision at the DCO, more than the detector offset |

With these delays a DCO on target starts with a 100 ps phase error.

The filter gains below are the model's choice and the defaults of `Gains()`. The register block sets them through the filter's ports and clamps a written gain to the ranges of the register map (Loop control logic, Registers), while `Gains()` itself takes any ki shift from 0 to 6 and any kf from 0 to 31.

| Gain | Gear 0 | Gear 1 | Gear 2 |
|---|---|---|---|
| ki_shift | 2 (Ki = 1/4) | 4 (Ki = 1/16) | 5 (Ki = 1/32) |
| gear length in reference cycles | 100 | 200 | to the end |
| kf in fine codes | 4 | 1 | 0 |

Gear 0 is shorter than the 150 cycles given in the architecture, Logic, and gear 1 longer. With gears of 150 cycles the settling measure often held only after gear 2 began, and at a fine unit of 0.14% it never held within 1500 cycles. Gear 1's Ki of 1/16 over 200 cycles brings the integrator to gear 2 near its held value, so gear 2 starts with no slow wander (failure notes, Phase wander at the last gear). Gear 0 takes Ki 1/4 and kf 4, where Ki 1/2 and kf 2 left one cold start at ss_hot ringing for thousands of cycles on the measured delays (failure notes, Acquisition gears against the measured delays at ss_hot).

A DCO table is a CSV file with the header `range,coarse,fine,p,period_ps`. Within each range, the p = 0 rows must fill a grid of two or more coarse and fine codes, and the period must fall as either code rises. The model reads the grid bilinearly. One or more p = 1 rows per range give the proportional step, the mean of their period drops. `linear_table(frequency_ghz, ...)` makes a synthetic table with a fine unit of 0.1% of frequency, 10.3 fine codes a coarse step and a quarter-unit proportional element, each a keyword you can change. A table with a missing grid point, a rising period, a code out of range, a duplicate row or an unreadable entry raises `TableError`.

## Running

Run everything from the repository root with the project's venv.

| Command | What it does | CPU time |
|---|---|---|
| `build/venv/bin/python model/study.py` | gain study, prints every result below | 165 s |
| `build/venv/bin/python model/study.py --jitter RECORD ...` | deterministic jitter study on blocks records (Deterministic jitter study) | 3 minutes on two processes |
| `build/venv/bin/python bench/monitor_run.py --figures RECORD` | every model figure of one corner record, "name = value" on stdout and each step on stderr | 2 minutes on two processes |
| `build/venv/bin/python model/corner.py --write-synthetic PATH` | writes the synthetic tt-like record | 1 s |
| `build/venv/bin/python bench/monitor_run.py RECORD` | the monitor cases and ramps of one record against the RTL alone, in one process | 75 s |
| `build/venv/bin/python model/plots.py` | redraws the four plots (`--only NAME`, `--record RECORD`) | 20 s |
| `build/venv/bin/python -m pytest tests/test_model.py tests/test_plant.py` | filter, lock, bandwidth, table and plant tests | 2 s |
| `build/venv/bin/python -m pytest tests/test_system.py tests/test_corner.py` | closed loop, record, replay and figures tests (Icarus needed) | 15 s |
| `build/venv/bin/python -m pytest tests/test_model_order.py` | step order of `System` and `simulate` against the order before, the measured tt delays, the state window and the delay rules | 2 s |

tests/cases/model_corner_tt.json is the synthetic tt-like record, written by `model/corner.py --write-synthetic` and checked against its generator by tests/test_corner.py. tests/cases/model_order_records.json holds the records of the step order before this one, written by `build/venv/bin/python tests/cases/model_order_records.py` at commit f5015ff. Run today, the generator writes today's records, so you keep the file as it is. Its period is linear in code (range 0 mid 2.56 GHz at 25 C, ranges 1.34 apart, a period ratio of 2.2 over each range, 10.03 fine codes a coarse step, p = 0.29 of a fine code), and its period is 5.5% shorter at -40 C and 9% longer at 125 C. Its delays are the schematic tt figures of Dividers and counter front end and of Detector and reference receiver, with a 12 ps tap_buf delay and a 150 ps code delay assumed. It is not a measurement.

From your own script you call the model as follows.

```python
from model.dco import DcoTable
from model.loop import LoopParameters, simulate, step_response
from model.settling import settle_cycle

parameters = LoopParameters(table=DcoTable.from_csv("dco_tt.csv"), n=16, coarse=30, fine_preset=18)
record = simulate(parameters)
print(settle_cycle(record.phase_error_ps, record.fine_integer), record.slips)
response = step_response(parameters, step=0.005)
```

`simulate` returns per-cycle arrays of phase error, decision, fine code, p, integrator, gear and DCO frequency, with the slip count. `step_response` locks for 1000 cycles, steps the reference frequency and returns cycle, DCO frequency, phase error and fine code from 50 cycles before the step. It raises an error when the loop has not locked before the step.

The closed loop runs from a corner record as follows.

```python
from bench.monitor_run import figures
from model.corner import load
from model.system import cold_start, ramp

corner = load("tests/cases/model_corner_tt.json")
system, locked = cold_start(corner.table, corner.delays, 16, corner.temperature, dco_phase=0.0)
record = system.record()
print(locked, record.slips(locked), record.wrapped_error_ps()[locked])
result = ramp(corner.table, corner.delays, 16, -40.0, 125.0)
print(result.slips, result.unlocks, result.coarse_span)
print(figures("tests/cases/model_corner_tt.json", processes=2))
```

`System.run(cycles, stop_at_lock, stop_at_alarm, step)` continues a run, and `System.copy()` branches one, which is how the monitor cases share a lock.

To compare the RTL with the filter, drive both with the same early bits and compare `trace(early_bits, gains, fine_preset)` from model/filter.py edge by edge.

## Gain study results

Every figure here comes from the model on the synthetic linear table, in the run of `build/venv/bin/python model/study.py` on this tree with the prescaler-clocked dither, the direct p and Ki 1/32, and takes the worst over both signs of error and five DCO phases at release. No transistor table has been fed in yet. The settle cycle is the held-lock measure of model/settling.py, which the settling run of the loop bench also uses.

| Figure | N = 12 | N = 16 |
|---|---|---|
| settle cycle from the finder's codes 0.4% off with a 100 ps start | 134 | 102 |
| settle cycle from one coarse step (1.03%) off | 109 | 105 |
| tracking bandwidth at 5 ps peak modulation | 9.0 MHz | 9.1 MHz |
| jitter peaking | 4.5 dB | 4.7 dB |
| locked phase error, peak-to-peak | 2.3 ps | 2.1 ps |
| longest run of equal decisions in lock | 3 | 4 |
| peak phase error after a +0.5% reference step | 1,561 ps | 1,558 ps |
| cycles until the phase error stays within 25 ps after that step | 5,150 | 4,919 |
| longest run of equal decisions after that step | 315 | 315 |

The study also tests the fixes of two faults found in the plan. The proportional path alone (kf 0 in every gear) lets the integrator swing over 13 codes in gear 0 and acquisition from one coarse step takes up to 5,693 cycles. Gearing kf only in gear 0 brings that to 1,777 cycles, still over the 250-cycle start-up budget, because gear 1 then rings. Gearing kf in gears 0 and 1 brings it to 163 cycles with the plan's gear lengths, and the chosen gear lengths bring it to the figure in the table. A start 2 ns late, in place of the released state, never settles within 1500 cycles and slips at both signs of error.

Against the DCO and the delays (fine unit 0.07 to 0.14%, 9.1 to 11.9 fine codes a coarse step, proportional element 0.2 to 0.3 of a fine unit, p and dither delays together 100 to 300 ps, detector offset of 10 ps either way) the chosen gains acquire one coarse step within 114 cycles at a fine unit up to 0.1%, and within 217 cycles at 0.14%, inside the start-up budget.

On a synthetic table N = 12 and N = 16 differ only through the DCO's phase at release, because a fine code moves the phase by the same amount each reference cycle at both ratios.

The 0.5% step is slow to recover because only the quarter-unit proportional element damps the last gear, and Ki 1/32 takes twice as long as 1/16 to follow the step. Its runs of equal decisions are longer than the lock detector's loss rule allows in the last gear, so expect a loss-of-lock flag during such a step. In lock the runs stay under the lock rule's limit.

The plots below were drawn by model/plots.py on the present logic, with the blocks record at tt of the CI run of commit 10b8bc5 (`--record`), and the lock and bandwidth plots use the script's own synthetic cases.

![Lock from the finder's codes](plots/model_lock.png)

![Jitter transfer](plots/model_bandwidth.png)

## Closed-loop results

These figures come from the model on the synthetic tt-like record (tests/cases/model_corner_tt.json), with the prescaler-clocked dither, the direct p and Ki 1/32, in one run of `build/venv/bin/python bench/monitor_run.py --figures tests/cases/model_corner_tt.json` with two processes on a machine shared with other jobs. No transistor table has been fed in, so none of them is a figure of the design.

| Figure | N = 12 | N = 16 | Specification's limit |
|---|---|---|---|
| finder error (coarse steps) | 0.150 | 0.108 | 1 |
| cycles from reset to the lock flag, worst of five DCO phases | 1,740 | 1,738 | 2,000 |
| cycle slips over both ramps | 0 | 0 | 0 |
| losses of lock over both ramps | 0 | 0 | 0 |
| tracking bandwidth | 11.7 MHz | 12.0 MHz | 25 MHz |
| cycles from a 2% DCO step to the alarm, worst of 128 | 101 | 92 | 128 |
| false alarms after the first lock | 0 | 0 | 0 |

The lock flag comes at edge 1,546 to 1,548 at three of the five DCO phases at N = 12 and four at N = 16, and 64 or 192 cycles later at the others, where the loop needs one or three more of the lock detector's 64-cycle windows.

| Step | CPU time |
|---|---|
| finder, both N | 0.04 s |
| ten cold starts | 2.1 s |
| bandwidth, both N | 12.9 s |
| four ramps, model | 151.4 s |
| four ramps, RTL replay | 32.2 s |
| monitor cases and lock holds, model | 3.9 s |
| monitor cases and lock holds, RTL replay | 12.1 s |
| every step | 214.6 s, in 120.6 s on two processes |

Each ramp of 252,000 edges took 30 to 43 CPU s there, 120 to 170 us an edge. The same machine's load moves that by a third or more from run to run, so compare CPU times only between runs made side by side.

The cold start and ramp plots below come from the same run of model/plots.py, on the blocks record at tt of the CI run of commit 10b8bc5, not on the synthetic record.

![Cold start at N = 16](plots/model_cold_start_n16.png)

![Ramp from -40 to 125 C at N = 16](plots/model_ramp_n16.png)

## Deterministic jitter study

The held lock's deterministic TIE missed the specification's 15 ps stretch row with the fine code dithered once a reference cycle, a fine unit worth about 6.7 ps, and p from a register. A first run of the study, on model options that read the integrator at each prescaler count as it stood, chose the prescaler-clocked dither, a direct p, a final Ki of 1/32 and the bank's own p step, and the logic now has them. `build/venv/bin/python model/study.py --jitter RECORD ...` weighs the final Ki and the p step on that logic, hand-over included. Every figure in this section comes from the model, not from the schematic or a layout.

### Method

The study runs the final ki shifts 4, 5 and 6 (Ki 1/16, 1/32 and 1/64, gears 0 and 1 unchanged) and the p step at 1, 2 and 4 times the bank's own step, on each corner's table at its own temperature and at N = 12 and 16. model/loop.py's loop dithers on the prescaler clock with the hand-over of the timing table above and drives p from each edge's decision, with the corner's delays and the defaults for the three delays the record lacks.

| Figure | How it is taken |
|---|---|
| held TIE | The closed loop's cold start at the corner gives the range, coarse code and whole fine code F0 of the held lock. The reference period is set so that the lock falls at F0 + j/16 for j = 0 to 15. Each run starts at fine F0 and the TIE is the peak to peak of every DCO edge between reference edges 1,000 and 1,999 against a grid of the reference period over N, mean removed, as the loop bench takes its settled TIE. The worst of the sixteen is kept. `LoopRecord.dco_edges(first, last)` gives the edges. |
| slips | Held runs, and a 0.5% reference step of each sign after 1,000 cycles of lock at j = 8, followed for 1,500 cycles |
| settling | The gain study's start cases, the finder's codes 0.4% off with a 100 ps start, five DCO phases, both N, on the synthetic linear table with its p step scaled the same |
| peaking of abs(1 - H) | model/jitter.py's linear loop at the lock's fine and p steps, with the detector gain solved from the held phase error's rms and the corner record's ring and reference noise as model/jitter.py solves it. Its p path has no register's cycle and its integral path waits for the hand-over (Random jitter estimate, Model). |

The corner tables come from the blocks records of the CI run of commit 8665b34 (schematic, wires 2). At the held lock the fine step is 0.144 to 0.170% of the period and the bank's p step 0.28 to 0.29 of a fine unit.

### Results

The run was `build/venv/bin/python model/study.py --jitter TT SS_HOT FF_COLD --processes 2` on this tree, each argument that CI run's blocks record of the corner. It took 2.8 minutes of wall time and 329 CPU s on two processes. Each cell gives the worst held TIE in ps pp over the corners, both N and the sixteen lock fractions, then the highest peak of abs(1 - H), which lies at 125 MHz, half the reference rate, in every row.

| Final Ki | p step x1 | p step x2 | p step x4 |
|---|---|---|---|
| 1/16 | 9.5, +7.3 dB | 8.0, +8.1 dB | 11.4, +10.1 dB |
| 1/32 | 6.3, +4.5 dB | 7.7, +7.4 dB | 11.4, +10.2 dB |
| 1/64 | 5.5, +5.0 dB, 4 slips | 7.2, +9.2 dB | 11.2, +9.9 dB |

The slips are those of the 0.5% step at ss_hot with Ki 1/64 and the bank's p step, two at each N, where the phase error reaches half a reference period (2,007 and 2,008 ps). No held run slipped.

| Figure | Ki 1/32, the bank's p step |
|---|---|
| held TIE, tt (ps pp) | 3.4 to 6.3 |
| held TIE, ss_hot (ps pp) | 3.0 to 5.2 |
| held TIE, ff_cold (ps pp) | 3.3 to 5.5 |
| peak phase error of a 0.5% step, worst (ps) | 1,105 at ss_hot |
| slips | 0 |
| settle cycle from the finder's codes, worst | 134 |
| peak of abs(1 - H), worst corner | +4.5 dB |

The study still recommends a final Ki of 1/32 and the bank's own p step. Of the choices with no slip and a held TIE under 15 ps it has the lowest TIE, and its peak of abs(1 - H) is the lowest of all. With the hand-over its worst held TIE is 6.3 ps, against 6.6 ps in the first run, and it settles by cycle 134 from the finder's codes, against 79, still well inside the 700 of the settling target. The step's peak phase error of 1,105 ps leaves about 900 ps before a slip. A p step four times the bank's raises the TIE to 11 ps or more and abs(1 - H) by 5 dB.

These are model figures only. The loop bench's settling run has not yet run on the new logic, so the schematic's held TIE is not measured.

## Not yet modelled

The loop's edge-by-edge runs carry no random noise. Random jitter is a separate estimate (model/jitter.py, in the random jitter guide) that folds the ring's ISF and device noise into the loop's linear transfer. The DCO takes a code change at once, part way through a period, and its temperature is taken once a reference cycle, at the range and coarse change, during a ramp. The detector has no metastable region, count_fe's Gray code is read without a metastable bit, and the dither's synchroniser resolves within its prescaler period. The hand-over rule is a time, so the model never shows a prescaler edge that races the reference edge. The plant reads the coarse bank as linear between the measured coarse codes, so the carries' steps are not modelled. The blocks bench's delays leave out what follows. The flow times every code port into 5 fF, while on transistors the INVx1 on c0 takes 43 ps at tt into the bank's line. Only c0 of the coarse bank is stepped, and range changes take the coarse bank's delay. The detector's time to resolve is its clock to q with d settled, not near its flip. The logic's share at tt comes from the typical library, not from the flow's own corners.
