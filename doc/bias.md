# Bias and control-voltage support

This note covers bias_gen, vc_follower, window_comparator and vc_preset. Ports are those of the block interface table. Figures come from `make -f benches/bias.mk bias`, which runs `benches/bias/run_bias.py` at the corners of the locked limits.

## bias_gen

A res_high_po divider sets vref at half of vdd. A five-transistor OTA drives the gate line of the PMOS mirror so that the master PMOS forces vref across RSET (res_high_po, 90 kΩ). The master current is therefore vdd/(2·RSET), and any current times a res_high_po resistance follows vdd alone. The OTA tail comes from a beta multiplier. Its start-up pulls the multiplier's PMOS gate down while its NMOS gate is low, and a weak always-on pull-up makes the zero-current state unstable at every corner.

All outputs are 2 µA units of one PMOS (w=8, l=2). The pump output has eight units and the others five. The output gates, about 8 pF on the regulated gate line, set the loop's dominant pole.

| Figure | typical | slow | fast |
|---|---|---|---|
| ib_pump (µA) | 16.01 | 12.79 | 19.98 |
| each other output (µA) | 10.01 | 8.00 | 12.49 |
| R1 of the loop filter's shape (kΩ) | 18.01 | 21.58 | 15.04 |
| ib_pump × R1 (V) | 0.2883 | 0.2760 | 0.3005 |
| start-up, 90 % of ib_pump after a 1 µs supply ramp from 0 (µs) | 1.72 | 1.67 | 1.78 |
| loop crossover (MHz) and phase margin (°) | 10.2, 62 | 7.6, 63 | 12.8, 61 |
| power with all ten outputs loaded (µW) | 238 | 184 | 306 |

Of the 238 µW at typical, about 47 µW is the reference itself (master branch, divider, beta multiplier, OTA and start-up pull-up) and the rest is the 106 µA delivered to the blocks. Into the ring's own receiving diode (w=1, l=2, m=128) an output carries 0.3 % more than into the bench's w=2, l=1 load.

The product ib_pump × R1 moves by 4.3 % over the corners. The supply alone moves it by ±5 %, and the remaining 0.75 % in the other direction is the drift of R1 against RSET, which differ in width and in the share of their fixed head resistance. The ten-microamp outputs agree to the last digit in these runs, since mismatch is off outside the follower's offset run.

## vc_follower

The NMOS pair (w=8, l=1.6) takes vc on the diode side, and the output side is tied back as a unity-gain follower. The 10 µA from bias_gen is mirrored 1:3 into the tail. A res_high_po resistor of 33.8 kΩ and 150 fF of MIM with the ring's 50 fF gate form the ring filter. The input device stays saturated only while vdd less the load's source-gate voltage, plus the pair's threshold, stays above vc. The kit's standard PMOS needs 1.13 V at ss, -40 °C and 1.71 V, so the load is the low-threshold PMOS (w=80, l=1.5), and the pair body stays at vss so that body effect raises the pair's threshold at 0.78 of vdd. The long load and the wider pair keep the offset below 3 mV in spite of that device's larger mismatch.

| Figure | typical | slow | fast |
|---|---|---|---|
| follower bandwidth at 0.50, 0.64, 0.78 vdd (MHz) | 110, 140, 142 | 66, 91, 93 | 171, 202, 205 |
| vc to vc_ring bandwidth, follower and filter (MHz) | 20.5 | 15.7 | 26.9 |
| small-signal gain at 0.50, 0.64, 0.78 vdd | 0.984, 0.984, 0.980 | 0.983, 0.983, 0.979 | 0.984, 0.984, 0.981 |
| offset sigma, 40 mismatch samples at 0.64 vdd (mV) | 2.36 | 2.40 | 2.36 |
| mean offset at 0.64 vdd (mV) | 2.1 | 3.4 | 1.7 |
| input capacitance at 0.64 vdd, 1 MHz (fF) | 20.2 | 19.8 | 20.4 |

