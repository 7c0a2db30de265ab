"""Variation fits, their held-out deviations and the fit gate."""

import csv
import json
import re
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES, ROOT
from suvira.config import load_config, parse_vary
from suvira.errors import SuviraError
from suvira.fit.run import (
    BOX_TOLERANCE,
    SAMPLE_COLUMNS,
    Deviation,
    FitInputError,
    evaluate,
    fit_terms,
    judge,
    parse_orders,
    read_stack,
    run_fit,
    term_name,
    worst,
)
from suvira.stack.samples import fit_set, held_out_set, nominal, paper_set

VARY = "w,tm,tox=-20%..+20%"
COLUMN = {"R": "r_ohm_per_um", "Cg": "cg_af_per_um", "Cp": "cp_af_per_um", "C": "c_af_per_um"}
KIND_QUANTITIES = {"single": ("R", "Cg"), "pair": ("Cg", "Cp"), "bus": ("C",)}


def resistance(point, a=1.0):
    """R/R0 of a wire whose drawn width is A times its electrical width."""
    return 1.0 / ((1.0 + a * point.dw) * (1.0 + point.dtm))


def write_stack(folder, structures, vary=VARY, left_out=None, points=None, commit="none", width_bias=None):
    """A stack folder of synthetic samples.

    STRUCTURES maps a name to (layer, kind, {quantity: function of a sample point}).
    """
    vary = parse_vary(vary)
    if points is None:
        points = [nominal()] + fit_set(vary) + held_out_set(vary, 12, 11, 0.01) + paper_set()
    folder.mkdir(parents=True, exist_ok=True)
    layers = {}
    with open(folder / "samples.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, SAMPLE_COLUMNS)
        writer.writeheader()
        for name, (layer, kind, functions) in structures.items():
            layers[layer] = "left out" if left_out and layer in left_out else "kept"
            for point in points:
                row = {"structure": name, "layer": layer, "kind": kind, "width_um": 0.14, "set": point.set,
                       "index": point.index, "dw": repr(point.dw), "dtm": repr(point.dtm), "dtox": repr(point.dtox)}
                for quantity, function in functions.items():
                    row[COLUMN[quantity]] = repr(float(function(point)))
                writer.writerow(row)
    (folder / "stack.json").write_text(json.dumps({
        "command": "suvira stack (synthetic test case)", "commit": commit,
        "vary": {"names": list(vary.names), "low": vary.low, "high": vary.high},
        "held_out": {"seed": 11, "points": 12, "clearance": 0.01},
        "layers": layers, "left_out": {layer: {"reason": "test"} for layer in (left_out or ())},
        "geometry": {}, "width_bias_um": {layer: (width_bias or {}).get(layer, 0.0) for layer in layers},
    }))
    return folder


def edit_stack_json(folder, change):
    """Apply CHANGE to the parsed stack.json of FOLDER and write it back."""
    info = json.loads((folder / "stack.json").read_text())
    change(info)
    (folder / "stack.json").write_text(json.dumps(info))
    return folder


def config(tmp_path=None, records=None):
    loaded = load_config(ROOT / "suvira.toml")
    left_out = {layer: dict(by_gate) for layer, by_gate in loaded.left_out.items()}
    for layer, record in (records or {}).items():
        left_out.setdefault(layer, {})["fit"] = record
    return replace(loaded, left_out=left_out)


def polynomial(q0, terms):
    """Q0 (1 + sum of coefficient times the product of the named parameters)."""
    def value(point):
        values = {"w": point.dw, "tm": point.dtm, "tox": point.dtox}
        return q0 * (1.0 + sum(c * np.prod([values[name] for name in term.split("_")]) for term, c in terms.items()))
    return value


LINEAR = {"w": 0.31, "tm": -0.22, "tox": -0.47}
QUADRATIC = {**LINEAR, "w_w": 0.05, "w_tm": -0.12, "w_tox": 0.07, "tm_tm": 0.02, "tm_tox": -0.03, "tox_tox": 0.11}


def single(layer="met1", r=resistance, cg=None):
    return (layer, "single", {"R": lambda point: 1.2376 * r(point), "Cg": cg or polynomial(40.0, QUADRATIC)})


def fit_folder(tmp_path, structures, orders=(1, 2), records=None, **options):
    stack = write_stack(tmp_path / "stack", structures, **options)
    return run_fit(config(records=records), stack, tmp_path / "fit", orders, "suvira fit (test)", "test")


def entry(context, structure, quantity):
    return next(item for item in context["model"]["models"]
                if item["structure"] == structure and item["quantity"] == quantity)


# Hand values

def test_hand_value_of_dR_w_and_dR_tm(tmp_path):
    context = fit_folder(tmp_path, {"met1_single_w1": single()})
    for order in ("1", "2"):
        terms = entry(context, "met1_single_w1", "R")["coefficients"][order]
        print(f"order {order}: dR_w {terms['dR_w']:.5f}, dR_tm {terms['dR_tm']:.5f}, dR_tox {terms['dR_tox']:.2e}")
        assert terms["dR_w"] == pytest.approx(-1.0706, rel=1e-3)
        assert terms["dR_tm"] == pytest.approx(-1.0706, rel=1e-3)
        assert terms["dR_tox"] == 0.0


def _tox_terms(model):
    return {(order, term): value for order, terms in model["coefficients"].items()
            for term, value in terms.items() if "tox" in term.split("_")}


def test_R_is_fitted_without_dtox_terms(tmp_path):
    # Give R a dtox slope that the fit must not pick up, and Cg every term
    structures = {"met1_single_w1": single(r=lambda point: resistance(point) * (1.0 + 0.3 * point.dtox))}
    context = fit_folder(tmp_path, structures)
    written = json.loads((tmp_path / "fit" / "model.json").read_text())
    r = next(item for item in written["models"] if item["quantity"] == "R")
    cg = next(item for item in written["models"] if item["quantity"] == "Cg")
    print(f"R dtox terms {_tox_terms(r)}")
    assert set(_tox_terms(r)) == {("1", "dR_tox"), ("2", "dR_tox"), ("2", "dR_w_tox"), ("2", "dR_tm_tox"),
                                  ("2", "dR_tox_tox")}
    assert all(value == 0.0 for value in _tox_terms(r).values())
    assert r["coefficients"]["1"]["dR_w"] == pytest.approx(-1.0706, rel=1e-3)
    for term, value in QUADRATIC.items():
        assert cg["coefficients"]["2"][f"dCg_{term}"] == pytest.approx(value, abs=1e-9)
    assert entry(context, "met1_single_w1", "R") == r


def test_terms_of_a_held_parameter_are_zero_even_alone():
    points = np.array([[value] for value in (-0.2, 0.0, 0.2)])
    found = fit_terms(points, np.array([0.1, 0.0, -0.1]), 2, ("tox",), ("tox",))
    print(found)
    assert found == {"tox": 0.0, "tox_tox": 0.0}


def test_order_2_holds_the_box_corner_where_order_1_misses(tmp_path):
    context = fit_folder(tmp_path, {"met1_single_w1": single()})
    model = entry(context, "met1_single_w1", "R")
    corner = {"w": 0.2, "tm": 0.2, "tox": 0.0}
    direct = 1.2376 / (1.2 * 1.2)
    first = (evaluate(model, 1, corner) - direct) / direct * 100.0
    second = (evaluate(model, 2, corner) - direct) / direct * 100.0
    print(f"R at (+20 %, +20 %, 0): order 1 {first:+.2f} %, order 2 {second:+.2f} %")
    assert first == pytest.approx(-17.7, abs=0.05)
    assert abs(second) < 0.9


@pytest.mark.parametrize("bias, a", [(0.0, 1.0), (-0.039, 0.14 / 0.101)])
def test_corner_table_gives_a_and_the_signed_error(tmp_path, bias, a):
    structures = {"met1_single_w1": single(r=lambda point: resistance(point, a))}
    context = fit_folder(tmp_path, structures, width_bias={"met1": bias})
    row = context["corners"][0]
    model = entry(context, "met1_single_w1", "R")
    direct = 1.2376 / ((1.0 + a * 0.2) * 1.2)
    hand = [(evaluate(model, order, {"w": 0.2, "tm": 0.2, "tox": 0.0}) / direct - 1.0) * 100.0 for order in (1, 2)]
    print(f"a = {row['a']:.4f}: order 1 {row['order1_pct']:+.3f} %, order 2 {row['order2_pct']:+.3f} %")
    assert row["corner"] == (0.2, 0.2, 0.0)
    assert row["a"] == pytest.approx(a, rel=1e-12)
    assert [row["order1_pct"], row["order2_pct"]] == pytest.approx(hand, rel=1e-12)

    # Order 1 is low at the corner, more so the larger a is
    assert row["order1_pct"] < (-27.0 if a > 1.0 else -17.6)
    if a == 1.0:
        assert row["order1_pct"] == pytest.approx(-17.7, abs=0.05) and abs(row["order2_pct"]) < 0.9
    assert "## R at the box corner" in (tmp_path / "fit" / "summary.md").read_text()


def test_corner_table_without_a_width_bias_fails(tmp_path):
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()})
    edit_stack_json(stack, lambda info: info["width_bias_um"].pop("met1"))
    with pytest.raises(SuviraError, match="no width bias in stack.json"):
        run_fit(config(), stack, tmp_path / "fit", (1, 2), "suvira fit (test)", "test")
    assert not (tmp_path / "fit").exists()


