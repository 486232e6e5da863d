# Pump path

This note covers pfd, charge_pump and loop_filter. Ports are those of the block interface table. Every figure here comes from the schematic, made by the targets of `benches/pump.mk`, which run the scripts in `benches/pump/` at the corners of the locked limits. The charge, currents and tail benches feed ib_pump from an ideal 16 µA source in place of bias_gen, so that they show the pump alone. The pump figures for the model (`make pump-gain`) take ib_pump from bias_gen. The charge, currents and gain figures were run again, by the same scripts, after the trimmed up gates got their transmission gates (see charge_pump). The tail and filter figures come from the cell before that change.

## pfd

Two NAND flip-flops set on the rising edges of ref and fb (each input is inverted first) and clear through a four-input NAND. One weak inverter and a NOR stretch the reset, and hold pulls the same NOR, so hold high keeps up and dn low. Each side ends in two branches from one inverter, three inverters for up and dn and an inverter, a pass gate and an inverter for upb and dnb. The upb driver is sized apart from the dnb driver, on the charge bench, because the up source reaches its current along a different path from the down source.

## charge_pump

The pump is built from 1 µA units of equal gate area, N 0.975 by 2.3 µm and P 1.5 by 1.5 µm. Both run at about 130 to 145 mV over threshold at the typical corner. ib_pump enters sixteen N units. A 4 % wide copy of them feeds sixteen P units that make vbp. Seven units on each side are always on, and trim0, trim1 and trim2 add one, two and four more.

| Trim code k | trim2 trim1 trim0 | Units on each side | Share of ib_pump |
|---|---|---|---|
| 0 | 0 0 0 | 7 | 0.4375 |
| 1 | 0 0 1 | 8 | 0.5 |
| 2 | 0 1 0 | 9 | 0.5625 |
| 3 | 0 1 1 | 10 | 0.625 |
| 4 | 1 0 0 | 11 | 0.6875 |
| 5 | 1 0 1 | 12 | 0.75 |
| 6 | 1 1 0 | 13 | 0.8125 |
| 7 | 1 1 1 | 14 | 0.875 |

Each code adds one unit, so adjacent codes are at most 8/7 = 1.143 apart. A unit has a quarter of the width of the 4 µA unit of the first cut at the same length, so its overdrive, its channel charge per microampere and the balance of the turn-off charges carry over. A longer unit at the same width would have put four times the gate area on each microampere and four times the edge charge with it.

The gates of the trimmed units take vbn and vbp through pass gates, and a hold-off device pulls each gate to its rail while its bit is low. vbp falls to 0.47 V at ss and -40 °C, below the threshold of a PMOS pass device, so each up-side pass gate is a PMOS and an NMOS in parallel. vbn rises to 0.755 V at the same corner, and the plain NMOS pass devices of the down side still pass it within 0.1 mV. The failure note "Pump's trimmed up units nearly off at slow and cold" gives the figures before and after the change.

Each source array switches at its source. While a switch is open, a pass gate holds the source node at a replica of vc from a five-transistor follower, so the source turns off within about 100 ps and is left with almost no drain-source voltage. Each array has a dummy copy switched the other way into a rail, so that the bias gates keep their charge from pulse to pulse.

The references carry a fixed 16 µA while the output switches carry 7 to 14 µA. Each reference therefore has a replica of the closed switch in its source made of a fixed part and three parts that are on while trim0, trim1 and trim2 are low (0.12, 0.24 and 0.56 of the switch). The parts are fitted so that the reference's switch drop follows the output's within 0.5 mV at every code, which is within 0.5 % of current.

## loop_filter

R1 is a 1.41 µm res_high_po strip of 77 µm. C1 is twenty 30 by 30 µm MIM units and C2 one 30.5 by 31 µm unit. Every MIM has its bottom plate on vss. The kit's MIM and MOSFET subcircuits ignore `mult` for their value, so every multiple device carries `m` as well.

| Figure (`make pump-filter`) | typical | slow | fast |
|---|---|---|---|
| R1 (kΩ) | 18.01 | 21.58 | 15.04 |
| C1 (pF) | 36.39 | 40.83 | 32.18 |
| C2, with R1's own capacitance and wiring (pF) | 1.93 | 2.16 | 1.70 |

