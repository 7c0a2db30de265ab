"""Kit reference step."""

import csv
import io
import math
import os
import re
import time
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, ROOT, fake_tool
from suvira.cli import main
from suvira.config import load_config
from suvira.drive.drivers import DriveError, read_drive
from suvira.drive.reference import Comparison, ReferenceRun, StepCheck, read_reference, run_reference
from suvira.drive.run import kit_files
from suvira.kit.liberty import TABLE_NAMES, parse_cell_tables, read_cell_tables, read_cell_text
from suvira.spice.ngspice import Deck, run_decks

CONFIG = ROOT / "suvira.toml"
SIGNOFF = ROOT / "signoff" / "suvira.toml"
HAND = CASES / "kit_reference" / "hand_inv.lib"
HAND_CELL = "hand_inv"
KIT_CELL = "sky130_fd_sc_hd__inv_4"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
COMMAND = "suvira kit (tests)"
NS = 1e-9
PF = 1e-12

# Hand values of hand_inv.lib, in seconds and farads
HAND_TRANSITIONS_S = (0.01e-9, 0.5e-9)
HAND_LOADS_F = (1e-15, 20e-15, 150e-15)
HAND_VALUES_S = {
    "cell_rise": ((31e-12, 52e-12, 215e-12), (83e-12, 104e-12, 279e-12)),
    "cell_fall": ((24e-12, 41e-12, 163e-12), (-6.5e-12, 88e-12, 227e-12)),
    "rise_transition": ((18e-12, 56e-12, 447e-12), (61e-12, 92e-12, 459e-12)),
    "fall_transition": ((12e-12, 37e-12, 288e-12), (44e-12, 65e-12, 299e-12)),
}

# A stand-in ngspice that notes each call in CALLS and prints no value
STAND_IN_NGSPICE = """#!/bin/sh
echo "$@" >> "{calls}"
if [ "$1" = "-v" ]; then
  echo "ngspice-45 stand-in of the kit reference tests"
fi
exit 0
"""

# The kit's own inv_4 into one lumped load, written without the project's deck writers
KIT_CELL_DECK = """* inv_4 fall delay at one index point, second deck of the kit's cell
.lib "{spice_lib}" tt
.include "{cells}"
.temp 25

vsupply vdd 0 1.8
vin in 0 pwl(0 0 {edge_at!r} 0 {edge_end!r} 1.8)
xinv in 0 0 vdd vdd out sky130_fd_sc_hd__inv_4
cload out 0 {load!r}

.control
set num_threads=1
set numdgt=9
tran {step!r} {stop!r} 0 {step!r}
meas tran fall trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
let second_fall_delay = fall
print second_fall_delay
.endc
.end
"""


# Kit text read by regular expressions

def kit_cell_text(path, cell):
    """The text of CELL's group, from its cell line to the next cell line at the same indent."""
    text = Path(path).read_text(encoding="utf-8")
    start = re.search(rf'^([ \t]*)cell \("{re.escape(cell)}"\) \{{', text, re.MULTILINE)
    if start is None:
        pytest.fail(f"{path} has no cell {cell}")
    following = re.compile(rf"^{start.group(1)}cell \(", re.MULTILINE).search(text, start.end())
    assert following is not None, f"{cell} is the last cell of {path}"
    return text[start.start():following.start()]


def kit_table(cell_text, name):
    """Index and values of table NAME, as the numbers written in the file."""
    block = re.search(rf'\b{name} \("[^"]*"\) \{{(.*?)\}}', cell_text, re.DOTALL)
    assert block is not None, f"no {name} table"
    body = block.group(1)

    def numbers(line):
        return [float(item) for item in line.split(",")]

    index_1 = numbers(re.search(r'index_1\("([^"]*)"\)', body).group(1))
    index_2 = numbers(re.search(r'index_2\("([^"]*)"\)', body).group(1))
    rows = re.findall(r'"([^"]*)"', re.search(r"values\((.*?)\);", body, re.DOTALL).group(1))
    return index_1, index_2, [numbers(row) for row in rows]


# Table reader on the hand file

