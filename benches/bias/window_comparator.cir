* window_comparator taps, trip points, decision time and load on vc
.include setup.spice
.options method=trap
.option seed=1
.csparam tstop={tstop}

Vdd vdd 0 {vdd}
Xbias foll comp vdd 0 bias_source
Xfoll foll 0 bias_load

* slow ramp up and down over all five thresholds, then steps about the middle tap
Vin src 0 DC {vmid} AC 1 PWL(0 {vlow} {tramp} {vhigh} {2*tramp} {vlow}
+ {2*tramp+2u} {vmid-30m} {2*tramp+2.05u} {vmid-30m}
+ {2*tramp+4u} {vmid-30m} {2*tramp+4u+50p} {vmid+20m}
+ {2*tramp+8u} {vmid+20m} {2*tramp+8u+50p} {vmid-30m})
Rin src vc 1k

* own supply, to read the ladder and comparator current alone
Vwindow vwindow 0 {vdd}
Xwindow vc comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vwindow 0 window_comparator

* synchroniser flop inputs
Cwin0 win0 0 3f
Cwin1 win1 0 3f
Cwin2 win2 0 3f
Cwin3 win3 0 3f
Cwin4 win4 0 3f

.control
set wr_vecnames
set wr_singlescale
op
let tap0 = v(xwindow.tap0)/vdd
let tap1 = v(tap_lo)/vdd
let tap2 = v(tap_mid)/vdd
let tap3 = v(tap_hi)/vdd
let tap4 = v(xwindow.tap4)/vdd
let vc_current = -vin#branch
let supply = -vwindow#branch
print tap0 tap1 tap2 tap3 tap4 vc_current supply > op.txt
ac dec 10 100k 10meg
let cin = -imag(vin#branch)/(2*pi*real(frequency))
wrdata ac.txt cin
tran 5n $&tstop 0 20n
wrdata waves.txt v(vc) v(win0) v(win1) v(win2) v(win3) v(win4) v(tap_mid)
.endc
.end
