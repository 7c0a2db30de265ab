"""Magic gate per layer."""

import pytest

from suvira.errors import GateError
from suvira.gate import Item, Limits, error_pct, greatest, judge, layer_verdict, misses

LIMITS = Limits(median=10.0, min_spacing=25.0, bus=10.0)


def _items(layer, cg_errors, cp_errors, bus_error=1.0, min_errors=(1.0, 1.0)):
    """Items whose errors against a reference of 100 are the given percentages."""
    items = []
    for index, error in enumerate(cg_errors):
        items.append(Item(layer, f"{layer}_single_{index}", "single", "Cg", 100 + error, 100.0))
    for index, error in enumerate(cp_errors):
        items.append(Item(layer, f"{layer}_pair_{index}", "pair", "Cp", 100 - error, 100.0))
    items.append(Item(layer, f"{layer}_pair_w1_s1", "pair", "Cg", 100 + min_errors[0], 100.0))
    items.append(Item(layer, f"{layer}_pair_w1_s1", "pair", "Cp", 100 + min_errors[1], 100.0))
    items.append(Item(layer, f"{layer}_bus", "bus", "C", 100 + bus_error, 100.0))
    return items


def _verdict(layer, cg, cp, left_out=False, **keywords):
    return layer_verdict(layer, _items(layer, cg, cp, **keywords), left_out, f"{layer}_pair_w1_s1")


def test_error_pct():
    assert error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert error_pct(90.0, 100.0) == pytest.approx(10.0)


@pytest.mark.parametrize("model, reference", [(1.0, 0.0), (1.0, -2.0), (float("nan"), 1.0), (1.0, None)])
def test_error_pct_rejects_bad_values(model, reference):
    with pytest.raises(GateError):
        error_pct(model, reference)


def test_median_just_past_limit_misses():
    verdict = _verdict("met2", [10.01] * 5, [1.0] * 4)
    result = judge([verdict], LIMITS)
    assert result.unlisted == ("met2",)
    assert result.magic_median[1] > 10.0


def test_median_just_under_limit_passes():
    verdict = _verdict("met2", [9.99] * 5, [9.99] * 4)
    result = judge([verdict], LIMITS)
    assert result.unlisted == ()
    assert result.magic_median == ("met2", pytest.approx(9.99))


def test_coupling_median_is_gated_on_its_own():
    # Nine Cg values at 8 % and six Cp values at 24 %: the pooled median is 8 %, the gate sees 24 %
    verdict = _verdict("met1", [8.0] * 7, [24.0] * 4)
    assert verdict.pooled_median == pytest.approx(8.0)
    assert verdict.figure == pytest.approx(24.0)
    assert judge([verdict], LIMITS).unlisted == ("met1",)


def test_left_out_layer_that_passes_is_stale():
    passing = _verdict("li1", [2.0] * 5, [2.0] * 4, left_out=True)
    kept = _verdict("met1", [3.0] * 5, [3.0] * 4)
    result = judge([passing, kept], LIMITS)
    assert result.stale == ("li1",)


def test_left_out_layer_that_misses_is_not_counted():
    missing = _verdict("li1", [30.0] * 5, [30.0] * 4, left_out=True)
    kept = _verdict("met1", [3.0] * 5, [3.0] * 4)
    result = judge([missing, kept], LIMITS)
    assert result.stale == ()
    assert result.unlisted == ()
    assert result.magic_median[0] == "met1"


def test_every_layer_left_out_fails():
    with pytest.raises(GateError):
        judge([_verdict("li1", [30.0] * 5, [30.0] * 4, left_out=True)], LIMITS)


def test_worst_median_in_both_orders():
    low = _verdict("met1", [2.0] * 5, [2.0] * 4, bus_error=7.0, min_errors=(3.0, 12.0))
    high = _verdict("met3", [6.0] * 5, [5.0] * 4, bus_error=4.0, min_errors=(9.0, 2.0))
    for order in ([low, high], [high, low]):
        result = judge(order, LIMITS)
        assert result.magic_median == ("met3", pytest.approx(6.0))
        assert result.min_spacing == ("met1", pytest.approx(12.0))
        assert result.bus == ("met1", pytest.approx(7.0))


def test_greatest_in_both_orders_and_empty():
    assert greatest([("a", 1.0), ("b", 2.0)]) == ("b", 2.0)
    assert greatest([("b", 2.0), ("a", 1.0)]) == ("b", 2.0)
    with pytest.raises(GateError):
        greatest([])


def test_layer_without_coupling_items_fails():
    items = [Item("met2", "met2_single_0", "single", "Cg", 101.0, 100.0)]
    with pytest.raises(GateError):
        layer_verdict("met2", items, False, "met2_pair_w1_s1")


def test_layer_without_bus_fails():
    items = [item for item in _items("met2", [1.0] * 5, [1.0] * 4) if item.kind != "bus"]
    with pytest.raises(GateError, match="bus"):
        layer_verdict("met2", items, False, "met2_pair_w1_s1")


@pytest.mark.parametrize("keywords, missed", [
    ({"min_errors": (25.01, 1.0)}, ["min_spacing"]),
    ({"min_errors": (1.0, 25.01)}, ["min_spacing"]),
    ({"min_errors": (24.99, 24.99)}, []),
    ({"bus_error": 10.01}, ["bus"]),
    ({"bus_error": 9.99}, []),
])
def test_min_pair_and_bus_limits(keywords, missed):
    verdict = _verdict("met2", [1.0] * 5, [1.0] * 4, **keywords)
    assert misses(verdict, LIMITS) == missed
    assert judge([verdict], LIMITS).unlisted == (("met2",) if missed else ())


def test_left_out_layer_missing_only_the_bus_is_not_stale():
    verdict = _verdict("met3", [1.0] * 5, [1.0] * 4, left_out=True, bus_error=24.0)
    kept = _verdict("li1", [1.0] * 5, [1.0] * 4)
    assert judge([verdict, kept], LIMITS).stale == ()
