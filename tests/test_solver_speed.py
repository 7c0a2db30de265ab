"""Solver factorisation, grid and speed picks."""

import json
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace

import numpy as np
import pytest
import scipy.sparse as sparse

from suvira.config import load_config
from suvira.errors import SolverError, SuviraError
from suvira.stack.grid_review import (
    LIMIT_PCT,
    deviation_pct,
    fitted_stack,
    read_lateral,
    review_structures,
    victim_caps,
    worst_row,
)
from suvira.stack.run import cross_section, domain_from, usable_cores
from suvira.stack.solver import (
    Conductor,
    Domain,
    Region,
    _factored,
    _model,
    _operator,
    _reduce,
    free_node_count,
    grid_lines,
    maxwell_matrix,
    maxwell_sensitivities,
)
from suvira.stack.speed import best_time, slowest

from conftest import ROOT

CONFIG = load_config(ROOT / "suvira.toml")
DOMAIN = domain_from(CONFIG)
WIRE = Conductor(-0.1, 0.1, 1.0, 1.2)
OXIDE = [Region(0.0, 12.0, 3.9, 3.9)]

# A coarse grid keeps the factor comparison of every structure short; the matrices are the same kind.
COARSE = replace(DOMAIN, grading="interfaces", finest=0.02, coarsest=1.0, growth=1.5)


# Band eps_x and liner eps of a liner-form lateral fit, from the stack run of reports/stack.md at b68a5d1
LATERAL = {"li1": (11.314, 5.155), "met1": (8.497, 2.578), "met2": (7.972, 2.600), "met3": (7.799, 1.180)}


@pytest.fixture(scope="module")
def fitted(kit):
    return fitted_stack(kit, CONFIG, DOMAIN, LATERAL)


def test_lateral_fit_is_read_from_stack_json(tmp_path):
    folder = tmp_path / "stack"
    folder.mkdir()
    lateral = {layer: {"form": "liner", "eps_x": eps_x, "liner_eps": liner} for layer, (eps_x, liner) in LATERAL.items()}
    (folder / "stack.json").write_text(json.dumps({"lateral": lateral}))
    assert read_lateral(folder) == LATERAL

    # A missing folder or a garbled fit fails
    with pytest.raises(SuviraError, match="holds no liner-form lateral fit"):
        read_lateral(tmp_path / "absent")
    (folder / "stack.json").write_text(json.dumps({"lateral": {"li1": {"form": "liner"}}}))
    with pytest.raises(SuviraError, match="holds no liner-form lateral fit"):
        read_lateral(folder)


@pytest.fixture(scope="module")
def committed(kit):
    return review_structures(kit, CONFIG)


def by_name(committed, name):
    structures, patterns = committed
    return next(item for item in structures + patterns if item.name == name)


def relative_to_largest(one, other):
    return float(np.max(np.abs(one - other)) / np.max(np.abs(other)))


# CHOLMOD against SuperLU


def relative_per_term(one, other):
    return float(np.max(np.abs(one - other) / np.abs(other)))


def factor_difference(stack, structure, point):
    """Largest relative difference of CHOLMOD's Maxwell terms from SuperLU's; one task of the pool."""
    conductors, regions, liners = cross_section(stack, structure, *point)
    cholmod = maxwell_matrix(conductors, regions, DOMAIN, liners)
    superlu = maxwell_matrix(conductors, regions, replace(DOMAIN, factor="superlu"), liners)
    return structure.name, relative_per_term(cholmod, superlu)


@pytest.mark.parametrize("point", [(0.0, 0.0, 0.0), (0.1, -0.1, 0.1)], ids=["nominal", "varied"])
def test_cholmod_matches_superlu_on_every_structure(fitted, committed, point):
    structures, patterns = committed
    with ProcessPoolExecutor(max_workers=usable_cores()) as pool:
        found = list(pool.map(factor_difference, [fitted] * len(structures + patterns), structures + patterns,
                              [point] * len(structures + patterns)))
    worst = max(found, key=lambda pair: pair[1])
    print(f"{len(found)} structures at dw, dtm, dtox = {point} on the stack's grid: "
          f"worst {worst[0]}, {worst[1]:.1e} of its own term")
    assert [name for name, difference in found if not difference <= 1e-9] == []