@pytest.mark.parametrize("order, terms", [(1, LINEAR), (2, QUADRATIC)])
def test_known_coefficients_are_recovered(tmp_path, order, terms):
    context = fit_folder(tmp_path, {"met2_single_w1": single("met2", cg=polynomial(40.0, terms))}, orders=(order,))
    found = entry(context, "met2_single_w1", "Cg")["coefficients"][str(order)]
    print(f"order {order}: {found}")
    assert set(found) == {f"dCg_{term}" for term in QUADRATIC if order == 2 or "_" not in term}
    for term, value in found.items():
        assert value == pytest.approx(terms.get(term[len("dCg_"):], 0.0), abs=1e-9)


def test_term_names():
    assert [term_name(name) for name in ("w", "tm", "w^2", "w tm", "tm tox", "tox^2")] == \
        ["w", "tm", "w_w", "w_tm", "tm_tox", "tox_tox"]


def test_evaluate_against_a_hand_value():
    model = {"structure": "s", "quantity": "Cp", "q0": 50.0,
             "coefficients": {"2": {"dCp_w": 0.5, "dCp_w_tm": -2.0, "dCp_tox_tox": 3.0}}}
    point = {"w": 0.1, "tm": -0.2, "tox": 0.05}
    # 50 (1 + 0.05 + 0.04 + 0.0075)
    assert evaluate(model, 2, point) == pytest.approx(50.0 * 1.0975, rel=1e-12)


