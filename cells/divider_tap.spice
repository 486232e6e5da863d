* divider_tap: tap inverter on ring stage 3
.subckt divider_tap in out vdd vss
* small, so stage 3 of every ring sees the same light load
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cw out vss 2f
.ends divider_tap
