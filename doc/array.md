# Ring array and output skew

`cells/ring_array.spice` holds the oscillator: four rings in a line (ring_end,
ring_inner, ring_inner, ring_end), their last-stage outputs joined by three
1 mm met3 lines, a vc_follower beside each ring, a clock_buffer from each ring
output into its tile load, and a divider_tap on stage 3 of every ring. Each
ring, its buffer and its tap run from the ring's own supply pin, so a local
droop can be applied to one ring alone. The followers and bias run from vdd.

| Port | Direction | Description |
|---|---|---|
| vc | in | control voltage, to the four followers |
| tap_mid | in | middle tap of the window ladder, the V-to-I reference of every ring |
| ib_ring1 to ib_ring4, ib_foll1 to ib_foll4 | in | 10 µA bias currents from bias_gen |
| band0 to band2, fine0 to fine6, seg1 to seg7 | in | ring codes, shared by all four rings |
| clk_out1 to clk_out4 | out | tile clocks, each into 100 fF |
| tap_out2 | out | ring 2's stage 3 tap, to div2_tspc |
| vdd | supply | followers |
| vdd_ring1 to vdd_ring4 | supply | each ring with its clock buffer and tap |
| vss | supply | ground |

The lines (about 47 Ω each) are far stiffer than the starved last stages,
so the four ring outputs move together within a few picoseconds. A ring that
runs slow on its own, from a lower supply or from mismatch, pulls its
neighbours only slightly and the lines carry the difference. The skew seen by
the tile then comes mostly from the clock buffers, which turn the slow ring
edge (about 2.5 mV/ps) into a fast one, so any threshold offset or supply
shift in a buffer's first stage becomes a delay offset.

## Clock buffer

Two inverters, the first on the ring node and the second into 100 fF. The
first stage is PMOS 6/0.15 and NMOS 3/0.3. The NMOS sets the delay after a
rising ring edge, and at minimum length its mismatch gave three times the
delay spread (failure note "Clock buffer delay mismatch sets the skew under
mismatch"). `benches/array/buffer_delay.py` drives 16 buffers through 50 Ω
each from a ring node waveform of the array at typical, in four mismatch
seeds, and at nominal and 10 % low supply without mismatch.

| Ring edge | delay (ps) | delay sigma, 64 buffers (ps) | shift at 0.9 vdd (ps) |
|---|---|---|---|
| rising (clk_out rising) | 226.9 | 1.40 | +1.7 |
| falling (clk_out falling) | 221.8 | 2.00 | +86.3 |

These are schematic figures from `make array-buffer` (ring waveform from the
typical mismatch sample 1 run of the array bench). The falling-edge shift is
discussed under open points.

## Array bench

`benches/array/run_array.py` is the `array` bench of `signoff/sdo_clock.toml`.
Its deck holds bias_gen, the window comparator (which makes tap_mid from its
ladder), the ring array with its real followers, div2_tspc on tap_out2 and
100 fF on every clock output. vc comes from a voltage source through the
followers, as the loop filter drives it. The fine code stays at mid-code
(512). Every run uses trapezoidal integration at 100 steps a ring cycle.

With `droop_ring` 1 or 2 (an end ring or an inner one), that ring's supply is
0.9 vdd. With `droop_ring` 0 all supplies are nominal and the run is a
mismatch sample, whose header comes from signoff (or, for `--seed N` outside
signoff, a copy of the corner header with the kit's mismatch switch on and
seed N, which is what signoff writes for sample N).

### Operating point

The bench finds its own band and vc at the corner with the droop or mismatch
already in place, so the array runs at 600 MHz as the loop would hold it
there.

1. A 20 ns run at the middle tap in the corner's usual band (7, 5 and 3 at
   slow, typical and fast) gives the array frequency from the
   last 8 cycles of every output. The next band to try is the one predicted
   nearest 600 MHz, taking the band current as 2 + band units and the
   frequency as its 0.45 power. Bands are tried until the prediction points
   at one already measured (at most four runs). The band whose middle-tap
   frequency is nearest 600 MHz is taken.
2. One 20 ns run at a second vc, placed from a guessed gain of 0.7 of
   frequency a volt, and a secant through the two points gives vc for
   600 MHz.
3. The skew run at that vc must itself come within 0.5 % of 600 MHz, or
   the secant is taken again with its frequency (at most three skew runs).

Because a drooped ring slows the whole array (see below), the band is chosen
with the droop present and can differ from the band of the nominal array.

