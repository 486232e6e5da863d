"""Reference, ratio, time step and pins shared by the loop bench and its settling run."""
import math
import re
from pathlib import Path

F_REF = 50e6
RATIO = 12
F_TARGET = F_REF * RATIO
TAP_LO, TAP_MID, TAP_HI = 0.56, 0.64, 0.72

# Every run here rests on small frequency changes, so the time step is held
# to a hundredth of a ring cycle. At 50 and 47 steps the array's local gain
# read 345 and 428 MHz/V at typical, against 411 to 421 from 100 to 200.
STEPS_PER_CYCLE = 100

# Every transient deck of the loop and the array fails the operating point's
# direct Newton within its 100 iterations and finds it by dynamic gmin
# stepping. Skipping the direct attempt gave the same operating point, bit
# for bit, in each deck tried, and saves up to 2 s of CPU a run.
TRAN_OPTIONS = ".options method=trap klu noopiter"

PHASE_ERROR_NS = 1.0
LOCK_WINDOW_CYCLES = 20
SETTLE_WITHIN_PS = 10.0
BEHAVIOURAL_CYCLES = 160


def subckt_ports(path, name):
    """Ports of subcircuit NAME in a SPICE file, continuation lines joined."""
    return subckt_ports_in_text(Path(path).read_text(), name, source=path)


def subckt_ports_in_text(text, name, source="the netlist"):
    """Ports of subcircuit NAME in netlist TEXT, continuation lines joined."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise ValueError(f"{source}: no subcircuit {name}")


def trim_pins(ports):
    pins = sorted((port for port in ports if re.fullmatch(r"trim\d", port)), key=lambda p: int(p[4:]))
    if [int(pin[4:]) for pin in pins] != list(range(len(pins))) or len(pins) not in (2, 3):
        raise ValueError(f"trim pins {pins} are neither trim0 to trim1 nor trim0 to trim2")
    return pins


def pump_share(code, bits):
    """Pump current as a share of 16 uA: (7 + k)/16 for three bits, (3 + k)/4 for the older two."""
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"trim code {code} does not fit {bits} bits")
    return (7 + code) / 16 if bits == 3 else (3 + code) / 4


def pin_code(code, bits):
    """The code to drive on BITS trim pins for the rule's three-bit CODE.

    With two pins (the pump before its three-bit trim) the code of the nearest
    current ratio is taken. That case goes once the three-bit pump lands.
    """
    if bits == 3:
        return code
    wanted = pump_share(code, 3)
    return min(range(4), key=lambda k: abs(math.log(pump_share(k, 2) / wanted)))


def trim_levels(code, pins, vdd):
    return {pin: vdd * ((code >> k) & 1) for k, pin in enumerate(pins)}


def sources(levels):
    return "\n".join(f"V{name} {name} 0 {value}" for name, value in levels.items())
