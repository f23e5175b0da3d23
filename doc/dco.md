# DCO

The DCO is a ring of four pseudo-differential stages (analog/dco_stage.sp) closed with one crossed pair of wires in analog/dco.sp. Each stage drives its two outputs with a fixed inverter leg and three switched legs, ties them with a weak cross-coupled latch, and loads each output with three banks of varactors. The range code sets how many legs drive, and the coarse, fine and proportional codes set how much capacitance each node carries. The eight ring nodes n0 to n7 are the eight 45-degree phases.

Every bank unit is an nmos_slvt varactor at l=60n whose gate sits on the ring node and whose source and drain sit on the code line. A high code line keeps the channel off, so a code of 1 switches that unit out. Code 63 is the fastest coarse code, and the period falls linearly as a code rises. Each coarse bit is one device of 10 fins times its weight, and each fine unit is one device of one fin, so the fine bank of 31 units spans about three coarse steps. Where each node's capacitance goes is tabulated in DCO node capacitance.

The proportional element is one more one-fin varactor per node whose source and drain (the plate) switch between two levels from bank_bias. Over the capacitance bench's corners the one-fin varactor's capacitance falls by the same fraction of a unit for the same fraction of vdd, so bank_bias is a supply divider. It sets vlo to 0.1 vdd and vhi to 0.255 vdd, which moves a quarter of a fine unit's capacitance, and its 25 kohm divider draws 20 uW at tt. In frequency the step comes out slightly larger (see Results).

The ring also has a static state with out_p equal to out_n at every stage. While en is low, a hold pair pulls n0 low and n4 high and the decoder drops every stage to its fixed leg, so the hold wins at every range. When en rises the ring starts from that split state. Only en leaves the static state, so en must rise after the supply. Dummy devices give the other six nodes the same drain load as the hold.

```
         in_p ──┬── fixed leg ──────────────┬── out_p ──┬── coarse bank c0..c5 (1, 2, 4, 8, 16, 32 units)
                ├── leg 0 (header sb0, footer s0)      ├── fine bank f0..f30 (one unit each)
                ├── leg 1 (header sb1, footer s1)      ├── proportional varactor, plate at vhi when p is 1, else vlo
                └── leg 2 (header sb2, footer s2)      └── latch ── out_n
         in_n ── the same four legs ────────────────── out_n ── the same banks
```

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| dco | en | input | 1 runs the ring, 0 holds n0 low and n4 high |
| dco | r0 r1 | input | range, 0 slowest to 3 fastest |
| dco | c0 .. c5 | input | coarse code, binary, 1 removes capacitance |
| dco | f0 .. f30 | input | fine code, thermometer, 1 removes one unit each |
| dco | p | input | proportional code, 1 removes a quarter unit |
| dco | vhi vlo | input | plate levels from bank_bias |
| dco | n0 .. n7 | output | ring nodes, n0 leads n1 by 45 degrees, and so on |
| dco_stage | in_p in_n out_p out_n | input, output | one stage, out_p is the inverse of in_p |
| dco_stage | s0 s1 s2 | input | switched legs on, thermometer |
| dco_stage | c0 .. c5, f0 .. f30, p, vhi, vlo | input | as on dco |
| bank_bias | en | input | 1 turns the divider on |
| bank_bias | vhi vlo | output | plate levels |
| all | vdd vss | supply | 0.7 V nominal |

The range decoder turns r into the stage selects as below, and gates every select with en.

| r1 r0 | s2 s1 s0 | Drive |
|---|---|---|
| 00 | 000 | fixed leg, 24 fins |
| 01 | 001 | 34 fins |
| 10 | 011 | 48 fins |
| 11 | 111 | 67 fins |

The stages are wired as below. Stage 0's inputs are crossed, which makes the loop invert.

| Stage | in_p | in_n | out_p | out_n |
|---|---|---|---|---|
| 0 | n3 | n7 | n0 | n4 |
| 1 | n0 | n4 | n5 | n1 |
| 2 | n5 | n1 | n2 | n6 |
| 3 | n2 | n6 | n7 | n3 |

The DCO has 504 transistors, of which 304 are bank varactors. bank_bias has one transistor.

## Testbenches

| Deck | What it does |
|---|---|
| bench/decks/dco_frequency.sp | Ramps the supply in 50 ps with the ring held, releases en at 150 ps and times rising edges 3 to 7 of n0 (four periods). Codes come from `.param` lines through 200 ohm. Each node carries a real phase_buf and tap_buf, whose outputs carry 4 fF and 0.5 fF. |
| bench/decks/dco_start.sp | Starts two rings at range 3 from the state with out_p equal to out_n at every stage. One is released by en, the other has en tied high. |
| bench/decks/dco_capacitance.sp | Swings one node's parts across the supply in 20 ps and prints each part's charge as a capacitance. |
| bench/decks/dco_sweep.sp | Starts the ring as the frequency deck does and keeps it running while the codes step through a list. bench/blocks.py writes the code lines into sweep_codes.spice, each a PWL source through 200 ohm with 20 ps edges, and the timed edges of n0 for each code. For a resumed sweep it also writes every node's starting voltage there and sets the supply and enable sources to stay up. The loads are those of the frequency deck. It runs on KLU, which gave the frequency deck's edges to six digits in 60% of the time. |
| bench/decks/dco_code_step.sp | Starts the ring as the frequency deck does at one code and steps one bank's code lines off the code and back, once at each of a few instants of the ring's period. bench/code_delay.py writes code_step_lines.spice: every held line through 200 ohm as in the sweeps, and every stepped line from the output stage of the kit cell that the flow drives it with (c0 from INVx1, the fine units and p from NOR2x1 with its other input low). Each cell's input comes from a 20 ps edge behind 50 ohm, and its output carries the flow's 5 fF port load and the wire. The loads are those of the frequency deck. The deck writes n0 and every stepped line with its cell input. |

