import importlib.util
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import pattern

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)
decks = model.decks

SCHEDULE = pattern.read_schedule(ROOT / model.SCHEDULE)
READS = [cycle for cycle in SCHEDULE if cycle.op == "read"]
EDGES = [(cycle.start_ns, cycle.start_ns + model.HIGH_NS) for cycle in SCHEDULE]
HEADER, NETLIST = "/run/header.spice", "/run/cells.spice"


def test_schedule_reads_row_0_between_reads_of_the_inverse():
    assert all(cycle.op == "read" for cycle in SCHEDULE) and len(READS) >= 3
    assert READS[1].address == decks.READ_ROW
    expected = [cycle.expected for cycle in READS]
    assert all(later == earlier ^ 0xFFFF for earlier, later in zip(expected, expected[1:]))
    assert all(cycle.expected == model.START_WORDS[cycle.address] for cycle in READS)


def test_macro_starts_from_the_model_words_by_ic():
    stimulus = (ROOT / "benches/model.stim.spice").read_text()
    analysis = re.findall(r"(?m)^\.tran .*$", stimulus)
    assert len(analysis) == 1 and analysis[0].endswith(" uic")
    assert float(analysis[0].split()[2].rstrip("n")) == pytest.approx(SCHEDULE[-1].end_ns)
    states = dict(re.findall(r"v\((xdut\.xarray\.\S+?)\)=(\{vdd\}|0)(?=\s|$)", stimulus))
    assert len(states) == 2 * model.ROWS * model.BITS
    for row, word in enumerate(model.START_WORDS):
        for column in range(model.BITS):
            cell = f"xdut.xarray.xt{row // 4}_{column // 4}.xc{row % 4}_{column % 4}"
            high = (word >> column) & 1
            assert (states[f"{cell}_q"], states[f"{cell}_qb"]) == (("{vdd}", "0") if high else ("0", "{vdd}"))


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_fit_recovers_the_sense_constants(vdd):
    splits = np.array(model.SPLITS_MV, float)
    delays = 0.05 + 0.02 * np.log(1000 * vdd / splits)
    t0, tau = model.fit_sense(splits, delays, vdd)
    assert t0 == pytest.approx(0.05, abs=1e-12)
    assert tau == pytest.approx(0.02, abs=1e-12)


@pytest.mark.parametrize("splits, delays", [([100], [0.1]), ([100, 200], [0.1]), ([0, 200], [0.2, 0.1]),
                                            ([200, 2000], [0.2, 0.1]), ([200, 200], [0.2, 0.1])])
def test_fit_refuses_splits_it_cannot_use(splits, delays):
    with pytest.raises(ValueError):
        model.fit_sense(splits, delays, 1.8)


def test_charge_of_a_step_is_its_capacitance_times_its_swing():
    # 35 fF charged by 0.3 V through a triangular pulse of current 50 ps wide
    time = np.linspace(0, 3e-9, 3001)
    current = 35e-15 * 0.3 / 25e-12 * np.clip(1 - np.abs(time - 1.025e-9) / 25e-12, 0, None)
    assert model.step_charge_fc(time, current, 0.5, 2.9) == pytest.approx(35 * 0.3, rel=1e-9)


def test_effective_current_spreads_the_charge_from_wordline_to_sae():
    assert model.effective_current_ua(20.0, 0.98, 0.78) == pytest.approx(100.0, rel=1e-9)
    with pytest.raises(ValueError):
        model.effective_current_ua(20.0, 0.78, 0.78)


def bitlines(falling, pulses=((1.55, 1.65),)):
    """Bitlines of columns 0 to 3 from 1.8 V, each falling side at 0.5 V/ns from 1 ns, and SAE high between the
    half-supply crossings of each pulse (in ns); falling[column] is the falling bitline."""
    time = np.linspace(0, 2e-9, 2001)
    ramp = 1.8 - 0.5e9 * np.clip(time - 1e-9, 0, None)
    data = {"time": time, "v(sae)": sum(1.8 * np.clip((time * 1e9 - rise) / 0.02 + 0.5, 0, 1)
                                        * np.clip((fall - time * 1e9) / 0.02 + 0.5, 0, 1) for rise, fall in pulses)}
    for column, side in enumerate(falling):
        data[f"v(bl{column})"] = ramp if side == "bl" else np.full(time.size, 1.8)
        data[f"v(blb{column})"] = ramp if side == "blb" else np.full(time.size, 1.8)
    return data


