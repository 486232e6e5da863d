# No stage of today's device count swings at the lowest state and keeps the bands

The ring's lowest state (band 0, fine code 0, 0.60 of vdd) stops swinging at
the slow corner once bias_gen carries the threshold-following reference
(failure note "Lowest ring state stops oscillating at the slow corner with
the tracking reference"). We tried stages that stay starved down to that
current, each as a drop-in for the five stages and the three masters, so the
device count stays at today's. None is kept, and the cell is as it was.

## How the figures were taken

Every figure is from the schematic, one inner ring loaded as in the ring
bench, with the tracking reference in bias_gen. The frequency comes from the
ring bench's own transient (`RingBench.frequency`, 12 cycles after 12 of
settling, 100 steps a cycle), driven by a script under `build` that was not
committed. Where the period still moved by more than the bench allows, the
table gives the last six cycles and marks it "unsettled". The current is the
bench's ring current, stage 1's starving PMOS with stage 1 held low. The
swing is out's lowest and highest level over the last 40 % of the run.
Slow is ss, 1.71 V, 125 °C, fast is ff, 1.89 V, -40 °C, and fast-hot is
fast at 125 °C.

The band rows need band 7 at tap_hi and mid-code to reach 620 MHz at slow,
and band 0 at tap_lo and mid-code to stay below 380 MHz at fast. The landed
cell, run the same way, gives 585.75 MHz for the first (67.66 µA, out 0.16
to 1.63 V) and 367.94 MHz for the second (28.25 µA), the latter equal to the
ring bench's figure. So with the tracking reference the landed cell also
misses band_high at slow, which the bench never reached because of the
lowest state.

## Switch at the rail

Each stage's switching pair sits next to the rails and its starving pair
next to the output, so no charge stored behind a switch can drive the
output.

| starving devices (P, N) | masters | corner and state | current (µA) | frequency (MHz) | out swing (V) |
|---|---|---|---|---|---|
| landed, 20/0.5 and 10/1 | landed | slow, lowest | 6.31 | 6.62 | 0.00 to 1.72 |
| landed, 20/0.5 and 10/1 | landed | slow, band 7 tap_hi | 34.49 | 40.16 | 0.00 to 1.73 |
| 3/0.3 and 1.5/0.3 | copies of the starving devices | slow, lowest | 3.54 | 20.59 | 0.00 to 1.71 |
| 3/0.3 and 1.5/0.3 | copies of the starving devices | slow, band 7 tap_hi | 31.58 | 147.34 | 0.00 to 1.72 |
| 6/0.3 and 3.36/0.3 | an eighth of the starving devices' width | slow, lowest | 14.20 | 53.61 | 0.00 to 1.71 |
| 6/0.3 and 3.36/0.3 | an eighth of the starving devices' width | slow, band 7 tap_hi | 109.89 | 260.08 | -0.01 to 1.72 |
| 6/0.3 and 3.36/0.3 | an eighth of the starving devices' width | typical, band 7 tap_hi | 133.75 | 337.37 | -0.01 to 1.81 |
| 6/0.3 and 3.36/0.3 | an eighth | fast-hot, lowest | 17.26 | 58.00 | 0.00 to 1.89 |
| as above, last stage doubled | an eighth | typical, band 7 tap_hi | 133.75 | 262.69 | -0.01 to 1.80 |
| as above, switches halved | an eighth | typical, band 7 tap_hi | 80.87 | 239.30 | -0.01 to 1.80 |

Every one swings rail to rail at the lowest state, and none comes near the
top band. The starving devices' drains now load the output. A saved run of
the first pair of rows (slow, band 7) shows each output edge taking about
2.2 ns at 34 µA, a node of about 50 fF, and the masters' gates moving with
the outputs through the starving devices' gate-drain overlap (pmaster 0.57
to 0.70 V). At 600 MHz a stage has about 170 ps, so at 35 to 130 µA its
output node may hold no more than 7 to 25 fF, and the next stage's gates and
the switches' drains already take about 10 fF. A fully starved stage would
need starving devices well below the plan's 10 µm² and three to four times
today's starving currents, and its frequency would go nearly in proportion
to its current, which about doubles the fine step in per cent against the
0.2 % row.

## Landed order, smaller starving drains