bench/dco.py runs the frequency deck. `measure(codes, corner_name=None, temp=None, wires=W, folder=None)` takes a list of (range, coarse, fine, p) tuples and returns the frequencies in GHz, running two ngspice at once. With `settled=True` it skips 2.5 ns worth of rises more before the same four periods, and `steps_ps` replaces each code's largest time step, which is how the sweep is compared with it. With no corner it takes the corner and cells from signoff's environment, else tt. It also provides `pick_range` and `solve_code`, which pick the range and solve the coarse and fine codes as the frequency finder does. A run that ends before its seventh edge is repeated 1.6 times as long, and a run that aborts on a timestep too small is repeated once with a shorter step.

You print the tuning table at one corner, and with `--targets` the codes the finder would load for 4.0 and 3.0 GHz, with

```
build/venv/bin/python bench/dco.py --corner tt --wires 2 --targets --plot
```

`--plot` writes the tuning curves to doc/plots/dco_tuning_tt.png, and `--replot` redraws them from the last tt record without simulating. `--carries` measures the band overlap at the carries of coarse bits 3 to 5 in every range instead of the table (24 runs).

## Blocks bench

bench/blocks.py is the command of the sign-off bench "blocks". At one corner it measures the DCO tables on transistors, the dividers' and detector's delays and the tap buffer's delay, writes them into one record, and then runs the loop model on that record (the model through bench/monitor_run.py, which also replays the monitor logic). It prints every figure as "name = value" and exits non-zero when a simulation fails, when a figure can't be formed or when the model part is missing. The DCO figures are printed whenever the tables were measured, but the record is written and the model run only when every step passed.

The DCO is measured with the sweep deck at three temperatures, all at the corner's process, supply and passives. The corner's own temperature gets the full table, and the other two of -40, 25 and 125 C get the codes the temperature ramp needs.

| Table | Codes |
|---|---|
| Corner's temperature | every range at coarse 0, 32 and 63, fine 0, 16 and 31, p = 0 and 1 (72), and the carries of coarse bits 3 to 5 (coarse 7 and 8, 15 and 16, 31 and 32 at fine 31 and 0, 24) |
| Other temperatures | every range's mid (coarse 32, fine 16), and for each range the finder picks at N = 12 or 16 at any of the three temperatures or that the model's ramps from both ends of its pick start in (Loop model, Ends of the range pick), coarse 0, 32 and 63 at fine 0, 16 and 31 and p = 1 at coarse 32 fine 16 |
| Finder codes, corner's temperature | every code the finder solves on the corner's table at N = 12 and 16 with each of its five counts off by -1, 0 or +1, at p = 0 |

The bench first times the four range mids roughly at each temperature (three times the step). These pick the ranges and scale each code's guessed period, which sets the code's window in its sweep. Their values stay out of the tables. The codes are then swept in groups of one range and one coarse code, in order of period. A carry code (coarse c-1, fine 31) whose period lies from the fastest code of coarse c to 2% above it is timed at the end of that sweep instead of in a sweep of its own, which leaves 48 sweeps at tt.

The sweeps of one temperature and range run one after another as a chain, slowest coarse code first, and the finder's sweeps continue their range's chain at the corner's temperature. The first sweep of a chain starts the ring from the enable and times its first code from the first rise 1.8 ns after it. These 12 first sweeps at tt and the rough runs are the bench's own start-ups of the ring. Every sweep saves each node's voltage at its last timed rise (164 nodes), and the next sweep of its chain starts from those voltages with the supply and enable already up. It changes to its own first code at once with real edges and times it from the first rise 500 ps later, or 1.2 ns later when the change moves coarse bit 5. Every later code is timed from the second rise after its change (the third after a change of more than 6% in period). After a change of coarse code the rises are counted from 500 ps after the change. Three periods are timed for each code at 80 steps a period of the sweep's fastest code and a Newton tolerance (reltol) of 1e-2, and ngspice stops at the sweep's last timed edge (the autostop option). A sweep fails when a timed edge leaves its code's window, when a measure is missing or when the first and last timed periods of a code differ by more than 0.05%. A window miss reruns the sweep with longer windows, a timestep too small reruns it with a shorter step, and a first code that is the sweep's worst and over the 0.05% reruns it with twice the time before its first timed edge, twice at most in all.

Once the tables are in, the bench solves the finder's codes on the corner's table with model/finder.py, bit-exact and read as the model reads the record, and measures them in sweeps of their own. Their guessed periods come from the table's straight lines, so their windows take the 25% margin of the rough runs. A code already in the table is taken from it. The bench prints each code with its frequency and the finder's summary line for each N, which sets the error at the measured codes beside the error read on the table and the closed form. The model judges the finder row on these rows (Loop model, Finder row).

The divider delays come from bench/dividers.py (`measure`), the detector's from bench/detector.py (`measure` with 18 halvings) and the tap buffer's from the tap deck of bench/buffers.py. Once the tables are in, the bench steps the coarse, fine and p code lines at the finder's code at N = 16 (Code line delay) and adds the measured parts to the logic's share from the flow to form the model's code, p, hand-over, dither, release and count delays, which it prints part by part and writes into the record (Loop model, Timing of the codes). The random jitter step is bench/jitter.py (`measure`), described in the random jitter guide. Every deck takes the corner's wire load times the bench's `--wires`, which signoff sets to the locked 2. Each step runs in its own process, so the CPU time it prints includes its ngspice runs, and at most three ngspice run at once over all steps. The divider and detector runs take a free slot first.

You run the bench at one corner under signoff, which leaves the decks, logs and the record under build/signoff/timbre.sim.blocks/spec/blocks/CORNER, with

```
signoff sim signoff/timbre.toml blocks --corner tt
```

Outside signoff, `build/venv/bin/python bench/blocks.py --corner NAME` runs any corner of bench/spice.py into build/blocks/NAME, or into the folder `--folder` names. `--plot` draws doc/plots/dco_tuning_corners.png from the records it is given, or from every record under build/signoff. `--compare RECORD` measures eight of a record's codes with the single-code bench, as it is and settled at each code's sweep step, and writes build/blocks/compare.json.

