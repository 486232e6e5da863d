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

## Where we think the cause is

The ring frequency lags vc by 200 to 300 ns in these runs, and such a lag is
a pole near 0.6 MHz in the oscillator's gain path, inside a loop of about
2 MHz. The ring's PMOS reference node (pref) carries the gates of about 2600
mirror units of 2 by 2 µm, close to 90 pF, behind a diode that takes 10 µA in
weak inversion (about 275 µS), which is a time constant near 300 ns, and the
fold node couples into it through the overlap of those units' gates. The
reference diode on ib_ring sees a similar load from the split tails. This is
an estimate from device sizes and has not been simulated yet. The fix we
plan is to run the two reference legs at four times the current with four
times the diode width, so each unit keeps its 78 nA and the time constants
fall by four, and to check the ring's small-signal response from vc to
frequency in the ring bench before the next loop run.
