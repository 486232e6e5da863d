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

## Fallback on the critical path

With the fallback at every corner the bench still took about 30 minutes
of CPU a corner, and it ran every stage one after another. The ten
transistor cycles started in lock waited for the settling run, although
they need only the prerun and the trim code, and the settling run lasted
160 reference cycles whatever the settling. The tuning ran all eight bands,
where only the two about 600 MHz decide the band.

### Fix

The stages now run side by side within the bench's ngspice slots, and
three runs were cut without changing what they measure:

- The ten cycles started in lock start beside the settling run. They are
  simply not used where the whole run is chosen.
- The settling run lasts the model's own settling to within 10 ps times
  1.2, then the lock window and one cycle, at most 160 cycles. A run that
  has not settled with the whole window after it runs again for 160.
- The tuning runs bands in pairs from bands 4 and 5 outward until 600 MHz
  lies between two measured bands (2 runs at typical, 4 at slow), since a
  band's frequency rises with its code.
- The loop bench measures the few block figures the model comparison needs
  itself (six pump charge runs at the trim code and one AC run), in the
  shadow of the local gain and prerun runs.

CPU seconds of one ngspice process for each stage at typical, on the
schematic, with the machine shared by other jobs. Before is the bench
without these changes (`benches/loop.py --corner typical`, its tuning in a
run of its own), after is `signoff sim signoff/sdo_clock.toml loop --corner
typical`.

| Stage | Before | After |
|---|---|---|
| tuning (array runs of 40 ns) | 329 (12 runs) | 185 (6 runs) |
| local gain, two 150 ns array runs | 207 | 198 |
| block stage for the model | not run | 120 |
| prerun, 40 ns of the whole deck | 51 | 55 |
| settling run | 977 (160 cycles) | 753 (133 cycles) |
| ten transistor cycles started in lock | 244 | 234 |
| bench in all | 1807 | 1544 |
| wall time of the bench, 2 runs at once | 31.5 min | 21.5 min |

The settling run is now the bench's critical path, about 70 % of its
wall time. The same bench took 1717 s of CPU at slow (settling run of 151
cycles, 927 s) and 1502 s at fast (107 cycles, 611 s), against 1693 and
1853 s with every stage one after another and the two-pin pump. CPU time
moves with the load on the machine. A second typical run of the same bench,
with a model bench and other jobs beside it, gave the same figures in 1792 s
of CPU (settling run 911 s for the same 133 cycles) and 25.6 minutes. Both runs chose the fallback (136 and 133 cycles for a whole run)
and gave the same count and correction in the ten cycles. The settling
run's static phase error reads 34.5 ps after 133 cycles against 32.2 ps
after 160, because its mean offset is taken 27 cycles earlier on the same
slow tail. Both lie within the 10 ps settling band of the last value, and
the specification allows 150 ps.

We also tried a larger time step away from the reference edges in the
settling run: 100 ps at most, held to every 33 ps from 1.3 ns before to
1.6 ns after each reference edge by a toggling source, as the pump benches
do. Over 30 cycles at typical it cost 131 s of CPU against 195 s at the
fixed 16.7 ps, but the offset drifted away from the fixed-step run by
0.07 ps a cycle, 2.0 ps after 30 cycles and about 10 ps over a whole run,
so the settling run keeps its fixed step.
