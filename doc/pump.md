# Pump path

This note covers pfd, charge_pump and loop_filter. Ports are those of the block interface table. Figures come from the targets pump and pump-charge-corners of `benches/pump.mk`, which run the scripts in `benches/pump/` at the corners of the locked limits. Every bench feeds ib_pump from an ideal 16 µA source in place of bias_gen, and the currents bench can also take bias_gen's corner values.

## pfd

Two NAND flip-flops set on the rising edges of ref and fb (each input is inverted first) and clear through a four-input NAND. One weak inverter and a NOR stretch the reset, and hold pulls the same NOR, so hold high keeps up and dn low. Each side ends in two branches from one inverter, three inverters for up and dn and an inverter, a pass gate and an inverter for upb and dnb. The upb driver is sized apart from the dnb driver, on the charge bench, because the up source reaches its current along a different path from the down source.

## charge_pump

The pump is built from 4 µA units of equal gate area, N 3.9 by 2.3 µm and P 6 by 1.5 µm, both at about 140 mV of overdrive at the typical corner. ib_pump enters four N units. A 4 % wide copy of them feeds four P units that make vbp. Three units on each side are always on, and trim0 and trim1 gate one and two more, which gives 3, 4, 5 or 6 units. Both references have a replica of the closed switch in their source, trimmed with the code.

Each source array switches at its source. While a switch is open, a pass gate holds the source node at a replica of vc from a five-transistor follower, so the source turns off within about 100 ps and is left with almost no drain-source voltage. Each array has a dummy copy switched the other way into a rail, so that the bias gates keep their charge from pulse to pulse. Without the dummies the pump delivered half its current in a 250 ps pulse.

## loop_filter

R1 is a 1.41 µm res_high_po strip of 77 µm. C1 is twenty 30 by 30 µm MIM units and C2 one 30.5 by 31 µm unit. Every MIM has its bottom plate on vss. The kit's MIM and MOSFET subcircuits ignore `mult` for their value, so every multiple device carries `m` as well.

| Figure | typical | slow | fast |
|---|---|---|---|
| R1 (kΩ) | 18.01 | 21.58 | 15.04 |
| C1 (pF) | 36.39 | 40.83 | 32.18 |
| C2, with R1's own capacitance and wiring (pF) | 1.93 | 2.16 | 1.70 |

## Net charge against offset

The charge bench drives ref and fb at 50 MHz through 1 kΩ and a kit inverter each, with fb offset from ref by -400 to +400 ps in 50 ps steps. vc starts at 0.64 of vdd, and the bench integrates the current into loop_filter over the whole second reference period.

| Figure | typical | slow | fast |
|---|---|---|---|
| zero crossing (ps) | -4.1 | -32.7 | 6.4 |
| slope within ±200 ps (fC/ns) | 17.73 | 18.07 | 17.54 |
| slope within ±50 ps (fC/ns) | 19.32 | 19.96 | 19.28 |
| slope beyond ±200 ps (fC/ns) | 16.09 | 15.95 | 16.21 |
| up and dn width at zero offset (ps) | 204, 222 | 265, 293 | 162, 169 |

Near zero offset the later pulse is up to 20 ps shorter than it is far out, so the small-signal gain in lock is about 20 fC/ns, a quarter above the pump current.

The charge figures above are from `make pump-charge` and `make pump-charge-corners` after the replica follower went to 24 µA. The currents, tail charge and leakage below were measured before that change and have not been run again.

## Currents, tail charge and leakage

The currents bench sweeps vc over the window with the switches held, at trim code 1. The tail bench lets ref or fb set its flip-flop and hold clear it 1 ns later, so each source switches alone through the real pfd. It reports the charge that reaches vc after the switch gate crosses half of vdd, and the charge of the whole pulse beyond its flat current times its gate width (edge charge, both edges together).

| Figure | typical | slow | fast |
|---|---|---|---|
| up current over the window (µA) | 16.36 to 16.59 | 16.37 to 16.64 | 16.34 to 16.58 |
| down current over the window (µA) | 16.29 to 16.72 | 16.31 to 16.65 | 16.32 to 16.88 |
| worst up and down difference (%) | 2.20 | 2.00 | 3.21 |
| leakage, both switches off, worst over the window (nA) | 1.0 | 4.5 | 0.12 |
| turn-off charge, up and down (fC) | 19.4, -19.9 | 20.8, -24.2 | 18.2, -17.4 |
| edge charge, up plus down (fC) | 0.51 | 1.55 | -0.05 |

The turn-off charges differ by 0.4 fC at typical, 3.4 fC at slow and 0.8 fC at fast, and the edge charges by 0.5, 1.6 and 0.05 fC. Both runs switch one side alone, which lets the vc replica drift by up to 80 mV and holds the pulse current 5 to 15 % below its DC value, so the zero crossing of the charge bench is the better measure of balance.

Trim codes 0, 2 and 3 give 0.761, 1.248 and 1.496 of code 1 at 0.64 of vdd at the typical corner, and the same to within 0.003 at slow and fast. The replica switches in the two references narrow as the code rises, because the references carry a fixed 16 µA while the output switches carry the trimmed current.

With bias_gen's corner currents (12.79 µA at slow, 19.98 µA at fast) and trim code 3, the pump delivers 19.5 to 20.0 µA and 30.4 to 31.3 µA, with a worst difference of 2.5 % and 2.7 %. At code 1 the pump delivers about 3 % more than ib_pump, mostly from the wide up-reference mirror and the down sources' higher drain voltage.
