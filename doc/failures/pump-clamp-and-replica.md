# Source clamp too weak, and the vc replica drifting

The first clamps were 0.42 µm NMOS and 0.84 µm PMOS pass gates, and the vc replica follower ran on 2 µA into 0.5 pF. With only up pulses, the up source node took about 1 ns to fall past cut-off, so the source kept conducting for about 20 fC after its switch opened, which is the fault the clamp is there to remove. Every clamp event also dumped the node charge into the replica, and in a run of one-sided pulses the follower could not sink it, so the replica sat 100 to 200 mV above vc.

The clamp device that carries the start of the swing is now wide (NMOS 4 µm on the down side, PMOS 2 µm on the up side), the follower tail is 8 µA and the replica holds 2 pF. The source nodes now pass cut-off within about 100 ps. With one-sided pulses the replica still moves, by up to 80 mV from vc, which the source devices tolerate because they stay well below threshold. When both sides switch every cycle, as in lock, the two clamp charges largely cancel.
