# Loop control logic

The loop control logic is synthesisable SystemVerilog in rtl/. Most of it runs on the reference clock (ref_clk, 250 MHz), and the fine code's sigma-delta runs on the prescaler's output, N/4 edges a reference cycle in lock. It starts the loop by frequency estimation. It counts the prescaler through count_fe's Gray code at the mid code of each of the four ranges, picks a range, counts that range at its top coarse code and solves the coarse and fine codes. It then holds the prescaler and div34, releases both on one reference edge and tracks the detector's early bit with a geared proportional-integral filter. While it tracks, a drift tracker steps the coarse code, a lock detector flags lock and its loss, and a frequency monitor compares every 64-cycle count with the target. A register block holds the settings and the status.

The top is timbre_ctrl. It has plain ports only and every file carries `timescale 1ps/1ps`, so you can wrap it for ngspice's d_cosim with one input vector and one output vector. model/control.py is a Python model of the whole top that matches it cycle by cycle.

| Module | File | Python model | Job |
|---|---|---|---|
| timbre_ctrl | rtl/timbre_ctrl.sv | model/control.py, Control | Top. Reset synchroniser, falling-edge sample of early, and the modules below |
| timbre_regs | rtl/timbre_regs.sv | model/control.py, Registers | Register map, manual code clamp, sticky lock-lost bit |
| timbre_seq | rtl/timbre_seq.sv | model/sequencer.py, Sequencer | Start-up order, hold and release, coarse steps in tracking, error state |
| timbre_counter | rtl/timbre_counter.sv | model/counter.py, Counter | Gray count synchroniser, per-cycle difference, 256-cycle gate and 64-cycle windows |
| timbre_finder | rtl/timbre_finder.sv | model/finder.py, Finder | Range pick and coarse and fine solve from the gate counts |
| timbre_pi | rtl/timbre_pi.sv | model/filter.py, LoopFilter | Geared proportional-integral filter and the dither word with its hand-over toggle |
| timbre_dither | rtl/timbre_dither.sv | model/filter.py, Dither | Sigma-delta on the fine code, clocked by the prescaler, and the thermometer encoder |
| timbre_drift | rtl/timbre_drift.sv | model/drift.py, Drift | Coarse steps with recentring of the integrator |
| timbre_lockdet | rtl/timbre_lockdet.sv | model/lockdet.py, LockDetector | Lock and loss of lock |
| timbre_monitor | rtl/timbre_monitor.sv | model/monitor.py, Monitor | Frequency alarm from the first lock on |

## Ports of timbre_ctrl

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | ref_clk from ref_buf |
| prescaler | in | 1 | Prescaler output (DCO over 4), the clock of timbre_dither. It has no edges while hold_n is low |
| rst_n | in | 1 | Asynchronous active-low reset. Every flop takes its reset value while rst_n is low, and the logic leaves reset on the second rising edge of clk with rst_n high |
| early | in | 1 | Detector output q, sampled on the falling edge of clk |
| g | in | 4 | Gray count of count_fe, g[0] least significant, asynchronous to clk |
| address | in | 5 | Register address |
| write_data | in | 16 | Register write data |
| write_enable | in | 1 | Writes write_data at address on the rising edge |
| read_enable | in | 1 | Read strobe. On the status address it clears the sticky lock-lost and alarm bits at the rising edge |
| read_data | out | 16 | Register at address, combinational |
| r | out | 2 | Range, 3 is fastest |
| c | out | 6 | Coarse code, 63 is fastest |
| f | out | 31 | Fine thermometer from timbre_dither, f[i] = 1 for i below the fine code, more ones is faster. It changes just after a rising prescaler edge |
| p | out | 1 | Proportional element, track and not early with no register, so 1 while tracking and the detector says late (faster by a quarter fine unit) |
| hold_n | out | 1 | Active-low hold of the prescaler and div34 |
| div_sel | out | 1 | div34's sel, 1 for N = 16 and 0 for N = 12 |
| locked | out | 1 | Lock flag, only ever high while tracking |
| alarm | out | 1 | Frequency alarm, held until the status register is read |
| count_step | out | 4 | Prescaler edges counted in the last reference cycle, modulo 16, for observation |

Under reset r = 0, c = 32, the fine code is 16, p = 0, hold_n = 0, div_sel = 1, and locked, alarm and count_step are 0.

## Registers

