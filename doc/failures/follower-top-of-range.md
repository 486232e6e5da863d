# Follower input pair out of saturation at the top of the window

The first vc_follower (pair w=3.5 l=1.75, PMOS load w=20 l=1, 10 µA tail) had an incremental gain of 0.67 at 0.78 vdd at the fast corner and an error of 16 mV. At -40 °C the kit's long PMOS needs about 1.2 V of source-gate voltage, which put the diode node below the tail plus the pair's saturation voltage, so M1 ran in triode. Doubling the tail for bandwidth made it worse.

We kept the 1:2 tail and widened and shortened the load to w=80 l=0.75, whose threshold is lower, and kept the pair body at vss, whose body effect lowers the tail at the top. Tying the pair body to the tail in an isolated well cut the input capacitance from about 13 fF to 3 fF but dropped the fast-top gain to 0.44, so we did not take it. A shorter load (l=0.35 or 0.5) also fixed the top but raised the offset sigma above 3 mV.
