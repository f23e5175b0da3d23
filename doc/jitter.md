# Random jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient. The random jitter of timbre-rx is therefore an estimate. The ring's impulse sensitivity function (ISF) comes from small charge kicks in one transient, each device's noise comes from .noise at bias points of one cycle, and the model turns both into the DCO's phase noise and folds it through the loop's linear transfer at N = 16. The reference receiver and the phase buffer add their own edge noise. The result is model_rj_ps, the integrated random jitter from 10 kHz to 125 MHz that the specification's jitter row judges, with its parts.

The transistor part is bench/jitter.py, one step of the blocks bench. The model part is model/jitter.py, which the blocks bench runs on the record after its other model figures.

## Transistor measurements

### Oscillator code

The step runs the ring at the code where it oscillates at 4.0 GHz. Two short runs at coarse 32 give the mids of the two ranges that a rough guess puts nearest, and the finder's rule picks the range whose mid over 4.0 GHz is nearest 0.95. A third run at coarse 63 of that range gives the finder's closed-form interpolation in period (model/finder.py), and the code is rounded as the finder rounds it. Each short run times the last three periods of n0 and warms up for 500 ps at least, 900 ps or more at tt. The step reports the frequency that the kicked run then measures.

Every run holds the real loads of the ring. The decks place the ring (analog/dco.sp), the bank bias, and the phase section of timbre_analog (analog/phases.sp) with its taps, phase buffers, sampler loads and whatever ties the phases together. The transient also clocks the prescaler from tap 0. Codes come through 200 ohm and the enable through 50 ohm, as in bench/decks/dco_sweep.sp.

### ISF

bench/decks/jitter_isf.sp runs one transient with 28 kicks at 70 steps a period.

| Kicks | Node | Charge | Phases |
|---|---|---|---|
| 20 | n0 | 1 fC | one every 1/20 of a period |
| 5 | n0 | 2 fC | spread over the period, for the linearity check |
| 3 | n2 | 1 fC | spread over the period, for the symmetry check |

Each kick is a current trapezoid of 1 ps edges and a 2 ps top from a bench current source. A kick follows the last by one period and its step in phase, and the first half period after a kick is left out while the amplitude settles. The edges that are left in still carry some of the kick's disturbance, since it decays with a time constant near 0.7 periods at tt. It moves the nodes' edges apart but hardly their common phase, which the fit reads. Every crossing of half the supply on the eight ring nodes, rising and falling, is fitted as a fixed offset per edge, one period, a small quadratic drift and one phase per stretch between kicks. The time shift of a kick is the phase after it less the phase before it, positive when the edges come later. The ISF is that shift over the kick's charge, against the kick's phase after the last rising edge of n0.

By the ring's symmetry every node sees n0's ISF one node delay later, and its noise the same way, so the model counts n0's contribution eight times. The three kicks on n2 check this against n0's ISF shifted by n2's measured delay. The step fails when twice the charge moves the shift more than 10% from twice (kicks where the ISF is over half its peak), or when n2's kicks differ from the shifted ISF by more than 20% of its peak. A kick that creates or removes a crossing fails the step too.

### Device noise

bench/decks/jitter_noise.sp holds the eight ring nodes and the eight phases at their transient values at 10 equally spaced points of the cycle before the first kick. Each node is held by a source through a 1 ohm resistor, so a node's noise current flows through its resistor and the voltage across it reads that current. At each point .noise runs at 1 and 10 MHz with every source's contribution, and the step reads each device's thermal noise (every white source) and flicker noise (the 1/f source, as its density at 1 Hz). The step fails when the flicker noise does not fall as 1/f between the two frequencies, when the thermal noise is not flat, when a noise log is cut short, and when the devices read no noise.

Newton, gmin stepping and source stepping fail or take minutes on the switched-out bank units, whose internal nodes are singular in DC. Each point's operating point is therefore a 300 ps transient in 4 ps steps after a 30 ps supply ramp (`optran`), integrated with Gear, since the trapezoidal rule rings on the held nodes and leaves a false current in the sense resistors. At one tt point the device noise matched a source-stepped operating point within 0.5%, and at ref_buf's edges the sense current matched a Newton operating point. The default sparse solver is kept, since KLU breaks .noise. The bench's own resistors are noiseless (`noisy=0`).

The devices are grouped by their instance names.

| Group | Devices |
|---|---|
| fixed | the fixed legs |
| switched | the switched legs with their headers and footers |
| latch | the cross-coupled latch of each stage |
| banks | coarse, fine and proportional units and the plate switches |
| inputs | the tap and phase buffers on the ring nodes |
| others | everything else (decoder, selects, hold and dummy devices, bias, phase section behind the buffers) |

