"""The logic in Icarus, through cocotb, closed around the reference-cycle plant."""
import json
import math
import os
import sys
import time
import xml.etree.ElementTree as ElementTree
from array import array
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL_FILES = sorted((ROOT / "rtl").glob("*.sv"))
HARNESS_FILE = ROOT / "benches" / "logic" / "sdo_harness.sv"
TRIM_TABLE = ROOT / "rtl" / "trim_table.mem"
TRIM_INPUTS = ROOT / "model" / "trim_inputs.json"
SPEC_VARIABLE = "SDO_CLOSED_LOOP_SPEC"
# NumPy's BLAS threads in the simulator only spin: the plant is scalar Python.
SIMULATOR_ENV = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}

ENTRIES = 128
FIRST_BATCH = 8
LONGEST_BATCH = 64
_clock = None
_sequence = 0
RAMP_LOW_C, RAMP_HIGH_C = -40.0, 125.0
OP_CHANGES = ((0, 1), (1, 2), (2, 0), (0, 2), (2, 1), (1, 0))

if __package__ in (None, ""):
    # Run as a script, this process only waits for the simulator, and idle BLAS threads would spin.
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    sys.path.insert(0, str(ROOT))
    from model.params import MID_CODE, LoopParams
    from model.plant import TAP_HI, TAP_LO, TAP_MID, TAP_NONE, Plant
else:
    from .params import MID_CODE, LoopParams
    from .plant import TAP_HI, TAP_LO, TAP_MID, TAP_NONE, Plant


class Status:
    """The logic's outputs, packed by the harness into one word."""

    def __init__(self, word):
        self.word = word
        self.band = word & 7
        self.fine_bits = (word >> 3) & 127
        self.seg = (word >> 10) & 127
        self.ratio = (word >> 17) & 3
        self.trim = (word >> 19) & 7
        self.sel_lo = (word >> 22) & 1
        self.sel_mid = (word >> 23) & 1
        self.sel_hi = (word >> 24) & 1
        self.pfd_hold = (word >> 25) & 1
        self.lock = (word >> 26) & 1
        self.cal_fail = (word >> 27) & 1
        self.fine_fast = (word >> 28) & 1
        segments = bin(self.seg).count("1")
        self.thermometer = self.seg == (1 << segments) - 1
        self.fine = segments * 128 + self.fine_bits

    @property
    def tap(self):
        if self.sel_lo:
            return TAP_LO
        if self.sel_mid:
            return TAP_MID
        if self.sel_hi:
            return TAP_HI
        return TAP_NONE


# sources of fb edges and comparator levels

class PlantSource:
    """The plant, stepped in reference cycles that start on falling ref_clk edges."""

    def __init__(self, params, temp=None, vc=None, phase=0.0):
        self.params = params
        self.plant = Plant(params, temp=temp, vc=vc, phase=phase)
        self.period = 1.0 / params.f_ref
        self.cycle = 0
        self.plant.advance(0.5 * self.period)

    @property
    def t(self):
        return self.plant.t

    @property
    def edges(self):
        return self.plant.fb_edges

    @property
    def win(self):
        return self.plant.win

    def apply(self, status):
        self.plant.set_codes(status.band, status.fine, status.ratio, status.trim, status.tap,
                             bool(status.pfd_hold), bool(status.fine_fast))

    def step(self):
        self.cycle += 1
        return self.plant.advance((self.cycle + 0.5) * self.period)

    def high_ps(self):
        ratio = self.params.ratios[min(self.plant.ratio, len(self.params.ratios) - 1)]
        return 0.45e12 * min(ratio, self.plant.divide) / self.plant.frequency_now()

    def snapshot(self):
        return self.cycle, self.plant.snapshot()

    def restore(self, snap):
        self.cycle, state = snap
        self.plant.restore(state)


