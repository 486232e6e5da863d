* window_comparator: vdd ladder and five hysteretic comparators

* one threshold: win high when vc is above tap
.subckt window_comparator_stage vc tap bias win vdd vss
XMT tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, one fifth of ib_comp
XM1 dm vc tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small gate for a light vc node, about 4 mV offset sigma
XM2 out tap tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to M1
XM3 dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold, so the pair keeps its drain room at 0.78 vdd at ss and -40 C
XM4 out dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to M3

* hysteresis
* While win is high, MH adds a small share of the mirror current to out, which moves
* the falling trip point below the tap by about 10 mV. Its length is set from the bench
* (6 to 15 mV over corners and crossings), not from its drawn ratio to M3.
XMH hyst dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.85 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same kind as M3, narrowest the kit allows
XMS out drive hyst vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, on while drive is low

* gain stage and output
XMP drive out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same kind as M3, so its trip level on out matches the mirror and the trip sits on the tap
XMN drive bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA sink
XIP win drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output inverter into a synchroniser flop
XIN win drive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output inverter
CW1 out vss 2f
CW2 drive vss 2f
CW3 win vss 3f
.ends window_comparator_stage

.subckt window_comparator vc ib_comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vdd vss

* bias in
XMB ib_comp ib_comp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five units of the stage tail

* ladder, 120 kohm for 15 uA
* Segment lengths take out the fixed head resistance of each res_high_po piece.
XR0 tap0 vss vss sky130_fd_pr__res_high_po_0p69 l=126.08 $ 0.50 of the ladder
XR1 tap_lo tap0 vss sky130_fd_pr__res_high_po_0p69 l=14.15 $ 0.06
XR2 tap_mid tap_lo vss sky130_fd_pr__res_high_po_0p69 l=19.24 $ 0.08
XR3 tap_hi tap_mid vss sky130_fd_pr__res_high_po_0p69 l=19.24 $ 0.08
XR4 tap4 tap_hi vss sky130_fd_pr__res_high_po_0p69 l=14.15 $ 0.06
XR5 vdd tap4 vss sky130_fd_pr__res_high_po_0p69 l=54.9 $ 0.22

* tap decoupling
XC0 tap0 vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF
XC1 tap_lo vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
XC2 tap_mid vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, this tap is the rings' reference
XC3 tap_hi vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
XC4 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF

* comparators
X0 vc tap0 ib_comp win0 vdd vss window_comparator_stage
X1 vc tap_lo ib_comp win1 vdd vss window_comparator_stage
X2 vc tap_mid ib_comp win2 vdd vss window_comparator_stage
X3 vc tap_hi ib_comp win3 vdd vss window_comparator_stage
X4 vc tap4 ib_comp win4 vdd vss window_comparator_stage

* wire loads
CW1 vc vss 10f
CW2 ib_comp vss 10f
.ends window_comparator
