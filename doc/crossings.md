# Corner crossings

The locked corners pair slow devices with heat, a low supply and high passives, and fast devices with cold, a high supply and low passives. Several blocks are hardest where those pairings break, so each settled block's shortest bench has also run once at four crossings of the specification's ranges (supply 1.71 to 1.89 V, -40 to 125 °C, process tt, ss and ff, passives low, typical and high). sky130 moves res and cap together, and each crossing takes res, cap and the met3 figures from the locked corner with the same passives.

| Crossing | Process | vdd (V) | Temperature (°C) | Passives | Hard for |
|---|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high (as slow) | headroom at the top of the window (follower pair, comparator mirror), preset gates at tap_lo, the slowest ring, the overdrive-limited feedback path, pump balance |
| fast_hot_low | ff | 1.71 | 125 | low (as fast) | leakage at low supply (preset, pump), the fastest top band for the dividers' counting, mobility-limited delays against overdrive-limited ones |
| fast_passives_high | ff | 1.89 | -40 | high (as slow) | fast devices against the slowest RC, with the bias currents set by high res_high_po and R1 and C1 at their highest |
| slow_passives_low | ss | 1.71 | 125 | low (as fast) | slow devices with the highest bias currents and the least headroom, C1 at its lowest |

The crossings are defined once, in `benches/spice.py`, which writes a corner header for them as for the locked corners. The bias, divider and pump benches take them by name (`--corner slow_cold`).

## Running

`make crossings` (from `benches/crossings.mk`, outside CI) runs `benches/crossings.py` at the four crossings and then at the three locked corners, two corners at a time, with one ngspice run at a time in each. Each corner runs these parts:

| Part | Bench | Crossings | Locked corners |
|---|---|---|---|
| bias | `benches/bias/run_bias.py all`, with 40 follower offset samples | yes | yes |
| div | `benches/div/run_div.py`, counting at 1.3 times the top band | yes | no |
| pump | `pump_figures` of `benches/pump/gain.py`, every trim code, ib_pump from bias_gen | yes | yes |
| filter | `benches/pump/admittance.py` | yes | yes |
| ring | the array at the top band and the band nearest 600 MHz, with the clock buffer | not now | no |

The locked corners run only the parts that the span rows are judged against. A span row has no limit of its own, and its figure must lie between the values at the locked corners, because the loop and the model were analysed over that span. Results go to `build/crossings/results.json` and `build/crossings/table.md`. The run exits non-zero when any figure misses its target, and a part whose bench fails counts as a miss on every judged row of its blocks.

The ring cell is changing, so the ring part is left out for now (`make crossings-ring` runs it with the dividers once the cell settles). The dividers then count at 1.3 times the top band stored in `benches/crossings.py`, which the ring part measured at each crossing in the first crossings runs on this branch, before the pump's three-bit trim was merged. The ring cells have not changed since. The figures are from the schematic, at band 7, vc at 0.78 of vdd and fine code 512, over 40 ns at 50 steps a cycle. The ring part now runs at 100 steps a cycle, like every other tuning run, and the stored figures stay from the 50-step runs until `make crossings-ring` runs again.

| Crossing | Top band (MHz) | Counting check (MHz) |
|---|---|---|
| slow_cold | 499.2 | 650 |
| fast_hot_low | 1030.0 | 1340 |
| fast_passives_high | 846.1 | 1100 |
| slow_passives_low | 783.8 | 1020 |

## Results

Every figure below comes from the schematic, in one run of `make crossings` on this branch (52.9 min on two cores, 5,690 CPU s). Each block table gives the figure at the four crossings and, for comparison, at the three locked corners of the same run. A value passes unless it is marked. A span row is marked "outside" where it leaves the span of the locked corners, which is worth knowing but is not a miss. The run counted five misses, all of them the pump rows at slow_cold, where the pump bench stopped. The pump rows were run again after the pump's mend and now meet their targets (see charge_pump). The pump's currents bench still finds up and down 5.2 % apart at the top of the outer window at slow_cold (failure note: Pump up and down apart at the top of the window, slow and cold).

### bias_gen