def test_split_is_taken_from_the_idle_bitline_to_the_reading_one_as_sae_rises():
    data = bitlines(["bl", "blb", "blb", "bl"])
    splits = model.bitline_splits_mv(data, range(4), lambda column: decks.WORD[column], 0.0, 1.8)
    assert splits == pytest.approx([275.0] * 4, abs=0.5)


def test_split_is_taken_at_the_first_rise_of_sae_after_the_given_time():
    data = bitlines(["bl", "blb", "blb", "bl"], pulses=((1.4, 1.5), (1.8, 1.9)))
    for after_ns, split in ((0.0, 200.0), (1.45, 400.0)):
        splits = model.bitline_splits_mv(data, range(4), lambda column: decks.WORD[column], after_ns, 1.8)
        assert splits == pytest.approx([split] * 4, abs=0.5)


def test_a_column_that_reads_the_wrong_way_gives_a_negative_split():
    data = bitlines(["bl", "bl", "blb", "bl"])
    splits = model.bitline_splits_mv(data, range(4), lambda column: decks.WORD[column], 0.0, 1.8)
    assert splits[1] == pytest.approx(-275.0, abs=0.5) and min(splits) < 0


def test_a_missing_bitline_fails():
    data = bitlines(["bl", "blb", "blb", "bl"])
    del data["v(bl2)"]
    with pytest.raises(KeyError):
        model.bitline_splits_mv(data, range(4), lambda column: decks.WORD[column], 0.0, 1.8)


def test_sae_that_never_rises_fails():
    data = bitlines(["bl", "blb", "blb", "bl"])
    data["v(sae)"] = np.zeros(data["time"].size)
    with pytest.raises(model.BenchError, match="SAE does not rise"):
        model.bitline_splits_mv(data, range(4), lambda column: decks.WORD[column], 0.0, 1.8)


def test_crossing_is_the_first_after_the_given_time():
    time = np.linspace(0, 4e-9, 401)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * time / 2e-9)
    assert model.crossing_ns(time, wave, 0.9, False, 0.1, "w") == pytest.approx(1.0, abs=1e-3)
    assert model.crossing_ns(time, wave, 0.9, True, 1.5, "w") == pytest.approx(2.0, abs=1e-3)
    with pytest.raises(model.BenchError, match="w does not rise"):
        model.crossing_ns(time, wave, 2.0, True, 0.0, "w")


def offset_log(offsets):
    return "Circuit: deck\n" + "".join(f"offset {copy} {value}\n" for copy, value in offsets) + "Note: done\n"


def test_offsets_are_read_in_copy_order():
    text = offset_log([(1, -2.5), (0, 3.5), (2, 0.5)])
    assert model.parse_offsets(text, 3) == [3.5, -2.5, 0.5]


@pytest.mark.parametrize("offsets", [[(0, 1.5), (1, 2.5)], [(0, 1.5), (1, 2.5), (1, 0.5)],
                                     [(0, 1.5), (1, 2.5), (3, 0.5)], [(0, 1.5), (1, "nan"), (2, 0.5)],
                                     [(0, 1.5), (1, "2.5.1"), (2, 0.5)], [(0, 1.5), ("x", 2.5), (2, 0.5)]])
def test_missing_repeated_or_garbled_offsets_fail(offsets):
    with pytest.raises(model.BenchError):
        model.parse_offsets(offset_log(offsets), 3)


@pytest.mark.parametrize("offsets, mean", [([-1.0, 1.0, 3.0], 1.0), ([3.0, 1.0, -1.0], 1.0),
                                           ([1.0, -1.0, -3.0], -1.0), ([-3.0, -1.0, 1.0], -1.0)])
def test_offset_is_the_worse_direction_of_mean_and_3_sigma(offsets, mean):
    found, sigma, worst = model.offset_statistics(offsets)
    assert found == pytest.approx(mean) and sigma == pytest.approx(2.0)
    assert worst == pytest.approx(7.0)


