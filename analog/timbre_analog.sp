* Analog top level
.subckt timbre_analog ref_in en r0 r1 c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ p sel hold_n ref_clk early early_b fb quarter g0 g1 g2 g3
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* Receive the reference
Xref_buf ref_in ref_clk vdd vss ref_buf

* Sample the feedback on the reference edge
Xbbpd ref_clk fb early early_b vdd vss bbpd

* Bias the proportional element
Xbank_bias en vhi vlo vdd vss bank_bias

* Oscillate
Xdco en r0 r1 c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ p vhi vlo n0 n1 n2 n3 n4 n5 n6 n7 vdd vss dco

* Tap node 0 for the dividers and buffer the eight phases
* analog/phases.sp holds the taps, the phase buffers, their sampler loads and
* the complement latches, so the phases bench runs the same section.
Xphases n0 n1 n2 n3 n4 n5 n6 n7 tap ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss phases

* Divide by 4, then by 3 or 4
Xprescaler tap hold_n quarter vdd vss prescaler
Xdiv34 quarter sel hold_n fb vdd vss div34

* Count prescaler edges
Xcount_fe quarter g0 g1 g2 g3 vdd vss count_fe

* Load every net with its wire
* Port nets carry theirs here too, so a bench adds none. The ring nodes carry
* theirs inside dco_stage, and the phases, the tap and the dummy tap outputs
* inside phases.
Cw_ref_in ref_in vss {cwire}
Cw_en en vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_c4 c4 vss {cwire}
Cw_c5 c5 vss {cwire}
Cw_f0 f0 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_f2 f2 vss {cwire}
Cw_f3 f3 vss {cwire}
Cw_f4 f4 vss {cwire}
Cw_f5 f5 vss {cwire}
Cw_f6 f6 vss {cwire}
Cw_f7 f7 vss {cwire}
Cw_f8 f8 vss {cwire}
Cw_f9 f9 vss {cwire}
Cw_f10 f10 vss {cwire}
Cw_f11 f11 vss {cwire}
Cw_f12 f12 vss {cwire}
Cw_f13 f13 vss {cwire}
Cw_f14 f14 vss {cwire}
Cw_f15 f15 vss {cwire}
Cw_f16 f16 vss {cwire}
Cw_f17 f17 vss {cwire}
Cw_f18 f18 vss {cwire}
Cw_f19 f19 vss {cwire}
Cw_f20 f20 vss {cwire}
Cw_f21 f21 vss {cwire}
Cw_f22 f22 vss {cwire}
Cw_f23 f23 vss {cwire}
Cw_f24 f24 vss {cwire}
Cw_f25 f25 vss {cwire}
Cw_f26 f26 vss {cwire}
Cw_f27 f27 vss {cwire}
Cw_f28 f28 vss {cwire}
Cw_f29 f29 vss {cwire}
Cw_f30 f30 vss {cwire}
Cw_p p vss {cwire}
Cw_sel sel vss {cwire}
Cw_hold_n hold_n vss {cwire}
Cw_ref_clk ref_clk vss {cwire}
Cw_early early vss {cwire}
Cw_early_b early_b vss {cwire}
Cw_fb fb vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_vhi vhi vss {cwire}
Cw_vlo vlo vss {cwire}
Cw_quarter quarter vss {cwire}

.ends timbre_analog