| Figure | Target | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low | typical, slow, fast | Verdict |
|---|---|---|---|---|---|---|---|
| ib_pump (µA) | 9.6 to 22.4 | 13.95 | 16.54 | 14.96 | 17.07 | 16.01, 12.79, 19.98 | pass |
| ib_pump × R1 (V) | locked span | 0.2759 outside | 0.2716 outside | 0.3005 outside | 0.2759 outside | 0.2883, 0.2760, 0.3005 | outside, by at most 1.6 % |
| start-up (µs) | at most 5 | 2.44 | 1.43 | 2.24 | 1.48 | 1.72, 1.67, 1.78 | pass |
| loop phase margin (°) | at least 45 | 60.5 | 65.3 | 60.2 | 64.7 | 61.6, 63.2, 61.3 | pass |
| power (µW) | at most 500 | 193 | 240 | 228 | 252 | 238, 184, 306 | pass |

ib_pump × R1 follows the supply, so the three crossings at 1.71 V sit with the slow corner, and fast_passives_high sits with the fast corner within 0.1 mV. fast_hot_low lies 1.6 % below the slow corner because R1 and RSET drift apart at 125 °C with low passives. The loop's gain moves by the same 1.6 %, against trim steps of up to 14 %.

### vc_follower

| Figure | Target | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low | typical, slow, fast | Verdict |
|---|---|---|---|---|---|---|---|
| follower bandwidth at 0.50 vdd (MHz) | at least 40 | 99.7 | 71.6 | 161.3 | 60.4 | 110.3, 65.7, 170.8 | pass |
| follower bandwidth at 0.64 vdd (MHz) | at least 40 | 162.5 | 101.1 | 180.6 | 100.6 | 139.9, 91.2, 202.2 | pass |
| follower bandwidth at 0.78 vdd (MHz) | at least 40 | 166.8 | 103.3 | 183.2 | 103.5 | 142.1, 93.2, 205.3 | pass |
| vc to vc_ring bandwidth (MHz) | locked span | 17.4 | 24.0 | 16.5 | 25.4 | 20.5, 15.7, 26.9 | pass |
| gain at 0.50, 0.64 vdd, worst | at least 0.9 | 0.982 | 0.984 | 0.984 | 0.983 | 0.983, 0.983, 0.984 | pass |
| gain at 0.78 vdd | at least 0.9 | 0.980 | 0.978 | 0.982 | 0.977 | 0.980, 0.979, 0.981 | pass |
| offset sigma, 40 samples (mV) | at most 3 | 2.40 | 2.35 | 2.32 | 2.45 | 2.36, 2.40, 2.36 | pass |

### window_comparator

| Figure | Target | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low | typical, slow, fast | Verdict |
|---|---|---|---|---|---|---|---|
| tap error, worst of five (mV) | within ±2 | -0.45 | -0.31 | -0.42 | -0.30 | -0.25, 0.56, -0.93 | pass |
| rising trip above its tap, worst (mV) | within ±4 | 1.03 | -0.79 | 1.24 | 0.21 | 1.02, 0.36, 1.14 | pass |
| hysteresis, smallest (mV) | at least 5 | 6.35 | 9.48 | 14.76 | 7.10 | 10.63, 6.95, 14.11 | pass |
| hysteresis, largest (mV) | at most 20 | 6.61 | 9.82 | 15.29 | 7.23 | 10.83, 7.14, 14.61 | pass |
| decision after 20 mV, rise (ns) | at most 1000 | 36.4 | 58.6 | 35.7 | 41.1 | 37.4, 62.9, 34.7 | pass |
| decision after 20 mV, fall (ns) | at most 1000 | 20.7 | 17.8 | 20.6 | 20.6 | 20.7, 21.8, 20.3 | pass |

### vc_preset

| Figure | Target | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low | typical, slow, fast | Verdict |
|---|---|---|---|---|---|---|---|
| worst settling to 5 mV (µs) | at most 11.2 | 9.31 | 5.95 | 9.30 | 5.97 | 7.46, 9.88, 5.55 | pass |
| off-state leakage into vc (pA) | at most 1000 | 2.9 | 611 | 3.2 | 62.5 | 3.0, 62.5, 3.2 | pass |

The 11.2 µs are the 560 reference cycles for which the logic holds a preset. slow_cold and fast_passives_high settle slowest because C1 is at its highest there.

### Dividers and reference buffer

| Figure | Target | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low | Verdict |
|---|---|---|---|---|---|---|
| counting check (MHz) | 1.3 times the top band | 650 | 1340 | 1100 | 1020 | |
| every division, div2_tspc and div456 at ratios 4, 5, 6 | exact | yes | yes | yes | yes | pass |
| every ratio change, at lock and late | exact | yes | yes | yes | yes | pass |
| start-up from every forced state (clocks) | settles | 6 | 6 | 6 | 8 | pass |
| feedback path delay (ps) | none | 761.6 | 503.8 | 432.5 | 722.7 | |
| reference less feedback delay (ps) | within ±30 | -15.5 | 18.6 | 3.5 | -8.0 | pass |