| Figure | Meaning |
|---|---|
| dco_low_ghz, dco_high_ghz | lowest and highest frequency in the corner's table |
| band_overlap_mhz | worst of the 12 carries, coarse c-1 at fine 31 less coarse c at fine 0, negative for a gap |
| range_overlap_mhz | worst of the 3 range pairs, range r at coarse 63 fine 31 less range r+1 at coarse 0 fine 0 |
| table_cold_c, table_corner_c, table_hot_c | the tables' temperatures |
| table_cold_codes, table_corner_codes, table_hot_codes | codes in each table |
| rangeN_mid_ghz, rangeN_period_ratio | mid frequency, and coarse 0 over coarse 63 in period at fine 16 |
| rangeN_fine_step_mhz, rangeN_fine_span_steps | fine step at coarse 32, and the fine bank's span in coarse steps |
| rangeN_proportional_mhz, rangeN_proportional_units | frequency step of p at coarse 32 fine 16, in MHz and in fine steps |
| dco_sweep_settle_ppm, dco_sweeps | worst difference of a code's first and last timed periods, and the sweeps run |
| finder_codes | codes in finder_rows |
| the dividers', detector's and tap buffer's figures | as their own benches print them, the detector's at 18 halvings |
| coarse_bank_delay_ps, fine_bank_delay_ps, p_bank_delay_ps, and each bank's least, largest, standard error and cell figures | as bench/code_delay.py returns them |
| code_delay_ps, p_delay_ps, handover_ps, dither_delay_ps, release_delay_ps, count_delay_ps | the model's delays as the record gives them |
| cpu_dco_s, cpu_dividers_s, cpu_detector_s, cpu_tap_s, cpu_jitter_s, cpu_code_s, cpu_model_s | CPU seconds of each step |
| cpu_total_s, wall_total_s | CPU seconds of the whole bench with its ngspice runs, and its wall seconds |
| model_... and monitor_... | as bench/monitor_run.py returns them |

The record is JSON with the keys below. The model reads it with model.corner.load.

| Key | Value |
|---|---|
| corner | corner name |
| temperature | the corner's own temperature in C |
| source | "schematic" |
| tables | one list of rows [range, coarse, fine, p, period_ps] for each temperature, keyed by the temperature ("-40", "25", "125") |
| finder_rows | rows [range, coarse, fine, 0, period_ps] at the corner's temperature, one for each finder code |
| delays | the dividers', detector's and tap buffer's figures merged, among them fb_delay_n12_ps, fb_delay_n16_ps, bbpd_offset_rise_ps and tap_buf_delay_ps |

### Accuracy of the sweep

ngspice's trap rule gives a period that is long by an amount that goes with the square of the step. The frequency deck at range 0, coarse 32, fine 16 (tt, schematic, KLU) gave the following against a 1 ps step.

| Largest step | Steps a period | Frequency (GHz) | Error |
|---|---|---|---|
| 8 ps | 50 | 2.49285 | -0.28% |
| 4 ps | 100 | 2.49824 | -0.07% |
| 2 ps | 200 | 2.49956 | -0.014% |
| 1 ps | 400 | 2.49990 | |

At 50 steps a period the first and last timed periods of a settled code differed by up to 0.06%, against 0.03% at 80 steps, so the bench takes 80 steps a period. The single-code bench takes 80 steps a period up to 320 ps and 4 ps above, so its slow codes are more exact.

After the enable the period settles with a time constant of about 200 ps. At range 3, coarse 32, fine 16 (tt) the second period is 0.78% short and the fourth 0.16%, and it is within 0.01% only after about 1.4 ns. The same run with 20 ohm code lines settled the same way. A change of range or a carry into coarse bit 5 inside a sweep left the next code's first and last timed periods 0.02% to 0.18% apart, which is why a sweep holds one range and one coarse code and takes one carry code at most, timed late. A run that held each code for 3.5 ns at range 0 (tt) read the period after the carry from coarse 31 fine 31 to coarse 32 fine 0 530 ppm long one period after the change, 120 ppm long two periods after and settled after that. The single-code bench times rises 3 to 7, so its values carry part of this settling.

`bench/blocks.py --compare` on the record of the tt run below took eight of its codes and measured each with the single-code bench as it is and settled at the code's sweep step (schematic, one run each). The sweep agrees with the settled single-code runs within 0.0062%. Against the single-code bench as it is it reads 0.03% to 0.08% lower where that bench takes the finer 4 ps step or still carries the start's settling, and 0.24% higher at range 3's fastest code, where rises 3 to 7 fall in the start's settling.

| Code (range, coarse, fine, p) | Temperature (C) | Sweep step (ps) | Sweep (GHz) | Single-code bench (GHz) | Settled single-code run (GHz) | Sweep against settled |
|---|---|---|---|---|---|---|
| 1, 32, 16, 0 | -40 | 3.370 | 3.64143 | 3.64273 | 3.64136 | +0.0019% |
| 0, 0, 0, 0 | 25 | 7.152 | 1.69922 | 1.70064 | 1.69918 | +0.0022% |
| 3, 63, 31, 0 | 25 | 1.152 | 10.84900 | 10.82330 | 10.84890 | +0.0009% |
| 1, 32, 16, 1 | 25 | 3.713 | 3.30510 | 3.30663 | 3.30503 | +0.0021% |
| 2, 7, 31, 0 | 25 | 3.764 | 3.34264 | 3.34508 | 3.34265 | -0.0004% |
| 2, 8, 0, 0 | 25 | 3.844 | 3.27114 | 3.27326 | 3.27094 | +0.0062% |
| 0, 63, 16, 0 | 25 | 2.733 | 4.43726 | 4.43860 | 4.43715 | +0.0026% |
| 1, 0, 31, 0 | 125 | 6.012 | 2.09527 | 2.09672 | 2.09525 | +0.0008% |

The proportional step is a difference of about 0.04% in period, so the sweeps' numerical scatter moves it between runs. Two tt runs with 1.5 ns and 1.8 ns before the first timed edge gave range 1's step as 1.42 and 1.37 MHz, and the other ranges moved by as much as 5%.

A sweep that timed range 3's coarse 32 codes (tt) at other phases of the ring and a 0.7% shorter step moved them by -1 to +86 ppm, of which the step accounts for about 12 ppm. Two plans of the sweep therefore agree code by code to about 0.01% at best, and a plan that keeps a code's run as it was keeps its value to every digit.

### Cost of the sweep

