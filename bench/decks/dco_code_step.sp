* DCO period after a code line's step

.include header.spice
.include cells.spice
.include ../../analog/dco.sp

* Set the run here or from bench/code_delay.py
.param tstart=150p tstop=10n tstep=3p

* Output stages of the logic's cells, as the kit draws them
* The flow drives c0 from an INVx1_ASAP7_75t_R and p and most fine units from
* a NOR2x1_ASAP7_75t_R, with no port buffer. The NOR2's other input is held
* low, and the driven input is A, on the pmos next to the supply.
.subckt code_inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=3  $ INVx1_ASAP7_75t_R
Np y a vdd vdd pmos_rvt l=20n nfin=3  $ INVx1_ASAP7_75t_R
.ends code_inv

.subckt code_nor a b y vdd vss
Nna y a vss vss nmos_rvt l=20n nfin=3  $ NOR2x1_ASAP7_75t_R
Nnb y b vss vss nmos_rvt l=20n nfin=3  $ NOR2x1_ASAP7_75t_R
Npa mid a vdd vdd pmos_rvt l=20n nfin=6  $ NOR2x1_ASAP7_75t_R
Npb y b mid vdd pmos_rvt l=20n nfin=6  $ NOR2x1_ASAP7_75t_R
Cw_mid mid vss {cwire}
.ends code_nor

* Ramp the supply with the bias enabled and the ring held
vsupply vdd 0 pwl(0 0 50p {vdd})
xbias vdd vhi vlo vdd 0 bank_bias

* Release the enable with a real edge
venable enable_source 0 pwl(0 0 {tstart} 0 {tstart+20p} {vdd})
renable enable_source en 50

* Drive the code lines
* bench/code_delay.py writes code_step_lines.spice: every held line from
* 200 ohm as the blocks bench drives it, and every stepped line from its
* logic cell, whose input comes from a 20 ps edge behind 50 ohm and whose
* output carries the flow's 5 fF port load and the wire.
.include code_step_lines.spice

* Oscillator
xdco en r0 r1 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 p vhi vlo n0 n1 n2 n3 n4 n5 n6 n7 vdd 0 dco

* Load each node with its phase and tap buffers
* Each buffer output carries its own load as a capacitor: four sampler clock
* inputs (4 fF) on a phase, one prescaler clock input (0.5 fF) on a tap.
xphase0 n0 out_phase0 vdd 0 phase_buf
cl_out_phase0 out_phase0 0 {4f*cscale+cwire}
xtap0 n0 out_tap0 vdd 0 tap_buf
cl_out_tap0 out_tap0 0 {0.5f*cscale+cwire}
xphase1 n1 out_phase1 vdd 0 phase_buf
cl_out_phase1 out_phase1 0 {4f*cscale+cwire}
xtap1 n1 out_tap1 vdd 0 tap_buf
cl_out_tap1 out_tap1 0 {0.5f*cscale+cwire}
xphase2 n2 out_phase2 vdd 0 phase_buf
cl_out_phase2 out_phase2 0 {4f*cscale+cwire}
xtap2 n2 out_tap2 vdd 0 tap_buf
cl_out_tap2 out_tap2 0 {0.5f*cscale+cwire}
xphase3 n3 out_phase3 vdd 0 phase_buf
cl_out_phase3 out_phase3 0 {4f*cscale+cwire}
xtap3 n3 out_tap3 vdd 0 tap_buf
cl_out_tap3 out_tap3 0 {0.5f*cscale+cwire}
xphase4 n4 out_phase4 vdd 0 phase_buf
cl_out_phase4 out_phase4 0 {4f*cscale+cwire}
xtap4 n4 out_tap4 vdd 0 tap_buf
cl_out_tap4 out_tap4 0 {0.5f*cscale+cwire}
xphase5 n5 out_phase5 vdd 0 phase_buf
cl_out_phase5 out_phase5 0 {4f*cscale+cwire}
xtap5 n5 out_tap5 vdd 0 tap_buf
cl_out_tap5 out_tap5 0 {0.5f*cscale+cwire}
xphase6 n6 out_phase6 vdd 0 phase_buf
cl_out_phase6 out_phase6 0 {4f*cscale+cwire}
xtap6 n6 out_tap6 vdd 0 tap_buf
cl_out_tap6 out_tap6 0 {0.5f*cscale+cwire}
xphase7 n7 out_phase7 vdd 0 phase_buf
cl_out_phase7 out_phase7 0 {4f*cscale+cwire}
xtap7 n7 out_tap7 vdd 0 tap_buf
cl_out_tap7 out_tap7 0 {0.5f*cscale+cwire}

* Solve with KLU, as the blocks bench's sweeps do
.option method=trap klu
.tran {tstep} {tstop} 0 {tstep}

.control
set filetype=ascii
run

* Write the ring node and the stepped lines
* bench/code_delay.py names the stepped lines here.
write code_step.raw v(n0) v(c0)

* End here, or batch ngspice runs the transient again
rusage all
quit
.endc

.end
