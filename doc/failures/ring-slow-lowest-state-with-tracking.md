# Lowest ring state stops oscillating at the slow corner with the tracking reference

With bias_gen's threshold-following ring reference, ib_ring at ss, 1.71 V and
125 °C is 5.55 µA, against 8.0 µA from the landed vdd-share reference. The
ring bench's lowest state (band 0, fine 0, 0.60 of vdd) then oscillates
between 0.89 and 1.59 V and never crosses mid-supply, so the bench stops
with "tran_b0_60_f0: ring does not oscillate (1 rising edges)" and prints
no row figures at slow (`python3 benches/ring/run.py --corner slow`,
schematic). This is the failure of the note "Ring output stops short of
ground at its lowest currents when hot", which the landed cell showed only
at the fast crossings; the tracking reference brings the slow corner's
lowest current down to where it happens.

Raising every ring current to keep that state swinging would lift band_low
at the fast corner (367.9 MHz now, against 380). Giving the N masters their
slaves' length (XMnm as a copy of XN1s) made the state oscillate, but not
settle within 40 ns, and moved band 0 at typical from 283 to 378 MHz at
tap_lo with a swing of 0.39 to 1.63 V, so it was not kept.

Not fixed, and the reference is not in the landed bias_gen: the rings
still take the vdd-share reference, so every locked row keeps its figures.
The cure is the stage itself: a stage that swings rail to rail
down to the lowest current at hot corners (see "Equal starving currents let
the ring run in a small-swing mode").

## The reference as it was tried

MR2 held the gate-source voltage of MR1 (W/L of 800, 2 µA, about 0.2 V below
its threshold) across RR, and a PMOS mirror copied MR2's current into MR1's
drain. The four ring outputs hung on that mirror's gate line behind an RC,
with two low-threshold diodes across the resistor as the start-up charge
path. Operating points of bias_gen alone into the ring's receiving diode
(schematic, corner's process, supply and passives, temperature moved):

| ib_ring1 (µA) | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| typical (tt, 1.8 V) | 12.50 | 9.90 | 5.79 |
| slow (ss, 1.71 V) | 10.95 | 9.28 | 5.55 |
| fast (ff, 1.89 V) | 13.81 | 10.89 | 6.25 |

From a 1 µs supply ramp, bias_gen alone, ib_ring1 came within 0.1 % of its
final value after 6.43 µs at typical, 8.96 µs at slow, 8.26 µs at
slow-cold, 8.09 µs at fast and 4.85 µs at fast-hot. The netlist, kept here
so that the next cut starts from it (the four outputs are alike, and a 3 pF
MIM capacitor on vg stood in for the ring outputs' gates there):

```
* ring reference, V_GS of a weak-inversion device over res_high_po
* The ring's delay goes as C(V_T + V_ov)/I, so its current must fall as V_T
* falls. MR1 sits about 0.2 V below threshold, where its V_GS falls faster
* with heat than in strong inversion, and MR2 holds that V_GS across RR.
XMR1 rd1 rg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=80 mult=80 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ W/L of 800 at 2 uA, about 0.2 V below threshold
XMR2 rd2 rd1 rg vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower, forces MR1's V_GS on RR
XRR rg vss vss sky130_fd_pr__res_high_po_0p35 l=195 $ about 195 kohm, 0.39 V gives 2 uA
XMR3 rd2 rd2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA unit, as the outputs
XMR4 rd1 rd2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies MR2's current into MR1
XCR rd1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole of the loop

* ring reference start-up
XMK1 rkick vss rkmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, as the OTA's start-up
XMK0 rkmid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second half
XMK2 rkick rsense vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 times the sense diode, so the kick holds until two thirds of the pull-up current
XMK3 rd2 rkick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gate down from the zero state
XMK4 rsense rd2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA copy for the sense diode
XMK5 rsense rsense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense diode

* ring gate line, filtered
* The reference's noise reaches all four rings alike, so the outputs' gates
* sit behind RF and CF. At start-up CF is pulled down through MF1 until it
* comes within a threshold of rd2, and RF does the rest. A 5 pF CF left
* ib_ring 11.2 us from settled at ss and -40 C, so CF is 2.5 pF.
XRF rd2 rgf vss sky130_fd_pr__res_high_po_0p35 l=100 $ about 100 kohm
XCF rgf vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF, with the output gates 0.55 us with RF
XMF1 rd2 rd2 rgf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charge path, off once settled
XMF2 rgf rgf rd2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the same, for a step the other way
XMO1 ib_ring1 rgf vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA at 27 C
```

## Three attempts on ring_drift

The project row `ring_drift` holds the band nearest 600 MHz to a factor of
1.15 from -40 to 125 °C at fixed codes. The landed cell gives 1.449 at
slow (ring bench, schematic). Each attempt below is a change of the cells,
measured with the ring bench's drift runs (100 steps a ring cycle):

1. The reference above, W/L of 800: 1.147 at typical, 1.119 at slow and
   1.161 at fast, but the slow corner's lowest state stops (this note).
2. The same with W/L of 1000: 1.124 at typical and 1.201 at fast. The ring
   runs faster hot at typical and slower hot at fast, so no one slope of
   the reference meets 1.15 at both.
3. The reference with masters of the starving devices' length and equal P
   and N starving currents: the ring runs in a small-swing mode whose
   frequency barely follows the current (failure note "Equal starving
   currents let the ring run in a small-swing mode").

The row stays on the pending list with the landed cell's figures until a
stage that swings rail to rail at its lowest current lets the reference in.
