"""Lateral model of the bands against the kit's references."""

import numpy as np
import pandas
import pytest

from suvira.config import load_config
from suvira.errors import SuviraError
from suvira.stack import gate
from suvira.stack.layout import calibration_patterns, structures_for
from suvira.stack.run import (
    LATERAL_RANGE,
    LateralModel,
    check_mismatch,
    cross_section,
    fit_lateral,
    lateral_model,
    lateral_stack,
    lateral_table,
    pattern_coupling,
    pattern_response,
    solve,
    vertical_stack,
)
from suvira.stack.samples import nominal
from suvira.stack.solver import SIDEWALL_STEPS, Domain, maxwell_matrix
from suvira.values import WireCaps
from conftest import CASES, ROOT

LI1 = {"min_width": 0.17, "min_spacing": 0.17, "pitch": 0.46}
MET1 = {"min_width": 0.14, "min_spacing": 0.14, "pitch": 0.34}
COARSE = Domain(finest=0.02, coarsest=1.0)
SMALL = Domain(half_width=8.0, height=6.0, finest=0.02, coarsest=1.0)
LINER_UM = SIDEWALL_STEPS * COARSE.finest
NO_BOUND = 1000.0


def _reference(name):
    return pandas.read_csv(CASES / "reference" / name).set_index("structure")


def _verdict(stack, magic, layer, structures):
    items = []
    for structure in structures:
        caps = solve(stack, structure, nominal(), Domain())
        row = magic.loc[structure.name]
        if structure.kind == "bus":
            items.append(gate.Item(layer, structure.name, "bus", "C", caps.total(structure), row.c_af_per_um))
            continue
        items.append(gate.Item(layer, structure.name, structure.kind, "Cg", caps.cg(structure), row.cg_af_per_um))
        if structure.kind == "pair":
            items.append(gate.Item(layer, structure.name, "pair", "Cp", caps.cp(structure), row.cp_af_per_um))
    return gate.layer_verdict(layer, items, False, f"{layer}_pair_w1_s1")


def _patterns(layer, geometry):
    return calibration_patterns(layer, geometry["min_width"], geometry["min_spacing"])


@pytest.fixture(scope="module")
def config():
    return load_config(ROOT / "suvira.toml")


@pytest.fixture(scope="module")
def bench_stack(kit, config):
    """The vertical stack as the bench builds it, with the kit's electrical widths."""
    stack = vertical_stack(kit, config)
    assert stack.bias("li1") == pytest.approx(0.017)
    return stack


# The configured form on li1, fitted to the committed OpenRCX values

@pytest.fixture(scope="module")
def li1_fit(bench_stack, config):
    model = lateral_model(config, Domain())
    patterns = _patterns("li1", LI1)
    targets = [_reference("openrcx_nominal.csv").loc[pattern.name].cp_af_per_um for pattern in patterns]
    values, mismatch = fit_lateral(bench_stack, "li1", patterns, targets, Domain(), model.form, model.liner_um,
                                   model.mismatch_max_pct)
    print(f"li1 {model.form} form: parameters {np.round(values, 3)}, mismatch {np.round(mismatch, 2)} %")
    fitted = lateral_stack(bench_stack, "li1", model.form, values, model.liner_um, "test")
    return model, fitted, patterns, targets, mismatch


def test_fitted_li1_meets_its_patterns_within_the_bound(li1_fit):
    model, fitted, patterns, targets, mismatch = li1_fit
    for pattern, target, reported in zip(patterns, targets, mismatch):
        achieved = pattern_coupling(fitted, pattern, Domain())
        assert 100.0 * (achieved / target - 1.0) == pytest.approx(reported, abs=1e-6)
        assert abs(reported) <= model.mismatch_max_pct


def test_fitted_li1_passes_magic(bench_stack, li1_fit):
    _, fitted, _, _, _ = li1_fit
    magic = _reference("magic_nominal.csv")
    structures = structures_for("li1", **LI1)
    before = _verdict(bench_stack, magic, "li1", structures)
    after = _verdict(fitted, magic, "li1", structures)
    print(f"li1 gated median: vertical only {before.figure:.2f} %, fitted {after.figure:.2f} %; "
          f"minimum pair {after.min_spacing:.2f} %, bus {after.bus:.2f} %")
    assert before.figure > 10.0
    assert after.figure <= 10.0 and after.min_spacing <= 25.0 and after.bus <= 10.0


