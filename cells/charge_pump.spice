* charge_pump: source-switched pump with replica clamps and 2-bit trim

.subckt charge_pump up upb dn dnb vc ib_pump trim0 trim1 vdd vss

* Current units are 4 uA. The N unit is 3.9/2.3 and the P unit 6/1.5, so both
* sources have the same gate area and about the same overdrive, which makes
* their channel charge and turn-off tails equal.

* The references carry a fixed 16 uA while the output switches carry the
* trimmed current. Their replica switches therefore narrow as the trim rises,
* so that the reference sees the same switch drop as the output at each code.

* down reference
XMD ib_pump ib_pump sd vss sky130_fd_pr__nfet_01v8 w=3.9 l=2.3 mult=4 m=4 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ four N units take the 16 uA input
XMDS sd vdd vss vss sky130_fd_pr__nfet_01v8 w=1.333 l=0.15 ad=0.3866 as=0.3866 pd=3.246 ps=3.246 $ replica of the closed down switch at trim 3
XMDS1 sd trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.667 l=0.15 ad=0.1934 as=0.1934 pd=1.914 ps=1.914 $ a third of the switch, on at trim 0 and 1
XMDS0 sd trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.236 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lengthened to about an eighth of the switch, on at trim 0 and 2
XCBN ib_pump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 m=1 $ 1 pF holds vbn against channel charge of the sources

* up reference
XMNB vbp ib_pump sb vss sky130_fd_pr__nfet_01v8 w=4.06 l=2.3 mult=4 m=4 ad=1.177 as=1.177 pd=8.7 ps=8.7 $ 4 % wide, makes up for its low drain and centres up on down
XMNBS sb vdd vss vss sky130_fd_pr__nfet_01v8 w=1.333 l=0.15 ad=0.3866 as=0.3866 pd=3.246 ps=3.246 $ same as XMDS
XMNBS1 sb trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.667 l=0.15 ad=0.1934 as=0.1934 pd=1.914 ps=1.914 $ same as XMDS1
XMNBS0 sb trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.236 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMDS0
XMPD vbp vbp spd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 mult=4 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four P units
XMPDS spd vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of the closed up switch at trim 3
XMPDS1 spd trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a third of the switch, on at trim 0 and 1
XMPDS0 spd trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ about an eighth of the switch, on at trim 0 and 2
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 m=1 $ 1 pF, same as XCBN so both gates see the same kick

* trim decode
XMI0N trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
XMI0P trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
XMI1N trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
XMI1P trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum

* gates of the trimmed units
XMGN0 gn0 trim0 ib_pump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes vbn, carries no DC
XMGN0X gn0 trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the unit off
XMGN1 gn1 trim1 ib_pump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes vbn, carries no DC
XMGN1X gn1 trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the units off
XMGP0 gp0 trim0_n vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes vbp, carries no DC
XMGP0X gp0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the unit off
XMGP1 gp1 trim1_n vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ passes vbp, carries no DC
XMGP1X gp1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the units off

* down source
XMN vc ib_pump sn vss sky130_fd_pr__nfet_01v8 w=3.9 l=2.3 mult=3 m=3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ three fixed units, 0.75 of 16 uA
XMN0 vc gn0 sn vss sky130_fd_pr__nfet_01v8 w=3.9 l=2.3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ one unit on trim0
XMN1 vc gn1 sn vss sky130_fd_pr__nfet_01v8 w=3.9 l=2.3 mult=2 m=2 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ two units on trim1
XMSN sn dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast turn-on of the source node, 5 mV drop

* up source
XMP vc vbp sp vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 mult=3 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three fixed units
XMP0 vc gp0 sp vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit on trim0
XMP1 vc gp1 sp vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 mult=2 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two units on trim1
XMSP sp upb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast turn-on of the source node, 10 mV drop

* source clamps
* An open source node is pulled straight to the vc replica, so the source
* turns off through the clamp and not by draining its own node into vc. Held
* at vc the source has almost no drain-source voltage, so it barely leaks.
XMCNN sn dnb replica vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts sn past the overdrive within tens of ps
XMCNP sn dn replica vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ finishes the swing near the top of the window
XMCPN sp upb replica vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ finishes the swing near the bottom of the window
XMCPP sp up replica vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops sp past the overdrive, sized with XMCNN to balance the turn-off charge

* bias-line dummies
* Each source array has a dummy copy, switched the other way with its drain
* on a rail. The dummy's channel forms as the main one vanishes, so the bias
* gates keep their charge and a short pulse gets its full current.
XMNX vdd ib_pump snx vss sky130_fd_pr__nfet_01v8 w=3.9 l=2.3 mult=3 m=3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ copy of XMN
XMNX0 vdd gn0 snx vss sky130_fd_pr__nfet_01v8 w=3.9 l=2.3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ copy of XMN0
XMNX1 vdd gn1 snx vss sky130_fd_pr__nfet_01v8 w=3.9 l=2.3 mult=2 m=2 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ copy of XMN1
XMSNX snx dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMSN
XMCNXN snx dn replica vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMCNN
XMCNXP snx dnb replica vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ copy of XMCNP
XMPX vss vbp spx vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 mult=3 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of XMP
XMPX0 vss gp0 spx vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of XMP0
XMPX1 vss gp1 spx vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 mult=2 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of XMP1
XMSPX spx up vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of XMSP
XMCPXN spx up replica vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of XMCPN
XMCPXP spx upb replica vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMCPP

* vc replica follower
XMF1 fx vc ft vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ pair near weak inversion for gm, long for offset
XMF2 replica replica ft vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ pair
XMF3 fx fx vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ wide load, low source-gate drop keeps XMF1 saturated at the window top
XMF4 replica fx vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ mirror load
XMFT ft ib_pump vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=2.3 mult=6 m=6 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ six N units, 24 uA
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
