# Dividers and counter front end

The feedback divider is a TSPC divide-by-4 prescaler followed by a TSPC divide-by-3 or 4 stage, so the DCO is divided by N = 12 or 16 before the bang-bang detector. A transistor Gray counter on the prescaler output gives the logic its frequency count. All three blocks are ASAP7 rvt schematics in analog/ with a wire capacitor on every internal net.

## Design

The prescaler is a two-flop Johnson counter of true single-phase clock flops. A NOR of the first flop's output and the inverted hold gates the second flop's input, so the hold is synchronous to the DCO. Held, the prescaler rests with its output low, and the first DCO edge that samples hold_n high raises the output.

div34 counts the prescaler output with two TSPC flops. When sel is low the next-state gate skips one state and the stage divides by 3. The output then has a duty of one third, so a third flop retimes it on the falling clock edge and the two are ORed, which gives 50% in both modes. When sel is high the retiming flop is cleared and the Johnson output alone sets the duty.

div34's hold acts on its flop outputs directly, because its clock stops while the prescaler is held. The held state forces the retiming flop high, so fb is high while hold_n is low. The first prescaler edge after release then moves the counter into its first count with fb already high, fb falls after N/2 DCO periods, and its first rising edge comes N DCO periods after the releasing DCO edge. A held state with fb low at count zero would instead give a rising edge on the releasing edge itself, a whole reference cycle early.

count_fe is a synchronous 4-bit reflected Gray counter of TSPC flops. Its next state is formed from the bits alone (the parity of g1 to g3 sets whether g0 or a higher bit toggles), so one bit changes per count and the counter joins the Gray cycle from any power-up state. The logic samples g through a two-flop synchroniser on every reference edge. A weak keeper holds each stored bit while the clock sits low during a hold.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| prescaler | clk | in | DCO tap from tap_buf |
| prescaler | hold_n | in | active-low hold, sampled on rising clk |
| prescaler | out | out | clk divided by 4, to div34 and count_fe |
| div34 | clk | in | prescaler output |
| div34 | sel | in | low divides by 3 (N = 12), high by 4 (N = 16) |
| div34 | hold_n | in | active-low hold, level sensitive |
| div34 | out | out | fb to the detector's d input |
| count_fe | clk | in | prescaler output |
| count_fe | g0 to g3 | out | Gray count, g0 is the least significant bit |

Every block has vdd and vss as its last two ports.

## Hold and release

You hold both dividers by driving hold_n low from timbre_seq. The prescaler needs two DCO edges to reach its held state. Release hold_n from a flop on a rising ref_clk edge. The release latency is the time from the first rising DCO edge that follows hold_n's rise to the first rising fb edge. It is N DCO periods plus the divider delay in the results below.

hold_n must rise ahead of a DCO edge by the prescaler's setup time for that edge to release the dividers. When it rises later, the next edge releases them and fb comes one DCO period later. The window run (`bench/dividers.py --corner tt --wires 1 --run window`, schematic, N = 16) moved hold_n's rise toward a clk edge:

| hold_n lead before the clk edge (ps) | Latency from that edge (DCO periods) |
|---|---|
| 39.2 | 16.235 |
| 24.3 | 16.235 |
| 14.3 | 16.235 |
| 4.3 | 17.235 |

count_fe keeps counting from where it was when the prescaler stops and restarts, so the logic must not use the count across a hold.

## Benches

| Deck or script | What it runs |
|---|---|
| bench/decks/div_release.sp | prescaler, div34 and count_fe released from hold at one N, fb and the counter loaded by their next stages |
| bench/decks/div_speed.sp | the same chain at one input frequency with sel high, for the speed search |
| bench/decks/div_setup.sp | prescaler copies side by side, each with its own tap stand-in and its own hold_n released at its own lead before one clk edge, for the prescaler's setup time |
| bench/dividers.py | both release runs and the setup search at one corner (`--run release`, the default), the bisection of the highest working input frequency (`--run speed`) and the release window (`--run window`) |

In every deck the clock comes from a 15 ps source behind 50 ohm through an nfin=3 inverter and a driver, as tap_buf drives it, and hold_n and sel come from logic-sized inverters. fb is loaded by an nfin=4 inverter and each g bit by an nfin=1 inverter. The decks start from 0 V with `uic`, because the chain's operating point does not converge, and hold_n sets the dividers before the release.

You run one corner with `build/venv/bin/python bench/dividers.py --corner tt --wires 2`. The loop bench calls `measure(corner_name=None, folder=..., wires=W)`, which returns the figures in the first results table under the names fb_delay_n12_ps, fb_delay_n16_ps, release_n12_periods, release_n12_ps, release_n16_periods, release_n16_ps, duty_n12_pct, duty_n16_pct, power_n12_uw, power_n16_uw, gray_bad_steps and gray_steps, and the timing figures below. `setup=False` leaves out the setup search.