def test_pattern_coupling_is_the_negated_maxwell_term(li1_fit):
    _, fitted, patterns, _, _ = li1_fit
    pattern = patterns[0]
    conductors, regions, liners = cross_section(fitted, pattern)
    matrix = maxwell_matrix(conductors, regions, Domain(), liners)
    assert pattern_coupling(fitted, pattern, Domain()) == -matrix[pattern.victim, pattern.neighbour]
    caps = solve(fitted, pattern, nominal(), Domain())
    assert isinstance(caps, WireCaps)
    assert pattern_coupling(fitted, pattern, Domain()) == pytest.approx(caps.cp(pattern), rel=1e-9)


# Recovery of known parameters from the solver's own couplings

def _targets(stack, layer, form, values, patterns):
    known = lateral_stack(stack, layer, form, values, LINER_UM, "known")
    return [pattern_coupling(known, pattern, COARSE) for pattern in patterns]


@pytest.mark.parametrize("form, values", [("band", [6.3]), ("liner", [7.4, 2.6])])
def test_fit_recovers_known_parameters(bench_stack, form, values):
    patterns = _patterns("met1", MET1)
    targets = _targets(bench_stack, "met1", form, values, patterns)
    found, mismatch = fit_lateral(bench_stack, "met1", patterns, targets, COARSE, form, LINER_UM, NO_BOUND)
    print(f"{form}: known {values}, found {np.round(found, 4)}, mismatch {np.round(mismatch, 5)} %")
    assert found == pytest.approx(values, rel=0.005)


def test_liner_of_the_band_permittivity_is_the_plain_band(bench_stack):
    pattern = _patterns("met1", MET1)[0]
    band = bench_stack.band("met1")
    assert band.eps_x == band.eps_z
    plain = maxwell_matrix(*cross_section(bench_stack, pattern)[:2], COARSE)
    lined_stack = lateral_stack(bench_stack, "met1", "liner", [band.eps_x, band.eps_x], LINER_UM, "test")
    conductors, regions, liners = cross_section(lined_stack, pattern)
    assert len(liners) == 6
    lined = maxwell_matrix(conductors, regions, COARSE, liners)
    print(f"largest difference {np.max(np.abs(lined - plain)):.3g} aF/um")
    np.testing.assert_allclose(lined, plain, rtol=1e-9, atol=1e-9 * np.max(np.abs(plain)))


def test_liner_gradient_matches_a_difference(bench_stack):
    pattern = _patterns("met1", MET1)[0]
    values = [7.0, 3.0]
    stack = lateral_stack(bench_stack, "met1", "liner", values, LINER_UM, "test")
    value, gradient = pattern_response(stack, pattern, COARSE, "liner")
    for index in range(2):
        step = 1e-4 * values[index]
        up, down = list(values), list(values)
        up[index] += step
        down[index] -= step
        difference = (pattern_coupling(lateral_stack(bench_stack, "met1", "liner", up, LINER_UM, "t"), pattern, COARSE)
                      - pattern_coupling(lateral_stack(bench_stack, "met1", "liner", down, LINER_UM, "t"),
                                         pattern, COARSE)) / (2 * step)
        print(f"parameter {index}: gradient {gradient[index]:.6f}, difference {difference:.6f} aF/um")
        assert gradient[index] == pytest.approx(difference, rel=1e-5)
    assert value == pytest.approx(pattern_coupling(stack, pattern, COARSE), rel=1e-12)


def test_fewer_spacings_than_parameters_fail(bench_stack):
    patterns = _patterns("met1", MET1)[:1]
    with pytest.raises(SuviraError, match="2 parameters but only 1 pattern spacings"):
        fit_lateral(bench_stack, "met1", patterns, [80.0], COARSE, "liner", LINER_UM, NO_BOUND)


def test_unknown_form_fails(bench_stack):
    with pytest.raises(SuviraError, match="unknown lateral form 'slope'"):
        fit_lateral(bench_stack, "met1", _patterns("met1", MET1), [1.0, 1.0, 1.0], COARSE, "slope", LINER_UM,
                    NO_BOUND)


# Range ends and the mismatch bound

@pytest.mark.parametrize("eps_x, found", [(1.01, True), (0.99, False), (39.9, True), (40.1, False),
                                           (1.0015, True), (1.0005, False), (39.95, True), (39.97, False)])
