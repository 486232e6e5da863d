import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.noise import control, isf, netlist, rawfile, ring  # noqa: E402
from benches.noise.run_noise import CONTROL_GROUPS, group_spectra, loop_figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"
PERIOD = 1 / 600e6


# netlists

def test_ring_cell_reads_with_its_ports_and_inner_nodes():
    sub = netlist.read_subcircuit(CELLS / "ring_inner.spice", "ring_inner")
    assert sub.ports[:3] == ["vc_ring", "vmid", "ib_ring"] and sub.ports[-2:] == ["vdd", "vss"]
    assert {"n1", "n2", "n4", "pmaster", "nmaster", "vp1", "vn1", "out_b"} <= set(sub.internal_nodes())
    fet = sub.element("XN1s")
    assert fet.terminals() == {"d": "vn1", "g": "nmaster", "s": "vss", "b": "vss"}
    assert fet.params["w"] == "10"


def test_probed_copy_brings_inner_nodes_out_after_the_ports():
    sub = netlist.read_subcircuit(CELLS / "ring_inner.spice", "ring_inner")
    text = sub.probed("ring_probe", ["pmaster", "n1"])
    head = text.splitlines()[0].split()
    assert head[:2] == [".subckt", "ring_probe"] and head[-2:] == ["pmaster", "n1"]
    assert text.rstrip().endswith(".ends ring_probe")
    with pytest.raises(ValueError):
        sub.probed("ring_probe", ["vdd"])


def test_probed_copy_keeps_subcircuit_parameters():
    sub = netlist.read_subcircuit(CELLS / "met3_line.spice", "met3_line")
    head = sub.probed("line_probe", ["n5"]).splitlines()[0]
    assert head.endswith("n5 length=1000 width=1")


def test_missing_subcircuit_or_file_fails(tmp_path):
    with pytest.raises(ValueError):
        netlist.read_subcircuit(CELLS / "ring_inner.spice", "ring_outer")
    with pytest.raises(FileNotFoundError):
        netlist.read_subcircuit(tmp_path / "none.spice", "ring_inner")
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt odd a b\nQ1 a b 0 npn\n.ends odd\n")
    with pytest.raises(ValueError):
        netlist.read_subcircuit(bad, "odd")


def test_ring_is_followed_round_from_its_output():
    sub = netlist.read_subcircuit(CELLS / "ring_inner.spice", "ring_inner")
    assert ring.stage_chain(sub) == ["out", "n1", "n2", "tap", "n4"]
    assert ring.merged_nodes(sub, ["out", "out_b", "n1"]) == {"out": "out", "out_b": "out", "n1": "n1"}


def test_a_ring_that_does_not_close_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt open in out vdd vss\n"
                    "XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                    "XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                    ".ends open\n")
    with pytest.raises(ValueError):
        ring.stage_chain(netlist.read_subcircuit(path, "open"), start="in")


def test_code_levels_follow_the_ring_cell_rule():
    levels = ring.code_levels(5, 512 + 3, 1.8)
    assert [levels[f"band{k}"] for k in range(3)] == [1.8, 0.0, 1.8]
    assert [levels[f"fine{k}"] for k in range(3)] == [1.8, 1.8, 0.0]
    assert [levels[f"seg{k}"] for k in range(1, 8)] == [1.8] * 4 + [0.0] * 3


# raw files

def test_raw_file_gives_each_element_its_total_and_flicker():
    vectors = rawfile.read_raw(CASES / "noise_contributions_raw.txt")
    assert np.allclose(vectors["frequency"], [1e3, 1e4, 1e5])
    devices = rawfile.device_spectra(vectors)
    assert set(devices) == {"xarray.xring2.xmref", "xfilter.xr1.x0.rbody", "rload"}
    total, flicker = devices["xarray.xring2.xmref"]
    assert np.allclose(flicker, [4e-20, 4e-21, 4e-22])
    assert np.allclose(total - flicker, 1e-22)
    assert np.all(devices["rload"][1] == 0)


@pytest.mark.parametrize("name", ["noise_contributions_garbled_raw.txt", "noise_contributions_short_raw.txt",
                                  "no_such_raw.txt"])
def test_garbled_short_or_missing_raw_file_fails(name):
    with pytest.raises(ValueError):
        rawfile.read_raw(CASES / name)


def test_flicker_without_a_total_fails():
    with pytest.raises(ValueError):
        rawfile.device_spectra({"onoise.m.xm1.msky130_fd_pr__nfet_01v8.1overf": np.ones(3)})
    with pytest.raises(ValueError):
        rawfile.device_spectra({"onoise.q.xq1.base": np.ones(3)})


def test_gain_table_reads_and_a_ragged_one_fails():
    gain = control.read_gain(CASES / "noise_gain.dat", [1e3, 1e4, 1e5])
    assert gain[2] == pytest.approx(2.0e9 - 2.0e8j)
    with pytest.raises(RuntimeError):
        control.read_gain(CASES / "noise_gain_ragged.dat", [1e3, 1e4, 1e5])
    with pytest.raises(RuntimeError):
        control.read_gain(CASES / "noise_gain.dat", [1e3, 1e4, 2e5])


