# Analog top level

timbre_analog joins every analog block of timbre-rx in one subcircuit, analog/timbre_analog.sp. The reference enters ref_buf, whose output ref_clk clocks the detector and the logic. The DCO ring's node 0 feeds the dividers through a tap buffer, and the divider output fb returns to the detector, which samples it on each rising ref_clk edge. Each of the eight ring nodes also drives a phase buffer and its four sampler loads. The logic sits outside the subcircuit and reaches it only through the code, control and detector ports.

You include the file in a deck after dco.sp, since dco is a level above its stages and is not a leaf cell:

```
.include cells.spice
.include ../../analog/dco.sp
.include ../../analog/timbre_analog.sp
```

The top is never listed as a cell in signoff/timbre.toml, because a listed parent would hide its children.

## Ports

Buses are separate ports, LSB first, and the supplies come last. The divider outputs fb, quarter and g0 .. g3 sit together, quarter between the divider it feeds and the count it clocks.

| Port | Direction | Function |
|---|---|---|
| ref_in | input | 250 MHz reference from the pad |
| en | input | DCO and bias enable, active high. Hold it low until vdd has settled, and raise it before the logic leaves reset |
| r0, r1 | input | DCO range, 3 is fastest |
| c0 .. c5 | input | coarse code, 63 is fastest |
| f0 .. f30 | input | fine thermometer, more ones is faster |
| p | input | proportional element, 1 speeds the DCO up |
| sel | input | div34 mode, 1 divides by 4 (N = 16), 0 by 3 (N = 12) |
| hold_n | input | holds the prescaler and div34 while low |
| ref_clk | output | buffered reference, clock of the detector and the logic |
| early, early_b | output | detector decision, early = 1 when fb was already high at the ref_clk edge |
| fb | output | divider output, 50% duty |
| quarter | output | prescaler output, the DCO over 4, which clocks the logic's fine dither |
| g0 .. g3 | output | Gray count of the prescaler output, for the frequency finder |
| ph0 .. ph7 | output | sampler clocks, 45 degrees apart, ph0 from ring node 0 |
| vdd, vss | supply | 0.7 V nominal |

## Connections

| Block | Instances | Input | Output and load |
|---|---|---|---|
| ref_buf | 1 | ref_in | ref_clk |
| bbpd | 1 | clk = ref_clk, d = fb | q = early, qb = early_b |
| bank_bias | 1 | en | vhi, vlo to the DCO's proportional element |
| dco | 1 | en, r, c, f, p, vhi, vlo | ring nodes n0 .. n7 |
| tap_buf | 8 | n0 .. n7 | n0's output (tap) clocks the prescaler, the other seven are dummies that give every ring node the same load |
| prescaler | 1 | tap, hold_n | quarter, to div34 and count_fe |
| div34 | 1 | quarter, sel, hold_n | fb |
| count_fe | 1 | quarter | g0 .. g3 |
| phase_buf | 8 | n0 .. n7 | ph0 .. ph7 |
| sampler_load | 32 | ph0 .. ph7, four on each | none |
| complement latch | 4 | ph(k) and ph(k+4) | ties each phase to its complement |

The taps, phase buffers, sampler loads and complement latches form the phase section, the subcircuit phases in analog/phases.sp, which the top places once and the phases bench runs as it is (phase section guide).

Every net of the top carries one wire capacitor {cwire}, ports included, so a bench adds none on them. The ring nodes carry theirs inside dco_stage.

## Device count

| Block | Devices each | Instances | Devices |
|---|---|---|---|
| dco (4 dco_stage and decoder) | 504 | 1 | 504 |
| sampler_load | 5 | 32 | 160 |
| count_fe | 118 | 1 | 118 |
| div34 | 52 | 1 | 52 |
| tap_buf | 4 | 8 | 32 |
| phase_buf | 4 | 8 | 32 |
| prescaler | 26 | 1 | 26 |
| bbpd | 20 | 1 | 20 |
| ref_buf | 4 | 1 | 4 |
| bank_bias | 1 | 1 | 1 |
| complement latch | 4 | 4 | 16 |
| timbre_analog | | | 965 |

bench/transistor_run.py counts the devices again from the cells it runs and prints the total as tran_devices.

## Ten cycles on transistors

bench/transistor_run.py runs the whole top on transistors for ten reference cycles at N = 16, started in lock, with the whole control logic (rtl/timbre_ctrl.sv) in Icarus inside ngspice's d_cosim. No behavioural block stands in the loop. The logic reads the detector's decision and count_fe's Gray count from the transistor top every cycle, as on the chip. The deck is bench/decks/tran_cycles.sp, and the script writes its stimulus, compiles the logic and reads the waveforms back. You run it at one corner with

```
build/venv/bin/python bench/transistor_run.py --corner tt --wires 2
```

