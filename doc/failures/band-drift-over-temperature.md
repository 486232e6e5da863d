# Band drift over temperature far beyond the plan

The plan allows a band to drift by ±7 % over -40 to 125 °C at fixed codes,
with ±10 % as the bound, so that a ramp that starts at either end sees at
most 20 % in one direction. The model bench measures the array at fixed
codes (band nearest 600 MHz, fine at mid-code, vc at the middle tap) at the
corner's temperature and at the two ends, in the loop bench's tuning run at
100 steps a ring cycle with the corner's process and supply.

| Corner | Band | At the corner (MHz) | At -40 °C | At 125 °C |
|---|---|---|---|---|
| typical (tt, 1.8 V, 27 °C) | 5 | 608.4 | 514.0 (-15.5 %) | 739.3 (+21.5 %) |
| slow (ss, 1.71 V, 125 °C) | 7 | 586.5 | 410.6 (-30.0 %) | |
| fast (ff, 1.89 V, -40 °C) | 3 | 628.1 | | 855.4 (+36.2 %) |

The ring runs faster when hot. End to end the band moves by a factor of 1.44
at typical, 1.43 at slow and 1.36 at fast, against the 1.2 that the fine
range (at least 21 % each side of mid-code) and the inner window were sized
for. The first runs, before the clock buffer's first stage changed, gave 1.50
at typical in band 4. With these figures the model's ramp from 125 °C down
runs the fine code to 1023 and raises cal_fail at every corner.

bias_gen is not the cause. Its supply current moves from 133.4 to 127.2 µA
from -40 to 125 °C at typical, and every output is a share of it. The drift
comes from the ring cell itself (the V-to-I stage at the middle tap, or the
starved stages), which the ring bench's drift measurement at each band must
pin down.

Fix: not made here. The ring's drift at fixed codes has to come down to the
plan's ±7 % (a V-to-I or band-bank current with the opposite temperature
slope), or the fine range and the tracking have to grow to cover a factor of
1.45. Until then the ramp rows of the model cannot pass, whatever the loop.

## With the fine filter and fine_fast

The logic's scenarios at plan values with the fine filter (0.7 µs),
fine_fast, the worst fine step at each segment boundary and the code-change
jumps measured at typical (`make logic-scenarios`, model around the RTL)
were run with every band drifting by the second cut's 1.15 and by the landed
cell's 1.44 from -40 to 125 °C. At ×1.15 both ramps keep lock with peaks of
105.9 and 97.8 ps. At ×1.44 the fine code runs to 0 at 112 °C on the way up
and to 1023 at 40 °C on the way down, and the ramp downwards loses lock at
-3 °C. The filter does not change the finding: the drift has to come down.

## The ramp rows under the three drift attempts

The ramp rows fail only through the drift, so the three recorded attempts on
`ring_drift` (failure note "Lowest ring state stops oscillating at the slow
corner with the tracking reference", section Three attempts on ring_drift)
are also the ramp rows' attempts. Their measured drift was put into the same
scenarios (`make logic-scenarios DRIFT_FACTORS="1.147 1.161 1.201"`, model
around the RTL at plan values, run on commit 4f3fb64):

| Drift (attempt and corner) | Ramp up: losses, peak (ps) | Ramp down: losses, peak (ps) | cal_fail |
|---|---|---|---|
| 1.147 (attempt 1, typical) | 0, 105.9 | 0, 98.0 | no |
| 1.161 (attempt 1, fast) | 0, 105.8 | 0, 98.1 | no |
| 1.201 (attempt 2, fast) | 0, 106.2 | 0, 98.7 | yes, fine reaches 1023 going down |

Attempt 3 gave no drift figure, because the ring ran in a small-swing mode.
With attempt 1's drift both ramps would hold, but that attempt stops the
ring's lowest state at the slow corner, so it is not landed. The ramp rows
stay unmet with the landed cell's figures until a stage that swings rail to
rail at its lowest current lets the tracking reference in.