def test_hand_tables_in_seconds_and_farads():
    start = time.perf_counter()
    tables = read_cell_tables(HAND, HAND_CELL)
    print(f"hand_inv read in {1e3 * (time.perf_counter() - start):.1f} ms")
    assert (tables.cell, tables.pin, tables.related_pin) == (HAND_CELL, "Y", "A")
    assert tuple(tables.tables) == TABLE_NAMES

    # Check both axes and every entry, the last row and column included
    for name, expected in HAND_VALUES_S.items():
        table = tables.tables[name]
        print(f"{name}: transitions {table.transitions}, loads {table.loads}, values {table.values}")
        assert table.name == name
        assert table.template == "del_2_3"
        assert table.transitions == pytest.approx(HAND_TRANSITIONS_S, rel=1e-12)
        assert table.loads == pytest.approx(HAND_LOADS_F, rel=1e-12)
        assert len(table.values) == 2
        for row, expected_row in zip(table.values, expected):
            assert row == pytest.approx(expected_row, rel=1e-12)
        assert table.values[-1][-1] == pytest.approx(expected[1][2], rel=1e-12)

    # Check the sign of the delay below zero
    assert tables.tables["cell_fall"].values[1][0] == pytest.approx(-6.5e-12, rel=1e-12)


def test_table_without_index_takes_its_template():
    header, text = read_cell_text(HAND, HAND_CELL)
    assert "cell (" not in header
    assert text.lstrip().startswith(f'cell ("{HAND_CELL}")')

    # Move the template's index, which only rise_transition reads
    moved, count = re.subn(r'(lu_table_template \("del_2_3"\) \{[^}]*?)index_1\("[^"]*"\);\s*index_2\("[^"]*"\);',
                           r'\1index_1("0.0200000000, 0.8000000000");\n'
                           r'        index_2("0.0020000000, 0.0400000000, 0.3000000000");', header)
    assert count == 1
    tables = parse_cell_tables(moved, text, HAND_CELL, "moved template")
    for name, table in tables.tables.items():
        print(f"{name}: transitions {table.transitions}, loads {table.loads}")
        if name == "rise_transition":
            assert table.transitions == pytest.approx((0.02e-9, 0.8e-9), rel=1e-12)
            assert table.loads == pytest.approx((2e-15, 40e-15, 300e-15), rel=1e-12)
        else:
            assert table.transitions == pytest.approx(HAND_TRANSITIONS_S, rel=1e-12)
            assert table.loads == pytest.approx(HAND_LOADS_F, rel=1e-12)


def test_reader_takes_only_the_tables_asked_for():
    tables = read_cell_tables(HAND, HAND_CELL, names=("fall_transition",))
    print(f"asked for fall_transition, got {sorted(tables.tables)}")
    assert list(tables.tables) == ["fall_transition"]


# Table reader on the kit's inv_4

def test_kit_inv_4_tables_match_the_file_text(pdk_root):
    path = pdk_root / KIT_LIBERTY
    start = time.perf_counter()
    tables = read_cell_tables(path, KIT_CELL)
    print(f"{KIT_CELL} read in {time.perf_counter() - start:.2f} s")
    cell_text = kit_cell_text(path, KIT_CELL)

    # Check both ends of each index and the shape of each table
    for name in TABLE_NAMES:
        index_1, index_2, rows = kit_table(cell_text, name)
        table = tables.tables[name]
        print(f"{name}: index_1 {index_1[0]} .. {index_1[-1]} ns, index_2 {index_2[0]} .. {index_2[-1]} pF, "
              f"{len(rows)} x {len(rows[0])} values")
        assert len(table.transitions) == len(index_1) == 7
        assert len(table.loads) == len(index_2) == 7
        assert table.transitions[0] == pytest.approx(index_1[0] * NS, rel=1e-12)
        assert table.transitions[-1] == pytest.approx(index_1[-1] * NS, rel=1e-12)
        assert table.loads[0] == pytest.approx(index_2[0] * PF, rel=1e-12)
        assert table.loads[-1] == pytest.approx(index_2[-1] * PF, rel=1e-12)
        assert [len(row) for row in table.values] == [len(row) for row in rows]

    # Check one entry away from the diagonal
    _, _, rows = kit_table(cell_text, "cell_fall")
    print(f"cell_fall at row 3, column 4: {rows[3][4]} ns, read {tables.tables['cell_fall'].values[3][4]!r} s")
    assert tables.tables["cell_fall"].values[3][4] == pytest.approx(rows[3][4] * NS, rel=1e-12)
    assert rows[3][4] != rows[4][3]
    assert (tables.pin, tables.related_pin) == ("Y", "A")


