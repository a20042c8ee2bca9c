#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import pattern, wrdata  # noqa: E402
from measure.snm import snm  # noqa: E402

HERE = Path(__file__).resolve().parent
SCHEDULE = ROOT / "benches" / "pattern.schedule.csv"
LIMITS = ROOT / "signoff" / "bittle.limits.toml"
DPI = 90

# the pattern testbench probes word 0's row and bit 0's column
PROBED_WORD = 0
CELL = "v(xdut.xarray.xt0_0.xc0_0_{})"


def printed(path, names):
    """values[name] = the number of the last line 'name = number' of a log."""
    text = Path(path).read_text()
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise ValueError(f"{path}: no line {name} = ...")
        values[name] = float(found[-1])
    return values


def operating_point(folder):
    """(corner, vdd, temp) from the deck in a signoff run folder."""
    for name in ("header.spice", "run.sp"):
        deck = folder / name
        if deck.exists():
            text = deck.read_text()
            corner = re.search(r"/corners/(\w+)\.spice", text)
            temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
            vdd = re.search(r"^\.param vdd=(\S+)", text, re.M)
            if corner and temp and vdd:
                return corner[1], float(vdd[1]), float(temp[1])
    raise ValueError(f"{folder}: no header.spice or run.sp naming the corner, .temp and vdd")


