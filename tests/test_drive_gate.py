"""Drive gate."""

import math
import re
import tomllib
from types import SimpleNamespace

import pytest

from conftest import ROOT
from suvira.config import load_config
from suvira.drive.decks import LinePoint
from suvira.drive.drivers import DriveError, read_drive
from suvira.drive.gate import FLOOR_S, QUANTITIES, RECORD_TOLERANCE, PointError, judge, point_errors, worst
from suvira.drive.picker import CornerFigure, greatest_and_least
from suvira.drive.points import WirePoint, model_entry, polynomial

CONFIG = ROOT / "suvira.toml"
SIGNOFF = ROOT / "signoff" / "suvira.toml"
PS = 1e-12
CORNER = "tt_025C_1v80"
OTHER_CORNER = "ss_125C_1v20"
HELD = (0.05, -0.1, 0.15)
MODEL_PATH = "nokit/model.json"
LEFT_OUT_REASON = "marked left out by the drive gate tests"


def altered_config(folder, old, new, count=1):
    text = CONFIG.read_text()
    altered, found = re.subn(old, new, text)
    assert found == count, f"{old!r} found {found} times in {CONFIG}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "suvira.toml"
    path.write_text(altered)
    return path


def limits():
    return read_drive(load_config(CONFIG)).error_max_pct


def error(quantity="delay", direct_ps=100.0, offset_ps=1.0, driver="hd", line="single", corner=CORNER,
          point="held1", edge="fall", source="order2"):
    return PointError(corner, driver, line, point, source, quantity, edge, HELD,
                      (direct_ps + offset_ps) * PS, direct_ps * PS)


def both(driver="hd", line="single", corner=CORNER, delay_pct=1.0, slew_pct=1.0, source="order2"):
    """A delay and a slew error of one combination, direct 100 ps, so each offset in ps is its percentage."""
    return [error("delay", 100.0, delay_pct, driver, line, corner, source=source),
            error("slew", 100.0, slew_pct, driver, line, corner, source=source)]


def record(delay_pct, slew_pct):
    return {"delay_pct": delay_pct, "slew_pct": slew_pct, "reason": LEFT_OUT_REASON}


# Error figure and its floor

@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["poly_above", "poly_below"])
@pytest.mark.parametrize("direct_ps, offset_ps, misses", [
    (30.0, 1.9, False), (30.0, 2.1, True), (100.0, 4.9, False), (100.0, 5.1, True)])
def test_error_figure_with_the_40_ps_floor(quantity, sign, direct_ps, offset_ps, misses):
    bounds = limits()
    checked = error(quantity, direct_ps, sign * offset_ps)
    expected = offset_ps / max(direct_ps, 40.0) * 100.0
    assert checked.error_pct == pytest.approx(expected, rel=1e-9)

    # Judge it with a small error of the other quantity
    other = [name for name in QUANTITIES if name != quantity][0]
    result = judge([checked, error(other, 100.0, 0.5)], {}, bounds)
    print(f"{quantity} direct {direct_ps:g} ps, poly {sign * offset_ps:+g} ps: "
          f"{result.figures[quantity].error_pct:.4f} % against {bounds[quantity]:g} %, misses {result.misses(bounds)}")
    assert result.figures[quantity] == checked
    assert result.misses(bounds) is misses


def test_floor_is_40_ps():
    assert FLOOR_S == pytest.approx(40e-12)
    assert error("delay", 40.0, 2.0).error_pct == pytest.approx(5.0, rel=1e-9)
    assert error("delay", 10.0, 2.0).error_pct == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("quantity, row", [("delay", "drive_delay"), ("slew", "drive_slew")])
def test_error_bounds_equal_the_signoff_rows(quantity, row):
    rows = {entry["name"]: entry for entry in tomllib.loads(SIGNOFF.read_text())["spec"]}
    raw = tomllib.loads(CONFIG.read_text())["drive"]
    print(f"{quantity}: [drive] {raw[f'{quantity}_error_max_pct']} %, row {row} max {rows[row]['max']} {rows[row]['unit']}")
    assert rows[row]["unit"] == "%"
    assert raw[f"{quantity}_error_max_pct"] == rows[row]["max"]
    assert limits()[quantity] == rows[row]["max"]