@pytest.mark.parametrize("offsets", [[1.0], [], [1.0, float("nan"), 2.0]])
def test_offset_statistics_refuse_too_few_or_unfinished_offsets(offsets):
    with pytest.raises(ValueError):
        model.offset_statistics(offsets)


# read margin

def test_statistics_are_the_mean_and_sample_sigma():
    assert model.statistics([1.0, 3.0, 5.0]) == pytest.approx((3.0, 2.0))
    for values in ([1.0], [], [1.0, float("inf")]):
        with pytest.raises(ValueError):
            model.statistics(values)


@pytest.mark.parametrize("offset_mean", [4.0, -4.0])
@pytest.mark.parametrize("split_sigma, offset_sigma", [(30.0, 40.0), (40.0, 30.0)])
def test_margin_takes_the_offsets_magnitude_and_the_root_sum_of_squares(offset_mean, split_sigma, offset_sigma):
    # 300 - 4 - 3 * 50
    assert model.read_margin_mv(300.0, split_sigma, offset_mean, offset_sigma) == pytest.approx(146.0)


@pytest.mark.parametrize("inputs", [(float("nan"), 30.0, 0.0, 7.0), (300.0, float("inf"), 0.0, 7.0),
                                    (300.0, 30.0, 0.0, -7.0), (300.0, -30.0, 0.0, 7.0)])
def test_margin_refuses_garbled_inputs(inputs):
    with pytest.raises(ValueError):
        model.read_margin_mv(*inputs)


