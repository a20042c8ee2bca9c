#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import cells, leakage, pattern, wrdata  # noqa: E402
from measure.waveform import check_covered, check_time  # noqa: E402

# storage node names follow the fixture's generator, which knows whether the tile is extracted
sys.path.insert(0, str(ROOT / "benches"))
import generate_stimulus  # noqa: E402

ROWS = COLUMNS = 16
SCHEDULE = "benches/standby.schedule.csv"
# the tile comes with the cells in signoff's netlist, extracted from its layout
LEVELS = ["spice/bittle_array.spice", "spice/bittle_column.spice", "spice/bittle.spice"]
FIXTURE = ["benches/macro_fixture.spice", "benches/cells_checkerboard.held.spice", "benches/standby.stim.spice"]
SUPPLY = "i(vdda)"
PERIPHERY = "i(vdd)"

# the pattern bench's step cap: the quiescent standby passes in a few hundred points, and the edges set the step elsewhere
MAX_STEP_NS = 5.0

# the resistors that hold each stored 1 and each output latch through the operating point open here, long before
# the standby window
RELEASE_NS = 1.0
OPEN_OHM = "1e15"

OPTIONS = ["* the default gmin of 1e-12 on every junction adds 3.4 nA to the 5.3 nA reference at tt 85 C",
           "* at fs the operating point needs more than 100 iterations; each cell's stored 1 is held through it by a resistor,",
           "* so that gmin stepping can leave no cell at its balance point, while the stored 0 and vssv settle by themselves",
           ".options gmin=1e-15 itl1=500"]

# an operating point found only by ngspice's transient fallback leaves latches and vssv unsettled, so it voids the run
FAILURES = re.compile(r"(?im)^(.*(transient op (started|finished)|optran is deselected|simulation\(s\) aborted|"
                      r"timestep too small).*|\s*(error|fatal)\b.*)$")
STEPPING = re.compile(r"(?im)^.*\bstarting\b.*\b(gmin|source) stepping\b.*$")

# a stored 1 must sit this fraction of the supply or less below vdda, and a stored 0 as close above its row's vssv
RAIL_FRACTION = 0.1


class BenchError(Exception):
    pass


def environment(files=(SCHEDULE, *LEVELS, *FIXTURE)):
    """Signoff's header, netlist, run folder and supply, with every project file the bench reads checked."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    header, netlist, folder = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist, folder, *(ROOT / name for name in files)):
        if not path.exists():
            raise BenchError(f"{path} is missing")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number ({os.environ['SIGNOFF_VDD']})") from None
    return header, netlist, folder, vdd


def windows(schedule):
    """Standby averaging window (ns) and the reads of the wake-up, from the bench's schedule."""
    idle = [cycle for cycle in schedule if cycle.op == "idle"]
    reads = [cycle for cycle in schedule if cycle.op == "read"]
    if len(idle) != 1 or schedule[0] is not idle[0] or len(reads) != 2:
        raise BenchError(f"{SCHEDULE} must open with one standby stop and hold two reads")
    if len({cycle.address for cycle in schedule[1:]}) != 1:
        raise BenchError(f"{SCHEDULE} must wake up a single word")
    # end the window before the inputs of the first wake-up cycle move, 4 ns ahead of its edge
    start = (idle[0].start_ns + idle[0].end_ns) / 2
    stop = idle[0].end_ns - 5.0
    return (start, stop), reads, schedule[-1].end_ns


def cell_name(row, column):
    return f"xdut.xarray.xt{row // 4}_{column // 4}.xc{row % 4}_{column % 4}"


def storage_nodes(row, column):
    return generate_stimulus.storage(row, column, "q"), generate_stimulus.storage(row, column, "qb")


def vssv_node(row):
    return f"xdut.xarray.vssv{row}"


def latch_nodes(column):
    return f"xdut.xcol{column}.xdo.hold", f"xdut.xcol{column}.xdo.holdb"


def start_groups(latches):
    """Nodes printed at the operating point: each row's vssv and cells, then the output latches of the macro."""
    groups = [[vssv_node(row), *(node for column in range(COLUMNS) for node in storage_nodes(row, column))]
              for row in range(ROWS)]
    if latches:
        groups.append([node for column in range(COLUMNS) for node in latch_nodes(column)])
    return groups


def start_control(name, latches):
    """Save the nodes of start_groups, and print their values at the transient's first point."""
    groups = start_groups(latches)
    saves = [f"save {' '.join(f'v({node})' for node in group)}" for group in groups]
    prints = [f"print {' '.join(f'v({node})[0]' for node in group)} {'>' if index == 0 else '>>'} {name}_start.txt"
              for index, group in enumerate(groups)]
    return saves, prints


def latch_holds():
    return [f"{latch_resistor(column)} {latch_nodes(column)[0]} vdd {generate_stimulus.HELD_OHM}" for column in range(COLUMNS)]


