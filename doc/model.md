# Phase-domain model

The model describes the locked loop in the phase domain, with its parameters
measured at the same corner by block benches on the schematic. It lives in
the Python package `model/`, and the model bench (`benches/model/run.py`,
the `model` bench of the signoff configuration) runs the block benches, fills
a `LoopParams` and computes the loop figures of the specification from it.
The loop bench then compares the model's phase-step response with the whole
transistor loop's.

## Loop

The PFD and pump deliver a charge per reference period in proportion to the
edge offset at the PFD, so in the phase domain the pump is a current
`icp · θe / 2π`, where `icp` is the pump's charge per second of offset near
zero offset. This is the slope of the pump's charge against offset, about
1.2 times its DC current, and not the DC current. The filter is R1 in series
with C1, and C2 from vc to ground. C2 in the model holds every shunt
capacitance on vc: the filter's own C2 and the load of the followers,
comparators, preset, pump and the 300 fF wire (about 0.48 pF in all). The
follower and the ring-side RC filter add two poles, and the loop delay is
half a reference period for the sampling plus the feedback path's delay. The
open-loop gain is then

    G(s) = icp · Z(s) · P(s) · Kvco / (N s) · exp(-s (T/2 + t_fb))
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
    P(s) = 1 / ((1 + s/ωf) (1 + s/ωr))

