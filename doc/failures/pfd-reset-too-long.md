# PFD reset stretched to 1.6 ns

The first pfd delayed its reset with three inverters of l=0.8 µm and a NOR. The kit's PMOS needs about 1 V of gate drive before it conducts, so the long, narrow pull-ups were far slower than we had guessed, and up and dn overlapped by 1.6 ns instead of about 250 ps. A long overlap costs nothing in the static balance but adds pump noise and ripple for every cycle. One inverter of minimum length in front of the NOR now gives up and dn pulses of 204 and 222 ps at zero offset at the typical corner, 265 and 293 ps at slow and 162 and 169 ps at fast.
