# Low-threshold steering switches: the slow corner's confirming pair misses

Both switches of every steering pair (XSf and XSd in ring_inner_steer) were
made low-threshold NMOS (sky130_fd_pr__nfet_01v8_lvt, same sizes), so that
they conduct at ss, 1.71 V and -40 °C, where standard switches let the unit
drains rise out of saturation (failure note "Ring too slow and its DAC
compressed at ss, 1.71 V and -40 °C"). It was not landed.

At slow-cold the switches did what they were meant to. In band 7 at code
1023 and tap_hi the unit drains sit at 0.85 V against 1.46 to 1.63 V with
standard switches (operating points), the confirming change 511 to 512 in
band 3 steps by 0.0690 % and converts to 0.0687 %, and the bench finds the
fine step again. The confirming change 0 to 1 in band 0 still converts
13.6 % off its transient step (18.8 % before) against the bench's 10 %, so
the bench printed no rows. Band 7 reaches 482.3 MHz at tap_hi, as before.

At the slow corner (ss, 1.71 V, 125 °C) the bench failed where the cell
with standard switches passes. The confirming change 511 to 512 in band 3
stepped by 0.0304 % in its transient against 0.0359 % converted, 18.0 % of
the step. The same bench on the cell with standard switches, run right
after it, gave 0.0341 % against 0.0360 % (5.5 %), and every row as in CI.
The cause was not isolated.

At typical and fast every row held (fine_step 0.1880 and 0.1892 %), the
code-change jumps at typical were -1.43, -1.27 and -1.34 ps, and the held
ring took no charge beyond the standard switches' (within 0.1 fC).

| run | command | result |
|---|---|---|
| typical | `python3 benches/ring/run.py --corner typical` | every row as before, 294 s ngspice CPU |
| slow | `python3 benches/ring/run.py --corner slow` | conversion not confirmed, 405 s |
| fast | `python3 benches/ring/run.py --corner fast` | every row met, 308 s |
| slow-cold | `SIGNOFF_CORNER=slow SIGNOFF_TEMP=-40 python3 benches/ring/run.py --corner slow` | conversion not confirmed, 356 s |

Fix, not made: find why the transient step shrinks at 125 °C before the
switches change. Until then the cell keeps standard switches.
