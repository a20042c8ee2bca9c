#!/usr/bin/env python3
"""The pattern testbench with the trapezoidal rule, for make read-energy-convergence.

write DIR: the pattern deck with the trapezoidal rule at the same reltol and a 0.2 ns step cap, in DIR.
compare GEAR TRAPEZOIDAL: the read_energy_pj that each signoff sim printed; fails if they differ by over 1 %.
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pattern.sp"
STIMULUS = "benches/pattern.stim.spice"
GEAR = ".options method=gear reltol=1e-4 bypass=1"
TRAPEZOIDAL = ".options reltol=1e-4"
STEP_CAP = "0.2n"
TOLERANCE = 0.01
FIGURE = re.compile(r"\bread_energy_pj\s*=\s*([-+0-9.eE]+)")


def write(folder):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.read_text()
    include = f".include {STIMULUS}"
    if deck.count(GEAR + "\n") != 1 or deck.count(include + "\n") != 1:
        raise ValueError(f"{DECK}: expected one line '{GEAR}' and one '{include}'")
    stimulus = (ROOT / STIMULUS).read_text()
    tran, count = re.subn(r"(?m)^(\.tran\s+\S+\s+\S+\s+\S+\s+)\S+", rf"\g<1>{STEP_CAP}", stimulus)
    if count != 1:
        raise ValueError(f"{STIMULUS}: expected one .tran line with a step cap")
    copy = folder / "pattern_trapezoidal.stim.spice"
    copy.write_text(tran)
    deck = deck.replace(GEAR + "\n", TRAPEZOIDAL + "\n").replace(include + "\n", f".include {copy.relative_to(ROOT)}\n")
    title, rest = deck.split("\n", 1)
    note = "* written by benches/read_energy_convergence.py from benches/pattern.sp, do not edit by hand"
    (folder / "pattern_trapezoidal.sp").write_text(f"{title}\n{note}\n{rest}")


def figure(path):
    values = FIGURE.findall(pathlib.Path(path).read_text())
    if len(values) != 1:
        raise ValueError(f"{path}: {len(values)} read_energy_pj figures, expected one")
    return float(values[0])


def compare(gear_log, trapezoidal_log):
    gear, trapezoidal = figure(gear_log), figure(trapezoidal_log)
    difference = (trapezoidal - gear) / gear
    print(f"read_energy_pj gear {gear:.3f}, trapezoidal {trapezoidal:.3f}, difference {100 * difference:+.2f} %")
    return 0 if abs(difference) <= TOLERANCE else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("write").add_argument("folder")
    both = commands.add_parser("compare")
    both.add_argument("gear_log")
    both.add_argument("trapezoidal_log")
    args = parser.parse_args(argv)
    try:
        if args.command == "write":
            write(args.folder)
            return 0
        return compare(args.gear_log, args.trapezoidal_log)
    except (OSError, ValueError) as error:
        print(f"read_energy_convergence: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