# Bad input

def broken_copy(folder, edits):
    """A copy of hand_inv.lib with each (old, new) of EDITS made once."""
    text = HAND.read_text()
    for old, new in edits:
        text, found = re.subn(old, new, text)
        assert found == 1, f"{old!r} found {found} times in {HAND}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "hand_inv.lib"
    path.write_text(text)
    return path


def edited_config(folder, liberty=None, edits=()):
    """A copy of suvira.toml that reads LIBERTY for the hand cell, with further (old, new) edits."""
    text = CONFIG.read_text()
    if liberty is not None:
        relative = os.path.relpath(liberty, Path(os.environ["PDK_ROOT"]) / "sky130A")
        edits = ((r'(?m)^thresholds = "[^"]*"$', f'thresholds = "{relative}"'),
                 (rf'(?m)^cell = "{KIT_CELL}"$', f'cell = "{HAND_CELL}"')) + tuple(edits)
    for old, new in edits:
        text, found = re.subn(old, new, text)
        assert found == 1, f"{old!r} found {found} times in {CONFIG}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "suvira.toml"
    path.write_text(text)
    return path


def hand_config(folder, old=None, new=None, edits=(), liberty_edits=()):
    """A configuration of the hand cell, its Liberty file broken by OLD to NEW and LIBERTY_EDITS."""
    liberty_edits = (((old, new),) if old is not None else ()) + tuple(liberty_edits)
    liberty = broken_copy(folder / "liberty", liberty_edits) if liberty_edits else HAND
    return edited_config(folder / "config", liberty, edits)


REFERENCE_TABLE = r"(?ms)^\[drive\.reference\]\n.*?\n\n"
TEMPLATE_INDEX_2 = r'(lu_table_template \("del_2_3"\) \{[^}]*?)\s*index_2\("[^"]*"\);'
CELL_FALL_INDEX_2 = r'(cell_fall \("del_2_3"\) \{[^}]*?)\s*index_2\("[^"]*"\);'