### Buffer edges

The phase buffer's edge is read in the same deck at the instants where phase 0 crosses half the supply, with its output sensed. bench/decks/jitter_reference.sp gives the reference receiver's edges from a 50 ohm source with 20 ps edges into the detector's clock, and bench/decks/jitter_edges.sp holds ref_buf's input and output at those instants. For each edge the step records the slew, the charging current (the DC current through the output's sense resistor) and the white and flicker noise current into the output.

The detector's aperture noise is not estimated.

## Model

model/jitter.py states each step as an equation. h(θ) is the ISF in s/C, interpolated at the bias points, S_w(θ) a device's white noise current in A²/Hz and K(θ) its flicker noise at 1 Hz, so that S_i = K/f. The means are over the bias points.

| Quantity | Equation |
|---|---|
| white part, per device | W = mean(h² S_w) |
| flicker part, per device | c = mean(h √K) |
| ring's excess time | S_x(f) = 8 ΣW / (2πf)² + 8 Σc² / (f (2πf)²) |
| phase noise | L(f) = (2π f0)² S_x(f) / 2 |
| edge's white variance | σ² = (S_w / 2) τ / I², with τ = (vdd/2) / slew |
| edge train's excess time | S_e(f) = 2σ² / f_edge + K τ² / (f I²) |
| detector gain | K_bb = √(2/π) / σ_e, σ_e² = σ_lc² + ∫ (S_x + S_ref) \|1 - H\|² df |
| open loop | A = N g K_bb (z⁻¹ ((1 - d_i) + d_i z⁻¹) K_i / (1 - z⁻¹) + ((1 - d_p) + d_p z⁻¹) K_p) / (z - 1) |
| transfers | H = A / (1 + A) for the reference, 1 - H for the DCO |
| output | S_out = S_x \|1 - H\|² + S_ref \|H\|² + S_phase |

The flicker part takes only the dc of each device's effective ISF, since only that turns slow noise into phase. The edge train's white noise is each edge's own, so it lies flat up to half the edge rate (4 GHz for the phase buffer's rising edges, 250 MHz for the reference).

The loop part comes from the blocks record. The model's cold start locks at N = 16 at the corner's temperature and holds 2048 cycles, with the fine code dithered on the prescaler clock and p straight from the detector. σ_lc is the rms of the locked phase error there, the limit cycle of the dither. g is the table's fine step at the locked codes, K_p is the proportional step in fine codes over two (p follows the decision's sign), K_i is the final gear's 1/32, and z = exp(j2πf/250 MHz). p reaches the DCO the p delay after the decision's own edge, a fraction d_p of the reference period, with no register's cycle. The integral path waits for the next edge, then for the hand-over to the prescaler domain and the dither delay: the toggle reaches sync1 half a prescaler period after the edge on average, the word is taken one prescaler period later, so d_i = 6 / N plus the hand-over and dither delays over the reference period (0.41 at N = 16 with the default delays). K_bb and σ_e are solved together. The model also gives the -3 dB bandwidth of H with this gain, and with the gain that 5 ps peak modulation and the limit cycle set, against the model's own measured bandwidth (model/bandwidth.py) as a check.

## Running it

You run the transistor step alone with

```
build/venv/bin/python bench/jitter.py --corner tt --wires 2
```

with `--wires 2` for the locked layout stand-in or `--wires 1` for the schematic estimate. It runs two ngspice at once, or one with `--processes 1`. It writes build/jitter/CORNER/jitter_CORNER.json and prints the figures below. You then run the model on a blocks record of the same corner, and draw the plot, with

```
build/venv/bin/python model/jitter.py BLOCKS_RECORD --jitter build/jitter/tt/jitter_tt.json --plot doc/plots/phase_noise_tt.png
```

A blocks record that already holds the step's measurement needs no `--jitter`.

Inside the blocks bench the step runs beside the DCO sweeps through the bench's three shared ngspice slots, taking two at most. Its record goes into the blocks record as `jitter`, and the bench prints isf_kicks with the transistor figures and model_rj_ps with the model's.