# The held-out deviation and its picker

def _deviation(pct, structure="a", index=0, quantity="Cg"):
    return Deviation(2, "met1", quantity, structure, "held_out", index, (0.0, 0.0, 0.0), 1.0 + pct / 100.0, 1.0)


def test_worst_picks_the_greatest_in_either_order():
    low, high = _deviation(3.0, "met1_single_w1", 4, "R"), _deviation(4.0, "met1_pair_w1_s1", 7, "Cp")
    for order in ([low, high], [high, low]):
        found = worst(order)
        print(f"{[item.structure for item in order]} -> {found.structure} {found.quantity} {found.index}")
        assert (found.structure, found.quantity, found.index) == ("met1_pair_w1_s1", "Cp", 7)


def test_worst_of_nothing_fails():
    with pytest.raises(SuviraError, match="nothing to pick the greatest of"):
        worst([])


def _off_at(q0, held_index, pct):
    """Q0 at every point except one held-out point, where the model Q0 is PCT above the direct value."""
    def value(point):
        if point.set == "held_out" and point.index == held_index:
            return q0 / (1.0 + pct / 100.0)
        return q0
    return value


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_judge_names_the_structure_and_point_in_either_order(tmp_path, first, second):
    structures = {
        "met1_single_w1": ("met1", "single", {"R": _off_at(1.0, 2, first), "Cg": _off_at(40.0, 5, 0.5)}),
        "met1_pair_w1_s1": ("met1", "pair", {"Cg": _off_at(20.0, 3, 0.2), "Cp": _off_at(50.0, 9, second)}),
    }
    context = fit_folder(tmp_path, structures)
    found = context["result"].figure[2]
    expected = ("met1_single_w1", "R", 2) if first > second else ("met1_pair_w1_s1", "Cp", 9)
    print(f"R {first} %, Cp {second} %: worst {found.structure} {found.quantity} held_out {found.index} "
          f"{found.pct:.3f} %")
    assert (found.structure, found.quantity, found.index) == expected
    assert found.pct == pytest.approx(max(first, second), rel=1e-9)
    by_group = context["result"].worst
    assert by_group[(2, "met1", "Cg")].structure == "met1_single_w1"


@pytest.mark.parametrize("pct, misses", [(5.01, True), (4.99, False)])
def test_bound_just_past_and_under(tmp_path, capsys, pct, misses):
    context = fit_folder(tmp_path, {"met2_single_w1": ("met2", "single", {"R": _off_at(1.0, 6, pct),
                                                                          "Cg": _off_at(40.0, 6, 1.0)})})
    result = context["result"]
    print(f"deviation {result.figure[2].pct:.4f} %: unlisted {result.unlisted}")
    assert result.figure[2].pct == pytest.approx(pct, rel=1e-9)
    assert (result.unlisted == ("met2",)) is misses
    lines = (tmp_path / "fit" / "figures.txt").read_text().splitlines()
    assert f"heldout_order2_error_pct = {result.figure[2].pct!r}" in lines


def _figures(lines):
    """{name: value} of the 'name = value' lines."""
    found = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def test_figure_just_past_the_bound_prints_above_it(tmp_path, capsys):
    from suvira.fit.report import figure_lines
    from suvira.fit.run import print_result

    context = fit_folder(tmp_path, {"met2_single_w1": ("met2", "single", {"R": _off_at(1.0, 6, 5.0004),
                                                                          "Cg": _off_at(40.0, 6, 1.0)})})
    result = context["result"]
    written = _figures((tmp_path / "fit" / "figures.txt").read_text().splitlines())
    print_result(context)
    printed = _figures(line for line in capsys.readouterr().out.splitlines() if line.startswith("heldout_order"))
    print(f"judged {result.figure[2].pct!r}, figures.txt {written}, printed {printed}")
    assert result.unlisted == ("met2",)
    for found in (written, printed):
        assert found["heldout_order2_error_pct"] == result.figure[2].pct > 5.0

    # Print a bare 5.0004 % deviation
    deviation = _deviation(5.0004)
    lines = figure_lines(replace(result, figure={2: deviation}, drift=(), stale=(), unmeasured=()), (2,))
    print(lines)
    assert lines == [f"heldout_order2_error_pct = {deviation.pct!r}", "left_out_stale_layers = 0"]
    assert _figures(lines[:1])["heldout_order2_error_pct"] == deviation.pct > 5.0


