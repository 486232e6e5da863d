# Closed loop on transistors

The loop bench (`benches/loop.py`) closes the whole PLL on the schematic at
one corner: bias_gen, ref_buffer, pfd, charge_pump, loop_filter, the window
comparators, the preset gates, the four-ring array with its followers, lines,
buffers and taps, and the dividers, all as transistors. It starts from preset
codes and a preset control voltage with the reference edge 1 ns ahead of the
feedback edge at the PFD, and runs until the offset has settled. Every run in
it takes at least 100 time steps a ring cycle (16.7 ps), because the array's
gain near 600 MHz is not converged at 50 (failure note: slow corner does not
settle within the lock window).

## How a run goes

1. Tuning. Half of the array (see Tuning deck below, with an ideal vc
   source, bias_gen, window ladder for the middle tap, 100 fF on each output)
   runs 40 ns at the middle tap in the corner's usual band (7, 5 and 3 at
   slow, typical and fast), then one band at a time towards
   600 MHz until two adjacent bands lie either side of it. A band's
   frequency rises with its code, so a band above 600 MHz leaves every higher
   band farther away and a band below it every lower one. The band nearest
   600 MHz is one of the last two, and the others need no run (the bench
   stops if the measured bands do not rise). That band then runs at the other four window points. Each
   frequency is the mean of rings 1 and 2 over the last 10 cycles. Each run
   sets its step for the frequency it expects, so that a ring cycle takes
   100 steps or more, and the bench stops if a curve point has fewer. The
   four other window points run on one circuit, so they share one ngspice
   process a slot (two with the usual two slots): the process alters vc
   between them and starts each transient afresh from the operating point,
   which reads the frequencies of runs of their own (to the last bit at
   typical, within 2e-12 at slow) and saves the netlist's setup once a
   point.
2. Local gain. Two 90 ns runs of the same deck in the chosen band, 3 mV
   apart around the 600 MHz point of the tuning curve, give the local gain
   (last 40 cycles) and the start voltage for exactly 600 MHz. The same pair
   gives the gain against ring 2's own control voltage, for the behavioural
   oscillator.
3. Pump trim. The logic counts fb over 512 reference cycles with vc at tap_lo
   and tap_hi. The bench takes those counts from the tuning curve
   (count = floor(512 f / (12 · 50 MHz))), and the trim code is
   `trim_code(count_hi - count_lo)` from the logic's table.
4. Block stage. Beside the local gain runs, the model bench's own decks
   measure what the model's step response still needs: the pump's net charge
   at fb offsets of ±50, ±300 and ±1000 ps at the trim code (its slope near
   zero offset, far share and knee), and one AC run of the vc node (R1, C1,
   C2, the other load on vc, the follower and ring-filter poles).
5. Prerun. The whole deck runs 40 ns from the start voltage with the PFD
   held. It gives the time of the first fb edge, the ref_buffer delay and the
   delay from ring 2's tap to fb, which place the reference edges of the next
   runs and fit the behavioural divider. It also gives the deck's own
   frequency over its last 20 ns. The whole deck ran 0.1 to 0.2 % faster
   than the array alone at the same vc, so the transistor runs start from
   the voltage that corrects the difference from the tuning deck with the
   local gain, and the step they see is a phase step alone.
6. Settling run (`benches/loop_behavioural.py`, `make loop-behavioural` alone). The oscillator and dividers
   are replaced by their behavioural models, fitted at this corner: the
   oscillator is a phase integrator whose frequency is a line through
   600 MHz at the start voltage of step 2 with its local gain, read on ring
   2's control voltage, and the divider rises when that phase passes a
   multiple of 12 plus the tap-to-fb delay of step 5. Everything else on vc is
   transistors, the four followers with their ring filters included. It
   starts from the same 1 ns step and gives the number of cycles after which
   the offset stays within 10 ps of its final value. Its length comes from
   the model (below). The step is held within 17 ps only in windows about
   the ref and fb edges that the model's response places in each cycle, and
   may grow to 400 ps between them. A run whose fb edges strayed more than
   0.12 ns from the model's runs again with wide fixed windows (failure note:
   Loop transient slower than planned, sections "Settling run on the pump's
   edges" and "Loop and array benches cut").
7. Lock run length. The whole transistor run lasts 1.25 times that settling,
   then the 20-cycle lock window and one cycle more.
8. Whole run or fallback. If that length is at most 70 reference cycles, the
   whole transistor deck runs for it. Otherwise the specification's two-run
   fallback serves: the settling run of step 6 and ten reference cycles of
   the whole transistor deck started in lock, at the deck's own 600 MHz
   point with the filter at rest and the same 1 ns step at its start. Those
   ten cycles must hold exactly ten fb edges and 120 cycles of each ring
   within one, and vc and the offset must move to remove the step.

