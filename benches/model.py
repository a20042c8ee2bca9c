#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import cells, leakage, pattern, wrdata  # noqa: E402
from measure.waveform import check_time, crossings, integrate  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
import generate_decks as decks  # noqa: E402
from generate_stimulus import HIGH_NS, MODEL_START_WORDS, SETUP_NS  # noqa: E402
from standby import BenchError, includes, log_failures  # noqa: E402
from standby import environment as signoff_environment  # noqa: E402

BITS = ROWS = 16
TILE = 4
MODEL = "model/bittle.sv"
SCHEDULE = "benches/model.schedule.csv"
DECKS = "benches/model"
NAMES = ("chain", "sense", "sense_offset", "current", "bitline", "rows", "vssv", "split", "split_nominal", "periphery",
         "macro")
# the tile comes with the cells in signoff's netlist, extracted from its layout
LEVELS = ["spice/bittle_array.spice", "spice/bittle_column.spice", "spice/bittle.spice"]
FIXTURE = ["benches/macro_fixture.spice", "benches/model.stim.spice"]
START = "benches/cells_start.spice"
START_WORDS = MODEL_START_WORDS

# sense amplifier and output stage
SPLITS_MV = (100, 150, 200, 300, 400, 600, 800)
OFFSET_COPIES = decks.COPIES

# split copies
SPLIT_COPIES = decks.SPLIT_COPIES
# the share of each net's load in the chain block that a copy lumps: every precharge gate, the other 15 final gates
# and amplifiers, 28 of the row's 32 read gates and three of its four tails
LUMPED_SHARES = {"pchb": 1.0, "rden": 15 / 16, "sae": 15 / 16, f"rwl{decks.READ_ROW}": 28 / 32,
                 f"xwl{decks.READ_ROW}": 3 / 4}

# read current
CURRENT_WINDOW_NS = (1.0, 2.0)

# bitline
BITLINE_STEP_V = 0.3

# standby
STANDBY_WINDOW_NS = (10.0, 20.0)
VSSV_WINDOW_NS = (2.0, 4.5)

# a node is at its rail when within this share of the supply
RAIL_FRACTION = 0.1


def environment():
    return signoff_environment([MODEL, SCHEDULE, START, *LEVELS, *FIXTURE, *(f"{DECKS}/{name}.sp" for name in NAMES)])


def assemble(text, header, netlist, conditions=None):
    """A block deck with signoff's header and netlist after its title, and each condition's .param after its own.

    ngspice takes the last definition of a parameter, so each condition follows the deck's default."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith(("*", ".")):
        raise BenchError("a block deck must begin with its title line")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"the deck '{lines[0]}' has no .end line")
    overrides = []
    for name, value in (conditions or {}).items():
        if not re.search(rf"(?im)^\.param\b.*\s{re.escape(name)}\s*=", " " + text):
            raise BenchError(f"the deck '{lines[0]}' sets no .param {name}")
        overrides.append(f".param {name}={value:.6g}")
    body = lines[1:ends[-1]]
    return "\n".join([lines[0], *includes(header, netlist), *body,
                      *(["* conditions from the model testbench", *overrides] if overrides else []), ".end"]) + "\n"


def block(name, header, netlist, conditions=None):
    return assemble((ROOT / DECKS / f"{name}.sp").read_text(), header, netlist, conditions)


# runs

def simulate(folder, name, text, cpu, part):
    """Run one deck in batch mode, add its CPU seconds to cpu[part], and return its log."""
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
    return text


def waves(folder, name, text, cpu, part):
    simulate(folder, name, text, cpu, part)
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


def bitline_splits_mv(data, columns, stored, after_ns, vdd, prefix=""):
    """Each column's bitline split at SAE's first 50 % rise after after_ns, the idle bitline less the reading one,
    in mV.

    The amplifier's input pair resolves the split on the bitlines themselves from SAE's rise. A stored 0 reads on
    BL; stored(column) is the bit that the column reads. A negative split reads the wrong way."""
    time = check_time(data["time"])
    name = f"SAE of {prefix.rstrip('.')}" if prefix else "SAE"
    sae_ns = crossing_ns(time, data[f"v({prefix}sae)"], vdd / 2, True, after_ns, name)
    splits = []
    for column in columns:
        reading, idle = ("blb", "bl") if stored(column) else ("bl", "blb")
        splits.append((np.interp(sae_ns * 1e-9, time, data[f"v({prefix}{idle}{column})"])
                       - np.interp(sae_ns * 1e-9, time, data[f"v({prefix}{reading}{column})"])) * 1000)
    return splits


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


def parse_offsets(text, count):
    """[offset in mV] of each copy from the lines 'offset COPY VALUE' of the offset deck's log, in copy order."""
    found = {}
    for copy, value in re.findall(r"(?m)^offset (\S+) (\S+)\s*$", text):
        try:
            index, offset = int(copy), float(value)
        except ValueError:
            raise BenchError(f"the offset line 'offset {copy} {value}' is not a copy and a number") from None
        if not 0 <= index < count or index in found or not math.isfinite(offset):
            raise BenchError(f"the offset line 'offset {copy} {value}' is out of range, repeated or not finite")
        found[index] = offset
    if len(found) != count:
        raise BenchError(f"{len(found)} of {count} sense amplifier offsets were printed")
    return [found[index] for index in range(count)]


