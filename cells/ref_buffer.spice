* ref_buffer: ref_clk input buffer, delay matched to the feedback path

.subckt ref_buffer ref_clk ref vdd vss

* input stage
XM1 a ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input load on the 1 kohm source
XM2 a ref_clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small input load on the 1 kohm source

* delay stages
XM3 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.535 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ length trimmed to the feedback path at typical
XM4 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.535 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ length trimmed to the feedback path at typical
XM5 c b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.535 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ length trimmed to the feedback path at typical
XM6 c b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.535 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ length trimmed to the feedback path at typical

* output stage
XM7 ref c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 fF PFD input with a 40 ps edge
XM8 ref c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF PFD input with a 40 ps edge

* wire loads
C1 a vss 1f
C2 b vss 1f
C3 c vss 1f
C4 ref vss 2f

.ends ref_buffer