class IdealSource:
    """fb at a fixed frequency with its first edge at a given time, and fixed comparator levels."""

    def __init__(self, frequency, first_edge, win, period):
        self.frequency, self.first_edge, self.period = frequency, first_edge, period
        self.win = win
        self.cycle = 0
        self.next_edge = 0
        self.edges = array("d")
        self.t = 0.5 * period

    def apply(self, status):
        pass

    def step(self):
        self.cycle += 1
        self.t = (self.cycle + 0.5) * self.period
        while True:
            edge = self.first_edge + self.next_edge / self.frequency
            if edge >= self.t:
                break
            self.edges.append(edge)
            self.next_edge += 1
        return self.win

    def high_ps(self):
        return 0.5e12 / self.frequency

    def snapshot(self):
        return self.cycle, self.next_edge, len(self.edges), self.t

    def restore(self, snap):
        self.cycle, self.next_edge, count, self.t = snap
        del self.edges[count:]


# the harness

class Harness:
    """Plays a source's fb edges and comparator levels into the harness top in batches.

    A batch covers up to LONGEST_BATCH reference cycles from a falling ref_clk
    edge. When any output of the logic changes, the batch is cut at the next
    falling edge: the source is run again from the start of the batch to that
    edge and the new codes apply from there, so codes reach the plant half a
    cycle after the rising edge that set them.
    """

    def __init__(self, dut, source, period_ps=20000):
        self.dut = dut
        self.source = source
        self.period_ps = period_ps
        self.win_override = None
        self.edge_index = 0
        self.applied = None
        self.status = None
        self.changes = []
        self.batch = FIRST_BATCH
        self.cycles = 0

    async def start(self, op_sel=0, reset_cycles=4):
        """Start the clock if it is not running, then hold reset for reset_cycles.

        The source's time runs from a rising ref_clk edge, half a period before
        the falling edge where the first batch starts.
        """
        from cocotb.clock import Clock
        from cocotb.simtime import get_sim_time
        from cocotb.triggers import FallingEdge

        global _clock
        self.dut.rst_n.value = 0
        self.dut.op_sel.value = op_sel
        # cocotb ends a clock's task with the test that started it, so each start makes its own
        if _clock is not None:
            try:
                _clock.stop()
            except RuntimeError:
                pass
        _clock = Clock(self.dut.ref_clk, self.period_ps, unit="ps", impl="gpi")
        _clock.start(start_high=True)
        await FallingEdge(self.dut.ref_clk)
        self.sim_ps = round(get_sim_time("ps"))
        self.now_ps = self.period_ps // 2
        await self.run(reset_cycles)
        self.dut.rst_n.value = 1

    @property
    def time_s(self):
        """The source's time now, in seconds."""
        return self.now_ps * 1e-12

    def read(self):
        return Status(self.dut.status.value.to_unsigned())

    def _plan(self, cycles):
        """Step the source over up to cycles cycles and write the plan; returns how many it covers."""
        source = self.source
        period_ps = self.period_ps
        start_ps = self.now_ps
        edges = source.edges
        index = self.edge_index
        level = self.win_override if self.win_override is not None else source.win
        words = [(2 << 5) | level]
        last_ps, last_level = start_ps, level
        self.batch_start = (source.snapshot(), index)
        for j in range(1, cycles + 1):
            level = source.step()
            if self.win_override is not None:
                level = self.win_override
            end_ps = start_ps + j * period_ps
            while index < len(edges):
                at_ps = round(edges[index] * 1e12)
                if at_ps >= end_ps:
                    break
                at_ps = max(at_ps, last_ps)
                words.append(((at_ps - last_ps) << 8) | (1 << 5))
                last_ps = at_ps
                index += 1
            if level != last_level and j < cycles:
                words.append(((end_ps - last_ps) << 8) | (2 << 5) | level)
                last_ps, last_level = end_ps, level
            if len(words) > ENTRIES - 8:
                cycles = j
                break
        self.edge_index = index

        global _sequence
        _sequence = (_sequence + 1) & 0xFFFF
        high_ps = min(int(source.high_ps()), 0xFFFF)
        header = len(words) | (high_ps << 16) | (_sequence << 32)
        packed = header.to_bytes(8, "little") + b"".join(w.to_bytes(4, "little") for w in words)
        self.dut.plan.value = int.from_bytes(packed, "little")
        return cycles

    def _replay(self, cycles):
        """Put the source back to the start of the batch and step it over cycles cycles again."""
        snap, index = self.batch_start
        self.source.restore(snap)
        for _ in range(cycles):
            self.source.step()
        end_ps = self.now_ps + cycles * self.period_ps
        edges = self.source.edges
        while index < len(edges) and round(edges[index] * 1e12) < end_ps:
            index += 1
        self.edge_index = index

    async def run(self, cycles, until=None):
        """Run the given number of reference cycles, or until until(status) holds."""
        from cocotb.simtime import get_sim_time
        from cocotb.triggers import First, Timer

        left = cycles
        while left > 0:
            status = self.read()
            if status.word != (self.applied.word if self.applied else None):
                self.source.apply(status)
                self.applied = status
                self.changes.append((self.now_ps, status.word))
            self.status = status
            if until is not None and until(status):
                return True
            planned = self._plan(min(self.batch, left))
            timer = Timer(planned * self.period_ps, unit="ps")
            change = self.dut.status.value_change
            fired = await First(timer, change)
            if fired is change:
                await Timer(self.period_ps // 2, unit="ps")
                now = round(get_sim_time("ps"))
                done = (now - self.sim_ps) // self.period_ps
                self._replay(done)
                self.batch = FIRST_BATCH
            else:
                done = planned
                self.batch = min(2 * self.batch, LONGEST_BATCH)
            self.sim_ps += done * self.period_ps
            self.now_ps += done * self.period_ps
            left -= done
            self.cycles += done
        status = self.read()
        if status.word != self.applied.word:
            self.source.apply(status)
            self.applied = status
            self.changes.append((self.now_ps, status.word))
        self.status = status
        return until is not None and until(status)

    def select_errors(self):
        return int(self.dut.select_errors.value)

    def stored_codes(self):
        """Band, fine and trim stored for each operating point, read from the logic."""
        points = self.dut.u_ctrl.u_points
        return [{"band": int(points.bands[p].value.to_unsigned()),
                 "fine": int(points.fines[p].value.to_unsigned()),
                 "trim": int(points.trims[p].value.to_unsigned())} for p in range(3)]


# scenarios

def target(params, point):
    return params.ratios[point] * params.f_ref


def nearest_band(params, point, temp):
    """Band whose frequency at the middle tap and mid-code is nearest the target, as the logic counts."""
    mid = params.window_shares[2] * params.vdd
    errors = [abs(params.frequency(b, MID_CODE, mid, temp) - target(params, point)) for b in range(8)]
    return min(range(8), key=errors.__getitem__)


def worst_residual(params, point, temp, direction):
    """Scale every band so that the logic's band for point sits furthest from target, against the drift.

    A ramp upwards in temperature slows the array (drift_hot below 1), so the
    worst start is the slower of two bands straddling the target, chosen 1.5
    counts of 64 ahead of the faster one; downwards it is the faster band.
    """
    mid = params.window_shares[2] * params.vdd
    aim = target(params, point)
    freqs = [params.frequency(b, MID_CODE, mid, temp) for b in range(8)]
    below = max((b for b in range(7) if freqs[b] <= aim), default=0)
    low, high = freqs[below], freqs[below + 1]
    slows = (params.drift_hot[below] < 1.0) == (direction == "up")
    lead = 1.5 if slows else -1.5
    scale = (128.0 + lead) * aim / (64.0 * (low + high))
    scaled = replace(params, band_freq=[[f * scale for f in curve] for curve in params.band_freq])
    chosen = below if slows else below + 1
    return scaled, chosen, freqs[chosen] * scale / aim - 1.0


def segment_boundaries(low, high):
    """Segment boundaries (codes 128k) that fine codes from low to high step across."""
    return high // 128 - low // 128


def phase_summary(plant, since, until=None):
    times, errors = plant.error_times, plant.errors
    values = [errors[i] for i in range(len(errors)) if times[i] >= since and (until is None or times[i] < until)]
    if not values:
        return None
    return {"peak_ps": max(abs(v) for v in values) * 1e12, "mean_ps": sum(values) / len(values) * 1e12}


def decimated(plant, since, until, points=2000):
    times, errors = plant.error_times, plant.errors
    chosen = [i for i in range(len(errors)) if since <= times[i] < until]
    step = max(1, len(chosen) // points)
    return [[round(times[i] * 1e6, 4), round(errors[i] * 1e12, 2)] for i in chosen[::step]]


async def _cold_start(dut, params, op, temp, max_cycles, hold_cycles):
    source = PlantSource(params, temp=temp)
    harness = Harness(dut, source, round(1e12 / params.f_ref))
    await harness.start(op_sel=op)
    reset_time = harness.now_ps * 1e-12
    locked = await harness.run(max_cycles, until=lambda s: s.lock)
    lock_time = harness.now_ps * 1e-12
    stored = harness.stored_codes()
    result = {
        "op": op,
        "temp": source.plant.temperature(),
        "locked": bool(locked),
        "lock_us": (lock_time - reset_time) * 1e6 if locked else None,
        "cal_fail": bool(harness.status.cal_fail),
        "stored": stored,
        "nearest_band": [nearest_band(params, p, source.plant.temperature()) for p in range(3)],
        "select_errors": 0,
    }
    if locked:
        await harness.run(hold_cycles)
        result["lock_held"] = bool(harness.status.lock)
        result["lock_drops"] = count_drops(harness.changes, lock_time * 1e12)
        result["after_lock"] = phase_summary(source.plant, lock_time)
    result["select_errors"] = harness.select_errors()
    return harness, source, result


def count_drops(changes, since_ps, until_ps=None):
    drops, last = 0, None
    for at_ps, word in changes:
        lock = (word >> 26) & 1
        if at_ps >= since_ps and (until_ps is None or at_ps < until_ps) and last == 1 and lock == 0:
            drops += 1
        last = lock
    return drops


async def scenario_cold_start(dut, params, ops=(0, 1, 2), temp=None, max_cycles=40000, hold_cycles=1000):
    """Reset, calibrate and lock at each op_sel in turn; counts the points that lock without cal_fail."""
    results = []
    for op in ops:
        _, _, result = await _cold_start(dut, params, op, temp, max_cycles, hold_cycles)
        results.append(result)
    calibrated = sum(1 for r in results if r["locked"] and r.get("lock_held") and not r["cal_fail"])
    return {"scenario": "cold_start", "calibrated_points": calibrated, "runs": results}


def with_worst_step(params, step=None):
    """Parameters whose fine step at every segment boundary (code 128k - 1 to 128k) is the worst step.

    Mismatch between a segment and the 127 binary units it replaces makes the
    largest step there. The codes above each boundary are scaled so that the
    rest of the law keeps its own steps.
    """
    step = params.fine_step_worst if step is None else step
    curves = []
    for rel in params.fine_rel:
        shaped = [rel[0]]
        for code in range(1, len(rel)):
            ratio = 1.0 + step if code % 128 == 0 else rel[code] / rel[code - 1]
            shaped.append(shaped[-1] * ratio)
        middle = shaped[MID_CODE]
        curves.append([value / middle for value in shaped])
    return replace(params, fine_rel=curves)


# The landed cell's band nearest 600 MHz at typical, fine 512 and the middle tap
# (model bench tuning runs, failure note "Band drift over temperature far
# beyond the plan"): 514.0 and 739.3 MHz at -40 and 125 C against 608.4 MHz.
LANDED_DRIFT = (514.0 / 608.4, 739.3 / 608.4)


def drift_from_factor(params, factor):
    """Parameters whose every band moves by factor from -40 to 125 C, faster hot, split as the landed cell.

    The split between the two ends is the landed cell's, at the corner's
    temperature, on a logarithmic scale. Kvco moves with the frequency, as
    the plan gives no figure of its own for it.
    """
    cold, hot = LANDED_DRIFT
    landed = math.log(hot / cold)
    share = math.log(factor) / landed
    sources = dict(params.sources)
    sources["drift"] = (f"one end-to-end factor of {factor:g} for every band, split between -40 and 125 C as "
                        "the landed cell's band 5 at typical, and Kvco moving with the frequency")
    bands = len(params.band_freq)
    return replace(params, drift_cold=[cold ** share] * bands, drift_hot=[hot ** share] * bands,
                   kvco_cold=[cold ** share] * bands, kvco_hot=[hot ** share] * bands, sources=sources)


def every_step(params, step=None, jump_s=None):
    """Parameters with every fine step set to step (relative) and every code change jumping by jump_s."""
    if step is not None:
        rel = [(1.0 + step) ** (code - MID_CODE) for code in range(len(params.fine_rel[0]))]
        params = replace(params, fine_rel=[list(rel) for _ in params.fine_rel])
    if jump_s is not None:
        params = replace(params, fine_jump_s={f"{k}-{k + 1}": jump_s for k in range(128)})
    return params


async def scenario_ramp(dut, params, direction="up", op=2, residual="worst", rate_c_per_ms=10.0,
                        worst_step=True, every_fine_step=None, every_fine_jump_s=None, settle_cycles=1000,
                        max_cycles=40000):
    """Temperature ramp over -40 to 125 C from lock, started from the worst band residual.

    worst_step puts params.fine_step_worst at every segment boundary.
    every_fine_step and every_fine_jump_s put one step size (relative) and one
    phase jump (s) on every fine code instead.
    """
    start, end = (RAMP_LOW_C, RAMP_HIGH_C) if direction == "up" else (RAMP_HIGH_C, RAMP_LOW_C)
    if worst_step and every_fine_step is None:
        params = with_worst_step(params)
    params = every_step(params, every_fine_step, every_fine_jump_s)
    chosen = None
    start_residual = None
    if residual == "worst":
        params, chosen, start_residual = worst_residual(params, op, start, direction)
    harness, source, cold = await _cold_start(dut, params, op, start, max_cycles, settle_cycles)
    result = {"scenario": "ramp", "direction": direction, "op": op, "rate_c_per_ms": rate_c_per_ms,
              "band_planned": chosen, "residual_planned": start_residual, "every_fine_step": every_fine_step,
              "every_fine_jump_s": every_fine_jump_s, "cold_start": cold}
    if not cold["locked"]:
        result.update({"ramp_unlocks": None, "peak_error_ps": None, "completed": False})
        return result

    plant = source.plant
    rate = math.copysign(rate_c_per_ms * 1e3, end - start)
    cycles = round(abs(end - start) / abs(rate) * params.f_ref)
    begin_ps, begin_s = harness.now_ps, plant.t
    plant.set_temperature(start, rate)
    fine_codes = [harness.status.fine]
    started = time.process_time()

    # blocks of 10 us for the record
    block = round(10e-6 * params.f_ref)
    trace = []
    done = 0
    while done < cycles:
        n = min(block, cycles - done)
        count = len(plant.errors)
        await harness.run(n)
        done += n
        recent = plant.errors[count:]
        fine_codes.append(harness.status.fine)
        trace.append([round(plant.t * 1e6, 2), round(plant.temperature(), 3),
                      round(max((abs(e) for e in recent), default=0.0) * 1e12, 2),
                      harness.status.fine, harness.status.lock])
    plant.set_temperature(plant.temperature(), 0.0)
    summary = phase_summary(plant, begin_s)
    changes = [(at, w) for at, w in harness.changes if at >= begin_ps]
    bands = {Status(w).band for _, w in changes}
    result.update({
        "completed": True,
        "cycles": cycles,
        "ramp_unlocks": count_drops(harness.changes, begin_ps),
        "peak_error_ps": summary["peak_ps"] if summary else None,
        "mean_error_ps": summary["mean_ps"] if summary else None,
        "cal_fail": bool(harness.status.cal_fail),
        "lock_at_end": bool(harness.status.lock),
        "bands_in_ramp": sorted(bands | {harness.status.band}),
        "fine_first": fine_codes[0],
        "fine_last": fine_codes[-1],
        "fine_min": min(fine_codes),
        "fine_max": max(fine_codes),
        "worst_steps_crossed": segment_boundaries(min(fine_codes), max(fine_codes)) if worst_step else None,
        "cpu_s": time.process_time() - started,
        "select_errors": harness.select_errors(),
        "trace": trace,
    })
    return result


async def scenario_relock(dut, params, temp=None, first_op=0, changes=OP_CHANGES, observe_cycles=600,
                          within_ps=50.0, excursion=None, excursion_rate_c_per_ms=10.0, worst_step=True,
                          max_cycles=40000, settle_cycles=1000):
    """The six operating-point changes from stored codes, each timed to within 50 ps of its settled error."""
    if worst_step:
        params = with_worst_step(params)
    harness, source, cold = await _cold_start(dut, params, first_op, temp, max_cycles, settle_cycles)
    result = {"scenario": "relock", "cold_start": cold, "changes": []}
    if not cold["locked"]:
        result["relock_us"] = None
        return result
    plant = source.plant
    if excursion is not None:
        start = plant.temperature()
        rate = math.copysign(excursion_rate_c_per_ms * 1e3, excursion - start)
        plant.set_temperature(start, rate)
        await harness.run(round(abs(excursion - start) / abs(rate) * params.f_ref))
        plant.set_temperature(excursion, 0.0)
        await harness.run(settle_cycles)
        result["excursion"] = {"temp": excursion, "lock": bool(harness.status.lock),
                               "cal_fail": bool(harness.status.cal_fail)}

    op = first_op
    for old, new in changes:
        if old != op:
            raise ValueError(f"change {old} to {new} does not start from op {op}")
        dut.op_sel.value = new
        change_ps = harness.now_ps
        change_s = change_ps * 1e-12
        await harness.run(observe_cycles)
        op = new
        end_s = harness.now_ps * 1e-12
        times, errors = plant.error_times, plant.errors
        window = [(times[i], errors[i]) for i in range(len(errors)) if times[i] >= change_s]
        tail = [e for t, e in window if t >= end_s - 2e-6]
        settled = sorted(tail)[len(tail) // 2] if tail else 0.0
        last_out = change_s
        for t, e in window:
            if abs(e - settled) > within_ps * 1e-12:
                last_out = t
        fall, rise = None, None
        for at_ps, word in harness.changes:
            if at_ps < change_ps:
                continue
            lock = (word >> 26) & 1
            if lock == 0 and fall is None:
                fall = (at_ps - change_ps) * 1e-6
            if lock == 1 and fall is not None and rise is None:
                rise = (at_ps - change_ps) * 1e-6
        result["changes"].append({
            "from": old, "to": new,
            "relock_us": (last_out - change_s) * 1e6,
            "settled_error_ps": settled * 1e12,
            "peak_error_ps": max(abs(e) for _, e in window) * 1e12 if window else None,
            "lock_low_after_us": fall,
            "lock_back_after_us": rise,
            "lock_at_end": bool(harness.status.lock),
            "trace": decimated(plant, change_s, end_s, 300),
        })
    result["relock_us"] = max(c["relock_us"] for c in result["changes"])
    result["select_errors"] = harness.select_errors()
    return result


SCENARIOS = {"cold_start": scenario_cold_start, "ramp": scenario_ramp, "relock": scenario_relock}


def _cocotb_entry():
    import cocotb

    @cocotb.test()
    async def closed_loop_scenario(dut):
        spec = json.loads(Path(os.environ[SPEC_VARIABLE]).read_text())
        params = LoopParams.from_json(spec["params"], complete=True)
        started = time.process_time()
        result = await SCENARIOS[spec["scenario"]](dut, params, **spec.get("options", {}))
        result["cpu_s_total"] = time.process_time() - started
        Path(spec["out"]).write_text(json.dumps(result, indent=1))

    return closed_loop_scenario


if os.environ.get(SPEC_VARIABLE):
    closed_loop_scenario = _cocotb_entry()


# entry point

def build(workdir):
    """Compile the harness and the logic with Icarus into workdir/sim."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[str(f) for f in RTL_FILES] + [str(HARNESS_FILE)], hdl_toplevel="sdo_harness",
                 build_dir=str(Path(workdir) / "sim"), parameters={"TRIM_TABLE": f'"{TRIM_TABLE}"'},
                 timescale=("1ps", "1ps"), log_file=str(Path(workdir) / "build.log"), always=True)
    return runner


def failed_tests(results_xml):
    """Names of the failed test cases in a cocotb results file; missing or empty files raise."""
    path = Path(results_xml)
    if not path.is_file():
        raise RuntimeError(f"no results file {path}")
    cases = ElementTree.parse(path).getroot().iter("testcase")
    names, failed = [], []
    for case in cases:
        names.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    if not names:
        raise RuntimeError(f"{path} holds no test case")
    return names, failed


def run(scenario, params_json, out_json, workdir, options=None):
    """Run one scenario (cold_start, ramp or relock) in workdir and return its results.

    options are the keyword arguments of the scenario function. The results go
    to out_json too. A simulation or scenario failure raises RuntimeError.
    """
    if scenario not in SCENARIOS:
        raise ValueError(f"unknown scenario {scenario!r}; known: {', '.join(SCENARIOS)}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    out_json = Path(out_json).resolve()
    if out_json.exists():
        out_json.unlink()
    spec_path = workdir / f"{scenario}.spec.json"
    spec_path.write_text(json.dumps({"scenario": scenario, "params": str(Path(params_json).resolve()),
                                     "out": str(out_json), "options": options or {}}))
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = build(workdir)
    results_xml = workdir / f"{scenario}.results.xml"
    # the runner lets the caller's environment win over extra_env
    if SPEC_VARIABLE in os.environ:
        raise RuntimeError(f"{SPEC_VARIABLE} is set in this process; run() sets it for the simulator itself")
    try:
        runner.test(test_module="model.closed_loop", hdl_toplevel="sdo_harness", build_dir=str(workdir / "sim"),
                    test_dir=str(workdir), results_xml=str(results_xml),
                    extra_env={**SIMULATOR_ENV, SPEC_VARIABLE: str(spec_path)},
                    log_file=str(workdir / f"{scenario}.log"), seed=1)
    except SystemExit as stop:
        raise RuntimeError(f"simulation of {scenario} failed ({stop.code}); see {workdir / (scenario + '.log')}")
    _, failed = failed_tests(results_xml)
    if failed or not out_json.is_file():
        raise RuntimeError(f"scenario {scenario} failed; see {workdir / (scenario + '.log')}")
    return json.loads(out_json.read_text())


def plan_params(drift_factor=None, inputs=TRIM_INPUTS):
    """Plan values with the code-change jumps kept in trim_inputs.json and, where given, a drift factor."""
    kept = json.loads(Path(inputs).read_text())
    if not kept.get("fine_jump_s"):
        raise ValueError(f"{inputs} holds no fine_jump_s")
    sources = {"fine_jump_s": kept.get("sources", {}).get("fine_jump_s", f"fine_jump_s of {inputs}")}
    params = replace(LoopParams(), fine_jump_s=dict(kept["fine_jump_s"]), sources=sources)
    if drift_factor is not None:
        params = drift_from_factor(params, drift_factor)
    params.check_fine_path()
    return params


def main():
    import argparse

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("scenario", choices=sorted(SCENARIOS))
    parser.add_argument("--params", help="LoopParams JSON (default: plan values with the kept code-change jumps)")
    parser.add_argument("--drift-factor", type=float,
                        help="with plan values: every band moves by this factor from -40 to 125 C")
    parser.add_argument("--options", default="{}", help="scenario keyword arguments as JSON")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "closed_loop"))
    parser.add_argument("--out", help="results JSON (default: WORKDIR/SCENARIO.json)")
    args = parser.parse_args()
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    params_json = args.params
    if params_json is None:
        params_json = workdir / "plan_params.json"
        plan_params(args.drift_factor).to_json(params_json)
    elif args.drift_factor is not None:
        parser.error("--drift-factor goes with plan values only")
    out = args.out or workdir / f"{args.scenario}.json"
    started = time.time()
    result = run(args.scenario, params_json, out, workdir, json.loads(args.options))
    brief = {k: v for k, v in result.items() if k not in ("trace", "runs", "changes", "cold_start")}
    print(json.dumps(brief, indent=1))
    print(f"wall time {time.time() - started:.1f} s")


if __name__ == "__main__":
    main()
