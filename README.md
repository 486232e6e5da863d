# faltile-sdo-clock

faltile-sdo-clock is the clock generator of one compute tile of an accelerator.
It is an integer-N charge-pump PLL on SKY130 at 1.8 V (±5 %, -40 to 125 °C)
that gives 400, 500 or 600 MHz from a 50 MHz reference. Its oscillator is a
synchronous distributed oscillator: four current-starved five-stage rings sit
in a line across the tile, share one control voltage, and have their
last-stage outputs tied by equal 1 mm met3 lines. Each last stage drives in
proportion to its count of nearest neighbours (one unit at the ends, two
inside), so the four rings run in phase and a ring disturbed by its own supply
or by mismatch is held in step by its neighbours (Synchronous Distributed
Oscillators, Figures 1 and 4).

```
 ref_clk ─ref_buffer─┐
                     pfd ─ charge_pump ─┬─ loop_filter (vc) ─┬─ vc_follower x4 ─ vc_ring[k]
 fb ─────────────────┘                  │                    └─ window_comparator ─ win[4:0]
                                        vc_preset (tap_lo, tap_mid, tap_hi)
 vc_ring[1..4] ─ ring_end ─ line ─ ring_inner ─ line ─ ring_inner ─ line ─ ring_end
                 clock_buffer     clock_buffer │      clock_buffer        clock_buffer ─ clk_out[4:1]
                                     divider_tap ─ div2_tspc ─ div456 ─ fb
 bias_gen feeds the pump, followers, comparators and rings
```

## Results

Every figure comes from the schematic (hand-written SPICE on the kit's devices,
with junction areas and estimated wire loads) or from the phase-domain model
with its parameters measured by block benches on the schematic. Nothing is
drawn or extracted yet. CI's `signoff run` prints every row at every corner;
the table gives the runs named under it, and the block notes in `doc/` give
the rest.

| Row (limit) | typical | slow | fast | Source | Run |
|---|---|---|---|---|---|
| lowest band at tap_lo (≤ 380 MHz) | 287.19 | 268.82 | 337.53 | schematic | ring |
| highest band at tap_hi (≥ 620 MHz) | 779.97 | 649.29 | 988.57 | schematic | ring |
| band overlap, inner window (≥ 10 %) | 28.39 | 25.20 | 33.20 | schematic | ring |
| largest fine step (≤ 0.2 %) | 0.1877 | 0.1792 | 0.1900 | schematic | ring |
| band drift, -40 to 125 °C at fixed codes (≤ 1.15, project row) | **1.522** | **1.449** | **1.402** | schematic | ring |
| band rows at ss, 1.71 V, -40 °C: lowest, highest (≥ 620 MHz), overlap (project rows) | | 130.26, **482.16**, 41.09 | | schematic | ring |
| band rows at ff, 1.89 V, 125 °C (project rows) | | | **no figure** | schematic | ring |
| skew of rising edges, one ring's supply 10 % low, end and inner ring (≤ 70 ps) | 4.98, 4.19 | 4.24, 3.32 | 2.55, 2.13 | schematic | array |
| skew under mismatch, worst of 20 samples (≤ 30 ps) | 9.49 | | | schematic | array |
| lock on transistors (locked = 1) | 1 | 1 | 1 | schematic | loop |
| static phase error (≤ 150 ps) | 36.84 | 49.95 | 23.83 | schematic, settling run | loop |
| power in lock at 600 MHz (≤ 24 mW) | 7.40 | | | schematic, ten cycles in lock | loop |
| model_agreement (≤ 20 % of the step) | 9.00 | 9.05 | 9.42 | model against the ten transistor cycles | loop |
| loop bandwidth, middle tap (1.5 to 2.5 MHz) | 1.862 | 1.976 | 1.947 | model | model |
| loop bandwidth, lowest and highest of the four cases | 1.606, 2.254 | 1.725, 2.338 | 1.691, 2.372 | model | model |
| phase margin, worst case (≥ 45°) | 53.1 | 49.1 | 53.8 | model | model |
| jitter, 10 kHz to 25 MHz (≤ 12 ps) | **20.8** | **19.9** | **30.8** | model with the noise benches | model |
| reference spur (≤ -35 dBc, stretch) | -81.8 | -85.9 | -78.1 | model | model |
| operating points calibrated from reset (≥ 3) | 3 | 3 | 3 | model with the RTL | model |
| ramp -40 to 125 °C, losses of lock (0) | **1** | **1** | **1** | model with the RTL | model |
| relock after an operating-point change (≤ 4 µs) | 2.41 | 2.93 | 1.81 | model with the RTL | model |
| logic bench failures (0), no-band case flagged (1), unknown outputs at reset (0) | 0, 1, 0 | | | RTL in Icarus around the model | logic |
| crossing rows (follower gain, comparator trip and hysteresis, preset settling, reference path) | | met at slow, -40 °C | met at fast, 1.71 V, 125 °C | schematic | crossing |

