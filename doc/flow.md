# Logic through the OpenROAD flow

The control logic timbre_ctrl (rtl/, described in Loop control logic) goes from SystemVerilog to a routed ASAP7 layout through the kit's stock OpenROAD flow, driven by one short script. The flow bench runs that script under sign-off, reads the routed design back at the kit's slow and fast corners and measures the logic's power at the typical corner. The rows slack_setup, slack_hold and route_clean of the specification judge its figures.

## What is timed

The logic has one clock. ref_clk comes from ref_buf into port clk at 250 MHz, the reference rate for N = 12 and 16, so the PLL at 4 GHz runs the logic at 250 MHz. No module of rtl/ runs on the prescaler clock, and the sigma-delta dither runs on ref_clk. Every register is clocked by ref_clk except early_sample, which takes the detector's decision on the falling edge. Its paths into the loop filter are half-cycle paths of 2 ns and are the design's critical paths.

Port budgets count from the mean clock arrival at the registers once the tree is built (the SDC sources signoff's sdc.tcl and uses at_mean_arrival), because the analog blocks and the register host are clocked by the same reference as the logic.

| Port | Budget | Stands for |
|---|---|---|
| address, write_data, write_enable, read_enable | input 1000 ps max, 50 ps min | a register host in the reference domain, a quarter period each way |
| read_data, locked, alarm, count_step | output 1000 ps max, 0 ps min | the same host |
| early | input 1000 ps max, 50 ps min, sampled on the falling edge | the detector's clock to output and half of its time to resolve a metastable decision |
| r, c, f, p, hold_n, div_sel | output 1000 ps max, 0 ps min | the oscillator's banks and the held dividers, which settle in the last quarter period |
| g | max delay 500 ps, no hold check | count_fe's Gray count, asynchronous, into a two-flop synchroniser. The bound keeps the bits' skew well under a prescaler period (1 ns) |
| rst_n | max delay 500 ps, no hold check | the asynchronous reset, released through a two-flop synchroniser |

Every input is driven by a BUFx2 of the kit and every output carries 5 fF. The clock has 20 ps of setup and 10 ps of hold uncertainty for reference jitter. Every delay, cell and net, early and late, is derated by 5% (set_timing_derate 0.95 and 1.05). The released reset's recovery and removal at every register are timed in the reference domain. The SDC (flow/timbre_ctrl.sdc) is in ps and fF, the units of the ASAP7 Liberty.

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
| CORNERS | slow fast | repair sees both corners |
| SLOW_LIB_FILES, FAST_LIB_FILES | $(WC_NLDM_LIB_FILES), $(BC_NLDM_LIB_FILES) | the kit's RVT libraries at 0.63 V and 0.77 V |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.55 | room for the padding, the tie cells and the repair buffers, and a shorter detailed route (Design failures, Flow over its time budget) |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1 | a site each side of a cell for pin access on M1 and M2 |
| FASTROUTE_TCL | flow/fastroute.tcl | the kit's global route settings with 40% of M2's tracks for the global router instead of 75%, which leaves the detailed router fewer M2 violations after its first pass (Design failures, Flow over its time budget) |
| SKIP_REPORT_METRICS | 1 | no figure reads the flow's per-stage metric reports |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 20 ps, 20 ps | repair aims past zero at both corners |
| SKIP_CTS_REPAIR_TIMING | 1 | the flow's own repair after the tree is replaced by POST_CTS_TCL |
| POST_CTS_TCL | flow/post_cts.tcl | sets ::clock_tree_built 1, sources the SDC again so the port budgets follow the tree, then repair_timing_helper and detailed_placement |
| TIMBRE_SDC | flow/timbre_ctrl.sdc | the SDC's path for POST_CTS_TCL, since the flow unsets SDC_FILE before it |
| NUM_CORES | 2 | the flow runs beside the ngspice benches in CI |
| TMPDIR | /tmp | Yosys's abc scratch files |

## How the bench measures

The bench (bench/flow.py) empties its folder, runs synthesis and reports the cell count, then runs the rest of the flow. It reads the detailed router's last violation count from its log. It then reads 6_final.odb and the flow's extracted 6_final.spef once at each corner, with that corner's libraries alone and the SDC as after the tree, and takes the worse of the two corners' worst setup and hold slack (recovery and removal included). Each corner is read alone, because the kit's fast SIMPLE library (dated 2025) has non-unate XOR, XNOR and half-adder arcs that the slow one lacks, and OpenSTA drops them in a session that loads both corners (STA-1111), as the flow's own repair does. flow_cells counts every instance but fill, decap and tap cells, so it includes the tie cells that hold each register's unused set pin, the clock tree and the repair buffers. core_area_um2 is the core's area.

For the power it runs the logic from reset to lock at N = 16 in Icarus around the model's plant on the typical record (the logic bench's cold start), then counts each register bit's transitions and high cycles over 1024 cycles of steady lock. Yosys names each register after its RTL bit, so every register of the routed design gets its own activity and duty, and the bench fails if one has none. early takes its activity from the same run. Each Gray count bit is set to one transition a cycle, since the prescaler moves g four steps a reference cycle at N = 16. The other inputs stay still in lock. OpenSTA propagates the activity through the logic, and report_power reads it with the kit's typical libraries (TT, 0.70 V) on the routed parasitics.

## Results

Every figure below comes from one run of the bench on this tree, `SIGNOFF_DIR=build/flowspeed_final build/venv/bin/python bench/flow.py` (the command that `signoff sim signoff/timbre.toml flow` runs), with two cores for the flow while other runs shared the machine's eight (load average 3 to 5). Slack, violations, cells and area come from the routed layout with the flow's extracted parasitics. The power comes from the same layout with the activity of the logic simulation in lock.

| Figure | Value | Limit |
|---|---|---|
| Cells after synthesis (412 registers) | 3729 | |
| Setup slack, worse corner (slow), early_sample to filter.fine_code[4] in half a cycle | 0.1706 ns | 0 |
| Setup slack at the fast corner | 0.3799 ns | 0 |
| Hold slack, worse corner (fast), counter.sample_first[3] to counter.sample_second[3] | 0.0199 ns | 0 |
| Hold slack at the slow corner | 0.0398 ns | 0 |
| Detailed router's final violations | 0 | 0 |
| flow_cells (no fill, decap or tap cells, tie cells included) | 4194 | |
| Tie cells, one for each register's unused set pin and two more | 414 | |
| Core area | 1183.2 um2 | |
| Standard cell area, 44% of the core | 517 um2 | |
| Logic power at 250 MHz, typical corner | 0.3082 mW | |
| Wall time of the flow, synthesis to final GDS | 870 s | |
| Wall time of the bench | 925 s | |
| CPU time of the bench and its children | 1498 s | |

The power splits into 0.099 mW in the registers, 0.107 mW in the logic between them and 0.102 mW in the clock tree. The detailed route stage takes 8.6 of the flow's 13.9 minutes of stage wall time and 1051 of its 1395 CPU seconds, and its first two passes over the whole design take 904 of them. On two cores the flow can't finish in 10 minutes, since its CPU time alone fills over 11 minutes of two cores (Design failures, Flow over its time budget).

![Routed timbre_ctrl, M1 to M5](plots/flow_layout.png)

doc/plots/flow_layout.png shows M1 (grey), M2 (blue), M3 (green), M4 (orange) and M5 (red) of the final GDS of the run above, drawn by flow/layout_png.py.
