"""Loop parameters at one corner, measured by the block benches."""
import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

HERE = Path(__file__).resolve().parent
BENCHES = HERE.parent
ROOT = BENCHES.parent
for path in (ROOT, BENCHES, BENCHES / "bias", BENCHES / "div", BENCHES / "pump"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import admittance  # noqa: E402
import counting  # noqa: E402
import edges  # noqa: E402
import loop as loop_bench  # noqa: E402
from loop_common import subckt_ports_in_text as subckt_ports  # noqa: E402
import measure as bias_measure  # noqa: E402
import run_div  # noqa: E402
import spice  # noqa: E402
import supply  # noqa: E402
from model.params import BANDS, MID_CODE, RATIOS, WINDOW_SHARES, LoopParams  # noqa: E402
from model import modes  # noqa: E402
from model.spur import fundamental  # noqa: E402

WORKERS = 3
F_REF = 50e6
TARGET_HZ = 600e6
MID_SHARE = 0.64
# Tuning rests on small frequency changes, so the array runs take at least 100 steps a ring cycle.
STEPS_PER_CYCLE = 100
TEMPERATURE_ENDS = (-40.0, 125.0)
PUMP_OFFSETS_PS = (-1000, -300, -50, 50, 300, 1000)
# Time points every 5 ps from 0.3 ns before each pair of edges to 2.5 ns after it, and
# at most 50 ps apart elsewhere, for a fraction of the CPU time of a fixed step. At the
# slow corner the slope within 50 ps of zero offset came out 0.6 % under a fixed 1 ps
# step this way, and 1.5 % under it with the fine window ending 1.3 ns after the edges.
# The first, unmeasured pair needs the fine points too: without them the slope read
# 4 % low at typical, because the pump's bias remembers that first period.
PUMP_STEP = 5e-12
PUMP_QUIET_STEP = 50e-12
PUMP_FINE_WINDOW = (-0.3e-9, 2.5e-9)
PUMP_PERIOD = 1 / F_REF
PUMP_FIRST_EDGE = 5e-9
# vc of the load and follower AC run, clear of the comparators' trip points
AC_SHARE = 0.62
AC_BAND = 4


# corner, includes and runs

class Blocks:
    """Header, netlist and run folders of one corner."""

    def __init__(self, corner, workdir):
        self.corner = corner
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        settings = spice.corner_settings(corner)
        self.vdd = float(settings["vdd"])
        self.temp = float(settings["temp"])
        self.header = spice.header_for(corner, self.workdir)
        given = os.environ.get("SIGNOFF_NETLIST")
        if given:
            self.netlist = Path(given).resolve()
        else:
            self.netlist = self.workdir / "cells.spice"
            self.netlist.write_text("".join(p.read_text() for p in spice.cell_files(loop_bench.LEAF_CELLS)))
        self.levels = spice.cell_files(loop_bench.LEVELS)

    def header_at(self, temp):
        """A copy of the corner's header at another temperature."""
        path = self.workdir / f"header_{self.corner}_{temp:g}C.spice"
        path.write_text(header_at(self.header.read_text(), temp))
        return path

    def ports(self, cell):
        return subckt_ports(self.netlist.read_text(), cell)

    def run(self, name, deck):
        rundir = self.workdir / name
        return rundir, spice.run(deck, rundir)


def header_at(text, temp):
    """Header text with every temperature setting replaced by one .temp line."""
    lines = [line for line in text.splitlines() if not re.match(r"\s*\.temp\b", line, re.I)]
    cleaned = []
    for line in lines:
        if re.match(r"\s*\.options?\b", line, re.I):
            line = re.sub(r"\btemp\s*=\s*\S+", "", line, flags=re.I)
            if re.fullmatch(r"\s*\.options?\s*", line, re.I):
                continue
        cleaned.append(line)
    cleaned.append(f".temp {temp:g}")
    return "\n".join(cleaned) + "\n"


def instance(name, cell, ports, nets):
    """An instance line with each port taken from nets; every port must be named."""
    missing = [p for p in ports if p not in nets]
    if missing:
        raise ValueError(f"{cell}: no net given for ports {missing}")
    return f"{name} " + " ".join(str(nets[p]) for p in ports) + f" {cell}"


def trim_pins(ports):
    pins = sorted((p for p in ports if re.fullmatch(r"trim\d", p)), key=lambda p: int(p[4:]))
    if [int(p[4:]) for p in pins] != list(range(len(pins))) or not pins:
        raise ValueError(f"charge_pump trim pins are {pins}")
    return pins


def deck(blocks, title, body, control, header=None, levels=False, solver="klu"):
    includes = [header or blocks.header, blocks.netlist] + (blocks.levels if levels else [])
    lines = [f"* {title}"] + [f".include {path}" for path in includes]
    lines += [body, f".options method=trap {solver}".rstrip(), ".control", "set wr_singlescale",
              "set wr_vecnames", control, ".endc", ".end", ""]
    return "\n".join(lines)


BIAS_LOADS = """* bias outputs that no block of this bench takes, each into a receiving diode
.subckt model_bias_load pin vss
XM pin pin vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends model_bias_load
"""


def bias_line(taken):
    """bias_gen with every output not in `taken` loaded by a diode."""
    outputs = ["ib_pump"] + [f"ib_ring{k}" for k in range(1, 5)] + [f"ib_foll{k}" for k in range(1, 5)] + ["ib_comp"]
    lines = [BIAS_LOADS, "Xbias " + " ".join(outputs) + " vdd 0 bias_gen"]
    lines += [f"Xload_{net} {net} 0 model_bias_load" for net in outputs if net not in taken]
    return "\n".join(lines)


# ring: tuning, fine DAC, drift (stand-ins until the ring bench's measurements land)

class ArrayBench(loop_bench.Bench):
    """The loop bench's tuning runs on half of the in-phase array, at 100 steps a ring cycle."""

    def __init__(self, blocks, name, temp=None):
        # measure()'s pool bounds the runs at once, so the array bench takes as many slots as it
        super().__init__(blocks.corner, blocks.workdir / name, workers=WORKERS)
        self.blocks = blocks
        if temp is not None:
            self.includes[0] = blocks.header_at(temp)

    def step(self):
        return 1.0 / TARGET_HZ / STEPS_PER_CYCLE

    def frequency(self, band, share, fine=MID_CODE):
        return self.tune_point(band, share, fine)


FIRST_BANDS = (4, 5)


def bracketed(found, target, bands=BANDS):
    """Whether the band order already decides the band for TARGET: it lies between two measured adjacent
    bands, or below band 0 or above the last band with that band measured."""
    if target <= found.get(0, -np.inf) or target >= found.get(bands - 1, np.inf):
        return True
    below = [b for b in found if found[b] <= target]
    above = [b for b in found if found[b] >= target]
    return bool(below and above) and max(below) + 1 >= min(above)


def unbracketed(found, targets, bands=BANDS):
    """Bands to run next: one band on from the measured ones towards each target not yet bracketed.

    FOUND maps each measured band to its frequency at the middle tap, which
    must rise with the band.
    """
    measured = sorted(found)
    if not measured:
        raise ValueError("the band search needs a measured band to start from")
    if np.any(np.diff([found[b] for b in measured]) <= 0):
        raise ValueError(f"band frequencies do not rise with the band: {found}")
    wanted = set()
    for target in targets:
        if not bracketed(found, target, bands):
            below = [b for b in measured if found[b] <= target]
            wanted.add(max(below) + 1 if below else min(measured) - 1)
    return sorted(wanted)


def fill_bands(found, bands=BANDS):
    """Every band's middle-tap frequency: measured, or for a band not run, stepped from the nearest measured pair."""
    measured = sorted(found)
    filled = []
    for band in range(bands):
        if band in found:
            filled.append(float(found[band]))
            continue
        lower = [b for b in measured if b < band]
        upper = [b for b in measured if b > band]
        if lower and upper:
            low, high = lower[-1], upper[0]
        elif lower:
            low, high = lower[-2], lower[-1]
        else:
            low, high = upper[0], upper[1]
        step = np.log(found[high] / found[low]) / (high - low)
        filled.append(float(found[low] * np.exp(step * (band - low))))
    return filled


def ring_tuning(blocks, pool, on_band=None):
    """Tuning of every band on the window grid, and the drift at the temperature ends.

    Stand-in: the band nearest 600 MHz is measured at every share, the bands
    about each output at the middle tap only, and their curves scaled from the
    measured one. Bands multiply the V-to-I current, so the shape of a curve is
    common to all bands. Bands 4 and 5 run first, then one band further at a
    time towards each output frequency until the band order decides every
    output's band, at the corner's temperature and, for the 600 MHz point
    that the ramps start at either end, at -40 and 125 C by the measured
    drift. The bands beyond those are not run and step from their measured
    neighbours. ON_BAND, where given, is called with the band nearest 600 MHz
    as soon as it is known, and that band's other shares and drift runs start
    then.
    """
    bench = ArrayBench(blocks, "ring")
    targets = [ratio * F_REF for ratio in RATIOS]
    shares = [s for s in WINDOW_SHARES if s != MID_SHARE]
    found, band, others, drift, gains = {}, None, None, None, None
    wanted = list(FIRST_BANDS)
    with concurrent.futures.ThreadPoolExecutor(1) as side:
        while wanted:
            found.update(zip(wanted, pool.map(lambda b: bench.frequency(b, MID_SHARE), wanted)))
            wanted = unbracketed(found, targets)
            if band is None and (bracketed(found, TARGET_HZ) or not wanted):
                band = min(found, key=lambda b: abs(found[b] - TARGET_HZ))
                if on_band is not None:
                    on_band(band)
                others = [pool.submit(bench.frequency, band, s) for s in shares]
                drift = side.submit(ring_drift, blocks, pool, band, found[band])
            if not wanted:
                ends = drift.result()
                if gains is None:
                    gains = side.submit(drift_gain, blocks, pool, band, ends["middle_hz"])
                wanted = unbracketed(found, targets + [TARGET_HZ / ends["drift_cold"][band],
                                                       TARGET_HZ / ends["drift_hot"][band]])
    middles = fill_bands(found)
    curve = dict(zip(shares, [run.result() for run in others]))
    curve[MID_SHARE] = middles[band]
    low, high = GAIN_SHARES
    drift = dict(drift.result())
    drift.update(kvco_shares(gains.result(), (curve[high] - curve[low]) / ((high - low) * blocks.vdd), blocks.temp))
    curve = np.array([curve[s] for s in WINDOW_SHARES])
    shape = curve / middles[band]
    tuning = {"vc_grid": [s * blocks.vdd for s in WINDOW_SHARES],
              "band_freq": [(m * shape).tolist() for m in middles],
              "measured_band": band, "middles": middles, "bands_run": sorted(found), "curve": curve.tolist()}
    return tuning, drift


def ring_fine(blocks, pool):
    """Frequency at each fine code as a share of mid-code. Stand-in: the plan's DAC law."""
    return LoopParams().fine_rel


def ring_drift(blocks, pool, band, reference):
    """Each band's frequency at -40 and 125 C as a share of that at the corner's temperature.

    Stand-in: one band at the middle tap, taken for every band.
    """
    ends = [t for t in TEMPERATURE_ENDS if t != blocks.temp]
    benches = {t: ArrayBench(blocks, f"ring_{t:g}C", temp=t) for t in ends}
    found = dict(zip(ends, pool.map(lambda t: benches[t].frequency(band, MID_SHARE), ends)))
    cold = found.get(TEMPERATURE_ENDS[0], reference) / reference
    hot = found.get(TEMPERATURE_ENDS[1], reference) / reference
    return {"drift_cold": [cold] * BANDS, "drift_hot": [hot] * BANDS, "band": band, "middle_hz": found}


# Kvco at the temperature ends: the slope between tap_lo and tap_hi, which the tuning
# curve also holds at the corner's temperature
GAIN_SHARES = (WINDOW_SHARES[1], WINDOW_SHARES[3])


def drift_gain(blocks, pool, band, middles):
    """The band's slope between tap_lo and tap_hi at mid-code (Hz/V), at each end in MIDDLES.

    MIDDLES maps each temperature end to the band's middle-tap frequency there,
    which sets the time step for 100 steps a ring cycle at least. Both points
    of an end share one ngspice run.
    """
    low, high = GAIN_SHARES

    def slope(temp):
        bench = ArrayBench(blocks, f"ring_gain_{temp:g}C", temp=temp)
        specs = [(band, share * blocks.vdd, MID_CODE, loop_bench.curve_steps(middles[temp], share),
                  loop_bench.TUNE_STOP_NS, loop_bench.TUNE_CYCLES) for share in GAIN_SHARES]
        points = bench.tuning_points(specs, groups=1)
        short = [p for p in points if p.points_per_cycle < STEPS_PER_CYCLE]
        if short:
            raise RuntimeError(f"Kvco runs at {temp:g} C below {STEPS_PER_CYCLE} steps a ring cycle: "
                               + ", ".join(f"{p.frequency / 1e6:.1f} MHz {p.points_per_cycle:.1f}" for p in short))
        return (points[1].frequency - points[0].frequency) / ((high - low) * blocks.vdd)

    ends = sorted(middles)
    return dict(zip(ends, pool.map(slope, ends)))


def kvco_shares(end_gains, corner_gain, corner_temp):
    """Kvco at -40 and 125 C as a share of that at the corner's temperature, for every band.

    END_GAINS maps each end that was run to its slope; the end at the corner's
    own temperature is the corner itself. Every other end must be there.
    """
    if not corner_gain > 0:
        raise ValueError(f"tuning slope at the corner's temperature is {corner_gain!r} Hz/V")
    shares = {}
    for end in TEMPERATURE_ENDS:
        if end == corner_temp:
            gain = corner_gain
        elif end in end_gains:
            gain = end_gains[end]
        else:
            raise ValueError(f"no Kvco run at {end:g} C")
        if not gain > 0:
            raise ValueError(f"tuning slope at {end:g} C is {gain!r} Hz/V")
        shares[end] = gain / corner_gain
    cold, hot = (shares[end] for end in TEMPERATURE_ENDS)
    shares[corner_temp] = 1.0
    return {"kvco_cold": [cold] * BANDS, "kvco_hot": [hot] * BANDS,
            "gain_hz_per_v": {f"{t:g}": shares[t] * corner_gain for t in sorted(shares)}}


def ring_fine_steps(blocks, pool):
    """Worst fine step under mismatch, the phase jump of a code change and the fine filter's time constant.

    Stand-in for the first two: none measured. The time constant is measured
    where the ring cell has a fine filter (its fine_fast port), and is 0 otherwise.
    """
    tau = ring_fine_filter(blocks, pool)
    return {"fine_jump_s": {}, "dac_tau_s": 0.0 if tau is None else tau, "fine_filter_measured": tau is not None}


# fine filter: the last stage's current after a fine code step, ring held

FINE_FILTER_CELL = "ring_inner"
FINE_FILTER_CODES = (448, 576)
FINE_FILTER_STEP_AT = 0.2e-6
FINE_FILTER_STOP = 12.2e-6
FINE_FILTER_MAX_STEP = 5e-9
FINE_FILTER_SHARE = 0.64


def fine_filter_deck(blocks, ports):
    """One ring cell with its output held low, so that its last stage's starving current flows into the hold.

    Every code pin steps from the first code to the second through 1 kohm,
    fine_fast stays low and the filter's resistor stays in.
    """
    vdd = blocks.vdd
    before, after = (loop_bench.code_levels(4, code, vdd) for code in FINE_FILTER_CODES)
    nets = {port: port for port in ports}
    nets.update({"vss": 0, "ib_ring": "ib_ring2", "fine_fast": 0})
    at = FINE_FILTER_STEP_AT
    pins = []
    for pin in loop_bench.code_pins():
        pins.append(f"V{pin} {pin}_source 0 PWL(0 {before[pin]} {at:.6g} {before[pin]} {at + 100e-12:.6g} {after[pin]})")
        pins.append(f"R{pin} {pin}_source {pin} 1k")
    body = "\n".join([
        f"Vsupply vdd 0 {vdd}",
        bias_line({"ib_ring2"}),
        f"Vvc vc_ring 0 {FINE_FILTER_SHARE * vdd}",
        f"Vmid vmid 0 {FINE_FILTER_SHARE * vdd}",
        *pins,
        instance("Xring", FINE_FILTER_CELL, ports, nets),
        "Ctap tap 0 2f",
        "Vstop out 0 0",
    ])
    control = "\n".join([
        f"tran {FINE_FILTER_MAX_STEP / 10:.3e} {FINE_FILTER_STOP:.4e} 0 {FINE_FILTER_MAX_STEP:.3e}",
        "wrdata filter.dat i(vstop)",
    ])
    return deck(blocks, "fine filter step", body, control)


def step_time_constant(time, value, step_at, low=0.1, high=0.7):
    """Time constant of a first-order settling after STEP_AT, from where it has LOW to HIGH of the way still to go.

    The start is the value just before the step and the end the mean of the
    last 5 % of the run. A response that has not settled by then, or has no
    step, fails.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    before = value[time < step_at]
    tail = value[time >= time[-1] - 0.05 * (time[-1] - step_at)]
    if before.size == 0 or tail.size < 2:
        raise ValueError("the run does not reach from before the step to its end")
    start, end = before[-1], float(np.mean(tail))
    span = end - start
    if abs(span) < 1e-3 * max(abs(start), abs(end), 1e-30):
        raise ValueError("no step in the response")
    if np.ptp(tail) > 0.005 * abs(span):
        raise ValueError("the response has not settled by the end of the run")
    remaining = (end - value) / span
    use = (time > step_at) & (remaining > low) & (remaining < high)
    if np.count_nonzero(use) < 3:
        raise ValueError("too few points on the settling")
    slope = np.polyfit(time[use] - step_at, np.log(remaining[use]), 1)[0]
    if slope >= 0:
        raise ValueError("the response moves away from its end")
    return float(-1 / slope)


def ring_fine_filter(blocks, pool):
    """The fine filter's time constant (s), or None where the ring cell has no fine filter."""
    ports = blocks.ports(FINE_FILTER_CELL)
    if "fine_fast" not in ports:
        return None
    rundir, _ = pool.submit(blocks.run, "fine_filter", fine_filter_deck(blocks, ports)).result()
    data = edges.read_wrdata(rundir / "filter.dat")
    return step_time_constant(data["time"], data["i(vstop)"], FINE_FILTER_STEP_AT)


# pump (stand-in for the pump bench's slope per trim code)

def grid_pwl(edges, offset_s):
    """A source that toggles every PUMP_STEP about each pair of ref and fb edges, for its breakpoints."""
    points, level = ["0 0"], 0
    for edge in edges:
        start = edge + min(0.0, offset_s) + PUMP_FINE_WINDOW[0]
        end = edge + max(0.0, offset_s) + PUMP_FINE_WINDOW[1]
        for n in range(int(round((end - start) / PUMP_STEP))):
            level = 1 - level
            points.append(f"{start + n * PUMP_STEP:.6e} {level}")
    return " ".join(points)


def pump_deck(blocks, offset_ps, pins, code, settle_grid=True):
    vdd = blocks.vdd
    half = PUMP_PERIOD / 2 - 50e-12
    fb_edge = PUMP_FIRST_EDGE + offset_ps * 1e-12
    middle = PUMP_FIRST_EDGE + PUMP_PERIOD
    nets = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vc": "vc", "ib_pump": "ib_pump",
            "vdd": "vdd", "vss": 0}
    nets.update({pin: pin for pin in pins})
    trims = [f"V{pin} {pin} 0 {vdd * ((code >> k) & 1)}" for k, pin in enumerate(pins)]
    body = "\n".join([
        f"Vsupply vdd 0 {vdd}",
        "Vhold hold 0 0",
        *trims,
        bias_line({"ib_pump"}),
        "* reference and feedback, each through 1 kohm into a driving inverter",
        f"Vref refsrc 0 pulse({vdd} 0 {PUMP_FIRST_EDGE} 50p 50p {half} {PUMP_PERIOD})",
        f"Vfb fbsrc 0 pulse({vdd} 0 {fb_edge} 50p 50p {half} {PUMP_PERIOD})",
        f"Vgrid grid 0 pwl({grid_pwl(([PUMP_FIRST_EDGE] if settle_grid else []) + [middle], offset_ps * 1e-12)})",
        "Rgrid grid 0 1meg",
        "Rref refsrc refin 1k",
        "Rfb fbsrc fbin 1k",
        "XDRN ref refin 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "XDRP ref refin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
        "XDFN fb fbin 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "XDFP fb fbin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
        "Cw_ref ref 0 5f",
        "Cw_fb fb 0 5f",
        "Xpfd ref fb hold up upb dn dnb vdd 0 pfd",
        instance("Xpump", "charge_pump", blocks.ports("charge_pump"), nets),
        "Vmeter vc vcf 0",
        "Xfilter vcf 0 loop_filter",
        f".ic v(vc)={MID_SHARE * vdd} v(vcf)={MID_SHARE * vdd} v(xfilter.nz)={MID_SHARE * vdd}",
    ])
    start, stop = middle - PUMP_PERIOD / 2, middle + PUMP_PERIOD / 2
    control = "\n".join([
        "save i(vmeter)",
        f"tran {PUMP_STEP} {stop} 0 {PUMP_QUIET_STEP}",
        f"meas tran qnet integ i(vmeter) from={start} to={stop}",
        "wrdata charge.dat i(vmeter)",
    ])
    return deck(blocks, f"pump charge at {offset_ps} ps", body, control, solver="")


