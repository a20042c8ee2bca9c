import numpy as np
import pytest

from measure import leakage


def standby(total_na, step_at_ns=None, step_na=0.0, end_ns=100.0):
    """Standby current of total_na that changes by step_na at step_at_ns, as ngspice reports it."""
    time = np.linspace(0.0, end_ns, 201) * 1e-9
    current = np.full(time.size, -total_na * 1e-9)
    if step_at_ns is not None:
        current[time >= step_at_ns * 1e-9] -= step_na * 1e-9
    return time, current


def test_known_values():
    assert leakage.supply_current_na(np.full(10, -25.6e-9)) == pytest.approx(25.6, rel=1e-9)
    assert leakage.per_bit_na(25.6) == pytest.approx(0.1, rel=1e-9)
    assert leakage.per_bit_na(25.6, bits=128) == pytest.approx(0.2, rel=1e-9)
    assert leakage.reduction_pct(2.5, 10.0) == pytest.approx(75.0, rel=1e-9)


def test_sign_error_fails():
    with pytest.raises(ValueError, match="sign"):
        leakage.supply_current_na(np.full(10, 25.6e-9))


def test_small_positive_noise_and_zero_are_allowed():
    assert leakage.supply_current_na(np.array([0.5e-12, 0.5e-12])) == pytest.approx(-0.0005)
    assert leakage.supply_current_na(np.zeros(3)) == 0.0


@pytest.mark.parametrize("values", [np.array([]), np.array([-1e-9, np.nan])])
def test_empty_or_nan_current_fails(values):
    with pytest.raises(ValueError):
        leakage.supply_current_na(values)


@pytest.mark.parametrize("with_tails, tails_on", [(0.0, 10.0), (5.0, 0.0), (-5.0, 10.0)])
def test_reduction_needs_positive_currents(with_tails, tails_on):
    with pytest.raises(ValueError, match="positive"):
        leakage.reduction_pct(with_tails, tails_on)


def test_window_is_time_weighted():
    # -10 nA sampled every 10 ns up to 80 ns, then -100 nA from 90 ns to 100 ns on 101 points
    time = np.concatenate([np.linspace(0, 90, 10)[:-1], np.linspace(90, 100, 101)]) * 1e-9
    current = np.where(time < 90e-9, -10e-9, -100e-9)
    mean = leakage.window_mean(time, current, 0.0, 100e-9)
    # the ramp from 80 ns to 90 ns adds half of 90 nA over 10 ns
    assert -mean * 1e9 == pytest.approx((10 * 90 + 100 * 10 + 45 * 10) / 100, rel=1e-9)


def test_step_outside_the_window_changes_nothing():
    quiet = leakage.window_mean(*standby(12.0), 20e-9, 60e-9)
    stepped = leakage.window_mean(*standby(12.0, step_at_ns=70.0, step_na=500.0), 20e-9, 60e-9)
    assert -quiet * 1e9 == pytest.approx(12.0, rel=1e-9)
    assert stepped == quiet


def test_window_beyond_the_data_fails():
    with pytest.raises(ValueError, match="not covered"):
        leakage.window_mean(*standby(12.0), 20e-9, 120e-9)


def test_command_line(write_wrdata, capsys):
    macro = write_wrdata("macro.dat", dict(zip(["time", "i(vdda)"], standby(25.6, 80.0, 1000.0))))
    reference = write_wrdata("reference.dat", dict(zip(["time", "i(vdda)"], standby(102.4))))
    argv = ["--macro", str(macro), "--column", "i(vdda)", "--from-ns", "10", "--to-ns", "70"]
    assert leakage.main(argv) == 0
    assert capsys.readouterr().out == "leak_per_bit_na = 0.1\nmacro_standby_na = 25.6\n"
    assert leakage.main(argv + ["--reference", str(reference)]) == 0
    assert capsys.readouterr().out == "leak_per_bit_na = 0.1\nmacro_standby_na = 25.6\nleak_reduction_pct = 75\n"


def test_command_line_fails_on_bad_input(write_wrdata, tmp_path, capsys):
    good = write_wrdata("macro.dat", dict(zip(["time", "i(vdda)"], standby(25.6))))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(good.read_text().replace("e-08", "e-0.8", 1))
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    flipped = write_wrdata("flipped.dat", dict(zip(["time", "i(vdda)"], standby(-25.6))))
    window = ["--from-ns", "10", "--to-ns", "70"]
    for path, reason in ((garbled, "not a number"), (empty, "empty"), (flipped, "sign"),
                         (tmp_path / "absent.dat", "absent.dat")):
        assert leakage.main(["--macro", str(path)] + window) == 1
        assert reason in capsys.readouterr().err
    assert leakage.main(["--macro", str(good), "--column", "i(vdd)"] + window) == 1
    assert leakage.main(["--macro", str(good), "--reference", str(flipped)] + window) == 1
    assert capsys.readouterr().out == ""
