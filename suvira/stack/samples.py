"""Sampling plans from fixed seeds."""

import itertools
from dataclasses import dataclass

import numpy as np

from suvira.config import PARAMETERS
from suvira.errors import SuviraError

# Redraws allowed before the held-out plan gives up
HELD_OUT_DRAWS = 50


@dataclass(frozen=True)
class Point:
    """One sample: set name, index and (dw, dtm, dtox) as fractions."""

    set: str
    index: int
    dw: float
    dtm: float
    dtox: float

    @property
    def values(self):
        return (self.dw, self.dtm, self.dtox)


def _point(name, index, varied, vector):
    values = dict.fromkeys(PARAMETERS, 0.0)
    for parameter, value in zip(varied, vector):
        values[parameter] = float(value)
    return Point(name, index, values["w"], values["tm"], values["tox"])


def nominal():
    return Point("nominal", 0, 0.0, 0.0, 0.0)


def fit_set(vary):
    """Three-level full factorial on {low, 0, high} of the varied parameters."""
    levels = (vary.low, 0.0, vary.high)
    grid = itertools.product(levels, repeat=len(vary.names))
    return [_point("fit", index, vary.names, vector) for index, vector in enumerate(grid)]


# The paper's cases (Bi, van der Meijs and Schilders, section IV-D and Table I): dtm at -20 % alone,
# and all three parameters at -10 %
PAPER_POINTS = ((0.0, -0.2, 0.0), (-0.1, -0.1, -0.1))


def paper_set():
    """The two points of the paper's cases, solved for comparison only."""
    return [Point("paper", index, *values) for index, values in enumerate(PAPER_POINTS)]


def held_out_set(vary, count, seed, clearance):
    """Latin-hypercube points in the box, none within CLEARANCE of a fit point."""
    from scipy.stats import qmc

    if count < 1:
        raise SuviraError(f"the held-out set needs at least one point, not {count}")
    fit = np.array([[getattr(point, key) for key in ("dw", "dtm", "dtox")] for point in fit_set(vary)])
    columns = [("w", "tm", "tox").index(name) for name in vary.names]
    fit = fit[:, columns]
    for draw in range(HELD_OUT_DRAWS):
        sampler = qmc.LatinHypercube(d=len(vary.names), seed=seed + draw)
        unit = sampler.random(count)
        points = vary.low + unit * (vary.high - vary.low)
        distance = np.abs(points[:, None, :] - fit[None, :, :]).max(axis=2).min(axis=1)
        if distance.min() >= clearance:
            return [_point("held_out", index, vary.names, vector) for index, vector in enumerate(points)]
    raise SuviraError(f"no held-out plan of {count} points clear of the fit set by {clearance:.0%} "
                      f"in {HELD_OUT_DRAWS} draws from seed {seed}")
