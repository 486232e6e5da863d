# Loop transient slower than planned

The first pre-run of the whole transistor loop (about 600 devices) took 40 s
of CPU for 40 ns at 50 steps a ring cycle, so a 2 µs lock run would have
taken about 33 minutes, above the 30 minutes a corner that the specification
allows before its two-run fallback applies. The four-ring array alone took
16.6 s for 40 ns.

Fix: the loop decks use ngspice's KLU solver (`.options klu`), which took the
same pre-run to 28 s. The lock run first stopped at 2 µs, which the
behavioural loop showed to be enough: it settled to within 10 ps by 1.29 µs,
leaving the 20 reference cycles of the lock window after settling. The
transistor loop settles more slowly at the slow corner (see the failure
note on it), so the lock run now stops at 2.4 µs, which
costs about a fifth more CPU time. The measured CPU time of
the transistor run is in the README; if a corner exceeds 30 minutes, the
two-run fallback (behavioural settling run from `make loop-behavioural`,
then ten reference cycles on transistors started in lock) takes its place
for that corner.
