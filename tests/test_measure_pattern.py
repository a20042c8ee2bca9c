import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import pattern
from measure.pattern import Cycle

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = 10.0
RAMP = 0.1
OPERATIONS = [("write", 3, 0xA5A5, None), ("read", 3, None, 0xA5A5), ("write", 7, 0x0F0F, None),
              ("read", 7, None, 0x0F0F), ("idle", None, None, None)]


def make_schedule(operations=OPERATIONS):
    return [Cycle(number, number * PERIOD, (number + 1) * PERIOD, op, address, data, expected)
            for number, (op, address, data, expected) in enumerate(operations)]


def write_schedule(path, schedule):
    def word(value):
        return "-" if value is None else f"{value:04x}"

    lines = ["cycle,start_ns,end_ns,op,address,data,expected"]
    for cycle in schedule:
        address = "-" if cycle.address is None else cycle.address
        lines.append(f"{cycle.number},{cycle.start_ns},{cycle.end_ns},{cycle.op},{address},"
                     f"{word(cycle.data)},{word(cycle.expected)}")
    path.write_text("\n".join(lines) + "\n")
    return path


def make_run(schedule, got=None, delays=None, clock_high=5.0, i_vdd=-100e-6, i_vdda=0.0, i_clk=0.0):
    """Waveforms of a pattern run in ngspice units, with Q0..Q15 crossing VDD/2 at clock + delay."""
    reads = [cycle for cycle in schedule if cycle.op == "read"]
    got = [cycle.expected for cycle in reads] if got is None else got
    delays = delays or {}
    clock = [(0.0, 0.0)]
    for cycle in schedule:
        start = cycle.start_ns
        clock += [(start, 0.0), (start + RAMP, VDD), (start + clock_high, VDD), (start + clock_high + RAMP, 0.0)]
    bits = [[(0.0, 0.0)] for _ in range(16)]
    for index, (cycle, word) in enumerate(zip(reads, got)):
        for bit, points in enumerate(bits):
            level = VDD * ((word >> bit) & 1)
            if level != points[-1][1]:
                centre = cycle.start_ns + RAMP / 2 + delays.get((index, bit), 0.3)
                points += [(centre - RAMP / 2, points[-1][1]), (centre + RAMP / 2, level)]

    end = schedule[-1].end_ns
    every = [time for points in [clock] + bits for time, _ in points]
    grid = np.union1d(np.append(np.arange(0.0, end, 0.01), end), every)
    columns = {"time": grid * 1e-9, "v(clk)": np.interp(grid, *zip(*clock))}
    for bit, points in enumerate(bits):
        columns[f"v(q{bit})"] = np.interp(grid, *zip(*points))
    columns["i(vdd)"] = np.full(grid.size, i_vdd)
    columns["i(vdda)"] = np.full(grid.size, i_vdda)
    columns["i(vpin_clk)"] = np.full(grid.size, i_clk)
    columns["i(vpin_a0)"] = np.zeros(grid.size)
    return columns


def q_of(columns):
    return np.array([columns[f"v(q{bit})"] for bit in range(16)])


def access(schedule, **options):
    columns = make_run(schedule, **options)
    reads = [cycle for cycle in schedule if cycle.op == "read"]
    return pattern.access_ns(columns["time"], columns["v(clk)"], q_of(columns), reads, VDD)


def energy(columns, reads, vdda=VDD):
    return pattern.read_energy_pj(columns["time"], columns["i(vdd)"], columns["i(vdda)"], VDD, vdda, reads,
                                  [columns["i(vpin_clk)"]])


@pytest.fixture
def files(tmp_path, write_wrdata):
    def write(columns, schedule=None):
        data = write_wrdata("pattern.dat", columns)
        table = write_schedule(tmp_path / "schedule.csv", schedule or make_schedule())
        return ["--data", str(data), "--schedule", str(table), "--vdd", str(VDD)]
    return write


# bit errors

def test_clean_run(files, capsys):
    assert pattern.main(files(make_run(make_schedule()))) == 0
    out = capsys.readouterr()
    assert out.out == "bit_errors = 0\naccess_ns = 0.300\nread_energy_pj = 1.800\ninput_pins_energy_pj = 0.000\n"
    assert out.err == ""


def test_one_flipped_bit(files, capsys):
    assert pattern.main(files(make_run(make_schedule(), got=[0xA5A5, 0x0F0D]))) == 0
    out = capsys.readouterr()
    assert out.out.splitlines()[0] == "bit_errors = 1"
    assert "expected 0f0f got 0f0d" in out.err


def test_bit_between_levels_counts_once():
    time = np.array([0.0, 1e-9])
    q = np.zeros((16, 2))
    q[2] = 0.9
    q[5] = 1.8
    words, invalid = pattern.sample_words(time, q, [0.5e-9], VDD)
    assert words == [0x0020]
    assert invalid == [0x0004]
    assert pattern.bit_errors(words, [0x0024], invalid) == 1
    assert pattern.bit_errors(words, [0x0020], invalid) == 1
    assert pattern.bit_errors(words, [0x0001], invalid) == 3


