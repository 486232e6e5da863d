# Dump follower's first cut: no headroom at the top and a Q of 3

The first dump follower used standard-threshold NMOS for M1 and its replica,
a 0.45 V level shift and only a 0.2 pF capacitor across the shift resistor.
Operating points of the ring bench at typical showed the replica's gate at
1.73 V with fold at 0.90 V (band 7, code 1023, 0.78 of vdd), so its PMOS bias
left saturation and dump sat 29 mV below fold. With the 0.45 V shift, M1 had
only 0.12 V across it at slow in the same state and dump was 12 mV low.

An ac run of dump against the follower's gate (current into vin) gave a peak
of 3.0 times the low-frequency gain at 112 MHz with every unit on dump (code
0), a Q near 3. A larger capacitor across the shift resistor alone made it
worse, because it raises the loop's bandwidth without adding a dominant pole.

Fix: low-threshold M1 and replica (the gate now sits 0.6 V above fold), a
0.75 V shift from 48 units through 200 µm of res_high_po, and 4 pF from y to
vss as the dominant pole with 0.2 pF across the resistor. Dump now sits within
5 mV of fold at every code, band and corner (operating points at 0.50, 0.64
and 0.78 of vdd), and the ac peak is at most 1.18 times the low-frequency
gain (slow, code 0), a Q of about 1.
