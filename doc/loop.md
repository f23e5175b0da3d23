# Loop bench

The loop bench closes the timbre-rx loop in ngspice at one corner. A full lock on transistors would take over an hour a corner, so two shorter runs stand in for it, as the specification allows, and a third compares the loop with the model.

- The settling run keeps the transistor ref_buf and bbpd and replaces the oscillator and dividers by a behavioural model fitted to their transistor benches at the same corner. The whole control logic (rtl/timbre_ctrl.sv) runs in Icarus inside d_cosim, its fine dither clocked by the behavioural prescaler.
- The ten-cycle transistor run (bench/transistor_run.py) has every analog block on transistors, started in lock at N = 16. The control logic reads the transistor count_fe every cycle, and the transistor prescaler clocks its fine dither through a clock pin.
- The step run applies a 0.5% reference frequency step in the settling setup at N = 16 and compares the response with the model's (model/loop.py), started from the run's logged state one cycle before the step (see Agreement with the model).

Before these runs the bench measures again, on transistors, every block figure they need, and the finder logic (rtl/timbre_finder.sv) solves the preset codes of both runs from the DCO's measured frequencies, as the frequency-estimation start-up does on the chip. Benches share no results. The ten-cycle run is the longest, and it needs the detector's figures only for its analysis, so it starts as soon as the DCO figures at N = 16 are in, while the detector, the N = 12 codes and the dividers are still being measured.

## Running it

signoff runs the bench as the command bench "loop" at each corner. You run it yourself at one corner with

```
build/venv/bin/python bench/loop.py --corner tt --wires 2
```

or through signoff with `signoff sim signoff/timbre.toml loop --corner tt`. It reports progress on stderr, prints each figure as `name = value`, then its CPU time as loop_cpu_s and each step's share of it, and exits non-zero when a simulation fails. It never has more than three ngspice runs going at once.

| Option | Environment under signoff | Effect |
|---|---|---|
| `--skip n12 step transistor` | none, refused under signoff | leaves parts out while you work |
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
| loop_cpu_step_n16_s | step run |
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

bench/decks/settle_loop.sp holds the circuit, bench/decks/logic_edge.sp the stand-ins for the logic's clock tree and input cells, and bench/settle.py writes the stimulus, copies the kit cells and builds the logic. No B, E, F, G or H element and no ideal source stands between the detector and the logic.

| Part | Model | Drive and load |
|---|---|---|
| ref_buf | transistors, cells.spice | PWL reference with 20 ps edges behind 50 ohm, into a 50 fF input pin |
| bbpd | transistors, cells.spice | clock from ref_buf, d from three two-fin inverters behind the bridge that stand for div34's output stage |
| Logic clock tree | kit cells from the kit's RVT cell netlist (asap7sc7p5t_28_R.cdl), bench/decks/logic_edge.sp | ref_clk into the root BUFx8, a branch BUFx8, a leaf BUFx16f and the leaf's INVx1 for the falling-edge flop, the cells on early_sample's path in the flow's tree |
| Logic input stages on early | input stages cut from the kit cells by bench/settle.py, bench/decks/logic_edge.sp | the input stage of DFFASRHQNx1 (early_sample) clocked from the tree's leaf and INVx1, the input stage of NOR2x1 (the p gate) into the p port's load |
| Dummy on early_b | the same, bench/decks/logic_edge.sp | the same two stages as on early, on the same clock, so the latch sees balanced loads |
| Bridge into the logic | adc_bridge at vdd/2, 1 ps delays | reads the tree's leaf as timbre_ctrl's clock and early as it is, with no load of its own |
| timbre_ctrl | RTL in Icarus, d_cosim | reference domain clocked by the leaf, prescaler domain by the prescaler below |
| Oscillator and dividers | behavioural, bench/cosim/settle_top.sv | period per fine code from the fit, one coarse step per coarse code, hold and release as div34 holds and releases |
| Prescaler clock | behavioural, bench/cosim/settle_top.sv | the first oscillator edge after the dividers start and every fourth after it, one divider delay late, high for two periods, into timbre_ctrl's prescaler port |
| Prescaler count g | behavioural, bench/cosim/settle_top.sv | Gray count of the prescaler's rising edges, with them |

Each load of the stand-ins comes from the flow's tree after clock tree synthesis, read by OpenSTA with placement parasitics at the slow corner. You get the report with `flow/run.sh FOLDER cts` and then `TIMBRE_CORNER=slow flow/run.sh FOLDER run RUN_SCRIPT=$PWD/flow/clock_tree.tcl`, which walks from early_sample's clock pin back to the clk port and prints each net's wire and pin loads, early's and p's nets, the tree's latency and early_sample's paths. TIMBRE_CORNER also takes fast and typical. The tree was not routed for these figures. The stand-in keeps one cell a level and lumps the rest of each net as capacitors: the wire (scaled by cscale) and the other cells' input pins (Liberty pin capacitance, mid-range, not scaled).

| Net | Flow's cells | Load in the stand-in (fF) |
|---|---|---|
| Logic clk port | root BUFx8 | 5.24 wire |
| Root to branches | 2 BUFx8 | 2.26 wire, 0.69 for the other branch |
| Branch to leaves | 13 BUFx16f | 12.32 wire, 22.22 for the other 12 leaves |
| Leaf to clock pins | 19 clock pins, INVx1 of early_sample among them | 4.63 wire, 6.75 for the other 18 |
| INVx1 to early_sample's clock | the flop | 0.09 wire, and for each of the two flops its input stage's clkn device and 0.08 for the rest of its clock pin |
| early | DFFASRHQNx1 D and NOR2x1 A, port unbuffered | 0.45 wire, the two input stages, and the deck's own wire |
| p | the p port | 5.40, the constraints' 5 fF port load and its wire |

