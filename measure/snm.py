import argparse
import sys

import numpy as np

from measure import wrdata

ROOT2 = np.sqrt(2.0)


def check_sweep(x, y, low, high, label):
    """x sorted ascending, low <= x[0] and x[-1] >= high within 1 % of high - low."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"{label}: input and output lengths differ ({x.size} and {y.size})")
    if x.size < 20:
        raise ValueError(f"{label}: {x.size} points, at least 20 are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{label}: NaN or infinite value")
    step = np.diff(x)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise ValueError(f"{label}: the input sweep is not monotonic")
    margin = 0.01 * (high - low)
    if x.min() > low + margin or x.max() < high - margin:
        raise ValueError(f"{label}: the sweep covers {x.min():.4g} V to {x.max():.4g} V, "
                         f"short of {low:.4g} V to {high:.4g} V")
    order = np.argsort(x)
    return x[order], y[order]


def rotate(x, y, label):
    """u = (x - y) / sqrt(2), v = (x + y) / sqrt(2)."""
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    if np.any(np.diff(u) < 0):
        raise ValueError(f"{label}: the output rises faster than the input, so this is not an inverter curve")
    return u, v


def lobes(x1, y1, x2, y2, low, high):
    """lobe = max |v1(u) - v2(u)| / sqrt(2) on each side of the metastable crossing, in volts.

    This is the Seevinck method. Curve 1 is drawn as (x1, y1) and curve 2 as (y2, x2), and
    both are rotated by 45 degrees. The difference of the two piecewise-linear curves is
    evaluated at every breakpoint of either, so the maximum is exact for the polylines.
    Lobe a is the eye where curve 1 lies above curve 2 (low x, high y), lobe b the other.
    Without a metastable crossing (a monostable cell) no eye is closed and both lobes are 0.
    """
    if not high > low:
        raise ValueError(f"high ({high}) must be above low ({low})")
    x1, y1 = check_sweep(x1, y1, low, high, "curve 1")
    x2, y2 = check_sweep(x2, y2, low, high, "curve 2")
    u1, v1 = rotate(x1, y1, "curve 1")
    u2, v2 = rotate(y2[::-1], x2[::-1], "curve 2")

    first, last = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if first >= last:
        raise ValueError("the two curves do not overlap")
    u = np.union1d(u1, u2)
    u = u[(u >= first) & (u <= last)]
    gap = (np.interp(u, u1, v1) - np.interp(u, u2, v2)) / ROOT2

    # runs of one sign
    # gaps below 0.01 % of the swing count as touching, to avoid taking slivers of
    # simulator noise at the stable points for eyes
    tolerance = 1e-4 * (high - low)
    runs = []
    for value in gap[np.abs(gap) > tolerance]:
        sign = value > 0
        if runs and runs[-1][0] == sign:
            runs[-1][1] = max(runs[-1][1], abs(value))
        else:
            runs.append([sign, abs(value)])

    # eyes on either side of the metastable crossing
    pairs = [(float(left[1]), float(right[1])) for left, right in zip(runs, runs[1:]) if left[0] and not right[0]]
    if not pairs:
        return 0.0, 0.0
    return max(pairs, key=min)


def snm(x1, y1, x2, y2, low, high):
    """snm = min(lobe a, lobe b), in volts."""
    return min(lobes(x1, y1, x2, y2, low, high))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.snm",
                                     description="Print the static noise margin of a butterfly pair in mV.")
    parser.add_argument("--file", required=True, help="wrdata file with curve 1")
    parser.add_argument("--file2", help="wrdata file with curve 2 (default: --file)")
    parser.add_argument("--x1", required=True, help="input of inverter A")
    parser.add_argument("--y1", required=True, help="output of inverter A")
    parser.add_argument("--x2", required=True, help="input of inverter B")
    parser.add_argument("--y2", required=True, help="output of inverter B")
    parser.add_argument("--low", type=float, required=True, help="low rail of the sweep (V)")
    parser.add_argument("--high", type=float, required=True, help="high rail of the sweep (V)")
    parser.add_argument("--name", default="snm_mv", help="name of the printed figure")
    args = parser.parse_args(argv)

    try:
        first = wrdata.read(args.file)
        second = wrdata.read(args.file2) if args.file2 else first
        margin = snm(first[args.x1], first[args.y1], second[args.x2], second[args.y2], args.low, args.high)
    except (KeyError, ValueError) as error:
        print(f"measure.snm: {wrdata.message(error)}", file=sys.stderr)
        return 1

    print(f"{args.name} = {margin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