Unless you pass them with `--codes RANGE COARSE FINE` and `--detector OFFSET_PS WINDOW_PS`, it measures the detector's offset and resolve window on the detector bench and takes the 4.0 GHz codes from the finder logic. The range and coarse code come from rtl/timbre_finder.sv on gate counts of the DCO bench's frequencies (bench/finder_codes.py, described in the loop bench guide), and the fine code is interpolated between two measured fine codes at that coarse code. The loop bench calls `run(folder, corner_name, codes, detector)` with the figures it has already measured. The script reports its progress on stderr, prints each figure as `name = value` and keeps its files in build/transistor_run/CORNER/.

### Bench

| Item | Setup |
|---|---|
| Reference | PWL source with 20 ps edges behind 50 ohm into ref_in |
| Logic outputs | dac_bridge with 10 ps edges into one INVx1-sized inverter per code and control line, so no ideal source drives a port of the top |
| Logic inputs | ref_clk loads four two-fin clock pins and quarter one more, and early, early_b and g0 .. g3 each load a one-fin data pin, as on the detector bench. The bridges read one reference clock pin, the prescaler's clock pin, the early pin and the four count pins, so every bridge into the logic sees a cell's input devices. |
| Logic registers | written by the wrapper through timbre_ctrl's register port, one word a cycle from the first edge after reset: control (manual = 1, n16 = 1), manual codes, ki shifts and kf |
| Enable | a PWL register bit through the same output inverter, raised at 60 ps |
| Supplies | the top on its own source, whose current gives the power, and the logic's cells on a second source |
| Solver | trap, KLU, step limit 3 ps (1.8 ps on the ff process), 100 Mohm shunt on every node, ring nodes started in the held state |

The logic runs in the last gear from its first update with the tracking gains (Ki = 1/32, kf = 0), since the loop is taken as already locked. The wrapper writes both gear lengths as 0 and kf 2 into gears 0 and 1, which those lengths never use, because the register block clamps a kf of 0 in gear 0 to 2.

### Start in lock

The logic is clocked every 150 ps until the release, except for one 2.5 ns cycle in which the preset crosses to the prescaler domain, which saves about 52 ns of transistor time in each of the two runs, and every later reference cycle is 4 ns long. hold_n follows its clock edge by 26 ps at tt (wires 2), and the check on the release allows half a fast cycle. The release edge comes from a short Icarus run of the same logic. It is the 14th edge, the last of three rises of hold_n. The first edge after reset starts the finder's first measurement, so hold_n rises for one cycle at edge 4, before the manual mode restarts the sequence. HOLD then raises hold_n on edge 6 with the manual codes and holds the dividers from edge 8, and the preset word toggles across on edge 7 (the loop bench guide, The ten-cycle run's prescaler clock). A pre-run on transistors then finds where the first rising fb edge lands after the release, and the main run moves every later reference edge by that amount, so the first feedback edge meets its reference edge. The cycle after the release is a full reference period, so the dividers count N DCO periods as they do in the chip.

The loop bench guide gives the CPU time of the pre-run and the ten cycles at tt, wires 2, before and after the fast cycles went from 500 ps to 150 ps (section CPU time at tt, wires 2).

### Figures

Reference edges 1 to 10 after the release are judged, with the feedback edges nearest edges 1 to 11.

| Figure | Meaning |
|---|---|
| tran_count_errors | cycles whose count of rising tap edges (the prescaler clock) between consecutive fb edges differs from 16 |
| tran_wrong_sign | decisions whose p, read 150 ps after the next reference edge, has the wrong sign for a phase error (fb minus ref_clk at the bbpd pins) larger than the detector's offset plus resolve window |
| tran_power_mw | mean supply power of the analog top over the ten cycles, logic not included |
| tran_tie_pp_ps | peak-to-peak TIE of ph0's rising edges against a grid of the reference period over 16, phase fitted by least squares |
| tran_first_phase_ps, tran_phase_min_ps, tran_phase_max_ps | phase error at the first judged edge, and its extremes |
| tran_counter_errors | counter cycles in which timbre_ctrl's count_step differs from the prescaler edges counted on the waveform (see below) |
| tran_counter_cycles | counter cycles judged |
| tran_counter_missed, tran_counter_close | prescaler edges that moved no count bit, and Gray steps that reached the logic within one time step of a sampling instant |
| tran_devices | transistors in the analog top |
| tran_cpu_s | CPU time of the run, code search and pre-run included. Inside the loop bench it also counts any settling run that ends meanwhile |

p = 1 speeds the DCO up, so it is the right correction when fb arrives late. The p read after edge k + 1 carries the decision of edge k, because the logic samples early on the falling edge and acts on the next rising edge.

### Counter check

The logic samples g on each rising edge of its clock pin. A prescaler rising edge (the quarter net in the top) reaches the logic when the first count bit moves at the count pins after it, and an edge that moves no bit is placed one median delay after it, so it still counts. For each interval between two sampling instants the bench counts the prescaler edges that reached the logic, and compares the count with the count_step that timbre_ctrl shows two edges after the interval's end (the two-flop synchroniser, then the registered difference of timbre_counter). The wrapper logs count_step 10 ps after every edge into tran_steps.txt.

