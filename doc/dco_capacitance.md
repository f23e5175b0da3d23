# DCO node capacitance

Every ring node carries the same parts, so one node's table stands for all eight. You use it to see where the node's capacitance goes and how much of it the codes can switch. The period ratio of a range is about the fixed total plus the switched coarse bank, over the fixed total.

The figures come from bench/decks/dco_capacitance.sp (schematic), which swings each part's node across the supply in 20 ps and divides the charge by vdd. The next stage's gates are measured with their output driving 30 fF, so part of their Miller charge is in the figure. You rerun it with

```
build/venv/bin/python bench/spice.py bench/decks/dco_capacitance.sp --corner tt --wires 2
```

## Fixed part

All codes are high (every bank unit switched out). Values in fF.

| Part | tt | ss_hot | ff_cold |
|---|---|---|---|
| Next stage gates, four legs (67 nmos and 67 pmos fins, lvt, l=40n) | 10.89 | 9.34 | 13.56 |
| Own drains, four legs | 1.51 | 1.43 | 1.61 |
| Latch gates and drains | 0.39 | 0.36 | 0.45 |
| Hold or dummy drain (32 fins, slvt) | 0.36 | 0.39 | 0.38 |
| phase_buf and tap_buf inputs | 0.65 | 0.58 | 0.76 |
| Wire | 0.15 | 0.17 | 0.13 |
| Coarse bank, 63 units out | 14.21 | 13.32 | 15.12 |
| Fine bank, 31 units out | 0.70 | 0.66 | 0.74 |
| Proportional element, plate at vhi | 0.07 | 0.06 | 0.09 |
| Fixed total | 28.9 | 26.3 | 32.8 |

## Switched part

Capacitance added when every unit of a bank is switched in (its code line low). Values in fF.

| Part | tt | ss_hot | ff_cold |
|---|---|---|---|
| Coarse bank, 63 units | 50.06 | 37.53 | 71.66 |
| Fine bank, 31 units | 2.46 | 1.85 | 3.53 |
| Proportional element, vlo against vhi | 0.019 | 0.014 | 0.028 |

From these parts the period ratio would be 2.73 at tt, 2.43 at ss_hot and 3.18 at ff_cold. The frequency bench measures 6 to 8% less, because the gates' Miller charge is larger inside the ring than in this bench. The fine bank spans 3.10 coarse steps at all three corners, and the proportional element moves 0.245, 0.238 and 0.246 of a fine unit.

## Why the units are long

The off part of a varactor is its gate overlap and fringe, which does not grow with length, while the switched part does. One fin of nmos_slvt switches 0.027 fF at l=20n and 0.079 fF at l=60n at tt, against 0.023 fF off in both. At l=20n a coarse bank's off part alone would hold the ratio near 2, so the banks use l=60n.
