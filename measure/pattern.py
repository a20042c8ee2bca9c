import argparse
import csv
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple, Optional

import numpy as np

from measure import cells, wrdata
from measure.waveform import check_covered, check_time, crossings, integrate

COLUMNS = ("cycle", "start_ns", "end_ns", "op", "address", "data", "expected")
OPERATIONS = ("write", "read", "idle")
BITS = 16
WORDS = 16


class Cycle(NamedTuple):
    number: int
    start_ns: float
    end_ns: float
    op: str
    address: Optional[int]
    data: Optional[int]
    expected: Optional[int]


def parse_word(text, name):
    if text == "-":
        return None
    if not re.fullmatch(r"[0-9a-fA-F]{4}", text):
        raise ValueError(f"{name} {text!r} is not a 4-digit hex word")
    return int(text, 16)


def parse_number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} {text!r} is not finite")
    return value


def parse_cycle(field):
    op = field["op"].lower()
    if op not in OPERATIONS:
        raise ValueError(f"op {field['op']!r} is not one of {', '.join(OPERATIONS)}")
    try:
        number = int(field["cycle"])
    except ValueError:
        raise ValueError(f"cycle {field['cycle']!r} is not an integer") from None

    address = None
    if field["address"] != "-" or op != "idle":
        if not re.fullmatch(r"\d+", field["address"]) or int(field["address"]) >= WORDS:
            raise ValueError(f"address {field['address']!r} is not 0 to {WORDS - 1}")
        address = int(field["address"])

    cycle = Cycle(number, parse_number(field["start_ns"], "start_ns"), parse_number(field["end_ns"], "end_ns"),
                  op, address, parse_word(field["data"], "data"), parse_word(field["expected"], "expected"))
    if op == "write" and cycle.data is None:
        raise ValueError("a write has no data")
    if op == "read" and cycle.expected is None:
        raise ValueError("a read has no expected word")
    if cycle.end_ns <= cycle.start_ns:
        raise ValueError(f"end_ns {cycle.end_ns} is not after start_ns {cycle.start_ns}")
    return cycle


