* feedback path: divider_tap, div2_tspc and div456 into the PFD load
* setup.spice holds the header, the cells and freq, rise, ratio0, ratio1, tstep, tstop
.include setup.spice
.options method=trap
.csparam tstep={tstep}
.csparam tstop={tstop}

* supplies, one a block
Vtap vtap 0 {vdd}
Vdiv2 vdiv2 0 {vdd}
Vdiv456 vdiv456 0 {vdd}
Vlogic vlogic 0 {vdd}

* ring stage 3 and ring 2's divider_tap, with the top level's wire to div2_tspc
Vring ring 0 PULSE(0 {vdd} 1n {rise} {rise} {0.5/freq-rise} {1/freq})
Xtap ring clk vtap 0 divider_tap
Cwire_tap clk 0 20f

* ratio pins from logic inverters
Vr0 r0n 0 {vdd*(1-ratio0)}
Vr1 r1n 0 {vdd*(1-ratio1)}
XR0N ratio0 r0n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR0P ratio0 r0n vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1N ratio1 r1n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1P ratio1 r1n vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dividers
Xdiv2 clk half vdiv2 0 div2_tspc
Cwire_half half 0 5f
Xdiv456 half ratio0 ratio1 fb vdiv456 0 div456

* PFD fb input and the logic's feedback counter, with the wire to both
Cfb fb 0 20f

.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop
wrdata waves.txt v(clk) v(half) v(fb) i(vdiv2) i(vdiv456)
.endc
.end
