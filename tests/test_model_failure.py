import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.failure import failure_rate, mixture_weights, most_probable_points, shares  # noqa: E402

DIRECTION = np.array([0.5, -0.3, 0.6, 0.1, -0.4, 0.35])
DIRECTION = DIRECTION / np.linalg.norm(DIRECTION)


def half_space(beta, direction=DIRECTION):
    """A margin that fails beyond beta sigmas along one direction, in mV."""
    return lambda draws: (30.0 * (beta - draws @ direction))[:, None]


def test_most_probable_point_of_a_half_space():
    centres, betas = most_probable_points(half_space(4.2), 6)
    assert betas[0] == pytest.approx(4.2, rel=1e-6)
    np.testing.assert_allclose(centres[0], 4.2 * DIRECTION, atol=1e-6)


@pytest.mark.parametrize("beta", [3.0, 4.5, 6.0])
def test_normal_tail(beta):
    estimate = failure_rate(half_space(beta), 6, 1000, 1000, np.random.default_rng(11))
    exact = norm.sf(beta)
    assert estimate.error < 0.1 * exact
    assert estimate.rate == pytest.approx(exact, abs=4 * estimate.error)


def test_union_of_two_tails():
    def limits(draws):
        return np.hstack([half_space(4.0)(draws), half_space(4.5, -DIRECTION)(draws)])

    estimate = failure_rate(limits, 6, 1000, 1000, np.random.default_rng(5))
    exact = norm.sf(4.0) + norm.sf(4.5)
    assert estimate.rate == pytest.approx(exact, abs=4 * estimate.error)
    assert estimate.error < 0.1 * exact


def test_failure_at_zero_margin_counts():
    def limits(draws):
        return np.zeros((len(draws), 1))

    estimate = failure_rate(limits, 6, 200, 0, np.random.default_rng(1))
    assert estimate.rate == pytest.approx(1.0)


def test_natural_draws_alone_weigh_one():
    draws = np.random.default_rng(2).standard_normal((50, 6))
    np.testing.assert_allclose(mixture_weights(draws, np.zeros((1, 6)), np.array([1.0])), 1.0)


def test_shifted_draws_follow_each_points_rate():
    counts = shares(np.array([4.0, 8.0, 4.0]), 1000, 100)
    assert counts[1] == 100
    assert counts[0] == counts[2] == 100 + 349
    assert counts.sum() <= 1000