The landed stage is fast because its output node carries only the switches'
drains and the next stage's gates. The starving devices' drains sit on vp
and vn and hold the charge for each edge, so the ring is an inverter ring on
virtual rails whose voltage the starving currents set. At the lowest current
that voltage no longer reaches mid-supply. A saved run of the landed cell's
lowest state at slow shows every node short of ground, n1 from 0.61, n2
from 0.26, tap from 0.54, n4 from 0.86 and out from 0.89 V, with stage 4's
vn between 0.08 and 0.87 V and the last stage's between 0.21 and 0.85 V.
Stage 4 drives both last-stage inverters on one starving unit, so we also
gave it four (the plan's current in proportion to load), and we doubled the
N current against the P. Narrower starving devices of the
same 10 µm² (W/L about 1 for N, longer masters for the same ratio) leave
less charge on those rails.

| starving devices (P, N) | masters (P, N) | corner and state | current (µA) | frequency (MHz) | out swing (V) |
|---|---|---|---|---|---|
| landed, switches halved | landed | slow, lowest | 7.23 | no crossing | 0.91 to 1.50 |
| landed, switches halved | landed | slow, band 7 tap_hi | 65.85 | 571.41 | 0.13 to 1.64 |
| landed, switches halved | copies, P and N equal | slow, lowest | 3.45 | 317.68 | 0.64 to 1.14 |
| landed | 44.7/1.12 and 11.2/2.24 (N current doubled) | slow, lowest | 7.26 | 231.52 | 0.76 to 1.43 |
| landed | 44.7/1.12 and 11.2/2.24 (N current doubled) | slow, band 7 tap_hi | 67.66 | 687.72 | 0.05 to 1.65 |
| landed | 44.7/1.12 and 11.2/2.24 (N current doubled) | fast, band 0 tap_lo | 28.25 | 572.84 | 0.22 to 1.71 |
| landed, stage 4's four times | landed | slow, lowest | 7.26 | no crossing | 0.91 to 1.68 |
| landed, stage 4's four times | landed | slow, band 7 tap_hi | 67.66 | 731.56 | 0.22 to 1.67 |
| landed, stage 4's four times | landed | fast, band 0 tap_lo | 28.25 | 576.34 | 0.66 to 1.79 |
| 20/0.5 and 3.2/3.2 | 44.7/1.12 and 7.2/7.2 | slow, lowest | 7.26 | 81.43, unsettled | 0.55 to 1.64 |
| 20/0.5 and 3.2/3.2 | 44.7/1.12 and 7.2/7.2 | slow, band 7 tap_hi | 67.66 | 654.75 | 0.28 to 1.62 |
| 20/0.5 and 3.2/3.2 | 44.7/1.12 and 7.2/7.2 | fast, band 0 tap_lo | 28.25 | 461.42, unsettled | 0.41 to 1.65 |
| 20/0.5 and 3.2/3.2 | 44.7/1.12 and 7.2/7.2 | fast-hot, lowest | 10.45 | 84.07 | 0.61 to 1.84 |
| 20/0.5 and 3.2/3.2 | 68.8/1.12 (P, both) and 7.2/7.2 | slow, lowest | 4.92 | 61.28 | 0.32 to 1.64 |
| 20/0.5 and 3.2/3.2 | 68.8/1.12 (P, both) and 7.2/7.2 | slow, band 7 tap_hi | 47.65 | 613.79 | 0.26 to 1.60 |
| 20/0.5 and 3.2/3.2 | 68.8/1.12 (P, both) and 7.2/7.2 | fast, band 0 tap_lo | 19.96 | 553.66, unsettled | 0.48 to 1.52 |
| 8.2/1.22 and 3.2/3.2 | 18.3/2.73 and 7.2/7.2 | slow, lowest | 4.09 | 46.46 | 0.15 to 1.66 |
| 8.2/1.22 and 3.2/3.2 | 18.3/2.73 and 7.2/7.2 | slow, band 7 tap_hi | 45.67 | 601.49 | 0.26 to 1.52 |
| 10/1 and 3.2/3.2 | 22.4/2.24 and 7.2/7.2 | slow, lowest | 4.36 | 49.99, unsettled | 0.19 to 1.66 |
| 10/1 and 3.2/3.2 | 22.4/2.24 and 7.2/7.2 | slow, band 7 tap_hi | 47.82 | 606.97 | 0.26 to 1.55 |
| 10/1 and 3.2/3.2 | 22.4/2.24 and 7.2/7.2 | fast, band 0 tap_lo | 20.64 | 538.10, unsettled | 0.47 to 1.53 |
| 10/1 and 3.2/3.2 | 22.4/2.24 and 7.2/7.2 | fast-hot, lowest | 5.63 | 39.21 | 0.08 to 1.86 |
| 10/1 and 3.2/3.2 | copies | slow, lowest | 3.38 | 45.81 | 0.11 to 1.65 |
| 10/1 and 3.2/3.2 | 18.3/2.74 and 5.83/8.75 | slow, lowest | 6.44 | 178.13, unsettled | 0.66 to 1.43 |
| 10/1 and 3.2/3.2 | 18.3/2.74 and 5.83/8.75 | slow, band 7 tap_hi | 68.55 | 648.20 | 0.23 to 1.58 |
| 10/1 and 3.2/3.2 | 18.3/2.74 and 5.83/8.75 | fast, band 0 tap_lo | 30.18 | 692.42, unsettled | 0.35 to 1.58 |

Four units in stage 4 and a doubled N current both leave the lowest state
short of a rail-to-rail swing and speed up fast's band 0 at tap_lo to about
575 MHz. Halving the switches shrinks the lowest state's swing, and equal
P and N currents bring back the small-swing mode (failure note "Equal starving
currents let the ring run in a small-swing mode"). The smaller starving
drains do make the lowest state cross mid-supply at slow and fast-hot, from
0.08 to 1.86 V at best, but never quite rail to rail. They also bring the
fast corner's bottom closer to the slow corner's top. The two band edges that must be met need
slow's band 7 at tap_hi to run at least 620/380 = 1.63 times fast's band 0
at tap_lo. The landed cell gives 1.59, the N-only change 1.42, the P and N
change 1.13 (0.94 with its currents raised), the doubled N current 1.20 and
stage 4's four units 1.27. With the N-only change and every current at 0.65
of it, fast's band 0 at tap_lo ran faster than at the full current (553.66 against
461.42 MHz) with a swing of 0.48 to 1.52 V, so it had fallen into the
small-swing mode. Raising the currents for the top band (last three rows)
puts fast's band 0 at 692 MHz and returns the lowest state to a small swing.
With the N masters 8.75 µm long the master gates did not settle within the
bench's 12 cycles either.

## Not fixed

A stage that swings rail to rail at the lowest state has its edges limited
by its starving current, and then the ring's frequency follows the current
more steeply than the band bank and the fine DAC were planned for. The cure
is not a stage alone. The band bank's range (today 4.1 in current from band
0 to band 7), the corner spread that the tracking reference leaves, and the
fine DAC's fixed share have to be re-planned with the stage, and the plan's
10 µm² starving devices weighed against the node capacitance. The ring's
supply current, the drift and the band rows of these stages were not
measured.
