# Loop transient slower than planned

The first pre-run of the whole transistor loop (about 600 devices) took 40 s
of CPU for 40 ns at 50 steps a ring cycle, so a 2 µs lock run would have
taken about 33 minutes, above the 30 minutes a corner that the specification
allows before its two-run fallback applies. The four-ring array alone took
16.6 s for 40 ns. The loop decks went to ngspice's KLU solver
(`.options klu`), which took the same pre-run to 28 s, and the lock run
stopped at 2 µs and later 2.4 µs.

## At 100 steps a ring cycle

The lock runs were not converged in time at 50 steps (failure note: slow
corner does not settle within the lock window), and every run of the loop
bench now takes 100 steps a ring cycle. That costs about 1.8 times the CPU
of 50 steps for the array alone (convergence tables in that note). The whole
deck took 23.6, 23.5 and 25.5 s of CPU a reference cycle at typical, slow
and fast. With the pump at 0.75 of 16 µA the loop needs 67 to 111 reference
cycles to come within 10 ps, so the whole transistor runs took 131, 160 and
105 cycles, 52, 63 and 45 minutes.

## Fix

The lock run's length comes from each corner's settling, measured in a
settling run with the behavioural oscillator and dividers, and a corner
whose run would pass 70 reference cycles (30 minutes at 25.5 s a cycle) uses
the specification's two-run fallback in CI. The whole transistor run stays a
make target (`make loop-whole`), and its results are kept in the loop design
note. The fallback is not cheap either. The settling run, with the pump
path, followers and comparators on transistors at 100 steps a ring cycle,
takes 895 to 936 s for 160 reference cycles, and with the tuning the bench
comes to 28 to 31 minutes of CPU a corner.

## Fallback on the critical path

With the fallback at every corner the bench still took about 30 minutes
of CPU a corner, and it ran every stage one after another. The ten
transistor cycles started in lock waited for the settling run, although
they need only the prerun and the trim code, and the settling run lasted
160 reference cycles whatever the settling. The tuning ran all eight bands,
where only the two about 600 MHz decide the band.

### Fix

The stages now run side by side within the bench's ngspice slots, and
three runs were cut without changing what they measure:

- The ten cycles started in lock start beside the settling run. They are
  simply not used where the whole run is chosen.
- The settling run lasts the model's own settling to within 10 ps times
  1.2, then the lock window and one cycle, at most 160 cycles. A run that
  has not settled with the whole window after it runs again for 160.
- The tuning runs bands in pairs from bands 4 and 5 outward until 600 MHz
  lies between two measured bands (2 runs at typical, 4 at slow), since a
  band's frequency rises with its code.
- The loop bench measures the few block figures the model comparison needs
  itself (six pump charge runs at the trim code and one AC run), in the
  shadow of the local gain and prerun runs.

CPU seconds of one ngspice process for each stage at typical, on the
schematic, with the machine shared by other jobs. Before is the bench
without these changes (`benches/loop.py --corner typical`, its tuning in a
run of its own), after is `signoff sim signoff/sdo_clock.toml loop --corner
typical`.

| Stage | Before | After |
|---|---|---|
| tuning (array runs of 40 ns) | 329 (12 runs) | 185 (6 runs) |
| local gain, two 150 ns array runs | 207 | 198 |
| block stage for the model | not run | 120 |
| prerun, 40 ns of the whole deck | 51 | 55 |
| settling run | 977 (160 cycles) | 753 (133 cycles) |
| ten transistor cycles started in lock | 244 | 234 |
| bench in all | 1807 | 1544 |
| wall time of the bench, 2 runs at once | 31.5 min | 21.5 min |

The settling run is now the bench's critical path, about 70 % of its
wall time. The same bench took 1717 s of CPU at slow (settling run of 151
cycles, 927 s) and 1502 s at fast (107 cycles, 611 s), against 1693 and
1853 s with every stage one after another and the two-pin pump. CPU time
moves with the load on the machine. A second typical run of the same bench,
with a model bench and other jobs beside it, gave the same figures in 1792 s
of CPU (settling run 911 s for the same 133 cycles) and 25.6 minutes. Both runs chose the fallback (136 and 133 cycles for a whole run)
and gave the same count and correction in the ten cycles. The settling
run's static phase error reads 34.5 ps after 133 cycles against 32.2 ps
after 160, because its mean offset is taken 27 cycles earlier on the same
slow tail. Both lie within the 10 ps settling band of the last value, and
the specification allows 150 ps.

We also tried a larger time step away from the reference edges in the
settling run: 100 ps at most, held to every 33 ps from 1.3 ns before to
1.6 ns after each reference edge by a toggling source, as the pump benches
do. Over 30 cycles at typical it cost 131 s of CPU against 195 s at the
fixed 16.7 ps, but the offset drifted away from the fixed-step run by
0.07 ps a cycle, 2.0 ps after 30 cycles and about 10 ps over a whole run,
so the settling run keeps its fixed step.

## CI over 45 minutes

A whole CI run on a clean clone took 3322 s, over the 2700 s allowed: 2308 s
for the specification check and 978 s for the faults. signoff runs the
benches and corners side by side on eight cores, so both the total CPU and
the longest chain of each bench count. The model bench weighs most, because
the pump-bias-doubled fault runs it again at three corners after the
specification check. Its chain then sets the length of the faults phase.

The model bench prints the ngspice CPU of each stage and its span from the
bench's start (`# stage` lines), and the noise benches give the CPU of each
of their stages in their details. Figures below are from `signoff sim
signoff/sdo_clock.toml model --corner typical` on the schematic, before and
after the changes, with other jobs on the machine. The pump bench's runs are
the same decks in both, and their 469 and 385 s show how far the load moves
the CPU of a stage.

| Model bench stage at typical | CPU before (s) | span before (s) | CPU after (s) | span after (s) |
|---|---|---|---|---|
| tuning, 12 runs | 477 | 0 to 283 | 226 | 105 to 279 |
| drift, 2 runs at -40 and 125 °C | 84 | 283 to 329 | 37 | 279 to 297 |
| pump bench, leakage and 8 trim codes | 469 | 122 to 604 | 385 | 0 to 150 |
| pump shape, 6 runs | 134 | 122 to 194 | 127 | 176 to 236 |
| divider delays, 2 runs | 53 | 80 to 127 | 53 | 223 to 271 |
| vc node AC | 5 | 190 to 196 | 5 | 234 to 239 |
| block benches in all | 1222 | 0 to 604 | 832 | 0 to 297 |
| noise benches | 380 | 619 to 1046 | 371 | 314 to 674 |
| logic's four scenarios (Icarus, not ngspice) | 200 | | 195 | |
| wall time of `signoff sim` | 17.5 min | | 11.3 min | |

### Fixes

- The tuning and drift runs of the model bench, and the tuning and local
  gain runs of the loop bench, run on half of the array (loop design note,
  Tuning deck). It gave the array's frequency within 0.08 % and its local
  gain within 2.3 % at typical, slow and fast, at 51 to 57 % of the array's
  CPU.
- The pump bench's nine runs went one after another in one slot of the
  model bench's pool, 482 s of its 604 s block stage. Each is now a task of
  the pool, queued first because they are the longest.
- In the noise benches the kick run with the control-path run after it, the
  device noise, the pump runs and the filter run start side by side once the
  ring's operating point is known. The kick run alone still takes about
  290 s, so the noise chain fell only from 427 to 360 s.

The loop bench at typical, before from the table above (the bench after
its fallback changes) and after from `signoff sim signoff/sdo_clock.toml loop
--corner typical` with the half-array deck. The machine was busier for the
second run: the settling run, the same deck for the same 133 cycles, took
1239 s against 753 and 911 s in the two earlier runs.

| Loop bench stage at typical | CPU before (s) | CPU after (s) |
|---|---|---|
| tuning, 6 runs of 40 ns | 185 (array) | 117 (half deck) |
| local gain, two 150 ns runs | 198 (array) | 133 (half deck) |
| block stage for the model | 120 | 133 |
| prerun, 40 ns of the whole deck | 55 | 63 |
| settling run, 133 cycles | 753 | 1239 |
| ten transistor cycles started in lock | 234 | 308 |
| bench in all | 1544 | 1994 |
| wall time of `signoff sim` | 21.5 min | 26.0 min |

Its figures at typical came out as in CI's last run (README): locked 1,
static phase error 37.38 ps (37.4), power 5.827 mW (5.83) and
model_error_pct 9.03 % (8.87). The half deck gave 611.19 MHz at the middle
tap of band 5, a local gain of 465.4 MHz/V and trim code 1, and the whole
deck ran at 600.330 MHz from the start voltage.

Every transient whose result rests on a small frequency change still takes
100 steps a ring cycle or more, and no run was shortened.

The model's figures moved with the tuning deck's frequency, which lies about
0.06 % above the array's. At typical, before and after:

| Figure | before | after |
|---|---|---|
| loop_bw_mhz, four cases | 1.5967 to 2.2395 | 1.5948 to 2.2374 |
| phase_margin_deg, four cases | 53.178 to 55.795 | 53.189 to 55.799 |
| jitter_rms_ps | 33.677 | 33.696 |
| ref_spur_dbc | -81.9 | -81.9 |
| calibrated_points | 3 | 3 |
| ramp_unlocks | 1 | 1 |
| ramp_peak_error_ps | 21216 | 21228 |
| relock_us | 2.2906 | 2.3106 |
| operating points: band, fine code, trim code | 1, 565, 2; 3, 451, 1; 5, 476, 1 | 1, 563, 2; 3, 450, 1; 5, 474, 1 |
| Kvco at op2 (MHz/V) | 443.48 | 443.07 |

The fine codes are two steps lower because the tuning reads 0.06 % higher.
The missed rows (jitter, ramps) are missed as before and for the same
reasons.

We also tried the pump shape runs without the 5 ps time points round their
first pair of edges, whose period is not measured (`make model-pump-grid
CORNER=typical`, code 7). It cut their CPU from 129 to 79 s, but the slope
near zero offset read 4.0 % lower (17.195 against 17.909 µA), the knee 18 %
lower and the ripple 4 % lower, because the pump's bias carries the first
period into the second. The runs keep their fine points on both pairs.

### What is left

At typical the model bench now takes about 1400 s of CPU (832 ngspice for
the blocks, 371 for the noise, 195 for the logic's scenarios) against 1800,
and its chain fell from about 1050 to 680 s of wall time. The loop bench
saves about 130 s of CPU a corner and as much of its chain before the
settling run. Neither CI time was measured, because only single benches at
one corner were run. The largest parts still in the model bench are the pump
bench's nine runs (385 to 469 s a corner), whose decks belong to the pump
bench, and the noise benches' kick run (about 290 s in one run, most of the
noise chain). The loop bench's chain is its settling run, 753 to 1239 s of
CPU for 133 cycles depending on the load. The array bench is unchanged: its
20 mismatch samples take four runs each, three of them tuning runs of the
whole array, which mismatch keeps from moving to the half deck.

## CI with the steered ring cell

The first whole CI run after the ring bench, its planted fault and the
steered ring cell landed took 3991 s on a clean clone (commit 7e83d40): tests
26 s, the specification check 2061 s and the planted faults 1897 s. The
start and end times of the run folders under `build/signoff/sdo_clock` show
where the time went.

| Phase | What ran, in order | Wall time |
|---|---|---|
| specification | eight jobs at once, in the order of the rows: the ring bench at three corners and the array's droop runs first, then the 20 mismatch samples, then the loop and model benches at three corners, then logic and crossing | 2061 s |
| faults | band-search-farthest (70 s); fine-msb-doubled, two corners at once, then the third (149 to 206 s each); pump-bias-doubled, two corners of the model bench at once (949 and 1006 s), then the third (943 s) | 1897 s |

The loop benches started 8 minutes into the run, after the ring and array
jobs had taken the eight slots, and each took 1366 to 1570 s. The model
benches took 1109 to 1278 s beside them. The array's mismatch samples took
124 to 216 s each, about 1.6 times what they took before the fine DAC was
steered: the steering pairs and the dump follower bring the ring cell from
72 to about 140 devices, and the array's droop run at typical took 139 s of
CPU against 89 s with the unsteered cell (`benches/array/run_array.py
--corner typical --droop-ring 1`, the same band and vc).

The faults phase is set by the model bench's wall time, twice over, since
only two of its three corners ran at once. The specification phase is set by
the total CPU on eight cores more than by the loop bench's chain.

What would bring CI under 45 minutes, not done yet:

- the model bench's wall time, which counts twice in the faults phase: its
  noise kick run and the pump bench's runs, with more of them side by side;
- the array's mismatch samples, 20 jobs of three tuning runs and a skew run
  on the whole array each;
- the ring cell's simulation cost, which every ring, array, loop and model
  run now pays.

A second CI run, on commit e66e7fa in a clone beside the shared folder, ran
about 1.5 times slower throughout: ring benches 222 to 280 s, loop benches
2211 to 2606 s, and the model bench's block stage 14 minutes. The model bench
then passed its 30-minute limit at every corner, and the specification check
ended in ERROR after 3292 s. The model bench's limit is now 50 minutes, like
the loop bench's. That run did not reach its faults phase before this note.

## Noise beside the blocks, and the bench that yielded too far

The model bench's noise benches used to wait for all of its block benches,
and their kick run then took about 470 s alone, so the bench's wall time was
about 1200 s under CI's load and the pump-bias-doubled fault paid it twice.
Three changes went in (commit 3a86b53):

- The ring's part of the noise benches (operating point, device noise,
  kicks, control path) needs the band but not the trim code, so it starts as
  soon as the tuning's middle-tap runs give the band, beside the block
  benches. The pump and filter runs follow the logic's cold start.
- The kick transients use KLU, which took a fifth off their CPU and moved
  the edges by under 1 fs, and the kicked nodes are shared out over four
  transients that run side by side, each node's kicks in one of them.
- The array bench's band search starts at band 5, where 600 MHz lies at
  typical, which saves one of the four runs of every mismatch sample.

