# Logic through the OpenROAD flow

The control logic timbre_ctrl (rtl/, described in Loop control logic) goes from SystemVerilog to a routed ASAP7 layout through the kit's stock OpenROAD flow, driven by one short script. The flow bench runs that script under sign-off, reads the routed design back at the kit's slow and fast corners and measures the logic's power at the typical corner. The rows slack_setup, slack_hold and route_clean of the specification judge its figures.

## What is timed

The logic has two clocks and a virtual one. Every register is clocked by ref_clk except early_sample, which takes the detector's decision on the falling edge, and the fine dither's registers in timbre_dither, which the prescaler output clocks. early_sample's paths into the loop filter are half-cycle paths of 2 ns.

| Clock | Port | Period | Stands for |
|---|---|---|---|
| ref_clk | clk | 4000 ps | the reference from ref_buf, 250 MHz for N = 12 and 16 |
| prescaler_clk | prescaler | 833 ps | the prescaler output with the oscillator at 1.2 times 4 GHz |
| detector_clk | none (virtual) | 4000 ps | the reference edge at the detector, for the path from early to p alone |

Synthesis maps for ref_clk's period (ABC_CLOCK_PERIOD_IN_PS), and the flow's repair meets the prescaler domain at its own period.

### The prescaler clock's rate

The dither's registers (two synchroniser flops, base, fraction, accumulator and fine code, 26 bits) change only while the oscillator runs near its target. That is in tracking, in HOLD while the solved preset crosses, and in the first prescaler edges of SETTLE after a restart or a relock, where the word that RESET loaded crosses at range 0's mid code (2.2 to 2.8 GHz at tt). In the measurement states the word into the dither stays at its reset value {clear 1, base 16, fraction 0}, every register's next value equals its present one, and a register whose input never changes can't capture a wrong value at any clock rate. So the prescaler clock is timed at the tracking rate with headroom, 1.2 times the prescaler at 4 GHz (833 ps), and not at the fastest rate the sequence visits (8.3 GHz over 4, 480 ps). The dither's path through the 6-bit add of the fraction, the carry into the base, the clamp to the bank and the select by take is about 20 gates deep. At 480 ps the flow's repair left it 435 ps short, and at 833 ps it still missed by 38 ps with the kit's RVT cells alone, so the flow also uses its LVT cells (Design failures, Dither over the fastest prescaler rate). Manual codes that run the oscillator above 4.8 GHz in tracking run the dither faster than it is timed.

### The crossing into the prescaler domain

timbre_pi registers the dither's word (dither_base, dither_fraction, dither_clear) and a toggle, handover, on the reference edges where the integrator moves, and only the toggle goes through a synchroniser. The word changes at most once a reference cycle. The toggle reaches sync1 at the first or second prescaler edge after the reference edge, and the dither reads the word one prescaler period later, when sync1 and sync2 differ. So the word has been steady for at least one prescaler period when it is read, and it stays steady until the next reference edge, at least three prescaler periods later. The dither forms the next fine code from the taken word and from the kept one side by side, and take (sync1 against sync2) only selects between them, so sync1 has one prescaler period, less that select, to resolve.

| Path | Constraint | Why |
|---|---|---|
| ref_clk registers to every data pin of the prescaler domain | max delay of one prescaler period (833 ps), less the capturing register's setup, from the launching clock pin (-ignore_clock_latency), no hold check | the word is read one prescaler period after the toggle that follows it |
| ref_clk registers to the prescaler domain's reset pins | false path | hold_n resets low and rises a reference cycle after the release at the earliest (in SETTLE, or in HOLD in manual mode), so the prescaler has no edges when the synchronised reset rises, and recovery and removal are not timed |
| prescaler_clk to ref_clk | none exists | nothing in the reference domain reads the prescaler domain (the status register's fine code reads timbre_pi's base_code) |

The bench counts the paths between the two clocks that these constraints leave to the clocks' edges, and fails if there is one.

### The path from early to p

