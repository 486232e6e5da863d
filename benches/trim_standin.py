"""Stand-in for the logic's pump trim rule until model/trim.py and rtl/trim_table.mem land.

Same interface as model/trim.py: load_table() and trim_code(delta). The
thresholds aim at 250 MHz/V times the pump current in units of 16 uA over the
inner window, which gives about 2 MHz of bandwidth at every corner with the
pump's slope near zero offset.
"""
import math

COUNT_CYCLES = 512
TAP_SPAN = 0.72 - 0.56
RATIO = 12
F_REF = 50e6
TARGET_MHZ_PER_V = 250.0
CODES = 8


def share(code):
    """Pump current of a three-bit code as a share of 16 uA."""
    return (7 + code) / 16


def load_table():
    """Lowest delta of each code from 1 to 7 down to code 0, ascending: a higher delta takes a lower code."""
    # delta at nominal supply for a current share s: 512 * 250 MHz/V * 0.16 * 1.8 / (s * 12 * 50 MHz)
    scale = COUNT_CYCLES * TARGET_MHZ_PER_V * 1e6 * TAP_SPAN * 1.8 / (RATIO * F_REF)
    return [math.ceil(scale / math.sqrt(share(k) * share(k + 1))) for k in reversed(range(CODES - 1))]


def trim_code(delta, table=None):
    table = load_table() if table is None else table
    if delta <= 0:
        raise ValueError(f"delta {delta} is not positive: the counts do not rise from tap_lo to tap_hi")
    return CODES - 1 - sum(delta >= threshold for threshold in table)