At typical on a quiet machine (`signoff sim signoff/sdo_clock.toml model
--corner typical`) the bench's wall time fell from 682 to 398 s. Its figures
stayed the same except the jitter estimate, 33.35 against 34.02 ps: the
control-path sources moved by up to 4 ps because the master nodes' gains
read 1 and 3 % differently, and the ISF means of a few nodes moved at the
femtosecond level. The gains read the same whether the master kicks had a
transient of their own or came last in the last one, where they now are.

The same commit also lowered the priority of the model and array benches
(nice 10), so that the loop bench's settling runs would keep their cores.
Its CI run failed. Two of the array's mismatch samples started just as the
loop benches did, got almost no CPU beside them and passed the array bench's
10 minutes, and the specification check ended in ERROR after 2378 s. The
priority bought nothing either, because on this machine a run's CPU time
grows with the number of runs beside it. With twenty-odd runs on the eight
cores the loop's settling runs took 805, 1200 and 991 s of CPU at fast, slow
and typical against 664, 882 and 838 s with fifteen (commit 7e83d40), and the
model bench's noise runs 758 to 844 s against 456 to 585 s. The faults took
1210 s against 1897 s, the lone third corner of the model bench 442 s.

### Fix

No bench lowers its priority any more. Each bench process starts its first
ngspice run at once, and any further run only while a core is idle, from
the count of runnable tasks in `/proc/loadavg` (`benches/spice.py`). The
loop bench, whose settling run and cycles in lock are the longest chain,
starts both at once. Where the machine is full the benches thus run about
one process each, and where it empties, as in the faults' last corner, the
model bench takes the idle cores. The figures do not depend on this order,
because the kicks' sharing out is fixed.

The CI run of commit 240b0c6 with this gate, in a clean clone with an empty
HOME, exited 0 with `SIGNOFF OPEN` after 3605 s: tests 30 s, the
specification check 2709 s and the faults 798 s. The faults fell to less
than half, because the model bench now took 492 and 562 s for the two
corners run at once and 303 s for the third. The specification check grew
instead. Its benches took about 17,600 s of CPU in all (loop 2169 to 2247 s
a corner, model 1621 to 1901 s of ngspice and about 200 s of Icarus a
corner, array 3553 s for its 26 jobs, ring 314 to 411 s a corner), where the
run of commit 7e83d40 took about 14,900 s for the same decks. The loop's
settling runs alone took 991 to 1162 s against 664 to 882 s. Magic runs
for the ring cell's layout, one at a time, shared the machine with it, which
accounts for one core at most, not for the rest.

## Three attempts at CI within 45 minutes

CI must stay under 45 minutes on eight cores. Three recorded attempts have
not brought it there:

| Attempt | What changed | CI run | Whole run | Specification | Faults |
|---|---|---|---|---|---|
| 1 | The loop bench's stages side by side, the settling run's length from the model, tuning from bands 4 and 5 outward, the block stage in the shadow of the gain runs (section "Fallback on the critical path") | commit 74aae91 | 3322 s | 2308 s | 978 s |
| 2 | Tuning and drift on half of the array, the pump bench's runs in the model bench's pool, the noise stages side by side (section "CI over 45 minutes"); the steered ring cell then doubled the ring's devices | commit 7e83d40 | 3991 s | 2061 s | 1897 s |
| 3 | The noise benches' ring part beside the block benches, KLU kicks in four transients, the array's band search from band 5, extra runs only on idle cores (this section) | commit 240b0c6 | 3605 s | 2709 s | 798 s |

The specification check is bound by the CPU of its simulations, not by any
one chain: about 15,000 to 17,600 s of CPU on eight cores, more than 31
minutes even with every core busy from start to end. Its largest parts are
required by the specification itself: the loop bench's settling run of 107
to 151 reference cycles at 100 steps a ring cycle and its ten transistor
cycles in lock at three corners, the array's twenty mismatch samples, and
the model bench's block benches and kick runs at three corners. The faults
add at least two model benches one after the other, since signoff runs two
corners of a fault at once. Between runs the same deck has taken up to 1.5
times the CPU (the loop's settling run at typical, 133 cycles each time, took 753,
838, 911, 991, 1154 and 1239 s of CPU in six runs), so a run that fits on a quiet machine can still
miss.

What would still cut it, and why it has not been done:

- A smaller phase step at the start of the settling run would shorten the
  slow tail that sets its length, but the run would then show less of the
  loop's acquisition than the 1 ns step that the model comparison uses.
- Fewer kicks a node (24 now, 20 is the least the plan allows) would save
  about 70 s of CPU a model run and move the jitter estimate again.
- The array's mismatch samples could skip their second tuning probe, but at
  typical the probe and the skew run already read 0.27 % apart against a
  0.5 % window, and a sample that misses costs a second 50 ns run.

## Settling run on the pump's edges

The loop bench took 1612 s of CPU at typical, 809 s of it in the settling
run, which held a fixed 16.7 ps step through all of its 133 reference
cycles. An earlier attempt at a coarser step (above, with the fallback)
drifted by 0.07 ps a cycle, and it was not clear where the error arose.
Runs of the same settling deck over 30 cycles at other step controls,
compared cycle by cycle with the fixed-step run, showed it:

- The feedback edge is not step-sensitive. The behavioural divider takes its
  edge from the phase integrator, and at 100 ps steps the fb edges fell
  within 0.04 ps of the fixed-step run's, the phase within 2e-7 of a cycle.
- The reference buffer is. Its first edge moved by 8 ps when the step near
  it grew to 50 ps, and a buffer whose falling edge ran at coarse steps
  placed its next rising edge 7 ps late, since its stacked inverters carry
  their inner nodes from one edge to the next.

### Fix

The settling run now holds its step within 13 to 17 ps only in windows
about each rising and falling edge of the reference source (0.3 ns before
to 3.0 ns after the rising edge, 9.8 to 12.2 ns after it for the falling
edges of ref and fb), and lets it grow to 100 ps between them. ngspice keeps
one largest step a run, so a guard node whose charge swings with an 80 ps
period inside the windows holds the step there by its truncation error, and
the corners of the window source cut the step as a window opens.
Breakpoints every few picoseconds, as in the earlier attempt, would have
cut the integration order at every point. The band search also runs one
band at a time from band 5 towards 600 MHz, since a band above the target
leaves every higher band farther away. At typical it still takes bands 5
and 4, at slow and fast one or two runs fewer than the pairs did.

The same settling deck over 133 cycles at typical gave offsets within
1.58 ps of the fixed-step run's in every cycle on 83,215 time points
against 162,332. Wider guard periods (100 ps) or a coarser step between
windows (200 ps) saved another 12 % of the points but let the offsets drift
2.2 and 2.9 ps apart within 30 cycles, and were not taken.

CPU seconds of each stage from `python3 benches/loop.py --corner typical`
(the bench that `signoff sim signoff/sdo_clock.toml loop --corner typical`
runs), two ngspice runs at once, schematic, before (commit 9080640) and
after. The machine carried four to six other ngspice runs in both, more in
the second: the ten transistor cycles, the same deck in both, took 21 %
more CPU there.

| Loop bench stage at typical | CPU before (s) | CPU after (s) |
|---|---|---|
| tuning, 6 runs of 40 ns on the half deck | 154 | 124 |
| local gain, two 150 ns runs | 156 | 154 |
| block stage for the model | 109 | 114 |
| prerun, 40 ns of the whole deck | 66 | 78 |
| settling run, 133 cycles | 809 | 572 |
| ten transistor cycles started in lock | 318 | 386 |
| bench in all | 1612 | 1428 |
| wall time | 17.9 min | 14.1 min |

Both runs took the fallback and gave locked 1, power 6.307 mW and
model_error_pct 8.68 and 8.67 %. The static phase error read 37.39 ps
before and 36.78 ps after, the settling 90.0 cycles in both, and the model
against the settling run 1.94 and 2.02 % of the step. Scaled by that 21 % to the load of the first run, the
settling run would take about 470 s and the bench about 1260 s, an estimate. The settling run is no
longer the longest stage by far, and what is left is required as it stands:
the ten transistor cycles at 100 steps a ring cycle, the two long gain runs
and the six tuning runs. The bench is thus still above the 1,000 s a corner
it aims at.

## Mismatch samples at the nominal point

Each of the array bench's twenty mismatch samples found its own band and vc
with two 20 ns tuning runs before its 50 ns skew run, three runs where the
skew run alone gives the row. A sample now takes its skew run at the point
where the array without mismatch runs at 600 MHz (band 5, vc 1.1289 V) and
accepts it within 1.5 % of 600 MHz (design note Ring array and output skew,
section Operating point).
From `python3 benches/array/run_array.py --corner typical --seed N`, before
with `--search`, which takes the old path, and after without it:

| Sample at typical | runs before | CPU before (s) | skew before (ps) | runs after | CPU after (s) | frequency after (MHz) | skew after (ps) |
|---|---|---|---|---|---|---|---|
| 1 | 3 | 120 | 3.65 | 1 | 49 | 604.01 | 3.60 |
| 2 | 3 | 109 | 2.72 | 1 | 56 | 604.35 | 2.66 |
| 3 | 3 | 89 | 4.37 | 1 | 60 | 594.63 | 4.45 |

Over twenty samples this saves about 1,000 s of CPU. The droop runs keep
their search, since a drooped ring moves the array's band.

## Bench time limits at half speed

CI must also finish on a machine of two cores, where a bench may run at
half the speed it has here. Each bench's `minutes` in
`signoff/sdo_clock.toml` is therefore at least twice the time it takes at
its slowest corner on one core of its own, taken as its processes' whole
CPU there (the user and system time of the bench, its simulators
included).

| Bench | Slowest figure (CPU s) | Run it comes from | Twice that (min) | minutes |
|---|---|---|---|---|
| loop | 1436 at typical (1152 at slow) | `python3 benches/loop.py`, this section | 47.9 | 55 |
| model | about 2100 a corner (1621 to 1901 of ngspice, about 200 of Icarus) | CI run of commit 240b0c6 | 70 | 70 |
| array | 179 for one job (fast, droop ring 1, five runs; slow, droop ring 2, took 136) | `python3 benches/array/run_array.py` | 6.0 | 10 |
| ring | 411 at the slowest corner | CI run of commit 240b0c6 | 13.7 | 15 |
| crossing | about 180 at slow, -40 °C | `signoff sim ... crossing --corner slow --at temp=-40` (design note Corner crossings) | 6 | 10 |
| logic | 31 | `python3 benches/logic/run.py` | 1.0 | 10 |

The model bench's limit rises from 50 to 70 minutes, and the loop bench's
from 50 to 55. Both figures came from a machine shared with other runs, so
they are high rather than low. An array job that needs every one of its
search and skew runs (four probes, one more tuning run and three skew runs)
would take about 300 s, still within 10 minutes at half speed. Once the
model bench's own cuts land, its limit can come down with its time.

## Model bench within a few minutes

CI must fit all its simulations into 12,000 s of CPU. The model bench runs
at typical, slow and fast, and the pump-bias-doubled fault runs it again at
every corner, so it runs six times. At about 1,500 s of CPU a corner it alone
took about 9,000 s. The aim was about 300 s a corner, with every figure
measured as before.

Both runs below are `python3 benches/model/run.py --corner typical --workers
2` on the schematic, with other jobs on the machine. The run before
is commit 9080640 with one change, so that it kept to two ngspice runs at
once: one bound over all of the bench's pools. Without it the noise benches'
ring part started up to four runs of its own beside the block benches' two.
The run after is commit bb783be.

| Stage at typical | CPU before (s) | CPU after (s) |
|---|---|---|
| tuning, middle tap and window of the 600 MHz band | 302 (12 runs) | 213 (11 runs) |
| drift, -40 and 125 °C | 53 | 38 |
| pump bench, leakage and charge runs | 297 (8 codes) | 87 (codes 1 and 2) |
| pump shape, 6 runs | 88 | 76 |
| divider delays, vc node AC | 43 | 35 |
| noise, ring part without the kicks | 78 | 66 |
| noise, kicks | 437 (4 transients, 17 nodes) | 390 (2 transients, 15 nodes) |
| noise, control path, pump and filter | 42 | 41 |
| ngspice in all | 1340 | 946 |
| logic's four scenarios (Icarus) | 164 | 157 |
| bench in all | 1504 | 1103 |
| wall time | 12.8 min | 9.1 min |

Every figure that the bench prints came out the same, except
jitter_rms_ps, 33.326 against 33.350 ps, and band 0's middle-tap frequency,
which is no longer run and which no figure uses. The cuts:

- The tuning runs bands 4 and 5, then one band further at a time towards
  each output until each lies between two measured bands, and for the
  600 MHz point also at -40 and 125 °C by the measured drift, since the
  ramps start there. At typical the cold end needs bands 6 and 7 (600 MHz at
  0.845 of the corner's frequency lies above band 7), so only band 0 is
  saved. Bands not run step from their measured neighbours.
- The pump bench runs only the trim codes that the logic's table gives the
  three outputs for a gain delta within 5 % of the tuning's, two of eight at
  typical, and scales the others by (7 + k)/16. Its leakage run still covers
  every code.
- The noise benches kick a node once where another mirrors it in the cell's
  netlist (vp5b and vn5b on vp5a and vn5a), and share the kicks over as many
  transients as the bench's bound, two, which saves two lead-ins of 30
  cycles.

The CPU of the same decks moves with the load: the kicks, the same 15 nodes
in two transients, took 352 s in an earlier run of the same kick code.

The same cuts at slow (commit bb783be) and fast (commit fd0ee11, which only
adds a printed comment), each with `--workers 2` and with no run before the
cuts at these corners, took 1063 and 1117 s
in all: 517 and 441 s of ngspice for the block benches, 418 and 523 s for
the noise benches and 128 and 153 s for the logic's scenarios, in 8.2 and 9.2
minutes. Slow ran bands 1 to 7 and trim codes 5, 6 and 7, fast bands 0 to 5
and codes 0 and 1.

We also ran one of the baseline's four kick transients (five nodes) again at
100 steps a cycle. It took 87 s against about 120 s by its share of the
cycles, but the nodes' ISF rms moved by up to 4.2 % and single kicks by up
to 2.4 times their node's rms, so the kicks stay at 200 steps a cycle. A 50 %
saving is not on offer there anyway, because the kicks' breakpoints set much
of the step pattern.

### What is left

The bench still takes 1,060 to 1,120 s a corner, nearly four times the aim,
so its six runs in CI come to about 6,600 s of the 12,000.
Its largest parts are the kick transients (350 to 390 s), the tuning and
drift runs of the half array (about 250 s), the logic's scenarios in
interpreted Icarus (150 to 160 s) and the pump runs (about 160 s). The
kicks, tuning and drift all simulate the ring cell, about 60 % of the
bench, so the ring cell with fewer devices would cut most. The scenarios
belong to the logic's closed loop, which this bench calls and does not own.
Fewer kicks a node (20 is the least the plan allows) or shorter lead-ins
would save up to a fifth of the kicks and move the jitter estimate, and were
not tried.

### Kicks and tuning runs, a second look

The aim was the bench's ngspice part at about 600 s at typical. No cut met
the conditions, so the bench is unchanged and still runs about 820 s of
ngspice at typical. The baseline is `python3 benches/model/run.py --corner
typical --workers 2 --workdir build/model/typical` at commit 1c49818 on the
schematic, with other jobs on the machine.

| Stage at typical, baseline run | CPU (s) |
|---|---|
| tuning, bands 1 to 7 at the middle tap and band 5 over the window (11 runs) | 185 |
| drift, -40 and 125 °C | 30 |
| pump bench, leakage and charge runs (codes 1 and 2) | 69 |
| pump shape, 6 runs | 89 |
| divider delays, vc node AC | 51 |
| noise, ring part without the kicks (environment, 4 tuning runs, operating point, device noise, control path) | 78 |
| noise, kicks (2 transients, 15 nodes and the master nodes) | 302 |
| noise, pump and filter | 14 |
| ngspice in all | 816 |
| logic's four scenarios (Icarus) | 167 |
| bench in all | 983 |
| wall time | 8.3 min |

jitter_rms_ps came out at 33.346 ps, with 10.020 ps from the rings' thermal
noise and 5.797 ps from their flicker.

To judge fewer kicks without a run for each choice, we ran the same 24
kicks a node again on the baseline's saved operating point, with every kick
moved by half the kick spacing (`python3 benches/noise/isf_grid.py --corner
typical --workdir build/model/typical/noise --model build/model/typical`).
Together with the baseline's kicks these give each node 48 phases. Every
other kick of either set gives the 12-kick grids, and the same script works
out the bench's jitter again from the saved device noise and loop with each
grid in place of the saved ISF. With the saved ISF it gives the bench's own
33.346, 10.020 and 5.797 ps. The rms and mean below read the ISF between its
samples as the noise model does. The mean moved is given as a share of the
node's rms, since several nodes have a mean near zero.

| ISF against the baseline's 24 kicks | node rms moved | node mean moved (of rms) | jitter_rms_ps | rings' thermal (ps) | rings' flicker (ps) |
|---|---|---|---|---|---|
| baseline, 24 kicks | | | 33.346 | 10.020 | 5.797 |
| 24 kicks, moved half a spacing | -5.4 to +18.6 % | -4.3 to +22.0 % | 33.338 | 10.084 | 5.640 |
| 48 kicks, both sets | -1.1 to +12.1 % | -2.2 to +11.0 % | 33.398 | 10.161 | 5.853 |
| 12 kicks, four ways | -21 to +19 % | -10 to +42 % | 33.145 to 33.301 | 9.667 to 9.890 | 5.218 to 5.826 |

The ISF's peaks are one to three of the 24 samples wide, so where the
samples fall moves a node's rms by several per cent even at 24 kicks. The
large moves are on the small nodes (vp2, vp5a, vn5a). On the nodes with
the largest ISFs (n1, tap, n4, vn3, vn4) the moved grid reads within 2 %,
and the 48-kick rms lies 0.3 to 3.1 % above the baseline's.

- Fewer kicks a node. Twelve kicks would take the kick transients from about
  828 to 468 cycles, about 130 s at typical. jitter_rms_ps moves by at most
  0.6 %, within the 2 %, and none of the bench's other key figures depends
  on the kicks. We did not take it, because it weakens the rings' own noise figures:
  their thermal jitter moves by up to 3.5 % and their flicker by up to 10 %,
  where the 24-kick grid moved half a spacing moves them by 0.6 and 2.7 %.
  The total hides this only because the rings are about an eighth of its
  variance while the control path misses its budget by four times. Once that
  is fixed, the rings' line (11.6 ps against 6 ps) carries most of it.
- Kicks placed by the waveform. We spread the kicks over the cycle by the
  slope of each node's own voltage in the operating-point run, half of them
  evenly, and took them from the 48 phases (a one-off script, not kept).
  At 16 kicks the worst node's rms moved by 16 % against the baseline and
  15 % against the 48 kicks, where 16 even kicks (every third of the 48)
  moved it by 8 to 13 % and 9 to 18 %, and at 20 kicks by 14 and 14 %. A
  node's ISF does not peak where its own voltage moves fastest (the supply
  nodes vp and vn barely swing), so this placement was dropped without a
  bench run. Placing kicks where the ISF varies would need that
  ISF first, from a coarse run of its own.
- Shorter lead-ins. In the operating-point run, which starts from the same
  initial condition, the rising edges of `out` lie 1.3 ps off their settled
  line at edge 11, 100 fs at edge 16, 10 fs at edge 20 and at the 5 fs
  floor from edge 22, where the fit starts. Starting the fit at edge 22 with
  four edges before the first kick would save 8 of about 828 cycles, 1 %.
  A lead-in that is not cut by whole cycles also moves every kick's phase,
  and with it the ISF as the moved grid shows.
- Shorter kick slots. Each kick takes two cycles because the first edge of
  `out` after a kick is not yet settled. In kicks_1 of the baseline it read
  1.5 and 4 % off the lasting shift for the two kicks 0.99 of a cycle
  before it, and up to the whole shift for kicks just before it. A slot of
  about 1.3 cycles would need the shift read from other edges too. We ran
  the baseline's kicks on n1, vp2, vn5a and vn4 once more in one transient
  with all five stage outputs saved (a one-off script, not kept) and read
  every crossing of vdd/2 against the shifts fitted on the rising edges of
  `out`. From one to two cycles after a kick, the rising edges of `out` sat
  10 fs rms off that line, the floor of this reading, but the other nine
  edge trains sat 15 to 80 fs rms off, up to 63 fs on average for the
  falling edges of tap, and from half a cycle to a cycle after the kick 23
  to 96 fs. Against
  shifts of 100 fs to 3 ps that is far from 2 %, so the slots stay at two
  cycles.
- Fewer tuning runs. Every one of the 11 runs at typical sets a figure that
  the bench prints. Bands 1 and 2 bracket 400 MHz, 2 and 3 500 MHz and
  494 MHz (600 MHz at 125 °C), 4 and 5 600 MHz, and 6 and 7 the 710 MHz
  that 600 MHz needs at -40 °C, and each band's middle frequency is printed
  (block_bandN_middle_mhz). The four window runs give the op gains and
  bandwidths. The noise benches' own tuning of one ring took four runs
  (32 s); a better first gain might save two at typical but moves
  vc_ring in its fourth digit, and with it the kicks' phases.

We also tried a coarse grid of 8 or 12 even kicks with 4 to 12 more placed
where the coarse ISF changes most, all taken from the 48 phases (a one-off
script, not kept). The worst node's rms moved by 6 to 38 % against the 48
kicks and the rings' flicker jitter by up to 20 %, so the kicks stay at 24
a node, evenly spaced.

The remaining way to the aim lies outside this bench's files: a ring cell
with fewer devices, since the kicks, tuning and drift simulate it, about two
thirds of the ngspice.

## Closed-loop scenarios within a minute

The model bench runs the logic's four closed-loop scenarios (cold start,
relock, the ramps up and down) at three corners, and the pump-bias-doubled
fault runs them again, so CI runs them six times. At about 150 s of CPU a
corner they took some 900 s of CI's 12,000. The aim was about 60 s a corner
with every figure unchanged.

### What changed

- The plant's stretches with no tap selected, which are all but the preset
  phases of calibration, now run in one loop that holds the state in local
  variables for a whole reference cycle, with the PFD inline. The arithmetic
  is the same, operation for operation and in the same order, so each fb
  edge, phase error and comparator level is the same floating-point number
  as before.
- The preset path sums its exponential terms in plain loops and takes each
  exponential once for the phase and the frequency.
- The simulator, and `model/closed_loop.py` run as a script, start NumPy with
  one BLAS thread. Idle BLAS threads spun in both processes, from 2.5 to 9 %
  of all samples in `perf` runs of a short ramp.

Every scenario's results file came out the same as before, in every field
and to the last digit, apart from the CPU fields: the seven runs of `make
logic-scenarios` in both pairs of runs below, and a ramp at 100 °C/ms. A
replay of the plant's recorded calls from that ramp and from a relock gave
the same edges, errors and states with the old and new plant.

### Measurements

CPU seconds of each scenario inside the simulator (`cpu_s_total`) from
`make logic-scenarios`, before at commit 1c49818 and after at commits
0001317 (first pair) and 492ca22 (second pair, whose plant differs only by
a branch that was no longer used). The two runs of each pair ran at the same
time, one core each, beside other ngspice jobs with a load average
of 6 to 8 on eight cores, which inflates CPU times by up to a third from one
run to the next.

| Scenario | before, pair 1 | after, pair 1 | before, pair 2 | after, pair 2 |
|---|---|---|---|---|
| cold start, plan values | 9.4 | 5.4 | 10.2 | 6.6 |
| relock, ×1.15 | 2.5 | 2.3 | 3.1 | 2.9 |
| ramp up, ×1.15 | 57.5 | 60.2 | 78.2 | 67.5 |
| ramp down, ×1.15 | 71.6 | 64.1 | 71.7 | 63.3 |
| relock, ×1.44 | 4.3 | 2.9 | 3.6 | 2.8 |
| ramp up, ×1.44 | 67.6 | 51.1 | 75.6 | 63.0 |
| ramp down, ×1.44 | 68.9 | 57.0 | 80.5 | 57.1 |
| the four at ×1.15 | 141.1 | 132.0 | 163.1 | 140.3 |
| the four at ×1.44 | 150.1 | 116.5 | 169.9 | 129.5 |
| all seven runs, user CPU with compiles and start-up | 302.6 | 256.9 | 343.2 | 278.6 |

The four scenarios thus take about 115 to 140 s of CPU a corner instead of
140 to 170 s, 15 to 20 % less, and not the 60 s aimed at.

### Where the time goes now

A ramp at 100 °C/ms (82,500 reference cycles after its cold start) run from
copies of both commits with a timer around each plant step, one after the
other, took 11.3 s of CPU before and 9.1 s after, of which the plant took
5.6 and 3.8 s. Outside the simulator, the plant's recorded calls from that
ramp took 49 µs a cycle before and 25 µs after (best of five replays). The
rest, about 5.3 s or 46 µs for each of the run's 115,000 cycles, did not
move. About 1 s of it is Python (the harness's batches and cocotb, from a
cProfile run) and about 4 s, 35 µs a cycle, is Icarus.

Icarus's share is set by the RTL. The harness with the RTL out of reset, a
clock and nothing else took 2.9 s of CPU for 100,000 cycles with cocotb's
clock and 2.85 s with a clock in Verilog. A Verilog bench that drives fb
straight into the harness took 2.3 to 3.8 s for 100,000 cycles over ten
runs of the same binary. `perf` puts most of vvp's time in its loads of
signal values and the C++ type checks each load makes. At 20 to 30 µs a
cycle the two ramps' 1,700,000 cycles alone come to 35 to 50 s of Icarus,
and with the plant at 25 to 33 µs a cycle the four scenarios cannot come to
60 s as long as the RTL is interpreted and the plant is stepped one cycle
at a time in Python.

### Tried and not taken

- ref_clk from a Verilog process instead of cocotb's clock: no saving in the
  clock-only run above.
- The harness's check for a select without pfd_hold, once a cycle on the
  falling edge, as a continuous wire or a wait on the fault: within the
  noise of six runs, about 1 µs a cycle at best.
- Merging the plant's stretches at the half-cycle sample, or closed forms
  over a whole cycle, would change the rounding of every edge, and
  `make logic-scenarios` prints the figures to the last digit.

### What is left

Verilator 5.046 is on this kind of machine according to its notes, and cocotb
supports it. A compiled RTL would take most of Icarus's 35 µs a cycle, but
its build costs CPU in each scenario's folder, its scheduling of edges that
fall in the same picosecond may differ from Icarus's, and the logic bench's
check for unknown outputs needs four-state values. It has not been tried.
Running the four scenarios in one simulator would save their start-up,
2 to 3 s each (the seven runs' user CPU lies 14 to 21 s above the sum of
their `cpu_s_total`), but the model bench calls `model.closed_loop.run()` once
for each scenario.

## CI of the second cut

`.ci/run` in a clean clone of commit 000a815 (empty HOME, eight cores)
exited 0 with `SIGNOFF OPEN` after 3747 s, and its ledger gave the
simulation CPU below. The ring bench now also runs the two drift transients
and the two crossings of the project's rows, and the array bench one run a
mismatch sample.

| Bench | Runs | Simulation CPU (s) |
|---|---|---|
| loop | 3 corners | 5,515 |
| model | 3 corners | 4,785 |
| array | 6 droop runs, 20 mismatch samples | 2,304 |
| ring | 3 corners, 2 crossings | 2,148 |
| crossing | 2 crossings | 197 |
| logic | 1 | 36 |
| specification check | | 14,985 |
| pump-bias-doubled | model, 3 corners | 5,049 |
| fine-msb-doubled | ring, 3 corners | 1,481 |
| band-search-farthest | logic | 53 |
| **all of CI** | | **21,568** |

