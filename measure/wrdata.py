import math
from pathlib import Path

import numpy as np


class Columns(dict):
    """columns[name] = vector, looked up as written or else without regard to case."""

    def __init__(self, path, names, table):
        super().__init__(zip(names, table.T))
        self.path = path

    def __missing__(self, name):
        for key in self:
            if key.lower() == name.lower():
                return self[key]
        raise KeyError(f"{self.path}: no vector {name!r} (has {', '.join(self)})")


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read(path):
    """columns[name][k] = value of vector name in data row k."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = lines[0][1]
    if is_number(names[0]):
        raise ValueError(f"{path}: the first line holds numbers, not vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a vector name is repeated in the header")
    if len(lines) == 1:
        raise ValueError(f"{path}: no data rows")

    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise ValueError(f"{path}:{number}: {len(tokens)} values, the header names {len(names)}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(tokens)!r}") from None
        if not all(math.isfinite(value) for value in rows[-1]):
            raise ValueError(f"{path}:{number}: NaN or infinite value")

    return Columns(str(path), names, np.array(rows))


def message(error):
    """text of an input error, without the quotes that KeyError adds."""
    if isinstance(error, KeyError) and error.args:
        return str(error.args[0])
    return str(error)