BAD_INPUTS = {
    "missing_cell": (lambda folder: hand_config(folder, r'cell \("hand_inv"\)', 'cell ("hand_buf")'),
                     r"the Liberty file \S+hand_inv\.lib has no cell hand_inv$"),
    "missing_table": (lambda folder: hand_config(folder, r'\s*fall_transition \("del_2_3"\) \{[^}]*\}', ""),
                      r"cell hand_inv in \S+ has 0 fall_transition tables, not one$"),
    "missing_index": (lambda folder: hand_config(folder, liberty_edits=((TEMPLATE_INDEX_2, r"\1"),
                                                                       (CELL_FALL_INDEX_2, r"\1"))),
                      r"cell_fall of hand_inv in \S+ has no index_2, and neither has its template$"),
    "values_short_of_the_index": (
        lambda folder: hand_config(folder, r'"0\.0240000000, 0\.0410000000, 0\.1630000000", \\\n\s*'
                                           r'"-0\.0065000000, 0\.0880000000, 0\.2270000000"',
                                   '"0.0240000000, 0.0410000000", \\\n                        '
                                   '"-0.0065000000, 0.0880000000"'),
        r"cell_fall of hand_inv in \S+ holds 2 x 2 values for 2 transitions and 3 loads$"),
    "index_not_shared": (lambda folder: hand_config(folder, r'index_2\("0\.0010000000, 0\.0200000000, '
                                                            r'0\.1500000000"\);(\s*values\("0\.0310)',
                                                    r'index_2("0.0010000000, 0.0300000000, 0.1500000000");\1'),
                         r"cell_rise of hand_inv has other index points than cell_fall$"),
    "swapped_template_variables": (
        lambda folder: hand_config(folder, r'variable_1 : "input_net_transition";\n(\s*)variable_2 : '
                                           r'"total_output_net_capacitance";',
                                   r'variable_1 : "total_output_net_capacitance";\n\1variable_2 : '
                                   r'"input_net_transition";'),
        r"template del_2_3 in \S+ indexes \('total_output_net_capacitance', 'input_net_transition'\)"),
    "kilosecond_time_unit": (lambda folder: hand_config(folder, r'"1ns"', '"1ks"'),
                             r"time_unit in \S+ has the unit ks, which is not known$"),
    "furlong_time_unit": (lambda folder: hand_config(folder, r'"1ns"', '"1 furlong"'),
                          r"time_unit in \S+ has the unit furlong, which is not known$"),
    "kilofarad_load_unit": (lambda folder: hand_config(folder, r'"pf"', '"kf"'),
                            r"capacitive_load_unit in \S+ has the unit kf, which is not known$"),
    "megasecond_time_unit": (lambda folder: hand_config(folder, r'"1ns"', '"1Ms"'),
                             r"time_unit in \S+ has the unit Ms, which is not known$"),
    "megafarad_load_unit": (lambda folder: hand_config(folder, r'"pf"', '"Mf"'),
                            r"capacitive_load_unit in \S+ has the unit Mf, which is not known$"),
    "library_at_another_supply": (lambda folder: hand_config(folder, r"nom_voltage : 1\.8000000000",
                                                             "nom_voltage : 1.2000000000"),
                                  r"\S+ has nom_voltage 1\.2, but corner tt_025C_1v80 runs at 1\.8$"),
    "no_reference_table": (lambda folder: edited_config(folder / "config", edits=((REFERENCE_TABLE, ""),)),
                           r"suvira\.toml has no \[drive\.reference\] table$"),
    "unknown_corner": (lambda folder: hand_config(folder, edits=((r'(?m)^corner = "tt_025C_1v80"$',
                                                                  'corner = "nokit"'),)),
                       r"\[drive\.reference\] corner 'nokit' is not a configured corner$"),
    "corner_other_than_the_library": (
        lambda folder: hand_config(folder, edits=((r'(?m)^corner = "tt_025C_1v80"$', 'corner = "tt_025C_1v20"'),)),
        r"\S+hand_inv\.lib has nom_voltage 1\.8, but corner tt_025C_1v20 runs at 1\.2$"),
    "unknown_driver": (lambda folder: hand_config(folder, edits=((r'(?m)^driver = "hd"$', 'driver = "nokit"'),)),
                       r"\[drive\.reference\] driver 'nokit' is not a configured driver$"),
    "reference_without_bound": (
        lambda folder: hand_config(folder, edits=((r"(?m)^median_error_max_pct = 25\.0\n", ""),)),
        r"\[drive\.reference\] lacks median_error_max_pct and has unknown keys none$"),
}

BAD_CASES = list(BAD_INPUTS)


def kit_arguments(config, out, cache):
    return ["kit", "--out", str(out), "--cache", str(cache), "--config", str(config)]


@pytest.mark.parametrize("case", BAD_CASES)
def test_bad_input_fails_and_writes_nothing(pdk_root, tmp_path, capsys, monkeypatch, case):
    make, match = BAD_INPUTS[case]
    config = make(tmp_path)

    # Stand in for ngspice, so that an input the readers let through fails at once
    calls = tmp_path / "ngspice_calls"
    fake_tool(tmp_path / "bin", "ngspice", STAND_IN_NGSPICE.format(calls=calls), monkeypatch)
    out, cache = tmp_path / "out", tmp_path / "cache"
    status = main(kit_arguments(config, out, cache))
    error = capsys.readouterr().err
    print(f"{case}: exit {status}, {error.strip()}")
    assert status == 1
    assert error.startswith("suvira kit: error: ")
    assert re.search(match, error.strip().removeprefix("suvira kit: error: ")), error
    assert not calls.exists()
    assert not cache.exists()
    assert not out.exists()
    assert not out.with_name("out.partial").exists()