def test_stale_record_bound_is_zero():
    rows = {entry["name"]: entry for entry in tomllib.loads(SIGNOFF.read_text())["spec"]}
    row = rows["drive_left_out_current"]
    print(f"drive_left_out_current: {row['figure']} max {row['max']}")
    assert row["figure"] == "drive.left_out_stale_records"
    assert row["max"] == 0


# Worst error

@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_worst_picks_the_greatest_of_unequal_errors(order):
    errors = [error(offset_ps=3.0, driver="hd"), error(offset_ps=-2.9, driver="std"), error(offset_ps=1.0, driver="g5")]
    if order == "worst last":
        errors.reverse()
    found = worst(errors)
    print(f"{order}: worst {found.driver} at {found.error_pct:.3f} %")
    assert found.driver == "hd"


def test_worst_picks_the_first_of_equal_errors():
    first, second = error(offset_ps=3.0, driver="hd"), error(offset_ps=3.0, driver="std")
    assert first.error_pct == second.error_pct
    print(f"equal errors of {first.error_pct:.3f} %: first given wins")
    assert worst([first, second]) is first
    assert worst([second, first]) is second
    assert worst(iter([first, second])) is first


def test_worst_of_no_error_fails():
    with pytest.raises(DriveError, match="no point error"):
        worst([])


def grid(small_ps=1.0):
    """Order-2 errors over two drivers, corners, lines, edges and points, each the same small size."""
    return [error(quantity, 100.0, small_ps, driver, line, corner, point, edge)
            for quantity in QUANTITIES
            for driver in ("hd", "std")
            for corner in (CORNER, OTHER_CORNER)
            for line in ("single", "coupled")
            for edge in ("fall", "rise")
            for point in ("held1", "held2")]


@pytest.mark.parametrize("field, value", [
    ("driver", "std"), ("corner", OTHER_CORNER), ("line", "coupled"), ("edge", "rise"), ("point", "held2")])
@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_figure_is_the_worst_over_every_dimension(field, value, quantity, order):
    errors = grid()
    worst_error = error(quantity, 100.0, -4.0, **{field: value})
    errors.remove(error(quantity, 100.0, 1.0, **{field: value}))
    errors = [worst_error] + errors if order == "worst first" else errors + [worst_error]
    result = judge(errors, {}, limits())
    found = result.figures[quantity]
    print(f"{order}, {quantity} worst at {field} {value}: {found.error_pct:.3f} %")
    assert found is worst_error
    assert not result.misses(limits())

    # Leave the other quantity at the grid's small error
    other = [name for name in QUANTITIES if name != quantity][0]
    assert result.figures[other].error_pct == pytest.approx(1.0, rel=1e-9)


def test_figure_of_equal_errors_is_the_first_given():
    first, second = error(offset_ps=2.0, driver="hd"), error(offset_ps=2.0, driver="std")
    slews = [error("slew", offset_ps=1.0, driver=driver) for driver in ("hd", "std")]
    assert judge([first, second] + slews, {}, limits()).figures["delay"] is first
    assert judge([second, first] + slews, {}, limits()).figures["delay"] is second


def test_order1_gates_nothing():
    bounds = limits()
    errors = both(delay_pct=1.0, slew_pct=2.0) + both(delay_pct=60.0, slew_pct=40.0, source="order1")
    result = judge(errors, {}, bounds)
    print(f"order 2: {result.figures['delay'].error_pct:.2f} %, {result.figures['slew'].error_pct:.2f} %; "
          f"order 1: {result.order1['delay'].error_pct:.2f} %, {result.order1['slew'].error_pct:.2f} %")
    assert not result.misses(bounds)
    assert result.figures["delay"].source == "order2"
    assert result.figures["delay"].error_pct == pytest.approx(1.0, rel=1e-9)
    assert result.order1["delay"].error_pct == pytest.approx(60.0, rel=1e-9)
    assert result.order1["slew"].error_pct == pytest.approx(40.0, rel=1e-9)
    assert all(group["delay"].source == "order2" for group in result.combinations.values())


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_order1_reports_its_own_worst(order):
    small = error(offset_ps=3.0, driver="hd", source="order1")
    large = error(offset_ps=-9.0, driver="std", source="order1")
    order1 = [large, small] if order == "worst first" else [small, large]
    result = judge(both() + order1, {}, limits())
    print(f"{order}: order-1 delay worst {result.order1['delay'].driver} at {result.order1['delay'].error_pct:.2f} %")
    assert result.order1["delay"] is large
    assert "slew" not in result.order1


