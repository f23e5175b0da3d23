* Ring with its loads for the jitter decks

* Bias the proportional element
xbias en vhi vlo vdd 0 bank_bias

* Oscillate
xdco en r0 r1 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 p vhi vlo n0 n1 n2 n3 n4 n5 n6 n7 vdd 0 dco

* Tap the ring and buffer the eight phases
* The phase section is timbre_analog's own, so the ring sees its real loads.
* The transient deck places the prescaler on tap. The noise deck leaves it
* out, since its dynamic nodes have no operating point and it reaches no
* ring node but through tap_buf.
xphases n0 n1 n2 n3 n4 n5 n6 n7 tap ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 phases

* Load the code and bias nets with wire, as timbre_analog does
cw_en en 0 {cwire}
cw_r0 r0 0 {cwire}
cw_r1 r1 0 {cwire}
cw_c0 c0 0 {cwire}
cw_c1 c1 0 {cwire}
cw_c2 c2 0 {cwire}
cw_c3 c3 0 {cwire}
cw_c4 c4 0 {cwire}
cw_c5 c5 0 {cwire}
cw_f0 f0 0 {cwire}
cw_f1 f1 0 {cwire}
cw_f2 f2 0 {cwire}
cw_f3 f3 0 {cwire}
cw_f4 f4 0 {cwire}
cw_f5 f5 0 {cwire}
cw_f6 f6 0 {cwire}
cw_f7 f7 0 {cwire}
cw_f8 f8 0 {cwire}
cw_f9 f9 0 {cwire}
cw_f10 f10 0 {cwire}
cw_f11 f11 0 {cwire}
cw_f12 f12 0 {cwire}
cw_f13 f13 0 {cwire}
cw_f14 f14 0 {cwire}
cw_f15 f15 0 {cwire}
cw_f16 f16 0 {cwire}
cw_f17 f17 0 {cwire}
cw_f18 f18 0 {cwire}
cw_f19 f19 0 {cwire}
cw_f20 f20 0 {cwire}
cw_f21 f21 0 {cwire}
cw_f22 f22 0 {cwire}
cw_f23 f23 0 {cwire}
cw_f24 f24 0 {cwire}
cw_f25 f25 0 {cwire}
cw_f26 f26 0 {cwire}
cw_f27 f27 0 {cwire}
cw_f28 f28 0 {cwire}
cw_f29 f29 0 {cwire}
cw_f30 f30 0 {cwire}
cw_p p 0 {cwire}
cw_vhi vhi 0 {cwire}
cw_vlo vlo 0 {cwire}
