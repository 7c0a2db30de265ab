"""Wire-load fit and wire corners."""

import itertools
import math
from types import SimpleNamespace

import pytest

from suvira.config import PARAMETERS
from suvira.wlm.fit import (
    CORNER_SIGMA,
    MIN_NETS,
    LayerValues,
    WireLoadError,
    at_temperature,
    fanout_table,
    group_values,
    layer_entries,
    layer_shares,
    layer_values,
    polynomial,
    vertices,
    wire_corners,
)

SIGMA = 0.04
BOX = {"w": (-0.2, 0.2), "tm": (-0.2, 0.2), "tox": (-0.2, 0.2)}
MET2_TC = (3.161e-3, -7.272e-7, 30.0)


def net(name, fanout, met1=0.0, met2=0.0, clock=False):
    lengths = {"met1": float(met1), "met2": float(met2)}
    return SimpleNamespace(name=name, fanout=fanout, clock=clock, lengths=lengths, length=sum(lengths.values()))


def nets_of(fanout, lengths, clock=False, prefix="n"):
    """Nets of one FANOUT, each routed on met1 alone with one of LENGTHS."""
    return [net(f"{prefix}{fanout}_{index}", fanout, met1=length, clock=clock) for index, length in enumerate(lengths)]


def entry(structure, layer, kind, width, quantity, q0, terms, state="kept", left_out_by=()):
    """A model entry shaped like those of fit/model.json, with the order-2 TERMS given as {suffix: value}."""
    prefix = f"d{quantity}"
    order2 = {f"{prefix}_{suffix}": value for suffix, value in terms.items()}
    order1 = {f"{prefix}_{name}": terms.get(name, 0.0) for name in PARAMETERS}
    return {"structure": structure, "layer": layer, "kind": kind, "width_um": width, "quantity": quantity,
            "q0": q0, "unit": "ohm/um" if quantity == "R" else "aF/um",
            "coefficients": {"1": order1, "2": order2}, "sigma": SIGMA, "state": state,
            "left_out_by": list(left_out_by)}


def layer_models(layer, r_q0, r_terms, c_q0, c_terms, width=0.14):
    """The minimum single's R and the bus C of LAYER, plus a wider single and pair that must be passed over."""
    return [
        entry(f"{layer}_single_w1", layer, "single", width, "R", r_q0, r_terms),
        entry(f"{layer}_single_w1", layer, "single", width, "Cg", 80.0, {"w": 0.3}),
        entry(f"{layer}_single_w2", layer, "single", 2 * width, "R", r_q0 / 2.5, {"w": -0.5}),
        entry(f"{layer}_pair_w1_s1", layer, "pair", width, "Cp", 110.0, {"w": 0.6}),
        entry(f"{layer}_bus", layer, "bus", width, "C", c_q0, c_terms),
    ]


def hand_model(met1_c_terms=None, met2_c_terms=None):
    """Two layers with simple order-2 polynomials, so every value has a closed form."""
    met1_c_terms = met1_c_terms or {"w": 0.3, "tm": 0.1, "tox": 0.2}
    met2_c_terms = met2_c_terms or {"w": 0.25, "tm": 0.12, "tox": 0.1, "w_tox": 0.5}
    models = layer_models("met1", 2.0, {"w": -1.0, "tm": -0.8, "w_w": 0.5}, 200.0, met1_c_terms)
    models += layer_models("met2", 1.0, {"w": -1.2, "tm": -1.0, "w_tm": 1.0}, 160.0, met2_c_terms)
    return {"box": {name: list(limits) for name, limits in BOX.items()}, "sigma": SIGMA, "models": models}


def hand_value(q0, terms, at):
    """q0 (1 + sum of each coefficient times its parameters), written out apart from the product code."""
    point = dict(zip(PARAMETERS, at))
    total = 0.0
    for suffix, value in terms.items():
        product = value
        for name in suffix.split("_"):
            product *= point[name]
        total += product
    return q0 * (1.0 + total)


