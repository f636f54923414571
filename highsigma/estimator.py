"""Importance-sampling estimator of a high-sigma failure probability.

The variables x are independent standard normals (the prior p = N(0, I_D)). A limit state
g(x) maps an (N, D) array to N finite margins; a sample FAILS where g(x) <= 0 (a margin of
exactly zero is an unresolved read, and counts as a failure).

The method is the architecture's, section "Importance sampling", with design review finding
R10's fixes, on the proposal and mixing of "HOLMES: In-Context Failure-Center Localization
for High-Dimensional Yield Estimation", sections 3.4 (SVD proposal) and 3.5 (hit-rate mixing);
its tabular classifier is not used: the failure score comes from the margin itself.

1. Search for the first center, the minimum-norm failing point:
   - a linear least-squares fit of g over scaled samples s z (z ~ N(0, I), s = fit_scale),
     or (search="fd") D forward differences at the origin; the slope gives the direction of
     steepest descent of the margin (for Gaussian inputs the slope of such a fit is parallel
     to the true normal of a linear boundary even where g saturates);
   - a line search along that direction for the first zero of g (batched grid refinement,
     then a secant step inside the last bracket); if it finds no failure up to t_max, the
     mean failing fit sample is tried, then the fit is repeated at half the scale (twice);
   - unless the fit was near-exact (R^2 >= fit_exact_r2), up to refine_iters iterations of a
     local fit (radius refine_radius) at the current boundary point, the fitted plane's
     minimum-norm point, and a line search toward it (or toward half the turn); a step is kept
     only if it meets the boundary nearer the origin, and the iteration stops once the turn
     is under 1 degree or the norm shrinks by less than refine_gain.
2. Importance-sampling rounds. Round 1 draws around the first center. From round 2 on, the
   importance samples of all rounds and the points of the last accepted line search (the
   other search samples are not: the scaled ones fail far out, at norm about s sqrt(D)) are
   scored by log p(x) + log Phi(-g(x) / sigma_g), sigma_g being the margin's change over
   score_width = 0.1 sigma along its fitted gradient, and the top m = 50 give
   q = N(mean, I + beta sum lambda_i v_i v_i^T), with lambda_i = sigma_i^2 / (m - 1) from the
   SVD of the centred top-m, keeping only lambda_i above the noise edge (1 + sqrt(D/m))^2 and
   at most three of them. Samples are drawn from h_t = (1 - alpha_t) p + alpha_t q_t, each
   weighted by p / h_t with the full mixture density of its own round (HOLMES eq. 14);
   alpha follows the hit rate of the q-draws (HOLMES eq. 16, clipped to
   [alpha_min, alpha_max], held when fewer than min_q draws came from q).
3. Stop when cv < cv_target AND at least min_fail failing importance samples AND the
   effective sample size of the failure weights is at least min_ess (and min_rounds rounds
   are done); or when max_sims simulations (a count, the search included) are spent, with
   converged = False. The cv is the sample standard deviation of w * I over all importance
   samples, over sqrt(N), over pf. With no failure at all, pf is a 95% upper bound (the 3/N
   rule with the largest weight of each round, 1 / (1 - alpha_t)) and upper_bound = True:
   never a pass. The Pareto shape of the largest failure weights is reported (tail_k); above
   0.7 the message warns that the cv may be optimistic (it does not change the stop rule).

A margin that is not finite, or an answer of the wrong shape, raises GarbledResult.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

import numpy as np
from scipy.special import log_ndtr, logsumexp
from scipy.stats import genpareto


class GarbledResult(ValueError):
    """A limit state answered with something other than N finite margins."""


@dataclass
class Options:
    """Settings of the estimator; every limit is a count, none is a time."""

    # proposal (HOLMES section 3.4)
    m: int = 50                 # top-m scored samples that set the proposal
    beta: float = 1.0           # scale of the SVD term in the proposal covariance
    max_rank: int = 3           # at most this many singular directions
    # mixing (HOLMES section 3.5, eq. 16)
    alpha0: float = 0.5
    alpha_min: float = 0.1
    alpha_max: float = 0.95
    tau: float = 0.1            # target hit rate
    gamma: float = 0.5          # damping
    eps: float = 0.01           # smoothing
    min_q: int = 10             # alpha held when fewer q-draws than this
    # rounds and stopping
    n_round: int = 200          # samples a round
    cv_target: float = 0.10
    min_fail: int = 100
    min_ess: float = 100.0
    min_rounds: int = 2
    max_sims: int = 20000
    # first-center search
    search: str = "fit"              # "fit": scaled samples; "fd": D + 1 finite differences
    fit_samples: int | None = None   # default 2 (D + 1)
    fit_scale: float = 3.0
    fd_step: float = 1.0
    fit_exact_r2: float = 0.999      # a fit this good needs no refinement
    refine_iters: int = 4
    refine_radius: float = 0.5
    refine_gain: float = 0.005       # refinement stops once the norm shrinks less than this
    pool_search: bool = True         # the last line search's points join the scored pool
    score_width: float = 0.1         # failure score Phi(-g / sigma_g), sigma_g = the margin's
                                     # change over this many sigma along its gradient
    line_points: int = 8
    line_steps: int = 3
    t_max: float = 40.0              # farthest radius searched, in sigma


@dataclass
class Result:
    pf: float                 # estimate, or the 95% upper bound when upper_bound
    cv: float                 # coefficient of variation of pf (inf with no failure)
    n_sims: int               # limit-state evaluations, search included
    n_fail: int               # failing samples among the importance samples
    n_fail_weighted: float    # sum of the failing samples' weights (pf * n_is)
    ess: float                # effective sample size of the failure weights
    converged: bool
    upper_bound: bool         # True: no failure seen, pf is only an upper bound
    center: np.ndarray        # first center (minimum-norm failing point found)
    center_norm: float        # its norm: the reliability index of the search
    tail_k: float             # Pareto shape of the failure weights (diagnostic only)
    n_search: int             # evaluations spent on the center search
    n_is: int                 # importance samples
    message: str
    history: list = field(default_factory=list)

    def summary(self) -> str:
        kind = "upper bound" if self.upper_bound else "estimate"
        state = "converged" if self.converged else "NOT CONVERGED"
        return (f"pf {kind} {self.pf:.4g}, cv {self.cv:.3g}, sims {self.n_sims}, "
                f"failures {self.n_fail}, ess {self.ess:.1f}, center norm "
                f"{self.center_norm:.3f}: {state} ({self.message})")


def _evaluate(limit_state: Callable, x: np.ndarray) -> np.ndarray:
    g = limit_state(x)
    try:
        g = np.asarray(g, dtype=float)
    except (TypeError, ValueError) as exc:
        raise GarbledResult(f"limit state answered a non-numeric result: {exc}") from exc
    if g.shape != (x.shape[0],):
        raise GarbledResult(
            f"limit state answered shape {g.shape} for {x.shape[0]} samples")
    bad = ~np.isfinite(g)
    if bad.any():
        raise GarbledResult(
            f"limit state answered {int(bad.sum())} non-finite margin(s), first at "
            f"sample {int(np.argmax(bad))}: {g[bad][0]!r}")
    return g


def pareto_tail_k(w: np.ndarray) -> float:
    """Shape k of a generalised Pareto fit to the largest weights (the largest
    min(n/5, 3 sqrt(n))), as in "Pareto Smoothed Importance Sampling" (Vehtari et al.),
    section 3: above about 0.7 the weights' variance is too heavy-tailed for the sample cv
    to be trusted. NaN with fewer than 20 weights."""
    w = np.sort(np.asarray(w, dtype=float))
    n = w.size
    if n < 20:
        return float("nan")
    m = int(min(n / 5, 3 * np.sqrt(n)))
    tail = w[-m:] - w[-m - 1]
    if not np.any(tail > 0):
        return float("nan")
    k, _, _ = genpareto.fit(tail / tail.max(), floc=0)
    return float(k)


TAIL_K_WARN = 0.7


def _log_prior(x: np.ndarray) -> np.ndarray:
    d = x.shape[1]
    return -0.5 * np.einsum("ij,ij->i", x, x) - 0.5 * d * np.log(2.0 * np.pi)


@dataclass
class _Proposal:
    mean: np.ndarray
    vecs: np.ndarray      # (r, D) orthonormal directions
    lams: np.ndarray      # (r,) lambda_i
    beta: float

    @property
    def stretch(self) -> np.ndarray:      # variances along vecs are 1 + beta lambda
        return 1.0 + self.beta * self.lams

    def sample(self, rng: np.random.Generator, n: int) -> np.ndarray:
        z = rng.standard_normal((n, self.mean.size))
        if self.lams.size:
            proj = z @ self.vecs.T                              # (n, r)
            z = z + (proj * (np.sqrt(self.stretch) - 1.0)) @ self.vecs
        return self.mean + z

    def log_pdf(self, x: np.ndarray) -> np.ndarray:
        d = x - self.mean
        quad = np.einsum("ij,ij->i", d, d)
        logdet = 0.0
        if self.lams.size:
            proj = d @ self.vecs.T
            s = self.stretch
            quad = quad - (proj ** 2 * (1.0 - 1.0 / s)).sum(axis=1)
            logdet = float(np.log(s).sum())
        return -0.5 * quad - 0.5 * logdet - 0.5 * x.shape[1] * np.log(2.0 * np.pi)


def noise_edge(dim: int, m: int) -> float:
    """Largest eigenvalue that m standard-normal points in dim dimensions show by chance."""
    return (1.0 + np.sqrt(dim / m)) ** 2


def build_proposal(top: np.ndarray, dim: int, opt: Options) -> _Proposal:
    """HOLMES eqs. 10-12 on the top-m samples, with R10's noise edge and rank cap."""
    mean = top.mean(axis=0)
    xc = top - mean
    _, sv, vt = np.linalg.svd(xc, full_matrices=False)
    lam = sv ** 2 / max(top.shape[0] - 1, 1)
    keep = np.flatnonzero(lam > noise_edge(dim, top.shape[0]))[: opt.max_rank]
    return _Proposal(mean=mean, vecs=vt[keep], lams=lam[keep], beta=opt.beta)


