* divider_behavioural: divide-by-2 and the 4/5/6 counter as one ratio on the ring phase
* fb rises when the ring phase, less the dividers' fitted delay in ring
* cycles, passes a whole multiple of the ratio. The tanh gain of 40 gives an
* edge of about 0.17 ns at 600 MHz, near the transistor divider's own.
.subckt divider_behavioural phase fb vdd vss ratio=12 delay_cycles=0
Bfb fb vss V = V(vdd, vss) * (0.5 + 0.5 * tanh(40 * sin(6.283185307 * (V(phase, vss) - {delay_cycles}) / {ratio})))
.ends divider_behavioural