def test_unbroken_hand_file_passes_the_readers(pdk_root, tmp_path, capsys, monkeypatch):
    # Hold the bad cases to the same setup with the file left whole, which fails only at the stand-in ngspice
    config = hand_config(tmp_path)
    calls = tmp_path / "ngspice_calls"
    fake_tool(tmp_path / "bin", "ngspice", STAND_IN_NGSPICE.format(calls=calls), monkeypatch)
    out, cache = tmp_path / "out", tmp_path / "cache"
    status = main(kit_arguments(config, out, cache))
    error = capsys.readouterr().err
    print(f"unbroken: exit {status}, {error.strip().splitlines()[-1]}")
    assert status == 1
    assert re.search(r"^suvira kit: error: ngspice run failed \(deck \S+current_tt_025C_1v80/deck\.sp, .*\): "
                     r"not printed: hd_n_driver", error, re.MULTILINE), error
    assert calls.read_text().splitlines()[0] == "-v"
    assert not out.exists()
    assert not out.with_name("out.partial").exists()


# Median and bound on made-up comparisons

@pytest.fixture(scope="module")
def reference(pdk_root):
    config = load_config(CONFIG)
    return read_reference(config, read_drive(config))


def comparison(table_ps, ngspice_ps, table="cell_fall", row=0, column=0):
    return Comparison(table, row, column, 100e-12, 10e-15, table_ps * 1e-12, ngspice_ps * 1e-12)


def made_up_run(reference, comparisons, steps=()):
    return ReferenceRun(reference, COMMAND, "test", str(CONFIG), "made up", comparisons=list(comparisons),
                        steps=list(steps))


def off_by(error_pct, table_ps=100.0, table="cell_fall"):
    """A comparison whose error is ERROR_PCT."""
    return comparison(table_ps, table_ps * (1 + error_pct / 100), table)


def test_bound_equals_the_signoff_row(reference):
    rows = {row["name"]: row for row in tomllib.loads(SIGNOFF.read_text())["spec"]}
    row = rows["kit_reference"]
    print(f"kit_reference: max {row['max']} {row['unit']}, [drive.reference] {reference.limit}")
    assert row["figure"] == "kit.median_error_pct"
    assert reference.limit == row["max"] == 25


@pytest.mark.parametrize("errors, expected", [
    ((10.0, 20.0, 40.0), 20.0),
    ((40.0, 20.0, 10.0), 20.0),
    ((20.0, 40.0, 10.0), 20.0),
    ((10.0, 20.0, 40.0, 70.0), 30.0),
    ((70.0, 40.0, 20.0, 10.0), 30.0),
], ids=["odd_rising", "odd_falling", "odd_mixed", "even_rising", "even_falling"])
def test_median_of_unequal_errors(reference, errors, expected):
    run = made_up_run(reference, [off_by(error) for error in errors])
    print(f"errors {errors}: median {run.median_error_pct!r}")
    assert run.median_error_pct == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("table_ps, ngspice_ps, error_pct", [
    (-50.0, -40.0, 20.0),
    (-50.0, -60.0, 20.0),
    (-50.0, 50.0, 200.0),
    (50.0, -50.0, 200.0),
])
def test_table_below_zero_takes_its_magnitude(reference, table_ps, ngspice_ps, error_pct):
    item = comparison(table_ps, ngspice_ps)
    run = made_up_run(reference, [item, off_by(10.0), off_by(300.0)])
    print(f"table {table_ps} ps, ngspice {ngspice_ps} ps: error {item.error_pct!r} %, median {run.median_error_pct!r}")
    assert item.error_pct == pytest.approx(error_pct, rel=1e-9)
    assert run.median_error_pct == pytest.approx(error_pct, rel=1e-9)


def test_table_of_zero_is_an_infinite_error_and_still_a_median(reference):
    zero = comparison(0.0, 5.0)
    assert zero.error_pct == math.inf

    # Put the infinite error below the middle and at the middle
    for items, expected in (([zero, off_by(10.0), off_by(20.0)], 20.0),
                            ([off_by(20.0), zero, off_by(10.0)], 20.0),
                            ([zero, off_by(10.0), zero], math.inf)):
        run = made_up_run(reference, items)
        print(f"errors {[item.error_pct for item in items]}: median {run.median_error_pct!r}, misses {run.misses}")
        assert run.median_error_pct == pytest.approx(expected, rel=1e-9)
        assert run.misses == (expected > reference.limit)


