Design review
=============

The plan was reviewed before any circuit was drawn, by reading the
requirements and the plan only and working concrete cases through it. The
faults below each came with a failing case, and the plan was changed for each.
A second reading of the plan added S1 to S4. The last column says which test
or run covers the case today, and where that test is not built yet, in which
part of the work it comes.

.. list-table::
   :header-rows: 1
   :widths: 6 28 12 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - fb is counted by logic clocked on ref_clk. In lock fb is exactly
       50 MHz, so the count is 0 (or 63 to 65 when read on the aligned edge)
       and calibration fails at every point.
     - blocks lock
     - Gray-coded counter clocked on fb, read on the falling ref_clk edge
       through two flops; fb is a second clock in the flow.
     - Not built yet: logic bench (fb at 50 MHz with ref offsets of 0 and
       ±100 ps, fb swept 25 to 115 MHz) and the flow's two clocks, with the
       logic.
   * - R2
     - Loop bandwidth 2.25 MHz at typical and 2.84 MHz with 44° at slow once
       half a reference period of sampling delay is counted.
     - misses loop_bandwidth, phase_margin
     - 16 µA pump from a voltage over res_high_po, R1 18 kΩ, C1 36 pF,
       C2 1.9 pF, pump trim from a Kvco measurement. Built: bias_gen sets
       the pump current as a share of vdd over a res_high_po resistor.
     - Not built yet: model bench loop_bandwidth and phase_margin, with the
       model.
   * - R3
     - ±10 % drift is 20 % end to end; fine and inner window run out near
       58 °C when calibrated cold.
     - misses ramp_unlocks
     - Fine DAC with at least 14 % each side of mid-code, centring at
       calibration. S1 widens this further.
     - Not built yet: model ramp rows and the ring bench's band drift.
   * - R4
     - Two comparators cannot watch inner and outer thresholds.
     - misses ramp_unlocks
     - Five comparators on a res_high_po ladder (0.50, 0.56, 0.64, 0.72 and
       0.78 of vdd). Built in window_comparator.
     - Comparator bench (``make bias-comparator``); logic bench case not built yet.
   * - R5
     - Stored codes leave vc off the middle tap, and a preset cannot reset
       C1 behind R1, so relock needs up to 16 %.
     - misses relock
     - Fine centring against the middle comparator at every point, tracking
       applied to all stored codes, no preset on op_sel changes.
     - Not built yet: model relock rows, with the model and the logic.
   * - R6
     - Only the selected point is calibrated after reset, so a first op_sel
       change needs a new search of 10.24 µs.
     - misses relock
     - All three points calibrated before lock is first asserted.
     - Not built yet: logic bench and model, with the logic.
   * - R7
     - Flicker of small starving devices gives 11 to 14 ps of jitter.
     - misses jitter
     - Starving devices of 10 µm² or more at twice minimum length, mirror
       master five times that. Built in ring_inner and ring_end.
     - Not built yet: model jitter from the ring's .noise, with the model.
   * - R8
     - Source-switched pump turn-off tails put 3 fC down and 8 to 14 fC up,
       so the loop settles 290 to 470 ps off.
     - misses static_phase_error
     - Equal gate area and overdrive of the two sources, source nodes
       clamped to a replica while off. Built in charge_pump.
     - Pump charge bench (``make pump-charge``) and the loop bench's
       static_phase_error.
   * - R9
     - Run times overran the CI target.
     - margin risk
     - Short array runs; CI prints each step's time.
     - ``.ci/run`` prints the time of every step and of the whole run.
   * - R10
     - With 8 ps σ per output, all 20 mismatch samples stay under 30 ps
       with probability 0.44 only.
     - margin risk
     - σ per output below 5.5 ps: ring current σ 0.75 %, buffer delay
       σ 2.5 ps.
     - Not built yet: array bench skew_mismatch, with the array bench.
   * - S1
     - Centring the band spends up to 6.3 % of fine range, so fine and inner
       window absorb 14.5 % against a 20 % ramp, and cal_fail rises.
     - misses ramp_unlocks
     - Fine DAC of ten bits at the same step, with at least 21 % each side
       of mid-code. Built in the ring cells (fixed share of 420 units under
       1024 units of DAC). The array at typical, band 4, middle tap, gives
       -29.8 % and +21.7 % about mid-code.
     - ``make fine-range`` at typical. Not built yet: the ring bench's fine
       range at every corner and band, and the model ramp started from the
       worst band residual in both directions.
   * - S2
     - The gain measurement forces vc to the inner-window taps, but the
       preset reached only the middle tap, so Kvco reads zero and pump trim
       goes to its maximum.
     - misses loop_bandwidth
     - vc_preset has one transmission gate for each of tap_lo, tap_mid and
       tap_hi, each with its own select. The PFD is held while a tap is
       selected.
     - Preset bench on transistors (``make bias-preset``); the logic's
       hold rule comes with the logic.
   * - S3
     - The binary MSB of the fine DAC replaces all lower bits at mid-code,
       so a 1 % mismatch gives a 0.15 % step against 0.2 %.
     - misses fine_step, ramp_phase_error
     - The three upper bits are seven equal thermometer segments of the
       same unit devices, so mid-code swaps one segment for 127 units.
       Built in the ring cells.
     - Not built yet: fixed-seed mismatch run of the worst step in the ring
       bench, and that step in the model's ramp.
   * - S4
     - After an op_sel change the counter finishes its old cycle, the clock
       runs up to 4 % fast while the loop settles, and lock stays high.
     - tile sees an invalid clock as locked
     - Clear lock on an op_sel change, and set it again only after the
       relock time with count and vc in range.
     - Not built yet: logic bench, with the logic.