A time point of the sweep deck costs about 9.4 ms of CPU, nearly all of it in the BSIM-CMG loads of four Newton iterations, so a sweep costs its stop time over its step.

Joining the carry codes (c-1, fine 31) to the sweeps of coarse c and stopping at the last timed edge brought the tt run at wires 2 from 105,224 to 99,622 time points (53 runs, build/blocksfast/tt_run1). Its tables equal the earlier run's in every digit except the four joined codes and one finder code, which moved by -14 to +25 ppm. At ff_cold that plan took 2 rough runs and 38 sweeps, 76,740 time points, with no sweep rerun (wires 2, schematic, build/blocksfast/ff_cold_run1).

Chaining the sweeps and reltol 1e-2 then cut the DCO tables' cost as below. You compare two runs of `bench/blocks.py --corner tt --wires 2 --processes 3` (schematic), each started from a small launcher script that moves its run folder out of build/blocks, the first with a warm-up in every sweep (build/blocksfast_base/tt_wires2) and the second with the chains (build/blocksfast_new/run3/tt_wires2). Each ran 3 rough runs and 50 sweeps, and the second resumed 38 of them. The first run's model part stopped because its launcher script lacked a main guard for the model's process pool, so it was run again on that run's record, and its CPU and wall times are added to the whole bench.

| Time points of the sweeps | Warm-up in every sweep | Chained |
|---|---|---|
| Warm-up, enable or change to the first code's timing | 31,922 | 16,954 |
| Settling, change to the first timed rise | 17,372 | 17,338 |
| Timed periods | 40,385 | 40,385 |
| Window after the last timed rise | 8,284 | 8,481 |
| Edges and start | 1,659 | 1,424 |
| All | 99,622 | 84,582 |

| Cost | Warm-up in every sweep | Chained |
|---|---|---|
| ngspice analysis of the sweeps (s) | 2162 | 1458 |
| DCO tables, CPU (s) | 2143 | 1462 |
| DCO tables, wall (s) | 961 | 694 |
| Whole bench, CPU (s) | 2943 | 2153 |
| Whole bench, wall (s) | 1046 | 765 |

The DCO tables took 32% less CPU, but other jobs loaded the 8 cores more during the first run (load average 5 to 7 against 3 to 4). The time points fell by 15% and reltol 1e-2 takes 12% fewer Newton iterations a point (range 1, coarse 63, tt, 3508 points), so at equal load you should expect about 26% less.

Against the first run, the second moved the table periods and the finder's codes as below. The 38 first codes of resumed sweeps moved by +8 ppm on average with a spread of 35 ppm rms, and the 109 codes timed later in their sweeps, whose phases moved too, by -4 ppm with 29 ppm rms.

| Codes | Count | Change in period (ppm) |
|---|---|---|
| Table at -40 C | 31 | -45.6 to +70.0 |
| Table at 25 C | 92 | -90.8 to +79.4, worst at range 0, coarse 32, fine 31 |
| Table at 125 C | 31 | -52.4 to +32.6 |
| Finder codes at 25 C | 5 | -11.0 to +43.0 |

| Figure | Warm-up in every sweep | Chained |
|---|---|---|
| dco_low_ghz, dco_high_ghz | 1.69724, 10.8077 | 1.69734, 10.8079 |
| band_overlap_mhz, range_overlap_mhz | 40.32, 2359.78 | 40.19, 2359.66 |
| model_finder_steps | 0.1302 | 0.1295 |
| model_lock_cycles, N = 12 and 16 | 1548, 1546 | 1548, 1546 |
| model_bandwidth_mhz | 17.98 | 17.25 |
| monitor_flag_cycles, monitor_false_alarms | 103, 0 | 103, 0 |
| model_rj_ps | 0.908 | 0.887 |

The proportional steps moved by up to 14% (range 1, 1.313 to 1.127 MHz), within the scatter the Accuracy of the sweep section gives for a difference of two codes 0.04% apart, and the model's bandwidth follows them. The jitter step's own code changed between the two runs, so model_rj_ps does not compare the DCO tables alone.

The following were tried and left out.

| Change | Steps or iterations | Frequencies |
|---|---|---|
| 50 steps a period instead of 80 | 37% fewer steps, counted on the tt plan | about 0.17% lower, from the table above |
| Pairing (c-1, fine 31) with (c, fine 0) in one sweep | 2% fewer steps at tt | (c, fine 0) up to 113 ppm higher (range 3, tt) |
| Chains of ranges 0 and 1, and of 2 and 3 (build/blocksfast_new/run1) | 6 starts instead of 12 | range 1's first code 816 ppm unsettled 420 ps after the change from range 0 (25 C), rerun, and 146 ppm off at 125 C |
| Every resumed first code timed 500 ps after its change (build/blocksfast_new/run2) | 80,829 time points | range 3's coarse 32 fine 31 149 ppm long after coarse 16 fine 0 (25 C) |
| Ending each sweep on the next sweep's first code, held 200 ps, and timing it 200 ps after the restart | as many points as a wait after the change, since the last window runs in full | within 26 ppm of the warm-up (range 3, coarse 63, tt) |
| reltol 1e-2, abstol 1e-8, vntol 1e-3 | 16% fewer Newton iterations | a period 52 ppm shorter |
| reltol 2e-3 or 5e-3 | 3% to 6% fewer Newton iterations | a period 6 to 8 ppm shorter |
| reltol 5e-3, counted again | 8% fewer Newton iterations | periods 3 to 9 ppm shorter (range 1, coarse 63, tt) |
| reltol 2e-2 | 16% fewer Newton iterations | periods 5 to 20 ppm shorter (range 1, coarse 63, tt) |
| reltol 1e-2 with vntol 1e-5 | 13% fewer Newton iterations | as reltol 1e-2 alone |

### Cost of the blocks bench

You compare two runs of `bench/blocks.py --corner tt --wires 2 --processes 2` (schematic), each from an archive of the tree in its own folder. The first ran the tree as it was committed (build/blocks_cut_before). The second ran it with the finder bench's changes to the sweep code, the divider runs stopped three periods after the release's N periods and 16 halvings of the detector's bracket (build/blocks_cut_after). Other benches loaded the 8 cores during both runs (load average 7 to 8), and the same sweeps took 5% less CPU in the second run.

