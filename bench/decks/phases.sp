* Phase spacing on the ring

* bench/phases.py writes the included files into the run folder: the leaf
* cells and the parents, each transistor with its own threshold offset in a
* mismatch run, run.spice with the code lines, the times and the step, and
* start.spice with the node voltages a seed run starts from.

* Fix the offsets' draw before the header
* ngspice keeps the first seed option it reads, and signoff's header sets one
* of its own, so a seed after the header would give every run the same draw.
* bench/phases.py sets the seed for each run.
.options seed=1

.include header.spice
.include cells.spice
.include dco.spice
.include phases.spice
.include run.spice
.include start.spice

* Ramp the supply with the bias enabled and the ring held
* The operating point with the full supply failed in a code search at tt. A
* seed run (running=1) starts with the supply, the enable and the codes up,
* and its operating point holds every node at the nominal run's state.
vsupply vdd 0 pwl(0 {vdd*running} {ramp} {vdd})
xbias vdd vhi vlo vdd 0 bank_bias

* Release the enable with a real edge
venable enable_source 0 pwl(0 {vdd*running} {tstart} {vdd*running} {tstart+20p} {vdd})
renable enable_source en 50

* Load the enable and the bias levels with wire, as the analog top does
cw_en en 0 {cwire}
cw_vhi vhi 0 {cwire}
cw_vlo vlo 0 {cwire}

* Oscillator
xdco en r0 r1 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 p vhi vlo n0 n1 n2 n3 n4 n5 n6 n7 vdd 0 dco

* Phase section, as the analog top places it, on its own supply source
vphases vdd_phases 0 pwl(0 {vdd*running} {ramp} {vdd})
xphases n0 n1 n2 n3 n4 n5 n6 n7 tap ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_phases 0 phases

* Count tap edges in the prescaler, as in the analog top
vhold hold_source 0 pwl(0 {vdd*running} {ramp} {vdd})
rhold hold_source hold_n 200
xprescaler tap hold_n quarter vdd 0 prescaler

* Load the prescaler with the clock pins of div34, count_fe and the logic
* Their 13, 24 and 4 clock fins at about 0.045 fF each.
cl_quarter quarter 0 {1.85f*cscale+cwire}
cw_hold_n hold_n 0 {cwire}

* Solve with KLU
.option method=trap klu
.tran {tstep} {tstop} 0 {tstep}

* Keep the phases, node 0 and the phase section's current
.control
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(n0) i(vphases)
run
set filetype=ascii
write phases.raw v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(n0) i(vphases)
rusage all
.endc
.end