@pytest.mark.parametrize("middle_pct, misses", [(24.99, False), (25.0, False), (25.01, True)])
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_bound_on_the_median(reference, middle_pct, misses, order):
    if middle_pct == 25.0:
        # Take exact binary values, so that the error is 25 % to the last bit
        middle = Comparison("cell_rise", 0, 0, 100e-12, 10e-15, 0.5, 0.625)
        assert middle.error_pct == 25.0
    else:
        middle = off_by(middle_pct, table="cell_rise")
    items = [off_by(3.0), middle, off_by(80.0)]
    if order == "falling":
        items.reverse()
    run = made_up_run(reference, items)
    print(f"{order}: median {run.median_error_pct!r} % against {reference.limit} %, misses {run.misses}")
    assert run.misses is misses


def test_median_of_nothing_fails(reference):
    with pytest.raises(DriveError, match="there is no error to take the median of"):
        made_up_run(reference, []).median_error_pct


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_table_median_and_worst_keep_to_their_table(reference, order):
    fall = [off_by(error, table="cell_fall") for error in (5.0, 12.0, 30.0)]
    rise = [off_by(error, table="cell_rise") for error in (50.0, 60.0, 90.0)]
    if order == "falling":
        fall.reverse()
        rise.reverse()
    run = made_up_run(reference, fall + rise)
    print(f"{order}: cell_fall median {run.table_median('cell_fall'):.4g}, worst "
          f"{run.table_worst('cell_fall').error_pct:.4g}; cell_rise median {run.table_median('cell_rise'):.4g}, "
          f"worst {run.table_worst('cell_rise').error_pct:.4g}")
    assert run.table_median("cell_fall") == pytest.approx(12.0, rel=1e-9)
    assert run.table_worst("cell_fall").error_pct == pytest.approx(30.0, rel=1e-9)
    assert run.table_median("cell_rise") == pytest.approx(60.0, rel=1e-9)
    assert run.table_worst("cell_rise").error_pct == pytest.approx(90.0, rel=1e-9)
    assert run.median_error_pct == pytest.approx((30.0 + 50.0) / 2, rel=1e-9)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_step_is_the_greatest_change(reference, order):
    steps = [StepCheck("fall_0_0_delay", 100.01e-12, 100e-12), StepCheck("rise_3_3_slew", 99.9e-12, 100e-12),
             StepCheck("fall_6_6_slew", 100.04e-12, 100e-12)]
    if order == "falling":
        steps.reverse()
    run = made_up_run(reference, [off_by(1.0)], steps)
    print(f"{order}: worst step {run.worst_step.name} at {run.worst_step.error_pct:.4g} %")
    assert run.worst_step.name == "rise_3_3_slew"
    assert run.worst_step.error_pct == pytest.approx(0.1, rel=1e-6)


# One point by a second simulation

@pytest.fixture(scope="module")
def kit_run(pdk_root, tmp_path_factory):
    """The reference run of suvira.toml, once for the module."""
    folder = tmp_path_factory.mktemp("kit_reference")
    out, cache = folder / "out", folder / "cache"
    log = io.StringIO()
    start = time.perf_counter()
    run = run_reference(load_config(CONFIG), out, cache, COMMAND, "test", workers=2, log=log)
    print(f"kit reference ran in {time.perf_counter() - start:.1f} s, deck {run.deck_seconds:.1f} s; "
          f"median_error_pct {run.median_error_pct:.4g}")
    return run, out, cache


