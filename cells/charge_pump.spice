* charge_pump: source-switched pump with replica clamps and 3-bit trim

.subckt charge_pump up upb dn dnb vc ib_pump trim0 trim1 trim2 vdd vss

* Current units are 1 uA, so code k turns on 7 + k of the 16 units that
* ib_pump feeds. The N unit is 0.975/2.3 and the P unit 1.5/1.5. Both have the
* same gate area and about the same overdrive, which keeps their channel charge
* and turn-off tails equal. A unit made longer instead of narrower (N 3.9/9.2)
* would have four times the gate area per microampere, and four times the edge
* charge.

* The references carry a fixed 16 uA while the output switches carry the
* trimmed current. Their replica switches therefore narrow as the code rises,
* so that each reference sees the switch drop of the output at each code.

* down reference
XMD ib_pump ib_pump sd vss sky130_fd_pr__nfet_01v8 w=0.975 l=2.3 mult=16 m=16 ad=0.2828 as=0.2828 pd=2.53 ps=2.53 $ sixteen N units take the 16 uA input
XMDS sd vdd vss vss sky130_fd_pr__nfet_01v8 w=2.23 l=0.15 ad=0.6467 as=0.6467 pd=5.04 ps=5.04 $ fixed part of the switch replica, 1.12 of the output switch
XMDS0 sd trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.266 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lengthened to 0.12 of the switch, on while trim0 is low
XMDS1 sd trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.49 l=0.15 ad=0.1421 as=0.1421 pd=1.56 ps=1.56 $ 0.24 of the switch, on while trim1 is low
XMDS2 sd trim2_n vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ 0.56 of the switch, on while trim2 is low
XCBN ib_pump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 m=1 $ 1 pF holds vbn against channel charge of the sources

* up reference
XMNB vbp ib_pump sb vss sky130_fd_pr__nfet_01v8 w=1.014 l=2.3 mult=16 m=16 ad=0.2941 as=0.2941 pd=2.608 ps=2.608 $ 4 % wide, makes up for its low drain and centres up on down
XMNBS sb vdd vss vss sky130_fd_pr__nfet_01v8 w=2.23 l=0.15 ad=0.6467 as=0.6467 pd=5.04 ps=5.04 $ same as XMDS
XMNBS0 sb trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.266 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMDS0
XMNBS1 sb trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.49 l=0.15 ad=0.1421 as=0.1421 pd=1.56 ps=1.56 $ same as XMDS1
XMNBS2 sb trim2_n vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ same as XMDS2
XMPD vbp vbp spd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 mult=16 m=16 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sixteen P units
XMPDS spd vss vdd vdd sky130_fd_pr__pfet_01v8 w=6.7 l=0.15 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ fixed part of the switch replica, 1.12 of the output switch
XMPDS0 spd trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ 0.12 of the switch, on while trim0 is low
XMPDS1 spd trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.46 l=0.15 ad=0.4234 as=0.4234 pd=3.5 ps=3.5 $ 0.24 of the switch, on while trim1 is low
XMPDS2 spd trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.37 l=0.15 ad=0.9773 as=0.9773 pd=7.32 ps=7.32 $ 0.56 of the switch, on while trim2 is low
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 m=1 $ 1 pF, same as XCBN so both gates see the same kick

* trim decode
XMI0N trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMI0P trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMI1N trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMI1P trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMI2N trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMI2P trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* gates of the trimmed units
* At ss and -40 C vbp sits near 0.47 V, below the threshold of the PMOS pass
* devices, so an NMOS beside each one passes vbp there. Without it the trimmed
* up gates settled 50 mV high and those units carried half their current.
XMGN0 gn0 trim0 ib_pump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbn, carries no DC
XMGN0X gn0 trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the unit off
XMGN1 gn1 trim1 ib_pump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbn, carries no DC
XMGN1X gn1 trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the units off
XMGN2 gn2 trim2 ib_pump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbn, carries no DC
XMGN2X gn2 trim2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the units off
XMGP0 gp0 trim0_n vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp, carries no DC
XMGP0N gp0 trim0 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp below the PMOS threshold, minimum
XMGP0X gp0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the unit off
XMGP1 gp1 trim1_n vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp, carries no DC
XMGP1N gp1 trim1 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp below the PMOS threshold, minimum
XMGP1X gp1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the units off
XMGP2 gp2 trim2_n vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp, carries no DC
XMGP2N gp2 trim2 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vbp below the PMOS threshold, minimum
XMGP2X gp2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the units off

