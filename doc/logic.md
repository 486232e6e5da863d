# Control logic

sdo_ctrl is the SystemVerilog logic beside the analog loop. After reset it
calibrates all three operating points, one after the other: it finds each
point's band, measures the oscillator gain to set the pump trim, and centres
the fine code so that vc rests at the middle tap. It then runs the point on
op_sel from the stored codes, reports lock, and steps the fine code when
temperature drift pushes vc out of the inner window. Everything runs on
ref_clk except one small counter clocked by fb.

The RTL is in `rtl/`, one module a file, with `sdo_ctrl.sv` on top. It
synthesises with Yosys (`read_slang`, then `synth`), which
`tests/test_logic_synth.py` checks.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | in | 50 MHz reference, the logic's clock |
| rst_n | in | asynchronous reset, active low; release is synchronised in each clock domain |
| op_sel[1:0] | in | operating point 0, 1 or 2 (400, 500, 600 MHz); 3 is ignored |
| fb | in | divider output, counted by its own clock domain |
| win[4:0] | in | window comparators, winK high when vc is above 0.50, 0.56, 0.64, 0.72, 0.78 of vdd |
| band[2:0] | out | band of the ring cells |
| fine[6:0], seg[7:1] | out | ten-bit fine code c: fine = c mod 128, and the lowest c div 128 segments on |
| fine_fast | out | shorts the ring cells' fine filter resistor; high for 15 cycles from every load and band step |
| ratio[1:0] | out | 00, 01, 10 divide by 4, 5, 6 after the divide-by-2 |
| trim[2:0] | out | pump trim code k, (7 + k)/16 of ib_pump |
| sel_lo, sel_mid, sel_hi | out | vc_preset selects, at most one high |
| pfd_hold | out | holds the PFD in reset |
| lock | out | lock indicator |
| cal_fail | out | calibration failed or the fine range ran out; stays high until reset |

Every output comes straight from a flop. During reset the outputs read band 4,
fine code 512, ratio 0, trim 3, no select, pfd_hold and fine_fast high, lock
and cal_fail low.

## Counting fb

fb runs up to 175 MHz during band search and is exactly 50 MHz in lock, with
its rising edges aligned to those of ref_clk. A 4-bit Gray counter clocked by fb
(`sdo_fb_counter`) is sampled on the falling ref_clk edge, half a period from
the aligned edges, through two flops. The difference of successive samples is
the number of fb edges in each reference cycle, two cycles late. A Gray sample
taken while the counter moves is either the old or the new value, so a count
over any number of cycles is exact to one edge at each end.

Two counts use these edges. `sdo_count_window` counts over 64 or 512 cycles on
request from the sequencer, and `sdo_lock_detect` counts over free-running
64-cycle windows.

## Start-up calibration

The sequencer (`sdo_sequencer`) takes each point in turn, 0, 1 and 2, through
the states below. op_sel is not read until all three are done.

| State | vc | Codes | Leaves when |
|---|---|---|---|
| PRESET_MID | forced to tap_mid | band 4, fine 512, ratio of the point | 560 cycles have passed |
| SEARCH_SETTLE, SEARCH_COUNT | tap_mid | trial band | each band settles 8 cycles and is counted over 64 |
| CHECK | tap_mid | band nearest the target | at once: on to GAIN_LO, or to STORE with cal_fail |
| GAIN_LO, GAIN_LO_COUNT | tap_lo | chosen band | 560 cycles, then a 512-cycle count |
| GAIN_HI, GAIN_HI_COUNT | tap_hi | chosen band | 560 cycles, then a 512-cycle count; sets trim |
| RELEASE | loop closed | chosen band and trim | 512 cycles for the loop to settle |
| CENTRE | loop closed | fine steps by one every 16 cycles | win2 changes state, or fine reaches 0 or 1023 (cal_fail) |
| STORE | loop closed | | codes written for the point; next point, or RUN after point 2 |
| RUN | loop closed | stored codes of op_sel | |

The preset needs 6.4 to 7.9 µs at typical and up to 10.1 µs at slow to bring
vc within 5 mV of a tap through the loop filter (preset bench), so each preset
waits 560 cycles, 11.2 µs.

