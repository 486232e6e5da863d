# Lowest ring state short of mid-supply at the fast-hot crossing: three attempts

At ff, 1.89 V and 125 °C the ring's lowest state (band 0, fine 0, vc at 0.60
of vdd, 17.98 µA of ring current) oscillates with its output between 1.022
and 1.767 V, and none of its 11 cycles in the last 48 ns crosses vdd/2
(0.945 V). The ring bench then has no lowest conversion state, so band_low,
band_high and band_overlap give no figure at that crossing (review case U9).
The rows stay unmet there. The three attempts below each move the swing
across mid-supply by 21 to 58 mV, none reaches a rail, and each breaks
another row.

## Cause

The P starving current is twice the N, and at 125 °C and low overdrive the
stages act as inverters on virtual rails. Their vp and vn nodes hold the
charge for each edge, and at the lowest current vn no longer comes down far
enough for the output to reach ground (notes "No stage of today's device
count swings at the lowest state and keeps the bands" and "Ring output stops
short of ground at its lowest currents when hot"). The same holds, less
sharply, above the lowest state: band 0 at tap_lo and fine 512 at fast-hot
runs at 416.16 MHz with out between 0.911 and 1.719 V (30.98 µA), so even
where it crosses mid-supply its band_low would miss 380 MHz there. The span
the bands would need for both extreme crossings is worked out in the note
"Top band short of 620 MHz at the slow-cold crossing: three attempts".

## How the figures were taken

Schematic, one inner ring loaded as in the array, `benches/attempts/ring_states.py`.
A swing run starts from the ring bench's initial condition and runs 120 ns
at a fixed 10 ps step (trap), and reads out's lowest and highest level over
the last 40 % of the run. It counts the cycles there by crossings of the
tail's own middle level, and those that cross vdd/2. The frequency of a
swing run is only a reading of those crossings. band_low at fast (ff, 1.89
V, -40 °C) is the ring bench's own transient of band 0 at tap_lo and fine
512. Each attempt was made in the worktree with `python3
cells/make_ring_end.py`, measured with one worker and reverted with `git
checkout cells/`, on commit e5cc864 (cells of 4f3fb64).

## Attempts

| # | Change | lowest state at fast-hot: current, out, cycles crossing vdd/2 | band_low at fast (MHz, at most 380) | Commit |
|---|---|---|---|---|
| | landed cell | 17.98 µA, 1.022 to 1.767 V, 0 of 11 | 337.51 | e5cc864, cells of 4f3fb64 |
| 1 | N starving devices twice as wide, so P and N currents are equal | 17.98 µA, 0.902 to 1.619 V, 30 of 30 at 628 MHz | 959.21, settled only after 40 cycles | e5cc864, df5abfb |
| 2 | a floor share of 64 reference units (about 5 µA at ib_ring's 10 µA) sunk from pmaster at every code | 29.29 µA, 0.924 to 1.724 V, 19 of 19 at 391 MHz | 437.92 (34.64 µA) | e5cc864 |
| 3 | N switching devices twice as wide (1 to 2 µm, last stage 3 to 6 µm) | 17.98 µA, 0.887 to 1.801 V, 7 of 7 at 156 MHz | 201.05 | e5cc864 |

Runs: `python3 benches/attempts/ring_states.py --corner fast --temp 125
--workers 1 --swing 0,0.60,0 --workdir build/att/NAME_fasthot` and
`--corner fast --state 0,0.56,512 --workdir build/att/NAME_fast`, with NAME
`base_fasthot2`, `b1_n_doubled`, `b2_floor64` and `b3_n_switches`.

1. Equal P and N currents bring back the small-swing mode (note "Equal
   starving currents let the ring run in a small-swing mode"). The lowest
   state runs at 628 MHz and dips only 43 mV below mid-supply, and band 0 at
   tap_lo at fast runs at 959 MHz, so band_low fails by far. With the
   bench's 12 cycles of settling its period still moved by 0.101 %.
2. The floor raises the ring current by 11.3 µA at fast-hot and 8.9 µA at
   fast, more than its 5 µA of reference units, which we did not look into.
   It lifts the lowest state only 21 mV past mid-supply, while band_low at
   fast rises past its row to 437.92 MHz. band_low leaves room for about
   3.6 µA more ring current at fast.
3. Wider N switches give the largest swing of the three, 0.887 to 1.801 V,
   with its low level still 0.89 V above ground. The stages now carry more gate load, so the
   ring slows everywhere: band 7 at tap_hi at slow-cold falls from 482.16 to
   393.08 MHz (`--corner slow --temp -40 --state 7,0.72,512`), which widens
   the band_high miss at that crossing.

The changes, against `cells/ring_inner.spice` of 4f3fb64 (each applies with `git apply
--unidiff-zero`, then `python3 cells/make_ring_end.py`).

Attempt 1, N starving devices doubled:

```diff
--- a/cells/ring_inner.spice
+++ b/cells/ring_inner.spice
@@ -166 +166 @@
-XN1s vn1 nmaster vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
+XN1s vn1 nmaster vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
@@ -170 +170 @@
-XN2s vn2 nmaster vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
+XN2s vn2 nmaster vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
@@ -174 +174 @@
-XN3s vn3 nmaster vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
+XN3s vn3 nmaster vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
@@ -178 +178 @@
-XN4s vn4 nmaster vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
+XN4s vn4 nmaster vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
@@ -184 +184 @@
-XN5as vn5a nmaster vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
+XN5as vn5a nmaster vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=4 mult=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
@@ -188 +188 @@
-XN5bs vn5b nmaster vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
+XN5bs vn5b nmaster vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=4 mult=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
```

Attempt 2, a floor share:

```diff
--- a/cells/ring_inner.spice
+++ b/cells/ring_inner.spice
@@ -141,0 +142,3 @@
+* floor share, 64 reference units into the masters whatever the codes
+XMfl pmaster ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
+
```

Attempt 3, N switching devices doubled:

```diff
--- a/cells/ring_inner.spice
+++ b/cells/ring_inner.spice
@@ -165 +165 @@
-XN1 n1 out vn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XN1 n1 out vn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
@@ -169 +169 @@
-XN2 n2 n1 vn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XN2 n2 n1 vn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
@@ -173 +173 @@
-XN3 tap n2 vn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XN3 tap n2 vn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
@@ -177 +177 @@
-XN4 n4 tap vn4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XN4 n4 tap vn4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
@@ -183 +183 @@
-XN5a out n4 vn5a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
+XN5a out n4 vn5a vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
@@ -187 +187 @@
-XN5b out_b n4 vn5b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
+XN5b out_b n4 vn5b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
```

## What a fix needs

None of the three moves the low level near ground, so the lowest state's
swing is not a matter of one ratio in today's stage. A fix needs a stage
whose edges the starving current limits on both sides down to the lowest
current at 125 °C: starving devices next to the output or much smaller vp
and vn nodes, at a P and N balance that does not fall into the small-swing
mode. The earlier note on fully starved stages shows that such a stage's
frequency follows its current more steeply, so the band bank, the fine DAC's
fixed share and the window must be re-planned with it. band_low at fast-hot
must also come to 380 MHz or below, which takes the wider span of the
slow-cold note.