def latch_resistor(column):
    return f"rheld_latch{column}"


def release(latches):
    """Run the transient to RELEASE_NS, open every holding resistor, and go on."""
    names = [generate_stimulus.held_resistor(row, column) for row in range(ROWS) for column in range(COLUMNS)]
    if latches:
        names += [latch_resistor(column) for column in range(COLUMNS)]
    return [f"alter {name} = {OPEN_OHM}" for name in names] + ["delete all", "resume"]


def includes(header, netlist, levels=()):
    return [f'.include "{header}"', f'.include "{netlist}"', *(f".include {level}" for level in levels)]


def macro_deck(header, netlist, row, stop_ns):
    q, qb = storage_nodes(row, 0)
    saves, prints = start_control("standby_macro", latches=True)
    probes = ["v(clk)", *(f"v(q{bit})" for bit in range(COLUMNS)), PERIPHERY, SUPPLY, f"v(xdut.xarray.vssv{row})",
              "v(xdut.pchb)", "v(xdut.wlen)", "v(xdut.sae)", "v(xdut.wde)", f"v(xdut.rwl{row})", f"v(xdut.wwl{row})",
              f"v(xdut.xwl{row})", "v(xdut.bl0)", "v(xdut.blb0)", f"v({q})", f"v({qb})"]
    lines = ["BITTLE standby: the macro held in standby from its operating point, then a read, a write and a read back", "",
             *includes(header, netlist, LEVELS + FIXTURE), "",
             "* output latches",
             "* Q is undefined until the first read, but a latch left at its balance point draws microamperes, so each",
             "* is held through the operating point",
             *latch_holds(), "",
             "* supplies", "vdd vdd 0 {vdd}", "vdda vdda 0 {vdd}", "vbench vbench 0 {vdd}", "",
             *OPTIONS, "", ".control", f"save {' '.join(probes)}", *saves, f"stop when time > {RELEASE_NS:g}n",
             f"tran 1n {stop_ns:g}n 0 {MAX_STEP_NS:g}n", *release(latches=True),
             "set wr_singlescale", "set wr_vecnames", f"wrdata standby_macro.dat {' '.join(probes)}", *prints,
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference_deck(header, netlist, row, stop_ns):
    ports = " ".join([*(f"bl{c}" for c in range(COLUMNS)), *(f"blb{c}" for c in range(COLUMNS)),
                      *["VSS"] * (2 * ROWS), *["VDD"] * ROWS, "VDDA VSS"])
    columns = []
    for column in range(COLUMNS):
        columns.append(f"xpre{column} bl{column} blb{column} VSS VDDA bittle_precharge")
        columns.append(f"xwd{column} bl{column} blb{column} VDD VSS VDDA VDD VSS bittle_wdrv")
    probes = [SUPPLY, f"v(xdut.xarray.vssv{row})"]
    saves, prints = start_control("standby_reference", latches=False)
    lines = ["BITTLE standby reference: the macro's array with every tail held on, and its precharge and write drivers", "",
             *includes(header, netlist, LEVELS[:1]), ".include benches/cells_checkerboard.held.spice", "",
             "* array and columns",
             "* wordlines low, tail gates at vdd, precharge on, write pulse off",
             "* xdut.xarray as in the macro, so that the macro's held nodes reach these cells",
             ".subckt standby_reference VDD VDDA VSS", f"xarray {ports} bittle_array", *columns, ".ends standby_reference", "",
             "* supplies", "vdd vdd 0 {vdd}", "vdda vdda 0 {vdd}", "",
             "xdut vdd vdda 0 standby_reference", "",
             *OPTIONS, "", ".control", f"save {' '.join(probes)}", *saves, f"stop when time > {RELEASE_NS:g}n",
             f"tran 1n {stop_ns:g}n 0 {MAX_STEP_NS:g}n", *release(latches=False),
             "set wr_singlescale", "set wr_vecnames", f"wrdata standby_reference.dat {' '.join(probes)}", *prints,
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def log_failures(text):
    """Lines of an ngspice log that void its run."""
    return [match.group(0).strip() for match in FAILURES.finditer(text)]


def read_start(path, latches):
    """{node: volts} from ngspice's print of each node's first point, every node of start_groups and no other."""
    values = cells.read_print(path)
    expected = {node for group in start_groups(latches) for node in group}
    if missing := sorted(expected - values.keys()):
        raise ValueError(f"{path}: {len(missing)} nodes not printed, first {missing[0]}")
    if extra := sorted(values.keys() - expected):
        raise ValueError(f"{path}: unexpected node {extra[0]}")
    return values


def unset_cells(values, vdd):
    """Cells whose q and qb are not one near vdda and the other near its row's vssv, each within RAIL_FRACTION * vdd."""
    margin = RAIL_FRACTION * vdd
    found = []
    for row in range(ROWS):
        vssv = values[vssv_node(row)]
        for column in range(COLUMNS):
            q, qb = (values[node] for node in storage_nodes(row, column))
            if max(q, qb) < vdd - margin or min(q, qb) > vssv + margin:
                found.append(f"{cell_name(row, column)} q={q:.3f} V qb={qb:.3f} V vssv={vssv:.3f} V")
    return found


def unset_latches(values, vdd):
    """Output latches whose hold and holdb are not one within RAIL_FRACTION * vdd of vdd and the other of 0."""
    margin = RAIL_FRACTION * vdd
    found = []
    for column in range(COLUMNS):
        hold, holdb = (values[node] for node in latch_nodes(column))
        if max(hold, holdb) < vdd - margin or min(hold, holdb) > margin:
            found.append(f"xdut.xcol{column}.xdo hold={hold:.3f} V holdb={holdb:.3f} V")
    return found


def check_start(path, vdd, log, latches):
    """Fail the run unless every cell, and every output latch of the macro, holds a state at the operating point."""
    values = read_start(path, latches)
    stepping = STEPPING.search(log)
    after = f" after {stepping.group(1).lower()} stepping" if stepping else ""
    if found := unset_cells(values, vdd):
        raise BenchError(f"{Path(path).name}: {len(found)} of {ROWS * COLUMNS} cells unset at the operating point{after}, "
                         f"first {found[0]}")
    if latches and (found := unset_latches(values, vdd)):
        raise BenchError(f"{Path(path).name}: {len(found)} of {COLUMNS} output latches unset at the operating point{after}, "
                         f"first {found[0]}")


def simulate(folder, name, deck):
    """Run one deck in batch mode, report its CPU time and peak memory, and return its log."""
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    for output in (f"{name}.dat", f"{name}_start.txt"):
        (folder / output).unlink(missing_ok=True)
    with open(log, "wb") as stream:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} on {name}.sp; see {log}")
    if failures := log_failures(text):
        raise BenchError(f"{name}.sp: {failures[0]}; see {log}")
    print(f"standby: {name} ran in {usage.ru_utime + usage.ru_stime:.1f} s of CPU "
          f"with a peak of {usage.ru_maxrss / 1024:.0f} MB", file=sys.stderr)
    return text


def level_mv(data, node, time_ns):
    time = check_time(data["time"])
    check_covered(time, time_ns * 1e-9, time_ns * 1e-9)
    return float(np.interp(time_ns * 1e-9, time, data[node])) * 1e3


def wake_errors(data, reads, vdd):
    time = check_time(data["time"])
    q = np.array([data[f"v(q{bit})"] for bit in range(COLUMNS)])
    words, invalid = pattern.sample_words(time, q, [pattern.sample_ns(cycle) * 1e-9 for cycle in reads], vdd)
    pattern.print_misses(reads, words, invalid, "standby: ")
    return pattern.bit_errors(words, [cycle.expected for cycle in reads], invalid)


def main():
    try:
        header, netlist, folder, vdd = environment()
        (start, stop), reads, end = windows(pattern.read_schedule(ROOT / SCHEDULE))
        row = reads[0].address

        # two runs one after the other, each near the memory budget of one job
        log = simulate(folder, "standby_macro", macro_deck(header, netlist, row, end))
        check_start(folder / "standby_macro_start.txt", vdd, log, latches=True)
        log = simulate(folder, "standby_reference", reference_deck(header, netlist, row, stop))
        check_start(folder / "standby_reference_start.txt", vdd, log, latches=False)

        macro = wrdata.read(folder / "standby_macro.dat")
        vssv = f"v(xdut.xarray.vssv{row})"
        figures = {"vssv_early_mv": level_mv(macro, vssv, start), "vssv_mv": level_mv(macro, vssv, stop)}
        standby = leakage.standby_na(folder / "standby_macro.dat", SUPPLY, start, stop)
        periphery = leakage.standby_na(folder / "standby_macro.dat", PERIPHERY, start, stop)
        reference = leakage.standby_na(folder / "standby_reference.dat", SUPPLY, start, stop)
        figures |= {"leak_per_bit_na": leakage.per_bit_na(standby, ROWS * COLUMNS), "macro_standby_na": standby,
                    "leak_reduction_pct": leakage.reduction_pct(standby, reference), "vdd_standby_na": periphery,
                    "macro_total_per_bit_na": leakage.per_bit_na(standby + periphery, ROWS * COLUMNS)}
        errors = wake_errors(macro, reads, vdd)
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"standby: {wrdata.message(error)}", file=sys.stderr)
        return 1

    print(f"standby: reference array {reference:.6g} nA over {start:g} ns to {stop:g} ns", file=sys.stderr)
    for name in ("leak_per_bit_na", "macro_standby_na", "leak_reduction_pct", "vdd_standby_na", "macro_total_per_bit_na",
                 "vssv_mv", "vssv_early_mv"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"wake_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
