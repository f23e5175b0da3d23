* Ten reference cycles on transistors
*
* Every analog block on transistors, the logic in d_cosim. bench/transistor_run.py
* writes stimulus.spice (reference edges, run length) and compiles tran_logic
* into the run folder.
.include header.spice
.include cells.spice
.include ../../analog/dco.sp
.include ../../analog/phases.sp
.include ../../analog/timbre_analog.sp
.include stimulus.spice

.options method=trap klu

* Tie every node to ground through 100 Mohm
* The dividers' TSPC nodes float while their clock is low, and the operating
* point fails without a DC path (at ss_hot with 1 Gohm too). Each shunt leaks
* under 10 nA.
.options rshunt=1e8

* Start the ring from its held state
.ic v(xtop.n0)=0 v(xtop.n1)=0 v(xtop.n2)=0 v(xtop.n3)=0
+ v(xtop.n4)={vdd} v(xtop.n5)={vdd} v(xtop.n6)={vdd} v(xtop.n7)={vdd}

* Stand in for the logic's output cells
.subckt logic_out in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=3 $ the kit's INVx1
Np out in vdd vdd pmos_rvt l=20n nfin=3 $ the kit's INVx1
.ends logic_out

* Stand in for one logic clock pin
.subckt clock_pin ck ckd vdd vss
Nn1 ckb ck vss vss nmos_rvt l=20n nfin=2 $ as the detector bench
Np1 ckb ck vdd vdd pmos_rvt l=20n nfin=2 $ as the detector bench
Nn2 ckd ckb vss vss nmos_rvt l=20n nfin=2 $ as the detector bench
Np2 ckd ckb vdd vdd pmos_rvt l=20n nfin=2 $ as the detector bench
Cw_ckb ckb vss {cwire}
.ends clock_pin

* Stand in for one logic data pin
.subckt data_pin d db vdd vss
Nn1 db d vss vss nmos_rvt l=20n nfin=1 $ as the detector bench
Np1 db d vdd vdd pmos_rvt l=20n nfin=1 $ as the detector bench
.ends data_pin

* Supply the analog top on its own
Vanalog vdd_analog 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* Drive the reference through 50 ohm
Rref ref_src ref_in 50

* Enable the oscillator from a register bit
Venable enable_b 0 pwl(0 {vdd} 50p {vdd} 70p 0)
Xenable enable_b en vdd_logic 0 logic_out

* Place the analog top
Xtop ref_in en r0 r1 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17
+ f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 p sel hold_n ref_clk early early_b fb quarter
+ g0 g1 g2 g3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_analog 0 timbre_analog

* Load the reference clock with four clock pins
Xclock_pin1 ref_clk clock_in vdd_logic 0 clock_pin
Xclock_pin2 ref_clk clock_2 vdd_logic 0 clock_pin
Xclock_pin3 ref_clk clock_3 vdd_logic 0 clock_pin
Xclock_pin4 ref_clk clock_4 vdd_logic 0 clock_pin

* Load the prescaler output with the dither's clock pin
Xprescaler_pin quarter prescaler_in vdd_logic 0 clock_pin

* Load the detector and counter outputs with data pins
Xearly_pin early early_in vdd_logic 0 data_pin
Xearly_b_pin early_b early_b_in vdd_logic 0 data_pin
Xg0_pin g0 g0_in vdd_logic 0 data_pin
Xg1_pin g1 g1_in vdd_logic 0 data_pin
Xg2_pin g2 g2_in vdd_logic 0 data_pin
Xg3_pin g3 g3_in vdd_logic 0 data_pin

* Bridge into the logic
* The early and count pins invert, so the logic takes their bridges inverted.
* The clock pins do not.
Alogic_in [clock_in prescaler_in early_in g3_in g2_in g1_in g0_in]
+ [clock_d prescaler_d early_b_d g3_bd g2_bd g1_bd g0_bd] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* Run the logic
* d_cosim lists each port MSB first, out_high before out_low. The outputs leave
* inverted, and the output cells invert them back. The logic writes its
* count steps to tran_steps.txt, and its fine code and p at each change to
* tran_codes.txt.
Alogic [clock_d prescaler_d ~early_b_d ~g3_bd ~g2_bd ~g1_bd ~g0_bd]
+ [~r1_bd ~r0_bd ~c5_bd ~c4_bd ~c3_bd ~c2_bd ~c1_bd ~c0_bd ~f30_bd ~f29_bd ~f28_bd ~f27_bd ~f26_bd
+ ~f25_bd ~f24_bd ~f23_bd ~f22_bd ~f21_bd ~f20_bd ~f19_bd ~f18_bd ~f17_bd ~f16_bd ~f15_bd ~f14_bd
+ ~f13_bd ~f12_bd ~f11_bd ~f10_bd ~f9_bd ~f8_bd ~f7_bd ~f6_bd ~f5_bd ~f4_bd ~f3_bd ~f2_bd ~f1_bd
+ ~f0_bd ~p_bd ~hold_n_bd ~sel_bd] logic
.model logic d_cosim simulation="ivlng" sim_args=["tran_logic.vvp"] delay=1e-12

