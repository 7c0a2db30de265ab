"""Drive step."""

import csv
import io
import json
import os
import re
import shutil
import time
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import CASES, ROOT, fake_tool, kit_coefficients
from suvira.cli import main
from suvira.config import load_config
from suvira.drive.decks import LinePoint, Window, current_deck, driver_subckt, hand_line_delay, line_deck, load_subckt
from suvira.drive.drivers import Corner, DriveError, driver_supply, read_drive
from suvira.drive.report import far_end_rows, figure_lines, summary_lines, write_outputs
from suvira.drive.run import (PARTS, Current, DriveRun, WirePlan, current_plan, far_end, kit_files, line_check,
                              print_result, r_factor, read_currents, read_inputs, run_drive, wire_plan, worst)
from suvira.errors import SuviraError
from suvira.kit.cells import parse_device, read_subckt
from suvira.kit.devices import device_class
from suvira.spice import ngspice
from suvira.spice.ngspice import Deck, Result, run_decks

CONFIG = ROOT / "suvira.toml"
LIMITS = ROOT / "signoff" / "suvira.limits.toml"
CASE_STACK = CASES / "mc" / "stack"
CASE_FIT = CASES / "mc" / "fit"
DRIVE_CASES = CASES / "drive"
PREFIX = "sky130_fd_pr__"
HD = ("nfet_01v8", "pfet_01v8_hvt")
WIRE = "met1:1500um"
LOW_CORNER = "tt_025C_1v20"
NOMINAL_CORNER = "tt_025C_1v80"
COMMAND = "suvira drive (tests/test_drive.py)"
FAR_END_NAMES = ("delay_fall", "slew_fall", "delay_rise", "slew_rise")
LEFT_OUT_REASON = "marked left out by the drive tests"

# Line of known R and C for the hand checks: 1000 ohm and 100 fF over 1000 um
KNOWN = LinePoint("known", 1.0, 100.0)
KNOWN_LENGTH_UM = 1000.0
KNOWN_HAND_S = 0.3787 * 1000.0 * 100e-15

# One inv_4 finger of each side at Vgs = Vds = supply, sizes as the kit's cell netlist draws them
FINGER_DECK = """* one finger of each hd side at {supply} V
.lib "{spice_lib}" {process}
.temp {temp}

vn_drain n_drain 0 {supply}
vn_gate n_gate 0 {supply}
xn n_drain n_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

vp_source p_source 0 {supply}
vp_drain p_drain 0 0
xp p_drain 0 p_source p_source sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15

.control
set num_threads=1
set numdgt=9
op
let finger_n = -i(vn_drain)
let finger_p = i(vp_drain)
print finger_n finger_p
.endc
.end
"""

# An ngspice that answers -v and prints OUTPUT for any deck
STAND_IN_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then
  echo "ngspice-45 stand-in of the drive tests"
  exit 0
