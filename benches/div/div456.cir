* div456 alone, driven like div2_tspc's output, with a ratio change at tchange
* setup.spice holds the header, the cells and freq, rise, ratio pins before (ratio0a, ratio1a)
* and after (ratio0b, ratio1b) tchange, tstep, tstop
.include setup.spice
.options method=trap
.csparam tstep={tstep}
.csparam tstop={tstop}

* supplies
Vdrive vdrive 0 {vdd}
Vdiv456 vdiv456 0 {vdd}
Vlogic vlogic 0 {vdd}

* clock through an inverter of div2_tspc's output size
Vclk clkn 0 PULSE({vdd} 0 1n {rise} {rise} {0.5/freq-rise} {1/freq})
XDN clk clkn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDP clk clkn vdrive vdrive sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cclk clk 0 3f

* ratio pins from logic inverters, 100 ps steps at tchange
Vr0 r0n 0 PWL(0 {vdd*(1-ratio0a)} {tchange} {vdd*(1-ratio0a)} {tchange+100p} {vdd*(1-ratio0b)})
Vr1 r1n 0 PWL(0 {vdd*(1-ratio1a)} {tchange} {vdd*(1-ratio1a)} {tchange+100p} {vdd*(1-ratio1b)})
XR0N ratio0 r0n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR0P ratio0 r0n vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1N ratio1 r1n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1P ratio1 r1n vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Xdiv456 clk ratio0 ratio1 fb vdiv456 0 div456
Cfb fb 0 20f

.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop
wrdata waves.txt v(clk) v(fb) v(ratio0) v(ratio1) i(vdiv456)
.endc
.end
