# Pump's trimmed up units nearly off at slow and cold

At the slow and cold crossing (ss, 1.71 V, -40 °C, passives high) `pump_figures` stopped with an error at trim code 5, because the net charge was still negative at +50 ps of offset. Codes 0 to 4 crossed zero at +0.6 to +48.6 ps, and the crossing grew by about 12 ps a code. A full charge sweep at code 7 with ib_pump from bias_gen put the crossing at +75.2 ps, against the 75 ps of review R8. The other three crossings and the locked corners stay within -45 to +8 ps.

The currents bench at the same crossing (13.95 µA into ib_pump, the bias_gen figure there) shows the cause. At 0.64 of vdd the up current is 9.35 µA against 12.53 µA down at code 7 (31 % apart over the window), and 6.13 against 6.30 µA at code 0. The seven fixed up units are within 3 % of the down side, and the seven trimmed ones carry about half their share. Their gates take vbp through a single PMOS pass device (XMGP0 to XMGP2) with its gate at vss. At ss and -40 °C, vbp sits at 0.47 V, far below that device's threshold, so it passes vbp only in weak inversion against the leakage of its hold-off device to vdd. The trimmed gates settle at 0.52 V, 50 mV above vbp, which takes about half the overdrive of each trimmed unit. The down side passes vbn through an NMOS and is not affected.

We mended it as tried. Each of XMGP0 to XMGP2 now has an NMOS beside it (XMGP0N to XMGP2N, w=0.42, l=0.15, gate on trimK), so the three are transmission gates. At code 7 the trimmed up gates now sit within 0.1 mV of vbp at every corner and crossing. The down side passes vbn through an NMOS with its gate at vdd. vbn is highest at slow_cold, at 0.755 V, and the trimmed down gates sit within 0.1 mV of it there too, so the down side needs no change.

| Figure at slow_cold | before | after |
|---|---|---|
| vbp (V) | 0.470 | 0.470 |
| trimmed up gates (V) | 0.520 | 0.470 |
| up and down current at 0.64 of vdd, code 7 (µA) | 9.35, 12.53 | 12.18, 12.53 |
| zero crossing of the full charge sweep, code 7 (ps) | +75.2 | +36.8 |
| zero crossing in `pump_figures`, worst code (ps) | beyond +50 at code 5, bench stopped | +37.4 at code 7 |

The gain runs now pass at slow_cold. Two figures there remain just outside their targets, and neither comes from the trimmed gates. The up and down currents differ by 5.2 % at the top of the outer window, against the plan's 5 %, at both codes run (0 and 7). This has its own note, "Pump up and down apart at the top of the window, slow and cold". The slope of code 1 is 1.145 times that of code 0, against 8/7 = 1.143. At slow_cold the slope near zero offset is 1.35 times the DC current at every code, while at the locked corners it is a larger multiple at the low codes than at the high ones, which narrows their steps to at most 1.136. The mend also raises the slope of codes 1 to 7 at the locked corners, by up to 1.2 % at code 7, although their DC currents move by less than 0.1 %. We expect this is because the trimmed up gates follow vbp more closely through each pulse, but no transient of the gate nodes was run to show it.

All figures here come from the schematic. The failing runs are the pump part of `make crossings`, `python3 benches/pump/charge.py --corner slow_cold --trim 7 --bias bias_gen` and `python3 benches/pump/currents.py --corner slow_cold --trim 7 --ib-ua 13.95`, with the gate voltages from an operating point of the currents deck. The trial ran the same charge sweep with `SIGNOFF_NETLIST` pointing at the pfd, the changed copy, loop_filter and bias_gen, and operating points of the currents deck with the copy included at slow_cold and the locked corners (ib_pump as bias_gen gives it at each). The figures after the mend come from `python3 benches/pump/gain.py --corner slow_cold`, the same charge and currents commands with the mended cell, and operating points of the currents deck at every corner and crossing (ib_pump as bias_gen gives it at each).
