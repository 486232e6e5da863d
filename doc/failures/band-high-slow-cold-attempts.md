# Top band short of 620 MHz at the slow-cold crossing: three attempts

At ss, 1.71 V and -40 °C the top band (band 7, tap_hi, fine 512) runs at
482.16 MHz at 72.48 µA of ring current, against the 620 MHz that band_high
needs. The ring itself is too slow there. Its PMOS master gates sit 1.3 V
below vdd, and the DAC's NMOS switches barely conduct above mid-code (note
"Ring too slow and its DAC compressed at ss, 1.71 V and -40 °C"). The row
stays unmet with 482.16 MHz as its best figure on the landed cell. Of the
three attempts below, one meets it and breaks band_overlap, and none can be
kept as it stands.

## How the figures were taken

Every figure is from the schematic, one inner ring loaded as in the array,
run by `benches/attempts/ring_states.py`. It takes the ring bench's own
operating point and transient (`RingBench.frequency`: 12 cycles of settling,
12 measured, 100 steps a ring cycle, trap), with the corner's header moved to
the crossing's temperature as the ring bench's drift runs do. Its baseline
figures equal the ring bench's (482.16 MHz here, 337.51 MHz for band_low at
fast in CI of 000a815). One worker, and each attempt's cell changed in the
worktree, `python3 cells/make_ring_end.py` run, measured, then reverted with
`git checkout cells/`. Slow-cold is `--corner slow --temp -40`, fast is
`--corner fast` (ff, 1.89 V, -40 °C), fast-hot `--corner fast --temp 125`.

## Span the bands must cover

The band rows read band 0 at tap_lo and band 7 at tap_hi, both at fine 512.
The same codes at the two extreme crossings, and at fast for the split into
process and temperature (`--settle-cycles 40` off the corner's own
temperature, where the masters settle more slowly):

| State | slow-cold (MHz) | fast (MHz) | fast-hot (MHz) | fast-hot over slow-cold |
|---|---|---|---|---|
| band 0, tap_lo | 130.24 | 337.51 | 416.16 | 3.20 |
| band 0, tap_hi | 184.10 | | 592.25 | 3.22 |
| band 3, middle tap | 281.92 | 663.21 | 916.77 | 3.25 |
| band 7, tap_lo | 350.91 | | 1040.19 | 2.96 |
| band 7, tap_hi | 482.16 | 988.59 | 1166.18 | 2.42 |

For band 0 at tap_lo to stay at or below 380 MHz at fast-hot, it must sit
at or below 380/3.20 = 119 MHz at slow-cold, where band 7 at tap_hi must
reach 620 MHz. At one corner the bands must therefore span 620/119 = 5.21
from the bottom of band 0 to the top of band 7. Today they span 3.70 at
slow-cold, 2.80 at fast-hot and 2.72 at typical (779.98 over 287.19 MHz in
CI). The missing factor of 1.41 is 1.29 at the top and 1.10 at the bottom,
because band 0 at tap_lo already runs at 416 MHz at fast-hot.

Of the ratio of 3.20 at fixed codes, process and supply at -40 °C give 2.59
(fast over slow-cold) and temperature at ff and 1.89 V gives 1.23. The band
nearest 600 MHz drifts by 1.40 to 1.52 (ring_drift), but band 0 at tap_lo
drifts only by 1.23. With every band held to the row's 1.15 the span would
still have to be 1.63 × 2.59 × 1.15 = 4.86, and with no drift at all 4.23.
So the span must grow whatever the drift does, unless the process and supply
spread comes down too, as the threshold-following reference of review case
U1 would bring it.

A band covers 1.41 (band 0) and 1.37 (band 7) from tap_lo to tap_hi at
slow-cold, but band 7 only 1.12 at fast-hot, where the ring's frequency bends
over at high current. Eight bands that overlap by about 10 % of a band reach at
most c × (c/1.1)^7 for a coverage c. That is 6.4 at c = 1.37, but at the
plan's Kvco of about 300 MHz/V (review case U8, 0.7 of today's) c falls to
about 1.28 and eight bands reach only about 3.7. The third jitter attempt
on the second cut measured that fall: at 0.74 of today's Kvco band 0 covers
1.24 at typical against 1.35 (note "Three attempts on the jitter row"). A span of 5.21 at that Kvco
takes eleven bands.

## Attempts

| # | Change | band 7, tap_hi, slow-cold (MHz) | band 0, tap_lo, fast (MHz, at most 380) | Commit |
|---|---|---|---|---|
| | landed cell | 482.16 (72.48 µA) | 337.51 (25.78 µA) | e5cc864, cells of 4f3fb64 |
| 1 | every DAC steering switch and band switch low-threshold | 482.32 (72.51 µA) | 337.52 | e5cc864 |
| 2 | band 7 alone gets 7 more bank units, 16 against 9, behind three series switches on the band pins | 666.27 (114.78 µA) | 337.46 | e5cc864 |
| 3 | masters XMpm, XMpn and every starving PMOS twice as wide | 515.03 (79.53 µA) | 375.88 (28.33 µA), settled only after 40 cycles | e5cc864, df5abfb |