Band search counts 64 cycles against 64 by binary steps. Band 4 is counted
first; a count of 64 or less keeps the bit, and the next lower bit is tried,
so three counts bracket the target. Band 0 is counted as well when the steps
ended there, since the steps never count it. Of all the bands counted, the one
whose count lies nearest 64 is kept, and the two bands either side of the
target are always among them. Adjacent bands are about 13 % apart, so the kept
band is at most about 6.5 % from the target. If even that band counts more than
17 away from 64 (27 %, beyond the fine range of at least 21 % and the inner
window of about 7 % together), cal_fail is raised, the point keeps that band
with fine at mid-code and trim 3, and calibration goes on with the next point.

The gain is measured in the chosen band with vc forced to tap_lo and then to
tap_hi. delta, the count at tap_hi less the count at tap_lo over 512 cycles, is
about 74 for a Kvco/f of 0.5 per volt. The taps and the pump current both scale
with vdd, so delta alone sets the loop gain. The trim code is the first entry
of `rtl/trim_table.mem` that delta reaches (entries for codes 0 to 7, falling,
the last zero), so a steeper oscillator gets a smaller pump current. Python
reads the same file through `model/trim.py` (`load_table()`, `trim_code()`),
so the transistor loop bench can use exactly this rule.

The table is generated by `model/make_trim_table.py` (`make logic-trim-table`).
For each pair of neighbouring codes it finds the delta at which the two codes'
closed-loop bandwidths lie equally far from the aim in ratio, using the pump's
charge slope near zero offset for each code, R1, C1, C2, the follower and
ring-filter poles and half a reference period of sampling delay. The aim is
1.94 MHz rather than 2.0 MHz, the geometric middle of the loop_bandwidth row,
because a trim step of up to 8/7 and the model bench's case with the pump 20 %
high must both fit inside 1.5 to 2.5 MHz at the slow corner. The committed
table comes from the model bench's block measurements at typical, whose fields
are kept in `model/trim_inputs.json` so that the table can be made again:

| Trim code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| smallest delta | 122 | 109 | 98 | 89 | 82 | 76 | 71 | 0 |

At plan values every delta between the lowest and highest threshold gives a
bandwidth within 8 % of the aim (`tests/test_logic_trim.py`). A delta below
71 gets code 7, the largest pump current.

Centring closes the loop with the new trim, waits 512 cycles, and then steps
the fine code towards the middle tap, one code every 16 cycles, until the
middle comparator changes state. vc above the middle tap asks for a higher fine
code. The step is slow enough for the loop to follow (about 1 mV of vc a
step), so vc ends within the comparator's hysteresis and one or two steps of
the tap.

## Run, lock and operating-point changes

In RUN the outputs carry the stored band, fine and trim of the active point and
its ratio. op_sel passes two flops and must read the same on two cycles before
it is taken.

Lock is judged on 64-cycle windows. A window is good when it counts exactly 64
and vc stays inside the inner window (win1 high, win3 low) throughout. Lock is
asserted after four good windows in a row, once the relock timer has run out
and vc is inside the inner window, and cleared by a window that counts 62 or
less or 66 or more, or at once by vc outside the outer window (win0 low or win4
high).

A change of op_sel in RUN clears lock in the same cycle that it loads the new
point's codes, with no preset, and restarts the relock timer of 180 cycles,
3.6 µs. The windows run on through the change: while the loop settles after a
change, the count still reads 64, because the phase moves by much less than a
feedback period. Lock is therefore asserted again when the timer runs out if
the last four windows were good, so the tile never takes a settling clock for
a valid one. The divider takes a new ratio only at its terminal count, so the
first feedback cycle after a change is at the old ratio.

| Timing | Cycles | Time |
|---|---|---|
| op_sel change to lock low | 4 | 80 ns |
| op_sel change to lock high again | 186 | 3.72 µs |
| reset to lock at any op_sel, plan values | 14,532 | 290.6 µs |

The last two rows come from the closed-loop model with plan values (`make
logic-scenarios`, relock and cold_start), the first from the same runs and the
logic bench.

## Drift tracking

`sdo_drift_track` watches the inner window in RUN, except while the relock
timer runs. Once vc has been outside it for 16 cycles, the fine code is stepped
by one towards the middle tap, at most once every 100 cycles (2 µs), until the
middle comparator changes state. vc above the middle tap steps fine up. Each
step is applied to the stored fine codes of all three points, because the
drift is common to every band. A stored code that would pass 0 or 1023 stays
where it is and raises cal_fail; the band never changes in RUN.

