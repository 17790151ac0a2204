"""SPICE netlists as subcircuits of element lines, for the measurements, the headroom command
and the layout script."""
import re
from pathlib import Path

SCALE = {"meg": 1e6, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?")


class NetlistError(RuntimeError):
    pass


def value(text):
    """A SPICE number with its scale suffix (1.5f, 2e-15, 3meg)."""
    match = VALUE.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"cannot read the value '{text}'")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def subcircuits(path):
    """{name: (ports, [words of each element line])} with continuations joined and comments
    dropped; elements outside any subcircuit are under None with no ports."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines = []
    for raw in path.read_text().split("\n"):
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    cells = {None: ([], [])}
    current = cells[None]
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: unparsed line '{line}'")
            current = cells[words[1]] = (words[2:], [])
        elif keyword == ".ends":
            current = cells[None]
        elif not keyword.startswith("."):
            current[1].append(words)
    return cells
