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
    assert not re.search(r"(?im)^\.ic\b", deck)


def test_wake_errors_count_wrong_bits():
    reads = [cycle(1, 10, 20, "read", 15, 0xAAAA), cycle(3, 30, 40, "read", 15, 0x5555)]
    time = np.linspace(0, 40e-9, 401)
    words = np.where(time < 25e-9, 0xAAAA, 0x5555)
    data = {"time": time} | {f"v(q{bit})": 1.8 * ((words >> bit) & 1) for bit in range(16)}
    assert standby.wake_errors(data, reads, 1.8) == 0
    data["v(q3)"] = 1.8 - data["v(q3)"]
    assert standby.wake_errors(data, reads, 1.8) == 2