The stand-in is built from the kit's schematic cells, which carry no parasitics of their own, so it is faster than the flow's tree. From the root buffer's input to the leaf the flow's tree takes about 124 ps with the typical library (140 ps from the driving cell, 16 ps of it the driver's own delay), against 76.9 ps for the stand-in at tt. You measure the stand-in's lag with `build/venv/bin/python bench/settle.py --tree --corner CORNER --wires 2`, which runs bench/decks/settle_tree.sp (ref_buf, the detector on a held fb and the logic's edge as the settling deck connects them).

| Corner | Lag from ref_clk to the leaf at vdd/2, rising and falling (ps) |
|---|---|
| tt | 76.92, 75.72 |
| ss_hot | 112.68, 108.18 |
| ff_cold | 53.53, 53.38 |
| ss_cold | 100.63, 97.75 |
| ff_hot_low | 70.16, 69.84 |

settle.py gives the wrapper the rising lag and the bridge's 1 ps as its clock lag (TREE_PS), which it uses only to date each reference edge at the detector for its log and early stop. A corner without a lag in the table fails.

#### Input stages on early and early_b

The plan's review, L5, asks that the detector drive the input devices of the kit flop that samples it. bench/settle.py (input_stage) cuts them from the kit's CDL netlist and writes them into kit_cells.spice beside the whole cells. For each cell it keeps the devices gated by the input pin and the devices in series with them through a node no other device touches, and it brings out each node that a kept device shares with a cut one.

| Cell, pin | Devices kept | Nodes brought out | How the deck drives or loads them |
|---|---|---|---|
| DFFASRHQNx1, D | MM5 and MM3 on D, MM4 and MM1 in series to the master node | MH, clkb, clkn | clkb from the tree's leaf and clkn from the INVx1's output. MH carries 0.18 fF for the cut gates of MM7 and MM6 and drains of MM9 and MM10 |
| NOR2x1, A | MM2 and MM3 on A, MM4 (gate on B, held low) in series to Y | none | Y carries the p port's load and 0.03 fF for the cut MM1's drain |

Each capacitor stands for the cut devices' BSIM-CMG operating-point capacitance at tt (cgg for a gate, cdd for a drain), the mean of the flop's four states of clock and d, and does not scale with the corner. sample_clk also carries 0.08 fF a flop, the cut clock inverters' gates (MM20 and MM21, 0.18 fF) less MM1's gate now on it (0.10 fF). The leaf takes each flop's MM4 gate (0.10 fF), which the cell's own inverter drove. With these the tree lag (the table above) reads 0.03 to 0.08 ps longer at every corner than with whole cells (76.89 and 75.66 ps at tt), so TREE_PS, taken with whole cells, stands within 0.1 ps.

The cut changes two things you should know.

- The master node is lumped, not held. While the clock is high the cell's keeper holds MH at the sampled level. Here its capacitance holds the level as charge, and against a d of the other level it leaks 17 mV in 2 ns at tt (0.4 mV from a low level).
- The clocked pair switches early. In the whole cell clkb follows the clock pin by 4.7 to 5.0 ps at tt and clkn by 8.3 ps. Here clkn switches with the clock pin and clkb with the leaf, one INVx1 before it. Keeping the cell's two clock inverters in each stage cost 8 more devices and 29% more CPU in the 40-cycle run below (66.7 against 51.8 s).

The capacitances, the leak and the clock inverters' delays come from one-off ngspice runs of the cells alone at tt, which the project does not keep.

The wrapper bench/cosim/settle_top.sv has one input vector {ref_clk, early} and one output vector {fb_n, done}, since the bridge reorders ports. fb leaves the logic inverted so that the bridge starts low while div34 holds fb high, and a third inverter restores it. bench/cosim/build.py compiles the wrapper with every file of rtl/ and a settle_config.vh that settle.py writes (codes, gains, period table, delays) into the run folder.

The wrapper writes timbre_ctrl's registers through its register port, one word a cycle from the first edge after the reset synchroniser lets go.

| Address | Word |
|---|---|
| 0x00 control | enable, n16 for the run's N, manual = 1, auto_relock = 1 |
| 0x01 manual codes | the finder's range and coarse code, the run's fine preset |
| 0x02, 0x03 | ki shifts and kf of model/filter.py Gains() |
| 0x04, 0x05 | gear lengths of Gains() |

The first edge after reset also starts the finder's first measurement, so hold_n rises for one cycle at edge 4 before the manual mode restarts the sequence. The manual mode then enters HOLD with the written codes on edge 6 and keeps hold_n high for two cycles, while the preset word crosses into the prescaler domain (its toggle comes on edge 7), holds the dividers from edge 8 and releases them on the 14th reference edge. The behavioural oscillator starts only at that release, the rise of hold_n on which timbre_ctrl's track goes high, which the wrapper reads inside timbre_ctrl. The wrapper then holds the address at 0x09 and reads the integrator's integer part from read_data.

While hold_n is high before the release, the wrapper runs the prescaler alone at the present codes, from one oscillator period and one divider delay after hold_n rises, and stops it when hold_n falls, so that the dither takes the preset as the chip does. The oscillator's first period therefore runs at the preset fine code, not at the reset code 16.

The behavioural oscillator fixes each period at its rising edge from the fine thermometer count, p and the coarse code as they stand at the oscillator. The fine thermometer comes from timbre_ctrl's dither, which its prescaler clock moves up to four times a reference cycle. At the release the oscillator's phase is set so that the first fb edge lands the start phase after the next reference edge. The dividers hold fb high, as div34 does, and count rising edges from the release: fb falls N/2 periods after the first edge and rises N periods after it, then every N periods with 50% duty, one divider delay after the DCO edge (model/plant.py Plant.fb and analog/div34.sp, whose retiming stage holds its output high so the first rise comes a whole count N after the release).

The prescaler count gives the counter real window counts (4 a cycle at N = 16, 3 at N = 12, and one more in the cycle of the release as on the chip), so the lock detector judges the oscillator's own frequency and the automatic relock stays on as after reset. The behavioural dividers are not held again once started, so a restart of the sequence (a loss of lock with the automatic relock) cannot be modelled. The wrapper then logs an error and ends the run, and the bench fails.

#### Decision, p and the delays

timbre_ctrl reads early through the bridge as the detector drives it. Its early_sample register samples it on the falling edge of the logic's clock, and its p (track and not early) follows it at once. The wrapper passes each change of p, of the fine code and of the coarse code to the oscillator after a delay of its own, all three fields of settle.Setup written to settle_config.vh. The loop bench sets all three from its own measurement at the corner (Agreement with the model, wrapper_delays), and the defaults below stand only for a run outside the bench.

| Delay | Setup field | Default | Source |
|---|---|---|---|
| early at the logic to p at the oscillator | p_delay_ps | 70.1 ps | the flow's early_to_p at its slow corner (54.10 ps, the flow guide) and a placeholder of 16 ps for the p bank's switch, what the constraints' 150 ps p budget leaves beside the logic's 80 ps and the detector's 54 ps |
| prescaler edge to fine code at the oscillator | dither_delay_ps | 0 | the wrapper before this change, until a bench measures the bank |
| logic clock to coarse code at the oscillator | code_delay_ps | 0 | as above. The behavioural oscillator has no range bank, so r takes no delay |

Each period takes p as it stands at the oscillator at the period's rising edge. The wrapper logs each oscillator edge with the fine code and p of the period it starts (D lines of settle_log.txt), so the run's record holds the fine code and p that the oscillator saw.

The detector's own clock to output is in the deck, and with the logic's input stages on its outputs it is slower than on the detector bench, whose outputs drive one one-fin inverter each. The table gives the time from ref_clk's rise to early's crossing at vdd/2, median and range over the cycles of the N = 16 loop bench runs below. The tt and ss_hot rows come from the deck with the input stages (Input stages in place of whole cells), the ff_cold row from the deck with whole cells.

| Corner | early rising (ps) | early falling (ps) | Detector bench, q rising and falling (ps) |
|---|---|---|---|
| tt | 38.9, 33.6 to 67.0 | 63.8, 58.4 to 81.3 | 22.4, 35.6 (wires 2) |
| ss_hot | 60.0, 51.5 to 117.7 | 104.8, 90.4 to 139.0 | 26.2, 41.3 (wires 1) |
| ff_cold | 23.1, 22.3 to 38.1 | 46.1, 39.0 to 69.9 | 13.1, 20.3 (wires 1) |

So p reaches the oscillator 109 to 134 ps after the reference edge at tt with the default p delay (medians), where the earlier wrapper applied it at 150 ps. The constraints give the detector 54 ps of the p budget at ss_hot, which early's falling edge exceeds by about 50 ps here. The step run's model takes the detector's delay from the run's own waveform (Agreement with the model).

#### Loop state log

At each falling edge of the logic's clock, after the cycle's R line, the wrapper writes the loop's state, so that the model can start from any cycle.

| Field of the S line | What it is |
|---|---|
| cycle | the R line's cycle |
| integrator | the filter's integrator in fine codes, its six fraction bits included |
| gear, gear_cycles | the filter's gear of the last update and its cycle count |
| accumulator | the dither's sigma-delta accumulator, in 64ths |
| word_base, word_fraction | the word the dither has taken, base and fraction in 64ths |
| dco_edges | oscillator edges since the release, so the prescaler's phase against them is known |

settle.read_log returns them as record["state"], one array a field, and analyse matches them to the cycles as the other per-cycle records. A garbled, missing or mismatched S line fails the run.

### Start and stop

Both runs, N = 16 and N = 12, start the same way.

| Setting | Value |
|---|---|
| Range and coarse | the finder logic's solution at the corner |
| Fine preset | the code nearest 0.4% slow at that coarse code |
| Start phase | fb 100 ps after the reference edge |
| Gains | model/filter.py Gains(), final Ki 1/32 |
| Run length | 950 cycles at most |

The logic's wrapper estimates the phase error itself and raises done once its own lock test (30 ps) has held 210 cycles, the run is 103 cycles into the last gear and timbre_ctrl's lock detector has flagged lock, or once any lock would begin after cycle 701 and so miss the specification's limit. The control block stops the transient there (`stop when`).

The wrapper's estimate reads about 8 ps below the phase at the detector's pins (8.2 ps in both runs at tt, wires 2), because fb's three inverters are slower than the wrapper assumes and its clock lag dates the reference edge 1.8 ps late. Its 30 ps window therefore sits close to the bench's 25 ps one on the early side. On the late side it is looser, so its held lock may begin a few cycles before the bench's, which the 10 cycles beyond the bench's 200 cover. When the bench still finds no held lock in a run that stopped this way, it runs the same setup once more without the early stop.

### Numerical settings

| Setting | Value | Reason |
|---|---|---|
| Method | trap | the team's rule |
| Time step over each reference edge | a breakpoint every 4 ps from 100 ps before to 160 ps after each rising and falling edge at the detector, and 650 ps each side after a reference step, which keeps every step there at 2.1 ps or less | a longer step over the detector's 1.7 ps regeneration, or over a feedback edge that the step pushes far from the reference, collapses the step a few cycles later. The feedback edges of both runs at tt lie from 52 ps before to 106 ps after the window's centre |
| Time step over the logic's clock edges | a breakpoint every 4 ps from 20 ps before to 80 ps after each edge of ref_clk delayed by the corner's clock lag (TREE_PS) | the kit flops switch there. At ss_hot they switch past the detector's window and collapsed the step at the first reference edge. At tt the window lies inside the detector's and adds no point |
| Largest time step elsewhere | 30 ps | nothing switches there |
| xtrtol | 7 | XSPICE otherwise cuts trtol to 1 for the whole deck, under which the step collapses too |
| d_cosim output delay | 40 ps | longer than the largest step, so no output cuts a step back |
| Logic clock | the tree stand-in's leaf, 53 to 111 ps after ref_clk | the transistor tree, no ideal copy of the reference |
| fb at the start | high, through the inverted bridge | a bridge edge at time zero collapses the step |
| `.ic` on q and qb | 0 and vdd | the DC solution leaves the latch at its metastable midpoint |
| `.ic` on the input stages' master node | each stage's level for its d with the clock high | the DC solution leaves it near midpoint. The whole flops of the earlier deck regenerated unpaced at ss_hot and collapsed the step |
| rshunt | 1 Gohm | every node keeps a path to ground |
| Reference input pin | 50 fF | 50 ohm into the ref_buf gate alone is a 20 fs pole, which trap can ring on; added as a precaution, not shown to be needed |
| Second attempt | breakpoints moved by 1.5 ps and 0.8 times as far apart, largest step 0.8 times as long | the collapse depends on where the time points fall, so a run that collapses runs once more |

The breakpoints come from PWL sources in stimulus.spice, Vpace and Vpace_1 onwards, each holding 2,000 of them on a node of its own. ngspice scans a PWL source's points from the first one whenever it loads the source, so one source over the whole run made each cycle dearer than the one before, and the scan took about a quarter of the CPU of a 430-cycle run at tt. ngspice also cuts the step after each breakpoint and lets it double from there, so the windows hold most of the run's time points. On the 4 ps grid the N = 16 settling run at tt, wires 2, takes 18% fewer time points than on a 3 ps grid, where the steps in the windows reach 1.6 ps.

Before the release fb is held high, but the windows are still needed there. Both settling runs at tt, wires 2, paced only from the cycle before the release, collapsed at the first reference edge (1.03 ns) in an earlier version of the deck.

bench/loop.py's model parameters take the logic clock lag at tt (LOGIC_CLOCK_PS, 97.9 ps from the source) plus half a DCO period as the model's code delay, P_DELAY_PS as its p delay and the divider delay as its dither delay. The wrapper's prescaler sees the word of a reference edge once the logic's clock has risen, 77.9 ps after the reference edge at the detector less the divider delay, about 4 ps at tt. These parameters were not changed with the settling run and were not run against it here.

### Figures without ideal parts

The columns for the deck with whole kit cells on early and early_b come from `build/venv/bin/python bench/loop.py --corner CORNER --wires 2 --skip transistor --processes N --folder FOLDER` on the schematic blocks, with the oscillator and dividers fitted at the corner, one run a corner (processes 1 at tt, 3 at ss_hot and ff_cold). Other jobs shared the eight cores. The CI figures, after each slash, are the CI run of 10b8bc5 above, on the deck with the multiplying source, the 0.109 fF pins and the ideal logic clock.

| Figure, whole cells / CI | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| settle_cycles | 107 / 108 | 231 / 107 | 109 / 112 | met (700) |
| Settling cycle, N = 16 and 12 | 107, 101 / 108, 105 | 104, 231 / 107, 101 | 106, 109 / 102, 112 | |
| settle_tie_pp_ps | 8.72 / 21.07 | 10.15 / 12.26 | 22.15 / 8.56 | stretch (15), met at tt and ss_hot, missed at ff_cold |
| Held-lock TIE from cycle 300, N = 16 and 12 (ps) | 5.84, 8.72 / 21.07, 5.56 | 7.04, 10.15 / 5.83, 12.26 | 22.15, 10.38 / 6.69, 8.56 | |
| settle_lock_flag_cycles | 194 / 194 | 194 / 194 | 258 / 194 | met (649) |
| Settling run CPU, N = 16 and 12 (s) | 394.8, 454.5 / 195.2, 189.9 | 463.5, 1,572.8 / 190.2, 197.4 | 415.7, 406.5 / 193.3, 193.7 | none |

The p delay moves these figures more than the deck does. The runs below repeat a settling run of the loop bench on its fitted oscillator with another p_delay_ps, with `build/venv/bin/python bench/settle.py --again FOLDER/settle_nN --p-delay PS --corner CORNER --wires 2`, which reads the setup back from the folder's settle_config.vh. 132 ps at tt and 124 ps at ss_hot were chosen as 150 ps less the detector bench's clock to q with q rising at wires 1. The detector is slower in this deck (Decision, p and the delays), so with 132 ps p reaches the oscillator 171 to 196 ps after the reference edge at tt (medians), later than the CI's 150 ps, and with the default 109 to 134 ps.

| Corner, N | p_delay_ps | Settling cycle | Held-lock TIE (ps) | Run |
|---|---|---|---|---|
| tt, 16 | 70.1 | 107 | 5.84 | loop bench |
| tt, 16 | 132 | 107 | 21.19 | again |
| tt, 12 | 70.1 and 132 | 101 | 8.72 | loop bench and again, identical logs |
| ss_hot, 12 | 70.1 | 231 | 10.15 | loop bench |
| ss_hot, 12 | 124 | 103 | 12.79 | again |
| ff_cold, 16 | 70.1 and 110 | 106 | 22.15 | loop bench and again, the same figures |
| ff_cold, 16 | 132 | 106 | 17.19 | again |

With the longer delays the figures come back near the CI's at N = 16, tt (21.19 against 21.07 ps) and at N = 12, ss_hot (103 cycles and 12.79 ps against 101 and 12.26). At N = 12, tt, both delays put each change of p into the same oscillator period, so the two runs match to the last line. The held-lock TIE and the settling cycle therefore turn on where p lands against the oscillator's edges, not on the deck's new loads alone. At ff_cold, N = 16, no delay tried brings the TIE under 15 ps: the last gear starts with the phase at 18 ps, which takes about 20 cycles to decay, and those cycles set the TIE (failure notes, Held-lock TIE of the settling run taken over the last gear's first cycles). The default p delay holds a 16 ps placeholder for the p bank, and these figures follow it until a bench measures the bank.

At ss_hot, N = 12, gear 1's limit cycle swings the phase at the detector's pins past 25 ps until the last gear, so the held lock starts at cycle 231. The wrapper's own 30 ps test held 210 cycles by cycle 403 and stopped the run, the bench found no lock there, and the run went again to its end (950 cycles), which is most of its 1,572.8 CPU seconds.

#### Input stages in place of whole cells

The whole cells made each settling cycle about four times as dear as the deck before them, so the deck now loads early and early_b with the cells' input stages alone (Input stages on early and early_b). You compare the decks with a 40-cycle run at tt on the stand-in oscillator (`build/venv/bin/python bench/settle.py --corner tt --wires 2 --divide 16 --cycles 40`, run twice by the early stop's rerun), two decks side by side at a time, with other jobs on the eight cores. Every deck took 40,390 time points, except the deck before the kit cells with 42,144.