def test_left_out_layers_are_out_of_the_figure(tmp_path):
    structures = {"met1_single_w1": ("met1", "single", {"R": _off_at(1.0, 1, 2.0), "Cg": _off_at(40.0, 1, 1.0)}),
                  "met3_single_w1": ("met3", "single", {"R": _off_at(1.0, 1, 9.0), "Cg": _off_at(40.0, 1, 1.0)})}
    context = fit_folder(tmp_path, structures, left_out=["met3"])
    result = context["result"]
    print(f"figure {result.figure[2].pct:.2f} % on {result.figure[2].layer}; met3 "
          f"{result.layer_worst[(2, 'met3')].pct:.2f} %")
    assert result.figure[2].layer == "met1"
    assert result.unlisted == ()
    assert entry(context, "met3_single_w1", "R")["state"] == "left out"
    assert entry(context, "met3_single_w1", "R")["left_out_by"] == ["stack"]
    report = (tmp_path / "fit" / "report.md").read_text()
    assert "left-out layers (not for use)" in report


@pytest.mark.parametrize("recorded, measured, stale", [
    (6.0, 6.0, False),       # a true record
    (6.0, 6.04, False),      # within 0.05 points
    (6.0, 6.06, True),       # drifted past 0.05 points
    (5.0, 4.99, True),       # now passes
    (5.0, 5.01, False),      # still misses
])
def test_fit_records_are_judged_both_ways(tmp_path, recorded, measured, stale):
    structures = {"met1_single_w1": ("met1", "single", {"R": _off_at(1.0, 1, 1.0), "Cg": _off_at(40.0, 1, 1.0)}),
                  "met2_single_w1": ("met2", "single", {"R": _off_at(1.0, 1, measured),
                                                        "Cg": _off_at(40.0, 1, 1.0)})}
    context = fit_folder(tmp_path, structures, records={"met2": {"heldout_order2_pct": recorded, "reason": "test"}})
    result = context["result"]
    print(f"recorded {recorded}, measured {measured}: stale {result.stale}, drift {result.drift}")
    assert (result.stale_layers == ("met2",)) is stale
    assert result.figure[2].layer == "met1"
    assert entry(context, "met2_single_w1", "R")["left_out_by"] == ["fit"]
    lines = (tmp_path / "fit" / "figures.txt").read_text().splitlines()
    assert f"left_out_stale_layers = {1 if stale else 0}" in lines


def test_record_of_a_layer_the_stack_did_not_solve_is_stale(tmp_path, capsys):
    from suvira.fit.run import print_result

    record = {"heldout_order2_pct": 6.0, "reason": "order-2 Cp misses at the widest pair"}
    context = fit_folder(tmp_path, {"met1_single_w1": single()}, records={"met3": record})
    result = context["result"]
    print_result(context)
    printed = capsys.readouterr().out
    print(f"unmeasured {result.unmeasured}, stale layers {result.stale_layers}")
    assert result.unmeasured == ("met3",)
    assert result.stale_layers == ("met3",)
    assert "left_out_stale_layers = 1" in (tmp_path / "fit" / "figures.txt").read_text().splitlines()
    assert "left_out_stale_layers = 1" in printed.splitlines()
    message = "met3 has a fit left_out record but the stack did not solve it"
    assert f"fit: {message}" in printed and record["reason"] in printed
    report = (tmp_path / "fit" / "report.md").read_text()
    assert message in report and "Every fit record matches the run" not in report


def test_every_layer_left_out_fails(tmp_path):
    with pytest.raises(SuviraError, match="every layer is left out"):
        fit_folder(tmp_path, {"met3_single_w1": single("met3")}, left_out=["met3"])
    assert not (tmp_path / "fit").exists()


# The paper's cases

def test_paper_cases(tmp_path):
    context = fit_folder(tmp_path, {"met1_single_w1": single(), "met1_bus": ("met1", "bus", {
        "C": polynomial(100.0, LINEAR)})})
    tangent = context["tangent"]
    print(f"tangent: {tangent}")
    assert len(tangent) == 1
    assert tangent[0]["tangent_pct"] == pytest.approx(4.0, abs=1e-9)
    model = entry(context, "met1_single_w1", "R")
    expected = abs(evaluate(model, 1, {"w": 0.0, "tm": -0.2, "tox": 0.0}) - 1.2376 / 0.8) / (1.2376 / 0.8) * 100
    assert tangent[0]["order1_pct"] == pytest.approx(expected, rel=1e-9)

    # At -10 % in all three: R0 is 1/0.81 - 1 = 23.5 % off the direct R, so 0th order is 19.0 %
    table = {(row["structure"], row["quantity"]): row for row in context["table"]}
    r = table[("met1_single_w1", "R")]
    print(f"-10 % case of R: {r}")
    assert r["order0_pct"] == pytest.approx(19.0, abs=1e-9)
    bus = table[("met1_bus", "C")]
    assert bus["order1_pct"] == pytest.approx(0.0, abs=1e-9)
    assert bus["order0_pct"] == pytest.approx(abs(1.0 - (1.0 - 0.031 + 0.022 + 0.047)) / 1.038 * 100.0, rel=1e-9)
    report = (tmp_path / "fit" / "report.md").read_text()
    assert "3.93" in report and "6.14" in report and "30 GHz" in report