| Step | What the rows read of it | CPU, first run (s) | CPU, second run (s) |
|---|---|---|---|
| DCO tables, 3 rough runs and 50 sweeps | every code, through the DCO rows and the model | 1490 | 1409 |
| Dividers, 2 release runs | fb_delay_n12_ps and fb_delay_n16_ps, since the release and duty rows read the loop bench | 232 | 108 |
| Detector, 26 runs in the first and 18 in the second | bbpd_offset_rise_ps | 178 | 95 |
| Tap buffer | tap_buf_delay_ps | 2 | 1 |
| Random jitter | model_rj_ps | 217 | 185 |
| Model | every model row | 141 | 198 |
| Whole bench | | 2262 | 1998 |

The second run's DCO tables and finder rows equal the first run's to every digit, and so does the jitter step's record. The two cuts moved the delays the model reads as below.

| Figure | First run | Second run | 16 halvings alone, model on the first run's record |
|---|---|---|---|
| fb_delay_n12_ps, fb_delay_n16_ps | 73.859, 74.151 | 73.721, 74.005 | 73.859, 74.151 |
| bbpd_offset_rise_ps | 2.84 | 2.85 | 2.85 |
| model_finder_steps, model_lock_cycles | 0.1295, 1548 | 0.1295, 1548 | 0.1295, 1548 |
| model_bandwidth_mhz, N = 12 and 16 | 17.245, 17.030 | 17.384, 17.061 | 17.324, 17.153 |
| monitor_flag_cycles, monitor_false_alarms | 103, 0 | 102, 0 | 103, 0 |
| model_ramp_slips, model_ramp_unlocks | 0, 0 | 0, 0 | 0, 0 |
| model_rj_ps | 0.88693 | 0.88701 | 0.88695 |

Neither cut stays as tried. The delay is the first fb edge's latency less N clk periods, and the period is the mean over the clk edges after the release. With about half the clk edges the mean moved by 0.009 to 0.012 ps a period, so the delay moved by 0.14 ps and the model's bandwidth by 0.8%, and the dividers keep their whole runs. ngspice prints the detector's edge times to 0.01 ps, so its offset moves in steps of 0.01 ps. After 16 halvings the last probe lay up to 0.0046 ps from the flip and read one step higher, which moved the bandwidth by 0.5% and 0.7%. The bench takes 18 halvings, which place the last probe within 0.0011 ps of the flip. One detector run at tt with 18 halvings (`detector.measure("tt", ..., wires=2.0, steps=18)`, build/blocks_cut_detector18) printed every figure the first run printed, bbpd_offset_rise_ps 2.84 among them, except the search resolution (0.0011 ps) and the slowest decision among the probes (93.4 ps against 118.5 ps), which no row reads. The record the model reads is then the first run's, so every model figure at tt is the first run's. It took 139 CPU seconds against 178, 20 runs against 26, so the cut saves about 40 CPU seconds a corner, 2% of the bench. It has not been run at ss_hot or ff_cold, where the offset may lie nearer a printed step.

The following were looked at and left as they are.

| Part | Share at tt | Why it stays |
|---|---|---|
| Rough runs of the range mids, 3 sweeps | 4,414 of the 86,670 time points the sweeps plan (5.1%) | They pick the end tables' ranges and scale every later window to a 5% margin. Without them each window would take the 25% margin. |
| p = 1 rows of range 3 at the corner's temperature, less coarse 32 fine 16 and coarse 63 fine 31 | 3,098 time points (3.6%) | No model step reads range 3 at tt, but these rows sit inside range 3's chain, so cutting them times every later code of that chain at another phase, which moves dco_high_ghz by up to about 90 ppm (Accuracy of the sweep). The two whole runs were spent on the cuts above. |
| The random jitter step's three short runs | 61 of its 263 s of ngspice analysis | They find the 4.0 GHz code from range 1 and 2's mids and range 1's coarse 63, which the DCO tables measure too, but the jitter step runs beside the DCO step. Waiting for the tables would move its 200 s of ISF and noise runs to the end of the bench. |
| Three timed periods a code, 80 steps a period, the settling rises, the 0.05% check | the timed periods alone are about half the time points | Each was set against the sweep's accuracy (Accuracy of the sweep), so fewer would cost every table code resolution. |
| The blocks bench's own finder codes, 2 sweeps | 2,770 time points | The specification's finder row reads the blocks bench's model_finder_steps. |

## Finder bench

`bench/blocks.py --finder` is the command of the sign-off bench "finder". At one corner it measures on transistors only what the frequency finder reads at the corner's temperature, with the blocks bench's own sweeps, chains and finder code, and forms model_finder_steps as the blocks bench does. The project's row finder_short holds it to 1 coarse step, and the planted coarse bank fault is judged on that row, so sign-off does not rerun the whole blocks bench for it.

The bench sweeps in rounds. Each round takes the codes that a reading of the finder (model/finder.py) on the codes measured so far finds missing.

| Round | Codes | Window margin |
|---|---|---|
| Mids | every range at coarse 32, fine 16, one chain a range started from the enable | 25%, on the guessed period |
| Tops | coarse 63 at fine 16 of every range the finder picks at N = 12 and 16 with any of its count offsets | 5%, on the guess scaled by the measured mid |
| Grid | the points of the corner table's grid that the coarse step reads at the solved codes and at the closed form's code | 5%, as the tops |
| Finder codes | every code the finder solves at N = 12 and 16 with each of its five counts off by -1, 0 and +1 | 25%, as in the blocks bench |

The corner table's grid is the blocks bench's, every range at coarse 0, 32 and 63 and fine 0, 16 and 31. The bench reads a grid code as measured and any other code with the model's own bilinear reading of its grid cell (model/dco.py). Where the grid points equal the blocks bench's, every period and coarse step it reads equals the blocks bench's to every bit, which the unit tests check on a bank with curvature. A reading that weighs a grid point not measured fails, and so does a finder code without a measured period or a garbled row. The figure comes from the model's own finder step (model/corner.py).

You run it at one corner with

```
build/venv/bin/python bench/blocks.py --finder --corner tt --wires 2 --processes 1 --folder build/finder_tt
```

