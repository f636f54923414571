"""Jarrow's importance-sampling estimator of high-sigma read failure, and its column evaluator.

    highsigma.estimate(limit_state, dim, seed=...) -> Result (pf, cv, n_sims, ...)

See highsigma.estimator for the method and highsigma.column for the evaluator.
"""

from .estimator import GarbledResult, Options, Result, estimate, noise_edge

__all__ = ["estimate", "Result", "Options", "GarbledResult", "noise_edge"]
