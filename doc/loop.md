# Loop bench

The loop bench closes the timbre-rx loop in ngspice at one corner. A full lock on transistors would take over an hour a corner, so two shorter runs stand in for it, as the specification allows, and a third compares the loop with the model.

- The settling run keeps the transistor ref_buf and bbpd and replaces the oscillator and dividers by a behavioural model fitted to their transistor benches at the same corner. The whole control logic (rtl/timbre_ctrl.sv) runs in Icarus inside d_cosim.
- The ten-cycle transistor run (bench/transistor_run.py) has every analog block on transistors, started in lock at N = 16, and the control logic reads the transistor count_fe every cycle.
- The step run applies a 0.5% reference frequency step in the settling setup and in the model (model/loop.py) and compares the two responses. It runs only when you ask for it (see Step run at tt).

Before these runs the bench measures again, on transistors, every block figure they need, and the finder logic (rtl/timbre_finder.sv) solves the preset codes of both runs from the DCO's measured frequencies, as the frequency-estimation start-up does on the chip. Benches share no results. The ten-cycle run is the longest, and it needs the detector's figures only for its analysis, so it starts as soon as the DCO figures at N = 16 are in, while the detector, the N = 12 codes and the dividers are still being measured.

## Running it

signoff runs the bench as the command bench "loop" at each corner. You run it yourself at one corner with

```
build/venv/bin/python bench/loop.py --corner tt --wires 2
```

or through signoff with `signoff sim signoff/timbre.toml loop --corner tt`. It reports progress on stderr, prints each figure as `name = value`, then its CPU time as loop_cpu_s and each step's share of it, and exits non-zero when a simulation fails. It never has more than three ngspice runs going at once.

| Option | Environment under signoff | Effect |
|---|---|---|
| `--step` | none | adds the step run |
| `--skip n12 transistor` | none, refused under signoff | leaves parts out while you work |
| `--processes 2` | LOOP_PROCESSES=2 | fewer ngspice runs at once while others share the machine |
| `--folder build/loop_mine` | none, refused under signoff | another run folder, so that two runs at the same corner do not share one |

Run folders are build/loop/CORNER/ outside signoff and $SIGNOFF_DIR/loop/ under it.

Each step's CPU is the sum over its ngspice runs, each counted by the operating system when the run ends, so the figures stay apart while runs overlap. A run belongs to the step whose folder it runs in.

| Figure | Step |
|---|---|
| loop_cpu_dco_s | DCO frequencies (bench/dco.py) |
| loop_cpu_detector_s | detector (bench/detector.py) |
| loop_cpu_dividers_s | dividers (bench/dividers.py) |
| loop_cpu_tran_prerun_s | ten-cycle run, pre-run |
| loop_cpu_tran_main_s | ten-cycle run, ten cycles |
| loop_cpu_settle_n16_s, loop_cpu_settle_n12_s | settling runs, a second attempt or a rerun without the early stop included |
| loop_cpu_step_n16_s | step run, when you ask for it |
| loop_cpu_other_s | the rest of loop_cpu_s: the bench's own Python, the finder and logic compiles and Icarus outside ngspice |

bench/settle.py runs one settling run with stand-in figures (0.1% of period per fine code, p a quarter of that), which is handy while the block benches change:

```
build/venv/bin/python bench/settle.py --corner tt --wires 2 --divide 16
```

## Block figures

| Figure | Bench called | Used for |
|---|---|---|
| DCO frequency at every range's coarse 32 and the picked ranges' coarse 63, all at fine 16 | bench/dco.py | the gate counts from which the finder logic solves range, coarse and fine (see Finder codes) |
| DCO frequency at fine 0, 8, 16, 24 and 31, and at fine 16 with p = 1 | bench/dco.py | the period of every fine code and the proportional step |
| Divider delay beyond N periods, N = 12 and 16 | bench/dividers.py | the feedback edge's place after the DCO edge |
| bbpd offset and resolve window, from 18 halvings of a 300 ps bracket | bench/detector.py | the transistor run's dead zone and the model's detector offset |