@pytest.mark.parametrize("name", ["met2_pair_w1_s1", "met3_bus"])
def test_cholmod_matches_superlu_on_the_full_grid(fitted, committed, name):
    conductors, regions, liners = cross_section(fitted, by_name(committed, name), 0.1, -0.1, 0.1)
    cholmod = maxwell_matrix(conductors, regions, DOMAIN, liners)
    superlu = maxwell_matrix(conductors, regions, replace(DOMAIN, factor="superlu"), liners)
    difference = relative_to_largest(cholmod, superlu)
    print(f"{name} varied, new grid: CHOLMOD against SuperLU {difference:.1e} of the largest term")
    assert difference <= 1e-9


def test_cholmod_sensitivities_match_superlu(fitted, committed):
    conductors, regions, liners = cross_section(fitted, by_name(committed, "met1_pattern_s1"))
    cholmod = maxwell_sensitivities(conductors, regions, COARSE, liners)
    superlu = maxwell_sensitivities(conductors, regions, replace(COARSE, factor="superlu"), liners)
    pairs = [(cholmod.matrix, superlu.matrix)]
    for kind in ("region_x", "region_z", "liner_x", "liner_z"):
        pairs += [(one, other) for one, other in zip(getattr(cholmod, kind), getattr(superlu, kind)) if other.any()]
    worst = max(relative_to_largest(one, other) for one, other in pairs)
    print(f"{len(pairs)} matrices of met1_pattern_s1: worst {worst:.1e} of the largest term")
    assert worst <= 1e-9


def test_matrix_that_is_not_positive_definite_fails():
    model = _model([WIRE], OXIDE, COARSE, ())
    operator = _operator(model.xs, model.zs, -model.eps_x, -model.eps_z)
    with pytest.raises(SolverError, match="could not be factored"):
        _reduce(operator, model.labels, model.count, "cholmod")


@pytest.mark.parametrize("factor", ["cholmod", "superlu"])
def test_singular_matrix_fails(factor):
    singular = sparse.csc_matrix(np.array([[1.0, 1.0], [1.0, 1.0]]))
    with pytest.raises(SolverError, match="could not be factored"):
        _factored(singular, factor)


def test_just_positive_definite_matrix_is_factored():
    matrix = sparse.csc_matrix(np.array([[1.0, 1.0], [1.0, 1.0 + 1e-6]]))
    solution = _factored(matrix, "cholmod").solve(np.array([2.0, 2.0 + 1e-6]))
    print(f"solution of a matrix with pivot 1e-6: {solution.round(6).tolist()}")
    np.testing.assert_allclose(solution, [1.0, 1.0], rtol=1e-6)


# Domain fields


@pytest.mark.parametrize("domain, reason", [
    (Domain(grading="interface"), "grading"),
    (Domain(grading=None), "grading"),
    (Domain(factor="umfpack"), "factor"),
    (Domain(factor=""), "factor"),
    (Domain(refine=2), "refine"),
    (Domain(refine=-1), "refine"),
    (Domain(refine=1.0), "refine"),
    (Domain(refine=True), "refine"),
], ids=["bad-grading", "no-grading", "bad-factor", "empty-factor", "refine-past", "refine-below",
        "refine-float", "refine-bool"])
def test_bad_domain_field_fails(domain, reason):
    with pytest.raises(SolverError, match=f"domain {reason}"):
        maxwell_matrix([WIRE], OXIDE, domain)


@pytest.mark.parametrize("domain", [
    Domain(grading="interfaces", factor="superlu", refine=0),
    Domain(grading="conductors", factor="cholmod", refine=1),
], ids=["old", "bisected"])
def test_domain_fields_just_inside_are_accepted(domain):
    assert maxwell_matrix([WIRE], OXIDE, domain)[0, 0] > 0.0


def test_bisected_grid_halves_every_cell():
    xs, zs = grid_lines([WIRE], OXIDE, Domain())
    fine_xs, fine_zs = grid_lines([WIRE], OXIDE, Domain(refine=1))
    print(f"grid {len(xs)} x {len(zs)}, bisected {len(fine_xs)} x {len(fine_zs)}")
    for lines, fine in ((xs, fine_xs), (zs, fine_zs)):
        assert np.array_equal(fine[::2], lines)
        np.testing.assert_allclose(fine[1::2], 0.5 * (lines[:-1] + lines[1:]), atol=1e-15)


