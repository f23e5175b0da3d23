* Ring device noise at bias points of the cycle

.include header.spice
.include cells.spice
.include ../../analog/dco.sp
.include ../../analog/phases.sp

* Hold the supply and the enable
vsupply vdd 0 dc {vdd}
venable enable_source 0 dc {vdd}
renable enable_source en 50 noisy=0

* Drive the codes from 200 ohm
* bench/jitter.py writes jitter_codes.spice with held levels. The bench's
* resistors are noiseless, so only the devices are read.
.include jitter_codes.spice

* Place the ring and its loads
.include ../../bench/decks/jitter_ring.sp

* Hold every ring node and phase through a sense resistor
* bench/jitter.py writes jitter_hold.spice: a source and a noiseless resistor
* a node. A node's noise current flows through its resistor, so the voltage
* across it reads that current.
.include jitter_hold.spice

* Give the bank units' internal nodes a path for the operating point
.options rshunt=1e8

* Settle each operating point's transient with Gear
* The trapezoidal rule rings on the held nodes and leaves a false current in
* the sense resistors (191 uA read as 19 uA at ref_buf's falling edge, tt).
.options method=gear

* Run op and .noise at each bias point
* bench/jitter.py writes jitter_points.spice: the held levels of each point,
* then .noise at two frequencies with every source's contribution, each
* point's densities written to its own raw file. The operating point comes
* from a short transient (optran). The default sparse solver is kept, since
* KLU breaks .noise.
.include jitter_points.spice
.end