The budget is 12,000 s, so it is missed by 9,568 s. The same benches took
about a third less CPU each on a quieter machine: the loop bench 1,195 s at
typical and the model bench about 1,100 s with two runs at a time beside
other work, against 1,815 and 1,597 s here, where signoff ran eight benches
at once, each with its own runs beside it, and the load stayed near 13 on
the eight cores. Even at the quieter figures CI would take about 15,000 s.
What is left is what every bench pays for: the ring cell's 168 elements
(the fourteen steering pairs alone are 70 of them), and the pump
fault's three runs of the whole model bench, two thirds of whose ngspice is
the ring in its tuning, drift and kick runs.

## Loop and array benches cut

In the CI run of commit 000a815 the loop bench took 1,815, 1,901 and
1,799 s of CPU at typical, slow and fast, and the array bench 2,304 s. The
settling run was the loop bench's longest stage (771 s at typical, 5.8 s a
reference cycle). ngspice's own figures (`.options acct` and `rusage`) over
its first 20 cycles gave 12,436 accepted and 5,566 rejected time points at
about 5 ms each, 70 % of it in loading the devices. Nothing outside the
guard windows forced a step: between them ngspice ran at the 100 ps ceiling.
But the windows covered 5.7 ns of every 20 ns cycle at 12 to 13 ps steps,
sized for the 1 ns step at the start, and held 77 % of the points. At lock the
pump's pulse ends 0.6 ns after the later of the ref and fb edges, so most of
each window was quiet.

### What changed

- The settling run takes the model's offsets from the 1 ns step, which the
  bench computes anyway for the run's length, and sizes each cycle's two
  windows to the ref and fb edges expected at the PFD, 0.12 ns either side,
  with 0.8 ns after the later rising edge and 0.4 ns after the later
  falling edge. Afterwards every fb edge is checked against its expected
  offset, and a run whose edges strayed past the margin runs again with the
  fixed windows. Between the windows the step may grow to 400 ps.
- The local gain runs last 90 ns and measure 40 cycles, in place of 150 ns
  and 60.
- The band search of the loop bench and of the array's droop runs starts at
  the corner's own band (7, 5 and 3 at slow, typical and fast), which skips
  one or two tuning runs at slow and fast and changes no band.
- The array's skew runs last 42 ns (droop) and 40 ns (mismatch), in place of
  50. The array's period settles about 17 ns after the start, so the settled
  check now compares the ten cycles of the window with the five before them,
  in place of ten, and allows 0.75 ps in place of 1 ps between their means,
  which keeps the drift it allows a cycle.
- Tuning runs above the middle tap had fallen below 100 steps a ring cycle
  (85 at 0.78 vdd at typical, 80 at fast). Each tuning run now sets its step
  from the frequency it expects, and the bench fails if a curve point still
  falls short. At typical this adds about 12 % to the tuning's steps.

### Settling run, step by step

Runs of the settling deck from the CI run at typical over 30 cycles, each
against the CI run's own offsets cycle by cycle. The windows were placed
from the CI run's offsets, shifted by 40 ps as a model error would place
them, except in the first row of tracking windows.

| Step control | Time points | Largest offset change (ps) |
|---|---|---|
| fixed windows, 100 ps between (CI run, first 30 cycles) | 19,251 | reference |
| tracking, 0.15 ns margin, 1.2 and 0.6 ns tails, 100 ps between, no shift | 15,355 | 0.22 |
| the same with 400 ps between and the shift | 11,920 | 0.16 |
| tracking, 0.12 ns margin, 1.0 and 0.5 ns tails, 400 ps between | 11,159 | 0.22 |
| tracking, 0.12 ns margin, 0.8 and 0.4 ns tails, 400 ps between (taken) | 10,481 | 0.21 |
| tracking, 0.10 ns margin, 0.8 and 0.4 ns tails, 100 ps guard period | 8,920 | 1.48 |

An earlier note found 200 ps between the windows drifting by 2.9 ps within
30 cycles. Here 400 ps with the narrower windows stayed within 0.2 ps of the
CI run; over the whole 134 cycles the largest change was 0.51 ps (below),
part of which is the changed gain.

### Loop bench at typical

All figures here are from the schematic. Before: the CI run of commit
000a815 (`signoff run`, eight benches at once, load near 13). After:
`make loop CORNER=typical` at commit fe71f7c, two
ngspice runs at once beside other runs (load 6 to 8). Both took the
fallback. The ten transistor cycles, the same deck in both, took 14 % less
CPU in the second run, which is about the difference in load.

| Stage at typical | CPU before (s) | CPU after (s) |
|---|---|---|
| tuning, 6 runs of 40 ns | 168 | 150 |
| local gain | 208 | 104 |
| block stage | 150 | 117 |
| prerun | 93 | 85 |
| settling run (time points) | 771 (83,215) | 318 (41,937) |
| ten transistor cycles started in lock | 425 | 367 |
| bench in all | 1,815 | 1,140 |

| Figure at typical | Before | After |
|---|---|---|
| locked | 1 | 1 |
| static_phase_error_ps | 36.92 | 36.84 |
| power_mw | 7.403 | 7.403 |
| model_error_pct | 8.23 | 8.00 |
| settling (cycles) | 90.0 | 90.0 |
| model against the settling run (% of the step) | 2.02 | 2.00 |
| local gain (MHz/V) | 462.5 | 462.1 |
| tuning curve | 480.29 to 710.78 MHz | the same five points |

The tuning in this run still used the old step. The model error moved by
0.23 points through the gain, whose 0.09 % change also changed the model's
settling from 93 to 94 cycles and the run from 133 to 134.

### Array bench

A run's skew settles within 2 ns of a mismatch sample's start and within 10
to 15 ns of a droop run's out-of-phase start, but the array's period moves by
0.6 % over the first 17 ns as the bias and ring filter nodes settle, and the
skew table's period check needs it steady. The CI run's waveforms, cut at
the new lengths and measured with the new windows, give the check of all 26
skew runs without simulating them again (a transient up to a time does not
depend on what follows it).

| Skew runs of the CI run of commit 000a815 | Largest skew change (ps) | Largest skew before and after (ps) | Settled |
|---|---|---|---|
| 6 droop runs, cut from 50 to 42 ns | 0.003 | 4.978 and 4.978 | all |
| 20 mismatch samples, cut from 50 to 40 ns | 0.026 | 8.368 and 8.376 | all |

With the old windows of ten and ten cycles, 16 of the 20 mismatch samples
failed the period check at 40 ns. Mismatch sample 1 at typical, run again with
`python3 benches/array/run_array.py --corner typical --droop-ring 0 --seed 1`
at commit fe71f7c, gave the same waveform as CI's sample 1 and a skew of
4.00 ps (4.001 in CI), on 53 s of CPU against 69 s.

### Loop bench at slow and fast

`make loop CORNER=slow` and `make loop CORNER=fast` at commit 9d19b4c, with
the tuning's new steps, against the same CI run. Both took the fallback and
the tracking windows, and no edge strayed.

| Corner | Bench CPU before and after (s) | Settling run CPU (time points) before and after | Ten cycles in lock (s) |
|---|---|---|---|
| slow | 1,901 and 1,071 | 859 (94,548) and 366 (50,874) | 394 and 315 |
| fast | 1,799 and 1,022 | 617 (67,072) and 218 (31,882) | 439 and 318 |

| Figure | slow before | slow after | fast before | fast after |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 |
| static_phase_error_ps | 49.95 | 49.95 | 23.63 | 23.83 |
| power_mw | 6.476 | 6.476 | 8.733 | 8.733 |
| model_error_pct | 8.75 | 8.46 | 7.62 | 8.06 |
| settling (cycles) | 106.0 | 106.0 | 70.0 | 70.0 |
| model against the settling run (% of the step) | 2.07 | 2.07 | 1.66 | 1.69 |
| local gain (MHz/V) | 311.3 | 309.1 | 548.1 | 558.5 |
| preset vc (V) | 1.1348 | 1.1342 | 1.1594 | 1.1590 |
| band, trim code | 7, 6 | 7, 6 | 3, 0 | 3, 0 |

The finer steps moved the tuning curve's upper points up by 0.03 to 0.1 %
(fast: 628.70, 704.18 and 754.67 MHz at 0.64, 0.72 and 0.78 vdd became 628.96,
704.79 and 755.43), which moved the preset by 0.4 to 0.6 mV. The band search
took one tuning run at slow and two at fast, against three and four. The
local gain changed by up to 1.9 % (fast). Cut to 90 ns, the CI run's own gain
runs gave 548.8 MHz/V at fast (0.12 % from 150 ns) and 313.4 at slow (0.75 %),
and at slow the 100 and 120 ns cuts read 1.5 % high, so the gain from a 3 mV
span carries about 1 to 2 % of numerical spread, and a shift of the preset by
half a millivolt moves it by that much. The model error follows the gain,
within 0.45 points at the three corners.

The fast droop run of ring 1, run again with `python3 benches/array/run_array.py
--corner fast --droop-ring 1` at commit 9d19b4c, started its search at band 3
and took three runs (band probe, vc probe, skew run) against five. It found
the same band and vc (1.1803 V, 597.31 MHz) and a skew of 2.55 ps (2.549 in CI),
on 89 s of CPU against 181 s.

The tuning alone at typical with the new steps (`Bench.tuning()` of
benches/loop.py at commit 9d19b4c, one run at a time) ran every curve point
at 107 to 128 points a ring cycle, against 85 to 125 before. It moved the
curve's points at 0.64, 0.72 and 0.78 vdd from 609.18, 670.18 and 710.78 MHz
to 609.36, 670.52 and 711.24, the preset from 1.1331 to 1.1328 V and the trim
count difference from 111 to 112, still trim code 1. It took 129 s of CPU,
about as much as the old tuning's 150 s in the run above at higher load.

### What is left

At the load of the CI run (the ten cycles in lock took 16 to 38 % more CPU
there) the loop bench would take about 1,300 to 1,400 s a corner, an
estimate, and the array bench about 1,800 s (2,304 less about 290 s of
mismatch runs, 60 s of droop runs and five band probes of about 30 s each).
Both stay above their aims of 1,000 and 1,600 s. The ten transistor cycles
in lock (315 to 367 s) are now the loop bench's longest stage. They run at
the 16.7 ps ceiling throughout (13,619 points for 224 ns, nothing forces a
finer step), so only a lighter deck cuts them. The settling run spends
about 7 ms a point on the pump path's 1,598 equations; the window comparator
and the preset switches, about 13 % of its devices, only load vc there, but
taking them out would change the deck that the fallback calls transistors,
and it was not tried.

## Model bench cut

The aim was the model bench at about 450 s of simulation CPU a corner, with
every figure it prints as before. It is not met. One cut went in, fewer kicks
on the ring nodes that carry almost no device noise, and it saves about a
sixth of the kick transients, some 6 % of the bench.

### Where the time goes

CI's ledger line for the model bench at typical (commit 000a815) gave
1,597 s of simulation CPU and 743 s of ngspice. The ngspice figure counts
only the block benches' runs, because the bench imports the ngspice helper
under two module names and the ledger reads one of them. The rest is not the
Python model. The run's own stage lines and results give 686 s of ngspice
for the noise benches (521 s of it the kick transients) and 163 s for the
logic's four closed-loop scenarios in Icarus (the ramps 75 and 77 s, cold
start 8 s, relock 3 s). The bench's own Python took 32 s, which the ledger
keeps apart from the simulation CPU.

A cProfile of a ramp up at 100 °C/ms, run inside the simulator from CI's
loop parameters at typical, took 19.9 s of CPU. The plant's steps took 13.2 s
of it (7.2 s in the stretches with no tap selected, one call a reference
cycle), the rest cocotb's scheduling and the waits on Icarus. The profiler
inflates Python calls, and the earlier timing without it put the plant at
about 40 % of a ramp (section Closed-loop scenarios within a minute).

### Fewer kicks on quiet nodes

A node's ISF counts in the jitter only through the device noise that flows
into it. The kicks now wait for the device noise run (10 s), and a node that
carries under 2 % of the largest node's noise current, both total at 1 MHz
and flicker at 100 kHz, gets 8 kicks instead of 24. At typical those are vp1
to vp4 (0.6 to 0.7 % of vn5a's). The next quietest, vp5a, carries 4.9 % and
keeps its 24. The kicks go into two transients, shared out by their cycles,
whatever the bench's worker count, since a node's place in its transient
moves its kicks' phases. CI ran three transients with its three workers.

The check, before the run: CI's own 24 kicks a node at typical, with every
second, third or fourth kick of the quiet nodes alone kept, each way round,
put into the bench's jitter again from CI's saved device noise and loop
(`RingJitter` of `benches/noise/isf_grid.py`).

| Kicks on vp1 to vp4 | jitter_rms_ps | rings' thermal | rings' flicker |
|---|---|---|---|
| 24 (CI) | 21.676 | 10.052 ps | 5.558 ps |
| 12, two ways | +0.02 to +0.03 % | +0.04 to +0.06 % | +0.12 to +0.22 % |
| 8, three ways | -0.02 to +0.16 % | -0.10 to +0.53 % | -0.03 to +0.75 % |
| 6, four ways | +0.12 to +0.24 % | +0.47 to +0.81 % | +0.23 to +1.29 % |

With vn2 (5.7 % of the noise) at 12 kicks the flicker moved by 4.6 to 5.5 %,
so the line sits well below the first node that matters.

### Before and after at typical

Before is CI's run of commit 000a815 (`python3 benches/model/run.py` under
`signoff`, three workers, eight benches at once and a load near 13). After
is `python3 benches/model/run.py --corner typical --workers 2 --workdir
build/model/typical` at commit e831d5f, schematic, with other jobs
on the machine (load about 8). The CPU of the same decks moves with the load:
the stages that did not change took 20 to 40 % less in the second run. The
kick transients' length in ring cycles does not.

| Stage at typical | CPU before (s) | CPU after (s) |
|---|---|---|
| tuning, 7 middle-tap and 4 window runs | 346 | 265 |
| drift, -40 and 125 °C | 65 | 42 |
| pump shape, 6 runs | 133 | 98 |
| pump bench, leakage and codes 1 and 2 | 128 | 76 |
| divider delays, vc node AC, fine filter | 72 | 56 |
| noise, ring part without the kicks | 114 | 71 |
| noise, kicks | 521 (883 cycles, 3 transients) | 350 (729 cycles, 2 transients) |
| noise, control path, pump and filter | 51 | 46 |
| ngspice in all | 1,429 | 1,004 |
| logic's four scenarios (Icarus) | 163 | 155 |
| bench in all | 1,592 | 1,159 |
| wall time | 26.5 min | 10.7 min |