def test_judge_of_no_error_fails():
    with pytest.raises(DriveError, match="no held-out point"):
        judge([], {}, limits())


# Errors of the held-out points

def wire_point(point, source):
    at = (0.0, 0.0, 0.0) if point == "nominal" else HELD
    return WirePoint(LinePoint(f"{point}_{source}", 1.0, 100.0, 90.0, 20.0), point, source, at)


def far_ends(scale):
    return {"delay_fall": 200.0 * scale * PS, "delay_rise": 250.0 * scale * PS,
            "slew_fall": 120.0 * scale * PS, "slew_rise": 150.0 * scale * PS}


def line_values(names):
    scales = {"direct": 1.0, "order1": 1.08, "order2": 1.02}
    return {line: {name: far_ends(scales[name.rpartition("_")[2]] * (1.1 if line == "coupled" else 1.0))
                   for name in names}
            for line in ("single", "coupled")}


def test_point_errors_leave_the_nominal_point_out():
    points = [wire_point(point, source) for point in ("nominal", "held1") for source in ("direct", "order1", "order2")]
    lines = line_values([point.line.name for point in points])
    # Give the nominal point's polynomial a huge error, which must not be judged
    for line in lines.values():
        line["nominal_order2"] = far_ends(5.0)
    found = point_errors(CORNER, "hd", lines, points)
    print(f"{len(found)} point errors at {sorted({item.point for item in found})}")
    assert {item.point for item in found} == {"held1"}
    assert len(found) == 2 * 2 * 2 * 2
    assert {item.source for item in found} == {"order1", "order2"}

    # Hold each polynomial value to the direct value of its own line and edge
    for item in found:
        name = f"{item.quantity}_{item.edge}"
        assert item.direct == lines[item.line]["held1_direct"][name]
        assert item.poly == lines[item.line][f"held1_{item.source}"][name]
        assert item.at == HELD
        assert (item.corner, item.driver) == (CORNER, "hd")
    order2 = [item for item in found if item.source == "order2"]
    assert all(item.error_pct == pytest.approx(2.0, rel=1e-9) for item in order2)


def test_point_errors_without_a_direct_point_fail():
    points = [wire_point("nominal", "direct"), wire_point("held1", "order2")]
    lines = line_values([point.line.name for point in points])
    with pytest.raises(DriveError, match="no directly solved point held1"):
        point_errors(CORNER, "hd", lines, points)


# Left-out records

def test_left_out_combination_that_misses_is_kept_out_of_the_figure():
    bounds = limits()
    errors = both("hd", delay_pct=8.0, slew_pct=7.0) + both("std", delay_pct=1.0, slew_pct=1.5)
    assert judge(errors, {}, bounds).misses(bounds)

    key = ("hd", "single", CORNER)
    result = judge(errors, {key: record(8.0, 7.0)}, bounds)
    print(f"hd left out: figures {result.figures['delay'].error_pct:.2f} %, {result.figures['slew'].error_pct:.2f} %, "
          f"left out {result.left_out}, stale {result.stale}")
    assert not result.misses(bounds)
    assert result.figures["delay"].driver == "std"
    assert result.figures["slew"].driver == "std"
    assert result.left_out == (key,)
    assert result.stale == ()
    assert result.stale_records == 0

    # Keep the left-out combination's own worst for its record
    assert result.combinations[key]["delay"].error_pct == pytest.approx(8.0, rel=1e-9)


