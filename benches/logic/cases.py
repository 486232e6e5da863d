"""Self-checking cases of sdo_ctrl, closed around the plant where a loop is needed."""
import json
import os
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import closed_loop as loop
from model.params import MID_CODE, LoopParams

FIGURES = Path(os.environ.get("SDO_LOGIC_FIGURES", "logic_figures.json"))
PERIOD_PS = 20000
OUTPUTS = ("band", "fine", "seg", "fine_fast", "ratio", "trim", "sel_lo", "sel_mid", "sel_hi", "pfd_hold", "lock", "cal_fail")
INNER = 0b00111    # vc between the middle tap and tap_hi
ABOVE_INNER = 0b01111
BELOW_INNER = 0b00001
LOCK_LIMIT_CYCLES = 40000
FAST_CYCLES = 15


def record(name, value):
    figures = json.loads(FIGURES.read_text()) if FIGURES.is_file() else {}
    figures[name] = value
    FIGURES.write_text(json.dumps(figures, indent=1))


def plan():
    return LoopParams()


def fine_code(word):
    return loop.Status(word).fine


def band_changes(harness, since_ps):
    return [(at, loop.Status(word)) for at, word in harness.changes if at >= since_ps]


async def cold_start(dut, params, op, temp=None):
    before = int(dut.select_errors.value)
    harness, source, result = await loop._cold_start(dut, params, op, temp, LOCK_LIMIT_CYCLES, 500)
    assert result["locked"], f"no lock within {LOCK_LIMIT_CYCLES} cycles at op {op}"
    assert not result["cal_fail"], f"cal_fail at op {op}"
    assert result["lock_held"] and result["lock_drops"] == 0, f"lock not held after lock at op {op}"
    assert int(dut.select_errors.value) == before, "a tap was selected without pfd_hold, or two at once"
    return harness, source, result


def check_select_rule(dut, before):
    assert int(dut.select_errors.value) == before, "a tap was selected without pfd_hold, or two at once"


# reset

def unknown_bits(dut):
    names = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        for i, bit in enumerate(reversed(text)):
            if bit not in "01":
                names.add(f"{name}[{i}]")
    return names


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    """Asynchronous reset, then run: every output bit known at every falling edge."""
    unknown = set()
    before = int(dut.select_errors.value)
    dut.op_sel.value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    unknown |= unknown_bits(dut)

    clock = Clock(dut.ref_clk, PERIOD_PS, unit="ps", impl="gpi")
    clock.start(start_high=True)
    for _ in range(6):
        await FallingEdge(dut.ref_clk)
        unknown |= unknown_bits(dut)
    clock.stop()

    # released with fb from the source, then with fb stopped
    source = loop.IdealSource(50e6, 1e-9, INNER, PERIOD_PS * 1e-12)
    harness = loop.Harness(dut, source, PERIOD_PS)

    async def watch(cycles):
        for _ in range(cycles):
            await FallingEdge(dut.ref_clk)
            unknown.update(unknown_bits(dut))

    await harness.start(op_sel=0)
    watcher = cocotb.start_soon(watch(300))
    await harness.run(300)
    await watcher

    stopped = loop.IdealSource(1.0, 1.0, INNER, PERIOD_PS * 1e-12)
    harness = loop.Harness(dut, stopped, PERIOD_PS)
    await harness.start(op_sel=2)
    watcher = cocotb.start_soon(watch(300))
    await harness.run(300)
    await watcher
    record("unknown_outputs", len(unknown))
    assert not unknown, f"unknown outputs after reset: {sorted(unknown)}"
    check_select_rule(dut, before)


# feedback counting

async def window_counts(dut, source, windows):
    harness = loop.Harness(dut, source, PERIOD_PS)
    harness.win_override = INNER
    await harness.start(op_sel=0)
    counts = []

    async def collect():
        lock = dut.u_ctrl.u_lock
        while len(counts) < windows:
            await FallingEdge(dut.ref_clk)
            if int(lock.window_end.value):
                counts.append(int(lock.window_count.value))

    collector = cocotb.start_soon(collect())
    await harness.run(64 * (windows + 1))
    await collector
    # the first two windows see the counter come out of reset
    return counts[2:]


