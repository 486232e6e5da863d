# Slow corner does not settle within the lock window

At the slow corner the first transistor loop settled in steps. The PFD offset
rested at one value for about 300 ns while vc drifted by a few tenths of a
millivolt, then the ring ran about 0.015 % slow for 200 to 300 ns and the
offset moved to a new resting value (-137, then -82, then -58 ps in the
2.4 µs run). Typical and fast showed the same shape with smaller steps and
locked, but at slow the last 20 reference cycles moved by 26 to 40 ps against
the 20 ps that lock allows. Those runs used 50 time steps a ring cycle.

## Attempts

1. The pump's vc replica sat about 31 mV under vc and moved with the pulse
   widths (failure note: pump replica too slow). Making it recover within a
   period did not change the slow corner's trajectory: 39.7 ps of spread at
   2 µs.
2. A longer run, 2.4 µs instead of 2 µs, so that the window starts later.
   A new step arrived at 2.2 µs, and the spread was 26.4 ps.
3. The same typical deck with half the maximum time step (100 steps a ring
   cycle instead of 50) as a check of the simulator. Its trajectory had no
   resting steps at all and settled smoothly.

## Cause

The runs were not converged in time. At 50 steps a ring cycle the array's
simulated frequency depends on the pattern of time steps, so its local gain
near 600 MHz reads far off and changes with a small change of step, and the
loop sees a gain that moves with the step pattern. The tables below measure
this on the array alone with `make loop-convergence CORNER=...`
(`benches/loop_convergence.py`). Each row is a pair of 150 ns runs of the
four-ring array (band holding 600 MHz, fine at mid-code, vc from an ideal
source) 3 mV apart around the 600 MHz point of the 100-step tuning curve.
Frequency is the mean of the four rings over the last 60 cycles. The drift
column compares the two halves of that window, so it shows that the array
has settled from its start. The step setting is the maximum time step as a
fraction of a 600 MHz cycle, and the time points column counts what ngspice
actually took.

All of it is from the schematic, on the netlists of this branch.

Typical (band 4, vc 1.1934 and 1.1964 V):

| steps a ring cycle (set) | time points a cycle | f at vc - 1.5 mV (MHz) | f at vc + 1.5 mV (MHz) | local gain (MHz/V) | drift over the window (ppm) | CPU of the pair (s) |
|---|---|---|---|---|---|---|
| 47 | 49 | 598.273 | 599.558 | 428 | 82 | 106 |
| 50 | 52 | 598.085 | 599.119 | 345 | 24 | 104 |
| 100 | 100 | 600.190 | 601.422 | 411 | 9 | 198 |
| 106 | 106 | 600.274 | 601.517 | 414 | 24 | 247 |
| 200 | 199 | 600.889 | 602.152 | 421 | 1 | 372 |

Slow (band 7, vc 1.0896 and 1.0926 V):

| steps a ring cycle (set) | time points a cycle | f at vc - 1.5 mV (MHz) | f at vc + 1.5 mV (MHz) | local gain (MHz/V) | drift over the window (ppm) | CPU of the pair (s) |
|---|---|---|---|---|---|---|
| 47 | 48 | 597.014 | 598.074 | 353 | 188 | 99 |
| 50 | 51 | 597.519 | 598.384 | 289 | 0 | 120 |
| 100 | 100 | 599.574 | 600.550 | 325 | 7 | 194 |
| 106 | 106 | 599.665 | 600.643 | 326 | 2 | 210 |
| 200 | 200 | 600.139 | 601.123 | 328 | 1 | 347 |

Fast (band 2, vc 1.2505 and 1.2535 V):

| steps a ring cycle (set) | time points a cycle | f at vc - 1.5 mV (MHz) | f at vc + 1.5 mV (MHz) | local gain (MHz/V) | drift over the window (ppm) | CPU of the pair (s) |
|---|---|---|---|---|---|---|
| 47 | 50 | 597.792 | 599.202 | 470 | 21 | 142 |
| 50 | 52 | 597.189 | 598.636 | 482 | 189 | 144 |
| 100 | 100 | 600.277 | 601.705 | 476 | 7 | 229 |
| 106 | 106 | 600.428 | 601.851 | 475 | 3 | 254 |
| 200 | 199 | 601.171 | 602.609 | 479 | 1 | 386 |

At 47 and 50 steps the gain moves by 24 % at typical and 22 % at slow for a
6 % change of step. The fast corner happens to give close gains at those two
steps, but its frequency reads 0.5 % low and drifts by 189 ppm within the
window at 50. From 100 steps up the gain moves by 2.4 %, 1 % and 0.6 %
between 100 and 200 steps at typical, slow and fast, and by under 1 % for the
same 6 % change. The frequency itself still rises by about 0.1 % from 100 to
200 steps. The loop takes that up in vc, and it does not enter lock, because
lock compares the rings with the reference and not with a simulated
free-running value.

## Fix

Every tuning, gain and lock run of the loop bench now takes 100 steps a ring
cycle (16.7 ps at most), and so does the settling run with the behavioural
oscillator, whose PFD and pump pulses moved its offsets by up to 20 and
30 ps at 50 and 100 ps steps. The outcome at each corner is in the loop
design note.

## To run again

The ring's fine DAC is being reworked (dump nodes held at the summing node),
which changes the V-to-I stage but not the ring stages. After it lands,
`make loop-convergence-corners` runs these tables again, and they replace
the ones above.
