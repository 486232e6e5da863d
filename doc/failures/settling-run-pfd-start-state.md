# Settling run slipped a cycle at typical

In CI's run at typical the settling run's feedback edge walked from 1 ns to
23.6 ns behind the reference and came to rest a whole reference period late,
so the bench stopped on an fb edge more than a quarter period from its ref
edge. vc fell from 1.128 V to 1.01 V in the first 80 ns, with dn high from the
start.

The settling deck tied the PFD's hold input low, so its latches came out of
the operating point in whichever state the solver found. After the pump's
trim-gate mend and the reference buffer's new stages the solver left the dn
latch set, the first reference edge only cleared it, and the first fb edge
then started a dn pulse that lasted a whole period. The transistor runs hold
the PFD until 5 ns before the first fb edge, so they never saw this.

Fix: the settling deck holds the PFD the same way, high from the start and
released with a 100 ps edge 5 ns before the first fb edge. The first 120 ns
of the same deck then pumped up as it should (vc 1.128 to 1.135 V).