def test_left_out_order1_errors_are_kept_out_too():
    key = ("hd", "single", CORNER)
    errors = (both("hd", delay_pct=8.0, slew_pct=7.0) + both("hd", delay_pct=30.0, slew_pct=30.0, source="order1")
              + both("std", delay_pct=1.0) + both("std", delay_pct=3.0, source="order1"))
    result = judge(errors, {key: record(8.0, 7.0)}, limits())
    print(f"order-1 delay worst with hd left out: {result.order1['delay'].driver}")
    assert result.order1["delay"].driver == "std"


def test_record_that_passes_now_is_stale():
    key = ("hd", "single", CORNER)
    errors = both("hd", delay_pct=2.0, slew_pct=3.0) + both("std")
    result = judge(errors, {key: record(2.0, 3.0)}, limits())
    print(f"stale: {result.stale}")
    assert result.left_out == (key,)
    assert result.stale == ((*key, "passes now"),)
    assert result.stale_records == 1


@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["recorded_above", "recorded_below"])
@pytest.mark.parametrize("difference, stale", [(0.04, False), (0.06, True)])
def test_record_that_differs_from_the_run_is_stale(quantity, sign, difference, stale):
    assert RECORD_TOLERANCE == pytest.approx(0.05)
    key = ("hd", "coupled", CORNER)
    errors = both("hd", "coupled", delay_pct=8.0, slew_pct=7.0) + both("std")
    recorded = {"delay": 8.0, "slew": 7.0}
    recorded[quantity] += sign * difference
    result = judge(errors, {key: record(recorded["delay"], recorded["slew"])}, limits())
    print(f"{quantity} recorded {recorded[quantity]:g} %: stale {result.stale}")
    assert result.left_out == (key,)
    assert result.stale_records == (1 if stale else 0)
    if stale:
        assert result.stale[0][:3] == key
        assert result.stale[0][3].startswith(f"{quantity} recorded")


def test_record_of_a_combination_not_run_is_not_judged():
    absent = ("g5", "single", OTHER_CORNER)
    result = judge(both("hd") + both("std"), {absent: record(1.0, 1.0)}, limits())
    print(f"left out {result.left_out}, stale {result.stale}")
    assert result.left_out == ()
    assert result.stale == ()
    assert result.stale_records == 0


def test_every_combination_left_out_fails():
    records = {("hd", "single", CORNER): record(8.0, 7.0), ("std", "single", CORNER): record(9.0, 6.0)}
    errors = both("hd", delay_pct=8.0, slew_pct=7.0) + both("std", delay_pct=9.0, slew_pct=6.0)
    with pytest.raises(DriveError, match="every driver, line and corner"):
        judge(errors, records, limits())


def test_two_stale_reasons_of_one_record_count_once():
    key = ("hd", "single", CORNER)
    errors = both("hd", delay_pct=8.0, slew_pct=7.0) + both("std")
    result = judge(errors, {key: record(9.0, 6.0)}, limits())
    print(f"stale reasons: {[item[3] for item in result.stale]}")
    assert len(result.stale) == 2
    assert result.stale_records == 1

    # Write the figure from the same count
    run = SimpleNamespace(inputs=SimpleNamespace(parts=()), line=None, currents=None, far_ends=[], gate=result)
    from suvira.drive.report import figure_lines

    assert "left_out_stale_records = 1" in figure_lines(run)


def test_stale_records_of_two_combinations_count_twice():
    first, second = ("hd", "single", CORNER), ("hd", "coupled", CORNER)
    errors = (both("hd", "single", delay_pct=8.0, slew_pct=7.0) + both("hd", "coupled", delay_pct=1.0)
              + both("std"))
    result = judge(errors, {first: record(9.0, 6.0), second: record(1.0, 1.0)}, limits())
    print(f"stale: {result.stale}")
    assert result.left_out == (second, first)
    assert result.stale_records == 2


# Left-out records of the configuration

GOOD_RECORD = {"driver": '"g5"', "line": '"coupled"', "corner": '"ss_125C_1v20"', "delay_pct": "7.5",
               "slew_pct": "6.25", "reason": f'"{LEFT_OUT_REASON}"'}


def left_out_text(*entries):
    text = ""
    for entry in entries:
        text += "\n[[drive.left_out]]\n" + "".join(f"{key} = {value}\n" for key, value in entry.items())
    return text


