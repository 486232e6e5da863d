"""Decks and ngspice runs of one inner ring loaded as in the in-phase array."""
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import edges  # noqa: E402
from loop import code_levels, code_pins  # noqa: E402
import spice  # noqa: E402
import ringmeasure  # noqa: E402

CELLS = ["bias_gen", "vc_follower", "window_comparator", "ring_inner", "met3_line",
         "clock_buffer", "divider_tap", "div2_tspc"]
RING = "ring_inner"
MID_CODE = 512
CODES = 1024
BANDS = 8
TAP_LO, TAP_MID, TAP_HI = 0.56, 0.64, 0.72
OUTER_LO, OUTER_HI = 0.50, 0.78
CODE_EDGE_S = 100e-12
CODE_SOURCE_OHM = 1000.0
# The ring's own current, in operating points: stage 1's output is held low, so
# its starving PMOS delivers the ring current into the bench's source.
PROBE = "i(vhold)"
# Default tolerances leave operating points after a large code jump off by up to
# 1e-4 of the current, a sixth of a fine step, so dc runs take tighter ones. In
# the kit's HSPICE mode ngspice solves every dc point from scratch, and its first
# plain Newton attempt never converges on this bench, so it is skipped.
DC_OPTIONS = ".options klu reltol=1e-5 vntol=1e-9 abstol=1e-14 noopiter"
HOLD = "Vhold xring.n1 0 0"


def scale_wire_loads(netlist_text, cell, factor):
    """The netlist with every capacitor of one subcircuit (its wire loads) scaled by factor."""
    out, inside, scaled = [], False, 0
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "cC" and len(words) >= 4:
            value = spice_number(words[3])
            words[3] = f"{value * factor:.6g}"
            line = " ".join(words)
            scaled += 1
        out.append(line)
    if scaled == 0:
        raise ValueError(f"no wire load found in subcircuit {cell}")
    return "\n".join(out) + "\n"


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix (2f, 1.5p, 3meg)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def code_drivers(before, after, t_change):
    """Code pins through 1 kohm, each from a source that steps from `before` to `after` in 100 ps at t_change."""
    lines = []
    for pin in code_pins():
        lines.append(f"V{pin} {pin}_source 0 PWL(0 {before[pin]} {t_change:.6g} {before[pin]} "
                     f"{t_change + CODE_EDGE_S:.6g} {after[pin]})")
        lines.append(f"R{pin} {pin}_source {pin} {CODE_SOURCE_OHM:g}")
    return lines


