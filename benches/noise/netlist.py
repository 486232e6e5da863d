"""Subcircuits of the project's cells, read as element lists, and probed copies of them."""
import re
from dataclasses import dataclass, field
from pathlib import Path

FET_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SUPPLY_PORTS = ("vdd", "vss")


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)

    @property
    def is_fet(self):
        return self.name[0] in "xX" and self.model in FET_MODELS

    @property
    def is_resistor(self):
        return self.name[0] in "rR" or self.model.startswith("sky130_fd_pr__res_")

    def terminals(self):
        """Drain, gate, source and body of a FET."""
        if not self.is_fet:
            raise ValueError(f"{self.name} is not a FET")
        return dict(zip(("d", "g", "s", "b"), self.nodes))


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list
    text: str

    def nodes(self):
        seen = []
        for element in self.elements:
            for node in element.nodes:
                if node not in seen:
                    seen.append(node)
        return seen

    def internal_nodes(self):
        return [node for node in self.nodes() if node not in self.ports and node != "0"]

    def element(self, name):
        for element in self.elements:
            if element.name.lower() == name.lower():
                return element
        raise KeyError(f"no element {name} in {self.name}")

    def probed(self, name, extra):
        """The same subcircuit under a new name, with the given internal nodes as extra ports."""
        for node in extra:
            if node not in self.internal_nodes():
                raise ValueError(f"{node} is not an internal node of {self.name}")
        header, body = split_header(self.text)
        params = [token for token in header.split()[2:] if "=" in token]
        head = " ".join([".subckt", name] + self.ports + list(extra) + params)
        return f"{head}\n{body}\n.ends {name}\n"


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def split_header(text):
    """The .subckt line (joined) and the body up to .ends, from one subcircuit's text."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    stop = start + 1
    while stop < len(lines) and lines[stop].lstrip().startswith("+"):
        stop += 1
    end = max(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    return " ".join(lines[start:stop]), "\n".join(lines[stop:end])


def parse_element(line):
    tokens = line.split()
    name = tokens[0]
    positional = [t for t in tokens[1:] if "=" not in t]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
    kind = name[0].lower()
    if kind == "x":
        if len(positional) < 2:
            raise ValueError(f"instance with no nodes: {line!r}")
        return Element(name, positional[:-1], positional[-1], params)
    if kind in "rcl":
        if len(positional) < 2:
            raise ValueError(f"two-terminal element with {len(positional)} nodes: {line!r}")
        nodes, value = positional[:2], positional[2:]
        if value:
            params["value"] = value[0]
        return Element(name, nodes, "", params)
    raise ValueError(f"element kind {name[0]!r} is not read here: {line!r}")


def read_subcircuit(path, name):
    """Subcircuit NAME from a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(path)
    text = path.read_text()
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", re.S | re.M | re.I)
    match = pattern.search(text)
    if not match:
        raise ValueError(f"{path}: no subcircuit {name}")
    block = match.group(0)
    lines = logical_lines(block)
    head = lines[0].split()
    if head[1] != name:
        raise ValueError(f"{path}: subcircuit line names {head[1]}, not {name}")
    ports = [t for t in head[2:] if "=" not in t]
    elements = []
    for line in lines[1:]:
        if line.lower().startswith(".ends"):
            break
        if line.startswith("."):
            continue
        elements.append(parse_element(line))
    if not elements:
        raise ValueError(f"{path}: subcircuit {name} has no elements")
    return Subcircuit(name, ports, elements, block)