def find(model, structure, quantity):
    return next(item for item in model["models"] if item["structure"] == structure and item["quantity"] == quantity)


# Fanout table

def test_medians_with_odd_and_even_counts():
    nets = nets_of(1, [10, 30, 20]) + nets_of(2, [12, 40, 18, 30]) + nets_of(3, [50, 35, 41, 60, 38])
    table = fanout_table(nets)
    print(f"fanout table: {[(row.fanout, row.length_um, row.nets) for row in table.rows]}")
    assert [row.fanout for row in table.rows] == [1, 2, 3]
    assert [row.nets for row in table.rows] == [3, 4, 5]

    # Check the odd counts take the middle and the even one the mean of the two middles
    assert table.rows[0].length_um == 20
    assert table.rows[1].length_um == pytest.approx(24.0)
    assert table.rows[2].length_um == 41
    assert table.skipped == ()
    assert table.clock_nets == 0


def test_a_fanout_needs_three_nets():
    assert MIN_NETS == 3
    nets = nets_of(1, [10, 11, 12]) + nets_of(2, [20, 22, 21]) + nets_of(4, [90, 95]) + nets_of(6, [70])
    table = fanout_table(nets)
    print(f"fanout table: rows {[row.fanout for row in table.rows]}, skipped {table.skipped}")
    assert [row.fanout for row in table.rows] == [1, 2]
    assert [row.nets for row in table.rows] == [3, 3]
    assert table.skipped == ((4, 2), (6, 1))


def test_clock_nets_stay_out_of_the_medians():
    signals = nets_of(1, [10, 12, 14]) + nets_of(2, [20, 24, 28])
    clocks = nets_of(2, [400, 500], clock=True, prefix="clk") + nets_of(5, [300, 310, 320], clock=True, prefix="clk")
    table = fanout_table(signals + clocks)
    print(f"fanout table: {[(row.fanout, row.length_um) for row in table.rows]}, clock nets {table.clock_nets}")
    assert [(row.fanout, row.length_um, row.nets) for row in table.rows] == [(1, 12, 3), (2, 24, 3)]
    assert table.clock_nets == 5

    # Check a clock fanout with enough nets neither enters the table nor counts as skipped
    assert table.skipped == ()


def test_least_squares_slope_and_intercept_by_hand():
    # Place the median lengths 10, 14 and 21 at fanouts 1, 2 and 3
    nets = nets_of(1, [9, 10, 11]) + nets_of(2, [13, 14, 15]) + nets_of(3, [20, 21, 22])
    table = fanout_table(nets)
    print(f"fanout table: slope {table.slope_um:.6g} um, intercept {table.intercept_um:.6g} um")

    # Mean fanout 2, mean length 15, slope (5 + 0 + 6) / 2, intercept 15 - 2 * 5.5
    assert table.slope_um == pytest.approx(5.5, rel=1e-12)
    assert table.intercept_um == pytest.approx(4.0, abs=1e-12)


def test_length_reads_the_table_then_follows_the_slope():
    table = fanout_table(nets_of(1, [9, 10, 11]) + nets_of(2, [13, 14, 15]) + nets_of(3, [20, 21, 22]))
    print(f"fanout table: lengths at 1..6 {[table.length(fanout) for fanout in range(1, 7)]}")
    assert table.length(1) == 10
    assert table.length(2) == 14
    assert table.length(3) == 21

    # Extend from the last row, not from the fitted line (which gives 20.5 at fanout 3)
    assert table.length(4) == pytest.approx(21 + 1 * 5.5)
    assert table.length(6) == pytest.approx(21 + 3 * 5.5)


def test_a_gap_in_the_table_fails():
    nets = nets_of(1, [9, 10, 11]) + nets_of(2, [13, 14, 15]) + nets_of(3, [18, 19]) + nets_of(4, [27, 28, 29])
    table = fanout_table(nets)
    print(f"fanout table: rows {[row.fanout for row in table.rows]}, skipped {table.skipped}")
    assert table.length(4) == 28
    with pytest.raises(WireLoadError, match="fanout 3"):
        table.length(3)


