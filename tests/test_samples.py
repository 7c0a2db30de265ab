"""Sampling plans."""

import pytest

from suvira.config import parse_vary
from suvira.errors import SuviraError
from suvira.stack.samples import fit_set, held_out_set, paper_set


def test_fit_set_is_full_factorial():
    points = fit_set(parse_vary("w,tm,tox=-20%..+20%"))
    assert len(points) == 27
    assert len({point.values for point in points}) == 27
    assert {point.dw for point in points} == {-0.2, 0.0, 0.2}


def test_fit_set_of_two_parameters():
    points = fit_set(parse_vary("w,tm=-10%..+20%"))
    assert len(points) == 9
    assert {point.dtox for point in points} == {0.0}
    assert {point.dtm for point in points} == {-0.1, 0.0, 0.2}


def test_held_out_is_fixed_and_clear():
    vary = parse_vary("w,tm,tox=-20%..+20%")
    first = held_out_set(vary, 12, 11, 0.01)
    again = held_out_set(vary, 12, 11, 0.01)
    assert first == again
    assert len(first) == 12
    fit = [point.values for point in fit_set(vary)]
    for point in first:
        assert all(-0.2 <= value <= 0.2 for value in point.values)
        nearest = min(max(abs(a - b) for a, b in zip(point.values, other)) for other in fit)
        assert nearest >= 0.01


def test_impossible_clearance_fails():
    vary = parse_vary("w=-20%..+20%")
    with pytest.raises(SuviraError, match="no held-out plan"):
        held_out_set(vary, 12, 11, 0.5)


def test_empty_held_out_fails():
    with pytest.raises(SuviraError):
        held_out_set(parse_vary("w=-20%..+20%"), 0, 11, 0.01)


@pytest.mark.parametrize("offset, accepted", [(0.009, False), (0.011, True), (-0.009, False), (-0.011, True)])
def test_held_out_clearance_just_past_and_under(monkeypatch, offset, accepted):
    import numpy as np
    from scipy.stats import qmc

    # Draw the first plan at OFFSET from the fit point 0 and the second far from every fit point
    draws = {}

    class Sampler:
        def __init__(self, d, seed):
            draws[seed] = d

        def random(self, count):
            value = offset if len(draws) == 1 else 0.1
            return np.full((count, 1), (value + 0.2) / 0.4)

    monkeypatch.setattr(qmc, "LatinHypercube", Sampler)
    points = held_out_set(parse_vary("w=-20%..+20%"), 1, 11, 0.01)
    print(f"point at {offset:+.3f} from a fit point: draws {sorted(draws)}, kept dw {points[0].dw:+.3f}")
    expected = offset if accepted else 0.1
    assert points[0].dw == pytest.approx(expected)
    assert sorted(draws) == ([11] if accepted else [11, 12])


def test_paper_set_holds_the_two_cases():
    points = paper_set()
    print("paper points:", [point.values for point in points])
    assert [point.values for point in points] == [(0.0, -0.2, 0.0), (-0.1, -0.1, -0.1)]
    assert {point.set for point in points} == {"paper"}
