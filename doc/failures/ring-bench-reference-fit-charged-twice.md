# Ring bench charged the reference band's code fit twice

With the fine filter in the cell, the ring bench at typical stopped with
"band 7: current is not a smooth function of the reference (2.00e-04)"
and printed no fine step. Band 7 is the reference band. Its smooth current
is a cubic in the code through the six coarse codes, which `code_steps`
accepts within 2e-3, and `band_steps` then fitted every band, the reference
too, against that smooth current at the coarse codes within 2e-4. The
reference band's cubic residual was so charged a second time at a tenth of
its own tolerance, and every other band inherited it: the landed cell read
1.55e-4 to 1.97e-4 over bands 0 to 7 at typical (operating points of the
ring bench, schematic), so it passed by 0.03e-4, and the filtered cell read
up to 2.00e-4.

Fix: `band_steps` fits each band against the reference band's own measured
currents at the coarse codes, and still refuses a reference grid more than
2e-3 off its smooth current. The cross-band misfit is then at most 5.2e-5 at
typical and 1.1e-5 at fast on the filtered cell, against the same 2e-4. The
test `test_band_steps_charge_the_reference_fit_once` holds a reference 5e-4
off its smooth current that the old fit refused.
