* vc_preset forcing the loop filter from the ladder
.include setup.spice
.options method=trap
.option seed=1
.csparam tstop={tstop}

Vdd vdd 0 {vdd}
Xbias foll comp vdd 0 bias_source
Xfoll foll 0 bias_load

Xwindow vc comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vdd 0 window_comparator
Xpreset vc tap_lo tap_mid tap_hi sel_lo sel_mid sel_hi vdd 0 vc_preset
Xfilter vc 0 loop_filter

* selects from the logic through 1 kohm, 50 ps edges; one of them rises at tsel
Vlo lo_src 0 PWL(0 0 {tsel} 0 {tsel+50p} {vdd*lo})
Vmid mid_src 0 PWL(0 0 {tsel} 0 {tsel+50p} {vdd*mid})
Vhi hi_src 0 PWL(0 0 {tsel} 0 {tsel+50p} {vdd*hi})
Rlo lo_src sel_lo 1k
Rmid mid_src sel_mid 1k
Rhi hi_src sel_hi 1k

* vc and the filter's inner node start at rest at vstart
.ic v(vc)={vstart} v(xfilter.nz)={vstart}

.control
set wr_vecnames
set wr_singlescale
tran 2n $&tstop 0 10n
wrdata waves.txt v(vc) v(tap_lo) v(tap_mid) v(tap_hi)
.endc
.end
