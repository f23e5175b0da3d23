# Device and delay tables

You size every transistor of timbre-rx from these tables. Each table is simulated on the ASAP7 BSIM-CMG models in ngspice at the three corners of the specification (tt, ss_hot, ff_cold), from schematic-level decks with no layout. The corner sets the model file, vdd, temperature and the wire capacitance. Every file is written by bench/tables.py and begins with a comment line that says so. Do not edit the tables by hand.

## Regenerating

You regenerate all four tables with

```
make tables
```

which runs `build/venv/bin/python bench/tables.py --wires 1`, the schematic wire load, since you size from the schematic. To rerun one table, add `--table devices` (or inverter, moscap, switch). The script runs two ngspice processes at once, keeps its decks and logs under build/tables/<corner>/<table>/ and prints its CPU seconds at the end. A full run takes under 40 CPU seconds, nearly all of it in the inverter transient.

You read a table in Python with `read_table(path)` from bench/tables.py, which checks the banner and returns one dict a row with numbers as floats. With numpy, pass `skip_header=1` to `genfromtxt`, since its `comments` option takes the banner for the column names.

## Tables

| File | Deck | Analysis | Rows per corner |
|---|---|---|---|
| devices.csv | bench/decks/table_devices.sp | DC sweep of the gate in 5 mV steps | 312 at tt and ss_hot, 336 at ff_cold |
| inverter.csv | bench/decks/table_inverter.sp | transient, 0.5 ps steps | 32 |
| moscap.csv | bench/decks/table_moscap.sp | DC sweep of the gate from 0 to vdd | 8 |
| switch.csv | bench/decks/table_switch.sp | DC sweep of the drain by 10 mV each way | 8 |

Every figure is for one fin, simulated on one-fin devices. You multiply by the fin count of your device. A four-fin capacitor run of moscap at tt gave exactly four times the one-fin charge.

### devices.csv

Nmos and pmos in rvt, lvt and slvt at l = 20n and 40n. The source and body sit on their rail. The gate steps from 0.1 V to vdd in 50 mV steps, and the last row of each sweep is at vdd itself. The drain sits at |Vds| = vdd/2 or vdd.

| Column | Meaning |
|---|---|
| vds_v, vgs_v | magnitudes of Vds and Vgs in volts |
| id_ua | drain current in uA |
| gm_us | transconductance in uS |
| gm_id_per_v | gm/Id in 1/V |
| gds_us | output conductance in uS |
| cgg_ff | small-signal gate capacitance in fF, overlap and fringe included |

Id, gm, gds and Cgg are the model's operating-point values at each sweep point.

### inverter.csv

An inverter of n fins in each device (rvt, l = 20n, n from 1 to 8) drives `fanout` copies of itself plus one wire capacitor (0.15 fF at tt, scaled by the corner's cscale). A shaping inverter of the same size and fanout drives it, behind 50 ohm and a 20 ps source edge, so the input edge is the one a real chain makes.

| Column | Meaning |
|---|---|
| rise_delay_ps | input falling through vdd/2 to output rising through vdd/2 |
| fall_delay_ps | input rising through vdd/2 to output falling through vdd/2 |
| rise_slew_ps, fall_slew_ps | output 20 to 80 % transition time |
| cin_per_fin_ff | input capacitance divided by n |

At half the time step (tt) no inverter figure moves by more than 1.3 %.

The input capacitance is the charge the input takes over a whole edge divided by vdd, averaged over the rising and falling edge. It includes the Miller charge of the gate-drain overlap and so does not depend on the fanout. An inverter of n fins presents n times this figure.

### moscap.csv

A FinFET capacitor (nmos and pmos in rvt and lvt, l = 20n and 40n) has its gate on a node that swings from 0 to vdd. Its source and drain are tied to a code line at 0 or at vdd, and its body sits on its own rail. The capacitance is the gate charge taken over the swing divided by vdd. The deck sweeps the gate and integrates Cgg, and the script checks the result against the model's own gate charge.

| Column | Meaning |
|---|---|
| cap_code_low_ff | code line at 0 |
| cap_code_high_ff | code line at vdd |
| difference_ff | switched capacitance per fin, the difference of the two |

An nmos capacitor is large with its code line at 0 and a pmos capacitor with its code line at vdd. The small state is the overlap and fringe capacitance alone. The DCO's banks are sized from difference_ff.

### switch.csv

An nmos or pmos switch (rvt and lvt, l = 20n and 40n) is fully on with |Vgs| = vdd, source on its rail, and its drain swept 10 mV either side of the source. ron_ohm is the inverse slope of the drain current, the resistance of one fin. A switch of n fins has ron_ohm/n.

## Limits

The tables cover only the three CI corners. The crossings ss_cold and ff_hot_low are not in them. Random mismatch is not in them either, since the kit has no mismatch models.