def load_ff(time, voltage, current, after_ns):
    """C = Q / dV of a net from after_ns to its highest point after it, from the current through its load, in fF."""
    time = check_time(time)
    voltage = np.asarray(voltage, float)
    later = np.flatnonzero(time * 1e9 >= after_ns)
    if later.size < 2:
        raise ValueError(f"no points after {after_ns:.4g} ns")
    peak = later[np.argmax(voltage[later])]
    swing = voltage[peak] - np.interp(after_ns * 1e-9, time, voltage)
    if swing <= 0:
        raise ValueError(f"the net does not rise after {after_ns:.4g} ns")
    return step_charge_fc(time, current, after_ns, time[peak] * 1e9) / swing


def copy_splits(data, count, after_ns, vdd):
    """Each copy's bitline split at SAE's rise (BLB0 less BL0, in mV) and its window from the read wordline's rise
    to SAE's (in ps), both edges at half the supply after after_ns.

    Every copy must stand at rest at after_ns: its read wordline and SAE low, its amplifier's sense, senseb, di and
    dib and its cells' qb high, each within RAIL_FRACTION * vdd of its rail, and its cells' q below half the
    supply."""
    time = check_time(data["time"])
    margin = RAIL_FRACTION * vdd
    cells = [f"xcell{column}.{node}" for column in range(decks.TILE) for node in ("q", "qb")]
    low, high = ("rwl", "sae"), ("xsa.sense", "xsa.senseb", "xsa.di", "xsa.dib", *cells[1::2])
    splits, windows = [], []
    for copy in range(count):
        name = f"xcopy{copy}"
        levels = {node: float(np.interp(after_ns * 1e-9, time, data[f"v({name}.{node})"]))
                  for node in (*low, *high, *cells[::2])}
        if max(levels[node] for node in low) > margin or min(levels[node] for node in high) < vdd - margin or \
                max(levels[node] for node in cells[::2]) > vdd / 2:
            raise BenchError(f"{name} is not at rest before the clock edge ("
                             + ", ".join(f"{node} {value:.3f} V" for node, value in levels.items()) + ")")
        wordline = crossing_ns(time, data[f"v({name}.rwl)"], vdd / 2, True, after_ns, f"the read wordline of {name}")
        sense = crossing_ns(time, data[f"v({name}.sae)"], vdd / 2, True, after_ns, f"SAE of {name}")
        splits.append((np.interp(sense * 1e-9, time, data[f"v({name}.blb0)"])
                       - np.interp(sense * 1e-9, time, data[f"v({name}.bl0)"])) * 1000)
        windows.append((sense - wordline) * 1000)
    return splits, windows


