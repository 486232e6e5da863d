"""Noise of the control path, the pump and the loop filter, from .noise on the blocks at their bias."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from benches import edges, spice  # noqa: E402
from benches.noise import netlist, rawfile  # noqa: E402
from benches.noise.cells import CellLibrary  # noqa: E402
from benches.noise.ring import Environment, merged_nodes  # noqa: E402
from loop import MID_CODE, code_levels  # noqa: E402

EXPOSED = "a_"


def noise_control(output, source, frequencies, raw_name):
    """Control lines for one noise analysis over the offset grid, written as an ASCII raw file."""
    decades = np.log10(frequencies[-1] / frequencies[0])
    per_decade = int(round((len(frequencies) - 1) / decades))
    return "\n".join([
        "set sqrnoise", "set filetype=ascii",
        f"noise {output} {source} dec {per_decade} {frequencies[0]:.6g} {frequencies[-1]:.6g} 1",
        "setplot noise1", f"write {raw_name}",
    ])


def read_noise(path, frequencies):
    vectors = rawfile.read_raw(path)
    if not np.allclose(vectors["frequency"], frequencies, rtol=1e-6):
        raise RuntimeError(f"{path}: frequencies differ from the offset grid")
    return vectors, rawfile.device_spectra(vectors)


def read_printed(log, names):
    """Values printed as `name = value` by ngspice's print; a missing one is an error."""
    values = {}
    for name in names:
        found = [line for line in log.splitlines() if line.strip().lower().startswith(f"{name.lower()} =")]
        if len(found) != 1:
            raise RuntimeError(f"{name} printed {len(found)} times in the log")
        values[name] = float(found[0].split("=", 1)[1].split()[0])
    return values


class ProbedArray:
    """ring_array with its ring cells' master nodes, outputs and vc_ring nodes brought out to ports."""

    def __init__(self, workdir, masters, library):
        self.workdir = Path(workdir)
        self.array = library.subcircuit("ring_array")
        self.rings = [e for e in self.array.elements
                      if e.name[0] in "xX" and e.model.startswith("ring_")]
        if not self.rings:
            raise ValueError("ring_array holds no ring cell")
        self.masters = list(masters)
        self.cells = {}
        for ring in self.rings:
            if ring.model not in self.cells:
                sub = library.subcircuit(ring.model)
                for node in self.masters:
                    if node not in sub.internal_nodes():
                        raise ValueError(f"{ring.model} has no node {node}")
                self.cells[ring.model] = sub
        self.weights = drive_weights(self.rings, self.cells)
        self.extra = []
        self.ring_nodes = []
        for ring in self.rings:
            ports = dict(zip(self.cells[ring.model].ports, ring.nodes))
            nodes = {"out": ports["out"], "vc_ring": ports["vc_ring"]}
            nodes.update({m: f"{ring.name.lower()}_{m}" for m in self.masters})
            self.ring_nodes.append(nodes)
            for node in nodes.values():
                if node not in self.array.ports and node not in self.extra:
                    self.extra.append(node)

    def write(self):
        files = []
        for model, sub in self.cells.items():
            path = self.workdir / f"{model}_masters.spice"
            path.write_text(sub.probed(f"{model}_masters", self.masters))
            files.append(path)
        lines = [f".subckt ring_array_probed {' '.join(self.array.ports + self.extra)}"]
        for element in self.array.elements:
            line = None
            for ring, nodes in zip(self.rings, self.ring_nodes):
                if element is ring:
                    extra = [nodes[m] for m in self.masters]
                    params = " ".join(f"{k}={v}" for k, v in element.params.items())
                    line = f"{element.name} {' '.join(element.nodes + extra)} {element.model}_masters {params}"
            if line is None:
                line = raw_line(self.array, element)
            lines.append(line)
        lines.append(".ends ring_array_probed")
        path = self.workdir / "ring_array_probed.spice"
        path.write_text("\n".join(lines) + "\n")
        return files + [path]

    def top(self, node):
        return node if node in self.array.ports else EXPOSED + node


def drive_weights(rings, cells):
    """Each ring's share of the array's phase, as its share of the drive on the tied outputs.

    The array's phase and frequency follow a weighted mean of its rings', and a
    ring weighs in by the channel width that drives its output node (the node
    itself and anything tied to it by a resistor below MERGE_OHMS).
    """
    widths = []
    for ring in rings:
        sub = cells[ring.model]
        tied = merged_nodes(sub, sub.nodes())
        out = tied["out"]
        width = 0.0
        for fet in (e for e in sub.elements if e.is_fet):
            if tied.get(fet.terminals()["d"]) == out:
                width += float(fet.params.get("w", 0)) * float(fet.params.get("m", 1))
        if width <= 0:
            raise ValueError(f"{ring.model}: nothing drives its output")
        widths.append(width)
    return [w / sum(widths) for w in widths]


