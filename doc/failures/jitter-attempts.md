# Three attempts on the jitter row

These attempts were run on the ring cell with the steered fine DAC, which is
built on the `jitter` and `ring` branches and not landed, and the make targets
and `benches/noise/attempts.py` named below live on the `jitter` branch. The
landed ring cell estimates 24.6 to 41.7 ps at the three corners (model bench,
failure note "Jitter estimate misses 12 ps"), with the same leading sources:
the V-to-I stage and reference chain, the mirror masters and bias_gen's ring
output.

The jitter row asks for at most 12 ps rms from 10 kHz to 25 MHz at 600 MHz.
On the ring cell with the steered, filtered fine DAC the estimate at typical
is 50.6 ps. We made three design attempts on changed copies of the cells,
each aimed at the largest sources left by the one before, and measured each
with the noise bench at typical. Each attempt keeps the changes of the
earlier ones. The best reaches 22.4 ps, so the row stays unmet, and none of
the changes is in cells/.

Every figure here is an estimate from the schematic, made as the note "Phase
noise and jitter" describes, with the stand-in loop set for about 2 MHz. The
changed cells are written by `benches/noise/attempts.py` under the run's own
folder, and `make noise-attempt-NAME` runs one attempt (about 15 CPU
minutes). `make noise-attempt-costs` measures each band's middle-tap
frequency and the ring bench's supply power for every attempt.

## Results

Jitter in ps rms at typical, by source, closed loop.

| Source | baseline | filtered bias | quiet reference | more ring current |
|---|---|---|---|---|
| V-to-I and reference | 30.3 | 30.3 | 18.0 | 9.3 |
| ring mirrors (masters) | 30.3 | 30.3 | 16.9 | 11.1 |
| bias_gen, ring path | 18.1 | 12.2 | 3.8 | 1.7 |
| band bank | 12.3 | 12.3 | 7.8 | 5.6 |
| rings, thermal | 12.0 | 12.0 | 13.9 | 10.7 |
| rings, flicker | 6.8 | 6.8 | 10.7 | 9.0 |
| followers and ring filters | 5.1 | 5.1 | 5.6 | 5.0 |
| tap_mid ladder | 3.6 | 3.6 | 5.1 | 4.8 |
| loop filter (R1) | 3.3 | 3.3 | 3.7 | 3.3 |
| pump | 1.5 | 1.5 | 1.6 | 1.4 |
| **total** | **50.6** | **48.8** | **32.7** | **22.4** |
| Kvco at the operating point (MHz/V) | 498 | 498 | 582 | 542 |
| stand-in loop: bandwidth (MHz), peaking (dB), phase margin | 2.10, 2.8, 42° | 2.10, 2.8, 42° | 1.90, 3.2, 40° | 1.94, 3.4, 39° |

The runs are `make noise-attempt-baseline` and so on, one a column. The fine
DAC and the pump's share of bias_gen stay under 0.5 ps throughout.

## Baseline

The ring cell as merged runs at 600 MHz in band 3 at vc_ring 1.157 V. Its
reference chain gives most of the noise. The ring's reference diode XMref and
the pref leg (XMrn, XMrp) sit in weak inversion at 78 nA a unit, and pref is
mirrored 13.2 times into the folding source, whose 132 µA less the pair's 80
µA leaves 52 µA for the band bank. A relative change of the pref leg's
current therefore reaches the bank 2.5 times larger. The masters (XMnm 25.1
ps, XMpn 13.6 ps, XMpm 9.9 ps alone) carry about 20 µA each by the mirror
ratios, in weak inversion, and copy their own noise into every starving
device. bias_gen's master and OTA move every ring alike (XMM 13.3 ps), so the
array does not average them away.

## Filtered bias

We put bias_gen's four ring outputs behind an RC (res_high_po 0.35 µm by 34
µm, about 32 kΩ, with 20 pF of MIM to vdd, 0.7 µs) and added 1.8 pF of MIM on
vg in place of their gates, so that the OTA loop keeps its dominant pole. The
ring currents are unchanged at DC. bias_gen's ring path fell from 18.1 to
12.2 ps and the total to 48.8 ps. The filter's own resistor now gives 8.4 ps,
because its noise reaches every ring alike through the outputs' gm of about
200 µS, and only a larger capacitor or a longer time constant lowers it.

The cost is the start-up. The OTA's 3.5 µA tail must pull the 22 pF down by
about 0.9 V, so vg slews at about 0.12 V/µs. After a 1 µs supply ramp the
ring outputs come within 0.1 % of their current at 15.2 µs, against 1.8 µs
without the filter (`make noise-attempt-startup`). That misses bias_gen's own
settling check, which reads the outputs at 7.9 µs, and the sequencer's 560
reference cycles (11.2 µs) before the band search. A smaller capacitor would
settle in time, but above the corner the resistor's noise density goes as
1/(τC), so at the same 0.7 µs a quarter of the capacitance doubles its noise
voltage, and by our estimate it would then be as large as the noise it
removes. The filter would need a start-up path that charges the capacitor
apart from the OTA, or a stronger OTA with its loop compensated again, so it
is not adopted.

