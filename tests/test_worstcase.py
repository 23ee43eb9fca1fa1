import math

import numpy as np
import pytest

from sector_fuse import worstcase

LOWER = np.array([-40.0, 1.62])
UPPER = np.array([125.0, 1.98])


def linear_figure(offset, operating_slope, statistical_slope, groups=None):
    operating_slope = np.asarray(operating_slope, float)
    statistical_slope = np.asarray(statistical_slope, float)

    def evaluate(operating, statistical):
        return offset + operating_slope @ operating + statistical_slope @ statistical

    return worstcase.Figure(evaluate, statistical_slope.size, groups,
                            operating_step=(10.0, 0.03), upper=UPPER)


# STATISTICAL POINT

@pytest.mark.parametrize("bound, sign", [("lower", -1.0), ("upper", 1.0)])
def test_linear_figure_gives_the_analytic_point(bound, sign):
    h = np.array([4.0, -1.0, 0.5, 2.0])
    figure = linear_figure(2000.0, [0.3, -150.0], h)
    result = worstcase.search(figure, LOWER, UPPER, np.array([27.0, 1.8]), bound)

    expected = sign * 3.0 * h / np.linalg.norm(h)
    assert np.allclose(result.statistical, expected, atol=1e-6)
    assert math.isclose(worstcase.beta_of(result.statistical), 3.0, rel_tol=1e-9)
    assert math.isclose(result.value, figure.evaluate_raw(result.operating, expected), rel_tol=1e-12)
    # beta squared in place of beta, as the paper prints it, lands three times too far out
    assert not np.allclose(result.statistical, 9.0 * sign * h / np.linalg.norm(h), atol=1e-3)


def test_point_lies_on_the_ellipsoid_of_a_covariance():
    h = np.array([1.0, 2.0, -3.0])
    covariance = np.array([[2.0, 0.3, 0.0], [0.3, 1.0, 0.1], [0.0, 0.1, 0.5]])
    point = worstcase.statistical_point(h, covariance, beta=3.0, bound="lower")
    assert math.isclose(worstcase.beta_of(point, covariance), 3.0, rel_tol=1e-12)
    # no other point of the ellipsoid lowers the linear figure further
    expected = -3.0 * math.sqrt(h @ covariance @ h)
    assert math.isclose(h @ point, expected, rel_tol=1e-12)


def test_sign_slip_fails():
    h = np.array([1.0, -2.0])
    lower = worstcase.statistical_point(h, bound="lower")
    upper = worstcase.statistical_point(h, bound="upper")
    assert h @ lower < 0 < h @ upper
    assert np.allclose(lower, -upper)


def test_flat_figure_is_refused():
    with pytest.raises(worstcase.SearchError):
        worstcase.statistical_point(np.zeros(3))


def test_chain_rule_group_matches_the_member_gradients():
    # Three units in series: the figure sees only their summed resistance.
    ohm_per_sigma = np.array([2.6, 4.3, 2.6])
    slope = 0.8

    def evaluate(operating, statistical):
        return 2000.0 + slope * (ohm_per_sigma @ statistical[:3]) + 5.0 * statistical[3]

    groups = [([0, 1, 2], list(ohm_per_sigma)), ([3], [1.0])]
    figure = worstcase.Figure(evaluate, 4, groups, operating_step=(10.0, 0.03), upper=UPPER)
    gradient = figure.statistical_gradient(np.array([27.0, 1.8]), np.zeros(4))
    assert np.allclose(gradient, [slope * 2.6, slope * 4.3, slope * 2.6, 5.0], rtol=1e-9)
    assert figure.simulations == 3


# OPERATING CORNER

@pytest.mark.parametrize("gradient, lower_set, upper_set", [
    ([2.0, -0.5], [-40.0, 1.98], [125.0, 1.62]),
    ([-0.5, 2.0], [125.0, 1.62], [-40.0, 1.98]),
])
def test_unequal_gradients_pick_their_ends(gradient, lower_set, upper_set):
    assert list(worstcase.operating_corner(gradient, LOWER, UPPER, "lower")) == lower_set
    assert list(worstcase.operating_corner(gradient, LOWER, UPPER, "upper")) == upper_set


@pytest.mark.parametrize("slope", [[0.4, -200.0], [-0.4, 200.0]])
def test_search_takes_the_operating_ends(slope):
    figure = linear_figure(2000.0, slope, [1.0, 1.0])
    result = worstcase.search(figure, LOWER, UPPER, np.array([27.0, 1.8]), "lower")
    expected = [LOWER[0] if slope[0] > 0 else UPPER[0], LOWER[1] if slope[1] > 0 else UPPER[1]]
    assert list(result.operating) == expected


def test_operating_steps_stay_inside_the_range():
    seen = []

    def evaluate(operating, statistical):
        seen.append(tuple(operating))
        return float(operating[0] - 100 * operating[1] + statistical.sum())

    figure = worstcase.Figure(evaluate, 2, operating_step=(10.0, 0.03), upper=UPPER)
    worstcase.search(figure, LOWER, UPPER, np.array([125.0, 1.98]), "upper")
    assert all(LOWER[0] <= t <= UPPER[0] and LOWER[1] <= v <= UPPER[1] + 1e-12 for t, v in seen)


def test_bad_bound_name_fails():
    with pytest.raises(worstcase.SearchError):
        worstcase.operating_corner([1.0, 1.0], LOWER, UPPER, "middle")


def test_counts_each_parameter_set_once():
    figure = linear_figure(0.0, [1.0, 1.0], [1.0, 2.0])
    point = (np.array([27.0, 1.8]), np.zeros(2))
    figure(*point)
    figure(*point)
    assert figure.simulations == 1
