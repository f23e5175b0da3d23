* Reference receiver noise at its edges

.include header.spice
.include cells.spice

* Hold the supply
vsupply vdd 0 dc {vdd}

* Receive the reference into the detector's clock
xref_buf ref_in ref_clk vdd 0 ref_buf
xbbpd ref_clk fb early early_b vdd 0 bbpd
vfeedback fb_source 0 dc 0
rfeedback fb_source fb 200 noisy=0

* Load the nets with wire
cw_ref_in ref_in 0 {cwire}
cw_ref_clk ref_clk 0 {cwire}
cw_fb fb 0 {cwire}
cw_early early 0 {cwire}
cw_early_b early_b 0 {cwire}

* Hold the receiver's input and output through sense resistors
* bench/jitter.py writes jitter_edge_holds.spice. At each edge both nodes
* sit at their transient values at the output's crossing, the output's
* resistor carries the edge's charging current, and its voltage reads the
* noise current into the output.
.include jitter_edge_holds.spice

* Give the floating detector nodes a path for the operating point
.options rshunt=1e8

* Settle each operating point's transient with Gear
* The trapezoidal rule rings on the held nodes and leaves a false current in
* the sense resistors (191 uA read as 19 uA at ref_buf's falling edge, tt).
.options method=gear

* Run .noise at each edge
* bench/jitter.py writes jitter_edge_points.spice. The default sparse
* solver is kept, since KLU breaks .noise.
.include jitter_edge_points.spice
.end
