# Phase section

The phase section turns the DCO's eight ring nodes into the eight sampler clocks of the four receive lanes. Each node n(k) drives one phase_buf, whose output ph(k) clocks four sampler_load, one for each lane. A complement latch ties each phase to the one 180 degrees away, ph(k) to ph(k+4). Each node also drives one tap_buf. Node 0's tap clocks the prescaler, and the other seven taps are dummies that give every node the same load.

analog/phases.sp holds the section as one subcircuit, phases. The analog top (analog/timbre_analog.sp) places it, and so does the phases bench, so the bench runs the netlist the top uses. The buffers and the sampler replica are leaf cells, described in the buffer guide. The latch devices sit in phases.sp itself.

## Design

The ring is pseudo-differential, so ph(k) and ph(k+4) should switch at the same instant in opposite directions. Mismatch in the ring's stages breaks this. An offset in the device that pulls n(k) up moves the rise of n(k) but not the fall of n(k+4), and a node sensed alone passes the whole shift on to its sampler clock. The complement latch is a cross-coupled pair of slvt inverters, eight fins in each device, between ph(k) and ph(k+4). It makes the two outputs flip together, so each rising edge lands between the two buffers' own edges and most of this error cancels.

The latch holds its pair at opposite levels at all times, also while the DCO is held, when n0 to n3 sit low and n4 to n7 high and the latches agree with them. It adds eight fins of drain and eight of gate in each device type to every phase output.

## Ports

| Port | Direction | Function |
|---|---|---|
| n0 to n7 | input | ring nodes, n(k+4) the complement of n(k) |
| tap | output | node 0 buffered for the prescaler clock |
| ph0 to ph7 | output | sampler clocks, ph(k) rising k eighths of a period after ph0 |
| vdd, vss | supply | 0.7 V nominal |

The section has 240 transistors in eight phase_buf and eight tap_buf of four each, 32 sampler_load of five and four latches of four. Every net carries a wire load. Those of the phases, the tap and the dummy tap outputs are in phases.sp, and those of the ring nodes inside dco_stage.

## The phases bench

bench/phases.py runs the ring (analog/dco.sp with bank_bias), the phase section and the prescaler on the tap in one deck, bench/decks/phases.sp. The code lines and the prescaler's hold come through 200 ohm and the enable through 50 ohm, from sources with 20 ps edges, and each of these nets and the bias levels carries its wire load as in the analog top. The supply ramps up over 50 ps with the ring held. The prescaler's output carries 1.85 fF for the clock pins of div34, count_fe and the logic's prescaler clock pin.

The bench first finds the codes at which the receiver works. One nominal run (no mismatch) times the four range mids, which pick each ratio's range as the finder does. A second times coarse 63 of the picked ranges, and the finder's interpolation and rounding give the coarse and fine codes for 3.0 GHz (N = 12) and 4.0 GHz (N = 16). The nominal spacing run then checks that each code runs within one coarse step of its target and gives the systematic error, the sampler clock's rise time and the section's power.

Each of 30 fixed seeds runs both codes in one transient, N = 12 first and then N = 16, so the same offsets see both frequencies. The deck sets `.options seed=N`, and every transistor line of the ring, the bias cell, the section and the prescaler carries `delvtrand={agauss(0,0.015,1)}`, so each expanded instance draws one threshold offset of 15 mV sigma whatever its fin count. The bench prints this in its log.

The nominal run starts from the supply ramp. The ring is enabled 100 ps into the run, the first code is timed 900 ps after the enable and the second 600 ps after its code change. A seed run starts where the nominal run's first window ends. The nominal run writes the voltage of every node at that instant, and each seed run takes them as initial conditions (`.ic`) with the supply, the enable and the 3.0 GHz code up from time 0. ngspice solves the models' internal nodes in the operating point with these nodes held, and the ring runs on from there with the seed's offsets. The seed's first code is timed 600 ps after the start and the second 400 ps after its code change. The nominal run times two whole cycles of each code and a seed run one, each window 1.1 periods longer than its timed cycles. Both take 125 steps a 4 GHz period (2 ps), and the code search 50 steps a period. No run takes a step longer than 4 ps, or 2 ps on the ff process, where the ring's start stops on longer steps (Start at ff_cold with wires 1). The rising edges of ph0 to ph7 are found at vdd/2 by a cubic through the samples either side. The spacing error of phase k is the time from ph(k) to ph(k+1), ph7 to the next ph0 included, less an eighth of that seed's own period at that code, averaged over the timed cycles.

