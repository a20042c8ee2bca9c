import argparse
import sys

import numpy as np

from measure import wrdata
from measure.waveform import check_time, integrate


def supply_current_na(i_source):
    """I = -mean(i_source) * 1e9, in nA (ngspice gives a delivering source a negative current)."""
    current = np.atleast_1d(np.asarray(i_source, float))
    if current.size == 0:
        raise ValueError("no current samples")
    if not np.all(np.isfinite(current)):
        raise ValueError("the current contains NaN or infinite values")
    mean = float(current.mean())
    if mean > 1e-12:
        raise ValueError(f"the mean current {mean:.4g} A flows into the supply, so its sign is wrong")
    return -mean * 1e9 + 0.0


def window_mean(time, values, start, stop):
    """mean = integral of values dt over [start, stop] / (stop - start)."""
    time = check_time(time)
    if not stop > start:
        raise ValueError(f"the window ends ({stop:.4g} s) before it starts ({start:.4g} s)")
    return integrate(time, np.asarray(values, float), start, stop) / (stop - start)


def per_bit_na(total_na, bits=256):
    """I_bit = I_total / bits."""
    if bits <= 0:
        raise ValueError(f"bits must be positive, not {bits}")
    return total_na / bits


def reduction_pct(with_tails_na, tails_on_na):
    """reduction = 100 * (1 - I_with_tails / I_tails_on)."""
    if not (with_tails_na > 0 and tails_on_na > 0):
        raise ValueError(f"both currents must be positive ({with_tails_na:.4g} nA and {tails_on_na:.4g} nA)")
    return 100 * (1 - with_tails_na / tails_on_na)


def standby_na(path, column, start_ns, stop_ns):
    data = wrdata.read(path)
    try:
        return supply_current_na(window_mean(data["time"], data[column], start_ns * 1e-9, stop_ns * 1e-9))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.leakage",
                                     description="Print the standby leakage of the macro in nA.")
    parser.add_argument("--macro", required=True, help="wrdata file of the macro in standby")
    parser.add_argument("--reference", help="wrdata file of the array with its tails held on")
    parser.add_argument("--column", default="i(vdda)", help="supply current vector (default: i(vdda))")
    parser.add_argument("--from-ns", type=float, required=True, help="start of the averaging window (ns)")
    parser.add_argument("--to-ns", type=float, required=True, help="end of the averaging window (ns)")
    parser.add_argument("--bits", type=int, default=256, help="bits in the array (default: 256)")
    args = parser.parse_args(argv)

    try:
        macro = standby_na(args.macro, args.column, args.from_ns, args.to_ns)
        per_bit = per_bit_na(macro, args.bits)
        if args.reference:
            reduction = reduction_pct(macro, standby_na(args.reference, args.column, args.from_ns, args.to_ns))
    except (KeyError, ValueError) as error:
        print(f"measure.leakage: {wrdata.message(error)}", file=sys.stderr)
        return 1

    print(f"leak_per_bit_na = {per_bit:.6g}")
    print(f"macro_standby_na = {macro:.6g}")
    if args.reference:
        print(f"leak_reduction_pct = {reduction:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