## Quiet reference

On top of the filtered bias, the ring cell's own reference lines go behind
RCs inside the cell, and the masters run at four times the current. The
mirror gates of the tails, XMrn, XMrnd and the DAC followers' sinks move from
ib_ring to a node ibg behind res_high_po 0.35 µm by 70 µm (about 66 kΩ) with
9.1 pF of MIM to vss, and XMfold's gate moves from pref to preff behind the
same resistor with 9.1 pF to vdd. The mirror gates add their own capacitance
to both. The band bank, its DAC copies, their switches and the three masters
are copied four times over, so the masters carry about 84 µA each while the
starving devices' currents stay as they were.

The total fell to 32.7 ps. The filters removed XMrn, XMrp and XMref from the
list, and the masters fell by 5 dB. The two filter resistors now give 7.7 and
6.7 ps, and the V-to-I's own devices (XMsum 6.9, XMtb 6.8, XMfold 5.6 ps)
remain. Kvco rose from 498 to 582 MHz/V, so the stand-in loop took a lower
pump step and the vc-referred sources (followers, tap_mid, R1) grew a little.
The rings' own noise read 1.9 ps (thermal) and 3.9 ps (flicker) higher than
in the baseline, although the ring core is the same and runs at the same
frequency. The baseline's kick fit left 170 fs of residual against 32 fs
here, and its master nodes were slower (poles at 33 and 42 MHz against 45 and
96 MHz), so we take the spread between the two as the method's uncertainty
for the rings.

| Cost | baseline | filtered bias | quiet reference | more ring current |
|---|---|---|---|---|
| ring bench supply at the band nearest 600 MHz (mW) | 1.735 (band 3) | 1.735 (band 3) | 2.017 (band 3) | 3.332 (band 1) |
| middle-tap frequency of each band against the baseline | | unchanged | +0.69 % (band 0) falling to -0.05 % (band 7) | 1.46 to 1.58 times |
| lowest band's middle-tap frequency (MHz) | 300.5 | 300.5 | 302.5 | 465.6 |
| device gate area of one ring cell (µm²) | 29,400 | 29,400 | 38,200 | 88,200 |
| MIM of one ring cell and of bias_gen (µm²) | 3,700 and 100 | 3,700 and 10,900 | 12,700 and 10,900 | 12,700 and 10,900 |
| pmaster within 0.04 mV (about 0.1 % of the ring current) after a 1 µs supply ramp (µs) | 16.0 | 24.4 | 48.7 | 106 |

The supply and band figures come from `make noise-attempt-costs` (one ring
loaded as in the array, with bias_gen, its follower, window_comparator, clock
buffer and divider tap, at fine mid-code and vc at the middle tap, at 100
steps a ring cycle). The filtered bias gives the baseline's band frequencies
and supply to every printed digit (0.01 MHz and 1 µW). The start-up figures come from `make noise-attempt-startup`, a
transient of bias_gen with one ring cell at band 3, its output held low, and
the other outputs into diodes like their blocks' inputs. The ring cell as
merged already takes 16 µs, longer than the sequencer's 11.2 µs before the
band search. We have not looked for the cause.

In this attempt the four-fold masters and bank cost 0.28 mW a ring, or about
1.1 mW for the array, and move no band by more than 0.7 %. The filters
lengthen the start-up to about 49 µs, which is too slow for the sequencer's
preset as it stands.

## More ring current

On top of the quiet reference, the V-to-I (tails, pair, folding source and
summing diode), the band bank with its DAC copies and switches, the masters
and every stage device are copied three times over, and the degeneration is
three resistors in parallel. Every current ratio in the cell stays as it was,
so each band runs at three times the current. The larger devices carry more
of the fixed load (met3 line, buffer, divider tap), so every band runs 1.46
to 1.58 times faster, and 600 MHz falls in band 1.

The total fell to 22.4 ps. The rings' thermal noise fell by 2.3 dB, and the
jitter from the masters, the V-to-I and the bank by 2.9 to 5.7 dB. The
largest devices are now the starving NMOS of stages 4 and 2 (XN4s 9.9 ps,
XN2s 8.9 ps) and XMnm (9.0 ps). At the plan's highest pump step the stand-in
loop reaches 2.85 MHz and the total 20.5 ps.

The cost is large. The ring path takes about 1.6 mW more a ring at 600 MHz,
about 6.4 mW for the array, and the cell has three times the device area. The
lowest band now starts at 466 MHz, so the bands no longer reach 380 MHz at
typical and the bank's ratios would have to be set again. The bias takes 106
µs to settle.