## Fine filter bypass

The ring cells pass the fine DAC's current through an RC of at least 0.7 µs,
so that a tracking step reaches the ring slowly. fine_fast shorts that
resistor. The logic raises it for 15 reference cycles (0.3 µs) whenever it
loads an operating point's codes or steps the band, so that relock and band
search do not wait for the filter. A load is any change of the point whose
codes the outputs carry: each calibration point as the sequencer starts it,
the entry to RUN with the point on op_sel, and every op_sel change in RUN.
Fine steps alone, in centring or in drift tracking, never raise it. fine_fast
rises on the same edge as the new codes, and a load within the 15 cycles
starts them again. Reset holds fine_fast high, and it falls 15 cycles after
the synchronised release, as for the load of point 0's start codes.

## Preset and PFD hold

A select rises one cycle after pfd_hold and falls one cycle before it, and a
change from one tap to another passes through a cycle with no select, so the
PFD is held whenever vc is forced and two taps are never joined. The harness
counts every falling edge at which a select is high without pfd_hold or two
selects are high, and each case of the logic bench checks that count.

## Registers

| Register | Width | Module | Holds |
|---|---|---|---|
| count_fb, gray_fb | 4, 4 | sdo_fb_counter | fb edges, in the fb domain |
| gray_meta, gray_sync | 4, 4 | sdo_fb_counter | the Gray count, on the falling ref_clk edge |
| edges | 3 | sdo_fb_counter | fb edges of the last reference cycle |
| state, timer | 4, 10 | sdo_sequencer | calibration state and its cycle count |
| sar, bit_index, best_band, best_error | 3, 2, 3, 11 | sdo_sequencer | band search |
| count_lo | 11 | sdo_sequencer | 512-cycle count at tap_lo |
| bands, fines, trims | 3 × (3, 10, 3) | sdo_points | stored codes of points 0, 1, 2 |
| cycle, total, window_count, good, timer | 6, 9, 9, 3, 8 | sdo_lock_detect | lock windows and relock timer |
| outside, spacing, tracking | 5, 7, 1 | sdo_drift_track | time out of the inner window, step spacing |
| active, op_last | 2, 2 | sdo_ctrl | the running point and op_sel filter |
| source_last, fast_left, fine_fast | 3, 4, 1 | sdo_ctrl | the point on the outputs, and the fine_fast pulse |

Yosys maps the whole logic to about 1,450 cells, 271 of them flip-flops
(`make logic-synth`).

## Timing exceptions for the flow

fb is a second clock, up to 175 MHz at the fast corner. The only paths from the
fb domain are the Gray bits into `gray_meta`, a synchroniser on the falling
ref_clk edge. win[4:0] and op_sel are asynchronous levels into two-flop
synchronisers. The path from `gray_sync` (falling edge) to `binary_last` and
`edges` (rising edge) has half a period.

## The closed loop with the model

The bench and the model's long runs close the loop around the RTL in Icarus
through cocotb. `model/plant.py` is the loop advanced in reference cycles: the
PFD with its edges in time order, the pump as its charge slope per trim code
with offset and leakage, the R1-C1-C2 filter solved exactly over each stretch
of constant current, the follower and ring-filter poles, the array's frequency
from LoopParams.frequency() with the fine filter (which band steps and point
loads pass through too), fine_fast and the phase jump of a fine code change (model note, Fine path of the reference-cycle plant), the dividers, the preset through the tap's source resistance and the
window comparators with hysteresis. It gives the fb edges, the comparator
levels and the phase error at the PFD each cycle. Its phase-step response
follows the linear loop with the sampling delay to within 20 ps of a 1 ns step
(`tests/test_logic_plant.py`).

`benches/logic/sdo_harness.sv` holds sdo_ctrl, and ref_clk comes from cocotb's
clock. Python steps the plant over batches of up to 64 reference cycles and
writes the batch's fb edges and comparator levels, at picosecond resolution,
into one wide vector that a Verilog task plays out. When any output of the
logic changes, the batch is cut at the next falling edge, the plant is run
again from the batch start to that edge, and the new codes apply from there.
Codes thus reach the plant half a cycle after the rising edge that set them.