## Net charge against offset

The charge bench drives ref and fb at 50 MHz through 1 kΩ and a kit inverter each, with fb offset from ref by -400 to +400 ps in steps of 50 ps, and by ±25 ps. vc starts at 0.64 of vdd, and the bench integrates the current into loop_filter over the reference period centred on each ref edge. `make pump-charge` runs every code at the typical corner (713 CPU s) and `make pump-charge-corners` codes 0, 3 and 7 at slow and fast (562 CPU s). Positive offsets mean fb lags ref, so the charge rises with offset, and a negative zero crossing means that up delivers more charge than down at zero offset.

| Corner | Trim code | zero crossing (ps) | slope within ±200 ps (fC/ns) | slope beyond ±200 ps (fC/ns) | DC current at 0.64 of vdd (µA) | up and dn width at zero offset (ps) |
|---|---|---|---|---|---|---|
| typical | 0 | -20.0 | 8.20 | 7.18 | 7.24 | 205, 223 |
| typical | 1 | -18.8 | 9.33 | 8.17 | 8.25 | 205, 223 |
| typical | 2 | -15.3 | 10.44 | 9.13 | 9.25 | 206, 223 |
| typical | 3 | -13.9 | 11.56 | 10.12 | 10.25 | 206, 223 |
| typical | 4 | -6.9 | 12.74 | 11.11 | 11.30 | 206, 223 |
| typical | 5 | -5.8 | 13.85 | 12.11 | 12.32 | 206, 223 |
| typical | 6 | -3.4 | 14.95 | 13.08 | 13.34 | 206, 223 |
| typical | 7 | -2.3 | 16.05 | 14.10 | 14.39 | 206, 223 |
| slow | 0 | -42.6 | 8.41 | 7.20 | 7.25 | 266, 294 |
| slow | 3 | -33.4 | 11.87 | 10.16 | 10.24 | 267, 294 |
| slow | 7 | -21.3 | 16.48 | 14.03 | 14.38 | 267, 294 |
| fast | 0 | -12.2 | 8.18 | 7.24 | 7.30 | 163, 171 |
| fast | 3 | -7.6 | 11.50 | 10.24 | 10.34 | 164, 171 |
| fast | 7 | 2.0 | 15.88 | 14.26 | 14.51 | 164, 171 |

Every zero crossing lies within 43 ps, against 75 ps. At zero offset up delivers more charge than down by 0.2 fC at code 0 and almost nothing at code 7 at typical, and by 0.41 and 0.35 fC at slow. That excess changes little with the code while the slope doubles, so the crossing in picoseconds is largest at the low codes and the slow corner (-42.6 ps at code 0). The loop at the slow corner needs code 4 or 5 (see below), where the crossing is about -28 ps. Beyond ±200 ps the slope follows the DC current within 2.1 % at typical and fast and within 2.5 % at slow. The slope near zero offset is given in the next section, from runs that count each offset's steady state.

## Pump gain for the model

`benches/pump/gain.py` holds the function that the model calls:

```
pump_figures(workdir, corner=None, jobs=1) -> PumpFigures
```