The ten cycles started in lock need only the prerun and the trim code, so
they start beside the settling run instead of after it. Where the whole run
is chosen they are not used, and the bench prints that. The runs wait for
one of the bench's ngspice slots (2 by default, `--workers`), the settling
run first, the block stage next and the ten cycles last.

The settling run lasts as long as the model needs to settle to within
10 ps, times 1.2, then the lock window and one cycle, and 160 reference
cycles at most. A run that has not settled with the whole lock window after
it runs again for 160 cycles. The model predicts the settling run well,
because both have the same pump, filter and poles and take the ring as a
line with no lag of its own (see Model comparison).

The limit of 70 cycles comes from the CPU time of the whole runs below (up
to 25.5 s a reference cycle, at fast), so that the whole transistor run of a
corner stays within 30 minutes. Every corner settles too slowly for that at
the pump currents of the trim rule, so CI runs the fallback at all three.
`make loop` follows this rule, `make loop-whole` runs the whole transistor
deck at any length and then the fallback's ten cycles as well, and
`make loop-fallback` runs the fallback alone. `make loop-convergence` runs
the time-step tables of the slow-corner failure note.

### Tuning deck

The array started in phase with no mismatch is symmetric about the middle
of line 23 (rings 1 and 4, rings 2 and 3, lines 12 and 34), so no current
flows there. The tuning and local gain runs therefore simulate ring 1
(`ring_end`) and ring 2 (`ring_inner`) with their followers, clock buffers
into 100 fF and divider taps, the whole line 12 and 500 µm of line 23 open at
its far end. bias_gen feeds both rings, and its outputs for rings 3 and 4 go
into diodes. The deck is `benches/half_array.py`, which both the loop bench
and the model bench take through `Bench.tuning_points()`. The array stays
where it is the subject (array bench, `make loop-convergence`).

`make loop-tuning-deck CORNER=typical` runs both decks at the same points,
100 steps a ring cycle, and fails if the half deck is more than 0.3 % off in
frequency or 3 % in local gain. At typical on the schematic:

| Point | Array | Half deck | Difference |
|---|---|---|---|
| band 5, vc 0.900 V, 40 ns | 482.730 MHz | 483.089 MHz | +0.074 % |
| band 5, vc 1.152 V, 40 ns | 610.831 MHz | 611.186 MHz | +0.058 % |
| band 5, vc 1.404 V, 40 ns | 712.009 MHz | 712.358 MHz | +0.049 % |
| band 4, vc 1.152 V, 40 ns | 565.553 MHz | 565.907 MHz | +0.063 % |
| band 5 about 1.134 V, local gain from two 150 ns runs | 463.1 MHz/V | 459.2 MHz/V | -0.84 % |
| band 4 about 1.296 V, local gain from two 150 ns runs | 361.6 MHz/V | 369.8 MHz/V | +2.24 % |

The half deck took 405 s of CPU for these points against 706 s for the
array. The same make target at slow and fast, at points about each corner's
600 MHz band (`--point` and `--gain`), gave:

| Corner | Frequency, four points of 40 ns | Local gain | CPU, array and half deck (s) |
|---|---|---|---|
| slow | +0.037 to +0.072 % (bands 7 and 6) | 297.0 and 295.5 MHz/V, -0.50 % (band 7 about 1.180 V) | 435, 229 |
| fast | +0.032 to +0.076 % (bands 3 and 4) | 601.4 and 590.4 MHz/V, -1.82 % (band 3 about 1.172 V) | 399, 205 |

The half deck's frequency lies 0.03 to 0.08 % above the array's at every
point. The cause was not looked into. One candidate is the middle tap,
which carries the kick of two rings here instead of four.

## Figures

| Figure | Whole run | Fallback |
|---|---|---|
| locked | 1 when the offset moves by less than 20 ps over the last 20 reference cycles and every ring's mean period is within 0.1 % of 1/600 MHz | the settling run's lock, and the count and correction of the ten transistor cycles |
| static_phase_error_ps | size of the mean offset over the lock window | the same, from the settling run |
| power_mw | mean power of all five supplies over the lock window | mean power over the ten transistor cycles |
| model_error_pct | largest difference of the offset from the model's, cycle by cycle, as a share of the step, each taken from its own final value | the same over the ten transistor cycles and the first offset, the final offset taken from the settling run |

The bench prints the run of each figure before the figures, and where the
model's parameters come from. It prints no static phase error or power when
the loop has not locked.

The model's response comes from `phase_step_response` in the model package
(`benches/step_response.py` calls it), given the transistor run's own first
offset as the step and no frequency error, since the runs start from the
deck's own 600 MHz point. Its LoopParams holds the block stage's pump and
vc node figures, the tuning, and the prerun's feedback and ref_buffer
delays, and its oscillator gain is the local gain of step 2. Where the model
bench hands `transistor_stage()` its own LoopParams, those serve instead of
the block stage.