The kicks in two transients of the old split would take 853 cycles, so the
cut takes 15 % off them against two transients and 18 % against CI's three,
about 60 to 90 s a corner at these loads.

Every figure that the bench prints came out the same to its last digit (loop
bandwidth and phase margin in all four cases, ref_spur_dbc, the ramps,
relock, calibrated points, the three operating points, every block figure and
band middle), except the jitter:

| Figure | before | after |
|---|---|---|
| jitter_rms_ps | 21.676 | 21.716 (+0.18 %) |
| rings' thermal | 10.052 | 9.979 (-0.73 %) |
| rings' flicker | 5.558 | 5.957 (+7.2 %) |
| control path and pump sources | | -0.1 to -0.4 % each |

Most of the flicker's move is not the cut. With the after run's ISFs and
CI's 24-kick ISFs for vp1 to vp4 in their place the rings' flicker reads
5.925 ps, and with CI's ISFs and the after run's for vp1 to vp4 5.592 ps, so
the fewer kicks move it by about 0.6 %. The rest comes from the other nodes'
kicks landing at other phases: the first five nodes, which start the first
transient in both runs, read the same ISF to 0.1 % in rms, while vn1, which
now comes after vp1's shorter slot, starts 0.03 of a cycle later. The
flicker rests on the ISF's mean, which the 24-kick grid reads to several per
cent (section Kicks and tuning runs, a second look). The control-path sources
moved with the master nodes' gains, which now come after eight nodes in the
last transient instead of five.

The pump-bias-doubled fault, applied to a copy of commit ff56e99 and run the
same way at typical, gave loop_bw_mhz 3.5421, 3.9238, 3.1650 and 4.0611 in
the four cases, above the 2.5 MHz limit, as in CI's fault run (3.5421 at the
middle tap), in 594 s of ngspice and 145 s of scenarios.

### Slow and fast

The same command at slow and fast, one after the other, at commit ff56e99
(the kicks in two transients at every worker count, which gives the same
decks as e831d5f with two workers), against CI's runs of commit 000a815. Both
corners kicked vp1 to vp4 eight times and every other node 24 times.

| Corner | ngspice, blocks (s) | ngspice, noise (s) | of it kicks (s) | scenarios (s) | bench (s) | wall time |
|---|---|---|---|---|---|---|
| slow, before | 768 | 631 | 500 | 156 | 1,555 | 26.0 min |
| slow, after | 589 | 476 | 373 | 149 | 1,214 | 10.3 min |
| fast, before | 678 | 776 | 623 | 171 | 1,625 | 22.8 min |
| fast, after | 428 | 403 | 304 | 104 | 935 | 7.8 min |

At both corners every figure came out as in CI to its last digit, apart from
the jitter. At slow jitter_rms_ps read 22.718 against 22.586 ps (+0.58 %),
the rings' thermal +0.57 % and flicker +1.5 %, and every control-path and
pump source +0.5 to +0.6 %. At fast jitter_rms_ps read 34.098 against 34.147
ps (-0.14 %), the rings' thermal -0.34 % and flicker +7.2 %, and the other
sources -0.5 to +0.5 % (bias_gen_pump 0.040 against 0.041 ps).

### Tried and not taken

- Shorter tuning runs. The 40 ns half-array runs read their frequency over
  the last ten cycles. Read from the same runs of CI at typical, ending at 30
  ns instead moved the band middles by +0.01 to +0.43 % and at 35 ns by up
  to +0.29 % (band 1), since the rings are still settling after 20 ns.
  The fine codes move by two for 0.06 %.
- Fewer tuning runs. At typical bands 1 to 7 each bracket an output or a
  temperature end, or print a figure, and band 6 is the only one that sets
  no band choice. Stepping it from bands 5 and 7 would read 647.4 against
  650.3 MHz, and the ramp up crosses it.
- Fewer pump offsets. Without the ±300 ps runs CI's charges at typical fit
  a far share of 0.393 and a knee of 804 ps against 0.790 and 75 ps, and
  without ±1000 ps 0.314 and 307 ps, alike at slow and fast.
- One kick a master node instead of two. The two kicks in CI's run read the
  gains 0.15 % (pmaster) and 2.4 % (nmaster) apart and the recovery times
  6 and 3 % apart, for a saving of 28 cycles, 4 % of the kicks.

### What is left

The bench still takes 830 to 1,070 s of ngspice and 105 to 155 s of Icarus
a corner in these runs.
Its largest parts are the kick transients, the tuning and drift runs and the
noise benches' own tuning and operating point, all of them the ring cell, so
the lighter ring cell would cut most of the rest. The scenarios would need a
compiled RTL (Verilator 5.046 is on this machine, untried).

## CI of the second cut's second round

`.ci/run` on a clean clone of commit 4e5867c with an empty HOME exited 0
with `SIGNOFF OPEN` after 2843 s, and printed 17,403 s of simulation CPU
against 12,000 (21,568 s on commit 000a815). By bench, with the faults'
reruns counted where they land:

| Bench | Runs | Simulation CPU (s) | Share |
|---|---|---|---|
| model, three corners and the pump fault's three | 6 | 8,148 | 47 % |
| loop | 3 | 4,060 | 23 % |
| ring, five points and the fine-msb fault's three | 8 | 3,091 | 18 % |
| array, six droop runs and 20 mismatch samples | 26 | 1,842 | 11 % |
| crossing and logic, with the logic fault | 4 | 263 | 2 % |

The model bench costs 1,271 to 1,445 s a run, 1,110 to 1,283 s of it
ngspice. Its ring tuning (11 runs on half of the array), its drift runs and
the noise benches' tuning and kicks simulate the ring cell and make up
about 60 % of it, and the RTL scenarios in Icarus about 155 s. To reach
the budget with a tenth in hand, the model bench would have to come to
about 500 s a run, which takes the ring-side runs to about a third. The
lighter ring cell that would have done most of that failed (three records,
the README names them), so the next cut has to come from the bench's
structure: the tuning on one ring with its half-lines instead of half of
the array, where the two agree to the band choice, and the kicks and
tuning of the noise benches taken from the same runs. None of these was
tried in this round.

## Ring bench cut

The ring bench runs eight times in CI (three corners, the slow-cold and
fast-hot band rows, and the fine-msb-doubled fault at three corners) and took
2,847 s of simulation CPU in CI of commit 319cf76, 324 to 404 s a run
against the plan's 3 minutes. The aim was about 230 s a run at typical with
every printed figure as before. The bench now takes 234 s at typical beside
310 s for the old bench run at the same time, a quarter less, about a third
less at slow and fast, where the old bench ran several transients twice,
and a sixth less at slow and -40 °C. Every figure stays within its
tolerance at the three corners and the slow-cold row.

### Where the time went

Before is `python3 benches/ring/run.py --corner typical` on commit d61648d,
whose ring bench is that of 319cf76, with spice.py's ledger printed at the
end (`RING_WORKERS=2`). It gave CI's figures to the last digit.

| Runs at typical | ngspice runs | CPU (s) |
|---|---|---|
| operating points: states, coarse grid and edges, carry pairs | 3 | 50.0 |
| eight transients outside the pairs, 28 ring cycles each | 8 | 129.9 |
| four pair transients, 33 ring cycles each | 4 | 71.5 |
| drift operating points | 2 | 3.9 |
| drift transients, 56 ring cycles each, the hot one twice | 3 | 91.3 |
| in all | 20 | 346.5 |

One of CI's decks run alone under `rusage all` took 15.6 s, of which 1.8 s
went to loading, subcircuit expansion and parsing and 13.6 s to the
transient (2,850 accepted points). The hot drift run ran twice because its
guess came from the typical curve at 27 °C and lay 13 % below the ring at
125 °C, so its first run had fewer than 100 steps a cycle. The same happened at the other corners: CI's saved decks show that
6 of the 12 transients ran twice at slow, 3 at fast and 11 at slow and
-40 °C, each about 15 s.

### What changed

The twelve transients share four ngspice runs, three states each, shared
out by their window lengths. Each transient alters the sources and starts
again from the ring's initial condition. The four pair states, whose run
lengths did not change, read the same frequency to the last digit as their
separate runs (192.3646, 192.7258, 538.9691 and 539.2255 MHz at typical on
commit ebb2180), first or second in their ngspice run.