The period is close to linear in switched capacitance, so the fit joins the five measured fine codes by straight lines. One coarse code is the period difference between coarse 32 and 63 at fine 16 over 31 codes. Each code is measured once, so a solved coarse code of 32 or 63 takes its fine 16 from the range's mid or top.

The detector bench halves its bracket 24 times, down to 2e-5 ps, for its resolve window. The loop bench reads only the offset, for the ten-cycle run's dead zone, and ngspice prints the edge times behind it to 0.01 ps. It stops after 18 halvings, as the blocks bench does, which puts the last probe within 0.0011 ps of the flip and saves six runs.

## Finder codes

bench/finder_codes.py turns each measured frequency into the count that timbre_counter reads over one 256-cycle gate (model/finder.py count_from_frequency) and feeds the counts to rtl/timbre_finder.sv in Icarus through a small testbench, bench/cosim/finder_run.sv. The testbench gives each count through the finder's count_valid protocol, 260 cycles apart as the sequence spaces its gates, and prints what comes with pick_done and solve_done.

| Step | Counts given | Result |
|---|---|---|
| Pick | the four range mids (coarse 32, fine 16) | range, for N = 16 and N = 12 in turn |
| Solve | the four mids and the picked range at coarse 63, fine 16 | range, coarse and fine preset |

The bench measures coarse 63 only in the ranges the finder picked, then runs the finder again with all five counts and checks that it picks the same range. A finder error, an unknown or missing output, a run that does not end or a failed compile fails the bench.

The prescaler's phase at a gate's first sampling instant is arbitrary on the chip and moves a count by one at most. The bench takes half a period, so each count is the rounded product of frequency and gate time.

You can run the finder alone on counts of your own, for example the tt counts below:

```
build/venv/bin/python bench/finder_codes.py --n16 1 --mids 640 846 1136 1528 --top 1500
```

Without `--top` it prints the picked range only.

The settling run starts from the finder's range and coarse code, and the ten-cycle run from its range and coarse code at N = 16. The finder's fine preset is printed but neither run starts there, since the specification starts the settling run 0.4% off and the ten-cycle run starts in lock.

## The settling run

### Circuit

bench/decks/settle_loop.sp holds the circuit and bench/settle.py writes its stimulus and builds the logic.

| Part | Model | Drive and load |
|---|---|---|
| ref_buf | transistors, cells.spice | PWL reference with 20 ps edges behind 50 ohm, into a 50 fF input pin |
| bbpd | transistors, cells.spice | clock from ref_buf, d from two two-fin inverters that stand for div34's output stage |
| Logic clock pins | 0.87 fF on ref_clk | four two-fin inverter inputs (doc/tables/inverter.csv) |
| Logic data pins | 0.109 fF on q and qb | one one-fin inverter input each |
| timbre_ctrl | RTL in Icarus, d_cosim | clocked by the reference lagging 300 ps |
| Oscillator and dividers | behavioural, bench/cosim/settle_top.sv | period per fine code from the fit, one coarse step per coarse code, hold and release as the specification's timing |
| Prescaler count g | behavioural, bench/cosim/settle_top.sv | Gray count of every fourth oscillator edge, one divider delay after it |

The wrapper bench/cosim/settle_top.sv has one input vector {ref_clk, early} and one output vector {fb, done}, since the bridge reorders ports. bench/cosim/build.py compiles it with every file of rtl/ and a settle_config.vh that settle.py writes (codes, gains, period table, delays) into the run folder.

The wrapper writes timbre_ctrl's registers through its register port, one word a cycle from the first edge after the reset synchroniser lets go.

| Address | Word |
|---|---|
| 0x00 control | enable, n16 for the run's N, manual = 1, auto_relock = 1 |
| 0x01 manual codes | the finder's range and coarse code, the run's fine preset |
| 0x02, 0x03 | ki shifts and kf of model/filter.py Gains() |
| 0x04, 0x05 | gear lengths of Gains() |

The first edge after reset also starts the finder's first measurement, so hold_n rises for one cycle before the manual mode restarts the sequence. The manual mode then holds the dividers at the written codes for 8 cycles and releases them on the 14th reference edge. The behavioural oscillator starts only at that release. The wrapper then holds the address at 0x09 and reads the integrator's integer part from read_data.

