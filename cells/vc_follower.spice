* vc_follower: unity-gain OTA buffer and ring-side RC filter

.subckt vc_follower vc vc_ring ib_foll vdd vss

* bias in
XMB ib_foll ib_foll vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ receives 10 uA, wide for a low tail drop
XMT tail ib_foll vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:3 tail for 40 MHz with the long load at ss, hot and low passives

* input pair and mirror load
* vc drives the diode side, so its gate sees a steady drain and a tail that follows it.
* M1 stays saturated only while vdd - VSG(M3) + VT(M1) is above vc. The standard PMOS needs
* 1.13 V at ss, -40 C and 1.71 V, which put M1 in triode at 0.78 vdd (gain 0.82), so the load
* is low-threshold and the pair body stays at vss, whose body effect raises VT(M1).
XM1 dm vc tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.6 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 12.8 um2, so the low-threshold load still leaves offset sigma below 3 mV
XM2 vf vf tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.6 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to M1
XM3 dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ low threshold for room at the top, 120 um2 against its larger mismatch
XM4 vf dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matched to M3

* ring filter, 20 MHz with the 50 fF ring gate
XRF vf vc_ring vss sky130_fd_pr__res_high_po_0p35 l=33 $ 33.8 kohm, the rest of the pole comes from the follower output resistance
XCF vc_ring vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF

* wire loads
CW1 vf vss 5f
CW2 vc_ring vss 5f
CW3 tail vss 3f
.ends vc_follower
