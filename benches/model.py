#!/usr/bin/env python3
import math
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
from measure.waveform import check_time, crossings, integrate  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from generate_stimulus import HIGH_NS, SETUP_NS, TILE_EXTRACTED, checkerboard  # noqa: E402
from standby import BenchError, includes, log_failures  # noqa: E402
from standby import environment as signoff_environment  # noqa: E402

BITS = ROWS = 16
TILE = 4
MODEL = "model/bittle.sv"
SCHEDULE = "benches/model.schedule.csv"
# the tile comes with the cells in signoff's netlist, extracted from its layout
LEVELS = ["spice/bittle_array.spice", "spice/bittle_column.spice", "spice/bittle.spice"]
FIXTURE = ["benches/macro_fixture.spice", "benches/cells_zero.ic.spice", "benches/model.stim.spice"]
# the words that the cells' .ic start holds, which the model's storage starts with too
START_WORDS = [0x0000] * ROWS
START = "benches/cells_start.spice"

# read chain
READ_ROW = 15
CLOCK_NS = 1.0
CHAIN_STOP_NS = 6.0

# sense amplifier and output stage
SPLITS_MV = (100, 150, 200, 300, 400, 600, 800)
SENSE_STOP_NS = 4.0

# read current
CURRENT_WINDOW_NS = (1.0, 2.0)

# bitline: BL stepped down and back, then BLB
BITLINE_STEP_V = 0.3
BITLINE_STEPS_NS = {"bl": 1.0, "blb": 5.0}
BITLINE_HOLD_NS = 2.0
BITLINE_STOP_NS = 8.0

# standby
STANDBY_WINDOW_NS = (10.0, 20.0)
VSSV_WINDOW_NS = (2.0, 4.5)
VSSV_STEP_NS = 5.0
VSSV_STOP_NS = 8.0

# a coarse step with a tight tolerance, which resolves a chain's delay to 0.3 %
TIMING_OPTIONS = [".options reltol=1e-4"]
# the trapezoidal rule rings in the current of a source that steps a capacitive node
CHARGE_OPTIONS = [".options method=gear"]
LEAKAGE_OPTIONS = ["* the default gmin of 1e-12 on every junction outweighs the leakage measured here, and the",
                   "* operating point at fs needs more than 100 iterations",
                   ".options gmin=1e-15 itl1=500"]
# the pattern testbench's default reltol reads the access 2 % late at tt, and this one within 0.1 % of reltol=1e-5
MACRO_OPTIONS = [".options bypass=1 reltol=1e-4"]

# a node is at its rail when within this share of the supply
RAIL_FRACTION = 0.1


def environment():
    return signoff_environment([MODEL, SCHEDULE, START, *LEVELS, *FIXTURE])


# deck parts

def supplies(bench=False):
    return ["* supplies", "vdd vdd 0 {vdd}", "vdda vdda 0 {vdd}", *(["vbench vbench 0 {vdd}"] * bench)]


def global_wires():
    """The top level's estimated global wire loads, from spice/bittle.spice."""
    text = (ROOT / "spice/bittle.spice").read_text()
    wires = [f"{name} {net.lower()} 0 {value}"
             for name, net, value in re.findall(r"(?im)^(cwire_\w+)\s+(\S+)\s+vss\s+(\S+)\s*$", text)]
    if not wires:
        raise BenchError("spice/bittle.spice has no global wire loads (cwire_...)")
    return wires


def tile(tile_row, tile_column, wordline):
    """A tile on the array's net names; wordline(kind, row) names a row's WWL, RWL or XWL."""
    rows = range(tile_row * TILE, (tile_row + 1) * TILE)
    columns = range(tile_column * TILE, (tile_column + 1) * TILE)
    ports = [*(f"bl{c}" for c in columns), *(f"blb{c}" for c in columns),
             *(wordline(kind, row) for kind in ("wwl", "rwl", "xwl") for row in rows),
             *(f"vssv{row}" for row in rows), "vdda", "0"]
    return f"xt{tile_row}_{tile_column} {' '.join(ports)} bittle_tile"


def storage(row, column, node):
    """A storage node's name; the extracted tile is flat, with the cell's nets named xcR_C_q."""
    name = f"xt{row // TILE}_{column // TILE}.xc{row % TILE}_{column % TILE}"
    return f"{name}_{node}" if TILE_EXTRACTED else f"{name}.{node}"


def bit(row, column):
    return (checkerboard(row, False) >> column) & 1


def read_sides(row, column):
    """(reading, idle) bitline of a cell, the reading one being that on which its read stack conducts."""
    return ("blb", "bl") if bit(row, column) else ("bl", "blb")


def cells_of(tiles):
    """{row: [columns]} of the cells in the tiles."""
    found = {}
    for tile_row, tile_column in tiles:
        for row in range(tile_row * TILE, (tile_row + 1) * TILE):
            found.setdefault(row, []).extend(range(tile_column * TILE, (tile_column + 1) * TILE))
    return found


def held_ones(tiles):
    """Each cell's high node held at the supply through the operating point, checkerboard data.

    The low node and the row's VSSV settle by themselves."""
    lines = []
    for row, columns in cells_of(tiles).items():
        nodes = [storage(row, column, "q" if bit(row, column) else "qb") for column in columns]
        lines.append(".ic " + " ".join(f"v({node})={{vdd}}" for node in nodes))
    return lines


