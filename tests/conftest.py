import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


def write_raw(path, plotname, names, data, flags="real"):
    """A binary ngspice raw file with one plot, for synthetic test inputs."""
    data = np.asarray(data)
    lines = ["Title: * synthetic test input", "Date: none", f"Plotname: {plotname}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = data.astype(complex).view(float) if flags == "complex" else data.astype(float)
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body.astype("<f8").tobytes())


@pytest.fixture
def cases():
    return CASES