### Running the bench

The bench has two modes. You run each at one corner.

| Mode | Command | Runs |
|---|---|---|
| mismatch | `build/venv/bin/python bench/phases.py --wires 2 --corner tt` | code search, nominal run storing its state, 30 seeds |
| nominal | `build/venv/bin/python bench/phases.py --nominal --wires 2 --corner tt` | code search, nominal run |

A route or a connection that differs between phases shows in the nominal run before any offset is drawn, so nominal mode catches it without the seeds. Under signoff the bench takes the corner from signoff's environment and works in $SIGNOFF_DIR, and outside signoff in build/phases/CORNER or the folder that `--folder` names. It runs three ngspice at once (`--processes 1` for one), and `--seeds N` runs the first N seeds for trials.

Both modes exit non-zero when a run fails, when an edge is missing or out of order, or when a code misses its target by more than a coarse step. Mismatch mode also fails when the stored state is missing, garbled or short of a ring or phase node, and when fewer than 30 seeds are measured. A run that stops on a timestep too small reruns with a step 0.8 times as long, twice at most.

Mismatch mode prints the seeds' figures.

| Figure | Meaning |
|---|---|
| spacing_error_ps | worst spacing error over 30 seeds, eight spacings and both codes |
| spacing_error_n12_ps, spacing_error_n16_ps | the same at one code |
| spacing_sigma_ps | standard deviation of all spacing errors |
| phase_spread_ps | largest spread of the eight phase errors about their mean in any seed and code |
| seeds | seeds measured |
| cpu_s | CPU seconds of the bench and its ngspice runs, printed last, also when the bench fails |

Nominal mode prints the nominal run's figures.

| Figure | Meaning |
|---|---|
| spacing_error_ps | worst spacing error of the run with no mismatch, eight spacings and both codes |
| spacing_error_n12_ps, spacing_error_n16_ps | the same at one code |
| period_ps, period_n12_ps, period_n16_ps | nominal period at the 4.0 GHz code, and at each code |
| phase_rise_n12_ps, phase_rise_n16_ps | slowest 20 to 80% rise of any sampler clock |
| phase_power_n12_mw, phase_power_n16_mw | power of the whole section (taps, buffers, samplers, latches) |
| cpu_s | CPU seconds of the bench and its ngspice runs, printed last, also when the bench fails |

tests/test_phases.py checks the spacing arithmetic on edge lists with known answers, the worst over seeds in both orders, the failures on missing, misplaced and garbled input, and that the deck sets its seed and every transistor line carries one offset. It checks the .ic lines taken from a written state, the failures on a missing, cut-short or incomplete state, the cut of a state in ngspice on a small RC deck, and the figures and exit status of both modes. It also checks the 2 ps step limit on the ff process, the code search's step on each process, the seed windows of one timed cycle, the run folder option, that only mismatch mode is niced, and that both modes print cpu_s last whether they pass or fail. tests/cases/phases_raw.py writes its raw test files into a temporary folder when the tests run.

### Step and settling

Seeds 1616 and 606 at tt were run again at 280 steps a period, under half the step, with 2.0 ns and 1.2 ns of settling, over twice each. Against those runs the settings of the runs from the enable moved seed 1616's worst spacing error by 0.044 ps at N = 12 and 0.03 ps at N = 16, and seed 606's by 0.005 ps. Single spacings moved by up to 0.084 ps and 0.06 ps. The step is set by the CPU budget. 140 steps a period moved single spacings by up to 0.064 ps and cost 11% more.

The seed runs' settling from the stored state was set against the same seeds run from the enable with 900 and 600 ps, the first run of Results, Seeds from the stored state (tt, wires = 2, schematic). Seeds 606, 808, 1616, 101, 202 and 2424 each ran once from the state with five cycles at each code, and the bench's windows were placed on those waves at every settling time in 50 ps steps. From 500 ps after the start and 350 ps after the code change on, every spacing stayed within 0.025 ps of the baseline. At 450 ps and 300 ps one seed moved by 0.07 ps. Seeds 2424 and 1616 settled the same way with the legs' inner nodes and the bias left to the operating point, so these nodes do not set the settling.

The bench's own seed runs then checked whole settings against the baseline.

