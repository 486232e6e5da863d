# Unsteered fine DAC behind the fine filter still moves the edges by a nanosecond

To save the 79 elements of the steering pairs and the dump follower, each
DAC unit was given one low-threshold NMOS switch (sky130_fd_pr__nfet_01v8_lvt,
the old switch widths) from its drain to fine, with the follower's 32 units
of bias moved back into XMfx (420 units). The cell fell from 168 to 102
elements, and its operating points at typical moved by 0.05 % at most. It was
not landed.

An off unit's drain rises to vdd, and when the unit turns on that drain
charge lands in fine. The fine filter does not remove it. A first-order
filter spreads a charge over its time constant but passes all of it, so
fold still receives the whole charge, now over about 2 µs instead of 60 ns.

| code change | extra charge into the master current (fC) | largest excursion past the end (steps) | advance from the charge (ns) |
|---|---|---|---|
| 63 to 64 | 78 | 1.07 at 62 ns | 0.93 |
| 127 to 128 | 144 | 3.05 at 54 ns | 1.57 |
| 511 to 512 | 125 | 3.71 at 50 ns | 0.93 |

These come from `python3 benches/ring/filter.py --corner typical --codes A B
--fine-fast 0` (ring held, band 4, middle tap, 10 µs at a 2 ns step,
schematic). The charge is the integral of the master current above its end
value, less the same integral on the steered cell, and the advance is
0.45 times that charge over the master current, because the ring's
frequency goes as the 0.45 power of its current. The steered cell shows no
excursion past its end value at all. The 511 to 512 change reaches 99.9 % of
its step 6.5 µs after the change, against 5.2 µs on the steered cell.

`make ring-jumps CORNER=typical` read -51.8, -82.7 and -48.5 ps with
"frequency steps" of 0.18 to 0.31 %, 70 to 500 times the steady steps. Its
120 ns window sees only the start of the excursion and takes it for the new
frequency, so those figures understate the advance. A 20 pF MIM on prefd
left the 511 to 512 excursion at 3.65 steps, and one on pref brought it to
3.27, so neither reference carries the tail. The advance is about that of
review case T3 (1.59 ns at 63 to 64).

Fix: the cell keeps the steering pairs and the dump follower, which hold
every unit's drain at fine's voltage so that no charge moves.
