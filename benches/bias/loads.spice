* Bias loads and supply for the bias benches

* diode-connected NMOS as in a receiving block, with an ammeter
.subckt bias_load pin vss
Vmeter pin sink 0
XM sink sink vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_load

* bias_gen with every output but the ones named taken by a load
.subckt bias_source foll1 comp vdd vss
Xbias pump ring1 ring2 ring3 ring4 foll1 foll2 foll3 foll4 comp vdd vss bias_gen
Xpump pump vss bias_load
Xring1 ring1 vss bias_load
Xring2 ring2 vss bias_load
Xring3 ring3 vss bias_load
Xring4 ring4 vss bias_load
Xfoll2 foll2 vss bias_load
Xfoll3 foll3 vss bias_load
Xfoll4 foll4 vss bias_load
.ends bias_source
