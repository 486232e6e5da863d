# Relock with the fine filter open

The ring cell passes the fine DAC's current through an RC of at least
0.7 µs, so that a drift-tracking step reaches the ring slowly. A change of
operating point loads another band and a fine code up to about 230 codes
away, and with the filter open that part of the step arrives over several
time constants.

In the model around the RTL at plan values (`model/closed_loop.py relock`
with `tau_fine_fast` set to 0.699 µs, so that fine_fast shorts nothing), the
six changes took 3.81 to 4.57 µs to come within 50 ps of their settled
error, against the 4 µs row, with peak errors of 3.0 to 6.3 ns. Lock came
back at 3.72 µs after every change, from the relock timer and four good
windows, while the phase error was still above 50 ps, because a 64-cycle
count reads 64 long before the phase settles.

Fix: the logic raises fine_fast for 15 reference cycles at every load of a
point's codes and every band step, which shorts the filter's resistor
(design review case U6). With it the same run gives 1.75 to 2.15 µs, and
lock returns at 3.72 µs, after the phase has settled. The lock indicator
itself still does not look at the phase, so it relies on relock being well
inside the relock timer.