A mismatch sample at typical skips steps 1 and 2. Its skew run starts at the
point where the array without mismatch runs at 600 MHz (band 5, vc 1.1289 V,
600.17 MHz in one skew run, schematic), and it is taken if it lies within
1.5 % of 600 MHz. Mismatch moves the array by up to 0.9 % at that vc, and in
samples 1 to 3 the skew at 604.0, 604.4 and 594.6 MHz (3.60, 2.66 and
4.45 ps) came within 0.05 ps of the skew of the same sample steered to within
0.5 % (3.65, 2.69 and 4.40 ps). A sample beyond 1.5 % steers its vc by the
guessed gain, and one beyond 3 %, as after a change of the ring, goes through
steps 1 to 3 as above. `--search` takes steps 1 to 3 for any run, which is
how the nominal point was found.

### Start and length

The droop runs start the rings out of phase, at stage shifts of 0, 5, 2 and
7 tenths of a period (0°, 180°, 72° and 252°), by initial conditions on every
ring node (a node that ngspice cannot find stops the run). The lines pull
the four outputs together within the first cycle.
The first rising edges at the clock outputs lie 6 to 207 ps apart, and no
cycle after 10 ns is more than 0.2 ps above the settled skew. The mismatch
samples start in phase, which is near their steady state. The array's
period still moves by about 0.6 % over the first 17 ns as the bias and ring
filter nodes settle, so the droop runs last 42 ns and the mismatch samples
40 ns, which leaves the two windows below after that (failure note: Loop
transient slower than planned, section "Loop and array benches cut").

### Skew and settling

Each clock output is timed at its rising crossing of half its own supply
(0.81 V for a drooped ring). For each of clk_out1's cycles the nearest edge
of every output is taken, and the cycle's skew is the latest minus the
earliest of the four. `array.skew_ps` is the largest cycle skew over the last
10 full cycles.

The array counts as settled when every output's mean offset from the mean
edge of its cycle moves by at most 0.75 ps between those 10 cycles and the 5
before them. That is the drift a cycle that 1 ps allowed between two windows
of 10 cycles, since the middles of 5 and 10 cycles lie 7.5 cycles apart. A run that has not settled, or in which any output misses an
edge, gives one more, lies more than a quarter period from clk_out1 or runs
at a period more than 0.1 % from clk_out1's, prints no figure and exits with
an error. The bench also prints the falling-edge skew and the skew of the four
ring nodes before the buffers, for diagnosis.

The step count was checked with the whole bench at typical with ring 1
drooped (`--steps`), tuning included: 5.37, 4.91 and 4.86 ps at 50, 100 and
200 steps a cycle, at 60, 80 and 121 s of CPU.

## Results

Schematic figures, with the netlists of this branch (ring cells at their
first cut, before the fine DAC change). Each row is one run of `make
array-droop`; CPU is ngspice's alone for all the runs of one bench call.