def _worst_held_out_pct(model, samples, order):
    """The worst |model - direct| / direct over the held-out rows, from model.json and samples.csv alone."""
    worst_pct = 0.0
    for entry in model["models"]:
        for row in samples:
            if row["structure"] != entry["structure"] or row["set"] != "held_out":
                continue
            values = {"w": float(row["dw"]), "tm": float(row["dtm"]), "tox": float(row["dtox"])}
            total = 0.0
            for term, coefficient in entry["coefficients"][str(order)].items():
                total += coefficient * np.prod([values[name] for name in term.split("_")[1:]])
            direct = float(row[COLUMN[entry["quantity"]]])
            worst_pct = max(worst_pct, abs(entry["q0"] * (1.0 + total) - direct) / direct * 100.0)
    return worst_pct


def test_report_holds_no_figure_line_but_the_figures(tmp_path, capsys):
    from suvira.fit.run import print_result

    context = fit_folder(tmp_path, {"met1_single_w1": single()})
    model = json.loads((tmp_path / "fit" / "model.json").read_text())
    with open(tmp_path / "stack" / "samples.csv", newline="") as handle:
        samples = list(csv.DictReader(handle))
    expected = {order: _worst_held_out_pct(model, samples, order) for order in (1, 2)}

    print_result(context)
    printed = capsys.readouterr().out.splitlines()
    figure = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.]")
    found = [line for line in printed if figure.match(line)]
    print(f"expected {expected}, printed {found}")
    assert expected[1] > 2 * expected[2] > 0.0
    assert [line.partition(" = ")[0] for line in found] == \
        ["heldout_order1_error_pct", "heldout_order2_error_pct", "left_out_stale_layers"]
    values = _figures(found)
    for order in (1, 2):
        assert values[f"heldout_order{order}_error_pct"] == pytest.approx(expected[order], rel=1e-12)
    assert values["left_out_stale_layers"] == 0


# Bad input: each is an error, and nothing is written

def _bad(tmp_path, message, stack=None, orders=(1, 2)):
    with pytest.raises(SuviraError, match=message) as caught:
        run_fit(config(), stack or tmp_path / "stack", tmp_path / "fit", orders, "suvira fit (test)", "test")
    print(f"error: {caught.value}")
    assert not (tmp_path / "fit").exists()
    assert not (tmp_path / "fit.partial").exists()


def test_missing_stack_folder_names_its_command(tmp_path):
    _bad(tmp_path, "no stack folder .*suvira stack")


def test_missing_samples_names_its_command(tmp_path):
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()})
    (stack / "samples.csv").unlink()
    _bad(tmp_path, "samples.csv is missing; suvira stack makes it", stack)


def test_missing_stack_json_names_its_command(tmp_path):
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()})
    (stack / "stack.json").unlink()
    _bad(tmp_path, "stack.json is missing; suvira stack makes it", stack)


def test_garbled_stack_json_fails(tmp_path):
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()})
    (stack / "stack.json").write_text("{\"command\": ")
    _bad(tmp_path, "stack.json can't be read", stack)


@pytest.mark.parametrize("old, new, message", [
    (",1.2376,", ",1.2x376,", "r_ohm_per_um is not a number"),
    (",1.2376,", ",,", "r_ohm_per_um is not a number: ''"),
    (",1.2376,", ",-1.2376,", "r_ohm_per_um must be a positive number"),
    (",1.2376,", ",1.2376,7,", "fields where the header has"),
    (",single,", ",ring,", "unknown kind 'ring'"),
])
def test_garbled_row_fails(tmp_path, old, new, message):
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()})
    lines = (stack / "samples.csv").read_text().splitlines(keepends=True)
    assert old in lines[1]
    lines[1] = lines[1].replace(old, new, 1)
    (stack / "samples.csv").write_text("".join(lines))
    _bad(tmp_path, message, stack)


def test_structure_without_a_nominal_point_fails(tmp_path):
    vary = parse_vary(VARY)
    points = fit_set(vary) + held_out_set(vary, 12, 11, 0.01) + paper_set()
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()}, points=points)
    _bad(tmp_path, "met1_single_w1 has no nominal point", stack)


def test_fewer_fit_points_than_terms_fail(tmp_path):
    vary = parse_vary(VARY)
    points = [nominal()] + fit_set(vary)[:8] + held_out_set(vary, 12, 11, 0.01) + paper_set()
    pair = ("met1", "pair", {"Cg": polynomial(20.0, LINEAR), "Cp": polynomial(50.0, LINEAR)})
    stack = write_stack(tmp_path / "stack", {"met1_pair_w1_s1": pair}, points=points)
    _bad(tmp_path, "met1_pair_w1_s1 Cg: order 2 has 9 terms but only 8 fit points", stack)


def test_points_that_cannot_separate_the_terms_fail():
    points = np.array([[value, 0.0, 0.0] for value in (-0.2, 0.0, 0.2)] * 4)
    with pytest.raises(SuviraError, match="can't separate"):
        fit_terms(points, np.zeros(len(points)), 1, ("w", "tm", "tox"))


