"""Half of the in-phase array, for tuning runs at about half of the whole array's CPU time."""
import numpy as np

import edges

# Started in phase with no mismatch, the array is symmetric about the middle
# of line 23, where no current flows. An end ring and an inner ring, the whole
# line between them and half of line 23 open at its far end run as the whole
# array does. The bias outputs of rings 3 and 4 go into diodes.
BIAS_OUTPUTS = (["ib_pump"] + [f"ib_ring{k}" for k in range(1, 5)] + [f"ib_foll{k}" for k in range(1, 5)]
                + ["ib_comp"])
TAKEN = {"ib_ring1", "ib_ring2", "ib_foll1", "ib_foll2", "ib_comp"}
RING_START = (("n1", 0), ("n2", 1), ("n4", 1))
SAVED = ["v(clk_out1)", "v(clk_out2)", "v(vc_ring2)"]


def body(vdd, vc, levels, supply=None):
    """Netlist of rings 1 and 2 with their followers, lines, buffers, taps and bias, at a fixed vc.

    LEVELS gives the voltage of each band, fine and segment pin, in port order.
    """
    supply = vdd if supply is None else supply
    codes = " ".join(levels)
    loads = [f"Xload_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
             for net in BIAS_OUTPUTS if net not in TAKEN]
    start = []
    for ring in (1, 2):
        start += [f"v(xring{ring}.{node})={supply * level}" for node, level in RING_START]
        start += [f"v(tap{ring})=0", f"v(out{ring})={supply}"]
    lines = [
        f"Vsupply vdd 0 {vdd}",
        f"Vsupply_ring vdd_ring 0 {supply}",
        f"Vvc vc 0 {vc:.6f}",
        *(f"V{name} {name} 0 {value}" for name, value in levels.items()),
        "Xbias " + " ".join(BIAS_OUTPUTS) + " vdd 0 bias_gen",
        "Cw_ib_pump ib_pump 0 1p",
        *loads,
        "Xwindow vc ib_comp win0 win1 win2 win3 win4 tap_lo tap_mid tap_hi vdd 0 window_comparator",
    ]
    for ring, cell in ((1, "ring_end"), (2, "ring_inner")):
        lines += [
            f"Xfollow{ring} vc vc_ring{ring} ib_foll{ring} vdd 0 vc_follower",
            f"Cw_vc_ring{ring} vc_ring{ring} 0 10f",
            f"Xring{ring} vc_ring{ring} tap_mid ib_ring{ring} {codes} out{ring} tap{ring} vdd_ring 0 {cell}",
            f"Xbuffer{ring} out{ring} clk_out{ring} vdd_ring 0 clock_buffer",
            f"Cload{ring} clk_out{ring} 0 100f",
            f"Xtap{ring} tap{ring} tap_out{ring} vdd_ring 0 divider_tap",
        ]
    lines += [
        "Xline12 out1 out2 0 met3_line",
        "Xhalf23 out2 middle23 0 met3_line length=500",
        "Cw_tap_out1 tap_out1 0 2f",
        "Xdiv2 tap_out2 div2_out vdd 0 div2_tspc",
        "Cw_div2_out div2_out 0 10f",
        ".ic " + " ".join(start),
    ]
    return "\n".join(lines)


def point(data, vdd, cycles):
    """Frequency, ring 2's mean vc_ring, time points a cycle and drift over the last CYCLES cycles.

    The frequency is the mean of clk_out1 and clk_out2, which must agree within
    0.1 %. The drift is the frequency of the second half of those cycles over
    that of the first half, less one.
    """
    t = data["time"]
    rising = edges.crossings(t, data["v(clk_out2)"], vdd / 2)
    cycles = min(cycles, rising.size - 3)
    if cycles < 4:
        raise RuntimeError(f"only {rising.size} rising edges of clk_out2")
    freqs = [edges.mean_frequency(t, data[f"v(clk_out{k})"], vdd / 2, cycles) for k in (1, 2)]
    if max(freqs) / min(freqs) - 1 > 1e-3:
        raise RuntimeError(f"rings not in step, {freqs}")
    start, stop = rising[-1 - cycles], rising[-1]
    half_way = rising[-1 - cycles // 2]
    inside = (t >= start) & (t <= stop)
    drift = (cycles // 2 / (stop - half_way)) / ((cycles - cycles // 2) / (half_way - start)) - 1
    return {"frequency": float(np.mean(freqs)),
            "vc_ring": float(np.mean(data["v(vc_ring2)"][inside])),
            "points_per_cycle": float(np.count_nonzero(inside) / cycles),
            "drift": float(drift)}
