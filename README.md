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

Every figure below comes from the schematic (hand-written SPICE on the kit's
devices, with junction areas and estimated wire loads); nothing is drawn or
extracted yet, and the phase-domain model is not written yet.

### Closed loop on transistors

The loop bench (`benches/loop.py`, the `loop` bench of `signoff/sdo_clock.toml`)
measures the ring array's frequency at the middle tap in all eight bands,
takes the band nearest 600 MHz, measures that band's tuning curve over the
window and sets the preset control voltage for 600 MHz from it. It then runs
the whole transistor deck for 2.4 µs from the preset codes (fine code at
mid-code, divide by 12) and that voltage, with the reference edge 1 ns ahead
of the feedback edge at the PFD. The reference reaches ref_clk from a pulse
source with 100 ps edges through 1 kΩ, and every clock output drives 100 fF.
`locked` is 1 when, over the last 20 reference cycles, the feedback-minus-
reference offset at the PFD moves by less than 20 ps and every ring's mean
period is within 0.1 % of 1/600 MHz. Static phase error is the size of the
mean offset over those cycles, and power is the mean power of all five
supplies over them.

| Figure | typical | slow | fast |
|---|---|---|---|
| band holding 600 MHz, and its frequency at the middle tap (MHz) | 4, 580.2 | 7, 598.9 | 2, 577.4 |
| Kvco in that band over the inner window (MHz/V) | 434 | 325 | 502 |
| preset control voltage (V) | 1.2004 | 1.0981 | 1.2583 |
| locked | 1 | 0 | 1 |
| offset spread over the last 20 cycles (ps) | 1.82 | 26.37 | 0.43 |
| static phase error (ps) | 24.5 | not given | 7.0 |
| power in lock (mW) | 5.71 | | 6.61 |
| CPU time of the 2.4 µs lock run in CI's signoff run (s) | 1247 | 1169 | 1371 |
| CPU time of the same run from `make loop`, on a busier machine (s) | 1513 | 1443 | 1664 |

All figures in this table are from the schematic, made by `make loop
CORNER=typical` (and `slow`, `fast`) on the netlists of this commit. CI's
signoff run (`.ci/run` in a clean clone, 1545 s in all) gave the same
figures to the last digit, apart from the CPU times. The lock run's CPU time is ngspice's alone;
the tuning runs before it (twelve 40 ns runs, three at a time) add about
5 minutes. Every corner's lock run stays under the 30 minutes at which the
two-run fallback would apply, the fast corner's closest at 27.7 minutes.

The slow corner does not lock yet. Its offset settles in steps and still
moves by 26.4 ps over the last 20 cycles, against 20 ps. A typical run at
half the time step showed no such steps, so they come from the simulator's
step control at 50 steps a cycle; the failure note "Slow corner does not
settle within the lock window" has the three runs and the way forward, and
the row stays on the pending list. Kvco is also higher than the
plan's 300 MHz/V (434 at typical), so the loop bandwidth at nominal pump
current will come out high; the pump trim and the model's loop_bandwidth row
will settle that.

![Tuning of the ring array at typical](doc/plots/tuning_typical.png)
![Lock transient at typical](doc/plots/lock_typical.png)

Both plots are written by `benches/plot_loop.py` from the typical loop run
above.

### Blocks

| Figure | typical | slow | fast | Run |
|---|---|---|---|---|
| pump net charge zero crossing (ps) | -4.1 | -32.7 | 6.4 | `make pump-charge`, `make pump-charge-corners` |
| pump charge slope within ±200 ps (fC/ns) | 17.7 | 18.1 | 17.5 | same |
| pump up and down current match over the window (%) | 2.2 | 2.0 | 3.2 | `make pump-currents`, before the last replica change |
| pump leakage, both switches off (nA) | 1.0 | 4.5 | 0.12 | same run |
| ib_pump × R1 (V) | 0.288 | 0.276 | 0.301 | `make bias-gen` |
| follower offset σ, 40 mismatch samples (mV) | 2.43 | 2.39 | 2.54 | `make bias-follower` |
| feedback path delay, tap to fb (ps) | 550 | 723 | 433 | `make div-corners` |
| ref_buffer delay (ps) | 549 | 715 | 415 | same |

These come from the block benches on the schematic, at the corners of the
locked limits. The fine DAC of the array in band 4 at typical spans -29.8 %
and +21.7 % of frequency about mid-code (`make fine-range`). `doc/pump.md`, `doc/dividers.md` and `doc/bias.md` give the
rest of each block's figures, with what was not run.

The pump charge bench drives the PFD from ideal-timed inverters and holds vc
still, so its zero crossing is the pump path's own share of static phase
error. The loop bench's figure is measured in the closed loop itself.

## Sign-off

The project needs the machine's `signoff` command, which judges every row of
the specification at the typical, slow and fast corners. Its last line is the
verdict, and only `SIGNOFF PASS` means signed off. While rows or parts are
still open, each stands in `signoff/pending` with its reason, the command ends
with `SIGNOFF OPEN`, and CI prints that list. `signoff/sdo_clock.toml` is the
configuration, and it includes `signoff/sdo_clock.limits.toml`, the locked
limits, unchanged.

## Getting started

On a fresh machine with the kit in `$PDK_ROOT`, ngspice and signoff, two
commands do everything, each installing the Python packages it needs first:

```
make loop       # the whole transistor loop at the typical corner (about 30 minutes)
make test       # the project's own tests
```

`make loop CORNER=slow` runs another corner. `make loop-behavioural` runs the
same loop with the behavioural oscillator and dividers, which settles in a few
minutes. `.ci/run` does what CI does: builds the generated netlists, runs the
tests, then `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `ring_array.spice` and `sdo_clock.spice` are the levels above the blocks |
| `cells/behavioural/` | behavioural oscillator and dividers, for the first loop closure and the two-run fallback |
| `benches/` | benches: `loop.py` (the signoff loop bench), the block benches under their group folders, `edges.py` (edge, period and lock measurement) |
| `tests/` | pytest tests of the measurement code and the benches' helpers |
| `doc/blocks.md` | block ports and the ring cell's codes |
| `doc/design_review.rst` | review cases with their fixes and the tests that cover them |
| `doc/failures/` | one note for each design failure met, with cause and fix |
| `signoff/` | the signoff configuration, the locked limits and the pending list |

`cells/ring_end.spice` is generated from `cells/ring_inner.spice` by
`cells/make_ring_end.py` (it leaves the strap out); `make build` regenerates it
and fails if the committed file differs.
