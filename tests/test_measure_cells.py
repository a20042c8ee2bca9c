import pytest

from measure import cells

VDD = 1.8


def write_states(path, states, extracted=False):
    lines = []
    for name, (q, qb) in states.items():
        for side, value in (("q", q), ("qb", qb)):
            node = f"{name}_{side}" if extracted else f"{name}.{side}"
            lines.append(f"v({node})[0] = {value:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cells_at_their_rails_pass(tmp_path):
    path = write_states(tmp_path / "cells.txt", {"x.xc0_0": (1.8, 0.0), "x.xc0_1": (0.08, 1.8)})
    assert cells.check(path, VDD, 2) == 2


def test_extracted_names_pair_up(tmp_path):
    path = write_states(tmp_path / "cells.txt", {"x.xt0_0.xc0_0": (1.8, 0.0), "x.xt0_0.xc3_3": (0.0, 1.8)}, True)
    assert sorted(cells.read_states(path)) == ["x.xt0_0.xc0_0", "x.xt0_0.xc3_3"]


@pytest.mark.parametrize("pair", [(0.86, 0.86), (1.8, 0.9), (1.2, 0.0)])
def test_unset_cell_fails_in_either_order(tmp_path, pair):
    for q, qb in (pair, pair[::-1]):
        path = write_states(tmp_path / "cells.txt", {"x.xc0_0": (1.8, 0.0), "x.xc1_0": (q, qb)})
        with pytest.raises(ValueError, match="1 cells unset before the first access.*xc1_0"):
            cells.check(path, VDD, 2)


def test_raised_virtual_ground_is_a_zero(tmp_path):
    path = write_states(tmp_path / "cells.txt", {"x.xc0_0": (0.45, 1.62)})
    assert cells.check(path, 1.62, 1) == 1


def test_wrong_count_fails(tmp_path):
    path = write_states(tmp_path / "cells.txt", {"x.xc0_0": (1.8, 0.0)})
    with pytest.raises(ValueError, match="1 cells printed, 256 expected"):
        cells.check(path, VDD, 256)


def test_missing_half_fails(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("v(x.xc0_0.q)[0] = 1.8\n")
    with pytest.raises(ValueError, match="lacks q or qb"):
        cells.read_states(path)


@pytest.mark.parametrize("text", ["", "v(x.xc0_0.q)[0] = 1.8\nv(x.xc0_0.qb)[0] = nan?\n",
                                  "v(x.xc0_0.q)[0] = 1.8\nError: no such vector\n"])
def test_garbled_print_fails(tmp_path, text):
    path = tmp_path / "cells.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        cells.read_states(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        cells.read_states(tmp_path / "absent.txt")