| Deck, 40-cycle run at tt | BSIM-CMG devices | CPU (s) |
|---|---|---|
| Before the kit cells (multiplying source, ideal logic clock) | 28 | 25.4 |
| Whole kit cells on early and early_b | 116 | 99.4, 107.7, 112.9 |
| Input stages with each flop's two clock inverters | 66 | 66.7 |
| Input stages, this deck | 58 | 51.8 |

The loads fell from 72 devices to 14, and at about 1.05 CPU seconds a device in this run they cost about a fifth of what the whole cells did. The early edges of both 40-cycle runs, two rising and two falling, land within 0.002 ps of the whole cells'.

The loop bench (`build/venv/bin/python bench/loop.py --corner CORNER --wires 2 --skip transistor step --folder FOLDER`, three processes, other jobs sharing the cores) then read the figures below against the whole cells' columns above.

| Figure, input stages / whole cells | tt | ss_hot |
|---|---|---|
| settle_cycles | 107 / 107 | 231 / 231 |
| Settling cycle, N = 16 and 12 | 107, 101 / 107, 101 | 104, 231 / 104, 231 |
| settle_tie_pp_ps | 8.72 / 8.72 | 10.15 / 10.15 |
| Held-lock TIE, N = 16 and 12 (ps) | 5.84, 8.72 / 5.84, 8.72 | 7.04, 10.15 / 7.04, 10.15 |
| settle_lock_flag_cycles | 194 / 194 | 194 / 194 |
| Settling run CPU, N = 16 and 12 (s) | 259.4, 262.1 / 394.8, 454.5 | 260.6, 862.9 / 463.5, 1,572.8 |

