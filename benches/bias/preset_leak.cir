* vc_preset off-state leakage into vc
.include setup.spice
.options method=trap
.option seed=1
.csparam vlow={vlow}
.csparam vhigh={vhigh}

Vdd vdd 0 {vdd}
Xbias foll comp vdd 0 bias_source
Xfoll foll 0 bias_load

* the comparators watch a copy of vc so that vc carries the preset alone
Vwatch watch 0 {vlow}
Xwindow watch comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vdd 0 window_comparator

Vvc vc 0 {vlow}
Xpreset vc tap_lo tap_mid tap_hi sel_lo sel_mid sel_hi vdd 0 vc_preset
Rlo sel_lo 0 1k
Rmid sel_mid 0 1k
Rhi sel_hi 0 1k

.control
set wr_vecnames
set wr_singlescale
dc Vvc $&vlow $&vhigh 5m
let leak = vvc#branch
wrdata leak.txt leak
.endc
.end
