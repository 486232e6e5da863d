* bias_gen outputs, start-up and the pump current times res_high_po
.include setup.spice
.options method=trap
.option seed=1
.csparam tstop={tstop}

* supply ramp, then a 50 mV step to show the loop settles
Vdd vdd 0 PWL(0 0 {tramp} {vdd} {tstep} {vdd} {tstep+1n} {vdd+0.05})

Xbias pump ring1 ring2 ring3 ring4 foll1 foll2 foll3 foll4 comp vdd 0 bias_gen
Xpump pump 0 bias_load
Xring1 ring1 0 bias_load
Xring2 ring2 0 bias_load
Xring3 ring3 0 bias_load
Xring4 ring4 0 bias_load
Xfoll1 foll1 0 bias_load
Xfoll2 foll2 0 bias_load
Xfoll3 foll3 0 bias_load
Xfoll4 foll4 0 bias_load
Xcomp comp 0 bias_load

* reference resistor of the loop filter's R1 shape, read at the operating point
Vref rtop 0 1
XRref rtop 0 0 sky130_fd_pr__res_high_po_1p41 l=77

.control
set wr_vecnames
set wr_singlescale
op
let r1_ohm = -1/vref#branch
print r1_ohm > resistor.txt
tran 2n $&tstop 0 2n
wrdata waves.txt v.xpump.vmeter#branch v.xring1.vmeter#branch v.xring2.vmeter#branch v.xring3.vmeter#branch v.xring4.vmeter#branch v.xfoll1.vmeter#branch v.xfoll2.vmeter#branch v.xfoll3.vmeter#branch v.xfoll4.vmeter#branch v.xcomp.vmeter#branch vdd#branch v(vdd) v(xbias.vg) v(xbias.kick)
.endc
.end