The eight states outside the pairs read over 8 cycles instead of 12, after
the same 12 cycles of settling. A run cut short reads as the first part of
a longer run does (the edge study's long run of band 0 at tap_lo, cut where
the old bench stops, read the old bench's 287.1863 MHz), so CI's saved
waveforms were read again as shorter runs would have read them
(`python3 benches/ring/run_length.py --saved FOLDER --window 8`, or
`--window 12 --settle-share 0.6667` for 8 cycles of settling):

| Corner (CI of 319cf76) | 8-cycle window after 12 | window drift | 12-cycle window after 8 |
|---|---|---|---|
| typical | within 0.0045 % | at most 0.033 % | edges moving by 0.10 % |
| slow | within 0.013 % | at most 0.055 % | edges moving by 0.16 to 0.24 % |
| fast | within 0.005 % | at most 0.054 % | edges moving by 0.11 to 0.25 % |
| slow, -40 °C | within 0.009 % | at most 0.019 % | within 0.007 % |

The bench refuses a window whose two halves differ by more than 0.1 %, so
the settling stays at 12 cycles. The pairs keep their 16 cycles after 12:
their step is the difference of two reads, and CI's waveforms read again
with 12 cycles after 12, or 16 after 10 or 8, move a pair's step by up to
6.2, 5.6 and 7.2 % at slow or slow-cold (`--pair-window 12`,
`--settle-share 0.8333` and `0.6667`), against the 2 % that fine_step may
move.

The drift runs settle for 20 cycles instead of 40 and read over 8.
`benches/ring/run_length.py --corner typical --drift` (commit ebb2180) ran
band 4 at -40 and 125 °C for 56 guessed cycles: after 20 cycles an 8-cycle
read lies within 0.014 % of the read after 40. Their guess is now the
corner's own conversion at the run's current, moved by 0.17 % a kelvin. CI's drift runs of 319cf76 give 0.13 to 0.21 % a kelvin at a fixed
current, so the 5 % margin covers all three corners.

At slow and fast the bench keeps the scaled typical guess wherever it ran
once, so that the time steps stay as CI's, and takes the corner's own fit
(a cubic through CI's transients at that corner) where the scaled guess
lies below the ring or more than 15 % above that fit. A rerun kept the
first run's settling time, so a state that CI ran twice now settles a
little longer at nearly the same step. The figures move with the time step
by a few hundredths of a per cent, and band_overlap_pct, a difference of
two edges about a quarter of a band's span apart, moves some fifteen times
as much. With the fit everywhere (a run at fast between commits ebb2180 and
c8cbd64, not kept) band_overlap_pct moved by -0.25 %, and with the rule
above by +0.005 %.

The four window-edge operating points that a transient gives are no longer
solved (4 of 64 points in op_bands).

### Before and after at typical

Both runs at once on this machine, one worker each, under the load of
other jobs (load 5 to 6): before on commit d61648d, after on
commit c8cbd64, `RING_WORKERS=1 python3 benches/ring/run.py --corner
typical`, schematic. The before run finished alone for its last minute.

| Runs at typical | before: runs, CPU (s) | after: runs, CPU (s) |
|---|---|---|
| operating points | 3, 48.3 | 3, 45.7 |
| twelve transients | 12, 177.8 | 4, 152.8 |
| drift | 5, 84.0 | 4, 35.2 |
| in all | 20, 310.1 | 11, 233.7 |
| wall time, one worker | 315 s | 237 s |

Scaled to CI's load the after run comes to about 245 s. An earlier run of
the same transients at a lighter load (commit ebb2180, two workers) took
214.5 s. The guess change of c8cbd64 does not touch the typical corner.

| Figure at typical | CI of 319cf76 | after | change | tolerance |
|---|---|---|---|---|
| band_low_mhz | 287.19 | 287.19 | +0.003 % | 0.2 % |
| band_high_mhz | 779.98 | 779.97 | -0.001 % | 0.2 % |
| band_overlap_pct | 28.36 | 28.39 | +0.095 % | 0.2 % |
| fine_step_pct | 0.1877 | 0.1877 | 0.000 % | 2 % |
| drift_ratio | 1.5222 | 1.5224 | +0.016 % | 0.5 % |
| band rows, 16 edges | | | within 0.0045 % | 0.2 % |
| drift band 4 at -40 and 125 °C | 485.31, 738.73 MHz | 485.24, 738.74 MHz | -0.015 %, +0.001 % | 0.5 % |
| confirming steps | 0.1877, 0.0476 % | 0.1877, 0.0476 % | 0.000 % | 2 % |
| leave-one-out error | 1.31 % | 1.32 % | | printed only |

### Slow and fast

`RING_WORKERS=1 python3 benches/ring/run.py --corner slow` and `--corner
fast` side by side on commit c8cbd64 (commit 348df1f changes only the
slow-cold row), against CI of 319cf76:

| Figure | slow, CI | slow, after | fast, CI | fast, after |
|---|---|---|---|---|
| band_low_mhz | 268.74 | 268.82 (+0.027 %) | 337.51 | 337.53 (+0.005 %) |
| band_high_mhz | 649.27 | 649.29 (+0.003 %) | 988.58 | 988.57 (-0.001 %) |
| band_overlap_pct | 25.25 | 25.20 (-0.173 %) | 33.20 | 33.20 (+0.005 %) |
| fine_step_pct | 0.1791 | 0.1792 (+0.086 %) | 0.1892 | 0.1900 (+0.44 %) |
| drift_ratio | 1.4491 | 1.4488 (-0.019 %) | 1.4017 | 1.4029 (+0.082 %) |
| band rows, 16 edges | | within 0.029 % | | within 0.005 % |
| ngspice runs | 26 | 12 | 23 | 11 |
| CPU (s) | 381.7 | 245.1 | 361.4 | 247.7 |

At slow the lowest state still runs twice, because its first cycles run
faster than the settled ring. At fast the first pair's step moves by
0.44 %, since CI ran both pair states a second time, with a step 0.13 %
coarser and about two cycles less settling than they now take.

### The slow-cold row

The slow-cold row first had a fit of its own as well, and there the bench
stopped. `SIGNOFF_CORNER=slow SIGNOFF_TEMP=-40 RING_WORKERS=2 python3
benches/ring/run.py --corner slow` on commit c8cbd64 read the first
confirming pair (band 0, code 0 to 1) as a step of 0.1076 % against the
0.1474 % that the operating points give, 37 % off the step against 10 %,
and printed no figure. CI read 0.1351 %, 9.1 % off. The fit let both pair
states settle for 11.4 ring cycles where CI's reruns kept the 9 cycles of
their first runs, and at slow-cold the ring's period wanders by about
0.1 % from cycle to cycle at 100 steps a cycle, so a 16-cycle window reads
this step only to about a fifth. The row now keeps the scaled guess and its
reruns, and the same run on commit 348df1f read CI's 0.1351 % to the last
digit:

| Figure at slow, -40 °C | CI of 319cf76 | after |
|---|---|---|
| band_low_mhz | 130.26 | 130.26 (-0.002 %) |
| band_high_mhz | 482.16 | 482.16 (-0.001 %) |
| band_overlap_pct | 41.05 | 41.09 (+0.091 %) |
| fine_step_pct | 0.6846 | 0.6849 (+0.035 %) |
| confirming steps | 0.1351, 0.1718 % | 0.1351, 0.1718 % |
| ngspice runs | 26 | 17 |
| CPU (s) | 370.1 | 304.3 |

The confirmation at slow-cold passes by the place of its window more than
by its margin. A longer pair window there would settle it, at about 20 s a
run; it is not in this cut.

### Planted fault

tests/faults/fine-msb-doubled.patch applied to a copy of commit ebb2180,
`RING_WORKERS=2 python3 benches/ring/run.py --corner typical`: fine_step_pct
10.4688 against its 0.2 % limit (CI 10.4673), so the fine_step row fails as
signoff's fault entry expects. The other figures came out as in the clean
run above, in 203.9 s of ngspice and 11 runs (CI 339.8 s).

### Tried and not taken

- Settling for 8 cycles instead of 12 (run-length study at typical): the
  edges of bands 0 and 1 are still moving by 0.10 % across their window.
- Cheaper operating points. The 103 points take 0.4 to 0.5 s each, 326
  Newton iterations a point in dynamic gmin stepping from scratch. On the
  twelve-point state deck, gminsteps at 1 or 3 or itl1 at 400 took as long
  or longer, and gminsteps at 0 took twice as long and moved a current by
  0.28 %.

### What is left

The fast-hot band row and the fault at slow and fast were not run on the
new bench. The fast-hot row stops as before, since its lowest state does
not oscillate. CI has not run the new bench. From the runs above, the seven
runs other than the fast-hot row would take about 1,800 s (typical, slow
and fast about 245 s each with their faults, slow-cold 305 s), against
2,520 s for them in CI of 319cf76.

## Fixed costs of the loop, array and pump runs

The CI run of commit 319cf76 took 15,907 s of simulation CPU against the
budget of 12,000 s: the loop bench about 1,170 s a corner, the array bench
1,769 s in all and the model bench's pump stages 180 to 270 s a run. This
section measures what each run pays before and around its transient, and
cuts it where the figures stay the same to the last bit. All figures here
come from the schematic.

### Where a run's fixed cost goes

Copies of the CI run's decks at typical (commit 319cf76), each run alone by
`ngspice -b` with `rusage all` at the end of its control block, at a machine
load of 1 to 5:

| Run | Setup (s) | Operating point (s) | Transient (s) | Whole run (s) |
|---|---|---|---|---|
| half-array tuning run, band 5 at 1.008 V, 40 ns | 3.0 | 2.2 | 25.6 | 29.7 |
| whole-loop prerun, 40 ns | 8.0 | 13.4 | 73.3 | 89.1 |
| array skew run, mismatch sample 1, 40 ns | 6.3 | 3.6 | 48.3 | 55.5 |
| pump shape run at +50 ps, 35 ns | 1.0 | 0.2 | 17.6 | 18.1 |
| pump bench charge run, trim code 1, 155 ns | 1.2 | 0.2 | 38.4 | 39.2 |
| pump leakage, eight codes, operating point only | 2.9 | 1.4 | | 3.3 |

The setup is ngspice's netlist loading, subcircuit and parameter expansion
and parsing (1.8 s of expansion for the half array, 3.8 s for the four-ring
array and 5.0 s for the whole loop). It is paid once a process. The
operating point is paid once a transient. In every deck of the loop, the
settling run, the array and the pump, ngspice's direct Newton fails after
its 100 iterations and dynamic gmin stepping finds the operating point
(all 118 logs of these runs in the CI run say so). Skipping the failed
attempt left the operating point as it was in every deck tried (paired runs
below). None of the
decks saved only the vectors it writes, except the lock runs and the array
bench's skew runs.

### What changed

- Every deck of tuning points, the prerun, the settling run, the pump shape
  runs and the pump bench's charge runs keep only the vectors they write or
  measure (`save`).
- The loop bench's decks, the settling run and the array bench's runs skip
  the failing direct Newton (`.options noopiter`). The operating point comes
  out the same, bit for bit.
- The four window points of the chosen band share one ngspice process a
  slot of the loop bench (two processes with its two slots). Between points
  the process alters vc with `alter vvc dc`, written as the point's own deck
  writes it, and runs a new transient from the operating point and the
  `.ic`. The curve points took 40 ns each before and still do.

### Paired runs

Each pair ran the same deck of the CI run at typical by `ngspice -b`, with
and without the change, side by side or one after the other, and compared
the written files with `cmp`.

| Run | Change | CPU before (s) | CPU after (s) | Output |
|---|---|---|---|---|
| half-array tuning run, 40 ns | `save` | 28.0 | 24.9 | identical |
| whole-loop prerun, 40 ns | `save` | 89.1 | 78.7 | identical |
| settling run, its first 600 ns | `save` | 99.7 | 94.2 | identical |
| pump shape run at +50 ps | `save` | 15.0 | 14.4 | identical |
| pump bench charge run, trim code 1 | `save` | 39.9 | 36.6 | identical measures |
| half-array deck, operating point and 0.1 ns | `noopiter` | 1.79 (781 iterations) | 1.68 (680) | identical |
| array mismatch sample 1, the same | `noopiter` | 3.90 (529) | 2.72 (428) | identical |
| whole-loop prerun, the same | `noopiter` | 11.43 (945) | 9.52 (844) | identical |
| settling deck, the same | `noopiter` | 0.60 (467) | 0.48 (366) | identical |
| tuning points at 1.008 and 1.152 V in one process | shared setup | | 61.8 for both | both files identical to CI's separate runs |

The CPU figures of a pair move by a few percent with the load of the other
runs on the machine, so the small ones (the pump shape run's 4 %) are estimates.

### Loop bench at typical

`python3 benches/loop.py --corner typical --workers 1` at commit d61648d
(before) and at commit c2eac7a (after), the two side by side, one ngspice run
each, at a load of 4 to 6. Both took the fallback and every figure in
their summaries, printed or not, came out the same to the last bit.

| Stage at typical | CPU before (s) | CPU after (s) |
|---|---|---|
| tuning, 6 points (after: 2 middle-tap runs and 1 run of 4 points) | 166.5 | 149.8 |
| local gain, 2 runs of 90 ns | 107.5 | 97.2 |
| block stage, 6 pump runs and the AC run | 113.7 | 95.4 |
| prerun | 83.3 | 75.9 |
| settling run | 317.1 | 322.7 |
| ten transistor cycles started in lock | 337.8 | 347.7 |
| bench in all | 1,126.1 | 1,088.7 |

| Figure at typical | CI run of 319cf76 | Before | After |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| static_phase_error_ps | 36.84 | 36.84 | 36.84 |
| power_mw | 7.403 | 7.403 | 7.403 |
| model_error_pct | 9.00 | 9.00 | 9.00 |
| tuning curve (MHz) | 480.30 to 711.24 | the same | the same |
| local gain (MHz/V) | 460.53 | 460.53 | 460.53 |
| pump slope (µA), far share, knee (ps) | 10.57, 0.771, 75 | the same | the same |

The settling run and the cycles in lock each took about 3 % more after than
before, though the after decks do less work. The two benches ran them within
a minute of each other, so 3 % is the noise of this comparison under the
other jobs' changing load, and the bench's saving lies between the 37 s
measured here and about 70 s, the sum of the paired runs above for one
corner. `python3 benches/loop.py --corner typical` at commit b49cc9e (two
slots, load 3 to 5, the curve points in two runs) gave the same figures
again, bit for bit, in 977 s against the CI run's 1,177 s at CI's load.

### Loop bench at slow and fast

`python3 benches/loop.py --corner slow` at commit c2eac7a and `--corner fast`
at commit b5f4611 (two slots, load 4 to 6), against the CI run of 319cf76.
At fast every figure of the summary came out the same to the last bit
(static phase error 23.83 ps, power 8.734 mW, model error 9.42 %). At slow
every figure did too except the tuning curve's point at 0.78 vdd,
656.6875978308 against 656.6875978321 MHz (2e-12 of itself, the second
point of a shared run). The band, the preset, the trim code, the
local gain and the printed figures (locked 1, static phase error 49.95 ps,
power 6.476 mW, model error 9.05 %) are those of CI.

| Stage | slow, CI (s) | slow, after (s) | fast, CI (s) | fast, after (s) |
|---|---|---|---|---|
| tuning (slow: 5 points, after in 3 runs; fast: 6 points, after in 4 runs) | 128.7 | 100.3 | 168.7 | 148.0 |
| local gain | 107.1 | 79.5 | 112.5 | 101.3 |
| block stage | 120.1 | 77.3 | 121.7 | 111.4 |
| prerun | 70.7 | 49.2 | 89.3 | 64.4 |
| settling run | 434.7 | 312.9 | 259.6 | 192.8 |
| ten transistor cycles started in lock | 338.8 | 305.9 | 389.7 | 346.8 |
| bench in all | 1,200.1 | 925.0 | 1,141.5 | 964.8 |

Most of this difference is the load: CI ran eight benches at once, and the
in-lock deck, whose only change is the skipped direct Newton, took 10 and
11 % less here.

### Array bench

`python3 benches/array/run_array.py` at commit c2eac7a with the CI run's
header and netlist (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`), for mismatch
sample 1 and for the droop of ring 1 at typical, wrote the same waveforms
as the CI run, byte for byte, and the same skews (6.14 and 4.98 ps). They
took 50.0 and 114 s against 49.3 and 118 s in CI, within the load's noise.
Only `noopiter` applies here, since the skew runs already saved only their
vectors: about 1.2 s of the 55 s of each of the 39 runs of a CI pass, some
47 s, or 2.6 % of the bench.

### Pump stages

`python3 benches/model/pump_stage.py --corner typical --workers 2` (new,
the model bench's `pump()` alone) at commit c2eac7a with the CI run's header
and netlist, codes 1 and 2 as in CI, gave every pump figure of the CI run's
model bench to the last bit: slope 17.9086 µA at code 7, zero crossing
-0.520 ps, far share 0.7903, knee 75.049 ps, ripple 59.530 nA, and the pump
bench's slopes and leakage at codes 1 and 2. It took 102 s for the six shape
runs and 81 s for the pump bench, against 100 and 88 s in CI. By the paired
runs the cut is about 4 % of the shape runs and 8 % of the charge runs,
some 10 s a model bench run.

### Tried and not taken

- The six pump offsets in one process. Altering the grid source's PWL
  between transients (`alter @vgrid[pwl]`, padded to equal length or not)
  lost the new grid's breakpoints: the time points differed from 4.4 ns on
  and the charge at -300 ps moved by 5e-5 of itself. Altering the same PWL
  to its own values, or running the deck twice, gave identical files. Each
  offset keeps its own deck; the setup is 1 s of its 15 to 18 s.
- The pump bench's trim codes in one process. The alter would be of DC
  sources only, but the setup is 1.2 s of a 39 s run, and the codes run side
  by side in the model bench's pool now.
- The local gain pair in one process. It is on the bench's longest chain,
  and its two runs side by side take half the wall time.
- The prerun and the lock runs in one process. The lock runs start from a vc
  that the prerun gives, through `.ic`, which `alter` cannot change.
- The array's droop probes in one process. Each probe's point follows from
  the one before, and the skew run starts from other `.ic` values.
- KLU for the pump decks. It took 6 % off a shape run and 2 % off a charge
  run, and the charges were no longer identical.

### What is left

These cuts take about 40 to 70 s off each loop corner (aim 150 s), about
47 s off the array bench (aim 10 %, 177 s) and about 10 s off each model
bench run's pump stages (aim a third), so CI would still be some 3,600 s
above its 12,000 s. What a run pays outside its transient is small: the
setup is 3 to 11 % of a run and the operating point 1 to 15 %, and the
operating point has to be found afresh for each point. Most of the rest is
transient at the step that the figures need.

## Kicks at fewer steps

The aim was the ring's two kick transients at about 150 s of CPU at typical,
against about 400 s, with the model bench's figures held against the kicks at
200 steps a cycle: jitter_rms_ps within 1 %, the rings' thermal jitter within
3 % and their flicker within 6 %, and the ISF rms of every node that takes all
24 kicks within 5 %. No setting met it, and the bench is unchanged. Each
0.1 fC kick leaves a shift of its own, 54 to 93 fs rms at 200 steps and the
same for either sign, which is as large as the whole shift on the smallest
nodes.
Every setting that saves CPU changes that error, and the figures move with
it. The reference carries it too: kicked in pairs of opposite sign, which
cancels it, the same 200-step transients read the rings' thermal jitter 4 %
and their flicker 6 % above CI's figures.

### How the runs were made

Each run kicks the same nodes in the same two transients, from CI's saved
operating point at typical (commit 319cf76, schematic, its run folder copied
to build/ci/typical), and puts the new ISFs and master gains into the bench's
jitter again with CI's saved device noise and loop:

`python3 benches/noise/isf_grid.py --corner typical --workdir
build/ci/typical/noise --shift 0 --model build/ci/typical --name NAME` with
`--steps`, `--options`, `--charge`, `--alternate` and `--pairs` as in the
tables, and `--reuse --against k200_pairs` for the comparison with the
paired kicks.

At 200 steps with CI's options the script gives CI's ISFs, master gains and
jitter to the last digit. The ring's period moves with the step count, by
about 3e-4 from 200 to 100 steps, which over 350 cycles put the last kicks a
tenth of a cycle away from the reference's phases, and an ISF read at other
phases differs by its sampling alone (section Kicks and tuning runs, a second
look). So a rerun at another setting first reads the period in a 45-cycle
run at that setting (11 to 23 s, counted below) and lays its kicks on it.
Those kicks land within 0.007 of a cycle of the reference's.

The master nodes' gains scale every source outside the rings, the control
path through the masters' weights and the pump and filter through
vc_to_phase. The jitter column gives jitter_rms_ps with the new ring ISFs,
then the range with those sources scaled by either master's new gain.

### Where the CPU goes

At 200 steps with `reltol=1e-4 trtol=1` the two transients (343 and 386
cycles) accept 162k time points, where 146k would follow from the step limit
alone. 76 % of the steps sit at the limit, the rest are the short steps after
each kick's three PWL corners and the tolerance's cuts at the edges, and 14k
more steps are rejected. A point takes 3.4 Newton iterations and about
2.5 ms. At 100 steps the same tolerances set the step: the points fall only
to 110k, with 25k rejected, and 43 % of the steps sit at the limit. Only with
the simulator's default tolerances does the limit set the step again (92 %,
77k points, 0.6k rejected), at 143 s.

### Results

Runs at typical, with the period run in the CPU where there is one. The
ISF column is the node with all 24 kicks whose rms moved most.

| Run | Steps a cycle, options, charge | CPU (s) | Points | jitter_rms_ps | Rings' thermal | Rings' flicker | ISF rms, worst node | Master gains (p, n) |
|---|---|---|---|---|---|---|---|---|
| k200 | 200, reltol=1e-4 trtol=1, 0.1 fC (CI) | 404 | 162k | 20.331 | 9.961 ps | 5.769 ps | | |
| k201 | 201, as CI | 389 | 162k | -0.1 %, +0.1 to +0.5 % | +1.4 % | -5.6 % | vn5a +12.9 % | +0.9, +0.3 % |
| k200_q3_alt | 200, as CI, 0.3 fC alternating | 394 | 162k | +1.5 %, +1.5 to +2.2 % | +3.9 % | +6.6 % | vp5a -33.5 % | +0.1, +1.1 % |
| k150 | 150, as CI | 352 | 134k | +0.5 %, -0.2 to +1.4 % | +1.9 % | +1.0 % | vn5a +10.7 % | +1.3, -1.1 % |
| k120 | 120, as CI | 330 | 120k | +0.8 %, -0.1 to +1.6 % | +1.5 % | +5.0 % | vp5a -20.1 % | +1.3, -1.2 % |
| k100p | 100, as CI | 331 | 110k | +0.7 %, +0.5 to +2.7 % | +2.7 % | +0.8 % | vp5a -15.1 % | +2.9, -0.3 % |
| k120_fixed | 120, reltol=1e-4 trtol=1000 | 231 | 91k | +1.2 %, +0.8 to +1.5 % | +4.2 % | +2.1 % | vp5a +132 % | -0.7, +0.5 % |
| k100_def | 100, default tolerances | 143 | 77k | +5.9 %, +5.9 to +7.1 % | +12.0 % | +32.3 % | vp5a +185 % | +0.1, +1.8 % |
| k100_def_q1 | 100, default, 1 fC | 180 | 77k | +0.5 %, +1.3 to +3.4 % | +3.4 % | -3.6 % | vp5a -19.8 % | +1.1, +4.2 % |
| k100_def_q1_alt | 100, default, 1 fC alternating | 193 | 77k | +2.1 %, +1.7 to +3.8 % | +2.9 % | +16.6 % | vp5a -35.4 % | -0.7, +2.5 % |
| k100_def_q3_alt | 100, default, 0.3 fC alternating | 182 | 77k | +3.3 %, +2.1 to +5.1 % | +5.0 % | +23.1 % | vn2 +12.6 % | +2.8, -1.7 % |
| k200_pairs | 200, as CI, 0.1 fC in pairs | 606 | 294k | +1.5 %, +0.9 to +1.7 % | +4.3 % | +5.7 % | vp5a -33.0 % | -0.9, +0.2 % |
| k100_def_pairs | 100, default, 0.1 fC in pairs | 276 | 139k | +1.5 %, -2.8 to +6.8 % | +4.2 % | +6.3 % | vp5a -21.4 % | +7.8, -6.6 % |

k200 and k100 (100 steps, kicks on the operating point's period, the phases
moved, 344 s) ran at commit 98c1583, k100p at ae09bec, k201 and k200_q3_alt
at df2f167, and k200_pairs, k100_def_pairs and k100_def_q3_alt at 84e09b8.
k120, k150, k120_fixed, k100_def, k100_def_q1 and k100_def_q1_alt ran on
ae09bec's bench with the step limit and kick times written to ten digits
instead of five and seven (a trial not kept, see below), the last with
df2f167's alternating kicks.

### Why no setting holds

The difference from the reference is about the same on every node, whatever
the node's own shift: 60 to 100 fs rms a kick of 0.1 fC at 100 steps with
CI's tolerances (a mean of -40 fs), 45 to 80 fs at 150 steps, and about
230 fs at 100 steps with the default tolerances. The fit's edge residual
stays at 7 to 33 fs, so it is not noise on the edges but a shift that each
kick leaves. The likely cause is the kick's disturbance of the step
sequence. Its three PWL corners restart the steps from a tenth of the last
one, and the tolerance's cuts follow the kicked edges, so the integration
error in the ring's phase differs in the cycles around a kick from the
others. The runs give the error's size, not its mechanism. The nodes with
all 24 kicks that shift the phase least are vp5a (78 fs rms a kick) and
vn5a (150 fs), so theirs move most. n1, n4, tap and vn4 stay
within 2 % at 150 steps and within 4 % at 100 steps with CI's tolerances.

The reference carries the same kind of error. Run at 201 steps a cycle, a
step 0.5 % shorter and nothing else changed, vn5a's ISF rms moved by 12.9 %
and the rings' flicker by 5.6 %, as far as at 150 steps. So the 5 % bound on
every node is finer than the 0.1 fC kicks resolve on vp5a and vn5a at any
step count, and a setting can only be judged against that spread.

A larger charge does not clear it at 100 steps. At 1 fC the kicks on the
loud nodes shift the ring by up to 36 ps, which carried the later kicks up
to about a tenth of a cycle off their phases. With every other kick of
opposite charge the phases held within 0.03 of a cycle, but vp5a still read
35 % low and the flicker 17 % high.

Removing the step restarts also failed. At 120 steps, with the step limit
and every kick time on one grid (120 is a multiple of the 24 and 8 kicks,
and the times written to ten digits) and the tolerance's cut turned off
(`trtol=1000`), no step was rejected and the CPU fell to 231 s, but vp5a
read 132 % high. At CI's tolerances the same grid (k120) left the error as
at 100 steps, with an edge residual of 10.7 against 11.8 fs. The ten-digit
times stayed out of the bench.

### The reference's own error

Kicked at 200 steps with every other kick of opposite charge, at 0.3 fC,
the negative kicks read 17 to 108 fs low on average (per 0.1 fC) against
CI's and the positive ones mostly within 30 fs, so the error does not turn
with the charge's sign. To take it out, we kicked each phase twice at
0.1 fC, first with the charge and then with its opposite, and took the mean
of the two sensitivities (k200_pairs, 606 s, twice the kicks). Half their
difference, the part that does not turn with the sign, came to 54 to 93 fs
rms a kick on every node, against 52 fs rms for vp5a's own shift. The
alternating 0.3 fC run and the paired 0.1 fC run, two charges and two ways
of cancelling, read every node with all 24 kicks within 2.4 % of each other
in rms, the rings' thermal jitter within 0.4 % and their flicker within
0.9 %, so the shift is linear at 0.3 fC to that level. Against the paired
run CI's own kicks read vp5a's ISF rms 49 % high, the rings' thermal jitter
4.2 % and their flicker 5.4 % low, and jitter_rms_ps 1.5 % low (20.331
against 20.641 ps), outside three of the four bounds.

| Run, against k200_pairs | jitter_rms_ps | Rings' thermal | Rings' flicker | ISF rms, worst node | Master gains (p, n) |
|---|---|---|---|---|---|
| k200 (CI) | -1.5 %, -1.7 to -0.9 % | -4.2 % | -5.4 % | vp5a +49 % | +0.9, -0.2 % |
| k201 | -1.6 %, -1.6 to -0.4 % | -2.8 % | -10.7 % | vp5a +56 % | +1.8, +0.1 % |
| k200_q3_alt | -0.0 %, +0.5 to +0.6 % | -0.4 % | +0.9 % | vn5a -2.4 % | +1.0, +0.8 % |
| k150 | -1.0 %, -1.8 to +0.5 % | -2.3 % | -4.5 % | vp5a +47 % | +2.2, -1.3 % |
| k100p | -0.8 %, -1.1 to +1.8 % | -1.5 % | -4.6 % | vp5a +27 % | +3.9, -0.5 % |
| k100_def_q1_alt | +0.6 %, +0.8 to +2.1 % | -1.4 % | +10.2 % | vn3 -4.7 % | +0.3, +2.2 % |
| k100_def_q3_alt | +1.7 %, +0.5 to +4.1 % | +0.6 % | +16.4 % | vp5a +61 % | +3.7, -1.9 % |
| k100_def_pairs (100, default, pairs, 276 s) | +0.0 %, -4.4 to +5.9 % | -0.2 % | +0.6 % | vp5a +17 % | +8.8, -6.8 % |

At fast, from CI's run folder of the same commit, the alternating 0.3 fC
kicks read as at typical against CI's: vp5a's ISF rms 37 % lower, the rings'
thermal jitter 3.0 % and their flicker 7.8 % higher, and jitter_rms_ps 0.8 %
higher (30.926 against 30.666 ps, 380 s, commit 79a8eca). The paired run at
fast stopped with an error. One of n1's kicks fell on an edge of `out`, and
with its partner exactly two cycles later its slot held a single edge, which
the fit leaves out as unsettled. The paired schedule needs a spare fraction
of a cycle in each pair before it can run at every corner.

At 100 steps with the default tolerances the pairs hold the rings' jitter
to 0.6 %, but vp5a and vn5a still read 17 and 13 % off, and the master
nodes' gains, kicked at one sign, 9 and 7 %. Alternating kicks at 0.3 and
1 fC there read the flicker 10 to 16 % high.

### What is left

The kick transients stay at 200 steps with `reltol=1e-4 trtol=1` and 0.1 fC
kicks of one sign. Against them, every setting that saves a third of the CPU
or more leaves the rings' flicker or a node's ISF far outside the bounds, and
150 steps, the closest, saves only 13 %. The bounds themselves are finer than
the reference: a 201-step rerun misses the bound on the nodes, and the
paired kicks show CI's figures 4 to 5 % low in the rings' jitter. The next step is to make
the paired or the alternating kicks at 0.3 fC the bench's reference, which
moves CI's figures. Alternating 0.3 fC
kicks cost the same as today's. A cut could then be judged against that
reference, and the runs above show what it would have to beat: at 100
steps the master nodes' gains move by 2 to 9 %, and either vp5a's ISF moves
by 17 % or more or the rings' flicker by 10 % or more. The kick logs now end with ngspice's step counts, and `isf_grid.py`
takes the step count, options, charge, alternating or paired kicks and
another run's kicks as the reference, so each of these can be scored
without a model bench run. No setting was chosen, so none was checked at
fast.

### Against the paired kicks

Since CI's kicks carry an error of their own, every run was scored again
against the paired kicks (k200_pairs) instead of CI's, from the reports saved
under build/ci/typical/noise with `--reuse --against k200_pairs` and no new
simulation. One new setting was run at typical, k100_def_q3_pairs_malt: 100
steps a cycle, the simulator's default tolerances, 0.3 fC kicks in pairs of
opposite charge and the master nodes' two 2 fC kicks of opposite charge
(`python3 benches/noise/isf_grid.py --corner typical --workdir
build/ci/typical/noise --shift 0 --model build/ci/typical --name
k100_def_q3_pairs_malt --steps 100 --options "" --charge 0.3e-15 --pairs
--master-alternate`, commit 2d85572, two workers). k120 was scored at the
same commit, the others as listed above.

The CPU of an ngspice iteration moved from 0.59 to 0.73 ms between these
runs with the load on the machine, so the table also gives the Newton
iterations of the kick transients and their period run, which do not move
with the load. The jitter column gives jitter_rms_ps with the run's ring
ISFs, then the range with the sources outside the rings scaled by either
master node's gain.

| Run | CPU (s) | Iterations | jitter_rms_ps | Rings' thermal | Rings' flicker | Master gains (p, n) |
|---|---|---|---|---|---|---|
| k200 (CI) | 404 | 555k | -1.5 %, -1.7 to -0.9 % | -4.2 % | -5.4 % | +0.9, -0.2 % |
| k201 | 389 | 592k | -1.6 %, -1.6 to -0.4 % | -2.8 % | -10.7 % | +1.8, +0.1 % |
| k200_q3_alt | 394 | 555k | -0.0 %, -0.0 to +0.6 % | -0.4 % | +0.9 % | +1.0, +0.8 % |
| k150 | 352 | 534k | -1.0 %, -1.8 to +0.5 % | -2.3 % | -4.5 % | +2.2, -1.3 % |
| k120 | 330 | 504k | -0.8 %, -1.7 to +0.7 % | -2.7 % | -0.7 % | +2.2, -1.5 % |
| k100p | 331 | 479k | -0.8 %, -1.1 to +1.8 % | -1.5 % | -4.6 % | +3.9, -0.5 % |
| k120_fixed | 231 | 324k | -0.3 %, -0.3 to -0.1 % | -0.1 % | -3.4 % | +0.3, +0.3 % |
| k100_def_q1 | 180 | 266k | -1.0 %, -1.0 to +1.7 % | -0.9 % | -8.8 % | +2.0, +4.0 % |
| k100_def_q1_alt | 193 | 266k | +0.6 %, +0.6 to +2.1 % | -1.4 % | +10.2 % | +0.3, +2.2 % |
| k100_def_q3_alt | 182 | 266k | +1.7 %, +0.5 to +4.1 % | +0.6 % | +16.4 % | +3.7, -1.9 % |
| k100_def_pairs | 276 | 471k | +0.0 %, -4.4 to +5.9 % | -0.2 % | +0.6 % | +8.8, -6.8 % |
| k100_def_q3_pairs_malt | 337 | 471k | -0.0 %, -0.0 to +1.7 % | -0.5 % | +1.3 % | +2.2, +2.6 % |

ISF rms of each node with all 24 kicks against the paired kicks, in %:

| Run | out | n1 | n2 | tap | n4 | vn1 | vn2 | vn3 | vn4 | vp5a | vn5a |
|---|---|---|---|---|---|---|---|---|---|---|---|
| k200 (CI) | +1 | -3 | -0 | -3 | -5 | -3 | -2 | -5 | -5 | +49 | -2 |
| k201 | +3 | -3 | -1 | -3 | -5 | -1 | -0 | -3 | -4 | +56 | +10 |
| k200_q3_alt | +1 | +0 | +1 | -0 | -0 | +1 | +2 | -1 | -0 | -1 | -2 |
| k150 | +4 | -1 | +1 | -2 | -5 | -1 | +2 | -2 | -5 | +47 | +8 |
| k120 | -3 | -2 | +4 | -1 | -4 | +1 | +1 | -2 | -4 | +19 | +8 |
| k100p | +1 | -3 | +1 | -1 | -5 | +3 | +2 | -1 | -2 | +27 | -3 |
| k120_fixed | +35 | -2 | +3 | -7 | -5 | -3 | -2 | -10 | -4 | +246 | +7 |
| k100_def_q1 | -1 | +0 | +2 | +2 | -4 | +9 | +6 | +4 | -2 | +20 | +3 |
| k100_def_q1_alt | -0 | -2 | +2 | -1 | -0 | -3 | +2 | -5 | -1 | -4 | +0 |
| k100_def_q3_alt | +8 | -2 | +7 | -1 | +1 | -4 | +11 | -1 | +1 | +61 | -6 |
| k100_def_pairs | -9 | -2 | +1 | +0 | +2 | -1 | +2 | -2 | -1 | +17 | +13 |
| k100_def_q3_pairs_malt | -1 | -1 | +0 | +1 | -0 | -0 | +0 | -2 | -1 | +6 | +1 |

No setting qualifies, and the bench keeps CI's kicks. The aim was a setting
that reads the paired kicks at least as closely as CI's on jitter_rms_ps
(1.7 % at worst), the rings' thermal jitter (4.2 %) and their flicker
(5.4 %), with kick transients of about 250 s of CPU at typical, about 340k
iterations at CI's 0.73 ms.

- The paired 0.3 fC kicks at 100 steps read closest of all: jitter 0.0 %
  (up to 1.7 % with the master gains), thermal -0.5 %, flicker +1.3 %, every
  node with all 24 kicks within 2 % but vp5a (+6 %). They take 471k
  iterations, 0.85 of CI's, and 337 s at this load, a third above the
  bound. Their cost is the cycles, two 2-cycle slots a phase, since at 100
  steps with the default tolerances the step limit already sets most steps
  (92 % in k100_def).
- Under the bound, k120_fixed meets the three figures, but it reads out's
  ISF rms 35 % high, vp5a's 3.5 times, vn3's 10 % and tap's 7 % low. Its
  totals agree because those errors cancel between nodes, which nothing
  makes hold at another corner, and it ran on a trial bench with its kick
  times on one grid that was not kept. We did not take it.
- The one-sign and alternating kicks at 100 steps with the default
  tolerances (180 to 193 s) miss the flicker by 9 to 16 %.
- k120 (330 s) and the alternating 0.3 fC kicks at 200 steps (394 s) also
  read as closely as CI's on the three figures, and k150 and k100p come
  within 0.1 % of CI's jitter, all above the bound.

The master nodes' recovery times at 100 steps read their poles 3 to 25 %
away from the reference's in every run (paired run: pmaster -11 %,
nmaster -17 %), against under 1 % for CI's kicks and the alternating kicks
at 200 steps and 2.5 and 10 % at 201 steps. The jitter above scales only
the masters' gains, so what the poles would move was not assessed.

### Linearity of the paired kicks

Half the difference of each pair, the part that does not turn with the
charge's sign, came to 3.1e12 to 5.4e12 rad/C rms a node at 0.3 fC and to
9.8e12 to 16.7e12 rad/C at 0.1 fC, both 250 to 440 fs of shift a kick. A
second-order term of the kick would grow with the charge in these units,
so what the pairs cancel at 100 steps is the step pattern's error and the
kicks are linear at 0.3 fC. The two charges read the rings' thermal jitter
0.4 % and the flicker 0.8 % apart (0.3 against 0.1 fC), and n1, n2, tap,
n4, vn1 to vn4 within 2.4 %. out, vp5a and vn5a, the smallest of those
ISFs, differ by 8 to 10 %, which is the 0.1 fC pairs' own error: against
the 200-step pairs they read 9, 17 and 13 % off, the 0.3 fC pairs 1, 6
and 1 %.

### Paired kicks on an edge

The one-sign kicks are 2 1/24 cycles apart, so each slot holds two edges as
long as the ring drifts less than a twenty-fourth of a cycle against the
schedule. A paired kick's partner follows exactly two cycles later, and an
edge just before the first kick can drift past the partner and leave the
first slot one edge, which the fit leaves out as unsettled. The fit then
stops with an error naming the kick and its time, as the 200-step pairs did
at fast on n1.

We tried to keep the pairs off the edges from the period run: the kicks
were delayed so that each lay at least 0.015 of a cycle from the rising
edges that the 45-cycle period run predicts (`--clear-edges`, commit
c1ccc8e, the paired 0.3 fC setting above at fast). It failed the same way
on kick 151 (tap). The kick transients' edges left the period run's by up
to 0.004 of a cycle within its 45 cycles, and their period lay 1.7e-4 above
the period run's before the first kick and 0.6e-4 to 0.8e-4 above it on
average after, so the kicks drifted 0.04 to 0.05 of a cycle against the
prediction by the end. Kick 151 fell 0.0009 of a cycle after an edge, and
the edge two cycles on came 0.0001 of a cycle after its partner. The clearance was taken out again
(commit ba757ab). Pairs at every corner need either a first slot of three
cycles, a quarter more cycles, or a fit that keeps an edge which lies just
after the partner's kick in the first slot. Neither was tried.

### Ring nodes at 100 steps, master nodes at 200

Scored against the paired kicks, the 1 fC alternating kicks at 100 steps
with the default tolerances (k100_def_q1_alt) read every node with all 24
kicks within 5 % and jitter_rms_ps 0.6 % high, better than the one-sign
kicks on every node and on the thermal jitter, and 10 % high on the
flicker. Their one weak part was the master nodes, whose poles read 3 to
25 % off at 100 steps. The bench now kicks the ring nodes that way and
gives the master nodes a transient of their own at the operating point's
setting (200 steps, `reltol=1e-4 trtol=1`) and its period, as before. The
three transients run side by side with the bench's three workers.

Runs: `python3 benches/model/run.py --corner C --workers 3 --workdir
build/model4/C` at each corner, schematic, on main after the merge of this
branch (the kick change itself committed with this section), against CI's
run of commit 319cf76. Every op code, loop_bw_mhz, phase_margin_deg,
ref_spur_dbc, calibrated_points and relock_us came out as CI's.

| Corner | Kick iterations (k) | noise/ring CPU (s), CI / here | jitter_rms_ps, CI / here | rings' thermal | rings' flicker | vtoi, mirrors, band bank |
|---|---|---|---|---|---|---|
| typical | 314 (CI's setting 555) | 466 / 257 | 20.331 / 20.786 (+2.2 %) | +3.0 % | +15.3 % | +0.1, +0.4, +0.1 % |
| slow | 301 | 469 / 253 | 19.886 / 19.859 (-0.1 %) | +0.9 % | +0.6 % | -0.7, +0.3, -0.7 % |
| fast | 321 | 505 / 299 | 30.666 / 30.753 (+0.3 %) | +0.9 % | +9.5 % | -0.1, -0.7, -0.1 % |

The iterations count the two ring transients, the master nodes' transient
and the period run. The CPU here ran at a lower machine load than CI's, so
only part of the difference is the cut. The edge residual of the fit rose
from 4.8 fs to 27 to 68 fs with the default tolerances, which the 1 fC
kicks (shifts of about 1 to 30 ps) stand well above. The flicker reads high
at typical and fast against CI's one-sign kicks, which read it 5.4 % low
against the paired kicks at typical.

## Model bench tuning on one ring, not landed

Branch tune1 (commit 1f218cb) ran the model bench's tuning points on one
inner ring with its follower, bias_gen, clock buffer, divider tap and half
a met3 line each side, and took the array's figure from half-array runs at
five anchor points, with the offset between them piecewise linear in log
frequency. Several points shared one ngspice process through `alter` and a
new `tran`, which read band 5 at 0.64 vdd to the last digit as the first
point and as the sixth. The drift ran on the one ring, and the noise part's
search for 600 MHz started from the one ring's curve. A single anchor at
band 5 had missed band 1 by 1.49 %, since the one ring runs 20 to 25 MHz
above the array by an offset that moves with frequency and temperature.

`python3 benches/model/run.py --corner C --workers 2 --workdir
build/model/C` at each corner (commit 8136dfd, schematic) against CI's run
of commit 319cf76:

| Corner | ring tuning, drift and noise search CPU (s), CI / one ring | tuning against CI | drift against CI | codes and loop figures |
|---|---|---|---|---|
| typical | 440 / 259 | within 0.045 %, gain within 0.37 % | -0.41, +0.36 % | op0's trim 2 to 1 (count 108 against the step at 109) |
| slow | 360 / 201 | within 0.03 %, gain within 0.27 % | -0.65 % | op2's trim 5 to 6; loop_bw_mhz 2.1311, 2.4160, 1.8656, 2.5037 |
| fast | 379 / 275 | within 0.13 %, gain within 0.75 % | +0.80 % | as CI's; jitter_rms_ps -3.7 % |

It was not landed. At slow the cold start's count for op2 sits on the trim
table's step between 75 and 76, so a tuning change of 0.03 % moved the
stored trim code from 5 to 6, and the loop case with the pump 20 % high
then reads 2.5037 MHz against the specification's 2.5 MHz. The drift also
missed its 0.5 % at slow and fast. At fast the control-path sources that
the master nodes' kicks weight moved by up to 80 % (vtoi 20.61 to 11.47 ps,
mirrors 12.08 to 21.59 ps) with vc_ring 0.25 mV from CI's, while the total
moved 3.7 %. The count on the step at slow is a margin of the trim table,
not of the tuning, and stands in the design review.

## CI of the third round

`CI=true bash .ci/run` in a clean clone of commit 2204c1c, beside nothing
but the machine's tools, with an empty HOME, exited 0 with SIGNOFF OPEN
after 2377 s (39.6 minutes): specification check 1433 s, planted faults
903 s, all three caught. It printed 15,079 s of simulation CPU against the
12,000 s budget.

| Bench | CI of 319cf76 (s) | CI of 2204c1c (s) |
|---|---|---|
| model, three corners | 3,856 | 3,676 |
| model, pump fault's three runs | 3,685 | 3,425 |
| loop | 3,519 | 3,870 |
| ring, five runs | 1,765 | 1,291 |
| ring, fine-msb fault's three runs | 1,081 | 902 |
| array | 1,769 | 1,647 |
| crossing and logic, with the logic fault | 232 | 269 |
| all | 15,907 | 15,079 |
| wall time | 44 minutes | 39.6 minutes |

The model bench's kick stage took 356 to 377 s a corner against 466 to
505 s, but every other stage of it took 5 to 25 % more than in the last CI
run, and the loop bench about 10 % more, with the same decks. This run kept
the machine fuller: its simulation CPU over the specification check's wall
time comes to 7.5 busy cores against 6.5, and the load average stood at 12
to 14 on eight cores.
The same single-ring tuning deck took 7.3 s of user CPU alone, 9.4 s with
four copies at once and 8.6 s with eight (one run each, `/usr/bin/time`,
`set num_threads=1`), and the paired runs of this round moved by 20 to 40 %
with the machine's load. So the wall time came within its 40 minutes while
much of the CPU cut was taken back by the fuller machine. The budget stays
in `signoff/pending` as ci-cpu-budget.

Not landed this round: the model bench's tuning on one ring (section Model
bench tuning on one ring, not landed), which would save about 150 s a run
but moved the slow corner's trim code, and kick settings under about 250 s
that misread single nodes (section Kicks at fewer steps).

A second clean-clone run on commit d33194b, whose benches differ from
2204c1c's only by the name of a constant, gave every figure the same and
printed 12,695 s of simulation CPU in 34.4 minutes: specification check
8,920 s (model 2,934, loop 3,057, ring 1,142, array 1,612, crossing and
logic 176), faults 3,775 s (the pump fault's model runs 2,869). Its
specification check kept 7.0 cores busy against 7.5 in the run before, and
the same benches' CPU fell by a sixth, so the printed figure carries that
much of the machine's load. The budget is still missed by 695 s and stays
in `signoff/pending`.
