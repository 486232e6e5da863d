# Array bench steered its skew runs by an unsettled probe at fast, hot and low supply

At ff, 1.71 V and 125 °C the array bench's droop run (ring 1 low) gave up
after three skew runs, none within 0.5 % of 600 MHz. Band 1 read 602.0 MHz in
its 20 ns probe at the middle tap and 585 MHz in the 100 ns skew runs at the
same vc, so a bias node in the array is still moving at the end of a short
probe there. The bench took its next vc from the two points nearest 600 MHz,
which were the probe and a skew run at almost the same vc, and the secant
went nowhere (skew runs at 582.9, 584.8 and 585.0 MHz). With a 50 ns skew
run the first run also failed its own settling check, since clk_out1's
period still moved by 0.2 % within the measured cycles.

Fix: the skew runs steer by their own frequencies once there are two, and
the first of them moves along the probes' slope. The same crossing then
reached 600.01 MHz with a 100 ns skew run and gave a skew of 35.96 ps
(`benches/array/run_array.py --corner fast_hot_low --droop-ring 1`, skew
run lengthened to 100 ns from the command line, schematic). At the locked
corners every droop run and mismatch sample of the CI run of commit 7e83d40 landed within 0.5 % with its first skew run, so their runs are unchanged.
The 50 ns skew run stays the bench's length, so this crossing needs the
longer run and is not a row.
