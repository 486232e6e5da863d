# Phase noise and jitter

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the clock's jitter cannot be simulated directly. We estimate
it instead from two things ngspice does give: how much the ring's phase
moves for a small charge put on each node at each point of the cycle (its
impulse sensitivity function, ISF), taken from kicks in a noiseless
transient, and how much noise each device makes at its bias, taken from
.noise. The edge spread of a noiseless run is numerical and is never quoted
as random jitter. Every figure in this note is such an estimate, made on the
schematic (hand-written SPICE with junction areas and estimated wire loads),
and says which run made it.

The estimate splits the noise by where it enters the loop. The rings' own
devices move the phase directly. The control path (bias_gen, the tap_mid
ladder, the followers and ring filters, and each ring's V-to-I, band bank,
fine DAC and mirrors) moves the rings' current and so their frequency. The
pump and R1 put a noise voltage on vc. Each source's open-loop phase noise
then goes through the loop's error function, and the closed-loop total is
integrated from 10 kHz to 25 MHz for the rms jitter at 600 MHz.

## The rings

One inner ring is simulated on its own, loaded as in the in-phase array: half
of each neighbouring met3 line, its clock buffer into 100 fF and its
divider tap. Its DC inputs come from an operating point of the control-path
deck below (bias_gen's current into ring 2, tap_mid and the follower's
offset), and vc_ring is tuned in the band whose middle-tap frequency is
nearest 600 MHz until the ring runs at 600 MHz within about 0.1 %.

The bench reads the ring cell's netlist at run time. It follows the ring from
`out` through each FET's gate to its drain, and takes as the ring core every
node reached from those stage outputs through FET channels short of the
supplies. That brings in the starved stages' virtual supply nodes (vp1 to
vp5b, vn1 to vn5b) however little they swing. Nodes tied by less than 10 Ω
count as one (out and out_b through the strap). A node that mirrors another
also counts as one with it: where swapping the two alone leaves the cell's
netlist as it was, with those ties applied, both swing alike and the bench
kicks only the first. In the inner cell that takes vp5b and vn5b onto vp5a
and vn5a, the two halves of the last stage, whose ISFs read 0.7 and 7 % apart
in rms when both were kicked, within the fit's residual for nodes that small.
The gates of ring-core FETs that lie outside the core are the master nodes
(pmaster and nmaster).

Every ring-core node gets 24 kicks of 1 fC, a triangle of a hundredth of a
period, one every two cycles at phases rising through the cycle, with every
other kick of opposite charge, at 100 steps a cycle and the simulator's
default tolerances. A node that carries under 2 % of the largest node's
device noise current (the drain noise of every FET whose drain or source
sits on it, total at 1 MHz and flicker at 100 kHz) gets 8 kicks instead, so
the kicks wait for the device noise run. At typical that is vp1 to vp4,
whose noise is under 1 % of vn5a's. The nodes are shared out over two
transients by their cycles, each node's kicks staying in one of them,
whatever the number of workers, because a node's place in its transient
moves its kicks' phases (failure note: Loop transient slower than planned,
Model bench cut). The ring's period moves with the step count, so a 45-cycle
run at the kicks' own setting gives the period that their phases are laid
out on. A least-squares fit of every rising edge of `out` against one period
and the accumulated shift of each kick gives each kick's lasting shift, and
with it h(x), the phase moved per coulomb (rad/C) at the kick's phase x. The
transients use KLU, which took a fifth off the kick run's CPU and moved its
edges by under 1 fs over the first 250 ns at typical.

