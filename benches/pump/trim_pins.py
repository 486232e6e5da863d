"""Trim code of charge_pump as levels on its pins trim0, trim1 and trim2."""

CODES = range(8)
PINS = ("trim0", "trim1", "trim2")


def trim_bits(code):
    """Bits (trim0, trim1, trim2) of a trim code from 0 to 7."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to 7")
    return tuple((code >> bit) & 1 for bit in range(3))


def units(code):
    """1 uA units that the code turns on at the nominal 16 uA, out of 16."""
    trim_bits(code)
    return 7 + code


def sources(code, prefix="VT", suffix=""):
    """Voltage sources that set the trim pins, at vdd for a one."""
    return "\n".join(f"{prefix}{bit}{suffix} {pin}{suffix} 0 {{{level}*vdd}}"
                     for bit, (pin, level) in enumerate(zip(PINS, trim_bits(code))))