def test_a_fanout_below_the_first_row_fails():
    table = fanout_table(nets_of(2, [13, 14, 15]) + nets_of(3, [20, 21, 22]))
    print(f"fanout table: first row at fanout {table.rows[0].fanout}")
    with pytest.raises(WireLoadError):
        table.length(1)


def test_a_table_of_one_row_fails():
    nets = nets_of(1, [9, 10, 11]) + nets_of(2, [13, 14])
    print("fanout table: one row of three nets, one fanout of two")
    with pytest.raises(WireLoadError, match="two tabulated fanouts"):
        fanout_table(nets)


@pytest.mark.parametrize("first, slope", [(13, 1.0), (14, None), (15, None)], ids=["rising", "flat", "falling"])
def test_a_slope_that_is_not_positive_fails(first, slope):
    nets = nets_of(1, [first - 1, first, first + 1]) + nets_of(2, [13, 14, 15])
    print(f"fanout table: medians {first} and 14")
    if slope:
        assert fanout_table(nets).slope_um == pytest.approx(slope)
    else:
        with pytest.raises(WireLoadError, match="slope"):
            fanout_table(nets)


@pytest.mark.parametrize("nets", [[], nets_of(1, [9, 10, 11], clock=True) + nets_of(2, [13, 14, 15], clock=True)],
                         ids=["no nets", "clock nets only"])
def test_no_signal_nets_fails(nets):
    print(f"fanout table: {len(nets)} nets, none a signal")
    with pytest.raises(WireLoadError):
        fanout_table(nets)


# Layer shares

def test_layer_shares_of_the_signal_nets():
    nets = [net("a", 1, met1=30, met2=10), net("b", 2, met2=40), net("c", 3, met1=25),
            net("clk", 8, met1=500, met2=100, clock=True)]

    # Leave met1 out of a net's lengths altogether
    del nets[1].lengths["met1"]
    shares = layer_shares(nets)
    print(f"layer shares: {shares}")
    assert shares == pytest.approx({"met1": 55 / 105, "met2": 50 / 105})
    assert sum(shares.values()) == pytest.approx(1.0)


@pytest.mark.parametrize("nets", [[], [net("a", 1), net("b", 2)], [net("clk", 4, met1=300, met2=50, clock=True)]],
                         ids=["no nets", "zero lengths", "clock nets only"])
def test_no_routed_length_fails(nets):
    print(f"layer shares: {len(nets)} nets")
    with pytest.raises(WireLoadError, match="no routed length"):
        layer_shares(nets)


# Per-um values from the models

def test_order_two_value_by_hand():
    item = entry("met1_single_w1", "met1", "single", 0.14, "R", 2.0,
                 {"w": -1.0, "tm": -0.5, "tox": 0.0, "w_w": 0.5, "w_tm": 0.25, "tm_tox": 2.0})

    # Put different order-1 terms in, which must not be read
    item["coefficients"]["1"] = {"dR_w": 5.0, "dR_tm": 5.0, "dR_tox": 5.0}

    # Sum -0.1 + 0.1 + 0 + 0.005 - 0.005 - 0.02 at (0.1, -0.2, 0.05)
    value = polynomial(item, (0.1, -0.2, 0.05))
    print(f"polynomial: {value:.9g} ohm/um")
    assert value == pytest.approx(2.0 * (1.0 - 0.02), rel=1e-12)
    assert polynomial(item, (0.0, 0.0, 0.0)) == 2.0


@pytest.mark.parametrize("reverse", [False, True], ids=["narrow first", "narrow last"])
def test_the_minimum_width_single_gives_r(reverse):
    model = hand_model()
    if reverse:
        model["models"].reverse()
    at = (0.1, -0.1, 0.05)
    values = layer_values(model, at)
    print(f"layer values: {values}")
    assert values["met1"].r_ohm_per_um == pytest.approx(hand_value(2.0, {"w": -1.0, "tm": -0.8, "w_w": 0.5}, at))
    assert values["met2"].r_ohm_per_um == pytest.approx(hand_value(1.0, {"w": -1.2, "tm": -1.0, "w_tm": 1.0}, at))
    assert values["met1"].c_af_per_um == pytest.approx(hand_value(200.0, {"w": 0.3, "tm": 0.1, "tox": 0.2}, at))
    single, bus = layer_entries(model, "met2")
    assert (single["structure"], single["width_um"], bus["structure"]) == ("met2_single_w1", 0.14, "met2_bus")


