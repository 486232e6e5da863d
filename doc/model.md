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
step_s, cycles, freq_error, band, fine, vc, kvco)`. By default it builds the
loop that the transistor bench runs: the band nearest 600 MHz at the middle
tap, fine at mid-code, vc where that band gives 600 MHz, and the trim code
given. The loop bench passes its own band and start voltage, and the local
gain that its two 150 ns array runs measured there in place of the tuning
curve's slope, which a cubic through five 40 ns points gives less exactly.
The function returns the offset (feedback edge less reference edge) at each
reference edge, starting at the step, and can start the oscillator off
frequency by `freq_error`.

![Phase step at the three corners](plots/model_step.png)

In the first few cycles the reference-cycle response runs ahead of the
continuous-time loop with half a period of delay, by up to 97, 114 and 86 ps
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

## Fine path of the reference-cycle plant

The logic's closed loop (`model/plant.py`, described in the logic note under
The closed loop with the model) carries the ring cell's fine filter. The
ring's current reaches it through a first-order lag of time constant
`tau_fine`, and while the logic holds fine_fast high the lag runs with
`tau_fine_fast`, the filter with its resistor shorted. A fine step passes
through this lag. A band step and an operating point's load (which changes
the ring's static current) pass through the same lag only where the cell
copies its band before the filter (`band_lag`); the landed cell copies it
after, so there they land at once, and `band_lag` is off by default. The logic raises fine_fast for 15 reference
cycles at every load and band step, so those settle through the shorted
filter, and fine steps in tracking go through the open one. The plant keeps
the lag's state as the share of frequency still to come, so the array runs at

    f(t) = F(band, fine, vc_ring, T) · (1 + d(t)),   d' = -d / tau

where F is `LoopParams.frequency()` and tau is the time constant in force.
A code change from a to b (band and fine together) leaves f continuous: d
becomes (1 + d)·F(a)/F(b) - 1, and then decays. The lag acts on the share of
frequency rather than on the current, which is the same to first order for a
step of a few codes. A large change, such as a band step or an op_sel change,
comes under fine_fast and settles within its 15 cycles either way. When
fine_fast falls, what is left of d goes on with `tau_fine`. The first codes
that a plant is given place it with the lag settled.

The phase jump of a code change, `fine_jump_s` (seconds of ring time, by code
pair, looked up as in `model.plant.fine_jump`), enters as a charge kick of
the same lag. At the code change the plant adds J/tau to d, so the ring gains
J·f of phase, shared out as J·(1 - exp(-t/tau)) rather than at once, and the
edges move by J in all once the lag has settled. The jumps were measured on
the unfiltered steered cell (ring note, Code changes), so this takes the
kick to pass through the filter like the rest of the fine current.

The drift over temperature is a table by band, `drift_cold` and `drift_hot`,
each band's frequency at -40 and 125 °C as a share of that at the corner's
temperature, at the middle tap. The gain moves apart from it: `kvco_cold`
and `kvco_hot` are each band's slope at -40 and 125 °C as a share of that at
the corner's temperature, at the same codes. Away from the corner's
temperature T0 the array runs at

    F(band, fine, vc, T) = D(T)·F(vc_mid) + K(T)·(F(vc) - F(vc_mid))

with D and K the two shares, each moving linearly between T0 and each end,
and vc_mid the middle tap. With K equal to D the whole curve scales, as it
did before Kvco had its own figure. A ramp thus changes the loop gain while
the pump stays on the trim that calibration set. Where a bench gives one
figure for every band, the same share stands in each band's place and
`sources["drift"]` says so. For plan values the scenarios take one
end-to-end factor for every band (`model.closed_loop.drift_from_factor`),
split between the two ends as the landed cell's band 5 at typical, 514.0 and
739.3 MHz at -40 and 125 °C against 608.4 MHz (failure note "Band drift over
temperature far beyond the plan"), and faster hot as that cell is. The plan
has no Kvco figure, so there K follows D.

The worst fine step under mismatch, `fine_step_worst` (0.165 % until a
fixed-seed ring run measures it), replaces the step at every segment
boundary, code 128k - 1 to 128k, where a segment meets the 127 binary units
it stands for (`model.closed_loop.with_worst_step`). Relock and both ramps
take it, and each ramp reports how many boundaries it crossed.

| Field | Default | Meaning |
|---|---|---|
| tau_fine | 0.76 µs | time constant of the filter that fine, band and point changes pass through, as the model bench's fine filter run reads the landed cell at typical (0.755 µs); the bench passes its own |
| tau_fine_fast | 32 ns | the same filter with its resistor shorted by fine_fast, 63 % of the step in the ring note's filter run |
| fine_jump_s | none | extra ring phase of a code change, by code pair |
| fine_step_worst | 0.165 % | largest fine step under mismatch, at each segment boundary |
| drift_cold, drift_hot | 1.07, 0.93 | each band's frequency share at -40 and 125 °C |
| kvco_cold, kvco_hot | 1.07, 0.93 | each band's Kvco share at -40 and 125 °C |

`LoopParams.check_fine_path()`, which the plant calls, fails on a time
constant that is not a positive number, a shorted filter no faster than the
open one, a jump entry that is not `"a-b": seconds` and a drift table without
one positive share for every band (the Kvco tables alike). The closed loop reads its parameters with
`LoopParams.from_json(path, complete=True)`, which fails on any missing
field.

### Scenarios at plan values

The figures in this section were taken before band steps and point loads
passed through the lag, with the filter at 0.7 µs and 20 ns, and have not
been run again since.

`make logic-scenarios` runs cold start at plan values, then relock and both
ramps at drift factors of 1.15 (the second cut's target) and 1.44 (the
landed cell), with the filter, fine_fast, the worst step and the code-change
jumps measured at typical (63 to 64, 127 to 128 and 511 to 512: -26.4, -27.7
and -15.3 ps, kept in `model/trim_inputs.json`). The figures below come from
the model around the RTL in Icarus at the plan's 27 °C, first from separate
runs of `model/closed_loop.py` with the target's arguments (the CPU column)
and then again from `make logic-scenarios`, which gave the same figures. The
CPU moves with the machine's load: the ramps took 57 to 84 s over the two.

| Run | Start | ramp_unlocks | Peak error (ps) | Fine codes | cal_fail | CPU (s) |
|---|---|---|---|---|---|---|
| ramp up, ×1.15 | band 6, +4.9 % | 0 | 105.9 | 419 to 280, 1 boundary | no | 73.4 |
| ramp down, ×1.15 | band 4, -5.0 % | 0 | 97.8 | 639 to 834, 2 boundaries | no | 65.4 |
| ramp up, ×1.44 | band 7, +4.9 % | 0 | 107.2 | 419 to 0 at 112 °C | yes | 79.0 |
| ramp down, ×1.44 | band 3, -5.0 % | 1 | 22008 | 639 to 1023 at 40 °C, lock lost at -3 °C | yes | 84.5 |

With the planned drift both ramps hold lock and stay within the 120 ps row,
and each peak sits where the ramp crosses a segment boundary with the worst
step (105.9 ps at 384 to 383, against 36 to 48 ps for the steps around it).
With the landed cell's drift the fine range runs out in both directions, as
in the failure note, and the ramp downwards then loses lock. The ramp's
tracking spends its steps in bursts: vc first takes up about 7 % of drift in
the inner window, and then the logic steps fine every 2 µs until vc is back
at the middle tap.

| Run | relock_us, worst of six | CPU (s) |
|---|---|---|
| relock, with fine_fast | 2.15 (2 to 1) | 3.4 |
| relock, the filter never shorted (tau_fine_fast 0.699 µs) | 4.57 (2 to 1) | 4.2 |
| cold start at op_sel 0, 1, 2 | 3 points calibrated, lock 290.6 µs after reset | 9.7 |

Relock runs at 27 °C, so both drift factors give the same 2.15 µs. Without
the bypass the six changes take 3.8 to 4.6 µs to come within 50 ps, as
design review case U6 found; fine_fast brings them to 1.75 to 2.15 µs.

The four scenarios that the model bench runs took about 140 to 170 s of CPU
at plan values, and 115 to 140 s since the plant steps its stretches with no
tap selected in one loop over local variables, with the same arithmetic and
so the same figures to the last digit (failure note "Loop transient slower
than planned", section Closed-loop scenarios within a minute). That is still
about twice the 60 s aimed at. A ramp is about 840,000 reference cycles, and
each now takes about 25 to 33 µs in the plant and about 35 µs in Icarus with
the RTL, which the harness changes we tried did not move.

## Parameters from the block benches

The model bench measures every parameter at the corner it runs at, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` under signoff. `loop_params.measure()`
is the block stage on its own: it runs the benches below, at most three
ngspice runs at once, and returns the `LoopParams` and the raw figures. The
tuning's middle-tap runs go first, because the noise benches wait for the
band and the pump bench for the trim codes that the tuning gives.
Benches share no results, so the loop bench runs a lean block stage of its
own on the same decks: the pump charge runs at its trim code alone and the
vc node's AC run. It takes the band's tuning, the local gain and both delays
from its own runs (see Closed loop on transistors, How a run goes).