The locked corners do not run this part. Their figures are in the dividers note.

### charge_pump (with pfd and bias_gen)

| Figure | Target | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low | typical, slow, fast | Verdict |
|---|---|---|---|---|---|---|---|
| ib_pump from bias_gen (µA) | none | 13.98 | 16.58 | 14.99 | 17.11 | 16.04, 12.81, 20.01 | |
| zero crossing, worst code (ps) | within ±75 | 37.4 | -31.0 | -12.7 | -42.5 | -20.5, -45.0, -10.5 | pass |
| slope, code 0 (µA) | locked span | 8.24 | 9.99 | 8.76 | 9.94 | 9.31, 7.57, 11.62 | pass |
| slope, code 7 (µA) | locked span | 16.49 | 18.49 | 16.70 | 19.17 | 17.87, 14.84, 22.14 | pass |
| largest ratio of adjacent codes | at most 1.15 | 1.145 | 1.134 | 1.136 | 1.137 | 1.136, 1.135, 1.136 | pass |
| code 7 over code 0 | none | 2.002 | 1.851 | 1.906 | 1.929 | 1.919, 1.960, 1.905 | |
| leakage at 0.64 vdd, worst code (nA) | within ±10 | -0.007 | 0.024 | -0.007 | 0.024 | -0.007, 0.024, -0.007 | pass |

The pump figures come from `pump_figures` (fb offsets of -50, 0 and +50 ps, every code), run with the mended cell by `python3 benches/pump/gain.py --corner NAME` at each of the seven corners, so they replace the pump rows of the run above. In that run the bench stopped at slow_cold at code 5, whose charge was still negative at +50 ps. The trimmed up units carried about half their share there, and a full charge sweep at code 7 crossed zero at +75.2 ps. The failure note "Pump's trimmed up units nearly off at slow and cold" gives the cause and the mend, a transmission gate for each trimmed up gate, with the figures before and after.

With the mend the zero crossings at the four crossings lie within ±42.5 ps. At slow_cold the crossing is positive and grows with the code, because up still delivers 2.8 % less than down at 0.64 of vdd there. The largest step is from code 0 to code 1 at slow_cold, 1.145. That is inside the plan's bar of 1.15 for a trim step, though just above the units' own ratio of 8/7 = 1.143. The slope near zero offset at slow_cold is 1.35 times the DC current at every code, so its steps keep the full unit ratio, while at the other corners it is a larger multiple at the low codes than at the high ones, which narrows their steps. The mend raised the code 7 slope at the locked corners and the other crossings by 0.3 to 1.9 %.

### loop_filter

| Figure | Target | slow_cold | fast_hot_low | fast_passives_high | slow_passives_low | typical, slow, fast | Verdict |
|---|---|---|---|---|---|---|---|
| R1 (kΩ) | locked span | 19.77 | 16.42 | 20.08 | 16.16 | 18.01, 21.58, 15.04 | pass |
| C1 (pF) | locked span | 40.83 | 32.18 | 40.83 | 32.18 | 36.39, 40.83, 32.18 | pass |
| C2 (pF) | locked span | 2.159 | 1.704 | 2.159 | 1.704 | 1.925, 2.159, 1.704 | pass |

The MIM capacitors follow the passives alone. R1 moves with temperature too, so the crossings at -40 °C lie between the locked corners' values.

### Ring array

The array bench's droop run (ring 1 at the line's end 10 % low) ran once at two crossings with the landed ring cell, outside `make crossings`, by `benches/array/run_array.py --corner NAME --droop-ring 1` with the skew run lengthened to 100 ns and, at slow_cold, the band search started at band 7 with 40 ns probes. Both changes are made from the command line for these runs only.

| Figure | Target | fast_hot_low | slow_cold |
|---|---|---|---|
| band and vc for 600 MHz | inside the outer window | band 1, 0.655 of vdd | none: band 7 gives 402.3 MHz at 0.64 and 476.3 MHz at 0.78 of vdd |
| skew_ps, drooped end ring | at most 70 | 35.96 | not run |
| falling-edge skew (ps) | none | 113.4 | not run |
| ring-node skew (ps) | none | 4.16 | not run |

