#!/usr/bin/env python3
"""Draw the datasheet's curves from the run folders of a signoff run or sim.

usage: python3 doc/plots.py BUTTERFLY_RUN PATTERN_RUN
BUTTERFLY_RUN holds the cell_snm testbench's hold_* and read_* files, PATTERN_RUN the pattern
testbench's pattern.dat (run at 1.8 V).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import pattern, wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent
SCHEDULE = HERE.parent / "benches" / "pattern.schedule.csv"


def butterflies(folder, output):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.4), sharey=True)
    for axis, name in zip(axes, ("hold", "read")):
        forced_q = wrdata.read(folder / f"{name}_q_swept.txt")
        forced_qb = wrdata.read(folder / f"{name}_qb_swept.txt")
        axis.plot(forced_q["q"], forced_q["qb"], label="qb against forced q")
        axis.plot(forced_qb["q"], forced_qb["qb"], label="q against forced qb")
        axis.set_title(f"{name} butterfly")
        axis.set_xlabel("q (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("qb (V)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"cell_snm, {folder.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def read_cycle(folder, output):
    data = wrdata.read(folder / "pattern.dat")
    reads = [cycle for cycle in pattern.read_schedule(SCHEDULE) if cycle.op == "read"]
    cycle = reads[1]
    time_ns = data["time"] * 1e9
    window = (time_ns > cycle.start_ns - 1) & (time_ns < cycle.start_ns + 6)
    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot(time_ns[window], data["v(clk)"][window], label="CLK")
    for bit in (0, 1):
        axis.plot(time_ns[window], data[f"v(q{bit})"][window], label=f"Q{bit}")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"read of word {cycle.address}, pattern, {folder.name}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    butterflies(Path(sys.argv[1]), HERE / "butterfly.png")
    read_cycle(Path(sys.argv[2]), HERE / "read_cycle.png")
