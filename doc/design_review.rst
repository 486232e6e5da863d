Design review
=============

The plan was reviewed before any circuit was drawn, by reading the
requirements and the plan only and working concrete cases through it. The
faults below each came with a failing case, and the plan was changed for each.
A second reading of the plan added S1 to S4, and a review of the first
transistor loop added T1 to T5. The last column says which test or run covers
the case today, and where one is not built yet, says so.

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
     - Logic bench cases ``fb_at_50mhz_counts_64`` (ref offsets of 0 and
       ±100 ps) and ``fb_sweep_counts_within_one`` (25 to 115 MHz). The
       flow's two clocks are not built yet.
   * - R2
     - Loop bandwidth 2.25 MHz at typical and 2.84 MHz with 44° at slow once
       half a reference period of sampling delay is counted.
     - misses loop_bandwidth, phase_margin
     - 16 µA pump from a voltage over res_high_po, R1 18 kΩ, C1 36 pF,
       C2 1.9 pF, pump trim from a Kvco measurement. Built: bias_gen sets
       the pump current as a share of vdd over a res_high_po resistor.
     - Model bench ``loop_bandwidth`` and ``phase_margin`` at every corner,
       at the middle tap, both inner-window taps and with the pump 20 % high.
   * - R3
     - ±10 % drift is 20 % end to end; fine and inner window run out near
       58 °C when calibrated cold.
     - misses ramp_unlocks
     - Fine DAC with at least 14 % each side of mid-code, centring at
       calibration. S1 widens this further.
     - Logic bench case ``fine_runs_out_in_a_ramp`` and the model bench's
       ramps in both directions (``ramp_unlocks``, ``ramp_peak_error_ps``).
       Both ramps miss today because the band drift is far above the plan's
       (failure note "Band drift over temperature far beyond the plan").
   * - R4
     - Two comparators cannot watch inner and outer thresholds.
     - misses ramp_unlocks
     - Five comparators on a res_high_po ladder (0.50, 0.56, 0.64, 0.72 and
       0.78 of vdd). Built in window_comparator.
     - Comparator bench (``make bias-comparator``), logic bench cases
       ``vc_above_inner_window_keeps_lock`` and
       ``vc_below_inner_window_keeps_lock``, and the model ramps.
   * - R5
     - Stored codes leave vc off the middle tap, and a preset cannot reset
       C1 behind R1, so relock needs up to 16 %.
     - misses relock
     - Fine centring against the middle comparator at every point, tracking
       applied to all stored codes, no preset on op_sel changes.
     - Model bench ``relock`` over all six operating-point changes, and the
       logic bench case ``op_changes_clear_and_restore_lock``.
   * - R6
     - Only the selected point is calibrated after reset, so a first op_sel
       change needs a new search of 10.24 µs.
     - misses relock
     - All three points calibrated before lock is first asserted.
     - Logic bench cases ``cold_start_op0`` to ``cold_start_op2`` and
       ``op_change_during_calibration``; model bench ``calibrated_points``.
   * - R7
     - Flicker of small starving devices gives 11 to 14 ps of jitter.
     - misses jitter
     - Starving devices of 10 µm² or more at twice minimum length, mirror
       master five times that. Built in ring_inner and ring_end.
     - Model bench ``jitter`` at every corner from the noise benches with
       flicker. It misses (failure notes "Jitter estimate misses 12 ps" and
       "Three attempts on the jitter row").
   * - R8
     - Source-switched pump turn-off tails put 3 fC down and 8 to 14 fC up,
       so the loop settles 290 to 470 ps off.
     - misses static_phase_error
     - Equal gate area and overdrive of the two sources, source nodes
       clamped to a replica while off. Built in charge_pump.
     - Pump charge bench (``make pump-charge``), the pump gain bench
       (``make pump-gain``) and the loop bench's static_phase_error.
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
     - Array bench ``skew_mismatch`` with 20 fixed-seed samples, and the
       40-sample sweep (``make array-sweep``).
   * - S1
     - Centring the band spends up to 6.3 % of fine range, so fine and inner
       window absorb 14.5 % against a 20 % ramp, and cal_fail rises.
     - misses ramp_unlocks
     - Fine DAC of ten bits at the same step, with at least 21 % each side
       of mid-code. Built in the ring cells (fixed share of 420 units under
       1024 units of DAC). The array at typical, band 4, middle tap, gives
       -29.8 % and +21.7 % about mid-code.
     - ``make fine-range`` at typical, and the model ramps started from
       the worst band residual in both directions. The ring bench's fine
       range at every corner and band is built but not landed.
   * - S2
     - The gain measurement forces vc to the inner-window taps, but the
       preset reached only the middle tap, so Kvco reads zero and pump trim
       goes to its maximum.
     - misses loop_bandwidth
     - vc_preset has one transmission gate for each of tap_lo, tap_mid and
       tap_hi, each with its own select. The PFD is held while a tap is
       selected.
     - Preset bench on transistors (``make bias-preset``); the logic bench
       checks at every clock edge that a tap is selected only while
       pfd_hold is high.
   * - S3
     - The binary MSB of the fine DAC replaces all lower bits at mid-code,
       so a 1 % mismatch gives a 0.15 % step against 0.2 %.
     - misses fine_step, ramp_phase_error
     - The three upper bits are seven equal thermometer segments of the
       same unit devices, so mid-code swaps one segment for 127 units.
       Built in the ring cells.
     - Not landed yet: the ring bench's ``fine_step`` over every code
       change of every band. The worst step under mismatch in the model's
       ramp is not built yet.
   * - S4
     - After an op_sel change the counter finishes its old cycle, the clock
       runs up to 4 % fast while the loop settles, and lock stays high.
     - tile sees an invalid clock as locked
     - Clear lock on an op_sel change, and set it again only after the
       relock time with count and vc in range.
     - Logic bench case ``op_changes_clear_and_restore_lock`` (lock low at
       once, back within 4 µs).
   * - T1
     - At 50 steps a ring cycle the array's local gain near 600 MHz read
       347 or 507 MHz/V for a 6 % change of step, against 414 to 420 at
       97 to 212 steps, so the loop rested in steps and the slow corner
       missed lock by 26 ps.
     - voids lock_corners and model_agreement
     - Tuning and lock runs at 100 steps a ring cycle or more.
     - The loop bench runs at 100 steps a cycle; ``make loop-
       convergence`` gives the table at each corner in the failure note
       "Slow corner does not settle within the lock window";
       lock_corners at every corner.
   * - T2
     - The trim range could not reach the planned loop gain at typical
       or fast, and the loop bench ran code 1 everywhere.
     - misses loop_bandwidth
     - Three-bit pump trim, code k giving (7 + k)/16 of 16 µA; the rule
       aims at the pump's slope near zero offset and lives in one table
       that the RTL and the benches read.
     - Pump gain bench (``make pump-gain``), model bench loop_bandwidth
       and phase_margin at every corner, and the loop bench, which takes
       its trim code from the logic's table.
   * - T3
     - Each fine DAC unit's drain swung from vdd to the summing node
       when switched, so the code change 63 to 64 advanced the edges by
       1.59 ns within 60 ns.
     - misses ramp_phase_error
     - Every unit steered between the summing node and a dump node held
       at its voltage, with a stiff DAC reference.
     - ``make ring-jumps`` (typical): the steered cell retards the edges
       by 26.4, 27.7 and 15.3 ps at 63 to 64, 127 to 128 and 511 to 512.
       The DAC has its own reference, and the dump node is held by a
       flipped voltage follower (``make ring-follower``). The model's
       ramps do not take the jumps yet (pending row).
   * - T4
     - A clean fine step of 0.075 % already peaks near 100 ps in the
       loop, against 120 ps for the whole ramp.
     - misses ramp_phase_error
     - Fine step below about 0.084 % where the DAC current is low, or
       the DAC current filtered with about 0.5 µs.
     - The ring bench's fine_step (largest step over every code of
       every band) and the model ramps. Not met: the largest step is
       0.19 % (band 0, code 0 to 1) and 0.091 % at 63 to 64 in band 4,
       and no DAC filter is built (pending row).
   * - T5
     - The trimmed loop settles more slowly, so the whole transistor run
       takes 26 to 33 minutes a corner.
     - CI time
     - Run length from each corner's settling; past 30 CPU minutes the
       two-run fallback serves in CI and the whole run stays a recorded
       make target.
     - The loop bench chooses its mode from the settling run; ``make
       loop-whole`` keeps the whole runs; ``.ci/run`` prints each step's
       time.
