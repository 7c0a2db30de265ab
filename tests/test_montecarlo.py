"""Monte Carlo step."""

import csv
import io
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib

import numpy as np
import pytest

from conftest import CASES, ROOT
from suvira.config import PARAMETERS, load_config
from suvira.errors import GateError, SuviraError
from suvira.fit.run import evaluate
from suvira.mc import RECORD_TOLERANCE
from suvira.mc.run import (
    CLASSES,
    ClassResult,
    MonteCarloInputError,
    check_sigma,
    draw,
    evaluate_many,
    judge,
    mc_limits,
    mean_and_sigma,
    redraw_outside,
    run_mc,
    worst_sample,
)

CASE = CASES / "mc"
BOX = {name: (-0.2, 0.2) for name in PARAMETERS}
SIGMA = 0.04
STRUCTURES = {"R": "met1_single_w1", "C": "met1_single_w1", "Cp": "met1_pair_w1_s1", "bus": "met1_bus"}
UNITS = {spread.name: spread.unit for spread in CLASSES}


def config():
    return load_config(ROOT / "suvira.toml")


def config_with(tmp_path, old, new):
    """The team configuration with OLD replaced by NEW, written into TMP_PATH."""
    text = (ROOT / "suvira.toml").read_text()
    assert old in text
    path = tmp_path / "suvira.toml"
    path.write_text(text.replace(old, new))
    return load_config(path)


def copy_case(tmp_path):
    target = tmp_path / "case"
    shutil.copytree(CASE, target)
    return target


def run_case(settings, stack, fit, out, count=4):
    log = io.StringIO()
    try:
        return run_mc(settings, stack, fit, out, count, 7, "suvira mc (test)", "test", workers=2, log=log)
    finally:
        print(log.getvalue(), end="")


def assert_nothing_written(out):
    assert not out.exists()
    assert not out.with_name(out.name + ".partial").exists()


def linear_entry(a_w, a_tm, a_tox):
    terms = {f"dQ_{first}_{second}": 0.0 for index, first in enumerate(PARAMETERS) for second in PARAMETERS[index:]}
    terms.update(dQ_w=a_w, dQ_tm=a_tm, dQ_tox=a_tox)
    return {"structure": "linear", "quantity": "Q", "q0": 1.0, "coefficients": {"2": terms}}


# Statistics

def test_sigma_of_a_linear_function_matches_the_closed_form():
    # Sample a linear model whose sigma is sqrt(sum a^2) sigma
    coefficients = (0.7, -0.3, 0.15)
    samples = draw(10**6, 7, SIGMA, BOX)
    values = evaluate_many(linear_entry(*coefficients), 2, samples.points)
    mean, sigma = mean_and_sigma(values)
    expected = SIGMA * math.sqrt(sum(value ** 2 for value in coefficients))
    print(f"mean {mean:.6f}, sigma {sigma:.6f} against {expected:.6f} "
          f"({(sigma / expected - 1) * 100:+.3f} %), {samples.redrawn} redrawn")
    assert mean == pytest.approx(1.0, abs=1e-3)
    assert sigma == pytest.approx(expected, rel=0.005)


def test_mean_and_sigma_match_numpy():
    values = evaluate_many(linear_entry(0.7, -0.3, 0.15), 2, draw(200, 7, SIGMA, BOX).points) * 83.0
    mean, sigma = mean_and_sigma(values)
    print(f"mean {mean!r} / {np.mean(values)!r}, sigma {sigma!r} / {np.std(values, ddof=1)!r}")
    assert mean == pytest.approx(np.mean(values), rel=0, abs=1e-12)
    assert sigma == pytest.approx(np.std(values, ddof=1), rel=0, abs=1e-12)


# Drawing