Intervals are judged from four cycles before the release, while the dividers are held and the count is 0, to the last interval whose count_step the run logs. A count of the wrong cycle therefore shows at the release. Each bridge turns a crossing into an event up to one time step late, so a prescaler edge that reaches the logic within one time step of a sampling instant may count on either side. The run reports how many did.

In lock the Gray step that follows the feedback edge reaches the count pins a few ps after the logic's clock pin, because count_fe and div34 are clocked by the same prescaler edge with similar delays. The synchroniser's first flop samples a bit that is changing, and the Gray code keeps either outcome a right count.

## Results

### With the counter at tt

Schematic, the ten-cycle run inside the loop bench's `signoff sim signoff/timbre.toml loop --corner tt`, at the finder logic's range 1 and coarse 44 with fine 20 (the lock code 20.15 rounded), detector offset 2.31 ps and resolve window 0 ps from the detector bench at tt. The pre-run took 83 s and the ten cycles 413 s of ngspice time.

| Figure | Value |
|---|---|
| tran_count_errors | 0 (every count 16) |
| tran_wrong_sign | 0 |
| tran_power_mw | 1.023 |
| tran_tie_pp_ps | 21.26 |
| first phase error, phase error range (ps) | -0.02, -0.02 to 22.0 |
| tran_counter_errors | 0 |
| tran_counter_cycles | 13 |
| Prescaler edges a cycle on the waveform, from four cycles before the release | 0 0 0 0 5 3 4 4 4 4 4 4 4 |
| count_step in the same cycles | 0 0 0 0 5 3 4 4 4 4 4 4 4 |
| count_fe delay, prescaler edge to the first count pin crossing (ps) | 34.5 to 42.8 |
| Gray step after each feedback edge, arrival after the logic's clock pin crossing (ps) | 2.8 to 13.1 |
| Arrivals within one 3 ps time step of a sampling instant | 1 |

The first cycle after the release counts 5. Its first Gray step reaches the logic 184 ps after the release edge, the cycle is 4,193.5 ps long because the run moves every later reference edge by the start shift, and its fifth step arrives 10 ps before the next sampling instant. A cycle later the Gray steps come 13 ps later against the logic's clock, the matching step arrives 3 ps after the sampling instant, and that cycle counts 3. From then on one Gray step a cycle arrives 3 to 13 ps after the logic samples, and every cycle counts 4.

### Earlier runs

Schematic, bench/transistor_run.py, one run at each corner, before the logic read count_fe. The detector offsets are those of the detector bench at the same corner (resolve window 0 ps at each), and the codes came from the DCO bench through a Python copy of the finder's procedure, run by the script itself except at ss_hot and ff_cold where the same procedure's codes from an earlier attempt were passed in. The tt run had a 1 Gohm node shunt, the others 100 Mohm. ff_cold ran at a 1.8 ps step limit.

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| range, coarse, fine | 1, 44, 20 | 2, 42, 19 | 1, 32, 19 | 2, 27, 18 |
| tran_count_errors | 0 | 0 | 0 | 0 |
| tran_wrong_sign | 0 | 0 | 0 | 0 |
| tran_power_mw | 1.02 | 0.84 | 1.60 | 0.92 |
| tran_tie_pp_ps | 20.6 | 19.1 | 12.7 | 11.7 |
| first phase error (ps) | -0.6 | -0.3 | -0.5 | -0.5 |
| phase error range (ps) | -0.6 to 20.8 | -0.3 to 19.5 | -5.3 to 7.8 | -0.5 to 12.1 |
| tran_cpu_s | 986 | 756 | 1035 | 866 |

Every count was 16. In each run fb came 0.3 to 0.6 ps early at the first judged edge. That decision stepped the integrator just below its preset, so the fine code fell by one and p stayed 0 for a cycle. fb then came 7 to 10 ps late and p was 1, the right sign. At tt, ss_hot and ss_cold the phase error settled near 10 to 20 ps with p = 1 to the end. At ff_cold it crossed zero after six cycles and p turned to 0 with it. The TIE therefore shows the preset's residual rather than the lock's dither, and the specification's 15 ps stretch row is better judged on the settling run's held lock.

ff_hot_low did not finish. Its pre-run passed at a 2 ps step limit, and its main run stopped with a too-small timestep where the reference source's falling ramp starts, four cycles after the release. ff_cold stopped the same way at 2 ps and passed at 1.8 ps, which is now the limit on the ff process. ff_hot_low has not been run at 1.8 ps.

The runs take 12 to 17 CPU minutes a corner, over the 10 minutes planned. About 15% of that is the pre-run and 10% the code search when it runs. Each step costs about 43 ms at 4.5 Newton iterations, with 1,063 devices in the deck.