def test_sample_outside_the_data_fails():
    with pytest.raises(ValueError, match="not covered"):
        pattern.sample_words(np.array([0.0, 1e-9]), np.zeros((16, 2)), [2e-9], VDD)


# bad input

def test_missing_data_file(files, tmp_path, capsys):
    argv = files(make_run(make_schedule()))
    argv[argv.index("--data") + 1] = str(tmp_path / "absent.dat")
    assert pattern.main(argv) == 1
    assert "absent.dat" in capsys.readouterr().err


def test_missing_column(files, capsys):
    columns = make_run(make_schedule())
    del columns["v(q9)"]
    assert pattern.main(files(columns)) == 1
    assert "v(q9)" in capsys.readouterr().err


def test_garbled_number(files, tmp_path, capsys):
    argv = files(make_run(make_schedule()))
    path = Path(argv[argv.index("--data") + 1])
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert pattern.main(argv) == 1
    assert "pattern.dat:41: not a number" in capsys.readouterr().err


def test_truncated_schedule(files, capsys):
    argv = files(make_run(make_schedule()))
    path = Path(argv[argv.index("--schedule") + 1])
    path.write_text(path.read_text()[:-12])
    assert pattern.main(argv) == 1
    assert "schedule.csv:6" in capsys.readouterr().err


def test_schedule_longer_than_the_data(files, capsys):
    schedule = make_schedule()
    columns = make_run(schedule[:4])
    longer = make_schedule(OPERATIONS + [("read", 7, None, 0x0F0F)])
    assert pattern.main(files(columns, longer)) == 1
    assert "not covered" in capsys.readouterr().err


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace(",expected", ",wanted"), "missing column expected"),
    (lambda text: text.replace("read,3", "raed,3"), "op 'raed'"),
    (lambda text: text.replace("a5a5\n", "a5g5\n"), "not a 4-digit hex word"),
    (lambda text: text.replace("a5a5\n", "a5a\n"), "not a 4-digit hex word"),
    (lambda text: text.replace("1,10.0,20.0", "1,1o.0,20.0"), "not a number"),
    (lambda text: text.replace("3,30.0,40.0", "3,15.0,40.0"), "starts before"),
    (lambda text: text.replace("3,30.0,40.0", "1,30.0,40.0"), "does not follow"),
    (lambda text: text.replace("read,7,-", "read,16,-"), "not 0 to 15"),
    (lambda text: text.replace("read", "idle"), "no reads"),
])
def test_bad_schedule_fails(tmp_path, edit, reason):
    path = write_schedule(tmp_path / "schedule.csv", make_schedule())
    path.write_text(edit(path.read_text()))
    with pytest.raises(ValueError, match=reason):
        pattern.read_schedule(path)


def test_schedule_reads_back(tmp_path):
    schedule = make_schedule()
    assert pattern.read_schedule(write_schedule(tmp_path / "schedule.csv", schedule)) == schedule


# access time

def test_access_is_the_known_delay():
    # within 1 ps
    assert access(make_schedule(), delays={(0, 5): 0.4137}) == pytest.approx(0.4137, abs=1e-3)


def test_access_takes_the_worse_read_in_either_order():
    # every toggling bit of the first read at 0.3 ns and of the second at 0.5 ns, then the reverse
    first = {(0, bit): 0.3 for bit in range(16)} | {(1, bit): 0.5 for bit in range(16)}
    second = {(0, bit): 0.5 for bit in range(16)} | {(1, bit): 0.3 for bit in range(16)}
    assert access(make_schedule(), delays=first) == pytest.approx(0.5, abs=1e-3)
    assert access(make_schedule(), delays=second) == pytest.approx(0.5, abs=1e-3)


def test_access_is_measured_from_the_rising_edge():
    # the clock is a 0.15 ns pulse with 50 % points at 0.05 ns and 0.2 ns, and Q crosses at 0.65 ns,
    # so access is 0.6 ns from the rising edge and would be 0.45 ns from the falling one
    assert access(make_schedule(), clock_high=0.15, delays={(1, 1): 0.6}) == pytest.approx(0.6, abs=1e-3)


def test_missing_clock_edge_fails():
    schedule = make_schedule()
    columns = make_run(schedule)
    clock = np.where(columns["time"] > 25e-9, 0.0, columns["v(clk)"])
    reads = [cycle for cycle in schedule if cycle.op == "read"]
    with pytest.raises(ValueError, match="cycle 3: no rising clock edge"):
        pattern.access_ns(columns["time"], clock, q_of(columns), reads, VDD)


def test_no_toggling_bit_fails():
    schedule = make_schedule([("read", 0, None, 0x0000), ("read", 1, None, 0x0000)])
    with pytest.raises(ValueError, match="no Q bit toggles"):
        access(schedule)


def test_bit_that_never_crosses_is_counted():
    schedule = make_schedule()
    columns = make_run(schedule, got=[0xA5A5, 0x0F0D])
    reads = [cycle for cycle in schedule if cycle.op == "read"]
    delays, missed = pattern.read_delays(columns["time"], columns["v(clk)"], q_of(columns), reads, VDD)
    assert missed == 1
    assert len(delays) == 8 + 7