A write takes effect on the rising edge with write_enable high. read_data follows address without a clock. Bits not listed read 0 and ignore writes, and so do addresses 0x07 and 0x0E to 0x1F.

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0x00 | control | [0] enable | 1 | Low parks the sequence in RESET with the dividers held |
| | | [1] n16 | 1 | 1 for N = 16, 0 for N = 12. A change restarts the sequence |
| | | [2] restart | 0 | Write 1 to restart. It reads 1 for one cycle and clears itself |
| | | [3] manual | 0 | 1 skips the measurements and releases at the manual codes. A change restarts the sequence |
| | | [4] auto_relock | 1 | 1 restarts the sequence when lock is lost |
| 0x01 | manual codes | [1:0] range, [7:2] coarse, [12:8] fine | 0, 32, 16 | Codes of manual mode, clamped on write (see below) |
| 0x02 | ki shifts | [2:0], [5:3], [8:6] | 2, 4, 5 | Integral step of gears 0, 1 and 2, 64 >> shift in 1/64 of a fine code, clamped on write (see below) |
| 0x03 | kf | [4:0], [9:5], [14:10] | 4, 1, 0 | Fine codes of the decision's sign added to the dither's base code in gears 0, 1 and 2, clamped on write (see below) |
| 0x04 | gear 0 cycles | [8:0] | 100 | Updates spent in gear 0 |
| 0x05 | gear 1 cycles | [8:0] | 200 | Updates spent in gear 1. Gear 2 lasts until the next restart |
| 0x06 | thresholds | [3:0] monitor threshold, [7:4] lock span, [13:8] run limit | 2, 4, 16 | Alarm threshold in counts, and the lock detector's span in fine codes and longest run of equal decisions, clamped on write (see below) |
| 0x08 | status | see below | 0 | Read only |
| 0x09 | codes | [1:0] range, [7:2] coarse, [12:8] fine integer part | 0, 32, 16 | Read only |
| 0x0A | last window count | [9:0] | 0 | Read only, the count of the last 64-cycle window |
| 0x0B | alarm count | [9:0] | 0 | Read only, the count of the window that raised the alarm |
| 0x0C | fine code | [4:0] | 16 | Read only, the base code, the fine code before the dither's carry clamped to 0 to 31. It comes from the reference domain and never from f |
| 0x0D | gate count | [11:0] | 0 | Read only, the count of the last 256-cycle gate |

The manual code is clamped at range 3, coarse 32, fine 16, the fastest code the sequence measures at its range mids. A written code above it in the order (range, coarse, fine) is stored as that code, so range 3 coarse 40 fine 5 reads back as range 3 coarse 32 fine 16, and range 3 coarse 32 fine 10 is kept.

The gains are clamped field by field to the ranges below. A written value outside its range is stored as the nearer end of the range, and the other fields of the word are kept, so a ki shifts word of 7, 0 and 2 reads back as 6, 2 and 4. A shift of 7 stops the integrator. The gear lengths (0x04, 0x05) take any value.

| Field | Gear 0 | Gear 1 | Gear 2 |
|---|---|---|---|
| ki shift | 1 to 6 | 2 to 6 | 4 to 6 |
| kf | 2 to 14 | 1 to 13 | 0 to 31 |

The ranges come from the model with the fine code dithered on the prescaler clock, p following the decision with no register and a final Ki of 1/32. Each value from 0 to 6 of each ki shift and from 0 to 31 of each kf ran from reset in model/system.py's closed loop, with every other gain and the gear lengths at their reset values. It ran on four plant records, the logic bench's (tests/cases/logic_tt_record.json) and the blocks bench's tt, ss_hot and ff_cold records of the CI run of commit 8665b34 (schematic, wires 2), at N = 12 and 16 and at DCO phases of 0, 0.2, 0.4, 0.6 and 0.8 periods at reset, 40 runs a value. A value passes when every run locks within 2,000 cycles of reset and holds lock with no loss for 600 cycles after it. Each range is the contiguous set of passing values around the reset value. The ranges were set with gear 0 at ki shift 1 and kf 2 and gear 1 at ki shift 3 for 100 cycles. The figures below come from the same runs with the present reset values, gear 0 at ki shift 2 and kf 4 and gear 1 at ki shift 4 for 200 cycles, on the logic bench's record and the blocks bench's tt, ss_hot and ff_cold records with the delays measured on transistors. Every value inside the ranges passes. Gear 2's kf passes at every value, and the ki shifts pass up to 6 in every gear. The table below gives the value just beyond each other end. Five of the seven now pass, so those ends lie inside the edge of lock. The ranges are kept as they were set.

| Value | Runs failed of 40 | Result in the model |
|---|---|---|
| ki shift 0 in gear 0 | 0 | Locks on all four records |
| ki shift 1 in gear 1 | 23 | Never locks, on all four records |
| ki shift 3 in gear 2 | 40 | Locks, then loses lock |
| kf 1 in gear 0 | 0 | Locks on all four records. kf 0 never locks in 13 runs |
| kf 15 in gear 0 | 0 | Locks on all four records, and so do 16 and 17. kf 18 and above never lock in 2 to 23 runs |
| kf 0 in gear 1 | 0 | Locks on all four records |
| kf 14 in gear 1 | 0 | Locks on all four records, and so does 15. kf 16 and above lose lock in 8 to 23 runs |

