# The kit's mult does not multiply a MOSFET

The first bias_gen sized its mirror outputs and the beta multiplier's wide side with `mult=N`. The pump output then carried 10 µA instead of 16 µA, and the beta multiplier settled at 0.07 µA, because the kit's MOSFET subcircuits use `mult` only to shrink the mismatch term and never scale the device. We now give every multiple device `m=N` for the value and the same `mult=N` for the mismatch, which brought the pump output to 16.0 µA and the beta multiplier to 3.4 µA at the typical corner.