def config_with(folder, *entries):
    path = altered_config(folder, r"\Z", left_out_text(*entries))
    return read_drive(load_config(path))


def test_project_configuration_has_no_left_out_records():
    assert "left_out" not in tomllib.loads(CONFIG.read_text())["drive"]
    assert read_drive(load_config(CONFIG)).left_out == {}


def test_left_out_record_is_read_by_combination(tmp_path):
    second = dict(GOOD_RECORD, driver='"hd"', line='"single"', corner='"tt_025C_1v20"', delay_pct="8",
                  slew_pct="0.5")
    setup = config_with(tmp_path, GOOD_RECORD, second)
    print(f"records: {setup.left_out}")
    assert setup.left_out == {
        ("g5", "coupled", "ss_125C_1v20"): {"delay_pct": 7.5, "slew_pct": 6.25, "reason": LEFT_OUT_REASON},
        ("hd", "single", "tt_025C_1v20"): {"delay_pct": 8.0, "slew_pct": 0.5, "reason": LEFT_OUT_REASON}}
    assert isinstance(setup.left_out[("hd", "single", "tt_025C_1v20")]["delay_pct"], float)


def without(key):
    return {name: value for name, value in GOOD_RECORD.items() if name != key}


@pytest.mark.parametrize("entry, message", [
    (without("delay_pct"), "lacks delay_pct"),
    (without("reason"), "lacks reason"),
    (without("driver"), "lacks driver"),
    (dict(GOOD_RECORD, figure="1.0"), "unknown keys figure"),
    (dict(GOOD_RECORD, driver='"inv_nokit"'), "names driver 'inv_nokit'"),
    (dict(GOOD_RECORD, line='"shielded"'), "line 'shielded'"),
    (dict(GOOD_RECORD, corner='"tt_025C_nokit"'), "corner 'tt_025C_nokit'"),
    (dict(GOOD_RECORD, driver="5"), "names driver 5"),
    (dict(GOOD_RECORD, reason='""'), "gives no reason"),
    (dict(GOOD_RECORD, reason='"   "'), "gives no reason"),
    (dict(GOOD_RECORD, reason="3"), "gives no reason"),
    (dict(GOOD_RECORD, delay_pct='"7.5"'), "delay_pct must be a number"),
    (dict(GOOD_RECORD, slew_pct="true"), "slew_pct must be a number"),
    (dict(GOOD_RECORD, delay_pct="nan"), "delay_pct must be a number"),
    (dict(GOOD_RECORD, slew_pct="inf"), "slew_pct must be a number"),
], ids=["no_delay_pct", "no_reason", "no_driver", "unknown_key", "unknown_driver", "unknown_line", "unknown_corner",
        "number_driver", "empty_reason", "blank_reason", "number_reason", "string_delay_pct", "bool_slew_pct",
        "nan_delay_pct", "inf_slew_pct"])
def test_bad_left_out_record_fails(tmp_path, entry, message):
    with pytest.raises(DriveError, match=re.escape(message)) as caught:
        config_with(tmp_path, entry)
    print(f"refused: {caught.value}")
    assert "drive.left_out" in str(caught.value)


def test_same_combination_twice_fails(tmp_path):
    with pytest.raises(DriveError, match="names g5, coupled, ss_125C_1v20 twice"):
        config_with(tmp_path, GOOD_RECORD, dict(GOOD_RECORD, delay_pct="9.0"))


def test_left_out_records_that_are_not_a_list_fail(tmp_path):
    path = altered_config(tmp_path, r"\Z", "\n[drive.left_out]\ndriver = \"g5\"\n")
    with pytest.raises(DriveError, match="must be a list"):
        read_drive(load_config(path))


@pytest.mark.parametrize("key", ["driver", "corner"])
def test_left_out_record_naming_a_list_fails_clearly(tmp_path, key):
    with pytest.raises(DriveError, match="drive.left_out 1"):
        config_with(tmp_path, dict(GOOD_RECORD, **{key: '["g5"]'}))
    print(f"a list as {key} fails clearly")