| Parameter | Bench | How it is measured |
|---|---|---|
| tuning of every band | tuning runs of the loop bench on half of the array, 100 steps a ring cycle | band nearest 600 MHz at the five window shares; at the middle tap bands 4 and 5, then the bands about each of 400, 500 and 600 MHz until each lies between two measured bands |
| fine code law | plan value | frequency as the 0.45 power of the current, 420 fixed units under 1024 |
| drift | the same tuning run at -40 and 125 °C | band nearest 600 MHz at the middle tap, the same share for every band |
| Kvco over temperature | the same tuning runs at -40 and 125 °C, tap_lo and tap_hi in one ngspice run an end, at least 100 steps of the ring's own cycle | slope between tap_lo and tap_hi at mid-code over the corner's tuning curve's slope between the same taps, the same share for every band |
| icp per trim code | the pump bench (`benches/pump/gain.py`), bias_gen feeding the pump | net charge against fb offset within ±50 ps of zero, at every code that the logic's table gives the three outputs for a gain delta within 5 % of the tuning's; leakage at every code |
| pump shape, zero crossing | pfd, charge_pump and loop_filter with bias_gen feeding the pump, trim code 7 | net charge over a period at fb offsets of ±50, ±300 and ±1000 ps; shape fitted to all six |
| ripple current | same runs | fundamental of the pump current at ±50 ps, interpolated to the zero crossing |
| R1, C1, C2 | AC admittance of loop_filter | fitted (worst relative error 1e-8) |
| load on vc | AC admittance of bias_gen, window_comparator, vc_preset, pfd, charge_pump (held) and ring_array, with the top level's wire load | mean capacitance from 0.3 to 3 MHz, vc at 0.62 of vdd |
| follower and ring-filter poles | same AC run | half-power frequency of ring 2's follower output, and of vc_ring2 over it |
| feedback path and ref_buffer delays | the divider bench's decks | rising edges at half vdd, 600 MHz ring, ratio 6 |
| fine filter time constant | one ring_inner with its output held low and fine_fast low, bias_gen feeding it | the last stage's starving current after a fine code step from 448 to 576, fitted from 70 % to 10 % of the way still to go; run only where the cell has a fine_fast port, 0 otherwise |
| noise of every source | the noise benches (`benches/noise/run_noise.py`) in the mode's band and at its trim code | open-loop spectra, closed here with the model's loop gain |
| supply pushing (printed, not a parameter) | one inner ring of the ring bench with bias_gen, its follower and the window comparator, band nearest 600 MHz, mid-code, vc at the middle tap (`benches/model/supply.py`) | 10 mV at 1 and 2 MHz on the whole vdd, then on the ring cell's vdd alone, one transient each; sine fit to each cycle's frequency (noise note, Supply) |

