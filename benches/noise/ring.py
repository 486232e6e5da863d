"""One ring of the array on its own: tuning, bias points, device noise and charge kicks."""
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from benches import edges, spice  # noqa: E402
from benches.noise import isf, netlist, rawfile  # noqa: E402
from benches.noise.cells import CellLibrary  # noqa: E402
from loop import MID_CODE, code_levels  # noqa: E402

SWITCHING_SWING = 0.1
MERGE_OHMS = 10.0
TUNE_CYCLES = 45
TUNE_MEASURED = 15
NOISE_POINTS = 64
PREFIX = "ring_"
# A node that carries under 2 % of the largest node's device noise takes a third
# of the kicks. At every corner that is vp1 to vp4, and at typical their ISFs from
# every third of 24 kicks moved the rings' thermal and flicker jitter by under 0.8 %.
QUIET_SHARE = 0.02
QUIET_KICKS = 8
# tolerances that hold the edges to a few fs, for the operating point and the master nodes' kicks
FINE_OPTIONS = "reltol=1e-4 trtol=1"
STEP_COUNTS = {"traniter": "Transient iterations", "tranpoints": "Transient timepoints",
               "accept": "Accepted timepoints", "rejected": "Rejected timepoints"}


def offset_grid(start=1e3, stop=100e6, per_decade=10):
    decades = np.log10(stop / start)
    return start * 10 ** (np.arange(int(round(decades * per_decade)) + 1) / per_decade)


def stage_chain(sub, start="out"):
    """Stage outputs round the ring from START, following each FET's gate to its drain."""
    fets = [e for e in sub.elements if e.is_fet]
    chain = [start]
    while True:
        node = chain[-1]
        drains = []
        for fet in fets:
            t = fet.terminals()
            if t["g"] == node and t["d"] not in drains and t["d"] not in netlist.SUPPLY_PORTS:
                drains.append(t["d"])
        if not drains:
            raise ValueError(f"{sub.name}: the ring stops at {node}")
        if start in drains:
            return chain
        following = [d for d in drains if d not in chain]
        if not following:
            raise ValueError(f"{sub.name}: the ring from {start} does not close")
        chain.append(following[0])
        if len(chain) > 50:
            raise ValueError(f"{sub.name}: no ring found from {start}")


def resistor_ohms(element):
    """Value of a plain resistor line, infinite where it is not a plain number."""
    try:
        return float(element.params.get("value", "inf"))
    except ValueError:
        return float("inf")


def merged_nodes(sub, nodes):
    """Map of each node to the one it is tied to by a resistor below MERGE_OHMS, among NODES."""
    mapping = {node: node for node in nodes}
    for element in sub.elements:
        if element.name[0] in "rR":
            ohms = resistor_ohms(element)
            a, b = element.nodes
            if ohms < MERGE_OHMS and a in mapping and b in mapping:
                keep, drop = sorted((mapping[a], mapping[b]), key=lambda n: (n != "out", n))
                for node, target in mapping.items():
                    if target == drop:
                        mapping[node] = keep
    return mapping


def element_signature(sub, rename):
    """The subcircuit's elements as a sorted list of kind, nodes, model and parameters, without their names."""
    items = []
    for element in sub.elements:
        nodes = [rename(node) for node in element.nodes]
        if element.name[0] in "rRcC" and len(nodes) == 2:
            nodes.sort()
        items.append((element.name[0].lower(), tuple(nodes), element.model, tuple(sorted(element.params.items()))))
    return sorted(items)


def mirrored_nodes(sub, merged):
    """Map of each node of MERGED's targets to the first one that it mirrors, or to itself.

    Node b mirrors node a where swapping the two, with every merge of MERGED
    applied, leaves the subcircuit as it was: the circuit is then the same seen
    from either, so both swing alike and a kick on one shifts the phase as much
    as on the other. Only a swap of the two alone counts.
    """
    targets = list(dict.fromkeys(merged.values()))

    def renamer(swap):
        return lambda node: swap.get(merged.get(node, node), merged.get(node, node))
    base = element_signature(sub, renamer({}))
    mapping = {node: node for node in targets}
    for i, a in enumerate(targets):
        if mapping[a] != a:
            continue
        for b in targets[i + 1:]:
            if mapping[b] == b and element_signature(sub, renamer({a: b, b: a})) == base:
                mapping[b] = a
    return mapping


