* bias_gen regulation loop gain, broken at the OTA input from vr
.include setup.spice
.options method=trap
.option seed=1

Vdd vdd 0 {vdd}
Xbias vr_return vr pump ring1 ring2 ring3 ring4 foll1 foll2 foll3 foll4 comp vdd 0 bias_gen_open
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

* DC through the choke, AC through the coupling capacitor
Lbreak vr vr_return 1e6
Cinject inject vr_return 1
Vinject inject 0 DC 0 AC 1

.control
set wr_vecnames
set wr_singlescale
ac dec 40 1k 1g
let loop_gain = mag(v(vr)/v(vr_return))
let loop_phase = 180 + 180*cph(-v(vr)/v(vr_return))/pi
wrdata loop.txt loop_gain loop_phase
.endc
.end
