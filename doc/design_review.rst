Design review
=============

The plan was reviewed before any circuit was drawn, by reading the
requirements and the plan only and working concrete cases through it. The
faults below each came with a failing case, and the plan was changed for each.
A second reading of the plan added S1 to S4, a review of the first
transistor loop added T1 to T5, and a review after the logic, model and
corners added U1 to U9. F1 and F2 were found later by the benches while
cutting CI's run time. A review after the second cut added V1 to V4 and,
from a check of the changed plan, W1 to W5; the third cut that answers them is
drafted but not landed (failure note "Third cut of the ring cell drafted, not
re-closed"), so their fixes stand in the plan only. The last column says which test or run covers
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
       flipped voltage follower (``make ring-follower``). Behind the
       fine filter the jumps are -1.31, -1.27 and -0.65 ps. The model's
       plant applies a jump as a kick through the filter (``make
       logic-scenarios``, typical jumps); the model bench does not measure
       them at its corner (pending row).
   * - T4
     - A clean fine step of 0.075 % already peaks near 100 ps in the
       loop, against 120 ps for the whole ramp.
     - misses ramp_phase_error
     - Fine step below about 0.084 % where the DAC current is low, or
       the DAC current filtered with about 0.5 µs.
     - The ring bench's fine_step (largest step over every code of
       every band) and the model ramps. Not met: the largest step is
       0.19 % (band 0, code 0 to 1) and 0.091 % at 63 to 64 in band 4.
       The fine current now reaches the ring through 0.78 µs (``make
       ring-filter``), and the model's ramp at a drift of 1.15 peaks at
       106 ps with a worst step of 0.165 % at every segment boundary
       (``make logic-scenarios``); the ramps still lose lock on the landed
       cell's drift (pending rows).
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
   * - U1
     - The ring's drift at fixed codes is its delay, not its current: 536.0,
       636.3 and 775.0 MHz at -40, 27 and 125 °C (×1.446) with the masters'
       currents within 1.2 %, 92 % of it left with every starving current
       held.
     - misses ramp_unlocks and ramp_phase_error
     - A ring current that falls as the threshold falls (V_GS of a
       weak-inversion device over res_high_po in bias_gen), equal P and N
       starving currents, rail-to-rail swings.
     - Project row ``ring_drift`` (ring bench, every corner), on the pending
       list: the landed cell drifts by 1.45. The threshold-following
       reference reached 1.12 to 1.16 but stopped the slow corner's lowest
       state, and its three attempts are in the failure note "Lowest ring
       state stops oscillating at the slow corner with the tracking
       reference". Model ramps in both directions (pending).
   * - U2
     - The ring's reference chain and masters set the jitter (34.4, 25.4
       and 41.5 ps), with mirrors near weak inversion and bias_gen's ring
       path common to all four rings.
     - misses jitter
     - Jitter budget by source; every mirror of the current path in strong
       inversion; the fine current and the rings' reference filtered.
     - Model bench's jitter by budget line and the rings' own phase noise,
       printed at every corner. The fine current and the rings' reference
       gate line are filtered; the mirrors are not in strong inversion yet.
       The jitter row stays on the pending list after three recorded
       attempts (failure note "Three attempts on the jitter row", section
       Second cut).
   * - U3
     - At ss, 1.71 V, -40 °C the top band reaches 477.1 MHz, and with the
       internal wire loads tripled 499.8 MHz at typical.
     - misses band_high at the slow-cold crossing
     - Threshold-following current; band rows at both extreme crossings;
       tripled loads at slow and slow-cold.
     - Project rows ``band_low_slow_cold``, ``band_high_slow_cold``,
       ``band_overlap_slow_cold`` and the three ``_fast_hot`` rows (ring
       bench through ``at``), on the pending list where missed; ``make
       ring-loads3 CORNER=... TEMP=...``. Three attempts on the top band at
       slow-cold are in the failure note "Top band short of 620 MHz at the
       slow-cold crossing: three attempts", with the span the bands would
       need.
   * - U4
     - CI takes twice its budget: about 24,500 s of simulation CPU with the
       faults, over three hours on two cores.
     - CI time-out risk
     - At most 12,000 s of simulation CPU and 40 minutes on eight cores;
       each bench's limit holds at half speed.
     - ``.ci/run`` prints each bench's simulation CPU by corner, the faults
       apart, the total against 12,000 s and the whole run's CPU; each
       bench's limit is twice its slowest corner's CPU. The wall time is met
       and the CPU is not: CI of d33194b took 12,695 s and 34.4 minutes,
       and of 2204c1c, with the same benches, 15,079 s and 39.6 minutes
       (17,403 s and 47 minutes on 4e5867c, 21,568 s and 62 minutes before
       the cuts); the pending row ``ci-cpu-budget`` gives the breakdown.
   * - U5
     - The masters have other channel lengths than the devices they feed,
       so the starving current moves by 17.9 % over temperature on the P
       side alone.
     - moves drift and mismatch
     - Masters of the starving devices' length.
     - Not built. Masters of the starving devices' length let the ring fall
       into a small-swing mode (failure note "Equal starving currents let
       the ring run in a small-swing mode").
   * - U6
     - With band and fine current behind one 0.5 µs RC, relock takes 4.3 to
       5.8 µs with cycle slips.
     - misses relock
     - Only the fine current is filtered (at least 0.7 µs), and the logic
       shorts the filter's resistor for 15 reference cycles (fine_fast) at
       every point load and band step.
     - ``make ring-filter`` (0.78 µs, 32 ns with fine_fast high); logic
       bench case ``fine_fast_at_loads_and_band_steps_only``; the model's
       relock with the filter and fine_fast (``relock`` row) and ``make
       logic-scenarios``.
   * - U7
     - Ring current alone cannot buy the rings' share of the jitter: the
       array needs -101 dBc/Hz at 1 MHz, and fast measures -90.6.
     - misses jitter
     - Starving current in proportion to each stage's load, starving
       devices at a larger overdrive and four times the area.
     - Not built. The model bench prints the rings' own phase noise at
       100 kHz and 1 MHz at every corner.
   * - U8
     - The vc-referred and pump budgets hold only below about 345 MHz/V at
       typical; the landed ring has 432.
     - misses jitter by about 25 % in those lines
     - Kvco back to about 300 MHz/V at typical.
     - Not built: Kvco is 431 MHz/V at typical. A degeneration half as
       long again brought it to 329 MHz/V but closed the overlap of bands 0
       and 1 to 2.5 % (jitter attempt 3). The model bench prints Kvco and
       the jitter by source at every corner.
   * - U9
     - At ff, 1.89 V, 125 °C, band 0, fine 0 and 0.60 of vdd the ring's
       output wanders between 1.02 and 1.77 V, so the ring bench gives no
       figure.
     - no clean oscillation at the fast-hot crossing
     - Every stage swings rail to rail at its lowest current.
     - Project rows ``band_*_fast_hot`` on the ring bench, whose lowest
       state must oscillate; on the pending list, because the landed cell
       does not swing there. Three attempts are in the failure note "Lowest
       ring state short of mid-supply at the fast-hot crossing: three
       attempts".
   * - F1
     - At slow the logic's cold-start count for op2 sits on the trim
       table's step between 75 and 76. A change of the model's tuning by
       0.03 % stores trim code 6 instead of 5, and the loop case with the
       pump 20 % high then reads 2.5037 MHz against 2.5.
     - loop_bandwidth margin at slow
     - None yet. The trim table's steps of up to 1.15 leave the nominal
       bandwidth up to about 7 % above its aim, which a pump 20 % high
       carries past 2.5 MHz; finer steps near the aim, or the aim lowered
       within the row, would give the margin back.
     - The model bench at slow (``loop_bandwidth`` row, four loop cases);
       the one-ring tuning run that moved the code is in the failure note
       "Loop transient slower than planned", section "Model bench tuning on
       one ring, not landed".
   * - F2
     - At the slow-cold crossing (band 0, code 0 to 1) the ring bench's
       confirming pair reads the fine step over a 16-cycle window, while the
       ring's period wanders by about 0.1 % from cycle to cycle at 100 steps
       a cycle. With 11.4 settling cycles instead of 9 the pair read 0.1076 %
       against 0.1474 % from the operating points, 37 % off against the
       bench's 10 %.
     - ring bench stops without figures at slow-cold
     - None yet. The bench keeps the settling that reads 9.1 % off; a
       longer pair window there would settle it at about 20 s a run.
     - The ring bench at slow, -40 °C (``band_*_slow_cold`` rows); failure
       note "Loop transient slower than planned", section "Ring bench cut",
       "The slow-cold row".
   * - V1
     - The whole ring current passes through seven or eight mirror stages,
       the last three unfiltered, and the V-to-I cancels 162 µA to deliver
       6.9 µA at the middle tap.
     - misses jitter (the mirrors and V-to-I give 15.8 ps at typical)
     - Starving devices split into a static share behind a 1 µs gate-line
       filter and a tuning share from a degenerated pair with no folding
       source. Drafted, not landed.
     - Not built in the landed cell. The model bench's jitter by source
       (``jitter`` row, pending) still carries the second cut's lines; the
       lines for the static and tuning paths wait for the third cut.
   * - V2
     - The starved stage is half starved: an idle starving device's drain
       (36 fF) shares charge with the stage's output (7 fF), so the
       frequency goes as I^0.45 and with the threshold.
     - misses ring_drift, the slow-cold top band and the fast-hot rows
     - A steered stage whose starving devices never stop. Drafted, not
       landed: it reads drift 1.026 to 1.041 and gives every fast-hot band
       row on the ring bench.
     - The ring bench's ``current_exponent`` at every corner (0.594 at
       typical on the landed cell) and ``ring_drift``; the draft's figures
       are in the failure note.
   * - V3
     - Rstrap is a bare resistor, and only the output nodes have wire
       estimates.
     - fails the strapped cell's LVS; risks cell_band_high
     - Both last-stage drains on ``out``, every internal node with an
       estimate. Drafted, not landed: tripled estimates give 517.7 MHz at
       slow against 620.
     - ``make ring-loads3`` (second cut: 420.8 MHz at slow); the draft's
       run is in the failure note. Pending rows ``ring-extraction-margin``
       and ``ring-third-cut``.
   * - V4
     - The V-to-I compares vc with the raw tap_mid, which carries vdd
       ripple near the loop bandwidth into every ring.
     - jitter not counted
     - A filtered copy of tap_mid (4 µs) at the pair. Drafted, not landed.
     - The model bench's supply run: pushing on the whole vdd and on one
       ring's vdd at 1 MHz and at 2 MHz, and the jitter of 1 mV rms of
       white supply noise through the loop, printed beside the jitter by
       source (second cut: 39.9 ps at typical).
   * - W1
     - A degenerated pair's gain is set by its resistor, so Kvco/f moves
       with temperature while the trim is set once.
     - misses loop_bandwidth at the ends of a ramp
     - Degeneration of the same resistor mix as the ring's reference.
       Drafted, not landed.
     - The ring bench's ``kvco_m40_mhz_per_v``, ``kvco_27_mhz_per_v``,
       ``kvco_125_mhz_per_v`` and ``kvco_over_f_spread`` (2.09 at typical
       on the landed cell); the model bench's Kvco at both ends of the
       range and the loop's bandwidth and margin at the far end of each
       ramp with the trim from calibration (``ramp_far_bw_mhz_up`` and
       the rest).
   * - W2
     - The threshold law belongs to the second cut's stage.
     - would overcorrect a stage limited by its current
     - The steered stage's law measured with forced masters: 1.14 times
       faster at -40 than at 125 °C at tt, so its current must rise with
       heat, which a resistor mix gives.
     - The forced-master runs in the failure note "Third cut of the ring
       cell drafted, not re-closed"; ``ring_drift`` on the landed cell.
   * - W3
     - The band bank behind the static filter biases band search unless
       fine_fast shorts every filter to at most 40 ns.
     - biases band search; relock past 4 µs
     - fine_fast shorts both static lines. Drafted, not landed.
     - The ring bench's ``fast_filter_tau_ns`` and ``filter_tau_us`` at
       every corner (23.0 ns and 0.756 µs at typical on the landed cell,
       whose band steps do not pass the filter). The model passes band
       steps and point loads through the same lag where the cell does
       (``band_lag``, off for the landed cell).
   * - W4
     - A linear filter keeps a code change's charge kick as a phase jump.
     - misses ramp_phase_error
     - The steered DAC stays.
     - ``make ring-jumps`` on the landed cell; the draft keeps the steered
       DAC unchanged.
   * - W5
     - The static filter's resistor is a noise source the loop barely
       suppresses.
     - takes the control-path budget
     - R(gm/Id)² near 4 MΩ/V² in the draft, capacitors to the rail of the
       devices they bias. Drafted, not landed.
     - Not built: the filter resistors' line in the jitter by source waits
       for the third cut.
