# Pump replica too slow, two resting offsets in the loop

In the first transistor loop runs the PFD offset rested at one value from
1.0 to 1.4 µs, then stepped to another (-59 to -25 ps at typical, -148 to
-82 ps at slow) with vc unchanged, so the slow corner missed the 20 ps lock
window at 2 µs. A run saving the pump's inner nodes showed why. Every
switch-off clamp pulls the source node from near a rail to the vc replica and
kicks the replica down about 22 mV. The replica follower (8 µA tail, 4 by
2 µm pair, 2 pF) recovered with an 18 ns time constant, so the replica sat
about 31 mV under vc at every edge, and that error depended on the pulse
widths it was correcting. A 3 mV shift of the replica moved the resting
offset by 34 ps.

Fix: the follower tail went to 24 µA with a 12 by 2 µm pair, and its PMOS
load to 60 by 1 µm to keep the same source-gate drop at the top of the
window. The recovery time constant is now about 6 ns.
