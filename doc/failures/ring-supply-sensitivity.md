# Ring frequency falls 16 to 20 % at 10 % low supply

The skew budget allows a drooped ring's free-running frequency to move by at
most 6 %. With every ring's supply 10 % low and vc, band and codes held, the
array tuned to 600 MHz runs at 491.6 MHz at typical (-18.1 %), 504.8 MHz at
slow (-15.9 %) and 481.0 MHz at fast (-19.9 %) (`make array-ring-shift`, on
the schematic with the first-cut ring cell).

The coupling still holds the skew to a few picoseconds, because the lines
are much stiffer than the starved stages, so skew_droop is not at risk. The
shift shows up elsewhere. A drooped inner ring carries a third of the array's
drive and moves the array by about 7 % (band 4 at the middle tap, typical:
565.1 MHz nominal, 527.7 MHz with ring 2 drooped), which a static droop
takes out of the fine range and window, and a fast one turns into phase
error through the loop. A starved ring whose current were held by its V-to-I
would run faster, not slower, at a lower supply, so the current itself falls
with the supply.

Fix: belongs to the ring cell, which is being revised for its fine DAC. The
ring bench should measure the supply sensitivity at fixed codes and vc, and
find where the current is lost (the starving devices' headroom, or the
master mirrors on the ring supply).