def statistics(values):
    """Mean and sample standard deviation."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("the statistics need at least two finite values")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def read_margin_mv(split_mean, split_sigma, offset_mean, offset_sigma):
    """split mean - |offset mean| - 3 * sqrt(split sigma^2 + offset sigma^2), in mV."""
    if not all(map(math.isfinite, (split_mean, split_sigma, offset_mean, offset_sigma))):
        raise ValueError("the margin needs finite means and sigmas")
    if split_sigma < 0 or offset_sigma < 0:
        raise ValueError("a sigma is negative")
    return split_mean - abs(offset_mean) - 3 * math.hypot(split_sigma, offset_sigma)


def offset_statistics(offsets_mv):
    """Mean, sample standard deviation and |mean| + 3 sigma, the worse direction's mean plus 3 sigma, in mV."""
    offsets = np.asarray(offsets_mv, float)
    if offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("the offset statistics need at least two finite offsets")
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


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


def macro_split_mv(data, reads, vdd):
    """Smallest bitline split at SAE over the columns and reads of the whole macro, each signed the way its read
    must go, in mV."""
    splits = []
    for cycle in reads:
        splits += bitline_splits_mv(data, range(BITS), lambda column: (cycle.expected >> column) & 1,
                                    cycle.start_ns - 0.5, vdd, "xdut.")
    return min(splits)


def error_pct(model, transistor):
    """|model - transistor| / transistor * 100."""
    if transistor <= 0:
        raise ValueError(f"the transistors' figure {transistor:.4g} is not positive")
    return abs(model - transistor) / transistor * 100


# blocks

def chain(folder, header, netlist, vdd, cpu):
    data = waves(folder, "chain", block("chain", header, netlist), cpu, "chain")
    check_cells(folder / "chain_start.txt", vdd, len(decks.CHAIN_TILES) * TILE * TILE)
    time, sae = data["time"], data["v(sae)"]
    clock = crossing_ns(time, data["v(clk)"], vdd / 2, True, 0.0, "CLK")
    wordline = crossing_ns(time, data[f"v(rwl{decks.READ_ROW})"], vdd / 2, True, clock, f"RWL{decks.READ_ROW}")
    sae_ns = crossing_ns(time, sae, vdd / 2, True, clock, "SAE")
    rise = crossing_ns(time, sae, 0.9 * vdd, True, clock, "SAE") - crossing_ns(time, sae, 0.1 * vdd, True, clock, "SAE")
    splits = bitline_splits_mv(data, decks.FULL_COLUMNS, partial(decks.chain_bit, decks.READ_ROW), clock, vdd)
    if min(splits) <= 0:
        raise BenchError(f"a column's bitline split at SAE is {min(splits):.4g} mV in the chain block")
    loads = {}
    for net in decks.LOADS:
        try:
            loads[f"{net}_load_ff"] = load_ff(time, data[f"v({net})"], data[f"i(vload_{net})"], clock)
        except ValueError as error:
            raise BenchError(f"the load of {net.upper()} in the chain block: {error}") from None
    vssv = np.interp((clock - 0.1) * 1e-9, time, data[f"v(vssv{decks.READ_ROW})"]) * 1000
    return {"t1_ns": sae_ns - clock, "wordline_ns": wordline - clock, "sae_rise_ns": rise,
            "chain_split_mv": min(splits), "chain_vssv_mv": vssv, **loads}


def sense(folder, header, netlist, vdd, sae_rise_ns, cpu):
    # a straight ramp with the 10 to 90 % time of SAE in the chain block
    conditions = {f"split{index}": split / 1000 for index, split in enumerate(SPLITS_MV, start=1)}
    conditions["ramp"] = sae_rise_ns / 0.8 * 1e-9
    data = waves(folder, "sense", block("sense", header, netlist, conditions), cpu, "sense")
    time = data["time"]
    sae_ns = crossing_ns(time, data["v(sae)"], vdd / 2, True, 0.0, "SAE")
    delays = {True: ([], []), False: ([], [])}
    for index in range(1, len(SPLITS_MV) + 1):
        for rising in (True, False):
            copy = f"{'r' if rising else 'f'}{index}"
            side = "out" if rising else "outb"
            decided = crossing_ns(time, data[f"v({side}_{copy})"], vdd / 2, True, sae_ns, f"{side.upper()} of copy {copy}")
            settled = crossing_ns(time, data[f"v(q_{copy})"], vdd / 2, rising, decided, f"Q of copy {copy}")
            delays[rising][0].append(decided - sae_ns)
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