It runs at the corner named by `SIGNOFF_CORNER` unless one is given, with the header of `spice.header_for` (signoff's own `$SIGNOFF_HEADER` when signoff runs it) and signoff's `$SIGNOFF_NETLIST` in place of the cell files when that is set. ib_pump comes from bias_gen with its other outputs loaded, so the figures carry the corner's pump current. For each code the pfd and pump run at fb offsets of -50, 0 and +50 ps, two reference periods each with the second counted, and the function returns the least-squares slope of net charge against offset (`icp`, in A, which is C per second of offset), the offset at which the charge crosses zero (`offset_s`, in s, positive when fb lags ref) and the current into vc at 0.64 of vdd with both switches off (`leak_a`, in A), each as a list over codes 0 to 7, with `ib_pump_a`. It raises an error when a run fails, when the charge falls with offset, or when the zero crossing lies outside ±50 ps. All eight codes take 1,022 CPU s for the three corners of `make pump-gain`, which also writes `build/pump/gain/pump_CORNER.json`. Before the trimmed up gates got their transmission gates, a run at the slow corner alone with signoff's variables set by hand (header, and a netlist of the four cells) gave the same figures as `make pump-gain` to the last digit.

| Trim code | slope, typical (µA) | slow | fast | slow_cold | zero crossing, typical (ps) | slow | fast | slow_cold |
|---|---|---|---|---|---|---|---|---|
| 0 | 9.31 | 7.57 | 11.62 | 8.24 | -20.5 | -45.0 | -10.5 | 0.6 |
| 1 | 10.58 | 8.59 | 13.21 | 9.43 | -19.2 | -43.3 | -9.2 | 6.8 |
| 2 | 11.84 | 9.62 | 14.77 | 10.64 | -15.5 | -38.5 | -6.5 | 13.0 |
| 3 | 13.08 | 10.62 | 16.29 | 11.83 | -14.1 | -37.2 | -4.9 | 18.3 |
| 4 | 14.43 | 11.74 | 17.94 | 13.07 | -6.7 | -28.7 | 1.1 | 25.0 |
| 5 | 15.61 | 12.77 | 19.40 | 14.23 | -5.5 | -27.8 | 2.5 | 29.4 |
| 6 | 16.76 | 13.81 | 20.78 | 15.38 | -2.9 | -24.9 | 4.7 | 33.5 |
| 7 | 17.87 | 14.84 | 22.14 | 16.49 | -1.7 | -24.1 | 6.1 | 37.4 |

| Figure | typical | slow | fast | slow_cold |
|---|---|---|---|---|
| ib_pump from bias_gen (µA) | 16.04 | 12.81 | 20.01 | 13.98 |
| largest ratio of adjacent codes | 1.136 | 1.135 | 1.136 | 1.145 |
| code 7 over code 0 | 1.919 | 1.960 | 1.905 | 2.002 |
| slope of code 0 over (7/16) ib_pump | 1.327 | 1.351 | 1.328 | 1.347 |
| slope of code 7 over (14/16) ib_pump | 1.274 | 1.323 | 1.265 | 1.349 |
| leakage at 0.64 of vdd (nA) | -0.007 | 0.024 | -0.007 | -0.007 |

The slope is 1.27 to 1.35 times the DC current at the locked corners, and more so at the low codes. Within ±50 ps of zero both pulses are short, and their widths and edge charge change with offset, so the charge does not follow the DC current times the offset there. Far from zero it does, as the charge table above shows. The trim rule must therefore aim at these slopes rather than at (7 + k)/16 of ib_pump. Adjacent codes stay within 8/7 of each other at the locked corners. At the first cut's measured Kvco, a 2 MHz loop needs a slope of about 11.6 µA at typical, 12.3 µA at slow and 12.0 µA at fast, which fall between codes 1 and 2, 4 and 5, and 0 and 1.

At slow_cold the slope is 1.35 times the DC current at every code, so the steps keep their full unit ratio, and codes 0 and 1 are 1.145 apart, just over 8/7 and inside the plan's bar of 1.15 for a trim step. The zero crossing there is positive and grows with the code, because the up units deliver 2.8 % less current than the down units at 0.64 of vdd (see Currents and leakage). Every code stays well within the 75 ps of review R8.

## Currents and leakage

The currents bench (`make pump-currents`) sweeps vc over the outer window (0.50 to 0.78 of vdd) in 15 steps with the switches held, at every code.

| Figure | typical | slow | fast |
|---|---|---|---|
| up and down current at 0.64 of vdd, code 0 (µA) | 7.24, 7.24 | 7.27, 7.22 | 7.31, 7.29 |
| up and down current at 0.64 of vdd, code 3 (µA) | 10.24, 10.25 | 10.29, 10.19 | 10.34, 10.34 |
| up and down current at 0.64 of vdd, code 7 (µA) | 14.38, 14.40 | 14.44, 14.32 | 14.52, 14.51 |
| worst up and down difference over the window, any code (%) | 2.52 | 2.63 | 2.68 |
| leakage with both switches off, worst over the window, any code (nA) | 1.13 | 4.57 | 0.15 |

The DC current is 2.4 to 4.3 % above (7 + k)/16 of 16 µA, mostly from the wide up-reference mirror and the down sources' higher drain voltage, and the ratio of code 7 to code 0 is 1.987 at typical. The leakage is worst at the top of the window, where the off up source is near threshold in reverse, and stays below 4.6 nA at 125 °C against the 10 nA budget.

At slow_cold the bench ran at codes 0 and 7 with 13.95 µA into ib_pump, the bias_gen figure there. At code 7 and 0.64 of vdd the up current is 12.18 µA against 12.53 µA down. Over the window the two are 5.2 % apart at both codes, at the top of the window, which is over the plan's 5 %. The down current rises across the window at -40 °C, and the failure note "Pump up and down apart at the top of the window, slow and cold" gives the figures. This is not mended.

## Tail charge

The tail bench (`make pump-tail`) lets ref or fb set its flip-flop and hold clear it 1 ns later, so each source switches alone through the real pfd. It reports the charge that reaches vc after the switch gate crosses half of vdd, and the charge of the whole pulse beyond its flat current times its gate width (edge charge, both edges together).

| Figure | typical | slow | fast |
|---|---|---|---|
| turn-off charge, up and down, code 0 (fC) | 9.2, -8.5 | 9.8, -10.3 | 8.6, -7.6 |
| turn-off charge, up and down, code 3 (fC) | 12.6, -12.0 | 13.5, -14.2 | 11.8, -10.7 |
| turn-off charge, up and down, code 7 (fC) | 17.2, -16.6 | 18.6, -19.5 | 16.1, -14.9 |
| turn-off charge, up plus down, code 0 (fC) | 0.67 | -0.48 | 1.08 |
| turn-off charge, up plus down, code 3 (fC) | 0.62 | -0.68 | 1.10 |
| turn-off charge, up plus down, code 7 (fC) | 0.60 | -0.94 | 1.14 |
| edge charge, up plus down, code 0 (fC) | 0.10 | 0.31 | 0.01 |
| edge charge, up plus down, code 3 (fC) | -0.02 | 0.30 | -0.03 |
| edge charge, up plus down, code 7 (fC) | -0.23 | 0.73 | -0.29 |

The turn-off charges of up and down differ by at most 1.14 fC, at the fast corner, against the plan's 1 fC. The edge charges, which set the balance of a whole pulse, differ by at most 0.73 fC. Both runs switch one side alone, which lets the vc replica drift and holds the pulse current 5 to 13 % below its DC value, so the zero crossing of the charge bench is the better measure of balance.

## Not run

No mismatch samples of the pump were run, so the up and down difference above is systematic only. The charge sweeps at slow and fast and the tail bench cover codes 0, 3 and 7, and the gain runs every code at every corner. The currents bench was not run with bias_gen's corner currents at the locked corners, which the gain runs include. The tail bench was not run again after the trimmed up gates were changed. Of the crossings of the specification's ranges, the gain runs cover all four (their figures are in the crossings note, "Corner crossings"), and at slow_cold the charge bench was run at code 7 and the currents bench at codes 0 and 7.

## Simulation notes

The charge bench runs all its offsets in one deck, one reference period each, after two periods that settle at the first offset. The bias gates and the vc replica remember the last period. The first period after the operating point, or after a jump of 50 ps in offset, lies up to 0.03 fC from its steady state, and the second within 0.003 fC. With the offsets in rising order, 25 or 50 ps apart, each period of the sweep lies within about 0.01 fC of its steady state, which moves the zero crossing by about 1 ps. The gain runs count the second of two periods at each offset, and at the typical corner their slopes lie 1.8 to 2.8 % below the slopes within ±50 ps of the sweep, which has one period an offset.

A breakpoint source sets a time point every 5 ps from 0.3 ns before the first edge of each period to 1.3 ns after the last, and elsewhere the step is at most 50 ps. At code 3 and the typical corner, this gives the slope within ±50 ps of a fixed 1 ps step within 0.2 %, and the charge at ±400 ps of a fixed 2 ps step within 0.001 fC, at a fifth of the CPU time of the 2 ps step. A fixed step of 5 ps through the whole period moved single charges by up to 0.02 fC, and larger steps without the breakpoints lost whole pulses.
