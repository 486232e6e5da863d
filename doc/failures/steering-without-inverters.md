# Steering pair without its inverter leaves tens of picoseconds

After the unsteered DAC failed (failure note "Unsteered fine DAC behind the
fine filter still moves the edges by a nanosecond"), the steering pair was
tried without its inverter: the code pin drives both an NMOS into fine and a
low-threshold PMOS (sky130_fd_pr__pfet_01v8_lvt, l=0.35) into dump, and the
dump follower stays. That saves 42 of the cell's 169 elements. The ring
current at every operating point tried was that of the steered cell to
0.0002 %. It was not landed.

Extra charge into the master current beyond the steered cell's, from
`python3 benches/ring/filter.py --corner typical --codes A B --fine-fast 0`
(ring held, band 4, middle tap, schematic), and the edge advance it gives
at 0.45 of the charge over the master current:

| dump switch | 63 to 64 | 127 to 128 | 511 to 512 |
|---|---|---|---|
| twice the NMOS width, body at vdd | 3.2 fC, 38 ps | 5.9 fC, 64 ps | 4.6 fC, 35 ps |
| twice the NMOS width, body on its source | 6.0 fC, 72 ps | 11.9 fC, 130 ps | 10.2 fC, 76 ps |
| 7.4 times the NMOS width, body at vdd | | | 4.7 fC, 35 ps |

With twice the width, a unit's drain sits 26 mV higher on dump than on fine
(operating points at codes 511 and 512), so that charge moves at every
change. At 7.4 times the width the two drain voltages agree within 0.5 mV,
yet the charge stays, so it comes with the switching itself. Both gates now
swing the same way, so the overlap charge of the two switches adds, where
the two NMOS gates of the steering pair swing in opposite directions and
largely cancel. This cause was not isolated by a run. A body tied to the
switch's own source adds its well's capacitance to the unit drain.

Fix: none that is lighter. The cell keeps the inverter of each steering
pair.
