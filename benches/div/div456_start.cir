* div456 from a forced power-up state
* setup.spice holds the header, the cells, freq, rise, ratio0, ratio1, tstep, tstop and the .ic lines
.include setup.spice
.options method=trap
.csparam tstep={tstep}
.csparam tstop={tstop}

Vdrive vdrive 0 {vdd}
Vdiv456 vdiv456 0 {vdd}

* clock through an inverter of div2_tspc's output size, first edge after 1 ns
Vclk clkn 0 PULSE({vdd} 0 1n {rise} {rise} {0.5/freq-rise} {1/freq})
XDN clk clkn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDP clk clkn vdrive vdrive sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cclk clk 0 3f

* ratio pins from logic inverters, held as the logic holds them through reset
Vlogic vlogic 0 {vdd}
Vr0 r0n 0 {vdd*(1-ratio0)}
Vr1 r1n 0 {vdd*(1-ratio1)}
XR0N ratio0 r0n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR0P ratio0 r0n vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1N ratio1 r1n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1P ratio1 r1n vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

Xdiv456 clk ratio0 ratio1 fb vdiv456 0 div456
Cfb fb 0 20f

.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop uic
wrdata waves.txt v(clk) v(fb)
.endc
.end
