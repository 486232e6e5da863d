# Lowest ring state stops oscillating at the slow corner with the tracking reference

With bias_gen's threshold-following ring reference, ib_ring at ss, 1.71 V and
125 °C is 5.55 µA, against 8.0 µA from the landed vdd-share reference. The
ring bench's lowest state (band 0, fine 0, 0.60 of vdd) then oscillates
between 0.89 and 1.59 V and never crosses mid-supply, so the bench stops
with "tran_b0_60_f0: ring does not oscillate (1 rising edges)" and prints
no row figures at slow (`python3 benches/ring/run.py --corner slow`,
schematic). This is the failure of the note "Ring output stops short of
ground at its lowest currents when hot", which the landed cell showed only
at the fast crossings; the tracking reference brings the slow corner's
lowest current down to where it happens.

Raising every ring current to keep that state swinging would lift band_low
at the fast corner (367.9 MHz now, against 380). Giving the N masters their
slaves' length (XMnm as a copy of XN1s) made the state oscillate, but not
settle within 40 ns, and moved band 0 at typical from 283 to 378 MHz at
tap_lo with a swing of 0.39 to 1.63 V, so it was not kept.

Not fixed. The cure is the stage itself: a stage that swings rail to rail
down to the lowest current at hot corners (see "Equal starving currents let
the ring run in a small-swing mode").
