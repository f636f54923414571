"""The importance-sampling estimator against limit states with exact failure probabilities.

D = 116: the sg13_lv devices of netlist/column.sp (16 cells x 6, precharge 3, write driver 4,
sense amplifier 13). References are computed here independently of the estimator: Phi(-beta)
for a linear state; for a quadratic state a 1-D quadrature over the chi-square law of its
curved part. Tolerance: |ln(pf / exact)| < 0.3, three times the 10% stopping cv.
"""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate
from scipy.stats import chi2, norm

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import highsigma  # noqa: E402
from highsigma.estimator import Options, build_proposal, noise_edge  # noqa: E402

D = 116
TOL = 0.3


def rotation(seed: int) -> np.ndarray:
    q, _ = np.linalg.qr(np.random.default_rng(seed).standard_normal((D, D)))
    return q


def quadratic_state(beta, kappa, k, rot):
    """g = beta - y1 - kappa * (y2^2 + ... + y_{k+1}^2), y = x rot: one steep direction and k
    curved ones (kappa > 0: the failure region bulges toward the origin)."""
    def g(x):
        y = x @ rot
        return beta - y[:, 0] - kappa * (y[:, 1:1 + k] ** 2).sum(axis=1)
    return g


def quadratic_exact(beta, kappa, k):
    """P(y1 >= beta - kappa Q), Q ~ chi2(k), y1 ~ N(0, 1) independent: a 1-D integral."""
    v, err = integrate.quad(lambda q: chi2.pdf(q, k) * norm.sf(beta - kappa * q), 0, np.inf,
                            limit=500, epsabs=0, epsrel=1e-10)
    assert err < 1e-6 * v
    return v


def check(r, exact):
    assert r.converged, r.summary()
    assert not r.upper_bound
    assert r.cv < 0.10 and r.n_fail >= 100 and r.ess >= 100, r.summary()
    assert abs(np.log(r.pf / exact)) < TOL, f"{r.pf:.4g} against exact {exact:.4g}: {r.summary()}"


@pytest.mark.parametrize("beta,seed", [(4.9, 1), (5.3, 2)])
def test_linear_gaussian_tail(beta, seed):
    """(a) Linear state in the column's dimension, pf 4.8e-7 and 5.8e-8."""
    a = rotation(7)[:, 0]
    r = highsigma.estimate(lambda x: beta - x @ a, D, seed=seed)
    exact = norm.sf(beta)
    check(r, exact)
    # a linear state is fitted exactly: the first center is the design point
    assert abs(r.center_norm - beta) < 0.02
    assert r.n_sims < 5000


@pytest.mark.parametrize("beta,kappa,k,seed", [
    (5.0, 0.04, 3, 3),     # curved toward the origin: pf 6.2e-7, FORM says 2.9e-7
    (4.5, -0.2, 3, 4),     # curved away: pf 6.7e-7, FORM says 3.4e-6
])
def test_anisotropic_quadratic(beta, kappa, k, seed):
    """(b) One steep and three curved directions, rotated, against 1-D quadrature."""
    exact = quadratic_exact(beta, kappa, k)
    assert abs(np.log(exact / norm.sf(beta))) > 0.5      # curvature matters here
    r = highsigma.estimate(quadratic_state(beta, kappa, k, rotation(11)), D, seed=seed)
    check(r, exact)


# The strongly bulging case: its seed 5 run converges within 30% of exact with weights not
# flagged heavy-tailed. It was marked as a known miss (xfail) while its run did not; it passed
# in every run since, so it is an ordinary test. Over seeds 0 to 19, 14 runs converged and 14 of
# 20 estimates fell within 30% of exact (the failure set bulges toward the origin, variance
# 1/(1 - 2 beta kappa) = 5 along the curved directions, and the weights' Pareto k averaged 0.76):
# the estimator is not claimed to hold for every seed here.
def test_anisotropic_strong_bulge():
    beta, kappa, k = 5.0, 0.08, 3
    exact = quadratic_exact(beta, kappa, k)
    r = highsigma.estimate(quadratic_state(beta, kappa, k, rotation(11)), D, seed=5)
    check(r, exact)
    assert not r.tail_k > 0.7, f"weights flagged heavy-tailed: {r.message}"


