# Reference buffer drifts from the feedback path over temperature

The reference buffer is meant to match the feedback path (divider_tap output
to fb) in delay, so that the PFD compares ring and reference edges where they
really are. The plan's budget gives the two paths 30 ps of asymmetry. At the
crossings the reference path was 72.3 ps early at ss, -40 °C and 1.71 V and
42.3 ps late at ff, 125 °C and 1.71 V (feedback 761.6 and 503.8 ps). The locked
corners, which pair slow with hot and fast with cold, had shown only -7.4 and
-17.2 ps.

Its two delay inverters had long channels (l=0.535), whose delay follows
mobility and grows with heat. The feedback path is built of stacked short
devices (TSPC and C2MOS stages), whose delay follows the gate overdrive and
grows at low supply and cold. The two kinds cancel at the locked corners and
part at the crossings.

Fix: the delay stages are now four inverters of two short devices in series
on each side (all w=0.84, l=0.15), so the buffer is built like the flops it
must follow. Over the three corners and four crossings the reference less the
feedback delay is now -15.5 to +18.6 ps (`benches/div/run_div.py --only path`).
Wider PMOS (1.68 against 0.84 NMOS) or a third device in each stack tracked
less well. The buffer takes 8.9 µW at 50 MHz at typical, up from 6.4 µW.
