* vc_follower: unity-gain OTA buffer and ring-side RC filter

.subckt vc_follower vc vc_ring ib_foll vdd vss

* bias in
XMB ib_foll ib_foll vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ receives 10 uA, wide for a low tail drop
XMT tail ib_foll vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:2 tail for 40 MHz at slow, under 0.2 V drop at the slow low end

* input pair and mirror load
* vc drives the diode side, so its gate sees a steady drain and a tail that follows it.
* The PMOS threshold of the kit near 1.1 V at -40 C leaves M1 little drain room at 0.78 vdd,
* so we keep the pair body at vss, whose body effect lowers the tail there.
XM1 dm vc tail vss sky130_fd_pr__nfet_01v8 w=6 l=1.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 9.6 um2 pair for offset below 3 mV, body left at vss so the tail sits low at the top of the range
XM2 vf vf tail vss sky130_fd_pr__nfet_01v8 w=6 l=1.6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to M1
XM3 dm dm vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.75 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ wide and fairly short for a low source-gate drop at the fast top, 60 um2 for matching
XM4 vf dm vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.75 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matched to M3

* ring filter, 20 MHz with the 50 fF ring gate
XRF vf vc_ring vss sky130_fd_pr__res_high_po_0p35 l=33 $ 33.8 kohm, the rest of the pole comes from the follower output resistance
XCF vc_ring vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF

* wire loads
CW1 vf vss 5f
CW2 vc_ring vss 5f
CW3 tail vss 3f
.ends vc_follower
