# Jitter estimate misses 12 ps

The noise estimate (`make noise-typical`, `noise-slow`, `noise-fast`, the
note "Phase noise and jitter" has the method) gives 34.4, 25.4 and 41.5 ps
rms from 10 kHz to 25 MHz at typical, slow and fast, against the
specification's 12 ps. These are model estimates from the schematic, with a
stand-in loop of 1.94 to 2.06 MHz closed-loop bandwidth.

## Cause

Two things add up, and either alone is over 12 ps at typical.

The ring's frequency follows its reference current. The ring runs at about
the 0.45 power of its master current, and every current in the cell is a
mirror of bias_gen's 10 µA: the V-to-I tails (8 times Iref each), the
folding source (1444 units mirrored from 128, through XMrn and XMrp), the
band bank and the masters. The reference devices sit near weak inversion,
where a current's relative noise is about sqrt(2q/I), or 2e-7 per root hertz
at 10 µA for each device. At 600 MHz that is 50 to 100 Hz/√Hz of frequency
noise per ring, and the part that comes from bias_gen's own master and OTA
is common to all four rings, so the array does not average it away. Open
loop the ring's reference and V-to-I give -88.4 dBc/Hz at 1 MHz and
bias_gen's ring path -90.7, against -94.6 for the rings' own thermal noise.
Referred to vc, the whole control path gives 182 nV/√Hz at 1 MHz and 337
nV/√Hz at 100 kHz, ten times R1's 17 nV/√Hz. A loop of 2 MHz barely
suppresses noise at 1 to 3 MHz, so the reference chain gives about 31 ps at
typical on its own.

The rings' own noise is also higher than the plan's budget, -94.6 dBc/Hz of
thermal noise at 1 MHz for the array against about -100, and gives 13 ps at
typical on its own. One device stands out: XN4s, the starving NMOS of stage
4, which charges the gates of both last-stage inverters through a unit
starving device. Its virtual ground vn4 carries the largest ISF mean and the
second largest rms of the ring (-32e12 and 70e12 rad/C), so XN4s alone gives
-96.7 dBc/Hz at 1 MHz for the array.

A wider loop does not rescue it. At the plan's highest pump step the
stand-in loop reaches 2.8 MHz at typical and 2.9 MHz at fast, and the
estimate falls only to 27.8 and 33.5 ps (`make noise-summary`).

## Fix

None is applied here, because the blocks concerned are the ring cell and
bias_gen. What the estimate points to:

- Filter the rings' reference where the loop cannot: an RC of res_high_po
  and MIM on the gates of the ring's reference mirrors (ib_ring and pref)
  with its corner well under 100 kHz, so that bias_gen's and the reference
  leg's noise is gone before the loop's bandwidth. The noise of the mirror
  outputs themselves (tails, folding source, bank, masters) still counts, so
  those want a larger overdrive, which lowers a current's relative noise in
  strong inversion below its weak-inversion value at the same current.
- Give stage 4 a starving device and inverter sized for its load, so that
  its falling edge is no slower than the other stages'.
- More ring current: the rings' own thermal noise falls as 1/P, and the loop
  runs at 5.7 mW against 24.

The row stays on the pending list until the ring cell and bias_gen change
and the estimate is run again.
