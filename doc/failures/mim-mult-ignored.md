# The kit's MIM capacitor ignores mult

The first loop_filter built C1 as `w=30 l=30 mult=20`, which an AC check showed as 1.82 pF instead of 36.4 pF. The kit's `sky130_fd_pr__cap_mim_m3_1` uses `mult` only in its mismatch term, exactly as its MOSFETs do. Every MIM array in loop_filter and charge_pump now carries `m=N` for the value and the same `mult=N` for the mismatch, and the same check gives 7.27 pF for `m=4` of the 30 by 30 µm unit.
