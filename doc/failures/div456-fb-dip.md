# div456: fb dipped at every clock edge

The first div456 took fb from a TSPC flop through two inverters. A TSPC output that stays high is pulled down for a moment at each rising clock edge, until the precharged middle node has discharged. At the typical corner with a 520 MHz clock that dip reached 0.96 V on the flop output and 1.6 V on fb, close enough to the PFD's threshold to risk a false edge at another corner.

We made the third flop, the one fb comes from, a C2MOS flop with its own clock inverter. Its output has no path to the rail at the clock edge unless the master says so, so fb is now clean. The other flops stay TSPC, since their dips only reach logic that settles before the next edge.