fi
printf '%s\\n' "{output}"
"""


def by_name(items):
    return {item.name: item for item in items}


def figures_of(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"{path}: unreadable figure line {line!r}"
        figures[name] = float(value)
    return figures


def copy_stack(folder, edit_info=None, keep_row=None, edit_row=None):
    """A copy of the case stack, its stack.json and samples.csv rows altered."""
    shutil.copytree(CASE_STACK, folder)
    if edit_info is not None:
        path = folder / "stack.json"
        info = json.loads(path.read_text())
        edit_info(info)
        path.write_text(json.dumps(info, indent=1))
    if keep_row is not None or edit_row is not None:
        path = folder / "samples.csv"
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            columns, rows = reader.fieldnames, list(reader)
        rows = [edit_row(row) if edit_row else row for row in rows if keep_row is None or keep_row(row)]
        with open(path, "w", newline="") as handle:
            writer = csv.DictWriter(handle, columns, lineterminator="\n")
            writer.writeheader()
            writer.writerows(rows)
    return folder


def met2_stack(folder):
    """The case slice with its met1 wires renamed to met2."""
    def rename(row):
        return dict(row, structure=row["structure"].replace("met1", "met2"), layer="met2")

    def layers(info):
        info["layers"] = {"met2": "kept"}

    return copy_stack(folder, edit_info=layers, edit_row=rename)


def altered_config(folder, old, new, count=1):
    text = CONFIG.read_text()
    altered, found = re.subn(old, new, text)
    assert found == count, f"{old!r} found {found} times in {CONFIG}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "suvira.toml"
    path.write_text(altered)
    return path


def without_low_corners(folder):
    pattern = r'\[\[drive\.corner\]\]\nname = "[^"]+"\nprocess = "[^"]+"\nvdd = 1\.2\ntemp = -?\d+\n\n?'
    return altered_config(folder, pattern, "", count=2)


# Shared setup and runs

@pytest.fixture(scope="module")
def config(pdk_root):
    return load_config(CONFIG)


@pytest.fixture(scope="module")
def setup(config):
    return read_drive(config)


@pytest.fixture(scope="module")
def files(config, setup):
    return kit_files(config, setup)


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("drive_cache")


@pytest.fixture(scope="module")
def hand_runs(setup, files, cache, tmp_path_factory):
    """The known line in 20 and 40 sections, and the hd and g5 on-currents beside a deck of one hd finger."""
    corner = by_name(setup.corners)[NOMINAL_CORNER]
    drivers = by_name(setup.drivers)
    hd, g5 = drivers["hd"], drivers["g5"]
    decks = []
    for sections in (20, 40):
        text, hand = line_deck(KNOWN, KNOWN_LENGTH_UM, sections)
        assert hand == pytest.approx(KNOWN_HAND_S, rel=1e-12)
        decks.append(Deck(f"line_{sections}", text, ("line_far_end_v", "line_delay")))
    supplies = {driver.name: driver_supply(setup, corner, device_class(driver.n)[1]) for driver in (hd, g5)}
    text, names = current_deck(corner, files["spice_lib"], (hd, g5), supplies)
    decks.append(Deck("current", text, names))
    finger = FINGER_DECK.format(supply=corner.vdd, spice_lib=files["spice_lib"], process=corner.process,
                                temp=corner.temp)
    decks.append(Deck("finger", finger, ("finger_n", "finger_p")))

    start = time.perf_counter()
    results = run_decks(decks, tmp_path_factory.mktemp("hand_runs"), cache, files["spinit"], workers=2)
    print(f"hand-value decks ran in {time.perf_counter() - start:.1f} s: "
          + ", ".join(f"{name} {result.seconds:.1f} s" for name, result in sorted(results.items())))
    return results


@pytest.fixture(scope="module")
def end_to_end(config, cache, tmp_path_factory):
    """The hd pair at the low-supply corner on the case met1 wire, run twice on one cache."""
    folder = tmp_path_factory.mktemp("end_to_end")
    runs = []
    for label in ("first", "second"):
        out = folder / label
        log, printout = io.StringIO(), io.StringIO()
        start = time.perf_counter()
        run = run_drive(config, PARTS, list(HD), WIRE, [LOW_CORNER], None, CASE_STACK, out, cache, COMMAND, "test",
                        workers=2, log=log, fit_folder=CASE_FIT)
        seconds = time.perf_counter() - start
        print_result(run, printout)
        print(f"{label} run: {seconds:.2f} s, decks "
              + ", ".join(f"{name} {'cached' if cached else f'{deck_seconds:.1f} s'}"
                          for name, (deck_seconds, cached) in sorted(run.deck_times.items())))
        runs.append(SimpleNamespace(run=run, seconds=seconds, out=out, log=log.getvalue(),
                                    printout=printout.getvalue()))
    return runs


@pytest.fixture(scope="module")
def line_inputs(config):
    return read_inputs(config, ("line",), list(HD), WIRE, [NOMINAL_CORNER], None, CASE_STACK)


# Hand values in real runs

@pytest.mark.tools
@pytest.mark.parametrize("sections, tolerance_pct", [(20, 0.5), (40, 0.05)])
def test_line_alone_meets_the_hand_value(hand_runs, sections, tolerance_pct):
    result = hand_runs[f"line_{sections}"]
    delay = result.values["line_delay"]
    error_pct = (delay - KNOWN_HAND_S) / KNOWN_HAND_S * 100.0
    print(f"{sections} sections: far end {result.values['line_far_end_v']:.4f} V, 50 % at {delay * 1e12:.4f} ps "
          f"against 0.3787 R C = {KNOWN_HAND_S * 1e12:.4f} ps ({error_pct:+.4f} %)")
    assert not result.cached
    assert result.values["line_far_end_v"] > 0.9
    assert abs(error_pct) < tolerance_pct


@pytest.mark.tools
@pytest.mark.parametrize("driver, polarity", [("hd", "n"), ("hd", "p"), ("g5", "n"), ("g5", "p")])
def test_on_current_equals_its_bare_fingers(hand_runs, driver, polarity):
    current = hand_runs["current"]
    driver_a = current.values[f"{driver}_{polarity}_driver"]
    fingers_a = current.values[f"{driver}_{polarity}_fingers"]
    print(f"{driver} {polarity} at {NOMINAL_CORNER}: driver {driver_a * 1e6:.4f} uA, bare fingers "
          f"{fingers_a * 1e6:.4f} uA")
    assert not current.cached
    assert fingers_a > 1e-6
    assert abs(driver_a - fingers_a) / fingers_a < 0.01


@pytest.mark.tools
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_hd_on_current_is_four_hand_written_fingers(hand_runs, polarity):
    driver_a = hand_runs["current"].values[f"hd_{polarity}_driver"]
    finger = hand_runs["finger"]
    one_a = finger.values[f"finger_{polarity}"]
    print(f"hd {polarity} at {NOMINAL_CORNER}: driver {driver_a * 1e6:.4f} uA, 4 x one-finger deck "
          f"{4 * one_a * 1e6:.4f} uA")
    assert not finger.cached
    assert one_a > 1e-6
    assert abs(driver_a - 4 * one_a) / (4 * one_a) < 0.001


# Limits of the two checks

def line_result(values):
    return Result("line", values, 0.1, False, Path("runs/line"))


@pytest.mark.parametrize("offset_pct, misses", [(-1.01, True), (-0.99, False), (0.99, False), (1.01, True)])
def test_line_check_limit(line_inputs, offset_pct, misses):
    hand = hand_line_delay(line_inputs.point, line_inputs.wire.length_um)
    check = line_check(line_result({"line_far_end_v": 0.98, "line_delay": hand * (1 + offset_pct / 100)}), hand,
                       line_inputs)
    run = DriveRun(line_inputs, COMMAND, "test", str(CONFIG), line=check)
    summary = [line for line in summary_lines(run) if line.startswith("line alone")]
    print(f"delay {offset_pct:+.2f} % off: hand_error_pct {check.error_pct:.4f}; {summary[0]}")
    assert line_inputs.setup.line_hand_max_pct == 1.0
    assert check.limit == 1.0
    assert check.error_pct == pytest.approx(abs(offset_pct), rel=1e-9)
    assert check.misses is misses
    assert summary[0].endswith("misses" if misses else "passes")


@pytest.mark.parametrize("values", [
    {"line_far_end_v": 0.42},
    {"line_far_end_v": 0.5},
    {"line_far_end_v": 0.42, "line_delay": 80e-12},
    {"line_far_end_v": 0.98},
], ids=["below_half", "at_half", "below_half_with_delay", "no_delay"])
def test_line_far_end_that_never_crossed_is_100_pct(line_inputs, values):
    hand = hand_line_delay(line_inputs.point, line_inputs.wire.length_um)
    check = line_check(line_result(values), hand, line_inputs)
    print(f"{values}: hand_error_pct {check.error_pct:g}, delay {check.delay_s}")
    assert check.error_pct == 100.0
    assert check.delay_s is None
    assert check.misses


@pytest.mark.parametrize("offset_pct, misses", [(-1.01, True), (-0.99, False), (0.99, False), (1.01, True)])
def test_on_current_limit(line_inputs, offset_pct, misses):
    item = Current(NOMINAL_CORNER, "hd", "n", 1.8, 400e-6 * (1 + offset_pct / 100), 400e-6)
    other = Current(NOMINAL_CORNER, "hd", "p", 1.8, 100.2e-6, 100e-6)
    assert line_inputs.setup.on_current_max_pct == 1.0
    assert item.error_pct == pytest.approx(abs(offset_pct), rel=1e-9)

    # Judge the worst side with the failing one first and last
    for order in ((item, other), (other, item)):
        currents = {(current.corner, current.driver, current.polarity): current for current in order}
        run = DriveRun(line_inputs, COMMAND, "test", str(CONFIG), currents=currents)
        assert run.worst_current is item
        assert run.current_misses is misses
    print(f"driver {offset_pct:+.2f} % off its fingers: on_current_error_pct {item.error_pct:.4f}, "
          f"{'misses' if misses else 'passes'}")


def test_check_bounds_equal_the_locked_rows():
    # Hold each [drive] bound to the locked row that judges its figure
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    setup = read_drive(load_config(CONFIG))
    for name, figure, bound in (("drive_line_hand", "line.hand_error_pct", setup.line_hand_max_pct),
                                ("drive_on_current", "current.on_current_error_pct", setup.on_current_max_pct)):
        print(f"{name}: locked max {rows[name]['max']}, [drive] {bound}")
        assert rows[name]["figure"] == figure
        assert float(rows[name]["max"]) == bound


def test_step_bound_equals_its_row():
    # Hold [drive] step_error_max_pct to the project's row drive_step, which is not locked yet
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "suvira.toml").read_text())["spec"]}
    bound = read_drive(load_config(CONFIG)).step_error_max_pct
    print(f"drive_step: max {rows['drive_step']['max']}, [drive] {bound}")
    assert rows["drive_step"]["figure"] == "drive.step_error_pct"
    assert float(rows["drive_step"]["max"]) == bound == 0.05


@pytest.mark.parametrize("many_s, expected", [(10.0, 0.1), (6.004, 1e-4)])
def test_time_per_point_from_two_decks(many_s, expected):
    from suvira.drive.speed import per_point

    print(f"41 points in {many_s} s, one in 6.0 s: {per_point(6.0, many_s, 41):.6f} s per point")
    assert per_point(6.0, many_s, 41) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("many_s", [6.0, 5.78])
def test_time_per_point_that_is_not_resolved_fails(many_s):
    from suvira.drive.speed import per_point

    with pytest.raises(DriveError, match="not resolved"):
        per_point(6.0, many_s, 41)


# Worst picker

def test_worst_picks_the_greatest_and_the_first_of_equals():
    def value(item):
        return item[1]

    low, high = ("low", 1.0), ("high", 2.0)
    assert worst([low, high], value) is high
    assert worst([high, low], value) is high
    assert worst([low, high, ("lower", -3.0)], value) is high
    first, second = ("first", 2.0), ("second", 2.0)
    assert worst([first, second], value) is first
    assert worst([second, first], value) is second
    assert worst([low, first, second], value) is first
    with pytest.raises(DriveError, match="nothing to pick the worst of"):
        worst([], value)
    print("worst: greatest in both orders, first of equal ones, refuses nothing")


# Supply rule

def test_configuration_has_a_low_supply_corner(setup):
    low = [corner.name for corner in setup.corners if corner.vdd == setup.low_v]
    print(f"low supply {setup.low_v:g} V at {', '.join(low)}")
    assert setup.low_v == 1.2 and setup.core_v == 1.8
    assert low == ["tt_025C_1v20", "ss_125C_1v20"]


def test_configuration_without_a_low_supply_corner_fails(tmp_path):
    config = load_config(without_low_corners(tmp_path))
    with pytest.raises(DriveError) as error:
        read_drive(config)
    print(error.value)
    assert re.search(r"no drive corner runs at the low supply 1\.2 V \(supply\.low_v\); the corners are "
                     r"tt_025C_1v80 \(1\.8 V\), ff_n40C_1v80 \(1\.8 V\)$", str(error.value))


def test_supply_rule(config, setup):
    corners = by_name(setup.corners)
    g5 = device_class("nfet_g5v0d10v5")[1]
    assert g5 == 5.0
    assert driver_supply(setup, corners["tt_025C_1v80"], g5) == 5.0
    assert driver_supply(setup, corners["tt_025C_1v20"], g5) == 1.2
    for corner in setup.corners:
        assert driver_supply(setup, corner, 1.8) == corner.vdd

    # Check the supplies a run of every driver at every corner is planned with
    devices = "nfet_01v8,nfet_01v8_lvt,pfet_01v8,pfet_01v8_hvt,nfet_g5v0d10v5,pfet_g5v0d10v5".split(",")
    inputs = read_inputs(config, ("current",), devices, None, (), None, CASE_STACK)
    expected = {"tt_025C_1v80": (1.8, 5.0), "tt_025C_1v20": (1.2, 1.2), "ss_125C_1v20": (1.2, 1.2),
                "ff_n40C_1v80": (1.8, 5.0)}
    assert [driver.name for driver in inputs.drivers] == ["hd", "std", "lvt", "lvt_hvt", "g5"]
    for corner in inputs.corners:
        core, g5_supply = expected[corner.name]
        for driver in inputs.drivers:
            want = g5_supply if driver.name == "g5" else core
            assert inputs.supplies[(corner.name, driver.name)] == want, (corner.name, driver.name)
        print(f"{corner.name}: 1.8 V drivers at {core:g} V, g5 at {g5_supply:g} V")


@pytest.mark.tools
def test_nominal_corner_run_says_the_low_supply_is_not_run(config, cache, end_to_end, tmp_path):
    log, printout = io.StringIO(), io.StringIO()
    out = tmp_path / "nominal"
    run = run_drive(config, ("line",), list(HD), WIRE, [NOMINAL_CORNER], None, CASE_STACK, out, cache, COMMAND, "test",
                    workers=2, log=log)
    print_result(run, printout)
    report = (out / "report.md").read_text()
    print(log.getvalue() + printout.getvalue())
    assert not run.inputs.low_supply_run
    assert "drive: no corner of this run is at the low supply 1.2 V\n" in log.getvalue()
    assert "low supply" not in printout.getvalue()
    assert "No corner of this run is at the low supply 1.2 V, so the low-supply rule is not exercised here." in report

    # Check that the low-supply run says nothing of the kind
    first = end_to_end[0]
    assert first.run.inputs.low_supply_run
    for text in (first.log, first.printout, (first.out / "report.md").read_text()):
        assert "low supply" not in text.lower()


# R(T)

@pytest.mark.parametrize("layer", ["met1", "met2"])
def test_r_factor_follows_the_kit(config, files, tmp_path, layer):
    stack = CASE_STACK if layer == "met1" else met2_stack(tmp_path / "stack")
    inputs = read_inputs(config, ("line",), list(HD), f"{layer}:1500um", [NOMINAL_CORNER], None, stack)
    tc1, tc2, tnom = kit_coefficients(files["rc_models"], layer)
    assert inputs.tc == pytest.approx((tc1, tc2, tnom), rel=1e-12)
    for temp in (-40.0, 30.0, 125.0):
        delta = temp - tnom
        closed = 1.0 + tc1 * delta + tc2 * delta * delta
        factor = r_factor(inputs.tc, temp)
        print(f"{layer} at {temp:g} C: r_factor {factor:.6f}, closed form {closed:.6f} (tc1 {tc1:g}, tc2 {tc2:g}, "
              f"tnom {tnom:g})")
        assert factor == pytest.approx(closed, rel=1e-12)
    assert tnom == 30.0
    assert r_factor(inputs.tc, tnom) == 1.0


@pytest.mark.parametrize("temps, extrapolated", [("150,-55", True), ("125,-40", False), ("125.5,-40.5", True)])
def test_extra_temperatures_outside_the_kit_are_extrapolated(config, tmp_path, temps, extrapolated):
    inputs = read_inputs(config, ("wire",), list(HD), WIRE, [NOMINAL_CORNER], temps, CASE_STACK,
                         fit_folder=CASE_FIT)
    hd = inputs.drivers[0]
    window = Window(edge_at=1.7e-10, ramp=1.7e-10, stop={"fall": 1.3e-9, "rise": 3e-9},
                    step={"fall": 2e-12, "rise": 4e-12})
    fine = Window(edge_at=1.7e-10, ramp=1.7e-10, stop={"fall": 2.4e-9, "rise": 5.7e-9},
                  step={"fall": 2e-13, "rise": 4e-13})
    values = {f"{point}_single_{name}": value for point in ("nominal", "fine") for name, value in (
        ("delay_fall", 300e-12), ("slew_fall", 310e-12), ("delay_rise", 900e-12), ("slew_rise", 1100e-12))}

    # Build each corner's far end from a made-up deck result
    run = DriveRun(inputs, COMMAND, "test", str(CONFIG))
    for corner in inputs.corners:
        result = Result(f"drive_hd_{corner.name}", values, 7.0, False, tmp_path / "runs" / corner.name)
        plan = made_up_plan(window, fine, r_factor(inputs.tc, corner.temp))
        run.far_ends.append(far_end(result, corner, hd, inputs.supplies[(corner.name, "hd")], plan))
    write_outputs(run, tmp_path)

    # Read the marks back from the rows, report.md and results.csv
    rows = {row[0]: row for row in far_end_rows(run)}
    report = (tmp_path / "report.md").read_text()
    with open(tmp_path / "results.csv", newline="") as handle:
        results = {row["corner"]: row for row in csv.DictReader(handle)}
    extra = [corner for corner in inputs.corners if corner.extra]
    assert [corner.temp for corner in extra] == [float(text) for text in temps.split(",")]
    assert sorted(rows) == sorted(results) == sorted(corner.name for corner in inputs.corners)
    for corner in inputs.corners:
        marked = extrapolated and corner.extra
        temperature = f"{corner.temp:g} *extrapolated*" if marked else f"{corner.temp:g}"
        print(f"{corner.name}: temperature column {rows[corner.name][3]!r}, results.csv extrapolated "
              f"{results[corner.name]['extrapolated']}")
        assert rows[corner.name][3] == temperature
        assert f"| {corner.name} | hd | 1.8 | {temperature} |" in report
        assert results[corner.name]["extrapolated"] == str(marked)
        assert float(results[corner.name]["r_factor"]) == pytest.approx(r_factor(inputs.tc, corner.temp), rel=1e-12)
    assert ("*extrapolated*" in report) is extrapolated


# Bad input

def left_out_stack(folder):
    def mark(info):
        info["layers"]["met1"] = "left out"
        info["left_out"]["met1"] = {"reason": LEFT_OUT_REASON}

    return copy_stack(folder, edit_info=mark)


def thresholds_config(folder):
    liberty = DRIVE_CASES / "no_slew_upper_rise.lib"
    relative = os.path.relpath(liberty, Path(os.environ["PDK_ROOT"]) / "sky130A")
    return altered_config(folder, r'(?m)^thresholds = "[^"]*"$', f'thresholds = "{relative}"')


def edited_fit(folder, edit=None, text=None):
    """A copy of the case fit, its model.json edited in place or replaced by TEXT."""
    shutil.copytree(CASE_FIT, folder)
    path = folder / "model.json"
    if text is not None:
        path.write_text(text)
    else:
        model = json.loads(path.read_text())
        edit(model)
        path.write_text(json.dumps(model, indent=1))
    return ["--fit", str(folder)]


def fit_without_model(folder):
    arguments = edited_fit(folder, text="")
    (folder / "model.json").unlink()
    return arguments


def drop_models(structure, quantity=None):
    def edit(model):
        model["models"] = [entry for entry in model["models"] if not (
            entry["structure"] == structure and quantity in (None, entry["quantity"]))]
    return edit


def set_stack(key, value):
    def edit(model):
        model["stack"][key] = value
    return edit


def set_coefficient(structure, quantity, order, term, value):
    def edit(model):
        [entry] = [entry for entry in model["models"]
                   if entry["structure"] == structure and entry["quantity"] == quantity]
        entry["coefficients"][order][term] = value
    return edit


BAD_INPUTS = {
    "missing_fit": (lambda folder: ["--fit", str(folder / "absent")],
                    r"no fit folder \S+/absent; suvira fit \S+/stack --out \S+/absent makes it$"),
    "fit_without_model": (lambda folder: fit_without_model(folder / "fit"),
                          r"fit/model\.json is missing; suvira fit \S+/stack --out \S+/fit makes it$"),
    "empty_model": (lambda folder: edited_fit(folder / "fit", text=""), r"model\.json can't be read \(Expecting value"),
    "garbled_model": (lambda folder: edited_fit(folder / "fit", text='{"stack": {"command": "suvira stack"'),
                      r"model\.json can't be read \(Expecting"),
    "model_without_models": (lambda folder: edited_fit(folder / "fit", text='{"stack": {}}'),
                             r"model\.json holds no stack table and models list; rerun suvira fit"),
    "model_without_the_pair": (lambda folder: edited_fit(folder / "fit", drop_models("met1_pair_w1_s1")),
                               r"holds 0 models of Cg of met1_pair_w1_s1, not one; rerun suvira fit$"),
    "model_without_R": (lambda folder: edited_fit(folder / "fit", drop_models("met1_single_w1", "R")),
                        r"holds 0 models of R of met1_single_w1, not one; rerun suvira fit$"),
    "model_without_order_2": (
        lambda folder: edited_fit(folder / "fit", lambda model: [entry["coefficients"].pop("2")
                                                                 for entry in model["models"]]),
        r"R of met1_single_w1 has no order-2 coefficients; rerun suvira fit$"),
    "garbled_coefficient": (lambda folder: edited_fit(folder / "fit", set_coefficient("met1_pair_w1_s1", "Cp", "2",
                                                                                      "dCp_w_tm", "0.1")),
                            r"Cp of met1_pair_w1_s1 has dCp_w_tm = '0\.1', not a number; rerun suvira fit$"),
    "fit_of_another_commit": (lambda folder: edited_fit(folder / "fit", set_stack("commit", "0123456789ab")),
                              r"fitted to the stack made by `suvira stack [^`]+` at commit 0123456789ab, but \S+ "
                              r"was made by `suvira stack [^`]+` at commit b68a5d1037b2; rerun suvira fit"),
    "fit_of_another_command": (lambda folder: edited_fit(folder / "fit", set_stack("command", "suvira stack --pdk "
                                                                                   "nokit --out build/stack")),
                               r"fitted to the stack made by `suvira stack --pdk nokit --out build/stack` at commit "
                               r"b68a5d1037b2, but"),
    "device_not_in_kit": (lambda folder: ["--devices", "nfet_nokit,pfet_01v8_hvt"],
                          r"nfet_nokit is not defined in \S+models_fet\.spice\. Its MOSFETs are"),
    "lone_device_of_a_class": (lambda folder: ["--devices", "nfet_01v8,pfet_01v8_hvt,nfet_g5v0d10v5"],
                               r"the 5 V class has only nfet_g5v0d10v5; an inverter needs an n and a p device"),
    "left_out_layer": (lambda folder: ["--stack", str(left_out_stack(folder / "stack"))],
                       rf"met1 is left out by the stack, so it has no wire model: {LEFT_OUT_REASON}$"),
    "wire_without_length": (lambda folder: ["--wire", "met1"], r"--wire met1 gives no length"),
    "zero_length": (lambda folder: ["--wire", "met1:0um"], r"--wire length must be above 0, not 0um$"),
    "negative_length": (lambda folder: ["--wire", "met1:-5um"], r"--wire length must be above 0, not -5um$"),
    "unknown_corner": (lambda folder: ["--corner", "tt_025C_nokit"],
                       r"unknown corner tt_025C_nokit; the configuration has tt_025C_1v80"),
    "missing_stack": (lambda folder: ["--stack", str(folder / "absent")],
                      r"no stack folder \S+/absent; suvira stack --out \S+/absent makes it$"),
    "no_single_of_the_wire": (
        lambda folder: ["--stack", str(copy_stack(folder / "stack", keep_row=lambda row: row["kind"] != "single"))],
        r"samples\.csv holds no single wire of met1; rerun suvira stack$"),
    "layer_not_in_stack": (lambda folder: ["--wire", "met2:1500um"], r"has no layer met2; it holds met1$"),
    "liberty_without_slew_upper_rise": (lambda folder: ["--config", str(thresholds_config(folder / "config"))],
                                        r"no_slew_upper_rise\.lib has no slew_upper_threshold_pct_rise$"),
    "no_low_supply_corner": (lambda folder: ["--config", str(without_low_corners(folder / "config"))],
                             r"no drive corner runs at the low supply 1\.2 V"),
}


@pytest.mark.parametrize("case", list(BAD_INPUTS))
def test_bad_input_fails_and_writes_nothing(pdk_root, tmp_path, capsys, case):
    extra, match = BAD_INPUTS[case]
    out = tmp_path / "out"
    cache = tmp_path / "cache"
    arguments = ["drive", "--devices", ",".join(HD), "--wire", WIRE, "--corner", LOW_CORNER, "--stack", str(CASE_STACK),
                 "--fit", str(CASE_FIT), "--out", str(out), "--cache", str(cache), "--config", str(CONFIG)]
    status = main(arguments + extra(tmp_path))
    error = capsys.readouterr().err
    print(f"{case}: exit {status}, {error.strip()}")
    assert status == 1
    assert error.startswith("suvira drive: error: ")
    assert re.search(match, error.strip().removeprefix("suvira drive: error: ")), error
    assert not out.exists()
    assert not out.with_name("out.partial").exists()
    assert not cache.exists()


@pytest.mark.parametrize("output, match", [
    ("line_far_end_v = 0.98x", r"unparsed value in 'line_far_end_v = 0\.98x'"),
    ("line_far_end_v 0.98", r"not printed: line_far_end_v"),
], ids=["garbled_value", "garbled_line"])
def test_garbled_deck_output_fails_and_writes_nothing(config, tmp_path, monkeypatch, output, match):
    fake_tool(tmp_path / "bin", "ngspice", STAND_IN_NGSPICE.format(output=output), monkeypatch)
    cache = tmp_path / "cache"
    cache.mkdir()
    out = tmp_path / "out"
    with pytest.raises(SuviraError, match=match) as error:
        run_drive(config, ("line",), list(HD), WIRE, [NOMINAL_CORNER], None, CASE_STACK, out, cache, COMMAND, "test",
                  workers=2, log=io.StringIO())
    print(f"{output!r}: {error.value}")
    assert not out.exists()
    assert not out.with_name("out.partial").exists()
    assert [path.name for path in cache.iterdir() if path.name != ngspice.LOCKS] == []


# The hd driver and the sign-off corners

def roles(device, ports):
    """Gate, body and channel ends of a device. The ends are sorted because the kit's cells swap drain and source."""
    return ports[device.gate], ports[device.body], tuple(sorted((ports[device.drain], ports[device.source])))


