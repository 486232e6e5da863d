# Ring cell and ring bench

The ring cell (`cells/ring_inner.spice`, and `cells/ring_end.spice` made from
it by `cells/make_ring_end.py`) is a current-starved five-stage ring. A
V-to-I pair against the middle tap and the filtered fine current sum in the
fold node, an NMOS diode. The band bank copies that current into the ring
masters, and the masters starve every stage. The cell's reference current,
ib_ring, comes from bias_gen. This document covers the second cut (fine
filter and fine_fast, and the temperature work that is not in the cell
yet), the fine DAC as it is steered, the ring bench that measures the band,
fine-step and drift rows, and the code-change runs of review case T3.

## Second cut

**Temperature.** A starved stage's delay goes as C(V_T + V_ov)/I, so at a
fixed current the ring runs faster when hot. Every current in the cell is a
share of ib_ring, and at the middle tap the V-to-I's two halves balance, so
at fixed codes the ring's current is ib_ring times a fixed ratio. A
reference that follows V_GS over res_high_po, with its V_GS device about
0.2 V below threshold, brought a band's drift from 1.45 to 1.12 to 1.16
over -40 to 125 °C, but it also brought the slow corner's lowest current
to where the ring stops swinging, so the landed bias_gen still feeds the
rings from its vdd-share reference (failure note "Lowest ring state stops
oscillating at the slow corner with the tracking reference", which keeps
the reference's netlist and the three attempts on the drift row). Masters
of the starving devices' own length, which give equal P and N starving
currents, let the ring fall into a small-swing mode at low current (failure
note "Equal starving currents let the ring run in a small-swing mode"). The
next cut needs a stage that swings rail to rail at its lowest current
before the tracking reference can go in.

**Fine filter.** The DAC units steer into their own node, fine, an NMOS
diode (XMfd), rather than into fold. XMfo copies that current into a PMOS
diode (XMfp), and XMfq copies it into fold from a gate line behind XRff
(res_high_po, about 120 kΩ) and XCff (1 pF of MIM to vdd), with XMfq's own
6 pF of gate, 0.78 µs as measured below. The gate line carries no DC, so the
fine step is what it was. The fixed share of 420 units now comes into fine
as well (XMfx, 388 units, and the dump follower's replica with 32), and the
folding source XMfold is the tail's 1024 units. Band changes and the V-to-I
reach fold after the filter, so they land at once (failure note "Fine DAC
steps lose their smoothness through the fine mirrors" gives why the fixed
share moved).

**Reference gate line.** XMta, XMtb, XMrn, XMrnd and the follower's level
shift XMls take their gate from iref_f, which sits behind XRrf
(res_high_po_0p35, l=20, about 20 kΩ) from ib_ring. Against those gates,
about 40 pF, the line filters bias_gen's noise above some 200 kHz before it
reaches the V-to-I tails and the two PMOS references. XMref stays the diode
on ib_ring, so the line carries no DC and every operating point is as it
was. The ring bench gives the same rows to their printed digit at typical,
slow and fast (see Results), and the code-change jumps are those of the cell without it.
The line adds about 0.5 µs to the start-up (see Settling after power-up).
Its effect on the jitter row (20.4 ps at typical and 30.6 ps at fast from
the model bench, against 21.7 and 34.1 ps) was measured on a copy of commit
0f9eeeb and not repeated on this cell.

**fine_fast.** A new cell port, right after seg7, drives the gate of a
low-threshold NMOS switch across XRff. Both ends of the switch sit near
0.9 V, where a standard PMOS switch with its gate at ground barely
conducts: the first version, a PMOS through an inverter, left the filter as
slow with fine_fast high as with it low (failure note "fine_fast's first
switch did not conduct").

`make ring-filter CORNER=typical` holds the ring (stage 1's output low,
band 4, middle tap) and steps the fine code from 448 to 576. The ring
current (56.65 to 62.67 µA) reaches 63 % of its step 782 ns after the
change with fine_fast low and 32 ns after it with fine_fast high, and
99.9 % at 5.22 and 0.55 µs (typical, schematic, 10 µs at a 2 ns step).

| Port | Direction | Description |
|---|---|---|
| fine_fast | in | High shorts the fine filter's resistor, low in lock |

ring_array and sdo_clock carry fine_fast too (after pfd_hold in sdo_clock's
list). The benches drive it from `code_levels` in `benches/loop.py`, low by
default.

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

**Steering gates.** The fold switch of each unit takes its code pin
directly, and the dump switch takes the pin through one small inverter
(subcircuit `ring_inner_steer`, renamed `ring_end_steer` in the end cell so
both can share one netlist). The two switches change within that inverter's
delay, and a unit of 78 nA moves its own drain by about a millivolt in that
time, so the cell needs no make-before-break shaping. A shaped version (both
gate lines rising through a strong device and falling through one long weak
one) gave smaller phase jumps, 5 ps against about 27 ps (see Code changes),
but it has twice the devices: 112 against 56 for the fourteen elements, which
the drawn cell must place, and the array's runs cost 1.45 times as much CPU
with it (201 against 139 s for the same droop run at typical). The failure
note "Steered DAC: units that leave fold linger longer than units that arrive"
records how the shaped gates had to be balanced.

**Dump follower.** The dump node takes anything from 0 to 1023 units (0 to
80 µA), so it is held by a flipped voltage follower. M1 (low threshold, four
times the replica) has its source on dump and carries a fixed 10 µA from a
PMOS on pref, so dump sits one M1 gate-source voltage below M1's gate. M2, a
short wide NMOS, sinks M1's current plus the dump current, driven from M1's
drain through a 0.75 V level shift (a res_high_po with 3.75 µA), so that M1
keeps its drain room with fold near the top of its range. M1's gate comes
from a replica diode M1r stacked on fold and biased by 32 units of pref.
M1r runs at a quarter of M1's current in a quarter of its width, so dump
follows fold to within the small difference of the two gate-source voltages.
M1r's 32 units flow into fold, so the folding source has 32 units fewer
(1412) and fold's current is what it was. A 4 pF MIM from M1's drain to vss
is the follower's dominant pole, and 0.2 pF across the shift resistor keeps
its pole out of the loop.

`make ring-follower CORNER=...` gives dump less fold at six operating points
(codes 0, 512 and 1023, bands 0 to 7, 0.50 to 0.78 of vdd) and the peaking of
dump against M1's gate, schematic:

| corner | dump less fold (mV) | peaking, every unit on dump |
|---|---|---|
| typical | -3.4 to +2.2 | 1.149 (band 0), 1.159 (band 3) |
| slow | -4.5 to +1.8 | 1.168 (band 0), 1.181 (band 3) |
| fast | -2.5 to +2.7 | 1.124 (band 0), 1.130 (band 3) |

A peak of 1.155 is a Q of 1, and 1.181 a Q of about 1.03.

**DAC reference.** The DAC units hang on their own PMOS reference, prefd, a
copy of the pref leg (128 NMOS units of ib_ring into a 128-unit PMOS diode),
so what is left of their switching never reaches the gate of the folding
source. Neither reference carries a capacitor of its own. After power-up
each is pulled down from vdd by its own 10 µA, which takes about 1.5 µs
(see Settling after power-up).

**Band 0 lift.** A sixth of a bank unit (one long device, w=2 l=12) is on at
band 0 only, through a switch driven by a NOR of the band pins. The bank's
step from band 0 to band 1 is its largest (2 to 3 units), and the ring's
frequency rises faster than its current down there, so without the lift the
two bands overlapped by only 6.83 % at typical and 0.69 % at slow (failure
note "Bands 0 and 1 barely overlap over the inner window"). Bands 1 to 7 are
unchanged.

## Tuning against the first cut

The steering leaves the ring's tuning where the loop, model and trim table
were closed on it. Frequency at mid-code and the middle tap (0.64 of vdd),
typical, 100 steps a ring cycle, last 16 cycles, schematic, from `make
ring-tuning` (the same bench decks, with ring_inner from the commit before
the steered DAC for the first cut):

| band | first cut (MHz) | steered (MHz) | change |
|---|---|---|---|
| 0 | 322.91 | 322.81 | -0.028 % |
| 1 | 415.29 | 415.22 | -0.018 % |
| 2 | 483.53 | 483.43 | -0.022 % |
| 3 | 541.01 | 540.90 | -0.019 % |
| 4 | 591.64 | 591.52 | -0.020 % |
| 5 | 636.98 | 636.85 | -0.021 % |
| 6 | 678.18 | 678.06 | -0.018 % |
| 7 | 716.07 | 715.94 | -0.018 % |

The ring current at these points is 0.03 % lower than the first cut's. These
runs were made before the band 0 lift, which raises band 0 by about 8 % and
leaves the other bands as they are.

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
3. Twelve transients at 100 steps a ring cycle: 12 cycles of settling, then 8
   cycles measured (16 for the two pairs below). Their currents and
   frequencies give the conversion, a monotone cubic in log-log. They run
   three to an ngspice process, each transient altering the sources and
   starting again from the ring's initial condition, so that one netlist
   expansion serves three states.

On the dc sweeps of all 1024 codes that an earlier version of this bench ran
at typical and slow (the fast corner's sweep needed gmin stepping at every
point and was given up), the carry pairs give
every step of the sweep to within 2.5 % of that step, and its largest relative
step to within 0.01 %.

The ends of the two outer bands and the edges of bands 0 and 1, where bands
overlap least, are transients of their own. Two code changes confirm the
conversion: 0 to 1 in band 0 (the largest step) and 511 to 512 in band 3 (a
segment against 127 binary units). The conversion must reproduce each pair's
transient step to within 10 % of the step, or the bench fails. The fine-step
figure is the largest of the converted steps and the two transient steps.

**Drift.** The bench takes the band whose conversion puts it nearest 600
MHz at mid-code and the middle tap, and runs it twice more at the corner's
process and supply, once at -40 °C and once at 125 °C: 20 ring cycles of
settling, then 8 measured, at 100 steps a ring cycle. Their time step comes
from the corner's own conversion at the run's current, moved by 0.17 % a
kelvin, since the ring runs faster hot at the same current. `drift_ratio` is the
larger of the two frequencies over the smaller, so it is at least 1 and does
not say which end is faster (the summary gives both). The project row
`ring_drift` holds it to 1.15 at every corner. A run whose temperature a
row's `at` moved (the slow-cold and fast-hot band rows) skips the drift
runs, because they would repeat those of its corner's own run.

**Gain and current exponent.** The drift runs carry the Kvco states too. At
-40, 27 and 125 °C, each at the corner's process and supply, the drift band
at mid-code runs at 0.60, 0.64 and 0.68 of vdd (vc, through the follower as
everywhere in the bench). Each temperature takes one ngspice run of
operating points for the three currents and one of three transients, with
the drift runs' 20 cycles of settling and 8 measured at 100 steps a ring
cycle. Kvco is the frequency slope from 0.60 to 0.68 of vdd, and its spread
is taken over Kvco/f with f at the middle tap. The current exponent comes
from the two outer states at the run's own temperature, with the currents
of the operating points (i(vhold)). A run whose temperature a row moved
runs only that pair, at its own temperature, and says that drift and Kvco
were not run.

**Fine filter.** With the ring held as in the operating points, band and
fine code step together from band 3, code 448 to band 4, code 576 at the
middle tap, every code pin through 1 kΩ with 100 ps edges, once with
fine_fast high and once low. One exponential (final value, amplitude and
time constant) is fitted to i(vhold) from 1 ns after the step to the end of
the run, each point weighted by the time it stands for. On the landed cell
the band step arrives within that first nanosecond and the fine step comes
through the filter, but the fit does not rely on that, so a cell that filters
both is measured the same way. A run lasts 10 time constants at 50 steps a
time constant, sized from a first guess (25 ns with fine_fast high, 0.8 µs
low). Where the fit finds fewer than 6 time constants in the run or fewer
than 20 points in the first one, the run is made again from the fit, up to
three runs. The figure fails if that still holds after the third run, or if
one exponential misses the current by more than 5 % rms of its amplitude.

These figures have no row in the limits file. A figure that cannot be
measured is named on stderr, and the bench exits non-zero after printing
the others.

| Figure | Meaning |
|---|---|
| `current_exponent` | ln(f2/f1)/ln(I2/I1) of the drift band at mid-code between 0.60 and 0.68 of vdd, at the run's own temperature |
| `kvco_m40_mhz_per_v`, `kvco_27_mhz_per_v`, `kvco_125_mhz_per_v` | Kvco of the drift band at mid-code from 0.60 to 0.68 of vdd at -40, 27 and 125 °C (MHz per volt of vc) |
| `kvco_over_f_spread` | The largest of the three Kvco/f over the smallest, f at the middle tap |
| `fast_filter_tau_ns` | Time constant of the ring current after the band and fine code step, fine_fast high |
| `filter_tau_us` | The same with fine_fast low |

**Run length.** `python3 benches/ring/run_length.py --corner CORNER` runs one
long transient of a state and reads the frequency as a run stopped after
each settling time would (`--edges` for the edges of bands 0 and 1,
`--drift` for the drift band at -40 and 125 °C). The window and settling
lengths above rest on it and on CI's saved waveforms (failure note Loop
transient slower than planned, section Ring bench cut).

## Results

Ring bench in CI (`.ci/run` in a clean clone of commit 000a815, `signoff
run`), schematic, 100 steps a ring cycle, on the landed cell: the fine filter
and fine_fast, with bias_gen's vdd-share reference. The crossings run through
the project's rows with `at`.

| corner | band_low (MHz) | band_high (MHz) | band_overlap (%) | fine_step (%) | drift_ratio |
|---|---|---|---|---|---|
| typical (tt, 1.8 V, 27 °C) | 287.19 | 779.98 | 28.36 | 0.1877 | 1.5222, band 4 |
| slow (ss, 1.71 V, 125 °C) | 268.74 | 649.27 | 25.25 | 0.1791 | 1.4491, band 7 |
| fast (ff, 1.89 V, -40 °C) | 337.51 | 988.58 | 33.20 | 0.1892 | 1.4017, band 2 |
| slow-cold (ss, 1.71 V, -40 °C) | no figure | | | | |
| fast-hot (ff, 1.89 V, 125 °C) | no figure | | | | |

At slow-cold the bench's conversion is not confirmed: the code change 0 to 1
in band 0 converts 18.8 % off its own transient step, against the bench's
10 %, because the DAC's switches starve there (failure note "Ring too slow
and its DAC compressed at ss, 1.71 V and -40 °C"). Its bands span 130.3 to
482.2 MHz, so the top band misses 620 MHz by far. At fast-hot the lowest
state (band 0, fine 0, 0.60 of vdd) does not cross mid-supply and the bench
stops (failure note "Ring output stops short of ground at its lowest
currents when hot"). Each of these rows stands in `signoff/pending`.

With the filtered reference gate line, `python3 benches/ring/run.py
--corner typical` gives band_low 287.19 MHz, band_high 779.98 MHz,
band_overlap 28.36 %, fine_step 0.1877 % and drift_ratio 1.5222, the CI row
above to its last digit, with 299 s of ngspice CPU against 279 s for the cell
before it, run the same way beside other work (schematic, not in CI). At
slow and fast it gives the CI rows above to their last digit as well: 268.74
and 337.51 MHz, 649.27 and 988.58 MHz, 25.25 and 33.20 %, 0.1791 and
0.1892 %, 1.4491 and 1.4017 (310 and 410 s of ngspice CPU).

The ring bench ran once more outside CI at the other crossings
(`python3 benches/ring/run.py --corner NAME`, commit 3b20121, schematic).
At ff, 1.89 V, -40 °C with high passives every row is met: band_low
224.20 MHz, band_high 797.38 MHz, overlap 34.92 % and fine step 0.1809 %.
At ff, 1.71 V, 125 °C the lowest state does not oscillate, as at fast-hot.
At ss, 1.71 V, 125 °C with low passives one of the bench's band 7
transients was still moving by 0.16 % in period across its window, and the
bench stopped. These stand in the pending list's crossing row.

The drift of the landed cell is that of the first cut: the band nearest
600 MHz runs 485.3 and 738.7 MHz at -40 and 125 °C at typical.

### Gain, current exponent and filter

`python3 benches/ring/run.py --corner typical` on commit d90c9f8, and the
same with `SIGNOFF_CORNER=slow SIGNOFF_TEMP=-40` (as `make ring CORNER=slow
TEMP=-40` runs it), schematic, 100 steps a ring cycle:

| figure | typical (tt, 1.8 V, 27 °C) | slow moved to -40 °C (ss, 1.71 V) |
|---|---|---|
| current_exponent | 0.5939 (band 4, 557.63 to 619.70 MHz) | 0.7953 (band 7, 386.29 to 451.98 MHz) |
| kvco_m40_mhz_per_v | 469.01 (485.24 MHz at the middle tap) | not run |
| kvco_27_mhz_per_v | 430.99 (589.72 MHz) | not run |
| kvco_125_mhz_per_v | 341.89 (738.74 MHz) | not run |
| kvco_over_f_spread | 2.0885 | not run |
| fast_filter_tau_ns | 23.01 (misfit 1.99 %) | 26.21 (misfit 1.74 %) |
| filter_tau_us | 0.7558 (misfit 0.45 %) | 0.8492 (misfit 0.54 %) |

Kvco/f falls from 0.967 per volt at -40 °C to 0.463 at 125 °C at typical,
so at fixed codes the ring's relative gain halves from cold to hot. The
27 °C Kvco agrees with the 431.0 MHz/V of two transients 3 mV apart (Gain
and power, above). With fine_fast low the fitted time constant lies 3 %
below the 782 ns to 63 % that `make ring-filter` reads for a fine step
alone. The row figures of both runs are those that the README gives from
the CI run of d33194b. The typical run took 119 s of ngspice CPU against
80 s for the commit before, both run the same way beside other work. Of the
39 s added, 35 s are the seven new transients, 1 s their operating points
and 2.6 s the two filter runs. The moved run adds 14 s, for its exponent
pair and the filter runs.

### With the threshold-following reference (not landed)

Ring bench, `python3 benches/ring/run.py --corner ...` (the crossings with
`SIGNOFF_CORNER` and `SIGNOFF_TEMP` set, as `signoff sim ... --at temp=...`
passes them), on commit 6e4b42f of the second cut's work, whose bias_gen
carried the threshold-following reference and whose ring is this cell,
schematic, 100 steps a ring cycle, three runs at a time beside other work:

| corner | band_low (MHz) | band_high (MHz) | band_overlap (%) | fine_step (%) | drift_ratio | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| typical (tt, 1.8 V, 27 °C) | 283.41 | 776.09 | 29.22, bands 0 and 1 | 0.1886 | 1.1472, band 4 | 288 |
| slow (ss, 1.71 V, 125 °C) | no figures | | | | 1.1190, band 7 | |
| fast (ff, 1.89 V, -40 °C) | 367.94 | 1024.63 | 27.16, bands 0 and 1 | 0.1744 | 1.1607, band 2 | 342 |
| slow-cold (ss, 1.71 V, -40 °C) | 157.15 | 537.97 | 26.01, bands 0 and 1 | not measured | 1.1190, band 7 | 421 |
| fast-hot (ff, 1.89 V, 125 °C) | no figures | | | | | |

The typical row was run again on the final commit (b3eb7a3), whose bias_gen
start-up and filter capacitor leave every operating point as it was: the
fine step's confirming transient read 0.1886 % against 0.1863 % before.

At slow and at fast-hot the bench stops at its lowest state (band 0, fine 0, 0.60 of vdd),
whose output swings between 0.89 and 1.59 V without crossing mid-supply
(failure note "Lowest ring state stops oscillating at the slow corner with
the tracking reference"). At fast-hot band 0 at tap_lo does not oscillate
either, and band 7 at tap_hi runs at 1007.8 MHz (a separate run of the
bench's decks). The slow corner's drift figure comes from the bench's own drift
runs made alone (`drift()` of `benches/ring/run.py`, band 7, the band the
bench picks there): 481.32 MHz at -40 °C and 538.60 MHz at 125 °C. Band 6
gives 1.156 there, so the drift grows toward the lower bands. At typical the
ring is faster hot (540.59 and 620.15 MHz in band 4), and at fast it is
slower hot (616.86 and 531.43 MHz in band 2), so a steeper reference helps
one and hurts the other. A W/L of 1000 for MR1 gave 1.124 at typical and
1.201 at fast.

At slow-cold the top band reaches 538 MHz against 620, and the fine step is
not measured, because the DAC's switches starve there as in the first cut
(failure note "Ring too slow and its DAC compressed at ss, 1.71 V and
-40 °C"; the code change 511 to 512 steps by 0.78 %).

**Gain and power.** Local Kvco near 600 MHz at mid-code and the middle tap,
from two transients of the ring bench's decks with vc 3 mV apart, 30 cycles
of settling and 40 measured at 100 steps a ring cycle (a script under
`build`, not committed):

| corner | band | frequency (MHz) | Kvco (MHz/V) | Kvco/f (per volt) |
|---|---|---|---|---|
| typical | 4 | 586.1 | 431.0 | 0.735 |
| slow | 7 | 538.6 | 445.8 | 0.828 |
| fast | 2 | 616.9 | 552.0 | 0.895 |

Kvco is still that of the first cut, not the plan's 300 MHz/V at typical. A
degeneration 1.44 times larger would bring it there, but it narrows each
band about its middle, and at fast band 0 at tap_lo would rise above 380 MHz
(367.9 MHz now). The ring cell alone draws 724 µA from its supply at typical
in band 4 at 586.2 MHz (1.30 mW a ring, 5.2 mW for four), from a transient
of the same deck with the ring on a supply of its own.

### First cut

The first cut's final cell, with the simple steering gates and the band 0
lift, gave band_low 289.04, 269.64 and 340.20 MHz, band_high 781.69, 649.72
and 991.44 MHz, band_overlap 27.81, 24.90 and 32.51 % (bands 0 and 1) and
fine_step 0.1906, 0.1809 and 0.1786 % at typical, slow and fast, with 258,
323 and 316 s of ngspice CPU. The CPU is the user time of the whole `signoff sim` call with
the three corners run side by side beside other work. Band 0 and band 1 over
the inner window, from transients of the final cell at mid-code:

| corner | band 0 (MHz) | band 1 (MHz) |
|---|---|---|
| typical | 289.0 to 388.1 | 360.6 to 460.8 |
| slow | 269.6 to 368.9 | 347.9 to 433.5 |
| fast | 340.2 to 465.1 | 424.5 to 559.9 |

Before the lift, with the shaped steering gates, the bench gave band_low
267.13, 248.07 and 313.49 MHz and band_overlap 6.83, 0.69 and 10.41 % at
typical, slow and fast (bands 0 and 1), band_high and the band 7 span as
now, and fine_step 0.1929, 0.1766 and 0.1971 %. The largest fine step is always the change
from code 0 to 1 in band 0 at the middle tap, where the ring current is
lowest. At typical and fast its figure is that pair's own transient step,
because the conversion reads it 2.6 % and 6.9 % low there. The two confirming
pairs agree with the conversion to within 2.6 and 1.7 % of their steps at
typical, 1.1 and 1.2 % at slow, and 6.9 and 9.9 % at fast, against the bench's
10 %.

The CPU figures were measured with six or seven ngspice processes at once on
the machine's eight cores (three of the bench's, the rest other work). One
of the bench's transient decks took 25.7 s of CPU alone and 42 to 73 s beside
other runs, so the figures are high by a factor that depends on the load. The
bench is not shown to stay within 5 CPU minutes a corner.

## Crossings and tripled wire loads

On the second cut (commit 79029be, this cell), `make ring-loads3 CORNER=slow`
and `make ring-loads3 CORNER=slow TEMP=-40` (every capacitor inside the ring
cell tripled, schematic, 100 steps a ring cycle):

| run | band_low (MHz) | band_high (MHz) | band_overlap (%) | fine_step (%) | drift_ratio | ngspice CPU (s) |
|---|---|---|---|---|---|---|
| slow, loads tripled | 86.84 | 358.60 | 45.58 | 0.1721 | 1.0233 | 434 |
| slow-cold, loads tripled | 89.65 | 363.59 | 26.33 | not measured | 1.0233 | 386 |

The top band reaches 359 and 364 MHz against 620, so the cell has no margin
for wire loads three times the estimates. With the heavier loads the ring's
lowest state does swing at slow, and the drift falls to 1.023, because the
loads' C·vdd/I outweighs the threshold's share of each stage's delay.

The first cut's runs below were made once each outside CI, schematic, 100
steps a ring cycle, on the cell with the shaped steering gates and before
the band 0 lift.

At ss, 1.71 V and -40 °C (`signoff sim signoff/sdo_clock.toml ring --corner
slow --at temp=-40`), band 7 at tap_hi reaches 477.1 MHz and band 0 at
tap_lo starts at 122.5 MHz. That confirms the earlier 50-step finding of 499
MHz for the top band, below 620 (failure note "Ring too slow and its DAC
compressed at ss, 1.71 V and -40 °C"). The bench printed no row figures
there, because the fine step cannot be measured on the compressed DAC and the
conversion missed the code change 0 to 1 by 63 % of its step.

At ff, 1.71 V and 125 °C (`signoff sim signoff/sdo_clock.toml ring --corner
fast --at vdd=1.71 --at temp=125`), band 7 at tap_hi reaches 1004.5 MHz and
band 0 at tap_lo runs at 360.7 MHz. The bench stopped at its lowest state,
band 0 at code 0 and 0.60 of vdd, whose output never fell below vdd/2
(failure note "Ring output stops short of ground at its lowest currents when
hot"). From the rising edges of the transients that did run, band 0 ends at
522.2 MHz at tap_hi and band 1 starts at 524.4 MHz at tap_lo, so bands 0 and 1
do not overlap there.

With every capacitor inside the ring cell tripled (`make ring-loads3`,
typical), the ring runs at 0.64 of its frequency: band_low 118.17 MHz,
band_high 499.76 MHz, band_overlap 7.83 % (bands 0 and 1), fine_step
0.1872 %. band_high then misses its 620 MHz, so the cell has no margin for
wire loads three times the estimates. Both confirming pairs agree with the
conversion to within 1.5 % of their steps there.

## Settling after power-up

These runs were made on the cell with the shaped steering gates and before
the band 0 lift.

The supply ramps from 0 to vdd in 1 µs with every pin following it (codes
and vc as shares of vdd, band 0, mid-code, middle tap), and the time is taken
from the start of the ramp.

| corner | master current within 0.1 %, steered (µs) | first cut (µs) |
|---|---|---|
| typical | 4.85 | 6.40 |
| slow | 5.31 | 7.11 |
| fast | 4.31 | not run |

These are `make ring-settling-held CORNER=...` runs, with stage 1 held low so
that no ring cycle needs resolving, on the schematic. The ring frequency
follows its masters within about 15 cycles. Most of the time goes to bias_gen,
whose ib_ring reaches its level only about 2.5 µs into the run, and to the
PMOS reference gates, which ib_ring's 10 µA must then pull down across some 1700
units. The first cut's pref carried the DAC's 1024 units as well, so it took
longer. Both figures sit well inside the 11.2 µs that the sequencer waits, but
not within 3 µs.

One full run of the ringing cell at typical (`make ring-settling`, 7 µs, a
4 fC kick into stage 1 at the end of the ramp) gave the ring frequency within
0.1 % of its final 322.8 MHz at 4.60 µs. Without the kick a noiseless ring
sits on its balanced point until about 4 µs. In that run 23 cycles around
4.4 µs, where the ring overshoots its final frequency by 7 %, had 97 to 99
steps instead of 100; the time step now has room for that overshoot, and the
run has not been repeated.

### Second cut

`python3 benches/ring/settling.py --corner NAME --held` on this cell, and
with `--revision 4f3fb64` for the cell before the filtered reference gate
line (schematic, the same ramp and codes as above, fine_fast low). The
times come from the saved master current at both tolerances.

| corner | within 1 %, gate line filtered (µs) | within 0.1 % (µs) | within 1 %, before (µs) | within 0.1 %, before (µs) |
|---|---|---|---|---|
| typical | 8.33 | 9.96 | 7.77 | 9.47 |
| slow | 8.82 | 10.53 | 8.27 | 10.10 |
| fast | 7.71 | 9.19 | 7.14 | 8.66 |

Both cells are within 1 % before the sequencer's first wait of 11.2 µs
ends, at every corner, with 2.4 µs to spare at slow. The second cut settles
about 3 µs later than the shaped-gate cell of the table above. Which of its
new nodes holds it back was not isolated.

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

| code change | steady step | extra advance, final cell (ps) | shaped gates, balanced (ps) | shaped gates, first (ps) |
|---|---|---|---|---|
| 63 to 64 | 0.091 % | -26.4 | -3.9 | 55.6 |
| 127 to 128 | 0.078 % | -27.7 | 1.8 | 78.9 |
| 511 to 512 | 0.041 % | -15.3 | 5.3 | 47.6 |

Typical, schematic, `benches/ring/jumps.py --corner typical` as `make
ring-jumps` runs it (250 s of ngspice CPU for the final cell). The final
cell's jumps are retards of 15 to 28 ps, most likely the charge of the fold
switches, whose gates now follow the code pins' own edges (the leaving
switches are twice as wide in all as the arriving ones in each of these
changes); this cause was not isolated by a run. The line through the lead misses
its points by 0.3 ps rms or less. The unsteered cell advanced by 1.59 ns at
63 to 64 (review case T3, array at band 4). The last column came from the
steering gates first taken over, whose leaving units lingered on fold longer
than arriving units were missing (failure note "Steered DAC: units that leave
fold linger longer than units that arrive").

The final cell at the other corners, from `make ring-jumps CORNER=slow` and
`CORNER=fast` on the schematic (commit f1e0c6f, 187 and 277 s of ngspice CPU):

| code change | slow: steady step, extra advance | fast: steady step, extra advance |
|---|---|---|
| 63 to 64 | 0.0717 %, -24.5 ps | 0.1059 %, -27.5 ps |
| 127 to 128 | 0.0644 %, -26.0 ps | 0.0839 %, -26.7 ps |
| 511 to 512 | 0.0369 %, -14.9 ps | 0.0489 %, -14.4 ps |

The line through the lead misses its points by 0.8 ps rms or less.

### With the fine filter

`make ring-jumps CORNER=typical` on the second cut (commit 671beb2, whose
fine filter is this cell's, fine_fast low), 175 s of ngspice CPU:

| code change | extra advance (ps) | line misfit (ps) |
|---|---|---|
| 63 to 64 | -1.31 | 0.61 |
| 127 to 128 | -1.27 | 0.46 |
| 511 to 512 | -0.65 | 0.23 |

The filter holds the fine current's change back for about 0.8 µs, so the
120 ns after each change show almost none of the new frequency (the
bench's "frequency step" reads 0.001 to 0.002 %), and what the bench reports
is the jump at the change itself, down from 15 to 28 ps to about 1 ps.
With the filtered reference gate line the same run (`make ring-jumps
CORNER=typical`, 260 s of ngspice CPU) gives -1.36, -1.20 and -0.58 ps, as
the cell without it did on the same machine (-1.36, -1.20 and -0.59 ps, 239
s).

The filter does not make the steering unnecessary. With one low-threshold
switch a unit and no dump follower (102 elements instead of 168), the drain
charge of the units that turn on still reaches fold in full, only spread
over about 2 µs, and it advances the edges by about 0.9 to 1.6 ns, as in
review case T3 (failure note "Unsteered fine DAC behind the fine filter
still moves the edges by a nanosecond"). That cell would have cut the ring
bench's ngspice CPU at typical from 279 to 228 s and the jumps run's from
239 to 160 s.

Two lighter or different steering pairs were measured the same way and not
landed. Without the inverter, with the code pin on an NMOS into fine and a
low-threshold PMOS into dump (127 elements), the charge left 35 to 64 ps
(failure note "Steering pair without its inverter leaves tens of
picoseconds"). With both steering switches low-threshold the jumps stayed
near -1.3 ps and the DAC no longer compressed at ss, 1.71 V and -40 °C, but
the slow corner's confirming pair missed the bench's 10 % (failure note
"Low-threshold steering switches: the slow corner's confirming pair
misses").

## Planted fault

`tests/faults/fine-msb-doubled.patch` gives fine6 128 units instead of 64 in
both cells. It was made again on the second cut and checked with `git apply
--check`. On a patched copy of commit c439314 the ring bench at typical gave
fine_step 10.5159 %, with band_low 283.41 MHz, band_high 776.09 MHz,
band_overlap 29.22 % and drift_ratio 1.1472 as on the clean cell, so only
the fine_step row fails. `tests/faults/pump-bias-doubled.patch` was made
again because bias_gen's outputs moved, and was checked with `git apply
--check` only.

## Not run

- Any run of the ring under the kit's mismatch (the worst fine step under
  mismatch, and its peak through the filter in the loop, are still open).
- The code-change jumps at slow and fast with the filter.
- The ringing settling run (`make ring-settling`) of the second cut, and
  the bias bench (`ring_startup_us`, bias_gen alone).
- The array, loop, model, noise and bias benches on the second cut; the
  lead runs them after the merge.
- Any extracted figure: the cell is not drawn.
