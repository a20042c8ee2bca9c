import re

# ngspice's print of one point of a vector: "v(xdut.xarray.xt0_0.xc0_0.q)[51] = 1.800000e+00"
LINE = re.compile(r"^v\((?P<node>\S+?)[._](?P<side>qb?)\)\[\d+\]\s*=\s*(?P<value>\S+)\s*$", re.IGNORECASE)

HIGH = 0.8
LOW = 0.4


def read_states(path):
    """{cell: {"q": volts, "qb": volts}} from the print of every storage node at one time."""
    cells = {}
    lines = [line for line in open(path, errors="replace").read().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: no storage node was printed")
    for number, line in enumerate(lines, 1):
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}, line {number}: not a storage node's value: {line.strip()[:80]}")
        try:
            value = float(match["value"])
        except ValueError:
            raise ValueError(f"{path}, line {number}: {match['value']} is not a number") from None
        side = match["side"].lower()
        cell = cells.setdefault(match["node"].lower(), {})
        if side in cell:
            raise ValueError(f"{path}, line {number}: {match['node']} {side} printed twice")
        cell[side] = value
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
