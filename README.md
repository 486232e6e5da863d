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

RESULTS_TABLE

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
