# Bands 0 and 1 barely overlap over the inner window

The ring bench gives the smallest band overlap between bands 0 and 1 at every
corner: 6.83 % at typical and 0.69 % at slow, against at least 10 %, and
10.41 % at fast (schematic, mid-code, inner window from 0.56 to 0.72 of vdd,
100 steps a ring cycle). At slow, band 0 reaches 348.5 MHz at tap_hi and band
1 starts at 348.0 MHz at tap_lo. Every other pair of bands overlaps by 20 %
or more.

Cause: the band bank steps from 2 to 3 units between bands 0 and 1, the
largest ratio of the bank. At mid-code and the middle tap that is 1.40 in
ring current and 1.29 in frequency at typical, and the ring's frequency rises
faster than linearly with its current down there (a local exponent of about
1.1, against 0.6 in the upper bands). Over the inner window band 0 spans a
factor of 1.38 (typical) and 1.40 (slow), so the two bands just meet. The steered DAC leaves this unchanged: the first
cut's bands are within 0.03 % of these.

Fix: a sixth of a bank unit (w=2 l=12) is switched on at band 0 only, through
a NOR of the band pins, so band 0 sits about 8 % higher and bands 1 to 7 are
unchanged. The ring bench now gives 27.81, 24.90 and 32.51 % between bands 0
and 1 at typical, slow and fast, and band_low 289.04, 269.64 and 340.20 MHz
against at most 380 (`signoff sim signoff/sdo_clock.toml ring`, schematic).
