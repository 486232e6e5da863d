# Clock buffer delay four times the plan's figure

The plan gives clock_buffer a delay below 80 ps into 100 fF. In the array at
typical (band 4, middle tap, 585 MHz) the delay from a ring output to its
clock output, at half of vdd, is 240 ps for rising and 296 ps for falling
edges. At the slow and cold crossing it is 408 ps (422 MHz, the fastest that
any band reaches there at the middle tap). This is not a crossing effect.

The ring output is slow: its 10 to 90 % edges take 640 to 680 ps at typical,
because each last stage is starved and drives its met3 lines, and the node
swings from 0.15 V to 1.71 V rather than rail to rail. The first inverter of the
buffer then switches while its input crosses a wide band around its threshold,
and it drives a second stage eight times its size. A ramp of the same shape
into the buffer alone gives 268 and 327 ps. A first stage of twice the size
gives 189 and 252 ps, and four stages tapered by two give 255 and 309 ps, so
no buffer of this kind reaches 80 ps from this edge.

Not mended here. The figure that matters is the spread of buffer delay under a
10 % droop of one ring's supply and under mismatch (the skew rows), which the
plan's budget took as 15 ps and 2.5 ps sigma from an 80 ps delay. Both scale
with the delay, so the array bench's skew_droop and skew_mismatch runs decide
whether the buffer, the ring's last stage or the budget must change. A larger
first stage also loads the ring node, which the array bench must see.