| Figure | Meaning |
|---|---|
| jitter_frequency_ghz | ring frequency in the kicked run |
| isf_kicks | kicks in the transient |
| isf_peak_ps_per_fc | largest ISF magnitude of the single kicks |
| isf_linearity_pct | worst departure of a double kick from twice the ISF |
| isf_symmetry_pct | worst departure of n2's kicks from n0's shifted ISF, in % of its peak |
| model_rj_ps | random jitter, 10 kHz to 125 MHz, N = 16 |
| rj_dco_ps, rj_reference_ps, rj_buffer_ps | its parts from the ring, the reference receiver and the phase buffer |
| rj_bandwidth_mhz | -3 dB of H with the noise's detector gain |
| rj_modulated_bandwidth_mhz | the same with the gain that 5 ps peak modulation sets |
| rj_model_bandwidth_mhz | the model's own measured bandwidth at 5 ps peak modulation |
| rj_peaking_db | peak of \|H\| in dB, 1 kHz to 125 MHz |
| rj_error_peaking_db, rj_error_peak_mhz | peak of \|1 - H\|, the DCO noise's transfer to the output, in dB, and its frequency |
| rj_limit_cycle_ps | rms of the locked phase error in the model |

## Results

Every figure is an estimate from the ISF and .noise of the schematic, folded through the model's linear loop. None comes from a noisy transient.

The tt column is the step as described above, `bench/jitter.py --corner tt --wires 2 --processes 1`, with the model on the record of one blocks run at tt with wires 2. The other three columns come from the earlier step, before its cost was cut (see Cost of the step). The earlier tt column is one run of the blocks bench at tt with wires 2 and two ngspice slots (`--processes 2`), with signoff's environment for tt set by hand, so the jitter step and the model ran inside it. The ss_hot column is bench/jitter.py at ss_hot with wires 1 and the model on a blocks record of ss_hot at wires 1, since no blocks run of ss_hot at wires 2 was at hand. The ff_cold column is bench/jitter.py at ff_cold with wires 2 and the model on a blocks record of ff_cold at wires 2.

| Figure | tt | tt, earlier step | ss_hot, earlier step | ff_cold, earlier step |
|---|---|---|---|---|
| wire factor | 2 | 2 | 1 | 2 |
| ring code (range, coarse, fine) | 1, 45, 11 | 1, 45, 11 | 2, 42, 19 | 1, 32, 20 |
| ring frequency (GHz) | 3.995 | 3.998 | 3.998 | 4.000 |
| ISF peak (ps/fC) | 0.706 | 0.691 | 0.868 | 0.419 |
| linearity, twice the charge (%) | 2.8 | 2.1 | 2.0 | 2.7 |
| n2 against n0's shifted ISF (% of peak) | 4.4 | 3.5 | 2.9 | 1.7 |
| free-running L at 1 MHz (dBc/Hz) | -92.2 | -92.0 | -90.6 | -94.3 |
| flicker corner of the ring (kHz) | 434 | 456 | 237 | 720 |
| edge jitter, phase buffer rising (fs rms) | 35 | 33 | 51 | 28 |
| edge jitter, reference receiver rising (fs rms) | 35 | 35 | 55 | 20 |
| limit cycle (ps rms) | 3.09 | 3.09 | 4.27 | 3.24 |
| -3 dB bandwidth, noise gain (MHz) | 30.9 | 30.9 | 20.1 | 28.9 |
| -3 dB bandwidth, modulation gain (MHz) | 22.5 | 22.5 | 17.2 | 21.1 |
| model's measured bandwidth (MHz) | 17.1 | 17.1 | 15.8 | 17.1 |
| rj_dco_ps | 0.892 | 0.907 | 1.338 | 0.639 |
| rj_reference_ps | 0.038 | 0.038 | 0.050 | 0.020 |
| rj_buffer_ps | 0.009 | 0.008 | 0.013 | 0.007 |
| model_rj_ps | 0.893 | 0.908 | 1.339 | 0.639 |
| CPU of the step (s) | see Cost of the step | 177 | 180 | 263 |

In the CI run the blocks bench, with the step as described above and wires 2, read model_rj_ps at 0.887, 1.202 and 0.701 ps at tt, ss_hot and ff_cold, the limit cycle at 2.96, 3.90 and 4.66 ps rms and the noise-gain bandwidth at 32.1, 22.4 and 21.4 MHz, on the logic before the prescaler dither. The datasheet took those figures until the CI run of 10b8bc5 (below). The step took 212, 205 and 332 CPU seconds there, the last with the short runs repeated at shorter steps after a timestep too small.

The peaking figures were added after that run. The model part alone on that run's three blocks records (`model.jitter.figures` with the CI run's measured bandwidths) gives the peaks below, with every other figure equal to the CI run's.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| rj_peaking_db | 12.97 | 12.26 | 12.37 |
| rj_error_peaking_db | 13.13 | 12.21 | 12.30 |
| rj_error_peak_mhz | 16.7 | 12.3 | 11.9 |