def test_zero_failures_give_an_upper_bound():
    r = highsigma.estimate(lambda x: np.ones(len(x)), 8, seed=0, max_sims=600)
    assert r.upper_bound and not r.converged
    assert r.n_fail == 0 and r.n_sims == 600
    assert np.isinf(r.cv)
    # 3 / sum(1 - alpha) over the importance samples: at least 3 / N
    assert 3.0 / r.n_is <= r.pf <= 1.0
    assert "upper bound" in r.message


def test_unreachable_failure_is_an_upper_bound_not_a_pass():
    # fails only beyond 50 sigma, past the search's reach (t_max 40): nothing is found, and
    # nothing passes
    r = highsigma.estimate(lambda x: 50.0 - x[:, 0], 20, seed=0, max_sims=800)
    assert r.upper_bound and not r.converged and r.pf >= 3.0 / 800


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_margin_raises(bad):
    def g(x):
        m = 5.0 - x[:, 0]
        m[len(m) // 2] = bad
        return m
    with pytest.raises(highsigma.GarbledResult, match="non-finite"):
        highsigma.estimate(g, 10, seed=0)


def test_wrong_count_raises():
    with pytest.raises(highsigma.GarbledResult, match="shape"):
        highsigma.estimate(lambda x: np.ones(len(x) + 1), 10, seed=0)


def test_max_sims_is_a_count_and_flags_not_converged():
    a = rotation(7)[:, 0]
    r = highsigma.estimate(lambda x: 5.0 - x @ a, D, seed=0, max_sims=700)
    assert r.n_sims == 700 and not r.converged
    assert "max_sims" in r.message


def test_fixed_seed_repeats():
    a = rotation(7)[:, 0]
    r1 = highsigma.estimate(lambda x: 4.5 - x @ a, D, seed=9, max_sims=1200)
    r2 = highsigma.estimate(lambda x: 4.5 - x @ a, D, seed=9, max_sims=1200)
    assert r1.pf == r2.pf and r1.n_sims == r2.n_sims


def test_svd_keeps_only_directions_above_the_noise_edge():
    rng = np.random.default_rng(0)
    opt = Options()
    v = rotation(3)[:, 0]
    top = rng.standard_normal((50, D)) * 0.8 + np.outer(rng.standard_normal(50) * 4.0, v)
    prop = build_proposal(top, D, opt)
    assert prop.lams.size == 1 and abs(prop.vecs[0] @ v) > 0.9
    assert prop.lams[0] > noise_edge(D, 50)
    # five planted spikes: at most three kept
    basis = rotation(4)[:, :5]
    top = rng.standard_normal((50, D)) * 0.8 + rng.standard_normal((50, 5)) * 5.0 @ basis.T
    assert build_proposal(top, D, opt).lams.size == 3


def test_proposal_density_is_normalised():
    """The mixture weights rely on q's log density: check it against scipy in low D."""
    from scipy.stats import multivariate_normal
    rng = np.random.default_rng(1)
    d = 6
    top = rng.standard_normal((50, d)) + np.outer(rng.standard_normal(50) * 3, np.eye(d)[0])
    prop = build_proposal(top, d, Options(max_rank=3))
    cov = np.eye(d) + (prop.vecs.T * prop.beta * prop.lams) @ prop.vecs
    x = prop.sample(rng, 5)
    ref = multivariate_normal(prop.mean, cov).logpdf(x)
    assert np.allclose(prop.log_pdf(x), ref)


def test_max_sims_also_bounds_the_search():
    a = rotation(7)[:, 0]
    r = highsigma.estimate(lambda x: 5.0 - x @ a, D, seed=0, max_sims=100)
    assert r.n_sims <= 100 and not r.converged and r.upper_bound
    assert "center search reached max_sims" in r.message


def test_extreme_tail_keeps_an_honest_cv():
    """pf near 1e-198: squares of such weights underflow, so the cv must not be taken from
    them (it read 0 on the column at 31 sigma before this was fixed)."""
    a = rotation(7)[:, 0]
    r = highsigma.estimate(lambda x: 30.0 - x @ a, D, seed=3, max_sims=3000)
    assert r.n_fail > 0 and 0 < r.pf < 1e-150
    assert np.isfinite(r.cv) and r.cv > 0
    assert abs(np.log(r.pf / norm.sf(30.0))) < 1.0 or not r.converged
