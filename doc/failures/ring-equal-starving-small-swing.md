# Equal starving currents let the ring run in a small-swing mode

The plan asks for equal P and N starving currents, with masters of the
starving devices' own length. We tried it on the ring cell with the
threshold-following reference: XMpm and XMpn as copies of XP1s (w=20,
l=0.5) and XMnm as a copy of XN1s (w=10, l=1), once with the landed stage
sizes and once with stages 3 and 4 given two and four starving units.

Both versions run in two modes. One is the starved mode, with every node
swinging rail to rail. The other is a small-swing mode, in which no node
reaches either rail, and whose frequency barely follows the current.
Schematic, one inner ring as in the ring bench, fine 512, 100 steps a cycle:

| cell | point | ring current | frequency | out swing |
|---|---|---|---|---|
| equal masters | typical, band 0, tap_lo | 11.6 µA | 433.7 MHz | 0.35 to 1.38 V |
| equal masters | typical, band 0, middle tap | 14.7 µA | 433.9 MHz | 0.26 to 1.48 V |
| equal masters | fast, 125 °C, band 0, middle tap | 11.0 µA | 122.8 MHz | 0.14 to 1.82 V |
| equal masters | fast, 125 °C, band 3, middle tap | 24.6 µA | 1122 MHz | 0.61 to 1.41 V |
| stages 3 and 4 doubled | typical, band 0 to band 7, middle tap | 14.7 to 58.3 µA | 617 to 871 MHz | 0.35 to 1.36 V in band 0 |

Band 0 no longer tunes across the window at typical, and at fast and 125 °C
band 0 runs in the starved mode at 123 MHz while band 3 runs in the
small-swing mode at 1.12 GHz. The most likely cause is the charge on each
starving device's drain node (vp and vn). At the ring's frequency that node
holds the switch's source still, so with equal currents each stage acts as
an unstarved inverter fed from a small reservoir, and its gain there is
enough to sustain a ring that never reaches the rails. The P-heavy landed
masters (P starving current about 1.4 times the N) keep the starved mode in
the locked corners. We did not isolate the cause with a run.

Fix: not made. The cell keeps the landed masters and stage sizes, and the
second cut gets its temperature tracking from bias_gen alone. Starving
devices moved next to the output (switch at the rail) or much smaller
starving drains would remove the reservoir, and are the next thing to try.