def test_left_out_record_of_a_negative_error_fails(tmp_path):
    with pytest.raises(DriveError, match="drive.left_out 1 records a negative error"):
        config_with(tmp_path, dict(GOOD_RECORD, delay_pct="-1.0"))
    print("a negative recorded error fails")


# Worst-corner picker

@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_picker_takes_the_greatest_and_least_of_unequal_figures(order):
    pairs = [("tt_025C_1v80", 2.5), ("ss_125C_1v20", 4.75), ("ff_n40C_1v80", 0.5), ("tt_025C_1v20", 3)]
    if order == "reversed":
        pairs.reverse()
    greatest, least = greatest_and_least(pairs)
    print(f"{order}: greatest {greatest}, least {least}")
    assert greatest == CornerFigure("ss_125C_1v20", 4.75)
    assert least == CornerFigure("ff_n40C_1v80", 0.5)
    assert isinstance(greatest_and_least(pairs)[0].figure, float)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_picker_takes_the_first_of_equal_figures(order):
    pairs = [("tt_025C_1v80", 1.0), ("ss_125C_1v20", 4.0), ("ff_n40C_1v80", 4.0), ("tt_025C_1v20", 1.0)]
    if order == "reversed":
        pairs.reverse()
    greatest, least = greatest_and_least(pairs)
    print(f"{order}: greatest {greatest.corner}, least {least.corner}")
    assert greatest.corner == ("ss_125C_1v20" if order == "forward" else "ff_n40C_1v80")
    assert least.corner == ("tt_025C_1v80" if order == "forward" else "tt_025C_1v20")


def test_picker_rule_for_equal_figures_is_documented():
    doc = " ".join(greatest_and_least.__doc__.split())
    assert "equal figures, the one given first is taken, for the greatest and the least alike" in doc


def test_picker_of_all_equal_figures_takes_the_first_corner():
    greatest, least = greatest_and_least([("tt_025C_1v80", 2.0), ("ss_125C_1v20", 2.0), ("ff_n40C_1v80", 2.0)])
    assert greatest.corner == least.corner == "tt_025C_1v80"


def test_picker_of_one_corner_gives_it_as_both():
    greatest, least = greatest_and_least(iter([("tt_025C_nokit", -1.5)]))
    assert greatest == least == CornerFigure("tt_025C_nokit", -1.5)


@pytest.mark.parametrize("pairs, message", [
    ([], "no corner"),
    ([("tt_025C_1v80", 1.0), ("ss_125C_1v20", 2.0), ("tt_025C_1v80", 3.0)], "given twice"),
    ([("tt_025C_1v80", 1.0), ("ss_125C_1v20", math.nan)], "not a finite number"),
    ([("tt_025C_1v80", math.inf)], "not a finite number"),
    ([("tt_025C_1v80", -math.inf)], "not a finite number"),
    ([("tt_025C_1v80", True)], "not a finite number"),
    ([("tt_025C_1v80", "2.0")], "not a finite number"),
    ([("tt_025C_1v80", None)], "not a finite number"),
    ([("tt_025C_1v80", 1.0, 2.0)], "pairs, not"),
    ([("tt_025C_1v80",)], "pairs, not"),
    ([5.0], "pairs, not"),
    (["ab"], "not a finite number"),
    ([(1, 2.0), (1, 3.0)], "named by its name"),
    ([("tt_025C_1v80", 10 ** 400)], "not a finite number"),
], ids=["empty", "repeated", "nan", "inf", "minus_inf", "bool", "string", "none", "three_items", "one_item",
        "number", "two_letters", "number_as_corner", "huge_integer"])
def test_picker_refuses_bad_pairs(pairs, message):
    with pytest.raises(DriveError, match=message) as caught:
        greatest_and_least(pairs)
    print(f"refused: {caught.value}")


# Polynomial of a model entry

def entry(**changes):
    base = {"structure": "met1_single_w1", "quantity": "R", "q0": 2.0, "state": "kept", "left_out_by": [],
            "coefficients": {"1": {"dR_w": -1.5, "dR_tm": -1.0, "dR_tox": 0.25},
                             "2": {"dR_w": -1.4, "dR_tm": -1.1, "dR_tox": 0.2, "dR_w_w": 2.0, "dR_w_tm": 1.5,
                                   "dR_tox_tox": -0.5}}}
    base.update(changes)
    return base