def test_point_outside_the_box_fails(tmp_path):
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()})
    text = (stack / "stack.json").read_text().replace('"high": 0.2', '"high": 0.1')
    (stack / "stack.json").write_text(text)
    _bad(tmp_path, "outside the box", stack)


@pytest.mark.parametrize("corner, sign", [(-1, 1.0), (0, -1.0)])
@pytest.mark.parametrize("past, accepted", [(0.9, True), (1.1, False)])
def test_box_tolerance_just_inside_and_just_past(tmp_path, corner, sign, past, accepted):
    vary = parse_vary(VARY)
    fit_points = fit_set(vary)
    # Corner -1 is (+20 %, +20 %, +20 %) and corner 0 is (-20 %, -20 %, -20 %)
    moved = fit_points[corner]
    dw = moved.dw + sign * past * BOX_TOLERANCE
    fit_points[corner] = replace(moved, dw=dw)
    points = [nominal()] + fit_points + held_out_set(vary, 12, 11, 0.01) + paper_set()
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()}, points=points)
    print(f"fit point {moved.index} at dw {dw!r}, {past} tolerances past the box")
    if accepted:
        run_fit(config(), stack, tmp_path / "fit", (1, 2), "suvira fit (test)", "test")
        assert (tmp_path / "fit" / "model.json").exists()
    else:
        _bad(tmp_path, rf"point fit {moved.index} has dw {re.escape(repr(dw))}, outside the box", stack)


def test_stack_without_the_paper_set_fails(tmp_path):
    vary = parse_vary(VARY)
    points = [nominal()] + fit_set(vary) + held_out_set(vary, 12, 11, 0.01)
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()}, points=points)
    _bad(tmp_path, r"paper points \[\] in samples.csv", stack)


def test_paper_point_in_the_wrong_place_fails(tmp_path):
    vary = parse_vary(VARY)
    moved = [paper_set()[0], replace(paper_set()[1], dw=-0.2)]
    points = [nominal()] + fit_set(vary) + held_out_set(vary, 12, 11, 0.01) + moved
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()}, points=points)
    _bad(tmp_path, "paper point 1 is at", stack)


def test_held_out_plan_that_is_not_a_table_fails(tmp_path):
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()})
    info = json.loads((stack / "stack.json").read_text())
    info["held_out"] = 11
    (stack / "stack.json").write_text(json.dumps(info))
    _bad(tmp_path, "layers, left_out and held_out must be tables", stack)


@pytest.mark.parametrize("planned, rows, passes", [(11, 11, True), (12, 11, False), (10, 11, False)])
def test_held_out_rows_must_match_the_plan(tmp_path, planned, rows, passes):
    vary = parse_vary(VARY)
    held = held_out_set(vary, 12, 11, 0.01)
    short = [nominal()] + fit_set(vary) + held[:rows] + paper_set()
    structures = {"met1_single_w1": single(), "met1_pair_w1_s1": ("met1", "pair", {
        "Cg": polynomial(20.0, LINEAR), "Cp": polynomial(50.0, LINEAR)})}
    stack = write_stack(tmp_path / "stack", structures, points=short)
    edit_stack_json(stack, lambda info: info["held_out"].update(points=planned))
    print(f"plan {planned}, rows {rows}")
    if passes:
        context = run_fit(config(), stack, tmp_path / "fit", (1, 2), "suvira fit (test)", "test")
        assert len(context["result"].worst) == 2 * 3
    else:
        _bad(tmp_path, rf"met1_single_w1 has {rows} held-out rows in samples.csv, but .*stack.json plans {planned}",
             stack)


def test_one_structure_short_of_held_out_rows_is_named(tmp_path):
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single(), "met2_single_w1": single("met2")})
    lines = (stack / "samples.csv").read_text().splitlines(keepends=True)
    dropped = next(index for index, line in enumerate(lines) if line.startswith("met2_single_w1,")
                   and ",held_out,5," in line)
    del lines[dropped]
    (stack / "samples.csv").write_text("".join(lines))
    _bad(tmp_path, "met2_single_w1 has 11 held-out rows in samples.csv, but .* plans 12", stack)


@pytest.mark.parametrize("value", ["12", 12.0, 0, True, None])
def test_garbled_held_out_plan_fails(tmp_path, value):
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()})
    edit_stack_json(stack, lambda info: info["held_out"].update(points=value))
    _bad(tmp_path, "held_out points must be a whole number above 0", stack)


@pytest.mark.parametrize("state", ["kept", "left out"])
def test_listed_layer_without_samples_fails(tmp_path, state):
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()})
    edit_stack_json(stack, lambda info: info["layers"].update(met4=state))
    _bad(tmp_path, "lists layer met4, but samples.csv holds no sample of it", stack)


@pytest.mark.parametrize("text, message", [
    ("3", "'3' is not fitted"), ("", "--order is empty"), ("1,1", "names 1 twice"), ("1,x", "'x' is not fitted"),
])
def test_bad_orders_fail(text, message):
    with pytest.raises(SuviraError, match=message):
        parse_orders(text)


