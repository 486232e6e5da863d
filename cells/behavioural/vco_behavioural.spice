* vco_behavioural: ring array as a phase integrator, fitted at one corner
* The phase node holds ring cycles (1 V a cycle). The frequency is a straight
* line through the fitted point, taken on a ring's own control voltage, so the
* transistor followers and ring filters stay in front of it.
.subckt vco_behavioural vc_ring phase vss f_center=600e6 kvco=400e6 vc_center=1.15
Bcount vss phase I = {1e-12} * ({f_center} + {kvco} * (V(vc_ring, vss) - {vc_center}))
Cphase phase vss 1p
.ends vco_behavioural