Every run recorded as many cycles as with whole cells (403, and 950 at ss_hot, N = 12, which the early stop sent back to its end again). Each logic log holds the same decisions, codes, p and oscillator edges as the whole cells' log. Only the logic's dates of a few reference edges moved, one edge in each run by 0.7 to 1.0 ps and 17 edges at ss_hot, N = 12, by 0.8 to 0.9 ps. At tt the block runs of this bench took more CPU than those of the whole cells' run (DCO 161.2 against 134.4 s, dividers 85.0 in four runs against 45.6 in two), so the cores were busier there, and the settling runs' saving at tt, 34% and 42%, is smaller than at ss_hot, 44% and 45%, and the 40-cycle run's 54%. ff_cold did not run on this deck.

## The ten-cycle run's prescaler clock

The analog top's guide describes the ten-cycle run. This section gives what the fine dither on the prescaler clock changes in it.

| Item | Setup |
|---|---|
| Prescaler clock | the top's quarter port into one clock pin stand-in (two two-fin inverters, as each of the reference's four), its output on a wire load into the logic's bridge and timbre_ctrl's prescaler port |
| Logic input vector | {clock, prescaler, early, g3, g2, g1, g0} |
| Gains | gear 2 from the first update, Ki 1/32 (ki shift 5) and kf 0, both gear lengths 0 |
| Preset crossing | the cycle from the edge on which handover toggles in HOLD (edge 7) to the edge on which hold_n falls (edge 8) lasts 2.5 ns, the others before the release 150 ps |
| p read | 150 ps after the reference edge whose decision it carries |
| Code log | the logic writes its fine code and p at each change to tran_codes.txt |

