# Ring frequency goes as the square root of its current

With 10 µm² starving devices, the virtual supply nodes of each starved stage
hold enough charge to feed part of every transition, so the ring is not
limited by its starving current alone. A sweep of the inner ring with two
half-lines at typical gave f roughly proportional to I^0.47 (522, 635 and
753 MHz for 32, 49 and 70 µA of master current), not to I.

Fix: we kept the large starving devices for flicker and sized around the
square root. The band bank multiplies the ring current by 2 + band (so
bands step by about 1.22 at the bottom and 1.06 at the top, and span about
2.2 in frequency), the V-to-I gain was doubled to give Kvco/f near 0.5 per
volt, and the fine DAC's fixed share was cut to 560 units under its 1024 so
that the fine range would reach at least 21 % of frequency on each side of
mid-code in spite of the square root.

That share was still too large. The array at typical, band 4, middle tap
(`make fine-range`),
gave 444.2, 595.2 and 708.2 MHz at fine codes 0, 512 and 1023, which is
-25.4 % and +19.0 % about mid-code, and an exponent of 0.45 rather than 0.5.
With 0.45 the fixed share must stay under about 458 units, so it is now 420
(the folding source went from 1584 to 1444 units), and the band bank's
divider went from 13 to 12 units to keep the slow corner's top band above
620 MHz. The same measurement then gave 407.5, 580.2 and 705.9 MHz, or
-29.8 % and +21.7 %. The price is a larger step at the bottom of the code
range, about 0.11 % of frequency at code 0, which is still under the
specification's 0.2 %.
