"""Lateral band permittivity against the kit's references."""

import pandas
import pytest

from suvira import gate
from suvira.dielectric import derive_stack
from suvira.layout import calibration_pattern, structures_for
from suvira.samples import nominal
from suvira.solver import Domain
from suvira.stack import fit_lateral, pattern_coupling, solve
from suvira.values import WireCaps
from conftest import CASES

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
def stacks(tech):
    vertical = derive_stack(tech)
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
