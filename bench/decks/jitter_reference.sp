* Reference receiver edges

.include header.spice
.include cells.spice

* Hold the supply
vsupply vdd 0 dc {vdd}

* Set the run
.param tstart=100p tstop=4.3n tstep=1p

* Feed the reference from 50 ohm with 20 ps edges
vreference reference_source 0 pulse(0 {vdd} {tstart} 20p 20p 1980p 4n)
rreference reference_source ref_in 50

* Receive the reference into the detector's clock
xref_buf ref_in ref_clk vdd 0 ref_buf
xbbpd ref_clk fb early early_b vdd 0 bbpd
vfeedback fb_source 0 dc 0
rfeedback fb_source fb 200

* Load the nets with wire
cw_ref_in ref_in 0 {cwire}
cw_ref_clk ref_clk 0 {cwire}
cw_fb fb 0 {cwire}
cw_early early 0 {cwire}
cw_early_b early_b 0 {cwire}

.save v(ref_in) v(ref_clk)
.option method=trap
.tran {tstep} {tstop} 0 {tstep}

.control
set filetype=ascii
run
write jitter_reference.raw
rusage all
.endc
.end
