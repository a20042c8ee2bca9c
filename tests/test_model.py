import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import pattern

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

SCHEDULE = pattern.read_schedule(ROOT / model.SCHEDULE)
READS = [cycle for cycle in SCHEDULE if cycle.op == "read"]
EDGES = [(cycle.start_ns, cycle.start_ns + model.HIGH_NS) for cycle in SCHEDULE]


def test_schedule_reads_a_word_and_its_inverse_after_a_write():
    assert SCHEDULE[0].op == "write" and len(READS) >= 3
    expected = [cycle.expected for cycle in READS]
    assert all(later == earlier ^ 0xFFFF for earlier, later in zip(expected[1:], expected[2:]))
    assert expected[1] == model.START_WORDS[READS[1].address]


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


def test_each_column_reads_on_one_bitline_of_the_stored_data():
    for column in range(model.BITS):
        reading, idle = model.read_sides(model.READ_ROW, column)
        assert {reading, idle} == {"bl", "blb"}
        assert (reading == "blb") == bool(model.bit(model.READ_ROW, column))


def test_crossing_is_the_first_after_the_given_time():
    time = np.linspace(0, 4e-9, 401)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * time / 2e-9)
    assert model.crossing_ns(time, wave, 0.9, False, 0.1, "w") == pytest.approx(1.0, abs=1e-3)
    assert model.crossing_ns(time, wave, 0.9, True, 1.5, "w") == pytest.approx(2.0, abs=1e-3)
    with pytest.raises(model.BenchError, match="w does not rise"):
        model.crossing_ns(time, wave, 2.0, True, 0.0, "w")


def test_waves_of_the_model_give_its_change_times_as_access():
    changes = [(21.3, 0xFFFF), (31.3, 0x0000), (41.25, 0xFFFF)]
    time, clk, q = model.model_waves(changes, EDGES, SCHEDULE[-1].end_ns, 1.8)
    delays, missed = pattern.read_delays(time, clk, q, READS[1:], 1.8)
    assert missed == 0
    assert sorted(delays) == pytest.approx([1.25] * 16 + [1.3] * 16, abs=1e-9)
    words, invalid = pattern.sample_words(time, q, [pattern.sample_ns(cycle) * 1e-9 for cycle in READS[1:]], 1.8)
    assert words == [0x0000, 0xFFFF] and invalid == [0, 0]


def test_waves_toggle_only_the_bits_that_change():
    changes = [(21.3, 0x00FF), (31.4, 0x0F0F)]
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


def test_access_of_the_model_skips_its_unknown_start():
    changes = [(21.3, None), (21.3001, 0xFFFF), (31.3, 0x0000), (41.3, 0xFFFF)]
    assert model.model_access(changes, SCHEDULE, READS[1:], 1.8, 300.0, 80.0) == pytest.approx(1.3, abs=1e-9)


def test_unknown_or_wrong_model_reads_fail():
    with pytest.raises(model.BenchError, match="went unknown"):
        model.model_access([(21.3, 0xFFFF), (31.3, None)], SCHEDULE, READS[1:], 1.8, 300.0, 80.0)
    with pytest.raises(model.BenchError, match="bit errors"):
        model.model_access([(21.3, 0xFFFF), (31.3, 0x0001), (41.3, 0xFFFF)], SCHEDULE, READS[1:], 1.8, 300.0, 80.0)
    with pytest.raises(model.BenchError, match="never took a known value"):
        model.model_access([(21.3, None)], SCHEDULE, READS[1:], 1.8, 300.0, 80.0)


def test_a_model_split_below_its_offset_gives_no_access():
    assert model.model_access([(21.3, None)], SCHEDULE, READS[1:], 1.8, 60.0, 80.0) is None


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


