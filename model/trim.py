"""Pump trim rule of the logic, read from the table that the RTL reads."""
from pathlib import Path

TABLE_PATH = Path(__file__).resolve().parents[1] / "rtl" / "trim_table.mem"
CODES = 8
GAIN_CYCLES = 512
TAP_SPAN = 0.16  # tap_hi less tap_lo, as a share of vdd


def load_table(path=TABLE_PATH):
    """Thresholds on delta for trim codes 0 to 7: falling, the last one zero."""
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("//")[0].strip()
        if not text:
            continue
        try:
            values.append(int(text, 16))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a hex threshold: {line!r}") from None
    if len(values) != CODES:
        raise ValueError(f"{path}: {len(values)} thresholds, expected {CODES}")
    if values[-1] != 0 or any(a <= b for a, b in zip(values, values[1:])):
        raise ValueError(f"{path}: thresholds must fall strictly to a last entry of zero: {values}")
    if values[0] >= 1 << 11:
        raise ValueError(f"{path}: threshold {values[0]} does not fit the logic's 11-bit delta")
    return values


def trim_code(delta, table=None):
    """The trim code that the logic sets for a gain count delta (count_hi - count_lo)."""
    table = load_table() if table is None else table
    delta = max(int(delta), 0)
    for code, threshold in enumerate(table):
        if delta >= threshold:
            return code
    return CODES - 1


def delta_of_gain(params, kvco_hz_per_v, ratio):
    """Gain count that an oscillator gain (ring Hz per V) gives at a divide ratio."""
    return kvco_hz_per_v * TAP_SPAN * params.vdd / ratio * GAIN_CYCLES / params.f_ref


def feedback_gain_of_delta(params, delta):
    """Feedback gain Kvco/N (Hz per V) that a gain count stands for."""
    return delta * params.f_ref / (GAIN_CYCLES * TAP_SPAN * params.vdd)