def storage_nodes(tiles):
    return [storage(row, column, node) for row, columns in cells_of(tiles).items() for column in columns
            for node in ("q", "qb")]


def start_print(name, nodes):
    """Saves of the nodes, and prints of each one's first point into NAME_start.txt."""
    groups = [nodes[index:index + 32] for index in range(0, len(nodes), 32)]
    saves = [f"save {' '.join(f'v({node})' for node in group)}" for group in groups]
    prints = [f"print {' '.join(f'v({node})[0]' for node in group)} {'>' if index == 0 else '>>'} {name}_start.txt"
              for index, group in enumerate(groups)]
    return saves, prints


def deck(name, title, body, probes, analysis, start=None, options=()):
    saves, prints = start_print(name, start) if start else ([], [])
    lines = [f"BITTLE model: {title}", "", *body, "", *options, "", ".control", "set num_threads=1",
             f"save {' '.join(probes)}", *saves, analysis, "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.dat {' '.join(probes)}", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decoder_line():
    enables = " ".join([*(f"reb{row}" for row in range(ROWS)), *(f"web{row}" for row in range(ROWS))])
    return f"xdecoder al0 al1 al2 al3 abl0 abl1 abl2 abl3 wlen rden wen_l {enables} vdd 0 bittle_decoder"


def input_latches(address):
    return [*(f"xla{index} {net} clk al{index} abl{index} vdd 0 bittle_latch" for index, net in enumerate(address)),
            "xlcen cen clk cen_l cenb_l vdd 0 bittle_latch", "xlwen wen clk wen_l wenb_l vdd 0 bittle_latch"]


# block decks

def chain_deck(name, header, netlist):
    """Latches, timing, decoder and the addressed row's driver and tiles, 16 sense amplifiers and precharges.

    The bitlines are held at the supply, and each one's current is saved for the row's read charge."""
    tiles = [(READ_ROW // TILE, column) for column in range(BITS // TILE)]

    def wordline(kind, row):
        return f"{kind}{row}" if row == READ_ROW else "0"

    body = [*includes(header, netlist), "", *supplies(bench=True), "",
            "* a read of one row, the clock through the fixture's buffer",
            f"vclk clk_in 0 pwl(0n 0 {CLOCK_NS - 0.05:g}n 0 {CLOCK_NS + 0.05:g}n {{vdd}})",
            "xbuf_clk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4",
            *(f"va{index} a{index} 0 {'{vdd}' if (READ_ROW >> index) & 1 else '0'}" for index in range(4)),
            "vcen cen 0 0", "vwen wen 0 {vdd}", "vd d 0 0", "",
            "* input latches, and the data latches on the clock", *input_latches([f"a{index}" for index in range(4)]),
            *(f"xdl{column} d clk dl{column} dlb{column} vdd 0 bittle_latch" for column in range(BITS)), "",
            "* timing, decoder and the addressed row's driver",
            "xtiming clk cen_l wen_l pchb wlen rden sae wde vdd 0 bittle_timing", decoder_line(),
            f"xrow{READ_ROW} reb{READ_ROW} web{READ_ROW} rwl{READ_ROW} wwl{READ_ROW} xwl{READ_ROW} vdd 0 bittle_rowdrv", "",
            "* the addressed row's tiles, their other rows off", *(tile(*position, wordline) for position in tiles), "",
            "* bitlines held at the supply, each through a 0 V source that carries its read current",
            "vbit bit 0 {vdd}", *(f"v{side}{column} bit {side}{column} 0" for column in range(BITS) for side in ("bl", "blb")),
            "",
            "* sense amplifiers on SAE and precharges on PCHB",
            *(f"xsa{column} bl{column} blb{column} sae out{column} outb{column} vdd 0 bittle_sa" for column in range(BITS)),
            *(f"xpre{column} bl{column} blb{column} pchb vdda bittle_precharge" for column in range(BITS)), "",
            "* global wire loads, as in the top level", *global_wires(), "",
            "* stored data", *held_ones(tiles)]
    probes = ["v(clk)", "v(sae)", f"v(rwl{READ_ROW})",
              *(f"i(v{side}{column})" for column in range(BITS) for side in ("bl", "blb"))]
    return deck(name, "clock to sense enable and to the read wordline, with their loads, and the row's read charge",
                body, probes, f"tran 0.1n {CHAIN_STOP_NS:g}n", storage_nodes(tiles), TIMING_OPTIONS)


def sense_copies():
    """(name, split in mV, True where Q rises) of each copy of the sense amplifier and output stage."""
    return [(f"{'r' if rising else 'f'}{split}", split, rising) for split in SPLITS_MV for rising in (True, False)]


def sense_deck(name, header, netlist, sae_rise_ns):
    # a straight ramp with the 10 to 90 % time of SAE in the chain block
    ramp_ns = sae_rise_ns / 0.8
    body = [*includes(header, netlist), "", *supplies(bench=True), "",
            "* sense enable",
            f"vsae sae 0 pwl(0n 0 {CLOCK_NS - ramp_ns / 2:.6g}n 0 {CLOCK_NS + ramp_ns / 2:.6g}n {{vdd}})", "",
            "* an amplifier and output stage for each split and direction, Q loaded as in the fixture",
            "* the output latch starts opposite to the read, so that Q toggles"]
    for copy, split, rising in sense_copies():
        low = f"{{vdd - {split / 1000:g}}}"
        bl, blb = ("{vdd}", low) if rising else (low, "{vdd}")
        body += [f"vbl_{copy} bl_{copy} 0 {bl}", f"vblb_{copy} blb_{copy} 0 {blb}",
                 f"xsa_{copy} bl_{copy} blb_{copy} sae out_{copy} outb_{copy} vdd 0 bittle_sa",
                 f"xdo_{copy} out_{copy} outb_{copy} q_{copy} vdd 0 bittle_dout",
                 f"xload_{copy} q_{copy} 0 0 vbench vbench qn_{copy} sky130_fd_sc_hd__inv_2",
                 f"cwire_{copy} q_{copy} 0 10f",
                 f".ic v(xdo_{copy}.{'holdb' if rising else 'hold'})={{vdd}}"]
    probes = ["v(sae)", *(f"v({net}_{copy})" for copy, _, _ in sense_copies() for net in ("out", "outb", "q"))]
    return deck(name, "sense amplifier and output stage against the bitline split", body, probes,
                f"tran 0.1n {SENSE_STOP_NS:g}n", options=TIMING_OPTIONS)


def read_current_deck(name, header, netlist):
    """One tile with row 0 read into bitlines held at the supply."""
    def wordline(kind, row):
        return "vdd" if kind != "wwl" and row == 0 else "0"

    body = [*includes(header, netlist), "", *supplies(), "",
            "* bitlines held at the supply, each through its own source",
            *(f"v{side}{column} {side}{column} 0 {{vdd}}" for column in range(TILE) for side in ("bl", "blb")), "",
            "* row 0 read, four cells on the tile's tail as in the macro's rows", tile(0, 0, wordline), "",
            "* stored data", *held_ones([(0, 0)])]
    probes = [f"i(v{side}{column})" for column in range(TILE) for side in ("bl", "blb")]
    return deck(name, "one cell's read current, its row's tails on", body, probes,
                f"tran 0.1n {CURRENT_WINDOW_NS[1]:g}n", storage_nodes([(0, 0)]))


def bitline_deck(name, header, netlist):
    """One column of four tiles with its column peripheries off, each bitline stepped in turn."""
    tiles = [(row, 0) for row in range(BITS // TILE)]
    body = [*includes(header, netlist, ["spice/bittle_column.spice"]), "", *supplies(), "",
            "* precharge, write pulse and sense enable off, latches transparent",
            "vpchb pchb 0 {vdd}", "vwde wde 0 0", "vsae sae 0 0", "vclk clk 0 0", "vd d 0 0", "",
            f"* each bitline stepped {BITLINE_STEP_V * 1000:g} mV down and back, BL and then BLB"]
    for side, start in BITLINE_STEPS_NS.items():
        low = f"{{vdd - {BITLINE_STEP_V:g}}}"
        steps = (f"pwl(0n {{vdd}} {start:g}n {{vdd}} {start + 0.05:g}n {low} {start + BITLINE_HOLD_NS:g}n {low} "
                 f"{start + BITLINE_HOLD_NS + 0.05:g}n {{vdd}})")
        body += [f"v{side}{column} {side}{column} 0 {steps}" for column in range(TILE)]
    body += ["", "* wordlines and tails off", *(tile(*position, lambda kind, row: "0") for position in tiles), "",
             "* column peripheries",
             *(f"xcol{column} bl{column} blb{column} pchb wde sae clk d q{column} vdd vdda 0 bittle_column"
               for column in range(TILE)),
             *(f".ic v(xcol{column}.xdo.hold)={{vdd}}" for column in range(TILE)), "",
             "* stored data", *held_ones(tiles)]
    probes = [f"i(v{side}{column})" for column in range(TILE) for side in ("bl", "blb")]
    return deck(name, "bitline capacitance, extracted tiles and the column periphery", body, probes,
                f"tran 0.1n {BITLINE_STOP_NS:g}n", storage_nodes(tiles), CHARGE_OPTIONS)


def row_deck(name, header, netlist, vssv_mv=None):
    """One row of tiles in standby, its bitlines held at the supply through a source of their own.

    With vssv_mv, each row's VSSV is held at half that level, and then stepped to it."""
    tiles = [(0, column) for column in range(BITS // TILE)]
    body = [*includes(header, netlist), "", *supplies(), "",
            "* bitlines at the supply, wordlines and tails off",
            "vbit bit 0 {vdd}",
            *(f"v{side}{column} {side}{column} bit 0" for column in range(BITS) for side in ("bl", "blb")),
            *(tile(*position, lambda kind, row: "0") for position in tiles)]
    probes = ["i(vdda)", "i(vbit)", *(f"v(vssv{row})" for row in range(TILE))]
    if vssv_mv is None:
        title, analysis, options = "rows in standby", f"tran 1n {STANDBY_WINDOW_NS[1]:g}n", LEAKAGE_OPTIONS
    else:
        body += ["", "* virtual grounds held at half their standby levels, then stepped to them"]
        for row, level in enumerate(vssv_mv):
            half, full = f"{level / 2000:.6g}", f"{level / 1000:.6g}"
            body.append(f"vvssv{row} vssv{row} 0 pwl(0n {half} {VSSV_STEP_NS:g}n {half} {VSSV_STEP_NS + 0.1:g}n {full})")
        probes += [f"i(vvssv{row})" for row in range(TILE)]
        title, analysis = "rows with their virtual grounds held and stepped", f"tran 0.1n {VSSV_STOP_NS:g}n"
        options = LEAKAGE_OPTIONS + CHARGE_OPTIONS
    body += ["", "* stored data", *held_ones(tiles)]
    return deck(name, title, body, probes, analysis, storage_nodes(tiles), options)


def periphery_deck(name, header, netlist):
    """Latches, timing, decoder, row drivers and columns in standby, with CLK low and CEN high."""
    body = [*includes(header, netlist, ["spice/bittle_column.spice"]), "", *supplies(bench=True), "",
            "* standby inputs", "vclk clk 0 0", "vcen cen 0 {vdd}", "vwen wen 0 {vdd}", "vin in 0 0", "",
            "* input latches", *input_latches(["in"] * 4), "",
            "* timing, decoder and row drivers",
            "xtiming clk cen_l wen_l pchb wlen rden sae wde vdd 0 bittle_timing", decoder_line(),
            *(f"xrow{row} reb{row} web{row} rwl{row} wwl{row} xwl{row} vdd 0 bittle_rowdrv" for row in range(ROWS)), "",
            "* columns, their bitlines without the array, Q loaded as in the fixture",
            *(f"xcol{column} bl{column} blb{column} pchb wde sae clk in q{column} vdd vdda 0 bittle_column"
              for column in range(BITS)),
            *(f"xload{column} q{column} 0 0 vbench vbench qn{column} sky130_fd_sc_hd__inv_2" for column in range(BITS)),
            *(f"cwire{column} q{column} 0 10f" for column in range(BITS)), "",
            "* global wire loads, as in the top level", *global_wires(), "",
            "* output latches",
            "* a latch left at its balance point draws microamperes, so each holds a 1 through the operating point",
            *(f".ic v(xcol{column}.xdo.hold)={{vdd}}" for column in range(BITS))]
    latches = [f"xcol{column}.xdo.{node}" for column in range(BITS) for node in ("hold", "holdb")]
    return deck(name, "periphery and columns in standby", body, ["i(vdd)", "i(vdda)"],
                f"tran 1n {STANDBY_WINDOW_NS[1]:g}n", latches, LEAKAGE_OPTIONS)


def macro_deck(name, header, netlist, stop_ns):
    """The whole macro through the model's sequence, from the cells' .ic start as in the pattern testbench."""
    probes = ["v(clk)", *(f"v(q{index})" for index in range(BITS)), "v(xdut.sae)",
              *(f"v(xdut.{side}{column})" for column in range(BITS) for side in ("bl", "blb"))]
    lines = ["BITTLE model: a write and reads of both data, whole macro", "",
             *includes(header, netlist, LEVELS + FIXTURE), "", *MACRO_OPTIONS, "", *supplies(bench=True), "",
             ".control", "set num_threads=1", f"save {' '.join(probes)}", f"tran 1n {stop_ns:g}n 0 5n uic",
             "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat {' '.join(probes)}", ".endc", "",
             "* every storage node 1 ns before the first edge, printed after the run", f".include {START}", ".end"]
    return "\n".join(lines) + "\n"


# runs

def simulate(folder, name, text, cpu, part):
    """Run one deck in batch mode and add its CPU seconds to cpu[part]."""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    for output in (f"{name}.dat", f"{name}_start.txt"):
        (folder / output).unlink(missing_ok=True)
    with open(log, "wb") as stream:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    cpu[part] = cpu.get(part, 0.0) + seconds
    print(f"model: {name} ran in {seconds:.1f} s of CPU with a peak of {usage.ru_maxrss / 1024:.0f} MB", file=sys.stderr)
    text = log.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0:
        raise BenchError(f"ngspice exited with {os.waitstatus_to_exitcode(status)} on {name}.sp; see {log}")
    if failures := log_failures(text):
        raise BenchError(f"{name}.sp: {failures[0]}; see {log}")
    return wrdata.read(folder / f"{name}.dat")


def check_cells(path, vdd, count):
    try:
        cells.check(path, vdd, count)
    except ValueError as error:
        raise BenchError(f"{Path(path).name}: {error}") from None


def check_latches(path, vdd):
    """Each output latch's hold and holdb, one within RAIL_FRACTION * vdd of vdd and the other of 0."""
    values = cells.read_print(path)
    margin = RAIL_FRACTION * vdd
    for column in range(BITS):
        hold, holdb = (values[f"xcol{column}.xdo.{node}"] for node in ("hold", "holdb"))
        if max(hold, holdb) < vdd - margin or min(hold, holdb) > margin:
            raise BenchError(f"{Path(path).name}: output latch xcol{column} unset at the operating point "
                             f"(hold {hold:.3f} V, holdb {holdb:.3f} V)")


# measurements

def crossing_ns(time, wave, level, rising, after_ns, name):
    """t of the first pass of wave through level after after_ns, in ns."""
    found = crossings(check_time(time), np.asarray(wave, float), level, rising) * 1e9
    found = found[found > after_ns]
    if found.size == 0:
        raise BenchError(f"{name} does not {'rise' if rising else 'fall'} through {level:.4g} V after {after_ns:.3f} ns")
    return float(found[0])


def window_mean(data, name, window_ns):
    return leakage.window_mean(data["time"], data[name], window_ns[0] * 1e-9, window_ns[1] * 1e-9)


def step_charge_fc(time, current, start_ns, stop_ns):
    """Q = integral of current dt over [start_ns, stop_ns], in fC."""
    return integrate(check_time(time), np.asarray(current, float), start_ns * 1e-9, stop_ns * 1e-9) * 1e15


def effective_current_ua(charge_fc, t1_ns, wordline_ns):
    """The steady current that moves charge_fc between RWL's rise and SAE's, in uA."""
    if t1_ns <= wordline_ns:
        raise ValueError(f"SAE at {t1_ns:.4g} ns does not follow RWL at {wordline_ns:.4g} ns")
    return charge_fc / (t1_ns - wordline_ns)


def fit_sense(splits_mv, delays_ns, vdd):
    """Least squares of delay = t0 + tau * ln(vdd / split); returns t0 and tau in ns."""
    splits = np.asarray(splits_mv, float)
    delays = np.asarray(delays_ns, float)
    if splits.size < 2 or splits.size != delays.size:
        raise ValueError(f"{splits.size} splits against {delays.size} delays")
    if np.any(splits <= 0) or np.any(splits >= 1000 * vdd) or np.unique(splits).size < 2:
        raise ValueError("the splits must be at least two different values between 0 and the supply")
    tau, t0 = np.polyfit(np.log(1000 * vdd / splits), delays, 1)
    return float(t0), float(tau)


def model_waves(changes, clock_edges, stop_ns, vdd):
    """CLK and Q of the model as waves from their change times, each change a 1 ps ramp centred on its time.

    changes is [(time_ns, word)] and the waves start at its first change; clock_edges is [(rise_ns, fall_ns)].
    Returns time in s, CLK and the 16 Q waves in V."""
    if not changes:
        raise ValueError("no change of Q")
    start = changes[0][0]
    if any(later[0] <= earlier[0] for earlier, later in zip(changes, changes[1:])) or changes[-1][0] > stop_ns:
        raise ValueError("the changes of Q are not in order between their first and the end")
    half = 0.5e-3
    moments = [time for time, _ in changes[1:]] + [edge for pair in clock_edges for edge in pair]
    time = np.array(sorted({start, stop_ns, *(moment + shift for moment in moments if start < moment < stop_ns
                                              for shift in (-half, half))}))

    def wave(events, initial):
        values = np.full(time.size, float(initial))
        for moment, value in sorted(events):
            values[time > moment] = value
        return values

    words = wave(changes[1:], changes[0][1]).astype(int)
    q = np.array([vdd * ((words >> index) & 1) for index in range(BITS)], float)
    clk = vdd * wave([event for rise, fall in clock_edges for event in ((rise, 1), (fall, 0))], 0)
    return time * 1e-9, clk, q


def bitline_split_mv(data, reads, vdd):
    """Smallest split over the columns at SAE's 50 % rise of each read, in mV."""
    time = check_time(data["time"])
    splits = []
    for cycle in reads:
        enable = crossing_ns(time, data["v(xdut.sae)"], vdd / 2, True, cycle.start_ns - 0.5, f"SAE in cycle {cycle.number}")
        for column in range(BITS):
            bl, blb = (np.interp(enable * 1e-9, time, data[f"v(xdut.{side}{column})"]) for side in ("bl", "blb"))
            splits.append(abs(bl - blb) * 1000)
    return min(splits)


# blocks

def chain(folder, header, netlist, vdd, cpu):
    data = simulate(folder, "model_chain", chain_deck("model_chain", header, netlist), cpu, "chain")
    check_cells(folder / "model_chain_start.txt", vdd, BITS * TILE)
    time, sae = data["time"], data["v(sae)"]
    clock = crossing_ns(time, data["v(clk)"], vdd / 2, True, 0.0, "CLK")
    wordline = crossing_ns(time, data[f"v(rwl{READ_ROW})"], vdd / 2, True, clock, f"RWL{READ_ROW}")
    enable = crossing_ns(time, sae, vdd / 2, True, clock, "SAE")
    rise = crossing_ns(time, sae, 0.9 * vdd, True, clock, "SAE") - crossing_ns(time, sae, 0.1 * vdd, True, clock, "SAE")

    # a column's charge is its reading bitline's less its idle one's, because PCHB, RWL and SAE couple alike
    # into both bitlines and make no split
    charges = []
    for column in range(BITS):
        reading, idle = read_sides(READ_ROW, column)
        current = data[f"i(v{reading}{column})"] - data[f"i(v{idle}{column})"]
        charges.append(step_charge_fc(time, current, clock, enable))
    if min(charges) <= 0:
        raise BenchError(f"a column's read charge at SAE is {min(charges):.4g} fC")
    return {"t1_ns": enable - clock, "wordline_ns": wordline - clock, "sae_rise_ns": rise,
            "read_charge_fc": min(charges),
            "read_current_ua": effective_current_ua(min(charges), enable - clock, wordline - clock)}


def sense(folder, header, netlist, vdd, sae_rise_ns, cpu):
    data = simulate(folder, "model_sense", sense_deck("model_sense", header, netlist, sae_rise_ns), cpu, "sense")
    time = data["time"]
    enable = crossing_ns(time, data["v(sae)"], vdd / 2, True, 0.0, "SAE")
    delays = {True: ([], []), False: ([], [])}
    for copy, _, rising in sense_copies():
        side = "outb" if rising else "out"
        decided = crossing_ns(time, data[f"v({side}_{copy})"], vdd / 2, False, enable, f"{side.upper()} of copy {copy}")
        settled = crossing_ns(time, data[f"v(q_{copy})"], vdd / 2, rising, decided, f"Q of copy {copy}")
        delays[rising][0].append(decided - enable)
        delays[rising][1].append(settled - decided)

    # the model has one output delay, so it takes the direction in which Q is the slower
    rising = max((True, False), key=lambda direction: np.mean(np.add(*delays[direction])))
    amplifier, output = delays[rising]
    t0, tau = fit_sense(SPLITS_MV, amplifier, vdd)
    residual = max(abs(delay - t0 - tau * math.log(1000 * vdd / split)) for split, delay in zip(SPLITS_MV, amplifier))
    print(f"model: Q {'rising' if rising else 'falling'} is the slower; the sense delay fits within "
          f"{residual * 1000:.1f} ps and the output stage spreads {np.ptp(output) * 1000:.1f} ps over "
          f"{SPLITS_MV[0]} to {SPLITS_MV[-1]} mV", file=sys.stderr)
    return {"sense_t0_ns": t0, "sense_tau_ns": tau, "output_ns": float(np.mean(output))}


def read_current(folder, header, netlist, vdd, cpu):
    data = simulate(folder, "model_current", read_current_deck("model_current", header, netlist), cpu, "read current")
    check_cells(folder / "model_current_start.txt", vdd, TILE * TILE)
    currents = [-window_mean(data, f"i(v{read_sides(0, column)[0]}{column})", CURRENT_WINDOW_NS) * 1e6
                for column in range(TILE)]
    if min(currents) <= 0:
        raise BenchError(f"a cell's read current is {min(currents):.4g} uA")
    return {"cell_current_ua": float(np.mean(currents))}


def bitline(folder, header, netlist, vdd, cpu):
    data = simulate(folder, "model_bitline", bitline_deck("model_bitline", header, netlist), cpu, "bitline")
    check_cells(folder / "model_bitline_start.txt", vdd, BITS * TILE)
    capacitances = [step_charge_fc(data["time"], data[f"i(v{side}{column})"], start - 0.5, start + BITLINE_HOLD_NS - 0.1)
                    / BITLINE_STEP_V for side, start in BITLINE_STEPS_NS.items() for column in range(TILE)]
    if min(capacitances) <= 0:
        raise BenchError(f"a bitline's capacitance is {min(capacitances):.4g} fF")
    return {"bitline_ff": float(np.mean(capacitances))}


def rows(folder, header, netlist, vdd, cpu):
    data = simulate(folder, "model_rows", row_deck("model_rows", header, netlist), cpu, "rows")
    check_cells(folder / "model_rows_start.txt", vdd, BITS * TILE)
    supply = leakage.supply_current_na([window_mean(data, "i(vdda)", STANDBY_WINDOW_NS)
                                        + window_mean(data, "i(vbit)", STANDBY_WINDOW_NS)])
    levels = [window_mean(data, f"v(vssv{row})", STANDBY_WINDOW_NS) * 1000 for row in range(TILE)]
    if min(levels) <= 0:
        raise BenchError(f"a row's standby VSSV is {min(levels):.4g} mV")

    data = simulate(folder, "model_vssv", row_deck("model_vssv", header, netlist, levels), cpu, "rows")
    check_cells(folder / "model_vssv_start.txt", vdd, BITS * TILE)
    leaks = [window_mean(data, f"i(vvssv{row})", VSSV_WINDOW_NS) * 1e9 for row in range(TILE)]
    capacitances = [-step_charge_fc(data["time"], data[f"i(vvssv{row})"], VSSV_STEP_NS - 0.05, VSSV_STOP_NS) / (level / 2000)
                    for row, level in enumerate(levels)]
    if min(leaks) <= 0 or min(capacitances) <= 0:
        raise BenchError(f"a row's leakage into VSSV or its capacitance is not positive "
                         f"({min(leaks):.4g} nA, {min(capacitances):.4g} fF)")
    return {"row_vdda_na": supply / TILE, "vssv_mv": float(np.mean(levels)),
            "vssv_ff": float(np.mean(capacitances)), "vssv_leak_na": float(np.mean(leaks))}


def periphery(folder, header, netlist, vdd, cpu):
    data = simulate(folder, "model_periphery", periphery_deck("model_periphery", header, netlist), cpu, "periphery")
    check_latches(folder / "model_periphery_start.txt", vdd)
    return {"periphery_vdd_na": leakage.supply_current_na([window_mean(data, "i(vdd)", STANDBY_WINDOW_NS)]),
            "columns_vdda_na": leakage.supply_current_na([window_mean(data, "i(vdda)", STANDBY_WINDOW_NS)])}


def transistors(folder, header, netlist, vdd, schedule, reads, cpu):
    (folder / "cells_start.txt").unlink(missing_ok=True)
    data = simulate(folder, "model_macro", macro_deck("model_macro", header, netlist, schedule[-1].end_ns), cpu, "macro")
    check_cells(folder / "cells_start.txt", vdd, ROWS * BITS)
    time = check_time(data["time"])
    q = np.array([data[f"v(q{index})"] for index in range(BITS)])
    words, invalid = pattern.sample_words(time, q, [pattern.sample_ns(cycle) * 1e-9 for cycle in reads], vdd)
    pattern.print_misses(reads, words, invalid, "model: transistors, ")
    errors = pattern.bit_errors(words, [cycle.expected for cycle in reads], invalid)
    split = bitline_split_mv(data, reads, vdd)
    if errors:
        raise BenchError(f"the transistors' reads have {errors} bit errors, with a split at SAE of {split:.4g} mV")
    # Q is unknown in the model until its first read, so access is taken over the later reads in both
    delays, missed = pattern.read_delays(time, data["v(clk)"], q, reads[1:], vdd)
    if missed:
        raise BenchError(f"{missed} Q bits of the transistors did not toggle on a read")
    return {"transistor_access_ns": pattern.worst(delays), "transistor_split_mv": split, "bit_errors": errors}


# model

def model_bench(parameters, schedule):
    """The model in a bench that applies the schedule's cycles as the fixture does, and prints each change of Q."""
    events = []
    for cycle in schedule:
        change = cycle.start_ns - SETUP_NS
        if cycle.op == "idle":
            events.append((change, "CEN = 1'b1;"))
            continue
        inputs = f"CEN = 1'b0; WEN = 1'b{int(cycle.op != 'write')}; A = 4'd{cycle.address};"
        if cycle.op == "write":
            inputs += f" D = 16'h{cycle.data:04x};"
        events += [(change, inputs), (cycle.start_ns, "CLK = 1'b1;"), (cycle.start_ns + HIGH_NS, "CLK = 1'b0;")]
    events.append((schedule[-1].end_ns - SETUP_NS, "CEN = 1'b1;"))

    lines = ["`timescale 1ns / 1ps", "", "module model_bench;", "",
             "    logic CLK = 1'b0, CEN = 1'b1, WEN = 1'b1;", "    logic [3:0] A = '0;", "    logic [15:0] D = '0;",
             "    wire [15:0] Q;", "",
             "    bittle #(" + ", ".join(f".{name}({value:.9g})" for name, value in parameters.items()) + ") dut (",
             "        .CLK, .CEN, .WEN, .A, .D, .Q, .VDD(1'b1), .VDDA(1'b1), .VSS(1'b0));", "",
             "    always @(Q)", "        $display(\"q %.4f %b\", $realtime, Q);", "", "    initial begin",
             *(f"        dut.mem[{row}] = 16'h{word:04x};" for row, word in enumerate(START_WORDS))]
    now = 0.0
    for moment, action in sorted(events, key=lambda event: event[0]):
        lines.append(f"        #{moment - now:.4f} {action}")
        now = moment
    lines += [f"        #{schedule[-1].end_ns - now:.4f};",
              "        $display(\"figure split_mv %.6g\", dut.split_mv);",
              "        $display(\"figure offset_mv %.6g\", dut.OFFSET_3SIGMA_MV);",
              "        $display(\"figure access_ns %.6g\", dut.access_ns);",
              "        $display(\"figure vssv_tau_us %.6g\", dut.vssv_tau_us());",
              "        $display(\"figure vssv_settle_us %.6g\", dut.vssv_settle_us());",
              "        $display(\"figure standby_vdda_na %.6g\", dut.standby_vdda_na());",
              "        $display(\"figure standby_vdd_na %.6g\", dut.standby_vdd_na());",
              "        $finish(0);", "    end", "", "endmodule"]
    return "\n".join(lines) + "\n"


MODEL_FIGURES = ("split_mv", "offset_mv", "access_ns", "vssv_tau_us", "vssv_settle_us", "standby_vdda_na", "standby_vdd_na")


def parse_model(text):
    """[(time_ns, word, or None where a bit is unknown)] and {figure: value} from the model bench's output."""
    changes, figures = [], {}
    for line in text.splitlines():
        if match := re.fullmatch(r"q (\S+) ([01xz]{16})", line.strip()):
            changes.append((float(match[1]), None if re.search("[xz]", match[2]) else int(match[2], 2)))
        elif match := re.fullmatch(r"figure (\w+) (\S+)", line.strip()):
            value = float(match[2])
            if not math.isfinite(value):
                raise BenchError(f"the model gives {match[1]} as {match[2]}")
            figures[match[1]] = value
        elif line.strip():
            raise BenchError(f"the model bench printed an unexpected line: {line.strip()[:80]}")
    if missing := [name for name in MODEL_FIGURES if name not in figures]:
        raise BenchError(f"the model bench did not print {', '.join(missing)}")
    return changes, figures


def run_model(folder, parameters, schedule, cpu):
    """Compile and run the model's bench; returns the changes of Q and the model's figures."""
    (folder / "model_bench.sv").write_text(model_bench(parameters, schedule))
    outputs = []
    for tool, command in (("iverilog", ["iverilog", "-g2012", "-Wall", "-o", "model_bench.vvp", str(ROOT / MODEL),
                                        "model_bench.sv"]),
                          ("vvp", ["vvp", "-n", "model_bench.vvp"])):
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        cpu["model"] = cpu.get("model", 0.0) + usage.ru_utime + usage.ru_stime
        (folder / f"model_{tool}.log").write_text(output)
        if os.waitstatus_to_exitcode(status) != 0:
            raise BenchError(f"{tool} exited with {os.waitstatus_to_exitcode(status)}; see {folder / f'model_{tool}.log'}")
        outputs.append(output)
    if outputs[0].strip():
        raise BenchError(f"iverilog warns about the model: {outputs[0].strip().splitlines()[0]}")
    return parse_model(outputs[1])


def model_access(changes, schedule, reads, vdd, split_mv, offset_mv):
    """Worst access of the model over the reads, measured as measure.pattern measures the transistors.

    None where the model gives every read as unknown because its split lies below its offset."""
    known = [index for index, (_, word) in enumerate(changes) if word is not None]
    if not known:
        if split_mv < offset_mv:
            return None
        raise BenchError("the model's Q never took a known value")
    if unknown := [time for time, word in changes[known[0]:] if word is None]:
        raise BenchError(f"the model's Q went unknown at {unknown[0]:.3f} ns")
    edges = [(cycle.start_ns, cycle.start_ns + HIGH_NS) for cycle in schedule if cycle.op != "idle"]
    time, clk, q = model_waves(changes[known[0]:], edges, schedule[-1].end_ns, vdd)
    words, invalid = pattern.sample_words(time, q, [pattern.sample_ns(cycle) * 1e-9 for cycle in reads], vdd)
    pattern.print_misses(reads, words, invalid, "model: the model, ")
    if errors := pattern.bit_errors(words, [cycle.expected for cycle in reads], invalid):
        raise BenchError(f"the model's reads have {errors} bit errors")
    delays, missed = pattern.read_delays(time, clk, q, reads, vdd)
    if missed:
        raise BenchError(f"{missed} Q bits of the model did not toggle on a read")
    return pattern.worst(delays)


def note(found):
    """Each block's figures on stderr as it finishes, so that a later failure leaves them in the log."""
    print("model: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()), file=sys.stderr)
    return found


def main():
    cpu = {}
    try:
        header, netlist, folder, vdd = environment()
        schedule = pattern.read_schedule(ROOT / SCHEDULE)
        reads = [cycle for cycle in schedule if cycle.op == "read"]
        if len(reads) < 3:
            raise BenchError(f"{SCHEDULE} must hold at least three reads")

        figures = note(chain(folder, header, netlist, vdd, cpu))
        figures |= note(sense(folder, header, netlist, vdd, figures["sae_rise_ns"], cpu))
        figures |= note(read_current(folder, header, netlist, vdd, cpu))
        figures |= note(bitline(folder, header, netlist, vdd, cpu))
        figures |= note(rows(folder, header, netlist, vdd, cpu))
        figures |= note(periphery(folder, header, netlist, vdd, cpu))
        figures |= note(transistors(folder, header, netlist, vdd, schedule, reads, cpu))

        parameters = {"VDD_V": vdd, "T1_NS": figures["t1_ns"], "T_WORDLINE_NS": figures["wordline_ns"],
                      "I_READ_UA": figures["read_current_ua"], "C_BITLINE_FF": figures["bitline_ff"],
                      "T_SENSE0_NS": figures["sense_t0_ns"], "TAU_SENSE_NS": figures["sense_tau_ns"],
                      "T_OUTPUT_NS": figures["output_ns"], "T_SETUP_NS": SETUP_NS,
                      "I_ROW_VDDA_NA": figures["row_vdda_na"], "I_COLUMNS_VDDA_NA": figures["columns_vdda_na"],
                      "I_PERIPHERY_VDD_NA": figures["periphery_vdd_na"], "V_VSSV_STANDBY_MV": figures["vssv_mv"],
                      "C_VSSV_FF": figures["vssv_ff"], "I_VSSV_LEAK_NA": figures["vssv_leak_na"]}
        changes, model = run_model(folder, parameters, schedule, cpu)
        access = model_access(changes, schedule, reads[1:], vdd, model["split_mv"], model["offset_mv"])
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"model: {wrdata.message(error)}", file=sys.stderr)
        return 1

    print(f"model: CPU {', '.join(f'{part} {seconds:.1f} s' for part, seconds in cpu.items())}, "
          f"total {sum(cpu.values()):.1f} s", file=sys.stderr)
    transistor = figures["transistor_access_ns"]
    # a model that gives reads as failing where the transistors make them has no access to compare, so the
    # error is printed as 100 %, a disagreement that no access could reduce
    if access is None:
        print(f"model: the model gives every read as unknown (split {model['split_mv']:.4g} mV below its "
              f"offset {model['offset_mv']:.4g} mV), while the transistors read without error", file=sys.stderr)
        results = {"transistor_access_ns": transistor, "access_error_pct": 100.0}
    else:
        results = {"access_ns": access, "transistor_access_ns": transistor,
                   "access_error_pct": abs(access - transistor) / transistor * 100}
    results |= {
               "split_mv": model["split_mv"], "standby_vdda_na": model["standby_vdda_na"],
               "standby_vdd_na": model["standby_vdd_na"], "vssv_tau_us": model["vssv_tau_us"],
               "vssv_settle_us": model["vssv_settle_us"]}
    results |= {name: value for name, value in figures.items() if name not in results}
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