# kicks

def kicked_edges(kicks, shifts, stop, jitter=0.0, seed=3):
    """Rising edges every PERIOD, each moved by the shifts of the kicks before it."""
    edges = np.arange(0, stop, PERIOD) + 0.3 * PERIOD
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick.time] += shift
    return edges + np.random.default_rng(seed).normal(0, jitter, edges.size)


def test_lasting_shifts_come_back_with_their_signs():
    kicks, stop = isf.schedule(["a", "b"], 3, 2, PERIOD, 30 * PERIOD, 1e-16)
    shifts = [2e-12, -1e-12, 0.5e-12, -3e-12, 4e-12, 0.0]
    edges = kicked_edges(kicks, shifts, stop + 3 * PERIOD, jitter=5e-15)
    period, found, residual = isf.lasting_shifts(edges, kicks, 20 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert np.allclose(found, shifts, atol=2e-14)
    assert residual < 1e-14


def test_a_delay_is_a_negative_sensitivity_and_the_phase_is_read_from_the_edges():
    kicks, stop = isf.schedule(["a"], 4, 2, PERIOD, 30 * PERIOD, 1e-16)
    shifts = [1e-12, -1e-12, 2e-12, -2e-12]
    period, results, _ = isf.analyse(kicked_edges(kicks, shifts, stop + 3 * PERIOD), kicks, 20 * PERIOD)
    assert [r.sensitivity < 0 for r in results] == [True, False, True, False]
    assert results[0].sensitivity == pytest.approx(-2 * np.pi * 1e-12 / (PERIOD * 1e-16), rel=1e-6)
    # each cycle's edge sits 0.3 of a period in, moved by the shifts of the kicks before
    moved = np.concatenate(([0.0], np.cumsum(shifts)[:-1])) / PERIOD
    assert [r.phase for r in results] == pytest.approx(np.array([0.7, 0.95, 0.2, 0.45]) - moved, abs=1e-9)


def test_kicks_too_close_for_a_settled_edge_fail():
    kicks = [isf.Kick("a", 30.2 * PERIOD, 1e-16), isf.Kick("a", 30.9 * PERIOD, 1e-16)]
    edges = kicked_edges(kicks, [1e-12, 1e-12], 40 * PERIOD)
    with pytest.raises(ValueError):
        isf.lasting_shifts(edges, kicks, 20 * PERIOD)
    with pytest.raises(ValueError):
        isf.lasting_shifts(edges, kicks[::-1], 20 * PERIOD)


def test_recovery_time_of_a_slow_node():
    tau = 3 * PERIOD
    kick = isf.Kick("m", 30.5 * PERIOD, 1e-15, tail_edges=3)
    edges = np.arange(60) * PERIOD
    after = edges > kick.time
    edges[after] += 20e-12 * (1 - np.exp(-(edges[after] - kick.time) / tau))
    found = isf.recovery_time(edges[edges > 30 * PERIOD], kick, PERIOD, 20e-12, 31 * PERIOD)
    assert found == pytest.approx(tau, rel=0.02)


# pulse widths and grouping

def test_pulse_widths_are_read_for_each_output():
    t = np.arange(0, 40e-9, 2e-12)

    def pulse(start, width):
        return np.interp(t, [0, start, start + 20e-12, start + width, start + width + 20e-12, 1],
                         [0, 0, 1.8, 1.8, 0, 0])
    data = {"time": t, "v(up)": pulse(25e-9, 200e-12), "v(dn)": pulse(25.01e-9, 260e-12)}
    widths = control.pulse_widths(data, 0.9, after=15e-9)
    assert widths["up"] == pytest.approx(200e-12, abs=1e-13)
    assert widths["dn"] == pytest.approx(260e-12, abs=1e-13)
    data["v(up)"], data["v(dn)"] = data["v(dn)"], data["v(up)"]
    swapped = control.pulse_widths(data, 0.9, after=15e-9)
    assert swapped["up"] == pytest.approx(260e-12, abs=1e-13)
    with pytest.raises(RuntimeError):
        control.pulse_widths(data, 0.9, after=30e-9)


def test_control_devices_fall_into_their_groups():
    one = np.ones(3)
    devices = {
        "xbias.xmm": (one, 0 * one), "xarray.xring2.xmf3": (2 * one, one),
        "xarray.xring1.xmb": (3 * one, one), "xarray.xring1.xmb2": (4 * one, one),
        "xarray.xfollow3.xrf.x0.rbody": (5 * one, 0 * one), "xarray.xring4.xp1s": (6 * one, one),
        "xpump_load": (7 * one, one),
    }
    groups, left_out = group_spectra(devices, CONTROL_GROUPS, skip=[r"^xarray\.xring\d+\.xp1s$"])
    assert groups["bias_gen_ring"][0] == 1 and groups["fine_dac"][0] == 2
    assert groups["vtoi"][0] == 3 and groups["band_bank"][0] == 4 and groups["follower"][0] == 5
    assert groups["other"][0] == 7
    named, _ = group_spectra({"xpump_load": (one, one), "rin": (one, one)}, CONTROL_GROUPS, rest="control_other")
    assert list(named) == ["control_other"]
    silent, _ = group_spectra({"xbias.xmm": (0 * one, 0 * one)}, CONTROL_GROUPS)
    assert silent == {}
    assert list(left_out) == ["xarray.xring4.xp1s"]


def test_array_weights_follow_the_last_stage_drive(tmp_path):
    from benches.noise.cells import CellLibrary
    array = control.ProbedArray(tmp_path, ["pmaster"], CellLibrary(tmp_path))
    assert [r.name for r in array.rings] == ["Xring1", "Xring2", "Xring3", "Xring4"]
    assert array.weights == pytest.approx([1 / 6, 1 / 3, 1 / 3, 1 / 6])
    assert array.ring_nodes[0]["pmaster"] == "xring1_pmaster"
    assert array.top("xring1_pmaster") == "a_xring1_pmaster" and array.top("vc") == "vc"


def test_a_ring_with_nothing_on_its_output_fails(tmp_path):
    path = tmp_path / "idle.spice"
    path.write_text(".subckt idle out vdd vss\nXN1 vdd out vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends idle\n")
    sub = netlist.read_subcircuit(path, "idle")
    ring_line = netlist.Element("Xring1", ["o", "vdd", "0"], "idle")
    with pytest.raises(ValueError):
        control.drive_weights([ring_line], {"idle": sub})


def test_loop_figures_of_a_first_order_loop():
    offset = 10 ** np.linspace(3, 8, 51)
    bandwidth, peaking, margin = loop_figures(offset, 1.7e6 / (1j * offset))
    assert bandwidth == pytest.approx(1.7e6, rel=0.01)
    assert peaking == pytest.approx(0.0, abs=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)
    # a type-II loop with its zero a decade below crossover
    s = 1j * offset / 1e6
    bandwidth, peaking, margin = loop_figures(offset, (1 + 10 * s) / (10 * s ** 2))
    assert margin == pytest.approx(np.degrees(np.arctan(10 * 1.005)), abs=1.0)
    assert peaking > 0
    with pytest.raises(RuntimeError):
        loop_figures(offset, np.full(offset.size, 0.5 + 0j))


def test_kick_sources_carry_each_kick_charge_on_its_own_node():
    kicks = [isf.Kick("n1", 1e-9, 1e-16), isf.Kick("vp1", 2e-9, 3e-16), isf.Kick("n1", 3e-9, 2e-16)]
    lines = isf.sources(kicks, lambda node: "ring_" + node, 16e-12)
    assert [line.split()[2] for line in lines] == ["ring_n1", "ring_vp1"]
    values = [float(v) for v in lines[0].split("PWL(")[1].rstrip(")").split()]
    t, i = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(i, t) == pytest.approx(3e-16, rel=1e-6)
    assert np.all(np.diff(t) > 0)


def test_white_current_for_the_check_has_its_density():
    from benches.noise.isf_check import white_current
    times, values = white_current(PERIOD, 2000, 1e-22, seed=1, quiet_cycles=20)
    step = times[1] - times[0]
    assert np.all(values[times < 20 * PERIOD] == 0)
    loud = values[times >= 20 * PERIOD]
    assert loud.var() == pytest.approx(1e-22 / (2 * step), rel=0.03)
    again = white_current(PERIOD, 2000, 1e-22, seed=1, quiet_cycles=20)[1]
    assert np.array_equal(values, again)


# CPU of each stage

def test_runs_are_put_in_their_stages():
    from benches.noise import run_noise
    assert run_noise.stage_of(["control", "environment"]) == "environment"
    assert run_noise.stage_of(["control", "control_noise"]) == "control_noise"
    assert run_noise.stage_of(["ring", "tune_b5_1.0597_s100"]) == "tuning"
    assert run_noise.stage_of(["ring", "kicks"]) == "kicks"
    assert run_noise.stage_of(["ring", "device_noise"]) == "device_noise"
    assert run_noise.stage_of(["pump", "pump_noise"]) == run_noise.stage_of(["filter", "filter_noise"])


def test_a_run_outside_the_stages_fails():
    from benches.noise import run_noise
    with pytest.raises(ValueError, match="no noise stage"):
        run_noise.stage_of(["elsewhere", "x"])
    with pytest.raises(ValueError):
        run_noise.stage_of([])


def test_kicks_share_out_with_each_node_in_one_transient():
    from types import SimpleNamespace
    from benches.noise.ring import RingBench
    bench = RingBench.__new__(RingBench)
    bench.kicks, bench.slot_cycles, bench.pairs = 24, 2, False
    bench.steps, bench.kick_options, bench.master_steps, bench.master_options = 100, "", 200, "reltol=1e-4 trtol=1"
    seen = []

    def transient(name, period, band, vc_ring, nodes, masters, counts=None, steps=None, options=None):
        seen.append((name, list(nodes), list(masters), period, steps, options))
        return period * (1 + len(seen) * 1e-6), [name], float(len(nodes) + 10 * len(masters))
    bench.kick_transient = transient
    # kicks at another step count are laid out on the period at that count,
    # the master nodes on the operating point's at its own setting
    core = SimpleNamespace(kicked=["out", "n1", "n2", "tap", "n4", "vp1", "vn1"], masters=["pmaster", "nmaster"],
                           period=1e-9)
    period, results, residual = bench.kick_run(core, 5, 1.0, groups=3, period=1.0003e-9)
    assert [nodes for _, nodes, _, _, _, _ in seen] == [["out", "n1"], ["n2", "tap"], ["n4", "vp1", "vn1"], []]
    assert [masters for _, _, masters, _, _, _ in seen] == [[], [], [], ["pmaster", "nmaster"]]
    assert [(p, s, o) for _, _, _, p, s, o in seen] == [(1.0003e-9, 100, "")] * 3 + [(1e-9, 200, "reltol=1e-4 trtol=1")]
    assert results == ["kicks_1", "kicks_2", "kicks_3", "kicks_masters"]
    assert residual == 20.0
    # the period returned is the ring transients', not the master nodes'
    assert abs(period - 1.0003e-9 * (1 + 2e-6)) < 1e-16

    seen.clear()
    core.period = 1.0003e-9
    bench.kick_run(core, 5, 1.0)
    assert [(name, nodes, masters) for name, nodes, masters, _, _, _ in seen] == [
        ("kicks", core.kicked, []), ("kicks_masters", [], core.masters)]

    # nodes with fewer kicks weigh less in the sharing out
    seen.clear()
    bench.kick_run(core, 5, 1.0, groups=2, counts={"out": 8, "n1": 8, "n2": 8}, period=1.0003e-9)
    assert [nodes for _, nodes, _, _, _, _ in seen] == [["out", "n1", "n2", "tap"], ["n4", "vp1", "vn1"], []]

    # no master nodes, no master transient
    seen.clear()
    core.masters = []
    bench.kick_run(core, 5, 1.0, groups=2, period=1.0003e-9)
    assert [name for name, _, _, _, _, _ in seen] == ["kicks_1", "kicks_2"]


def test_split_by_load_cuts_at_equal_load_and_never_beyond_the_groups():
    loads = {"a": 49, "b": 49, "c": 17, "d": 17, "e": 49}
    assert ring.split_by_load(loads, 2) == [["a", "b"], ["c", "d", "e"]]
    assert ring.split_by_load(dict(reversed(loads.items())), 2) == [["e", "d", "c"], ["b", "a"]]
    assert ring.split_by_load(loads, 1) == [list(loads)]
    assert len(ring.split_by_load(loads, 9)) == 5
    with pytest.raises(ValueError):
        ring.split_by_load({}, 2)


def test_schedule_takes_each_node_its_own_count():
    kicks, end = isf.schedule(["a", "b"], {"a": 2, "b": 4}, 2, PERIOD, 10 * PERIOD, 1e-16)
    assert [k.node for k in kicks] == ["a"] * 2 + ["b"] * 4
    phases = [round(k.time / PERIOD, 6) % 1 for k in kicks]
    assert phases == [0.0, 0.5, 0.0, 0.25, 0.5, 0.75]
    # a spare cycle after each node
    assert abs(end - (10 + 2 * 2 + 1 + 4 * 2 + 1) * PERIOD) < 1e-18
    with pytest.raises(KeyError):
        isf.schedule(["a", "c"], {"a": 2}, 2, PERIOD, 0.0, 1e-16)


def noisy_core():
    from types import SimpleNamespace

    class Fet:
        def __init__(self, name, d, s):
            self.name, self.d, self.s = name, d, s

        def terminals(self):
            return {"d": self.d, "g": "x", "s": self.s, "b": "vss"}
    devices = [Fet("XN1", "n1", "vn1"), Fet("XN1s", "vn1", "vss"), Fet("XP1s", "vp1", "vdd"), Fet("XP1", "n1b", "vp1")]
    return SimpleNamespace(kicked=["n1", "vn1", "vp1"], merged={"n1b": "n1"}, devices=devices)


def device_rows(total, flicker, offsets):
    shape = np.ones((4, offsets.size))
    return {"total": total * shape, "flicker": flicker * shape}


def test_quiet_nodes_take_fewer_kicks():
    offsets = ring.offset_grid()
    core = noisy_core()
    found = {"XN1": device_rows(4e-24, 8e-23, offsets), "XN1s": device_rows(4e-24, 8e-23, offsets),
             "XP1s": device_rows(1e-26, 1e-25, offsets), "XP1": device_rows(2e-26, 1e-25, offsets)}
    shares = ring.node_noise(core, found, offsets)
    # n1 takes XN1 and, through the merge, XP1; vn1 takes XN1 and XN1s
    assert shares["vn1"] == (1.0, 1.0)
    assert abs(shares["n1"][0] - (4e-24 + 2e-26) / 8e-24) < 1e-9
    assert abs(shares["vp1"][0] - 3e-26 / 8e-24) < 1e-9
    assert ring.kick_counts(shares, 24) == {"n1": 24, "vn1": 24, "vp1": 8}
    # both orders, and one share above the line keeps every kick
    assert ring.kick_counts(dict(reversed(shares.items())), 24) == {"vp1": 8, "vn1": 24, "n1": 24}
    assert ring.kick_counts({"a": (0.01, 0.03), "b": (0.03, 0.01), "c": (1.0, 1.0)}, 24) == {"a": 24, "b": 24, "c": 24}


def test_missing_or_garbled_device_noise_fails():
    offsets = ring.offset_grid()
    core = noisy_core()
    found = {name: device_rows(4e-24, 8e-23, offsets) for name in ("XN1", "XN1s", "XP1s")}
    with pytest.raises(KeyError):
        ring.node_noise(core, found, offsets)
    found["XP1"] = device_rows(np.nan, 8e-23, offsets)
    with pytest.raises(ValueError):
        ring.node_noise(core, found, offsets)
    zero = {name: device_rows(0.0, 0.0, offsets) for name in ("XN1", "XN1s", "XP1s", "XP1")}
    with pytest.raises(ValueError):
        ring.node_noise(core, zero, offsets)


def test_split_kick_runs_count_as_kicks():
    from benches.noise import run_noise
    assert run_noise.stage_of(["ring", "kicks_3"]) == "kicks"
    assert run_noise.stage_of(["ring", "kickstart"]) == "tuning"


def mirrored_cell(tmp_path, wire_b="2f"):
    text = f"""
.subckt half a b vdd vss
XP1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XN1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPa out n1 vpa vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
XPas vpa pm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5
XPb out_b n1 vpb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
XPbs vpb pm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5
Rstrap out out_b 1
Cwa vpa vss 2f
Cwb vss vpb {wire_b}
.ends half
"""
    path = tmp_path / "half.spice"
    path.write_text(text)
    return netlist.read_subcircuit(path, "half")


def test_the_two_halves_of_a_stage_mirror_each_other(tmp_path):
    sub = mirrored_cell(tmp_path)
    merged = ring.merged_nodes(sub, ["out", "out_b", "vpa", "vpb", "n1"])
    assert merged["out_b"] == "out"
    mirrors = ring.mirrored_nodes(sub, merged)
    assert mirrors["vpb"] == "vpa" and mirrors["vpa"] == "vpa"
    assert mirrors["out"] == "out" and mirrors["n1"] == "n1"


def test_halves_with_unequal_wire_loads_are_kicked_apart(tmp_path):
    sub = mirrored_cell(tmp_path, wire_b="3f")
    merged = ring.merged_nodes(sub, ["out", "out_b", "vpa", "vpb", "n1"])
    mirrors = ring.mirrored_nodes(sub, merged)
    assert mirrors["vpb"] == "vpb"


# ISF on a moved phase grid

def test_isf_figures_of_a_sine_on_an_offset():
    from benches.noise.isf_grid import isf_figures
    phase = np.arange(48) / 48
    mean, rms = isf_figures(phase, 2.0 + 3.0 * np.sin(2 * np.pi * phase))
    assert mean == pytest.approx(2.0, rel=1e-3)
    assert rms == pytest.approx(np.sqrt(4.0 + 4.5), rel=2e-3)
    mean, rms = isf_figures(phase, -2.0 + 3.0 * np.sin(2 * np.pi * phase))
    assert mean == pytest.approx(-2.0, rel=1e-3)


def test_a_narrow_peak_reads_by_where_the_samples_fall():
    from benches.noise.isf_grid import isf_figures, merged
    peak = lambda x: np.maximum(0.0, 1 - np.abs(x - 0.5) / 0.04)  # noqa: E731
    even = np.arange(12) / 12
    odd = even + 0.5 / 12
    _, on_peak = isf_figures(even, peak(even))
    _, beside = isf_figures(odd, peak(odd))
    _, both = isf_figures(*merged((even, peak(even)), (odd, peak(odd))))
    exact = np.sqrt(2 * 0.04 / 3)
    assert on_peak > exact > beside
    assert abs(both / exact - 1) < abs(beside / exact - 1)


def test_grids_compare_in_both_orders_against_the_reference_rms():
    from benches.noise.isf_grid import compare
    phase = np.arange(24) / 24
    wave = np.sin(2 * np.pi * phase)
    reference = {"a": (phase, wave), "b": (phase, 0.5 + wave)}
    other = {"a": (phase, 1.1 * wave), "b": (phase, 0.6 + wave)}
    rows = compare(reference, other)
    assert rows["a"]["rms_pct"] == pytest.approx(10.0, rel=1e-6)
    assert rows["a"]["mean_pct"] == pytest.approx(0.0, abs=1e-9)
    assert rows["b"]["mean_pct"] == pytest.approx(100 * 0.1 / np.sqrt(0.25 + 0.5), rel=1e-2)
    back = compare(other, reference)
    assert back["a"]["rms_pct"] == pytest.approx(100 * (1 / 1.1 - 1), rel=1e-6)
    assert back["b"]["mean_pct"] < 0


def test_a_missing_node_zero_reference_or_repeated_phase_fails():
    from benches.noise.isf_grid import compare, isf_figures
    phase = np.arange(8) / 8
    with pytest.raises(ValueError):
        compare({"a": (phase, np.sin(2 * np.pi * phase)), "b": (phase, phase)}, {"a": (phase, phase)})
    with pytest.raises(ValueError):
        compare({"a": (phase, np.zeros(8))}, {"a": (phase, phase)})
    with pytest.raises(ValueError):
        isf_figures([0.1, 0.1, 0.5], [1.0, 2.0, 3.0])


def test_fewer_kicks_take_every_other_sample_from_each_start():
    from benches.noise.isf_grid import subsets
    phase = np.arange(6) / 6
    grid = {"a": (phase, 10 * phase)}
    first, second = subsets(grid, 2)
    assert first["a"][0] == pytest.approx([0, 2 / 6, 4 / 6])
    assert second["a"][1] == pytest.approx(10 * np.array([1, 3, 5]) / 6)


# kick settings and their cost

RUSAGE_LOG = """No. of Data Rows : 76257
Transient iterations = 190448

Transient timepoints = 76257

Accepted timepoints = 76257

Rejected timepoints = 312

Transient analysis time = 181.2
"""


def test_step_counts_read_from_the_rusage_lines():
    found = ring.step_counts(RUSAGE_LOG)
    assert found == {"traniter": 190448, "tranpoints": 76257, "accept": 76257, "rejected": 312}
    swapped = RUSAGE_LOG.replace("= 76257\n\nAccepted timepoints = 76257", "= 80000\n\nAccepted timepoints = 76257")
    assert ring.step_counts(swapped)["tranpoints"] == 80000 and ring.step_counts(swapped)["accept"] == 76257


def test_step_counts_fail_on_a_missing_garbled_or_repeated_line():
    with pytest.raises(ValueError, match="rejected"):
        ring.step_counts(RUSAGE_LOG.replace("Rejected timepoints = 312", ""))
    with pytest.raises(ValueError, match="reads"):
        ring.step_counts(RUSAGE_LOG.replace("= 312", "= 3l2"))
    with pytest.raises(ValueError, match="2 lines"):
        ring.step_counts(RUSAGE_LOG + "Transient iterations = 5\n")
    with pytest.raises(ValueError):
        ring.step_counts("")


def test_kick_deck_carries_its_steps_options_and_step_counts(tmp_path, monkeypatch):
    bench = ring.RingBench.__new__(ring.RingBench)
    bench.steps, bench.kicks, bench.slot_cycles, bench.kick_charge = 100, 2, 2, 1e-16
    bench.master_kicks, bench.master_slot_cycles, bench.master_charge = 2, 14, 2e-15
    bench.lead_cycles, bench.vdd, bench.kick_options, bench.alternate = 30, 1.8, "reltol=3e-4 trtol=1", False
    bench.pairs, bench.master_alternate = False, True
    bench.top = lambda node: "ring_" + node
    seen = {}

    def deck(title, band, vc_ring, body, control, fine=None, options=None):
        seen.update(control=control, options=options)
        return ""

    def run(name, text):
        (tmp_path / name).mkdir()
        (tmp_path / name / "kicks.dat").write_text("time v(out)\n0 0\n")
        return tmp_path / name, ""
    bench.deck, bench.run = deck, run
    monkeypatch.setattr(ring.isf, "analyse", lambda rising, kicks, skip_before: (PERIOD, kicks, 0.0))
    monkeypatch.setattr(ring.edges, "read_wrdata", lambda path: {"time": np.zeros(2), "v(out)": np.zeros(2)})
    monkeypatch.setattr(ring.edges, "crossings", lambda t, v, level: np.zeros(0))
    _, kicks, _ = bench.kick_transient("kicks_1", PERIOD, 4, 1.0, ["n1"], ["pmaster"])
    tran = seen["control"].splitlines()[0].split()
    assert float(tran[1]) == pytest.approx(PERIOD / 100, rel=1e-3)
    assert float(tran[4]) == pytest.approx(PERIOD / 100, rel=1e-3)
    assert seen["options"] == "reltol=3e-4 trtol=1"
    assert seen["control"].splitlines()[-1] == "rusage traniter tranpoints accept rejected"
    assert [k.charge for k in kicks] == [1e-16, 1e-16, 2e-15, -2e-15]

    # the master nodes' transient at its own steps and tolerances
    _, kicks, _ = bench.kick_transient("kicks_masters", PERIOD, 4, 1.0, [], ["pmaster"], steps=200,
                                       options="reltol=1e-4 trtol=1")
    tran = seen["control"].splitlines()[0].split()
    assert float(tran[1]) == pytest.approx(PERIOD / 200, rel=1e-3)
    assert seen["options"] == "reltol=1e-4 trtol=1"
    assert [k.node for k in kicks] == ["pmaster", "pmaster"]
    assert kicks[0].time == pytest.approx(30 * PERIOD)


def test_master_figures_average_each_node_and_need_a_recovery_time():
    from benches.noise.isf_grid import master_figures
    results = [isf.KickResult("pmaster", 0.1, 1e-12, -4e13, 3.6e-9), isf.KickResult("nmaster", 0.2, 1e-12, 3e13, 2e-9),
               isf.KickResult("pmaster", 0.6, 1e-12, -4.4e13, 3.6e-9), isf.KickResult("n1", 0.3, 1e-13, 1e12)]
    found = master_figures(results, ["pmaster", "nmaster"])
    assert found["pmaster"]["rad_per_s_per_a"] == pytest.approx(-4.2e13)
    assert found["pmaster"]["pole_hz"] == pytest.approx(1 / (2 * np.pi * 3.6e-9))
    assert found["nmaster"]["pole_hz"] == pytest.approx(1 / (2 * np.pi * 2e-9))
    assert master_figures(results[::-1], ["nmaster", "pmaster"]) == found
    with pytest.raises(RuntimeError, match="n1"):
        master_figures(results, ["n1"])
    with pytest.raises(RuntimeError):
        master_figures(results, ["vp1"])


def test_master_scale_moves_only_the_sources_outside_the_rings():
    from types import SimpleNamespace
    from benches.noise.isf_grid import RingJitter
    from model import noise
    offsets = np.logspace(3, 8, 51)
    flat = np.full(offsets.size, 1e-20)
    sources = {"ring_thermal": ("phase", flat), "ring_flicker": ("phase", flat),
               "mirrors": ("phase", 1e-6 / offsets ** 2), "pump": ("vc", np.full(offsets.size, 1e-16))}
    jitter = RingJitter.__new__(RingJitter)
    jitter.spectra = noise.NoiseSpectra("typical", offsets, 600e6, sources, 2 * np.pi * 4e8 / (1j * offsets),
                                        {"ring_noise_share": 0.278})
    jitter.gain = 1e7 / (1j * offsets)
    jitter.core = SimpleNamespace(merged={"a": "a"})
    phase = np.arange(8) / 8
    jitter.devices = {"m1": {"drain": "a", "source": "vss", "phase": phase,
                             "total": np.full((8, offsets.size), 1e-22),
                             "flicker": np.full((8, offsets.size), 1e-23)}}
    isf_by_node = {"a": (phase, 1e12 * (0.3 + np.sin(2 * np.pi * phase)))}
    base = jitter(isf_by_node)
    rings = base["ring_thermal"] ** 2 + base["ring_flicker"] ** 2
    for scale in (1.1, 0.9):
        found = jitter(isf_by_node, scale)
        assert found["ring_thermal"] == base["ring_thermal"] and found["ring_flicker"] == base["ring_flicker"]
        assert found["total"] ** 2 - rings == pytest.approx(scale ** 2 * (base["total"] ** 2 - rings), rel=1e-9)
    assert jitter(isf_by_node, 1.1)["total"] > base["total"] > jitter(isf_by_node, 0.9)["total"]


def test_kick_period_reads_the_last_cycles_at_the_kick_setting(tmp_path):
    bench = ring.RingBench.__new__(ring.RingBench)
    bench.steps, bench.vdd, bench.kick_options = 100, 1.8, "reltol=3e-4 trtol=1"
    seen = {}

    def deck(title, band, vc_ring, body, control, fine=None, options=None):
        seen.update(control=control, options=options)
        return ""

    def run_with(period, cycles):
        def run(name, text):
            folder = tmp_path / f"{name}_{cycles}_{period:.3e}"
            folder.mkdir()
            time = np.arange(cycles * 100) * period / 100
            # a square wave whose period settles from 1 % long to PERIOD
            wave = np.where(((time / period) * (1 + 0.01 * np.exp(-time / (5 * period)))) % 1 < 0.5, 1.8, 0.0)
            lines = ["time v(out)"] + [f"{t:.9e} {v}" for t, v in zip(time, wave)]
            (folder / "period.dat").write_text("\n".join(lines) + "\n")
            return folder, ""
        return run
    bench.deck = deck
    bench.run = run_with(1.665e-9, 45)
    assert bench.kick_period(4, 1.0, 1.6655e-9) == pytest.approx(1.665e-9, rel=1e-4)
    assert seen["options"] == "reltol=3e-4 trtol=1"
    assert float(seen["control"].split()[1]) == pytest.approx(1.6655e-11, rel=1e-3)
    bench.run = run_with(1.2e-9, 45)
    assert bench.kick_period(4, 1.0, 1.6655e-9) == pytest.approx(1.2e-9, rel=1e-4)
    bench.run = run_with(1.665e-9, 20)
    with pytest.raises(RuntimeError, match="rising edges"):
        bench.kick_period(4, 1.0, 1.6655e-9)


def test_worst_node_takes_the_largest_move_either_way_among_the_nodes_asked():
    from benches.noise.isf_grid import worst_node
    rows = {"a": {"rms_pct": 3.0}, "b": {"rms_pct": -7.5}, "c": {"rms_pct": 12.0}}
    assert worst_node(rows, ["a", "b"]) == ("b", -7.5)
    assert worst_node(rows, ["b", "a"]) == ("b", -7.5)
    assert worst_node(rows, ["a", "b", "c"]) == ("c", 12.0)
    with pytest.raises(ValueError):
        worst_node(rows, [])
    with pytest.raises(KeyError):
        worst_node(rows, ["d"])


def test_alternate_kicks_change_sign_within_each_node_and_keep_their_times():
    plain, end = isf.schedule(["a", "b"], {"a": 3, "b": 2}, 2, PERIOD, 10 * PERIOD, 1e-15)
    alternate, other_end = isf.schedule(["a", "b"], {"a": 3, "b": 2}, 2, PERIOD, 10 * PERIOD, 1e-15, alternate=True)
    assert end == other_end and [k.time for k in plain] == [k.time for k in alternate]
    assert [k.charge for k in plain] == [1e-15] * 5
    assert [k.charge for k in alternate] == [1e-15, -1e-15, 1e-15, 1e-15, -1e-15]
    # a negative kick reads the same sensitivity from an opposite shift
    kicks = [isf.Kick("a", 30.3 * PERIOD, 1e-15), isf.Kick("a", 32.3 * PERIOD, -1e-15)]
    edges = kicked_edges(kicks, [-2e-12, 2e-12], 40 * PERIOD)
    _, results, _ = isf.analyse(edges, kicks, 20 * PERIOD)
    assert results[0].sensitivity == pytest.approx(results[1].sensitivity, rel=1e-6)
    assert results[0].sensitivity > 0


def test_pairs_kick_each_phase_both_ways_and_average_out_what_does_not_turn():
    kicks, end = isf.schedule(["a"], 3, 2, PERIOD, 10 * PERIOD, 1e-16, pairs=True)
    assert [k.charge for k in kicks] == [1e-16, -1e-16] * 3
    assert [round(k.time / PERIOD % 1, 6) for k in kicks] == pytest.approx([0, 0, 1 / 3, 1 / 3, 2 / 3, 2 / 3])
    assert end == pytest.approx(10 * PERIOD + 13 * PERIOD)
    # each kick leaves h q T / 2 pi and a further 20 fs whatever its sign
    h = np.array([4e13, -1e13, 2e13])
    shifts = [-(h[k // 2] * kick.charge * PERIOD) / (2 * np.pi) + 20e-15 for k, kick in enumerate(kicks)]
    _, results, _ = isf.analyse(kicked_edges(kicks, shifts, end + 3 * PERIOD), kicks, 5 * PERIOD)
    rows = isf.paired(results)
    assert [row[2] for row in rows] == pytest.approx(h, rel=1e-6)
    odd = -2 * np.pi * 20e-15 / (PERIOD * 1e-16)
    assert [row[3] for row in rows] == pytest.approx([odd] * 3, rel=1e-6)
    assert isf.paired(results[::-1])[0][2] == pytest.approx(h[2], rel=1e-6)
    with pytest.raises(ValueError, match="pairs"):
        isf.paired(results[:5])
    with pytest.raises(ValueError, match="apart"):
        isf.paired([results[0], results[2]])


def test_a_paired_kick_on_an_edge_fails_loudly():
    h = np.array([3e13, -1e13, 2e13])
    # the ring runs 0.2 % slower than the period the kicks are laid out on
    slow = PERIOD * 1.002

    def run(start):
        kicks, end = isf.schedule(["a"], 3, 2, PERIOD, start, 1e-16, pairs=True)
        edges = np.arange(0, end + 3 * PERIOD, slow) + 0.3 * PERIOD
        for k, kick in enumerate(kicks):
            edges[edges > kick.time] -= h[k // 2] * kick.charge * slow / (2 * np.pi)
        return isf.analyse(edges, kicks, 5 * PERIOD)[1]

    # an edge 0.0005 of a cycle before the first kick drifts past its partner two cycles on
    edge = 0.3 * PERIOD + 10 * slow
    with pytest.raises(ValueError, match=r"kick 1 \(a, .*edge of the output"):
        run(edge + 0.0005 * PERIOD)
    # a sixth of a cycle on, the same pairs read h
    assert [row[2] for row in isf.paired(run(edge + PERIOD / 6))] == pytest.approx(h, rel=1e-3)