The behavioural oscillator fixes each period at its rising edge from the fine thermometer count, p and the coarse code. The dividers count rising edges from the release and raise fb N periods after the first edge, then every N periods with 50% duty, one divider delay after the DCO edge. At the release the oscillator's phase is set so that the first fb edge lands the start phase after the next reference edge. While the dividers are held, fb is low, as the model and the loop timing say. The transistor div34 holds fb high, so the decision sampled at the release edge differs from the chip's.

The prescaler count gives the counter real window counts (4 a cycle at N = 16, 3 at N = 12), so the lock detector judges the oscillator's own frequency and the automatic relock stays on as after reset. The behavioural dividers are not held again once started, so a restart of the sequence (a loss of lock with the automatic relock) cannot be modelled. The wrapper then logs an error and ends the run, and the bench fails.

### Start and stop

Both runs, N = 16 and N = 12, start the same way.

| Setting | Value |
|---|---|
| Range and coarse | the finder logic's solution at the corner |
| Fine preset | the code nearest 0.4% slow at that coarse code |
| Start phase | fb 100 ps after the reference edge |
| Gains | model/filter.py Gains() |
| Run length | 950 cycles at most |

The logic's wrapper estimates the phase error itself and raises done once its own lock test (30 ps) has held 210 cycles, the run is 103 cycles into the last gear and timbre_ctrl's lock detector has flagged lock, or once any lock would begin after cycle 701 and so miss the specification's limit. The control block stops the transient there (`stop when`).

The wrapper's estimate reads about 10 ps below the phase at the detector's pins, because ref_buf is faster and fb's two inverters are slower than the wrapper assumes. Its 30 ps window therefore sits close to the bench's 25 ps one on the early side. On the late side it is looser, so its held lock may begin a few cycles before the bench's, which the 10 cycles beyond the bench's 200 cover. When the bench still finds no held lock in a run that stopped this way, it runs the same setup once more without the early stop.

### Numerical settings

| Setting | Value | Reason |
|---|---|---|
| Method | trap | the team's rule |
| Time step over each reference edge | a breakpoint every 4 ps from 100 ps before to 160 ps after each rising and falling edge at the detector, and 650 ps each side after a reference step, which keeps every step there at 2.1 ps or less | a longer step over the detector's 1.7 ps regeneration, or over a feedback edge that the step pushes far from the reference, collapses the step a few cycles later. The feedback edges of both runs at tt lie from 52 ps before to 106 ps after the window's centre |
| Largest time step elsewhere | 30 ps | nothing switches there |
| xtrtol | 7 | XSPICE otherwise cuts trtol to 1 for the whole deck, under which the step collapses too |
| d_cosim output delay | 40 ps | longer than the largest step, so no output cuts a step back |
| Logic clock lag | 300 ps | keeps the bridges' events out of the detector's edges |
| Decision window | 2.2 to 2.4 ns after the reference edge | the logic reads the detector only around its falling edge, for the same reason |
| `.ic` on q and qb | 0 and vdd | the DC solution leaves the latch at its metastable midpoint |
| rshunt | 1 Gohm | every node keeps a path to ground |
| Reference input pin | 50 fF | 50 ohm into the ref_buf gate alone is a 20 fs pole, which trap can ring on; added as a precaution, not shown to be needed |
| Second attempt | breakpoints moved by 1.5 ps and 0.8 times as far apart, largest step 0.8 times as long | the collapse depends on where the time points fall, so a run that collapses runs once more |

The breakpoints come from PWL sources in stimulus.spice, Vpace and Vpace_1 onwards, each holding 2,000 of them on a node of its own. ngspice scans a PWL source's points from the first one whenever it loads the source, so one source over the whole run made each cycle dearer than the one before, and the scan took about a quarter of the CPU of a 430-cycle run at tt. ngspice also cuts the step after each breakpoint and lets it double from there, so the windows hold most of the run's time points. On the 4 ps grid the N = 16 settling run at tt, wires 2, takes 18% fewer time points than on a 3 ps grid, where the steps in the windows reach 1.6 ps.