@pytest.mark.parametrize("kind, quantity", [("bus", "C"), ("single", "R")])
def test_a_missing_model_fails(kind, quantity):
    model = hand_model()
    model["models"] = [item for item in model["models"]
                       if (item["layer"], item["kind"], item["quantity"]) != ("met2", kind, quantity)]
    print(f"layer values: met2 without its {kind} {quantity} models")
    with pytest.raises(WireLoadError, match="met2"):
        layer_values(model, (0.0, 0.0, 0.0))


def test_two_buses_of_a_layer_fail():
    model = hand_model()
    model["models"].append(dict(find(model, "met1_bus", "C"), structure="met1_bus_again"))
    print("layer values: met1 with two bus C models")
    with pytest.raises(WireLoadError, match="2 bus C models of met1"):
        layer_values(model, (0.0, 0.0, 0.0))


@pytest.mark.parametrize("structure, quantity", [("met1_single_w1", "R"), ("met1_bus", "C")])
def test_a_left_out_model_fails_naming_the_gate(structure, quantity):
    model = hand_model()
    item = find(model, structure, quantity)
    item.update(state="left out", left_out_by=["stack", "fit"])
    print(f"layer values: {structure} {quantity} left out by {item['left_out_by']}")
    with pytest.raises(WireLoadError, match="met1 is left out .*by stack, fit"):
        layer_values(model, (0.0, 0.0, 0.0))

    item["left_out_by"] = []
    with pytest.raises(WireLoadError, match="no gate recorded"):
        layer_values(model, (0.0, 0.0, 0.0))


def test_a_left_out_wider_single_is_passed_over():
    model = hand_model()
    find(model, "met1_single_w2", "R").update(state="left out", left_out_by=["fit"])
    values = layer_values(model, (0.0, 0.0, 0.0))
    print(f"layer values: met1 R {values['met1'].r_ohm_per_um} ohm/um")
    assert values["met1"].r_ohm_per_um == 2.0


@pytest.mark.parametrize("term, value", [
    ("dR", 0.1),
    ("dR_", 0.1),
    ("dR_x", 0.1),
    ("dR_w_l", 0.1),
    ("dR_w", "0.1"),
    ("dR_w", None),
    ("dR_w", True),
    ("dR_w", math.nan),
    ("dR_w", math.inf),
])
def test_a_garbled_term_fails(term, value):
    item = entry("met1_single_w1", "met1", "single", 0.14, "R", 2.0, {"tm": -0.8})
    item["coefficients"]["2"][term] = value
    print(f"polynomial: term {term} = {value!r}")
    with pytest.raises(WireLoadError, match="is not an order-2 term of its quantity"):
        polynomial(item, (0.1, 0.1, 0.1))


@pytest.mark.parametrize("coefficients", [{}, {"1": {"dR_w": -1.0}}, {"1": {}, "2": {}}, {"2": [0.1]}],
                         ids=["none", "order 1 only", "empty order 2", "order 2 not a table"])
def test_missing_order_two_coefficients_fail(coefficients):
    item = entry("met1_single_w1", "met1", "single", 0.14, "R", 2.0, {"w": -1.0})
    item["coefficients"] = coefficients
    print(f"polynomial: coefficients {coefficients}")
    with pytest.raises(WireLoadError, match="no order-2 coefficients"):
        polynomial(item, (0.0, 0.0, 0.0))


