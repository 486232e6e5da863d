# Falling clock edge of a drooped ring comes late

With one ring's supply 10 % low, its clock output's rising edge stays within
4 ps of the others, but its falling edge comes 69 to 87 ps late (array bench,
`make array-droop`, all three corners, both droop rings). skew_droop is
judged on rising edges and holds, but the duty cycle of the drooped region
moves by about 10 % of a period.

Cause: the four ring nodes are tied by the met3 lines, so the drooped ring's
node still swings up to about 1.7 V from the nominal rings. Its clock
buffer's first-stage PMOS sits on the lowered supply and turns on only after
that node has fallen below 1.62 V less a threshold, on a slow edge of about
2.5 mV/ps. The rising edge goes through the first-stage NMOS, whose source
does not move. `benches/array/buffer_delay.py` shows the same in one buffer:
+1.7 ps on the rising edge and +86.3 ps on the falling edge at 0.9 vdd.

Fix: none yet. Feeding the first stage from vdd, which each ring already has
for its follower, leaves only the second stage on the drooped supply.
`buffer_delay.py --split-supply` tried this on one buffer: the falling-edge
shift at 0.9 vdd becomes -7.3 ps, and the rising-edge shift grows from +1.7
to +15.0 ps, the figure that the skew budget allowed. The array bench would
then be expected to give about 15 ps on rising edges (not run). That changes
the supply plan of the array and the clock_buffer's ports, so it is left for
review.
