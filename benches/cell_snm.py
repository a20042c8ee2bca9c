import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import wrdata
from measure.snm import snm


def butterfly_mv(folder, name):
    low, high = (float(word) for word in (folder / f"{name}_rails.txt").read_text().split())
    forced_q = wrdata.read(folder / f"{name}_q_swept.txt")
    forced_qb = wrdata.read(folder / f"{name}_qb_swept.txt")
    return 1e3 * snm(forced_q["q"], forced_q["qb"], forced_qb["qb"], forced_qb["q"], low, high)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = {name: butterfly_mv(folder, name) for name in ("hold", "read")}
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"cell_snm: {wrdata.message(error)}")
    for name, value in figures.items():
        print(f"{name}_snm_mv = {value:.1f}")


if __name__ == "__main__":
    main()