def raw_line(sub, element):
    """The element's line as read, continuation joined."""
    for line in netlist.logical_lines(sub.text):
        if line.split()[0] == element.name:
            return line
    raise ValueError(f"no line for {element.name}")


class ControlBench:
    def __init__(self, corner, workdir, masters, band, fine=MID_CODE, header=None, library=None):
        self.corner = corner
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.vdd = float(spice.corner_settings(corner)["vdd"])
        self.header = header or spice.header_for(corner, self.workdir)
        self.band = band
        self.fine = fine
        self.library = library or CellLibrary(self.workdir)
        self.array = ProbedArray(self.workdir, masters, self.library)
        self.files = self.array.write()

    def deck(self, title, vc, body, control):
        vdd = self.vdd
        array = self.array
        levels = code_levels(self.band, self.fine, vdd)
        ports = {p: p for p in array.array.ports}
        ports.update({"vss": "0", "vc": "vc", "tap_mid": "tap_mid"})
        for k in range(1, 5):
            ports[f"vdd_ring{k}"] = "vdd"
            ports[f"ib_ring{k}"] = f"ib_ring{k}"
        pins = [ports[p] for p in array.array.ports] + [array.top(n) for n in array.extra]
        lines = [f"* {title}", f".include {self.header}"]
        lines += [f".include {path}" for path in self.library.includes() + self.files]
        lines += [
            f"Vsupply vdd 0 {vdd}",
            f"Vvc vc 0 {vc:.6f} ac 1",
            *(f"V{name} {name} 0 {value}" for name, value in levels.items()),
            "Xbias ib_pump ib_ring1_src ib_ring2_src ib_ring3_src ib_ring4_src ib_foll1 ib_foll2 ib_foll3"
            " ib_foll4 ib_comp vdd 0 bias_gen",
            *(f"Vmeas_ring{k} ib_ring{k}_src ib_ring{k} 0" for k in range(1, 5)),
            # the pump's reference diode, four units of 3.9/2.3
            "Xpump_load ib_pump ib_pump 0 0 sky130_fd_pr__nfet_01v8 w=3.9 l=2.3 m=4 mult=4",
            "Xwindow vc ib_comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vdd 0 window_comparator",
            f"Xarray {' '.join(pins)} ring_array_probed",
            *(f"Cload{k} clk_out{k} 0 100f" for k in range(1, 5)),
            # top-level wire loads as in sdo_clock
            "Cw_vc vc 0 300f", "Cw_tap_mid tap_mid 0 300f", "Cw_tap_out2 tap_out2 0 20f",
            # every ring output held low, so the rings stand still at their bias
            *(f"Vstop{k} {array.top(n['out'])} 0 0" for k, n in enumerate(array.ring_nodes, start=1)),
            body,
            ".options method=trap",
            ".control", control, ".endc", ".end", "",
        ]
        return "\n".join(lines)

    def environment(self, vc):
        """bias_gen's current into ring 2, tap_mid and the follower offset at control voltage VC."""
        inner = 1 if len(self.array.ring_nodes) > 1 else 0
        vc_ring = self.array.top(self.array.ring_nodes[inner]["vc_ring"])
        control = f"op\nprint i(vmeas_ring{inner + 1}) v(tap_mid) v({vc_ring})"
        log = spice.run(self.deck("control path bias", vc, "", control), self.workdir / "environment")
        values = read_printed(log, [f"i(vmeas_ring{inner + 1})", "v(tap_mid)", f"v({vc_ring})"])
        ib = values[f"i(vmeas_ring{inner + 1})"]
        if not 1e-6 < ib < 100e-6:
            raise RuntimeError(f"ring reference current {ib:.3e} A is not plausible")
        return Environment(self.vdd, ib, values["v(tap_mid)"], vc - values[f"v({vc_ring})"])

    def noise(self, vc, sensitivities, frequencies):
        """Frequency noise of the array from every control-path device, and the gain from vc.

        SENSITIVITIES maps each master node to (rad/s per A injected, pole in Hz) for
        one ring. Each ring's master node is held at its bias by a 1 F capacitor
        through a 0 V source, and the short-circuit currents are weighted, passed
        through each node's pole (noiseless controlled sources and a capacitor) and
        summed with the rings' weights, because the coupled array runs at the
        weighted mean of its rings' frequencies.
        """
        lines = []
        chain = "0"
        for m, (node, (gain, pole)) in enumerate(sensitivities.items()):
            for k, (nodes, weight) in enumerate(zip(self.array.ring_nodes, self.array.weights), start=1):
                held = self.array.top(nodes[node])
                lines += [f"Vsense{k}_{m} {held} hold{k}_{m} 0", f"Chold{k}_{m} hold{k}_{m} 0 1",
                          f"Fweight{k}_{m} 0 pole{m} Vsense{k}_{m} {gain * weight:.6e}"]
            lines += [f"Gload{m} pole{m} 0 pole{m} 0 1", f"Cpole{m} pole{m} 0 {1 / (2 * np.pi * pole):.6e}",
                      f"Esum{m} sum{m} {chain} pole{m} 0 1"]
            chain = f"sum{m}"
        decades = np.log10(frequencies[-1] / frequencies[0])
        per_decade = int(round((len(frequencies) - 1) / decades))
        control = "\n".join([
            noise_control(f"v({chain})", "Vvc", frequencies, "control_noise.raw"),
            f"ac dec {per_decade} {frequencies[0]:.6g} {frequencies[-1]:.6g}",
            f"let gain_re = real(v({chain}))", f"let gain_im = imag(v({chain}))",
            "set wr_singlescale", "set wr_vecnames", "wrdata control_gain.dat gain_re gain_im",
        ])
        rundir = self.workdir / "control_noise"
        spice.run(self.deck("control path noise", vc, "\n".join(lines), control), rundir)
        vectors, devices = read_noise(rundir / "control_noise.raw", frequencies)
        gain = read_gain(rundir / "control_gain.dat", frequencies)
        return devices, vectors["inoise_spectrum"], gain