The kicks' own numerical error sets this choice. Each kick's PWL corners
force short steps, and the step pattern they leave moves the edges by tens
of femtoseconds whatever the kick's sign, as much as a 0.1 fC kick's whole
shift on the small nodes. Kicks of both signs at each phase cancel that part,
and we take such paired 0.1 fC kicks at 200 steps and `reltol=1e-4 trtol=1`
as the reference. Against them the 1 fC alternating kicks at 100 steps read every
node with all 24 kicks within 5 %, the rings' thermal jitter 1.4 % low and
their flicker 10 % high, and jitter_rms_ps 0.6 % high. With the master
nodes' transient and the period run they take 314k Newton iterations at
typical against 555k for the earlier kicks. The earlier 0.1 fC kicks of one sign at 200
steps read vp5a's ISF 49 % high, the thermal jitter 4.2 % and the flicker
5.4 % low, and jitter_rms_ps 1.5 % low, at 404 s of CPU at typical. The
flicker leans on the ISF's mean, where the alternating signs cancel the
step-pattern error less well than in the rms (failure note: Loop transient
slower than planned, Kicks at fewer steps).

The master nodes are slow (a pole near 40 MHz at pmaster and 60 MHz at
nmaster), so they get two 2 fC kicks each, 14 cycles apart, and the fit also
gives the time constant of the approach to the lasting shift. At 100 steps
those time constants read the poles 3 to 25 % off, against under 1 % at 200
steps, so the master nodes take a transient of their own at the operating
point's setting (200 steps, `reltol=1e-4 trtol=1`) and its period. The
bench checks that the two settings match. With KLU and the kicks shared out
over four transients, the master nodes' gains read 1 and 3 % higher than in
a single transient on the default solver, whether they had a transient of
their own or came last. The noise report records the kicks' and the master
nodes' steps, tolerances, charge and signs, and the paired kicks stay a
bench option of `benches/noise/isf_grid.py`.

Each ring-core FET is then copied 64 times, once for each phase point of one
cycle of the tuned run, with its four terminals held at the ring's voltages
at that phase. Its drain current passes through a 0 V source read by a
current-controlled voltage source, and all copies feed one noise output, so
ngspice's noise contribution of each copy is that copy's own short-circuit
drain noise. These decks use the default sparse solver, because KLU breaks
.noise.

For a device whose noise current i flows from drain to source, the phase
moves by h_d(x) - h_s(x) per coulomb, with h = 0 at the supplies. Its white
part (total less flicker) gives the phase PSD <(h_d - h_s)^2 S(x)> / (2πf)^2,
which is the Γrms route, and its flicker part <(h_d - h_s) sqrt(S_flicker(x, f))>^2 / (2πf)^2,
which is the route through the ISF's mean, because only the mean of the
sensitivity turns slow noise into phase. Summing every device gives one
ring's free-running phase noise.

The rings of the array are tied at their outputs, and the array's phase is a
weighted mean of theirs, each ring weighing in with the channel width that
drives its output. The end cells drive with one unit and the inner ones with
two, so the weights are 1/6, 1/3, 1/3 and 1/6. Independent noise in the four
rings then reaches the array with the sum of the squared weights, 0.278 of
one ring's (-5.6 dB), where four equal rings would give 0.25. The end rings
are taken to have the inner ring's ISF and device noise.

## Control path, pump and loop filter

The control-path deck holds bias_gen, window_comparator, the followers and
the four ring cells wired as in ring_array and sdo_clock, with vc from an
ideal source at the tuned voltage and every ring's `out` held low so the
rings stand still at their bias. Each ring's master nodes are held to AC
ground by a 1 F capacitor through a 0 V source, so that source carries the
node's short-circuit noise current. A current-controlled current source
weighs it with the node's sensitivity from the kicks (rad/s per ampere) and
the ring's weight, and a capacitor with a noiseless 1 S conductance gives it
the node's own pole. The sum is the array's frequency, so .noise gives each
device's frequency noise, and an AC analysis from vc gives vc_to_phase (the
oscillator's gain with the followers, ring filters, V-to-I and masters).
The ring-core devices, which also sit in this deck, carry under 1 % of its
output and are left out there.

The pump deck holds charge_pump with both switches closed, fed by bias_gen,
with vc held by an ideal source whose current is the output. The switches
are closed only for the PFD's reset pulse each reference period, measured on
pfd, charge_pump and loop_filter with aligned ref and fb edges (209 and
222 ps for up and dn at typical). The noise current is therefore folded
through the Fourier coefficients of that gate, d sinc(k d) for duty d, which
keeps d times white noise and d squared times noise slower than the
reference. The pump's noise goes to vc through the filter's impedance, which
an AC current into the loop_filter deck gives. R1's noise on vc comes from
.noise of loop_filter with the pump's output open. The kit's resistors carry
thermal noise only.

