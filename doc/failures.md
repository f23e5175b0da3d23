# Design failures

Each failure met while the first loop was built, with its cause and its fix. Where no fix was found, the entry says so.

## DCO

### Bank units switched less than their off capacitance
A ten-fin nmos_rvt varactor at l=20n switched 0.19 fF between code low and high, against 0.23 fF left when off (capacitance bench, tt). With the off capacitance of 63 units on the node, no ring could reach a period ratio of 2. The off part is gate overlap and fringe and does not grow with length, so the banks use nmos_slvt at l=40n, which switches 0.53 fF per ten fins with the same 0.23 fF off.

### First ring ran at 0.93 GHz
The first stage (nmos_rvt and pmos_rvt at l=40n, fixed leg of 8 fins) ran range 0 at coarse 32 at 0.93 GHz at tt, against about 2.3 GHz needed. The node carries about 37 fF at mid code. The ring devices moved to lvt at l=40n with a fixed leg of 17 fins, which gives 2.36 GHz.

### Transient operating point failed
With the stronger lvt ring the operating point did not converge at tt (gmin and source stepping failed), since the ring has no stable operating point. Starting from the held state with .ic on the eight nodes fixed tt, but at ff_cold the operating point still failed, and at ss_hot dynamic gmin stepping returned a solution with 28 MA in the supply and the transient aborted at its first point. A 1 Gohm shunt on every node fixed ff_cold only. The frequency deck now ramps the supply from zero in 50 ps with the ring held, so the operating point is the all-zero one at every corner.

### Hold lost against the range 3 legs
The enable's hold devices on stage 0 would have fought all four legs (51 fins) at range 3. The strength decoder now gates every select with the enable, so while disabled only the fixed leg drives stage 0. A 24-fin rvt hold still left n4 at 0.25 V against the fixed leg's lvt nmos, so the hold is now 32 fins of slvt, which holds n4 near 0.5 V against the final 24-fin fixed leg and splits the stage at every corner.

### Shared leg switches joined the two outputs
The first stage shared each switched leg's header and footer between out_p and out_n. With a leg off and both inputs at the same level, its two series devices joined out_p to out_n through the shared node, so the enable's hold could not pull stage 0 apart and the ring stayed in its equal-output state after release. Each side now has its own header and footer.

### Period ratio below 2 at ss_hot
With l=40n bank units the ratio was 2.18 at tt but 1.97 to 1.99 at ss_hot, since the varactor's switched part falls by a quarter at ss_hot while the ring's gates do not. Units at l=60n switch 0.79 fF per ten fins against the same 0.23 fF off, which raised the ratio to 2.53 at tt with the ring scaled up by a quarter to keep the frequency.

### Proportional step wrong at fast ranges
The proportional step measured 0.23 of a fine step at range 0 and 0.05 at range 3. The bias had been enabled with the ring, and its divider (18 kohm against 100 fF) had not settled when the fast ranges were measured, so the plate still sat near 0.6 V. The bias is now enabled from the start, and its divider was cut to 25 kohm with 20 fF, which settles in about 0.1 ns.

### Timestep too small with open buffer outputs
Once the real phase_buf and tap_buf loaded the ring, 5 of 40 runs aborted with a timestep too small. Their outputs carried only a wire capacitor. Loading each phase_buf output with 4 fF (four sampler clock inputs) and each tap_buf output with 0.5 fF stopped the aborts. bench/dco.py still retries an aborted run once with a step 0.9 times as long.

### Codes above a zero supply
After the supply ramp went in, some range 3 runs took up to 574 s against 13 s for their neighbours. The code sources sat at 0.7 V from time zero while the supply started at zero, so the decoder's inputs stood above its supply at the operating point and the first picoseconds crawled. The code sources now ramp with the supply.

## Dividers and counter front end

### count_fe had no operating point
What failed: a transient of count_fe alone stopped at the operating point with every node at NaN ("Transient op failed, timestep too small", gmin and source stepping failed).
Cause: each TSPC output stage floats while clk is low, so the four stored bits had no DC path.
Fix: a weak long-channel keeper (l=40n, nfin=1) from each output bit back to its stored complement. count_fe alone then converges. The whole chain (prescaler, div34, count_fe and bench drivers in one deck) still fails its operating point, so the divider decks start with `uic` from 0 V and let hold_n set the state.

### Too-small timestep at ff_cold
What failed: div_release at ff_cold and N = 12 stopped with "timestep too small" at the first fb edge (5.56 ns) when the largest step was period/125 (2.7 ps).
Cause: trap integration on the fast ff_cold edges with a long step limit.
Fix: a 1 ps step limit in the release deck. reltol 1e-3 or xmu 0.45 did not help.

### The chain's operating point
What failed: with the keepers in place, a deck holding the prescaler, div34, count_fe and the bench drivers still had no operating point (NaN at every node), while count_fe alone and the chain without count_fe converged. A keeper on the prescaler's s2 did not help, nor did gmin 1e-10, more gmin and source steps, or tighter abstol.
Cause: not found. The convergence is marginal with the TSPC nodes that float at DC, and the larger matrix tips it.
Fix: the divider decks power up from 0 V with `uic`. `.options rshunt=1e9` also gives an operating point, but it adds 0.7 nA to every dynamic node, so the decks do not use it.

## Detector and buffers

- Phase spacing far over budget. The sensitivity estimate gives 4.0 to 4.5 ps over the corners, worst of 30 seeds, against the 2.0 ps buffer budget. The cause is the fixed rvt first inverter. Its nmos threshold offset moves the output by 1.17 ps per 15 mV on the ring's 35 ps edge, and each schematic transistor draws its own offset, so no sizing helps. An slvt second stage of 8 fins is the best of those tried (rvt 12 fins gives a spacing sigma of 1.74 ps against 1.68 ps at tt). It is not fixed. It needs a steeper ring edge or a differential first stage.
- Bench node too fast at first. The phase buffer bench first drove its node from a 4-fin inverter (5 ps edges), which gave a 1.6 ps spacing estimate. The DCO's own node at 4 GHz and tt slews in 35 ps rising and 26 ps falling. A stand-in stage of long devices matched it at tt but slowed with the corner, while the real ring, retuned to 4 GHz, keeps its edges (37 ps and 27 ps at ss_hot near 3.9 GHz). The node is now a PWL pulse behind 50 ohm with those edges at every corner.
- Resolve window fit was meaningless. A log fit of clock-to-q against skew flattened below about 10 fs from the flip, where the simulator's own error sets the imbalance. The bench now reports the skews left unsettled at 2 ns, with the search's resolution, and the slowest decision it saw.
- Reference node stalled the detector deck. With a 5 ps maximum step, ngspice stopped with "timestep too small" on the 50 ohm reference node just after the first edge. A 2 ps maximum step runs cleanly.
- Measure expressions fail under ngbehavior=hsa. A `.meas ... param='a-b'` line printed "insertnumber: fails" and no value. The drivers take the differences in Python.
- Batch decks with a .control block ran the transient twice. The decision deck now ends its control block with `rusage` (which prints the analysis time spice.run looks for) and `quit`.

## Analog top and ten-cycle run

### Operating point of the whole top
What failed: the operating point of timbre_analog (all blocks, codes from DC sources) failed gmin and source stepping and the transient op, after about 5 minutes.
Cause: the TSPC nodes of prescaler and div34 float while their clock is low, so the chain has no DC solution without help (count_fe alone converges with its keepers). The DCO alone converges.
Fix: `.options rshunt=1e8` (100 Mohm from every node to ground, under 10 nA each) and `.ic` on the ring nodes in the held state. The op then converges by dynamic gmin stepping in about 5 s. With 1 Gohm the op converged at tt but failed at ss_hot, singular at div34's qa.

### uic start with d_cosim never advances
What failed: with `tran ... uic` (as the divider decks use) and the logic in d_cosim, the transient stayed below 1 ps for minutes. Without the d_cosim instance the same deck ran.
Cause: d_cosim is declared irreversible, and the power-up from 0 V made it crawl. With `irreversible=0` it ran but the logic never drove its outputs.
Fix: no uic. The operating point (above) starts the transient, as in the settling deck.

### d_cosim hangs at time zero with a 42-bit output port
What failed: the transient stayed at 0 s with no message once more than about nine output bits of a single 42-bit port changed at once.
Cause: the Icarus bridge (ivlng) reads one 32-bit word of a port's value, so a port wider than 32 bits is garbled.
Fix: the wrapper splits the outputs into two 21-bit ports (out_high, out_low). Keep every d_cosim port at 32 bits or fewer under Icarus.

### Too-small timestep at 4 and 5 ps
What failed: the ten-cycle deck stopped with "timestep too small, trouble with node en" about 200 ps after the enable rose (5 ps step limit), and at the first reference edge (4 ps).
Cause: trap steps of 4 ps and more are too long for the ring's start and the reference edge on BSIM-CMG; 2 and 3 ps run.
Fix: a 3 ps step limit. KLU cuts the CPU time a step by a third (46 to 31 ms for 1,063 devices).

### Logic bridge prints "Error: time reversal"
What failed: spice.run stopped the ten-cycle deck on "Error: time reversal (6.0275e-09->6.027040337e-09) in Icarus Shim VPI!" although the transient finished.
Cause: ngspice rejected one time step at the release edge after the logic had advanced, and the Icarus bridge reports the step back. It then waits for SPICE to catch up.
Fix: bench/transistor_run.py reads the log again and passes that message alone. Every other failure still stops the run, and the count is reported.