def sense_offset(folder, header, netlist, cpu):
    log = simulate(folder, "sense_offset", block("sense_offset", header, netlist), cpu, "sense offset")
    mean, sigma, worst = offset_statistics(parse_offsets(log, OFFSET_COPIES))
    return {"offset_mean_mv": mean, "offset_sigma_mv": sigma, "offset_mv": worst}


def read_current(folder, header, netlist, vdd, cpu):
    data = waves(folder, "current", block("current", header, netlist), cpu, "read current")
    check_cells(folder / "current_start.txt", vdd, TILE * TILE)
    currents = [-window_mean(data, f"i(v{'blb' if decks.checkerboard_bit(0, column) else 'bl'}{column})",
                             CURRENT_WINDOW_NS) * 1e6 for column in range(TILE)]
    if min(currents) <= 0:
        raise BenchError(f"a cell's read current is {min(currents):.4g} uA")
    return {"cell_current_ua": float(np.mean(currents))}


def bitline(folder, header, netlist, vdd, cpu):
    data = waves(folder, "bitline", block("bitline", header, netlist, {"step": BITLINE_STEP_V}), cpu, "bitline")
    check_cells(folder / "bitline_start.txt", vdd, BITS * TILE)
    capacitances = [step_charge_fc(data["time"], data[f"i(v{side}{column})"], start - 0.5,
                                   start + decks.BITLINE_HOLD_NS - 0.1) / BITLINE_STEP_V
                    for side, start in decks.BITLINE_STEPS_NS.items() for column in range(TILE)]
    if min(capacitances) <= 0:
        raise BenchError(f"a bitline's capacitance is {min(capacitances):.4g} fF")
    return {"bitline_ff": float(np.mean(capacitances))}


def rows(folder, header, netlist, vdd, cpu):
    data = waves(folder, "rows", block("rows", header, netlist), cpu, "rows")
    check_cells(folder / "rows_start.txt", vdd, BITS * TILE)
    supply = leakage.supply_current_na([window_mean(data, "i(vdda)", STANDBY_WINDOW_NS)
                                        + window_mean(data, "i(vbit)", STANDBY_WINDOW_NS)])
    levels = [window_mean(data, f"v(vssv{row})", STANDBY_WINDOW_NS) * 1000 for row in range(TILE)]
    if min(levels) <= 0:
        raise BenchError(f"a row's standby VSSV is {min(levels):.4g} mV")

    conditions = {f"vssv{row}": level / 1000 for row, level in enumerate(levels)}
    data = waves(folder, "vssv", block("vssv", header, netlist, conditions), cpu, "rows")
    check_cells(folder / "vssv_start.txt", vdd, BITS * TILE)
    leaks = [window_mean(data, f"i(vvssv{row})", VSSV_WINDOW_NS) * 1e9 for row in range(TILE)]
    capacitances = [-step_charge_fc(data["time"], data[f"i(vvssv{row})"], decks.VSSV_STEP_NS - 0.05,
                                    decks.VSSV_STOP_NS) / (level / 2000) for row, level in enumerate(levels)]
    if min(leaks) <= 0 or min(capacitances) <= 0:
        raise BenchError(f"a row's leakage into VSSV or its capacitance is not positive "
                         f"({min(leaks):.4g} nA, {min(capacitances):.4g} fF)")
    return {"row_vdda_na": supply / TILE, "vssv_mv": float(np.mean(levels)),
            "vssv_ff": float(np.mean(capacitances)), "vssv_leak_na": float(np.mean(leaks))}


