# timbre-rx

timbre-rx is the shared receive clock of a four-lane 12 or 16 Gb/s serial receiver on ASAP7. It is an all-digital bang-bang PLL that multiplies a 250 MHz reference by N = 12 or 16 to 3.0 or 4.0 GHz and drives eight phases, 45 degrees apart, into the quarter-rate data and edge samplers. At start-up a frequency finder counts DCO periods, picks one of four ranges and solves the coarse code by linear interpolation in the reciprocal of the count, so the bang-bang loop only has to acquire inside its fine range. The analog blocks are hand-written ngspice subcircuits on the ASAP7 FinFET models, and the control logic is synthesisable SystemVerilog on ASAP7 cells.

```
ref_in ─► ref_buf ─┬──────────────► bbpd ──── early ─────┐
                   │                 ▲ fb                 │   timbre_ctrl (SystemVerilog, ref_clk)
                   │  hold_n ─► div34 ◄─ prescaler ◄─ tap_buf    seq, counter, finder, pi filter,
                   │           (÷3/4)    (÷4)  │        ▲  │    drift, lockdet, monitor, regs
                   │                           ▼        │  │       │ r c f p hold_n sel
                   │                 count_fe ─ g ──────┼──┘       ▼
                   │                                    │      bank_bias ─► vhi vlo
                   │                                    │  │       ▼
                   │                              n0 ◄──┴── dco: 4-stage pseudo-differential ring
                   │                                         with range, coarse, fine and p banks
                   └── ref_clk to the logic          n0..n7 ─► phase_buf ×8 ─► ph0..ph7 ─► sampler_load ×4 each
                                                                               (ph k latched to ph k+4)
```

## Results

