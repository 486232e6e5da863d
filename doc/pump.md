# Pump path

This note covers pfd, charge_pump and loop_filter. Ports are those of the block interface table. Every figure here comes from the schematic, made by the targets of `benches/pump.mk`, which run the scripts in `benches/pump/` at the corners of the locked limits. The charge, currents and tail benches feed ib_pump from an ideal 16 µA source in place of bias_gen, so that they show the pump alone. The pump figures for the model (`make pump-gain`) take ib_pump from bias_gen.

## pfd

Two NAND flip-flops set on the rising edges of ref and fb (each input is inverted first) and clear through a four-input NAND. One weak inverter and a NOR stretch the reset, and hold pulls the same NOR, so hold high keeps up and dn low. Each side ends in two branches from one inverter, three inverters for up and dn and an inverter, a pass gate and an inverter for upb and dnb. The upb driver is sized apart from the dnb driver, on the charge bench, because the up source reaches its current along a different path from the down source.

## charge_pump

The pump is built from 1 µA units of equal gate area, N 0.975 by 2.3 µm and P 1.5 by 1.5 µm. Both run at about 130 to 145 mV over threshold at the typical corner. ib_pump enters sixteen N units. A 4 % wide copy of them feeds sixteen P units that make vbp. Seven units on each side are always on, and trim0, trim1 and trim2 add one, two and four more.

| Trim code k | trim2 trim1 trim0 | Units on each side | Share of ib_pump |
|---|---|---|---|
| 0 | 0 0 0 | 7 | 0.4375 |
| 1 | 0 0 1 | 8 | 0.5 |
| 3 | 0 1 1 | 10 | 0.625 |
| 7 | 1 1 1 | 14 | 0.875 |

Each code adds one unit, so adjacent codes are at most 8/7 = 1.143 apart. A unit has a quarter of the width of the 4 µA unit of the first cut at the same length, so its overdrive, its channel charge per microampere and the balance of the turn-off charges carry over. A longer unit at the same width would have put four times the gate area on each microampere and four times the edge charge with it.

Each source array switches at its source. While a switch is open, a pass gate holds the source node at a replica of vc from a five-transistor follower, so the source turns off within about 100 ps and is left with almost no drain-source voltage. Each array has a dummy copy switched the other way into a rail, so that the bias gates keep their charge from pulse to pulse.

The references carry a fixed 16 µA while the output switches carry 7 to 14 µA. Each reference therefore has a replica of the closed switch in its source made of a fixed part and three parts that are on while trim0, trim1 and trim2 are low (0.12, 0.24 and 0.56 of the switch). The parts are fitted so that the reference's switch drop follows the output's within 0.5 mV at every code, which is within 0.5 % of current.

## loop_filter

R1 is a 1.41 µm res_high_po strip of 77 µm. C1 is twenty 30 by 30 µm MIM units and C2 one 30.5 by 31 µm unit. Every MIM has its bottom plate on vss. The kit's MIM and MOSFET subcircuits ignore `mult` for their value, so every multiple device carries `m` as well.

| Figure (`make pump-filter`) | typical | slow | fast |
|---|---|---|---|
| R1 (kΩ) | 18.01 | 21.58 | 15.04 |
| C1 (pF) | 36.39 | 40.83 | 32.18 |
| C2, with R1's own capacitance and wiring (pF) | 1.93 | 2.16 | 1.70 |

CHARGE_SECTION

GAIN_SECTION

## Currents and leakage

The currents bench (`make pump-currents`) sweeps vc over the outer window (0.50 to 0.78 of vdd) in 15 steps with the switches held, at every code.

CURRENTS_TABLE

The DC current is 2.4 to 4.3 % above (7 + k)/16 of 16 µA, mostly from the wide up-reference mirror and the down sources' higher drain voltage, and the ratio of code 7 to code 0 is 1.986 at typical. The leakage is worst at the top of the window, where the off up source is near threshold in reverse, and stays below 4.6 nA at 125 °C against the 10 nA budget.

## Tail charge

The tail bench (`make pump-tail`) lets ref or fb set its flip-flop and hold clear it 1 ns later, so each source switches alone through the real pfd. It reports the charge that reaches vc after the switch gate crosses half of vdd, and the charge of the whole pulse beyond its flat current times its gate width (edge charge, both edges together).

TAIL_TABLE

The turn-off charges of up and down differ by at most 1.14 fC, at the fast corner, against the plan's 1 fC. The edge charges, which set the balance of a whole pulse, differ by at most 0.73 fC. Both runs switch one side alone, which lets the vc replica drift and holds the pulse current 5 to 15 % below its DC value, so the zero crossing of the charge bench is the better measure of balance.

## Simulation notes

The charge bench runs all its offsets in one deck, one reference period each, after one period that settles at the first offset. The bias gates and the vc replica remember the last period with a time constant of about 6 ns, so a jump of 50 ps in offset moves the charge of the next period by up to 0.03 fC. With the offsets in rising order, 25 or 50 ps apart, each period stays within about 0.01 fC of its steady state, which moves the zero crossing by about 1 ps.

A breakpoint source sets a time point every 5 ps from 0.3 ns before the first edge of each period to 1.3 ns after the last, and elsewhere the step is at most 50 ps. At code 3 and the typical corner, this gives the slope within ±50 ps of a fixed 1 ps step within 0.2 %, and the charge at ±400 ps of a fixed 2 ps step within 0.001 fC, at a fifth of the CPU time of the 2 ps step. A step limit of 10 ps through the whole period moved the slope by 1 %, and larger limits without the breakpoints lost whole pulses.
