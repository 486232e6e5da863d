# Block interfaces

Every block is one subcircuit in `cells/NAME.spice`, with its supplies last.
Bias currents leave `bias_gen` through PMOS mirror outputs and flow into a
diode-connected NMOS of the block that receives them, so each `ib_*` pin sits
one NMOS gate-source voltage above vss. Every bias current comes from a voltage
that is a fixed share of vdd, set across a res_high_po resistor, so a current
times a res_high_po resistance stays constant over corners.

Digital control pins (codes, selects) are full-swing levels from the logic,
high at vdd. Codes are static during a loop run.

| Block | Ports (in order) | Notes |
|---|---|---|
| bias_gen | ib_pump ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4 ib_comp vdd vss | ib_pump 16 µA, every other output 10 µA, all typical; with start-up |
| window_comparator | vc ib_comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vdd vss | winK high when vc is above threshold K: 0.50, 0.56, 0.64, 0.72 and 0.78 of vdd; tap_lo, tap_mid and tap_hi are the ladder's 0.56, 0.64 and 0.72 taps |
| vc_preset | vc tap_lo tap_mid tap_hi sel_lo sel_mid sel_hi vdd vss | one transmission gate a tap; at most one select is high; the PFD is held while one is |
| vc_follower | vc vc_ring ib_foll vdd vss | five-transistor OTA follower with NMOS input pair, then the RC filter at the ring |
| pfd | ref fb hold up upb dn dnb vdd vss | NAND tri-state; hold high keeps up and dn low |
| charge_pump | up upb dn dnb vc ib_pump trim0 trim1 trim2 vdd vss | source-switched; trim code k (trim0 the LSB) gives (7 + k)/16 of ib_pump, 7 to 14 µA at 16 µA |
| loop_filter | vc vss | R1 and C1 in series from vc to vss (inner node nz), C2 from vc to vss |
| div2_tspc | clk out vdd vss | TSPC divide-by-2 |
| div456 | clk ratio0 ratio1 fb vdd vss | ratio1 ratio0 = 00, 01, 10 divide by 4, 5, 6; a new ratio takes effect at terminal count |
| ref_buffer | ref_clk ref vdd vss | delay matched to the feedback path into the PFD |
| ring_inner, ring_end | vc_ring vmid ib_ring band0 band1 band2 fine0 ... fine6 seg1 ... seg7 out tap vdd vss | see below |
| met3_line | a b vss | ten-section RC ladder, 1 mm by 1 µm of met3 |
| divider_tap | in out vdd vss | small inverter on stage 3 of every ring |
| clock_buffer | in out vdd vss | two stages into 100 fF |

## Ring cell codes

The fine DAC has ten bits at one step size. The seven low bits are binary
(`fine0` to `fine6`), and the three high bits reach the cell as seven equal
thermometer segments (`seg1` to `seg7`, each worth 128 steps), decoded in the
logic. Equal segments keep the mid-code step (code 511 to 512) a change of one
segment against 127 binary steps of the same unit elements, rather than the
whole binary MSB against all lower bits.

Fine code `c` sets `fine` to `c mod 128` and the lowest `c div 128` segments.
Mid-code is 512: four segments on and the binary bits at zero.