def split(folder, header, netlist, vdd, loads, cpu):
    conditions = {"cbitline": loads["bitline_ff"] * 1e-15, "cvssv": loads["vssv_ff"] / decks.TILE * 1e-15,
                  "vssv_start": loads["chain_vssv_mv"] / 1000}
    conditions |= {f"c{net.rstrip('0123456789')}": loads[f"{net}_load_ff"] * share * 1e-15
                   for net, share in LUMPED_SHARES.items()}
    found = {}
    for name, count in (("split_nominal", 1), ("split", SPLIT_COPIES)):
        data = waves(folder, name, block(name, header, netlist, conditions), cpu, "split")
        clock = crossing_ns(data["time"], data["v(clk)"], vdd / 2, True, 0.0, "CLK")
        found[name] = copy_splits(data, count, clock, vdd)
    nominal = found["split_nominal"][0][0]
    splits, windows = found["split"]
    mean, sigma = statistics(splits)
    return {"split_mean_mv": mean, "split_sigma_mv": sigma, "split_min_mv": min(splits),
            "window_sigma_ps": statistics(windows)[1], "copy_nominal_mv": nominal,
            "copy_error_pct": (nominal - loads["chain_split_mv"]) / loads["chain_split_mv"] * 100}


def periphery(folder, header, netlist, vdd, cpu):
    data = waves(folder, "periphery", block("periphery", header, netlist), cpu, "periphery")
    check_latches(folder / "periphery_start.txt", vdd)
    return {"periphery_vdd_na": leakage.supply_current_na([window_mean(data, "i(vdd)", STANDBY_WINDOW_NS)]),
            "columns_vdda_na": leakage.supply_current_na([window_mean(data, "i(vdda)", STANDBY_WINDOW_NS)])}


def transistors(folder, header, netlist, vdd, reads, cpu):
    (folder / "cells_start.txt").unlink(missing_ok=True)
    data = waves(folder, "macro", block("macro", header, netlist), cpu, "macro")
    check_cells(folder / "cells_start.txt", vdd, ROWS * BITS)
    time = check_time(data["time"])
    q = np.array([data[f"v(q{index})"] for index in range(BITS)])
    words, invalid = pattern.sample_words(time, q, [pattern.sample_ns(cycle) * 1e-9 for cycle in reads], vdd)
    pattern.print_misses(reads, words, invalid, "model: transistors, ")
    errors = pattern.bit_errors(words, [cycle.expected for cycle in reads], invalid)
    split = macro_split_mv(data, reads, vdd)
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
    if garbled := [name for name, value in parameters.items() if not math.isfinite(value)]:
        raise BenchError(f"the model's parameter {garbled[0]} is {parameters[garbled[0]]}")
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
              "        $display(\"figure spread_mv %.6g\", dut.spread_mv);",
              "        $display(\"figure margin_mv %.6g\", dut.margin_mv);",
              "        $display(\"figure access_ns %.6g\", dut.access_ns);",
              "        $display(\"figure vssv_tau_us %.6g\", dut.vssv_tau_us());",
              "        $display(\"figure vssv_settle_us %.6g\", dut.vssv_settle_us());",
              "        $display(\"figure standby_vdda_na %.6g\", dut.standby_vdda_na());",
              "        $display(\"figure standby_vdd_na %.6g\", dut.standby_vdd_na());",
              "        $finish(0);", "    end", "", "endmodule"]
    return "\n".join(lines) + "\n"


MODEL_FIGURES = ("split_mv", "spread_mv", "margin_mv", "access_ns", "vssv_tau_us", "vssv_settle_us",
                 "standby_vdda_na", "standby_vdd_na")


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