## Closed loop and jitter

`model.noise.closed_loop` takes the loop's open-loop gain G on the offset
grid and multiplies every source's open-loop phase PSD by |1/(1 + G)|^2. Every
source enters after the pump's output, so this one function serves them all,
a vc source first going through vc_to_phase. The integral of each
power-law segment is exact, and the rms jitter is sqrt(∫ S_phi df) / (2π f0).

Until the phase-domain model's own gain is used, the bench builds a stand-in
G = Icp/(2π) Zf H_vc / N, with the filter impedance and vc_to_phase it
measured, N = 12, half a reference period of sampling delay and the pump
slope of the plan's pump step whose closed-loop bandwidth lands nearest
2 MHz, as the trim rule intends. With the measured vc_to_phase, which lags
by 11° at 1 MHz and 17° at 1.6 MHz, that stand-in has 42 to 49° of phase
margin and 2 to 3 dB of peaking.

## Checks of the method

These come from `make noise-check` on the typical run below.

| Check | Result |
|---|---|
| DC current into vn4, n4, vn3, pmaster, nmaster, sized for 0.5 % of frequency, against the ISF mean | measured shift 0.939 to 1.027 of the predicted one |
| seeded white current into n4 (PWL, 6.4 pA/√Hz), period jitter over 295 periods against the ISF rms | 4.344 ps against 4.000 ps predicted (1.086, with about 4 % statistical spread) |
| kicks into ring 1 and ring 2 of the running array (n1 and vn4, 6 phases each), share of one ring's ISF | ring 1: 0.13 to 0.18, ring 2: 0.33 to 0.35, read alike on all four outputs; drive weights 0.167 and 0.333 |
| oscillator gain from the control-path deck at 1 kHz against the tuning curve of the array | 432 MHz/V against 434 MHz/V over the inner window (loop bench, 50 steps a cycle) and 415 MHz/V locally |

The white-noise check reads 9 % high, a little over twice its statistical
spread. Part of that is likely the ISF's sharp peaks, which 24 phases with
linear interpolation between them read low, so the rings' thermal noise may
be underestimated by up to about 0.7 dB.

The array ran at 580 MHz at the tuned vc, where one ring alone ran at
600.5 MHz, because the end cells are slower. The kicks in the array settle
within three edges on every output, so the rings stay in step well beyond
25 MHz and the weighted mean holds over the whole jitter band.

## Results

From `make noise-typical`, `make noise-slow` and `make noise-fast`, on the
schematic, with the stand-in loop. Phase noise is single-sideband at
600 MHz. "Reference chain" is the ring's V-to-I and reference, its mirrors,
band bank and fine DAC, and bias_gen's path to the rings.

| Figure | typical | slow | fast |
|---|---|---|---|
| band, control voltage (V) | 4, 1.143 | 6, 1.116 | 2, 1.189 |
| Kvco from the control-path deck (MHz/V) | 432 | 306 | 493 |
| rings, open loop, 100 kHz (dBc/Hz) | -69.7 | -70.8 | -68.2 |
| rings, open loop, 1 MHz (dBc/Hz): thermal, flicker, total | -94.6, -99.8, -93.5 | -96.6, -100.5, -95.1 | -91.2, -99.7, -90.6 |
| reference chain, open loop, 100 kHz and 1 MHz (dBc/Hz) | -60.1, -85.4 | -62.6, -88.5 | -58.0, -83.6 |
| control-path noise referred to vc, 100 kHz and 1 MHz (nV/√Hz) | 337, 182 | 345, 180 | 378, 192 |
| stand-in loop: pump step, bandwidth (MHz), peaking (dB), phase margin | 2, 1.94, 2.1, 47° | 5, 2.06, 2.8, 42° | 2, 1.95, 2.3, 49° |
| closed loop, 100 kHz and 1 MHz (dBc/Hz) | -88.1, -83.2 | -89.4, -85.8 | -88.0, -81.6 |
| jitter, rings alone (ps) | 12.9 | 10.9 | 17.4 |
| jitter, reference chain alone (ps) | 31.3 | 22.3 | 37.2 |
| jitter, followers, ring filters and tap_mid (ps) | 5.0 | 4.4 | 4.8 |
| jitter, pump, R1 and bias_gen's pump path (ps) | 3.1 | 2.7 | 2.9 |
| **jitter, total, 10 kHz to 25 MHz (ps rms)** | **34.4** | **25.4** | **41.5** |
| CPU time of the run (s) | 317 | 310 | 374 |

