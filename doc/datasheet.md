# timbre-rx datasheet

timbre-rx is an all-digital bang-bang PLL on ASAP7 that multiplies a 250 MHz reference by 12 or 16 and drives eight 45-degree phases at 3.0 or 4.0 GHz into the quarter-rate samplers of four receive lanes. A four-stage pseudo-differential ring with range, coarse, fine and proportional banks is the oscillator. A sense-amplifier detector samples the divided clock on each reference edge, and a geared proportional-integral filter with a sigma-delta on the fine code closes the loop. At start-up a frequency finder counts prescaler edges over 256 reference cycles at each range's mid code, picks the range, measures that range's fastest coarse code and solves the coarse and fine codes by linear interpolation in the reciprocal of the count, so the loop only has to acquire inside its fine range. In lock a drift tracker steps the coarse code as temperature moves, a lock detector watches the integrator, the decisions and the 64-cycle count, and a frequency monitor raises an alarm when the count strays.

This is a pre-layout design. Every figure here names its run and says whether it comes from the schematic (transistor netlists in ngspice on the kit's BSIM-CMG models) or from the model (model/, the edge-by-edge loop model). Nothing is drawn yet, so no figure comes from an extracted layout.

## Operating conditions

| Corner | Process | Supply (V) | Temperature (C) | Passives | Wire load per net (fF) |
|---|---|---|---|---|---|
| tt | tt | 0.700 | 25 | nominal | 0.15 |
| ss_hot | ss | 0.665 | 125 | +15% | 0.1725 |
| ff_cold | ff | 0.735 | -40 | -15% | 0.1275 |
| ss_cold (crossing, outside CI) | ss | 0.665 | -40 | +15% | 0.1725 |
| ff_hot_low (crossing, outside CI) | ff | 0.665 | 125 | -15% | 0.1275 |

## Interfaces

The analog top level is analog/timbre_analog.sp, whose ports are listed in the analog top guide (doc/top.md). The logic is rtl/timbre_ctrl.sv, whose ports, registers, sequence and decision timing are in the logic guide (doc/logic.md). Codes count switched-out capacitance, so a higher range, coarse or fine code is faster, and p = 1 speeds the DCO by about a quarter of a fine step. Out of reset the logic starts the sequence at N = 16 by itself. You select N = 12, manual codes, gains and thresholds through the register port, and you read lock, lock lost, the finder's error bit, the coarse-limit bit, the monitor's alarm and the last window count there.

## Start-up and tracking

The blocks bench measures the DCO on transistors at each corner and at -40 and 125 C, then runs the model and the SystemVerilog monitor on those tables. Every figure below comes from `signoff sim signoff/timbre.toml blocks --corner NAME`, one run a corner, with the oscillator figures from the schematic and the rest from the model (the monitor rows from the model with the logic).

| Figure | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|
| Lowest DCO frequency (GHz) | 1.699 | 1.372 | 1.973 | 2.8 at most | schematic |
| Highest DCO frequency (GHz) | 10.86 | 7.91 | 14.51 | 4.3 at least | schematic |
| Worst band overlap at the carries (MHz) | 40.4 | 29.9 | 51.4 | 0 at least | schematic |
| Worst overlap of adjacent ranges (MHz) | 2362 | 1483 | 3644 | 0 at least | schematic |
| Finder error at the solved codes, counts off by one (coarse steps) | 0.151 | 0.112 | 0.090 | 1 | model, DCO measured at the solved codes |
| Reset to lock, N = 12 and 16 (cycles) | 1548 | 1548 | 1548 | 2000 | model |
| Cycle slips in four 1 ms ramps between -40 and 125 C | 0 | 0 | 0 | 0 | model |
| Losses of lock in those ramps | 0 | 0 | 0 | 0 | model |
| Tracking bandwidth at 5 ps peak modulation (MHz) | 17.4 | 15.7 | 17.1 | 25 | model |
| Monitor latency after a 2% step, worst of 64 onsets (cycles) | 102 | 102 | 103 | 128 | model with logic |
| Monitor alarms in lock and through the ramps | 0 | 0 | 0 | 0 | model with logic |
| Bench CPU time (s) | 1221 | 910 | 1040 | none | |

The finder's row is judged on the frequencies the DCO gives on transistors at every code the finder solves, with each of the five counts off by -1, 0 and +1. Reset to lock is the same at every corner, because 1351 cycles of it are the fixed measurement, solve and hold sequence, and the lock detector flags lock at a window boundary.

![DCO tuning at the three corners, blocks bench, schematic](plots/dco_tuning_corners.png)

![Cold start at N = 16, model on the tt schematic tables](plots/model_cold_start_n16.png)

![Ramp from -40 to 125 C at N = 16, model on the tt schematic tables](plots/model_ramp_n16.png)

## Oscillator

From the same blocks bench runs, schematic. Mids are at coarse 32 and fine 16, and the period ratio is coarse 0 against coarse 63 at fine 16.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Range 0 to 3 mids (GHz) | 2.497, 3.304, 4.432, 5.958 | 1.949, 2.587, 3.482, 4.697 | 3.015, 3.977, 5.322, 7.138 |
| Period ratio, worst range | 2.528 | 2.281 | 2.899 |
| Fine span (coarse steps) | 3.09 | 3.09 | 3.08 to 3.09 |
| Proportional step (fine steps) | 0.280 to 0.299 | 0.246 to 0.285 | 0.274 to 0.319 |

The DCO guide (doc/dco.md) holds the sweep deck, its agreement with the single-code bench, the crossings and the start from the equal-output state.

## Closed loop

From `signoff sim signoff/timbre.toml loop --corner NAME`, one run a corner. The finder logic solves the preset codes in Icarus from counts of the schematic DCO at the corner.

| Figure | tt | ss_hot | ff_cold | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Finder's codes at N = 16 (range, coarse, fine) | 1, 44, 20 | 2, 42, 18 | 1, 32, 19 | none | loop bench | logic on schematic counts |
| Finder's codes at N = 12 (range, coarse, fine) | 0, 44, 14 | 1, 43, 14 | 0, 32, 13 | none | loop bench | logic on schematic counts |
| Finder's miss, worse of N = 12 and 16 (coarse steps) | 0.135 | 0.149 | 0.029 | 1, project row | loop bench | schematic DCO |
| Settling from 0.4% and 100 ps off (cycles) | 199 | 100 | 107 | 700 | settling run | schematic detector, fitted oscillator |
| Release to the lock flag (cycles) | 194 | 194 | 194 | 649, project row | settling run | schematic detector, fitted oscillator |
| Wrong divider counts in ten cycles | 0 | 0 | 0 | 0 | ten-cycle transistor run, N = 16 | schematic |
| Wrong-sign corrections in ten cycles | 0 | 0 | 0 | 0 | ten-cycle transistor run, N = 16 | schematic |
| Counter cycles that miscount count_fe, of 13 | 0 | 0 | 0 | 0, project row | ten-cycle transistor run, N = 16 | schematic |
| Power at 4 GHz, analog top (mW) | 1.02 | 0.84 | 1.60 | 24 at tt | ten-cycle transistor run | schematic |
| Deterministic TIE in held lock (ps pp) | 26.8 | 31.5 | 27.3 | 15, stretch | settling run | schematic detector, fitted oscillator |
| Deterministic TIE in ten cycles (ps pp) | 21.3 | 19.1 | 12.7 | 15, stretch | ten-cycle transistor run | schematic |
| Loop bench CPU time (s) | 1370 | 1034 | 1333 | none | loop bench | |

The settling run keeps the transistor ref_buf and bbpd and uses a behavioural oscillator and dividers fitted to their transistor benches at the same corner. The ten-cycle run has every analog block on transistors and the whole timbre_ctrl in Icarus through d_cosim, reading count_fe every cycle, and starts in lock at N = 16. Its power covers the analog top only. The logic's share is not simulated (the architecture budgets 0.5 mW for it). Both TIE figures come from runs without device noise, so they are deterministic TIE, never random jitter. The release-to-lock figure is the project's own bound, the specification's 2,000 cycles less the 1351 the sequence spends before the release.

## Logic

The logic bench (`signoff sim signoff/timbre.toml logic`) runs timbre_ctrl in Icarus under cocotb around the model's plant on the tt tables. It ran 13 cases with 0 failures in 14 s on one process. The cases are listed in the logic guide.

| Figure | Value | Limit |
|---|---|---|
| Failed cases | 0 | 0 |
| Cases run | 13 | 8 at least |
| Reset to lock, N = 16 and 12 (cycles) | 1545 and 1548 | 2000 |
| Monitor alarm after a 2% step, 16 onsets (cycles) | 29 to 93 | 128 |
| Relock after a 2% step (cycles) | 1600 | 2000 |

## Loop model

The filter's gains after the release are below. They are the reset values of the gain registers.

| Gear | Cycles | Ki | kf (fine codes) |
|---|---|---|---|
| 0 | 100 | 1/2 | 2 |
| 1 | 100 | 1/8 | 1 |
| 2 | until restart | 1/16 | 0 |

The model guide (doc/model.md) holds the gain study on a synthetic linear table and how the model takes a corner's tables.

## Dividers, detector and buffers

From `bench/dividers.py`, `bench/detector.py` and `bench/buffers.py`, schematic. The block guides (doc/dividers.md, doc/detector.md, doc/buffers.md) hold the crossings too.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| div34 duty at N = 12 (%) | 49.86 | 49.80 | 49.90 |
| First feedback edge after release, N = 16 (DCO periods) | 16.236 | 16.334 | 16.172 |
| Highest prescaler input that divides correctly (GHz) | 33.5 | 22.5 | above 35.5 |
| bbpd clock-to-q, q rising (ps) | 18.2 | 26.2 | 13.1 |
| bbpd timing offset, d rising (ps) | 2.31 | 3.92 | 1.71 |
| phase_buf delay with four sampler loads (ps) | 20.8 | 24.4 | 17.8 |
| Phase spacing estimate, worst of 30 seeds (ps) | 4.2 | 4.5 | 4.0 |

The phase spacing estimate is a linear sensitivity estimate from bench/buffers.py, with one 15 mV offset on each schematic transistor of a buffer driven by a shaped node. It is not the phases bench, which is not built yet, and it already misses the specification's 4 ps.

## Doubled wire loads

Only the detector and the buffers have been run with doubled wire loads so far (tt, schematic, `--wires 2`).

| Figure | tt | tt, wires x2 | Change |
|---|---|---|---|
| bbpd clock-to-q, q rising (ps) | 18.2 | 22.4 | +23% |
| bbpd timing offset, d rising (ps) | 2.31 | 2.84 | +23% |
| ref_buf delay, rising (ps) | 15.2 | 16.8 | +11% |
| phase_buf delay (ps) | 20.8 | 22.1 | +6% |
| Eight phases with loads (mW) | 0.19 | 0.24 | +26% |
| tap_buf delay (ps) | 15.5 | 17.8 | +15% |

The DCO, the dividers and the closed loop have not been run with doubled wire loads. The sign-off configuration sets the wire factor to 2, but no bench takes it up yet, so every sign-off figure in this datasheet is at the schematic's wire loads.

## Margins with doubled wire loads

Nothing analog is drawn on ASAP7, so the layout stand-in doubles the wire load on every local net (wires 2, as the sign-off configuration locks it), and wires 1 is the schematic estimate.

<!-- margins: begin, written by bench/margins.py -->
The table is not written yet. `make margins-schematic` and `make margins-layout` each run the specification check once, and `make margins` writes the table here.
<!-- margins: end -->

## Not yet met or not yet built

signoff/pending lists every open row with its reason. The random jitter estimate, the phases bench, the flow and two of the four faults are still to come. The model's agreement with the settling run on a reference step is not measured in CI. The TIE stretch rows are missed at every corner.
