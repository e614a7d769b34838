"""Bit-failure rate by mixture importance sampling around the most probable failure points.

A cell fails when its read margin or its write margin is at or below zero, that is when any
limit g_k(z) of the cell (each read lobe, each side's write trip) is, for the six threshold
draws z ~ N(0, I). Each limit's most probable failure point z_k is found by the
Hasofer-Lind iteration on a finite-difference gradient,

    z <- [(grad g . z - g(z)) / |grad g|^2] grad g,   beta_k = |z_k|

and the draws come from the mixture q(z) = sum_j c_j N(z; mu_j, I) of the natural density
(mu_0 = 0, which also gives the margins' mean and sigma) and one density on each z_k, c_j
being each part's share of the draws. The shifted draws go to each z_k in proportion to its
first-order rate Phi(-beta_k), with a floor, so that a limit far out costs little. Then

    P_fail = (1/N) sum_i w_i 1[fail_i],   w(z) = phi(z) / q(z) = 1 / sum_j c_j exp(mu_j . z - |mu_j|^2 / 2)

which is unbiased whatever the shifts are, with its standard error from the spread of
w 1[fail]. The shifts only set how many draws land in the failure region.
"""

from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr

STEP = 0.25  # finite-difference step, in sigmas
ITERATIONS = 6


@dataclass
class Estimate:
    rate: float
    error: float
    draws: np.ndarray  # z, one row a cell
    limits: np.ndarray  # g_k(z), one column a limit
    weights: np.ndarray
    natural: np.ndarray  # rows drawn from the unshifted density
    centres: np.ndarray  # mu_k
    betas: np.ndarray


def most_probable_points(limits, dimension, iterations=ITERATIONS, step=STEP):
    """z_k and beta_k of each limit, where limits maps rows of z to a column per limit."""
    count = limits(np.zeros((1, dimension))).shape[1]
    centres = np.zeros((count, dimension))
    offsets = np.vstack([np.zeros(dimension), step * np.eye(dimension)])
    for _ in range(iterations):
        points = (centres[:, None, :] + offsets[None, :, :]).reshape(-1, dimension)
        values = limits(points).reshape(count, dimension + 1, count)
        own = values[np.arange(count), :, np.arange(count)]
        gradient = (own[:, 1:] - own[:, :1]) / step
        norm = np.sum(gradient**2, axis=1)
        reach = (np.sum(gradient * centres, axis=1) - own[:, 0]) / np.where(norm > 0, norm, 1.0)
        centres = np.where(norm[:, None] > 0, reach[:, None] * gradient, centres)
    return centres, np.linalg.norm(centres, axis=1)


def mixture_weights(draws, centres, shares):
    exponents = draws @ centres.T - 0.5 * np.sum(centres**2, axis=1)
    return 1.0 / (np.exp(exponents) @ shares)


def shares(betas, shifted, least):
    """Shifted draws for each failure point, in proportion to Phi(-beta), at least least each."""
    logs = log_ndtr(-betas)
    spare = max(shifted - least * len(betas), 0)
    return least + np.floor(spare * np.exp(logs - np.logaddexp.reduce(logs))).astype(int)


def failure_rate(limits, dimension, natural, shifted, rng, least=100):
    centres, betas = most_probable_points(limits, dimension)
    everything = np.vstack([np.zeros((1, dimension)), centres])
    counts = np.concatenate([[natural], shares(betas, shifted, least)])
    draws = np.vstack([centre + rng.standard_normal((size, dimension)) for centre, size in zip(everything, counts)])
    values = limits(draws)
    weights = mixture_weights(draws, everything, counts / counts.sum())
    failed = np.any(values <= 0, axis=1)
    scored = weights * failed
    is_natural = np.arange(len(draws)) < natural
    return Estimate(rate=float(scored.mean()), error=float(scored.std(ddof=1) / np.sqrt(len(scored))),
                    draws=draws, limits=values, weights=weights, natural=is_natural, centres=centres, betas=betas)
