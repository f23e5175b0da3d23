* Prescaler's setup time for hold_n

.include header.spice
.include cells.spice

* Set the clock and the hold
* The copies' hold_n rise near the clock edge after hold_cycles periods.
.param fdco=4g hold_cycles=4
.param period={1/fdco}
.param tstop={(hold_cycles+4)*period}

* Bench inverter, standing in for the driving cells, as in div_release.sp
.subckt div_bench_inverter a y vdd vss fins=1
Nn y a vss vss nmos_rvt l=20n nfin={fins}
Np y a vdd vdd pmos_rvt l=20n nfin={fins}
.ends div_bench_inverter

Vdd vdd 0 {vdd}

* Drive one clock source into every copy's own tap stand-in
* The source edges are 15 ps behind 50 ohm, as in div_release.sp.
Vclk clk_source 0 PULSE(0 {vdd} {period/2} 15p 15p {period/2-15p} {period})
Rclk clk_source clk_in 50
Cw_clk_in clk_in 0 {cwire}

* Place the prescaler copies
* bench/dividers.py writes div_setup_copies.spice: each copy has the tap's
* nfin=3 stage and driver, its own hold_n from a logic inverter released at
* its own time, a prescaler, and div34's and count_fe's clock load.
.include div_setup_copies.spice

* Start from zero volts, as div_release.sp does
.options method=trap
.tran 1p {tstop} 0 1p uic

.control
set filetype=ascii
run

* Write the copies' clocks, holds and outputs
* bench/dividers.py names the vectors here.
write div_setup.raw v(clk0) v(hold_n0) v(out0)

* End here, or batch ngspice runs the transient again
rusage all
quit
.endc

.end