## What the row would take

In the last attempt the rings give 14.0 ps, the ring's control path (V-to-I,
bank, masters and bias_gen) 15.7 ps, and the sources referred to vc
(followers, tap_mid, R1 and the pump) 7.8 ps. Most of the rings' noise lies
above the loop's bandwidth, so a wider loop barely helps them (12.8 ps at
2.85 MHz). For 12 ps in all, each of the first two would have to come near 7
ps, about 6 dB below the last attempt, and the vc sources near 5 ps.

- Rings. Another 6 dB by current alone means about twelve times the merged
  cell's ring current, which the 24 mW budget does not allow. Stages 2 and 4
  have to be changed instead, so that their starving NMOS (XN2s, XN4s) sit on
  virtual grounds with a smaller ISF.
- Control path. The masters and the V-to-I have to carry four times the last
  attempt's current again or run in strong inversion. The filter resistors
  inside the cell then need larger capacitors, and bias_gen's filter needs a
  start-up path that charges its capacitor apart from the OTA.
- vc sources. The tap_mid ladder's 2 pF lets its resistors' noise into the
  V-to-I's vmid input (4.8 ps), and the followers give 5.0 ps. A larger
  tap_mid capacitor and a quieter follower might bring both near 2 ps.
- Start-up. Every filter lengthens the bias's settling, and the sequencer's
  preset would have to wait for it.

These changes reach the ring cell, window_comparator, vc_follower and the
sequencer, and each moves operating points, so none is made here. With the
power budget, the three records show the row out of reach for this ring at
typical. On the merged cells the slow and fast corners give 58.8 ps each
against 50.6 ps at typical (note "Phase noise and jitter", section Results).

## Second cut

The attempts above were made on copies of the first cut. The second cut's
attempts are changes of `cells/ring_inner.spice`, each measured by the
model bench (`python3 benches/model/run.py --corner ...`, schematic) at the
corners where the row misses.

| Attempt | typical (ps) | slow (ps) | fast (ps) | Run |
|---|---|---|---|---|
| before, the first cut as landed | 33.4 | 24.1 | 36.9 | CI of 240b0c6 |
| 1. fine filter: the DAC and its fixed share reach fold through a gate line behind about 0.76 µs | 21.7 | 22.6 | 34.1 | CI of 000a815, landed |
| 2. the ring reference's gate line filtered: XMta, XMtb, XMrn, XMrnd and XMls take their gate from ib_ring through a res_high_po of l=20 (about 20 kΩ) against their own gates, about 40 pF | 20.4 (20.3 landed) | not run | 30.6 | outside CI on a copy of 0f9eeeb; landed in 8c3464b, typical from `python3 benches/model/run.py --corner typical --workers 2` on commit 2956681 |
| 3. attempt 2 with the degeneration XRdeg from l=10 to l=15, so that Kvco falls toward 300 MHz/V | 21.1 | 21.8 | 31.2 | outside CI on a copy of 4f3fb64, not landed |

In attempt 2 the line for bias_gen's ring path fell from 14.8 to 6.1 ps at
fast and from 5.8 to 1.9 ps at typical, and the V-to-I's line from 21.7 to
20.6 ps at fast. The loop's bandwidth, margin, cold start and relock
figures came out as before to their printed digit. It was landed later
(commit 8c3464b): the ring bench gave the same rows at typical, slow and
fast, the master current came within 1 % of its end value 8.33, 8.82 and
7.71 µs after the supply ramp at typical, slow and fast
(`benches/ring/settling.py --held`), inside the sequencer's 11.2 µs wait,
and the loop bench at typical locked with the same figures (static phase
error 36.84 ps, model agreement 9.00 %). What is left at fast is the V-to-I pair and its degeneration
(20.6 ps), the ring's mirrors (12.1 ps), its own thermal noise (13.7 ps) and
the band bank (9.1 ps). The V-to-I's share grows with Kvco, which is still
506 MHz/V at fast against the plan's 300 at typical (review case U8).

### Attempt 3, a larger degeneration

Attempt 3 keeps attempt 2's filtered gate line and makes the degeneration
half as long again, so that Kvco and with it the V-to-I's share fall. The change, against
`cells/ring_inner.spice` of 4f3fb64, with `cells/ring_end.spice` written
again by `python3 cells/make_ring_end.py` (`git apply --unidiff-zero`):

