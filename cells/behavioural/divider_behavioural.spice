* divider_behavioural: divide-by-2 and the 4/5/6 counter as one ratio on the ring phase
* fb rises when the ring phase, less the dividers' fitted delay in ring
* cycles, passes a whole multiple of the ratio.
.subckt divider_behavioural phase fb vdd vss ratio=12 delay_cycles=0
Bfb fb vss V = V(vdd, vss) * (0.5 + 0.5 * tanh(8 * sin(6.283185307 * (V(phase) - {delay_cycles}) / {ratio})))
.ends divider_behavioural