The fixed legs give most of the ring's noise, then the switched legs and the latch. The banks, the buffer inputs and the other devices add under 0.2 ps together at every corner. In the loop the DCO noise peaks near 15 MHz at tt, where |1 - H| rises above one, and the band from 5 to 40 MHz holds 96% of the DCO's share. The linear bandwidth with the modulation's gain lies 9% (ss_hot) to 32% (tt) above the model's measured one, since the detector's gain under a sinusoid and a dither is not the Gaussian one. The step's CPU time at ff_cold includes the short runs that were repeated at shorter steps after a timestep too small.

Inside the blocks bench at tt the earlier step added 177 CPU seconds to the 1254 of the other transistor steps. With two ngspice slots the bench took 762 s of wall time. It was not run with its own three slots here, so its wall time under signoff is not measured. The present step ran inside the blocks bench of the CI runs, whose CPU the results table gives.

![Phase noise at tt](plots/phase_noise_tt.png)

The plot shows L(f) of each source group free-running, the ring's total free-running, the reference receiver and phase buffer in the loop, and the total in the loop. It comes from the tt blocks record of the CI run of commit 10b8bc5 (schematic, wires 2), drawn by `build/venv/bin/python model/jitter.py BLOCKS_RECORD --plot doc/plots/phase_noise_tt.png`, which printed that run's figures again to the last digit.

### With the prescaler dither, direct p and Ki 1/32

The loop now dithers the fine code on the prescaler clock, drives p straight from the detector and ends in Ki 1/32. The model part alone was rerun on the blocks records of the CI run of commit 8665b34 (schematic, wires 2), `build/venv/bin/python model/jitter.py BLOCKS_RECORD` at each corner, with the default hand-over, dither and p delays. Every figure below is from that run, model only: the ring, edge and noise measurements are that CI run's, and the limit cycle, the loop gains and the measured bandwidth are the new model's.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock (range, coarse, mean fine) | 1, 45, 10.78 | 2, 43, 11.00 | 1, 32, 20.22 |
| limit cycle (ps rms) | 1.33 | 0.84 | 1.08 |
| -3 dB bandwidth, noise gain (MHz) | 34.2 | 45.6 | 42.0 |
| -3 dB bandwidth, modulation gain (MHz) | 15.3 | 14.2 | 14.9 |
| model's measured bandwidth (MHz) | 13.5 | 12.2 | 13.0 |
| rj_dco_ps | 0.399 | 0.463 | 0.270 |
| rj_reference_ps | 0.024 | 0.049 | 0.015 |
| rj_buffer_ps | 0.009 | 0.013 | 0.007 |
| model_rj_ps | 0.400 | 0.465 | 0.270 |
| rj_peaking_db | 3.28 | 2.79 | 2.89 |
| rj_error_peaking_db | 2.49 | 3.29 | 3.06 |
| rj_error_peak_mhz | 125 | 125 | 125 |

The dither on the prescaler clock shrinks the limit cycle to a quarter to a half of the earlier logic's (2.96, 3.90 and 4.66 ps rms in the CI run), so the detector's gain and the noise-gain bandwidth rise and the loop suppresses more of the ring's noise. |1 - H| no longer peaks at 12 to 17 MHz but at 125 MHz, half the reference rate, by 2.5 to 3.3 dB, and the estimate falls to 0.27 to 0.47 ps rms. This rerun had gear 1 at Ki 1/8 for 100 cycles.

### CI run of 10b8bc5

The blocks bench of the CI run of commit 10b8bc5 (`.ci/run` on a clean clone, `signoff run -j 17 signoff/timbre.toml` with wires 2) ran the step and the model on the present logic, with gear 1 at Ki 1/16 for 200 cycles, one run a corner. Every figure below is that run's, an estimate from the ISF and .noise of the schematic, folded through the model. The datasheet takes these figures.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| model_rj_ps | 0.475 | 0.619 | 0.302 |
| rj_dco_ps | 0.4746 | 0.6180 | 0.3017 |
| rj_reference_ps | 0.021 | 0.036 | 0.013 |
| rj_buffer_ps | 0.009 | 0.013 | 0.007 |
| limit cycle, rj_limit_cycle_ps (ps rms) | 1.99 | 1.76 | 1.41 |
| -3 dB bandwidth, noise gain, rj_bandwidth_mhz (MHz) | 24.0 | 22.9 | 31.2 |
| -3 dB bandwidth, modulation gain, rj_modulated_bandwidth_mhz (MHz) | 14.6 | 13.5 | 14.6 |
| model's measured bandwidth, rj_model_bandwidth_mhz (MHz) | 13.5 | 12.2 | 13.0 |
| rj_peaking_db | 4.06 | 4.03 | 3.34 |
| rj_error_peaking_db | 2.63 | 2.59 | 2.25 |
| rj_error_peak_mhz | 16.5 | 15.9 | 125 |
| CPU of the step, cpu_jitter_s (s) | 194 | 186 | 295 |