@cocotb.test()
async def fb_at_50mhz_counts_64(dut):
    """fb at exactly 50 MHz, on the reference edges and 100 ps either side: every window reads 64."""
    before = int(dut.select_errors.value)
    for offset_ps in (0, 100, -100):
        period = PERIOD_PS * 1e-12
        source = loop.IdealSource(50e6, period + offset_ps * 1e-12, INNER, period)
        counts = await window_counts(dut, source, 12)
        assert counts and all(c == 64 for c in counts), f"offset {offset_ps} ps: windows read {counts}"
    check_select_rule(dut, before)


@cocotb.test()
async def fb_sweep_counts_within_one(dut):
    """fb from 25 to 115 MHz: every window within one count of 64 fb/50 MHz."""
    before = int(dut.select_errors.value)
    period = PERIOD_PS * 1e-12
    for frequency in (25e6, 31.7e6, 43.1e6, 49.99e6, 50.01e6, 57.3e6, 68.9e6, 79.3e6, 91.1e6, 103.7e6, 115e6):
        source = loop.IdealSource(frequency, period + 3.3e-9, INNER, period)
        counts = await window_counts(dut, source, 6)
        ideal = 64 * frequency / 50e6
        assert counts and all(abs(c - ideal) < 1 for c in counts), f"{frequency / 1e6} MHz: {counts} against {ideal:.2f}"
    check_select_rule(dut, before)


# start-up

async def cold_start_case(dut, op):
    params = plan()
    harness, source, result = await cold_start(dut, params, op)
    stored = [point["band"] for point in result["stored"]]
    assert stored == result["nearest_band"], f"bands {stored}, nearest {result['nearest_band']}"
    status = harness.status
    assert status.ratio == op and status.band == stored[op], f"op {op}: ratio {status.ratio}, band {status.band}"
    assert status.trim == result["stored"][op]["trim"]
    # centred: vc within the comparator hysteresis and a few steps of the middle tap
    tap = params.window_shares[2] * params.vdd
    assert abs(source.plant.vc - tap) < 0.02, f"vc {source.plant.vc:.4f} V against the middle tap {tap:.4f} V"


@cocotb.test()
async def cold_start_op0(dut):
    """Reset with op_sel 0: all points calibrate, lock at 400 MHz with the nearest bands."""
    await cold_start_case(dut, 0)


@cocotb.test()
async def cold_start_op1(dut):
    """Reset with op_sel 1: lock at 500 MHz."""
    await cold_start_case(dut, 1)


@cocotb.test()
async def cold_start_op2(dut):
    """Reset with op_sel 2: lock at 600 MHz."""
    await cold_start_case(dut, 2)


@cocotb.test()
async def op_change_during_calibration(dut):
    """op_sel moves twice during calibration: all points still calibrate, and the last op_sel locks."""
    params = plan()
    before = int(dut.select_errors.value)
    source = loop.PlantSource(params)
    harness = loop.Harness(dut, source, PERIOD_PS)
    await harness.start(op_sel=0)
    await harness.run(3000)
    assert not harness.status.lock
    dut.op_sel.value = 2
    await harness.run(4000)
    assert not harness.status.lock
    dut.op_sel.value = 1
    locked = await harness.run(LOCK_LIMIT_CYCLES, until=lambda s: s.lock)
    assert locked, "no lock after op_sel changes during calibration"
    assert harness.status.ratio == 1 and not harness.status.cal_fail
    stored = [point["band"] for point in harness.stored_codes()]
    nearest = [loop.nearest_band(params, p, None) for p in range(3)]
    assert stored == nearest, f"bands {stored}, nearest {nearest}"
    check_select_rule(dut, before)


# operating-point changes

@cocotb.test()
async def op_changes_clear_and_restore_lock(dut):
    """All six op_sel changes: lock low within five cycles and back within 4 us, new codes loaded."""
    params = plan()
    before = int(dut.select_errors.value)
    result = await loop.scenario_relock(dut, params, observe_cycles=400, max_cycles=LOCK_LIMIT_CYCLES)
    assert result["cold_start"]["locked"]
    for change in result["changes"]:
        name = f"{change['from']} to {change['to']}"
        assert change["lock_low_after_us"] is not None and change["lock_low_after_us"] <= 0.1, \
            f"{name}: lock low after {change['lock_low_after_us']} us"
        assert change["lock_back_after_us"] is not None and change["lock_back_after_us"] <= 4.0, \
            f"{name}: lock back after {change['lock_back_after_us']} us"
        assert change["lock_at_end"], f"{name}: no lock at the end"
    check_select_rule(dut, before)