@pytest.mark.parametrize("text, orders", [("1,2", (1, 2)), ("2", (2,)), (" 2 , 1 ", (1, 2))])
def test_orders(text, orders):
    assert parse_orders(text) == orders


@pytest.mark.parametrize("argument", ["--order=3", "--order="])
def test_bad_order_option_writes_nothing(tmp_path, capsys, argument):
    from suvira.cli import main

    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()})
    status = main(["fit", str(stack), argument, "--out", str(tmp_path / "fit"),
                   "--config", str(ROOT / "suvira.toml")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "--order" in error
    assert not (tmp_path / "fit").exists()


def test_missing_fit_bound_is_named(tmp_path):
    text = (ROOT / "suvira.toml").read_text()
    path = tmp_path / "suvira.toml"
    path.write_text(text.replace("heldout_order2_max_pct = 5.0\n", ""))
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()})
    with pytest.raises(SuviraError, match="heldout_order2_max_pct"):
        run_fit(load_config(path), stack, tmp_path / "fit", (1, 2), "suvira fit (test)", "test")
    assert not (tmp_path / "fit").exists()


def test_fit_bound_equals_the_row():
    import tomllib

    # Read the rows of the sign-off configuration and of the file it includes
    bench = tomllib.loads((ROOT / "signoff" / "suvira.toml").read_text())
    rows = list(bench.get("spec", []))
    if "include" in bench:
        rows += tomllib.loads((ROOT / bench["include"]).read_text()).get("spec", [])
    row = next(row for row in rows if row["name"] == "fit_heldout_order2")
    bound = load_config(ROOT / "suvira.toml").raw["fit"]["heldout_order2_max_pct"]
    print(f"row max {row['max']}, [fit] heldout_order2_max_pct {bound}")
    assert row["figure"] == "fit.heldout_order2_error_pct"
    assert float(row["max"]) == bound == 5.0


# A real stack run

REAL = CASES / "fit" / "stack"


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    out = tmp_path_factory.mktemp("real")
    return run_fit(config(), REAL, out / "fit", (1, 2), "suvira fit (test)", "test")


def test_every_single_wire_meets_its_own_slopes(real):
    info = json.loads((REAL / "stack.json").read_text())
    fit_points = [point for point in fit_set(parse_vary(VARY))]
    design = np.array([point.values for point in fit_points])
    singles = [item for item in real["model"]["models"] if item["quantity"] == "R"]
    assert len(singles) == 12
    for model in singles:
        bias = info["width_bias_um"][model["layer"]]
        a = model["width_um"] / (model["width_um"] + bias)
        ratios = np.array([resistance(point, a) - 1.0 for point in fit_points])
        slopes = np.linalg.lstsq(design, ratios, rcond=None)[0]
        terms = model["coefficients"]["1"]
        print(f"{model['structure']}: a {a:.4f}, dR_w {terms['dR_w']:.5f} against {slopes[0]:.5f}, "
              f"dR_tm {terms['dR_tm']:.5f} against {slopes[1]:.5f}")
        assert terms["dR_w"] == pytest.approx(slopes[0], rel=1e-3)
        assert terms["dR_tm"] == pytest.approx(slopes[1], rel=1e-3)


def test_linear_terms_are_shared_by_both_orders(real):
    largest = 0.0
    for model in real["model"]["models"]:
        first, second = model["coefficients"]["1"], model["coefficients"]["2"]
        for term, value in first.items():
            largest = max(largest, abs(second[term] - value))
    print(f"largest difference of a linear term between orders: {largest:.2e}")
    assert largest < 1e-9


def test_real_R_has_no_dtox_terms_and_C_keeps_them(real):
    models = real["model"]["models"]
    resistances = [model for model in models if model["quantity"] == "R"]
    capacitances = [model for model in models if model["quantity"] != "R"]
    nonzero = sum(1 for model in capacitances for value in _tox_terms(model).values() if value != 0.0)
    print(f"{len(resistances)} R models with dtox terms held at 0; {nonzero} nonzero dtox terms of the capacitances")
    for model in resistances:
        assert len(_tox_terms(model)) == 1 + 4
        assert all(value == 0.0 for value in _tox_terms(model).values())
    for model in capacitances:
        assert len(_tox_terms(model)) == 1 + 4
    assert nonzero == 5 * len(capacitances)


