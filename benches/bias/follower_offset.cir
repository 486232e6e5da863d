* vc_follower offset in one mismatch sample
.include setup.spice
.options method=trap
* each sample brings its own .option seed in its header

Vdd vdd 0 {vdd}
Xbias foll comp vdd 0 bias_source
Xcomp comp 0 bias_load
Vin vc 0 {vmid}
Xfollower vc vc_ring foll vdd 0 vc_follower

.control
op
let offset = v(vc_ring) - v(vc)
print offset > offset.txt
.endc
.end