def test_new_grid_has_fewer_lines_in_z_on_many_interfaces():
    regions = [Region(0.5 * index, 0.5 * (index + 1), 3.9 + 0.1 * index, 3.9) for index in range(23)]
    regions.append(Region(11.5, 12.0, 4.0, 4.0))
    old = Domain(grading="interfaces")
    _, old_zs = grid_lines([WIRE], regions, old)
    _, new_zs = grid_lines([WIRE], regions)
    unknowns = free_node_count([WIRE], regions, old), free_node_count([WIRE], regions)
    print(f"z lines on 24 slabs: old {len(old_zs)}, new {len(new_zs)}; unknowns {unknowns}")
    assert len(new_zs) < len(old_zs)
    for region in regions:
        assert np.min(np.abs(new_zs - region.bottom)) < 1e-9


# New grid against the bisected grid


@pytest.mark.parametrize("name", ["li1_single_w1", "li1_pair_w2_s4", "met2_bus", "li1_pattern_s4"])
def test_new_grid_is_within_the_limit_of_the_bisected_grid(fitted, committed, name):
    structure = by_name(committed, name)
    cg, cp = victim_caps(fitted, structure, DOMAIN)
    fine_cg, fine_cp = victim_caps(fitted, structure, replace(DOMAIN, refine=1))
    cg_pct, cp_pct = deviation_pct(cg, fine_cg), deviation_pct(cp, fine_cp)
    print(f"{name}: Cg {cg_pct:+.4f} %" + ("" if cp_pct is None else f", Cp {cp_pct:+.4f} %")
          + " against the bisected grid")
    assert abs(cg_pct) <= LIMIT_PCT
    assert cp_pct is None or abs(cp_pct) <= LIMIT_PCT


def test_deviation_of_a_missing_value_fails():
    assert deviation_pct(None, None) is None
    assert deviation_pct(101.0, 100.0) == pytest.approx(1.0)
    for value, reference in ((None, 100.0), (100.0, None), (100.0, 0.0), (100.0, float("nan"))):
        with pytest.raises(SuviraError):
            deviation_pct(value, reference)


def review(name, cg_pct, cp_pct):
    return {"structure": name, "cg_pct": cg_pct, "cp_pct": cp_pct}


def test_worst_row_in_both_orders():
    rows = [review("a", 0.02, None), review("b", -0.05, 0.03)]
    assert worst_row(rows) == ("b Cg", 0.05)
    assert worst_row(rows[::-1]) == ("b Cg", 0.05)
    rows = [review("a", 0.02, -0.08), review("b", 0.05, 0.03)]
    assert worst_row(rows) == ("a Cp", 0.08)
    assert worst_row(rows[::-1]) == ("a Cp", 0.08)
    assert worst_row([review("a", 0.04, 0.04)]) == ("a Cg", 0.04)
    with pytest.raises(SuviraError):
        worst_row([])


# Speed picks


def test_best_time_in_both_orders():
    assert best_time([0.3, 0.2, 0.4]) == 0.2
    assert best_time([0.4, 0.2, 0.3]) == 0.2
    assert best_time([0.25, 0.25]) == 0.25


@pytest.mark.parametrize("times", [[], [0.2, float("nan")], [0.2, -0.1], ["0.2"]],
                         ids=["empty", "nan", "negative", "garbled"])
def test_bad_times_fail(times):
    with pytest.raises(SuviraError):
        best_time(times)


def test_slowest_in_both_orders():
    pairs = [("met2_bus", 0.41), ("li1_single_w1", 0.12)]
    assert slowest(pairs) == ("met2_bus", 0.41)
    assert slowest(pairs[::-1]) == ("met2_bus", 0.41)
    assert slowest([("li1_bus", 0.3), ("met1_bus", 0.3)]) == ("li1_bus", 0.3)
    with pytest.raises(SuviraError, match="no structures"):
        slowest([])