Runs: `python3 benches/attempts/ring_states.py --corner slow --temp -40
--workers 1 --state 7,0.72,512 --workdir build/att/NAME_slowcold` and
`--corner fast --state 0,0.56,512 --workdir build/att/NAME_fast`, with NAME
`a1_lvt_switches`, `a2_top_step` and `a3_wide_pmos`.

1. Low-threshold switches change nothing at mid-code. The DAC compresses
   only above mid-code, and the band rows are read at fine 512, so the
   switches are not what holds the row back.
2. The larger top step meets the row with 7 % to spare and leaves the bottom
   where it was, so the ring does reach 620 MHz at slow-cold when its current
   rises by 1.58 (the frequency rose as the current to the 0.70 power there).
   It opens a gap between bands 6 and 7 instead. Band 6 at tap_hi runs at
   447.07 MHz and band 7 at tap_lo at 511.51 MHz at slow-cold, and 739.83
   against 828.10 MHz at typical (`--state 6,0.72,512 --state 7,0.56,512`),
   so the two bands leave gaps of 64.4 and 88.3 MHz and band_overlap turns
   negative.
3. Wider PMOS gain 6.8 % at the top and 11 % at the bottom. The ring
   current rises at both ends, most likely because pmaster rises and the
   bank's drains see more voltage (not checked).
   The doubled master gates settle more slowly: at fast the ring bench's 12
   cycles of settling leave the period moving by 0.245 %, so the bench
   would stop, and after 40 cycles band 0 runs at 375.88 MHz, 1 % inside
   its row.

The changes, against `cells/ring_inner.spice` of 4f3fb64 (each applies with `git apply
--unidiff-zero`, then `python3 cells/make_ring_end.py`).

Attempt 1, low-threshold switches:

```diff
--- a/cells/ring_inner.spice
+++ b/cells/ring_inner.spice
@@ -11,2 +11,2 @@
-XSf fold code drain vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
-XSd dump gdump drain vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
+XSf fold code drain vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
+XSd dump gdump drain vss sky130_fd_pr__nfet_01v8_lvt w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
@@ -136 +136 @@
-XSb0 pmaster band0 db0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
+XSb0 pmaster band0 db0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
@@ -138 +138 @@
-XSb1 pmaster band1 db1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
+XSb1 pmaster band1 db1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
@@ -140 +140 @@
-XSb2 pmaster band2 db2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
+XSb2 pmaster band2 db2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
@@ -147 +147 @@
-XSz pmaster nz dz vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XSz pmaster nz dz vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
```

Attempt 2, a larger band 7:

```diff
--- a/cells/ring_inner.spice
+++ b/cells/ring_inner.spice
@@ -140,0 +141,5 @@
+* band 7 only: seven more units behind a series stack of all three band pins
+XMb3 db3 fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
+XSb3a pmaster band2 dk1 vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.1 as=6.1 pd=42.6 ps=42.6
+XSb3b dk1 band1 dk2 vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.1 as=6.1 pd=42.6 ps=42.6
+XSb3c dk2 band0 db3 vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.1 as=6.1 pd=42.6 ps=42.6
```

Attempt 3, wider PMOS masters and starving devices:

```diff
--- a/cells/ring_inner.spice
+++ b/cells/ring_inner.spice
@@ -157,2 +157,2 @@
-XMpm pmaster pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=44.7 l=1.12 ad=13 as=13 pd=90 ps=90
-XMpn nmaster pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=44.7 l=1.12 ad=13 as=13 pd=90 ps=90
+XMpm pmaster pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=89.4 l=1.12 ad=26 as=26 pd=180 ps=180
+XMpn nmaster pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=89.4 l=1.12 ad=26 as=26 pd=180 ps=180
@@ -163 +163 @@
-XP1s vp1 pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
+XP1s vp1 pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
@@ -167 +167 @@
-XP2s vp2 pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
+XP2s vp2 pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
@@ -171 +171 @@
-XP3s vp3 pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
+XP3s vp3 pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
@@ -175 +175 @@
-XP4s vp4 pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
+XP4s vp4 pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
@@ -181 +181 @@
-XP5as vp5a pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=4 mult=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
+XP5as vp5a pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 m=4 mult=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
@@ -185 +185 @@
-XP5bs vp5b pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=4 mult=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
+XP5bs vp5b pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 m=4 mult=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
```

## What a fix needs

The top band can reach 620 MHz at slow-cold by current alone, as attempt 2
shows, but only a bank re-planned for a span of about 5.2 at one corner
keeps the overlap and the bottom. At today's window coverage eight bands with
larger steps (about 1.21 a band against today's 1.15 at slow-cold) would do,
if band 7 still overlapped band 6 at fast-hot, where its window covers only
1.12. At the plan's lower Kvco it takes about eleven bands, a fourth band
bit. The other way is a smaller spread between the crossings, from a ring
current that follows the threshold (review cases U1 and U3), which the
reviewer's arithmetic puts at a span of 2.46. Either way the lowest state
must also swing at fast-hot (note "Lowest ring state short of mid-supply at
the fast-hot crossing: three attempts").