* Bridge out of the logic
Alogic_out [r1_bd r0_bd c5_bd c4_bd c3_bd c2_bd c1_bd c0_bd f30_bd f29_bd f28_bd f27_bd f26_bd f25_bd
+ f24_bd f23_bd f22_bd f21_bd f20_bd f19_bd f18_bd f17_bd f16_bd f15_bd f14_bd f13_bd f12_bd
+ f11_bd f10_bd f9_bd f8_bd f7_bd f6_bd f5_bd f4_bd f3_bd f2_bd f1_bd f0_bd p_bd hold_n_bd sel_bd]
+ [r1_b r0_b c5_b c4_b c3_b c2_b c1_b c0_b f30_b f29_b f28_b f27_b f26_b f25_b f24_b f23_b f22_b
+ f21_b f20_b f19_b f18_b f17_b f16_b f15_b f14_b f13_b f12_b f11_b f10_b f9_b f8_b f7_b f6_b
+ f5_b f4_b f3_b f2_b f1_b f0_b p_b hold_n_b sel_b] logic_out_bridge
.model logic_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=10p t_fall=10p

* Drive the code lines through output cells
Xcell_r1 r1_b r1 vdd_logic 0 logic_out
Xcell_r0 r0_b r0 vdd_logic 0 logic_out
Xcell_c5 c5_b c5 vdd_logic 0 logic_out
Xcell_c4 c4_b c4 vdd_logic 0 logic_out
Xcell_c3 c3_b c3 vdd_logic 0 logic_out
Xcell_c2 c2_b c2 vdd_logic 0 logic_out
Xcell_c1 c1_b c1 vdd_logic 0 logic_out
Xcell_c0 c0_b c0 vdd_logic 0 logic_out
Xcell_f30 f30_b f30 vdd_logic 0 logic_out
Xcell_f29 f29_b f29 vdd_logic 0 logic_out
Xcell_f28 f28_b f28 vdd_logic 0 logic_out
Xcell_f27 f27_b f27 vdd_logic 0 logic_out
Xcell_f26 f26_b f26 vdd_logic 0 logic_out
Xcell_f25 f25_b f25 vdd_logic 0 logic_out
Xcell_f24 f24_b f24 vdd_logic 0 logic_out
Xcell_f23 f23_b f23 vdd_logic 0 logic_out
Xcell_f22 f22_b f22 vdd_logic 0 logic_out
Xcell_f21 f21_b f21 vdd_logic 0 logic_out
Xcell_f20 f20_b f20 vdd_logic 0 logic_out
Xcell_f19 f19_b f19 vdd_logic 0 logic_out
Xcell_f18 f18_b f18 vdd_logic 0 logic_out
Xcell_f17 f17_b f17 vdd_logic 0 logic_out
Xcell_f16 f16_b f16 vdd_logic 0 logic_out
Xcell_f15 f15_b f15 vdd_logic 0 logic_out
Xcell_f14 f14_b f14 vdd_logic 0 logic_out
Xcell_f13 f13_b f13 vdd_logic 0 logic_out
Xcell_f12 f12_b f12 vdd_logic 0 logic_out
Xcell_f11 f11_b f11 vdd_logic 0 logic_out
Xcell_f10 f10_b f10 vdd_logic 0 logic_out
Xcell_f9 f9_b f9 vdd_logic 0 logic_out
Xcell_f8 f8_b f8 vdd_logic 0 logic_out
Xcell_f7 f7_b f7 vdd_logic 0 logic_out
Xcell_f6 f6_b f6 vdd_logic 0 logic_out
Xcell_f5 f5_b f5 vdd_logic 0 logic_out
Xcell_f4 f4_b f4 vdd_logic 0 logic_out
Xcell_f3 f3_b f3 vdd_logic 0 logic_out
Xcell_f2 f2_b f2 vdd_logic 0 logic_out
Xcell_f1 f1_b f1 vdd_logic 0 logic_out
Xcell_f0 f0_b f0 vdd_logic 0 logic_out
Xcell_p p_b p vdd_logic 0 logic_out
Xcell_hold_n hold_n_b hold_n vdd_logic 0 logic_out
Xcell_sel sel_b sel vdd_logic 0 logic_out

