* vc_preset: three transmission gates from the ladder taps to vc

* one gate with its own complement
* Both devices are low-threshold. With standard ones at ss, -40 C and 1.71 V neither is above
* threshold at tap_lo, and the preset from 0.78 vdd was still 9 mV off after 20 us.
.subckt vc_preset_gate tap vc sel vdd vss
XIP selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives only the PMOS gate
XIN selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
XMN tap sel vc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, weak near 0.7 vdd, the PMOS carries the top
XMP tap selb vc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, shortest of its kind, small against the ladder and R1
CW1 selb vss 2f
.ends vc_preset_gate

.subckt vc_preset vc tap_lo tap_mid tap_hi sel_lo sel_mid sel_hi vdd vss
X0 tap_lo vc sel_lo vdd vss vc_preset_gate
X1 tap_mid vc sel_mid vdd vss vc_preset_gate
X2 tap_hi vc sel_hi vdd vss vc_preset_gate
CW1 vc vss 5f
.ends vc_preset
