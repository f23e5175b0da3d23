# Detector and reference receiver

The reference clock enters through ref_buf, two inverters that square the 250 MHz pad edge and drive the detector clock and the logic clock. The detector, bbpd, is a sense-amplifier flip-flop. On each rising clock edge it compares the divider output d with its own inverted copy, regenerates in a cross-coupled pair and sets a NAND SR latch, which holds the decision while the sense amplifier precharges in the clock's low phase. A one-fin device that is always on joins the two input branches, so the losing side stays driven if d moves while the clock is high.

You read q = 1 as "feedback early": d was already high when the reference rose. The timing offset is the skew at which that decision flips. It is positive, so a rising d that arrives slightly after the clock still counts as early. Part of it comes from the inverter that makes db, and part from the sense amplifier's sampling instant.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| ref_buf | in | input | reference from the pad, 250 MHz |
| ref_buf | out | output | clock to bbpd and to the logic |
| bbpd | clk | input | reference clock from ref_buf, samples on the rising edge |
| bbpd | d | input | divider output (fb), 50% duty |
| bbpd | q | output | 1 when d was high at the clock edge (feedback early) |
| bbpd | qb | output | complement of q |
| both | vdd, vss | supply | 0.7 V nominal |

ref_buf has 4 transistors and bbpd has 20. The sizing reason for each device is written beside it in analog/ref_buf.sp and analog/bbpd.sp.

## Testbench

bench/decks/bbpd_decide.sp holds two copies of the receiver and detector. One sees a rising d near its second clock edge, the other a falling d. Each reference comes from a PWL source with 20 ps edges behind 50 ohm, and each d from a two-fin inverter driven the same way, as a TSPC divider output stage would drive it. Each clock also drives four logic clock pins, modelled as the two-fin inverter at the clock input of the kit's DFFHQNx1_ASAP7_75t_R cell, and q and qb each drive a one-fin inverter. d holds its level through the first clock edge, as the held divider does before its release, so that edge sets q opposite to the early decision. The second edge then shows a transition whenever d is early.

bench/detector.py runs the deck with d 150 ps early and 150 ps late, checks both decisions, then halves the skew bracket 24 times for both edge orders together. You run it at one corner with

```
build/venv/bin/python bench/detector.py --corner tt --wires 2
```

with `--wires 2` for the locked layout stand-in or `--wires 1` for the schematic estimate. It prints `name = value` lines and keeps bbpd_probes.csv (every skew tried, its delay and whether it settled) in build/detector/CORNER/. The loop bench calls `measure(corner_name, folder, wires=W)` and reads the same names.

| Figure | Meaning |
|---|---|
| bbpd_clk_to_q_rise_ps, bbpd_clk_to_q_fall_ps | clock at vdd/2 to q at vdd/2, d settled early, for q rising and q falling |
| bbpd_clk_to_q_ps | the larger of the two |
| bbpd_offset_rise_ps, bbpd_offset_fall_ps | skew t(d) - t(clk) at the bbpd pins, both at vdd/2, where the decision flips, for a rising and a falling d |
| bbpd_offset_ps | the offset of larger magnitude, with its sign |
| bbpd_resolve_window_ps | span of skews whose q and qb were not apart by 80% of vdd 2 ns after the clock |
| bbpd_search_resolution_ps | final width of the skew bracket |
| bbpd_slowest_ps | slowest clock-to-q among all skews tried |
| ref_buf_delay_ps, ref_buf_delay_fall_ps | ref_buf input to output at vdd/2, rising and falling |

In lock only the rising d matters, since the divider's falling edge arrives near the clock's falling edge.

## Results

Schematic, bench/detector.py, one run at each corner. The last column is tt with doubled wire loads.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt, wires x2 |
|---|---|---|---|---|---|---|
| clock-to-q, q rising (ps) | 18.2 | 26.2 | 13.1 | 22.6 | 17.7 | 22.4 |
| clock-to-q, q falling (ps) | 28.5 | 41.3 | 20.3 | 35.1 | 27.8 | 35.6 |
| offset, d rising (ps) | 2.31 | 3.92 | 1.71 | 2.44 | 2.72 | 2.84 |
| offset, d falling (ps) | 6.07 | 8.84 | 4.21 | 7.27 | 5.71 | 7.75 |
| resolve window (ps) | 0 | 0 | 0 | 0 | 0 | 0 |
| slowest decision (ps) | 68 | 121 | 73 | 167 | 66 | 118 |
| ref_buf delay, rising (ps) | 15.2 | 18.8 | 12.5 | 17.8 | 14.7 | 16.8 |
| ref_buf delay, falling (ps) | 16.3 | 20.6 | 13.4 | 19.0 | 15.7 | 18.1 |
| CPU (s) | 99 | 105 | 110 | 115 | 93 | 104 |

ss_cold and ff_hot_low are the crossings of the specification's ranges, run once outside CI.

Every skew tried settled well inside half a reference period, down to a search resolution of 1.8e-5 ps, so the resolve window reads 0 and is narrower than that resolution. Below about 10 fs from the flip the clock-to-q stops growing, because the simulator's own error then sets the sense amplifier's starting imbalance. For that reason the bench gives no extrapolated window. The detector's aperture noise was not estimated. The reference buffer's edge noise is in the random jitter guide.