Before the release fb is held low, but the windows are still needed there. Both settling runs at tt, wires 2, paced only from the cycle before the release, collapsed at the first reference edge (1.03 ns).

The model takes the logic clock lag plus half a DCO period as its code delay.

## Figures

| Figure | Definition | Run |
|---|---|---|
| settle_cycles | bench/measure.py settle_cycle on the settling run, counted from the release edge: the first reference cycle from which, for 200 cycles, every phase error at the bbpd pins is within 25 ps and the integrator's integer part stays within 4 codes. The worse of N = 16 and 12. A run that never holds lock reports its length plus one. | settling run, schematic blocks with behavioural oscillator and dividers |
| settle_tie_pp_ps | bench/measure.py tie_peak_to_peak of the behavioural oscillator's rising edges against a grid of the reference period over N, over the held lock's cycles in the last gear (100 or more). The worse of N = 16 and 12. | settling run, as above |
| settle_lock_flag_cycles | the first reference cycle after the release in which timbre_ctrl's lock detector flags lock, the later of N = 16 and 12, or the run's length plus one when it never does | settling run, as above |
| finder_range_n16, finder_coarse_n16, finder_fine_n16, and the same at n12 | the codes the finder logic solves from the gate counts | finder run in Icarus on schematic DCO frequencies |
| finder_miss_n16_steps, finder_miss_n12_steps | the finder's fine preset minus the fine code that meets the target at the finder's coarse code (from the fit, extended linearly beyond the bank), in coarse steps, positive when faster than the target | as above |
| finder_miss_steps | the larger magnitude of the two | as above |
| tran_count_errors, tran_wrong_sign, tran_power_mw, tran_tie_pp_ps, tran_counter_errors, tran_counter_cycles | as bench/transistor_run.py defines them (see the analog top guide) | ten cycles on transistors, schematic |
| step_mismatch_pct | the largest difference between the settling run's and the model's DCO frequency per reference cycle, each averaged over 16 cycles, from 40 cycles before to 150 cycles after the step, as a share of the step (0.5% of 4 GHz) | step run at N = 16 against the model |

Phase errors pair each ref_clk crossing at vdd/2 with the nearest feedback edge. The feedback edges are the ones the logic's wrapper scheduled, shifted by their median offset from the fb crossings in the waveform, so an edge that the bridge drops still counts; the run reports how many it dropped. The per-cycle frequency of the settling run is N over the time between feedback edges, and the model gives the DCO's phase advance over each reference period.

### The step run

Both the settling setup and the model start at the lock code with no phase error and track in the last gear from the release (gear lengths 0 and 0), so the loop is settled before the step. The reference period shortens by 0.5% on the 100th reference edge after the release. The model runs with the fitted DCO as a linear table (model.dco.linear_table), the measured divider delay and bbpd offset, and the same first DCO edge. step_response.csv in the run folder holds both responses.

The 16-cycle average removes the bang-bang dither, which would otherwise set the difference cycle by cycle. On a response of twice the size the measure reads about 100%, and on a response of the wrong sign about 200% (tests/test_settle.py).

## Results

### CPU time at tt, wires 2

Both columns come from `build/venv/bin/python bench/loop.py --corner tt --wires 2 --processes 2` on the schematic blocks, the earlier one on the bench before the changes below and the later one after them. Each step's CPU is the sum over its ngspice runs as the operating system counted them, and its wall the sum of their run times. Other jobs shared the eight cores both times, more of them during the earlier run.

| Step | ngspice runs | Earlier CPU (s) | Later CPU (s) | Earlier wall (s) | Later wall (s) |
|---|---|---|---|---|---|
| DCO frequencies | 18 | 245.9 | 190.5 | 246.5 | 190.4 |
| Detector | 26 | 150.1 | 107.3 | 150.7 | 107.3 |
| Dividers | 2 | 179.5 | 131.2 | 180.4 | 131.2 |
| Finder in Icarus | none | under 0.1 | under 0.1 | under 0.1 | under 0.1 |
| Ten-cycle run, pre-run | 1 | 155.4 | 85.9 | 156.1 | 86.0 |
| Ten-cycle run, ten cycles | 1 | 715.9 | 650.3 | 719.8 | 652.1 |
| Settling run, N = 16 | 1 | 416.7 | 114.1 | 423.8 | 116.5 |
| Settling run, N = 12 | 1 | 394.0 | 113.3 | 398.9 | 116.6 |
| loop_cpu_s, bench wall | | 2,261.8 | 1,395.7 | 1,468 | 1,013 |

