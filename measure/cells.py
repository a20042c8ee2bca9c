import math
import re
from pathlib import Path

# ngspice's print of one point of a vector: "v(xdut.xarray.xt0_0.xc0_0.q)[51] = 1.800000e+00"
LINE = re.compile(r"^v\((?P<node>[^()\s]+)\)\[\d+\]\s*=\s*(?P<value>\S+)$", re.IGNORECASE)
STORAGE = re.compile(r"^(?P<cell>\S+?)[._](?P<side>qb?)$")

HIGH = 0.8
LOW = 0.4


def read_print(path):
    """{node: volts} from ngspice's print of one point of each node, every line such a print."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: not a node's printed point: {line.strip()[:80]!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise ValueError(f"{path}:{number}: {match['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: NaN or infinite value")
        node = match["node"].lower()
        if node in values:
            raise ValueError(f"{path}:{number}: {node} printed twice")
        values[node] = value
    if not values:
        raise ValueError(f"{path}: no node was printed")
    return values


def read_states(path):
    """{cell: {"q": volts, "qb": volts}} from the print of every storage node at one time."""
    cells = {}
    for node, value in read_print(path).items():
        match = STORAGE.match(node)
        if not match:
            raise ValueError(f"{path}: {node} is not a storage node")
        cells.setdefault(match["cell"], {})[match["side"]] = value
    if halves := [name for name, cell in cells.items() if len(cell) != 2]:
        raise ValueError(f"{path}: {halves[0]} lacks q or qb")
    return cells


def unset(cells, vdd):
    """Cells whose storage pair is not one node above 0.8 vdd and the other below 0.4 vdd.

    The low node may sit at a raised virtual ground in standby, which stays well under 0.4 vdd."""
    if vdd <= 0:
        raise ValueError(f"supply {vdd} V is not positive")
    found = []
    for name, cell in cells.items():
        high, low = max(cell["q"], cell["qb"]), min(cell["q"], cell["qb"])
        if high < HIGH * vdd or low > LOW * vdd:
            found.append(f"{name} q={cell['q']:.3f} V qb={cell['qb']:.3f} V")
    return found


def check(path, vdd, count):
    """Fail unless exactly count cells were printed and every one holds a state at its rails."""
    cells = read_states(path)
    if len(cells) != count:
        raise ValueError(f"{path}: {len(cells)} cells printed, {count} expected")
    if found := unset(cells, vdd):
        raise ValueError(f"{len(found)} cells unset before the first access, first {found[0]}")
    return len(cells)
