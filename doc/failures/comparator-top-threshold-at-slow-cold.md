# Top comparator trips late at slow and cold

At the slow and cold crossing the comparator of the 0.78 vdd threshold (win4)
rose 13.8 mV above its tap, against 4 mV, and its hysteresis grew to 19.2 mV.
The four lower comparators were within 1 mV.

The cause is the one of the follower at the same crossing. With vc and the tap
at 1.33 V, the standard PMOS mirror (threshold 1.14 V) leaves the input pair
in triode, so the stage's gain and balance fall away at the top threshold.

Fix: the mirror M3 and M4 are low-threshold PMOS (w=8, l=1.5, the same area
for matching as before in the larger mismatch of that kind). The gain device
XMP had to become the same kind, because its trip level on the out node must
match the mirror's own drop or every threshold moves by about 10 mV. The
hysteresis copy MH is also low-threshold, and its length went from 2 to
0.85 µm from bench runs (l=2 gave 1.6 to 4.5 mV, l=1 gave 4.9 to 12.3 mV, l=0.7
up to 19.7 mV). Every rising trip is now within 1.3 mV of its tap at the three
corners and four crossings, and the hysteresis is 6.3 to 15.3 mV there
(8.3 to 11.4 mV before at the corners alone). The rising decision after 20 mV
of overdrive takes up to 63 ns at the slow corner (33 ns before).