| Figure | What it is |
|---|---|
| prescaler_delay_ps | clk rise at the prescaler's pin to the prescaler's output rise, mean over every count after the release in both runs |
| count_fe_delay_ps, count_fe_delay_max_ps | the same clk rise to the first change of a g bit, mean and largest |
| count_fe_counts | counts timed |
| prescaler_setup_ps | least lead of hold_n's rise before a clk edge, both at vdd/2 at the prescaler's pins, for which that edge releases the prescaler |
| prescaler_setup_resolution_ps | width of the bracket the search ends with |

The first two come from the release runs' waveforms and cost no run. The setup search runs div_setup.sp twice at 4.0 GHz. Eight copies with hold_n's source 7.5 ps apart bracket the setup time, and eight more split that bracket, about 12 CPU seconds at tt. Each copy has its own tap stand-in so that the clock edge at each prescaler is the release runs' edge. The blocks bench forms the model's release and count delays from these figures (Loop model, Timing of the codes). `highest_frequency()` returns prescaler_max_ghz and count_fe_max_ghz. The two release runs of one corner take 111 to 136 CPU seconds at tt and ff_cold (wires 2, beside other runs) and run side by side, and a speed search takes 250 to 290 CPU seconds in one process.

## Results

The figures below come from the schematic. The release runs are `bench/dividers.py --corner CORNER --wires 1` (div_release at N = 12 with a 3.0 GHz clock and at N = 16 with 4.0 GHz). The delay is the release latency less N DCO periods, so it is also the delay from a rising edge at the prescaler's clk pin to the fb edge it makes. The loop model adds tap_buf's own delay to it. Power is the chain's own supply (prescaler, div34 and count_fe) after release. The crossings ss_cold and ff_hot_low were run once, outside CI.

| Corner | Latency N = 12 (periods, ps) | Latency N = 16 (periods, ps) | Delay N = 12 / 16 (ps) | Duty N = 12 / 16 (%) | Power N = 12 / 16 (uW) |
|---|---|---|---|---|---|
| tt | 12.178, 4059.3 | 16.236, 4059.0 | 59.2 / 58.9 | 49.86 / 49.88 | 5.3 / 6.5 |
| ss_hot | 12.252, 4084.1 | 16.334, 4083.6 | 83.9 / 83.4 | 49.80 / 49.76 | 5.2 / 6.2 |
| ff_cold | 12.129, 4043.2 | 16.172, 4043.0 | 43.1 / 42.9 | 49.90 / 49.93 | 5.9 / 7.3 |
| ss_cold | 12.220, 4073.4 | 16.292, 4073.1 | 73.3 / 73.0 | 49.84 / 49.84 | 4.5 / 5.6 |
| ff_hot_low | 12.170, 4056.9 | 16.226, 4056.6 | 56.7 / 56.4 | 49.86 / 49.90 | 5.3 / 6.5 |

The timing figures come from the blocks bench's divider step at wires 2 (`bench/blocks.py --corner CORNER --wires 2`, schematic), over the 16 counts after the release in the two release runs. The setup time is the middle of the final bracket, 0.93 to 0.94 ps wide at every corner.

| Corner | Prescaler, clk pin to output (ps) | count_fe, clk pin to g, mean and largest (ps) | Setup time for hold_n (ps) |
|---|---|---|---|
| tt | 20.9 | 58.2, 61.4 | 15.5 |
| ss_hot | 29.0 | 81.4, 88.9 | 23.6 |
| ff_cold | 15.6 | 43.7, 48.3 | 11.1 |

Every release run at every corner stepped count_fe through its Gray sequence with one bit change per count and no wrong step (12 counts over the two runs).

The speed runs are `bench/dividers.py --corner CORNER --wires 1 --run speed`, a six-step bisection of the input frequency between 4 and 36 GHz on div_speed. Each run checks 18 prescaler periods and 17 Gray steps, a whole cycle. The count_fe column is the prescaler output rate, and its bound is coarser because it follows the prescaler's bisection.

| Corner | Prescaler divides correctly up to (GHz) | count_fe counts correctly up to (GHz) |
|---|---|---|
| tt | 33.5 | 7.0 |
| ss_hot | 22.5 | 5.0 |
| ff_cold | 35.5 (every step passed, so this is the search's top) | 8.9 |

The architecture (Analog blocks) asks the prescaler to divide correctly to 10 GHz at ff_cold and to 1.2 times the fastest frequency the sequence visits at every corner, and count_fe to count at 2.5 GHz. The figures above clear 10 GHz and 2.5 GHz at all three corners. The fastest visited frequency of each corner comes from the DCO tables of the blocks bench, which this guide does not repeat. The speed search was not run at the crossings.