| Seed settling, start and code change | Seeds | Largest move of a single spacing (ps) | Largest move of a seed's worst (ps) | Timepoints a seed |
|---|---|---|---|---|
| 900 and 600 ps from the enable | all 30 | reference | reference | 1737 |
| 500 and 400 ps from the state | the six above | 0.044 | 0.019 | 1387 |
| 600 and 400 ps from the state | the six above | 0.024 | 0.019 | 1437 |
| 600 and 400 ps from the state | all 30 | 0.029 | 0.019 | 1437 |

The bench keeps 600 and 400 ps. At 500 ps seed 202 moved by 0.044 ps at N = 16, and at 600 ps by 0.010 ps. The seed runs keep 125 steps a period. At 100 steps a period with the same settling the six seeds moved single spacings by up to 0.095 ps and a seed's worst by 0.039 ps.

A seed run times one cycle of each code, where it timed two, so each window is one period shorter. A settled run with no noise repeats its edges from cycle to cycle, so the second cycle adds little. Against two cycles, on all 30 seeds at tt, one cycle moved no spacing by more than a few hundredths of a picosecond, for a fifth fewer timepoints (Results, One timed cycle a seed). The nominal run keeps two cycles.

Each code from a stored state of its own was also tried, the nominal run storing a second state at the end of its 4.0 GHz window and each seed running each code in its own transient at 125 steps of that code's period (2.67 ps at 3.0 GHz). In a trial version of the bench (`--seeds 6 --corner tt --wires 2`, schematic), against the same seeds of the two-cycle run in Results, it saved 7% of the timepoints and 5% of the iterations, but the longer 3.0 GHz step moved single spacings by up to 0.074 ps and a seed's worst by 0.064 ps at N = 12. At N = 16, with 600 ps of settling from its own state, they moved by 0.016 ps at most. Kept at 2 ps, the 3.0 GHz run with its own 600 ps of settling would make the two runs longer than one, so the bench keeps one run a seed.

## Results

Schematic with the layout stand-in (wires = 2), from the CI run's phases bench (the seeds, started from the nominal run's state) and phases_nominal bench (the nominal rows), one run of each a corner under `signoff run -j 17`, with the complement latch. spacing_error_ps is the larger of the two codes, the 3.0 GHz one at every corner. The specification's limit is 4 ps (2.5 ps stretch), and no corner meets it.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| spacing_error_n12_ps | 6.77 | 7.22 | 6.68 |
| spacing_error_n16_ps | 5.08 | 5.36 | 4.67 |
| spacing_sigma_ps | 2.05 | 2.06 | 2.09 |
| phase_spread_ps | 8.66 | 8.70 | 8.89 |
| phases_nominal spacing_error_ps | 0.01 | 0.10 | 0.04 |
| 4.0 GHz code (range, coarse, fine) | 1, 45, 11 | 2, 43, 12 | 1, 32, 20 |
| 3.0 GHz code (range, coarse, fine) | 0, 44, 16 | 1, 43, 17 | 0, 32, 13 |
| period_n16_ps | 250.08 | 249.73 | 249.96 |
| period_n12_ps | 333.24 | 333.36 | 333.24 |
| phase_rise_n16_ps | 8.4 | 10.5 | 8.9 |
| phase_rise_n12_ps | 8.7 | 10.6 | 10.4 |
| phase_power_n16_mw | 0.34 | 0.31 | 0.41 |
| phase_power_n12_mw | 0.26 | 0.24 | 0.31 |
| seeds | 30 | 30 | 30 |
| cpu_s, phases | 1452 | 1382 | 1533 |
| cpu_s, phases_nominal | 144 | 145 | 192 |

The seventeen jobs of sign-off shared the eight cores during these runs, so the CPU figures include their contention. The nominal rows (the codes, the periods, the rises and the powers) come from the phases_nominal bench.

The 3.0 GHz code has a stage delay a third longer, and its range drives each node with one leg fewer than the 4.0 GHz code's, so one offset moves a larger share of a stage's current. The section's power stays far inside the architecture's 3.0 mW budget for the phases (Budgets).

### Seeds from the stored state

Two runs of `signoff sim signoff/timbre.toml phases --corner tt` in mismatch mode (schematic, wires = 2, two ngspice at once) give the bench before and after the seeds started from the nominal run's state.

