"""Turn-off tail charge of the up and down sources, each switched alone."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import trim_pins  # noqa: E402

PERIOD = 20e-9
EDGE = 50e-12
SET_EDGE = 5e-9
HOLD_DELAY = 1e-9
TAIL_WINDOW = 3e-9
PRESET = 0.64

DECK = """pump tail, {side} source alone, trim {code}
.include {header}
{cells}
.options method=trap
.option seed=1

VDD vdd 0 {{vdd}}
{trim_sources}

* ideal 16 uA standing in for bias_gen's ib_pump mirror
IB vdd ib 16u

* The active input sets its flip-flop and hold clears it one nanosecond
* later through the normal reset path. The other input stays low.
VSET setsrc 0 pulse({{vdd}} 0 {set_edge} {edge} {edge} {half} {period})
VIDLE idlesrc 0 {{vdd}}
VHOLD holdsrc 0 pulse({{vdd}} 0 {hold_edge} {edge} {edge} {hold_width} {period})
RSET setsrc setin 1k
RIDLE idlesrc idlein 1k
RHOLD holdsrc holdin 1k
XSETN {set_net} setin 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSETP {set_net} setin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XIDLEN {idle_net} idlein 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIDLEP {idle_net} idlein vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XHOLDN hold holdin 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHOLDP hold holdin vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

XPFD ref fb hold up upb dn dnb vdd 0 pfd
XCP up upb dn dnb vc ib trim0 trim1 trim2 vdd 0 charge_pump
VAM vc vcf 0
XLF vcf 0 loop_filter
.ic v(vc)={{{preset}*vdd}} v(vcf)={{{preset}*vdd}} v(xlf.nz)={{{preset}*vdd}}

.control
tran {step} {stop} 0 {step}
meas tran ton when v({gate})={half_vdd} td={start} {onset}=1
meas tran toff when v({gate})={half_vdd} td={start} {direction}=1
meas tran ion avg i(vam) from={{ton+400p}} to={{toff-250p}}
meas tran qtail integ i(vam) from=toff to={{toff+{window}}}
meas tran qpulse integ i(vam) from={start} to=toff
.endc
.end
"""


def deck(corner, side, workdir, code=3):
    settings = spice.corner_settings(corner)
    header = spice.header_for(corner, workdir)
    cells = "\n".join(f".include {path}" for path in spice.cell_files(["pfd", "charge_pump", "loop_filter"]))
    set_net, idle_net = ("ref", "fb") if side == "up" else ("fb", "ref")
    gate, onset, direction = ("upb", "fall", "rise") if side == "up" else ("dn", "rise", "fall")
    start = SET_EDGE + PERIOD - 1e-9
    return DECK.format(
        side=side, code=code, trim_sources=trim_pins.sources(code), header=header, cells=cells,
        set_net=set_net, idle_net=idle_net,
        period=PERIOD, half=PERIOD / 2 - EDGE, edge=EDGE, set_edge=SET_EDGE,
        hold_edge=SET_EDGE + HOLD_DELAY, hold_width=2e-9, preset=PRESET, step=2e-12,
        stop=SET_EDGE + PERIOD + HOLD_DELAY + TAIL_WINDOW + 1e-9, gate=gate, onset=onset, direction=direction,
        half_vdd=settings["vdd"] / 2, window=TAIL_WINDOW, start=start)


def parse(log):
    """Measured values from an ngspice log, by name; a missing one is an error."""
    values = {}
    for name in ("ton", "toff", "ion", "qtail", "qpulse"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise ValueError(f"no {name} in the ngspice log")
        values[name] = float(match.group(1))
    return values


def edge_charge(values):
    """Charge of one pulse beyond its flat current times its switch-gate width."""
    width = values["toff"] - values["ton"]
    if width <= 0:
        raise ValueError(f"switch gate width {width} is not positive")
    return values["qpulse"] + values["qtail"] - values["ion"] * width


def mismatch(up, down):
    """Up minus down magnitude, for a positive up and a negative down charge."""
    if up < 0 or down > 0:
        raise ValueError(f"signs wrong: up {up}, down {down}")
    return up + down


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--trim", type=int, default=3, choices=trim_pins.CODES)
    parser.add_argument("--out", default="build/pump")
    args = parser.parse_args()
    result = {}
    for side in ("up", "down"):
        workdir = Path(args.out) / "tail" / f"{args.corner}_t{args.trim}_{side}"
        workdir.mkdir(parents=True, exist_ok=True)
        result[side] = parse(spice.run(deck(args.corner, side, workdir, args.trim), workdir))
    print(f"pump.corner {args.corner}")
    print(f"pump.trim {args.trim}")
    for side in ("up", "down"):
        values = result[side]
        print(f"pump.{side}_current_ua {values['ion'] * 1e6:.3f}")
        print(f"pump.{side}_gate_width_ps {(values['toff'] - values['ton']) * 1e12:.1f}")
        print(f"pump.{side}_turn_off_fc {values['qtail'] * 1e15:.3f}")
        print(f"pump.{side}_edge_fc {edge_charge(values) * 1e15:.3f}")
    print(f"pump.turn_off_mismatch_fc {mismatch(result['up']['qtail'], result['down']['qtail']) * 1e15:.3f}")
    # the edge charges are small and of either sign, so they are compared as signed values
    difference = edge_charge(result["up"]) + edge_charge(result["down"])
    print(f"pump.edge_mismatch_fc {difference * 1e15:.3f}")


if __name__ == "__main__":
    main()
