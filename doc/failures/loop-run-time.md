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
of 50 steps for the array alone (convergence tables in that note). The whole
deck took 23.6, 23.5 and 25.5 s of CPU a reference cycle at typical, slow
and fast. With the pump at 0.75 of 16 µA the loop needs 67 to 111 reference
cycles to come within 10 ps, so the whole transistor runs took 131, 160 and
105 cycles, 52, 63 and 45 minutes.

## Fix

The lock run's length comes from each corner's settling, measured in a
settling run with the behavioural oscillator and dividers, and a corner
whose run would pass 70 reference cycles (30 minutes at 25.5 s a cycle) uses
the specification's two-run fallback in CI. The whole transistor run stays a
make target (`make loop-whole`), and its results are kept in the loop design
note. The fallback is not cheap either. The settling run, with the pump
path, followers and comparators on transistors at 100 steps a ring cycle,
takes 895 to 936 s for 160 reference cycles, and with the tuning the bench
comes to 28 to 31 minutes of CPU a corner.
