# Pump leakage at the top of the window

With the up source off, its node is held at the vc replica, so the source has almost no drain-source voltage. At the top of the window, though, vc sits only about 0.4 V below vdd and the source is near threshold in reverse, so any offset of the replica drives a current. The first follower, with a 2 by 1 µm pair and a 2 by 1 µm PMOS load, sat 28 mV low at 1.4 V because its diode-connected load left the input device nearly in triode, and the pump leaked 6.8 nA at the typical corner and 17 nA at the slow corner.

We widened the follower load to 20 by 1 µm and lengthened the pair to 4 by 2 µm, and doubled the width of the source units to lower their overdrive, which puts the reverse gate drive further below threshold. The worst leakage over the window is now 4.5 nA at the slow corner (125 °C), at the top of the window.
