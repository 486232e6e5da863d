# Pump's trimmed up units nearly off at slow and cold

At the slow and cold crossing (ss, 1.71 V, -40 °C, passives high) `pump_figures` stopped with an error at trim code 5, because the net charge was still negative at +50 ps of offset. Codes 0 to 4 crossed zero at +0.6 to +48.6 ps, and the crossing grew by about 12 ps a code. A full charge sweep at code 7 with ib_pump from bias_gen put the crossing at +75.2 ps, against the 75 ps of review R8. The other three crossings and the locked corners stay within -45 to +8 ps.

The currents bench at the same crossing (13.95 µA into ib_pump, the bias_gen figure there) shows the cause. At 0.64 of vdd the up current is 9.35 µA against 12.53 µA down at code 7 (31 % apart over the window), and 6.13 against 6.30 µA at code 0. The seven fixed up units are within 3 % of the down side, and the seven trimmed ones carry about half their share. Their gates take vbp through a single PMOS pass device (XMGP0 to XMGP2) with its gate at vss. At ss and -40 °C, vbp sits at 0.47 V, far below that device's threshold, so it passes vbp only in weak inversion against the leakage of its hold-off device to vdd. The trimmed gates settle at 0.52 V, 50 mV above vbp, which takes about half the overdrive of each trimmed unit. The down side passes vbn through an NMOS and is not affected.

Not mended here, because the charge pump is being changed separately. A fix is to pass vbp with a device that conducts at that level. We tried an NMOS (w=0.42, l=0.15, gate on trimK) beside each of XMGP0 to XMGP2, which makes each a transmission gate, on a copy of the cell in the build folder. At slow_cold and code 7 it brings the up current to 12.18 µA against 12.53 µA down, and the charge sweep's zero crossing to +36.6 ps. At the three locked corners it moves the up current by at most 5 nA. The PFD cannot fix this, since the imbalance grows with the code, and a lead in the pfd would move every corner's crossing alike.

All figures here come from the schematic. The failing runs are the pump part of `make crossings`, `python3 benches/pump/charge.py --corner slow_cold --trim 7 --bias bias_gen` and `python3 benches/pump/currents.py --corner slow_cold --trim 7 --ib-ua 13.95`, with the gate voltages from an operating point of the currents deck. The trial ran the same charge sweep with `SIGNOFF_NETLIST` pointing at the pfd, the changed copy, loop_filter and bias_gen, and operating points of the currents deck with the copy included at slow_cold and the locked corners (ib_pump as bias_gen gives it at each).
