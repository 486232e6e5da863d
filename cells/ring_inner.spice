* ring_inner: starved five-stage ring cell, last stage strapped

* one DAC unit's steering pair
.subckt ring_inner_steer code drain fold dump vdd vss wsw=0.42
* The fold switch takes the code pin itself and the dump switch its inverse,
* so the two change within one small inverter's delay. A unit drain left open
* or shared for that long moves by about a millivolt, because a unit carries
* only 78 nA, so no make-before-break shaping is needed.
XIp gdump code vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIn gdump code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSf fold code drain vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
XSd dump gdump drain vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
Cw1 gdump vss 1f
.ends ring_inner_steer

.subckt ring_inner vc_ring vmid ib_ring band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 fine_fast out tap vdd vss

* reference leg, 10 uA from bias_gen
* m scales a kit device and mult only its mismatch, so multiples carry both
* 128 DAC units in parallel, so one unit mirrors the 78 nA fine step
XMref ib_ring ib_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference gate line, filtered
* About 20 kohm against the 40 pF of the gates below, so the reference's own
* noise above some 200 kHz stops here. XMref stays the diode on ib_ring.
XRrf ib_ring iref_f vss sky130_fd_pr__res_high_po_0p35 l=20

* V-to-I against the middle tap
* split tails of 8 x Iref, so the pair stays linear over the outer window
XMta sa iref_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=1024 mult=1024 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtb sb iref_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=1024 mult=1024 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide pair, so 2/gm stays small against the degeneration
XMa vdd vc_ring sa vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=2 mult=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMb fold vmid sb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=2 mult=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
* degeneration sets Kvco from a res_high_po ratio with bias_gen
XRdeg sa sb vss sky130_fd_pr__res_high_po_0p69 l=10

