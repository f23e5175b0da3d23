* Logic clock lag of the settling run
*
* ref_buf, the detector and the logic's clock tree stand-in as the settling
* deck connects them, with fb held low. Prints the leaf's lag behind ref_clk
* at vdd/2 for a rising and a falling reference edge. bench/settle.py writes
* kit_cells.spice and copies logic_edge.sp into the run folder.
.include header.spice
.include cells.spice
.include kit_cells.spice
.include logic_edge.sp

* Integrate by trap, with a 1 Gohm path to ground at every node
.options method=trap rshunt=1e9
.ic v(early)=0 v(early_b)={vdd}
.ic v(xearly_load.mh)={vdd} v(xearly_b_load.mh)=0

* Supply and reference through 50 ohm into the pin, as the settling deck
Vsup vdd 0 {vdd}
Vref ref_src 0 pulse(0 {vdd} 100p 20p 20p 480p 1000p)
Rref ref_src ref_in {50*rscale}
Cpin ref_in 0 {50f*cscale}
Cw_ref_in ref_in 0 {cwire}
Xref_buf ref_in ref_clk vdd 0 ref_buf
Cw_ref_clk ref_clk 0 {cwire}

* Detector on a held fb, with the logic's loads
Xbbpd ref_clk 0 early early_b vdd 0 bbpd
Cw_early early 0 {cwire}
Cw_early_b early_b 0 {cwire}
Xtree ref_clk logic_clk sample_clk vdd 0 clock_tree
Xearly_load early logic_clk sample_clk vdd 0 early_load
Xearly_b_load early_b logic_clk sample_clk vdd 0 early_load

* Measure the leaf's lag behind ref_clk, in seconds
.tran 0.5p 1.2n
.meas tran tree_rise trig v(ref_clk) val={vdd/2} rise=1 targ v(logic_clk) val={vdd/2} rise=1
.meas tran tree_fall trig v(ref_clk) val={vdd/2} fall=1 targ v(logic_clk) val={vdd/2} fall=1

.control
run
rusage all
quit
.endc

.end
