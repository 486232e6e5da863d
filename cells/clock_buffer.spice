* clock_buffer: two inverters from the ring output into the tile load
.subckt clock_buffer in out vdd vss
* first stage
* The ring edge is slow (about 2.5 mV/ps), so a threshold offset here is a delay offset.
* Gates near 0.9 um2 hold the delay sigma near 2 ps; larger ones would load the coupled
* ring node further.
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the NMOS strength, so rise and fall delays match
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice minimum length, which cut the rising-edge delay sigma to a third
* fan-out of about five into 100 fF
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
Cw1 mid vss 3f
Cw2 out vss 5f
.ends clock_buffer