The sources are independent, so the totals are the root sum of squares of
the rows. The worst corner is fast, at 41.5 ps against 12, and the row is
not met. At the plan's highest pump step the stand-in loop reaches 2.8 to
2.9 MHz and the total falls to 27.8 ps at typical and 33.5 ps at fast, still
far over. The failure note "Jitter estimate misses 12 ps" has the cause and
what would fix it. In short, the rings' frequency follows their reference
current, which is mirrored up from bias_gen's 10 µA through devices near weak
inversion and reaches the rings unfiltered, and the rings' own thermal noise
is 5 dB above the plan's budget, most of it from stage 4's starving NMOS.

For R7, the flicker of the starving and switching devices reaches the array
at -99.8 dBc/Hz at 1 MHz and -71.3 dBc/Hz at 100 kHz at typical, and it is
the larger part of the rings' noise below about 300 kHz.

![Phase noise by source at typical](plots/phase_noise_typical.png)
![Phase noise by source at slow](plots/phase_noise_slow.png)
![Phase noise by source at fast](plots/phase_noise_fast.png)

The plots are written by `make noise-plots` from the three runs above.

### With the fine filter

The second cut brings the fine DAC and its fixed share to the ring through a
mirror whose gate line sits behind about 0.76 µs (ring note, Second cut).
The model bench at typical on those cells (`python3 benches/model/run.py
--corner typical --workers 2`, schematic, run outside CI on the cells of
commit 7d75211, the model's own loop at the logic's trim) gives the lines
below, by the plan's budget lines.

| Budget line | Sources | Jitter (ps) | Budget (ps) |
|---|---|---|---|
| rings' own devices | thermal 10.0, flicker 5.7 | 11.5 | 6 |
| ring control path | mirrors 14.5, V-to-I 7.9, bias_gen's ring path 5.8, band bank 4.2, fine DAC 0.2 | 18.0 | 7 |
| vc-referred | followers 1.5, tap_mid 1.3 | 2.0 | 4 |
| pump and R1 | filter 2.8, pump 1.2 | 3.1 | 2.5 |
| PFD, ref_buffer, dividers and buffers | not measured by the noise benches | | 3 |
| **total** | | **21.7** | 12 |

The same bench on the first cut gave 33.3 ps, so the filter took about
25 ps in quadrature out of the ring control path: the DAC and its fixed
share carry the ring's whole current at the middle tap, where the folding
source and the V-to-I pair cancel, and their reference's noise now reaches
the ring through the filter. In CI (commit 000a815) the estimate is 21.7,
22.6 and 34.1 ps at typical, slow and fast. At fast the ring control path
gives 30.3 ps, led by the V-to-I (21.7 ps) and bias_gen's ring path
(14.8 ps). At typical the rings' own phase noise, loop open, is
-70.0 dBc/Hz at 100 kHz and -93.9 dBc/Hz at 1 MHz, 7 dB above the array's
-101 that the budget needs. What remains is the mirrors of the current path,
which still run near weak inversion, the unfiltered ring reference, and the
stages themselves.

### With the reference gate line filtered

The ring's V-to-I tails and reference legs now take their gate from ib_ring
through about 20 kΩ against their own 40 pF (ring note, Second cut). CI's
model bench on commit 4e5867c (schematic) gives these lines, in ps:

| Source | typical | slow | fast |
|---|---|---|---|
| rings' thermal noise | 10.0 | 8.2 | 13.7 |
| rings' flicker noise | 5.8 | 5.8 | 5.3 |
| mirrors of the current path | 14.8 | 7.7 | 12.1 |
| V-to-I | 5.6 | 13.0 | 20.6 |
| band bank | 3.9 | 4.8 | 9.2 |
| bias_gen's ring path | 1.8 | 4.8 | 6.1 |
| followers and tap_mid | 1.5 | 3.9 | 5.0 |
| pump and filter | 2.9 | 2.5 | 2.8 |
| **total** | **20.3** | **19.9** | **30.7** |

The gate line took bias_gen's ring path from 5.8 to 1.8 ps and the V-to-I
from 7.9 to 5.6 ps at typical. The mirrors, which still run near weak
inversion, lead at typical, and the V-to-I leads at fast, where Kvco is
507 MHz/V. The rings' own phase noise, loop open, is -70.0, -70.6 and
-68.7 dBc/Hz at 100 kHz and -93.9, -95.3 and -91.4 dBc/Hz at 1 MHz at
typical, slow and fast.

CI's model bench on commit 2204c1c kicks the ring nodes at 100 steps a
cycle with 1 fC kicks of alternating sign. It reads the rings' thermal
noise at 10.3, 8.3 and 13.8 ps and their flicker at 6.7, 5.8 and 5.8 ps at
typical, slow and fast, every other line within 0.15 ps of the table, and
the total at 20.8, 19.9 and 30.8 ps. The rings' own phase noise, loop open,
reads -69.0, -70.5 and -68.3 dBc/Hz at 100 kHz and -93.4, -95.2 and
-91.2 dBc/Hz at 1 MHz.

## Supply

The model bench also estimates the jitter that noise on the supply would
give. Its block stage runs one inner ring as the ring bench builds it, loaded
as in the in-phase array and fed by bias_gen, its follower and the window
comparator, in the band that the tuning finds nearest 600 MHz, at mid-code
and with vc at the middle tap, all held (`benches/model/supply.py`). A
10 mV sine at 1 MHz and another at 2 MHz, the loop bandwidth, sit on the
supply together. One transient has them on the whole vdd, and the other on
the ring cell's own vdd pin alone, with everything else on a clean vdd. Each transient takes 100 steps a ring cycle and
runs for 0.3 µs to settle and then one and a half periods of the 1 MHz
sine. The frequency of every ring cycle, from the rising edges of out, is
fitted with a mean, a linear drift and a sine at each ripple frequency, and
the pushing is the sine's frequency amplitude over the 10 mV.

For the jitter, the supply carries 1 mV rms of white noise over 10 kHz to
25 MHz. Through a pushing K it gives the phase PSD K²·S_v/f², with |K| held
at its 1 MHz value below 1 MHz, interpolated on log scales up to 2 MHz and
held at its 2 MHz value above. That goes through the loop's error function
with the model's loop gain, as every other source does, and is integrated
over the same band. Both figures are estimates from the pushing of
noiseless transients and a stated noise level, not simulations of random
jitter, and neither is part of jitter_rms_ps. supply_jitter_ring_ps takes
one ring's pushing whole, which holds when every ring's own supply carries
the same noise. Noise on one ring's supply alone reaches the array at that
ring's weight, a third for an inner ring.

`python3 benches/model/run.py --corner typical --workers 3`, run outside CI
on commit 848797b (schematic), gave these figures. The ring ran in band 5
at 635 MHz, with the model's loop at 1.86 MHz.

| Figure | 1 MHz | 2 MHz |
|---|---|---|
| pushing, ripple on the whole vdd (MHz/V) | 420.6 | 576.6 |
| phase of the frequency to the ripple, whole vdd | +25.9° | +23.8° |
| pushing, ripple on the ring cell's vdd alone (MHz/V) | 651.1 | 651.1 |
| phase of the frequency to the ripple, ring's vdd alone | +0.9° | +3.8° |

| Figure | typical |
|---|---|
| supply_jitter_ps, 1 mV rms on the whole vdd | 39.9 |
| supply_jitter_ring_ps, 1 mV rms on the rings' own vdd | 52.5 |
| ngspice CPU of the two transients (s) | 378 |