hold_n now rises three times before the ten cycles: for the finder's first gate on edge 4, on entering HOLD on edge 6, and at the release on edge 14, the last rise. A short Icarus run of the same logic finds these edges and the toggle before the transistor runs. The prescaler runs from edge 6 to edge 8, and the dither takes the preset word on the second prescaler edge after the toggle, about 1 to 2 ns after it near 4 GHz, so the 2.5 ns cycle leaves it room before the dividers hold. The script checks in both transistor runs that the logic's fine code at its release edge is the preset and fails otherwise. A preset of 16 is the reset word, which toggles nothing and needs no long cycle.

p follows the detector with no register, so the p read after edge k carries the decision of edge k. The script prints, beside the loop bench's figures, the mean fine code of each judged cycle, the fine code's changes over the ten cycles (tran_fine_changes), and the longest time from a judged reference edge to p's crossing at the top when p moved (tran_p_delay_ps).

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
| step_mismatch_pct | the largest difference between the step run's and the model's DCO frequency per reference cycle, as Agreement with the model defines it | step run at N = 16, schematic blocks with behavioural oscillator and dividers, against the model |

Phase errors pair each ref_clk crossing at vdd/2 with the nearest feedback edge. The feedback edges are the ones the logic's wrapper scheduled, shifted by their median offset from the fb crossings in the waveform, so an edge that the bridge drops still counts; the run reports how many it dropped. The per-cycle frequency of a run is N over the time between its feedback edges, in the step run and in the model alike.

### Agreement with the model

The step run starts at the lock code with no phase error and tracks in the last gear from the release (gear lengths 0 and 0). The reference period shortens by 0.5% 60 reference edges after the release. The bench first checks that every phase error of the 20 cycles before the step lies within 25 ps.

The wrapper logs the loop's state at each logic clock's falling edge (an "S" line beside each "R" line). bench/loop.py's run_state turns the line of the cycle before the step into a model.loop.LoopState, and model.loop.simulate runs on from it with the same reference and step.

| State | Taken from |
|---|---|
| integrator with its six fraction bits, gear, gear's cycle count | the S line |
| decision of the cycle and of the two before it, which set the word's sign | the R lines |
| dither's accumulator and taken word | the S line |
| dither's hand-over, whether the update's word is taken yet | the prescaler edges since the logic clock's rise |
| prescaler counts taken | the oscillator edges before the S line, which the S line's edge count checks |
| fine code and p at the oscillator | the R line and the last oscillator edge |
| DCO phase and its last two cycles | the logged oscillator edges, placed so that the model's feedback edge lands at the run's phase error |

The model runs on the wrapper's own oscillator (bench/loop.py's model_table) with its 32 periods, p step and coarse step, the measured divider delay and bbpd offset, and on the wrapper's delays as bench/loop.py's model_delays turns them into the model's.

| Model delay | From the wrapper |
|---|---|
| p_delay_ps | the run's own delay from ref_clk to early (the mean over every cycle whose early changes, read from the waveform), the wrapper's p delay, and half a DCO period, as the wrapper takes p at the next DCO edge |
| code_delay_ps | the clock tree stand-in's lag, the wrapper's code delay, and half a DCO period |
| dither_delay_ps | the divider delay and the wrapper's dither delay, rounded up to whole DCO periods, as the fine code waits for the next edge |
| handover_ps | the clock tree stand-in's lag less the divider delay, or 0 when the divider is slower, since the wrapper's prescaler edge comes one divider delay after its DCO edge |

The wrapper's own delays are the loop bench's measured ones (wrapper_delays). The bench steps each bank's code line at N = 16's lock code with bench/code_delay.py, and adds the logic's share from the routed flow at the corner's library (bench/blocks.py, FLOW_DELAYS). p takes early to p and the p bank, the fine code the prescaler port to f and the fine bank less the part of the divider delay after the prescaler, and the coarse code ref_clk to c and the coarse bank less the tree stand-in's lag. The settling runs at N = 16 and 12 take the same delays, N = 12 on N = 16's banks, since its code lies in another range that the bench does not step.

#### The measure

step_mismatch_pct takes the DCO frequency per reference cycle, N over the time between feedback edges, in the step run and in the model. It runs from the cycle before the step to 150 cycles after it. Each response is averaged over 16 cycles, which removes the bang-bang dither, and the largest difference of the two averages is taken as a share of the step's frequency change (0.5% of the target). On a response of twice the size the measure reads about 100%, and on one of the wrong sign about 200% (tests/test_settle.py).

One aligned step is the figure, with no average over steps. A step of a bang-bang loop reads the dither's state at the step, the integrator's last fraction, the accumulator and the phase, as much as the loop's response. A model started from the run's state meets the step at the same point of its dither, so the difference left is the model's. Started from states further back, the model's dither runs its own way before the step, and an integrator 1/16 code apart through the ramp moves the figure by about 2 points (Step run at tt). Averaging steps at several points of the dither would remove that too, at the step run's CPU for each step. The bench prints the figure's range over starts 2 to 20 cycles before the step on stderr, so you see how much the state start removes.

#### Pace after the step

After the step the feedback edge wanders up to about 1 ns from the reference edge, and the run's time step collapses once the detector's input edge falls outside the paced window. The bench runs the model from the release before the step run, and from the step on paces each reference edge's usual window and one of settle.PACE_FOLLOW_PS (250 ps) each side of the model's phase error of that cycle. A single window wide enough for every cycle paced nearly the whole cycle and cost the step run four times the CPU of its lock.

## Results

The first section below is the CI run of the present tree. The second ran on the settling deck with the multiplying source, the pin capacitors and the ideal logic clock, gear 0 at Ki 1/2 and kf 2, and no step run. The third ran with the fine dither on the prescaler clock, p straight from the detector and Ki 1/32 in the last gear, but with gear 1 at Ki 1/8 for 100 cycles, so its last gear began at cycle 200 and not 300. The sections after them ran on the logic before the fine dither moved to the prescaler clock, p lost its register and the final Ki went to 1/32.