tests/test_model_gains.py runs each end of each range on the logic bench's record at N = 12 and 16 and finds lock and no loss. It also writes the value just beyond each end, checks that it is stored as the end, and runs it at an N and DCO phase where it failed with the earlier reset gains. A ki shift of 0 in gear 0, a kf of 1 or 15 in gear 0 and a kf of 0 or 14 in gear 1 lock on the logic bench's record, and so does a ki shift of 1 in gear 1 at N = 12 and DCO phase 0.6, so the test keeps them as listed misses. It also runs a ki shift of 1 in gear 1 at N = 16 and DCO phase 0.2, where it fails.

The ranges hold one field at a time. Some combinations inside them fail. On the logic bench's record at DCO phase 0, the 64 combinations of the two ends of every ki shift, of gear 0's and gear 1's kf and of gear 2's kf at 0 and 31, each at N = 12 and 16, locked and held lock in 126 of 128 runs with the present reset gear lengths. The 2 that failed were ki shifts 1, 6 and 4 with kf 14, 13 and 0, which lose lock at both N, as the test shows. Change one gain at a time from the reset values and check the lock before you change another.

The lock span and the run limit are clamped from below in the same way, field by field. With the reference-rate dither, every value of each field was run from reset in the model around the logic bench's tt plant, with the other two fields and the gains at their reset values. A lock span of 0 kept the loop from locking within 2,000 cycles at N = 12 and 16, and so did a run limit of 7 or less at N = 16 and of 6 or less at N = 12. With the present design a lock span of 0 and a run limit of 7 both lock at N = 16 (edge 1738), listed misses of tests/test_model_gains.py, so the low ends are no longer the edge of lock. The same test shows lock within 2,000 cycles with no loss for 600 cycles after it at each end of each range below at N = 12 and 16. The monitor threshold never stopped lock, so it takes any value. A threshold of 0 raises the alarm at the first window after lock, since every count differs from 16 N by 0 or more.

| Field | Range |
|---|---|
| Monitor threshold | 0 to 15 |
| Lock span | 1 to 15 |
| Run limit | 8 to 63 |

A write that the block clamps, of the gains, the thresholds or the manual code, sets the clamped-write bit of the status register.

| Status bit | Name | Function |
|---|---|---|
| [3:0] | state | Sequencer state, from the table in the next section |
| [4] | locked | As the locked port |
| [5] | lock lost | Set when lock is lost, cleared by a read strobe on this address. A loss on the edge of the strobe keeps it set |
| [6] | finder error | The sequence is in the error state |
| [7] | coarse limit | The drift tracker was blocked at coarse 0 or 63 since the last restart |
| [8] | alarm | As the alarm port, cleared by a read strobe on this address |
| [9] | monitor armed | The monitor compares every window |
| [10] | busy | The finder's divider is running |
| [11] | clamped write | Set by a write that was clamped, cleared by a read strobe on this address. A clamped write on the edge of the strobe keeps it set |

## Start-up sequence

After reset the sequencer measures the four range mids, picks a range, measures its top code, solves, holds and releases. Each measurement sets the codes, waits a settle gap while the oscillator and the counter's synchroniser take the new code, and then starts a 256-cycle gate in timbre_counter. The dividers run through every measurement (hold_n = 1). The first reference cycle that a gate counts starts two edges after the codes change, so the oscillator has settled and the counter's synchroniser holds no count of the previous code.