# read energy

def test_constant_current_energy():
    # 100 uA from 1.8 V for 10 ns is 1.8 pJ
    schedule = make_schedule()
    reads = [cycle for cycle in schedule if cycle.op == "read"]
    assert energy(make_run(schedule), reads) == pytest.approx(1.8, rel=1e-3)


def test_both_supplies_count_at_their_own_voltage():
    # 1.8 pJ from VDD plus 50 uA from 1.2 V for 10 ns, 0.6 pJ
    schedule = make_schedule()
    reads = [cycle for cycle in schedule if cycle.op == "read"]
    assert energy(make_run(schedule, i_vdda=-50e-6), reads, vdda=1.2) == pytest.approx(2.4, rel=1e-3)


def test_worst_cycle_and_window_ends():
    # an extra -100 uA from 35 ns to 45 ns doubles the current for the second half of the
    # second read (30 ns to 40 ns), which then takes 1.8 + 1.8 / 2 = 2.7 pJ
    schedule = make_schedule()
    reads = [cycle for cycle in schedule if cycle.op == "read"]
    columns = make_run(schedule)
    time = columns["time"]
    columns["i(vdd)"] = columns["i(vdd)"] - np.interp(time, [35e-9, 35.001e-9, 44.999e-9, 45e-9], [0, 100e-6, 100e-6, 0])
    assert energy(columns, reads) == pytest.approx(2.7, rel=1e-3)
    assert energy(columns, reads[::-1]) == pytest.approx(2.7, rel=1e-3)


def test_pin_charge_counts_only_into_the_pin():
    # 1 mA into the pin and then out of it, each a trapezoid of 0.08 ns top and 0.01 ns edges on the 0.01 ns grid:
    # 0.09 pC drawn at 1.8 V
    schedule = make_schedule()
    reads = [cycle for cycle in schedule if cycle.op == "read"]
    columns = make_run(schedule, i_vdd=0.0)
    time = columns["time"] * 1e9
    pin = np.zeros(time.size)
    for cycle in reads:
        offset = np.round(time - cycle.start_ns, 6)
        pin[(offset >= 0.02) & (offset <= 0.10)] = 1e-3
        pin[(offset >= 0.22) & (offset <= 0.30)] = -1e-3
    columns["i(vpin_clk)"] = pin
    assert energy(columns, reads) == pytest.approx(0.162, rel=1e-3)
    columns["i(vpin_clk)"] = -pin
    assert energy(columns, reads) == pytest.approx(0.162, rel=1e-3)


@pytest.mark.parametrize("pin", ["i(vpin_clk)", "i(vpin_a0)"])
def test_missing_pin_current_fails(files, capsys, pin):
    columns = make_run(make_schedule())
    del columns[pin]
    assert pattern.main(files(columns)) == 1
    assert "i(vpin_" in capsys.readouterr().err


def test_input_pins_energy_takes_the_worse_cycle_in_either_order():
    # 1 mA into the pin for 1 ns in the first read and for 2 ns in the second: 3.6 pJ at 1.8 V
    schedule = make_schedule()
    reads = [cycle for cycle in schedule if cycle.op == "read"]
    columns = make_run(schedule)
    time = columns["time"] * 1e9
    pin = np.zeros(time.size)
    for cycle, width in zip(reads, (1.0, 2.0)):
        offset = np.round(time - cycle.start_ns, 6)
        pin[(offset >= 1.0) & (offset <= 1.0 + width)] = 1e-3
    assert pattern.pin_energy_pj(columns["time"], [pin], VDD, reads) == pytest.approx(3.6, rel=0.02)
    assert pattern.pin_energy_pj(columns["time"], [pin], VDD, reads[::-1]) == pytest.approx(3.6, rel=0.02)


def test_positive_current_fails():
    schedule = make_schedule()
    reads = [cycle for cycle in schedule if cycle.op == "read"]
    with pytest.raises(ValueError, match="wrong sign"):
        energy(make_run(schedule, i_vdd=100e-6), reads)


def test_cycle_outside_the_data_fails():
    schedule = make_schedule()
    columns = make_run(schedule)
    kept = columns["time"] < 38e-9
    columns = {name: values[kept] for name, values in columns.items()}
    reads = [cycle for cycle in schedule if cycle.op == "read"]
    with pytest.raises(ValueError, match="cycle 3: .* not covered"):
        energy(columns, reads)


# command line

def test_runs_as_a_module(files):
    argv = files(make_run(make_schedule(), i_vdda=-50e-6)) + ["--vdda", "1.2"]
    result = subprocess.run([sys.executable, "-m", "measure.pattern", *argv], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "bit_errors = 0\naccess_ns = 0.300\nread_energy_pj = 2.400\ninput_pins_energy_pj = 0.000\n"


def test_module_fails_on_a_bad_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.pattern", "--data", str(tmp_path / "absent.dat"),
                             "--schedule", str(tmp_path / "absent.csv"), "--vdd", "1.8"],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert result.stdout == ""