def read_gain(path, frequencies):
    """Complex gain against frequency from a wrdata table of its real and imaginary parts."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0] != ["frequency", "gain_re", "gain_im"]:
        raise RuntimeError(f"{path}: header is not frequency gain_re gain_im")
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError:
        raise RuntimeError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] != len(frequencies):
        raise RuntimeError(f"{path}: {table.shape} values for {len(frequencies)} frequencies")
    if not np.allclose(table[:, 0], frequencies, rtol=1e-6):
        raise RuntimeError(f"{path}: frequencies differ from the offset grid")
    return table[:, 1] + 1j * table[:, 2]


class PumpBench:
    """The pump's noise current into vc with both sources on, and the PFD's reset pulse width."""

    def __init__(self, corner, workdir, trim_code=1, header=None, library=None):
        self.corner = corner
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.vdd = float(spice.corner_settings(corner)["vdd"])
        self.header = header or spice.header_for(corner, self.workdir)
        self.library = library or CellLibrary(self.workdir)
        pump = self.library.subcircuit("charge_pump")
        self.ports = pump.ports
        trims = sorted(p for p in pump.ports if p.startswith("trim"))
        if trims != [f"trim{k}" for k in range(len(trims))]:
            raise ValueError(f"charge_pump trim pins are not trim0 upwards: {trims}")
        if not 0 <= trim_code < 2 ** len(trims):
            raise ValueError(f"trim code {trim_code} does not fit {len(trims)} bits")
        self.trim = {name: self.vdd * ((trim_code >> k) & 1) for k, name in enumerate(trims)}
        self.trim_code = trim_code

    def pump_line(self, nodes):
        return f"Xpump {' '.join(nodes.get(p, p) for p in self.ports)} charge_pump"

    def noise(self, vc, frequencies):
        """Short-circuit noise current (A^2/Hz) into vc from the pump and bias_gen, sources on."""
        vdd = self.vdd
        nodes = {"vss": "0", "ib_pump": "ib_pump"}
        lines = [
            "* pump noise, both sources on", f".include {self.header}",
            *(f".include {p}" for p in self.library.includes()),
            f"Vsupply vdd 0 {vdd}",
            "Vin in 0 dc 0 ac 1", "Rin in 0 1k",
            *(f"V{name} {name} 0 {value}" for name, value in self.trim.items()),
            # both switches closed, as during the PFD's reset pulse
            f"Vup up 0 {vdd}", "Vupb upb 0 0", f"Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
            f"Vvc vc 0 {vc:.6f}",
            "Xbias ib_pump ib_ring1 ib_ring2 ib_ring3 ib_ring4 ib_foll1 ib_foll2 ib_foll3 ib_foll4 ib_comp"
            " vdd 0 bias_gen",
            *(f"Xload{k} ib_ring{k} ib_ring{k} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=128 mult=128"
              for k in range(1, 5)),
            *(f"Xfoll{k} ib_foll{k} ib_foll{k} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1" for k in range(1, 5)),
            "Xcomp ib_comp ib_comp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 mult=5",
            self.pump_line(nodes),
            "Hout out 0 Vvc 1",
            ".control", noise_control("v(out)", "Vin", frequencies, "pump_noise.raw"), ".endc", ".end", "",
        ]
        rundir = self.workdir / "pump_noise"
        spice.run("\n".join(lines), rundir)
        _, devices = read_noise(rundir / "pump_noise.raw", frequencies)
        return devices

    def pulse_width(self, vc, step=5e-12):
        """Widths of the up and down pulses (s) with ref and fb edges aligned at the PFD."""
        vdd = self.vdd
        period = 20e-9
        first = 5e-9
        stop = first + 1.5 * period
        nodes = {"vss": "0", "ib_pump": "ib"}
        lines = [
            "* pfd reset pulse width", f".include {self.header}",
            *(f".include {p}" for p in self.library.includes()),
            f"Vsupply vdd 0 {vdd}", "Vhold hold 0 0",
            *(f"V{name} {name} 0 {value}" for name, value in self.trim.items()),
            "Iib vdd ib 16u",
            f"Vref refsrc 0 pulse({vdd} 0 {first} 50p 50p {period / 2 - 50e-12} {period})",
            f"Vfb fbsrc 0 pulse({vdd} 0 {first} 50p 50p {period / 2 - 50e-12} {period})",
            "Rref refsrc refin 1k", "Rfb fbsrc fbin 1k",
            "XDRN ref refin 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            "XDRP ref refin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
            "XDFN fb fbin 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            "XDFP fb fbin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
            "Cwref ref 0 5f", "Cwfb fb 0 5f",
            "Xpfd ref fb hold up upb dn dnb vdd 0 pfd",
            self.pump_line(nodes),
            "Xfilter vc 0 loop_filter",
            f".ic v(vc)={vc:.6f} v(xfilter.nz)={vc:.6f}",
            ".options method=trap",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran {step:.3e} {stop:.4e} 0 {step:.3e}", "wrdata pulses.dat v(up) v(dn)", ".endc", ".end", "",
        ]
        rundir = self.workdir / "pulse_width"
        spice.run("\n".join(lines), rundir)
        data = edges.read_wrdata(rundir / "pulses.dat")
        return pulse_widths(data, vdd / 2, after=first + period / 2)


def pulse_widths(data, level, after):
    """Width of the first up and down pulse that starts after AFTER."""
    widths = {}
    for name in ("up", "dn"):
        rise = edges.crossings(data["time"], data[f"v({name})"], level, rising=True)
        fall = edges.crossings(data["time"], data[f"v({name})"], level, rising=False)
        rise = rise[rise > after]
        if rise.size == 0:
            raise RuntimeError(f"no {name} pulse after {after * 1e9:.1f} ns")
        fall = fall[fall > rise[0]]
        if fall.size == 0:
            raise RuntimeError(f"the {name} pulse does not end")
        widths[name] = float(fall[0] - rise[0])
    return widths


def filter_noise(corner, workdir, vc, frequencies, header=None, library=None):
    """Open-loop noise voltage (V^2/Hz) on vc from the loop filter, and the filter's impedance.

    The pump's output is left open. A 1 A AC current into vc gives the impedance
    that turns the pump's noise current into a voltage on vc.
    """
    workdir = Path(workdir).resolve()
    header = header or spice.header_for(corner, workdir)
    library = library or CellLibrary(workdir)
    decades = np.log10(frequencies[-1] / frequencies[0])
    per_decade = int(round((len(frequencies) - 1) / decades))
    lines = [
        "* loop filter noise on vc", f".include {header}",
        *(f".include {p}" for p in library.includes()),
        "Vin in 0 dc 0 ac 1", "Rin in 0 1k",
        # noiseless 1 nS to the preset voltage gives vc its DC level
        f"Vset set 0 {vc:.6f}", "Gset vc 0 vc set 1n",
        "Iinject 0 vc dc 0 ac 1",
        "Xfilter vc 0 loop_filter", "Cw_vc vc 0 300f",
        ".control", noise_control("v(vc)", "Vin", frequencies, "filter_noise.raw"),
        f"ac dec {per_decade} {frequencies[0]:.6g} {frequencies[-1]:.6g}",
        "let gain_re = real(v(vc))", "let gain_im = imag(v(vc))",
        "set wr_singlescale", "set wr_vecnames", "wrdata filter_impedance.dat gain_re gain_im",
        ".endc", ".end", "",
    ]
    rundir = workdir / "filter_noise"
    spice.run("\n".join(lines), rundir)
    _, devices = read_noise(rundir / "filter_noise.raw", frequencies)
    return devices, read_gain(rundir / "filter_impedance.dat", frequencies)
