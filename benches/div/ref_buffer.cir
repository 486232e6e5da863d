* ref_buffer from a 1 kohm source with 200 ps edges into the PFD ref input
* setup.spice holds the header, the cell, freq, rise, tstep, tstop
.include setup.spice
.options method=trap
.csparam tstep={tstep}
.csparam tstop={tstop}

Vbuf vbuf 0 {vdd}
Vsource source 0 PULSE(0 {vdd} 2n {rise} {rise} {0.5/freq-rise} {1/freq})
Rsource source ref_clk 1k
Cpad ref_clk 0 5f

Xref ref_clk ref vbuf 0 ref_buffer
Cpfd ref 0 10f
Cwire_ref ref 0 5f

.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop
wrdata waves.txt v(ref_clk) v(ref) i(vbuf)
.endc
.end