| Figure, tt | From the enable, 900 and 600 ps | From the stored state, 600 and 400 ps |
|---|---|---|
| spacing_error_ps (N = 12) | 6.763 | 6.767 |
| spacing_error_n16_ps | 5.073 | 5.076 |
| spacing_sigma_ps | 2.049 | 2.049 |
| phase_spread_ps | 8.656 | 8.666 |
| timepoints of the 30 seeds | 52113 | 43110 |
| Newton iterations of the 30 seeds | 204043 | 170402 |
| cpu_s | 1568 | 1113 |
| wall time (min) | 14.1 | 10.2 |

The machine carried other runs during both, with a load near 8 on its 8 cores during the first and near 5 during the second. The timepoints and iterations therefore give the saving better than the CPU seconds, 17% of the seeds' work. The nominal run is the same in both, its waves equal to the last digit.

One run of nominal mode, `bench/phases.py --nominal --wires 2 --corner tt` (schematic), gave spacing_error_ps = 0.0109 ps and the tt nominal rows of the Results table, in 100 CPU seconds.

### One timed cycle a seed

Two runs in mismatch mode, `bench/phases.py --corner tt --wires 2 --processes 1` (schematic), give the bench before and after the seeds timed one cycle of each code. Both ran the same codes (range 1, coarse 45, fine 11 and range 0, coarse 44, fine 16), and their nominal runs and stored states are equal to the last digit.

| Figure, tt | Two timed cycles | One timed cycle |
|---|---|---|
| spacing_error_ps (N = 12) | 6.767 | 6.771 |
| spacing_error_n16_ps | 5.076 | 5.078 |
| spacing_sigma_ps | 2.049 | 2.049 |
| phase_spread_ps | 8.666 | 8.664 |
| largest move of a single spacing, N = 12 and N = 16 (ps) | reference | 0.020, 0.021 |
| largest move of a seed's worst, N = 12 and N = 16 (ps) | reference | 0.015, 0.019 |
| timepoints of the 30 seeds | 43110 | 34350 |
| Newton iterations of the 30 seeds | 170402 | 135544 |
| ngspice analysis seconds of the 30 seeds | 1260 | 999 |
| cpu_s | 1232 | 1103 |
| wall time (min) | 24.2 | 18.4 |

Other runs loaded the machine near 8 during the first and near 6 during the second, and the first's code search took 131 s of analysis where the second's took 63 s. The timepoints and iterations give the saving better than cpu_s, 20% of the seeds' work.

### Start at ff_cold with wires 1

Nominal mode at ff_cold with wires = 1 (schematic) failed before this change. The range mids run passed only at its second shorter step, 2.0 ps. The coarse 63 run stopped on a timestep too small at 3.77, 3.02 and 2.41 ps, each time 60 to 100 ps after the enable with ngspice naming node r0. Trials of that run gave these results.

| Trial of the coarse 63 run at 2.41 ps, ff_cold, wires = 1 | Result |
|---|---|
| code lines held low until 60 ps and raised by 80 ps, after the supply | stopped at 160 ps |
| enable edge of 100 ps in place of 20 ps | stopped at 218 ps |
| Gear integration | stopped at 218 ps |
| trtol 1 in place of 7 | stopped at 196 ps, as before |
| without KLU | stopped at 160 ps |
| start to 400 ps at 1 ps, then the run from that state at 3.77, 3.02 and 2.41 ps | the run from the state stopped 6 ps after its start |
| the whole run at 2.0 ps or 1.6 ps | passed |

The step sets the failure, not the codes or the enable, and ngspice's truncation control does not shorten the step where the first cycles need it. Every run of the bench on the ff process therefore takes 2 ps at most, the step the nominal run and the seeds already take at 4 GHz. Only the code search's step changes there, from 3.1 to 3.8 ps to 2 ps. At tt and ss nothing changes, and at tt with wires = 2 nominal mode gave the same waves, to the last digit, before and after. The CI run of Results ran ff_cold with wires = 2 after the change and solved the same codes there as an earlier CI run with the longer search step.

The runs below (`bench/phases.py --nominal --corner ff_cold --wires 1`, then `bench/phases.py --corner ff_cold --wires 1 --processes 1`, schematic) passed with no retry. Both solved range 1, coarse 32, fine 19 for 4.0 GHz and range 0, coarse 32, fine 12 for 3.0 GHz.