The DCO, detector and divider runs are the same decks in both columns, and they took 25% less CPU in the later run, so part of the cut is the lighter load. The same command on the earlier bench, run again later at a heavier load, printed the same figures in 2,446.6 CPU seconds. A run of the later bench with a 3 ps grid, whose block steps took within 2% of the earlier run's CPU, took 1,759.8 CPU seconds, and in settling runs made side by side the 4 ps grid took 23% less CPU than the 3 ps one. At the earlier run's load the later bench therefore takes about 1,670 CPU seconds, 26% less.

| Change | Effect at tt, wires 2 |
|---|---|
| Pace breakpoints of the settling runs split over short PWL sources | the same time points, without the scan that took a quarter of a 430-cycle run |
| Early stop of the settling runs at the wrapper's 30 ps test held 210 cycles and cycle 303 | N = 16 stops at cycle 314 in place of 425, N = 12 at 306 in place of 383 |
| Pace windows of -100 to +160 ps with a breakpoint every 4 ps, in place of -150 to +200 ps every 3 ps | 36% fewer time points a cycle in the N = 16 run |
| Ten-cycle run's logic clocked every 150 ps until the release, in place of 500 ps | the pre-run simulates 6.9 ns in place of 11.8 ns, the main run 47.0 ns in place of 51.8 ns |

| Figure | Earlier | Later |
|---|---|---|
| settle_cycles | 104 | 104 |
| settle_tie_pp_ps | 32.45 | 27.97 |
| settle_lock_flag_cycles | 194 | 194 |
| finder_miss_steps | 0.115 | 0.115 |
| tran_count_errors | 0 | 0 |
| tran_wrong_sign | 0 | 0 |
| tran_power_mw | 1.1617 | 1.1617 |
| tran_tie_pp_ps | 21.51 | 21.50 |
| tran_counter_errors, tran_counter_cycles | 0, 13 | 0, 13 |
| release_n16_periods, release_n12_periods | 16.30, 12.22 | 16.30, 12.22 |
| duty_n16_pct, duty_n12_pct | 49.71, 49.82 | 49.71, 49.82 |

Both settling runs make the same decisions as before up to cycle 306 at N = 16 and 254 at N = 12, and settle and flag lock on the same cycles. settle_tie_pp_ps moves because the TIE runs from cycle 200 to the end of the run. The earlier stop ran 225 and 183 cycles of it, the later one 114 and 106, and over the later cycles the earlier runs read 27.97 and 30.12 ps. At N = 12 the 4 ps grid then takes another dither path from cycle 255 and reads 23.33 ps, so the worse of the two is now N = 16's. The ten-cycle run's first phase error is -0.5 ps in place of -0.3 ps, and its largest 21.7 ps in place of 21.9 ps.

### Work no row reads, cut at tt, wires 2

The bench was searched for ngspice work whose results no figure reads. The table gives what was found and the change made.

| Step | Found | Change |
|---|---|---|
| Detector | 24 halvings of the skew bracket, to 2e-5 ps, where the bench reads only the offset and ngspice prints the edge times behind it to 0.01 ps | 18 halvings, as in the blocks bench, so 20 runs in place of 26 |
| DCO frequencies | a solved coarse code of 32 or 63 measured again at fine 16, where the range's mid or top already gave it | each code measured once, which saves no run at tt and two at ff_cold, whose codes are coarse 32 |
| Ten-cycle run, pre-run | 800 ps simulated past the reference edge after the release, where only the first feedback edge is needed | stops at the first time point after both have risen, 6.44 ns in place of 6.90 ns |
| Ten-cycle run, ten cycles | p read 500 ps after each edge and the run ending 100 ps after the last read, where p settles 27 ps after its edge | p read at 150 ps, so the run ends at 46.7 ns in place of 47.0 ns |
| Ten-cycle run, start | started only once every block figure was in, though the detector's figures serve only its analysis | starts once the N = 16 codes are in |

