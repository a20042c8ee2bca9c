import numpy as np
import pytest

from measure import snm

LOW, HIGH = 0.0, 1.8


def step(threshold, low=LOW, high=HIGH, output_low=None):
    """Ideal inverter: output high below threshold, output_low from threshold on."""
    x = np.concatenate([np.linspace(low, threshold - 1e-9, 100), np.linspace(threshold, high, 100)])
    y = np.where(x < threshold, high, low if output_low is None else output_low)
    return x, y


def logistic(threshold, gain, points=361):
    x = np.linspace(LOW, HIGH, points)
    return x, LOW + (HIGH - LOW) / (1 + np.exp(gain * (x - threshold)))


def exact_search(x1, y1, x2, y2, points=400):
    """Largest square in each eye by bisection on a grid of lower-left corners."""
    def curve1(x):
        return np.interp(x, x1, y1)

    def curve2(y):
        return np.interp(y, x2, y2)

    grid = np.linspace(LOW, HIGH, points)
    a, b = np.meshgrid(grid, grid, indexing="ij")
    sides = []
    # eye a lies below curve 1 and right of curve 2, eye b above curve 1 and left of curve 2
    for inside, fits in (((a >= curve2(b)) & (b <= curve1(a)), lambda s: b + s <= curve1(a + s)),
                         ((b >= curve1(a)) & (a <= curve2(b)), lambda s: a + s <= curve2(b + s))):
        shortest, longest = np.zeros_like(a), np.full_like(a, HIGH - LOW)
        for _ in range(40):
            side = (shortest + longest) / 2
            fit = fits(side)
            shortest = np.where(fit, side, shortest)
            longest = np.where(fit, longest, side)
        sides.append(float(np.max(np.where(inside, shortest, 0.0))))
    return sides


def test_ideal_steps_at_mid_rail_give_half_the_swing():
    assert snm.lobes(*step(0.9), *step(0.9), LOW, HIGH) == pytest.approx((0.9, 0.9), abs=1e-6)


def test_raised_ground_is_the_low_rail():
    # both inverters swing 0.3 V to 1.8 V with the threshold at 1.05 V
    pair = step(1.05, low=0.3) + step(1.05, low=0.3)
    assert snm.snm(*pair, 0.3, HIGH) == pytest.approx(0.75, abs=1e-6)


def test_piecewise_linear_pair():
    # both curves are high up to VIL = 0.3 V, fall with a gain of -1.5 and are low from
    # VIH = 1.5 V. In the upper eye the largest square has its lower-left corner at the knee
    # (0, 1.5) of curve 2 and its upper-right corner at the knee (0.3, 1.8) of curve 1, so
    # its side is 0.3 V. A square with both corners on the slopes loses a third of a volt
    # per volt its lower-left corner moves right, and the lower eye is the mirror image.
    x = np.union1d(np.linspace(LOW, HIGH, 181), [0.3, 1.5])
    y = np.interp(x, [0.0, 0.3, 1.5, 1.8], [1.8, 1.8, 0.0, 0.0])
    assert snm.lobes(x, y, x, y, LOW, HIGH) == pytest.approx((0.3, 0.3), abs=1e-4)


def test_unequal_lobes_take_the_smaller_in_either_order():
    # inverter A switches at 0.6 V and B at 0.9 V. The upper eye is 0.6 V by 0.9 V and the
    # lower eye 1.2 V by 0.9 V, so the squares are 0.6 V and 0.9 V.
    first, second = step(0.6), step(0.9)
    assert snm.lobes(*first, *second, LOW, HIGH) == pytest.approx((0.6, 0.9), abs=1e-6)
    assert snm.lobes(*second, *first, LOW, HIGH) == pytest.approx((0.9, 0.6), abs=1e-6)
    assert snm.snm(*first, *second, LOW, HIGH) == pytest.approx(0.6, abs=1e-6)
    assert snm.snm(*second, *first, LOW, HIGH) == pytest.approx(0.6, abs=1e-6)


def test_swapped_curves_give_the_same_value():
    first, second = logistic(0.8, 12), logistic(1.0, 8)
    forward = snm.lobes(*first, *second, LOW, HIGH)
    backward = snm.lobes(*second, *first, LOW, HIGH)
    assert backward == pytest.approx(forward[::-1], abs=1e-12)
    assert forward[0] != pytest.approx(forward[1], abs=0.05)


def test_smooth_pair_matches_an_exact_search():
    first, second = logistic(0.8, 12), logistic(1.0, 8)
    expected = exact_search(*first, *second)
    assert snm.lobes(*first, *second, LOW, HIGH) == pytest.approx(expected, abs=3e-3)


def test_descending_sweep_gives_the_same_value():
    first, second = logistic(0.8, 12), logistic(1.0, 8)
    reverse = (first[0][::-1], first[1][::-1])
    assert snm.snm(*reverse, *second, LOW, HIGH) == pytest.approx(snm.snm(*first, *second, LOW, HIGH), abs=1e-12)


def test_monostable_cell_gives_zero():
    # inverter A cannot pull below 1.0 V, above the 0.9 V threshold of B
    assert snm.lobes(*step(0.9, output_low=1.0), *step(0.9), LOW, HIGH) == (0.0, 0.0)


@pytest.mark.parametrize("cut, reason", [
    (lambda x, y: (x[x <= 1.7], y[x <= 1.7]), "short of"),
    (lambda x, y: (x[x >= 0.1], y[x >= 0.1]), "short of"),
    (lambda x, y: (x[::20], y[::20]), "at least 20"),
    (lambda x, y: (np.where(np.arange(x.size) == 50, x[49], x), y), "monotonic"),
    (lambda x, y: (x, y[:-1]), "lengths"),
    (lambda x, y: (x, np.where(np.arange(x.size) == 7, np.nan, y)), "NaN"),
])
def test_bad_sweep_fails(cut, reason):
    good = logistic(0.9, 10)
    with pytest.raises(ValueError, match=reason):
        snm.snm(*cut(*good), *good, LOW, HIGH)
    with pytest.raises(ValueError, match=reason):
        snm.snm(*good, *cut(*good), LOW, HIGH)


def test_sweep_within_one_percent_of_the_rails_is_accepted():
    x = np.linspace(0.017, 1.783, 200)
    y = HIGH / (1 + np.exp(10 * (x - 0.9)))
    assert snm.snm(x, y, x, y, LOW, HIGH) > 0.5


def test_command_line(write_wrdata, capsys):
    first, second = step(0.6), step(0.9)
    one = write_wrdata("a.dat", {"v-sweep": first[0], "v(xa.out)": first[1]})
    two = write_wrdata("b.dat", {"v-sweep": second[0], "v(xb.out)": second[1]})
    argv = ["--file", str(one), "--file2", str(two), "--x1", "v-sweep", "--y1", "v(xa.out)",
            "--x2", "v-sweep", "--y2", "v(xb.out)", "--low", "0", "--high", "1.8", "--name", "hold_snm_mv"]
    assert snm.main(argv) == 0
    assert capsys.readouterr().out == "hold_snm_mv = 600.0\n"

    argv[argv.index("v(xb.out)")] = "v(xb.outb)"
    assert snm.main(argv) == 1
    assert "v(xb.outb)" in capsys.readouterr().err
