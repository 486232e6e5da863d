# Pump trim steps compressed

Trim codes 0, 2 and 3 first gave 0.770, 1.219 and 1.428 of code 1 instead of 0.75, 1.25 and 1.5. The source switches carry the trimmed current, so their drop grows with the code, while the replica switches in the two references carried a fixed 16 µA and kept the drop of code 1. At code 3 the up source lost about 5 mV of gate drive against its reference. Tripling every switch brought code 3 to 1.472 but would have tripled the gate load on the pfd outputs.

We split each reference's replica switch into a part that is always on, sized for code 3, and two parts that the trim code turns on below it, so the replica's drop follows the output's. The pfd and the switches did not change. The codes now give 0.761, 1.248 and 1.496 at all three corners, and code 1 moved by less than 0.4 %.