Some rows stand in for benches that other parts of the project bring, each
behind one function of `benches/model/loop_params.py` that will call the real
bench. The tuning of bands other than the one nearest 600 MHz is scaled from
that band's curve, because bands multiply the V-to-I current and so share its
shape. A band frequency rises with its code, so once an output frequency lies
between two measured adjacent bands, its band is one of those two whatever
the others read, and the bands beyond are not run. Their middle-tap
frequencies step from the nearest two measured bands by the ratio between
those. A trim code that no output can reach on this tuning is not run either;
its slope is scaled from the nearest code run by the trim's (7 + k)/16. The fine law is the plan's, and no phase jump of a fine code change is
applied yet. Where the pump bench is not in the tree, the slope per trim code
is the slope at one code scaled by the trim's (7 + k)/16. Every LoopParams
names its stand-ins in `sources`.

The pump charge runs set a time point every 5 ps from 0.3 ns before each
pair of edges to 2.5 ns after it, and allow 50 ps elsewhere. At the slow
corner the slope within 50 ps of zero offset then reads 0.6 % under a fixed
1 ps step (1.5 % under it with the fine window ending at 1.3 ns), at a
tenth of the CPU time.

The trim code comes from the gain count delta through the logic's table
(`model/trim.py`, which reads `rtl/trim_table.mem`). The table is generated
by `model/make_trim_table.py` from the measured typical LoopParams of the run
below (kept in `model/trim_inputs.json`), aiming at 1.94 MHz.

