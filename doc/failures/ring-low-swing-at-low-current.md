# Ring output stops short of ground at its lowest currents when hot

At ss, 1.71 V and 125 °C (the slow corner), band 0 at fine code 0 and 0.56
of vdd (7.4 µA of ring current), the ring still oscillates but its output
only swings between 0.70 and 1.71 V. At ff, 1.71 V and 125 °C, band 0 at code
0 swings between 0.64 and 1.71 V at 0.60 and 0.64 of vdd (14 µA), and
between 0.54 and 1.71 V at the window's edges in bands 0 and 1, where its
period still drifted by 0.2 % over the last cycles of a 100-step run. A
swing that never falls below vdd/2 leaves the clock buffer and the divider
tap without a clock.

Seen in the ring bench's transients (a state below its figures at slow, and
at the fast crossing), schematic. The cause is not established yet. The low
level rises as the current falls and only when hot, which points at the
balance of the stages' pull-up and pull-down at low overdrive. The loop can
reach these codes in band 0, because the fine code can run to 0 in a ramp.

Not fixed here. The ring bench takes its lowest conversion state at 0.60 of
vdd so that the locked corners run, and the fast crossing's band 0 and 1
figures were read from the rising edges that did cross vdd/2.