def test_five_sigma_must_lie_inside_the_box():
    with pytest.raises(MonteCarloInputError, match="outside the fitted box of dw"):
        check_sigma(0.0401, BOX)
    with pytest.raises(MonteCarloInputError, match="outside the fitted box"):
        draw(200, 7, 0.0401, BOX)
    check_sigma(0.04, BOX)
    points = draw(200, 7, 0.04, BOX).points
    print(f"sigma 0.04 accepted, largest |d| {np.abs(points).max():.4f}")
    assert np.abs(points).max() <= 0.2


@pytest.mark.parametrize("value", [0.2000001, -0.2000001])
def test_sample_just_outside_the_box_is_redrawn(value):
    calls = []

    def inside(count):
        calls.append(count)
        return np.full((count, 3), 0.05)

    rows, redrawn = redraw_outside([[value, 0.0, 0.0], [0.1, -0.1, 0.0]], -0.2, 0.2, inside)
    print(f"{value}: redrawn {redrawn}, rows {rows.tolist()}")
    assert redrawn == 1 and calls == [1]
    assert rows.tolist() == [[0.05, 0.05, 0.05], [0.1, -0.1, 0.0]]


def test_sample_on_the_box_edge_is_kept():
    def refuse(count):
        raise AssertionError(f"{count} rows redrawn")

    rows, redrawn = redraw_outside([[0.2, -0.2, 0.0]], -0.2, 0.2, refuse)
    print(f"edge row kept: {rows.tolist()}, redrawn {redrawn}")
    assert redrawn == 0 and rows.tolist() == [[0.2, -0.2, 0.0]]


# Seeds

def test_seed_alone_sets_the_points():
    first, second, other = draw(200, 7, SIGMA, BOX), draw(200, 7, SIGMA, BOX), draw(200, 8, SIGMA, BOX)
    print(f"seed 7 first point {first.points[0]}, seed 8 first point {other.points[0]}")
    assert np.array_equal(first.points, second.points)
    assert not np.any(np.all(first.points == other.points, axis=1))


# Judging a class

def spread(center, sigma, delta, count=50):
    """Polynomial and direct values of one CENTER whose sigmas are SIGMA + DELTA and SIGMA."""
    # Scale one normal set to a sample sigma of exactly 1
    unit = np.random.default_rng(3).normal(size=count)
    unit = (unit - unit.mean()) / unit.std(ddof=1)
    return center + (sigma + delta) * unit, center + sigma * unit


NOMINAL = {"R": (1237.62, 80.0), "C": (82.87, 3.0), "Cp": (117.5, 3.25), "bus": (207.0, 5.0)}


def class_result(name, limit, delta, layer="met1"):
    poly, direct = spread(*NOMINAL[name], delta)
    return ClassResult(name, layer, STRUCTURES[name].replace("met1", layer), UNITS[name], limit, poly, direct)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("name", ["R", "C", "Cp", "bus"])
def test_class_bound_just_past_and_under(name, sign):
    limit = mc_limits(config(), ["met1"])[(name, "met1")]
    past = class_result(name, limit, sign * limit * (1 + 1e-6))
    under = class_result(name, limit, sign * limit * (1 - 1e-6))
    print(f"{name} bound {limit} {UNITS[name]}: sigma_error {past.sigma_error!r} misses, "
          f"{under.sigma_error!r} passes")
    assert past.misses and not under.misses
    assert judge([past], {}).unlisted == ("met1",)
    assert judge([under], {}).unlisted == ()


def met1_classes(missed=()):
    """A result of every class on met1, at half its bound or, for a class in MISSED, at 1.5 times it."""
    limits = mc_limits(config(), ["met1"])
    return [class_result(name, limits[(name, "met1")], limits[(name, "met1")] * (1.5 if name in missed else 0.5))
            for name in NOMINAL]


def record_of(classes, **offsets):
    record = {"reason": "test"}
    for result in classes:
        key = next(item.record_key for item in CLASSES if item.name == result.name)
        record[key] = result.sigma_error + offsets.get(result.name, 0.0)
    return record


# Judging the mc left_out records