Both columns below come from `build/venv/bin/python bench/loop.py --corner tt --wires 2 --processes 2 --folder FOLDER` on the schematic blocks, each on a copy of the same tree, one with the bench before these changes and its CPU figures added, one with the bench as it stands. They ran one after the other while other jobs shared the eight cores, more of them during the second run. Its 18 DCO runs, the same decks in both, took 33% more CPU, and so did each of its detector runs. The runs and simulated times in the table do not depend on the load.

| Step | ngspice runs, before and after | Work, before and after | Before CPU (s) | After CPU (s) |
|---|---|---|---|---|
| DCO frequencies | 18, 18 | the same codes | 239.4 | 317.6 |
| Detector | 26, 20 | 24 and 18 halvings | 133.4 | 133.0 |
| Dividers | 2, 2 | the same decks | 148.8 | 220.0 |
| Ten-cycle run, pre-run | 1, 1 | 6.90 and 6.44 ns | 113.8 | 107.8 |
| Ten-cycle run, ten cycles | 1, 1 | 47.0 and 46.7 ns, 16,059 and 15,942 time points | 612.3 | 751.1 |
| Settling run, N = 16 | 1, 1 | 314 cycles in both | 181.9 | 211.1 |
| Settling run, N = 12 | 1, 1 | 306 cycles in both | 136.5 | 213.6 |
| Rest (loop_cpu_other_s) | | | 2.6 | 3.1 |
| loop_cpu_s | | | 1,568.9 | 1,957.5 |
| Ten-cycle run's start, bench wall (s) | | | 295, 1,095 | 155, 1,113 |

At the first run's load the cut comes to about 43 CPU seconds, 2.7% of the bench: 31 s of detector runs, 8 s of pre-run and 4 s of the ten cycles. The ten-cycle run ends last in both runs and now starts 140 s earlier, so at equal load the bench ends about as much sooner. A third run, made before the detector's halvings were cut, printed the same figures as both.

| Figure | Before | After |
|---|---|---|
| release_n16_periods, release_n12_periods | 16.2966, 12.2216 | 16.2966, 12.2216 |
| duty_n16_pct, duty_n12_pct | 49.7068, 49.8244 | 49.7068, 49.8244 |
| Finder's codes at N = 16 and 12 | 1 44 21, 0 44 15 | 1 44 21, 0 44 15 |
| finder_miss_steps | 0.115121 | 0.115121 |
| settle_cycles, settle_lock_flag_cycles | 104, 194 | 104, 194 |
| settle_tie_pp_ps | 27.969 | 27.969 |
| tran_count_errors, tran_wrong_sign | 0, 0 | 0, 0 |
| tran_power_mw | 1.16173 | 1.16173 |
| tran_tie_pp_ps | 21.5034 | 21.5034 |
| tran_counter_errors, tran_counter_cycles | 0, 13 | 0, 13 |
| Detector offset, the ten-cycle run's dead zone (ps) | 2.840 | 2.840 |
| First feedback edge after its reference edge in the pre-run (ps) | 324.2 | 324.2 |

Every figure reads the same to the six digits printed. The ten-cycle run's phase errors run from -0.5 to 21.7 ps in both. The one inside the dead zone lies 2.3 ps within it, and the smallest outside it, 10.5 ps, 7.7 ps beyond it.

The rest of the bench's work is read. The finder takes the four range mids and the picked ranges' tops, the fit takes the five fine codes and p at each N, and the two divider runs give the release and duty rows and the divider delay. The settling runs stop 10 cycles after the bench's 200 of held lock, and the held-lock TIE needs 100 cycles of the last gear. The ten-cycle run's step limit sets nearly every time point. A longer limit collapses the step, at ff_cold even with XSPICE's usual truncation tolerance, and that tolerance alone saves no time point at tt (failure notes). The pre-run repeats the main run's first 6.4 ns, since the logic's state in Icarus cannot be carried from one ngspice run into the next.

### Loop bench at tt

