# Pump up and down apart at the top of the window, slow and cold

At slow_cold (ss, 1.71 V, -40 °C, passives high) the currents bench with 13.95 µA into ib_pump finds up and down 5.2 % apart at the top of the outer window (0.78 of vdd), against the plan's 5 %. At 0.64 of vdd they are 2.8 % apart, and at the locked corners at most 2.7 % over the whole window.

| Code 7 at slow_cold (µA) | up | down |
|---|---|---|
| vc at 0.50 of vdd | 12.23 | 12.31 |
| vc at 0.64 of vdd | 12.18 | 12.53 |
| vc at 0.78 of vdd | 12.08 | 12.73 |

The down current rises by 3.4 % across the window and the up current falls by 1.2 %. Code 0 gives the same 5.2 %, so the seven fixed units set it and the trim does not. The miss was found after the trimmed up gates were mended (see "Pump's trimmed up units nearly off at slow and cold"), and the mend does not change it.

Not mended. The down sources' output conductance at -40 °C is the larger part, so a longer down unit or a cascode would be the place to start, and either changes the equal gate area of the two units that balances their turn-off charge. The charge sweep at code 7 puts the zero crossing at +36.8 ps at this crossing, inside the review's 75 ps, so the loop's balance holds while this stays open.

All figures come from the schematic, from `python3 benches/pump/currents.py --corner slow_cold --trim 7 --ib-ua 13.95` and the same at `--trim 0`, with the mended cell.
