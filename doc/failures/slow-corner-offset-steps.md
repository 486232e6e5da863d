# Slow corner does not settle within the lock window

At the slow corner the transistor loop settles in steps. The PFD offset
rests at one value for about 300 ns while vc drifts by a few tenths of a
millivolt, then the ring runs about 0.015 % slow for 200 to 300 ns and the
offset moves to a new resting value (-137, then -82, then -58 ps in the
2.4 µs run). Typical and fast show the same shape with smaller steps and
lock, but at slow the last 20 reference cycles move by 26 to 40 ps against
the 20 ps that lock allows.

## Attempts

1. The pump's vc replica sat about 31 mV under vc and moved with the pulse
   widths (failure note: pump replica too slow). Making it recover within a period did
   not change the slow corner's trajectory: 39.7 ps of spread at 2 µs.
2. A longer run, 2.4 µs instead of 2 µs, so that the window starts later.
   A new step arrived at 2.2 µs, and the spread was 26.4 ps.

3. The same typical deck with half the maximum time step (100 steps a ring
   cycle instead of 50) as a check of the simulator. Its trajectory has no
   resting steps at all. It overshoots further (-740 ps against -395 ps,
   since the preset from the 50-step tuning curve is off at the finer step)
   and then settles smoothly, still moving by about 6 ps every 80 ns at
   2 µs.

## Where we think the cause is

The resting steps come from the simulator. At 50 steps a cycle the array's
simulated frequency depends on the step pattern (the array alone ran 0.3 %
slower at 30 ps than at 5 ps steps), and a change of that pattern shifts
the ring frequency by about 0.015 % for a few hundred nanoseconds while vc
stays put, which the loop then corrects. The finer run shows the loop's own
tail underneath: the offset still creeps after 2 µs, slowest where Kvco is
lowest.

Before the slow corner can pass we must do one of two things. The lock run
can use a finer step, which roughly doubles its CPU time beyond the 30
minutes a corner, so the specification's two-run fallback (a behavioural
settling run fitted at the corner, then ten reference cycles on transistors
started in lock) would take its place. Or the loop can settle faster, which
a pump trim matched to each corner's Kvco would give. Both come with the
model and the logic. We estimated one circuit cause from device sizes, a
pole near 0.6 MHz from the ring's PMOS reference node (about 90 pF of mirror
gates behind a 10 µA diode), but the finer run does not show it, so it
stays unconfirmed.