def test_record_of_a_passing_layer_is_stale():
    classes = met1_classes()
    result = judge(classes, {"met1": record_of(classes)})
    print(f"stale {result.stale}, drift {result.drift}, stale layers {result.stale_layers}")
    assert result.stale == ("met1",) and result.drift == () and result.unlisted == ()
    assert result.stale_layers == ("met1",) and result.judged() == []


def test_record_of_a_missing_layer_holds():
    classes = met1_classes(missed=("R",))
    result = judge(classes, {"met1": record_of(classes)})
    print(f"stale {result.stale}, drift {result.drift}, unlisted {result.unlisted}")
    assert result.stale_layers == () and result.unlisted == ()


@pytest.mark.parametrize("offset, drifts", [(1.01, True), (0.99, False), (-1.01, True), (-0.99, False)])
def test_record_drift_just_past_and_under(offset, drifts):
    classes = met1_classes(missed=("bus",))
    result = judge(classes, {"met1": record_of(classes, C=offset * RECORD_TOLERANCE)})
    print(f"C recorded {offset:+} tolerances off: drift {result.drift}")
    assert bool(result.drift) == drifts
    assert result.stale_layers == (("met1",) if drifts else ())


def test_record_of_an_unmeasured_layer_is_stale():
    classes = met1_classes()
    result = judge(classes, {"met2": record_of(met1_classes())})
    print(f"unmeasured {result.unmeasured}, stale layers {result.stale_layers}")
    assert result.unmeasured == ("met2",) and result.stale_layers == ("met2",)
    assert len(result.judged()) == 4


def test_missing_kept_layer_is_unlisted():
    result = judge(met1_classes(missed=("Cp",)), {})
    print(f"unlisted {result.unlisted}")
    assert result.unlisted == ("met1",) and result.stale_layers == ()


# Bounds of [mc]

@pytest.mark.parametrize("old, new, message", [
    ("[mc]\n", "", r"has no \[mc\] table"),
    ("sigma_error_max_C_af_per_um = 0.1\n", "", "has no sigma_error_max_C_af_per_um"),
    ("met1 = 12.4, ", "", "sigma_error_max_R_mohm_per_um has no bound for met1"),
    ("sigma_error_max_Cp_af_per_um = 0.1", "sigma_error_max_Cp_af_per_um = -0.1",
     "must be a positive number of aF/um, not -0.1"),
    ("sigma_error_max_bus_af_per_um = 0.1", 'sigma_error_max_bus_af_per_um = "0.1"', "not '0.1'"),
])
def test_bad_mc_bound_fails(tmp_path, old, new, message):
    settings = config_with(tmp_path, old, new)
    with pytest.raises(MonteCarloInputError, match=message) as caught:
        mc_limits(settings, ["li1", "met1"])
    print(f"error: {caught.value}")


# Worst sample

@pytest.mark.parametrize("poly, expected", [([11.0, 10.5], (0, 10.0)), ([10.5, 11.0], (1, 10.0))])
def test_worst_sample_in_either_order(poly, expected):
    found = worst_sample(poly, [10.0, 10.0])
    print(f"poly {poly}: worst {found}")
    assert found[0] == expected[0] and found[1] == pytest.approx(expected[1])


def test_worst_sample_tie_goes_to_the_first():
    found = worst_sample([9.0, 11.0, 9.0], [10.0, 10.0, 10.0])
    print(f"tie: worst {found}")
    assert found == (0, 10.0)


# Bad input

