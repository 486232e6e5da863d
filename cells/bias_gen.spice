* bias_gen: vdd-share current reference with start-up

.subckt bias_gen ib_pump ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4 ib_comp vdd vss

* beta multiplier for the OTA tail
XMB1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit side, long for a quiet tail copy
XMB2 vbx vbn vbs vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units against one sets the loop gain
XRB vbs vss vss sky130_fd_pr__res_high_po_0p35 l=30 $ about 30 kohm, sets about 3.5 uA
XMB3 vbx vbx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal mirror, long for output resistance
XMB4 vbn vbx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal mirror

* start-up
* The pull-up stays on for good, so we keep it long and weak; MS2 holds kick low once vbn is up.
XMS1 kick vss kmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, two in series for about 1 uA
XMS0 kmid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second half, the kit bins above l=8 fail at the slow corner
XMS2 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers MS1 several times once running
XMS3 vbx kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gate down from the zero state

* vdd share
XRD1 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=180 $ equal halves, about 5 uA
XRD2 vref vss vss sky130_fd_pr__res_high_po_0p35 l=180 $ equal halves
XCD vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds vref against kick from the OTA input

* OTA forcing vref across RSET
XMA1 vd1 vr vt vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair, modest area for offset against 0.9 V
XMA2 vg vref vt vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair
XMA3 vd1 vd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
XMA4 vg vd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
XMA5 vt vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the beta multiplier unit, about 3.5 uA

* master branch
* The output gates put about 8 pF on vg, which is the loop's dominant pole, so vg needs no
* capacitor of its own. They also tie vg to vdd, which keeps the mirrors quiet on supply steps.
XMM vr vg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ five 2 uA units, same as the outputs
XRSET vr vss vss sky130_fd_pr__res_high_po_0p69 l=190 $ 90 kohm, 0.9 V over it gives 10 uA

* outputs, 2 uA units
XMO0 ib_pump vg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 uA
XMO1 ib_ring1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMO2 ib_ring2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMO3 ib_ring3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMO4 ib_ring4 vg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMO5 ib_foll1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMO6 ib_foll2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMO7 ib_foll3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMO8 ib_foll4 vg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XMO9 ib_comp vg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA

* wire loads
CW1 vg vss 30f
CW2 vr vss 10f
CW3 vbn vss 5f
CW4 vbx vss 5f
.ends bias_gen