A drooped ring's falling clock edge arrives 69 to 87 ps late (schematic,
`make array-droop` in the array note, ring cells at their first cut), so
only rising edges meet the skew row.

Bold figures miss their row. Every figure of the table is from one CI run,
`.ci/run` in a clean clone of commit d33194b with an empty HOME, which exited
0 with `SIGNOFF OPEN` after 2066 s (specification check 1280 s, planted
faults 743 s, all three caught). The run of commit 2204c1c before it gave
the same figures. The Run column names the bench of
`signoff/sdo_clock.toml` that printed the figure. Every corner of the loop
bench took the two-run fallback: static phase error from the settling run,
power and the model comparison from ten transistor cycles started in lock.
The ring bench's band rows use the inner window (tap_lo to tap_hi) at
mid-code (`doc/ring.md`).

That CI run printed 12,695 s of simulation CPU against the budget of
12,000 s, and took 34.4 minutes against 40. The specification check took
8,920 s: the model bench 958 to 994 s a corner, the loop bench 974 to
1,052 s, the ring bench 192 to 285 s a run over five runs, the array bench
with its 20 mismatch samples 1,612 s, the crossing and logic benches 176 s.
The planted faults took 3,775 s, of which 2,869 s is the pump fault's three
model runs. The run of 2204c1c, with the same benches and figures, took
15,079 s and 39.6 minutes, the run of 319cf76 15,907 s
and 44 minutes, and the run of 000a815 before the cuts 21,568 s and 62
minutes. Since 319cf76 the
ring bench runs three states to an ngspice process and reads the states
outside its confirming pairs over shorter windows, the loop, array and pump
decks keep only the vectors they write and skip the operating point's
failing direct Newton, and the model bench kicks the ring nodes at 100 steps
a cycle with 1 fC kicks of alternating sign (`doc/noise.md`). The same decks
take 20 to 30 % more CPU when the machine is full than alone, and the
printed CPU of the same commit's benches moved by a sixth between these two
runs. The budget is still not met and stands in
`signoff/pending` (failure note "Loop transient slower than planned"). A
lighter ring cell was the largest cut left, and all three ways of dropping
the fine DAC's steering moved the edges at a code change (failure notes
"Unsteered fine DAC behind the fine filter still moves the edges by a
nanosecond", "Steering pair without its inverter leaves tens of
picoseconds" and "Low-threshold steering switches: the slow corner's
confirming pair misses").