def mc_command(stack, fit, out):
    return subprocess.run([sys.executable, "-m", "suvira", "mc", str(stack), "--fit", str(fit), "--samples", "4",
                           "--out", str(out), "--workers", "2"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("missing, message", [
    ("stack", r"no stack folder .*; suvira stack --out .* makes it"),
    ("fit", r"no fit folder .*; suvira fit .* makes it"),
    ("model.json", r"model\.json is missing; suvira fit .* makes it"),
])
def test_missing_input_names_its_command(tmp_path, missing, message):
    # Remove one input from a copy of the case
    case = copy_case(tmp_path)
    if missing == "model.json":
        (case / "fit" / "model.json").unlink()
    else:
        shutil.rmtree(case / missing)
    out = tmp_path / "out"
    result = mc_command(case / "stack", case / "fit", out)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert re.search(f"^suvira mc: error: .*{message}", result.stderr)
    assert_nothing_written(out)


def drop_structure(case, name):
    path = case / "stack" / "samples.csv"
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    with open(path, "w", newline="") as handle:
        csv.writer(handle, lineterminator="\n").writerows(row for row in rows if row[0] != name)


def reshaped(change):
    """A change of model.json's text that applies CHANGE to the parsed model."""
    def apply(text):
        model = json.loads(text)
        change(model)
        return json.dumps(model)
    return apply


def edit_model(case, change):
    path = case / "fit" / "model.json"
    path.write_text(change(path.read_text()))


def test_model_of_a_structure_the_stack_lacks_fails(tmp_path):
    case = copy_case(tmp_path)
    drop_structure(case, "met1_bus")
    with pytest.raises(MonteCarloInputError, match="holds a model of met1_bus, which .* lacks") as caught:
        run_case(config(), case / "stack", case / "fit", tmp_path / "out")
    print(f"error: {caught.value}")
    assert_nothing_written(tmp_path / "out")


def test_fit_of_another_stack_fails(tmp_path):
    case = copy_case(tmp_path)
    edit_model(case, reshaped(lambda model: model["key"].update(stack="0" * 64)))
    with pytest.raises(MonteCarloInputError, match="was fitted on the stack of key 000000000000") as caught:
        run_case(config(), case / "stack", case / "fit", tmp_path / "out")
    print(f"error: {caught.value}")
    assert_nothing_written(tmp_path / "out")


@pytest.mark.parametrize("count", [0, 1])
def test_too_few_samples_fail(tmp_path, count):
    with pytest.raises(MonteCarloInputError, match="--samples must be a whole number of 2 or more") as caught:
        run_case(config(), CASE / "stack", CASE / "fit", tmp_path / "out", count=count)
    print(f"error: {caught.value}")
    assert_nothing_written(tmp_path / "out")


@pytest.mark.parametrize("sigma, message", [
    ("-0.04", r"\[samples\] sigma must be a fraction between 0 and 1, not -0.04"),
    ("0.0401", "puts 5 sigma at 20.0500%, outside the fitted box"),
])
def test_bad_sigma_fails(tmp_path, sigma, message):
    settings = config_with(tmp_path, "sigma = 0.04\n", f"sigma = {sigma}\n")
    with pytest.raises(MonteCarloInputError, match=message) as caught:
        run_case(settings, CASE / "stack", CASE / "fit", tmp_path / "out")
    print(f"error: {caught.value}")
    assert_nothing_written(tmp_path / "out")


GARBLES = {
    "truncated": (lambda text: text[:500], r"model\.json can't be read"),
    "orders not a list": (reshaped(lambda model: model.update(orders=2)), r"model\.json"),
    "box without ranges": (reshaped(lambda model: model.update(box={name: 0.2 for name in PARAMETERS})),
                           r"model\.json"),
    "q0 not a number": (reshaped(lambda model: model["models"][0].update(q0="none")), r"model\.json"),
    "q0 of zero": (reshaped(lambda model: model["models"][0].update(q0=0.0)), r"model\.json|nominal value is 0"),
    "no command": (reshaped(lambda model: model.pop("command")), r"model\.json"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_model_fails(tmp_path, garble):
    case = copy_case(tmp_path)
    change, message = GARBLES[garble]
    edit_model(case, change)
    with pytest.raises(SuviraError, match=message) as caught:
        run_case(config(), case / "stack", case / "fit", tmp_path / "out")
    print(f"{garble}: {caught.value}")
    assert_nothing_written(tmp_path / "out")


# A run on the case

@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("mc") / "out"
    started = time.monotonic()
    context = run_case(config(), CASE / "stack", CASE / "fit", out)
    print(f"case run in {time.monotonic() - started:.1f} s")
    return out, context


def test_case_run_writes_its_figures(case_run):
    out, context = case_run
    lines = (out / "figures.txt").read_text().splitlines()
    print("\n".join(lines))
    names = [line.split(" = ")[0] for line in lines]
    assert names == [f"sigma_error_{name}_met1" for name in ("R", "C", "Cp", "bus")] + ["left_out_stale_layers"]
    assert lines[-1] == "left_out_stale_layers = 0"
    measured = {item.figure: item.sigma_error for item in context["result"].classes}
    for line in lines[:-1]:
        name, value = line.split(" = ")
        assert float(value) == measured[name] >= 0.0


def test_case_run_writes_samples_report_and_plots(case_run):
    out, _ = case_run
    with open(out / "samples.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    plots = sorted(path.name for path in (out / "plots").iterdir())
    print(f"{len(rows)} sample rows, plots {plots}")
    assert [int(row["index"]) for row in rows] == [0, 1, 2, 3]
    assert all(float(row["R_met1_direct"]) > 0.0 and float(row["bus_met1_poly"]) > 0.0 for row in rows)
    assert plots == sorted(f"met1_{name}_{kind}.png" for name in NOMINAL for kind in ("pdf", "error"))
    for name in ("report.md", "summary.md"):
        assert "sigma_error" in (out / name).read_text()
    assert not out.with_name(out.name + ".partial").exists()


def test_another_grid_fails_the_nominal_check(tmp_path):
    settings = config_with(tmp_path, "coarsest_um = 2.0\n", "coarsest_um = 1.0\n")
    with pytest.raises(GateError, match="direct nominal solve of met1_.* another solver, grid or configuration") \
            as caught:
        run_case(settings, CASE / "stack", CASE / "fit", tmp_path / "out")
    print(f"error: {caught.value}")
    assert_nothing_written(tmp_path / "out")


# The polynomial

POINTS = [(0.0137, -0.0712, 0.0291), (-0.1573, 0.1129, -0.0064), (0.1811, 0.1907, -0.1733)]


def test_evaluate_many_equals_evaluate():
    model = json.loads((CASE / "fit" / "model.json").read_text())
    checked = 0
    for entry in model["models"]:
        for order in entry["coefficients"]:
            values = evaluate_many(entry, int(order), POINTS)
            for point, value in zip(POINTS, values):
                assert value == pytest.approx(evaluate(entry, int(order), dict(zip(PARAMETERS, point))), rel=1e-12)
                checked += 1
    print(f"{checked} values of {len(model['models'])} models agree")
    assert checked == len(model["models"]) * 2 * len(POINTS)


# Sign-off rows

def mc_rows():
    """{(class, layer): [(row name, max, locked)]} of every mc_sigma_* row of the sign-off."""
    rows = {}
    for row, locked in signoff_rows_with_origin():
        match = re.fullmatch(r"mc_sigma_(R|C|Cp|bus)_([a-z0-9]+)(_tenth)?", row["name"])
        if match:
            name, layer, _ = match.groups()
            assert row["figure"] == f"mc.sigma_error_{name}_{layer}", row["name"]
            rows.setdefault((name, layer), []).append((row["name"], float(row["max"]), locked))
    return rows


def signoff_rows_with_origin():
    bench = tomllib.loads((ROOT / "signoff" / "suvira.toml").read_text())
    locked = tomllib.loads((ROOT / bench["include"]).read_text())
    return [(row, False) for row in bench.get("spec", [])] + [(row, True) for row in locked.get("spec", [])]


def test_mc_bounds_equal_the_rows():
    # Hold each [mc] bound to the tightest row on its figure, and never looser than the locked row
    settings = config()
    rows = mc_rows()
    assert rows, "the sign-off holds no mc_sigma_* row"
    for (name, layer), found in sorted(rows.items()):
        bound = mc_limits(settings, [layer])[(name, layer)]
        print(f"{name} {layer}: [mc] {bound} {UNITS[name]}; rows {found}")
        assert bound == min(value for _, value, _ in found)
        assert any(locked for _, _, locked in found), f"no locked row holds {name} on {layer}"
        assert all(bound <= value for _, value, locked in found if locked)


@pytest.mark.parametrize("name", ["C", "Cp", "bus"])
@pytest.mark.parametrize("sigma_error, misses", [(0.099, False), (0.101, True)])
def test_capacitance_bounds_are_a_tenth_of_an_af_per_um(name, sigma_error, misses):
    # Read the bound of each kept layer from the rows, and judge a class just under and just past it
    for layer in ("li1", "met1", "met2"):
        bound = min(value for _, value, _ in mc_rows()[(name, layer)])
        assert bound == 0.1
        item = class_result(name, bound, sigma_error, layer)
        print(f"{name} {layer}: sigma_error {item.sigma_error:.6f} against {bound} aF/um, "
              f"{'misses' if item.misses else 'passes'}")
        assert item.sigma_error == pytest.approx(sigma_error, rel=1e-9)
        assert item.misses is misses


def test_class_without_spread_is_reported_and_plotted(tmp_path, case_run):
    from suvira.mc.report import report_text, write_plots

    # Give R no spread in either kind, as a stack that varies dtox alone would
    _, context = case_run
    flat = ClassResult("R", "met1", "met1_single_w1", "mOhm/um", 12.4, np.full(4, 1237.6), np.full(4, 1237.6))
    result = judge([flat], {})
    assert flat.sigma_error == 0.0 and flat.sigma_ratio is None and not flat.misses
    written = write_plots(tmp_path / "plots", {**context, "result": result})
    text = report_text({**context, "result": result})
    print(f"flat class: {len(written)} plots, ratio column empty")
    assert sorted(path.name for path in written) == ["met1_R_error.png", "met1_R_pdf.png"]
    assert "sigma_error_R_met1 = 0.0" in text


def test_rows_stand_for_the_kept_layers_alone():
    # Expect four rows for each configured layer that no left_out record of any gate names
    settings = config()
    kept = [layer for layer in settings.layers if layer not in settings.left_out]
    expected = {(spread.name, layer) for layer in kept for spread in CLASSES}
    found = mc_rows()
    print(f"kept layers {kept}; {sum(len(rows) for rows in found.values())} mc_sigma rows")
    assert set(found) == expected
    pending = (ROOT / "signoff" / "pending").read_text()
    for layer in settings.left_out:
        assert f"plan:layer_{layer}" in pending


# Speed of the polynomial

def speed_row(name, speedup, targeted):
    return {"layer": "met1", "class": name, "structure": STRUCTURES[name], "poly_s": 0.09, "direct_s": 0.1,
            "direct": "solve" if targeted else "closed form Rs / (w_e t)", "speedup": speedup, "targeted": targeted}


@pytest.mark.parametrize("speedup, met", [(0.99e5, False), (1.01e5, True)])
def test_solved_classes_carry_the_speed_target(speedup, met):
    from suvira.mc.speed import missed, speed_text, verdict

    rows = [speed_row("C", speedup, True), speed_row("R", 12.0, False)]
    text = speed_text(rows, 1_000_000, "suvira mc-speed (test)", "test")
    print(f"C at {speedup:.3g}: {verdict(rows[0])}; R at 12: {verdict(rows[1])}; missed {missed(rows)}")
    assert verdict(rows[0]) == ("met" if met else "not met")
    assert missed(rows) == ([] if met else ["met1 C"])
    assert verdict(rows[1]) == "none, for information"
    assert "| met1 | R | met1_single_w1 |" in text and "for information" in text


def test_R_is_printed_without_a_target_in_either_order():
    from suvira.mc.speed import missed

    rows = [speed_row("R", 9.4, False), speed_row("Cp", 2.4e6, True)]
    assert missed(rows) == [] and missed(rows[::-1]) == []