def model(*entries):
    return {"models": list(entries)}


@pytest.mark.parametrize("at", [(0.0, 0.0, 0.0), HELD, (-0.2, 0.2, -0.1)])
def test_polynomial_equals_the_hand_calculation(at):
    dw, dtm, dtox = at
    found = model_entry(model(entry()), "met1_single_w1", "R", MODEL_PATH)
    first = 2.0 * (1.0 - 1.5 * dw - 1.0 * dtm + 0.25 * dtox)
    second = 2.0 * (1.0 - 1.4 * dw - 1.1 * dtm + 0.2 * dtox + 2.0 * dw * dw + 1.5 * dw * dtm - 0.5 * dtox * dtox)
    print(f"at {at}: order 1 {polynomial(found, 1, at):.6f} (hand {first:.6f}), "
          f"order 2 {polynomial(found, 2, at):.6f} (hand {second:.6f})")
    assert polynomial(found, 1, at) == pytest.approx(first, rel=1e-12)
    assert polynomial(found, 2, at) == pytest.approx(second, rel=1e-12)


def test_model_entry_picks_its_structure_and_quantity():
    capacitance = entry(quantity="Cg", q0=40.0, coefficients={"1": {"dCg_w": 0.5}, "2": {"dCg_w": 0.5, "dCg_tox_tox": 1.0}})
    pair = entry(structure="met1_pair_w1_s1")
    found = model_entry(model(pair, entry(), capacitance), "met1_single_w1", "Cg", MODEL_PATH)
    assert found is capacitance
    assert polynomial(found, 2, (0.1, 0.0, 0.2)) == pytest.approx(40.0 * (1.0 + 0.05 + 0.04), rel=1e-12)


def with_term(order, term, value):
    base = entry()
    base["coefficients"][order] = dict(base["coefficients"][order], **{term: value})
    return base


def without_order(order):
    base = entry()
    del base["coefficients"][order]
    return base


@pytest.mark.parametrize("bad, message", [
    (with_term("1", "dR_length", 0.1), "term 'dR_length'"),
    (with_term("2", "dR_w_spacing", 0.1), "term 'dR_w_spacing'"),
    (with_term("2", "dCg_w", 0.1), "term 'dCg_w'"),
    (with_term("1", "dR", 0.1), "term 'dR'"),
    (with_term("1", "dR_w", "0.1"), "not a number"),
    (with_term("2", "dR_w_w", None), "not a number"),
    (with_term("2", "dR_w_w", True), "not a number"),
    (with_term("1", "dR_tm", math.nan), "not a number"),
    (entry(q0=0.0), "q0 0.0"),
    (entry(q0=-1.0), "q0 -1.0"),
    (entry(q0="2.0"), "not a positive number"),
    (entry(state="left_out", left_out_by=["fit_heldout_order2"]), "left out of the fit's models"),
    (without_order("1"), "no order-1 coefficients"),
    (without_order("2"), "no order-2 coefficients"),
    (entry(coefficients={"1": {"dR_w": 1.0}, "2": {}}), "no order-2 coefficients"),
    (entry(coefficients=None), "no order-1 coefficients"),
], ids=["unknown_parameter", "unknown_parameter_order2", "other_quantity", "no_parameter", "string_coefficient",
        "none_coefficient", "bool_coefficient", "nan_coefficient", "zero_q0", "negative_q0", "string_q0",
        "left_out", "no_order1", "no_order2", "empty_order2", "no_coefficients"])
def test_bad_model_entry_fails(bad, message):
    with pytest.raises(DriveError, match=re.escape(message)) as caught:
        model_entry(model(bad), "met1_single_w1", "R", MODEL_PATH)
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("entries", [[], [entry(), entry()]], ids=["none", "two"])
def test_model_without_exactly_one_entry_fails(entries):
    with pytest.raises(DriveError, match="not one"):
        model_entry(model(*entries), "met1_single_w1", "R", MODEL_PATH)
