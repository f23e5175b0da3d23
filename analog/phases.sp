* Phase section
* Phase buffers into four sampler loads each, latched in complement pairs, and ring taps.
* The analog top, the phases bench and the jitter decks place this subcircuit.
.subckt phases n0 n1 n2 n3 n4 n5 n6 n7 tap ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* Tap node 0 for the dividers
* The dummy taps give nodes 1 to 7 the same load as node 0.
Xtap0 n0 tap vdd vss tap_buf
Xtap1 n1 dummy1 vdd vss tap_buf
Xtap2 n2 dummy2 vdd vss tap_buf
Xtap3 n3 dummy3 vdd vss tap_buf
Xtap4 n4 dummy4 vdd vss tap_buf
Xtap5 n5 dummy5 vdd vss tap_buf
Xtap6 n6 dummy6 vdd vss tap_buf
Xtap7 n7 dummy7 vdd vss tap_buf

* Buffer each phase into four sampler loads
Xphase0 n0 ph0 vdd vss phase_buf
Xload0_0 ph0 vdd vss sampler_load
Xload0_1 ph0 vdd vss sampler_load
Xload0_2 ph0 vdd vss sampler_load
Xload0_3 ph0 vdd vss sampler_load

Xphase1 n1 ph1 vdd vss phase_buf
Xload1_0 ph1 vdd vss sampler_load
Xload1_1 ph1 vdd vss sampler_load
Xload1_2 ph1 vdd vss sampler_load
Xload1_3 ph1 vdd vss sampler_load

Xphase2 n2 ph2 vdd vss phase_buf
Xload2_0 ph2 vdd vss sampler_load
Xload2_1 ph2 vdd vss sampler_load
Xload2_2 ph2 vdd vss sampler_load
Xload2_3 ph2 vdd vss sampler_load

Xphase3 n3 ph3 vdd vss phase_buf
Xload3_0 ph3 vdd vss sampler_load
Xload3_1 ph3 vdd vss sampler_load
Xload3_2 ph3 vdd vss sampler_load
Xload3_3 ph3 vdd vss sampler_load

Xphase4 n4 ph4 vdd vss phase_buf
Xload4_0 ph4 vdd vss sampler_load
Xload4_1 ph4 vdd vss sampler_load
Xload4_2 ph4 vdd vss sampler_load
Xload4_3 ph4 vdd vss sampler_load

Xphase5 n5 ph5 vdd vss phase_buf
Xload5_0 ph5 vdd vss sampler_load
Xload5_1 ph5 vdd vss sampler_load
Xload5_2 ph5 vdd vss sampler_load
Xload5_3 ph5 vdd vss sampler_load

Xphase6 n6 ph6 vdd vss phase_buf
Xload6_0 ph6 vdd vss sampler_load
Xload6_1 ph6 vdd vss sampler_load
Xload6_2 ph6 vdd vss sampler_load
Xload6_3 ph6 vdd vss sampler_load

Xphase7 n7 ph7 vdd vss phase_buf
Xload7_0 ph7 vdd vss sampler_load
Xload7_1 ph7 vdd vss sampler_load
Xload7_2 ph7 vdd vss sampler_load
Xload7_3 ph7 vdd vss sampler_load

* Tie each phase to its complement
* A cross-coupled pair flips ph(k) and ph(k+4) together, so each rising edge
* lands between the two buffers' own edges. The ring's stage mismatch moves
* a node's rise and its complement's fall apart, and the latch averages that.
Nlatch0_n ph0 ph4 vss vss nmos_slvt l=20n nfin=8 $ as the buffer's output stage, 6 and 12 fins gave more error, phases bench
Nlatch0_p ph0 ph4 vdd vdd pmos_slvt l=20n nfin=8 $ matches Nlatch0_n
Nlatch4_n ph4 ph0 vss vss nmos_slvt l=20n nfin=8 $ as Nlatch0_n
Nlatch4_p ph4 ph0 vdd vdd pmos_slvt l=20n nfin=8 $ matches Nlatch4_n

Nlatch1_n ph1 ph5 vss vss nmos_slvt l=20n nfin=8 $ as the buffer's output stage, 6 and 12 fins gave more error, phases bench
Nlatch1_p ph1 ph5 vdd vdd pmos_slvt l=20n nfin=8 $ matches Nlatch1_n
Nlatch5_n ph5 ph1 vss vss nmos_slvt l=20n nfin=8 $ as Nlatch1_n
Nlatch5_p ph5 ph1 vdd vdd pmos_slvt l=20n nfin=8 $ matches Nlatch5_n

Nlatch2_n ph2 ph6 vss vss nmos_slvt l=20n nfin=8 $ as the buffer's output stage, 6 and 12 fins gave more error, phases bench
Nlatch2_p ph2 ph6 vdd vdd pmos_slvt l=20n nfin=8 $ matches Nlatch2_n
Nlatch6_n ph6 ph2 vss vss nmos_slvt l=20n nfin=8 $ as Nlatch2_n
Nlatch6_p ph6 ph2 vdd vdd pmos_slvt l=20n nfin=8 $ matches Nlatch6_n

Nlatch3_n ph3 ph7 vss vss nmos_slvt l=20n nfin=8 $ as the buffer's output stage, 6 and 12 fins gave more error, phases bench
Nlatch3_p ph3 ph7 vdd vdd pmos_slvt l=20n nfin=8 $ matches Nlatch3_n
Nlatch7_n ph7 ph3 vss vss nmos_slvt l=20n nfin=8 $ as Nlatch3_n
Nlatch7_p ph7 ph3 vdd vdd pmos_slvt l=20n nfin=8 $ matches Nlatch7_n

* Load every net with its wire
* The ring nodes carry theirs inside dco_stage.
Cw_tap tap vss {cwire}
Cw_dummy1 dummy1 vss {cwire}
Cw_dummy2 dummy2 vss {cwire}
Cw_dummy3 dummy3 vss {cwire}
Cw_dummy4 dummy4 vss {cwire}
Cw_dummy5 dummy5 vss {cwire}
Cw_dummy6 dummy6 vss {cwire}
Cw_dummy7 dummy7 vss {cwire}
Cw_ph0 ph0 vss {cwire}
Cw_ph1 ph1 vss {cwire}
Cw_ph2 ph2 vss {cwire}
Cw_ph3 ph3 vss {cwire}
Cw_ph4 ph4 vss {cwire}
Cw_ph5 ph5 vss {cwire}
Cw_ph6 ph6 vss {cwire}
Cw_ph7 ph7 vss {cwire}

.ends phases