or under signoff with `signoff sim signoff/timbre.toml finder --corner tt`. It runs at the normal priority, since it is short, and writes finder_CORNER.json with the grid rows and the finder rows into its folder.

| Figure | Meaning |
|---|---|
| model_finder_steps | worst finder error over the 243 count cases of each N, worse of N = 12 and 16, in coarse steps |
| finder_n12_range, finder_n12_coarse, finder_n12_fine, and the same at N = 16 | the code at exact counts |
| finder_n12_steps, finder_n16_steps | worst error at each N, left out when the error bit is set |
| finder_codes, finder_grid_codes | finder codes and grid points measured |
| finder_settle_ppm, finder_sweeps | as dco_sweep_settle_ppm and dco_sweeps |
| cpu_finder_s, cpu_s, wall_s | CPU seconds of the sweeps, CPU seconds of the whole bench with its ngspice runs, and wall seconds |

### Results of the finder bench

Schematic, `bench/blocks.py --finder --corner NAME --wires 2 --processes 1`, one run a corner, on this tree (build/finder_tt_clean and the like) and on a copy of it with the coarse bank fault's patch applied (build/finder_fault). The blocks bench's figures come from the CI run (timbre-rx, Results), and at tt the blocks runs of this tree (Cost of the blocks bench) read 0.1295. The blocks bench's faulty figures are those of an earlier CI run, which judged the fault on the blocks bench, and of the later blocks run at ff_cold in the failure notes (Circuit fault not caught once the jitter step was in the blocks bench), made before the sweeps were chained. The CI run judges the fault on this bench, and there it read the model_finder_steps of the table below at every corner, clean and with the fault.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Codes at exact counts, N = 12 | 0, 44, 16 | 1, 43, 17 | 0, 32, 13 |
| Codes at exact counts, N = 16 | 1, 45, 11 | 2, 43, 11 | 1, 32, 20 |
| Finder codes, grid points, sweeps | 6, 14, 12 | 6, 12, 12 | 4, 10, 12 |
| model_finder_steps | 0.1297 | 0.1472 | 0.0644 |
| Blocks bench, CI run | 0.130 | 0.150 | 0.065 |
| CPU (s) | 238.5 | 219.3 | 163.6 |
| Wall (s) | 249 | 227 | 166 |
| model_finder_steps with the fault | 1.172 | 7.233 | 10.471 |
| Blocks bench with the fault, earlier runs | 1.04 | 7.23 | 10.57 |
| CPU with the fault (s) | 155.5 | 183.1 | 182.0 |

Every clean figure meets the row, and every faulty one misses it. The clean figures lie within 0.003 steps of the blocks bench's. The two benches time the same codes in other sweeps, so their periods differ by up to 98 ppm at tt (coarse 63 at fine 16), which moves a count now and then and with it one of the codes solved. At tt the finder bench solved (1, 45, 12) at N = 16 as well, and the worst case stayed at (0, 44, 15), -0.130 steps in both benches. With the fault the finder bench reads 0.13 steps more than the earlier CI run's blocks bench at tt. That run's sweeps were planned before the chains, and its codes were not compared here. On the faulty copy one sweep at tt and two at ss_hot were rerun with windows 1.3 times as long, since the faulty bank's coarse 63 runs slower than its guess scaled by the mid. The clean runs reran no sweep.

The bench costs 164 to 239 CPU seconds a corner, against 2262 for the whole blocks bench at tt (Cost of the blocks bench). The CPU times come from a machine that other benches shared (load average 7 to 8 on 8 cores). A second run at tt with the bench as it stands (build/finder_tt_final) wrote the same rows to every digit in 176 CPU seconds. Under signoff (`signoff sim signoff/timbre.toml finder --corner ff_cold --out build/finder_signoff_ff_cold`, three ngspice at once) the bench read the same figures at ff_cold and met finder_short in 200 CPU seconds and 117 s of wall time.

## Results of the blocks bench

Schematic, two runs of `signoff sim signoff/timbre.toml blocks --corner tt`. The first wrote build/signoff/timbre.sim.blocks/spec/blocks/tt/blocks_tt.json. The second, with `--out build/finderfix/clean_tt`, also measured the finder's codes. Its tables and delays equal the first run's in every digit, and so do its model figures other than model_finder_steps, which comes from the second run alone. The finder's rule picks ranges 0 and 1 at -40 and 25 C and ranges 1 and 2 at 125 C, so the tables at -40 and 125 C hold ranges 0 to 2.

| Figure | tt |
|---|---|
| dco_low_ghz (range 0, codes 0) | 1.6992 |
| dco_high_ghz (range 3, coarse 63, fine 31, p = 1) | 10.856 |
| band_overlap_mhz (range 0, carry to coarse 8) | 40.4 |
| range_overlap_mhz (ranges 0 and 1) | 2362 |
| Tables (C, codes) | -40 (31), 25 (92), 125 (31) |
| Range 0 to 3 mids at -40 C (GHz) | 2.759, 3.641, 4.874, 6.537 |
| Range 0 to 3 mids at 25 C (GHz) | 2.497, 3.304, 4.432, 5.958 |
| Range 0 to 3 mids at 125 C (GHz) | 2.240, 2.973, 4.004, 5.403 |
| Period ratio, range 0 to 3 | 2.572, 2.561, 2.547, 2.528 |
| Fine step at coarse 32, range 0 to 3 (MHz) | 3.49, 4.60, 6.14, 8.20 |
| Fine span, range 0 to 3 (coarse steps) | 3.09, 3.09, 3.09, 3.09 |
| Proportional step, range 0 to 3 (fine steps) | 0.280, 0.299, 0.280, 0.295 |
| Worst first to last timed period (ppm) | 297 |
| fb_delay_n12_ps, fb_delay_n16_ps | 59.2, 58.9 |
| bbpd_offset_rise_ps | 2.31 |
| tap_buf_delay_ps | 15.5 |
| model_finder_steps (second run) | 0.151 |
| model_lock_cycles | 1548 |
| model_ramp_slips, model_ramp_unlocks | 0, 0 |
| model_bandwidth_mhz | 17.4 |
| monitor_flag_cycles, monitor_false_alarms | 102, 0 |

