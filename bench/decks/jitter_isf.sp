* Ring sensitivity to charge kicks

.include header.spice
.include cells.spice
.include ../../analog/dco.sp
.include ../../analog/phases.sp

* Set the run here or from bench/jitter.py
.param tstart=150p tstop=4n tstep=1.25p

* Ramp the supply with the bias enabled and the ring held
vsupply vdd 0 pwl(0 0 50p {vdd})

* Release the enable with a real edge
venable enable_source 0 pwl(0 0 {tstart} 0 {tstart+20p} {vdd})
renable enable_source en 50

* Drive the codes from 200 ohm
* bench/jitter.py writes jitter_codes.spice, ramped with the supply.
.include jitter_codes.spice

* Place the ring and its loads
.include ../../bench/decks/jitter_ring.sp

* Count the tap as in lock
* The prescaler's output carries a wire only. div34 and count_fe sit behind
* the prescaler and tap_buf, two stages from the ring.
xprescaler tap vdd quarter vdd 0 prescaler
cw_quarter quarter 0 {cwire}

* Kick the ring nodes
* bench/jitter.py writes jitter_kicks.spice: one current source a kicked
* node, each kick a trapezoid of 1 or 2 fC. The source is a bench stimulus
* of infinite impedance, so it loads no node.
.include jitter_kicks.spice

* Keep the nodes the kicks are timed on
.save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)

* Solve with KLU, as the DCO sweeps do
* The noise decks must not take it, since KLU breaks .noise.
.option method=trap klu
.tran {tstep} {tstop} 0 {tstep}

.control
set filetype=ascii
run
write jitter_isf.raw
rusage all
.endc
.end