def corners():
    """corners[name] = (vdd, temp), in the order of the limits file."""
    return {corner["name"]: (corner["vdd"], corner["temp"]) for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def limit(row, bound):
    for spec in tomllib.loads(LIMITS.read_text())["spec"]:
        if spec["name"] == row:
            return spec[bound]
    raise ValueError(f"{LIMITS}: no row {row}")


def label(corner, vdd, temp):
    return f"{corner}\n{vdd:.2f} V\n{temp:g} C"


def butterflies(folder, output):
    corner, vdd, temp = operating_point(folder)
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.4), sharey=True)
    for axis, name in zip(axes, ("hold", "read")):
        low, high = (float(word) for word in (folder / f"{name}_rails.txt").read_text().split())
        forced_q = wrdata.read(folder / f"{name}_q_swept.txt")
        forced_qb = wrdata.read(folder / f"{name}_qb_swept.txt")
        margin = 1e3 * snm(forced_q["q"], forced_q["qb"], forced_qb["qb"], forced_qb["q"], low, high)
        axis.plot(forced_q["q"], forced_q["qb"], label="qb against forced q")
        axis.plot(forced_qb["q"], forced_qb["qb"], label="q against forced qb")
        axis.set_title(f"{name}, SNM {margin:.1f} mV", fontsize=9)
        axis.set_xlabel("q (V)")
        axis.set_aspect("equal")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("qb (V)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"cell_snm, {corner}, {vdd:.2f} V, {temp:g} C, {folder.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def waveform_window(data, cycle):
    time_ns = data["time"] * 1e9
    window = (time_ns > cycle.start_ns - 1) & (time_ns < cycle.end_ns + 0.5)
    return time_ns[window], window


def probed_cycle(op):
    cycles = [cycle for cycle in pattern.read_schedule(SCHEDULE) if cycle.op == op and cycle.address == PROBED_WORD]
    if not cycles:
        raise ValueError(f"{SCHEDULE}: no {op} of word {PROBED_WORD}")
    # the first read of the word follows the 1 us hold, and the last write flips its stored word mid-run
    return cycles[0] if op == "read" else cycles[-1]


def cycle_nodes(folder, op, output):
    corner, vdd, temp = operating_point(folder)
    data = wrdata.read(folder / "pattern_nodes.dat")
    cycle = probed_cycle(op)
    time_ns, window = waveform_window(data, cycle)
    wordline = "rwl0" if op == "read" else "wwl0"
    groups = [
        [("v(clk)", "CLK"), (f"v(xdut.{wordline})", wordline.upper()), ("v(xdut.xwl0)", "XWL0")]
        + ([("v(xdut.sae)", "SAE")] if op == "read" else []),
        [("v(xdut.bl0)", "BL0"), ("v(xdut.blb0)", "BLB0"), ("v(xdut.xarray.vssv0)", "VSSV0")],
        [(CELL.format("q"), "cell q"), (CELL.format("qb"), "cell qb")] + ([("v(q0)", "Q0")] if op == "read" else []),
    ]
    figure, axes = plt.subplots(len(groups), 1, figsize=(7, 5.4), sharex=True)
    for axis, group in zip(axes, groups):
        for name, text in group:
            axis.plot(time_ns, data[name][window], label=text)
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="center right")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    word = cycle.expected if op == "read" else cycle.data
    axes[0].set_title(f"{op} of word {cycle.address} ({word:04x}), bit 0, pattern, {corner}, {vdd:.2f} V, {temp:g} C",
                      fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def read_pins(folder, output):
    corner, vdd, temp = operating_point(folder)
    data = wrdata.read(folder / "pattern.dat")
    cycle = probed_cycle("read")
    time_ns, window = waveform_window(data, cycle)
    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot(time_ns, data["v(clk)"][window], label="CLK")
    for bit in (0, 1):
        axis.plot(time_ns, data[f"v(q{bit})"][window], label=f"Q{bit}")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"read of word {cycle.address} ({cycle.expected:04x}), pattern, {corner}, {vdd:.2f} V, {temp:g} C",
                   fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def access(pattern_folders, model_folders, output):
    defaults = corners()
    order = list(defaults)
    transistors = {}
    for folder in pattern_folders:
        corner, vdd, temp = operating_point(folder)
        transistors.setdefault((corner, vdd, temp), printed(folder / "post.log", ["access_ns"])["access_ns"])
    model, model_transistors = {}, {}
    for folder in model_folders:
        values = printed(folder / "command.log", ["access_ns", "transistor_access_ns"])
        try:
            point = operating_point(folder)
        except ValueError:
            # a folder without a deck is taken at its corner's own supply and temperature
            corner = folder.name.split("_")[0]
            if corner not in defaults:
                raise ValueError(f"{folder}: no deck, and {corner} is not a corner of {LIMITS.name}") from None
            point = (corner, *defaults[corner])
        model[point] = values["access_ns"]
        model_transistors[point] = values["transistor_access_ns"]

    points = sorted(set(transistors) | set(model), key=lambda point: (order.index(point[0]), point[1], point[2]))
    if not points:
        raise ValueError("no pattern or model folder")
    figure, axis = plt.subplots(figsize=(7, 3.4))
    positions = range(len(points))
    series = [(transistors, "transistors, pattern testbench", "o"),
              (model_transistors, "transistors, model testbench's read", "^"),
              (model, "model", "s")]
    for values, text, marker in series:
        shown = [(position, values[point]) for position, point in zip(positions, points) if point in values]
        if shown:
            axis.plot(*zip(*shown), marker, label=text, markersize=7, fillstyle="none" if marker != "o" else "full")
    for row, style in (("access", "-"), ("access_stretch", "--")):
        axis.axhline(limit(row, "max"), color="grey", linestyle=style, linewidth=1)
        axis.annotate(f"{row}, {limit(row, 'max'):g} ns", (len(points) - 0.5, limit(row, "max")), fontsize=7,
                      ha="right", va="bottom", color="grey")
    axis.set_xticks(list(positions), [label(*point) for point in points], fontsize=7)
    axis.set_xlim(-0.5, len(points) - 0.5)
    axis.set_ylim(0, 1.1 * limit("access", "max"))
    axis.set_ylabel("clock-to-Q access (ns)")
    axis.legend(fontsize=7, loc="upper left")
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def standby(folders, output):
    order = list(corners())
    points = {}
    for folder in folders:
        corner, vdd, temp = operating_point(folder)
        values = printed(folder / "command.log", ["vdd_standby_na", "macro_standby_na"])
        points.setdefault((corner, vdd), []).append((temp, values["vdd_standby_na"], values["macro_standby_na"]))
    if not points:
        raise ValueError("no standby folder")
    figure, axis = plt.subplots(figsize=(7, 3.6))
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for (corner, vdd), values in sorted(points.items(), key=lambda item: (order.index(item[0][0]), item[0][1])):
        color = colors[order.index(corner) % len(colors)]
        temps, vdd_na, vdda_na = zip(*sorted(values))
        axis.plot(temps, vdd_na, "o-", color=color, label=f"{corner}, {vdd:.2f} V, VDD")
        axis.plot(temps, vdda_na, "s--", color=color, fillstyle="none", label=f"{corner}, {vdd:.2f} V, VDDA")
    axis.set_yscale("log")
    axis.set_xticks(sorted({temp for values in points.values() for temp, _, _ in values}))
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("standby current (nA)")
    axis.set_title("whole macro in standby, CLK low, CEN high, standby testbench", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py",
                                     description="Draw the datasheet's plots from signoff run folders.")
    parser.add_argument("--cell-snm", type=Path, metavar="FOLDER",
                        help="a cell_snm folder, for butterfly.png")
    parser.add_argument("--pattern", type=Path, metavar="FOLDER",
                        help="a pattern folder, for read_cycle.png and, with pattern_nodes.dat, write_cycle.png")
    parser.add_argument("--access", type=Path, nargs="+", default=[], metavar="FOLDER",
                        help="pattern folders, one a corner, for access.png")
    parser.add_argument("--model", type=Path, nargs="+", default=[], metavar="FOLDER",
                        help="model folders, added to access.png")
    parser.add_argument("--standby", type=Path, nargs="+", default=[], metavar="FOLDER",
                        help="standby folders, for standby.png")
    parser.add_argument("--out", type=Path, default=HERE, help="folder for the PNGs (default: doc)")
    args = parser.parse_args(argv)
    if not (args.cell_snm or args.pattern or args.access or args.model or args.standby):
        parser.error("no run folder given")

    try:
        if args.cell_snm:
            butterflies(args.cell_snm, args.out / "butterfly.png")
        if args.pattern:
            if (args.pattern / "pattern_nodes.dat").exists():
                cycle_nodes(args.pattern, "read", args.out / "read_cycle.png")
                cycle_nodes(args.pattern, "write", args.out / "write_cycle.png")
            else:
                read_pins(args.pattern, args.out / "read_cycle.png")
                print(f"plots: {args.pattern} has no pattern_nodes.dat, so read_cycle.png shows the pins only "
                      "and write_cycle.png is not drawn", file=sys.stderr)
        if args.access or args.model:
            access(args.access, args.model, args.out / "access.png")
        if args.standby:
            standby(args.standby, args.out / "standby.png")
    except (KeyError, ValueError, OSError) as error:
        print(f"plots: {wrdata.message(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