The ring cell's second cut brings the fine DAC's current to the ring through
a gate-line filter of about 0.76 µs, which the logic's fine_fast shorts for
15 reference cycles at every point load and band step (review case U6), and
its reference gate line now sits behind about 20 kΩ against 40 pF of gates.
The two filters took the jitter estimate at typical from 33.4 to 20.3 ps,
and the edges' jump at a fine code change from 15 to 28 ps down to about
1 ps (`make ring-jumps`). The kicks at 100 steps a cycle now read it at
20.8 ps, 0.6 % above kicks of both signs at each phase, where the earlier
one-sign kicks read 1.5 % below. The row is still missed, and what is left
is mostly the ring's mirrors, its own thermal noise and the V-to-I
(`doc/noise.md`).
The model bench also prints the ring's supply pushing and the jitter that
1 mV rms of white supply noise would add, which no row limits: at typical
(schematic, outside CI on commit 848797b) 420.6 and 576.6 MHz/V at 1 and
2 MHz with the whole vdd rippled, 651.1 MHz/V with the ring's own vdd alone,
and 39.9 and 52.5 ps of jitter (`doc/noise.md`, Supply).
The ramps lose lock going down because a band drifts by a factor of 1.40 to
1.52 from -40 to 125 °C against 1.15. A threshold-following ring reference
brought that to 1.12 to 1.16, but with it the ring's lowest state stops
swinging at the slow corner, and no stage of today's device count swings
there and keeps the bands (failure notes "Lowest ring state stops
oscillating at the slow corner with the tracking reference" and "No stage of
today's device count swings at the lowest state and keeps the bands"). At
ss, 1.71 V and -40 °C the ring reaches only 482 MHz, and at ff, 1.89 V and
125 °C its lowest state does not oscillate. At fixed codes the ring runs
3.2 times faster at the second point than at the first, so the bands would
have to span 5.2 at one corner against today's 3.7 (failure note "Top band
short of 620 MHz at the slow-cold crossing: three attempts"). Every missed
row stands in `signoff/pending` with its figures and three recorded
attempts.

As a margin for extraction, the ring bench with the ring cell's own wire
loads tripled (`make ring-loads3 CORNER=slow`, and with `TEMP=-40`, outside
CI on commit 3524e66, schematic) gives a top band of 420.8 MHz at slow and
320.7 MHz at ss, 1.71 V, -40 °C against 620, so the band plan has no room
for the drawn cell yet (pending row `ring-extraction-margin`). The loop and
the array met their rows at the two passives crossings outside CI (pending
row `corner-crossings`).

![Tuning of the ring array at typical](doc/plots/tuning_typical.png)
![Lock transient at typical](doc/plots/lock_typical.png)
![Phase noise by source at typical](doc/plots/model_phase_noise_typical.png)

The tuning and lock plots are drawn by `benches/plot_loop.py` from the loop
bench's run at typical in the CI run named above, and the phase noise plot by
`benches/model/plots.py` from the model bench's runs of that CI run, all on
the second cut.

## Benches

| Bench | What it runs | Note |
|---|---|---|
| ring | one inner ring loaded by its two half-lines as in the in-phase array: ring current at operating points over codes, bands and the window, turned into frequency by transients at 100 steps a ring cycle; prints band_low_mhz, band_high_mhz, band_overlap_pct and fine_step_pct | `doc/ring.md` |
| loop | tuning and local gain on half of the in-phase array, pump trim by the logic's table, a block stage for the model, then the whole transistor deck or the two-run fallback; prints locked, static_phase_error_ps, power_mw and model_error_pct | `doc/loop.md` |
| model | block benches at the corner (ring tuning and drift on half of the in-phase array, pump slope per trim code, filter and poles, delays, noise, one ring's supply pushing), then the phase-domain model and the RTL in its reference-cycle loop | `doc/model.md`, `doc/noise.md` |
| array | the four rings with lines, followers and buffers at 600 MHz, one ring's supply 10 % low or under mismatch | `doc/array.md` |
| logic | sdo_ctrl in Icarus under cocotb, closed around the model's plant | `doc/logic.md` |
| crossing | bias and divider benches at slow and cold, and at fast and hot at low supply | `doc/crossings.md` |

The block benches have make targets of their own (`make pump-gain`, `make
bias`, `make div`, `make noise`, `make array-sweep`, `make crossings` and
others in `benches/*.mk`), and the notes give their figures. The loop runs
took 1428 and 1152 CPU seconds at typical and slow on a shared machine, 572
and 487 s of it in the settling run. The whole transistor run of the
loop is slower than 30 minutes at every corner, so CI takes the fallback and
`make loop-whole CORNER=...` keeps the whole run, whose figures are in
`doc/loop.md`.

## Sign-off

The project needs the machine's `signoff` command, which judges every row of
the specification at the typical, slow and fast corners. Its last line is the
verdict, and only `SIGNOFF PASS` means signed off. While rows or parts are
still open, each stands in `signoff/pending` with its reason, the command ends
with `SIGNOFF OPEN`, and CI prints that list. `signoff/sdo_clock.toml` is the
configuration, and it includes `signoff/sdo_clock.limits.toml`, the locked
limits, unchanged.

## Getting started

On a machine with the kit in `$PDK_ROOT`, ngspice, Icarus Verilog, Yosys and
signoff, these commands install the Python packages they need first:

```
make test                   # the project's own tests (the test command)
make loop CORNER=typical    # the loop bench at one corner, about 14 minutes on two cores
make model CORNER=typical   # the block benches and the model at one corner
make logic                  # the logic bench
```

`.ci/run` does what CI does: builds the generated netlists, runs the tests,
then `signoff run` on every configuration in `signoff/`, printing each step's
time. Every bench run under it, the planted faults' runs included, appends
its simulation CPU to `build/cpu_ledger.jsonl`, and at its end `.ci/run`
prints each bench's CPU by corner or sample, the planted faults apart, their
total and the whole run's CPU from the shell. It fails if signoff ran benches
and the ledger is missing or unreadable. The budget is 12,000 s of simulation
CPU and 40 minutes on eight cores for the whole of CI, so that it ends within
its two hours on two cores, and each bench's `minutes` is at least twice its
slowest corner's time on one core of its own.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `ring_array.spice` and `sdo_clock.spice` are the levels above the blocks |
| `cells/behavioural/` | behavioural oscillator and dividers, for the two-run fallback |
| `rtl/` | sdo_ctrl and its submodules in SystemVerilog, and the trim table that the logic and the benches read |
| `model/` | the phase-domain model (loop, noise, spur, operating points, the reference-cycle plant) |
| `benches/` | the signoff benches and the block benches under their group folders, with their make targets in `benches/*.mk` |
| `tests/` | pytest tests of the measurement code, the model and the benches' helpers; `tests/faults/` holds the planted faults |
| `doc/` | block notes, the datasheet, `blocks.md` (ports and codes), `design_review.rst` (review cases and what covers each) |
| `doc/failures/` | one note for each design failure met, with cause and fix |
| `signoff/` | the signoff configuration, the locked limits and the pending list |

`cells/ring_end.spice` is generated from `cells/ring_inner.spice` by
`cells/make_ring_end.py` (it leaves the strap out); `make build` regenerates it
and fails if the committed file differs. `rtl/trim_table.mem` is generated by
`model/make_trim_table.py` (`make logic-trim-table`) from `model/trim_inputs.json`.