* PMOS reference for the folding source
XMrn pref iref_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference of the DAC, a copy of the one above
* The DAC units hang on their own gate line, so what their switching couples
* into it never reaches the folding source.
XMrnd prefd iref_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrpd prefd prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding source, the tail's 1024 units
XMfold fold pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=1024 mult=1024 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed share of 420 units, with the DAC through the fine mirrors
* The ring frequency goes as the 0.45 power of its current, so the fixed
* share is held to 420 units for at least 21 % of fine range each side of
* mid-code (1024 units of DAC on top of it). The dump follower's replica
* diode brings 32 of those units into fine, so this source gives the rest.
* The share keeps the fine node in the range fold had, so the DAC's steps
* stay as smooth against the code as they were.
XMfx fine pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=388 mult=388 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fine DAC, seven binary bits and seven equal segments of 128 units
* PMOS units with NMOS switches, because the fine node sits near 0.7 V
* Every unit is steered between fine and the dump node, which is held at
* fine's voltage, so no unit drain swings when its code changes.
XMf0 df0 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSf0 fine0 df0 fine dump vdd vss ring_inner_steer wsw=0.42
XMf1 df1 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSf1 fine1 df1 fine dump vdd vss ring_inner_steer wsw=0.42
XMf2 df2 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSf2 fine2 df2 fine dump vdd vss ring_inner_steer wsw=0.42
XMf3 df3 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSf3 fine3 df3 fine dump vdd vss ring_inner_steer wsw=0.42
XMf4 df4 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSf4 fine4 df4 fine dump vdd vss ring_inner_steer wsw=0.84
XMf5 df5 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSf5 fine5 df5 fine dump vdd vss ring_inner_steer wsw=0.84
XMf6 df6 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=64 mult=64 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSf6 fine6 df6 fine dump vdd vss ring_inner_steer wsw=1.68
XMs1 ds1 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSs1 seg1 ds1 fine dump vdd vss ring_inner_steer wsw=3.36
XMs2 ds2 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSs2 seg2 ds2 fine dump vdd vss ring_inner_steer wsw=3.36
XMs3 ds3 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSs3 seg3 ds3 fine dump vdd vss ring_inner_steer wsw=3.36
XMs4 ds4 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSs4 seg4 ds4 fine dump vdd vss ring_inner_steer wsw=3.36
XMs5 ds5 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSs5 seg5 ds5 fine dump vdd vss ring_inner_steer wsw=3.36
XMs6 ds6 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSs6 seg6 ds6 fine dump vdd vss ring_inner_steer wsw=3.36
XMs7 ds7 prefd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSs7 seg7 ds7 fine dump vdd vss ring_inner_steer wsw=3.36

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
XMls g iref_f vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=48 mult=48 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XCc carries y to M2's gate past the shift resistor, and XCy sets the
* dominant pole: a peaking of 1.18 at most with every unit on dump (Q about 1.03).
XCc y g sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCy y vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* follower gate, fine plus the Vgs of a replica of M1
* its 32 units of bias reach fold through the fine mirrors, and XMfx gives 32 fewer
XMr vin pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1r vin vin fine vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fine current into fold, filtered
* The fine current is static in lock, so its last gate line sits behind XRff
* and XCff. The filter carries no DC, so the fine step is what it was.
* Band changes copy fold, after the filter, so they land at once.
XMfd fine fine vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfo fpd fine vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfp fpd fpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=64 mult=64 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 120 kohm against XCff and the 6 pF of XMfq's gates, about 0.8 us
XRff fpd fgate vss sky130_fd_pr__res_high_po_0p35 l=120
XCff fgate vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMfq fold fgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 m=64 mult=64 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fine_fast high shorts XRff, so a new operating point or band lands at once
* Low threshold, because both ends sit near 0.9 V, where a standard PMOS or
* NMOS switch barely conducts at the slow corner.
XFs fgate fine_fast fpd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing diode, V-to-I, fixed share and the filtered fine current
* 12 bank units, so the top band still reaches 620 MHz at the slow corner
XMsum fold fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band bank, 2 units always on plus 1, 2 and 4 switched
* the ring frequency goes about as the square root of its current, so
* bands step from 1.22 apart at the bottom to 1.06 at the top
XMbase pmaster fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb0 db0 fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSb0 pmaster band0 db0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb1 db1 fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSb1 pmaster band1 db1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2 db2 fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSb2 pmaster band2 db2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* band 0 lift, a sixth of a unit on at band 0 only
* Band 0 to band 1 is the bank's largest step, and the ring's frequency rises
* faster than its current down there, so without it the two bands barely
* overlap over the inner window. Long rather than narrow, to copy fold alike.
XMz dz fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSz pmaster nz dz vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* band code zero, a NOR of the three band pins
XNzp1 nz1 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNzp2 nz2 band1 nz1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNzp3 nz band2 nz2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNzn1 nz band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNzn2 nz band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNzn3 nz band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ring masters, five times a starving device in area at its W/L
XMpm pmaster pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=44.7 l=1.12 ad=13 as=13 pd=90 ps=90
XMpn nmaster pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=44.7 l=1.12 ad=13 as=13 pd=90 ps=90
XMnm nmaster nmaster vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=2.24 ad=6.5 as=6.5 pd=45 ps=45

* stages 1 to 4, starved unit inverters
* starving devices of 10 um2 at twice minimum length or more, for flicker
XP1s vp1 pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XP1 n1 out vp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 n1 out vn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1s vn1 nmaster vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XP2s vp2 pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XP2 n2 n1 vp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 n2 n1 vn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2s vn2 nmaster vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XP3s vp3 pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XP3 tap n2 vp3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3 tap n2 vn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3s vn3 nmaster vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XP4s vp4 pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XP4 n4 tap vp4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 n4 tap vn4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4s vn4 nmaster vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* last stage, two unit inverters sized for half a met3 line each
XP5as vp5a pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=4 mult=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XP5a out n4 vp5a vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XN5a out n4 vn5a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN5as vn5a nmaster vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XP5bs vp5b pmaster vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=4 mult=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XP5b out_b n4 vp5b vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XN5b out_b n4 vn5b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN5bs vn5b nmaster vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* strap between the two last-stage outputs
Rstrap out_b out 0.5

* wire loads
Cw1 n1 vss 2f
Cw2 n2 vss 2f
Cw3 tap vss 3f
Cw4 n4 vss 4f
Cw5 out vss 6f
Cw5b out_b vss 2f
Cwb pmaster vss 20f
Cwn nmaster vss 20f
Cwd dump vss 10f
Cwp prefd vss 10f
Cwf fine vss 10f
Cwg fgate vss 5f
.ends ring_inner
