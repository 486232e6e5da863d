# fine_fast's first switch did not conduct

The first fine_fast switch was a standard PMOS across the fine filter's
resistor, its gate driven low through an inverter while fine_fast was high.
Both ends of the resistor sit near 0.9 V, and the kit's standard PMOS needs
about 1.1 V of source-gate voltage for 2 µA at w=8, l=2 (bias_gen's own
mirror at typical), so the switch barely conducted. With the ring held and
the fine code stepped from 448 to 576 at typical, the ring current reached
63 % of its step 764 ns after the change with fine_fast high, against 782 ns
with it low.

Fix: a low-threshold NMOS (w=2, l=0.15) with fine_fast on its gate, and no
inverter. The same step then reaches 63 % in 32 ns.