# drift tracking

async def hold_outside_inner(dut, level, direction):
    params = plan()
    harness, source, _ = await cold_start(dut, params, 2)
    before = int(dut.select_errors.value)
    stored_before = [p["fine"] for p in harness.stored_codes()]
    since = harness.now_ps
    start_fine = harness.status.fine
    harness.win_override = level
    await harness.run(2000)
    harness.win_override = None
    await harness.run(200)

    changes = band_changes(harness, since)
    assert all(s.lock for _, s in changes), "lock dropped while vc sat between the inner and outer thresholds"
    moves, times, last = [], [], start_fine
    for at, status in changes:
        if status.fine != last:
            moves.append(status.fine - last)
            times.append(at)
            last = status.fine
    assert moves and all(m == direction for m in moves), f"fine moves {moves}"
    gaps = [(b - a) / PERIOD_PS for a, b in zip(times, times[1:])]
    assert all(g >= 100 for g in gaps), f"fine steps closer than 100 cycles: {min(gaps)}"
    assert len(moves) >= 15, f"only {len(moves)} steps in 2000 cycles"
    stored_after = [p["fine"] for p in harness.stored_codes()]
    shifts = {b - a for a, b in zip(stored_before, stored_after)}
    assert shifts == {len(moves) * direction}, f"stored fine codes moved by {shifts}"
    check_select_rule(dut, before)


@cocotb.test()
async def vc_above_inner_window_keeps_lock(dut):
    """vc held between tap_hi and the outer threshold: lock stays, fine steps up every 2 us or slower."""
    await hold_outside_inner(dut, ABOVE_INNER, +1)


@cocotb.test()
async def vc_below_inner_window_keeps_lock(dut):
    """vc held between the outer threshold and tap_lo: lock stays, fine steps down."""
    await hold_outside_inner(dut, BELOW_INNER, -1)


# fine filter bypass

async def count_fast_pulses(dut, pulses):
    """Each fine_fast pulse as its rise (sim ps) and the falling ref_clk edges it stays high for."""
    while True:
        await RisingEdge(dut.fine_fast)
        rise = round(get_sim_time("ps"))
        cycles = 0
        while True:
            await FallingEdge(dut.ref_clk)
            if not int(dut.fine_fast.value):
                break
            cycles += 1
        pulses.append((rise, cycles))


