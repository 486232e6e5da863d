"""ngspice ASCII raw files (set filetype=ascii, write FILE)."""
from pathlib import Path

import numpy as np


def read_raw(path):
    """Vectors of the one real plot in an ASCII raw file, by name, in file order."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0

    # header up to the variable list
    while index < len(lines) and not lines[index].startswith("Variables:"):
        if ":" in lines[index]:
            key, value = lines[index].split(":", 1)
            header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise ValueError(f"{path}: no variable list")
    if "complex" in header.get("Flags", ""):
        raise ValueError(f"{path}: complex data is not read here")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header") from None

    # names
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    if len(names) != count or len(set(names)) != count:
        raise ValueError(f"{path}: {len(names)} distinct names, header says {count}")
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise ValueError(f"{path}: no values after the variable list")

    # values, one number a line after the point index
    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return {name: table[:, column + 1].copy() for column, name in enumerate(names)}


def device_spectra(vectors):
    """Total and flicker output noise of each noisy element in a noise1 plot written with sqrnoise.

    Returns {path: (total, flicker)}. A FET's path is its instance path
    (xring.xp1 for onoise.m.xring.xp1.msky130_fd_pr__pfet_01v8), a resistor's is
    its own (xr.x0.rbody for onoise_r.xr.x0.rbody, rin for onoise_rin).
    """
    totals, flickers = {}, {}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        rest = name[len("onoise") + 1:]
        if rest.startswith("m."):
            parts = rest[2:].split(".")
            model_at = next((i for i, part in enumerate(parts) if part.startswith("msky130")), None)
            if model_at is None or model_at == 0:
                raise ValueError(f"no instance or model level in {name!r}")
            path = ".".join(parts[:model_at])
            generator = ".".join(parts[model_at + 1:])
        elif rest.startswith("r.") or rest[:1] == "r":
            body = rest[2:] if rest.startswith("r.") else rest
            path, generator = body, ""
            for suffix in ("_1overf", "_thermal"):
                if body.endswith(suffix):
                    path, generator = body[:-len(suffix)], suffix[1:]
        else:
            raise ValueError(f"noise vector of an unknown element kind: {name!r}")
        if not path:
            raise ValueError(f"empty element path in {name!r}")
        if generator == "":
            totals[path] = values
        elif generator == "1overf":
            flickers[path] = values
    missing = set(flickers) - set(totals)
    if missing:
        raise ValueError(f"flicker but no total noise for {sorted(missing)[:3]}")
    return {path: (total, flickers.get(path, np.zeros_like(total))) for path, total in totals.items()}