Against the model-only rerun above, the limit cycle is larger at every corner and the noise-gain bandwidth lower, so the estimate is higher by 0.08 ps at tt, 0.15 ps at ss_hot and 0.03 ps at ff_cold. The error transfer peaks again near 16 MHz at tt and ss_hot, by 2.6 dB, and at ff_cold at 125 MHz. The specification's 5 ps is met at every corner.

## Cost of the step

The step now runs fewer time points for the same measurements. You find each change below with what it moved at tt. Both runs are bench/jitter.py at tt with wires 2 on the schematic and one ngspice at a time, the present step with `--processes 1` and the earlier step with the same setting made by hand, on a machine shared with other benches. A Newton iteration's CPU time grows with the machine's load, so the table gives time points and iterations as well. ngspice does not count the time points of an operating point's transient.

| Run | Change | Time points, earlier | Time points, now | Iterations, earlier | Iterations, now | CPU s, earlier | CPU s, now |
|---|---|---|---|---|---|---|---|
| three short runs | last 3 periods timed, 500 ps least warm-up | 2324 | 1580 | 10609 | 7104 | 59.7 | 47.5 |
| kicked ring | one period between kicks, 70 steps a period | 6929 | 3048 | 27890 | 12877 | 163.7 | 91.8 |
| ring .noise | 10 bias points, operating point in 4 ps steps | not counted | not counted | 10250 | 3528 | 102.4 | 41.2 |
| reference receiver | none | 4326 | 4326 | 9217 | 9217 | 2.2 | 2.3 |
| ref_buf's edges, .noise | operating point in 4 ps steps | not counted | not counted | 1560 | 882 | 0.2 | 0.2 |
| whole step, with Python | | 13579 | 8954 | 59526 | 33608 | 332 | 185 |

The whole step took 333 s of wall time before and 186 s now, both with one ngspice at a time. A second pair of the same runs, made one after the other, took 322 and 152 CPU seconds, 323 and 152 s of wall time, with the same records as the first pair.

Each change was measured on its own at tt with wires 2.

| Change | Effect |
|---|---|
| 10 bias points instead of 20 | model_rj_ps -0.9% on the even points of the earlier run, +0.9% on the odd ones |
| operating point in 4 ps steps instead of 2 ps | every group's noise within 0.9%, the reference receiver's edges unchanged |
| kicks one period apart, half a period left to settle | model_rj_ps +0.75% at 100 steps a period |
| 70 steps a period instead of 100, kicks two periods apart | model_rj_ps -0.2%, ring frequency -0.06% |
| last 3 periods timed in the short runs | same code, closed form 0.0004 coarse steps lower |
| all together | model_rj_ps -1.7% |

These were tried and left out.

| Change | Why it was left out |
|---|---|
| 10 of the 20 single kicks | model_rj_ps -3.5% and -3.7% on the even and odd kicks of the earlier run |
| 50 steps a period | timestep too small early in the run |
| 800 ps warm-up before the kicks | the period still drifted and the fit's residual rose from 91 fs to 223 fs |
| a 100 ps operating point in 5 ps steps | the others group's jitter read 15 times too high |
| short runs timed right after 600 ps | the code moved to (1, 44, 21) |

The checks still run on all 28 kicks with the same limits. The edges left in after a kick are nearer to it, so the fit's residual rose from 35 fs to 91 fs. Refitting the present run with 0.6 and 0.7 periods left to settle gave a linearity of 4.7% and 9.4%, since fewer edges remain between kicks, so half a period stays. The phase buffer's slew is read from two points of the kicked run, and at 70 steps a period it moved by -8% (rising) and +24% (falling), which moves rj_buffer_ps by 4%.

## Limits

The estimate is linear in both the ring and the loop. It reads the cyclostationary noise at 10 points and interpolates the ISF linearly between 20 kicks. The phase buffer's edge noise is read with its internal node at its DC level, which is not its transient level at the output's crossing. The detector's aperture noise and the noise of the supply and the code lines are not included. The crossings (ss_cold, ff_hot_low) have not been estimated, and ss_hot has not been run at wires 2.