| Code | State | Length in cycles | Codes and outputs |
|---|---|---|---|
| 0 | RESET | 1, or while enable is low | r = 0, c = 32, fine 16, hold_n = 0, counter and finder cleared |
| 1 | SETTLE | 4 (parameter SETTLE_CYCLES) | Range k at coarse 32 for the four mids, then the picked range at coarse 63, fine 16, hold_n = 1 |
| 2 | GATE | 257 (until the counter's gate_done) | As SETTLE |
| 3 | PICK | 1 (until the finder's pick_done) | As the last gate |
| 4 | SOLVE | 35 (until the finder's solve_done) | As the last gate |
| 5 | HOLD | 8 (parameter HOLD_CYCLES) | Solved range and coarse code, filter loaded with the solved fine code, hold_n = 1 for the first 2 cycles while the preset crosses to the prescaler domain, then 0 |
| 6 | TRACK | until a restart | hold_n = 1 from the release edge, filter, drift tracker, lock detector and windows running |
| 7 | ERROR | until a restart | r = 0, c = 32, fine 16, p = 0, hold_n = 0, filter loaded, never tracking |

The sequence as built takes these cycles at either N:

| Step | Rising edges |
|---|---|
| Reset synchroniser and RESET | 2 |
| Five measurements of settle gap and gate | 1305 |
| Pick | 1 |
| Solve | 35 |
| Hold, 2 of them with the dividers running | 8 |
| From the first edge that sees rst_n high to the release edge | 1351 |

That leaves 649 cycles of the specification's 2,000 for acquisition and lock detection, which the start-up budget puts at 250 and 128 cycles. With the linear test oscillator of tests/test_rtl.py the logic locked 1545 edges after reset at N = 16 and 1547 at N = 12. That oscillator is not one of the measured DCO tables, so the model's lock rows give the figures that count.

The filter is loaded with the fine code of the state's codes in every state but TRACK. In HOLD the dither word takes the solved fine code one edge after the range and coarse code, since timbre_pi registers the preset, and the prescaler domain takes it within the next cycle. hold_n stays high on entering HOLD and falls on the edge where the hold timer reads 1, two cycles after entry, so the prescaler clocks the preset into timbre_dither before the dividers stop. The release edge moves the state to TRACK and raises hold_n again, and the first filter update follows on the next edge. From SOLVE hold_n is already high, and from RESET in manual mode it rises on the edge that enters HOLD.

When the finder reports an error with the pick, the sequencer skips the top measurement and waits for the solve_done that carries the error. Both paths end in ERROR.

### Restarts

| Event | Effect |
|---|---|
| restart written, enable low, a change of n16 or of manual | RESET on the next edge. The monitor is disarmed. div_sel takes the new N on the edge that lowers hold_n |
| Loss of lock in TRACK with auto_relock = 1 | RESET on the next edge. The monitor stays armed |
| Loss of lock with auto_relock = 0 | The sequence keeps tracking with locked low and the lock-lost bit set |

A written restart, enable, n16 or manual acts on the edge after the one that writes it, so hold_n falls one edge after the write. In manual mode RESET goes straight to HOLD at the manual codes and on to TRACK, and a loss of lock with auto_relock releases at the manual codes again.

## Timing of a decision

| Time | Event |
|---|---|
| Rising edge k of ref_clk | The detector samples fb and its q resolves within half a period |
| Falling edge after edge k | timbre_ctrl samples early into a falling-edge flop |
| Rising edge k+1 | The filter and the lock detector use that sample, so the dither word changes just after edge k+1 |

p follows the detector's q with no register (p = track and not early), so the decision of edge k drives p as soon as q resolves, a cycle before the integrator takes it. The falling-edge flop gives a half-cycle path (2 ns) into the filter. It maps to an ASAP7 flop with an inverted clock, because the kit has no falling-edge flop with an asynchronous reset.

## Filter

timbre_pi applies one decision a rising edge while the sequencer tracks. The sign s is -1 for early and +1 for late.

| Register | Width | Update on a tracking edge | On a load |
|---|---|---|---|
| Integrator I | 11 bits, 6 fractional | I + s × (64 >> ki_shift) + recentring, saturated to 0 and 2047 | preset × 64 |
| dither_base | 7 bits, signed | floor(I / 64) + kf × s of the new I, not clamped (-31 to 62) | preset |
| dither_fraction | 6 bits | I[5:0] of the new I | 0 |
| dither_clear | 1 bit | 0 | 1 |
| handover | 1 bit | Flips when {dither_clear, dither_base, dither_fraction} takes a new value | As on a tracking edge |
| Gear | 2 bits | Gear of the update | 0 |

Reset gives I = 1024, the word {1, 16, 0} and handover 0. base_code, clamp(dither_base, 0, 31), is the fine code before the dither's carry, and the status register reads it.

The edge that leaves TRACK for RESET (a restart, enable low, a change of N or mode, or a loss of lock with auto relock) updates the integrator but keeps the word and the toggle (timbre_seq's leaving drives timbre_pi's hold_word). That edge stops the prescaler, and the load on the next edge changes the word again. Two flips of the toggle with no prescaler edge between them would cancel, and timbre_dither would keep the last tracking word through the measurements.

The reset values of registers 0x02 to 0x05 are the model's gains.

| Gear | Updates | Ki | kf |
|---|---|---|---|
| 0 | First 100 | 1/4 | 4 |
| 1 | Next 200 | 1/16 | 1 |
| 2 | From then on | 1/32 | 0 |

The gear follows a count of updates since the release, which stops at 1023. The decision sampled in the cycle after the release edge is update 0. A recentring moves I by exactly 640 (10 fine codes) in the same update and keeps the fraction, the gear and the update count, so the dither's accumulator runs on. Outside TRACK the filter holds I at the preset times 64 and gear 0, and the word at {1, preset, 0}.

## Prescaler domain

timbre_dither runs on timbre_ctrl's prescaler input and takes its asynchronous reset from the synchronised reset of the reference domain. The reset is released while hold_n is low, so no prescaler edge comes near its release.

| Register | Width | Reset | Function |
|---|---|---|---|
| sync1, sync2 | 1 bit each | 0, 0 | Synchroniser of handover |
| base | 7 bits, signed | 16 | The word's base, last taken |
| fraction | 6 bits | 0 | The word's fraction, last taken |
| accumulator | 6 bits | 0 | First-order sigma-delta on the fraction |
| fine_code | 5 bits | 16 | The fine code, which f encodes |

On every rising prescaler edge, with every right-hand side as it stood before the edge:

1. take = sync1 xor sync2, so a new word has crossed.
2. b and fr are the reference domain's dither_base and dither_fraction when take is 1, else base and fraction. The accumulator restarts from 0 when take and dither_clear are both 1.
3. sum = accumulator + fr in 7 bits, whose bit 6 is the carry.
4. accumulator takes sum[5:0], base b, fraction fr, and fine_code clamp(b + carry, 0, 31).
5. sync1 takes handover and sync2 takes sync1.

f[i] = 1 for i below fine_code. The dither adds one fine unit on fraction of every 64 prescaler edges, so the fine code's mean over 64 edges is the integrator plus kf × s. In lock that is 16 reference cycles at N = 16 and 21.3 at N = 12. The logic forms the taken and the kept cases side by side and lets take choose last (Hand-over below), which gives the same values.

### Hand-over

The word changes at most once a reference cycle, on a rising reference edge, and its toggle changes on the same edge. The toggle reaches sync1 at the first or second prescaler edge after that edge, and the word is read one prescaler period later. So the word has been steady for a prescaler period or more when it is read, and it stays steady until the next reference edge, N/4 (3 or 4) prescaler periods after the last. Only sync1 may go metastable. It has one prescaler period to resolve, 1 ns with the DCO at 4 GHz (N = 16) and 1.33 ns at 3 GHz (N = 12), less its path to the next flops. timbre_dither forms the sums and codes of the taken word and of the kept one side by side and lets take choose between them last, so that path skips the fraction's adder and the clamp. timbre_dither synthesised alone to the kit's RVT cells at the slow corner and timed in OpenSTA, with no placement and no wires, gave 375 ps from sync1, against 720 ps with take selecting the word before the adder, so sync1 has about 580 ps to resolve at 1 GHz. The routed logic's figures are the flow's (Logic through the OpenROAD flow).

In the RTL's zero-delay simulation over 16 prescaler phases spread across the reference period (tests/test_rtl.py, test_word_is_never_read_while_it_changes), every take fell this far from the word's changes.

| N | Prescaler period (ps) | Take after the change, least (ps) | Next change after the take, least (ps) |
|---|---|---|---|
| 16 | 1000 | 1037 | 2213 |
| 12 | 1333 | 1370 | 1380 |

The word changes only on these edges, and the prescaler runs near the target rate on each of them except the RESET load.

| Edge | Word after it | Prescaler |
|---|---|---|
| Tracking update | {0, base, fraction} | Running at the target |
| Second edge of HOLD | {1, preset, 0} | Running at the solved or manual codes, held from the next edge |
| RESET load after tracking | {1, 16, 0} | Held until SETTLE or HOLD, then at range 0 coarse 32 or the manual codes |

In the measurement states the word stays {1, 16, 0}, so once it has been taken every prescaler-domain register holds still however fast the prescaler runs. The tests check it with ten prescaler edges a reference cycle.

## Counter

timbre_counter samples g through two flops on every rising edge, converts the Gray word to binary and takes the difference with the previous sample modulo 16 (count_step). The first difference after reset is forced to 0 until the synchroniser holds two real samples. A gate_start pulse starts a 256-cycle gate on the next edge, and gate_done pulses one edge after its last sum with gate_count (12 bits). While window_enable is high, 64-cycle windows run back to back, each ending with a window_done pulse and window_count (10 bits). The sequencer drives window_enable with its TRACK state, so the windows start one edge after the release. clear drops a gate in progress and restarts the windows. The count is a difference of synchronised samples, so it does not truncate the prescaler's phase.

## Finder

timbre_finder takes the gate counts. Of the four mid counts it keeps the range whose R_mid/R_target is nearest 0.95 by comparing |20 R - 19 R_target| (ties keep the lower range) and pulses pick_done on the edge that takes the fourth count. One shared 16-cycle restoring divider forms W = 2^24/R for the picked mid, for the top count and for the interpolation x = 32 + 31 (W_mid - W_target)/(W_mid - W_top). The quotient is rounded by adding R/2 to the dividend. The finder holds x + 1/2 in 6.10 fixed point, so its integer part is the rounded coarse code and its fraction gives the remainder r, which sets the fine code to 16 + round(10.3125 r). A count of 256 or less, or a code outside -0.5 to 63.5, sets error, and solve_done then pulses with the safe code. Its Python model also gives pick_range, solve and closed_form as pure functions.

## Drift tracker

timbre_drift compares the integrator's integer part with the window 4 to 27 while the sequencer tracks. Above 27 it requests coarse_up and below 4 coarse_down, both combinational. On the next edge the sequencer steps c by one and timbre_pi moves the integrator 10 codes the other way (coarse_up drives recentre_down). At coarse 63 or 0 the move is blocked and the sticky limit bit is set, which the RESET state clears.

## Lock detector

timbre_lockdet runs while the sequencer tracks and starts afresh otherwise. A window is good when the integer part stays within lock_span codes, no run of more than run_limit equal decisions occurs, no loss rule fires and the window count is within 1 of 16 N (256 or 192). Two good windows in a row set locked. Once locked, lost pulses and locked falls when the integer part sits at 0 or 31 for 16 cycles, when more than 4 << ki_shift decisions in a row agree, or when a window count differs from 16 N by 2 or more. timbre_ctrl gives it the ki shift of the gear in which the filter applies the same decision (timbre_pi's update_gear), so at a gear change the run limit is the new gear's from that gear's first update. A move of more than one code in a cycle is taken as a recentring and restarts the span.

## Monitor

timbre_monitor is armed on the first lock after a restart and compares every window from then on, whatever the lock detector says. The alarm is set when a window count differs from 16 N by the threshold or more and holds until a read strobe on the status register. A raise on the strobe's edge wins. last_count follows every window and alarm_count keeps the count of the window that raised the alarm. A restart, enable low or a change of N or manual disarms it. A loss of lock with auto relock does not.

## Python model

model/control.py models the reference domain of the top, and model/filter.py's Dither the prescaler domain. Each call of clock() is one reference cycle. The falling edge inside it samples early and the rising edge that ends it clocks every block with the Gray word g. You run Dither yourself on each prescaler edge with the word that edge sees, and hold it in reset while Control's reset_n is 0.

| Call | Function |
|---|---|
| Control(settle_cycles=4, hold_cycles=8) | New model, in reset |
| clock(early, gray, rst_n=1) | One cycle. Returns a ControlOutput (r, c, hold_n, div_sel, locked, alarm, count_step, state, track, base, fraction, clear, handover, base_code) as it stands after the rising edge. rst_n = 0 holds the reset for the cycle |
| p(early) | p for the detector's present early bit, int(track and not early) |
| write(address, data) | Drives a write for the next clock() |
| read(address) | Returns read_data of the present cycle and drives the read strobe for the next clock() |
| peek(address) | Returns read_data without a strobe |
| reset() | Asserts the reset at once, as rst_n falling mid-cycle does |
| sequencer_input(), drift_request() | timbre_seq's inputs and the drift tracker's requests in the present cycle |
| monitor_arm, monitor_disarm | The monitor's arm and disarm inputs in the present cycle |

A write and a read may share a cycle only on one address, as on the bus. The sub-models are reachable as control.registers, control.sequencer, control.counter, control.finder, control.filter, control.drift, control.lock_detector and control.monitor.

| Call in model/filter.py | Function |
|---|---|
| LoopFilter(gains=None, fine_preset=16) | timbre_pi from reset, then a load of fine_preset |
| release(fine_preset), clock(early, recentre=0, hold_word=False) | A load or a tracking update. Each returns a FilterOutput (integrator, gear, sign, base, fraction, clear, handover, with base_code and word as properties) |
| Dither() | timbre_dither in reset |
| Dither.edge(handover, base, fraction, clear) | One rising prescaler edge with the toggle and word it sees. Returns the fine code after it, and sync1, sync2, base, fraction, accumulator and fine hold the registers |
| Dither.reset() | Asserts the reset |

## Running the checks

Run `build/venv/bin/python -m pytest -v tests/test_rtl.py tests/test_tracking.py` and `make rtl` from the repository. The tests need iverilog, vvp, verilator and yosys on the PATH and fail when one is missing. Most tests drive the Python model in a closed loop with a linear oscillator, held dividers, a detector and a Gray count front end written in the test, record the stimulus, replay it into tests/rtl/timbre_ctrl_tb.sv in Icarus and compare every output and the probes of the state, integrator, gear, drift requests, word and toggle with the model on every cycle.

The testbench drives the prescaler input too, with a pulse of 200 ps at each edge time the stimulus gives. A test's prescaler rises N/4 times a reference cycle at a fixed phase (by default 100 ps after each reference edge and a quarter or a third of the period apart) in every cycle whose opening edge leaves hold_n high. Each edge sees the word of the reference edge before it, which is the model's hand-over rule with a hand-over time of 0. The testbench records take before each edge and f after it, and the test compares them with Dither's edge by edge, f and p before and after each reference edge, and p = track and not early.

| Test | What it checks |
|---|---|
| test_lint_is_clean | verilator --lint-only -Wall on timbre_ctrl, timbre_dither included, gives no warning |
| test_synthesis_is_clean | yosys read_slang and synth -top timbre_ctrl give no warning, pass check -assert and keep the falling-edge flop |
| test_parser_fails_on_unknown_bit, test_garbled_stimulus_fails, test_comparison_fails_on_a_difference | An unknown bit, a garbled line or a one-bit difference fails the run |
| test_manual_clamp_in_both_orders, test_fine_code_encoding, test_plant_counts_and_decides | The model's clamp and fine code read-back, and the test oscillator's counts and decisions against worked values |
| test_reset_leaves_no_unknown_output | No output is X or Z before or after any edge, with the reset held for six cycles under bus writes, again in a gate and again in lock, and every output takes its reset value while rst_n is low |
| test_register_reset_values | Every address after reset against the table above |
| test_register_write_and_read_back | Every field written with its spare bits set, a ki shifts word, a kf word and a thresholds word outside the ranges, unused addresses, five manual codes around the clamp, writes to read-only addresses, and the self-clearing restart |
| test_read_strobe_clears_sticky_bits | Lock lost and alarm after a 2% step, kept by a read of another address and cleared by a read of the status |
| test_full_sequence_matches_model | The whole sequence at N = 16 and 12, with the state order, every state's length, the release edge above, the codes of each measurement, the hold at the solved code, lock within 2,000 cycles and the monitor armed at the first lock |
| test_restart_and_change_of_n_mid_sequence | A restart in the second gate, a change to N = 12 in the top measurement and back to 16 in lock, div_sel with hold_n, and the monitor disarmed and armed again |
| test_error_state | Counts too low for the divider, a target below and a target above every range, the safe code held for 300 cycles and a restart that fails again |
| test_enable_low_parks_the_sequence | RESET with the dividers held while enable is low |
| test_manual_hold_and_release | An 8-cycle hold at manual codes and one clamped to range 3 coarse 32 fine 16 |
| test_hand_worked_cycles, test_filter_matches_model_* | Six updates worked by hand across the three gears, and 700, 3 × 380 and 2 × 600 fixed-seed decisions in manual mode against model/filter.py with the recentring that the drift tracker requested, at both rails and both coarse limits |
| test_drift_steps_the_coarse_code | A frequency ramp of each sign in lock, with each coarse step and its recentring on one edge and the loop kept in TRACK |
| test_drift_blocked_at_the_coarse_limits | Lock at coarse 63 and 0 with a ramp towards the limit, the code held and the status bit set. A ramp of 4e-5 a cycle at coarse 0 is a listed miss, since it outruns the integrator's slew with Ki 1/32 (about 2.5e-5 a cycle there) |
| test_loss_of_lock | A 3% step in lock with auto relock on (restart, measure and lock again, monitor armed throughout) and off (tracking on with the lock-lost bit) |
| test_random_bus_and_inputs | 4,000 cycles of fixed-seed random bus accesses, Gray counts and decisions with rare resets |
| test_word_is_never_read_while_it_changes | At N = 16 and 12, 16 prescaler phases across the reference period, each a manual lock, 40 updates, a restart from tracking and 30 more. Every take falls a prescaler period or more after its word's reference edge and a prescaler period or more before the next change, and every word that the prescaler sees twice is taken once |
| test_preset_crosses_before_the_hold | In both holds of a manual run, the first from reset and the second after tracking, the preset is taken once in HOLD's second cycle, before hold_n falls, with no prescaler edge while held, at two phases and both N |
| test_fast_prescaler_while_measuring | Ten prescaler edges a cycle through the measurements take no word and keep the fine code at 16 |
| test_restart_from_tracking_measures_at_fine_16 | The edge that leaves tracking keeps the word and the toggle, and every measurement after the restart reads fine 16 |
| test_session_refuses_edges_at_a_drive_or_a_sample, test_prescaler_edges_and_mean_code | The test's prescaler refuses an edge on a drive or sample time or two edges closer than two pulses, and places its edges as stated |

tests/test_tracking.py runs timbre_pi, timbre_dither, timbre_drift, timbre_lockdet and timbre_monitor alone in their own testbenches against their models, lints and synthesises each and prints its cell count. Its dither checks are 20,000 fixed-seed prescaler edges of random words and toggles (some doubled and some with no word change) against Dither, and the edges of the hand-worked case in tests/test_model.py.

These tests run the RTL. Nothing here was simulated at gate level.

## Closed-loop bench

The logic bench (bench logic of the sign-off configuration) runs timbre_ctrl in Icarus under cocotb, in a closed loop with the model's plant (model/plant.py), one reference edge at a time. The plant turns the logic's codes, hold_n and div_sel into the detector's early bit and count_fe's Gray count, from the DCO tables and delays of a typical-corner record. Every case starts from reset and checks what you expect of the IP as a user. A case that misses an expectation is counted in failures and listed with its reason. The rows hold failures at 0 and cases at 8 or more.

| Part | File |
|---|---|
| Bench command | bench/logic.py |
| Harness (plant in the loop, register bus, observation) | tests/cocotb/logic_harness.py |
| Cases, one cocotb test each | tests/cocotb/logic_cases.py |
| Plant record at tt | tests/cases/logic_tt_record.json, written by tests/cases/logic_tt_record.py from a blocks bench record |
| Tests of the bench's parsing and counting | tests/test_logic_bench.py |

After each rising edge the harness reads every output and fails the case on an X or Z bit or on a thermometer word with a gap. 1 ps after the edge it drives early with that edge's decision and the register bus, so p is known before any prescaler count, and reads p, which the plant takes at its p delay. It hands the range, coarse code and hold to the plant. It then pulses the prescaler input once for each prescaler count that sees the edge's update (model/plant.py, Plant.next_count), 50 ps wide at the count's DCO edge less the hand-over, and reads f as each pulse falls, which the plant takes at the count plus the dither delay. Last it drives g with the next edge's count. The harness counts prescaler edges from the Gray codes itself, independently of timbre_counter, and detects a cycle slip as a change of the pairing of reference and feedback edges.

| Case | What it checks |
|---|---|
| reset | Every output bit 0 or 1 in every cycle while reset is held, after release and after a second reset mid-run, and every register at its reset value |
| cold_start_n16, cold_start_n12 | Four gates at range 0 to 3 and the fifth at the picked range's coarse 63, the codes model/finder.py solves from the same counts, an 8-cycle hold, one release, lock within 2,000 cycles with no slip, window count within 1 of 16 N |
| window_edges | A DCO scaled 1% either side of a tie between two ranges locks at the solved codes on both sides |
| finder_error | A DCO whose fastest code runs at 0.7 of the target sets the finder error bit and parks at the safe code with the dividers held, with no lock and no alarm |
| no_false_lock | Starts 6 and 12 fine codes off either way flag lock only with no slip and the right count |
| drift_recentring | Temperature ramps in lock step the coarse code, move the integrator by exactly 640 against it on the same edge, keep gear 2 and keep lock |
| coarse_limits | Drift at coarse 63 and 0 is blocked, sets the limit bit and never wraps |
| pinned_loss | Lock falls within 18 cycles of the integer part pinning at 31 |
| loss_and_relock | A 2% DCO step sets lock lost, restarts the sequence and locks again within 2,000 cycles |
| monitor | At both N and both signs, four onsets each, the alarm comes within 128 cycles of a 2% step, shows the deviating count and is cleared by a status read |
| restart_and_change_of_n | A restart and a change of N during a measurement and during tracking restart the sequence, which locks at the new N |
| registers | Reset values, write and read back, the manual clamp at range 3 coarse 32 fine 16, and manual mode locking at given codes |
| gear_change | At the change from gear 0 to gear 1 the lock detector judges a run with gear 1's limit. A first run from reset with a long gear 0, written to ki shift 1 and kf 2, steps the DCO by 0.6% in lock and finds the update at which a run first passes gear 0's limit of 8 and the lock falls. The reset's gear 0 keeps lock through that step. A second run starts gear 1 at that update and must keep the lock there and for 256 cycles after it |
| clamped_gains | Every ki shift and kf value outside its range, written one field at a time, reads back clamped and sets the clamped-write bit, which a status read clears. The loop then locks from reset within 2,000 cycles with each stored word and holds lock for 512 cycles |
| clamped_thresholds | A lock span of 0 and each run limit from 0 to 7, written one field at a time, read back clamped and set the clamped-write bit, which a status read clears. The loop then locks from reset within 2,000 cycles with each stored word at N = 16 and holds lock for 512 cycles |

You run it with `signoff sim signoff/timbre.toml logic` or alone with `build/venv/bin/python bench/logic.py`. It prints progress on stderr and "failures = N" and "cases = M" on stdout, and exits non-zero when it can't run (a missing tool, a build error, a simulator crash or a case that never reported). A register write in the first two edges after rst_n rises is lost, because the registers leave reset on the second edge, so the harness waits for it.

The logic runs as RTL, not as a netlist, and the plant is the model, not the transistor blocks. Every case runs on the one tt record with the DCO's phase at reset fixed, no noise and no metastability in the synchroniser. The recentring case reads filter.integrator, and the cold-start cases read gate_done and gate_count inside timbre_ctrl, so a rename of those nets fails those cases.