@cocotb.test()
async def fine_fast_at_loads_and_band_steps_only(dut):
    """fine_fast for 15 cycles at every point load and band step, low through centring and tracking steps."""
    # band 4 exactly at 500 MHz, so that point 2 starts in point 1's band: a load with no band step
    params = plan()
    mid = params.window_shares[2] * params.vdd
    scale = 500e6 / params.frequency(4, MID_CODE, mid)
    params = replace(params, band_freq=[[f * scale for f in curve] for curve in params.band_freq])
    before = int(dut.select_errors.value)
    source = loop.PlantSource(params)
    harness = loop.Harness(dut, source, PERIOD_PS)
    await harness.start(op_sel=0)
    release_ps = harness.now_ps
    offset_ps = harness.sim_ps - harness.now_ps
    pulses = []
    counter = cocotb.start_soon(count_fast_pulses(dut, pulses))

    locked = await harness.run(LOCK_LIMIT_CYCLES, until=lambda s: s.lock)
    assert locked, "no lock from reset"
    for _, new in loop.OP_CHANGES:
        dut.op_sel.value = new
        await harness.run(400)
    run_ps = harness.now_ps
    for level in (ABOVE_INNER, BELOW_INNER):
        harness.win_override = level
        await harness.run(1200)
    harness.win_override = None
    await harness.run(100)
    counter.cancel()

    # rises and falls as the plant saw them, and the loads: every change of band or point
    words = [(at, loop.Status(word)) for at, word in harness.changes]
    rises, falls, loads, fine_only = [], [], [], []
    for (_, last), (at, now) in zip(words, words[1:]):
        if now.fine_fast and not last.fine_fast:
            rises.append(at)
        if last.fine_fast and not now.fine_fast:
            falls.append(at)
        if (now.band, now.ratio) != (last.band, last.ratio):
            loads.append(at)
        elif now.fine != last.fine:
            fine_only.append((at, last, now))
    # reset holds fine_fast high, and it falls 15 cycles after the synchronised release
    reset_cycles = (falls[0] - release_ps) / PERIOD_PS
    assert FAST_CYCLES <= reset_cycles <= FAST_CYCLES + 3, f"reset pulse ends {reset_cycles} cycles after release"

    missing = sorted(set(loads) - set(rises))
    extra = sorted(set(rises) - set(loads))
    assert not missing, f"loads or band steps without fine_fast at {[m / 1e6 for m in missing]} us"
    assert not extra, f"fine_fast without a load or band step at {[e / 1e6 for e in extra]} us"
    pairs = list(zip(words, words[1:]))
    band_steps = sum(1 for (_, a), (_, b) in pairs if a.band != b.band)
    point_loads = sum(1 for (_, a), (_, b) in pairs if a.ratio != b.ratio)
    same_band = sum(1 for (_, a), (_, b) in pairs if a.ratio != b.ratio and a.band == b.band)
    # two calibration points, the entry to RUN and six op_sel changes; at least two band steps a point
    assert point_loads == 9 and band_steps >= 6, f"{point_loads} point loads, {band_steps} band steps"
    assert same_band >= 1, "no point load without a band step, so the case would miss one"

    # every pulse counted on the falling edges: exactly 15 cycles
    assert len(pulses) == len(rises), f"{len(pulses)} pulses counted, {len(rises)} rises seen"
    lengths = sorted({cycles for _, cycles in pulses})
    assert lengths == [FAST_CYCLES], f"fine_fast pulses of {lengths} cycles"
    # a rise on a rising edge reaches the plant at the next falling edge
    lags = [at - (rise - offset_ps) for (rise, _), at in zip(pulses, rises)]
    assert all(0 < lag < PERIOD_PS for lag in lags), f"counted pulses start away from the code changes: {lags}"

    # centring and tracking steps: fine_fast low before and after each
    tracking = [(at, a, b) for at, a, b in fine_only if at > run_ps]
    ups = sum(1 for _, a, b in tracking if b.fine > a.fine)
    downs = sum(1 for _, a, b in tracking if b.fine < a.fine)
    assert ups >= 5 and downs >= 5, f"tracking steps {ups} up, {downs} down"
    high = [at / 1e6 for at, a, b in fine_only if a.fine_fast or b.fine_fast]
    assert not high, f"fine_fast high at fine steps at {high} us"
    assert all(s.lock for at, s in words if at > run_ps), "lock dropped during tracking"
    check_select_rule(dut, before)


# calibration failures

@cocotb.test()
async def no_band_fits_raises_cal_fail(dut):
    """Every band at half its frequency: 500 and 600 MHz cannot be reached, so cal_fail rises."""
    params = plan()
    params = replace(params, band_freq=[[f * 0.5 for f in curve] for curve in params.band_freq])
    before = int(dut.select_errors.value)
    source = loop.PlantSource(params)
    harness = loop.Harness(dut, source, PERIOD_PS)
    await harness.start(op_sel=0)
    await harness.run(LOCK_LIMIT_CYCLES, until=lambda s: s.cal_fail)
    flagged = bool(harness.status.cal_fail)
    record("no_band_flagged", int(flagged))
    assert flagged, "cal_fail stayed low with no band for 500 and 600 MHz"
    check_select_rule(dut, before)


@cocotb.test()
async def fine_runs_out_in_a_ramp(dut):
    """A drift beyond the fine range while locked: cal_fail rises and the band never moves."""
    params = plan()
    params = replace(params, drift_hot=[0.70] * 8)
    harness, source, _ = await cold_start(dut, params, 2)
    before = int(dut.select_errors.value)
    band = harness.status.band
    since = harness.now_ps
    source.plant.set_temperature(source.plant.temperature(), 50e3)
    await harness.run(round(98.0 / 50e3 * 50e6), until=lambda s: s.cal_fail)
    await harness.run(500)
    source.plant.set_temperature(source.plant.temperature(), 0.0)
    assert harness.status.cal_fail, "cal_fail stayed low with the fine range spent"
    bands = {s.band for _, s in band_changes(harness, since)}
    assert bands == {band}, f"band moved in lock: {sorted(bands)}"
    # the point calibrated highest in its fine range runs out first
    assert max(point["fine"] for point in harness.stored_codes()) == 1023
    check_select_rule(dut, before)
