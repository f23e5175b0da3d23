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

Each figure below comes from the CI run of this tree (`.ci/run` on a clean clone, which runs `signoff run -j 12 signoff/timbre.toml` with the layout stand-in's doubled wire loads) and names its source: the schematic (transistor netlists in ngspice), the model (model/, edge by edge on the corner's transistor tables) or the model with the logic. The datasheet (doc/datasheet.md) has every figure at every corner.

| Figure | tt | ss_hot | ff_cold | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| Lowest and highest DCO frequency (GHz) | 1.70, 10.81 | 1.37, 7.86 | 1.97, 14.46 | 2.8, 4.3 | blocks | schematic |
| Worst band overlap at the carries (MHz) | 40.2 | 29.8 | 51.4 | 0 | blocks | schematic |
| Worst overlap of adjacent ranges (MHz) | 2360 | 1480 | 3644 | 0 | blocks | schematic |
| Finder error at its solved codes (coarse steps) | 0.130 | 0.150 | 0.065 | 1 | blocks | model, DCO measured at those codes |
| Reset to lock, N = 12 and 16 (cycles) | 1548 | 1548 | 1548 | 2000 | blocks | model |
| Slips and losses of lock in 1 ms ramps between -40 and 125 C | 0, 0 | 0, 0 | 0, 0 | 0, 0 | blocks | model |
| Tracking bandwidth at 5 ps peak modulation (MHz) | 17.25 | 16.44 | 17.37 | 25 | blocks | model |
| Monitor latency after a 2% step (cycles) | 103 | 101 | 103 | 128 | blocks | model with logic |
| Monitor alarms in lock and through the ramps | 0 | 0 | 0 | 0 | blocks | model with logic |
| Random jitter, 10 kHz to 125 MHz, N = 16 (ps rms) | 0.89 | 1.20 | 0.70 | 5 | blocks | estimate from ISF and .noise, schematic and model |
| Worst adjacent phase spacing error, 30 seeds (ps) | 6.77 | 7.22 | 6.70 | 4 (2.5 stretch) | phases | schematic |
| Phase spacing error with no mismatch (ps) | 0.01 | 0.10 | 0.04 | 0.5, project row | phases_nominal | schematic |
| Settling from the finder's codes, 0.4% and 100 ps off (cycles) | 104 | 100 | 101 | 700 | loop, settling run | schematic detector, fitted oscillator |
| Wrong divider counts and wrong-sign corrections in ten cycles | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop, ten-cycle transistor run | schematic |
| Counter cycles that miscount count_fe, of 13 | 0 | 0 | 0 | 0 | loop, ten-cycle transistor run | schematic |
| Supply power at 4 GHz, analog top (mW) | 1.16 | 0.97 | 1.76 | 24 at tt | loop, ten-cycle transistor run | schematic |
| Deterministic TIE in held lock (ps pp) | 28.0 | 21.1 | 22.6 | 15, stretch | loop, settling run | schematic detector, fitted oscillator |
| Deterministic TIE in ten cycles (ps pp) | 21.5 | 24.4 | 13.5 | 15, stretch | loop, ten-cycle transistor run | schematic |
| Failed cases of 13 | 0 | | | 0 | logic | logic around the model |

The power leaves out the logic, which is not simulated at transistor level. The TIE figures come from runs without device noise, so they are deterministic TIE and never random jitter. The spacing stretch row and the held-lock TIE are missed at every corner, and the ten-cycle TIE at tt and ss_hot. Phase spacing misses the specification's 4 ps at every corner after three recorded attempts (doc/failures.md), and the ring's own stage mismatch sets it. The random jitter is an estimate from the ring's impulse sensitivity and device noise, not a noisy transient. The model's agreement with the settling run on a reference step and the logic's timing through the flow are not measured yet. They and every part not built yet are listed in signoff/pending, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs the project's benches at the typical, slow and fast corners and holds every figure to the specification's limits, which are kept unchanged in signoff/timbre.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row not met yet and every part not built yet. Each planted fault under tests/faults is a patch that sign-off applies to a copy of the project, and it must turn a met row into a missed one: fault_logic drops the lock detector's window-count rule and fails a logic bench case, fault_circuit_model gives a coarse bit of the DCO the wrong weight and moves the model's finder row, fault_circuit takes one phase buffer's input from the wrong ring node, and fault_layout gives one phase line a long route that the others lack. The last two move the spacing with no mismatch, which the short phases_nominal bench measures.

## Set-up and running

You need the tools of the machine (ngspice 45 with XSPICE and OSDI, Icarus Verilog, Verilator, Yosys, the ASAP7 kit under $PDK_ROOT) and a Python 3 with venv. The Makefile builds a virtual environment in build/venv with the packages in requirements.txt.

| Command | What it does |
|---|---|
| `make blocks` | Builds the environment and the logic, then runs the blocks bench at the typical corner through `signoff sim` |
| `signoff sim signoff/timbre.toml phases --corner tt` | Runs the phases bench (30 mismatch seeds) at the typical corner |
| `signoff sim signoff/timbre.toml phases_nominal --corner tt` | Runs the phase section with no mismatch at the typical corner |
| `make loop` | Builds the environment and the logic, then runs the loop bench at the typical corner through `signoff sim` |
| `make logic` | Builds the environment and the logic, then runs the logic bench through `signoff sim` |
| `make test` | Builds the environment and the logic, then runs every unit test with pytest |
| `make signoff` | Runs `signoff run -j 12 signoff/timbre.toml`, every bench at every corner |
| `make margins-schematic`, `make margins-layout`, `make margins` | Run the specification's rows at wires 1 and at the locked wires 2, then write the datasheet's margin table from both runs |
| `make tables` | Regenerates the device and delay tables in doc/tables |
| `make plots` | Regenerates the committed plots in doc/plots |

CI runs `.ci/run`, which installs its packages, builds, runs `make test` and then `signoff run` on each configuration in signoff/. The last whole CI run that passed (`.ci/run` on a clean clone with an empty HOME, 8 cores) passed 677 tests, met every row that is not in signoff/pending, caught all four faults and ended SIGNOFF OPEN after 61 minutes of wall time (specification check 41 minutes, faults 17). The blocks and phases benches have since been niced, so that the loop bench's ten-cycle run no longer runs alone at the end, and a later whole run took 55 minutes. That run failed because the nominal phases bench, niced as well, was starved past its time-out. Nominal mode now keeps its full share (doc/failures.md), and in a specification check alone on that tree the nominal phases bench finished at every corner within 8 minutes. That check had not ended when this was written, and no whole run of this tree has been made.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | One ngspice subcircuit a block, and timbre_analog, the analog top level |
| rtl/ | The control logic in SystemVerilog |
| model/ | The edge-by-edge loop model in Python |
| bench/ | Bench drivers in Python and plain ngspice decks in bench/decks |
| tests/ | Unit tests, with inputs written here in tests/cases, cocotb modules in tests/cocotb and the planted faults in tests/faults |
| doc/ | Block guides, the datasheet, the design review, failures, tables and plots |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