### CI run of 90d7000, three corners, wires 2

From the loop bench in the CI run of commit 90d7000 (`.ci/run` on a clean clone, `signoff run -j 17 signoff/timbre.toml` with wires 2), one run a corner. The settling and step runs have no ideal part between the detector and the logic, take the delays the bench measures at the corner, and gear 0 runs at Ki 1/4 and kf 4. The ten-cycle run writes its own gains and did not change. The datasheet takes these figures.

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| Bank delays, coarse, fine and p (ps) | 23.4, 22.6, 44.7 | 21.3, 20.0, 44.9 | 27.9, 26.2, 31.8 | none |
| Wrapper's p, dither and code delays (ps) | 75.3, 210.5, 206.3 | 93.2, 284.9, 302.5 | 52.3, 165.3, 160.8 | none |
| settle_cycles | 108 | 249 | 106 | met (700) |
| Settling cycle, N = 16 and 12 | 108, 102 | 109, 249 | 104, 106 | |
| settle_tie_pp_ps | 14.59 | 14.22 | 16.91 | stretch (15), missed at ff_cold |
| Held-lock TIE, N = 16 and 12 (ps) | 14.59, 9.25 | 4.90, 14.22 | 8.82, 16.91 | |
| settle_lock_flag_cycles | 194 | 194 | 194 | met (649) |
| step_mismatch_pct | 0.274 | 0.227 | 0.0048 | met (20) |
| The same from states 2 to 20 cycles before the step (%) | 2.42 to 4.85 | 0.23 to 3.87 | 0.00 to 3.05 | |
| Largest phase error after the step, model (ps) | 907 | 1047 | 955 | |
| Detector's mean delay from ref_clk to early in the step run (ps) | 42.1 | 67.5 | 26.3 | |
| tran_tie_pp_ps | 18.69 | 23.88 | 5.55 | stretch (15), missed at tt and ss_hot |
| loop_cpu_s | 1,600 | 2,155 | 1,890 | none |

| Step CPU (s) | tt | ss_hot | ff_cold |
|---|---|---|---|
| DCO frequencies | 155.8 | 160.5 | 154.7 |
| Detector | 67.2 | 68.2 | 66.4 |
| Dividers | 79.8 | 82.6 | 71.6 |
| Code step | 56.4 | 55.3 | 57.3 |
| Ten-cycle run, pre-run | 78.9 | 79.2 | 128.4 |
| Ten-cycle run, ten cycles | 468.4 | 420.9 | 725.4 |
| Settling run, N = 16 | 227.5 | 252.9 | 244.7 |
| Settling run, N = 12 | 251.3 | 802.8 | 220.5 |
| Step run | 212.7 | 230.1 | 219.4 |

The other rows (finder codes and miss, counts, signs, counter, power, release and duty) read as in the CI run of 10b8bc5 below. The machine of this run took about half the CPU of the last one for the same work (the DCO frequencies step, unchanged, 155.8 s against 283.1 s at tt). At ss_hot the N = 12 settling run's wrapper stopped early before the bench's lock and ran again to its end, which is most of its 802.8 s.

### CI run of 10b8bc5, three corners, wires 2

From the loop bench in the CI run of commit 10b8bc5 (`.ci/run` on a clean clone, `signoff run -j 17 signoff/timbre.toml` with wires 2), one run a corner, on the present logic with gear 1 at Ki 1/16 for 200 cycles. The settling runs use the schematic ref_buf and bbpd with the behavioural oscillator and dividers fitted at the corner, and the ten-cycle run is the schematic top.

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| Finder's codes at N = 16 (range, coarse, fine) | 1, 44, 21 | 2, 42, 20 | 1, 32, 20 | none |
| Finder's codes at N = 12 (range, coarse, fine) | 0, 44, 15 | 1, 43, 16 | 0, 32, 13 | none |
| finder_miss_steps | 0.115 | 0.119 | 0.020 | met (1) |
| settle_cycles | 108 | 107 | 112 | met (700) |
| Settling cycle, N = 16 and 12 | 108, 105 | 107, 101 | 102, 112 | |
| settle_tie_pp_ps | 21.07 | 12.26 | 8.56 | stretch (15), missed at tt |
| Held-lock TIE from cycle 300, N = 16 and 12 (ps) | 21.07, 5.56 | 5.83, 12.26 | 6.69, 8.56 | |
| settle_lock_flag_cycles | 194 | 194 | 194 | met (649) |
| tran_count_errors, tran_wrong_sign | 0, 0 | 0, 0 | 0, 0 | met (0, 0) |
| tran_counter_errors, tran_counter_cycles | 0, 13 | 0, 13 | 0, 13 | met (0, 12 at least) |
| tran_power_mw | 1.1618 | 0.9652 | 1.7611 | met (24 at tt with the logic) |
| tran_tie_pp_ps | 18.69 | 23.88 | 5.55 | stretch (15), missed at tt and ss_hot |
| release_n16_periods, release_n12_periods | 16.30, 12.22 | 16.43, 12.33 | 16.21, 12.16 | met |
| duty_n16_pct, duty_n12_pct | 49.71, 49.82 | 49.51, 49.73 | 49.84, 49.87 | met |
| loop_cpu_s | 1,765 | 1,731 | 2,312 | none |

| Step CPU (s) | tt | ss_hot | ff_cold |
|---|---|---|---|
| DCO frequencies | 283.1 | 291.0 | 270.5 |
| Detector | 127.5 | 129.0 | 124.2 |
| Dividers | 105.7 | 118.5 | 102.2 |
| Ten-cycle run, pre-run | 139.8 | 128.4 | 227.4 |
| Ten-cycle run, ten cycles | 721.2 | 674.1 | 1,197.8 |
| Settling run, N = 16 | 195.2 | 190.2 | 193.3 |
| Settling run, N = 12 | 189.9 | 197.4 | 193.7 |
| Rest | 2.3 | 2.6 | 3.1 |

The ten-cycle run starts in lock in the last gear, so gear 1's change does not reach it, and its figures at every corner equal those of the runs in the next section to the digits shown. The settling runs differ, since their last gear now starts at cycle 300. At tt the N = 16 run sets the held-lock TIE, where the N = 12 run set it in the next section. Seventeen jobs shared the eight cores during the CI run.

### Prescaler dither, direct p and Ki 1/32 at tt, wires 2

From `build/venv/bin/python bench/loop.py --corner tt --wires 2 --processes 2 --folder FOLDER`, the whole bench without the step run, on the logic with the fine dither on the prescaler clock, p straight from the detector and a final Ki of 1/32. The settling runs use the schematic ref_buf and bbpd with the behavioural oscillator and dividers fitted to the schematic DCO and dividers, and the ten-cycle run is the schematic top. The other column is the loop bench at tt in the CI run of commit 8665b34, on the logic before the change. Other jobs shared the eight cores during both.

