# Preset gates nearly off at tap_lo, slow and cold

At the slow and cold crossing the preset of vc to tap_lo from 0.78 of vdd was
still 9 mV off after 20 µs, and the middle tap from 0.50 of vdd took 12.0 µs.
The logic holds each preset for 560 reference cycles (11.2 µs), and the gain
measurement reads the ring at tap_lo and tap_hi, so a preset that has not
settled puts its error straight into the pump trim.

At 1.71 V and -40 °C tap_lo sits at 0.96 V. The NMOS of the transmission gate
then has 0.75 V of gate-source voltage against a threshold near 0.85 V with
body effect, and the PMOS 0.96 V against 1.14 V, so both conduct below
threshold and the gate, not C1 behind the ladder and R1, set the last part of
the settling (time constant about 7 µs).

Fix: both devices of each gate are now the kit's low-threshold kinds (NMOS
w=2, l=0.15, PMOS w=4, l=0.35). Four times the width of the standard devices
gave 12.9 µs, which is not enough. The worst preset is now 9.3 µs at slow and
cold and 9.9 µs at the slow corner. The off-state leakage into vc rises to
0.61 nA at ff, 125 °C and 1.71 V (from 30 pA), which moves the loop's static
phase error by under 1 ps.
