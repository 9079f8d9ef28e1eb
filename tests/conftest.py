import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))


def write_raw(path, vectors):
    """A binary raw file in ngspice's layout, time first."""
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: test case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def write_table(path, vectors):
    names = list(vectors)
    rows = np.column_stack([vectors[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    Path(path).write_text(text)


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"