From `signoff sim signoff/timbre.toml loop --corner tt`, the whole bench without the step run. The settling runs use the schematic ref_buf and bbpd with the behavioural oscillator and dividers fitted to the schematic DCO and dividers, the ten-cycle run is the schematic top, and the finder ran in Icarus on the schematic DCO's frequencies. The bench took 1,370 CPU seconds. An earlier run of the same bench, before the settling wrapper's early stop also waited for the lock detector's flag, printed the same figures and took 1,602 CPU seconds.

| Figure | N = 16 | N = 12 |
|---|---|---|
| Range mids, coarse 32 fine 16 (GHz) | 2.498, 3.305, 4.437, 5.968 | same |
| Gate counts of the range mids | 640, 846, 1136, 1528 | same |
| Gate count of the picked range at coarse 63 | 1500 | 1136 |
| Finder's range, coarse and fine | 1, 44, 20 | 0, 44, 14 |
| Fine code that meets the target at that coarse code | 20.15 | 15.36 |
| Finder's miss (coarse steps) | -0.015 | -0.135 |
| Period at fine 16 (ps) | 251.754 | 332.972 |
| One fine code, one coarse code (ps) | 0.4237, 4.2531 | 0.5616, 5.6447 |
| Proportional step (ps) | 0.1166 | 0.1618 |
| Divider delay (ps) | 58.9 | 59.2 |
| Settling run's fine preset and start frequency error | 18, -0.362% | 13, -0.395% |
| First phase error (ps) | 108.8 | 108.8 |
| Settling cycle | 103 | 199 |
| Lock flagged by the lock detector (cycle) | 194 | 194 |
| TIE in the last gear, peak to peak (ps) | 23.73 | 26.80 |

| Figure | Value | Row |
|---|---|---|
| settle_cycles | 199 | met (700) |
| settle_tie_pp_ps | 26.80 | stretch row missed (15) |
| settle_lock_flag_cycles | 194 | none |
| finder_miss_steps | 0.135 | none |
| tran_count_errors | 0 | met (0) |
| tran_wrong_sign | 0 | met (0) |
| tran_counter_errors | 0 in 13 cycles | none at the time of this run |
| tran_power_mw | 1.023 | met (24) |
| tran_tie_pp_ps | 21.26 | stretch row missed (15) |
| release_n16_periods, release_n12_periods | 16.24, 12.18 | met |
| duty_n16_pct, duty_n12_pct | 49.88, 49.86 | met |

The finder's codes agree with the earlier procedure's at tt (range 1 coarse 44 and range 0 coarse 44), and its fine preset lies within 0.14 coarse steps of the code that meets the target. The ten-cycle run's results are in the analog top guide.

At N = 12 the held lock begins at cycle 199, where the earlier run below held it from cycle 101. The phase error reached 25.06 ps at cycle 181 and 25.17 ps at cycle 197, in gear 1, just outside the 25 ps window, and stayed within 17.4 ps from cycle 199 on. The logic's decisions are unchanged by the register port and the count: both wrappers, closed around an ideal detector in Icarus on the N = 12 fit, gave the same record cycle by cycle. The release now comes one reference cycle later, so the transient's time points fall differently on the detector's edges and the dither takes another path.

### Earlier settling runs

Settling run, schematic ref_buf and bbpd with the behavioural oscillator and dividers fitted to the schematic DCO and dividers, from the bench before the finder logic and the counter were in it. Its codes came from the DCO bench's Python copy of the finder's procedure, and its logic had no register port, counter or lock detector. The tt column comes from `signoff sim signoff/timbre.toml loop --corner tt` with the transistor run left out (LOOP_SKIP=transistor), the others from `build/venv/bin/python bench/loop.py --corner CORNER --wires 1 --skip transistor`.