def read_schedule(path):
    """schedule[k] = Cycle(number, start_ns, end_ns, op, address, data, expected)."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None

    # lines starting with '#' are comments, such as the generator's banner
    rows = [(number, row) for number, row in enumerate(csv.reader(lines), start=1)
            if any(field.strip() for field in row) and not row[0].lstrip().startswith("#")]
    if not rows:
        raise ValueError(f"{path}: empty schedule")
    header = [name.strip() for name in rows[0][1]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: missing column {', '.join(missing)}")

    schedule = []
    for number, row in rows[1:]:
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} fields, the header has {len(header)}")
        try:
            cycle = parse_cycle(dict(zip(header, (field.strip() for field in row))))
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        if schedule and cycle.number <= schedule[-1].number:
            raise ValueError(f"{path}:{number}: cycle {cycle.number} does not follow cycle {schedule[-1].number}")
        if schedule and cycle.start_ns < schedule[-1].end_ns - 1e-6:
            raise ValueError(f"{path}:{number}: cycle {cycle.number} starts before cycle {schedule[-1].number} ends")
        schedule.append(cycle)

    if not any(cycle.op == "read" for cycle in schedule):
        raise ValueError(f"{path}: the schedule has no reads")
    return schedule


def sample_ns(cycle):
    """t = end - 0.1 * (end - start), in ns."""
    return cycle.end_ns - 0.1 * (cycle.end_ns - cycle.start_ns)


def check_q(time, q, bits=BITS):
    q = np.asarray(q, float)
    if q.ndim != 2 or q.shape != (bits, len(time)):
        raise ValueError(f"Q must be {bits} vectors of {len(time)} points, not shape {q.shape}")
    return q


def levels(time, q, at):
    """level[i, k] = Qi(at[k]), linear interpolation."""
    at = np.atleast_1d(np.asarray(at, float))
    if at.size == 0:
        raise ValueError("no sample times")
    check_covered(time, at.min(), at.max())
    return np.array([np.interp(at, time, wave) for wave in q])


def sample_words(time, q, at, vdd, bits=BITS):
    """word = sum of 2**i over bits with Qi > vdd / 2; a bit between 0.3 vdd and 0.7 vdd is invalid.

    Returns the words and, for each word, a mask of its invalid bits.
    """
    time = check_time(time)
    q = check_q(time, q, bits)
    level = levels(time, q, at)
    weights = 1 << np.arange(bits)
    high = (level > vdd / 2) * weights[:, None]
    unsure = ((level > 0.3 * vdd) & (level < 0.7 * vdd)) * weights[:, None]
    return [int(word) for word in high.sum(axis=0)], [int(mask) for mask in unsure.sum(axis=0)]


def print_misses(reads, words, invalid, label=""):
    """One line on stderr for each read whose word differs from the expected one or has an invalid bit."""
    for cycle, word, mask in zip(reads, words, invalid):
        if word != cycle.expected or mask:
            print(f"{label}read cycle {cycle.number} address {cycle.address} expected {cycle.expected:04x} "
                  f"got {word:04x} invalid {mask:04x}", file=sys.stderr)


def bit_errors(words, expected, invalid=None):
    """errors = sum of popcount((word ^ expected) | invalid); an invalid bit counts once."""
    if len(words) != len(expected):
        raise ValueError(f"{len(words)} words against {len(expected)} expected")
    invalid = invalid or [0] * len(words)
    return sum(((word ^ want) | mask).bit_count() for word, want, mask in zip(words, expected, invalid))


def read_delays(time, clk, q, reads, vdd):
    """delay = t(Q crosses vdd / 2) - t(clk rises through vdd / 2), in ns, for every toggling bit.

    Returns the delays and the number of bits that were expected to toggle (or did toggle)
    without a crossing between the clock edge and the sample time.
    """
    time = check_time(time)
    q = check_q(time, q)
    threshold = vdd / 2
    rises = crossings(time, np.asarray(clk, float), threshold, True)
    edges = [(crossings(time, wave, threshold, False), crossings(time, wave, threshold, True)) for wave in q]

    delays = []
    missed = 0
    previous = None
    for cycle in reads:
        start, stop, sample = cycle.start_ns * 1e-9, cycle.end_ns * 1e-9, sample_ns(cycle) * 1e-9
        candidates = rises[rises >= start - 0.5e-9]
        if candidates.size == 0 or candidates[0] >= stop:
            raise ValueError(f"cycle {cycle.number}: no rising clock edge between "
                             f"{cycle.start_ns - 0.5:.3f} ns and {cycle.end_ns:.3f} ns")
        clock = candidates[0]

        now = levels(time, q, sample)[:, 0] > threshold
        before = levels(time, q, clock)[:, 0] > threshold if previous is None else previous
        for bit in range(BITS):
            toggled = now[bit] != before[bit]
            wanted = bool((cycle.expected >> bit) & 1) != before[bit]
            if not toggled:
                missed += int(wanted)
                continue
            passes = edges[bit][int(now[bit])]
            passes = passes[(passes > clock) & (passes <= sample)]
            if passes.size:
                delays.append(float(passes[0] - clock) * 1e9)
            else:
                missed += 1
        previous = now

    return delays, missed


def worst(delays):
    """access = max(delays), in ns."""
    if not delays:
        raise ValueError("no Q bit toggles after a read clock edge, so access time cannot be measured")
    return max(delays)


def access_ns(time, clk, q, reads, vdd):
    """access = max over reads and toggling bits of t(Q crosses vdd / 2) - t(clk rises through vdd / 2), in ns."""
    return worst(read_delays(time, clk, q, reads, vdd)[0])


def read_energy_pj(time, i_vdd, i_vdda, vdd, vdda, reads, i_pins=()):
    """E = -(vdd * integral of i_vdd + vdda * integral of i_vdda) + vdd * sum over pins of the integral of
    max(i_pin, 0) over each read cycle, worst cycle, in pJ.

    i_pin is the current into an input pin from its driver, which draws the charge that enters the pin from a
    supply at vdd; the charge that leaves the pin goes to ground through the driver and costs no energy."""
    time = check_time(time)
    i_vdd = np.asarray(i_vdd, float)
    i_vdda = np.asarray(i_vdda, float)
    i_pins = [np.clip(np.asarray(current, float), 0.0, None) for current in i_pins]
    if not reads:
        raise ValueError("no read cycles")

    energies = []
    for cycle in reads:
        start, stop = cycle.start_ns * 1e-9, cycle.end_ns * 1e-9
        try:
            charge = vdd * integrate(time, i_vdd, start, stop) + vdda * integrate(time, i_vdda, start, stop)
            charge -= vdd * sum(integrate(time, current, start, stop) for current in i_pins)
        except ValueError as error:
            raise ValueError(f"cycle {cycle.number}: {error}") from None
        energy = -charge * 1e12
        if energy < 0:
            raise ValueError(f"cycle {cycle.number}: read energy is {energy:.4g} pJ, "
                             "so a supply current has the wrong sign (a delivering source is negative)")
        energies.append(energy)
    return max(energies)


def pin_energy_pj(time, i_pins, vdd, reads):
    """E = vdd * sum over pins of the integral of max(i_pin, 0) over each read cycle, worst cycle, in pJ."""
    time = check_time(time)
    if not reads or not i_pins:
        raise ValueError("no read cycles or no pin currents")
    i_pins = [np.clip(np.asarray(current, float), 0.0, None) for current in i_pins]
    energies = []
    for cycle in reads:
        start, stop = cycle.start_ns * 1e-9, cycle.end_ns * 1e-9
        try:
            energies.append(vdd * sum(integrate(time, current, start, stop) for current in i_pins) * 1e12)
        except ValueError as error:
            raise ValueError(f"cycle {cycle.number}: {error}") from None
    return max(energies)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pattern",
                                     description="Check a read/write pattern and print bit errors, access time and read energy.")
    parser.add_argument("--data", required=True, help="wrdata file of the pattern run")
    parser.add_argument("--schedule", required=True, help="schedule CSV of the pattern")
    parser.add_argument("--vdd", type=float, required=True, help="logic supply (V)")
    parser.add_argument("--vdda", type=float, help="array supply (V, default: --vdd)")
    parser.add_argument("--cells", help="print of every storage node 1 ns before the first clock edge, checked first")
    args = parser.parse_args(argv)
    vdda = args.vdd if args.vdda is None else args.vdda

    try:
        if args.cells:
            cells.check(args.cells, args.vdd, WORDS * BITS)
        data = wrdata.read(args.data)
        schedule = read_schedule(args.schedule)
        time = check_time(data["time"])
        q = np.array([data[f"v(q{bit})"] for bit in range(BITS)])
        reads = [cycle for cycle in schedule if cycle.op == "read"]

        words, invalid = sample_words(time, q, [sample_ns(cycle) * 1e-9 for cycle in reads], args.vdd)
        errors = bit_errors(words, [cycle.expected for cycle in reads], invalid)
        delays, missed = read_delays(time, data["v(clk)"], q, reads, args.vdd)
        access = worst(delays)
        energy = read_energy_pj(time, data["i(vdd)"], data["i(vdda)"], args.vdd, vdda, reads, [data["i(vpin_clk)"]])
        inputs = [data[name] for name in data if name.startswith("i(vpin_") and name != "i(vpin_clk)"]
        if not inputs:
            raise ValueError(f"{args.data} has no current into the address, data and control pins (i(vpin_...))")
        inputs_energy = pin_energy_pj(time, inputs, args.vdd, reads)
    except (KeyError, ValueError, OSError) as error:
        print(f"measure.pattern: {wrdata.message(error)}", file=sys.stderr)
        return 1

    print_misses(reads, words, invalid)
    if missed:
        print(f"{missed} bits did not cross between the clock edge and the sample time", file=sys.stderr)

    print(f"bit_errors = {errors}")
    print(f"access_ns = {access:.3f}")
    print(f"read_energy_pj = {energy:.3f}")
    print(f"input_pins_energy_pj = {inputs_energy:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
