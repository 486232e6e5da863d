# Ring V-to-I out of headroom at the top of the window

The first V-to-I was an NMOS pair with split tails and a degeneration
resistor, its vc-side drain feeding a PMOS summing diode. The kit's
pfet_01v8 has a threshold near 1 V at L = 1 µm, so that diode sat at about
0.46 V for 130 µA. At vc near 0.78 of vdd the pair's source rose above its
drain, the pair left saturation, and Kvco fell to about 12 % a volt with a
frequency that barely moved over the upper half of the window.

Fix: fold the V-to-I. The middle-tap side of the pair now sinks from a fixed
PMOS source, and the rest of that source's current flows into an NMOS
summing diode at about 0.9 V. The vc side drains to vdd. The DAC moved to PMOS
units with NMOS switches into the same fold node. Kvco/f is now 0.54 per volt
in the band that holds 600 MHz (loop bench tuning at typical).