@pytest.mark.parametrize("term", ["dCg_w", "w_tm", "dR_w_tm_tox"])
def test_a_term_of_another_quantity_fails(term):
    item = entry("met1_single_w1", "met1", "single", 0.14, "R", 2.0, {"w": -1.0})
    item["coefficients"]["2"][term] = 0.5
    print(f"polynomial: term {term} in an R model")
    with pytest.raises(WireLoadError):
        polynomial(item, (0.1, 0.1, 0.1))


def test_a_value_that_is_not_positive_fails():
    model = hand_model()

    # Drive met2 R through zero at dw = 1 / 1.2 and just past it
    find(model, "met2_single_w1", "R")["coefficients"]["2"] = {"dR_w": -1.2}
    assert layer_values(model, (0.8, 0.0, 0.0))["met2"].r_ohm_per_um == pytest.approx(0.04)
    print("layer values: met2 R at dw 0.85")
    with pytest.raises(WireLoadError, match="must be above 0"):
        layer_values(model, (0.85, 0.0, 0.0))


# Group values

def test_group_values_weight_the_layers_by_share():
    values = {"met1": LayerValues("met1", 2.0, 200.0), "met2": LayerValues("met2", 1.0, 150.0)}
    r, c = group_values(values, {"met1": 0.25, "met2": 0.75})
    print(f"group values: {r} ohm/um, {c} aF/um")
    assert r == pytest.approx(0.25 * 2.0 + 0.75 * 1.0)
    assert c == pytest.approx(0.25 * 200.0 + 0.75 * 150.0)

    # Check a layer with no share adds nothing
    assert group_values(values, {"met1": 0.0, "met2": 1.0}) == pytest.approx((1.0, 150.0))


# Wire corners

def suffixes(item):
    return {term.split("_", 1)[1]: value for term, value in item["coefficients"]["2"].items()}


def brute_force(model, shares, half):
    """Group C and R C at each of the eight vertices, worked out with the test's own evaluator."""
    found = {}
    for signs in itertools.product((1, -1), repeat=3):
        at = tuple(sign * half for sign in signs)
        label = " ".join(f"{name}{'+' if sign > 0 else '-'}" for name, sign in zip(PARAMETERS, signs))
        r = c = 0.0
        for layer, share in shares.items():
            single = find(model, f"{layer}_single_w1", "R")
            bus = find(model, f"{layer}_bus", "C")
            r += share * hand_value(single["q0"], suffixes(single), at)
            c += share * hand_value(bus["q0"], suffixes(bus), at)
        found[label] = (at, r, c)
    return found


SHARES = {"met1": 0.4, "met2": 0.6}
RISING = ({"w": 0.3, "tm": 0.1, "tox": 0.2}, {"w": 0.25, "tm": 0.12, "tox": 0.1, "w_tox": 0.5})
FALLING = ({"w": -0.3, "tm": -0.1, "tox": -0.2}, {"w": -0.25, "tm": -0.12, "tox": -0.1, "w_tox": 0.5})


def test_typical_is_nominal():
    model = hand_model()
    corners = wire_corners(model, SHARES, SIGMA, BOX)
    typical = corners["typical"]
    print(f"wire corners: typical {typical.r_ohm_per_um:.6g} ohm/um, {typical.c_af_per_um:.6g} aF/um")
    assert set(corners) == {"typical", "cworst", "cbest", "rcworst", "rcbest"}
    assert (typical.vertex, typical.at) == ("nominal", (0.0, 0.0, 0.0))
    assert typical.values["met1"] == LayerValues("met1", 2.0, 200.0)
    assert typical.values["met2"] == LayerValues("met2", 1.0, 160.0)
    assert typical.r_ohm_per_um == pytest.approx(0.4 * 2.0 + 0.6 * 1.0)
    assert typical.c_af_per_um == pytest.approx(0.4 * 200.0 + 0.6 * 160.0)


def test_vertices_sit_at_three_sigma():
    found = vertices(CORNER_SIGMA * SIGMA)
    print(f"wire corners: vertices {[label for label, _ in found]}")
    assert len(found) == 8 and len({at for _, at in found}) == 8
    assert found[0] == ("w+ tm+ tox+", (0.12, 0.12, 0.12))
    assert found[-1] == ("w- tm- tox-", (-0.12, -0.12, -0.12))


