* ring_array: four coupled rings with their followers, lines, buffers and taps
.subckt ring_array vc tap_mid ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4
+ band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 seg1 seg2 seg3 seg4 seg5 seg6 seg7 fine_fast
+ clk_out1 clk_out2 clk_out3 clk_out4 tap_out2 vdd vdd_ring1 vdd_ring2 vdd_ring3 vdd_ring4 vss

* control voltage to each ring
Xfollow1 vc vc_ring1 ib_foll1 vdd vss vc_follower
Xfollow2 vc vc_ring2 ib_foll2 vdd vss vc_follower
Xfollow3 vc vc_ring3 ib_foll3 vdd vss vc_follower
Xfollow4 vc vc_ring4 ib_foll4 vdd vss vc_follower

* rings, ends unstrapped and inner cells strapped
Xring1 vc_ring1 tap_mid ib_ring1 band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 fine_fast out1 tap1 vdd_ring1 vss ring_end
Xring2 vc_ring2 tap_mid ib_ring2 band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 fine_fast out2 tap2 vdd_ring2 vss ring_inner
Xring3 vc_ring3 tap_mid ib_ring3 band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 fine_fast out3 tap3 vdd_ring3 vss ring_inner
Xring4 vc_ring4 tap_mid ib_ring4 band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 fine_fast out4 tap4 vdd_ring4 vss ring_end

* equal met3 lines between neighbours
Xline12 out1 out2 vss met3_line
Xline23 out2 out3 vss met3_line
Xline34 out3 out4 vss met3_line

* tile clock buffers, on each ring's own supply
Xbuffer1 out1 clk_out1 vdd_ring1 vss clock_buffer
Xbuffer2 out2 clk_out2 vdd_ring2 vss clock_buffer
Xbuffer3 out3 clk_out3 vdd_ring3 vss clock_buffer
Xbuffer4 out4 clk_out4 vdd_ring4 vss clock_buffer

* stage 3 taps, so every ring is loaded alike
Xtap1 tap1 tap_out1 vdd_ring1 vss divider_tap
Xtap2 tap2 tap_out2 vdd_ring2 vss divider_tap
Xtap3 tap3 tap_out3 vdd_ring3 vss divider_tap
Xtap4 tap4 tap_out4 vdd_ring4 vss divider_tap

* estimated wire loads
* followers sit beside their rings, so vc_ring is local
Cw_vc_ring1 vc_ring1 vss 10f
Cw_vc_ring2 vc_ring2 vss 10f
Cw_vc_ring3 vc_ring3 vss 10f
Cw_vc_ring4 vc_ring4 vss 10f
Cw_tap_out1 tap_out1 vss 2f
Cw_tap_out3 tap_out3 vss 2f
Cw_tap_out4 tap_out4 vss 2f
.ends ring_array