* down source
XMN vc ib_pump sn vss sky130_fd_pr__nfet_01v8 w=0.975 l=2.3 mult=7 m=7 ad=0.2828 as=0.2828 pd=2.53 ps=2.53 $ seven fixed units
XMN0 vc gn0 sn vss sky130_fd_pr__nfet_01v8 w=0.975 l=2.3 ad=0.2828 as=0.2828 pd=2.53 ps=2.53 $ one unit on trim0
XMN1 vc gn1 sn vss sky130_fd_pr__nfet_01v8 w=0.975 l=2.3 mult=2 m=2 ad=0.2828 as=0.2828 pd=2.53 ps=2.53 $ two units on trim1
XMN2 vc gn2 sn vss sky130_fd_pr__nfet_01v8 w=0.975 l=2.3 mult=4 m=4 ad=0.2828 as=0.2828 pd=2.53 ps=2.53 $ four units on trim2
XMSN sn dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast turn-on of the source node, 4 mV drop at 14 uA

* up source
XMP vc vbp sp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 mult=7 m=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ seven fixed units
XMP0 vc gp0 sp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one unit on trim0
XMP1 vc gp1 sp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 mult=2 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two units on trim1
XMP2 vc gp2 sp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four units on trim2
XMSP sp upb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast turn-on of the source node, 9 mV drop at 14 uA

* source clamps
* An open source node is pulled straight to the vc replica, so the source
* turns off through the clamp and not by draining its own node into vc. Held
* at vc the source has almost no drain-source voltage, so it barely leaks.
XMCNN sn dnb replica vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts sn past the overdrive within tens of ps
XMCNP sn dn replica vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ finishes the swing near the top of the window
XMCPN sp upb replica vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ finishes the swing near the bottom of the window
XMCPP sp up replica vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops sp past the overdrive, sized with XMCNN to balance the turn-off charge

* bias-line dummies
* Each source array has a dummy copy, switched the other way with its drain
* on a rail. The dummy's channel forms as the main one vanishes, so the bias
* gates keep their charge and a short pulse gets its full current.
XMNX vdd ib_pump snx vss sky130_fd_pr__nfet_01v8 w=0.975 l=2.3 mult=7 m=7 ad=0.2828 as=0.2828 pd=2.53 ps=2.53 $ copy of XMN
XMNX0 vdd gn0 snx vss sky130_fd_pr__nfet_01v8 w=0.975 l=2.3 ad=0.2828 as=0.2828 pd=2.53 ps=2.53 $ copy of XMN0
XMNX1 vdd gn1 snx vss sky130_fd_pr__nfet_01v8 w=0.975 l=2.3 mult=2 m=2 ad=0.2828 as=0.2828 pd=2.53 ps=2.53 $ copy of XMN1
XMNX2 vdd gn2 snx vss sky130_fd_pr__nfet_01v8 w=0.975 l=2.3 mult=4 m=4 ad=0.2828 as=0.2828 pd=2.53 ps=2.53 $ copy of XMN2
XMSNX snx dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMSN
XMCNXN snx dn replica vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMCNN
XMCNXP snx dnb replica vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XMCNP
XMPX vss vbp spx vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 mult=7 m=7 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of XMP
XMPX0 vss gp0 spx vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of XMP0
XMPX1 vss gp1 spx vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 mult=2 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of XMP1
XMPX2 vss gp2 spx vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of XMP2
XMSPX spx up vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of XMSP
XMCPXN spx up replica vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XMCPN
XMCPXP spx upb replica vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMCPP

* vc replica follower
XMF1 fx vc ft vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ pair near weak inversion for gm, long for offset
XMF2 replica replica ft vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ pair
XMF3 fx fx vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ wide load, low source-gate drop keeps XMF1 saturated at the window top
XMF4 replica fx vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ mirror load
XMFT ft ib_pump vss vss sky130_fd_pr__nfet_01v8 w=0.975 l=2.3 mult=24 m=24 ad=0.2828 as=0.2828 pd=2.53 ps=2.53 $ 24 N units, 24 uA
* Every switch-off clamp kicks the replica down about 22 mV. At 8 uA the
* follower recovered with an 18 ns time constant, so the replica sat about
* 30 mV under vc at each edge and moved with the pulse widths. At 24 uA and
* the wider pair it recovers within a reference period.
XCREPLICA replica vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=2 m=2 $ 2 pF holds each clamp kick to about 22 mV, and sets the follower's dominant pole

* wire loads
CWSN sn vss 2f
CWSP sp vss 2f
CWSNX snx vss 2f
CWSPX spx vss 2f
CWREPLICA replica vss 3f
CWVC vc vss 4f
CWBN ib_pump vss 4f
CWBP vbp vss 4f
.ends charge_pump
