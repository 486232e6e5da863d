# Third cut of the ring cell drafted, not re-closed

We drafted the ring cell's third cut in one sitting, and it did not land. The
draft fixes the stage (review cases V2 and W2), splits the ring current into a
filtered static share and a tuning share (V1, W3, W5), filters the middle tap
for the pair (V4) and puts both last-stage drains on `out` (V3). On the ring
bench it meets ring_drift at every corner and gives every band row at the
fast-hot crossing, but the bench cannot read its fine step, the top band with
every wire estimate tripled stays short of 620 MHz, and the loop, array, model
and noise benches were never run on it. The landed cell is still the second
cut, so every figure of the README and the pending list is the second cut's.

## The draft

**Stage.** Each side's starving devices sit at the rail and never stop. A
switch passes their current to the output, and while the switch is off a
keeper dumps it to the other rail (an NMOS keeper on the P side, a PMOS keeper
on the N side, both gated by the stage input). The starving drain therefore
stays near the output's starting rail, nothing shares charge with the output,
and every edge is limited by the starving current from its start. The price is
the idle side's current, which flows all the time. Stages carry 1, 1, 2 and 3
units, and the last stage two inverters of three units each, so the stage
delays of a prototype came out within a factor of two of each other. The
P starving devices and P masters are low-threshold, because the kit's standard
PMOS needs about 1.35 V of gate drive for 70 µA in 7/0.5.

