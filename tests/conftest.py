import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def write_wrdata(tmp_path):
    """Write columns (name: array) as an ngspice wrdata file with vector names."""
    def write(name, columns):
        path = tmp_path / name
        table = np.column_stack([np.asarray(values, float) for values in columns.values()])
        np.savetxt(path, table, fmt="% .15e", header="  ".join(columns), comments=" ")
        return path
    return write
