# div456: one mixed cycle after a ratio change

With fb rising as q3 fell, a change from 6 to 4 gave the cycles 6 6 5 4, and 4 to 6 gave 4 4 5 6. The ratio register loads once a cycle, in state 100, before both decisions that use it. But the state 000 that a ratio of 5 or 6 adds is decided on the edge that leaves 001, and with that fb edge it landed at the start of the next fb cycle. One fb cycle then held the old ratio's 000 and the new ratio's 111.

We now take fb from the rising edge of q3, which comes one clock after the load, so an fb cycle runs 111, 011, 001, 000, 100, 110 and both of its extra states follow the same load. The change bench now shows 6 6 4 4 and 4 4 6 6 for changes early and late in the cycle.