## Phase noise and jitter

The noise benches measure the open-loop spectrum of every source at the
corner, with the ring in the band of the 600 MHz mode and the pump at its
trim code, and `model.noise.report` closes the loop with the model's own
open-loop gain G. Every figure is an estimate, because ngspice has no
periodic noise analysis and its devices make no noise in a transient. The
noise note (Phase noise and jitter) describes the method.

| Figure | typical | slow | fast |
|---|---|---|---|
| closed-loop phase noise at 100 kHz, 1 MHz (dBc/Hz) | -87.9, -83.8 | -89.2, -86.9 | -88.1, -82.1 |
| jitter from the V-to-I and reference (ps) | 23.3 | 15.8 | 24.1 |
| jitter from bias_gen's path to the rings (ps) | 16.8 | 12.2 | 16.4 |
| jitter from the rings' own thermal noise (ps) | 10.0 | 8.0 | 13.6 |
| jitter_rms_ps, all sources, 10 kHz to 25 MHz | 33.5 | 24.1 | 39.9 |

![Phase noise by source at typical](plots/model_phase_noise_typical.png)
![Phase noise by source at slow](plots/model_phase_noise_slow.png)
![Phase noise by source at fast](plots/model_phase_noise_fast.png)

The bench prints the jitter of each of the plan's budget lines as comment
lines at every corner, each the root sum of squares of the sources in it,
and the rings' own phase noise with the loop open at 100 kHz and 1 MHz, the
figure that the plan holds at -101 dBc/Hz at 1 MHz. A source that falls in
no line stops the bench.

| Budget line | Plan (ps) | Noise benches' sources |
|---|---|---|
| rings' own devices | 6 | rings, thermal and flicker |
| ring control path | 7 | V-to-I and reference, fine DAC, band bank, ring mirrors, bias_gen's ring path, the rest of the control bench |
| vc-referred | 4 | followers and ring filters, tap_mid ladder |
| pump and R1 | 2.5 | pump, bias_gen's pump path, loop filter, the rest of the pump and filter benches |
| PFD, ref_buffer, dividers and buffers | 3 | none measured yet |

The jitter row (12 ps) is missed by a factor of two to three at every corner.
The ring's reference chain dominates, as the noise note found with its own
stand-in loop, and the model's loop at 1.9 to 2.1 MHz changes little.

## Results

From the model bench's runs on the schematic at each corner
(`benches/model/run.py`, one ngspice run at a time). The typical run's block
figures made the trim table, and its model stage was then evaluated again
with that table by `run.py --blocks`. The block benches took 909, 915 and
952 s of ngspice CPU at typical, slow and fast, the noise benches 263, 278
and 397 s, and the logic's four scenarios 139, 176 and 190 s of CPU.

