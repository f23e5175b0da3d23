# Tap and phase buffers

Every ring node drives one phase_buf and one tap_buf. Both start with the same inverter (rvt, three fins in each device, l = 20n), so all eight nodes see the same load and the DCO's node capacitance plan holds. Only node 0's tap_buf output is used, as the prescaler clock. The other seven are dummies with open outputs.

phase_buf is a two-inverter chain. Its second stage uses slvt devices of eight fins and drives four sampler_load, one for each lane. Two inversions keep the sampler clock in phase with its ring node. tap_buf has a second stage of four rvt fins and drives the prescaler's TSPC clock input.

In the product each phase output also carries one side of a complement latch, a cross-coupled pair of eight-fin slvt inverters between ph(k) and ph(k+4) in the phase section (analog/phases.sp, described in the phase section guide). The latch adds eight fins of drain and eight of gate in each device type to every phase output. The buffers bench leaves it out, so its delay, slew and power are those of the buffer alone, and the phases bench gives the sampler clock's rise and the section's power with the latches in place.

sampler_load is the clock side of one StrongARM sampler for a 12 to 16 Gb/s quarter-rate lane, where each sampler fires at 3 to 4 GHz. It holds the clocked tail, the input pair, the latch pull-downs and the four precharge devices. The inputs and latch gates are tied to vdd, so both halves discharge alike every cycle. Each matched pair is therefore drawn as one device of twice the fins, and each folded net carries twice the wire load. The clock pin sees the tail's 8 fins and 8 fins of precharge pmos.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| tap_buf | in | input | ring node (n0 for the prescaler, n1 to n7 as dummies) |
| tap_buf | out | output | prescaler clock |
| phase_buf | in | input | ring node n0 to n7 |
| phase_buf | out | output | sampler clock ph0 to ph7 |
| sampler_load | clk | input | sampler clock from phase_buf |
| all | vdd, vss | supply | 0.7 V nominal |

tap_buf and phase_buf have 4 transistors each and sampler_load has 5. The sizing reasons are written beside the devices in analog/.

## Testbenches

bench/decks/buf_phase.sp drives a node at 4 GHz and loads it with one phase_buf and one dummy tap_buf. The phase_buf drives four sampler_load on their own supply, whose current gives the power. The node comes from a PWL pulse behind 50 ohm whose edges copy the DCO's own node at 4 GHz and tt (range 2, coarse 27, fine 11), 35 ps rising and 26 ps falling from 20 to 80%. The ring is retuned to 4 GHz at every corner, and at ss_hot near 3.9 GHz (range 3, coarse 20, fine 16) its node edges were 37 ps and 27 ps, so the bench keeps the same edges at every corner. The slope matters because it turns the first stage's threshold offset into delay.

bench/decks/buf_tap.sp drives one node at 4 GHz in the same way and a second node at 10 GHz from a four-fin inverter. Each node carries a tap_buf into a six-fin TSPC clock stand-in and a phase_buf input. The 10 GHz copy checks that the tap still swings rail to rail at the prescaler's highest count rate.

bench/buffers.py runs both decks and prints the figures. With `--mismatch` it also shifts the threshold of each phase_buf transistor by 45 mV in turn, takes the rising output's delay sensitivity and draws 15 mV sigma offsets for every transistor of eight buffers over 30 fixed seeds. The spacing error is the largest change between adjacent phases in each seed, and the worst seed is reported. You run it with

```
build/venv/bin/python bench/buffers.py --corner tt --mismatch
```

and add `--wires 2` for doubled wire loads. The loop bench calls `measure(corner_name, folder)` without the mismatch estimate.

| Figure | Meaning |
|---|---|
| phase_buf_delay_ps | node to sampler clock at vdd/2, mean of both edges (also _rise_ps and _fall_ps) |
| phase_buf_slew_ps | sampler clock 20 to 80%, slower edge |
| phase_power_uw, phases_power_mw | one phase_buf with four sampler_load, and eight of them, at 4 GHz |
| node_slew_rise_ps, node_slew_fall_ps | the driven node's own edges, 20 to 80% |
| sampler_evaluate_ps | clock rising to the sampler output falling through vdd/2 |
| sampler_reset_ps | clock falling to the last sampler node back at 90% of vdd |
| tap_buf_delay_ps | node to prescaler clock at vdd/2, mean of both edges (also _rise_ps and _fall_ps) |
| tap_swing_10ghz_v | peak-to-peak tap output at 10 GHz |
| phase_buf_spacing_error_ps | worst adjacent spacing error of 30 seeds, linear estimate |
| phase_buf_spacing_sigma_ps | standard deviation of one spacing, same estimate |

## Results

Schematic, bench/buffers.py with `--mismatch`, one run at each corner. The last column is tt with doubled wire loads, without the mismatch estimate.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt, wires x2 |
|---|---|---|---|---|---|---|
| phase_buf delay (ps) | 20.8 | 24.4 | 17.8 | 24.4 | 20.0 | 22.1 |
| phase_buf slew (ps) | 7.1 | 9.8 | 5.8 | 6.7 | 8.0 | 7.3 |
| eight phases with loads (mW) | 0.19 | 0.17 | 0.23 | 0.16 | 0.19 | 0.24 |
| sampler evaluate (ps) | 8.2 | 12.1 | 5.8 | 10.4 | 7.6 | 11.0 |
| sampler reset (ps) | 10.4 | 15.0 | 7.5 | 12.2 | 10.1 | 13.2 |
| tap_buf delay (ps) | 15.5 | 18.7 | 12.8 | 19.8 | 14.1 | 17.8 |
| tap swing at 10 GHz (V) | 0.80 | 0.74 | 0.85 | 0.77 | 0.76 | 0.78 |
| spacing error, worst of 30 seeds (ps) | 4.2 | 4.5 | 4.0 | 4.5 | 4.4 | |
| spacing sigma (ps) | 1.68 | 1.76 | 1.61 | 1.88 | 1.70 | |

ss_cold and ff_hot_low are the crossings of the specification's ranges, run once outside CI. Power stays far inside the 3.0 mW budget of the architecture (Budgets).

The spacing rows above are the buffer alone, as a linear estimate, before the complement latch. The phases bench on the real ring, with one offset on every transistor of the section and the ring, is the figure of record (phase section guide, Results).

The spacing error misses the architecture's 2.0 ps buffer budget at every corner. Nearly all of it comes from the first inverter's nmos, whose threshold offset moves the output by 1.17 ps per 15 mV at tt on the ring's rising edge. The second stage's flavour and size change the estimate only slightly (rvt with twelve fins gives a spacing sigma of 1.74 ps at tt). Each schematic transistor draws its own offset, so the averaging over split devices that the architecture's phase spacing budget assumed is not available. The estimate is linear and uses a shaped node rather than the ring. On the ring, the phases bench found the ring's own stage mismatch larger than the buffer term, and the complement latch was added for both. The phase buffer's edge noise is in the random jitter guide.
