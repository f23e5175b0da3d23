* Logic clock tree and detector loads
*
* Bench stand-ins for the edge of timbre_ctrl that the detector and ref_buf
* see, built from the kit's own cells (kit_cells.spice, which bench/settle.py
* writes from the kit's RVT cell netlist). Each size and load is the flow's
* after clock tree synthesis: the tree that reaches early_sample and the
* cells and wire on early, as flow/clock_tree.tcl reports them with placement
* parasitics at the slow corner. Pin loads off the path are the Liberty pin
* capacitances, taken mid-range.
* Kit cell pins: BUF and INV (A VDD VSS Y), NOR2 input stage (A B VDD VSS Y),
* DFFASRHQN input stage (D VDD VSS MH clkb clkn).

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
* NOR2x1 with not track on B, and leaves the port unbuffered. Only the input
* stage of each cell is here (kit_cells.spice, cut by bench/settle.py): the
* devices gated by the pin and those in series with them to the stage's
* output. The flop's clocked pair takes the tree's leaf for clkb and the
* INVx1's output for clkn, the edges that the cell's own clock inverters
* repeat. Each node the cut leaves open carries the cut devices' gate and
* drain capacitance as a capacitor, the mean over the flop's four states of
* clock and d in the BSIM-CMG operating point at tt. The master node holds
* its level as charge while the clock is high, where the cut keeper held it.
* The same load on early_b keeps the detector's latch balanced.
.subckt early_load d leaf sample_clk vdd vss
Cd_wire d vss {0.45f*cscale} $ port to both pins wire, the flow's estimate
Xsample d vdd vss mh leaf sample_clk DFFASRHQNx1_ASAP7_75t_R_input $ early_sample's input stage
Cmh mh vss 0.18f $ cut master, MM7 and MM6 gates, MM9 and MM10 drains
Cclk sample_clk vss 0.08f $ cut clock pin (MM20, MM21), 0.18 fF, less MM1's gate here
Xp d vss vdd vss p NOR2x1_ASAP7_75t_R_input $ the p gate's input stage
Cp p vss {5.4f*cscale} $ p port load of the flow's constraints and its wire
Cp_cut p vss 0.03f $ cut MM1's drain, its gate on B held low
.ends early_load