def score(x: np.ndarray, g: np.ndarray, sigma_g: float) -> np.ndarray:
    """log p(x) + log Phi(-g / sigma_g): the log of the prior density times a soft failure
    indicator, i.e. of a smoothed optimal importance density p(x) 1[g(x) <= 0]. HOLMES eq. 5
    adds the two terms after z-normalising each over the pool; with the margin itself as the
    failure score no normalisation is needed, and none is made, because on a pool that mixes
    prior draws with proposal draws the z-scores of a two-valued failure term no longer keep
    clearly passing samples out of the top m."""
    return _log_prior(x) + log_ndtr(-g / sigma_g)


class _Pool:
    """Every evaluated sample; `scored` marks those that may set a proposal."""

    def __init__(self, dim: int):
        self.x = np.empty((0, dim))
        self.g = np.empty(0)
        self.scored = np.empty(0, dtype=bool)

    def add(self, x, g, scored: bool):
        self.x = np.vstack([self.x, x])
        self.g = np.concatenate([self.g, g])
        self.scored = np.concatenate([self.scored, np.full(len(g), scored)])


class _Budget(Exception):
    """max_sims spent before the center search ended."""


class _Search:
    """The first-center search, counting every evaluation. Its samples join the pool
    unscored, except (pool_search) the points of the last accepted line search."""

    def __init__(self, limit_state, dim, rng, opt: Options, pool: _Pool):
        self.f, self.dim, self.rng, self.opt, self.pool = limit_state, dim, rng, opt, pool
        self.n = 0
        self.log: list[str] = []
        self.ray_x: list[np.ndarray] = []
        self.ray_g: list[np.ndarray] = []

    def eval(self, x):
        if self.n + len(x) > self.opt.max_sims:
            raise _Budget(f"the center search reached max_sims = {self.opt.max_sims}")
        g = _evaluate(self.f, x)
        self.n += len(g)
        self.pool.add(x, g, scored=False)
        return g

    def gradient(self, center, g_center, scale):
        """Slope of the margin at center, and the fit's R^2 (1.0 for finite differences).
        'fit': least-squares plane over center + scale z; 'fd': forward differences."""
        opt, d = self.opt, self.dim
        if opt.search == "fd":
            x = center + opt.fd_step * np.eye(d)
            g = self.eval(x)
            return g_center, (g - g_center) / opt.fd_step, 1.0, g
        n = opt.fit_samples or 2 * (d + 1)
        x = center + scale * self.rng.standard_normal((n, d))
        g = self.eval(x)
        a = np.hstack([np.ones((n, 1)), x - center])
        coef, *_ = np.linalg.lstsq(a, g, rcond=None)
        resid = g - a @ coef
        ss = float(((g - g.mean()) ** 2).sum())
        r2 = 1.0 - float((resid ** 2).sum()) / ss if ss > 0 else 0.0
        return float(coef[0]), coef[1:], r2, g

    def line(self, u, g0, t_guess):
        """Smallest t > 0 with g(t u) <= 0, from g(0) = g0 > 0, or None up to t_max.
        Batched: a grid of line_points, shrunk line_steps times, then a secant step."""
        opt = self.opt
        k = opt.line_points
        t_guess = float(np.clip(t_guess, 0.05, opt.t_max))
        ts = np.unique(np.clip(t_guess * 2.0 ** np.linspace(-1.0, 1.5, k), 1e-3, opt.t_max))
        lo, glo, hi, ghi = 0.0, g0, None, None
        xs, gs_all = [], []
        for _ in range(2):                       # bracket: the guess grid, then out to t_max
            gs = self.eval(ts[:, None] * u[None, :])
            xs.append(ts[:, None] * u[None, :]); gs_all.append(gs)
            fail = np.flatnonzero(gs <= 0)
            if fail.size:
                i = fail[0]
                hi, ghi = ts[i], gs[i]
                if i > 0:
                    lo, glo = ts[i - 1], gs[i - 1]
                break
            lo, glo = ts[-1], gs[-1]
            if lo >= opt.t_max:
                break
            ts = np.linspace(lo, opt.t_max, k + 1)[1:]
        if hi is None:
            return None, None
        for _ in range(opt.line_steps):          # shrink the bracket
            ts = np.linspace(lo, hi, k + 2)[1:-1]
            gs = self.eval(ts[:, None] * u[None, :])
            xs.append(ts[:, None] * u[None, :]); gs_all.append(gs)
            fail = np.flatnonzero(gs <= 0)
            if fail.size:
                i = fail[0]
                hi, ghi = ts[i], gs[i]
                if i > 0:
                    lo, glo = ts[i - 1], gs[i - 1]
            else:
                lo, glo = ts[-1], gs[-1]
        # secant inside the bracket; the failing end if the margins give no slope
        t = lo + (hi - lo) * glo / (glo - ghi) if (glo > 0 and ghi < 0) else hi
        return t, (np.vstack(xs), np.concatenate(gs_all))

    def run(self):
        """Returns (center, g0, sigma_g)."""
        opt, d = self.opt, self.dim
        zero = np.zeros(d)
        g0 = float(self.eval(zero[None, :])[0])
        if g0 <= 0:
            self.log.append("nominal point fails: center at the origin")
            return zero, g0, max(abs(g0), 1e-12)
        sigma_g = None          # fallback width of the failure score: a tenth of the median |g|
        slope = 0.0
        t = None
        scale = opt.fit_scale
        for attempt in range(3 if opt.search == "fit" else 1):
            _, b, r2, gfit = self.gradient(zero, g0, scale)
            if sigma_g is None:
                sigma_g = 0.1 * float(np.median(np.abs(np.concatenate([[g0], gfit]))))
                if not sigma_g > 0:
                    sigma_g = 0.1 * abs(g0)
            nb = float(np.linalg.norm(b))
            fails = self.pool.x[self.pool.g <= 0]
            if nb == 0.0:
                if not len(fails):
                    self.log.append(f"{opt.search} at scale {scale:g}: the margin's slope is "
                                    "zero and no sample failed")
                    scale /= 2.0
                    continue
                b = -fails.mean(axis=0)
                nb = float(np.linalg.norm(b))
            u = -b / nb
            slope = nb
            self.log.append(f"{opt.search} at the origin, scale {scale:g}: R^2 {r2:.4f}, "
                            f"plane zero at {g0 / nb:.3f}")
            t, ray = self.line(u, g0, g0 / nb)
            if t is not None:
                self.log.append(f"line search: boundary at norm {t:.4f}")
                break
            self.log.append(f"no failure along the fitted direction up to {opt.t_max}")
            if len(fails):                    # the mean of the failing search samples
                u = fails.mean(axis=0)
                u /= np.linalg.norm(u)
                t, ray = self.line(u, g0, g0 / nb)
                self.log.append("line search toward the mean failing sample: " + (
                    "no failure" if t is None else f"boundary at norm {t:.4f}"))
                if t is not None:
                    break
            scale /= 2.0                      # a more local fit, less bent by curvature
        if slope > 0:           # the margin's change over score_width sigma
            sigma_g = opt.score_width * slope
        if t is None:
            self.log.append("no failing point found: center on the last fitted plane")
            if nb == 0.0:
                return zero, g0, sigma_g
            return min(g0 / nb, opt.t_max) * u, g0, sigma_g
        best, best_ray = t * u, ray
        if not (opt.search == "fit" and r2 >= opt.fit_exact_r2):
            for it in range(opt.refine_iters):
                c, b, r2, _ = self.gradient(best, 0.0, opt.refine_radius)
                nb = float(np.linalg.norm(b))
                if nb == 0.0:
                    break
                x_new = ((b @ best - c) / nb ** 2) * b   # the local plane's min-norm point
                nn = float(np.linalg.norm(x_new))
                if nn == 0.0:
                    break
                u_best = best / np.linalg.norm(best)
                u_new = x_new / nn
                t, ray = self.line(u_new, g0, nn)
                if t is None or t >= np.linalg.norm(best):   # one damped try: half the turn
                    u_half = u_new + u_best
                    u_half /= np.linalg.norm(u_half)
                    t, ray = self.line(u_half, g0, float(np.linalg.norm(best)))
                    u_new = u_half
                if t is None or t >= np.linalg.norm(best):
                    self.log.append(f"refinement {it + 1}: no nearer boundary point "
                                    f"(R^2 {r2:.3f})")
                    break
                angle = float(np.degrees(np.arccos(np.clip(u_new @ u_best, -1.0, 1.0))))
                gain = 1.0 - t / float(np.linalg.norm(best))
                best, best_ray = t * u_new, ray
                sigma_g = opt.score_width * nb
                self.log.append(f"refinement {it + 1}: boundary at norm {t:.4f}, turned "
                                f"{angle:.2f} deg (R^2 {r2:.3f})")
                if angle < 1.0 or gain < opt.refine_gain:
                    break
        if opt.pool_search:
            self.pool.add(best_ray[0], best_ray[1], scored=True)
        return best, g0, sigma_g


