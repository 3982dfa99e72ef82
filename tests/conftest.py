"""pytest setup: the model's modules and the generated cases are importable; edge lists load by name."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
CASES = ROOT / "tests" / "cases"


def load_edges(name):
    """An edge list of tests/cases: {vector name: times in s}."""
    out = {}
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("*"):
            key, *vals = line.split()
            out[key] = np.array([float(v) for v in vals])
    return out
