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
that the fine range reaches at least 21 % of frequency on each side of
mid-code in spite of the square root.