with Kvco in Hz/V from vc (the follower's gain included), N the ratio and T
the reference period. `model.loop.Loop` holds one operating point and gives
`open_loop`, `closed_loop` (G/(1+G), feedback over reference phase),
`crossover_hz`, `phase_margin_deg` and `bandwidth_hz`. The bandwidth is where
the closed loop falls to half power, above its peaking. The phase is summed
term by term, so it never wraps.

Each noise source reaches the output phase through its own transfer
function, which the noise model multiplies by the source's spectrum.

| Source | Function | Shape |
|---|---|---|
| reference phase | `reference_to_output` | N·G/(1+G), low-pass |
| pump current noise into vc (per A) | `pump_current_to_output` | (2π/icp)·N·G/(1+G), low-pass |
| voltage in series with R1 (per V) | `r1_voltage_to_output` | band-pass |
| voltage at the follower input (per V) | `vc_voltage_to_output` | band-pass |
| free-running oscillator phase | `oscillator_to_output` | 1/(1+G), high-pass |

![Loop gain at the three corners](plots/model_loop.png)
![Noise shaping at typical](plots/model_noise_shaping.png)

Both plots are drawn by `benches/model/plots.py` from the model bench's
results at the three corners of the run described under Results, with the
loop at 600 MHz and the middle tap.

### Phase step

`model.loop.phase_step` follows the loop one PFD event at a time. Between
events the pump current is constant, so the filter, follower, ring filter and
oscillator phase advance exactly on the eigenvectors of their state matrix.
The pump turns on at the first of the two edges and off at the second, and
the feedback edge reaches the PFD after the feedback path's delay. The pump's
charge against offset is `icp_far·w + (icp - icp_far)·knee·tanh(w/knee)` for
a pulse of width w, because the pump delivers about a fifth more charge per
nanosecond near zero offset than far from it. Tests compare the result with
a 1 ps fixed-step run of the same loop (within 2 ps over 12 cycles) and with
the logic's reference-cycle plant (`model/plant.py`), which takes the pump as
linear (within 0.1 ps over 40 cycles with a linear pump).

The loop bench calls `model.loop.phase_step_response(params, trim_code,
step_s, cycles, freq_error)`, which builds the loop that the transistor bench
runs: the band nearest 600 MHz at the middle tap, fine at mid-code, vc where
that band gives 600 MHz, and the trim code given. It returns the offset
(feedback edge less reference edge) at each reference edge, starting at the
step, and can start the oscillator off frequency by `freq_error`.

![Phase step at the three corners](plots/model_step.png)

In the first few cycles the reference-cycle response runs ahead of the
continuous-time loop with half a period of delay, by up to 78, 105 and 81 ps
of the 1 ns step at typical, slow and fast. The continuous form spreads each
pulse's charge over a period, while the filter's R1·C2 time constant (about
40 ns) and the two poles after it are not much slower than the period. The
two agree within 3 % of the step when the loop is slowed by 16, where the
sampling no longer matters. Frequency-domain figures use the continuous
form, as is usual, and the comparison with transistors uses the
reference-cycle form.

### Reference spur

In lock the pump delivers up and down pulses of almost equal charge in every
period. Its current at the reference frequency (the fundamental of one
period's current into the filter, at the zero crossing of the net charge)
puts a ripple on vc through the filter. The ripple reaches the ring through
the follower and ring filter and modulates the oscillator, and each sideband
of the narrowband FM lies β/2 below the carrier, β being the peak frequency
deviation over the reference frequency (`model.spur.ref_spur_dbc`).

## Parameters from the block benches

The model bench measures every parameter at the corner it runs at, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` under signoff. `loop_params.measure()`
is the block stage on its own: it runs the benches below, at most three
ngspice runs at once, and returns the `LoopParams` and the raw figures, so
that the loop bench can run it before its transistor deck.

| Parameter | Bench | How it is measured |
|---|---|---|
| tuning of every band | array tuning runs of the loop bench, 100 steps a ring cycle | band nearest 600 MHz at the five window shares, every band at the middle tap |
| fine code law | plan value | frequency as the 0.45 power of the current, 420 fixed units under 1024 |
| drift | array tuning run at -40 and 125 °C | band nearest 600 MHz at the middle tap, the same share for every band |
| icp per trim code, pump shape, zero crossing | pfd, charge_pump and loop_filter with bias_gen feeding the pump | net charge over a period at fb offsets of ±50, ±300 and ±1000 ps; slope from ±50 ps, shape fitted to all six |
| ripple current | same runs | fundamental of the pump current at ±50 ps, interpolated to the zero crossing |
| R1, C1, C2 | AC admittance of loop_filter | fitted (worst relative error 1e-8) |
| load on vc | AC admittance of bias_gen, window_comparator, vc_preset, pfd, charge_pump (held) and ring_array, with the top level's wire load | mean capacitance from 0.3 to 3 MHz, vc at 0.62 of vdd |
| follower and ring-filter poles | same AC run | half-power frequency of ring 2's follower output, and of vc_ring2 over it |
| feedback path and ref_buffer delays | the divider bench's decks | rising edges at half vdd, 600 MHz ring, ratio 6 |

Some rows stand in for benches that other parts of the project bring, each
behind one function of `benches/model/loop_params.py` that will call the real
bench. The tuning of bands other than the one holding 600 MHz is scaled from
that band's curve, because bands multiply the V-to-I current and so share its
shape. The fine law is the plan's, and no phase jump of a fine code change is
applied yet. The slope per trim code is the slope at one code scaled by the
three-bit trim's (7 + k)/16, and with the first cut's two-bit pump that code
is the one at 16 µA. Where the pump bench's slope for every code
(`benches/pump/gain.py`) is in the tree, it takes over. Every LoopParams
names its stand-ins in `sources`.

The trim code comes from the gain count delta through the logic's table
(`model/trim.py`, which reads `rtl/trim_table.mem`). That table is still the
one generated from the plan's LoopParams.

## Results

From the model bench's runs on the schematic at each corner
(`benches/model/run.py`, one ngspice run at a time), evaluated again from
their block figures by `run.py --blocks` after the last change to the model
code. The block benches are those of this commit and took 714, 625 and 706 s
of ngspice CPU at typical, slow and fast, and the logic's four scenarios
about 165 s of CPU at each corner.

| Figure | typical | slow | fast |
|---|---|---|---|
| band for 600 MHz, fine code, trim code (logic cold start) | 4, 593, 2 | 7, 508, 6 | 2, 605, 1 |
| Kvco at the middle tap (MHz/V) | 452 | 326 | 526 |
| icp at that trim code (µA) | 10.9 | 13.1 | 12.0 |
| loop_bw_mhz, lock at the middle tap | 1.949 | 2.005 | 2.099 |
| loop_bw_mhz, lock at tap_lo | 2.218 | 2.292 | 2.447 |
| loop_bw_mhz, lock at tap_hi | 1.689 | 1.740 | 1.776 |
| loop_bw_mhz, pump 20 % high | 2.355 | 2.368 | 2.556 |
| phase_margin_deg, middle tap, tap_lo, tap_hi, pump high | 54.5, 53.2, 55.5, 52.5 | 51.8, 49.4, 53.8, 48.6 | 54.4, 53.6, 54.8, 53.2 |
| 1 ns step: within 50 ps, within 10 ps (µs) | 1.22, 1.94 | 1.26, 2.40 | 1.06, 1.46 |
| ref_spur_dbc | -78.8 | -83.6 | -74.8 |
| calibrated_points | 3 | 3 | 3 |
| ramp_unlocks, up and down | 0, 1 | 0, 1 | 0, 1 |
| peak error of the ramp up (ps); the ramp down loses lock | 121.0 | 157.1 | 86.3 |
| ramp_peak_error_ps as printed, the worse of the two | 22106 | 21284 | 21510 |
| relock_us, worst of the six changes | 1.59 | 2.89 | 1.59 |

Every bandwidth and margin lies inside its row except the fast corner with
the pump 20 % high, 2.56 MHz against 2.5. The trim steps by up to 8/7, so the
middle-tap bandwidth lands anywhere from 1.87 to 2.14 MHz, and on top of that
the gain at the lock point moves by +13 to +16 % and -12 to -15 % across the
inner window. A table aimed at about 1.94 MHz, the geometric middle of the
row, leaves only a few percent at either end but fits all four cases.

Cold start calibrates all three points and relock stays within 2.9 µs at
every corner. The ramps fail. Downwards from 125 °C the fine code runs to 1023
and the logic raises cal_fail, and upwards the peak error is 121 and 157 ps
at typical and slow. Both come from the ring's drift over temperature at fixed
codes, 50, 43 and 39 % end to end at typical, slow and fast against the plan's
14 % (failure note: band drift over temperature far beyond the plan).

## Mode table

Codes as the logic stored them in its cold start at each corner, with the
oscillator gain and the loop at the middle tap. Delta is the gain count
(feedback edges over 512 reference cycles at tap_hi less those at tap_lo).

| Corner | Output (MHz) | Band | Fine | Delta | Trim | Kvco (MHz/V) | Bandwidth (MHz) | Margin (°) |
|---|---|---|---|---|---|---|---|---|
| typical | 400 | 1 | 463 | 113 | 2 | 298.7 | 1.933 | 54.6 |
| typical | 500 | 2 | 640 | 105 | 3 | 376.3 | 2.177 | 53.4 |
| typical | 600 | 4 | 593 | 107 | 2 | 451.6 | 1.949 | 54.5 |
| slow | 400 | 1 | 563 | 75 | 7 | 218.4 | 2.161 | 50.5 |
| slow | 500 | 4 | 443 | 79 | 6 | 271.4 | 2.005 | 51.8 |
| slow | 600 | 7 | 508 | 76 | 6 | 325.6 | 2.005 | 51.8 |
| fast | 400 | 0 | 658 | 127 | 1 | 350.6 | 2.099 | 54.4 |
| fast | 500 | 1 | 588 | 131 | 1 | 438.3 | 2.099 | 54.4 |
| fast | 600 | 2 | 605 | 131 | 1 | 525.9 | 2.099 | 54.4 |

## Not run yet

Jitter needs the noise model (`model/noise.py`), which is not in the tree, so
the bench prints why jitter_rms_ps is missing and that row stays open. The
phase-noise plot by source waits for the same model, and the noise-shaping
plot above is what it will multiply. The ramps use the plan's fine law
without mismatch and no phase jump of a code change, because the ring bench's
worst step under mismatch and its measured jump are not in the tree.

## Running

| Target | Runs |
|---|---|
| `make model CORNER=typical` | the model bench at one corner, results in `build/model/CORNER` |
| `make model-corners` | the three corners |
| `make model-plots` | the plots above, from the three corners' results |
| `make datasheet` | `doc/datasheet.md` from the three corners' results |
| `make model-test` | the model's and the bench's own tests |

`benches/model/run.py --blocks build/model/CORNER/blocks.json` evaluates the
model again from a run's block figures without ngspice.
