* pulse trains for the wrdata reader test, run here with ngspice -b
.subckt dut vdd
vref ref 0 pulse(0 1.8 0.95n 100p 100p 0.9n 2n)
vfb fb 0 pulse(0 1.8 0.985n 100p 100p 0.9n 2n)
vclk clk1 0 pulse(0 1.8 0.2n 100p 100p 0.4n 1n)
rload vdd 0 1.8k
iload vdd 0 pulse(0 1m 1n 100p 100p 0.9n 2n)
.ends

vmeas vdd 0 1.8
xdut vdd dut

.control
set wr_singlescale
set wr_vecnames
tran 50p 7n
wrdata wrdata_pulses.dat v(xdut.ref) v(xdut.fb) v(xdut.clk1) i(vmeas)
.endc
.end