```diff
--- a/cells/ring_inner.spice
+++ b/cells/ring_inner.spice
@@ -22,0 +23,2 @@
+* gate line of the tails and reference legs, filtered
+XRrf ib_ring iref_f vss sky130_fd_pr__res_high_po_0p35 l=20
@@ -26,2 +28,2 @@
-XMta sa ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=1024 mult=1024 ad=0.29 as=0.29 pd=2.58 ps=2.58
-XMtb sb ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=1024 mult=1024 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XMta sa iref_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=1024 mult=1024 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XMtb sb iref_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=1024 mult=1024 ad=0.29 as=0.29 pd=2.58 ps=2.58
@@ -32 +34 @@
-XRdeg sa sb vss sky130_fd_pr__res_high_po_0p69 l=10
+XRdeg sa sb vss sky130_fd_pr__res_high_po_0p69 l=15
@@ -35 +37 @@
-XMrn pref ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XMrn pref iref_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
@@ -41 +43 @@
-XMrnd prefd ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XMrnd prefd iref_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
@@ -100 +102 @@
-XMls g ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58
+XMls g iref_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58
```

The model bench ran on a copy of the tree at 4f3fb64 with that change, under
`build/jitter3` (`python3 benches/model/run.py --corner fast --workers 1`,
then `--corner typical --workers 1`, then `--corner slow --workers 2`, each
with its own `--workdir`), schematic. The landed column is the same bench on
a copy of the tree at 4f3fb64 under `build/landed` (`--workers 2`). Its
bandwidths and margins equal those of CI of 000a815 to the printed digit,
and its jitter is within 0.1 ps of CI's. The band figures come from the
attempt script of the ring (`benches/attempts/ring_states.py --corner
typical`, one inner ring, fine 512, the ring bench's own transients) on the
copy and on the landed cells.

| Figure | landed cells of 4f3fb64 | attempt 3 |
|---|---|---|
| jitter at typical, slow, fast (ps) | 21.7, 22.7, 34.0 | 21.1, 21.8, 31.2 |
| Kvco at 600 MHz, typical, slow, fast (MHz/V) | 446.3, 330.4, 506.5 | 329.0, 245.2, 371.8 |
| pump trim at 400, 500, 600 MHz, typical | 2, 1, 1 | 5, 4, 4 |
| pump trim at 400, 500, 600 MHz, slow | 6, 5, 5 | 7, 7, 7 |
| pump trim at 400, 500, 600 MHz, fast | 0, 0, 0 | 3, 4, 2 |
| loop bandwidth at the middle tap, typical, slow, fast (MHz) | 1.862, 1.976, 1.947 | 1.871, 1.705, 1.806 |
| lowest bandwidth of the four cases, typical, slow, fast (MHz) | 1.606, 1.725, 1.691 | 1.684, 1.541, 1.636 |
| worst phase margin, typical, slow, fast (°) | 53.1, 49.1, 53.8 | 53.1, 51.7, 54.3 |
| band 0 at typical, tap_lo to tap_hi (MHz) | 287.19 to 386.98 | 302.12 to 375.33 |
| band 1 at typical (MHz) | 358.67 to 459.62 | 373.51 to 447.26 |
| overlap of bands 0 and 1 at typical (%, at least 10) | 28.4 | 2.5 |
| band 7 at typical (MHz) | 637.57 to 779.98 | 657.54 to 762.11 |

Kvco at 600 MHz falls to 329 MHz/V at typical, 0.74 of before and near the
plan's 300, but the jitter barely moves. At fast the V-to-I's line fell from
20.6 to 11.7 ps and the band bank's from 9.1 to 5.7 ps against attempt 2,
and the ring's masters rose from 12.1 to 23.3 ps (11.9 on the landed
cells). The noise bench took its ring in band 3 at fine 512 and vc_ring
1.066 V, against 1.103 V on the landed cells. We did not find why the
masters' line doubled. At typical the masters give 14.4 ps, the rings'
own thermal noise 10.1 ps and the V-to-I 8.3 ps. At slow the V-to-I leads with 15.5 ps
(13.9 on the landed cells, where the loop was wider), ahead of the rings'
thermal noise (8.6 ps), the masters (6.1 ps) and the band bank (5.7 ps).

The cost is in the bands and the trim. Each band covers less of the window
(band 0 from 1.35 to 1.24 at typical), so bands 0 and 1 overlap by only 2.5 %
against the row's 10 %, and the bank would have to be re-planned with closer
steps. The pump trim takes up the lost gain: at typical the 600 MHz mode
moves from code 1 to code 4 of 7, and at fast from the bottom code 0 to
codes 2 to 4. At slow every mode sits at the top code 7 (5 and 6 on the
landed cells), and the middle tap's bandwidth still falls from 1.976 to
1.705 MHz, with
the lowest of the four cases at 1.541 MHz against the row's 1.5. The slow
corner's spread is what limits a lower Kvco, unless the trim gains a fourth
bit. The relock and cold start came out within their rows (relock 2.35,
2.97 and 1.79 µs at typical, slow and fast), and the ramp downwards loses
lock as on the landed cell. Attempt 3 is not landed.
