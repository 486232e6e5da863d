# Fine DAC steps lose their smoothness through the fine mirrors

The second cut filters the fine current on its own gate line, so the DAC no
longer feeds fold. The units steer into a new node, fine, an NMOS diode,
whose current reaches fold through an NMOS and a PMOS mirror. With only the
DAC and the follower replica's 32 units in that path, the ring bench at
typical stopped with "band 0: current is not a smooth function of the
reference (3.73e-04)" against its 2e-4, because the carry pairs no longer
rebuilt band 7's current within 4.3e-4 (2.1e-4 on the landed cell). The
fine node then moved from about 0.45 V at code 0 to 0.8 V at code 1023,
so each unit's drain and both mirrors' drain voltages moved with the code.
Lengthening the four mirror devices to l=4 brought it to 2.95e-4.

Fix: the fixed share of 388 units (420 with the replica's 32) now comes from
its own PMOS (XMfx) into fine rather than into fold, so the fine node spans
the range fold had, and the folding source is the tail's 1024 units. The
carry pairs then rebuild band 7 within 2.1e-4 and band 0 fits within
1.5e-4, as on the landed cell (operating points at typical, schematic).