def test_lateral_range_just_inside_and_past(bench_stack, eps_x, found):
    patterns = _patterns("li1", LI1)[1:2]
    known = lateral_stack(bench_stack, "li1", "band", [eps_x], LINER_UM, "known")
    targets = [pattern_coupling(known, pattern, SMALL) for pattern in patterns]
    print(f"target {targets[0]:.3f} aF/um from eps_x {eps_x} (range {LATERAL_RANGE[0]} to {LATERAL_RANGE[1]})")
    if found:
        values, _ = fit_lateral(bench_stack, "li1", patterns, targets, SMALL, "band", LINER_UM, NO_BOUND)
        assert values == pytest.approx([eps_x], rel=1e-3)
    else:
        with pytest.raises(SuviraError, match="puts eps_x at .* the end of its range 1.0..40.0"):
            fit_lateral(bench_stack, "li1", patterns, targets, SMALL, "band", LINER_UM, NO_BOUND)


def test_fit_mismatch_just_under_and_past_the_bound(bench_stack):
    patterns = _patterns("met1", MET1)
    known = lateral_stack(bench_stack, "met1", "liner", [9.0, 1.8], LINER_UM, "known")
    targets = [pattern_coupling(known, pattern, SMALL) for pattern in patterns]
    _, mismatch = fit_lateral(bench_stack, "met1", patterns, targets, SMALL, "band", LINER_UM, NO_BOUND)
    worst = max(abs(value) for value in mismatch)
    print(f"band form on liner couplings leaves {np.round(mismatch, 3)} %, worst {worst:.3f} %")
    assert worst > 1.0
    fit_lateral(bench_stack, "met1", patterns, targets, SMALL, "band", LINER_UM, worst * 1.001)
    with pytest.raises(SuviraError, match="past the bound"):
        fit_lateral(bench_stack, "met1", patterns, targets, SMALL, "band", LINER_UM, worst * 0.999)


@pytest.mark.parametrize("bound, fails", [(4.7, True), (4.8, False)])
def test_final_lateral_table_is_held_to_the_bound(bench_stack, bound, fails):
    patterns = _patterns("li1", LI1)
    known = lateral_stack(bench_stack, "li1", "band", [4.0], LINER_UM, "known")

    # Ask for 5 % more coupling than the stack gives, a mismatch of -4.76 %
    targets = [1.05 * pattern_coupling(known, pattern, SMALL) for pattern in patterns]
    model = LateralModel("band", 1, LINER_UM, bound)
    print(f"final table against a bound of {bound} %")
    if fails:
        with pytest.raises(SuviraError, match="li1_pattern_.* -4.76 % from OpenRCX, past the bound of 4.7 %"):
            lateral_table(known, {"li1": patterns}, {"li1": targets}, SMALL, model)
    else:
        table = lateral_table(known, {"li1": patterns}, {"li1": targets}, SMALL, model)
        assert [round(row["mismatch_pct"], 2) for row in table["li1"]["patterns"]] == [-4.76] * len(patterns)


@pytest.mark.parametrize("mismatch", [[25.01, 1.0, -3.0], [1.0, -3.0, -25.01], [-25.01, 25.0, 0.0]])
def test_check_mismatch_past_the_bound_fails(mismatch):
    with pytest.raises(SuviraError, match="25.01 % from OpenRCX"):
        check_mismatch("met1", "band", _patterns("met1", MET1), mismatch, 25.0)


@pytest.mark.parametrize("mismatch", [[24.99, 1.0, -3.0], [1.0, -3.0, -24.99], [-25.0, 25.0, 0.0]])
def test_check_mismatch_just_under_the_bound_passes(mismatch):
    check_mismatch("met1", "band", _patterns("met1", MET1), mismatch, 25.0)


# Configuration of the lateral model

@pytest.mark.parametrize("key, value, message", [
    ("lateral_form", "slope", "lateral_form must be one of band, liner"),
    ("lateral_sweeps", 0, "lateral_sweeps must be a whole number"),
    ("lateral_sweeps", 1.5, "lateral_sweeps must be a whole number"),
    ("lateral_mismatch_max_pct", 0.0, "lateral_mismatch_max_pct must be a positive number"),
    ("lateral_mismatch_max_pct", "ten", "lateral_mismatch_max_pct must be a positive number"),
])
def test_bad_lateral_configuration_fails(config, key, value, message):
    bad = load_config(ROOT / "suvira.toml")
    bad.solver[key] = value
    with pytest.raises(SuviraError, match=message):
        lateral_model(bad, Domain())


@pytest.mark.parametrize("key", ["lateral_form", "lateral_sweeps", "lateral_mismatch_max_pct"])
def test_missing_lateral_key_fails(key):
    bad = load_config(ROOT / "suvira.toml")
    del bad.solver[key]
    with pytest.raises(SuviraError, match=key):
        lateral_model(bad, Domain())


def test_liner_is_four_finest_steps(config):
    model = lateral_model(config, Domain(finest=0.01))
    assert model.liner_um == pytest.approx(0.04)