def test_hd_driver_and_load_are_the_kit_inverters(setup, files):
    hd = by_name(setup.drivers)["hd"]
    kit_ports = {"A": "in", "Y": "out", "VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
    deck_ports = {"in": "in", "out": "out", "vss": "vss", "vdd": "vdd"}
    for cell, written, fingers, n_w, p_w in (
            ("sky130_fd_sc_hd__inv_4", driver_subckt(hd), hd.fingers, hd.n_w_um, hd.p_w_um),
            ("sky130_fd_sc_hd__inv_1", load_subckt(hd), 1, hd.load_n_w_um, hd.load_p_w_um)):
        kit = read_subckt(files["cell_netlist"], cell)
        kit_devices = sorted((device.model, device.w_um, device.l_um, roles(device, kit_ports))
                             for device in kit.devices)

        # Compare the configuration, then the subcircuit the driver writer draws
        configured = sorted([(PREFIX + hd.n, n_w, hd.l_um, ("in", "vss", ("out", "vss")))] * fingers
                            + [(PREFIX + hd.p, p_w, hd.l_um, ("in", "vdd", ("out", "vdd")))] * fingers)
        lines = written.splitlines()
        assert lines[0].split()[2:] == ["in", "out", "vdd", "vss"]
        drawn = sorted((device.model, device.w_um, device.l_um, roles(device, deck_ports))
                       for device in (parse_device(line, cell) for line in lines[1:-1]))
        print(f"{cell}: {len(kit.devices)} devices, {kit_devices[0][:3]} and {kit_devices[-1][:3]}")
        assert [device_class(model)[0] for model, *_ in kit_devices].count("n") == fingers
        assert configured == kit_devices
        assert drawn == kit_devices


def test_drive_corners_are_the_signoff_corners():
    keys = ("name", "process", "vdd", "temp")
    drive = [tuple(entry[key] for key in keys) for entry in tomllib.loads(CONFIG.read_text())["drive"]["corner"]]
    signoff = [tuple(entry[key] for key in keys) for entry in tomllib.loads(LIMITS.read_text())["corner"]]
    print("corners:", ", ".join(name for name, *_ in signoff))
    assert signoff
    assert sorted(drive) == sorted(signoff)
    assert len(set(drive)) == len(drive)


# End to end

@pytest.mark.tools
def test_end_to_end_writes_its_outputs(end_to_end):
    first = end_to_end[0]
    assert sorted(path.name for path in first.out.iterdir() if path.is_file()) == \
        ["figures.txt", "report.md", "results.csv"]
    assert not first.out.with_name("first.partial").exists()
    figures = figures_of(first.out / "figures.txt")
    print("figures:", figures)
    wanted = ["hand_error_pct", "on_current_error_pct"] + [f"hd_{name}_ps_{LOW_CORNER}" for name in FAR_END_NAMES]
    missing = [name for name in wanted if name not in figures]
    assert not missing, f"figures.txt lacks {missing}"
    assert figures["hand_error_pct"] < 1.0
    assert figures["on_current_error_pct"] < 1.0
    [item] = first.run.far_ends
    for name in FAR_END_NAMES:
        assert figures[f"hd_{name}_ps_{LOW_CORNER}"] == pytest.approx(item.values[name] * 1e12, rel=1e-5)
        assert item.values[name] > 0
    with open(first.out / "results.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    points = {point.line.name for point in first.run.inputs.wire_set.points}
    assert len(points) == 39
    assert sorted((row["line"], row["point"]) for row in rows) == \
        sorted((line, point) for line in ("single", "coupled") for point in points | {"fine"})
    [row] = [row for row in rows if (row["line"], row["point"]) == ("single", "nominal_direct")]
    assert (row["corner"], row["driver"], float(row["supply_v"])) == (LOW_CORNER, "hd", 1.2)
    assert float(row["delay_fall_s"]) == item.values["delay_fall"]
    assert "| tt_025C_1v20 | hd | 1.2 | 25 |" in (first.out / "report.md").read_text()


@pytest.mark.tools
def test_end_to_end_fall_delay_lies_above_the_line_alone(end_to_end, files):
    run = end_to_end[0].run
    inputs = run.inputs
    tc1, tc2, tnom = kit_coefficients(files["rc_models"], inputs.wire.layer)
    delta = 25.0 - tnom
    r_ohm = inputs.point.r_ohm_per_um * inputs.wire.length_um * (1 + tc1 * delta + tc2 * delta * delta)
    c_f = inputs.point.c_af_per_um * 1e-18 * inputs.wire.length_um
    line_alone = 0.3787 * r_ohm * c_f
    [item] = run.far_ends
    fall = item.values["delay_fall"]
    print(f"fall delay {fall * 1e12:.2f} ps; line alone at 25 C {line_alone * 1e12:.2f} ps ({r_ohm:.1f} ohm, "
          f"{c_f * 1e15:.2f} fF), ten times {10 * line_alone * 1e12:.1f} ps")
    assert item.temp == 25.0
    assert line_alone < fall < 10 * line_alone


@pytest.mark.tools
def test_end_to_end_rerun_reads_the_cache(end_to_end):
    first, second = end_to_end
    names = {"line", f"current_{LOW_CORNER}", f"drive_hd_{LOW_CORNER}"}
    assert set(first.run.deck_times) == set(second.run.deck_times) == names
    assert not any(cached for _, cached in first.run.deck_times.values())
    assert all(cached for _, cached in second.run.deck_times.values())
    assert all(item.cached for item in second.run.far_ends)

    # Read the deck table of the second report
    report = (second.out / "report.md").read_text()
    decks = report.split("## Decks", 1)[1]
    rows = [line.split("|")[1:-1] for line in decks.splitlines() if line.startswith("| ") and "---" not in line]
    table = {cells[0].strip(): cells[2].strip() for cells in rows[1:]}
    assert table == {name: "yes" for name in names}
    assert (second.out / "figures.txt").read_text() == (first.out / "figures.txt").read_text()

    share = second.seconds / first.seconds
    print(f"first run {first.seconds:.2f} s, cached rerun {second.seconds:.2f} s ({100 * share:.1f} %)")
    assert share < 0.05


# Step check

QUANTITIES = ("delay_fall", "slew_fall", "delay_rise", "slew_rise")
COARSE = Window(edge_at=1.7e-10, ramp=1.7e-10, stop={"fall": 1.0e-9, "rise": 1.4e-9},
                step={"fall": 2.7e-12, "rise": 4.1e-12})
FINE = Window(edge_at=1.7e-10, ramp=1.7e-10, stop={"fall": 1.7e-9, "rise": 2.5e-9},
              step={"fall": 2.7e-13, "rise": 4.1e-13})


def made_up_far_end(corner, driver, values, fine, folder):
    """A far end built from a made-up deck result of VALUES and their FINE rerun, both in ps by quantity."""
    printed = {f"nominal_single_{name}": value * 1e-12 for name, value in values.items()}
    printed.update({f"fine_single_{name}": value * 1e-12 for name, value in fine.items()})
    result = Result(f"drive_{driver.name}_{corner.name}", printed, 7.0, False, folder)
    return far_end(result, corner, driver, 1.8, made_up_plan(COARSE, FINE, 1.0))


def made_up_plan(window, fine, factor):
    """The plan of a deck of the nominal single line alone, as far_end reads it."""
    return WirePlan(None, window, fine, factor, None, (LinePoint("nominal", 1.0, 1.0),))


def step_run(config, tmp_path, decks):
    """A run of made-up decks, each a (values, fine) pair in ps, at the nominal corner."""
    inputs = read_inputs(config, ("wire",), list(HD), WIRE, [NOMINAL_CORNER], None, CASE_STACK, fit_folder=CASE_FIT)
    run = DriveRun(inputs, COMMAND, "test", str(CONFIG))
    for index, (values, fine) in enumerate(decks):
        run.far_ends.append(made_up_far_end(inputs.corners[0], inputs.drivers[0], values, fine, tmp_path / str(index)))
    return run


def quantities(**changed):
    values = {"delay_fall": 200.0, "slew_fall": 210.0, "delay_rise": 350.0, "slew_rise": 400.0}
    return {**values, **changed}


@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("error_pct, misses", [(0.049, False), (0.051, True), (-0.049, False), (-0.051, True)])
def test_step_error_limit(config, tmp_path, quantity, error_pct, misses):
    fine = quantities()
    values = quantities(**{quantity: fine[quantity] * (1 + error_pct / 100)})
    run = step_run(config, tmp_path, [(values, fine)])
    error = run.worst_step
    print(f"{quantity} {error_pct:+.3f} % off the fine run: step_error_pct {error.error_pct:.5f}, "
          f"{'misses' if run.step_misses else 'passes'}")
    assert run.inputs.setup.step_error_max_pct == 0.05
    assert error.name == quantity
    assert error.error_pct == pytest.approx(abs(error_pct), rel=1e-9)
    assert run.step_misses is misses
    assert f"step_error_pct = {error.error_pct!r}" in figure_lines(run)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_step_error_picks_the_worst_over_decks_and_edges(config, tmp_path, order):
    # Give the first deck its worst at the rise delay and the second at the fall slew, a little larger
    fine = quantities()
    first = quantities(delay_rise=350.0 * 1.0003, slew_fall=210.0 * 1.0001)
    second = quantities(slew_fall=210.0 * (1 - 0.0004), delay_rise=350.0 * 1.0002)
    decks = [(first, fine), (second, fine)]
    if order == "worst first":
        decks.reverse()
    run = step_run(config, tmp_path, decks)
    error = run.worst_step
    print(f"{order}: worst step error {error.error_pct:.5f} % at the {error.name}")
    assert (error.name, error.value) == ("slew_fall", 210.0 * (1 - 0.0004) * 1e-12)
    assert error.error_pct == pytest.approx(0.04, rel=1e-6)
    assert not run.step_misses

    # Swap the edges within one deck, so the worst sits at the other edge
    swapped = quantities(delay_rise=350.0 * 1.0001, slew_fall=210.0 * 1.0003)
    for pair in ([(first, fine)], [(swapped, fine)]):
        picked = step_run(config, tmp_path, pair).worst_step
        assert picked.name == ("delay_rise" if pair[0][0] is first else "slew_fall")


@pytest.mark.parametrize("order", ["single worse", "coupled worse"])
def test_step_error_picks_the_worst_over_the_lines(tmp_path, order):
    # Give one line a rise delay 0.03 % off its rerun and the other 0.045 %
    fine = quantities()
    errors = {"single": 1.0003, "coupled": 1.00045} if order == "coupled worse" else \
        {"single": 1.00045, "coupled": 1.0003}
    printed = {}
    for line, factor in errors.items():
        printed.update({f"nominal_{line}_{name}": value * 1e-12 for name, value in
                        quantities(delay_rise=350.0 * factor).items()})
        printed.update({f"fine_{line}_{name}": value * 1e-12 for name, value in fine.items()})
    corner = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
    driver = SimpleNamespace(name="hd")
    plan = WirePlan(None, COARSE, FINE, 1.0, None, (LinePoint("nominal", 1.0, 1.0, 0.5, 1.5),))
    item = far_end(Result("drive_hd_x", printed, 7.0, False, tmp_path), corner, driver, 1.8, plan)
    error = worst(item.step_errors, lambda step: step.error_pct)
    print(f"{order}: worst step error {error.error_pct:.4f} % on the {error.line} line, {error.name}")
    assert error.line == ("coupled" if order == "coupled worse" else "single")
    assert (error.name, round(error.error_pct, 6)) == ("delay_rise", 0.045)
    assert len(item.step_errors) == 8


@pytest.mark.parametrize("fine_ps", [0.0, -5.0])
def test_fine_value_that_is_not_positive_misses(config, tmp_path, fine_ps):
    run = step_run(config, tmp_path, [(quantities(), quantities(delay_rise=fine_ps))])
    error = run.worst_step
    print(f"fine rise delay {fine_ps:g} ps: step_error_pct {error.error_pct}, misses {run.step_misses}")
    assert error.error_pct == float("inf") and error.name == "delay_rise" and run.step_misses


def test_fine_run_without_a_measurement_fails_the_deck(config, tmp_path):
    from suvira.drive.decks import FINE as FINE_POINT
    from suvira.spice.ngspice import NgspiceError, parse_results

    # Print every value of the sweep and all but one of the fine run
    names = tuple(f"nominal_single_{name}" for name in QUANTITIES) + \
        tuple(f"{FINE_POINT}_single_{name}" for name in QUANTITIES)
    output = "\n".join(f"{name} = 2.0e-10" for name in names if name != "fine_single_slew_rise")
    with pytest.raises(NgspiceError, match="not printed: fine_single_slew_rise"):
        parse_results(output, names, tmp_path / "deck.sp", tmp_path / "deck.log")

    # Refuse a result that lacks it, as a cached entry of an older deck would
    inputs = read_inputs(config, ("wire",), list(HD), WIRE, [NOMINAL_CORNER], None, CASE_STACK, fit_folder=CASE_FIT)
    values = {name: 2.0e-10 for name in names if name != "fine_single_slew_rise"}
    result = Result("drive_hd_x", values, 7.0, False, tmp_path)
    with pytest.raises(DriveError, match="did not print fine_single_slew_rise"):
        far_end(result, inputs.corners[0], inputs.drivers[0], 1.8, made_up_plan(COARSE, FINE, 1.0))


@pytest.mark.parametrize("fastest_ps, step_ps", [
    ({"fall": 200.0, "rise": 300.0}, {"fall": 4.0, "rise": 6.0}),       # each edge follows its own estimate
    ({"fall": 300.0, "rise": 200.0}, {"fall": 6.0, "rise": 4.0}),
    ({"fall": 1000.0, "rise": 1600.0}, {"fall": 8.0, "rise": 8.0}),     # the input ramp rules
    ({"fall": 399.0, "rise": 401.0}, {"fall": 7.98, "rise": 8.0}),      # just either side of the change-over
    ({"fall": 401.0, "rise": 399.0}, {"fall": 8.0, "rise": 7.98}),
])
def test_step_is_the_lesser_of_the_estimate_and_ramp_shares(fastest_ps, step_ps):
    from suvira.drive.decks import drive_window

    # Take a ramp of 160 ps, whose twentieth is 8 ps, the step of an estimate of 400 ps
    slowest = {"fall": 2100e-12, "rise": 3300e-12}
    fastest = {edge: value * 1e-12 for edge, value in fastest_ps.items()}
    window = drive_window(160e-12, slowest, fastest)
    fine = drive_window(160e-12, slowest, fastest, 10, 2)
    print(f"least estimates {fastest_ps}: steps {window.step}, fine {fine.step}")
    for edge in ("fall", "rise"):
        assert window.step[edge] == pytest.approx(step_ps[edge] * 1e-12, rel=1e-12)
        assert fine.step[edge] == pytest.approx(step_ps[edge] * 1e-13, rel=1e-12)

        # Hold each window to three of the edge's greatest estimates after the ramp, and the fine one to six
        assert window.stop[edge] == pytest.approx(2 * 160e-12 + 3 * slowest[edge], rel=1e-12)
        assert fine.stop[edge] == pytest.approx(2 * 160e-12 + 6 * slowest[edge], rel=1e-12)
    assert window.edge_at == fine.edge_at == 160e-12


def deck_numbers(text):
    """The input's parameters and the transient lines of a rendered drive deck by edge, read from its text."""
    params = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param vdd=.*$", text, re.MULTILINE).group(0)))
    sweep, marker, fine = text.partition("\n* fine: ")
    assert marker, "the deck holds no step check"
    falls, rises = sweep.split("\n* far end rises")
    transient = r"^tran (\S+) (\S+) 0 (\S+)$"
    found = {"fall": re.findall(transient, falls, re.MULTILINE), "rise": re.findall(transient, rises, re.MULTILINE)}
    fine_found = re.findall(transient, fine, re.MULTILINE)
    return params, found, dict(zip(("fall", "rise"), fine_found)), len(fine_found)


def test_fine_step_and_windows_are_a_tenth_and_twice_the_decks(config, tmp_path):
    inputs = read_inputs(config, ("wire",), list(HD), WIRE, [NOMINAL_CORNER], None, CASE_STACK, fit_folder=CASE_FIT)
    corner, driver = inputs.corners[0], inputs.drivers[0]
    currents = {(corner.name, driver.name, "n"): Current(corner.name, driver.name, "n", 1.8, 2.4e-3, 2.4e-3),
                (corner.name, driver.name, "p"): Current(corner.name, driver.name, "p", 1.8, 1.1e-3, 1.1e-3)}
    points = [point.line for point in inputs.wire_set.points[:2]]
    plan = wire_plan(inputs, corner, driver, currents, points)
    deck, window, fine = plan.deck, plan.window, plan.fine
    params, found, fine_found, fine_count = deck_numbers(deck.text)
    ramp, edge_at = float(params["tramp"]), float(params["tedge"])
    assert fine_count == 2

    # Read each edge's step and window after the ramp from the deck
    for edge in ("fall", "rise"):
        assert len(found[edge]) == 2 and len(set(found[edge])) == 1
        step, stop, _ = (float(value) for value in found[edge][0])
        fine_step, fine_stop, _ = (float(value) for value in fine_found[edge])
        after, fine_after = stop - edge_at - ramp, fine_stop - edge_at - ramp
        print(f"{edge}: step {step * 1e12:.4f} ps, window {after * 1e9:.4f} ns; fine: step {fine_step * 1e12:.4f} ps, "
              f"window {fine_after * 1e9:.4f} ns")
        assert all(transient[0] == transient[2] for transient in found[edge] + [fine_found[edge]])
        assert fine_step == pytest.approx(step / 10, rel=1e-8)
        assert fine_after == pytest.approx(2 * after, rel=1e-8)
        assert (step, stop, fine_step, fine_stop) == pytest.approx(
            (window.step[edge], window.stop[edge], fine.step[edge], fine.stop[edge]), rel=1e-8)
    assert sorted(deck.expected[-8:]) == sorted(f"fine_{line}_{name}" for line in ("single", "coupled")
                                                for name in QUANTITIES)


def test_slew_is_divided_by_the_library_derate():
    from suvira.drive.decks import measurements
    from suvira.kit.liberty import Thresholds

    thresholds = Thresholds(50, 50, 50, 50, 30, 30, 70, 70, 0.5)
    lines = measurements("nominal", "single", thresholds, 1.2, "fall") + \
        measurements("nominal", "single", thresholds, 1.2, "rise")
    print("\n".join(lines))
    assert "let nominal_single_slew_fall = m_nominal_single_slew_fall / 0.5" in lines
    assert "let nominal_single_slew_rise = m_nominal_single_slew_rise / 0.5" in lines

    # Check the slew thresholds at 30 and 70 % of 1.2 V
    assert any("trig v(far) val=0.84 fall=1 targ v(far) val=0.36 fall=1" in line for line in lines)
    assert any("trig v(far) val=0.36 rise=1 targ v(far) val=0.84 rise=1" in line for line in lines)


# Far end by a second deck, written without the deck writers

KIT_INVERTER_DECK = """* hd far end, second deck: the kit's inv_4 and inv_1 around a 20-section line
.lib "{spice_lib}" {process}
.include "{cells}"
.temp {temp}
.param vstart=0 vend={supply}

vsupply vdd 0 {supply}
vin in 0 pwl(0 {{vstart}} {edge_at} {{vstart}} {edge_end} {{vend}})
xdriver in 0 0 vdd vdd near sky130_fd_sc_hd__inv_4
{line}
xload far 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set numdgt=9
tran {fall_step} {fall_stop} 0 {fall_step}
meas tran fall trig v(in) val={half} rise=1 targ v(far) val={half} fall=1
meas tran slew_fall trig v(far) val={upper} fall=1 targ v(far) val={lower} fall=1
let hand_delay_fall = fall
let hand_slew_fall = slew_fall
print hand_delay_fall hand_slew_fall
alterparam vstart={supply}
alterparam vend=0
reset
tran {rise_step} {rise_stop} 0 {rise_step}
meas tran rise trig v(in) val={half} fall=1 targ v(far) val={half} rise=1
meas tran slew_rise trig v(far) val={lower} rise=1 targ v(far) val={upper} rise=1
let hand_delay_rise = rise
let hand_slew_rise = slew_rise
print hand_delay_rise hand_slew_rise
.endc
.end
"""


def kit_inverter_deck(inputs, corner, point, window, files):
    """A deck of the kit's inv_4 and inv_1 around a line written section by section, at POINT's R and C."""
    supply = inputs.supplies[(corner.name, "hd")]
    length, sections = inputs.wire.length_um, inputs.setup.sections
    r_section = point.r_ohm_per_um * length / sections
    c_half_f = point.c_af_per_um * 1e-18 * length / sections / 2
    nodes = ["near"] + [f"n{index}" for index in range(1, sections)] + ["far"]
    line = "\n".join(f"c{index}a {nodes[index]} 0 {c_half_f!r}\nr{index} {nodes[index]} {nodes[index + 1]} "
                     f"{r_section!r}\nc{index}b {nodes[index + 1]} 0 {c_half_f!r}" for index in range(sections))
    return KIT_INVERTER_DECK.format(
        spice_lib=files["spice_lib"], process=corner.process, cells=files["cell_netlist"], temp=corner.temp,
        supply=supply, edge_at=window.edge_at, edge_end=window.edge_at + window.ramp, line=line,
        fall_step=window.step["fall"], fall_stop=window.stop["fall"], rise_step=window.step["rise"],
        rise_stop=window.stop["rise"], half=supply / 2, lower=0.2 * supply, upper=0.8 * supply)


@pytest.fixture(scope="module")
def second_decks(config, files, cache, tmp_path_factory):
    """hd at the nominal corner: the project's deck of two points and its step check, and a second deck of each."""
    from suvira.drive.decks import drive_deck

    inputs = read_inputs(config, ("wire",), list(HD), WIRE, [NOMINAL_CORNER], None, CASE_STACK, fit_folder=CASE_FIT)
    corner, driver = inputs.corners[0], inputs.drivers[0]
    folder = tmp_path_factory.mktemp("second_decks")
    results = run_decks([current_plan(inputs, corner)], folder / "runs", cache, files["spinit"], workers=1)
    currents = read_currents(results, inputs, inputs.corners)
    plan = wire_plan(inputs, corner, driver, currents, [inputs.point])
    window, fine, factor = plan.window, plan.fine, plan.factor

    # Sweep the nominal line and a second one, which the deck reaches by altering the line's elements
    nominal = LinePoint("nominal", inputs.point.r_ohm_per_um * factor, inputs.point.c_af_per_um)
    other = LinePoint("other", nominal.r_ohm_per_um * 1.2, nominal.c_af_per_um * 0.85)
    supply = inputs.supplies[(corner.name, driver.name)]
    text, names = drive_deck(driver, corner, supply, files["spice_lib"], inputs.thresholds, [nominal, other],
                             inputs.wire.length_um, inputs.setup.sections, window, fine)
    second = ("hand_delay_fall", "hand_delay_rise", "hand_slew_fall", "hand_slew_rise")
    decks = [Deck("project", text, names)]
    decks += [Deck(f"kit_{point.name}", kit_inverter_deck(inputs, corner, point, window, files), second)
              for point in (nominal, other)]
    start = time.perf_counter()
    results = run_decks(decks, folder / "runs", cache, files["spinit"], workers=2)
    print(f"second decks ran in {time.perf_counter() - start:.1f} s; steps {window.step}, stops {window.stop}")
    return results


@pytest.mark.tools
@pytest.mark.parametrize("point", ["nominal", "other", "fine"])
def test_far_end_equals_a_second_deck_of_the_kit_inverters(second_decks, point):
    # Hold the sweep's points and the step check's rerun of the nominal one to the kit's own inverters
    project = second_decks["project"].values
    kit = second_decks[f"kit_{'nominal' if point == 'fine' else point}"].values
    for name in QUANTITIES:
        ours, theirs = project[f"{point}_single_{name}"], kit[f"hand_{name}"]
        error = abs(ours - theirs) / theirs * 100
        print(f"{point} {name}: project {ours * 1e12:.4f} ps, second deck of inv_4 {theirs * 1e12:.4f} ps, "
              f"{error:.4f} %")
        assert error < 0.05


# Coupled line against its closed cases

def grounded_neighbour(text):
    """TEXT with the quiet neighbour's driver and load taken out and every node of its line tied to ground."""
    kept = [line for line in text.splitlines() if not line.startswith(("xquiet ", "xqload "))]
    return re.sub(r"\bq(near|far|\d+)\b", "0", "\n".join(kept) + "\n")


@pytest.fixture(scope="module")
def coupled_hand_runs(config, files, cache, tmp_path_factory):
    """hd at the nominal corner: Cp set to zero, and the neighbour tied to ground beside a single line of Cg + Cp."""
    from suvira.drive.decks import drive_deck

    inputs = read_inputs(config, ("wire",), list(HD), WIRE, [NOMINAL_CORNER], None, CASE_STACK, fit_folder=CASE_FIT)
    corner, driver = inputs.corners[0], inputs.drivers[0]
    folder = tmp_path_factory.mktemp("coupled_hand")
    results = run_decks([current_plan(inputs, corner)], folder / "runs", cache, files["spinit"], workers=1)
    currents = read_currents(results, inputs, inputs.corners)
    nominal = inputs.wire_set.nominal.line
    supply = inputs.supplies[(corner.name, driver.name)]

    # Take both decks' windows from the plan of the wire as it is, coupled line included
    plan = wire_plan(inputs, corner, driver, currents, [nominal], step_check=False)
    no_coupling = LinePoint("no_coupling", nominal.r_ohm_per_um, nominal.c_af_per_um, nominal.c_af_per_um, 0.0)
    grounded = LinePoint("grounded", nominal.r_ohm_per_um, nominal.pair_c_af_per_um + nominal.cp_af_per_um,
                         nominal.pair_c_af_per_um, nominal.cp_af_per_um)
    decks = []
    for point, edit in ((no_coupling, None), (grounded, grounded_neighbour)):
        text, names = drive_deck(driver, corner, supply, files["spice_lib"], inputs.thresholds, [point],
                                 inputs.wire.length_um, inputs.setup.sections, plan.window)
        decks.append(Deck(point.name, edit(text) if edit else text, names))
    start = time.perf_counter()
    results = run_decks(decks, folder / "runs", cache, files["spinit"], workers=2)
    print(f"coupled-line hand decks ran in {time.perf_counter() - start:.1f} s; Cg {nominal.pair_c_af_per_um:.4g} "
          f"and Cp {nominal.cp_af_per_um:.4g} aF/um of the pair, Cg {nominal.c_af_per_um:.4g} aF/um of the single")
    return results, decks


@pytest.mark.tools
@pytest.mark.parametrize("point, tolerance_pct", [("no_coupling", 0.1), ("grounded", 0.5)])
def test_coupled_line_by_hand(coupled_hand_runs, point, tolerance_pct):
    # Hold the victim to the single line of the same deck: with Cp zero, and with the neighbour at ground
    results, decks = coupled_hand_runs
    values = results[point].values
    for edge in ("fall", "rise"):
        coupled, single = values[f"{point}_coupled_delay_{edge}"], values[f"{point}_single_delay_{edge}"]
        error = abs(coupled - single) / single * 100
        print(f"{point} {edge}: coupled victim {coupled * 1e12:.4f} ps, single line {single * 1e12:.4f} ps, "
              f"{error:.5f} % (limit {tolerance_pct} %)")
        assert error < tolerance_pct

    # Check that the grounded deck holds no neighbour node, and the other still drives its neighbour
    text = {deck.name: deck.text for deck in decks}
    assert re.search(r"\bq(near|far|\d+)\b", text["grounded"]) is None
    assert "xquiet 0 qnear vdd 0 drv_hd" in text["no_coupling"]


# A model that reproduces the direct solves

def exact_stack(folder):
    """The case stack with the wire's values at the nominal and held-out points set to the case fit's order 2."""
    from suvira.drive.points import model_entry, polynomial

    model = json.loads((CASE_FIT / "model.json").read_text())
    columns = {"R": "r_ohm_per_um", "Cg": "cg_af_per_um", "Cp": "cp_af_per_um"}
    wanted = {"met1_single_w1": ("R", "Cg"), "met1_pair_w1_s1": ("Cg", "Cp")}
    entries = {(structure, quantity): model_entry(model, structure, quantity, CASE_FIT / "model.json")
               for structure, quantities in wanted.items() for quantity in quantities}

    def edit(row):
        if row["structure"] not in wanted or row["set"] not in ("nominal", "held_out"):
            return row
        at = tuple(float(row[name]) for name in ("dw", "dtm", "dtox"))
        for quantity in wanted[row["structure"]]:
            row[columns[quantity]] = repr(polynomial(entries[(row["structure"], quantity)], 2, at))
        return row

    return copy_stack(folder, edit_row=edit)


@pytest.mark.tools
def test_exact_model_gives_no_error(config, cache, tmp_path):
    stack = exact_stack(tmp_path / "stack")
    run = run_drive(config, ("wire",), list(HD), WIRE, [NOMINAL_CORNER], None, stack, tmp_path / "out", cache,
                    COMMAND, "test", workers=2, log=io.StringIO(), fit_folder=CASE_FIT)
    figures = figures_of(tmp_path / "out" / "figures.txt")
    print(f"order 2 reproducing the direct values: delay_error_pct {figures['delay_error_pct']}, slew_error_pct "
          f"{figures['slew_error_pct']}; order 1 {figures['delay_error_order1_pct']:.4g} and "
          f"{figures['slew_error_order1_pct']:.4g}")

    # Check the points before the far ends: order 2 and direct are the same lines
    points = {(point.point, point.source): point.line for point in run.inputs.wire_set.points}
    for (label, source), line in points.items():
        if source == "order2":
            direct = points[(label, "direct")]
            assert (line.r_ohm_per_um, line.c_af_per_um, line.pair_c_af_per_um, line.cp_af_per_um) == \
                (direct.r_ohm_per_um, direct.c_af_per_um, direct.pair_c_af_per_um, direct.cp_af_per_um)
    assert figures["delay_error_pct"] == 0.0
    assert figures["slew_error_pct"] == 0.0
    assert figures["delay_error_order1_pct"] > 0.0
    assert len([error for error in run.errors if error.source == "order2"]) == 12 * 2 * 2 * 2