def model_access(changes, schedule, reads, vdd, margin_mv):
    """Worst access of the model over the reads, measured as measure.pattern measures the transistors.

    None where the model gives every read as unknown because its split lies below its offset."""
    known = [index for index, (_, word) in enumerate(changes) if word is not None]
    if not known:
        if margin_mv < 0:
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
        if not any(cycle.address == decks.READ_ROW for cycle in reads):
            raise BenchError(f"{SCHEDULE} must read row {decks.READ_ROW}, the chain block's row")

        figures = note(chain(folder, header, netlist, vdd, cpu))
        figures |= note(sense(folder, header, netlist, vdd, figures["sae_rise_ns"], cpu))
        figures |= note(sense_offset(folder, header, netlist, cpu))
        figures |= note(read_current(folder, header, netlist, vdd, cpu))
        figures |= note(bitline(folder, header, netlist, vdd, cpu))
        figures |= note(rows(folder, header, netlist, vdd, cpu))
        figures |= note(split(folder, header, netlist, vdd, figures, cpu))
        figures |= note(periphery(folder, header, netlist, vdd, cpu))
        figures |= note(transistors(folder, header, netlist, vdd, reads, cpu))

        # the effective current gives the chain block's split into a bitline of the bitline block's capacitance
        figures["read_charge_fc"] = figures["chain_split_mv"] * figures["bitline_ff"] / 1000
        figures["read_current_ua"] = effective_current_ua(figures["read_charge_fc"], figures["t1_ns"],
                                                          figures["wordline_ns"])
        parameters = {"VDD_V": vdd, "T1_NS": figures["t1_ns"], "T_WORDLINE_NS": figures["wordline_ns"],
                      "I_READ_UA": figures["read_current_ua"], "C_BITLINE_FF": figures["bitline_ff"],
                      "T_SENSE0_NS": figures["sense_t0_ns"], "TAU_SENSE_NS": figures["sense_tau_ns"],
                      "T_OUTPUT_NS": figures["output_ns"], "SPLIT_SIGMA_MV": figures["split_sigma_mv"],
                      "OFFSET_MEAN_MV": figures["offset_mean_mv"], "OFFSET_SIGMA_MV": figures["offset_sigma_mv"],
                      "T_SETUP_NS": SETUP_NS, "I_ROW_VDDA_NA": figures["row_vdda_na"],
                      "I_COLUMNS_VDDA_NA": figures["columns_vdda_na"], "I_PERIPHERY_VDD_NA": figures["periphery_vdd_na"],
                      "V_VSSV_STANDBY_MV": figures["vssv_mv"], "C_VSSV_FF": figures["vssv_ff"],
                      "I_VSSV_LEAK_NA": figures["vssv_leak_na"]}
        changes, model = run_model(folder, parameters, schedule, cpu)
        expected = read_margin_mv(model["split_mv"], figures["split_sigma_mv"], figures["offset_mean_mv"],
                                  figures["offset_sigma_mv"])
        if not math.isclose(model["margin_mv"], expected, rel_tol=1e-4, abs_tol=1e-3):
            raise BenchError(f"the model's margin {model['margin_mv']:.6g} mV is not {expected:.6g} mV from its inputs")
        access = model_access(changes, schedule, reads[1:], vdd, model["margin_mv"])
        split_error = error_pct(model["split_mv"], figures["transistor_split_mv"])
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"model: {wrdata.message(error)}", file=sys.stderr)
        return 1

    print(f"model: CPU {', '.join(f'{part} {seconds:.1f} s' for part, seconds in cpu.items())}, "
          f"total {sum(cpu.values()):.1f} s", file=sys.stderr)
    transistor = figures["transistor_access_ns"]
    # a model that gives reads as failing where the transistors make them has no access to compare, so the
    # error is printed as 100 %, a disagreement that no access could reduce
    if access is None:
        print(f"model: the model gives every read as unknown (margin {model['margin_mv']:.4g} mV), while the "
              "transistors read without error", file=sys.stderr)
        results = {"transistor_access_ns": transistor, "access_error_pct": 100.0}
    else:
        results = {"access_ns": access, "transistor_access_ns": transistor,
                   "access_error_pct": error_pct(access, transistor)}
    results |= {"split_mv": model["split_mv"], "split_error_pct": split_error, "model_margin_mv": model["margin_mv"],
                "split_mean_mv": figures["split_mean_mv"], "split_sigma_mv": figures["split_sigma_mv"],
                "offset_mean_mv": figures["offset_mean_mv"], "offset_sigma_mv": figures["offset_sigma_mv"],
                "standby_vdda_na": model["standby_vdda_na"], "standby_vdd_na": model["standby_vdd_na"],
                "vssv_tau_us": model["vssv_tau_us"], "vssv_settle_us": model["vssv_settle_us"]}
    results |= {name: value for name, value in figures.items() if name not in results}
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