At slow_cold the array cannot reach 500 or 600 MHz in any band, so the PLL cannot lock at those operating points there. The ring slows as it cools (failure note: Band drift over temperature far beyond the plan), and the locked slow corner pairs slow devices with heat, where the ring is faster. This miss stays listed under corner-crossings.

At fast_hot_low a 20 ns probe at band 1 read 602.0 MHz where the 100 ns skew runs at the same vc read 585 MHz, and a 50 ns skew run had not settled (the period of clk_out1 moved by 0.2 % within its last cycles). The bench now steers its skew runs by their own frequencies once it has them. The skew of 35.96 ps comes from clk_out1's buffer on the drooped supply (26 ps early against the mean), since the ring nodes agree within 4.2 ps.

## Mends

No block of this group missed a target at the crossings on the merged branch, so nothing was mended in this run. The mends below were made earlier on this branch, at the first runs of the crossings, and this run confirms them at all four crossings. The locked-corner figures of the same run agree with the bias note and the pump note within the last digit given there, so the mends moved nothing at the locked corners.

| Block | What missed | Mend | Failure note |
|---|---|---|---|
| vc_follower | gain 0.82 at 0.78 vdd, slow_cold | low-threshold PMOS load, wider pair, tail 1:3 | Follower out of saturation at the top of the window, slow and cold |
| window_comparator | top trip 13.8 mV above its tap, slow_cold | low-threshold mirror, gain device and hysteresis copy | Top comparator trips late at slow and cold |
| vc_preset | 12.0 µs to settle, slow_cold | low-threshold transmission gates | Preset gates nearly off at tap_lo, slow and cold |
| ref_buffer | -72.3 ps at slow_cold and +42.3 ps at fast_hot_low against the feedback path | delay stages of stacked short devices | Reference buffer drifts from the feedback path over temperature |

The charge pump's miss at slow_cold is in a block outside this group and was mended with the pump (see charge_pump).

## Rows to keep

Only slow_cold and fast_hot_low can be rows, because a row can move a locked corner's supply and temperature (`at`) but not its passives. slow_cold is the slow corner at -40 °C, and fast_hot_low is the fast corner at 1.71 V and 125 °C. The passives crossings stay listed in this note.

The rows worth keeping are those that guard a mend above. They need a bench that prints their figures, which `benches/crossings.py --signoff` does. It runs the bias part (without the offset samples) and the reference path part of the divider bench at `$SIGNOFF_CORNER` in `$SIGNOFF_DIR`, takes signoff's header, and prints `follower_gain_hi`, `comparator_trip_worst_mv`, `comparator_hysteresis_min_mv`, `preset_settle_us` and `ref_less_feedback_ps`. `benches/spice.py` takes the supply and temperature from `SIGNOFF_VDD` and `SIGNOFF_TEMP` at signoff's corner, so the benches' own levels follow a row's `at`. Under signoff the bias and divider benches include `$SIGNOFF_NETLIST` in place of the cell files. `signoff sim signoff/sdo_clock.toml crossing --corner slow --at temp=-40` printed the same figures as the crossings run (follower gain 0.980, worst trip 1.03 mV, smallest hysteresis 6.35 mV, preset settling 9.31 µs, reference less feedback -15.5 ps), in about 180 CPU s for its two runs.