The mids run 21% (range 3) to 23% (range 0) faster at -40 C than at 125 C, and 24% to 26% at coarse 63, against the 15% drift the Tuning plan of the architecture allows for. The model's ramps between -40 and 125 C still moved the coarse code only between 17 and 50 at this corner.

| Step | First run, CPU (s) | First run, wall (s) | Second run, CPU (s) | Second run, wall (s) |
|---|---|---|---|---|
| DCO tables, 3 rough runs and 52 sweeps, and in the second run 2 sweeps of finder codes | 1068 | 429 | 975 | 391 |
| Dividers | 122 | 84 | 91 | 61 |
| Detector | 90 | 373 | 79 | 311 |
| Tap buffer | 1 | 19 | 1 | 16 |
| Transistor steps side by side | | 429 | | 391 |
| Model | 69 | 40 | 75 | 43 |
| Whole bench | 1351 | 469 | 1221 | 434 |

The detector's 26 short runs wait behind DCO sweeps for a slot, so its wall time is long, while the three slots stay busy throughout. The two finder sweeps run after the tables and took 17 and 19 s each.

### The finder at its own codes

The second run solved six codes over the 243 count cases of each N and measured them in two sweeps. The table's reading is the corner's table interpolated at the code, which is the finder's own straight line. The DCO runs 0.06 coarse steps slower at these codes than that line, so the error at exact counts moves from about +0.01 steps on the table to -0.05 measured.

| Code (range, coarse, fine) | N | Measured (GHz) | On the table (GHz) | Coarse step there (MHz) | Error, measured (coarse steps) |
|---|---|---|---|---|---|
| 0, 44, 14 | 12 | 2.99223 | 2.99553 | 51.6 | -0.151 |
| 0, 44, 15 | 12 | 2.99731 | 3.00060 | 51.7 | -0.052 |
| 0, 44, 16 | 12 | 3.00228 | 3.00569 | 51.9 | +0.044 |
| 1, 44, 19 | 16 | 3.98962 | 3.99385 | 69.0 | -0.150 |
| 1, 44, 20 | 16 | 3.99632 | 4.00064 | 69.3 | -0.053 |
| 1, 44, 21 | 16 | 4.00320 | 4.00745 | 69.5 | +0.046 |

| Figure | N = 12 | N = 16 |
|---|---|---|
| Code at exact counts | 0, 44, 15 | 1, 44, 20 |
| Closed-form code x | 43.888 | 44.390 |
| Error at exact counts, on the table (coarse steps) | +0.012 | +0.009 |
| Worst error over the 243 cases, measured (coarse steps) | -0.151 | -0.150 |

The first run read model_finder_steps on the table alone (0.110), which is blind to the bank's shape between coarse 32 and 63.

![DCO tuning at tt, schematic, blocks bench, bench/blocks.py --plot](plots/dco_tuning_corners.png)

## Results of the single-code bench

Schematic, `bench/dco.py --corner NAME --wires 1 --targets` at each corner, one run each. Mids are at coarse 32 and fine 16, and the period ratio is coarse 0 against coarse 63 at fine 16. The fine step is taken at coarse 32 over the whole fine bank. The 4.0 and 3.0 GHz codes are those the finder's rule solves from the range mids and coarse 63, and each is measured again. Power is the supply of the bench at the 4.0 GHz code, with the eight phase_buf, eight tap_buf and bank_bias included.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| Range 0 to 3 mids (GHz) | 2.498, 3.305, 4.437, 5.967 | 1.950, 2.588, 3.484, 4.701 | 3.016, 3.979, 5.329, 7.153 | 2.411, 3.177, 4.245, 5.688 | 2.278, 3.010, 4.041, 5.444 |
| Mid ratio of adjacent ranges | 1.323 to 1.345 | 1.327 to 1.349 | 1.320 to 1.342 | 1.318 to 1.340 | 1.322 to 1.347 |
| Period ratio, worst range | 2.531 | 2.274 | 2.905 | 2.304 | 2.735 |
| Fine step at range 0 and 3 (MHz) | 3.49, 8.23 | 2.44, 5.85 | 4.74, 11.09 | 3.10, 7.16 | 3.38, 8.06 |
| Fine span (coarse steps) | 3.09 | 3.08 to 3.10 | 3.08 to 3.09 | 3.08 to 3.10 | 3.09 |
| Proportional step (fine steps) | 0.28 to 0.30 | 0.27 to 0.28 | 0.29 to 0.30 | 0.29 to 0.32 | 0.27 to 0.29 |
| Lowest, range 0, codes 0 (GHz) | 1.701 | 1.373 | 1.974 | 1.684 | 1.520 |
| Highest, range 3, codes 63 and 31 (GHz) | 10.83 | 7.88 | 14.55 | 9.62 | 10.53 |
| 4.0 GHz code (range, coarse, fine) | 1, 44, 20 | 2, 42, 18 | 1, 32, 19 | 2, 27, 18 | 2, 31, 19 |
| Measured there (GHz) | 3.9989 | 3.9939 | 3.9983 | 4.0008 | 4.0003 |
| 3.0 GHz code (range, coarse, fine) | 0, 44, 15 | 1, 43, 15 | 0, 32, 13 | 1, 27, 21 | 1, 32, 14 |
| Measured there (GHz) | 2.9982 | 2.9978 | 3.0015 | 3.0034 | 3.0013 |
| Power at 4.0 GHz (mW) | 0.92 | 0.76 | 1.47 | 0.85 | 1.18 |
| CPU seconds for the table | 649 | 729 | 640 | 847 | 677 |

Every range spans a period ratio above 2.0, and range 0's mid at ff_cold sits at the 3.0 GHz design centre. Adjacent ranges are 1.32 to 1.35 apart, so the step from range 0 to range 1 is 1% short of the 1.34 in the architecture's Tuning plan at every corner. Both targets fall between coarse 27 and 44 at every corner, inside the finder's window of codes 18 to 52. Range 3 near coarse 63 runs above the 10 GHz the prescaler counts at tt, ff_cold and ff_hot_low, so the logic must clamp manual codes there.

![DCO tuning at tt, schematic, bench/dco.py --plot](plots/dco_tuning_tt.png)