def pump_run(blocks, offset_ps, pins, code, settle_grid=True):
    folder = "pump" if settle_grid else "pump_lean_grid"
    rundir, log = blocks.run(f"{folder}/{offset_ps:+d}ps", pump_deck(blocks, offset_ps, pins, code, settle_grid))
    match = re.search(r"^qnet\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise RuntimeError(f"{rundir}: no qnet in the ngspice log")
    data = edges.read_wrdata(rundir / "charge.dat")
    middle = PUMP_FIRST_EDGE + PUMP_PERIOD
    keep = data["time"] >= middle - PUMP_PERIOD / 2
    return {"offset_s": offset_ps * 1e-12, "charge_c": float(match.group(1)),
            "ripple": fundamental(data["time"][keep], data["i(vmeter)"][keep], PUMP_PERIOD)}


def charge_shape(offsets, charges):
    """Zero crossing, slope near zero, far slope share and knee of charge against offset.

    The charge is q0 + icp*(share*x + (1 - share)*knee*tanh(x/knee)), with icp the
    secant slope over the two offsets nearest zero, one on each side.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if offsets.size < 4 or np.any(np.diff(offsets) <= 0):
        raise ValueError("need four or more distinct offsets")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("charge does not rise with offset")
    left = np.flatnonzero(offsets < 0)
    right = np.flatnonzero(offsets > 0)
    if left.size == 0 or right.size == 0:
        raise ValueError("offsets must lie on both sides of zero")
    a, b = left[-1], right[0]
    icp = (charges[b] - charges[a]) / (offsets[b] - offsets[a])
    crossing = counting_zero(offsets, charges)

    def residual(p):
        share, knee, q0 = p[0], p[1] * 1e-10, p[2] * 1e-15
        model = q0 + icp * (share * offsets + (1 - share) * knee * np.tanh(offsets / knee))
        return (model - charges) / (icp * 1e-9)
    fit = least_squares(residual, [0.85, 1.0, 0.0], bounds=([0.3, 0.05, -100], [1.5, 10, 100]))
    share, knee = float(fit.x[0]), float(fit.x[1] * 1e-10)
    worst = float(np.max(np.abs(residual(fit.x))))
    return {"icp": float(icp), "zero_crossing_s": crossing, "far_share": share, "knee_s": knee,
            "fit_error": worst}


def counting_zero(offsets, charges):
    crossings = [x0 - q0 * (x1 - x0) / (q1 - q0)
                 for x0, x1, q0, q1 in zip(offsets, offsets[1:], charges, charges[1:]) if q0 <= 0 < q1]
    if len(crossings) != 1:
        raise ValueError(f"expected one zero crossing of the charge, found {len(crossings)}")
    return float(crossings[0])


def ripple_at(offsets, ripples, crossing):
    """Ripple phasor at the zero crossing, linear between the two offsets either side."""
    pairs = sorted(zip(offsets, ripples), key=lambda p: p[0])
    for (x0, r0), (x1, r1) in zip(pairs, pairs[1:]):
        if x0 <= crossing <= x1:
            return r0 + (r1 - r0) * (crossing - x0) / (x1 - x0)
    raise ValueError("zero crossing lies outside the measured offsets")


def pump_bench_slopes(blocks, pool, codes):
    """Start the pump bench's runs in the pool and return a call that waits for its figures.

    CODES is a call that gives the trim codes to run, and may wait for them.
    The call returned gives the slope near zero offset and zero crossing of
    those codes, by code, and the leakage of every code, or None where the pump
    bench is not in the tree. These are the pump bench's own decks
    (pump_figures), its leakage run and one charge run for each code, each a
    task of the pool so that they run side by side.
    """
    try:
        import charge as pump_charge
        import gain as pump_gain
    except ImportError:
        return lambda: None
    corner = blocks.corner
    workdir = blocks.workdir / "pump_bench"

    def leak():
        folder = workdir / f"leak_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        return pump_gain.parse_leak(spice.run(pump_gain.leak_deck(corner, folder), folder))

    def near(code):
        rows = pump_charge.sweep(corner, code, pump_gain.NEAR_OFFSETS_PS, workdir / f"near_{corner}_t{code}",
                                 bias="bias_gen", repeat=pump_gain.REPEAT)
        return pump_gain.near_figures([r["offset_ps"] for r in rows], [r["qnet"] for r in rows])

    leaked = pool.submit(leak)

    def figures():
        runs = {code: pool.submit(near, code) for code in sorted(set(codes()))}
        found = {code: run.result() for code, run in runs.items()}
        leak_a, ib = leaked.result()
        return {"ib_pump_a": ib[0], "icp": {code: slope for code, (slope, _) in found.items()},
                "offset_s": {code: zero for code, (_, zero) in found.items()}, "leak_a": leak_a}
    return figures


def scaled_slopes(measured, codes=8):
    """Slope of every trim code: measured, or scaled from the nearest measured code by (7 + k)/16 of ib_pump."""
    if not measured:
        raise ValueError("no trim code measured")
    slopes = []
    for code in range(codes):
        nearest = min(measured, key=lambda m: (abs(m - code), m))
        slopes.append(float(measured[nearest]) * (7 + code) / (7 + nearest))
    return slopes


def pump(blocks, pool, codes=None):
    """Pump charge slope for every trim code, its shape, zero crossing and lock ripple.

    The slope per code is the pump bench's at the codes that CODES gives (every
    code by default), and the codes between scaled by the trim's (7 + k)/16 of
    ib_pump from the nearest one run. Where the pump bench is not in the tree,
    the slope measured here at one code, with bias_gen feeding the pump, stands
    in for it in the same way.
    """
    pins = trim_pins(blocks.ports("charge_pump"))
    if len(pins) == 3:
        code, share = 7, 14 / 16
    elif len(pins) == 2:
        # the first cut's two-bit trim: code 1 is four units, all of ib_pump
        code, share = 1, 1.0
    else:
        raise ValueError(f"charge_pump has {len(pins)} trim pins")
    shape_runs = [pool.submit(pump_run, blocks, x, pins, code) for x in PUMP_OFFSETS_PS]
    bench = pump_bench_slopes(blocks, pool, codes or (lambda: range(8)))
    figures = bench()
    runs = [run.result() for run in shape_runs]
    offsets = [r["offset_s"] for r in runs]
    shape = charge_shape(offsets, [r["charge_c"] for r in runs])
    ripple = abs(ripple_at(offsets, [r["ripple"] for r in runs], shape["zero_crossing_s"]))
    result = dict(shape)
    result["slope"] = result.pop("icp")
    result.update({"measured_code": code, "measured_share": share, "trim_bits": len(pins), "ripple_a": ripple,
                   "ripple_share": ripple / result["slope"],
                   "charges": {f"{r['offset_s'] * 1e12:+.0f}": r["charge_c"] for r in runs}})
    if figures is None:
        result["icp"] = scaled_slopes({code: result["slope"] / share * (7 + code) / 16})
        result["icp_source"] = "scaled"
        result["icp_codes"] = []
    else:
        result["icp"] = scaled_slopes(figures["icp"])
        result["icp_codes"] = sorted(figures["icp"])
        result["icp_source"] = "pump bench" if len(figures["icp"]) == len(result["icp"]) else "pump bench, scaled"
        result["leak_a"] = [float(i) for i in figures["leak_a"]]
        result["bench_offset_s"] = {str(k): float(x) for k, x in figures["offset_s"].items()}
    return result


TRIM_MARGIN = 0.05


def trim_codes_in_use(corner, tuning, margin=TRIM_MARGIN):
    """Trim codes that the logic's table gives the three outputs on this tuning, with the delta MARGIN either way.

    The logic counts the gain delta itself in its cold start, a count or two
    from the one on the tuning curve, so every code for a delta within the
    margin is run.
    """
    params = LoopParams(corner=corner, vdd=spice.corner_settings(corner)["vdd"], f_ref=F_REF,
                        vc_grid=tuning["vc_grid"], band_freq=tuning["band_freq"])
    rule, _ = modes.trim_rule()
    codes = set()
    for ratio in params.ratios:
        band, _ = modes.choose_band(params, ratio * params.f_ref)
        delta = modes.gain_delta(params, band, ratio)
        low, high = int(np.floor(delta * (1 - margin))), int(np.ceil(delta * (1 + margin)))
        codes |= {int(rule(d)) for d in range(max(low, 1), high + 1)}
    return sorted(codes)


# vc node: filter, load on vc, follower and ring filter

def vc_node_deck(blocks):
    vdd = blocks.vdd
    pump_ports = blocks.ports("charge_pump")
    nets = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vc": "vc", "ib_pump": "ib_pump",
            "vdd": "vdd", "vss": 0}
    nets.update({pin: 0 for pin in trim_pins(pump_ports)})
    codes = loop_bench.code_levels(AC_BAND, MID_CODE, vdd)
    body = "\n".join([
        f"Vsupply vdd 0 {vdd}",
        *(f"Vsupply_ring{k} vdd_ring{k} 0 {vdd}" for k in range(1, 5)),
        loop_bench.sources(codes),
        bias_line({"ib_pump", "ib_comp"} | {f"ib_ring{k}" for k in range(1, 5)}
                  | {f"ib_foll{k}" for k in range(1, 5)}),
        "* everything on vc but the filter, PFD held",
        "Vhold hold 0 {vdd}".format(vdd=vdd),
        "Vref_in ref 0 0",
        "Vfb_in fb 0 0",
        "Xpfd ref fb hold up upb dn dnb vdd 0 pfd",
        instance("Xpump", "charge_pump", pump_ports, nets),
        "Xwindow vc ib_comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vdd 0 window_comparator",
        "Vsel_lo sel_lo 0 0",
        "Vsel_mid sel_mid 0 0",
        "Vsel_hi sel_hi 0 0",
        "Xpreset vc tap_lo tap_mid tap_hi sel_lo sel_mid sel_hi vdd 0 vc_preset",
        "Xarray vc tap_mid ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4 "
        + " ".join(loop_bench.code_pins())
        + " clk_out1 clk_out2 clk_out3 clk_out4 tap_out2 vdd vdd_ring1 vdd_ring2 vdd_ring3 vdd_ring4 0"
        " ring_array",
        *(f"Cload{k} clk_out{k} 0 100f" for k in range(1, 5)),
        f"Cw_vc vc 0 {vc_wire_load()}",
        f"Vtest vc 0 DC {AC_SHARE * vdd} AC 1",
        "* the filter alone",
        f"Vfilter vcf 0 DC {MID_SHARE * vdd} AC 1",
        "Xfilter vcf 0 loop_filter",
    ])
    control = "\n".join([
        "ac dec 20 10k 1g",
        "let load_re = real(-i(vtest))",
        "let load_im = imag(-i(vtest))",
        "let filter_re = real(-i(vfilter))",
        "let filter_im = imag(-i(vfilter))",
        "let follower = mag(v(xarray.xfollow2.vf))",
        "let ring = mag(v(xarray.vc_ring2))",
        "wrdata ac.dat load_re load_im filter_re filter_im follower ring",
    ])
    return deck(blocks, "vc node load, filter and follower", body, control, levels=True, solver="")


def vc_wire_load():
    """The top level's estimated wire load on vc."""
    text = (ROOT / "cells" / "sdo_clock.spice").read_text()
    match = re.search(r"^Cw_vc\s+vc\s+vss\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise ValueError("no Cw_vc wire load in the top level")
    return match.group(1)


def half_power(frequency, magnitude):
    """Frequency where a response first falls to half power of its low-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float) / magnitude[0]
    below = np.flatnonzero(magnitude < 1 / np.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise ValueError("response does not fall to half power inside the sweep")
    k = below[0]
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = magnitude[k - 1], magnitude[k]
    return float(np.exp(x0 + (1 / np.sqrt(2) - y0) * (x1 - x0) / (y1 - y0)))


def vc_node(blocks, pool):
    """R1, C1 and C2 of the filter, the other load on vc, and the two poles after it."""
    rundir, _ = pool.submit(blocks.run, "vc_node", vc_node_deck(blocks)).result()
    data = bias_measure.read_table(rundir / "ac.dat")
    if "frequency" not in data:
        raise ValueError(f"{rundir / 'ac.dat'}: no frequency column")
    return vc_node_figures(data["frequency"], data)


def vc_node_figures(frequency, data):
    filter_y = data["filter_re"] + 1j * data["filter_im"]
    r1, c1, c2, worst = admittance.fit(frequency, filter_y)
    load_y = data["load_re"] + 1j * data["load_im"]
    near = (frequency >= 0.3e6) & (frequency <= 3e6)
    if not near.any():
        raise ValueError("AC sweep misses 0.3 to 3 MHz")
    load_c = float(np.mean(load_y.imag[near] / (2 * np.pi * frequency[near])))
    if load_c <= 0:
        raise ValueError(f"load on vc is not capacitive ({load_c:.3e} F)")
    follower = half_power(frequency, data["follower"])
    ring = half_power(frequency, data["ring"] / data["follower"])
    return {"r1": r1, "c1": c1, "c2": c2, "filter_fit_error": worst, "vc_load_f": load_c,
            "follower_pole_hz": follower, "ring_filter_pole_hz": ring}


# divider and buffer delays

class DividerBench(run_div.Bench):
    """The divider bench's decks on this corner's netlist."""

    def __init__(self, blocks):
        super().__init__(blocks.corner, blocks.workdir / "div")
        self.blocks = blocks

    def simulate(self, deck_name, name, cells, params, initial=()):
        run_dir = self.workdir / name
        run_dir.mkdir(parents=True, exist_ok=True)
        lines = [f".include {self.blocks.header}", f".include {self.blocks.netlist}"]
        lines += [f".param {key}={value}" for key, value in params.items()]
        lines += list(initial)
        (run_dir / "setup.spice").write_text("\n".join(lines) + "\n")
        spice.run((run_div.HERE / deck_name).read_text(), run_dir)
        return edges.read_wrdata(run_dir / "waves.txt")


def delays(blocks, pool):
    bench = DividerBench(blocks)
    figures = {}
    list(pool.map(lambda task: task(bench, figures), [run_div.check_path, run_div.check_ref]))
    if figures.get("div456_ratio6_300") != 6 or figures.get("div2_ratio_600") != 2:
        raise RuntimeError(f"feedback path miscounts at 600 MHz: {figures}")
    return {"feedback_delay_s": figures["delay_feedback_ps"] * 1e-12,
            "ref_buffer_delay_s": figures["delay_ref_ps"] * 1e-12}


# supply pushing of one inner ring

def supply_pushing(blocks, pool, tuning):
    """The supply runs in the band nearest 600 MHz, once the tuning has found it.

    One ring alone runs faster than the half array that the tuning measures,
    because the end cell is slower, so the time step allows for 10 % more.
    A ring faster still is run again.
    """
    found, _ = tuning.result()
    band = found["measured_band"]
    return supply.measure(blocks.corner, blocks.workdir / "supply", band, 1.1 * found["middles"][band], pool)


# all blocks

STAND_INS = {
    "band_freq": "loop bench tuning runs on half of the array at 100 steps a cycle; one band over the window, "
                 "the others at the middle tap scaled by its shape",
    "fine_rel": "plan DAC law, current to the 0.45 power over 420 fixed units",
    "drift": "one band at the middle tap at the temperature ends, and its slope between tap_lo and tap_hi for "
             "Kvco, taken for every band",
    "fine_jump_s": "none; no phase jump of a code change is applied",
    "icp": "slope near zero at one trim code with bias_gen feeding the pump, scaled by (7 + k)/16",
    "pump_leak_a": "none; the charge runs include the leakage in the zero crossing",
}


def measure(corner, workdir, workers=WORKERS, on_band=None):
    """Run every block bench of the corner and fill a LoopParams. Returns it and the raw figures.

    Each measurement runs in a thread of its own and hands its ngspice runs to one
    pool of `workers` threads, so that no more than that many run at once. ON_BAND
    is called with the band nearest 600 MHz once the tuning runs have found it.
    """
    blocks = Blocks(corner, workdir)
    report = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool, \
            concurrent.futures.ThreadPoolExecutor(8) as measurements:
        # The middle-tap runs of the tuning go first, because the noise benches
        # wait for the band that they give, and the pump bench waits for the codes.
        tuning = measurements.submit(ring_tuning, blocks, pool, on_band)
        pumped = measurements.submit(pump, blocks, pool, lambda: trim_codes_in_use(corner, tuning.result()[0]))
        node = measurements.submit(vc_node, blocks, pool)
        delayed = measurements.submit(delays, blocks, pool)
        fine = measurements.submit(ring_fine, blocks, pool)
        steps = measurements.submit(ring_fine_steps, blocks, pool)
        supplied = measurements.submit(supply_pushing, blocks, pool, tuning)
        report["tuning"], report["drift"] = tuning.result()
        report["pump"] = pumped.result()
        report["vc_node"] = node.result()
        report["delays"] = delayed.result()
        report["fine"] = {"fine_rel": fine.result()}
        report["fine_steps"] = steps.result()
        report["supply"] = supplied.result()

    params = assemble(corner, report)
    params.to_json(blocks.workdir / "loop_params.json")
    return params, report


def assemble(corner, report):
    """LoopParams from the block figures of one corner."""
    settings = spice.corner_settings(corner)
    params = LoopParams(
        corner=corner, source="block benches", vdd=settings["vdd"], temp=settings["temp"], f_ref=F_REF,
        vc_grid=report["tuning"]["vc_grid"], band_freq=report["tuning"]["band_freq"], fine_rel=report["fine"]["fine_rel"],
        dac_tau_s=report["fine_steps"]["dac_tau_s"], fine_jump_s=report["fine_steps"]["fine_jump_s"],
        drift_cold=report["drift"]["drift_cold"], drift_hot=report["drift"]["drift_hot"],
        kvco_cold=report["drift"]["kvco_cold"], kvco_hot=report["drift"]["kvco_hot"],
        icp=report["pump"]["icp"], pump_offset_s=report["pump"]["zero_crossing_s"],
        pump_far_share=report["pump"]["far_share"], pump_knee_s=report["pump"]["knee_s"],
        pump_ripple_share=report["pump"]["ripple_share"],
        r1=report["vc_node"]["r1"], c1=report["vc_node"]["c1"],
        c2=report["vc_node"]["c2"] + report["vc_node"]["vc_load_f"],
        vc_load_f=report["vc_node"]["vc_load_f"],
        follower_pole_hz=report["vc_node"]["follower_pole_hz"],
        ring_filter_pole_hz=report["vc_node"]["ring_filter_pole_hz"],
        feedback_delay_s=report["delays"]["feedback_delay_s"],
        ref_buffer_delay_s=report["delays"]["ref_buffer_delay_s"],
        sources=stand_ins(report))
    if report["pump"].get("leak_a"):
        params.pump_leak_a = max(report["pump"]["leak_a"], key=abs)
    # the plant reads the fine filter as tau_fine where its LoopParams has that field
    if report["fine_steps"].get("fine_filter_measured") and hasattr(params, "tau_fine"):
        params.tau_fine = report["fine_steps"]["dac_tau_s"]
    return params


def stand_ins(report):
    """The stand-ins that this report's parameters rest on."""
    names = dict(STAND_INS)
    source = report["pump"].get("icp_source")
    if source in ("pump bench", "pump bench, scaled"):
        del names["icp"], names["pump_leak_a"]
    if source == "pump bench, scaled":
        codes = ", ".join(str(c) for c in report["pump"]["icp_codes"])
        names["icp"] = (f"the pump bench at trim codes {codes}, which the logic's table gives on this tuning; "
                        "the other codes scaled from the nearest by (7 + k)/16")
    run = report["tuning"].get("bands_run")
    if run is not None and len(run) < BANDS:
        names["band_freq"] += (f"; bands {', '.join(str(b) for b in run)} run, the others stepped from their "
                               "measured neighbours")
    return names
