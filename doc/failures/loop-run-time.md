# Loop transient slower than planned

The first pre-run of the whole transistor loop (about 600 devices) took 40 s
of CPU for 40 ns at 50 steps a ring cycle, so a 2 µs lock run would have
taken about 33 minutes, above the 30 minutes a corner that the specification
allows before its two-run fallback applies. The four-ring array alone took
16.6 s for 40 ns. The loop decks went to ngspice's KLU solver
(`.options klu`), which took the same pre-run to 28 s, and the lock run
stopped at 2 µs and later 2.4 µs.

## At 100 steps a ring cycle

The lock runs were not converged in time at 50 steps (failure note: slow
corner does not settle within the lock window), and every run of the loop
bench now takes 100 steps a ring cycle. That costs about 1.8 times the CPU
of 50 steps for the array alone (convergence tables in that note), and the
whole deck took 2936 s for a lock run of 131 reference cycles at typical,
22.4 s a reference cycle. The loop also settles more slowly with the pump at
0.75 of 16 µA than with the first run's 16 µA: 88 reference cycles to within
10 ps at typical. So the whole transistor run of a corner passes 30 minutes
of CPU.

## Fix

The lock run's length now comes from each corner's settling, measured in a
settling run with the behavioural oscillator and dividers, and a corner
whose run would pass 80 reference cycles (30 minutes at 22.4 s a cycle) uses
the specification's two-run fallback in CI. The whole transistor run stays a
make target (`make loop-whole`), and its results are kept in the loop design
note. The settling run itself is not cheap. With the pump path, followers
and comparators on transistors at 100 steps a ring cycle it took 930 s for
160 reference cycles at typical, so the fallback of a corner comes to about
30 minutes of CPU with the tuning.