The start bench (`bench/spice.py bench/decks/dco_start.sp --corner NAME --wires 1`, schematic, range 3) gave the following. The held levels are read 10 ps before en rises, and the ring with en tied high is read over the 2.2 ns after that.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| n0 held (V) | 0.099 | 0.071 | 0.130 | 0.085 | 0.101 |
| n4 held (V) | 0.511 | 0.485 | 0.534 | 0.502 | 0.476 |
| First n0 rise after en (ps) | 62 | 80 | 51 | 64 | 65 |
| Started ring (GHz) | 5.97 | 4.71 | 7.16 | 5.70 | 5.45 |
| Swing of the ring with en tied high (mV) | 8.7 | 6.5 | 11.3 | 8.0 | 8.1 |

The ring with en tied high stays in the equal-output state at every corner, and the released ring starts within its first period. The hold pulls n4 only to 0.48 to 0.53 V against stage 0's fixed leg, which is enough to split the stage.

Adjacent coarse bands overlap at the carries of coarse bits 3 to 5 (`bench/dco.py --carries --wires 1`, schematic). The smallest overlap in each range is at the carry to coarse 8.

| Figure | tt | ss_hot |
|---|---|---|
| Smallest band overlap, range 0 (MHz) | 40.4 | 29.9 |
| Smallest band overlap, range 3 (MHz) | 96.3 | 72.2 |
| CPU seconds | 306 | 437 |

Adjacent ranges overlap widely at every corner, since each range's top (coarse 63) is above the next range's mid.

## Code line delay

bench/code_delay.py measures, on transistors at the corner, how long after a code line's 50% crossing at the DCO the ring runs at its new period, for the coarse, fine and p banks. The blocks bench adds these figures to the logic's share to form the model's code, dither and p delays (Loop model, Timing of the codes).

The bench runs dco_code_step.sp at one code. It starts the ring as the frequency deck does, waits 1.8 ns and then steps each bank in turn, first off the code and then back, at instants half a period apart in the ring's phase, eight periods apart. The coarse bank steps c0, one coarse code. The fine bank steps four units at once, each from its own cell, which gives four times one unit's change of period and the same delay a line. p steps alone. For each step the bench fits a straight line to the rises of n0 (edge number against time) before the cell's input moves and another to the rises from three periods after the line's crossing to the next step. Where the two lines cross is the effective time of the change, and the bank's delay is that time less the line's 50% crossing. The bench prints each step with the phase of the line's crossing in the ring's period, its delay and the fit's standard error, and returns each bank's mean over its steps as coarse_bank_delay_ps, fine_bank_delay_ps and p_bank_delay_ps, with the least and largest step, the largest standard error and the cell's mean delay from its input to the line. A step whose standard error exceeds a fifth of a period fails the run.

p moves the period by 0.05%, 0.12 ps at 4 GHz, so the rises must be exact to about 0.001 ps. Straight interpolation between time points moved them by up to 0.015 ps in a sawtooth as the step grid slid along the ring's period, and left p's delay with a standard error of 20 to 29 ps. The bench therefore places each rise on a cubic through the four time points around it. It also keeps ngspice's default Newton tolerance: the sweeps' reltol of 1e-2 saved 7% of the run and gave p a standard error of 35 ps.

The blocks bench steps the code the loop tracks at, the finder's code at N = 16 at exact counts on the corner's table, with its period from the finder rows. `measure(corner_name, folder, wires=W, codes=None, banks=("coarse", "fine", "p"), period_ps=None, instants=2)` takes one code for every bank or a dict of a code a bank (range 1's mid when none is given), and runs the banks of one code in one transient. The period only places the steps and sets the time step, 80 a period. You run it alone with

```
build/venv/bin/python bench/code_delay.py --corner tt --wires 2 --code 1,45,11,0 --period 250.23
```

At tt the blocks bench's run (`bench/blocks.py --corner tt --wires 2`, schematic) stepped range 1, coarse 45, fine 11 (250.23 ps) and read the figures below.

| Bank | Step | Phase of the crossing | Delay (ps) | Standard error (ps) | Cell input to line (ps) |
|---|---|---|---|---|---|
| coarse (c0) | falls, coarse 45 to 44 | 0.11 | 47.1 | 0.03 | 33.3 |
| coarse (c0) | rises, back to 45 | 0.55 | 1.0 | 0.03 | 52.5 |
| fine (f11 to f14) | rise, fine 11 to 15 | 0.96 | 8.6 | 0.2 | 31.2 |
| fine (f11 to f14) | fall, back to 11 | 0.50 | 36.3 | 0.1 | 27.4 |
| p | rises | 0.02 | 21.9 | 0.2 | 31.0 |
| p | falls | 0.51 | 54.3 | 0.2 | 29.1 |

| Figure | tt |
|---|---|
| coarse_bank_delay_ps | 24.1 |
| fine_bank_delay_ps | 22.5 |
| p_bank_delay_ps | 38.1 |
| Run length, and CPU in the blocks bench | 14.8 ns, 45 s |

A line that rises, which removes capacitance, took effect 1 to 22 ps after its 50% crossing, and a line that falls 36 to 54 ps after it, so the mean over one step each way is what the model takes for both. The phase matters less than the direction. A second run of the fine and p banks alone at the same code (the command above with `--banks fine p`, whose instants fell at phases 0.10 and 0.65 for fine and 0.16 and 0.65 for p) read 8.7 and 35.9 ps for fine, mean 22.3 ps, and 24.0 and 46.5 ps for p, mean 35.2 ps, in 10.8 ns and 34 CPU s. After p rises the period keeps falling by about 0.003 ps a period for several nanoseconds as bank_bias recovers, so p's fit after the step leans on a period still settling.

The coarse bank's figure is c0's. The heavier coarse lines were not stepped: c5 switches 32 times c0's varactors from the same INVx1, and a drift step across a carry moves them all. The range lines were not stepped either, and the model gives range changes the coarse bank's delay.

## Not yet done

The random jitter guide holds the ring's ISF and noise, and every bench now runs with doubled wire loads. The ring is not starved, and the proportional step in frequency is 10 to 25% above a quarter of the fine step.