p is the AND of the sequencer's track decode and the inverted detector decision, with no register between the detector and the p bank. The model gives p 150 ps from the reference edge to the bank. The logic takes 80 ps of it, from the port early to the port p, and the detector's clock to output (35.6 ps at tt and 54.1 ps at ss_hot in the blocks bench's records) and the p bank's switch take the other 70 ps. The bound is a max delay of 80 ps on detector_clk, which has a delay of 0 at early and at p, since a max delay from the port itself would add early's 1000 ps input delay that the falling-edge sample uses. detector_clk has no path to or from the other clocks, and p has no hold check.

### Ports

Port budgets on ref_clk count from the mean clock arrival at the registers once the tree is built (the SDC sources signoff's sdc.tcl and uses at_mean_arrival), because the analog blocks and the register host are clocked by the same reference as the logic.

| Port | Budget | Stands for |
|---|---|---|
| address, write_data, write_enable, read_enable | input 1000 ps max, 50 ps min | a register host in the reference domain, a quarter period each way |
| read_data, locked, alarm, count_step | output 1000 ps max, 0 ps min | the same host |
| early | input 1000 ps max, 50 ps min, sampled on the falling edge | the detector's clock to output and half of its time to resolve a metastable decision |
| early to p | max delay 80 ps on detector_clk | the logic's share of the model's 150 ps p delay |
| r, c, p, hold_n, div_sel | output 1000 ps max, 0 ps min on ref_clk | the oscillator's banks and the held dividers, which settle in the last quarter period |
| f | output on prescaler_clk, 416.5 ps max (half the period), 0 ps min | the fine bank, so that each code stands at the bank for at least half of its count at the timed rate |
| g | max delay 500 ps, no hold check | count_fe's Gray count, asynchronous, into a two-flop synchroniser. The bound keeps the bits' skew well under a prescaler period (1 ns) |
| rst_n | max delay 500 ps, no hold check | the asynchronous reset, released through a two-flop synchroniser |

Every input is driven by a BUFx2 of the kit and every output carries 5 fF. ref_clk and prescaler_clk have 20 ps of setup and 10 ps of hold uncertainty for reference and oscillator jitter. Every delay, cell and net, early and late, is derated by 5% (set_timing_derate 0.95 and 1.05). The released reset's recovery and removal at every ref_clk register are timed in the reference domain. The SDC (flow/timbre_ctrl.sdc) is in ps and fF, the units of the ASAP7 Liberty.

## Running it

The flow needs openroad, yosys and klayout on the PATH and FLOW_HOME set to the flow (/opt/orfs/flow). From the project's root:

| Command | What it does |
|---|---|
| `flow/run.sh build/flow_mine` | Runs the whole flow, RTL to final GDS, in build/flow_mine with two cores (NUM_CORES sets more) |
| `flow/run.sh build/flow_mine synth` | Synthesis alone, with the cell count in reports/asap7/timbre_ctrl/base/synth_stat.txt |
| `TIMBRE_CORNER=slow flow/run.sh build/flow_mine run RUN_SCRIPT=$PWD/flow/timing.tcl` | Reads the routed design at one corner and prints its slack, cells and core area |
| `build/venv/bin/python bench/flow.py` | The bench: the whole flow in build/flow, timing at both corners, activity and power, then the figures |
| `signoff sim signoff/timbre.toml flow` | The bench as sign-off runs it |
| `klayout -zz -rd gds=build/flow/results/asap7/timbre_ctrl/base/6_final.gds -rd png=doc/plots/flow_layout.png -r flow/layout_png.py` | Draws the routed layout's M1 to M5 |

The script refuses a work folder inside the sources other than build/. The flow's outputs (GDS, odb, DEF, logs) stay in the work folder and none is committed. The flow's own `make lvs` fails as installed, so neither the script nor the bench runs it, and the layout has no LVS.

## Settings

flow/config.mk holds the settings and flow/post_cts.tcl the repair after the clock tree.

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys's built-in SystemVerilog reader (read_slang) |
| CORNER | WC | synthesis maps at the slow corner, since the flow's default is the fast one |
| ASAP7_USE_VT | RVT LVT | synthesis and repair may take the kit's LVT cells, which the dither's path needs to meet the prescaler clock (Design failures, Dither over the fastest prescaler rate) |
| ABC_CLOCK_PERIOD_IN_PS | 4000 | abc maps for ref_clk, since the flow would take the SDC's first -period whatever its clock |
| CORNERS | slow fast | repair sees both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | $(WC_NLDM_LIB_FILES), $(BC_NLDM_LIB_FILES) | the kit's RVT libraries at 0.63 V and 0.77 V |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.55 | room for the padding, the tie cells and the repair buffers, and a shorter detailed route (Design failures, Flow over its time budget) |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1 | a site each side of a cell for pin access on M1 and M2 |
| DONT_BUFFER_PORTS | 1 | no buffer at each port, since the buffers at early and p took most of the 80 ps from early to p (Design failures, Port buffers on the path from early to p) |
| FASTROUTE_TCL | flow/fastroute.tcl | the kit's global route settings with 40% of M2's tracks for the global router instead of 75%, which leaves the detailed router fewer M2 violations after its first pass (Design failures, Flow over its time budget) |
| SKIP_REPORT_METRICS | 1 | no figure reads the flow's per-stage metric reports |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 20 ps, 20 ps | repair aims past zero at both corners |
| SKIP_CTS_REPAIR_TIMING | 1 | the flow's own repair after the tree is replaced by POST_CTS_TCL |
| POST_CTS_TCL | flow/post_cts.tcl | sets ::clock_tree_built 1, sources the SDC again so the port budgets follow the tree, then repair_timing_helper and detailed_placement |
| TIMBRE_SDC | flow/timbre_ctrl.sdc | the SDC's path for POST_CTS_TCL, since the flow unsets SDC_FILE before it |
| NUM_CORES | 2 | the flow runs beside the ngspice benches in CI |
| TMPDIR | /tmp | Yosys's abc scratch files |

## How the bench measures

The bench (bench/flow.py) empties its folder, runs synthesis and reports the cell count, then runs the rest of the flow. It reads the detailed router's last violation count from its log. It then reads 6_final.odb and the flow's extracted 6_final.spef once at each corner, with that corner's libraries alone and the SDC as after the tree, and takes the worse of the two corners' worst setup and hold slack over every clock and path group (recovery and removal included). Each corner is read alone, because the kit's fast SIMPLE library (dated 2025) has non-unate XOR, XNOR and half-adder arcs that the slow one lacks, and OpenSTA drops them in a session that loads both corners (STA-1111), as the flow's own repair does. flow_cells counts every instance but fill, decap and tap cells, so it includes the tie cells that hold each register's unused set pin, the clock tree and the repair buffers. core_area_um2 is the core's area.

flow/timing.tcl also reports these figures at each corner, and the bench prints each corner's value and the worse of the two.

| Figure | What it is |
|---|---|
| prescaler_setup_slack_ns, prescaler_hold_slack_ns | worst slack of the paths that prescaler_clk launches and captures, f included |
| crossing_slack_ns | worst slack of the word's max delay into the prescaler domain |
| early_to_p_slack_ns | slack of the 80 ps bound from early to p |
| early_to_p_ps | delay from early to p, the logic's share of the model's p delay (the worse is the longer) |
| prescaler_to_f_ps | delay from the prescaler port to f, clock tree included, the logic's share of the model's dither delay (the worse is the longer) |

The bench fails when timing.tcl finds a path between ref_clk and prescaler_clk that the crossing's constraints leave to the clocks' edges.

For the power it runs the logic from reset to lock at N = 16 in Icarus around the model's plant on the typical record (the logic bench's cold start), then counts each register bit's transitions and high samples over 1024 cycles of steady lock. Registers of the reference domain and the input early are sampled once a reference edge. The registers that the netlist clocks from the port prescaler are sampled on every rising prescaler edge, since they may change four times a reference cycle. Yosys names each register after its RTL bit, so every register of the routed design gets its own activity and duty, and the bench fails if one has none or if the run saw no prescaler edge. Each Gray count bit is set to one transition a reference cycle, since the prescaler moves g four steps a reference cycle at N = 16, and the other inputs are held still. The bench hands OpenSTA densities, transitions per ps with the reference at 4 ns and the prescaler at 1 ns, because OpenSTA divides an activity by the fastest clock's period whatever clock it names. flow/power.tcl sets the prescaler clock to 1000 ps, the PLL at 4 GHz, before it reads the SDC. OpenSTA propagates the activity through the logic, and report_power reads it with the kit's typical libraries (TT, 0.70 V) on the routed parasitics.

## Results

Every figure below comes from one run of the bench on this tree, `SIGNOFF_DIR=/work/runs/l3_flow/bench3 build/venv/bin/python bench/flow.py` (the command that `signoff sim signoff/timbre.toml flow` runs), with two cores for the flow while other runs shared the machine's eight. Slack, delays, violations, cells and area come from the routed layout with the flow's extracted parasitics. The power comes from the same layout with the activity of the logic simulation in lock.

| Figure | Slow corner | Fast corner | Limit |
|---|---|---|---|
| Worst setup slack over every clock, early to p at both corners (ns) | 0.0259 | 0.0563 | 0 |
| Worst hold slack over every clock (ns) | 0.0241 | 0.0196, counter.sample_first[0] to counter.sample_second[0] | 0 |
| Prescaler domain setup slack, dither.fine_code[3] to f[2] (ns) | 0.0455 | 0.2182 | 0 |
| Prescaler domain hold slack (ns) | 0.0702 | 0.0288, dither.sync1 to dither.sync2 | 0 |
| Crossing slack, filter.dither_clear to dither.fine_code[2] at slow (ns) | 0.0860 | 0.4653 | 0 |
| Delay from early to p (ps) | 54.10 | 23.70 | 80 |
| Delay from the prescaler port to f (ps) | 351.01 | 178.32 | 416.5 |
| Paths between ref_clk and prescaler_clk left to the clocks' edges | 0 | 0 | 0 |

| Figure | Value |
|---|---|
| Cells after synthesis (439 registers, 26 on the prescaler clock) | 4132 |
| LVT cells in the routed netlist | 317 |
| Detailed router's final violations | 0 |
| flow_cells (no fill, decap or tap cells, tie cells included) | 4499 |
| Core area | 1295.35 um2 |
| Standard cell area, 43% of the core | 553 um2 |
| Logic power with the PLL at 4 GHz, typical corner | 0.4129 mW |
| Wall time of the flow, synthesis to final GDS | 936 s |
| Wall time of the bench | 994 s |
| CPU time of the bench and its children | 1576 s |

The bench prints the worse corner of each figure as setup_slack_ns, hold_slack_ns, prescaler_setup_slack_ns, prescaler_hold_slack_ns, crossing_slack_ns, early_to_p_ps and prescaler_to_f_ps, beside each corner's own. The tightest reference-domain path is no longer early_sample's half cycle into the loop filter, which keeps 330 ps at the slow corner. The worst setup path is early to p, and the prescaler domain's is the fine code's output to the bank.

The power splits into 0.132 mW in the registers, 0.157 mW in the logic between them and 0.124 mW in the two clock trees, against 0.3047 mW in the CI run of commit 8665b34 with the reference domain alone. The prescaler domain adds its tree at 1 GHz, the 26 registers and the fine bank's 31 outputs, which the dither moves up to four times a reference cycle (the fine code's low bits changed on 1895 of 4096 prescaler edges in the simulation). The detailed route stage takes 9.2 of the flow's 15.1 minutes of stage wall time and 1066 of its 1475 CPU seconds.

The logic's share of the model's delays does not fit them everywhere. From early to p it stays inside its share at both corners. From the prescaler port to f it takes the clock tree, the register and the thermometer decode, more at both corners than the model's whole 150 ps from the oscillator edge to the fine bank.

![Routed timbre_ctrl, M1 to M5](plots/flow_layout.png)

doc/plots/flow_layout.png shows M1 (grey), M2 (blue), M3 (green), M4 (orange) and M5 (red) of the final GDS of the flow bench in the CI run of commit 10b8bc5, with the prescaler clock, drawn by flow/layout_png.py.