`model.closed_loop.run(scenario, params_json, out_json, workdir, options)`
runs one scenario and returns its results, which it also writes to out_json.

| Scenario | What it does | Results |
|---|---|---|
| cold_start | reset, calibration and lock at each op_sel in turn (ops, temp) | calibrated_points, and for each run the lock time, stored codes, nearest bands |
| ramp | calibration and lock at one end of -40 to 125 °C, then a ramp at 10 °C/ms to the other end, started from the worst band residual (direction, op, residual, worst_step, every_fine_step, every_fine_jump_s) | ramp_unlocks, peak_error_ps, fine codes, segment boundaries crossed, a trace every 10 µs |
| relock | the six op_sel changes from stored codes, each observed for 12 µs (temp, excursion, worst_step) | relock_us, the worst time to within 50 ps of the settled error, and each change's lock timing |

Both ramp and relock put the worst fine step under mismatch,
`fine_step_worst`, at every segment boundary unless worst_step is false.
`model/closed_loop.py` run on its own takes plan values with the code-change
jumps kept in `model/trim_inputs.json`, and `--drift-factor X` gives every
band a drift of X from -40 to 125 °C.

The worst band residual scales every band so that the target lies between two
bands, 1.5 counts nearer the one against the drift: the slower band for a ramp
upwards, the faster one downwards.

`make logic-scenarios` runs cold start, then relock and both ramps at drift
factors of 1.15 and 1.44. Its figures are in the model note (Fine path of
the reference-cycle plant, Scenarios at plan values). In short, at plan
values with the fine filter and fine_fast, relock takes 2.15 µs at worst
(4.57 µs with the filter never shorted), the ramps at ×1.15 keep lock with
peaks of 105.9 and 97.8 ps, and at ×1.44 the fine range runs out both ways
and the ramp downwards loses lock.

## The logic bench

`benches/logic/run.py` is the logic bench of `signoff/sdo_clock.toml`. It runs
the cases of `benches/logic/cases.py` in one Icarus run at plan values and
prints `failures`, `no_band_flagged`, `unknown_outputs` and `cases`.

| Case | Checks |
|---|---|
| reset_leaves_no_unknown_output | every output bit known during and after an asynchronous reset, with fb running and stopped |
| fb_at_50mhz_counts_64 | fb at exactly 50 MHz on the reference edges and 100 ps either side: every window counts 64 |
| fb_sweep_counts_within_one | fb at eleven frequencies from 25 to 115 MHz: every window within one of 64 fb/50 MHz |
| cold_start_op0, _op1, _op2 | lock from reset with all points calibrated, the nearest band at each, vc within 20 mV of the middle tap |
| op_change_during_calibration | op_sel moves twice during calibration; all points still calibrate and the last op_sel locks |
| op_changes_clear_and_restore_lock | all six changes: lock low within 0.1 µs, back within 4 µs |
| vc_above_inner_window_keeps_lock, vc_below_... | comparators held between the inner and outer thresholds for 2,000 cycles: lock stays, fine steps one way at least 100 cycles apart, and all stored codes follow |
| fine_fast_at_loads_and_band_steps_only | reset, calibration, lock, the six op_sel changes and tracking both ways: fine_fast rises exactly where the band or point changes and nowhere else, every pulse lasts 15 falling ref_clk edges, and it stays low across every centring and tracking step |
| no_band_fits_raises_cal_fail | every band at half its frequency: cal_fail rises |
| fine_runs_out_in_a_ramp | a 30 % drift at 50 °C/ms: cal_fail rises, the band never moves |

All thirteen cases pass (45 s of CPU, `make logic` on this branch). The
planted fault `tests/faults/band-search-farthest.patch`, a band search that
keeps the farthest band it counted, fails nine of them (run on a patched copy). Copies of the
RTL with fine_fast also raised by fine steps, with a pulse of 16 cycles, and
with loads taken from band steps alone each failed the fine_fast case.

## Not covered yet

The logic has not been through the OpenROAD flow, so its slack at the
corners is not known. No gate-level simulation was run. The scenarios above use
plan values with the jumps measured at typical; the worst step under mismatch
is the plan's 0.165 % until a fixed-seed ring run measures it, and the fine
filter's time constant the plan's 0.7 µs until the block bench measures it.
