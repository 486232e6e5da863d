# Ring cell and ring bench

The ring cell (`cells/ring_inner.spice`, and `cells/ring_end.spice` made from
it by `cells/make_ring_end.py`) is a current-starved five-stage ring. A
V-to-I pair against the middle tap and a fine DAC sum their currents in the
fold node, an NMOS diode. The band bank copies that current into the ring
masters, and the masters starve every stage. This document covers the fine
DAC as it is now steered, the ring bench that measures the band and fine-step
rows, and the code-change runs of review case T3.

## Steered fine DAC

The DAC has seven binary bits (1 to 64 units) and seven segments of 128
units, each unit a PMOS of 78 nA. In the first cut every unit had one NMOS
switch to fold, so an off unit's drain rose to vdd, and the next code change
pulled that drain down to fold (about 0.8 V) in a few hundred picoseconds.
That charge went into fold and, through the unit's gate-drain capacitance,
into the PMOS reference of the folding source, and the code change 63 to 64
advanced the ring's edges by 1.59 ns (review case T3).

Now every unit is steered between fold and a dump node by two NMOS switches,
and the dump node is held at fold's voltage. No unit drain swings by more
than the few millivolts between the two nodes, whatever the code does. The
sizes of every unit and switch are those of the first cut.

**Steering gates.** Each unit has its own pair of gate lines, made in the
cell from its code pin (subcircuit `ring_inner_steer`, renamed
`ring_end_steer` in the end cell so both can share one netlist). Both lines
rise through a strong device and fall through a long, weak one, so the switch
that turns on always conducts before the other lets go (make before break).
During that overlap a unit splits its current between fold and dump, so the
overlap must last as long for a unit leaving fold as for one arriving, or the
difference lands in fold as extra charge. Both lines therefore fall through
exactly one weak stage (failure note "Steered DAC: units that leave fold
linger longer than units that arrive").

**Dump follower.** The dump node takes anything from 0 to 1023 units (0 to
80 µA), so it is held by a flipped voltage follower. M1 (low threshold, four
times the replica) has its source on dump and carries a fixed 10 µA from a
PMOS on pref, so dump sits one M1 gate-source voltage below M1's gate. M2, a
short wide NMOS, sinks M1's current plus the dump current, driven from M1's
drain through a 0.75 V level shift (a res_high_po with 3.75 µA), so that M1
keeps its drain room with fold near the top of its range. M1's gate comes
from a replica diode M1r stacked on fold and biased by 32 units of pref.
M1r runs at a quarter of M1's current in a quarter of its width, so dump
equals fold plus the two gate-source voltages' difference, within 5 mV at
every code, band and corner (operating points at 0.50, 0.64 and 0.78 of vdd).
M1r's 32 units flow into fold, so the folding source has 32 units fewer
(1412) and fold's current is what it was. A 4 pF MIM from M1's drain to vss
is the follower's dominant pole. With every unit on dump, its response from
M1's gate to dump peaks at 1.15 (typical), 1.18 (slow) and 1.12 (fast)
times its low-frequency value, a Q of about 1.

**DAC reference.** The DAC units hang on their own PMOS reference, prefd, a
copy of the pref leg (128 NMOS units of ib_ring into a 128-unit PMOS diode),
so what is left of their switching never reaches the gate of the folding
source. Neither reference carries a large capacitor, so both settle with the
rest of the bias in a few hundred nanoseconds.

## Tuning against the first cut

The steering leaves the ring's tuning where the loop, model and trim table
were closed on it. Frequency at mid-code and the middle tap (0.64 of vdd),
typical, 100 steps a ring cycle, last 16 cycles, schematic:

| band | first cut (MHz) | steered (MHz) | change |
|---|---|---|---|
| 0 | 322.92 | 322.85 | -0.020 % |
| 1 | 415.31 | 415.22 | -0.022 % |
| 2 | 483.54 | 483.44 | -0.019 % |
| 3 | 541.00 | 540.89 | -0.021 % |
| 4 | 591.61 | 591.50 | -0.018 % |
| 5 | 636.98 | 636.85 | -0.021 % |
| 6 | 678.20 | 678.07 | -0.019 % |
| 7 | 716.07 | 715.95 | -0.017 % |

The ring current at these points is 0.03 % lower than the first cut's.

RESULTS

## Ring bench

`benches/ring/run.py` is the `ring` bench of the signoff configuration, run
at each corner (`make ring CORNER=...` outside signoff). One inner ring is
loaded as in the in-phase array: its output drives half a met3 line on each
side, because the middle of each line carries no current when the rings run
in phase, plus its clock buffer into 100 fF and its divider tap into
div2_tspc. vc reaches the ring through a real vc_follower, the middle tap
comes from the window comparator's ladder, and bias_gen gives ib_ring.

The control window of every band row is the inner window, from tap_lo (0.56
of vdd) to tap_hi (0.72 of vdd), at mid-code. Fine steps are taken at the
middle tap.

The bench measures the ring's current at each operating point (stage 1's
output held low, so its starving PMOS gives the master current) and turns
currents into frequencies through transient runs:

1. Operating points at the 27 codes of the carry pairs in band 7. A change
   from code c to c + 1 turns on the lowest binary bit that is off and turns
   off every bit below it, or moves from 127 binary units to a segment. Every
   change of one kind switches the same elements, and a steered element
   carries its current whatever the others do, so one pair of each kind (0 to
   1, 1 to 2, 3 to 4 and so on to 63 to 64, and each of the seven segment
   changes 127 to 128 up to 895 to 896) gives the step of every code, scaled
   by the local slope of the current against the code.
2. Operating points at six codes with every binary bit off (0, 128, 256, 512,
   768, 896) in every band, and at both window edges in every band. The
   smooth current against the code is a cubic through the six codes, and each
   band's current is a cubic of band 7's at the same code.
3. Twelve transients at 100 steps a ring cycle: 12 cycles of settling, then 12
   cycles measured (16 for the two pairs below). Their currents and
   frequencies give the conversion, a monotone cubic in log-log.

Taken on a dc sweep of all 1024 codes (typical and slow, before the fast
corner's sweep stalled in gmin stepping at every point), the carry pairs give
every step of the sweep to within 2.5 % of that step, and its largest relative
step to within 0.01 %.

The ends of the two outer bands and the edges of bands 0 and 1, where bands
overlap least, are transients of their own. Two code changes confirm the
conversion: 0 to 1 in band 0 (the largest step) and 511 to 512 in band 3 (a
segment against 127 binary units). The conversion must reproduce each pair's
transient step to within 10 % of the step, or the bench fails. The fine-step
figure is the largest of the converted steps and the two transient steps.

## Code changes (review case T3)

`make ring-jumps CORNER=typical` runs the ring of the ring bench at band 4
and the middle tap (about 590 MHz) through the code changes 63 to 64, 127 to
128 and 511 to 512. Every code pin is driven through 1 kΩ with 100 ps edges.
Each change runs twice from the same code, with and without the change at
40 ns, to 160 ns, at 100 steps a ring cycle. The changed run's lead over the
other is a straight line from 20 ns after the change, and its value at the
change is the extra advance beyond the new steady frequency.
`benches/ring/jumps.py` gives it to the model as
`fine_jumps(corner, workdir, changes=((63, 64), (127, 128), (511, 512)))`,
a dict keyed "63-64" with the advance in seconds under `advance_s`.

JUMPS
