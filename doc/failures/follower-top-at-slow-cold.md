# Follower out of saturation at the top of the window, slow and cold

At the slow and cold crossing (ss, 1.71 V, -40 °C, passives high) vc_follower
had a small-signal gain of 0.82 at 0.78 of vdd, against 0.9 or more, and an
error of -15 mV there. It held 0.91 at 0.76 of vdd and fell to 0.67 at 0.80.

The input device M1 stays saturated only while vdd - VSG(M3) + VT(M1) is above
vc. At ss and -40 °C the standard PMOS load needed 1.125 V of source-gate
voltage at 8.7 µA (threshold 1.14 V), which left M1 with 104 mV of drain-source
voltage against a saturation voltage of 116 mV. The earlier fix for the fast
corner (wide, fairly short load, pair body at vss) does not reach this case,
because the slow PMOS threshold is higher still and the supply is 5 % low.

Fix: the load is now the kit's low-threshold PMOS (w=80, l=1.5). Its larger
mismatch is paid for with a longer load and a wider pair (w=8, l=1.6), and the
tail went from 1:2 to 1:3 of ib_foll to keep the bandwidth with the longer
load. Doubling the standard load's width instead gave 0.92 but cut the
bandwidth at ss, hot and low passives to 37 MHz. After the change the gain at
0.78 of vdd is 0.977 to 0.982 at the three corners and four crossings, the
follower bandwidth at least 66 MHz at the corners and 54 MHz at the crossings,
and the offset sigma 2.32 to 2.45 mV (40 samples). The noise at vc_ring over
10 kHz to 25 MHz at typical went from 162 to 150 µV rms. Each follower draws
10 µA more.