BUILDERS = {"chain": lambda: model.chain_deck("model_chain", "/run/header.spice", "/run/cells.spice"),
            "sense": lambda: model.sense_deck("model_sense", "/run/header.spice", "/run/cells.spice", 0.2),
            "current": lambda: model.read_current_deck("model_current", "/run/header.spice", "/run/cells.spice"),
            "bitline": lambda: model.bitline_deck("model_bitline", "/run/header.spice", "/run/cells.spice"),
            "rows": lambda: model.row_deck("model_rows", "/run/header.spice", "/run/cells.spice"),
            "vssv": lambda: model.row_deck("model_vssv", "/run/header.spice", "/run/cells.spice", [100.0] * 4),
            "periphery": lambda: model.periphery_deck("model_periphery", "/run/header.spice", "/run/cells.spice"),
            "macro": lambda: model.macro_deck("model_macro", "/run/header.spice", "/run/cells.spice", 50.0)}


@pytest.mark.parametrize("name", BUILDERS)
def test_decks_take_corner_and_cells_from_signoff(name):
    deck = BUILDERS[name]()
    assert deck.startswith("BITTLE model: ") and deck.endswith(".end\n")
    assert '.include "/run/header.spice"' in deck and '.include "/run/cells.spice"' in deck
    assert not re.search(r"(?im)^\.(temp|option\w*\s+.*seed|lib)\b", deck)
    assert "set num_threads=1" in deck
    assert "bittle_tile.spice" not in deck
    # only stored 1s and latch holds are held through the operating point
    assert not re.search(r"(?im)^\.ic\b.*=\s*0\b", deck)


@pytest.mark.parametrize("name", ["rows", "vssv", "periphery"])
def test_leakage_decks_lower_gmin(name):
    assert re.search(r"(?m)^\.options gmin=1e-15 ", BUILDERS[name]())


def test_sense_deck_holds_every_split_both_ways():
    deck = BUILDERS["sense"]()
    for split in model.SPLITS_MV:
        assert f"vblb_r{split} blb_r{split} 0 {{vdd - {split / 1000:g}}}" in deck
        assert f"vbl_f{split} bl_f{split} 0 {{vdd - {split / 1000:g}}}" in deck
        assert f".ic v(xdo_r{split}.holdb)={{vdd}}" in deck and f".ic v(xdo_f{split}.hold)={{vdd}}" in deck


def test_chain_drives_only_the_read_row():
    deck = BUILDERS["chain"]()
    rows = {int(row) for row in re.findall(r"\brwl(\d+)\b", deck)}
    assert rows == {model.READ_ROW}
    assert len(re.findall(r"(?m)^xsa\d+ .* bittle_sa$", deck)) == model.BITS
    assert len(re.findall(r"(?m)^xpre\d+ .* bittle_precharge$", deck)) == model.BITS
    assert len(re.findall(r"(?m)^x\w+ .* bittle_latch$", deck)) == 6 + model.BITS


def test_chain_holds_and_probes_every_bitline():
    deck = BUILDERS["chain"]()
    assert re.search(r"(?m)^vbit bit 0 \{vdd\}$", deck)
    for column in range(model.BITS):
        for side in ("bl", "blb"):
            assert re.search(rf"(?m)^v{side}{column} bit {side}{column} 0$", deck)
            assert f"i(v{side}{column})" in re.search(r"(?m)^wrdata .*$", deck)[0]


def test_split_is_the_smallest_over_the_columns_and_reads():
    # SAE rises 1 ns after each read's edge, when every BL has fallen 100 mV, and column 5's BLB 50 mV in one read
    time = np.linspace(0, 50e-9, 50001)
    since = {cycle.number: np.clip(time * 1e9 - cycle.start_ns, 0, None) * (time * 1e9 < cycle.end_ns) for cycle in READS}
    data = {"time": time, "v(xdut.sae)": sum(1.8 * (elapsed > 1.0) for elapsed in since.values())}
    for column in range(model.BITS):
        data[f"v(xdut.bl{column})"] = 1.8 - sum(0.1 * elapsed for elapsed in since.values())
        data[f"v(xdut.blb{column})"] = 1.8 - (0.05 * since[READS[1].number] if column == 5 else 0 * time)
    assert model.bitline_split_mv(data, READS, 1.8) == pytest.approx(50.0, abs=0.5)