@pytest.mark.parametrize("c_terms, cworst, cbest", [(RISING, "w+ tm+ tox+", "w- tm- tox-"),
                                                     (FALLING, "w- tm- tox-", "w+ tm+ tox+")],
                         ids=["c rises", "c falls"])
def test_corners_are_the_extreme_vertices(c_terms, cworst, cbest):
    model = hand_model(*c_terms)
    corners = wire_corners(model, SHARES, SIGMA, BOX)
    table = brute_force(model, SHARES, 3 * SIGMA)
    for label, (at, r, c) in table.items():
        print(f"wire corners: {label:12s} R {r:.6g} ohm/um, C {c:.6g} aF/um, R C {r * c:.6g}")

    # Check every vertex value is unequal, so each pick has exactly one answer
    assert len({round(c, 9) for _, _, c in table.values()}) == 8
    assert len({round(r * c, 9) for _, r, c in table.values()}) == 8

    expected = {
        "cworst": max(table, key=lambda label: table[label][2]),
        "cbest": min(table, key=lambda label: table[label][2]),
        "rcworst": max(table, key=lambda label: table[label][1] * table[label][2]),
        "rcbest": min(table, key=lambda label: table[label][1] * table[label][2]),
    }
    print(f"wire corners: picked {({name: corners[name].vertex for name in expected})}")
    assert (expected["cworst"], expected["cbest"]) == (cworst, cbest)
    for name, label in expected.items():
        corner = corners[name]
        at, r, c = table[label]
        assert (corner.name, corner.vertex, corner.at) == (name, label, pytest.approx(at))
        assert corner.r_ohm_per_um == pytest.approx(r, rel=1e-12)
        assert corner.c_af_per_um == pytest.approx(c, rel=1e-12)


def test_rc_corners_follow_the_values_both_ways():
    # Turn met2 R to rise with w and tm, which moves the R C extremes
    model = hand_model()
    forward = wire_corners(model, SHARES, SIGMA, BOX)
    find(model, "met2_single_w1", "R")["coefficients"]["2"] = {"dR_w": 1.5, "dR_tm": 1.2}
    find(model, "met2_single_w1", "R")["q0"] = 4.0
    backward = wire_corners(model, SHARES, SIGMA, BOX)
    table = brute_force(model, SHARES, 3 * SIGMA)
    print(f"wire corners: rcworst {forward['rcworst'].vertex} then {backward['rcworst'].vertex}")
    assert forward["rcworst"].vertex != backward["rcworst"].vertex
    assert backward["rcworst"].vertex == max(table, key=lambda label: table[label][1] * table[label][2])
    assert backward["rcbest"].vertex == min(table, key=lambda label: table[label][1] * table[label][2])


@pytest.mark.parametrize("box, sigma, passes", [
    ({"w": (-0.12, 0.12), "tm": (-0.12, 0.12), "tox": (-0.12, 0.12)}, SIGMA, True),
    ({"w": (-0.12, 0.12), "tm": (-0.1199, 0.2), "tox": (-0.2, 0.2)}, SIGMA, False),
    ({"w": (-0.2, 0.2), "tm": (-0.2, 0.2), "tox": (-0.2, 0.1199)}, SIGMA, False),
    (BOX, 0.0666, True),
    (BOX, 0.0667, False),
    ({"w": (-0.2, 0.2), "tm": (-0.2, 0.2)}, SIGMA, False),
], ids=["box at 3 sigma", "low edge inside", "high edge inside", "sigma just inside", "sigma just past",
        "tox missing"])
def test_the_box_must_hold_three_sigma(box, sigma, passes):
    model = hand_model()
    print(f"wire corners: sigma {sigma}, box {box}")
    if passes:
        assert wire_corners(model, SHARES, sigma, box)["cworst"].at == pytest.approx((3 * sigma,) * 3)
    else:
        with pytest.raises(WireLoadError, match="outside the fitted box"):
            wire_corners(model, SHARES, sigma, box)


