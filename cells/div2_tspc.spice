* div2_tspc: TSPC divide-by-2 with output buffer

.subckt div2_tspc clk out vdd vss

* stage 1, transparent while clk is low
XM1 s1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, twice the n width
XM2 x clk s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, twice the n width
XM3 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only discharges x, small load on qb

* stage 2, precharged while clk is low
XM4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half of 1 ns at slow
XM5 y x s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate keeps the clk-to-out short
XM6 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate keeps the clk-to-out short

* stage 3, holds qb while clk is low
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ rise of qb near its fall
XM8 qb clk s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, about 5 fF on qb
XM9 s3 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, about 5 fF on qb

* output buffer
XM10 ob qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the dynamic node qb
XM11 ob qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the dynamic node qb
XM12 out ob vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the div456 clock net, about 30 fF
XM13 out ob vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the div456 clock net, about 30 fF

* wire loads
C1 x vss 0.5f
C2 y vss 0.5f
C3 qb vss 1f
C4 ob vss 1f
C5 out vss 3f
C6 clk vss 1f

.ends div2_tspc
