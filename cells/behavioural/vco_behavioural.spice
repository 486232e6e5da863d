* vco_behavioural: ring array as a phase integrator, fitted to the tuning curve
* The phase node holds ring cycles (1 V a cycle). The frequency is a straight
* line through the fitted point, which serves within the inner window, where
* the settling run stays.
.subckt vco_behavioural vc phase clk vdd vss f_center=600e6 kvco=330e6 vc_center=1.152
Bcount vss phase I = {1e-12} * ({f_center} + {kvco} * (V(vc) - {vc_center}))
Cphase phase vss 1p
Bclk clk vss V = V(vdd, vss) * (0.5 + 0.5 * tanh(8 * sin(6.283185307 * V(phase))))
.ends vco_behavioural