### Model comparison

| Figure | typical | slow | fast |
|---|---|---|---|
| band, trim code | 5, 1 | 7, 6 | 3, 0 |
| pump slope near zero offset at that code (µA) | 10.55 | 13.47 | 11.61 |
| pump far share, knee (ps) | 0.772, 75 | 0.775, 90 | 0.775, 69 |
| R1 (kΩ), C1 (pF), C2 (pF) | 18.01, 36.39, 1.925 | 21.58, 40.83, 2.159 | 15.04, 32.18, 1.704 |
| other load on vc (pF) | 0.462 | 0.464 | 0.460 |
| follower and ring-filter poles (MHz) | 106.4, 22.9 | 67.4, 17.9 | 160.0, 29.4 |
| local gain (MHz/V), feedback delay (ps) | 470.5, 539.9 | 311.3, 706.6 | 547.3, 419.7 |
| settling to within 10 ps, model and settling run (cycles) | 93, 89 | 108, 106 | 71, 69 |
| model against the settling run, over all its cycles (% of the step) | 0.87 | 1.92 | 0.74 |
| model_error_pct, ten transistor cycles started in lock | 8.11 | 8.56 | 7.32 |

All from the schematic. The typical column comes from `signoff sim
signoff/sdo_clock.toml loop --corner typical`, the slow and fast columns
from `benches/loop.py --corner slow` and `--corner fast` on the same
netlists. The bench printed the last row, and the row above it was
evaluated on each run's files with the bench's own comparison. Every corner
chose the fallback and locked, its ten cycles holding 10 fb edges and 121
cycles of each ring.

The model lies within 20 % of the step at every corner. Its largest
differences fall at cycles 4 to 7, where the transistor loop lags the model
by about 80 ps. At typical it moved 15 ps in its first cycle against the
model's 29 ps. The sign and the sampling agree (both offsets are fb less ref
at the PFD's inputs, and both start from the same first offset). The lag is
the ring's own answer to vc, which the array's 3 mV vc step below shows at
20 to 25 ns against the 8 ns of the two poles. Evaluating the model again on
the typical run's offsets with one more pole standing for that lag shows its
size. A pole at 8 MHz brings the difference down to 1.4 % of the step, and
one at 20 MHz to 5.7 %. No block bench measures that pole yet, so the model
leaves it out. The settling run takes the ring as a line with no lag of its
own, like the model, and the two agree within 2 % of the step.

## Results

All figures are from the schematic, made by the `--mode both` run of
`benches/loop.py` (what `make loop-whole` runs) on the netlists of this
branch, with the tuning of `make loop-convergence` at the same corner
(`--tuning`). The pump ran at 0.75 of 16 µA at every corner (see Trim pins).
Every run started from the deck's own 600 MHz point.

| Figure | typical | slow | fast |
|---|---|---|---|
| band, local gain near 600 MHz (MHz/V) | 4, 410.9 | 7, 325.3 | 2, 475.9 |
| fb counts at tap_lo and tap_hi, delta | 440, 547, 107 | 472, 548, 76 | 424, 555, 131 |
| trim code of the rule, pump current driven (of 16 µA) | 2, 0.75 | 6, 0.75 | 1, 0.75 |
| whole deck at the array bench's 600 MHz point, prerun (MHz) | 600.747 | 600.708 | 601.061 |
| settling run, cycles to within 10 ps | 88 | 111 | 67 |
| whole run length (reference cycles) | 131 | 160 | 105 |
| locked, whole run | 1 | 1 | 1 |
| offset spread over the last 20 cycles (ps) | 6.62 | 0.17 | 3.25 |
| worst ring period error over the same cycles (ppm) | 15.4 | 0.5 | 8.5 |
| static phase error, whole run (ps) | 28.6 | 65.9 | 11.4 |
| power in lock, whole run (mW) | 5.677 | 5.013 | 6.569 |
| settling run against the whole run, largest difference (% of the step) | 9.2 | 9.6 | 10.0 |

Every static phase error has fb ahead of ref. The fallback's figures from
the same runs:

| Figure | typical | slow | fast |
|---|---|---|---|
| ten cycles started in lock: fb edges, ring cycles of each ring | 10, 121 | 10, 121 | 10, 121 |
| ten cycles: vc change (mV), offset at the first and last edge (ps) | +5.39, 1014 to 49 | +7.61, 1014 to 303 | +3.53, 1021 to -117 |
| locked, settling run with the ten cycles | 1 | 1 | 1 |
| static phase error, settling run (ps) | 33.3 | 69.0 | 15.3 |
| power over the ten cycles (mW) | 5.709 | 5.037 | 6.605 |