def estimate(limit_state: Callable[[np.ndarray], np.ndarray], dim: int, seed: int = 0,
             callback: Callable[[dict], None] | None = None, **options) -> Result:
    """Estimate P(limit_state(x) <= 0) for x ~ N(0, I_dim).

    limit_state maps an (N, dim) array to N finite margins. Options: see Options.
    callback, if given, receives each round's history record as it is made.
    """
    opt = Options(**options)
    if dim < 1:
        raise ValueError("dim must be at least 1")
    rng = np.random.Generator(np.random.PCG64(seed))
    pool = _Pool(dim)

    search = _Search(limit_state, dim, rng, opt, pool)
    try:
        center, g0, sigma_g = search.run()
        stopped = ""
    except _Budget as exc:
        center, sigma_g, stopped = np.zeros(dim), 1.0, str(exc)
        search.log.append(stopped)
    history: list[dict] = [{"round": 0, "search": search.log, "sims": search.n,
                            "center_norm": float(np.linalg.norm(center))}]
    if callback:
        callback(history[0])

    # importance sampling rounds
    log_w_all: list[np.ndarray] = []
    fail_all: list[np.ndarray] = []
    alpha_all: list[np.ndarray] = []
    alpha = opt.alpha0
    n_sims = search.n
    rounds = 0
    converged = False
    pf = cv = ess = 0.0
    n_fail = 0
    message = ""
    while not stopped:
        budget = opt.max_sims - n_sims
        if budget <= 0:
            message = f"stopped at max_sims = {opt.max_sims}"
            break
        n = min(opt.n_round, budget)
        if rounds == 0:
            prop = _Proposal(center, np.empty((0, dim)), np.empty(0), opt.beta)
        else:
            cand = np.flatnonzero(pool.scored)
            s = score(pool.x[cand], pool.g[cand], sigma_g)
            top = cand[np.argsort(-s, kind="stable")[: opt.m]]
            prop = build_proposal(pool.x[top], dim, opt)
        from_q = rng.random(n) < alpha
        x = np.empty((n, dim))
        nq = int(from_q.sum())
        x[from_q] = prop.sample(rng, nq)
        x[~from_q] = rng.standard_normal((n - nq, dim))
        g = _evaluate(limit_state, x)
        n_sims += n
        rounds += 1
        pool.add(x, g, scored=True)

        lp = _log_prior(x)
        lh = np.logaddexp(np.log1p(-alpha) + lp, np.log(alpha) + prop.log_pdf(x))
        fail = g <= 0
        log_w_all.append(lp - lh)
        fail_all.append(fail)
        alpha_all.append(np.full(n, alpha))

        lw = np.concatenate(log_w_all)
        fl = np.concatenate(fail_all)
        n_is = lw.size
        n_fail = int(fl.sum())
        if n_fail:
            lwf = lw[fl]
            pf = float(np.exp(logsumexp(lwf) - np.log(n_is)))
            y = np.zeros(n_is)                        # w I over the largest weight: pf can
            y[fl] = np.exp(lwf - lwf.max())           # be far below the square root of the
            mean = y.sum() / n_is                     # smallest float, so cv is taken in
            cv = (float(np.sqrt(y.var(ddof=1) / n_is) / mean)   # these units
                  if n_is > 1 else float("inf"))
            wf = np.exp(lwf - lwf.max())
            ess = float(wf.sum() ** 2 / (wf ** 2).sum())
        else:
            pf, cv, ess = 0.0, np.inf, 0.0

        hit = float(fail[from_q].mean()) if nq else float("nan")
        rec = {"round": rounds, "n": n, "alpha": alpha, "n_q": nq, "hit_rate": hit,
               "rank": int(prop.lams.size), "lambdas": prop.lams.tolist(),
               "center_norm": float(np.linalg.norm(prop.mean)), "pf": pf, "cv": cv,
               "n_fail": n_fail, "ess": ess, "sims": n_sims}
        history.append(rec)
        if callback:
            callback(rec)

        if (rounds >= opt.min_rounds and n_fail >= opt.min_fail and ess >= opt.min_ess
                and cv < opt.cv_target):
            converged = True
            message = (f"cv {cv:.3f} < {opt.cv_target}, {n_fail} failures, "
                       f"ess {ess:.0f} after {rounds} rounds")
            break
        if nq >= opt.min_q:
            alpha = float(np.clip(alpha * ((hit + opt.eps) / (opt.tau + opt.eps)) ** opt.gamma,
                                  opt.alpha_min, opt.alpha_max))

    if stopped:
        message = stopped
    n_is = int(sum(len(a) for a in log_w_all))
    upper = n_fail == 0
    if upper:
        # P(no failure in all draws) <= exp(-sum_i P_h_i(F)), and P_h(F) >= (1 - alpha) pf
        # since p / h <= 1 / (1 - alpha): so pf <= 3 / sum_i (1 - alpha_i) at 95%.
        denom = float((1.0 - np.concatenate(alpha_all)).sum()) if alpha_all else 0.0
        pf = 3.0 / denom if denom > 0 else 1.0
        pf = min(pf, 1.0)
        cv = float("inf")
        converged = False
        message = ("no failure seen: pf is a 95% upper bound; " + message).rstrip("; ")
    tail_k = float("nan")
    if n_fail:
        lw = np.concatenate(log_w_all)[np.concatenate(fail_all)]
        tail_k = pareto_tail_k(np.exp(lw - lw.max()))
        if tail_k > TAIL_K_WARN:
            message += (f"; warning: failure weights heavy-tailed (Pareto k {tail_k:.2f} > "
                        f"{TAIL_K_WARN}), the cv may be optimistic")
    return Result(pf=pf, cv=cv, n_sims=n_sims, n_fail=n_fail, tail_k=tail_k,
                  n_fail_weighted=pf * n_is if not upper else 0.0, ess=ess,
                  converged=converged, upper_bound=upper, center=center,
                  center_norm=float(np.linalg.norm(center)), n_search=search.n, n_is=n_is,
                  message=message, history=history)