# Temperature

def test_r_follows_tc1_and_tc2():
    tc1, tc2, tnom = MET2_TC
    coefficients = {"met1": (2.0e-3, 1.0e-6, 25.0), "met2": MET2_TC}
    corner = wire_corners(hand_model(), SHARES, SIGMA, BOX)["typical"]
    for temp, ratio in ((125.0, 1.294), (-40.0, 0.775)):
        values, r, c = at_temperature(corner, temp, coefficients, SHARES)
        delta = temp - tnom
        factor = 1.0 + tc1 * delta + tc2 * delta ** 2
        met1_factor = 1.0 + 2.0e-3 * (temp - 25.0) + 1.0e-6 * (temp - 25.0) ** 2
        print(f"temperature: {temp} C, met2 R x {values['met2'].r_ohm_per_um / 1.0:.6f}, group R {r:.6g} ohm/um")
        assert values["met2"].r_ohm_per_um == pytest.approx(1.0 * factor, rel=1e-12)
        assert factor == pytest.approx(ratio, abs=5e-4)
        assert values["met1"].r_ohm_per_um == pytest.approx(2.0 * met1_factor, rel=1e-12)

        # Check C stays put and the group R takes the scaled layers at their shares
        assert values["met1"].c_af_per_um == 200.0 and values["met2"].c_af_per_um == 160.0
        assert c == pytest.approx(corner.c_af_per_um, rel=1e-12)
        assert r == pytest.approx(0.4 * 2.0 * met1_factor + 0.6 * 1.0 * factor, rel=1e-12)

    # Check the reference temperature leaves R alone
    values, r, _ = at_temperature(corner, 30.0, {"met1": MET2_TC, "met2": MET2_TC}, SHARES)
    assert r == pytest.approx(corner.r_ohm_per_um, rel=1e-15)
    assert corner.values["met2"].r_ohm_per_um == 1.0


# Clock flag end to end

def test_clock_net_counts_in_the_layer_sums_but_not_the_medians():
    nets = [
        net("u1/a", 1, met1=8, met2=2), net("u1/b", 1, met1=6, met2=6), net("u1/c", 1, met1=11),
        net("u2/a", 2, met1=10, met2=10), net("u2/b", 2, met1=5, met2=20), net("u2/c", 2, met2=30),
        net("u3/a", 3, met1=20, met2=20), net("u3/b", 3, met1=15, met2=30), net("u3/c", 3, met1=30, met2=20),
        net("clk", 2, met1=300, met2=200, clock=True),
    ]

    # Router totals for the same made-up routing, clock included
    router = {"met1": 405.0, "met2": 338.0}
    sums = {layer: sum(item.lengths[layer] for item in nets) for layer in ("met1", "met2")}
    print(f"clock flag: layer sums {sums}, router {router}")
    assert sums == pytest.approx(router)
    assert sum(item.length for item in nets) == pytest.approx(sum(router.values()))

    table = fanout_table(nets)
    print(f"clock flag: medians {[(row.fanout, row.length_um, row.nets) for row in table.rows]}")
    assert [(row.fanout, row.length_um, row.nets) for row in table.rows] == [(1, 11, 3), (2, 25, 3), (3, 45, 3)]
    assert table.clock_nets == 1

    # Check the shares take the signal totals alone, 105 um of met1 and 138 um of met2
    shares = layer_shares(nets)
    assert shares == pytest.approx({"met1": 105 / 243, "met2": 138 / 243})

    # Drop the flag and the clock net moves the fanout-2 median and the shares
    nets[-1].clock = False
    unflagged = fanout_table(nets)
    print(f"clock flag: medians without the flag {[(row.fanout, row.length_um) for row in unflagged.rows]}")
    assert unflagged.rows[1].length_um == pytest.approx((25 + 30) / 2)
    assert unflagged.clock_nets == 0
    assert layer_shares(nets) == pytest.approx({"met1": 405 / 743, "met2": 338 / 743})