The gate draws no DC current in the models. The input capacitance is larger than we would like. Most of it is the pair's gate-source capacitance, which the tail bootstraps only to about 80 % because of the body effect that the top of the range needs. The output noise at vc_ring from 10 kHz to 25 MHz is 150 µV rms at typical in a .noise run.

## window_comparator

The ladder is six res_high_po pieces of 120 kΩ in all (15 µA at typical), with lengths trimmed for each piece's fixed head resistance. MIM decoupling sits on every tap, 2 pF on tap_mid and 1 pF or 0.5 pF on the others. Each comparator is a five-transistor OTA with vc on the diode side, a common-source PMOS against a 2 µA sink and an output inverter. The mirror and the common-source PMOS are low-threshold devices of one kind, for the same reason as the follower's load, and so that the common-source stage trips where the mirror balances. While its output is high, a small PMOS copy of the mirror adds current to the OTA output, so the falling trip lies about 10 mV below the rising one. The rising trip lies within 4 mV above its tap.

| Figure | typical | slow | fast |
|---|---|---|---|
| tap error, worst of five (mV) | -0.25 | 0.56 | -0.93 |
| rising trip above its tap, worst of five (mV) | 1.0 | 0.4 | 1.1 |
| hysteresis, range over five (mV) | 10.6 to 10.8 | 7.0 to 7.1 | 14.1 to 14.6 |
| decision after 20 mV of overdrive, rise and fall (ns) | 37, 21 | 63, 22 | 35, 20 |
| input capacitance of vc, all five (fF) | 24.9 | 24.8 | 25.1 |
| ladder and comparator supply (µA) | 29 | 24 | 36 |

## vc_preset

Each tap has its own transmission gate of low-threshold devices (NMOS w=2 l=0.15, PMOS w=4 l=0.35) and its own inverter for the complement. With standard devices at ss, -40 °C and 1.71 V, both halves of the gate sit below threshold at tap_lo. The bench forces the loop filter from the ladder, starting from the opposite outer edge.

| Case | error at 2, 5, 10 µs (mV), typical | settling to 5 mV (µs), typical | slow |
|---|---|---|---|
| tap_lo from 0.78 vdd | 88.8, 18.3, 1.3 | 7.5 | 9.9 |
| tap_mid from 0.50 vdd | -53.0, -10.3, -0.7 | 6.3 | 8.4 |
| tap_mid from 0.78 vdd | 52.7, 10.3, 0.7 | 6.3 | 8.4 |
| tap_hi from 0.50 vdd | -72.4, -12.1, -0.6 | 6.5 | 8.6 |

The time constant is C1 times the ladder's source resistance (about 28 kΩ at the middle tap) plus R1, so the preset needs about 7.5 µs at typical and 10 µs at slow to come within 5 mV, inside the 11.2 µs for which the logic holds it. Off-state leakage into vc, with all selects low and vc from 0.50 to 0.78 of vdd, is 63 pA at the slow corner (125 °C) and 3 pA at typical. It was 29 pA at slow with standard devices, and it is highest at ff, 125 °C and 1.71 V, with 0.61 nA.

## Running

| Target | Runs |
|---|---|
| bias-gen | bias_gen at all three corners, with the spread of ib_pump × R1 |
| bias-follower | vc_follower at all three corners, with 40 mismatch samples each |
| bias-comparator | window_comparator at all three corners |
| bias-preset | vc_preset settling and leakage at typical and slow |

Each target prints `bias.BLOCK.FIGURE[CORNER] = VALUE` lines and `bias.failures` last. Runs go to `build/bias` unless `BIAS_WORK` says otherwise, and no more than two ngspice processes run at once (`--jobs 1` for one). The script also takes the crossing corners by name (`--corner slow_cold`, see the crossings note).

The follower, comparator and preset figures above are from `benches/bias/run_bias.py all --corner NAME --jobs 1` on the schematic after the low-threshold changes. The bias_gen figures did not move with them.