| Figure | tt, N = 16 | tt, N = 12 | ss_hot, N = 16 | ss_hot, N = 12 | ff_cold, N = 16 | ff_cold, N = 12 |
|---|---|---|---|---|---|---|
| Finder's range and coarse code | 1, 44 | 0, 44 | 2, 42 | 1, 43 | 1, 32 | 0, 32 |
| Fine code near lock | 20.15 | 15.36 | 19.06 | 15.50 | 19.29 | 12.71 |
| Period at fine 16 (ps) | 251.754 | 332.972 | 251.100 | 333.092 | 251.297 | 331.614 |
| One fine code (ps) | 0.4237 | 0.5616 | 0.3595 | 0.4847 | 0.3951 | 0.5213 |
| Proportional step (ps) | 0.1166 | 0.1618 | 0.0927 | 0.1309 | 0.1212 | 0.1583 |
| Divider delay (ps) | 58.9 | 59.2 | 83.4 | 83.9 | 42.9 | 43.1 |
| Start frequency error | -0.362% | -0.395% | -0.438% | -0.363% | -0.360% | -0.422% |
| First phase error (ps) | 108.8 | 108.8 | 106.7 | 106.5 | 110.1 | 110.1 |
| Settling cycle | 103 | 101 | 92 | 99 | 107 | 100 |
| TIE in the last gear, peak to peak (ps) | 25.70 | 18.75 | 25.04 | 31.51 | 18.50 | 19.14 |

| Corner | settle_cycles | settle_tie_pp_ps | loop_cpu_s |
|---|---|---|---|
| tt | 103 | 25.70 | 1024 |
| ss_hot | 99 | 31.51 | 1085 |
| ff_cold | 107 | 19.14 | 1172 |

Each run starts 100 ps late and about 0.4% slow and holds lock from about cycle 100, well inside the specification's 700. The locked phase error wanders slowly in the last gear, about 60 cycles a swing, which sets the TIE above the stretch row's 15 ps at every corner.

### Step run at tt

Step run against the model at tt, N = 16, run by a short driver that called bench/loop.py's step_run on the DCO and divider figures of an earlier tt signoff run (p of 0.1229 ps). It completed in 463 CPU seconds and read 71.0%. The two smoothed responses agree to 2% before the step. The settling run starts to climb 8 cycles before the model, whose loop sat on one side of its dither when the step came, and the model then overshoots to 4.039 GHz where the settling run turns at 4.035 GHz. One step of a bang-bang loop depends on the dither state at the step instant as much as on the loop, so the bench leaves the step out by default and prints no step_mismatch_pct. A fair comparison would average steps applied at several points of the dither, which does not fit the CPU budget with this deck.

### What is not done

| Part | State |
|---|---|
| ss_hot, ff_cold | the bench with the finder logic and the counter has not run there; the earlier settling runs above are the only figures. At tt the ten-cycle run's longer ngspice run took 413 to 476 s, and the earlier ff_cold run at a 1.8 ps step took about 1,000 CPU seconds in all, so its longer run may pass the 10-minute limit of one run |
| Step run | left out by default, as above |
| Crossings | ss_cold ran once at N = 16 only, with the earlier bench (`bench/loop.py --corner ss_cold --skip transistor n12`): range 2, coarse 27, start -0.452% and 106.9 ps, settled at cycle 92, TIE 18.34 ps, 766 CPU seconds. ff_hot_low was not run |
| Doubled wire loads | the bench's decks take the corner's wire load as the header gives it, so its figures are the schematic estimate |

## Tests

tests/test_settle.py checks the fit, the stimulus and its split pace sources, the early stop's settings and the rerun of a run that stopped before the bench's lock, the log and raw readers, the settling figures and the step measure on inputs with known answers, and that garbled or missing input fails. tests/test_loop.py runs the finder logic on hand-worked and model-checked counts, checks that a finder error or a garbled finder output fails, and feeds the DCO figures a stand-in DCO to check that the runs take the finder's codes, that no code is measured twice and that N = 16's figures are handed on before N = 12's are measured. It also checks the CPU figures: each run's step by its folder, a busy child's CPU, exit code and output, the time-out, a small ngspice run through the bench's gate, and that the steps add up to loop_cpu_s. tests/test_transistor_run.py checks the pre-run's stop on a small deck in ngspice with the ten-cycle deck's own control lines, and that the detector's figures are asked for only after both runs. You run them with `build/venv/bin/python -m pytest -q tests/test_settle.py tests/test_loop.py tests/test_transistor_run.py`.