| Corner | droop ring | band | vc (V, share of vdd) | frequency (MHz) | skew (ps) | falling-edge skew (ps) | ring-node skew (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| typical | 1 | 5 | 1.1621, 0.646 | 598.46 | 4.91 | 82.67 | 3.19 | 80 |
| typical | 2 | 6 | 1.1298, 0.628 | 598.89 | 4.15 | 75.74 | 2.26 | 80 |
| slow | 1 | 7 | 1.1788, 0.689 | 598.84 | 4.20 | 73.55 | 3.61 | 77 |
| slow | 2 | 7 | 1.2500, 0.731 | 598.44 | 3.28 | 68.58 | 2.32 | 85 |
| fast | 1 | 3 | 1.1801, 0.624 | 597.30 | 2.50 | 87.37 | 3.18 | 68 |
| fast | 2 | 3 | 1.2350, 0.653 | 597.89 | 2.12 | 79.74 | 2.15 | 79 |

Every run settled (largest drift 0.01 ps). The skew_droop row (at most
70 ps) holds at every corner with a wide margin. For reference, the array at
typical with all supplies nominal and no mismatch gives 0.85 ps, the two end
outputs 0.8 ps later than the inner ones (band 5, vc 1.1303 V, 598.42 MHz).

Through `signoff sim` with signoff's own headers and netlists, this bench
gave the same figures to the last digit at slow and fast (4.20, 3.28, 2.50
and 2.12 ps). An earlier revision (24 ns tuning runs, 60 ns skew runs) gave
4.94 and 4.17 ps at typical for droop rings 1 and 2 and 7.22 and 3.88 ps for
mismatch samples 1 and 2 that way, and signoff's header for sample N carried
seed N.

### Under mismatch

The skew_mismatch row runs seeds 1 to 20 at typical with no droop. These come
from the first 20 seeds of a 40-sample run of `make array-sweep SAMPLES=40`,
which runs the same bench call as `make array-mismatch` for each seed.

| Seeds | skew of each sample (ps) |
|---|---|
| 1 to 5 | 7.23, 3.89, 5.28, 6.39, 2.77 |
| 6 to 10 | 7.08, 4.03, 4.61, 2.47, 1.72 |
| 11 to 15 | 1.37, 2.36, 4.65, 2.92, 1.97 |
| 16 to 20 | 5.75, 3.74, 3.96, 3.01, 4.14 |

Every sample settled, chose band 5 and ran at 598.2 to 598.5 MHz. The
largest of the 20 is 7.23 ps against the row's 30 ps. The ring nodes before
the buffers were at most 2.1 ps apart in any sample, so the buffers set the
skew. CPU was 73 to 95 s a sample (four ngspice runs each), on a machine
shared with other simulations.

The record sweep asks for 200 samples. Only 40 were run (seeds 1 to 40,
about 55 CPU minutes), because 200 would take about 280 CPU minutes.

| Figure, 40 samples | value |
|---|---|
| skew mean, sigma (ps) | 4.24, 1.70 |
| median, 90th percentile, largest (ps) | 3.92, 6.97, 7.32 |
| each output's offset sigma, outputs 1 to 4 (ps) | 1.84, 1.99, 2.18, 1.88 |
| each output's mean offset, outputs 1 to 4 (ps) | +0.33, -0.65, -0.17, +0.49 |
| samples above 30 ps | 0 |

The output sigma of about 2 ps is well inside the 5.5 ps of the skew budget.
With normal offsets of these sigmas a sample would need a spread of about
14 times the output sigma to reach 30 ps. None of the 200,000 spreads that
`sweep.py` draws from them reached it, so a row of 20 samples fails with
negligible chance.

### Supply sensitivity of a ring

`make array-ring-shift` tunes the nominal array to 600 MHz and then lowers
every ring's supply by 10 %, which gives the free-running shift of a drooped
ring without any coupling.

| Corner | band | vc (V) | nominal (MHz) | every ring at 0.9 vdd (MHz) | shift |
|---|---|---|---|---|---|
| typical | 5 | 1.1303 | 600.19 | 491.64 | -18.1 % |
| slow | 7 | 1.1335 | 600.01 | 504.84 | -15.9 % |
| fast | 3 | 1.1529 | 600.31 | 480.95 | -19.9 % |

The skew budget allowed 6 %. The lines still hold the skew to a few
picoseconds, but one drooped ring moves the whole array by about 2 % (end
ring) to 7 % (inner ring) at typical (band 4 at the middle tap: 565.1 MHz
nominal, 551.9 and 527.7 MHz with ring 1 or ring 2 drooped), since an inner
ring carries a third of the drive.

## Open points

- The falling clock edge of a drooped ring is 69 to 87 ps late, while its
  rising edge is within 4 ps. The shared ring node swings from the nominal
  rings' supply, and the drooped buffer's first-stage PMOS turns on only
  once that node falls below its own lower supply less a threshold.
  skew_droop is defined on rising edges and holds there; the drooped ring's
  falling edges miss 70 ps in five of the six runs above, and the duty cycle
  of a drooped region moves by about 10 %. With the buffer's first stage on
  vdd, which is present at each ring for its follower, one buffer moves by
  -7.3 ps on the falling edge and +15.0 ps on the rising edge at 0.9 vdd
  (`buffer_delay.py --split-supply`). That changes the supply plan and the
  buffer's ports, so it waits for review.
- The ring's free-running shift at 10 % droop is about three times the
  budget's 6 %. It does not threaten the skew rows, but a static droop of an
  inner ring moves the array by about 7 %, and a dynamic one moves vc by as
  much. This belongs to the ring cell and is reported for its next revision.
- At slow with ring 2 drooped, 600 MHz needs vc at 0.731 vdd in the top
  band with the fine code at mid-code, above the inner window. The logic's
  fine centring would take this up.
- The first-stage gate of the clock buffer loads each ring node with about
  1.1 µm² more gate than the first cut, which lowered the array's frequency
  by about 3 % at typical. The ring bench must load its ring with the real
  clock_buffer to see this.
- Not run: the extracted ring cell (not drawn yet), the crossings of the
  specification's ranges, and the ring cell with its new fine DAC. The bench
  needs no change for the new DAC and should simply be re-run when it lands.

## Make targets

| Target | What it runs |
|---|---|
| `make array-droop` | droop rings 1 and 2 at typical, slow and fast, one run at a time |
| `make array-mismatch` | the 20 samples of skew_mismatch (seeds 1 to 20), two at a time |
| `make array-sweep` | the record sweep, `SAMPLES` (200) seeds from `FIRST_SEED` (1), two at a time |
| `make array-ring-shift` | free-running shift with every ring at 0.9 vdd, at each corner |
| `make array-buffer` | clock buffer delay spread and supply shift (runs the typical mismatch sample 1 first) |
| `make array-test` | the measurement tests |
