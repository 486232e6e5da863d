* sdo_clock: tile clock generator, top level
.subckt sdo_clock ref_clk clk_out1 clk_out2 clk_out3 clk_out4 fb win0 win1 win2 win3 win4
+ band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 seg1 seg2 seg3 seg4 seg5 seg6 seg7
+ ratio0 ratio1 trim0 trim1 trim2 sel_lo sel_mid sel_hi pfd_hold fine_fast
+ vdd vdd_ring1 vdd_ring2 vdd_ring3 vdd_ring4 vss

* bias
Xbias ib_pump ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4 ib_comp vdd vss bias_gen

* phase detector, pump and filter
Xref ref_clk ref vdd vss ref_buffer
Xpfd ref fb pfd_hold up upb dn dnb vdd vss pfd
Xpump up upb dn dnb vc ib_pump trim0 trim1 trim2 vdd vss charge_pump
Xfilter vc vss loop_filter

* control voltage watch and preset
Xwindow vc ib_comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vdd vss window_comparator
Xpreset vc tap_lo tap_mid tap_hi sel_lo sel_mid sel_hi vdd vss vc_preset

* oscillator
Xarray vc tap_mid ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4
+ band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fine_fast
+ clk_out1 clk_out2 clk_out3 clk_out4 tap_out2 vdd vdd_ring1 vdd_ring2 vdd_ring3 vdd_ring4 vss ring_array

* feedback divider from ring 2
Xdiv2 tap_out2 div2_out vdd vss div2_tspc
Xdiv456 div2_out ratio0 ratio1 fb vdd vss div456

* estimated wire loads
* vc crosses the tile to the four followers, about 0.1 fF/um
Cw_vc vc vss 300f
Cw_tap_mid tap_mid vss 300f
Cw_ib_ring1 ib_ring1 vss 150f
Cw_ib_ring2 ib_ring2 vss 50f
Cw_ib_ring3 ib_ring3 vss 50f
Cw_ib_ring4 ib_ring4 vss 150f
Cw_ib_foll1 ib_foll1 vss 150f
Cw_ib_foll2 ib_foll2 vss 50f
Cw_ib_foll3 ib_foll3 vss 50f
Cw_ib_foll4 ib_foll4 vss 150f
* fb also feeds the logic's feedback counter
Cw_fb fb vss 10f
Cw_ref ref vss 5f
Cw_tap_out2 tap_out2 vss 20f
Cw_div2_out div2_out vss 5f
.ends sdo_clock