def node_noise(core, device_noise, offsets, at=(1e6, 100e3)):
    """Device noise current into each kicked node, as a share of the largest node's.

    A device's drain noise flows in at its drain and out at its source, so it
    counts at both. The total is read at the first offset of AT and the flicker
    at the second, each the mean over the cycle's bias points. Returns
    {node: (total share, flicker share)}.
    """
    offsets = np.asarray(offsets, dtype=float)
    sums = {node: np.zeros(2) for node in core.kicked}
    for device in core.devices:
        if device.name not in device_noise:
            raise KeyError(f"no device noise for {device.name}")
        found = device_noise[device.name]
        values = np.array([np.mean([np.interp(np.log(at[0]), np.log(offsets), row) for row in found["total"]]),
                           np.mean([np.interp(np.log(at[1]), np.log(offsets), row) for row in found["flicker"]])])
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise ValueError(f"{device.name}: device noise {values} is not a power")
        terms = device.terminals()
        for node in {core.merged.get(terms["d"], terms["d"]), core.merged.get(terms["s"], terms["s"])}:
            if node in sums:
                sums[node] += values
    largest = np.max(list(sums.values()), axis=0)
    if np.any(largest <= 0):
        raise ValueError("no device noise on any kicked node")
    return {node: tuple(float(v) for v in total / largest) for node, total in sums.items()}


def kick_counts(shares, kicks, quiet_kicks=QUIET_KICKS, quiet_share=QUIET_SHARE):
    """Kicks for each node: QUIET_KICKS where both its noise shares lie under QUIET_SHARE, KICKS otherwise."""
    return {node: quiet_kicks if max(share) < quiet_share else kicks for node, share in shares.items()}


def step_counts(log):
    """Newton iterations and time points of a transient, from the rusage lines of its ngspice log."""
    found = {}
    for key, label in STEP_COUNTS.items():
        lines = [line for line in log.splitlines() if line.strip().startswith(label + " =")]
        if len(lines) != 1:
            raise ValueError(f"{len(lines)} lines of {label.lower()} in the log")
        value = lines[0].split("=", 1)[1].strip()
        if not value.isdigit():
            raise ValueError(f"{label.lower()} reads {value!r}")
        found[key] = int(value)
    return found


def split_by_load(loads, groups):
    """Nodes in order, cut into at most GROUPS runs of about equal load; LOADS maps each node to its load."""
    nodes = list(loads)
    if not nodes or groups < 1:
        raise ValueError("nothing to split")
    share = sum(loads.values()) / groups
    parts, part, load = [], [], 0.0
    for node in nodes:
        if part and len(parts) < groups - 1 and load + loads[node] / 2 > share:
            parts.append(part)
            part, load = [], 0.0
        part.append(node)
        load += loads[node]
    if part:
        parts.append(part)
    return parts


@dataclass
class Environment:
    """DC conditions of one ring in the array: its reference current, tap_mid and follower offset."""
    vdd: float
    ib_ring: float
    tap_mid: float
    follower_offset: float


@dataclass
class RingCore:
    nodes: list
    kicked: list
    merged: dict
    masters: list
    devices: list
    period: float
    waveforms: dict = field(default_factory=dict)


