* vc_follower tracking, bandwidth and load on vc
.include setup.spice
.options method=trap
.option seed=1
.csparam vlow={vlow}
.csparam vhigh={vhigh}
.csparam vlo={vlo}
.csparam vmid={vmid}
.csparam vhi={vhi}

Vdd vdd 0 {vdd}
Xbias foll comp vdd 0 bias_source
Xcomp comp 0 bias_load

* vc through 1 kohm, as from the filter node
Vin src 0 DC {vmid} AC 1
Rin src vc 1k

Xfollower vc vc_ring foll vdd 0 vc_follower
* ring V-to-I gate
Cring vc_ring 0 50f

.control
set wr_vecnames
set wr_singlescale
dc Vin $&vlow $&vhigh 2m
wrdata dc.txt v(vc) v(vc_ring) vin#branch

* bandwidth and input capacitance at both ends and the middle
alter Vin dc = $&vlo
ac dec 40 100k 2g
let follower = mag(v(xfollower.vf))
let ring = mag(v(vc_ring))
let cin = -imag(vin#branch)/(2*pi*real(frequency))
wrdata ac_lo.txt follower ring cin

alter Vin dc = $&vmid
ac dec 40 100k 2g
let follower = mag(v(xfollower.vf))
let ring = mag(v(vc_ring))
let cin = -imag(vin#branch)/(2*pi*real(frequency))
wrdata ac_mid.txt follower ring cin

alter Vin dc = $&vhi
ac dec 40 100k 2g
let follower = mag(v(xfollower.vf))
let ring = mag(v(vc_ring))
let cin = -imag(vin#branch)/(2*pi*real(frequency))
wrdata ac_hi.txt follower ring cin
.endc
.end