### First run on stale codes
What failed: the first tt run used range 2, coarse 27, fine 11 and slipped 110 ps a cycle. The DCO ran at 4.117 GHz.
Cause: those codes gave 4.0014 GHz on an earlier dco_stage. The DCO bench now gives 4.122 GHz for them.
Fix: the run measures its own codes on the DCO bench (the finder's procedure, then the fine code interpolated in period) unless the caller passes them.

### Too-small timestep at ff_cold with 3 ps
What failed: at ff_cold the deck stopped 250 ps into the run ("timestep too small, trouble with node en", singular at a coarse bank device of stage 2) with a 3 ps step limit.
Cause: the ring's start is faster on the ff process, as at 4 ps and tt.
Fix: a smaller step limit on the ff process (the header's 7nm_FF models), 3 ps otherwise. See the next entry for its value.

### Too-small timestep at ff_cold with 2 ps
What failed: the ff_cold main run stopped at 16.27 ns ("timestep too small, trouble with node alogic_out#branch_1_0", the bridge that drives r1's output cell), six reference cycles short. The pre-run at 2 ps had passed.
Cause: not found. The ff_hot_low main run stopped the same way at 20.296 ns ("trouble with node venable#branch"). Both times are exactly where the reference source's falling ramp starts (a PWL breakpoint), two and four cycles after the release. The rising ramps and every tt and ss run passed.
Fix: a 1.8 ps step limit on the ff process. ff_cold then ran to the end (1,035 CPU s). ff_hot_low has not been run at 1.8 ps.

## Settling run

### Time step collapses at detector edges
The settling deck (transistor ref_buf and bbpd, everything else in d_cosim) stopped with "timestep too small, trouble with node ref_in" within a few reference cycles at every maximum step from 4 to 50 ps. The collapse comes during the bbpd's regeneration or a feedback edge: a step of several picoseconds over the 1.7 ps regeneration is accepted, and no later step converges. Gear, tighter reltol, lower gmin, rshunt and KLU each moved the failure but none removed it, and the same deck without any XSPICE part failed at 30 ps too. A 3 ps maximum step ran 290 cycles once and failed at cycle 140 the next time; 2 ps ran 300 cycles at 0.8 CPU seconds a cycle, 81% of it in the quiet part of each cycle. A PWL source now puts a breakpoint every 3 ps from 150 ps before to 200 ps after each rising and falling reference edge at the detector, and the step grows to 30 ps between.

### XSPICE tightens trtol for the whole deck
With any A device present ngspice sets trtol to 1 ("Reducing trtol to 1 for xspice 'A' devices"), and under it the detector's edges collapsed the step at 5 ps. The control block sets `xtrtol=7`, which keeps the usual value.

### Bridge events inside detector edges
Logic inputs bridged straight from ref_clk and the detector output put XSPICE events inside the detector's own edges, and the step collapsed there first. The logic now runs on its own copy of the reference lagging by 300 ps, standing in for the clock tree, and reads the decision only in a window around its falling edge, so every bridge event falls where the detector is quiet.

### A d_cosim output scheduled inside a long step
An output that the Verilog schedules by its own delay lands after ngspice has passed it. d_cosim then cuts the step back and ngspice can step to before the Verilog's time ("time reversal in Icarus Shim VPI"). The d_cosim output delay (40 ps) is now longer than the largest time step (30 ps), so each output lands at its own time plus the delay without a cut, and the feedback edge is scheduled one DCO period ahead to leave room for it.

### First edge at time zero
d_cosim outputs start at 0, and a wrapper whose feedback output starts at 1 put an edge into the detector at 40 ps, before the operating point had settled, and the step collapsed there. The held divider's output is low, so the feedback bridge now starts low.

### Metastable operating point of the detector's latch
The DC solution left the bbpd's SR latch at its midpoint (q = qb = 0.35 V, the bridge threshold). The deck sets `.ic` on q and qb so the run starts resolved.

### Stiff reference input
50 ohm into the ref_buf gate alone is a pole of about 20 fs, which trap can ring on. The deck gives the input pin 50 fF, a 2.5 ps pole. This went in while the collapses above were being chased and was not shown to be needed; a run without it was not made.

### Loop does not hold lock at tt with the measured DCO
With the transistor DCO at tt the settling run at N = 16 limit-cycles at about 60 cycles a period with the phase error reaching 32 ps, so lock never holds for 200 cycles within 25 ps. The proportional element measures 0.045 ps of a 251 ps period, an eighth of a fine code (0.36 ps) where the plan asks for a quarter. The model with the same figures also fails to lock, and locks at cycle 101 when p is set to a quarter of a fine code. At N = 12 the finder's code leaves the loop near fine 5 of range 0, where one fine code is 1.55 ps of 316 ps (0.49%), and the loop slips. Both were DCO figures. The proportional step came to 0.28 to 0.30 of a fine step once the bias settled before the ring started (the DCO entry above), and the loop bench now solves the range and coarse code at each corner as the finder does, after which the settling run holds lock from cycle 103 at tt.

### Bridge events lost when a step is redone
A version of the wrapper that toggled a pace output every 3 ps around each feedback edge lagged ngspice by several outputs, since d_cosim hands over one output time per step. d_cosim then asked for a breakpoint in the past, the step was redone, and outputs already queued for the bridge were dropped while the Verilog had moved on. The feedback lost 3 edges in 250 cycles of the step run, and the step response read 849% off the model (24% once the analysis took the edges from the logic's schedule). The pace now comes from a PWL source, so the wrapper's outputs are only fb and done, a few a cycle. The analysis still takes the feedback edges from the logic's schedule, aligned to the waveform, and counts any the waveform misses.

### One reference step reads the dither state
The step run read 71% against the model (limit 20%) at commit a50be7b, from a driver on the DCO figures of another tt signoff run whose files are gone. The whole loop bench of a50be7b run again at tt (its flags, `--corner tt --skip transistor n12 --step`, wires 1, its own DCO figures) reads 20.4%, not 71%. Cycle by cycle the run and the model take the same late decisions through the ramp, and the run's integrator reaches each code from 20 to 25 two cycles after the model's. At that commit's Ki of 1/16 the run's integrator stood 1/8 code below the model's when the step came, and its phase error at the step edge was 9.1 ps against the model's 3.3 ps. The run's phase peaks at 509 ps against 461 ps, crosses zero 4 cycles later, and overshoots to 4.0378 GHz where the model turns at 4.0337 GHz, 96 cycles after the step. So the misfit was the start state. The model, started from the release, reached the step on another path of its dither. That the 71% came the same way is an inference.

Cause: the model and the run met the step at different states of the integrator and the dither. Fix: the wrapper logs the loop's state each cycle, and the model starts from the run's state one cycle before the step (Agreement with the model in the loop bench guide). The step runs in the loop bench by default again.

### Settling run collapses without pace before the release
Both settling runs at tt, wires 2, paced only from the cycle before the release, stopped at the first reference edge (1.03 ns, timestep too small at node vdd). The detector regenerates on every reference edge even while fb is held, and nothing bounds the step there without the breakpoints. The pace windows cover every reference edge from the first.

### Feedback held high put an edge in at time zero
Once the behavioural dividers held fb high, as div34 does, both settling runs at tt stopped at 57 ps and, on the second attempt, 61 ps (timestep too small). d_cosim outputs start at 0, so the bridge drove fb_src from low to high 40 to 60 ps into the run, as in First edge at time zero above. The logic now drives fb inverted and the deck adds a third two-fin inverter, so the bridge starts low while fb starts high.

### Kit flops regenerate from a metastable start at ss_hot
With the kit flops on early and early_b, both settling runs at ss_hot stopped at 338 ps and, on the second attempt, 175 ps (timestep too small), before the first reference edge. The operating point left each flop's master and slave near midpoint (0.32 to 0.37 V of 0.665 V), and at ss_hot they resolve a few hundred ps into the run, where no pace window bounds the step. The tt runs resolved them without a collapse. The deck now starts each flop resolved with `.ic` on its master, slave and output, the state its d and the high clock at time zero give.

### Kit flops switch past the detector's pace window at ss_hot
With the flops started resolved, both settling runs at ss_hot stopped at 1.185 and 1.188 ns, at the first reference edge. The stand-in tree lags ref_clk by 113 ps at ss_hot, so the flops' clock and master switch up to about 170 ps after the edge at the detector, beyond the 160 ps window that bounds the step. A second pace window now follows each rising and falling edge by the corner's clock lag, from 20 ps before to 80 ps after it. At tt it lies inside the detector's window.

### Early stop before the bench's lock at ss_hot, N = 12
On the deck without ideal parts, with p 70.1 ps after early changes, the ss_hot run at N = 12 held the wrapper's 30 ps test for 210 cycles by cycle 403, while the phase at the detector's pins left the bench's 25 ps window in gear 1 until cycle 231. The bench found no lock at the stop and ran the setup again to its end, 1,572.8 CPU seconds in all. The wrapper's estimate reads about 8 ps below the pins. Fix: none yet. The rerun keeps the figure right at the cost of the CPU.

### Detector slower into the logic's input cells
With the kit flop and the p gate on early and their dummy on early_b, early crosses vdd/2 a median 38.9 ps (rising) and 63.8 ps (falling) after ref_clk at tt, and 60.0 and 104.7 ps at ss_hot, against 22.4 and 35.6 ps at tt with wires 2, and 26.2 and 41.3 ps at ss_hot with wires 1, on the detector bench, whose outputs drive one one-fin inverter. The outputs now carry about 2 fF each (flop d 0.44 to 0.53 fF, NOR2x1 input 0.66 to 0.94 fF, wires) behind the bbpd's two-fin output NANDs. At ss_hot the falling edge takes about 50 ps more than the 54 ps that the constraints' p budget gives the detector. Fix: none in this deck, which shows it. The detector's output stage or the budget has to change, and the detector bench's loads should match the logic's cells.

### Held-lock TIE at ff_cold over the stretch row on the deck without ideal parts
What failed: settle_tie_pp_ps at ff_cold reads 22.15 ps (N = 16) on this deck, over the 15 ps stretch row that the CI run of 10b8bc5 met there with 8.56 ps. The same setup with p 110 ps after early gives the same run, and with 132 ps 17.19 ps.
Cause: gear 1's limit cycle leaves the phase at 18 ps when the last gear starts at cycle 300, and it takes about 20 cycles to decay, inside the TIE's span, as in Held-lock TIE of the settling run taken over the last gear's first cycles. Where the phase stands at the gear change moves with every change of the loop's timing, here the detector's slower outputs, the held-high divider and the logic clock's lag.
Fix: none yet. tt and ss_hot now meet the row (8.72 and 10.15 ps).
Later run: in the CI run of 90d7000, with the measured delays in the wrapper and gear 0 at Ki 1/4 and kf 4, the row reads 14.59, 14.22 and 16.91 ps at tt, ss_hot and ff_cold, worst at N = 12 at ff_cold (N = 16 there 8.82 ps), so it is still missed at ff_cold. Measuring the TIE from the lock flag, or a sub-unit kf in gear 1, would start it nearer zero phase error. Neither is built.

### Logic clock tree stand-in faster than the flow's tree
The clock tree stand-in, built from the kit's schematic cells (asap7sc7p5t_28_R.cdl) with the flow's tree loads, lags ref_clk by 76.9 ps at tt, where the flow's tree takes about 124 ps with the typical library from its root buffer to the leaf. Wire resistance up to 370 ohm on the branch net added only 7 ps, so the gap is the cells' own parasitics, which the Liberty timing holds and the schematic cells do not. The extracted cell netlist (asap7sc7p5t_28_R.sp) splits each cell into many fingers with sub-ohm resistors and attofarad capacitors, which would multiply the deck's device count and put femtosecond poles into a trap run, so it was not used. Fix: none. The wrapper takes the stand-in's measured lag, and the loop guide gives both figures.

## Loop model

### Proportional path fixed at a quarter unit
With Ki = 1/2 and only the quarter-unit proportional element, the integrator's integer part swung over 12 codes and acquisition from one coarse step took 2540 to 3500 cycles (model/study.py, gears 150 and 150). The quarter unit gives too little damping against the one cycle of decision latency. Fixed by gearing the proportional path, kf whole fine codes of the detector's sign added in gears 0 and 1.

### kf in gear 0 only
With kf 2 in gear 0 and 0 after, the switch to Ki = 1/8 with the quarter unit alone started a slow oscillation of about 60 ps and acquisition took 403 to 496 cycles, over the 250-cycle budget. Fixed with kf 1 in gear 1.

### Gear lengths of 150 and 150
Lock often showed only after the switch to gear 2 at cycle 300. At a fine unit of 0.14% with the worst code delay and detector offset, the loop never met the settling measure within 1500 cycles. Fixed with gear lengths of 100 and 100 (worst 379 cycles there, 112 at a fine unit of 0.1%).

### Start 2 ns late
A start with the first feedback edge 2 ns after the reference edge never settled within 1500 cycles and slipped 3 times at -0.4%. At half a reference period the detector cannot tell a late edge from an early one, so the loop may first push the phase the wrong way (the slips at -0.4%). Where the sign is right, the integrator winds up over the 2 ns pull-in and the overshoot outlasts the fast gears. The model starts from the released state instead (release latency plus up to one DCO period).

### Integrator shift for Ki = 1/2
The filter's rule adds 64 >> ki_shift sixty-fourths of a code, so Ki = 1/2 is ki_shift 1. A shift of 5 gives 1/32 of a code. The model uses shifts 1, 3 and 4.

### Acquisition gears against the measured delays at ss_hot
What failed: with the code, release and divider delays measured on transistors, the blocks bench's model part at ss_hot read model_ramp_unlocks 1 against a limit of 0. The N = 12 ramp from -40 C, DCO phase 0 at reset, never flagged lock within 4,000 edges.
Cause: the release delay of 376 ps and the divider delay of 131 ps put the first phase error after the release at about +780 ps, about 400 ps more than with the model's earlier release and divider delays. Gear 0 (Ki 1/2, kf 2) did not settle in its 100 updates. The integrator swung between 3.5 and 28 codes, the drift tracker stepped the coarse code 28, 27 and 28 on the way, and gear 1 began with the integrator at 19 codes where lock lies near 12.5. Gear 1 slewed for about 100 cycles to a phase error of -1416 ps, and the last gear rang at up to 1712 ps for thousands of cycles with no slip and no lock flag. With the release delay set to 340 ps the same start never locks, and with 250 or 300 ps it locks at edge 1612.
Tried, each in model/system.py's cold starts on the blocks bench's tt, ss_hot and ff_cold records at the corner's temperature, -40 and 125 C, N = 12 and 16 and ten DCO phases at reset (180 runs), and again with 200 to 1,400 ps added to the code, release and dither delays (the margin):

| Change | Runs that never lock | Latest lock from reset | Margin |
|---|---|---|---|
| None (gear 0 at Ki 1/2, kf 2) | 1 | 2,956 | 20 of 120 runs never lock at +600 ps |
| Gear 0 for 150 updates | 0 | 1,676 | 6 of 120 never lock at +600 ps |
| Gear 0 kf 4 | 0 | 1,612 | 10 of 120 never lock at +1,200 ps |
| Gear 0 Ki 1/8, kf 4 | 0 | 1,548 | All lock at +1,400 ps. Settling from a 1% finder error in model/loop.py takes up to 279 cycles |
| Gear 0 Ki 1/4, kf 4 | 0 | 1,548 | All lock at +1,400 ps, latest 1,868 |
| No coarse steps before the last gear (a patch of the model, not built) | 1 | 2,060 | 25 of 120 never lock at +800 ps |
| Integrator loaded with its mean over the last 32 updates of gear 0 (a patch of the model, not built) | 0 | 1,676 | 12 of 120 never lock at +400 ps |

Fix: gear 0 at Ki 1/4 (ki shift 2) and kf 4, the reset values of registers 0x02 and 0x03, in model/filter.py, model/control.py and timbre_regs. Gear 0 now settles in about 50 updates with no coarse step, and the ss_hot start above locks at edge 1548. The blocks bench's model part, run on the three records, reads the figures below. Every other gain value inside the register ranges still locks on the four records (Loop control logic, Registers).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| model_lock_cycles | 1548 | 1548 | 1548 |
| model_ramp_unlocks | 0 | 0 | 0 |
| model_ramp_slips | 0 | 0 | 0 |
| model_bandwidth_mhz | 13.37 | 12.15 | 12.89 |
| monitor_flag_cycles | 101 | 101 | 101 |
| monitor_false_alarms | 0 | 0 | 0 |

## Logic

### Icarus sensitivity warnings
Icarus 13 printed "sorry: constant selects in always_* processes are not fully supported" for every part-select read inside always_comb in timbre_pi. The logic simulated correctly, but the d_cosim build would repeat the noise on every run. The saturation, carry and clamp are now continuous assignments, and the thermometer is a generate loop.

### Acquisition gain too narrow
The first timbre_pi took kf as 3 bits, while model/filter.py accepts kf from 0 to 31. A model value above 7 would have been cut silently. kf0 to kf2 are now 5 bits, and the limits test runs kf = 31.

### Gear output one cycle ahead
The first gear output was decoded from the cycle count, so it showed the gear of the next update. The model reports the gear used by the update that made the codes. The gear is now a register written with the update.

### Falling-edge flop with reset
ASAP7 has no falling-edge flop with an asynchronous reset. Yosys dfflibmap maps the early sample flop to DFFASRHQNx1 with an inverter on its clock. This is accepted, and the flow must time the half-cycle path from it into the filter.

## Device tables

### Inverter chains find no operating point at ff_cold
The transient of the 32 inverter chains aborted at ff_cold with "Transient op failed, timestep too small" after gmin and source stepping both failed. tt and ss_hot converged. The deck now ramps vdd from 0 in 20 ps, so the operating point is all zero, and bench/tables.py measures only after 60 ps.

### Switched capacitors converge slowly in a transient
A 100 ps gate ramp on capacitors whose source and drain sit on vdd took about 22 Newton iterations a step (12 s for 16 one-fin devices). Gear integration and tighter tolerances did not help. The table now comes from a DC sweep of the gate, integrating Cgg. On the capacitors with their code line at 0 the transient charge matched the sweep to four digits at tt.

### Batch control blocks print no analysis time
A deck with a .control block that runs a .dc printed no "analysis time" line, so bench/spice.py reported it as unfinished. Each table deck now ends its control block with `rusage time`.

## Start-up and blocks bench

### DCO sweep read low at 50 steps a period
The first sweep deck timed the DCO at about 50 time steps a period, as for any frequency bench, and read the range 0 mid 0.28% low with periods scattered by up to 0.06% (blocks bench at tt). That is more than a fine step's resolution needs. The sweep now takes 80 steps a period, which costs the transistor part of the blocks bench about 7 minutes at tt instead of 6.

### DCO period settles slowly after the enable
After the enable rises, and after a change of range or a carry into coarse bit 5, the period settles with a time constant of about 200 ps. The single-code bench times rising edges 3 to 7, inside that settling, so it reads up to 0.24% off a settled run at range 3, coarse 63 and fine 31 and 0.03 to 0.08% off on most codes. Each sweep now holds one range and one coarse code and times its first code 1.8 ns after the enable. The single-code bench, which the loop bench's fits still use, was not changed and stays off by that much.

### Finder error judged on the table's own line
model_finder_steps first took the frequency at the solved code from the DCO table, which holds coarse 0, 32 and 63 and interpolates linearly between them, the finder's own assumption. It read about 0.11 steps whatever the bank did, so it could not see curvature or a coarse bit of the wrong weight. The blocks bench now measures every code the finder solves on transistors and judges the row on those frequencies.

### Register writes lost after reset
A write in the first two edges after rst_n rose was dropped, because the registers leave reset on the second edge of the synchroniser. The logic bench's first write of N = 12 was dropped that way. Its harness now waits for the reset to clear, and the logic guide says so.

### Monitor armed again after a change of N
The monitor's arm came from the lock detector's flag, which stayed high for one cycle after a change of N, so the monitor re-armed in the cycle after the disarm. timbre_ctrl now gates the lock flag with the tracking state.

### Settling run at N = 12 later by one release cycle
With the whole timbre_ctrl in the settling run, the manual-code write restarts the sequence and the dividers are released one reference cycle later than before. At tt the N = 12 run then held its phase error at 25.06 ps and 25.17 ps at cycles 181 and 197, just outside the 25 ps window, and settle_cycles rose from 101 to 199. The logic gave the same record as before in a closed loop around an ideal detector in Icarus, so the shift is in the time points over the detector. The row (700 cycles) is met and nothing was changed.

### Temperature drift wider than planned
Between -40 and 125 C the DCO drifts 21 to 23% at the range mids and up to 26% at coarse 63 (blocks bench at tt), against the 15% the architecture's Tuning plan assumed. The drift tracker still keeps the coarse code between 17 and 50 in the model's ramps at tt, so no change was made.

### A faulty design stopped the model
The fault with coarse bit 4 at bit 3's weight keeps the loop from ever locking at N = 12 at ff_cold and in the ramp from -40 C at N = 16 at tt. The model then raised an error where it needed a locked loop (the ramp's start, the bandwidth and the monitor cases), the blocks bench exited non-zero, and sign-off saw a crash rather than a missed finder row, so the fault was not caught. A ramp whose start never locks now counts as one loss of lock, and the bandwidth and monitor figures of an N that never locks are left out and read as not measured.

## Layout stand-in, phase spacing and random jitter

### Phase spacing misses 4 ps after three attempts
The phases bench on the first phase section (each ring node sensed alone by a two-inverter phase_buf) gave 11.99 ps at N = 12 and 9.31 ps at N = 16 at tt, with a spacing sigma of 4.17 ps, against the specification's 4 ps. Runs with offsets on one device group at a time showed the ring's fixed legs as the cause (up to 4.6 ps rms a spacing at N = 12), well above the 1.2 ps the architecture's budget assumed, because every transistor draws one 15 mV offset whatever its fin count. The phase buffers added about 1.1 ps rms. Three circuit changes were run on the phases bench (schematic, wires 2), and the phase section guide holds each one's figures.
1. An AC-coupled first inverter self-biased at its own threshold took out its own offset, 7.5 and 5.4 ps on the worst seed at tt. Its bias settles with a time constant near 1 ns and it sits at mid-rail while the DCO is held, so it was dropped.
2. A cross-coupled latch of eight slvt fins in each device between ph(k) and ph(k+4) averages a node's rise with its complement's fall. It is kept. Best figures are 6.76, 7.22 and 6.71 ps at N = 12 and 5.07, 5.30 and 4.66 ps at N = 16 at tt, ss_hot and ff_cold (30 seeds).
3. The latch together with the AC-coupled inverter (5.8 and 4.3 ps) or with 3 kohm between adjacent phases (6.3 and 3.8 ps) did no better on the worst seed at N = 12.
An ideal average of adjacent phases on the latched seeds would still give 4.33 ps at N = 12, and the ring's fixed legs in slvt gave 6.62 ps against 6.76 ps on 14 seeds. The row needs a ring stage with less delay per millivolt, which moves the DCO's range plan. spacing stays open with its best figure, 7.22 ps.

### Every seed drew the same offsets under sign-off
signoff's deck header sets `.option seed=1`, and ngspice keeps the first seed option it reads. The phases deck set its own seed after including the header, so under signoff all 30 seeds would have drawn the same offsets, while runs outside signoff, whose header has no seed, drew 30 different sets. The deck now sets its seed before the header, and a test runs two seeds under a header with its own seed and checks that they draw differently.

### Layout fault too small at ff_cold
The first fault_layout gave ph5 6 fF of extra route. At ff_cold its spacing error with no mismatch was only 2.94 ps, so it would not have been caught by a 4 ps row once the section meets it. It now carries 10 fF (about 50 um of route), 4.65 to 12.13 ps with no mismatch.

### Ten-cycle run broken by the new phase section
Moving the buffers, samplers and taps into analog/phases.sp left the ten-cycle transistor deck without the new subcircuit, and the run counted the analog top's devices without it. Both were found in the change itself, before any loop run reached the ten cycles. The deck now includes analog/phases.sp and the count takes it in.

### Noise operating point of the ring
.noise needs a DC operating point, and with the ring nodes held at a bias point of the cycle Newton, gmin stepping and source stepping took 2 to over 60 s a point, because switched-out bank units leave singular internal nodes. A 300 ps transient operating point after a 30 ps supply ramp, integrated with Gear, gives each point in about 2.6 s and matched a source-stepped point within 0.5% at tt. At 100 ps the select lines had not settled and one group's noise read 100 times too high. With the trapezoidal rule the ring-down left a false sense current (19 uA read for 191 uA), which Gear removed.

### Charge kicks off their planned phase
Kicks 2.5 periods apart put every other kick half a period off its planned phase, and the fit of the free-running period started at the first kick with no edges before it. Kicks are now two whole periods plus a phase step apart, and the fit starts 1.5 periods before the first.

### Faster DCO sweeps moved the tables
To keep the blocks bench under 12 minutes a corner with the jitter step, 50 steps a period were tried again. They cut the sweep's steps by 37% but read the DCO about 0.17% low, a fine code, so the sweep keeps 80. Lone carry codes now join their coarse code's sweep and each sweep stops at its last timed edge, which saves 5 to 6% of the steps and moved no code by more than 25 ppm.

### Sign-off slower than its budget with three benches a corner
With the phases bench, sign-off has nine corner jobs of three heavy benches. With one slot a core the slowest loop corner waited for a free slot and ran alone at the end, which kept an earlier run's specification check going for over 45 minutes. CI now gives signoff nine slots. Even so the benches share eight cores, and in the CI run the blocks bench took 27 to 30 minutes of wall time a corner (1731 to 2175 CPU seconds with the jitter step) against the 12 minutes the architecture allows, and the specification check 38 minutes. The fix came in four parts. The phase section's nominal run became its own short bench (phases_nominal, about 100 CPU s at tt), so the two phase faults rerun it in place of the 30 seeds. The seeds start from the nominal run's stored state (17% fewer time points). The DCO sweeps run in chains by range and temperature, each from the state its predecessor saved (15% fewer time points and 12.5% fewer Newton iterations at tt). The jitter step's kicks lie one period apart and its .noise takes 10 bias points (44 to 53% less CPU at tt). CI gives signoff twelve slots, one for each corner job. The loop bench's settling runs split their pace breakpoints over short PWL sources, pace on a 4 ps grid and stop on the wrapper's own test of held lock, and the ten-cycle run clocks the logic every 150 ps before the release, 26% less CPU at tt by an equal-load estimate. The settling runs' TIE now spans 106 to 114 held cycles at tt, against 183 to 225 before, so settle_tie_pp_ps read 27.97 ps where the longer runs read 32.45 ps. Over the same cycles the old runs read 27.97 and 30.12 ps. With these changes the CI run took 61 minutes (specification check 41, faults 17) and ended SIGNOFF OPEN with all four faults caught. The loop bench's ten-cycle run at ff_cold then ran alone for the check's last 6 minutes, so the blocks and phases benches now run niced and leave it their cores. In the next CI run that cut the specification check to 33 minutes and the whole run to 55, but starved the nominal phases bench (next note).

### Nominal phases bench starved past its time-out
The second CI run with the faster benches niced the blocks bench by 5 and the whole phases script by 10, so that the loop bench's ten-cycle run would not end the run last. The specification check took 33 minutes where it had taken 41, but the phases_nominal bench, niced by 10 with a 10-minute time-out, had not finished at any corner, because a process at that niceness gets under a tenth of a core among two dozen busier ones. Its row then read as unmeasured, so both phase faults could catch nothing and sign-off failed. Nominal mode now keeps its share, its time-out is 30 minutes and the seeds' 60 (the seeds finished in about 30 minutes of wall time at niceness 10). After the wires-1 run of the margin table ran past 60 minutes at one corner, the seeds and the loop bench have 75 minutes and the blocks bench 60.

### Phases bench stopped at ff_cold with the schematic's wire loads
The run at wires 1 for the margin table (`make margins-schematic`) stopped at ff_cold in the bench's coarse-63 timing run, on a timestep too small at 196 ps, just after the ring's enable, after both of its retries at 0.8 times the step. At wires 2 the same run needed one retry, in the CI run too. The margin table therefore has no phases figures at ff_cold at wires 1. The cause and the fix, a 2 ps step on the ff process, are in the note Phases bench start at ff_cold with wires 1 below. Since the seeds start from the nominal run's stored state, only the code search and the nominal run still pass through the enable. The nominal bench alone at ff_cold, wires 1, still stopped in the coarse-63 search run at all three steps, about 96 ps after the enable (singular matrix at n6, trouble with node r0).

### Circuit fault not caught once the jitter step was in the blocks bench
In the CI run the fault with coarse bit 4 at bit 3's weight moved the finder row to 1.04 steps at tt and 7.23 at ss_hot, but at ff_cold the jitter step's ISF failed its linearity check (12.9% against 10%) on the faulty DCO. The blocks bench then exited non-zero, signoff voided every figure of that run, and a row with a voided corner does not count as caught. The blocks bench now writes the record and runs the model when the jitter step fails only its ISF linearity or symmetry check, and leaves model_rj_ps unprinted, which fails the jitter row as unmeasured. With the change, one blocks run of the faulty copy at ff_cold (`signoff sim`) read the finder at 10.57 steps, a missed row, with model_rj_ps left unmeasured. The change has unit tests but has not been through a whole CI run yet. After the kicks were placed one period apart, the faulty copy at ff_cold stopped the jitter step on a third ISF message, fewer than two double kicks where the ISF is strong so that linearity could not be judged, and the bench again wrote no record. That message now also leaves model_rj_ps unmeasured.

### Sweep started from another range's state
To cut the blocks bench's warm-ups, each sweep starts from the node voltages its chain's previous sweep saved. A sweep started from the state of the previous range (range 0 coarse 63 into range 1 coarse 0, tt) was still settling 420 ps after the change, 816 ppm apart in its first and last timed periods, and reran at 25 C and read 146 ppm off at 125 C. A range change settles slowly, so a chain now never changes range.

### First code after a coarse bit 5 change read long
In the chained sweeps a first code timed 500 ps after a change of coarse bit 5 read 149 ppm long (range 3, coarse 16 fine 0 to coarse 32 fine 31, 25 C). The wait after such a change is now 1.2 ns.

### Kicked ring stopped at 50 steps a period
To cut the jitter step's CPU the kicked ring run was tried at 50 steps a period (5 ps at tt). It stopped on a timestep too small early in the run. It runs at 70 steps a period, which moved model_rj_ps by 0.2% against 100.

### Ten-cycle run at 3 ps on the fast process
To cut the ten-cycle run's CPU at ff_cold, its 1.8 ps step limit was tried at 3 ps with the truncation tolerance kept at 7 (`set xtrtol=7`), in case XSPICE's trtol of 1 had caused the earlier collapse. The pre-run stopped on a timestep too small at 0.39 ns, where the enable starts the ring (range 1, coarse 32, fine 20, wires 2), as it had at 3 ps with trtol 1. At tt the same option left the time points unchanged (16,063 against 16,066) and the run no cheaper, since the 3 ps limit sets nearly every step. The run keeps 1.8 ps on the ff process and trtol 1.

### Phases bench start at ff_cold with wires 1
What failed: nominal mode of the phases bench at ff_cold with wires 1 stopped in the coarse 63 search run on a timestep too small at 3.77, 3.02 and 2.41 ps, each time 60 to 100 ps after the enable (singular matrix at n6, trouble with node r0). The range mids run passed only at its second retry, 2.0 ps.
Cause: the code search takes 50 steps a period, 3.1 to 3.8 ps on the ff process, and the ring's first cycles on the fastest devices with the lightest wire loads need a shorter step, which ngspice's truncation control does not choose (trtol 1 stopped at the same instant). Codes held low until the supply had settled, a slower enable edge and Gear integration each stopped the same way, and so did the run continued from a state stored after a 1 ps start.
Fix: every run of the phases bench on the ff process takes at most 2 ps, the step its nominal run and seeds already take at 4 GHz. ff_cold with wires 1 then passed with no retry in nominal mode and with all 30 seeds, and runs at tt and ss are unchanged (phase section guide, Start at ff_cold with wires 1).

### Flow over its time budget
What failed: the flow bench must fit in about 10 minutes of wall time on two cores. The first whole run (`flow/run.sh build/flow_try2`, 50% utilisation, placement density 0.60, no cell padding) took 19.6 minutes and 1960 CPU seconds, 12.6 minutes of it in the detailed router.
Cause: the detailed router on ASAP7 spends 6 to 8 CPU minutes on each of its first two iterations for these 4,200 cells, since the first leaves 769 to 864 violations, most of them end-of-line keep-outs on M2. The 412 registers are the kit's DFFASRHQNx1, each with a tie cell on its unused set pin. The area script and synthesis without the kit's adder cells gave more cells (3930 and 4115 against 3729), so neither was routed.
Fix: one site of padding each side of a cell, 40% utilisation and density 0.55 cut the global route stage from 140 to 49 s and the detailed router's CPU by a quarter. The flow then took 14.4 minutes and the bench 1488 CPU seconds in the run of the flow guide, still over the budget. No fix that keeps two cores was found: the flow's CPU alone fills over 11 minutes of two cores.
Tried after that: one change a run to the flow of the run above, each run as `NUM_CORES=2 flow/run.sh build/flowspeed_NAME finish VARIABLE=VALUE`, two at a time, read with bench/flow.py's own functions and flow/timing.tcl at both corners. The detailed router's violation counts repeat exactly from run to run, but its CPU time does not: its first pass over one global route took 7.1 and 6.1 CPU minutes in two runs, and over another 5.9 and 7.5, under different load, so CPU differences under 20% below are noise.

| Change | Violations after each pass | Route CPU (s) | Flow CPU (s) | Setup, hold slack, worse corner (ps) | Cells |
|---|---|---|---|---|---|
| None (run of the flow guide before this) | 864, 42, 9, 0 | 1038 | 1402 | 167.6, 19.7 | 4194 |
| SKIP_REPAIR_TIE_FANOUT=1, one tie cell for all 412 set pins | 779, 48, 5, 0 | 1189 | 1608 | 147.0, 19.4 | 3770 |
| CORE_UTILIZATION=30, PLACE_DENSITY=0.45 | 759, 36, 19, 0 | 1054 | 1480 | 141.8, 19.2 | 4203 |
| MAX_ROUTING_LAYER=M5, its last stages with SKIP_REPORT_METRICS=1 | 736, 50, 20, 0 | 1093 | 1481 | 128.9, 20.0 | 4190 |
| Global router given 40% of M2 instead of 75% (flow/fastroute.tcl) | 724, 35, 5, 0 | 913 | 1324 | 170.6, 19.9 | 4194 |
| The same with SKIP_REPORT_METRICS=1, run by the bench | 724, 35, 5, 0 | 1051 | 1395 | 170.6, 19.9 | 4194 |
| Global router given 20% of M2, with SKIP_REPORT_METRICS=1 | 643, 32, 21, 0 | 1025 | 1367 | 171.8, 19.6 | 4194 |

Every run routed clean and met setup and hold at both corners. No change made the first pass clean, so the router always ran its second full pass, and the two full passes cost 12.6 to 15.4 CPU minutes in every run. The M2 setting and the skipped metric reports are kept in flow/config.mk, since they cut the violations, the shorter later passes and the report stage without worsening any figure, but the bench's CPU time (1498 s) did not fall measurably. The flow is still over its budget.

### Sign-off over its budget with the flow
What failed: the CI run on a clean clone of commit 56bcb5f, with the flow bench and the short finder bench in it and no fault rerunning the blocks or the loop bench, took 3215 s (53.6 minutes) against the 45 minutes of the architecture's CPU budget. The faults took 278 s where they had taken 17 minutes, but the specification check took 2888 s.
Cause: the work, not the order of jobs. The specification check spent 21,354 CPU seconds and kept 7.4 of the 8 cores busy on average, so no order of jobs brings it under about 44 minutes. The flow adds 1405 CPU s, the finder bench 698 and the tests, run beside sign-off, about 410. Each bench's CPU also grows with the machine's load, because concurrent ngspice runs share the caches and memory. The loop bench at tt took 1569 CPU s on a lightly loaded machine, 1958 s beside five other jobs (load 8 to 10) and 1907 s in CI (load up to 25), so the growth comes with any full machine and a pool that lets fewer runs start at once would not remove it. The cuts measured so far, 18 detector halvings in the blocks and loop benches, one measurement of each DCO code in the loop bench, a shorter ten-cycle pre-run and one timed cycle a seed in the phases bench, saved about 2% of the blocks and loop benches and 20% of the phases seeds' time points (block guides).
Fix: partly found. Two changes that move no figure are in. The divider decks ran their transient twice, since batch ngspice started the netlist's analysis again after a control block with no quit, so each divider run now ends with quit (111 to 136 CPU s for both runs of a corner against 212 to 283 s, every figure equal to the last digit at tt and ff_cold, wires 2). The phases bench runs three seeds at once, since in the CI run its seeds ran alone on six of the eight cores for the last seven minutes. Together they save about 700 CPU s and about three minutes of wall time, short of the fifth the budget needs.

Tried after that: four cuts that change a step or a count, each measured on a copy of the tree against the present setting on the same codes (schematic, wires 2, two cores each, beside other runs). None keeps resolution, so none is taken.

| Cut | Saving | What it moved |
|---|---|---|
| DCO sweeps timed over 2 periods instead of 3 (range 1 and 3, tt, 23 codes each) | 15% of the sweeps' CPU | the proportional step by 17% at range 1 and 5% at range 3, each code's period by up to 80 ppm |
| DCO sweeps at 60 steps a period instead of 80 (same codes) | 20% | every period 593 to 879 ppm longer, the settling check's worst spread 447 ppm against its 500 ppm limit, the proportional step by 30% |
| Ten-cycle main run at ff_cold at 3 ps from the 1.8 ps pre-run's shift | none, it failed | stopped on a timestep too small at 0.387 ns on the enable, as the pre-run did, since the main run starts again from the supply ramp |
| Ten-cycle main run at ff_cold at 2.4 ps | 276 CPU s of 1335 | one wrong-sign decision where there was none, tran_tie_pp_ps from 13.46 to 15.61 ps, the first phase error by 2.26 ps |
| Divider runs at 1.5 and 2 ps instead of 1 ps (tt and ff_cold) | 25% and 50% | fb_delay by 0.13 and 0.28 ps at ff_cold, against 0.03 ps between 1 ps and a 0.5 ps reference |

A pool of slots shared by every bench would not help either. Sixteen copies of one DCO sweep at once took 88.4 CPU s each, the same as eight at once, and eighteen phases seeds at once took less CPU each than six. The same sweep alone took 77.8 s, and all 53 DCO decks of the CI run's tt blocks bench, eight at once, took 1838 CPU s against 1409 s for the bench's DCO step on a lighter machine. So a full machine costs each run 14% to 30% more whatever the number of jobs. The profile of a settling run shows 70% of its time in the BSIM-CMG model's evaluation and the maths library under it, so the work is the devices' evaluations, and only fewer time points or fewer devices would cut it. The flow bench gives the same picture. Run with OMP_WAIT_POLICY=PASSIVE (build/flow_exp/passive) it took 1454 CPU s with the CI run's figures, and its detailed router took as long with one core as with two (6.7 and 8.0 CPU minutes for its first two passes, build/flow_exp/one, stopped after them), so the router's time is its own work and not threads waiting.

Result: two whole CI runs on clean clones with these cuts in, of commits c8a9d33 and 8665b34, took 3272 s and 3142 s (52.4 minutes), the specification check 2939 s and 2792 s. They also carry the work added since: the model's ramps from both ends of the range pick (about 110 CPU s a corner), the nine DCO codes those ramps need at ss_hot and ff_cold, and the logic's register clamps. The benches spent 22,612 and 21,373 CPU s, against 21,354 in the run of 56bcb5f, and the second run kept 7.7 of the 8 cores busy in its specification check. These are the third attempt. With the first cuts and the five measured candidates before them, the budget is missed after three recorded attempts, and it stands in signoff/pending with its best figure. The work at the present resolution fills about 50 minutes of the machine.

Later run: the CI run on a clean clone of commit 10b8bc5, after the loop filter moved its dither to the prescaler clock, took 2717 s (45.3 minutes), with 2459 s for the specification check, 220 s for the faults and 19,026 CPU s in the benches. The benches spent less CPU than in the run of 8665b34 at every corner (blocks 6,955 against 7,838 CPU s, loop 5,808 against 6,504, phases 3,570 against 4,161), although no bench's work was cut and the model's closed loop now costs more an edge. Why the benches took less was not measured, and a bench's CPU moves with the machine's load. The run is over the budget by about 20 s, so the row stays pending.

Run of 90d7000: the CI run on a clean clone of commit 90d7000 took 1840 s (30.7 minutes), with 1689 s for the specification check, 130 s for the faults and 13,022 CPU s in the benches, so the budget is met and its row left signoff/pending. No bench's work was cut for it, and the loop bench added the code step, the step run and the kit cells' input stages in the settling deck. Most of the fall comes from the machine: the phases bench, whose code did not change, took 1,897 CPU s against 3,570, and the flow bench 799 against 1,539. On a machine as slow as the earlier ones the run would again take about 45 minutes.

Latest run: the CI run on a clean clone of commit 41640a2, whose only change from 8a983ff is in the documents, took 3339 s (55.6 minutes), with 3110 s for the specification check, 195 s for the faults and 24,194 CPU s in the benches. The rows compared with the run of 90d7000 (DCO range, finder, random jitter, bandwidth and both TIE rows) read the same at the datasheet's precision. Every bench took 1.5 to 2.0 times its CPU of that run (phases 3,645 against 1,897, loop 10,163 against 5,645), so the machine, not the work, moved the time, and the budget row is back in signoff/pending.

### Lock detector one cycle late at a gear change
What failed: timbre_ctrl fed the lock detector the ki shift of the filter's gear register, which holds the gear of the last update. On the first update of a new gear the detector judged the run of decisions with the previous gear's limit (4 << ki shift), so a run that the new gear allows could drop the lock. The logic bench's gear_change case shows it. With gear 0 ending at the update where a 0.6% DCO step's run reaches 9, the logic as it was dropped the lock at that first gear-1 update (edge 1590), on a run of 9 that gear 1's limit of 32 allows.
Cause: the ki shift mux in timbre_ctrl read the registered gear, one cycle behind the gear that timbre_pi applies.
Fix: timbre_pi gives the gear of the update it applies (update_gear), and timbre_ctrl takes the ki shift of that gear. model/control.py takes the gear of the filter's cycle count. The gear_change case passes with the fix.

### Gain registers that stop the loop
What failed: the ki shifts and kf registers stored any value. A ki shift of 7 stops the integrator, and only the Python model refused it. Around the logic bench's tt plant in the model, with every other gain at its reset value, a ki shift of 0 in gear 1 or of 0 to 2 in gear 2, a kf of 0 in gear 0 and a kf of 15, 16, 24 or 31 in gear 1 (the values tried there) also kept the loop from locking within 2,000 cycles or from holding lock at N = 16.
Cause: no range check on a written gain.
Fix: the register block clamps each field to the ranges of the logic guide's register map and sets a clamped-write status bit. The ranges are checked one field at a time only. Some combinations inside them still fail at tt (ki shifts 1, 2 and 3 with kf 1, 0 and 0 never lock), and no range was checked at ss_hot or ff_cold. The thresholds register took values that stop or delay lock as well. At tt in the model a run limit of 4 or less never locked, a run limit of 6 and a lock span of 0 each locked only at cycle 2186, and monitor thresholds of 0 and 1 did not stop lock. The register block now clamps the lock span to 1 to 15 and the run limit to 8 to 63 and sets the same bit. With every value of each field run at tt in the model, one field at a time, these are the values that locked within 2,000 cycles and held lock at N = 12 and 16. The monitor threshold never stopped lock and is not clamped.

### Pick-end ramps without their end tables
What failed: the blocks bench's model part ramps the model from both ends of the range pick, and two of the twelve ramps had no table to run on in the CI run's records of commit 56bcb5f. At ss_hot the N = 12 ramp from the pick's highest code needs range 0's grid at -40 C, and at ff_cold the N = 16 ramp from its lowest code needs range 2's grid at 125 C. Both records hold those ranges at their mids alone, so pick_ramp_slips, pick_ramp_unlocks and pick_coarse_high at ss_hot, and the first two and pick_coarse_low at ff_cold, read as not measured.
Cause: the DCO step measures grids at the end temperatures only for the ranges that the finder picks at the corner's own process, and the pick's ends lie at other process points.
Fix: the DCO step's tables at the end temperatures take the ranges that `pick_end_ranges` in model/corner.py gives from the rough mids, as well as the picked ones, which adds one grid of nine codes at ss_hot and at ff_cold. Whole blocks runs of both corners then ran all four ramps, with every other figure equal to the CI run's.

### Held TIE over the stretch row from the fine code's dither
What failed: in the model, on the tables of the CI run's blocks records at tt, ss_hot and ff_cold, the held lock's deterministic TIE spans 7.2 to 31.8 ps pp over sixteen lock fractions of the fine code, against the 15 ps stretch row. A final Ki of 1/64 with the present logic still reaches 17.4 ps and slips on a 0.5% reference step at ss_hot, twice at each N.
Cause: the sigma-delta dithers a fine unit of about 6.7 ps a reference cycle at the reference rate, and p waits a register, so the proportional path acts a cycle late and the error transfer peaks near 15 MHz. Gains alone cannot reach 15 ps.
Fix: in the model, the fine code's dither clocked from the prescaler and p driven from the detector's decision without the register. With a final Ki of 1/32 and the bank's own p step the held TIE is at most 6.6 ps, no reference step slips, and the peak of the error transfer falls from +12.8 to +3.9 dB (Loop model, Deterministic jitter study). The RTL and the schematic run do not have the change yet.

### Ten-cycle run moved by the gain clamps
What failed: in the CI run of commit c8a9d33 the ten-cycle run's TIE read 35.8, 25.7 and 28.4 ps at tt, ss_hot and ff_cold, against 21.5, 24.4 and 13.5 ps in the run of 56bcb5f, with no count error and no wrong sign at any corner.
Cause: the run's logic wrapper wrote kf 0 into every gear so that the run tracks with the final gains from its start in gear 0, and the register block now clamps a kf of 0 in gear 0 to 1.
Fix: the wrapper writes the tracking gains into gear 2 and both gear lengths as 0, so the run tracks in the last gear from its first update, and gears 0 and 1 keep words inside their ranges.

### Dither over the fastest prescaler rate
What failed: with the prescaler clock timed at the fastest rate the sequence visits, 8.3 GHz over 4 (480 ps), the fine dither's path from sync1 through the word's mux, the 6-bit add of the fraction, the carry into the base and the clamp to the bank took 838 ps at the slow corner before repair (floorplan, ideal clocks, no wires), and the flow's repair after the tree left -435 ps of slack. Mapping the adders from gates instead of the kit's full and half adders, with abc aimed at 480 ps or at 4000 ps, still gave 806 ps. At 833 ps, 1.2 times the prescaler at 4 GHz, the first landed RTL missed by 62.7 ps after the tree's repair (placement parasitics, slow corner), and the RTL that forms the taken and the kept word's codes side by side and selects by take missed by 38.2 ps. These runs are in /work/runs/l3_flow: the 480 ps runs used a stand-in for timbre_dither with the same steps before the RTL landed, and all stopped at the clock tree.
Cause: the path is about 20 gates deep with the mux first, at 20 to 58 ps a gate and 105 ps from the clock to the register's output with the kit's RVT cells at the slow corner.
Fix: the prescaler clock is timed at 833 ps, since the dither's registers change only near the target rate and in the measurement states their inputs equal their outputs, so they hold still at any rate (Logic through the OpenROAD flow, The prescaler clock's rate). The flow maps and repairs with the kit's LVT cells beside its RVT cells (ASAP7_USE_VT = RVT LVT), and the routed logic then meets the prescaler clock (Logic through the OpenROAD flow, Results).

### Port buffers on the path from early to p
What failed: with p driven from the detector's decision, the path from the port early to the port p took 90.3 ps at the slow corner after the tree's repair, against its 80 ps bound.
Cause: the flow buffers every port, and the input buffer at early and the output buffer at p took 65 ps of the 90.
Fix: the flow leaves the ports unbuffered (DONT_BUFFER_PORTS = 1), and the path then took 57.1 ps.

### Dither toggle cancelled on a restart from tracking
What failed: with the hand-over toggle flipping on every edge that changes the dither word, a restart from TRACK (a restart write, enable low, a change of N or mode, or a loss of lock with auto relock) changed the word on two edges in a row with the prescaler held, first by the last tracking update on the edge that leaves TRACK and then by the RESET load of {1, 16, 0}. timbre_dither saw no flip and kept the last tracking word, fraction and all, through the measurements. In the model with the linear oscillator of tests/test_rtl.py, 1341 measurement cycles after one restart ran at a fine code other than 16.
Cause: a toggle carries only the parity of the word's changes, and two changes while the prescaler is held cancel.
Fix: timbre_pi keeps the word and the toggle on the edge that leaves tracking (timbre_seq's leaving into timbre_pi's hold_word, Sequencer.leaving in the model), and the integrator updates on it as before. The prescaler is held from that edge, so the kept word costs nothing. test_restart_from_tracking_measures_at_fine_16 and the restarts of test_word_is_never_read_while_it_changes check it in the RTL against the model.

### Drift test ramp beyond the slew of Ki 1/32
What failed: test_drift_blocked_at_the_coarse_limits ramps the test's linear oscillator by 4e-5 a reference cycle towards coarse 0. With the final Ki of 1/32 the loop slips cycles and never reaches the coarse limit.
Cause: the integrator follows at most 1/32 of a fine code a cycle, about 2.5e-5 of that oscillator's frequency a cycle at coarse 0, where Ki 1/16 gave 4.9e-5.
Fix: none in the design. The case stays in the test as a listed miss beside a ramp of 2e-5 a cycle, which reaches the limit.

### Gain and threshold ranges no longer bracket lock
What failed: with the dither on the prescaler clock, direct p and Ki 1/32, model/system.py's closed loop around the logic bench's tt plant (tests/test_model_gains.py) no longer bears out the register clamps. A ki shift of 0 in gear 0 and a kf of 0 in gear 1 never lock at N = 12, a ki shift of 3 in gear 2 loses lock by the run rule at both N, and a kf of 15 in gear 1, a lock span of 0 and a run limit of 7, all outside the ranges, lock at N = 16.
Cause: the ranges were set with the reference-rate dither and a registered p, and the loop's dynamics changed with them. The cause of each case was not studied.
Fix: the ranges were set again on the new loop (Gain ranges after the prescaler dither). The threshold cases, a lock span of 0 and a run limit of 7, stay in the test as listed misses.

### Ten-cycle run started from a feedback edge of the preset's crossing
What failed: the first ten-cycle run with the dither on the prescaler clock (bench/transistor_run.py at tt, wires 2, codes 1 44 21) placed its first feedback edge 4,843 ps before the reference edge after the release, so the main run's reference would have moved by that much.
Cause: the dividers now run while hold_n is high in HOLD, so that the prescaler clocks the preset word across, and fb rose during that crossing. The pre-run took the first fb edge of the whole run.
Fix: the pre-run takes the first fb edge after the release edge, and tests/test_transistor_run.py checks it with an fb edge before the release. The run then found the first feedback edge 236.6 ps after its reference edge.

### Dither synchroniser with little time to resolve
What failed: with timbre_dither written step by step (take selects the word, then the fraction's add, the carry and the clamp), the path from sync1 to the fine code flop took 720 ps of a 1 ns prescaler period, in timbre_dither synthesised alone to the kit's RVT cells at the slow corner and timed in OpenSTA with no placement and no wires. That left sync1 about 235 ps to resolve at 1 GHz.
Cause: take sat at the head of the dither's longest path.
Fix: timbre_dither forms the next values of the taken word and of the kept one side by side and lets take choose between them last. The same synthesis gives 375 ps from sync1 and 581 ps on the block's longest path, for 215 generic cells against 153. The function is unchanged and the RTL tests check it against the model edge by edge.

### Logic bench cases on the prescaler dither, direct p and Ki 1/32
What failed: the first logic bench run of the new logic (`build/venv/bin/python bench/logic.py`) failed coarse_limits and clamped_gains. In coarse_limits the ramp to -40 C over 4,000 cycles lost lock right after the coarse step from 1 to 0, the sequence relocked and the coarse code left the limit. In clamped_gains the stored ki shifts (1, 1, 4) flagged lock 2,185 cycles after reset, over the case's 2,000.
Cause: the case's ramp (65 C in 16 us, 25 times the specification's rate) outruns the final gear's Ki of 1/32, and the phase error of 76 ps after the recentring gave a run of equal decisions over the lock rule's limit. At twice the length the model's loop keeps lock, with 21 ps of phase error at worst. The slow lock with a gear 1 ki shift of 1 is one more case of Gain and threshold ranges no longer bracket lock, whose ranges were set on the earlier logic: the model's closed loop, reset as the bench resets it, flags lock at the same edge as the RTL, and at other DCO phases at reset 1,742 and 2,063 cycles after it.
Fix: coarse_limits ramps over 8,000 cycles, 12 to 19 times the specification's rate, and passes. clamped_gains passed once the ranges were set again (Gain ranges after the prescaler dither).

### Held-lock TIE of the settling run taken over the last gear's first cycles
What failed: the loop bench at tt, wires 2, with the dither on the prescaler clock, direct p and Ki 1/32 (`build/venv/bin/python bench/loop.py --corner tt --wires 2 --processes 2`) read settle_tie_pp_ps 23.48 ps at N = 12, against the stretch row's 15 ps, where N = 16 read 5.55 ps.
Cause: the TIE runs from cycle 200, the first of the last gear, to the run's early stop at cycle 315. In the 20 to 30 cycles after the change from gear 1 (Ki 1/8, kf 1) to gear 2 (Ki 1/32, kf 0) the N = 12 run's phase error wandered 22 ps peak to peak, with 19 late decisions in a row and then 12 early ones, while the integrator's integer part sat at 15 for 9 cycles and then at 16 for 21. Why the wander after the change lasts that long was not studied. Taken from cycle 220 the same run reads 8.17 ps, and from cycle 230 6.61 ps. The model's study takes its held TIE from cycle 1,000, long after the change.
At ss_hot the bench without the ten-cycle run read 14.66 ps at N = 12 and 9.01 ps at N = 16 from cycle 200, and 7.40 and 4.81 ps from cycle 210.
Fix: the bench's TIE definition stays as it is. Gear 1 changed (Phase wander at the last gear), which removed the slow wander but leaves the row missed at tt.

### Gain ranges after the prescaler dither
What failed: with the fine code's dither on the prescaler clock, p following the decision with no register and Ki 1/32, the gain registers still accepted values the loop does not lock with. In model/system.py's closed loop on the logic bench's tt record a ki shift of 0 in gear 0 and a kf of 0 in gear 1 never locked at N = 12 and a ki shift of 3 in gear 2 lost lock at both N. The logic bench's clamped_gains case failed, since the stored ki shifts (1, 1, 4) locked 2,185 cycles after reset, over its 2,000.
Cause: the ranges were set on the reference-rate dither with a registered p, and on the logic bench's record alone. With the new loop the largest integral step of each gear and both ends of gear 0's and gear 1's kf keep the loop from locking or holding lock on one record or more. Why each value fails was not studied.
Fix: each value of each field ran from reset in the model, the other gains at reset, on the logic bench's record and the tt, ss_hot and ff_cold blocks records of the CI run of commit 8665b34, at N = 12 and 16 and five DCO phases at reset, with lock by cycle 2,000 and no loss for 600 cycles after it. The ranges narrowed to the contiguous passing values around the reset values, ki shifts 1 to 6, 2 to 6 and 4 to 6 and kf 2 to 14, 1 to 13 and 0 to 31, in model/control.py and timbre_regs. The logic bench (`build/venv/bin/python bench/logic.py`) then read 0 failures of 16 cases, with every stored word of clamped_gains locking 1,545 cycles after reset. Loop control logic, Registers, has the ranges and the failing values.

### Phase wander at the last gear
What failed: in the loop bench's settling run at tt, wires 2, N = 12, the phase error wandered 22 ps peak to peak in the first 20 to 30 cycles of gear 2, after the lock flag had risen at cycle 194, and set settle_tie_pp_ps to 23.48 ps against the stretch row's 15 ps (Held-lock TIE of the settling run taken over the last gear's first cycles).
Cause: gear 1's integral step of 1/8 code. model/loop.py's simulate, run on that settling run's fitted oscillator, codes and start (bench/loop.py, model_parameters), shows the same wander, 25.4 ps peak to peak over 400 cycles from cycle 200 and 7.3 ps from cycle 220, where the run read 22.9 and 8.0 ps of phase error. On that oscillator a fine code moves the phase 6.75 ps a reference cycle and p 1.96 ps. In gear 1 the integrator swings from 15.75 to 16.38 codes about its held 16.01, and at the change it stood at 16.25, 0.24 codes or 1.6 ps a cycle fast, with the phase error at -14.3 ps. p's step barely covers that error, and Ki 1/32 removes it at 1/32 code (0.21 ps a cycle) a cycle, so the integrator takes 8 cycles to reach the held value and overshoots to 15.75 before the phase turns. The decisions run 17 and then 13 the same way, 30 cycles in all.
Fix: gear 1 takes Ki 1/16 (ki shift 4) for 200 cycles, and gear 0 and gear 2 are unchanged. Its integrator swings from 15.88 to 16.19 codes and meets gear 2 0.12 codes from the held value. The closed loop of model/system.py, from reset on the tt, ss_hot and ff_cold blocks records of the CI run of commit 8665b34, at N = 12 and 16 and ten DCO phases at reset, gives the figures below.

| Figure (model, 60 runs) | Ki 1/8 for 100 cycles | Ki 1/16 for 200 cycles |
|---|---|---|
| Phase error from gear 2's first cycle for 400 cycles, worst (ps pp) | 31.9 | 23.2 |
| The same, mean of the runs (ps pp) | 16.4 | 15.5 |
| The same from gear 2's 30th cycle, worst (ps pp) | 13.4 | 5.2 |
| Reset to lock, worst (cycles) | 1740 | 1676 |

The deterministic jitter study's held TIE and 0.5% steps, run with model/study.py's held_tie and step_slips on the new gains, and the tracking bandwidth of model/bandwidth.py hardly move, since gear 2 is unchanged: a worst held TIE of 6.35 ps against 6.34 ps at tt, no slip, and 13.4 MHz at most. Every value inside the gain registers' ranges still locks on the logic bench's record and the three blocks records at both N and five DCO phases, with the other gains at the new reset values (Loop control logic, Registers). Ki 1/32 in gear 1 gave a lower mean, 13.2 ps, but kept a kf of 13 or 14 in gear 0 and of 11 to 13 in gear 1 from locking in some runs.
The fix removes the slow wander but not the TIE that the first cycles of gear 2 inherit. Gear 1's kf of 1, the lowest its register takes, keeps a limit cycle of 22 to 33 ps peak to peak, and gear 2 starts wherever that cycle left the phase. With the new gains the loop bench without its ten-cycle run (`build/venv/bin/python bench/loop.py --corner CORNER --wires 2 --processes 2 --skip transistor`) read the settling figures below, each the worse of N = 12 and 16 but the TIE given at both.

| Figure (settling run, wires 2) | tt | ss_hot | ff_cold |
|---|---|---|---|
| settle_cycles | 108 | 107 | 112 |
| settle_tie_pp_ps at N = 12, N = 16 | 5.56, 21.07 | 12.26, 5.83 | 8.56, 6.69 |
| settle_lock_flag_cycles | 194 | 194 | 194 |

Before the change the same runs read 23.48 and 5.55 ps at tt and 14.66 and 9.01 ps at ss_hot. At tt and N = 16 the change came at -15.7 ps, on the way to the limit cycle's low end, and the phase reached -23.6 ps before p brought it back over 12 cycles. No gear schedule or gain inside the register ranges keeps every start under 15 ps, so the stretch row stays missed at tt.

### Deterministic TIE stretch rows after the prescaler dither
What failed: with the fine dither on the prescaler clock, p straight from the detector and Ki 1/32, both 15 ps stretch rows are still missed at tt. The table gives the logic before the change and the two attempts of this step, each from loop bench runs at wires 2 on the schematic.

| Attempt | tran_tie_pp_ps, tt, ss_hot, ff_cold | settle_tie_pp_ps, tt, ss_hot, ff_cold |
|---|---|---|
| Logic before the change (CI run of 8665b34) | 21.50, 24.39, 13.46 | 27.97, 21.14, 22.65 |
| Prescaler dither, direct p, Ki 1/32, gears as before | 18.69, 23.88, 5.55 | 23.48, 14.66, not run |
| The same with gear 1 at Ki 1/16 for 200 cycles | not run | 21.07, 12.26, 8.56 |

Cause: the ten-cycle run judges ten cycles from a release at codes the finder solved, so its TIE holds the start's frequency error, which p alone corrects at 1.96 ps a cycle. The settling run's TIE starts at the first cycle of the last gear and holds whatever phase gear 1's limit cycle of 22 to 33 ps left there (Phase wander at the last gear). The model's held TIE over every lock fraction, from cycle 1,000, is 6.35 ps at worst.
Fix: none yet. A kf below one fine code in gear 1, or a change to the last gear on the first change of the decision's sign, would start the last gear nearer zero phase error. Neither is built.


### Clock lag deck after the cut of the detector's loads
What failed: with early and early_b loaded by the kit cells' input stages, `build/venv/bin/python bench/settle.py --tree --corner tt --wires 2` stopped with ngspice's ".ic syntax error" on bench/decks/settle_tree.sp.
Cause: the deck's `.ic` lines still named the whole flop's master, slave and output nodes, which the input stage no longer has. ngspice warns on one missing node and fails on several.
Fix: settle_tree.sp and settle_loop.sp set only the input stage's master node (xearly_load.mh and xearly_b_load.mh), and tests/test_settle.py checks the settling deck's line. The deck then read 76.92 and 75.72 ps at tt.
## Measured delays and agreement

### Model refused the measured hand-over
What failed: once the blocks bench measured every delay, the model refused all three corner records, because the hand-over (146.5, 228.2 and 104.9 ps at tt, ss_hot and ff_cold) came after the p delay (121.2, 167.3 and 97.8 ps), and `Delays` required the opposite. The blocks bench then printed no model row. Cause: the closed loop clocked all of an update's prescaler counts up to the next edge's hand-over before it sampled that edge, so a count between the p time and the hand-over would have needed a p not yet formed. The rule was the model's order, not the circuit's. Fix: the closed loop and model/loop.py clock an update's counts up to the next sample, sample and set p, then clock the rest up to the hand-over (Loop model, Timing of the codes). Records of the old order are reproduced where it was valid (tests/test_model_order.py).

### Fine code queued behind a later p
What failed: model/loop.py's `simulate` stopped with "DCO codes must change in time order" for dither delays of 250 ps and more, so the bandwidth step could not take the measured 302 ps at tt. Cause: `Codes.set_p` applied every queued change when no p was pending, fine codes due after the new p among them, and the next p then landed before a change already applied. Fix: it applies only a p still on its way, and a test runs the measured tt delays.

### Code step timed by straight interpolation
What failed: the first code step runs (bench/code_delay.py) read the p bank's delay 20 to 29 ps off between two instants of the same step. Cause: the ring's edges were placed by straight interpolation between two time points, whose error on a 250 ps period moves the fitted phase lines by a few ps, and the p bank's period change is small enough that this shows as tens of ps of delay. Fix: each edge is placed by a cubic through the four time points around it.

### Code step under a loose Newton tolerance
What failed: with the DCO sweeps' reltol of 1e-2 the p bank's delay read 35 ps off, for 7% less CPU. Cause: the tolerance moves each edge by more than the p step's phase change over a few periods. Fix: the code step keeps ngspice's default tolerance.

### Step run paced over the whole cycle
What failed: with the settling deck carrying the kit cells, the step run took 923 CPU s at tt, four times its lock's share. Cause: one pace window after the step, wide enough for the largest phase error (+/-1234 ps about both reference edges), put a breakpoint every 4 ps over nearly the whole cycle. Fix: from the step on, the run paces the usual window and 250 ps each side of the model's phase error of each cycle, which gave the same step_mismatch_pct (0.274% at tt) in 476 CPU s on the same deck.

### Model's delays left on the old wrapper's timing
What failed: after the settling deck lost its ideal parts, bench/loop.py still handed the model the wrapper's p delay as a delay from the reference edge, and took the hand-over and code delay from the old 300 ps logic clock, where p now follows early's own crossing and the logic clock lags by the tree stand-in's 78 ps at tt. Cause: the model's delays were written for the wrapper that took p retroactively from a fixed time. Fix: model_delays adds the run's measured delay from ref_clk to early to the p delay, takes the tree's lag at the corner, and rounds each change to the DCO edge at which the wrapper applies it (Agreement with the model).