**Current.** Every starving device is split into a static share (7/0.5 P,
3.5/1 N a unit) and a tuning share (3/0.5 P, 1.5/1 N). The static masters, at
half a unit, feed gate lines behind about 190 kΩ and 5 pF (about 1 µs, R(gm/Id)²
near 4 MΩ/V² at the starving devices' gm/Id of 4.6 to 4.9), shorted by
fine_fast through low-threshold switches and charged at start-up through two
low-threshold diodes each. The P line's capacitor returns to the ring's vdd and
the N line's to vss. The reference, the DAC and the band bank reach the ring
only through these lines. The tuning pair (low-threshold NMOS 10/0.5) compares
vc_ring with tap_mid behind about 570 kΩ and 7 pF (4 µs). Its split tails come
from a diode of their own fed from the filtered P line, so they keep their
drain room, and it drives the P tuning master straight, whose copy makes the N
tuning master. The degeneration is the same mix of res_high_po and
res_xhigh_po as the ring branch of bias_gen, so its gain tracks the ring
current over temperature. band2 switches half of the fine diode off (doubling
the bank's copy) and a second degeneration in, so the upper four bands are the
lower four scaled. The fixed share is 560 units, because the ring's frequency
now goes nearly as its current and one DAC unit at code 0 must stay under
0.2 %.

**Reference.** bias_gen gets a ring branch, the same OTA forcing vref across
31.5 kΩ of res_high_po and 58.5 kΩ of res_xhigh_po (0.05 %/K and -0.15 %/K), so
the ring current rises by about 14 % from -40 to 125 °C.

## Forced masters (W2)

A prototype ring of the steered stage, with its masters forced by ideal
currents (prototype sizes: P 10/1, N 5/2, switches 2/0.15 and 1/0.15, stages 1,
1, 1, 2 and 6 units, 100 µA a unit, loaded as in the ring bench), ran at:

| point | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| tt, 1.8 V | 481.9 MHz | 457.5 MHz | 423.4 MHz |
| ss, 1.71 V | 434.1 MHz | | 388.7 MHz |
| ff, 1.89 V | 505.2 MHz | | 441.4 MHz |

At a fixed current this stage runs 1.14 times faster at -40 °C than at 125 °C,
the opposite way to the second cut's half-starved stage, and moves by only
1.3 % between 1.71 and 1.89 V (451.1, 457.5 and 457.7 MHz at tt). Its current
law is therefore a current rising by about 14 % with heat, with no threshold
term. The frequency went as I^0.84 to I^1.03 from 25 to 100 µA a unit and as
I^0.5 above about 140 µA, where the P switch (source at the starving drain)
runs short of gate drive.

## Ring bench on the draft

Schematic, `benches/ring/run.py` of commit d91c63f on the draft cell, 100 steps
a ring cycle:

| Figure | typical | slow | fast | ss, 1.71 V, -40 °C | ff, 1.89 V, 125 °C |
|---|---|---|---|---|---|
| band_low_mhz | 274.03 | 229.97 | 337.00 | no figure | 351.37 |
| band_high_mhz | 840.11 | 625.39 | 1120.73 | no figure | 949.86 |
| band_overlap_pct | 29.14 | 20.42 | 35.65 | no figure | 19.98 |
| drift_ratio | 1.0323 | 1.0264 | 1.0405 | not run | not run |
| fine_step_pct | no figure | no figure | no figure | no figure | no figure |
| band_high_mhz, every wire estimate tripled | | 517.74 | | | |

The confirming pair at band 0 and code 0 reads 0.164 % at typical and slow and
0.176 % at fast. With the band2 bank at 1.93 instead of 2 the slow-cold crossing
gave band_low 207.03, band_high 625.78 and overlap 49.43, and slow band_high
618.80.

## Cause of what is still missing

- **Fine step.** The bench fits each band's current against the reference
  band's by a cubic and stops when the fit misses by more than 2e-4; the draft
  misses by 0.9e-3 to 1.9e-3. With stage 1's output held low for the operating
  point, the P switch needs a source voltage of 1.12 to 1.33 V to pass 35 to 90
  µA, which eats the P starving device's drain room, so the static copy falls
  from 1.89 to 1.77 times its master over the codes of band 3. The same bend
  limits the top bands in the transient.
- **Slow-cold.** One conversion state at ss, 1.71 V, -40 °C does not rise with
  current, so the bench stops there.
- **Tripled wire loads.** The draft's stage nodes carry about 25 fF, of which
  the wire estimates are 6 to 8 fF, so tripling them costs 17 % at the top band
  (625.4 to 517.7 MHz at slow).
- **Kvco across bands.** A degenerated pair's gain is set by its resistor, so
  the draft's Kvco is closer to constant in MHz/V than in Kvco/f: 406 MHz/V at
  band 0 and 285 MHz/V at band 7 at typical before the upper bands got their
  second degeneration. The trim would then have to cover more than today.

## Fix

Not made. The next cut starts from this netlist. The P switch needs more gate
drive without more gate load (a stage whose P switch sources from vdd, or a
lower starving overdrive), and the fine-step fit must see a current that is
smooth to 2e-4 of itself. Then the loop, array, model and noise benches must be
run on it, the trim table refitted, and every row re-closed.

## The draft netlist

The ring_inner subcircuit as drafted, without the DAC's fourteen unit and
steering lines and their drain loads, which are the landed cell's unchanged, and
bias_gen's ring branch. ring_end is the same with the second last-stage
inverter's two switch drains on out_b and a 2 fF load there.

```
.subckt ring_inner vc_ring vmid ib_ring band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 fine_fast out tap vdd vss

* reference leg, 10 uA from bias_gen
* m scales a kit device and mult only its mismatch, so multiples carry both
* 128 DAC units in parallel, so one unit mirrors the 78 nA fine step
XMref ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS reference of the fixed share and the dump follower
XMrn pref ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference of the DAC, a copy of the one above
* The DAC units hang on their own gate line, so what their switching couples
* into it never reaches the fixed share.
XMrnd prefd ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrpd prefd prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed share, 560 units with the dump follower's replica
* 528 here and 32 through XM1r. The ring's frequency now goes nearly as its
* current, so one unit at code 0 must stay under 0.2 % of the total.
XMfx fine pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=528 mult=528 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fine DAC, seven binary bits and seven equal segments of 128 units
* PMOS units with NMOS switches, because the fine node sits near 0.7 V
* Every unit is steered between fine and the dump node, which is held at
* fine's voltage, so no unit drain swings when its code changes.

* dump node, a flipped voltage follower
* M1 runs at four times the replica's current in four times its width, so

* dump node, a flipped voltage follower
* M1 runs at four times the replica's current in four times its width, so
* dump sits at fine's voltage whatever current the off units steer into it.
* 128 units for M1 and 48 for the level shift
XMy y pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=176 mult=176 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low threshold, so the replica's gate stays clear of vdd with fine at 0.9 V
XM1 y vin dump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* short and wide, so its gate moves little from 10 to 90 uA
XM2 dump g vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=5 mult=5 ad=2.9 as=2.9 pd=20.6 ps=20.6
* level shift of about 0.75 V, so M1 keeps its drain room with fine at the top
XRls y g vss sky130_fd_pr__res_high_po_0p35 l=200
XMls g ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XCc carries y to M2's gate past the shift resistor, and XCy sets the
* dominant pole: a peaking of 1.18 at most with every unit on dump (Q about 1.03).
XCc y g sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCy y vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* follower gate, fine plus the Vgs of a replica of M1
* its 32 units of bias flow into fine, and XMfx gives 32 fewer
XMr vin pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1r vin vin fine vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58


* fine diode, 84 uA at mid-code, in two parts
* band2 switches XMfe off, so the bank above copies fine twice as
* strongly. The upper four bands are the lower four scaled, and every step
* stays near 1.18, where a binary bank's top steps would shrink to 1.09.
XMfd fine fine vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=62 mult=62 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfe dfe fine vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=62 mult=62 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSfe fine b2n dfe vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIb2p b2n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIb2n b2n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* band bank into the static P master, in units of fine's own devices
* 33 units always on and 6 and 13 switched, 1.18 apart
XMbase psm fine vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=33 mult=33 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb0 db0 fine vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb0 psm band0 db0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1 db1 fine vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=13 mult=13 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSb1 psm band1 db1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* static masters, one starving unit each, of the starving devices' type and length
XMps psm psm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMpn nsm psm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMns nsm nsm vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=1 ad=0.51 as=0.51 pd=4.08 ps=4.08

* static gate lines, about 1 us
* Every current above this point, the reference, DAC and band bank included,
* reaches the ring through these two lines. R(gm/Id)^2 stays near 4 Mohm/V^2
* at the starving devices' gm/Id of about 4.6, and each capacitor returns to
* the rail of the devices it biases.
XRps psm ps vss sky130_fd_pr__res_high_po_0p35 l=200
XCps ps vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XRns nsm ns vss sky130_fd_pr__res_high_po_0p35 l=200
XCns ns vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* fine_fast shorts both resistors at a point load or band step, leaving the
* masters' 1/gm against the lines, about 13 ns. Low threshold, because both
* ends sit near 0.9 V.
XFps psm fine_fast ps vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFns nsm fine_fast ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* start-up charge path, off once a line is within a threshold of its master
XDps1 psm psm ps vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDps2 ps ps psm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDns1 nsm nsm ns vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDns2 ns ns nsm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* middle tap, filtered for the pair, about 4 us
* The comparators keep the raw tap. Supply ripple on tap_mid near the loop
* bandwidth would otherwise reach every ring's frequency unsuppressed.
XRmid vmid vmid_f vss sky130_fd_pr__res_xhigh_po_0p35 l=100
XCmid vmid_f vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* tuning pair against the filtered middle tap
* tail current, a copy of the static current after its filter
* A diode of its own at low overdrive, so the tails keep their drain room
* below the pair at the bottom of the window and the top codes. The tuning
* share then follows the static current through every band and code.
XMpx tx ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08
XMtx tx tx vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMta sa tx vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
XMtb sb tx vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=1 ad=1.86 as=1.86 pd=13.38 ps=13.38
* low threshold and wide, so the tails keep their drain room at the bottom of the window
XMa pt vc_ring sa vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMb vdd vmid_f sb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
* degeneration of the same two materials as bias_gen's ring resistor, so the
* pair's gain follows its tail over temperature; gm R about 4
XRdh sa sd vss sky130_fd_pr__res_high_po_0p69 l=8
XRdx sd sb vss sky130_fd_pr__res_xhigh_po_0p69 l=2.3
* a second degeneration for the upper four bands, so their tuning spans
* keep up with their static current
XRuh sa su vss sky130_fd_pr__res_high_po_0p69 l=8
XRux su sw vss sky130_fd_pr__res_xhigh_po_0p69 l=2.3
XSu sw band2 sb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tuning masters, one starving unit each, straight from the pair
XMpt pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpu nt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMnt nt nt vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.22 as=0.22 pd=2.08 ps=2.08

* ring stages
* Each side's starving devices (static s, tuning t) sit at the rail and never
* stop: the switch w passes their current to the output, and while it is off
* the keeper k dumps it to the other rail. The starving drain so stays near
* the output's starting rail, and every edge is limited by the starving
* current from its start. Stages carry units in proportion to their load.
* stage 1
XP1s vp1 ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XP1t vp1 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1w n1 out vp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1k vp1 out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN1k vn1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1w n1 out vn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1t vn1 nt vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1s vn1 ns vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* stage 2
XP2s vp2 ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XP2t vp2 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2w n2 n1 vp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2k vp2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2k vn2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2w n2 n1 vn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2t vn2 nt vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN2s vn2 ns vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* stage 3, 2 units
XP3s vp3 ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 m=2 mult=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XP3t vp3 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP3w tap n2 vp3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3k vp3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3k vn3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3w tap n2 vn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3t vn3 nt vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3s vn3 ns vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 m=2 mult=2 ad=1.015 as=1.015 pd=7.58 ps=7.58

* stage 4, 3 units
XP4s vp4 ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 m=3 mult=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XP4t vp4 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP4w n4 tap vp4 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP4k vp4 tap vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN4k vn4 tap vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN4w n4 tap vn4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN4t vn4 nt vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 m=3 mult=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN4s vn4 ns vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 m=3 mult=3 ad=1.015 as=1.015 pd=7.58 ps=7.58

* last stage, unit inverter a
XP5as vp5a ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 m=3 mult=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XP5at vp5a pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP5aw out n4 vp5a vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP5ak vp5a n4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN5ak vn5a n4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN5aw out n4 vn5a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN5at vn5a nt vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 m=3 mult=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN5as vn5a ns vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 m=3 mult=3 ad=1.015 as=1.015 pd=7.58 ps=7.58

* last stage, unit inverter b
XP5bs vp5b ps vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 m=3 mult=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XP5bt vp5b pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP5bw out n4 vp5b vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP5bk vp5b n4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN5bk vn5b n4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN5bw out n4 vn5b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN5bt vn5b nt vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 m=3 mult=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN5bs vn5b ns vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 m=3 mult=3 ad=1.015 as=1.015 pd=7.58 ps=7.58


* wire loads
Cw_n1 n1 vss 2f
Cw_n2 n2 vss 2f
Cw_tap tap vss 3f
Cw_n4 n4 vss 4f
Cw_out out vss 6f
Cw_vp1 vp1 vss 2f
Cw_vn1 vn1 vss 2f
Cw_vp2 vp2 vss 2f
Cw_vn2 vn2 vss 2f
Cw_vp3 vp3 vss 3f
Cw_vn3 vn3 vss 3f
Cw_vp4 vp4 vss 4f
Cw_vn4 vn4 vss 4f
Cw_vp5a vp5a vss 4f
Cw_vn5a vn5a vss 4f
Cw_vp5b vp5b vss 4f
Cw_vn5b vn5b vss 4f
Cw_ps ps vss 20f
Cw_ns ns vss 20f
Cw_pt pt vss 20f
Cw_nt nt vss 20f
Cw_psm psm vss 10f
Cw_nsm nsm vss 5f
Cw_sa sa vss 3f
Cw_tx tx vss 3f
Cw_sb sb vss 3f
Cw_sd sd vss 1f
Cw_su su vss 1f
Cw_sw sw vss 1f
Cw_vmid_f vmid_f vss 3f
Cw_db0 db0 vss 1f
Cw_db1 db1 vss 1f
Cw_b2n b2n vss 1f
Cw_fine fine vss 10f
Cw_dump dump vss 10f
Cw_pref pref vss 10f
Cw_prefd prefd vss 10f
Cw_y y vss 3f
Cw_g g vss 3f
Cw_vin vin vss 2f
.ends ring_inner
```

```
* ring branch, the same OTA forcing vref across its own resistor
* The steered ring at a fixed current runs about 1.14 times faster at -40 C
* than at 125 C, so its current must rise with heat by as much. res_xhigh_po
* falls by about 0.15 %/K and res_high_po rises by 0.05 %/K; about 65 % of
* the resistance in res_xhigh_po gives the ring's law.
XMA1r vd1r vrr vtr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair, as the pump branch
XMA2r vgr vref vtr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair
XMA3r vd1r vd1r vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
XMA4r vgr vd1r vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
XMA5r vtr vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, about 3.5 uA
XMMr vrr vgr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ five 2 uA units, as the ring outputs
XRRh vrr vrx vss sky130_fd_pr__res_high_po_0p69 l=67 $ about 31.5 kohm
XRRx vrx vss vss sky130_fd_pr__res_xhigh_po_0p69 l=20 $ about 58.5 kohm, 90 kohm in all

* ring outputs, 2 uA units, on the ring branch
XMO1 ib_ring1 vgr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMO2 ib_ring2 vgr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMO3 ib_ring3 vgr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMO4 ib_ring4 vgr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
```
