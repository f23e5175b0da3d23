* Divider chain release from hold

.include header.spice
.include cells.spice

* Set clock, mode and hold timing
.param fdco=4g sel_level=1 hold_cycles=4 hold_shift=0
.param period={1/fdco} count={12+4*sel_level}
.param thold={hold_cycles*period+hold_shift} tstop={thold+(2*count+3)*period}

* Bench inverter, standing in for the driving cells
.subckt div_bench_inverter a y vdd vss fins=1
Nn y a vss vss nmos_rvt l=20n nfin={fins}
Np y a vdd vdd pmos_rvt l=20n nfin={fins}
.ends div_bench_inverter

Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}

* Drive clk as tap_buf would
* The source edges are 15 ps behind 50 ohm, then the tap's nfin=3 stage and a driver.
Vclk clk_source 0 PULSE(0 {vdd} {period/2} 15p 15p {period/2-15p} {period})
Rclk clk_source clk_in 50
Xtap1 clk_in tap vdd 0 div_bench_inverter fins=3
Xtap2 tap clk vdd 0 div_bench_inverter fins=6

* Release hold_n from a logic inverter
* With hold_shift at 0 the source falls midway between two clock edges.
Vhold hold_source 0 PWL(0 {vdd} {thold} {vdd} {thold+20p} 0)
Rhold hold_source hold_in 50
Xhold hold_in hold_n vdd 0 div_bench_inverter fins=2

* Set sel from a logic inverter
Vsel sel_source 0 {vdd*(1-sel_level)}
Rsel sel_source sel_in 50
Xsel sel_in sel vdd 0 div_bench_inverter fins=2

* Place the divider chain and counter on their own supply
Xprescaler clk hold_n pre vdd_div 0 prescaler
Xdiv34 pre sel hold_n fb vdd_div 0 div34
Xcount pre g0 g1 g2 g3 vdd_div 0 count_fe

* Load fb with the detector input, g with synchroniser inputs
Xfb_load fb fb_load vdd 0 div_bench_inverter fins=4
Xg0_load g0 g0_load vdd 0 div_bench_inverter fins=1
Xg1_load g1 g1_load vdd 0 div_bench_inverter fins=1
Xg2_load g2 g2_load vdd 0 div_bench_inverter fins=1
Xg3_load g3 g3_load vdd 0 div_bench_inverter fins=1

* Load every net with wire
Cw_clk_in clk_in 0 {cwire}
Cw_tap tap 0 {cwire}
Cw_clk clk 0 {cwire}
Cw_hold_in hold_in 0 {cwire}
Cw_hold_n hold_n 0 {cwire}
Cw_sel_in sel_in 0 {cwire}
Cw_sel sel 0 {cwire}
Cw_pre pre 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_fb_load fb_load 0 {cwire}
Cw_g0 g0 0 {cwire}
Cw_g1 g1 0 {cwire}
Cw_g2 g2 0 {cwire}
Cw_g3 g3 0 {cwire}
Cw_g0_load g0_load 0 {cwire}
Cw_g1_load g1_load 0 {cwire}
Cw_g2_load g2_load 0 {cwire}
Cw_g3_load g3_load 0 {cwire}

* Print the release and the first fb period after it
.meas tran hold_release when v(hold_n)={vdd/2} rise=1
.meas tran fb_first_rise when v(fb)={vdd/2} rise=1 td={thold}
.meas tran fb_period trig v(fb) val={vdd/2} rise=1 td={thold} targ v(fb) val={vdd/2} rise=2 td={thold}
.meas tran fb_high trig v(fb) val={vdd/2} rise=1 td={thold} targ v(fb) val={vdd/2} fall=2 td={thold}
.meas tran fb_duty param='fb_high/fb_period'

* Print the chain's supply power after release
.meas tran div_current avg i(Vdiv) from={thold+2*period} to={tstop}
.meas tran div_power_uw param='-1e6*vdd*div_current'

* Start from zero volts
* The operating point of the chain with count_fe does not converge, so the run
* powers up from 0 V and the hold sets the dividers before the release.
* A longer step stopped with a too-small timestep at ff_cold.
.options method=trap
.tran 1p {tstop} 0 1p uic

.control
set filetype=ascii
run
write div_release.raw v(clk) v(hold_n) v(pre) v(fb) v(g0) v(g1) v(g2) v(g3)

* End here, printing the run's statistics
* Without quit, batch ngspice ran the transient a second time after this
* block, and that run's measures read failed.
rusage all
quit
.endc

.end