| Figure | This run | CI run of 8665b34 | Row |
|---|---|---|---|
| settle_cycles | 106 | 104 | met (700) |
| Settling cycle, N = 16 and 12 | 106, 105 | 104, 100 | |
| settle_tie_pp_ps | 23.48 | 27.97 | stretch row missed (15) |
| Held-lock TIE, N = 16 and 12 (ps) | 5.55, 23.48 | 27.97, 23.33 | |
| settle_lock_flag_cycles | 194 | 194 | none |
| finder_miss_steps | 0.115 | 0.115 | met (1) |
| tran_count_errors, tran_wrong_sign | 0, 0 | 0, 0 | met (0, 0) |
| tran_counter_errors, tran_counter_cycles | 0, 13 | 0, 13 | met (0) |
| tran_power_mw | 1.1618 | 1.1617 | met (24 with the logic) |
| tran_tie_pp_ps | 18.69 | 21.50 | stretch row missed (15) |
| release_n16_periods, release_n12_periods | 16.30, 12.22 | 16.30, 12.22 | met |
| duty_n16_pct, duty_n12_pct | 49.71, 49.82 | 49.71, 49.82 | met |
| loop_cpu_s | 1,761 | 1,990 | none |

The finder's codes are those of the CI run (range 1, coarse 44, fine 21 at N = 16, range 0, coarse 44, fine 15 at N = 12), and so are the fits (fine code 0.4238 and 0.5621 ps, p 0.1214 and 0.1633 ps, divider 74.2 and 73.9 ps).

| Step | ngspice runs | CPU (s) |
|---|---|---|
| DCO frequencies | 18 | 265.5 |
| Detector | 20 | 124.4 |
| Dividers | 2 | 93.4 |
| Ten-cycle run, pre-run | 1 | 140.5 |
| Ten-cycle run, ten cycles | 1 | 755.6 |
| Settling run, N = 16 | 1 | 188.8 |
| Settling run, N = 12 | 1 | 189.8 |
| Rest | | 2.8 |

The pre-run now simulates 8.70 ns in place of 6.44 ns and the main run 48.9 ns in place of 46.7 ns, for the 2.5 ns cycle in which the preset crosses.

#### Settling runs

Both runs settle and flag lock as before. In held lock the fine code moves inside some reference cycles: of the last gear's cycles from cycle 200, the N = 16 run's oscillator saw two fine codes in 13 of 115 and the N = 12 run's in 25 of 114. Every logged period of both runs is the fitted table's at its logged fine code less p's step, within 1e-4 ps, and every logged p is the decision of the last reference edge at least 150 ps old.