class RingBench:
    """One inner ring with its follower, bias_gen and array loads at one corner."""

    def __init__(self, corner, workdir, temp=None, mismatch_seed=None, load_factor=1.0):
        self.corner = corner
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        settings = spice.corner_settings(corner)
        self.vdd = float(settings["vdd"])
        self.temp = float(settings["temp"] if temp is None else temp)
        self.header = self._header(temp, mismatch_seed)
        self.netlist = self._netlist(load_factor)

    def _header(self, temp, seed):
        header = spice.header_for(self.corner, self.workdir)
        if temp is None and seed is None:
            return header
        text = header.read_text()
        name = "header"
        if temp is not None:
            if not re.search(r"^\.temp ", text, flags=re.M):
                raise RuntimeError(f"{header}: no .temp line to replace")
            text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
            name += f"_t{temp:g}"
        if seed is not None:
            text = spice.with_mismatch(text, seed, header)
            name += f"_mm{seed}"
        path = self.workdir / f"{name}.spice"
        path.write_text(text)
        return path

    def _netlist(self, load_factor):
        given = os.environ.get("SIGNOFF_NETLIST")
        if given:
            text = Path(given).read_text()
        else:
            text = "".join(p.read_text() for p in spice.cell_files(CELLS))
        if load_factor != 1.0:
            text = scale_wire_loads(text, RING, load_factor)
        path = self.workdir / ("cells.spice" if load_factor == 1.0 else f"cells_loads{load_factor:g}.spice")
        path.write_text(text)
        return path

    # decks

    def deck(self, title, stimulus, control, options=".options method=trap klu", divider=True, supply=None,
             ring_vdd="vdd"):
        vdd = self.vdd
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}",
                 supply or f"Vsupply vdd 0 {vdd}",
                 "Xbias ib_pump ib_ring ib_ring2 ib_ring3 ib_ring4 ib_foll ib_foll2 ib_foll3 ib_foll4"
                 " ib_comp vdd 0 bias_gen"]
        # the other outputs into diodes like their own blocks' inputs
        for name in ["ib_pump", "ib_ring2", "ib_ring3", "ib_ring4", "ib_foll2", "ib_foll3", "ib_foll4"]:
            lines.append(f"Xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1")
        lines += [
            "Xwindow vc ib_comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vdd 0 window_comparator",
            "Xfollow vc vc_ring ib_foll vdd 0 vc_follower",
            "Cw_vc_ring vc_ring 0 10f",
            "Xring vc_ring tap_mid ib_ring " + " ".join(code_pins()) + f" out tap {ring_vdd} 0 {RING}",
            # half a line each side; the middle of a line carries no current in phase
            "Xline_left out left_end 0 met3_line length=500",
            "Xline_right out right_end 0 met3_line length=500",
            "Xbuffer out clk_out vdd 0 clock_buffer",
            "Cload clk_out 0 100f",
            "Xtap tap tap_out vdd 0 divider_tap",
            # TSPC nodes have no DC path, so operating points leave the divider out
            "Xdiv2 tap_out div2_out vdd 0 div2_tspc" if divider else "",
            "Cw_div2_out div2_out 0 10f" if divider else "",
            stimulus,
            options,
            ".control", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end", ""]
        return "\n".join(lines)

    def run(self, name, stimulus, control, **kwargs):
        rundir = self.workdir / name
        spice.run(self.deck(name, stimulus, control, **kwargs), rundir)
        return rundir

    def ring_ic(self):
        vdd = self.vdd
        return (f".ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n4)={vdd} v(tap)=0 v(out)={vdd}")

    def out_transient(self, name, stimulus, step, stop, file):
        """A transient at a fixed step saving only out: its folder, its waveform and out's rising edges."""
        control = "\n".join([
            "save v(out)",
            f"tran {step:.5g} {stop:.6g} 0 {step:.5g}",
            f"wrdata {file} v(out)",
        ])
        rundir = self.run(name, "\n".join(stimulus), control)
        data = edges.read_wrdata(rundir / file)
        return rundir, data, edges.crossings(data["time"], data["v(out)"], self.vdd / 2)

    # operating points

    def operating_points(self, points, name="op_points"):
        """Ring current at each (band, fine, share) point, one op each."""
        vdd = self.vdd
        stimulus = [f"Vvc vc 0 {points[0][2] * vdd}", HOLD]
        stimulus += [f"V{pin} {pin} 0 {level}" for pin, level in code_levels(points[0][0], points[0][1], vdd).items()]
        control = []
        for index, (band, fine, share) in enumerate(points):
            control.append(f"alter Vvc dc = {share * vdd}")
            for pin, level in code_levels(band, fine, vdd).items():
                control.append(f"alter V{pin} dc = {level}")
            control.append("op")
            control.append(f"print {PROBE} > point{index}.txt")
        rundir = self.run(name, "\n".join(stimulus), "\n".join(control), options=DC_OPTIONS, divider=False)
        return [ringmeasure.read_printed_value(rundir / f"point{index}.txt", PROBE)
                for index in range(len(points))]

    # transients

    def fixed_stimulus(self, band, fine, share):
        vdd = self.vdd
        stimulus = [f"Vvc vc 0 {share * vdd}"]
        stimulus += [f"V{pin} {pin} 0 {level}" for pin, level in code_levels(band, fine, vdd).items()]
        stimulus.append(self.ring_ic())
        return stimulus

    @staticmethod
    def timing(f_guess, cycles, settle_ns, steps_per_cycle):
        """Time step and stop time of a fixed-code transient, the stop to five digits as the deck prints it."""
        step = 1 / (f_guess * steps_per_cycle)
        stop = settle_ns * 1e-9 + 1.15 * (cycles + 2) / f_guess
        return step, float(f"{stop:.5g}")

    def judge(self, name, data, step, cycles, settle_ns, steps_per_cycle):
        """The frequency of one fixed-code transient, or None and a rough frequency to run it again from."""
        rising = edges.crossings(data["time"], data["v(out)"], self.vdd / 2)
        window = rising[rising >= settle_ns * 1e-9]
        if rising.size < 3:
            raise RuntimeError(f"{name}: ring does not oscillate ({rising.size} rising edges)")
        # The first cycles can run fast or slow, so the run is judged by the
        # faster of its whole run and its settled part.
        rough = (rising.size - 1) / (rising[-1] - rising[0])
        if window.size >= 3:
            rough = max(rough, (window.size - 1) / (window[-1] - window[0]))
        if window.size < cycles + 1 or rough * step * steps_per_cycle > 1:
            return None, rough
        f = ringmeasure.settled_frequency(data["time"], data["v(out)"], self.vdd / 2, cycles)
        if f * step * steps_per_cycle > 1 + 1e-9:
            raise RuntimeError(f"{name}: {1 / (f * step):.0f} steps a cycle, {steps_per_cycle} needed")
        return f, rough

    def frequency(self, band, fine, share, f_guess, cycles=16, settle_ns=70.0, name=None,
                  steps_per_cycle=100, attempts=3):
        """Ring frequency from a transient at fixed codes, over the last `cycles` periods.

        The time step comes from f_guess. A run whose ring turns out faster than
        that, so that it had fewer than steps_per_cycle, or too short to hold the
        window, is run again from what it measured. The master gates drift for
        tens of nanoseconds after the ring starts, so the window begins after
        settle_ns.
        """
        name = name or f"freq_b{band}_f{fine}_{int(round(share * 100))}"
        step, stop = self.timing(f_guess, cycles, settle_ns, steps_per_cycle)
        _, data, _ = self.out_transient(name, self.fixed_stimulus(band, fine, share), step, stop, "tran.dat")
        f, rough = self.judge(name, data, step, cycles, settle_ns, steps_per_cycle)
        if f is not None:
            return f
        if attempts <= 1:
            raise RuntimeError(f"{name}: no window of {cycles} cycles at {steps_per_cycle} steps a cycle")
        return self.frequency(band, fine, share, 1.05 * rough, cycles, settle_ns, name, steps_per_cycle,
                              attempts - 1)

    def frequencies(self, runs, name, steps_per_cycle=100, attempts=3):
        """Ring frequency at several fixed-code states, one transient after another in one ngspice run.

        runs holds (band, fine, share, f_guess, cycles, settle_ns, name) for
        each state. Every transient alters the sources and starts again from
        the ring's initial condition, so it reads as its own run would, and the
        run saves the netlist expansion of all but the first. A state that its
        transient cannot judge runs again alone, as frequency() would.
        """
        vdd = self.vdd
        control = ["save v(out)"]
        timings = []
        for index, (band, fine, share, f_guess, cycles, settle_ns, _) in enumerate(runs):
            step, stop = self.timing(f_guess, cycles, settle_ns, steps_per_cycle)
            timings.append(step)
            control.append(f"alter Vvc dc = {share * vdd}")
            control += [f"alter V{pin} dc = {level}" for pin, level in code_levels(band, fine, vdd).items()]
            control.append(f"tran {step:.5g} {stop:.6g} 0 {step:.5g}")
            control.append(f"wrdata state{index}.dat v(out)")
        first = runs[0]
        rundir = self.run(name, "\n".join(self.fixed_stimulus(first[0], first[1], first[2])), "\n".join(control))
        results = []
        for index, ((band, fine, share, _, cycles, settle_ns, state_name), step) in enumerate(zip(runs, timings)):
            data = edges.read_wrdata(rundir / f"state{index}.dat")
            f, rough = self.judge(state_name, data, step, cycles, settle_ns, steps_per_cycle)
            if f is None:
                if attempts <= 1:
                    raise RuntimeError(f"{state_name}: no window of {cycles} cycles at {steps_per_cycle} steps a cycle")
                f = self.frequency(band, fine, share, 1.05 * rough, cycles, settle_ns, state_name, steps_per_cycle,
                                   attempts - 1)
            results.append(f)
        return results

    # code changes

    def code_change(self, band, share, code_from, code_to, f_guess, t_change, t_stop, name,
                    steps_per_cycle=100):
        """Rising edges of out across one fine code change, driven like the logic's own pins.

        Every code pin comes through 1 kohm with 100 ps edges from a source that
        holds its level until t_change and then moves to the new code's, so a run
        with code_to equal to code_from has exactly the same breakpoints.
        """
        vdd = self.vdd
        stimulus = [f"Vvc vc 0 {share * vdd}"]
        stimulus += code_drivers(code_levels(band, code_from, vdd), code_levels(band, code_to, vdd), t_change)
        stimulus.append(self.ring_ic())
        step = 1 / (f_guess * steps_per_cycle)
        rundir, data, rising = self.out_transient(name, stimulus, step, t_stop, "edges.dat")
        (rundir / "edges.dat").unlink()
        np.savetxt(rundir / "rising.txt", rising)
        periods = np.diff(rising)
        if periods.size < 10:
            raise RuntimeError(f"{name}: ring does not oscillate ({rising.size} rising edges)")
        if periods.min() < steps_per_cycle * step * (1 - 1e-6):
            raise RuntimeError(f"{name}: a cycle of {periods.min() * 1e12:.1f} ps holds fewer than "
                               f"{steps_per_cycle} steps of {step * 1e12:.2f} ps")
        return rising

    def held_code_step(self, start, end, share, fine_fast, step, t_change, stop, name):
        """Ring current across a change of (band, fine) codes with the ring held as in the operating points.

        The code pins are driven as in code_change(). Returns the time and the
        current into the hold.
        """
        vdd = self.vdd
        before = code_levels(*start, vdd, fine_fast=fine_fast)
        after = code_levels(*end, vdd, fine_fast=fine_fast)
        stimulus = [f"Vvc vc 0 {share * vdd}", HOLD] + code_drivers(before, after, t_change)
        control = "\n".join([f"save {PROBE}", f"tran {step:.5g} {stop:.6g} 0 {step:.5g}",
                             f"wrdata current.dat {PROBE}"])
        rundir = self.run(name, "\n".join(stimulus), control, divider=False)
        data = edges.read_wrdata(rundir / "current.dat")
        return data["time"], data[PROBE]