| Figure, ff_cold, wires = 1 | Value |
|---|---|
| spacing_error_n12_ps | 6.71 |
| spacing_error_n16_ps | 4.65 |
| spacing_sigma_ps | 2.12 |
| phase_spread_ps | 9.08 |
| seeds | 30 |
| cpu_s, mismatch mode | 1189 |
| nominal spacing_error_ps (N = 12, N = 16) | 0.019, 0.038 |
| period_n16_ps, period_n12_ps | 250.10, 333.51 |
| phase_rise_n16_ps, phase_rise_n12_ps | 9.0, 10.6 |
| phase_power_n16_mw, phase_power_n12_mw | 0.35, 0.27 |
| cpu_s, nominal mode | 201 |

## Test faults

Two deliberate slips, each a patch under tests/faults/ applied to a copy of the tree, check that the bench catches a wrong phase section. fault_layout.patch gives ph5 10 fF of route that the other phases lack, as a line taken round one lane's samplers would add. fault_circuit.patch takes ph5's buffer input from n4 in place of n5. Each was run with `bench/phases.py --wires 2 --corner CORNER --processes 1` in its patched copy (schematic, wires = 2), before nominal mode existed. Both show their error with no mismatch, so they stay caught once the section meets the limit. In the CI run signoff ran the phases_nominal bench on each faulty copy, which read 4.65 to 12.13 ps (fault_layout) and 9.56 to 11.09 ps (fault_circuit) over the three corners, the same nominal figures as the table below.

| Figure (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| fault_layout spacing_error_ps | 13.03 | 17.16 | 8.73 |
| fault_layout nominal_spacing_error_ps | 7.53 | 12.13 | 4.65 |
| fault_circuit spacing_error_ps | 18.63 | 20.48 | 19.49 |
| fault_circuit nominal_spacing_error_ps | 9.56 | 11.09 | 10.04 |

## How the section got here

Before the latch, the same bench at tt gave 11.99 ps (N = 12) and 9.31 ps (N = 16), with a spacing sigma of 4.17 ps. Trial runs of the same deck with offsets on one group of devices at a time (seeds 11 and 22, tt) showed the ring's fixed legs as the largest term, with up to 4.6 ps rms a spacing at N = 12 alone, then the phase buffers (about 1.1 ps rms), the switched legs, the varactor banks and the ring's latch (0.1 to 1.2 ps rms each). The samplers, the taps, the prescaler, the bias cell and the ring's decoder together moved no spacing by more than 0.05 ps.

| Change, tt | N = 12 (ps) | N = 16 (ps) | Run |
|---|---|---|---|
| none | 11.99 | 9.31 | phases bench, 30 seeds, with 1.3 ns settling and straight-line crossings |
| first inverter AC-coupled (0.8 fF) and self-biased (800 kohm), no latch | 7.5 | 5.4 | seed 1616 alone, the seed that set the figure above (7.42 ps at N = 16) |
| complement latch, 4, 6, 8, 12 and 16 fins | 7.2, 6.1, 5.5, not run, 4.9 | 4.3, 3.6, 3.1, not run, 4.5 | seed 1616 alone |
| complement latch, 6, 8 and 12 fins | 5.9, 5.4, 6.7 | 4.5, 4.4, 6.0 | seed 1414 alone, 11.25 ps before the latch |
| complement latch, 8 fins | see Results | see Results | phases bench, 30 seeds |
| latch with AC-coupled first inverter (300 kohm) | 5.8 | 4.3 | seed 1616 alone |
| latch with 3 kohm between adjacent phases | 6.3 | 3.8 | seed 1616 alone |

The single-seed rows are trial runs of the phases deck with the buffer cell or the section replaced, at step and settling settings that agree with the bench's within 0.1 ps. The AC-coupled first inverter senses each node against its own average and takes out its own offset and part of the ring's duty-cycle error. Its bias settles with a time constant near 1 ns after the ring starts, which would double the bench's run time, and its output sits at mid-rail while the DCO is held. With the latch it gave no further gain, so it was not kept. Eight fins was the best latch size on both seeds. A weaker latch averages less, and a stronger one adds more of its own offsets.

An ideal average of adjacent phases, taken from the edges of the 30 latched seeds at tt, would give 4.33 ps at N = 12 and 3.12 ps at N = 16 before any mismatch of its own. The specification's 4 ps at 3.0 GHz therefore needs a smaller stage mismatch in the ring itself, which moves the DCO's range plan and is not part of this section. A trial with the ring's fixed legs in slvt in place of lvt, which raised the tt range mids by a fifth to a quarter, gave no gain on the first 14 seeds (worst 6.62 ps against 6.76 ps for the same seeds).
