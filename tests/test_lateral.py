"""Lateral band permittivity against the kit's references."""

import pandas
import pytest

from suvira import gate
from suvira.config import load_config
from suvira.errors import SuviraError
from suvira.layout import calibration_pattern, structures_for
from suvira.samples import nominal
from suvira.solver import Domain
from suvira.stack import LATERAL_RANGE, fit_lateral, pattern_coupling, solve, vertical_stack
from suvira.values import WireCaps
from conftest import CASES, ROOT

LI1 = {"min_width": 0.17, "min_spacing": 0.17, "pitch": 0.46}


def _reference(name):
    table = pandas.read_csv(CASES / "reference" / name).set_index("structure")
    return table


def _verdict(stack, magic, structures):
    items = []
    for structure in structures:
        caps = solve(stack, structure, nominal(), Domain())
        row = magic.loc[structure.name]
        if structure.kind == "bus":
            items.append(gate.Item("li1", structure.name, "bus", "C", caps.total(structure), row.c_af_per_um))
            continue
        items.append(gate.Item("li1", structure.name, structure.kind, "Cg", caps.cg(structure), row.cg_af_per_um))
        if structure.kind == "pair":
            items.append(gate.Item("li1", structure.name, "pair", "Cp", caps.cp(structure), row.cp_af_per_um))
    return gate.layer_verdict("li1", items, False, "li1_pair_w1_s1")


@pytest.fixture(scope="module")
def bench_stack(kit):
    """The vertical stack as the bench builds it, with the kit's electrical widths."""
    stack = vertical_stack(kit, load_config(ROOT / "suvira.toml"))
    assert stack.bias("li1") == pytest.approx(0.017)
    return stack


@pytest.fixture(scope="module")
def stacks(bench_stack):
    vertical = bench_stack
    pattern = calibration_pattern("li1", LI1["min_width"], LI1["min_spacing"])
    target = _reference("openrcx_nominal.csv").loc[pattern.name].cp_af_per_um
    eps_x = fit_lateral(vertical, pattern, target, Domain())
    print(f"li1 lateral permittivity {eps_x:.3f} for OpenRCX coupling {target:.2f} aF/um")
    return vertical, vertical.with_lateral("li1", eps_x, "test"), pattern, target


def test_lateral_value_reproduces_openrcx(stacks):
    _, lateral, pattern, target = stacks
    achieved = pattern_coupling(lateral, pattern, Domain())
    assert abs(achieved - target) / target < 0.005
    # A nitride-like value, well above the vertical one
    assert lateral.band("li1").eps_x > 1.5 * lateral.band("li1").eps_z


def test_lateral_term_lowers_the_median(stacks):
    vertical, lateral, _, _ = stacks
    magic = _reference("magic_nominal.csv")
    structures = structures_for("li1", **LI1)
    before = _verdict(vertical, magic, structures)
    after = _verdict(lateral, magic, structures)
    print(f"li1 gated median: vertical only {before.figure:.2f} %, with the lateral term {after.figure:.2f} %")
    assert before.figure > 10.0
    assert after.figure <= 10.0


def test_pattern_coupling_matches_the_split(stacks):
    _, lateral, pattern, _ = stacks
    caps = solve(lateral, pattern, nominal(), Domain())
    assert isinstance(caps, WireCaps)
    assert pattern_coupling(lateral, pattern, Domain()) == pytest.approx(caps.cp(pattern), rel=1e-9)


# Search range of the lateral permittivity

COARSE = Domain(finest=0.02, coarsest=1.0)


@pytest.mark.parametrize("eps_x, found", [(1.01, True), (0.99, False), (39.9, True), (40.1, False)])
def test_lateral_search_range_just_inside_and_past(bench_stack, eps_x, found):
    pattern = calibration_pattern("li1", LI1["min_width"], LI1["min_spacing"])
    target = pattern_coupling(bench_stack.with_lateral("li1", eps_x, "test"), pattern, COARSE)
    print(f"target {target:.3f} aF/um from eps_x {eps_x} (search {LATERAL_RANGE[0]} to {LATERAL_RANGE[1]})")
    if found:
        assert fit_lateral(bench_stack, pattern, target, COARSE) == pytest.approx(eps_x, rel=1e-3)
    else:
        with pytest.raises(SuviraError, match="no lateral permittivity of the li1 band in 1.0..40.0"):
            fit_lateral(bench_stack, pattern, target, COARSE)
