* loop_filter: R1 and C1 from vc to vss, C2 shunt

.subckt loop_filter vc vss

* The kit's MIM subcircuit ignores mult for its value, so every capacitor
* array carries m for the value and the same mult for the mismatch term.
* Each MIM has its met3 bottom plate on vss, which shorts the bottom plate's
* own capacitance to the substrate. The kit model has no such parasitic.

XR1 vc nz vss sky130_fd_pr__res_high_po_1p41 l=77 $ 18 kohm, wide strip for low noise and matching
XC1 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=20 m=20 $ 20 units of 1.82 pF, 36.4 pF
XC2 vc vss sky130_fd_pr__cap_mim_m3_1 w=30.5 l=31 mult=1 m=1 $ 1.91 pF

* wire loads
CWVC vc vss 10f
CWNZ nz vss 20f
.ends loop_filter