def test_real_run_figures(real):
    result = real["result"]
    for order in (1, 2):
        figure = result.figure[order]
        print(f"order {order}: worst {figure.pct:.3f} % on {figure.layer} {figure.quantity} of {figure.structure}")
    assert result.figure[2].pct < result.figure[1].pct
    assert {row["structure"] for row in real["tangent"]} == {item["structure"] for item in real["model"]["models"]
                                                             if item["quantity"] == "R"}
    for row in real["tangent"]:
        assert row["tangent_pct"] == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_paper_worst_picks_per_order_in_either_order(swap):
    from suvira.fit.report import paper_worst

    rows = [{"structure": "met1_pair_w1_s1", "layer": "met1", "quantity": "Cp", "order0_pct": 9.0, "order1_pct": 1.0},
            {"structure": "met1_pair_w2_s1", "layer": "met1", "quantity": "Cp", "order0_pct": 8.0, "order1_pct": 2.0}]
    found = paper_worst(rows[::-1] if swap else rows, ["0", "1"])[("met1", "Cp")]
    print({order: row["structure"] for order, row in found.items()})
    assert found["0"]["structure"] == "met1_pair_w1_s1"
    assert found["1"]["structure"] == "met1_pair_w2_s1"


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_figure_is_the_worst_kept_layer_in_either_order(tmp_path, first, second):
    structures = {"li1_single_w1": ("li1", "single", {"R": _off_at(1.0, 4, first), "Cg": _off_at(40.0, 4, 0.1)}),
                  "met2_single_w1": ("met2", "single", {"R": _off_at(1.0, 8, second), "Cg": _off_at(40.0, 8, 0.1)})}
    result = fit_folder(tmp_path, structures)["result"]
    found = result.figure[2]
    print(f"li1 {first} %, met2 {second} %: worst on {found.layer} at held_out {found.index}")
    assert (found.layer, found.index) == (("li1", 4) if first > second else ("met2", 8))


# The report's imports

def test_report_does_not_import_the_fit():
    script = "import json, sys, suvira.fit.report; print(json.dumps(sorted(sys.modules)))"
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    loaded = json.loads(result.stdout)
    print(f"suvira modules after importing the report: {[name for name in loaded if name.startswith('suvira')]}")
    assert "suvira.fit.report" in loaded and "suvira.fit.run" not in loaded


# Keys and provenance

def _stack_with_digest(tmp_path, digest):
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()})
    if digest is not None:
        edit_stack_json(stack, lambda info: info.update(key={"digest": digest, "inputs": {}}))
    return stack


def test_matching_stack_digest_fits(tmp_path):
    stack = _stack_with_digest(tmp_path, "a1b2c3")
    run_fit(config(), stack, tmp_path / "fit", (1, 2), "suvira fit (test)", "test", stack_digest="a1b2c3")
    model = json.loads((tmp_path / "fit" / "model.json").read_text())
    assert "key" not in model


@pytest.mark.parametrize("digest, shown", [("d4e5f6", "d4e5f6"), (None, "none"), (17, "none")])
def test_other_stack_digest_is_refused(tmp_path, digest, shown):
    stack = _stack_with_digest(tmp_path, digest)
    with pytest.raises(FitInputError) as caught:
        run_fit(config(), stack, tmp_path / "fit", (1, 2), "suvira fit (test)", "test", stack_digest="a1b2c3")
    message = str(caught.value)
    print(f"error: {message}")
    assert f"stack digest {shown}" in message and "expected a1b2c3" in message
    assert "another command, configuration, kit, tools or code" in message
    assert not (tmp_path / "fit").exists() and not (tmp_path / "fit.partial").exists()


def test_stack_digest_is_not_checked_unless_asked(tmp_path):
    stack = _stack_with_digest(tmp_path, "d4e5f6")
    run_fit(config(), stack, tmp_path / "fit", (1, 2), "suvira fit (test)", "test")
    assert (tmp_path / "fit" / "model.json").exists()


def test_key_is_written_into_the_model(tmp_path):
    stack = _stack_with_digest(tmp_path, "a1b2c3")
    key = {"digest": "0f9e8d", "stack": "a1b2c3", "inputs": {"orders": [1, 2]}}
    context = run_fit(config(), stack, tmp_path / "fit", (1, 2), "suvira fit (test)", "test", key=key)
    model = json.loads((tmp_path / "fit" / "model.json").read_text())
    print(f"model key {model['key']}")
    assert model["key"] == key == context["model"]["key"]


@pytest.mark.parametrize("key", ["0f9e8d", ["0f9e8d"], {"digest": float("nan")}, {"digest": object()}])
def test_bad_key_is_refused(tmp_path, key):
    stack = _stack_with_digest(tmp_path, "a1b2c3")
    with pytest.raises(SuviraError, match="key must be a table that JSON can hold"):
        run_fit(config(), stack, tmp_path / "fit", (1, 2), "suvira fit (test)", "test", key=key)
    assert not (tmp_path / "fit").exists() and not (tmp_path / "fit.partial").exists()


@pytest.mark.parametrize("stack_commit, same", [("4c1d2e3f5a6b", False), ("9a8b7c6d5e4f", True)])
def test_report_names_both_commits(tmp_path, stack_commit, same):
    stack = write_stack(tmp_path / "stack", {"met1_single_w1": single()}, commit=stack_commit)
    run_fit(config(), stack, tmp_path / "fit", (1, 2), "suvira fit (test)", "9a8b7c6d5e4f")
    for name in ("report.md", "summary.md"):
        text = (tmp_path / "fit" / name).read_text()
        print(f"{name}: {text.splitlines()[2]}")
        assert "at commit 9a8b7c6d5e4f" in text and f"at commit {stack_commit}" in text
        assert ("The commits differ" in text) is not same
        assert ("The stack and this fit were made at the same commit, 9a8b7c6d5e4f." in text) is same
