# Top band far short of 620 MHz with the ring cell's wire loads tripled

The plan keeps the top band at 620 MHz or more at slow and at the slow-cold
crossing with the ring cell's own wire loads tripled, as a margin for the
drawn cell. On the second cut it is not met (`make ring-loads3 CORNER=slow`
and `make ring-loads3 CORNER=slow TEMP=-40`, ring bench, schematic, 100 steps
a ring cycle, commit 3524e66, outside CI):

| Point | band_low (MHz) | band_high (MHz) | band_overlap (%) | fine_step (%) |
|---|---|---|---|---|
| slow, loads as drawn in the schematic (CI of 4e5867c) | 268.74 | 649.27 | 25.25 | 0.1791 |
| slow, loads tripled | 126.17 | 420.80 | 24.19 | 0.1744 |
| ss, 1.71 V, -40 °C, loads tripled | 72.75 | 320.72 | 41.67 | 0.7702 |

Cause: the top band already has only 5 % in hand at slow. A starved stage's
delay goes as its node capacitance over its starving current, and the runs
show that tripling the estimated wire loads takes a third off the top band,
so those loads are a large share of the nodes' capacitance. How much of it
the drawn cell will add is not known until it is extracted. At the slow-cold crossing the
plain cell already stops at 482 MHz (failure note "Top band short of
620 MHz at the slow-cold crossing: three attempts").

Fix: not made. The top band needs a larger current range or a faster stage,
and the band plan has to span about 5.2 at one corner against 3.7 today, so
this waits for the re-planned ring cell. The pending row
`ring-extraction-margin` carries the figures.
