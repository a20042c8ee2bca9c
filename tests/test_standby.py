import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from measure import pattern

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("standby", ROOT / "benches" / "standby.py")
standby = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standby)


def cycle(number, start, end, op, address=None, expected=None):
    return pattern.Cycle(number, start, end, op, address, None, expected)


def test_clean_log_passes():
    log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\nNote: Simulation executed from .control section\n")
    assert standby.log_failures(log) == []


@pytest.mark.parametrize("line", ["Note: Transient op started", "Note: Transient op finished successfully",
                                  "Error: unknown subckt: xdut bittle", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted"])
def test_failed_run_is_caught(line):
    assert standby.log_failures(f"Circuit: deck\n{line}\nNote: Simulation executed from .control section\n") == [line]


def test_window_lies_in_the_standby_stop():
    schedule = pattern.read_schedule(ROOT / standby.SCHEDULE)
    (start, stop), reads, end = standby.windows(schedule)
    idle = schedule[0]
    assert idle.op == "idle"
    assert idle.start_ns < start < stop <= idle.end_ns - 4.0
    assert [read.address for read in reads] == [reads[0].address] * 2
    assert end == schedule[-1].end_ns


def test_schedule_without_a_stop_fails():
    schedule = [cycle(0, 10, 20, "read", 3, 0xAAAA), cycle(1, 20, 30, "read", 3, 0xAAAA)]
    with pytest.raises(standby.BenchError):
        standby.windows(schedule)


def test_reference_holds_every_tail_on():
    deck = standby.reference_deck("header.spice", "cells.spice", 15, 1005.0)
    ports = re.search(r"(?m)^xarray (.*) bittle_array$", deck)[1].split()
    assert ports[32:64] == ["VSS"] * 32
    assert ports[64:80] == ["VDD"] * 16
    assert len(re.findall(r"(?m)^xpre\d+ bl\d+ blb\d+ VSS VDDA bittle_precharge$", deck)) == 16
    assert len(re.findall(r"(?m)^xwd\d+ bl\d+ blb\d+ VDD VSS VDDA VDD VSS bittle_wdrv$", deck)) == 16


@pytest.mark.parametrize("build", [standby.macro_deck, standby.reference_deck])
def test_decks_take_corner_and_seed_from_signoff(build):
    deck = build("/run/header.spice", "/run/cells.spice", 15, 1040.0)
    assert '.include "/run/header.spice"' in deck and '.include "/run/cells.spice"' in deck
    assert not re.search(r"(?im)^\.(temp|option\w*\s+.*seed)", deck)
    # only stored 1s are held through the operating point, so that no stored 0 pins vssv
    assert not re.search(r"(?im)^\.ic\b.*=\s*0\b", deck)


def test_wake_errors_count_wrong_bits():
    reads = [cycle(1, 10, 20, "read", 15, 0xAAAA), cycle(3, 30, 40, "read", 15, 0x5555)]
    time = np.linspace(0, 40e-9, 401)
    words = np.where(time < 25e-9, 0xAAAA, 0x5555)
    data = {"time": time} | {f"v(q{bit})": 1.8 * ((words >> bit) & 1) for bit in range(16)}
    assert standby.wake_errors(data, reads, 1.8) == 0
    data["v(q3)"] = 1.8 - data["v(q3)"]
    assert standby.wake_errors(data, reads, 1.8) == 2


def start_values(vdd=1.8, vssv=0.08, words=None, latches=True):
    """The printed operating point: cells holding words (default checkerboard) over vssv, output latches holding 1."""
    words = words or [0x5555 if row % 2 else 0xAAAA for row in range(standby.ROWS)]
    values = {}
    if latches:
        for column in range(standby.COLUMNS):
            hold, holdb = standby.latch_nodes(column)
            values[hold], values[holdb] = vdd, 0.0
    for row in range(standby.ROWS):
        values[standby.vssv_node(row)] = vssv
        for column in range(standby.COLUMNS):
            q, qb = standby.storage_nodes(row, column)
            high = (words[row] >> column) & 1
            values[q], values[qb] = (vdd, vssv) if high else (vssv, vdd)
    return values


def write_start(path, values):
    path.write_text("".join(f"v({node})[0] = {value:.6e}\n" for node, value in values.items()))
    return path


@pytest.mark.parametrize("latches", [True, False])
def test_start_control_prints_every_cell(latches):
    saves, prints = standby.start_control("standby_macro", latches)
    assert len(saves) == len(prints) == standby.ROWS + latches
    assert prints[0].endswith("> standby_macro_start.txt") and all(p.endswith(">> standby_macro_start.txt") for p in prints[1:])
    printed = re.findall(r"v\(([^)]+)\)\[0\]", " ".join(prints))
    assert len(printed) == len(set(printed)) == standby.ROWS * (2 * standby.COLUMNS + 1) + 2 * standby.COLUMNS * latches


def test_macro_sets_its_output_latches():
    deck = standby.macro_deck("header.spice", "cells.spice", 15, 1040.0)
    held = re.findall(r"(?m)^(rheld_latch\d+) xdut\.xcol\d+\.xdo\.hold vdd 1k$", deck)
    assert len(set(held)) == 16
    assert "xcol" not in standby.reference_deck("header.spice", "cells.spice", 15, 1040.0)


@pytest.mark.parametrize("build, count", [(standby.macro_deck, 256 + 16), (standby.reference_deck, 256)])
def test_decks_open_every_hold_before_the_window(build, count):
    deck = build("header.spice", "cells.spice", 15, 1040.0)
    opened = re.findall(r"(?m)^alter (rheld\w+) = 1e15$", deck)
    assert len(set(opened)) == len(opened) == count
    stop = re.search(r"(?m)^stop when time > (\S+)n$", deck)
    assert stop and float(stop.group(1)) < 10
    assert deck.index("\ntran ") < deck.index("\nalter ") < deck.index("\nresume") < deck.index("\nwrdata ")


@pytest.mark.parametrize("build", [standby.macro_deck, standby.reference_deck])
def test_decks_print_the_start_after_the_run(build):
    deck = build("header.spice", "cells.spice", 15, 1040.0)
    tran = deck.index("\ntran ")
    assert deck.rindex("\nsave ") < tran < deck.index("\nprint ")


@pytest.mark.parametrize("words", [None, [0xFFFF] * 16, [0x0000] * 16])
@pytest.mark.parametrize("latches", [True, False])
def test_set_array_passes(tmp_path, words, latches):
    path = write_start(tmp_path / "start.txt", start_values(words=words, latches=latches))
    standby.check_start(path, 1.8, "", latches)


def test_low_node_sits_at_its_raised_vssv(tmp_path):
    values = start_values(vdd=1.98, vssv=0.35)
    standby.check_start(write_start(tmp_path / "start.txt", values), 1.98, "", True)
    values[standby.vssv_node(3)] = 0.0
    with pytest.raises(standby.BenchError, match="16 of 256 cells unset"):
        standby.check_start(write_start(tmp_path / "start.txt", values), 1.98, "", True)


@pytest.mark.parametrize("q, qb", [(0.86, 0.86), (1.8, 1.8), (0.08, 0.08), (1.5, 0.08), (1.8, 0.4)])
def test_unset_cell_fails(tmp_path, q, qb):
    values = start_values()
    node_q, node_qb = standby.storage_nodes(2, 7)
    values[node_q], values[node_qb] = q, qb
    path = write_start(tmp_path / "start.txt", values)
    with pytest.raises(standby.BenchError, match=r"1 of 256 cells unset at the operating point, first xdut\.xarray\.xt0_1\.xc2_3 "):
        standby.check_start(path, 1.8, "", True)


def test_stepping_is_named(tmp_path):
    values = start_values()
    for column in range(standby.COLUMNS):
        for node in standby.storage_nodes(2, column):
            values[node] = 0.86
    path = write_start(tmp_path / "start.txt", values)
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    with pytest.raises(standby.BenchError, match="16 of 256 cells unset at the operating point after gmin stepping"):
        standby.check_start(path, 1.8, log, True)
    # stepping that leaves every cell set is accepted
    standby.check_start(write_start(tmp_path / "good.txt", start_values()), 1.8, log, True)


def test_garbled_or_incomplete_start_fails(tmp_path):
    good = write_start(tmp_path / "good.txt", start_values())
    lines = good.read_text().splitlines(keepends=True)
    cases = {"garbled": lines[:5] + [lines[5].split("=")[0] + "= 1.8e+0.0\n"] + lines[6:],
             "truncated": lines[:5] + [lines[5].split("=")[0] + "\n"] + lines[6:],
             "short": lines[:-1],
             "repeated": lines + lines[:1],
             "foreign": lines + ["v(xdut.xarray.xt9_9.xc0_0.q)[0] = 1.8\n"],
             "empty": []}
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("".join(text))
        with pytest.raises(ValueError):
            standby.check_start(path, 1.8, "", True)
    with pytest.raises(ValueError, match="cannot read"):
        standby.check_start(tmp_path / "absent.txt", 1.8, "", True)


@pytest.mark.parametrize("hold, holdb", [(0.805, 0.805), (1.8, 1.8), (0.0, 0.0), (1.8, 0.3)])
def test_unset_output_latch_fails(tmp_path, hold, holdb):
    values = start_values()
    values[standby.latch_nodes(4)[0]], values[standby.latch_nodes(4)[1]] = hold, holdb
    with pytest.raises(standby.BenchError, match=r"1 of 16 output latches unset at the operating point, first xdut\.xcol4\.xdo "):
        standby.check_start(write_start(tmp_path / "start.txt", values), 1.8, "", True)


def test_latches_printed_where_none_are_expected_fail(tmp_path):
    path = write_start(tmp_path / "start.txt", start_values())
    with pytest.raises(ValueError, match="unexpected node"):
        standby.check_start(path, 1.8, "", False)
    with pytest.raises(ValueError, match="not printed"):
        standby.check_start(write_start(tmp_path / "cells.txt", start_values(latches=False)), 1.8, "", True)