class RingBench:
    def __init__(self, corner, workdir, environment, cell="ring_inner", steps=100, tune_steps=100,
                 kicks=24, slot_cycles=2, kick_charge=1e-15, master_kicks=2, master_slot_cycles=14,
                 master_charge=2e-15, lead_cycles=30, kick_options="", alternate=True, pairs=False,
                 master_alternate=False, master_steps=200, master_options=FINE_OPTIONS, header=None, library=None):
        self.corner = corner
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.env = environment
        self.vdd = environment.vdd
        self.header = header or spice.header_for(corner, self.workdir)
        self.cell = cell
        self.library = library or CellLibrary(self.workdir)
        self.sub = self.library.subcircuit(cell)
        for port in ("vc_ring", "vmid", "ib_ring", "out", "tap", "vdd", "vss"):
            if port not in self.sub.ports:
                raise ValueError(f"{cell} has no port {port}")
        self.internal = self.sub.internal_nodes()
        self.probed = self.workdir / f"{cell}_probed.spice"
        self.probed.write_text(self.sub.probed(f"{cell}_probed", self.internal))
        self.chain = stage_chain(self.sub)
        self.steps = steps
        self.tune_steps = tune_steps
        self.kicks = kicks
        self.slot_cycles = slot_cycles
        self.kick_charge = kick_charge
        self.master_kicks = master_kicks
        self.master_slot_cycles = master_slot_cycles
        self.master_charge = master_charge
        self.lead_cycles = lead_cycles
        self.kick_options = kick_options
        self.alternate = alternate
        self.pairs = pairs
        self.master_alternate = master_alternate
        self.master_steps = master_steps
        self.master_options = master_options
        self.runs = {}

    # deck

    def top(self, node):
        """Top-level name of a node of the ring subcircuit."""
        if node == "vss":
            return "0"
        if node in self.sub.ports:
            return node
        return PREFIX + node

    # At the default tolerances the step pattern moves the edges by tens of fs
    # between kicks, as much as a small kick does, and by a few fs at these.
    # KLU took a fifth off the kick run and moved its edges by under 1 fs
    # (typical, first 250 ns).
    def deck(self, title, band, vc_ring, body, control, fine=MID_CODE, options=FINE_OPTIONS):
        vdd = self.vdd
        levels = code_levels(band, fine, vdd)
        ports = [self.top(p) for p in self.sub.ports] + [self.top(n) for n in self.internal]
        start = [f"v({self.top(node)})={vdd if k % 2 == 0 else 0}" for k, node in enumerate(self.chain)]
        lines = [f"* {title}", f".include {self.header}", f".include {self.probed}"]
        lines += [f".include {path}" for path in self.library.includes()]
        lines += [
            f"Vsupply vdd 0 {vdd}",
            f"Vvc vc_ring 0 {vc_ring:.6f}",
            f"Vmid vmid 0 {self.env.tap_mid:.6f}",
            f"Iref vdd ib_ring {self.env.ib_ring:.6e}",
            *(f"V{name} {name} 0 {value}" for name, value in levels.items()),
            f"Xring {' '.join(ports)} {self.cell}_probed",
            # inner ring of the in-phase array: half of each neighbouring line
            "Xhalf1 out far1 0 met3_line length=500",
            "Xhalf2 out far2 0 met3_line length=500",
            "Xbuffer out clk vdd 0 clock_buffer",
            "Cload clk 0 100f",
            "Xtap tap tap_out vdd 0 divider_tap",
            "Cw_tap_out tap_out 0 2f",
            body,
            ".ic " + " ".join(start),
            f".options method=trap klu {options}",
            ".control", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end", "",
        ]
        return "\n".join(lines)

    def run(self, name, text):
        rundir = self.workdir / name
        log = spice.run(text, rundir)
        self.runs[name] = rundir
        return rundir, log

    # tuning

    def tune(self, band, vc_ring, steps=None, period_guess=None, save_all=False, name=None):
        """Frequency of the ring at one band and vc_ring, and the run's waveforms."""
        steps = steps or self.tune_steps
        period = period_guess or 1 / 600e6
        step = period / steps
        stop = TUNE_CYCLES * period
        saved = ["v(out)"]
        if save_all:
            saved += [f"v({self.top(n)})" for n in self.internal] + ["v(tap)"]
        control = f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata tune.dat {' '.join(saved)}"
        name = name or f"tune_b{band}_{vc_ring:.4f}_s{steps}"
        # the simulator's own tolerances will do for finding the operating point
        options = FINE_OPTIONS if save_all else ""
        rundir, _ = self.run(name, self.deck(name, band, vc_ring, "", control, options=options))
        data = edges.read_wrdata(rundir / "tune.dat")
        rising = edges.crossings(data["time"], data["v(out)"], self.vdd / 2)
        if rising.size < TUNE_MEASURED + 10:
            raise RuntimeError(f"{name}: only {rising.size} rising edges in {stop * 1e9:.1f} ns")
        return edges.mean_frequency(data["time"], data["v(out)"], self.vdd / 2, TUNE_MEASURED), data

    def find_operating_point(self, target, band=None, vc_ring=None, tolerance=5e-4):
        """Band and vc_ring for TARGET Hz, the band's at the middle tap nearest the target unless given."""
        lo, hi = 0.50 * self.vdd - self.env.follower_offset, 0.78 * self.vdd - self.env.follower_offset
        middle = self.env.tap_mid - self.env.follower_offset
        history = []
        if band is None:
            seen = {}
            band = 4
            while band not in seen:
                seen[band] = self.tune(band, middle)[0]
                history.append((band, middle, seen[band]))
                below = [b for b in seen if seen[b] < target]
                above = [b for b in seen if seen[b] >= target]
                if below and above and max(below) + 1 >= min(above):
                    break
                step = 1 if seen[band] < target else -1
                if not 0 <= band + step <= 7:
                    break
                band += step
            band = min(seen, key=lambda b: abs(seen[b] - target))
        vc = middle if vc_ring is None else vc_ring
        points = []
        for _ in range(8):
            known = [f for b, v, f in history if b == band and v == vc]
            freq = known[0] if known else self.tune(band, vc)[0]
            if not known:
                history.append((band, vc, freq))
            points.append((vc, freq))
            if abs(freq / target - 1) < tolerance:
                return band, vc, history
            if len(points) == 1:
                gain = 0.6 * freq  # Kvco/f of about 0.6 per volt to start the secant
            else:
                (v0, f0), (v1, f1) = points[-2], points[-1]
                gain = (f1 - f0) / (v1 - v0)
                if gain <= 0:
                    raise RuntimeError(f"tuning is not monotonic in band {band}: {points}")
            vc = float(np.clip(vc + (target - freq) / gain, lo, hi))
            if len(points) >= 2 and vc == points[-1][0]:
                raise RuntimeError(f"{target / 1e6:.1f} MHz is outside band {band}'s window: {points}")
        raise RuntimeError(f"vc_ring did not converge on {target / 1e6:.1f} MHz: {points}")

    # ring core

    def core(self, data):
        """Ring-core nodes and devices, the nodes to kick and the master nodes, from a tuning run.

        The ring core is every node reached from the stage outputs through FET
        channels, short of the supplies, so the starved stages' virtual supply
        nodes belong to it however little they swing.
        """
        t = data["time"]
        rising = edges.crossings(t, data["v(out)"], self.vdd / 2)
        period = float(np.mean(np.diff(rising[-TUNE_MEASURED:])))
        late = t >= rising[-4]
        for node in self.chain:
            wave = data[f"v({self.top(node)})"][late]
            if wave.max() - wave.min() < SWITCHING_SWING * self.vdd:
                raise RuntimeError(f"stage output {node} does not switch")
        fets = [e for e in self.sub.elements if e.is_fet]
        links = [(f.name, f.terminals()["d"], f.terminals()["s"]) for f in fets]
        links += [(r.name, *r.nodes) for r in self.sub.elements
                  if r.name[0] in "rR" and resistor_ohms(r) < MERGE_OHMS]
        nodes = list(self.chain)
        grown = True
        while grown:
            grown = False
            for name, a, b in links:
                if a in nodes or b in nodes:
                    for node in (a, b):
                        if node not in nodes and node not in netlist.SUPPLY_PORTS:
                            if node in self.sub.ports:
                                raise RuntimeError(f"the ring core reaches port {node} through {name}")
                            nodes.append(node)
                            grown = True
        devices = [f for f in fets if f.terminals()["d"] in nodes or f.terminals()["s"] in nodes]
        masters = []
        for fet in devices:
            gate = fet.terminals()["g"]
            if gate not in nodes and gate in self.internal and gate not in masters:
                masters.append(gate)
        merged = merged_nodes(self.sub, nodes)
        # a node that mirrors another takes that node's kicks
        mirrors = mirrored_nodes(self.sub, merged)
        merged = {node: mirrors[target] for node, target in merged.items()}
        kicked = [n for n in nodes if merged[n] == n]
        # one cycle of every node, from the last full cycle of the run
        cycle = (t >= rising[-2] - period * 0.02) & (t <= rising[-1] + period * 0.02)
        waves = {"phase": (t[cycle] - rising[-2]) / period}
        for node in self.internal + ["out", "tap"]:
            waves[node] = data[f"v({self.top(node)})"][cycle]
        return RingCore(nodes, kicked, merged, masters, devices, period, waves)

    def node_voltage(self, core, node, phase, vc_ring):
        fixed = {"vdd": self.vdd, "vss": 0.0, "vc_ring": vc_ring, "vmid": self.env.tap_mid}
        if node in fixed:
            return np.full_like(phase, fixed[node])
        if node not in core.waveforms:
            raise KeyError(f"no waveform for node {node}")
        return np.interp(phase, core.waveforms["phase"], core.waveforms[node])

    def device_noise(self, core, vc_ring, points=NOISE_POINTS, frequencies=None):
        """Drain noise current (A^2/Hz) of every ring-core FET at POINTS phases, total and flicker.

        Each copy of a device has its four terminals held at the ring's voltages at
        that phase, and its drain current is read through a 0 V source and a
        current-controlled voltage source into one noise output. The copies are
        independent, so each copy's contribution is its own short-circuit noise.
        """
        frequencies = offset_grid() if frequencies is None else frequencies
        phase = np.arange(points) / points
        lines = ["* ring device noise at the cycle's bias points", f".include {self.header}",
                 "Vin in 0 dc 0 ac 1", "Rin in 0 1k"]
        names = {}
        last = "0"
        count = 0
        for device in core.devices:
            term = device.terminals()
            volts = {k: self.node_voltage(core, node, phase, vc_ring) for k, node in term.items()}
            params = " ".join(f"{k}={v}" for k, v in device.params.items())
            for m in range(points):
                count += 1
                copy = f"X{device.name[1:]}_p{m:02d}" if device.name[0] in "xX" else f"X{device.name}_p{m:02d}"
                names[(device.name, m)] = copy.lower()
                node = f"c{count}"
                lines += [
                    f"V{node}d {node}d 0 {volts['d'][m]:.6f}",
                    f"V{node}g {node}g 0 {volts['g'][m]:.6f}",
                    f"V{node}s {node}s 0 {volts['s'][m]:.6f}",
                    f"V{node}b {node}b 0 {volts['b'][m]:.6f}",
                    f"V{node}i {node}x {node}d 0",
                    f"{copy} {node}x {node}g {node}s {node}b {device.model} {params}",
                    f"H{node} {node}o {last} V{node}i 1",
                ]
                last = f"{node}o"
        decades = np.log10(frequencies[-1] / frequencies[0])
        per_decade = int(round((len(frequencies) - 1) / decades))
        control = "\n".join([
            "set sqrnoise", "set filetype=ascii",
            f"noise v({last}) Vin dec {per_decade} {frequencies[0]:.6g} {frequencies[-1]:.6g} 1",
            "setplot noise1", "write device_noise.raw",
        ])
        # the default sparse solver, because KLU breaks .noise
        lines += [".control", control, ".endc", ".end", ""]
        rundir, _ = self.run("device_noise", "\n".join(lines))
        vectors = rawfile.read_raw(rundir / "device_noise.raw")
        spectra = rawfile.device_spectra(vectors)
        freq = vectors["frequency"]
        if not np.allclose(freq, frequencies, rtol=1e-6):
            raise RuntimeError("device noise frequencies differ from the offset grid")
        result = {}
        for device in core.devices:
            total = np.zeros((points, freq.size))
            flicker = np.zeros((points, freq.size))
            for m in range(points):
                copy = names[(device.name, m)]
                if copy not in spectra:
                    raise RuntimeError(f"no noise vector for {copy}")
                total[m], flicker[m] = spectra[copy]
            result[device.name] = {"total": total, "flicker": flicker}
        return phase, freq, result

    # kicks

    def kick_run(self, core, band, vc_ring, groups=1, pool=None, counts=None, period=None):
        """Charge kicks on every kicked node, and on the master nodes in a transient of their own.

        COUNTS maps a node to its number of kicks, KICKS where it is not given.
        The ring nodes' kicks are laid out on PERIOD, the operating point's where
        it is not given, which suits kicks at that run's steps and tolerances.
        With GROUPS above one the kicked nodes are shared out over that many
        transients by their cycles, so that they can run side by side in POOL.
        Every node's kicks stay in one transient. The master nodes take the
        operating point's steps and tolerances, and with them its period.
        Returns the mean of the ring transients' periods, every kick's result
        and the worst residual.
        """
        counts = {node: (counts or {}).get(node, self.kicks) for node in core.kicked}
        loads = {node: count * self.slot_cycles * (2 if self.pairs else 1) + 1 for node, count in counts.items()}
        parts = split_by_load(loads, groups)
        names = ["kicks"] if len(parts) == 1 else [f"kicks_{k + 1}" for k in range(len(parts))]
        period = period or core.period
        jobs = [(name, period, part, [], self.steps, self.kick_options) for name, part in zip(names, parts)]
        if core.masters:
            jobs.append(("kicks_masters", core.period, [], list(core.masters), self.master_steps,
                         self.master_options))

        def run(job):
            name, laid_out, nodes, masters, steps, options = job
            return self.kick_transient(name, laid_out, band, vc_ring, nodes, masters, counts=counts, steps=steps,
                                       options=options)
        found = list(pool.map(run, jobs)) if pool else [run(job) for job in jobs]
        ring_periods = [found[k][0] for k in range(len(parts))]
        return (float(np.mean(ring_periods)), [r for _, part, _ in found for r in part],
                max(residual for _, _, residual in found))

    # The ring's period moves with the step count and tolerances, by about 3e-4
    # from 200 to 100 steps a cycle at typical, which over 350 cycles would move
    # the last kicks by a tenth of a cycle against the phases they were laid out on.
    def kick_period(self, band, vc_ring, guess):
        """The ring's period at the kicks' step count and tolerances, on which their phases are laid out."""
        step = guess / self.steps
        control = "\n".join([f"tran {step:.4e} {TUNE_CYCLES * guess:.4e} 0 {step:.4e}", "wrdata period.dat v(out)",
                             "rusage " + " ".join(STEP_COUNTS)])
        rundir, _ = self.run("kicks_period", self.deck("ring kicks_period", band, vc_ring, "", control,
                                                       options=self.kick_options))
        data = edges.read_wrdata(rundir / "period.dat")
        rising = edges.crossings(data["time"], data["v(out)"], self.vdd / 2)
        if rising.size < TUNE_MEASURED + 10:
            raise RuntimeError(f"kicks_period: only {rising.size} rising edges in {TUNE_CYCLES} cycles")
        return float(np.mean(np.diff(rising[-TUNE_MEASURED:])))

    def kick_transient(self, name, period, band, vc_ring, nodes, masters, counts=None, steps=None, options=None):
        """Kicks on NODES and then on the master nodes MASTERS in one transient, at STEPS a cycle
        and the simulator OPTIONS, the kicks' own setting where not given."""
        steps = steps or self.steps
        options = self.kick_options if options is None else options
        start = self.lead_cycles * period
        counts = {node: (counts or {}).get(node, self.kicks) for node in nodes}
        kicks, end = isf.schedule(nodes, counts, self.slot_cycles, period, start, self.kick_charge,
                                  self.alternate, self.pairs)
        slow, end = isf.schedule(masters, self.master_kicks, self.master_slot_cycles, period,
                                 end, self.master_charge, self.master_alternate)
        for kick in slow:
            kick.settle_edges = 1
            kick.tail_edges = 3
        kicks += slow
        stop = end + 2 * period
        sources = isf.sources(kicks, self.top, period / 100)
        step = period / steps
        control = "\n".join([f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", "wrdata kicks.dat v(out)",
                             "rusage " + " ".join(STEP_COUNTS)])
        rundir, _ = self.run(name, self.deck(f"ring {name}", band, vc_ring, "\n".join(sources), control,
                                             options=options))
        data = edges.read_wrdata(rundir / "kicks.dat")
        rising = edges.crossings(data["time"], data["v(out)"], self.vdd / 2)
        return isf.analyse(rising, kicks, skip_before=(self.lead_cycles - 8) * period)
