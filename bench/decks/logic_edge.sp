* Logic clock tree and detector loads
*
* Bench stand-ins for the edge of timbre_ctrl that the detector and ref_buf
* see, built from the kit's own cells (kit_cells.spice, which bench/settle.py
* writes from the kit's RVT cell netlist). Each size and load is the routed
* flow's at clock tree synthesis: the tree that reaches early_sample and the
* cells and wire on early, read with placement parasitics at the slow corner.
* Pin loads off the path are the Liberty pin capacitances, taken mid-range.
* Kit cell pins: BUF and INV (A VDD VSS Y), NOR2 (A B VDD VSS Y),
* DFFASRHQN (CLK D QN RESETn SETn VDD VSS).

* Clock tree from the logic's clk port to early_sample's clock pin
* The flow builds three buffer levels (BUFx8, BUFx8, BUFx16f) to 24 leaves
* of 11 to 20 clock pins and inverts the leaf for the falling-edge flop.
* The stand-in keeps one cell a level and lumps the other branches, so each
* cell drives the flow's load. leaf is the reference-domain registers' clock.
.subckt clock_tree clk leaf sample_clk vdd vss
Cport_wire clk vss {5.24f*cscale} $ port to root wire, the flow's estimate
Xroot clk vdd vss root BUFx8_ASAP7_75t_R $ the flow's root buffer
Croot_wire root vss {2.26f*cscale} $ root to branches wire
Croot_pins root vss 0.69f $ the other branch's BUFx8 input
Xbranch root vdd vss branch BUFx8_ASAP7_75t_R $ the flow's branch buffer, 13 leaves
Cbranch_wire branch vss {12.32f*cscale} $ branch to leaves wire
Cbranch_pins branch vss 22.22f $ the other 12 leaves' BUFx16f inputs, 1.85 fF each
Xleaf branch vdd vss leaf BUFx16f_ASAP7_75t_R $ the flow's leaf buffer, 19 clock pins
Cleaf_wire leaf vss {4.63f*cscale} $ leaf to clock pins wire
Cleaf_pins leaf vss 6.75f $ the other 18 clock pins of the leaf
Xsample_inv leaf vdd vss sample_clk INVx1_ASAP7_75t_R $ the flow's inverter for the falling edge
Csample_wire sample_clk vss {0.09f*cscale} $ inverter to flop wire
.ends clock_tree

* Load of the detector's early output inside the logic
* The flow maps early_sample to DFFASRHQNx1 and p = track and not early to
* NOR2x1 with not track on B, and leaves the port unbuffered. The flop's
* reset and set pins sit high in tracking, as does not track's low on B.
* The same load on early_b keeps the detector's latch balanced.
.subckt early_load d sample_clk vdd vss
Cd_wire d vss {0.45f*cscale} $ port to both pins wire, the flow's estimate
Xsample sample_clk d qn vdd vdd vdd vss DFFASRHQNx1_ASAP7_75t_R $ early_sample, the kit flop
Cqn qn vss {cwire} $ flop output wire into the filter
Xp d vss vdd vss p NOR2x1_ASAP7_75t_R $ the p gate
Cp p vss {5.4f*cscale} $ p port load of the flow's constraints and its wire
.ends early_load