Each figure below comes from the CI run of this tree (`.ci/run` on a clean clone of commit 90d7000, which runs `signoff run -j 17 signoff/timbre.toml` with the layout stand-in's doubled wire loads) and names its source: the schematic (transistor netlists in ngspice), the model (model/, edge by edge on the corner's transistor tables), the model with the logic, or the routed logic (the OpenROAD flow's layout with its extracted parasitics). The datasheet (doc/datasheet.md) has every figure at every corner.

| Figure | tt | ss_hot | ff_cold | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| Lowest and highest DCO frequency (GHz) | 1.70, 10.81 | 1.37, 7.86 | 1.97, 14.46 | 2.8, 4.3 | blocks | schematic |
| Worst band overlap at the carries (MHz) | 40.2 | 29.8 | 51.4 | 0 | blocks | schematic |
| Worst overlap of adjacent ranges (MHz) | 2360 | 1480 | 3643 | 0 | blocks | schematic |
| Finder error at its solved codes (coarse steps) | 0.130 | 0.150 | 0.065 | 1 | blocks | model, DCO measured at those codes |
| Finder error on the codes the finder bench measures and solves (coarse steps) | 0.130 | 0.147 | 0.064 | 1, project row | finder | model, DCO measured at those codes |
| Reset to lock, N = 12 and 16 (cycles) | 1548 | 1548 | 1548 | 2000 | blocks | model, delays measured on transistors at the corner |
| Slips and losses of lock in 1 ms ramps between -40 and 125 C | 0, 0 | 0, 0 | 0, 0 | 0, 0 | blocks | model |
| Tracking bandwidth at 5 ps peak modulation (MHz) | 13.38 | 12.15 | 12.89 | 25 | blocks | model |
| Monitor latency after a 2% step (cycles) | 101 | 101 | 101 | 128 | blocks | model with logic |
| Monitor alarms in lock and through the ramps | 0 | 0 | 0 | 0 | blocks | model with logic |
| Slips and losses of lock in the ramps from both ends of the range pick | 0, 0 | 0, 0 | 0, 0 | 0, 0, project rows | blocks | model, scaled tables |
| Coarse codes reached from the pick's ends, highest and lowest | 56, 9 | 58, 7 | 53, 12 | 62 and 1, project rows | blocks | model, scaled tables |
| Random jitter, 10 kHz to 125 MHz, N = 16 (ps rms) | 0.47 | 0.64 | 0.36 | 5 | blocks | estimate from ISF and .noise, schematic and model |
| Worst adjacent phase spacing error, 30 seeds (ps) | 6.77 | 7.22 | 6.68 | 4 (2.5 stretch) | phases | schematic |
| Phase spacing error with no mismatch (ps) | 0.01 | 0.10 | 0.04 | 0.5, project row | phases_nominal | schematic |
| Settling from the finder's codes, 0.4% and 100 ps off (cycles) | 108 | 249 | 106 | 700 | loop, settling run | schematic detector into the logic's input cells, fitted oscillator |
| Wrong divider counts and wrong-sign corrections in ten cycles | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop, ten-cycle transistor run | schematic |
| Counter cycles that miscount count_fe, of 13 | 0 | 0 | 0 | 0 | loop, ten-cycle transistor run | schematic |
| Supply power at 4 GHz, analog top (mW) | 1.16 | 0.97 | 1.76 | 24 at tt, with the logic | loop, ten-cycle transistor run | schematic |
| Power of the logic with the PLL at 4 GHz (mW) | 0.42 | | | 24 at tt, with the analog top | flow, typical library | routed logic, activity of the logic simulated in lock |
| Deterministic TIE in held lock (ps pp) | 14.6 | 14.2 | 16.9 | 15, stretch | loop, settling run | schematic detector into the logic's input cells, fitted oscillator |
| Model against the settling run on a 0.5% reference step (%) | 0.27 | 0.23 | 0.005 | 20 | loop, step run | model from the run's logged state, against schematic detector and fitted oscillator |
| Deterministic TIE in ten cycles (ps pp) | 18.7 | 23.9 | 5.6 | 15, stretch | loop, ten-cycle transistor run | schematic |
| Failed cases of 16 | 0 | | | 0 | logic | logic around the model |
| Worst setup and hold slack, slow and fast corners with a 5% derate (ns) | 0.025, 0.019 | | | 0, 0 | flow | routed logic |
| Router violations | 0 | | | 0 | flow | routed logic |
| Logic cells and core area (um2) | 4450, 1276 | | | none | flow | routed logic |

The analog top's power comes from the transistor run and the logic's from the flow's power report on the routed layout, so together they take 1.58 mW of the 24 mW at tt. The TIE figures come from runs without device noise, so they are deterministic TIE and never random jitter. The spacing stretch row is missed at every corner, the held-lock TIE at ff_cold and the ten-cycle TIE at tt and ss_hot (doc/failures.md, Deterministic TIE stretch rows after the prescaler dither, and Held-lock TIE at ff_cold over the stretch row on the deck without ideal parts). Phase spacing misses the specification's 4 ps at every corner after three recorded attempts (doc/failures.md), and the ring's own stage mismatch sets it. The random jitter is an estimate from the ring's impulse sensitivity and device noise, not a noisy transient. The model runs on delays that the blocks bench measures on transistors at the corner, with the logic's share from the routed flow (doc/model.md, Timing of the codes). The settling run has no ideal part between the detector and the logic, and the step run starts the model from the run's logged state one cycle before the step (doc/loop.md, Agreement with the model). Phase spacing and every part not built yet are listed in signoff/pending, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the project's benches at the typical, slow and fast corners and holds every figure to the specification's limits, which are kept unchanged in signoff/timbre.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row not met yet and every part not built yet. Each planted fault under tests/faults is a patch that sign-off applies to a copy of the project, and it must turn a met row into a missed one: fault_logic drops the lock detector's window-count rule and fails a logic bench case, fault_circuit_model gives a coarse bit of the DCO the wrong weight and moves the model's finder row of the short finder bench (finder_short), fault_circuit takes one phase buffer's input from the wrong ring node, and fault_layout gives one phase line a long route that the others lack. The last two move the spacing with no mismatch, which the short phases_nominal bench measures. No fault reruns the blocks or the loop bench.

## Set-up and running

You need the tools of the machine (ngspice 45 with XSPICE and OSDI, Icarus Verilog, Verilator, Yosys, OpenROAD with its stock flow under $FLOW_HOME, KLayout, the ASAP7 kit under $PDK_ROOT) and a Python 3 with venv. The Makefile builds a virtual environment in build/venv with the packages in requirements.txt.

| Command | What it does |
|---|---|
| `make blocks` | Builds the environment and the logic, then runs the blocks bench at the typical corner through `signoff sim` |
| `signoff sim signoff/timbre.toml phases --corner tt` | Runs the phases bench (30 mismatch seeds) at the typical corner |
| `signoff sim signoff/timbre.toml phases_nominal --corner tt` | Runs the phase section with no mismatch at the typical corner |
| `make loop` | Builds the environment and the logic, then runs the loop bench at the typical corner through `signoff sim` |
| `make finder` | Builds the environment and the logic, then runs the short finder bench at the typical corner through `signoff sim` |
| `make logic` | Builds the environment and the logic, then runs the logic bench through `signoff sim` |
| `make flow` | Builds the environment and the logic, then runs the flow bench through `signoff sim`: the logic through the OpenROAD flow, its timing at both corners and its power |
| `flow/run.sh build/flow_mine` | Runs the OpenROAD flow by hand, RTL to final GDS, in build/flow_mine (doc/flow.md has the other targets) |
| `make test` | Builds the environment and the logic, then runs every unit test with pytest |
| `make signoff` | Runs `signoff run -j 17 signoff/timbre.toml`, every bench at every corner, with a slot for every job as CI gives it |
| `make margins-schematic`, `make margins-layout`, `make margins` | Run the specification's rows at wires 1 and at the locked wires 2, then write the datasheet's margin table from both runs |
| `make tables` | Regenerates the device and delay tables in doc/tables |
| `make plots` | Regenerates the committed plots in doc/plots |

CI runs `.ci/run`, which installs its packages, builds, runs `make test` beside sign-off and then prints the tests' log, and runs `signoff run` on each configuration in signoff/. The last whole CI run (`.ci/run` on a clean clone of commit 41640a2 with an empty HOME, 8 cores) passed 980 tests with 9 listed misses, met every row that is not in signoff/pending, caught all four faults and ended SIGNOFF OPEN after 3339 s (55.6 minutes) of wall time, over the architecture's 45 minutes, so that budget stands in signoff/pending. The specification check took 3110 s and the faults 195 s, and the tests ran beside the specification check in 465 s. Its one change from commit 8a983ff is in the documents, and the rows compared with the run of 90d7000 (DCO range, finder, random jitter, bandwidth and both TIE rows) read the same at the datasheet's precision. The whole CI run of 8a983ff took 1620 s (27.0 minutes) and that of 90d7000 1840 s (30.7 minutes). The run of 41640a2 took longer because every bench took 1.5 to 2.0 times the CPU of the run of 90d7000 on this slower machine (24,194 CPU s in all against 13,022). The run of 90d7000 had in turn fallen from the 2717 s of the run of 10b8bc5 mostly because its machine ran the benches faster: the phases bench, whose code did not change, took 1897 CPU s over its three corners against 3570, and the flow 799 against 1539. The loop bench did more work (the code step, the step run and the kit cells' input stages in the settling deck) and still took 5645 CPU s against 5808.

The benches printed the CPU seconds below in the run of 90d7000, each with its ngspice, Icarus or OpenROAD children. A bench's CPU grows with the machine's load.

| Bench | tt | ss_hot | ff_cold | All corners |
|---|---|---|---|---|
| blocks | 1445 | 1235 | 1368 | 4048 |
| loop | 1600 | 2155 | 1890 | 5645 |
| phases | 632 | 602 | 663 | 1897 |
| phases_nominal | 74 | 71 | 99 | 244 |
| finder | 126 | 102 | 100 | 328 |
| flow (no corners) | 799 | | | 799 |
| logic (no corners) | 61 | | | 61 |
| Specification check | | | | 13022 |

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | One ngspice subcircuit a block, and timbre_analog, the analog top level |
| rtl/ | The control logic in SystemVerilog |
| flow/ | The OpenROAD flow's configuration, constraints and scripts for the logic |
| model/ | The edge-by-edge loop model in Python |
| bench/ | Bench drivers in Python and plain ngspice decks in bench/decks |
| tests/ | Unit tests, with inputs written here in tests/cases, cocotb modules in tests/cocotb and the planted faults in tests/faults |
| doc/ | Block guides, the datasheet, the design review, failures, tables and plots |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
