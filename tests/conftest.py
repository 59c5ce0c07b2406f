# ============================================================================
# conftest.py   shared fixtures for the measure and sizing tests
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs a short real ngspice sweep")


def write_wrdata(path, scale_name, scale, vectors):
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))

    rows = [" " + "".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(columns):
        rows.append(" ".join(f"{value: .7e}" for value in row) + " ")
    Path(path).write_text("\n".join(rows) + "\n")
    return path


@pytest.fixture
def table_file(tmp_path):
    def make(scale_name, scale, vectors, name="table.txt"):
        return write_wrdata(tmp_path / name, scale_name, scale, vectors)
    return make


@pytest.fixture
def cases():
    return CASES
