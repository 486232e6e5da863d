# Steered-DAC ring cell settles too slowly to land

The ring cell with the steered fine DAC (review case T3) met band_low,
band_high, band_overlap and fine_step at typical and slow in its own ring
bench, and its code changes 63 to 64 and 127 to 128 advanced the edges by 15
and 28 ps instead of the 1.59 ns of the landed cell. It was not landed.

After a 1 µs supply ramp its master node comes within 0.1 % of its current
only after 16 µs, against the 11.2 µs that the sequencer waits before the band
search (bias_gen transient with one ring cell, noise bench start-up run). The
DAC reference capacitor, the DAC filter of about 0.5 µs and the decoupled
master gates sit on nodes that carry tens of nA a unit in weak inversion, so
their time constants are long. Every transient bench then waits for the
masters: the ring bench took 12 to 17 CPU minutes a corner and a noise run 15
to 18, two to three times the landed cell's, which would take CI past its
45 minutes once the ring bench and its planted fault are added. At the fast
corner the ring bench's dc sweep over every code needed gmin stepping at each
point and stalled. Run once with the ring's internal wire loads tripled
(typical), band 7 at tap_hi gave 494 MHz against 620, and bands 0 to 3 ran
rail to rail at 16 to 90 MHz, a mode whose cause is not found yet, so the cell
also has no extraction margin.

Fix, not built yet: a start-up path that precharges the DAC reference and the
master gates (or masters run in strong inversion at several times the
current), so that the cell settles within the sequencer's wait, then the ring
bench's code sweep as a sum of measured unit currents rather than a dc sweep
of the whole ring.
