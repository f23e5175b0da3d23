* Settling run, behavioural oscillator and dividers
*
* Transistor ref_buf and bbpd from cells.spice, the logic and the fitted
* oscillator and dividers in d_cosim (bench/cosim/settle_top.sv).
* bench/settle.py writes stimulus.spice (reference, pace, stop time) and
* kit_cells.spice (the kit cells of the logic's edge), copies logic_edge.sp
* and compiles settle_top.vvp into the run folder.
.include header.spice
.include cells.spice
.include kit_cells.spice
.include logic_edge.sp
.include stimulus.spice

* Integrate by trap, with a 1 Gohm path to ground at every node
.options method=trap rshunt=1e9

* Start the detector's latch resolved
* Its DC solution is the metastable midpoint, which the bridge would read.
.ic v(early)=0 v(early_b)={vdd}

* Start the kit flops' masters resolved
* Their DC solution leaves the master node near midpoint, and at ss_hot the
* whole flops regenerated a few hundred ps in, where no pace bounds the step.
* The clock is high at time zero, so each master holds the inverse of its d.
.ic v(xearly_load.mh)={vdd} v(xearly_b_load.mh)=0

* Supply
Vsup vdd 0 {vdd}

* Reference through 50 ohm into the pin
* The pin's 50 fF keeps the input node from being stiff: 50 ohm into the
* gate alone is a 20 fs pole, which trap can ring on.
Rref ref_src ref_in {50*rscale}
Cpin ref_in 0 {50f*cscale}
Cw_ref_in ref_in 0 {cwire}

* Receive the reference
Xref_buf ref_in ref_clk vdd 0 ref_buf
Cw_ref_clk ref_clk 0 {cwire}

* Sample the feedback on the reference edge
Xbbpd ref_clk fb early early_b vdd 0 bbpd
Cw_fb fb 0 {cwire}
Cw_early early 0 {cwire}
Cw_early_b early_b 0 {cwire}

* Clock the logic through its clock tree
* ref_clk drives the tree's root buffer as the logic's clk port. The leaf
* clocks the reference-domain registers and its inverter the kit flops below,
* which see two clock pins where the flow's inverter sees one.
Xtree ref_clk logic_clk sample_clk vdd 0 clock_tree

* Load the detector outputs with the logic's input cells
* early drives the kit flop of early_sample and the p gate, and early_b a
* matched dummy of both, so the latch sees balanced loads.
Xearly_load early logic_clk sample_clk vdd 0 early_load
Xearly_b_load early_b logic_clk sample_clk vdd 0 early_load

* Bridge into the logic
* early enters as it is, with no gate: the bridge reads it at every time
* step and loads it with nothing, so the cells above are its whole load.
* Bridges default to 1 ns delays, set here to 1 ps.
Alogic_in [logic_clk early] [ref_clk_d early_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* Run the logic, oscillator and dividers
Alogic [ref_clk_d early_d] [fb_d done_d] logic
* The output delay is longer than the largest time step, so each output
* lands at its own time plus the delay without cutting back a step.
.model logic d_cosim simulation="ivlng" sim_args=["settle_top.vvp"] delay={cosim_delay}

* Drive the feedback from the divider's output stage
* The bridge gives 20 ps edges on the first gate. fb starts high, as the
* held div34 holds it, so the logic drives it inverted and the bridge starts
* low: a bridge edge at time zero collapses the step (design failures).
Alogic_out [fb_d done_d] [fb_src done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
Nfb_n0 fb_inv fb_src 0 0 nmos_rvt l=20n nfin=2 $ restores fb's sense, as Nfb_n1
Nfb_p0 fb_inv fb_src vdd vdd pmos_rvt l=20n nfin=2 $ restores fb's sense, as Nfb_p1
Nfb_n1 fb_bar fb_inv 0 0 nmos_rvt l=20n nfin=2 $ matches the last stage
Nfb_p1 fb_bar fb_inv vdd vdd pmos_rvt l=20n nfin=2 $ matches the last stage
Nfb_n2 fb fb_bar 0 0 nmos_rvt l=20n nfin=2 $ as the detector bench's divider stand-in
Nfb_p2 fb fb_bar vdd vdd pmos_rvt l=20n nfin=2 $ as the detector bench's divider stand-in
Cw_fb_src fb_src 0 {cwire}
Cw_fb_inv fb_inv 0 {cwire}
Cw_fb_bar fb_bar 0 {cwire}
Rdone done 0 1meg

* Pace the time step over the detector's edges
* Vpace (stimulus.spice) has a breakpoint every 4 ps around each reference
* edge. Elsewhere the step grows to 30 ps.
Rpace pace 0 1meg

.control
save v(ref_clk) v(fb) v(early) v(logic_clk) v(done)
stop when v(done) > 0.3

* Keep the usual truncation tolerance
* XSPICE cuts trtol from 7 to 1 for a deck with A devices, under which the
* detector's edges collapse the time step.
set xtrtol=7
tran $&max_step $&stop_time 0 $&max_step
set filetype=binary
write settle.raw v(ref_clk) v(fb) v(early) v(logic_clk)
rusage totcputime
quit
.endc

.end