| Figure | typical | slow | fast |
|---|---|---|---|
| band for 600 MHz, fine code, trim code (logic cold start) | 5, 484, 1 | 7, 573, 6 | 3, 422, 0 |
| Kvco at the middle tap (MHz/V) | 450 | 333 | 510 |
| icp at that trim code (µA) | 10.6 | 13.7 | 11.6 |
| loop_bw_mhz, lock at the middle tap | 1.876 | 2.135 | 1.963 |
| loop_bw_mhz, lock at tap_lo | 2.162 | 2.423 | 2.322 |
| loop_bw_mhz, lock at tap_hi | 1.612 | 1.868 | 1.685 |
| loop_bw_mhz, pump 20 % high | 2.272 | 2.508 | 2.393 |
| phase_margin_deg, middle tap, tap_lo, tap_hi, pump high | 54.9, 53.6, 55.7, 53.0 | 50.9, 48.2, 53.0, 47.4 | 54.7, 54.0, 54.9, 53.8 |
| 1 ns step: within 50 ps, within 10 ps (µs) | 1.26, 1.94 | 1.20, 2.36 | 1.12, 1.46 |
| ref_spur_dbc | -82.0 | -85.8 | -78.1 |
| jitter_rms_ps | 33.5 | 24.1 | 39.9 |
| calibrated_points | 3 | 3 | 3 |
| ramp_unlocks, up and down | 0, 1 | 0, 1 | 0, 1 |
| peak error of the ramp up (ps); the ramp down loses lock | 99.1 | 147.4 | 84.2 |
| ramp_peak_error_ps as printed, the worse of the two | 21223 | 21208 | 21338 |
| relock_us, worst of the six changes | 2.29 | 2.67 | 1.73 |

Every bandwidth and margin lies inside its row except the slow corner with
the pump 20 % high, 2.508 MHz against 2.5. The trim steps by up to 8/7, so the
middle-tap bandwidth lands anywhere from 1.87 to 2.14 MHz, and on top of that
the gain at the lock point moves by +13 to +16 % and -12 to -15 % across the
inner window. The fine code found by centring also moves the gain away from
the one that the delta count saw at mid-code, by -4 to +3 % at 600 MHz in
these runs and by +16 % at 400 MHz at fast (fine code 865). With a
2.0 MHz aim the four cases needed the whole row and the slow corner's pump
case missed by 0.008 MHz, so the table is now aimed at 1.94 MHz, the
geometric middle of the row. On the same typical, slow and fast parameters
that moves the slow corner from trim code 6 to 5 and its four cases to 1.97,
2.25, 1.72 and 2.34 MHz, and leaves typical and fast on their codes (an
evaluation of the model alone, not a bench run).

Cold start calibrates all three points and relock stays within 2.7 µs at
every corner. The ramps fail. Downwards from 125 °C the fine code runs to 1023
and the logic raises cal_fail, and upwards the peak error is 147 ps at slow.
Both come from the ring's drift over temperature at fixed codes, 44, 43 and
36 % end to end at typical, slow and fast against the plan's 14 % (failure
note: band drift over temperature far beyond the plan). At typical the ramp
upwards keeps lock with a peak of 99 ps, but it ends with cal_fail raised and
the fine code held at 127 since about 90 °C.

### Kvco over temperature and the far end of each ramp

The model bench at typical on the schematic (`python3 benches/model/run.py
--corner typical`, run outside CI on commit 9274e54) measured the band
nearest 600 MHz (band 5) between tap_lo and tap_hi at mid-code. Its Kvco
falls as it warms while its frequency rises, so Kvco/f moves by a factor of
two over the range.

| Temperature (°C) | Kvco (MHz/V) | Share of 27 °C | Frequency share at the middle tap |
|---|---|---|---|
| -40 | 500.6 | 1.1006 (block_kvco_cold) | 0.8416 |
| 27 | 454.8 | 1 | 1 |
| 125 | 356.8 | 0.7846 (block_kvco_hot) | 1.2185 |

The bench prints the 600 MHz loop at the far end of each ramp, with the band,
fine code and trim that the model's calibration gives at the ramp's start
(`modes.far_end`). The trim from a calibration at one end thus meets the
other end's Kvco.

| Ramp | Calibrated at start | Kvco at start, at far end (MHz/V) | Far-end bandwidth (MHz) | Far-end margin (°) |
|---|---|---|---|---|
| up, -40 to 125 °C | band 7, fine 588, trim 0 | 584.2, 416.4 | 1.4968 (ramp_far_bw_mhz_up) | 56.014 (ramp_far_pm_deg_up) |
| down, 125 to -40 °C | band 3, fine 428, trim 6 | 287.7, 403.6 | 2.7358 (ramp_far_bw_mhz_down) | 50.226 (ramp_far_pm_deg_down) |

