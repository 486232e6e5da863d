# Steered DAC: units that leave fold linger longer than units that arrive

With the steering gates of the first cut (taken over from the steered-DAC
line of work), the code changes 63 to 64, 127 to 128 and 511 to 512 still
advanced the ring's edges by 55.6, 78.9 and 47.6 ps beyond the new steady
frequency (typical, band 4, middle tap, 100 steps a ring cycle, net of the
same run without a change). That is 30 times less than the unsteered cell's
1.59 ns, but the advance built up over about 30 ns, so it came from extra
current into fold rather than from charge.

Cause: the gate that takes a unit off fold fell through two weak stages (the
first inverter's weak pull-up, then the second's weak pull-down), while the
gate that takes a unit off dump fell through one. During the make-before-break
overlap each unit splits its current between fold and dump, so the 63 or 127
units leaving fold kept part of their current there for longer than the 64 or
128 arriving units lacked theirs.

Fix: the first inverter of each steering cell is strong both ways, so both
gate lines fall through exactly one weak stage. The same runs now give -3.9,
1.8 and 5.3 ps.

The shaped gates were later replaced by the plainest pair, the code pin on the
fold switch and one inverter on the dump switch, for half the devices. Those
jumps are -26.4, -27.7 and -15.3 ps (ring document, Code changes).