The ring's frequency rises with its own supply and follows it at both
frequencies. With the whole vdd rippled the pushing is a third lower at
1 MHz and leads the ripple by about 25°, so some of the bias, follower and
comparator path pushes the other way through a slower response. At 1 mV
rms the supply would add more jitter than every other source together
(20.8 ps in the same run), because above the loop bandwidth nothing takes
it out. The fit residual was 42 to 47 kHz rms against swings of 4.2 to
6.5 MHz. In development runs in band 4 at typical, a fit from 70 ns read the
whole-vdd pushing 4.5 % low at 1 MHz, while fits from 0.3 µs on agreed with
one 2 µs later within 0.3 %, so the fit waits 0.3 µs. In the same band the
two ripples in one transient agreed with a transient for each within 0.1 %
in the ring-only case.

## What the estimate leaves out

- The PFD, ref_buffer and dividers (in-band noise multiplied by N) and the
  clock buffers (a white floor after the ring). The supplies are estimated
  apart (Supply) and left out of the total.
- The met3 lines' resistors, and any correlation between bias_gen's noise
  through the pump and through the rings, which are summed as independent.
- The end rings' own ISF and device noise (the inner ring's stand in), and
  any mismatch between rings.
- The master nodes' frequency response beyond one pole each.
- The pump bench runs at pump trim code 1 of the present two-bit cell, and
  the stand-in loop takes its pump slope from the plan's steps. The pump's
  share is under 2 ps either way.
- Layout: everything is schematic.

## Running it

| Target | What it does |
|---|---|
| `make noise-typical` (`-slow`, `-fast`) | the whole estimate at one corner, about 5 to 6 CPU minutes, into `build/noise/CORNER/noise_spectra.json` |
| `make noise-summary` | the closed loop and summary again from the saved spectra |
| `make noise-plots` | `doc/plots/phase_noise_CORNER.png` from the saved spectra |
| `make noise-check` | the checks above, at typical, about 22 CPU minutes |
| `make noise-test` | the tests of the combination and the bench's parsing |

Once the ring's operating point is known, the kick runs with the
control-path run after them and the device noise need nothing from each
other, and with `--workers 2` to 4 they run side by side. The pump and
filter runs need the trim code, so they come last. The model bench starts
the ring's part as soon as its tuning runs give the band, beside its block
benches, with its kicks in two transients, and adds the pump and filter once the logic's cold start has given
the trim code. Its runs count against the same bound as the block benches'. The run's details give the
ngspice CPU of each stage.

The model bench calls the measurement and the closed loop directly:

| Function | Returns |
|---|---|
| `benches.noise.run_noise.measure(corner, workdir, band=None, vc=None, trim_code=1, workers=1)` | a `model.noise.NoiseSpectra` with each source's open-loop PSD on a grid of 1 kHz to 100 MHz (kind `phase` in rad²/Hz, kind `vc` in V²/Hz), vc_to_phase and the run's details, and the filter impedance |
| `benches.noise.run_noise.measure_ring(corner, workdir, band=None, vc=None, workers=1)` | the ring's part alone (operating point, device noise, kicks, control path), which needs no trim code |
| `benches.noise.run_noise.finish(ring, trim_code, workers=1)` | the pump and filter runs at the trim code, and the same as `measure` |
| `model.noise.open_loop_dbc(spectra, vc_to_phase=None)` | each source's open-loop phase noise in dBc/Hz |
| `model.noise.closed_loop(spectra, loop_gain, vc_to_phase=None)` | each source's closed-loop phase PSD and the total, for an open-loop gain on the same grid |
| `model.noise.report(spectra, loop_gain, vc_to_phase=None)` | the above with each source's rms jitter over 10 kHz to 25 MHz and its phase noise at 100 kHz and 1 MHz |

Under signoff, `measure` takes its corner header from `$SIGNOFF_HEADER` and
its cells from `$SIGNOFF_NETLIST`, and reads the ring cell's node names from
that netlist, so it runs unchanged on a redrawn or extracted ring cell.