The held-lock TIE runs from cycle 200, the first of the last gear, to the early stop (cycle 316 at N = 16, 315 at N = 12). At N = 12 the phase error wandered 22 ps peak to peak in the first 20 to 30 cycles of the last gear, and that sets its TIE (failure notes, Held-lock TIE of the settling run taken over the last gear's first cycles). The table takes the same TIE from later cycles to the same end.

| TIE from cycle (ps pp) | 210 | 220 | 230 |
|---|---|---|---|
| N = 16 | 4.71 | 4.41 | 4.41 |
| N = 12 | 21.56 | 8.17 | 6.61 |

#### Ten-cycle run

| Figure | This run | CI run of 8665b34 |
|---|---|---|
| Preset crossing | toggle on edge 7, the logic's fine code 21 from 2.16 ns, release at 4.48 ns | none, fine 21 from entering HOLD |
| First feedback edge after its reference edge in the pre-run (ps) | 236.6 | 324.2 |
| Phase errors (ps) | -0.2, 5.7, 8.4, 9.7, 11.6, 13.3, 15.8, 15.5, 17.2, 17.4, 19.8 | -0.5, 10.5, 14.2, 16.9, 18.0, 19.9, 21.7, 17.6, 18.7, 20.5, 15.7 |
| p after each judged edge | 0 1 1 1 1 1 1 1 1 1 | 0 1 1 1 1 1 1 1 1 1, each a cycle later behind the register |
| Mean fine code a cycle | 20.75, then 21.00 to 21.25, 6 changes in ten cycles | |
| p's crossing after its reference edge (ps) | 65.5, the one change | |
| Prescaler edges a cycle, count_step | 0 0 0 0 5 4 4 4 4 4 4 4 4, the same | 0 0 0 0 5 4 4 4 4 4 3 5 4, the same |
| Count steps within 3 ps of a logic clock edge | 2 | 6 |

The run starts in lock at fine 21 where the lock lies at 21.15, so its phase error grows by about 1.6 ps a cycle with p = 1 from the second cycle, and the TIE shows that residual more than the dither. p at the top follows its reference edge by 65.5 ps, well inside the model's 150 ps p delay and the 150 ps at which the run reads it. The same run alone (`build/venv/bin/python bench/transistor_run.py --corner tt --wires 2 --codes 1 44 21 --detector 2.84 0`) gave the same figures in 908 CPU seconds.

#### Settling runs at ss_hot

From `build/venv/bin/python bench/loop.py --corner ss_hot --wires 2 --processes 2 --skip transistor --folder FOLDER`, the bench without the ten-cycle run, in 854 CPU seconds. The finder's codes, the fits and the divider rows are the CI run's.

| Figure | This run | CI run of 8665b34 |
|---|---|---|
| settle_cycles | 106 | 100 |
| Settling cycle, N = 16 and 12 | 106, 101 | 100, 99 |
| settle_tie_pp_ps | 14.66, stretch row met (15) by 0.34 ps | 21.14 |
| Held-lock TIE, N = 16 and 12 (ps) | 9.01, 14.66 | 21.14, 15.29 |
| TIE from cycle 210, N = 16 and 12 (ps) | 4.81, 7.40 | |
| settle_lock_flag_cycles | 194 | 194 |

As at tt, the first cycles of the last gear set the held-lock TIE.

#### Ten-cycle run at ss_hot and ff_cold

The loop bench has no mode that runs the ten-cycle run alone, so bench/transistor_run.py ran alone at each corner, wires 2, with the codes and the detector offset that the loop bench of the CI run of 8665b34 found there: `--codes 2 42 21 --detector 5.02 0` at ss_hot and `--codes 1 32 20 --detector 1.89 0` at ff_cold (step limit 1.8 ps). Both are schematic.

| Figure | ss_hot | CI ss_hot | ff_cold | CI ff_cold |
|---|---|---|---|---|
| tran_count_errors, tran_wrong_sign | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| tran_counter_errors, tran_counter_cycles | 0, 13 | 0, 13 | 0, 13 | 0, 13 |
| tran_power_mw | 0.9652 | 0.9651 | 1.7611 | 1.7610 |
| tran_tie_pp_ps | 23.88 | 24.39 | 5.55 | 13.46 |
| Phase error range (ps) | -0.1 to 25.4 | -0.3 to 24.9 | -5.2 to 0.1 | -8.9 to 4.9 |
| p after each judged edge | 0 1 1 1 1 1 1 1 1 1 | 0 1 1 1 1 1 1 1 1 1 | all 0 | 0 1 1 0 0 0 0 0 0 0 |
| p's crossing after its reference edge (ps) | 107.9 | | p did not move | |
| Fine code changes in ten cycles | 6 | | 14 | |
| First feedback edge in the pre-run (ps) | 181.2 | 268.1 | 326.9 | 164.5 |
| CPU, pre-run and ten cycles (s) | 128, 781 | 119, 813 | 204, 1,212 | 184, 1,310 |
| tran_cpu_s | 907 | | 1,414 | |

The preset crossed by the release at both corners. At ss_hot the run starts just below its lock code (21 against 21.04 in the CI run's fit) as at tt, and its phase error grows to 25.4 ps with p = 1, so the row stays missed there. At ff_cold it starts just above it (20 against 19.95), every decision from the release reads early (the largest late error, 0.1 ps, lies inside the 1.89 ps offset), p stays 0 and the dither holds the phase within 5.2 ps. p took 107.9 ps at ss_hot from the reference edge to the top, inside the 150 ps at which the run reads it and the model's 150 ps p delay, with 42 ps to spare.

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

`build/venv/bin/python bench/loop.py --corner tt --wires 2 --skip transistor n12 --processes 2` on the tree before the settling deck lost its ideal parts and the model its default delays, with the wrapper's state lines, the step on by default, schematic blocks and the behavioural oscillator fitted to them. It printed step_mismatch_pct = 0.50 and the same settling figures as the CI run of 10b8bc5 at tt (settle_cycles 108, settle_tie_pp_ps 21.07, settle_lock_flag_cycles 194).

| Step run | Value |
|---|---|
| release edge, step after it | edge 13, 60 cycles |
| largest phase error before the step (20 cycles) | within 25 ps |
| largest phase error after the step, run | 906.9 ps |
| the same in the model from the release | 906 ps |
| pace window after the step | +/-1233 ps |
| phase error at the model's start, run and model | 3.0 ps |
| step_mismatch_pct | 0.50% |
| the same from states 2 to 20 cycles before the step | 0.57 to 2.69% |
| CPU, ngspice (loop_cpu_step_n16_s) | 211.4 s |
| CPU of the whole bench (loop_cpu_s) | 533.1 s |

Started one cycle before the step, the model takes the run's decision on every one of the 151 compared cycles, so the 0.50% comes from the frequency the two oscillators make of the same decisions. The model's changes the period at once, where the wrapper's fixes each period at its rising edge. That this is the whole of the 0.50% was not checked. Started 20 cycles before, the model's dither takes 7 decisions of its own up to the step edge and meets it with the integrator 1/8 code above the run's, still 1/16 code above 40 cycles later, and reads 2.69%. Started 10 cycles before, it meets the step 1/16 code above and joins the run's integrator by cycle 40. The same analysis on the step folder of an earlier run of this bench (its comparison failed on a fault of the state reader, since fixed) gave the same figures.

An earlier run of the step, with the model from the release, Ki 1/32 and a pace window of +/-1400 ps and 100 cycles before the step. It completed in 310 CPU seconds and read 2.82%. With +/-650 ps the run stopped on a collapsed time step once the phase error passed 650 ps.

### What is not done

| Part | State |
|---|---|
| Settling run at N = 12 | takes N = 16's bank delays, since the bench steps the banks at N = 16's code alone |
| Crossings | ss_cold ran once at N = 16 only, with the earlier bench (`bench/loop.py --corner ss_cold --skip transistor n12`): range 2, coarse 27, start -0.452% and 106.9 ps, settled at cycle 92, TIE 18.34 ps, 766 CPU seconds. ff_hot_low was not run |
| Doubled wire loads | the bench's decks take the corner's wire load as the header gives it, so its figures are the schematic estimate |

## Tests

tests/test_settle.py checks the fit, the stimulus and its split pace sources, the early stop's settings and the rerun of a run that stopped before the bench's lock, the log and raw readers, the settling figures and the step measure on inputs with known answers, and that garbled or missing input fails. Around an ideal detector in Icarus it checks that the wrapper's first period runs at the crossed preset, that every logged period is the table's at its logged fine code less p's step, that p at the oscillator follows the detector's decision of each edge P_DELAY_PS after early changes, and that the fine code moves inside a reference cycle in lock. It also reads the S lines of the loop state, refuses garbled ones, reads the kit cells from the kit's netlist, checks the input stages cut from the flop and the p gate and the cut of a made-up cell, checks that the deck holds no B, E, F, G or H element and no logic clock or window source and loads early and early_b with the same input stages, and checks the delay fields and the clock lag by corner. tests/test_loop.py runs the finder logic on hand-worked and model-checked counts, checks that a finder error or a garbled finder output fails, and feeds the DCO figures a stand-in DCO to check that the runs take the finder's codes, that no code is measured twice and that N = 16's figures are handed on before N = 12's are measured. It also checks the CPU figures: each run's step by its folder, a busy child's CPU, exit code and output, the time-out, a small ngspice run through the bench's gate, and that the steps add up to loop_cpu_s. tests/test_transistor_run.py checks the pre-run's stop on a small deck in ngspice with the ten-cycle deck's own control lines, and that the detector's figures are asked for only after both runs. It also checks the hold sequence that the release probe finds in the logic (release on edge 14, toggle on edge 7, hold from edge 8) and refuses a preset that cannot cross, the long crossing cycle, the first feedback edge after the release with an fb edge before it, the code log's reader, the fine code at the release, and the fine code's mean and p's delay on known waveforms. tests/test_loop_options.py checks that a model run started from the state it captured at a cycle repeats that run from there cycle for cycle, also with only two cycles of DCO history, that a changed state changes the run, and that a state outside its cycle fails. tests/test_loop_state.py writes a model run as the wrapper logs a run and checks that the state read from that log is the model's own and runs on with the same decisions, that a log whose word or edge count disagrees fails, and checks the model's oscillator table, its delays and the pace window after the step. tests/test_loop.py also checks that the step needs no option and that --skip step is refused under signoff. You run them with `build/venv/bin/python -m pytest -q tests/test_settle.py tests/test_loop.py tests/test_loop_options.py tests/test_loop_state.py tests/test_transistor_run.py`.
