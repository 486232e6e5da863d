# Closed loop on transistors

The loop bench (`benches/loop.py`) closes the whole PLL on the schematic at
one corner: bias_gen, ref_buffer, pfd, charge_pump, loop_filter, the window
comparators, the preset gates, the four-ring array with its followers, lines,
buffers and taps, and the dividers, all as transistors. It starts from preset
codes and a preset control voltage with the reference edge 1 ns ahead of the
feedback edge at the PFD, and runs until the offset has settled. Every run in
it takes at least 100 time steps a ring cycle (16.7 ps), because the array's
gain near 600 MHz is not converged at 50 (failure note: slow corner does not
settle within the lock window).

## How a run goes

1. Tuning. The array alone (ideal vc source, bias_gen, window ladder for the
   middle tap, 100 fF on each output) runs 40 ns in each band at the middle
   tap, and the band nearest 600 MHz runs at the other four window points.
   Each frequency is the mean of the four rings over the last 10 cycles.
2. Local gain. Two 150 ns runs of the chosen band 3 mV apart around the
   600 MHz point of the tuning curve give the local gain (last 60 cycles) and
   the start voltage for exactly 600 MHz. The same pair gives the gain against
   ring 2's own control voltage, for the behavioural oscillator.
3. Pump trim. The logic counts fb over 512 reference cycles with vc at tap_lo
   and tap_hi. The bench takes those counts from the tuning curve
   (count = floor(512 f / (12 · 50 MHz))), and the trim code is
   `trim_code(count_hi - count_lo)` from the logic's table. The code drives
   the top level's trim pins as the pump has them (see below).
4. Prerun. The whole deck runs 40 ns with the PFD held. It gives the time of
   the first fb edge, the ref_buffer delay and the delay from ring 2's tap to
   fb, which place the reference edges of the next runs and fit the
   behavioural divider.
5. Settling run (`benches/loop_behavioural.py`). The oscillator and dividers
   are replaced by their behavioural models, fitted at this corner: the
   oscillator is a phase integrator whose frequency is a line through
   600 MHz at the start voltage of step 2 with its local gain, read on ring
   2's control voltage, and the divider rises when that phase passes a
   multiple of 12 plus the tap-to-fb delay of step 4. Everything else on vc is
   transistors, the four followers with their ring filters included. It runs
   160 reference cycles from the same 1 ns step and gives the number of
   cycles after which the offset stays within 10 ps of its final value.
6. Lock run length. The whole transistor run lasts 1.25 times that settling,
   then the 20-cycle lock window and one cycle more.
7. Whole run or fallback. If that length is at most 80 reference cycles, the
   whole transistor deck runs for it. Otherwise the specification's two-run
   fallback serves: the settling run of step 5 and ten reference cycles of
   the whole transistor deck started in lock, at the start voltage of step 2
   with the filter at rest and the same 1 ns step at its start. Those ten
   cycles must hold exactly one fb edge each and 12 ring cycles within one,
   and vc and the offset must move to remove the step.

The limit of 80 cycles comes from the CPU time of the whole run at typical
(22.4 s a reference cycle), so that the whole transistor run of a corner
stays within 30 minutes. `make loop` follows this rule, `make loop-whole`
runs the whole transistor deck at any length and then the fallback's ten
cycles as well, and `make loop-fallback` runs the fallback alone.

## Figures

| Figure | Whole run | Fallback |
|---|---|---|
| locked | 1 when the offset moves by less than 20 ps over the last 20 reference cycles and every ring's mean period is within 0.1 % of 1/600 MHz | the settling run's lock, and the count and correction of the ten transistor cycles |
| static_phase_error_ps | size of the mean offset over the lock window | the same, from the settling run |
| power_mw | mean power of all five supplies over the lock window | mean power over the ten transistor cycles |
| model_error_pct | largest difference of the offset from the model's, cycle by cycle, as a share of the step, each taken from its own final value | the same over the ten transistor cycles |

The bench prints the run of each figure before the figures. It prints no
static phase error or power when the loop has not locked.

The model's response comes from `phase_step_response(params, trim_code,
step_s, cycles, freq_error)` in the model package, called with the model's
LoopParams of the same corner, the trim code, the measured step and the
frequency error at the start (`benches/step_response.py`).
`transistor_stage()` in `benches/loop.py` takes a LoopParams, so the model
bench can run its block stage first and go on to the transistor stage.
Without one the bench prints no model_error_pct.

## Results

All figures are from the schematic, made by `make loop-whole` (the
`--mode both` run of `benches/loop.py`) on the netlists of this branch, with
the tuning of `make loop-convergence` at the same corner. The pump ran at
0.75 of 16 µA at every corner (see Trim pins). The slow and fast runs started
from the deck's own 600 MHz point. The typical run came first, from the start
voltage of the array bench's gain pair, at which the whole deck ran 0.12 %
fast, so its step was 1 ns with that frequency error on top.

RESULT_TABLE

The whole transistor runs lock at every corner. At 100 steps a ring cycle
the offset settles without the resting steps of the 50-step runs, and the
slow corner, which missed lock by 26 ps before, now moves by SLOW_SPREAD ps
over its lock window.

The settling run follows the whole transistor run closely enough to set the
run's length, but it is not a model of the transistor loop to 20 %. Its
largest difference from the whole run, cycle by cycle as a share of the step,
is AGREEMENT. At typical, where the whole deck started 0.12 % fast and the
settling run did not, the transistor offset undershoots to -426 ps against
-219 ps. The model comparison must therefore take the start frequency error
into account or start from the deck's own 600 MHz point, as the bench now
does.

## Run time

CPU seconds of each stage, one ngspice thread, on this project's machine
with other jobs running beside it.

CPU_TABLE


## Trim pins

The rule gives a three-bit code, for a pump whose code k gives (7 + k)/16 of
16 µA. The bench reads the trim pins from the top level's subcircuit. With
two pins (the pump on this branch, 0.75, 1.0, 1.25 and 1.5 of 16 µA) it
drives the two-bit code of the nearest current, so every corner below ran at
0.75 of 16 µA, where the rule asks for less at typical and fast. The table
of thresholds is a stand-in (`benches/trim_standin.py`) with the interface of
the logic's own (`load_table()`, `trim_code(delta)`). It aims at 250 MHz/V
times the pump current in units of 16 µA over the inner window.
