"""Worst-case parameter sets by adaptive linearisation.

Schwencker et al., Analog Circuit Sizing using Adaptive Worst-Case Parameter Sets, sections 2
and 3. The statistical parameters are unit normal variables, so their covariance is the identity
unless a caller gives another.
"""

import math
from dataclasses import dataclass, field

import numpy as np

BETA = 3.0
ANGLE_LIMIT = 5.0          # degrees between successive statistical points
MAX_ITERATIONS = 6


class SearchError(RuntimeError):
    pass


def operating_corner(gradient, lower, upper, bound):
    """Each operating parameter goes to the end that worsens the figure (equation 12).

    For a lower bound the figure is minimised, so a rising figure takes the lower end; an upper
    bound is the same search on the negated figure.
    """
    gradient = np.asarray(gradient, dtype=float)
    if not np.all(np.isfinite(gradient)):
        raise SearchError(f"operating gradient is not finite: {gradient}")
    sign = _sign(bound)
    rising = sign * gradient >= 0
    return np.where(rising, np.asarray(lower, float), np.asarray(upper, float))


def statistical_point(gradient, covariance=None, beta=BETA, bound="lower"):
    """The point on the beta ellipsoid where the linear figure is worst (equation 14 with beta).

    s = -beta C h / sqrt(h' C h) for a lower bound, +beta C h / sqrt(h' C h) for an upper one.
    The paper prints beta squared in front, which lies off the ellipsoid s' C^-1 s = beta^2.
    """
    h = np.asarray(gradient, dtype=float)
    if covariance is None:
        covariance = np.eye(h.size)
    covariance = np.asarray(covariance, dtype=float)
    ch = covariance @ h
    norm = float(h @ ch)
    if not math.isfinite(norm) or norm <= 0:
        raise SearchError("the figure does not depend on the statistical parameters")
    return -_sign(bound) * beta * ch / math.sqrt(norm)


def beta_of(point, covariance=None):
    point = np.asarray(point, dtype=float)
    if covariance is None:
        return float(math.sqrt(point @ point))
    return float(math.sqrt(point @ np.linalg.solve(np.asarray(covariance, float), point)))


def angle(a, b):
    a, b = np.asarray(a, float), np.asarray(b, float)
    na, nb = np.linalg.norm(a), np.linalg.norm(b)
    if na == 0 or nb == 0:
        return 180.0
    return math.degrees(math.acos(max(-1.0, min(1.0, float(a @ b) / (na * nb)))))


def _sign(bound):
    if bound == "lower":
        return 1.0
    if bound == "upper":
        return -1.0
    raise SearchError(f"bound must be lower or upper, not {bound!r}")


@dataclass
class Result:
    bound: str
    value: float
    operating: np.ndarray
    statistical: np.ndarray
    iterations: int
    angles: list = field(default_factory=list)


class Figure:
    """A figure of operating and statistical parameters, counted and cached by parameter set.

    evaluate(operating, statistical) simulates; gradient_groups lists index arrays of the
    statistical parameters that one finite difference moves together, with the weight that each
    member gets, for parameters whose effect reaches the circuit only through one sum.
    """

    def __init__(self, evaluate, size, groups=None, operating_step=None, statistical_step=1.0,
                 upper=None):
        self.evaluate_raw = evaluate
        self.upper = upper
        self.size = size
        self.groups = groups or [([index], [1.0]) for index in range(size)]
        self.operating_step = operating_step
        self.statistical_step = statistical_step
        self.cache = {}
        self.simulations = 0

    def __call__(self, operating, statistical):
        key = (tuple(np.round(np.asarray(operating, float), 12)),
               tuple(np.round(np.asarray(statistical, float), 12)))
        if key not in self.cache:
            value = float(self.evaluate_raw(np.asarray(operating, float), np.asarray(statistical, float)))
            if not math.isfinite(value):
                raise SearchError(f"figure is not finite at {key}")
            self.cache[key] = value
            self.simulations += 1
        return self.cache[key]

    def operating_gradient(self, operating, statistical):
        base = self(operating, statistical)
        gradient = np.zeros(len(operating))
        for j, step in enumerate(self.operating_step):
            # Step inwards from an upper end, so that no point leaves the operating range.
            if self.upper is not None and operating[j] + step > self.upper[j] + 1e-9:
                step = -step
            moved = np.array(operating, float)
            moved[j] += step
            gradient[j] = (self(moved, statistical) - base) / step
        return gradient

    def statistical_gradient(self, operating, statistical):
        """Forward differences, one for each group, split among its members by the chain rule."""
        base = self(operating, statistical)
        gradient = np.zeros(self.size)
        for members, weights in self.groups:
            weights = np.asarray(weights, float)
            moved = np.array(statistical, float)
            moved[members] += self.statistical_step * weights / np.linalg.norm(weights)
            change = self(operating, moved) - base
            # The figure sees only the weighted sum, so each member's share follows its weight.
            gradient[members] = change * weights / (self.statistical_step * np.linalg.norm(weights))
        return gradient


def search(figure, lower, upper, start, bound, beta=BETA, covariance=None,
           angle_limit=ANGLE_LIMIT, max_iterations=MAX_ITERATIONS):
    """Steps 1 to 4 of the iteration, repeated until the statistical point turns less than the limit."""
    operating = np.asarray(start, float)
    statistical = np.zeros(figure.size)
    angles = []
    for iteration in range(1, max_iterations + 1):
        gradient = figure.operating_gradient(operating, statistical)
        previous = operating
        operating = operating_corner(gradient, lower, upper, bound)

        h = figure.statistical_gradient(operating, statistical)
        moved = statistical_point(h, covariance, beta, bound)
        turn = angle(moved, statistical) if iteration > 1 else 180.0
        angles.append(turn)
        statistical = moved
        if turn < angle_limit and np.array_equal(previous, operating):
            break
    else:
        raise SearchError(f"{bound} bound: the set still turned {angles[-1]:.1f} degrees "
                          f"after {max_iterations} linearisations")
    value = figure(operating, statistical)
    return Result(bound, value, operating, statistical, iteration, angles)
