* Divider chain at one input frequency

.include header.spice
.include cells.spice

* Set the input frequency and run length
* 80 input cycles leave 17 Gray steps to check after the power-up is skipped.
.param fin=10g hold_cycles=4 cycles=80
.param period={1/fin} thold={hold_cycles*period} tstop={thold+cycles*period}

* Bench inverter, standing in for the driving cells
.subckt div_bench_inverter a y vdd vss fins=1
Nn y a vss vss nmos_rvt l=20n nfin={fins}
Np y a vdd vdd pmos_rvt l=20n nfin={fins}
.ends div_bench_inverter

Vdd vdd 0 {vdd}

* Drive clk as tap_buf would
Vclk clk_source 0 PULSE(0 {vdd} {period/2} 15p 15p {period/2-15p} {period})
Rclk clk_source clk_in 50
Xtap1 clk_in tap vdd 0 div_bench_inverter fins=3
Xtap2 tap clk vdd 0 div_bench_inverter fins=6

* Release hold_n and select divide-by-4
Vhold hold_source 0 PWL(0 {vdd} {thold} {vdd} {thold+20p} 0)
Rhold hold_source hold_in 50
Xhold hold_in hold_n vdd 0 div_bench_inverter fins=2
Vsel sel_source 0 0
Rsel sel_source sel_in 50
Xsel sel_in sel vdd 0 div_bench_inverter fins=2

* Place the divider chain and counter
Xprescaler clk hold_n pre vdd 0 prescaler
Xdiv34 pre sel hold_n fb vdd 0 div34
Xcount pre g0 g1 g2 g3 vdd 0 count_fe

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

* Print the prescaler period late in the run
.meas tran pre_period trig v(pre) val={vdd/2} rise=10 targ v(pre) val={vdd/2} rise=11
.meas tran pre_period_expected param={4*period}

* Start from zero volts, as the release bench does
.options method=trap
.tran 0.5p {tstop} 0 {min(1p, period/60)} uic

.control
set filetype=ascii
run
write div_speed.raw v(clk) v(pre) v(fb) v(g0) v(g1) v(g2) v(g3)

* End here, printing the run's statistics
* Without quit, batch ngspice ran the transient a second time after this
* block, and that run's measures read failed.
rusage all
quit
.endc

.end