* Load the bench nets with wire
Cw_ref_src ref_src 0 {cwire}
Cw_enable_b enable_b 0 {cwire}
Cw_clock_in clock_in 0 {cwire}
Cw_clock_2 clock_2 0 {cwire}
Cw_clock_3 clock_3 0 {cwire}
Cw_clock_4 clock_4 0 {cwire}
Cw_prescaler_in prescaler_in 0 {cwire}
Cw_early_in early_in 0 {cwire}
Cw_early_b_in early_b_in 0 {cwire}
Cw_g0_in g0_in 0 {cwire}
Cw_g1_in g1_in 0 {cwire}
Cw_g2_in g2_in 0 {cwire}
Cw_g3_in g3_in 0 {cwire}
Cw_r1_b r1_b 0 {cwire}
Cw_r0_b r0_b 0 {cwire}
Cw_c5_b c5_b 0 {cwire}
Cw_c4_b c4_b 0 {cwire}
Cw_c3_b c3_b 0 {cwire}
Cw_c2_b c2_b 0 {cwire}
Cw_c1_b c1_b 0 {cwire}
Cw_c0_b c0_b 0 {cwire}
Cw_f30_b f30_b 0 {cwire}
Cw_f29_b f29_b 0 {cwire}
Cw_f28_b f28_b 0 {cwire}
Cw_f27_b f27_b 0 {cwire}
Cw_f26_b f26_b 0 {cwire}
Cw_f25_b f25_b 0 {cwire}
Cw_f24_b f24_b 0 {cwire}
Cw_f23_b f23_b 0 {cwire}
Cw_f22_b f22_b 0 {cwire}
Cw_f21_b f21_b 0 {cwire}
Cw_f20_b f20_b 0 {cwire}
Cw_f19_b f19_b 0 {cwire}
Cw_f18_b f18_b 0 {cwire}
Cw_f17_b f17_b 0 {cwire}
Cw_f16_b f16_b 0 {cwire}
Cw_f15_b f15_b 0 {cwire}
Cw_f14_b f14_b 0 {cwire}
Cw_f13_b f13_b 0 {cwire}
Cw_f12_b f12_b 0 {cwire}
Cw_f11_b f11_b 0 {cwire}
Cw_f10_b f10_b 0 {cwire}
Cw_f9_b f9_b 0 {cwire}
Cw_f8_b f8_b 0 {cwire}
Cw_f7_b f7_b 0 {cwire}
Cw_f6_b f6_b 0 {cwire}
Cw_f5_b f5_b 0 {cwire}
Cw_f4_b f4_b 0 {cwire}
Cw_f3_b f3_b 0 {cwire}
Cw_f2_b f2_b 0 {cwire}
Cw_f1_b f1_b 0 {cwire}
Cw_f0_b f0_b 0 {cwire}
Cw_p_b p_b 0 {cwire}
Cw_hold_n_b hold_n_b 0 {cwire}
Cw_sel_b sel_b 0 {cwire}

.control
save v(ref_clk) v(fb) v(xtop.tap) v(p) v(ph0) v(hold_n) v(early) i(vanalog) v(quarter) v(clock_in)
save v(g0_in) v(g1_in) v(g2_in) v(g3_in)

* End the pre-run once fb and its reference edge have risen
if $&stop_on_feedback
  stop when time > $&stop_after when v(fb) > $&stop_level when v(ref_clk) > $&stop_level
end
tran $&max_step $&stop_time 0 $&max_step
set filetype=ascii
write tran_cycles.raw v(ref_clk) v(fb) v(xtop.tap) v(p) v(ph0) v(hold_n) v(early) i(vanalog) v(quarter) v(clock_in) v(g0_in) v(g1_in) v(g2_in) v(g3_in)
rusage all
.endc

.end