```toml
[[bench]]
name = "crossing"
command = "python3 benches/crossings.py --signoff"
cell = ["bias_gen", "vc_follower", "window_comparator", "vc_preset", "loop_filter", "ref_buffer",
        "divider_tap", "div2_tspc", "div456"]
minutes = 10

[[spec]]
name = "follower_gain_slow_cold"
figure = "crossing.follower_gain_hi"
min = 0.9
corners = ["slow"]
at = {temp = -40}
reason = "the follower's pair leaves saturation at the top of the window only with slow devices, cold and a low supply"
about = "Small-signal gain of vc_follower at 0.78 of vdd, ss, 1.71 V, -40 C"

[[spec]]
name = "comparator_trip_slow_cold"
figure = "crossing.comparator_trip_worst_mv"
min = -4
max = 4
corners = ["slow"]
at = {temp = -40}
reason = "the top comparator's mirror loses headroom only with slow devices, cold and a low supply"
about = "Rising trip of the worst window comparator above its tap, ss, 1.71 V, -40 C"

[[spec]]
name = "comparator_hysteresis_slow_cold"
figure = "crossing.comparator_hysteresis_min_mv"
min = 5
corners = ["slow"]
at = {temp = -40}
reason = "the hysteresis copy is smallest with slow devices and cold"
about = "Smallest hysteresis of the five window comparators, ss, 1.71 V, -40 C"

[[spec]]
name = "preset_settle_slow_cold"
figure = "crossing.preset_settle_us"
max = 11.2
unit = "us"
corners = ["slow"]
at = {temp = -40}
reason = "the preset gates conduct least at tap_lo with slow devices, cold and a low supply"
about = "Worst settling of a vc preset to within 5 mV, against the logic's 560 reference cycles"

[[spec]]
name = "ref_path_slow_cold"
figure = "crossing.ref_less_feedback_ps"
min = -30
max = 30
unit = "ps"
corners = ["slow"]
at = {temp = -40}
reason = "the reference buffer and the feedback path part most where low supply meets cold"
about = "ref_clk to ref less ring tap to fb delay, ss, 1.71 V, -40 C"

[[spec]]
name = "ref_path_fast_hot_low"
figure = "crossing.ref_less_feedback_ps"
min = -30
max = 30
unit = "ps"
corners = ["fast"]
at = {vdd = 1.71, temp = 125}
reason = "the reference buffer and the feedback path part most where low supply meets heat"
about = "ref_clk to ref less ring tap to fb delay, ff, 1.71 V, 125 C"
```

A row on the pump's balance at slow_cold (the model bench's `block_pump_zero_crossing_ps`, within ±75 ps, slow at -40 °C) can come now that the pump is mended. The cases below stay listed only:

| Case | Figure | Why only listed |
|---|---|---|
| fast_passives_high, slow_passives_low | every figure | no row can move the passives off a locked corner |
| fast_hot_low | preset leakage, 611 pA against 1000 | the highest leakage, but its share of static phase error is below 1 ps |
| fast_hot_low | dividers counting at 1340 MHz | the counting check needs the ring's top band, and the ring is changing |
| slow_passives_low | follower bandwidth at 0.50 vdd, 60.4 MHz against 40 | the lowest bandwidth, at a passives crossing |
| fast_hot_low | ib_pump × R1, 1.6 % below the locked span | no limit of its own, and small against a trim step |

## Loop, array and model at the passives crossings

The loop bench and the array's droop run (ring 2) ran once at fast_passives_high and slow_passives_low on the second cut (commit 3524e66, schematic, outside CI): the loop locked at both (static phase error 31.97 and 38.41 ps, model agreement 7.12 and 9.50 %, power 7.76 and 7.19 mW) and the array's skew was 3.26 and 2.42 ps. The commands were `python3 benches/loop.py --corner NAME` and `python3 benches/array/run_array.py --corner NAME --droop-ring 2`.

The model bench ran once at the same two crossings on commit 1312416 (`python3 benches/model/run.py --corner NAME --workers 2`, schematic and model): loop bandwidth 1.79 to 2.44 and 1.75 to 2.50 MHz over its four cases, phase margin at least 49.7° and 52.8°, three points calibrated, relock 2.61 and 1.65 µs, reference spur -85.8 and -76.8 dBc, and jitter 26.3 and 19.6 ps, which misses as at the corners. At slow_passives_low the downward ramp lost lock, as at the corners; at fast_passives_high both ramps held, with a peak of 111.7 ps.

## Not run

- The loop, the array and the model at slow_cold and at the fast and hot
  crossings, where the ring's top band stops at 482 MHz or its lowest state
  does not oscillate (pending row `corner-crossings`).
- `make crossings-ring` (the ring part with the dividers' counting check) on the final ring cell. The ring bench ran at slow, 1.71 V, -40 °C and at fast, 1.71 V, 125 °C on the steered cell before its band 0 lift (ring document, Crossings and tripled wire loads), and the array's droop run at fast_hot_low and slow_cold on the landed cell before the steering (Ring array above). Both found the top band below 500 MHz at slow_cold. The top bands that the dividers use are still those of the first 50-step crossings runs.
- The clock buffer delay therefore has no crossing figure. The failure note "Clock buffer delay four times the plan's figure" covers it at typical and slow_cold from the first runs.
- The pump's currents, tail charge and full charge sweeps, except the slow_cold runs of the pump's failure note. The pump part covers every code with the slope and zero crossing near zero offset only.
- The dividers' power and the reference buffer's power, which the divider bench prints but which are not judged here.
- No crossing was run with mismatch except the follower's 40 offset samples.