Both far ends lie outside the 1.5 to 2.5 MHz of the loop bandwidth row, the
ramp upwards just below it. Against a run of the commit before (d91c63f) the
same way, every block figure, loop case, noise figure and spur is the same.
The closed-loop figures moved, because the ramps now see Kvco change and
band steps and point loads went through the lag in that run (with `band_lag`
on, before it was made a setting): the ramp upwards now runs fine to 0
with cal_fail raised and a peak of 130.1 ps (93.1 ps before), the ramp
downwards still loses lock, and relock_us went from 2.411 to 2.131 µs. The
logic's cold start stored trim 1 rather than 2 for op0, whose gain count of
108 sits on the table's step from 2 to 1, so a count's change in edge phase
moves it. The four Kvco runs added 30 s of ngspice CPU (14 and 16 s) to the
179 s of the block benches, and the closed loop's CPU stayed at 50 s.

## Mode table

Codes as the logic stored them in its cold start at each corner, with the
oscillator gain and the loop at the middle tap. Delta is the gain count
(feedback edges over 512 reference cycles at tap_hi less those at tap_lo).

| Corner | Output (MHz) | Band | Fine | Delta | Trim | Kvco (MHz/V) | Bandwidth (MHz) | Margin (°) |
|---|---|---|---|---|---|---|---|---|
| typical | 400 | 1 | 575 | 108 | 2 | 302.1 | 2.127 | 53.7 |
| typical | 500 | 3 | 460 | 114 | 1 | 374.6 | 1.876 | 54.9 |
| typical | 600 | 5 | 484 | 112 | 1 | 449.5 | 1.876 | 54.9 |
| slow | 400 | 1 | 634 | 74 | 6 | 222.3 | 2.135 | 50.9 |
| slow | 500 | 4 | 496 | 78 | 5 | 276.1 | 1.973 | 52.2 |
| slow | 600 | 7 | 573 | 76 | 6 | 333.3 | 2.135 | 50.9 |
| fast | 400 | 0 | 865 | 115 | 1 | 342.9 | 2.279 | 54.1 |
| fast | 500 | 1 | 726 | 122 | 1 | 428.6 | 2.279 | 54.1 |
| fast | 600 | 3 | 422 | 139 | 0 | 509.6 | 1.963 | 54.7 |

## Not run yet

The model bench's own ramps use the plan's fine law with the planned worst
step at each segment boundary, a fine filter of the plan's 0.7 µs and no
phase jump of a code change, because the ring bench's fine law, its worst
step under mismatch and its jumps do not reach the bench's LoopParams yet.
The jumps cost six ring transients of 160 ns (187 to 277 s of CPU a corner
in the ring bench), most of what the model bench may spend, so the model
bench does not run them. The scenarios at plan values above take the jumps
measured at typical. The tuning of every band
but one and the drift and Kvco of every band but one are scaled, as above.

## Running

| Target | Runs |
|---|---|
| `make model CORNER=typical` | the model bench at one corner, results in `build/model/CORNER` |
| `make model-corners` | the three corners, one after another |
| `make model-plots` | the plots above, from the three corners' results (a corner without results is run first) |
| `make datasheet` | `doc/datasheet.md` from the same results |
| `make model-test` | the model's and the bench's own tests |
| `python3 benches/model/supply.py --corner typical --band 4` | the supply runs alone, for one band, in `build/model_supply/CORNER` |

`benches/model/run.py --blocks build/model/CORNER/blocks.json` evaluates the
model again from a run's block figures, without the block benches and, where
band and trim are unchanged, without the noise benches. `MODEL_WORKERS` or
`--workers` sets the bench's ngspice runs at once (3 by default), the noise
benches' included. The noise benches' ring part starts as soon as the
tuning's middle-tap runs give the band nearest 600 MHz, and its pump and
filter runs follow the logic's cold start. Beyond its first run the bench starts one only while a core is
idle. On a quiet machine the bench took 6.6 minutes at typical through
`signoff sim` (failure note: Loop transient slower than planned, Noise beside
the blocks). Each run prints the CPU of every stage as `# stage` lines.
