"""Magic gate per layer."""

import pytest

from suvira.errors import GateError
from suvira.stack.gate import Item, Limits, error_pct, greatest, judge, layer_verdict, misses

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
    # Cg: seven singles at 8 % and the minimum pair at 1 %; Cp: four pairs at 24 % and the
    # minimum pair at 1 %. The pooled median of the 13 values is 8 %, the gate sees 24 %.
    verdict = _verdict("met1", [8.0] * 7, [24.0] * 4)
    assert verdict.cg_median == pytest.approx(8.0)
    assert verdict.cp_median == pytest.approx(24.0)
    assert verdict.pooled_median == pytest.approx(8.0)
    assert verdict.figure == pytest.approx(24.0)
    assert judge([verdict], LIMITS).unlisted == ("met1",)


def _record(verdict, median=0.0, min_spacing=0.0, bus=0.0):
    """A left_out record of the verdict's own figures, each moved by the given points."""
    return {"median_pct": verdict.figure + median, "min_spacing_pct": verdict.min_spacing + min_spacing,
            "bus_pct": verdict.bus + bus, "reason": "test"}


def test_left_out_layer_that_passes_is_stale():
    passing = _verdict("li1", [2.0] * 5, [2.0] * 4, left_out=True)
    kept = _verdict("met1", [3.0] * 5, [3.0] * 4)
    result = judge([passing, kept], LIMITS, {"li1": _record(passing)})
    assert result.stale == ("li1",)
    assert result.drift == ()
    assert result.stale_layers == ("li1",)


def test_left_out_layer_that_misses_is_not_counted():
    missing = _verdict("li1", [30.0] * 5, [30.0] * 4, left_out=True)
    kept = _verdict("met1", [3.0] * 5, [3.0] * 4)
    result = judge([missing, kept], LIMITS, {"li1": _record(missing)})
    assert result.stale == ()
    assert result.stale_layers == ()
    assert result.unlisted == ()
    assert result.magic_median[0] == "met1"


def test_every_layer_left_out_fails():
    verdict = _verdict("li1", [30.0] * 5, [30.0] * 4, left_out=True)
    with pytest.raises(GateError):
        judge([verdict], LIMITS, {"li1": _record(verdict)})


@pytest.mark.parametrize("field", ["median", "min_spacing", "bus"])
@pytest.mark.parametrize("shift, stale", [(0.06, True), (-0.06, True), (0.04, False), (-0.04, False)])
def test_left_out_record_drift(field, shift, stale):
    # A left-out met3 that misses every figure, so only the record can make it stale
    missing = _verdict("met3", [20.0] * 5, [20.0] * 4, left_out=True, bus_error=23.0, min_errors=(5.0, 37.0))
    kept = _verdict("met2", [3.0] * 5, [3.0] * 4)
    record = _record(missing, **{field: shift})
    result = judge([kept, missing], LIMITS, {"met3": record})
    print(f"{field} recorded {shift:+.2f} points off: drift {result.drift}")
    assert result.stale == ()
    assert result.stale_layers == (("met3",) if stale else ())
    if stale:
        (layer, key, recorded, measured), = result.drift
        assert (layer, key) == ("met3", f"{field}_pct")
        assert recorded == pytest.approx(measured + shift)


def test_drifted_records_count_each_layer_once():
    first = _verdict("met1", [20.0] * 5, [20.0] * 4, left_out=True)
    second = _verdict("met3", [2.0] * 5, [2.0] * 4, left_out=True)
    kept = _verdict("met2", [3.0] * 5, [3.0] * 4)
    records = {"met1": _record(first, median=1.0, bus=-1.0), "met3": _record(second, bus=0.5)}
    result = judge([first, kept, second], LIMITS, records)
    assert len(result.drift) == 3
    assert result.stale == ("met3",)
    assert result.stale_layers == ("met1", "met3")


def test_left_out_layer_without_its_record_fails():
    verdict = _verdict("met3", [20.0] * 5, [20.0] * 4, left_out=True)
    kept = _verdict("met2", [3.0] * 5, [3.0] * 4)
    with pytest.raises(GateError, match="met3 is left out but has no left_out record"):
        judge([verdict, kept], LIMITS, {})
    with pytest.raises(GateError, match="met2 has a left_out record"):
        judge([verdict, kept], LIMITS, {"met3": _record(verdict), "met2": _record(kept)})


def test_record_without_a_figure_fails():
    verdict = _verdict("met3", [20.0] * 5, [20.0] * 4, left_out=True)
    kept = _verdict("met2", [3.0] * 5, [3.0] * 4)
    record = _record(verdict)
    del record["bus_pct"]
    with pytest.raises(GateError, match="no bus_pct"):
        judge([verdict, kept], LIMITS, {"met3": record})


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
    assert judge([verdict, kept], LIMITS, {"met3": _record(verdict)}).stale_layers == ()


@pytest.mark.parametrize("count", [1, 3])
def test_minimum_pair_needs_exactly_cg_and_cp(count):
    items = [item for item in _items("met2", [1.0] * 5, [1.0] * 4) if item.structure != "met2_pair_w1_s1"]
    minimum = [Item("met2", "met2_pair_w1_s1", "pair", "Cg", 101.0, 100.0),
               Item("met2", "met2_pair_w1_s1", "pair", "Cp", 103.0, 100.0),
               Item("met2", "met2_pair_w1_s1", "pair", "Cp", 105.0, 100.0)]
    assert layer_verdict("met2", items + minimum[:2], False, "met2_pair_w1_s1").min_spacing == pytest.approx(3.0)
    with pytest.raises(GateError, match=f"found {count}"):
        layer_verdict("met2", items + minimum[:count], False, "met2_pair_w1_s1")


def test_records_of_other_gates_are_not_judged():
    from dataclasses import replace

    from suvira.config import load_config
    from conftest import ROOT

    # Add a fit record beside the stack ones, as the fit step will
    config = load_config(ROOT / "suvira.toml")
    left_out = {layer: dict(by_gate) for layer, by_gate in config.left_out.items()}
    left_out.setdefault("met2", {})["fit"] = {"heldout_pct": 6.0, "reason": "test"}
    config = replace(config, left_out=left_out)
    stack_records = config.records("stack")
    print(f"stack records: {sorted(stack_records)}, all left out: {sorted(config.left_out)}")
    assert set(stack_records) == {"met3"}
    assert "met2" in config.left_out
    assert config.records("fit") == {"met2": {"heldout_pct": 6.0, "reason": "test"}}