def run_model_margin(tmp_path, parameters):
    overrides = ", ".join(f".{name}({value})" for name, value in parameters.items())
    bench = "\n".join(["module margin_bench;", f"    bittle #({overrides}) dut (",
                        "        .CLK(1'b0), .CEN(1'b1), .WEN(1'b1), .A(4'd0), .D(16'd0), .Q(),",
                        "        .VDD(1'b1), .VDDA(1'b1), .VSS(1'b0));",
                        "    initial #1 $display(\"%.6f %.6f\", dut.spread_mv, dut.margin_mv);", "endmodule", ""])
    (tmp_path / "margin_bench.sv").write_text(bench)
    subprocess.run(["iverilog", "-g2012", "-o", "margin_bench.vvp", str(ROOT / model.MODEL), "margin_bench.sv"],
                   cwd=tmp_path, check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", "margin_bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    return [float(value) for value in output.stdout.split()]


# 30 uA for 1 ns into 100 fF
SPLIT_300_MV = {"I_READ_UA": 30.0, "T1_NS": 1.5, "T_WORDLINE_NS": 0.5, "C_BITLINE_FF": 100.0}


@pytest.mark.parametrize("offset_mean", [4.0, -4.0])
@pytest.mark.parametrize("split_sigma, offset_sigma", [(30.0, 40.0), (40.0, 30.0)])
def test_model_margin_is_the_split_less_offset_and_3_sigma(tmp_path, offset_mean, split_sigma, offset_sigma):
    parameters = {**SPLIT_300_MV, "SPLIT_SIGMA_MV": split_sigma, "OFFSET_MEAN_MV": offset_mean,
                  "OFFSET_SIGMA_MV": offset_sigma}
    assert run_model_margin(tmp_path, parameters) == pytest.approx([150.0, 146.0], abs=1e-6)


def test_a_model_margin_below_zero_makes_a_read_unknown(tmp_path):
    source = (ROOT / model.MODEL).read_text()
    assert re.search(r"end else if \(margin_mv < 0\.0\) begin\s+Q <= #\(access_ns\) 'x;", source)
    parameters = {**SPLIT_300_MV, "I_READ_UA": 10.0, "SPLIT_SIGMA_MV": 30.0, "OFFSET_MEAN_MV": 0.0, "OFFSET_SIGMA_MV": 40.0}
    assert run_model_margin(tmp_path, parameters)[1] == pytest.approx(-50.0, abs=1e-6)


def test_model_bench_refuses_a_garbled_parameter():
    with pytest.raises(model.BenchError, match="SPLIT_SIGMA_MV"):
        model.model_bench({"T1_NS": 1.0, "SPLIT_SIGMA_MV": float("nan")}, SCHEDULE)


def test_load_is_the_charge_over_the_swing_up_to_the_peak():
    # 50 fF charged to 1.8 V from 1 ns and discharged from 2 ns; the discharge does not count
    time = np.linspace(0, 3e-9, 3001)
    voltage = 1.8 * np.clip((time - 1e-9) / 0.2e-9, 0, 1) * (time < 2e-9) \
        + 1.8 * np.clip(1 - (time - 2e-9) / 0.2e-9, 0, 1) * (time >= 2e-9)
    current = 50e-15 * np.gradient(voltage, time)
    assert model.load_ff(time, voltage, current, 0.5) == pytest.approx(50.0, rel=1e-3)
    with pytest.raises(ValueError):
        model.load_ff(time, np.zeros(time.size), current, 0.5)


def copies(splits_mv, sense_ns, wordlines_ns=None):
    """Each copy's BL0 falling from 1 ns, so that it lies splits_mv[copy] below BLB0 (1.8 V) as the copy's SAE rises
    through half the supply at sense_ns[copy], and its read wordline rising through half the supply at the given
    time (0.8 ns by default). The amplifier's nodes and the cells stand at rest."""
    time = np.linspace(0, 3e-9, 3001)
    data = {"time": time}
    for copy, sense in enumerate(sense_ns):
        slope = splits_mv[copy] / 1000 / (sense - 1)
        data[f"v(xcopy{copy}.bl0)"] = 1.8 - slope * np.clip(time * 1e9 - 1, 0, None)
        data[f"v(xcopy{copy}.blb0)"] = np.full(time.size, 1.8)
        for node in ("sense", "senseb", "di", "dib"):
            data[f"v(xcopy{copy}.xsa.{node})"] = np.full(time.size, 1.8)
        wordline = (wordlines_ns or [0.8] * len(sense_ns))[copy]
        data[f"v(xcopy{copy}.rwl)"] = 1.8 * np.clip((time * 1e9 - wordline) / 0.1 + 0.5, 0, 1)
        data[f"v(xcopy{copy}.sae)"] = 1.8 * np.clip((time * 1e9 - sense) / 0.1 + 0.5, 0, 1)
        for column in range(4):
            data[f"v(xcopy{copy}.xcell{column}.q)"] = np.full(time.size, 0.25)
            data[f"v(xcopy{copy}.xcell{column}.qb)"] = np.full(time.size, 1.8)
    return data


def test_each_copy_gives_its_split_at_its_own_sae_and_its_window():
    data = copies([300.0, 400.0, 200.0], [1.5, 1.5, 1.6], wordlines_ns=[0.8, 0.9, 0.8])
    splits, windows = model.copy_splits(data, 3, 0.0, 1.8)
    assert splits == pytest.approx([300.0, 400.0, 200.0], abs=0.5)
    assert windows == pytest.approx([700.0, 600.0, 800.0], abs=0.5)


@pytest.mark.parametrize("node, level", [("xsa.sense", 0.9), ("xsa.senseb", 1.5), ("xsa.di", 1.2), ("xsa.dib", 0.6),
                                         ("rwl", 0.9), ("sae", 0.3), ("xcell2.qb", 1.0), ("xcell3.q", 1.2)])
def test_a_copy_not_at_rest_before_the_edge_fails(node, level):
    data = copies([300.0, 400.0], [1.6, 1.8])
    data[f"v(xcopy1.{node})"] = np.where(data["time"] < 0.5e-9, level, data[f"v(xcopy1.{node})"])
    with pytest.raises(model.BenchError, match="xcopy1 is not at rest"):
        model.copy_splits(data, 2, 0.2, 1.8)


def test_a_missing_copy_or_sae_that_never_rises_fails():
    data = copies([300.0, 400.0], [1.6, 1.8])
    with pytest.raises(KeyError):
        model.copy_splits(data, 3, 0.0, 1.8)
    data["v(xcopy1.sae)"] = np.zeros(data["time"].size)
    with pytest.raises(model.BenchError, match="SAE of xcopy1"):
        model.copy_splits(data, 2, 0.0, 1.8)


@pytest.mark.parametrize("first, second", [(90.0, 100.0), (110.0, 100.0)])
def test_error_is_a_magnitude_against_the_transistors(first, second):
    assert model.error_pct(first, second) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        model.error_pct(first, 0.0)


def test_waves_of_the_model_give_its_change_times_as_access():
    second, third = READS[1].start_ns, READS[2].start_ns
    changes = [(READS[0].start_ns + 1.3, READS[0].expected), (second + 1.3, READS[1].expected),
               (third + 1.25, READS[2].expected)]
    time, clk, q = model.model_waves(changes, EDGES, SCHEDULE[-1].end_ns, 1.8)
    delays, missed = pattern.read_delays(time, clk, q, READS[1:], 1.8)
    assert missed == 0
    assert sorted(delays) == pytest.approx([1.25] * 16 + [1.3] * 16, abs=1e-9)
    words, invalid = pattern.sample_words(time, q, [pattern.sample_ns(cycle) * 1e-9 for cycle in READS[1:]], 1.8)
    assert words == [cycle.expected for cycle in READS[1:]] and invalid == [0, 0]


def test_waves_toggle_only_the_bits_that_change():
    changes = [(READS[0].start_ns + 1.3, 0x00FF), (READS[1].start_ns + 1.4, 0x0F0F)]
    time, clk, q = model.model_waves(changes, EDGES, SCHEDULE[-1].end_ns, 1.0)
    delays, _ = pattern.read_delays(time, clk, q, READS[1:2], 1.0)
    assert delays == pytest.approx([1.4] * 8, abs=1e-9)


def test_waves_refuse_changes_out_of_order_or_late():
    with pytest.raises(ValueError):
        model.model_waves([(31.0, 0), (21.0, 1)], EDGES, 50.0, 1.8)
    with pytest.raises(ValueError):
        model.model_waves([(21.0, 0), (51.0, 1)], EDGES, 50.0, 1.8)
    with pytest.raises(ValueError):
        model.model_waves([], EDGES, 50.0, 1.8)


def good_changes(unknown_first=False):
    changes = [(read.start_ns + 1.3, read.expected) for read in READS]
    if unknown_first:
        changes = [(READS[0].start_ns + 1.3, None), (READS[0].start_ns + 1.3001, READS[0].expected), *changes[1:]]
    return changes


def test_access_of_the_model_skips_its_unknown_start():
    access = model.model_access(good_changes(unknown_first=True), SCHEDULE, READS[1:], 1.8, 200.0)
    assert access == pytest.approx(1.3, abs=1e-9)


def test_unknown_or_wrong_model_reads_fail():
    changes = good_changes()
    with pytest.raises(model.BenchError, match="went unknown"):
        model.model_access([changes[0], (changes[1][0], None)], SCHEDULE, READS[1:], 1.8, 200.0)
    with pytest.raises(model.BenchError, match="bit errors"):
        model.model_access([changes[0], (changes[1][0], changes[1][1] ^ 1), changes[2]], SCHEDULE, READS[1:], 1.8,
                           200.0)
    with pytest.raises(model.BenchError, match="never took a known value"):
        model.model_access([(changes[0][0], None)], SCHEDULE, READS[1:], 1.8, 200.0)


def test_a_model_split_below_its_offset_gives_no_access():
    assert model.model_access([(READS[0].start_ns + 1.3, None)], SCHEDULE, READS[1:], 1.8, -20.0) is None


def output(changes="", figures=model.MODEL_FIGURES):
    return changes + "".join(f"figure {name} 1.5\n" for name in figures)


def test_model_output_is_parsed():
    changes, figures = model.parse_model(output(f"q 21.3000 {'1' * 16}\nq 31.3000 {'x' * 16}\n"))
    assert changes == [(21.3, 0xFFFF), (31.3, None)]
    assert figures == {name: 1.5 for name in model.MODEL_FIGURES}


@pytest.mark.parametrize("text", [output("q 21.3 1111\n"), output("VCD info: dumpfile\n"),
                                  output(figures=model.MODEL_FIGURES[1:]), output() + "figure split_mv nan\n"])
def test_unexpected_model_output_fails(text):
    with pytest.raises(model.BenchError):
        model.parse_model(text)


def test_model_bench_applies_the_schedule():
    source = model.model_bench({"T1_NS": 1.0, "VDD_V": 1.8}, SCHEDULE)
    assert "bittle #(.T1_NS(1), .VDD_V(1.8)) dut (" in source
    now, clock = 0.0, []
    for delay, action in re.findall(r"(?m)^\s+#([\d.]+)\s*(.*)$", source):
        now += float(delay)
        if action == "CLK = 1'b1;":
            clock.append(now)
        if "A = 4'd" in action:
            assert any(math.isclose(now, cycle.start_ns - model.SETUP_NS) for cycle in SCHEDULE)
    assert clock == pytest.approx([cycle.start_ns for cycle in SCHEDULE])
    assert now == pytest.approx(SCHEDULE[-1].end_ns)
    assert source.count("dut.mem[") == model.ROWS
    assert "dut.margin_mv" in source


# decks

def test_generated_decks_are_those_that_their_generator_writes():
    for name, text in {"chain": decks.chain(), "current": decks.read_current(), "bitline": decks.bitline(),
                       "rows": decks.rows(held=False), "vssv": decks.rows(held=True), "periphery": decks.periphery(),
                       "sense_offset": decks.sense_offset(), "split": decks.split(),
                       "split_nominal": decks.split(mismatch=False)}.items():
        assert (ROOT / model.DECKS / f"{name}.sp").read_text() == text, f"{name}.sp is stale"


@pytest.mark.parametrize("name", model.NAMES)
def test_decks_take_corner_and_cells_from_signoff(name):
    deck = model.block(name, HEADER, NETLIST)
    lines = deck.splitlines()
    assert lines[0].startswith("BITTLE model: ") and lines[-1] == ".end"
    assert lines[1:3] == [f'.include "{HEADER}"', f'.include "{NETLIST}"']
    assert not re.search(r"(?im)^\s*(\.temp|\.lib|\.option\w*\s+.*seed|set\s+rndseed)\b", deck)
    assert "set num_threads=1" in deck
    assert "bittle_tile.spice" not in deck
    assert not re.search(r"(?i)xsa\.enb?\b", deck)
    # only stored 1s and latch holds are held through an operating point
    if not re.search(r"(?im)^\s*\.?tran\b.*\buic\b", deck):
        assert not re.search(r"(?im)^\.ic\b.*=\s*0\b", deck)


def test_conditions_follow_the_defaults_that_they_replace():
    deck = model.block("vssv", HEADER, NETLIST, {"vssv0": 0.05, "vssv3": 0.125})
    lines = deck.splitlines()
    default = next(index for index, line in enumerate(lines) if re.match(r"\.param vssv0=", line))
    assert lines.index(".param vssv0=0.05") > default and ".param vssv3=0.125" in lines
    assert lines.index(".param vssv3=0.125") < lines.index(".end")


@pytest.mark.parametrize("text", ["BITTLE x\n.param ramp=1n\nv1 a 0 {ramp}\n.end\n",
                                  "BITTLE x\n.param ramps=1n\nv1 a 0 {ramps}\n.end\n"])
def test_a_condition_without_its_parameter_fails(text):
    with pytest.raises(model.BenchError, match="sets no .param split1"):
        model.assemble(text, HEADER, NETLIST, {"split1": 0.1})


@pytest.mark.parametrize("text", ["* no title\nv1 a 0 1\n.end\n", "BITTLE x\nv1 a 0 1\n", ""])
def test_a_deck_without_its_title_or_end_fails(text):
    with pytest.raises(model.BenchError):
        model.assemble(text, HEADER, NETLIST)


@pytest.mark.parametrize("name", ["rows", "vssv", "periphery"])
def test_leakage_decks_lower_gmin(name):
    assert re.search(r"(?m)^\.options gmin=1e-15 ", model.block(name, HEADER, NETLIST))


def test_sense_deck_holds_every_split_both_ways():
    conditions = {f"split{index}": split / 1000 for index, split in enumerate(model.SPLITS_MV, start=1)}
    deck = model.block("sense", HEADER, NETLIST, conditions | {"ramp": 0.2e-9})
    for index, split in enumerate(model.SPLITS_MV, start=1):
        assert f".param split{index}={split / 1000:g}" in deck
        assert re.search(rf"(?m)^xr{index} sae out_r{index} .* bl={{vdd}} blb={{vdd - split{index}}}$", deck)
        assert re.search(rf"(?m)^xf{index} sae out_f{index} .* bl={{vdd - split{index}}} blb={{vdd}}$", deck)
        assert f"v(xr{index}.xdo.holdb)={{vdd}}" in deck and f"v(xf{index}.xdo.hold)={{vdd}}" in deck


def test_chain_reads_row_0_into_floating_bitlines():
    deck = model.block("chain", HEADER, NETLIST)
    assert all(re.search(rf"(?m)^va{index} a{index} 0 0$", deck) for index in range(4))
    assert len(re.findall(r"(?m)^xcol\d+ bl\d+ blb\d+ pchb .* bittle_column$", deck)) == model.BITS
    assert len(re.findall(r"(?m)^xrow\d+ .* bittle_rowdrv$", deck)) == model.ROWS
    assert len(re.findall(r"(?m)^x\w+ .* bittle_latch$", deck)) == 6
    assert not re.search(r"(?im)^v\w* +(bl|blb)\d+ ", deck)
    tiles = re.findall(r"(?m)^xt(\d)_(\d) .* bittle_tile$", deck)
    assert sorted((int(row), int(column)) for row, column in tiles) == sorted(decks.CHAIN_TILES)
    for column in decks.FULL_COLUMNS:
        assert sum(1 for row, tile_column in decks.CHAIN_TILES if tile_column == column // 4) == model.ROWS // 4


def test_chain_starts_as_the_macro_with_row_0s_word_and_its_inverse_elsewhere():
    deck = model.block("chain", HEADER, NETLIST)
    assert re.search(rf"(?m)^tran 1n \S+ 0 5n uic$", deck)
    assert f"{decks.FIRST_EDGE_NS - 0.05:g}n 0 {decks.FIRST_EDGE_NS + 0.05:g}n {{vdd}})" in deck
    states = dict(re.findall(r"v\((xt\d_\d\.xc\d_\d_qb?)\)=(\{vdd\}|0)(?=\s|$)", deck))
    assert len(states) == 2 * 16 * len(decks.CHAIN_TILES)
    for column in range(4):
        word = decks.WORD[column]
        assert states[f"xt0_0.xc0_{column}_q"] == ("{vdd}" if word else "0")
        assert states[f"xt3_0.xc3_{column}_q"] == ("0" if word else "{vdd}")
        assert states[f"xt3_0.xc3_{column}_qb"] == ("{vdd}" if word else "0")


def test_offset_deck_draws_mismatch_in_each_copy_after_the_header():
    deck = model.block("sense_offset", HEADER, NETLIST)
    lines = deck.splitlines()
    assert lines.index(".param MC_MM_SWITCH=1") > lines.index(f'.include "{NETLIST}"')
    copies = re.findall(r"(?m)^xcopy(\d+) sae_in bl_source(\d+) blb_source(\d+) out(\d+) outb(\d+) .* offset_copy$", deck)
    assert [tuple(map(int, copy)) for copy in copies] == [(copy,) * 5 for copy in range(model.OFFSET_COPIES)]
    for copy in range(model.OFFSET_COPIES):
        assert re.search(rf"(?m)^vbl{copy} bl_source{copy} 0 ", deck) and re.search(rf"(?m)^vblb{copy} blb_source{copy} 0 ", deck)
    body = re.search(r"(?ms)^\.subckt offset_copy .*?^\.ends", deck)[0]
    assert "sky130_fd_sc_hd__clkinv_4" in body and "bittle_sa" in body and "bittle_dout" in body
    timing = (ROOT / "spice/bittle_timing.spice").read_text()
    for copy_name, name in (("xsae_p", "xseop"), ("xsae_n", "xseon")):
        sizes = re.search(rf"(?m)^{name} SAE saeb \S+ \S+ (sky130\S+ .*)$", timing)[1]
        assert re.search(rf"(?m)^{copy_name} sae saeb \S+ \S+ {re.escape(sizes)}$", body)
    assert not re.search(r"(?m)\bm\s*=", deck)
    assert f"while cycle lt {decks.STEPS}" in deck
    assert decks.WINDOW_V * 2 / 2 ** decks.STEPS <= 0.001


def test_chain_measures_the_loads_that_the_split_copies_lump():
    deck = model.block("chain", HEADER, NETLIST)
    for net in decks.LOADS:
        assert re.search(rf"(?m)^vload_{net} {net}_drive {net} 0$", deck)
        assert f"i(vload_{net})" in deck and f"v({net})" in deck
    assert set(model.LUMPED_SHARES) == set(decks.LOADS)
    assert re.search(rf"(?m)^xrow{decks.READ_ROW} \S+ \S+ rwl{decks.READ_ROW}_drive \S+ xwl{decks.READ_ROW}_drive ", deck)


@pytest.mark.parametrize("mismatch", [True, False])
def test_split_copies_draw_their_own_mismatch_after_the_header(mismatch):
    name = "split" if mismatch else "split_nominal"
    conditions = {"cbitline": 38e-15, "cvssv": 56e-15, "vssv_start": 0.25,
                  **{f"c{net.rstrip('0123456789')}": 50e-15 for net in decks.LOADS}}
    deck = model.block(name, HEADER, NETLIST, conditions)
    lines = deck.splitlines()
    count = model.SPLIT_COPIES if mismatch else 1
    if mismatch:
        assert lines.index(".param MC_MM_SWITCH=1") > lines.index(f'.include "{NETLIST}"')
    else:
        assert "MC_MM_SWITCH" not in deck
    assert re.findall(r"(?m)^xcopy(\d+) clk cen_l wen_l vdd vdda split_copy$", deck) == [str(copy) for copy in range(count)]
    assert all(f".ic v(xcopy{copy}.vssv)={{vssv_start}}" in lines for copy in range(count))
    body = re.search(r"(?ms)^\.subckt split_copy .*?^\.ends", deck)[0]
    for cell in ("bittle_timing", "bittle_decoder_nand3", "bittle_rowdrv", "bittle_bitcell", "bittle_tail", "bittle_sa"):
        assert cell in body
    assert not re.search(r"(?m)\bm\s*=", deck)
    probes = re.search(r"(?m)^wrdata .*$", deck)[0].split()
    for copy in range(count):
        assert {f"v(xcopy{copy}.{node})" for node in ("sae", "bl0", "blb0", "xsa.sense", "xsa.senseb", "xsa.di",
                                                       "xsa.dib")} <= set(probes)


def macro_bitlines(idle_mv_per_ns):
    """The whole macro's bitlines through the reads: SAE rises 1 ns after each read's edge, each reading bitline
    falls 100 mV a ns from the edge, and column 5's idle one falls idle_mv_per_ns in the second read."""
    time = np.linspace(0, SCHEDULE[-1].end_ns * 1e-9, 50001)
    since = {cycle.number: np.clip(time * 1e9 - cycle.start_ns, 0, None) * (time * 1e9 < cycle.end_ns) for cycle in READS}
    sae = sum(1.8 * np.clip((elapsed - 1.0) / 0.1 + 0.5, 0, 1) * (elapsed > 0) for elapsed in since.values())
    data = {"time": time, "v(xdut.sae)": sae}
    for column in range(model.BITS):
        levels = {"bl": np.full(time.size, 1.8), "blb": np.full(time.size, 1.8)}
        for cycle in READS:
            reading, idle = ("blb", "bl") if (cycle.expected >> column) & 1 else ("bl", "blb")
            levels[reading] = levels[reading] - 0.1 * since[cycle.number]
            if column == 5 and cycle is READS[1]:
                levels[idle] = levels[idle] - idle_mv_per_ns / 1000 * since[cycle.number]
        data |= {f"v(xdut.{side}{column})": wave for side, wave in levels.items()}
    return data


@pytest.mark.parametrize("idle_mv_per_ns, split", [(50.0, 50.0), (150.0, -50.0)])
def test_split_is_the_smallest_over_the_columns_and_reads_signed_by_the_word_read(idle_mv_per_ns, split):
    assert model.macro_split_mv(macro_bitlines(idle_mv_per_ns), READS, 1.8) == pytest.approx(split, abs=0.5)