The whole transistor runs lock at every corner. At 100 steps a ring cycle
the offset settles without the resting steps of the 50-step runs, and the
slow corner, which missed lock by 26 ps before, now moves by 0.17 ps over its
lock window. Its static phase error is the largest of the three, 66 ps
against the specification's 150.

The settling run follows the whole transistor run closely enough to set the
run's length and to stand in for its static phase error (within 5 ps), but
its largest difference from the whole run, 9 to 10 % of the step, is half
the margin that the model is allowed. A first typical run, which started
from the array bench's 600 MHz point where the whole deck ran 0.12 % fast,
differed by 22 % and undershot to -432 ps, so the start frequency matters as
much as the loop. From the deck's own 600 MHz point the transistor loop still
undershoots more than the settling run (-302 against -219 ps at typical, -342
against -260 ps at slow, -281 against -200 ps at fast), and it comes within
10 ps of its final offset after 72, 112 and 60 cycles against 88, 110 and
67. The deeper undershoot points to more phase lag
between vc and the ring frequency on transistors than the followers and ring
filters give, and the model comparison will meet the same difference.

A 3 mV step of vc on the array alone shows that lag (`make loop-vc-step`,
typical, band 4, from 1.19296 V, 100 steps a cycle, schematic):

| Window after the step (ns) | Ring 2 frequency (MHz) |
|---|---|
| -50 to 0 | 599.991 |
| 0 to 10 | 600.023 |
| 10 to 20 | 600.386 |
| 20 to 35 | 600.838 |
| 35 to 50 | 601.049 |
| 50 to 100 | 601.143 |
| 100 to 150 | 601.211 |
| 150 to 200 | 601.247 |
| 200 to 250 | 601.264 |

The ring answers vc with a lag of about 20 to 25 ns, well beyond the 8 ns of
the followers and ring filters (19 MHz on their own bench), and about a tenth
of the change arrives with a time constant of 100 ns or more. At a loop
bandwidth of 2 to 2.5 MHz the lag alone costs about 15 to 20° of phase. The
model's oscillator needs both parts to agree with the transistor loop, and
the phase margin row must count them.

`benches/loop.py --corner slow` in its default mode (what `make loop` and
CI run), given the same tuning file, chose the fallback and printed locked = 1, static_phase_error_ps = 68.95 and
power_mw = 5.037, each after the name of its run, in 1818 s of CPU.

## Run time

CPU seconds of each stage of the `--mode both` runs under Results, one
ngspice thread, on this project's machine with other jobs running beside it.
They ran every stage one after another, with all eight bands in the tuning
and a settling run of 160 cycles.

| Stage | typical | slow | fast |
|---|---|---|---|
| tuning, twelve 40 ns array runs | 342 | 320 | 406 |
| local gain, two 150 ns array runs | 184 | 176 | 195 |
| prerun, 40 ns of the whole deck | 52 | 53 | 59 |
| settling run, 160 reference cycles | 998 | 895 | 936 |
| whole transistor lock run | 3109 (131 cycles) | 3769 (160 cycles) | 2692 (105 cycles) |
| ten transistor cycles started in lock | 290 | 249 | 257 |
| bench with the whole run | 4685 | 5213 | 4288 |
| bench with the fallback | 1866 | 1693 | 1853 |

The whole run costs 23.6, 23.5 and 25.5 s a reference cycle. The fallback
now runs its stages side by side, searches the bands instead of scanning
them and takes the settling run's length from the model. The failure note
(Loop transient slower than planned) gives the CPU of each stage before and
after that at typical, 1807 and 1544 s, with 31.5 and 21.5 minutes of wall
time. Since then the tuning and local gain run on half of the array (Tuning
deck above), at about two thirds of their CPU.

## Trim pins

The rule gives a three-bit code, for a pump whose code k gives (7 + k)/16 of
16 µA. The bench reads the trim pins from the top level's subcircuit and
drives the code on them. The runs under Results were made with an earlier
two-pin pump (0.75, 1.0, 1.25 and 1.5 of 16 µA), where the bench drives the
two-bit code of the nearest current, so every corner there ran at 0.75 of
16 µA. The code comes from the logic's own table, `rtl/trim_table.mem`,
through `model/trim.py`, so the bench sets exactly the trim that the logic
would set for the gain it measures.

## Not run or not met yet

- model_error_pct comes from the fallback's ten transistor cycles. No whole
  transistor run has been compared with the model, which would show the
  ring's lag over the whole undershoot and not only its first ten cycles.
- The tables under Results come from the two-pin pump at 0.75 of 16 µA.
  Only the runs under Model comparison ran at the rule's three-bit codes,
  and the whole transistor runs have not been repeated at them.
- Every figure is from the schematic. The extracted ring cell is not drawn.
- The convergence tables were made before the fine DAC's rework and must be
  run again after it.
- The whole transistor runs take 45 to 63 minutes a corner and run as a make
  target only.
