"""make yield-mc's own arithmetic (scripts/yield_mc.py): the Monte Carlo's interval and its
sampling, on a limit state written here (a half-space with a known probability)."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("yield_mc", ROOT / "scripts" / "yield_mc.py")
ymc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ymc)


class HalfSpace:
    """margin = beta - x_0: fails with probability 1 - Phi(beta)."""

    def __init__(self, dim, beta):
        self.dim, self.beta, self.calls = dim, beta, 0

    def __call__(self, x):
        self.calls += len(x)
        return self.beta - x[:, 0]


def test_clopper_pearson_edges_and_a_known_value():
    lo, hi = ymc.clopper_pearson(0, 20000)
    assert lo == 0.0 and hi == pytest.approx(1.844e-4, rel=1e-3)   # 1 - 0.025 ** (1 / n)
    lo, hi = ymc.clopper_pearson(200, 20000)
    assert lo < 0.01 < hi and hi - lo == pytest.approx(0.0028, rel=0.05)
    assert ymc.clopper_pearson(5, 5)[1] == 1.0


def test_plain_mc_counts_failures_in_chunks_with_a_fixed_seed():
    ls = HalfSpace(12, 2.326)                # about 1e-2
    seen = []
    f, n = ymc.plain_mc(ls, 20000, seed=8, chunk=3000, on_chunk=lambda d, k: seen.append(d))
    assert n == 20000 and ls.calls == 20000 and seen[-1] == 20000 and len(seen) == 7
    lo, hi = ymc.clopper_pearson(f, n)
    assert lo <= 1 - norm.cdf(2.326) <= hi
    # the draws are one stream: the chunk size does not change them
    assert ymc.plain_mc(HalfSpace(12, 2.326), 20000, seed=8, chunk=5000)[0] == f
