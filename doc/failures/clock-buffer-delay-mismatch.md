# Clock buffer delay mismatch sets the skew under mismatch

The first array bench run under mismatch (typical, seed 1) gave 21.2 ps of
skew against the 30 ps of the specification, with outputs 2 and 3 at -10.3
and +10.8 ps from the mean edge. The four ring nodes themselves were within
1.7 ps of each other in the same run, because the met3 lines tie them far
more stiffly than mismatch can pull the rings apart. The skew came from the
clock buffers.

The ring output is a slow edge, about 2.5 mV/ps through the middle of its
swing, so every millivolt of threshold offset in the buffer's first stage
becomes about 0.4 ps of delay. The first stage used minimum-length devices
(PMOS 3/0.15, NMOS 1.5/0.15). `benches/array/buffer_delay.py` drives 16
buffers from a ring node waveform of the array (typical, through 50 Ω each)
in four mismatch seeds and gave a delay sigma of 4.42 ps on the rising ring
edge and 3.24 ps on the falling one, against the 2.5 ps that the skew budget
allows the buffer.

Fix: the first stage is now PMOS 6/0.15 and NMOS 3/0.3. The rising-edge
delay depends mostly on the NMOS, and doubling its length alone cut that
sigma to a third. The wider PMOS keeps the rise and fall delays equal. The
same measurement now gives 1.40 ps rising and 2.00 ps falling.

The array bench was run on the same ten seeds with each buffer (the first
cut through `SIGNOFF_NETLIST` pointing at a netlist with the old cell), so
both see the same mismatch draws:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| first cut, skew (ps) | 21.19 | 13.99 | 18.82 | 16.87 | 6.33 | 21.23 | 14.14 | 14.63 | 7.31 | 4.75 |
| new first stage, skew (ps) | 7.23 | 3.89 | 5.28 | 6.39 | 2.77 | 7.08 | 4.03 | 4.61 | 2.47 | 1.72 |

These ten seeds happen to draw large offsets for buffers 2 and 3 (the new
stage shows them too, at a third of the size), so they overstate the first
cut's spread. Even so, with the first cut's 4.42 ps the buffer alone would
take most of the 5.5 ps that the budget gives each output. With the new
stage no sample of 40 exceeded 7.4 ps.

The gate area on each ring node grew from 0.68 to 1.8 µm², which lowered
the array's frequency by about 3 % at typical (band 4 at the middle tap,
mean of seeds 1 to 10: 584.8 MHz with the first cut, 565.5 MHz now). The
ring bench must load its ring with the real clock_buffer to see this.

| Clock buffer first stage | rising delay sigma (ps) | falling delay sigma (ps) | falling delay shift at 0.9 vdd (ps) |
|---|---|---|---|
| PMOS 3/0.15, NMOS 1.5/0.15 (first cut) | 4.42 | 3.24 | +95.5 |
| PMOS 6/0.15, NMOS 3/0.3 | 1.40 | 2.00 | +86.3 |

Both rows come from `benches/array/buffer_delay.py` on the schematic
(64 buffers each) with the ring waveform of `make array-buffer`, the first
with `--cell` pointing at the first-cut netlist.