@pytest.mark.tools
def test_cell_fall_at_the_middle_point_by_a_second_deck(kit_run, pdk_root, tmp_path):
    run, _, cache = kit_run
    config = load_config(CONFIG)
    files = kit_files(config, read_drive(config))

    # Take the middle index point from the file text
    index_1, index_2, _ = kit_table(kit_cell_text(pdk_root / KIT_LIBERTY, KIT_CELL), "cell_fall")
    transition, load = index_1[3] * NS, index_2[3] * PF
    [project] = [item for item in run.comparisons if (item.table, item.row, item.column) == ("cell_fall", 3, 3)]
    assert project.transition == pytest.approx(transition, rel=1e-12)
    assert project.load == pytest.approx(load, rel=1e-12)

    # Run the input 0 to 100 % in transition / 0.6, the 20-80 % span at a derate of 1
    ramp = transition / 0.6
    edge_at = 100e-12
    text = KIT_CELL_DECK.format(spice_lib=files["spice_lib"], cells=files["cell_netlist"], edge_at=edge_at,
                                edge_end=edge_at + ramp, load=load, step=0.05e-12, stop=edge_at + ramp + 0.5e-9)
    start = time.perf_counter()
    result = run_decks([Deck("second_inv_4_fall_3_3", text, ("second_fall_delay",))], tmp_path / "runs", cache,
                       files["spinit"], workers=1)["second_inv_4_fall_3_3"]
    second = result.values["second_fall_delay"]
    error = abs(project.ngspice - second) / abs(second) * 100
    print(f"cell_fall at {transition * 1e12:.4g} ps, {load * 1e15:.4g} fF: project {project.ngspice * 1e12:.4f} ps, "
          f"second deck {second * 1e12:.4f} ps, table {project.table_value * 1e12:.4f} ps, {error:.4f} % "
          f"(second deck {time.perf_counter() - start:.1f} s)")
    assert error < 0.5


@pytest.mark.tools
def test_run_writes_its_outputs(kit_run):
    run, out, cache = kit_run
    assert sorted(path.name for path in out.iterdir() if path.is_file()) == ["figures.txt", "report.md",
                                                                            "results.csv"]
    assert not out.with_name(out.name + ".partial").exists()

    # Check the rows of results.csv against the run
    with open(out / "results.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    print(f"results.csv: {len(rows)} rows, tables {sorted({row['table'] for row in rows})}")
    assert len(rows) == len(run.comparisons) == 196
    assert sorted({row["table"] for row in rows}) == sorted(TABLE_NAMES)

    # Read the figures back as the bench does
    figures = {}
    for line in (out / "figures.txt").read_text().splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unreadable figure line {line!r}"
        figures[name] = float(value)
    print(f"figures.txt: median_error_pct {figures['median_error_pct']!r}, run {run.median_error_pct!r}, "
          f"bound {run.reference.limit}")
    assert figures["median_error_pct"] == run.median_error_pct
    assert figures["median_error_pct"] < 25
    assert not run.misses
    assert "median_error_pct" in (out / "report.md").read_text()


# Step check and its floor

@pytest.mark.parametrize("value_ps, fine_ps, expected_pct", [
    (100.049, 100.0, 0.049), (100.051, 100.0, 0.051),          # above the floor, the fine value divides
    (99.951, 100.0, 0.049), (99.949, 100.0, 0.051),
    (3.0198, 3.0, 0.0495), (3.0202, 3.0, 0.0505),              # below it, 40 ps divides: 0.02 ps is 0.05 %
    (-25.0198, -25.0, 0.0495), (-25.0202, -25.0, 0.0505),      # a delay below zero takes its magnitude
])
def test_step_check_floor(value_ps, fine_ps, expected_pct):
    step = StepCheck("fall_0_0_delay", value_ps * 1e-12, fine_ps * 1e-12)
    print(f"{value_ps} ps against {fine_ps} ps: step_error_pct {step.error_pct:.5f}")
    assert step.error_pct == pytest.approx(expected_pct, rel=1e-6)
    assert (step.error_pct > 0.05) is (expected_pct > 0.05)


def test_step_check_of_a_fine_value_that_is_not_a_number_is_endless():
    assert StepCheck("fall_0_0_delay", 1e-11, math.nan).error_pct == math.inf


def test_step_bound_is_the_kit_step_row():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "suvira.toml").read_text())["spec"]}
    print(f"kit_step: {rows['kit_step']['max']} {rows['kit_step']['unit']}, figure {rows['kit_step']['figure']}")
    assert rows["kit_step"]["max"] == 0.05
    assert rows["kit_step"]["figure"] == "kit.step_error_pct"
