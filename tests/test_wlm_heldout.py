"""Held-out comparison tests."""

import math
import os
import re
import sys
from decimal import Decimal
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import ROOT, fake_tool
from suvira.errors import SuviraError
from suvira.wlm.flow import Net, run_sources
from suvira.wlm.heldout import HeldoutError, HeldoutNet, compare, estimate, summarise, text_histogram
from suvira.wlm.lengths import plain_name
from suvira.wlm.readback import read_liberty, read_spef

KIT_LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
WIRE_LOAD = ROOT / "lib" / "suvira_wlm_typical_025C.lib"
LAYER_RC = ROOT / "lib" / "suvira_layer_rc_typical_025C.tcl"
GROUP = "typical"
FEMTO = 1e-15
SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12}

# Each row: name, fanout, clock, met1 and met2 (um), then wire load, platform, suvira and pin (fF).
# Against the platform the signal nets are at +20, -10, +50 and -40 %, against suvira at -20, +35, +20
# and -20 %.
TABLE = (
    ("n1", 1, False, 5.0, 0.0, 1.2, 1.0, 1.5, 1.7),
    ("n2", 2, False, 8.0, 4.0, 2.7, 3.0, 2.0, 3.1),
    ("n3", 3, False, 10.0, 12.0, 6.0, 4.0, 5.0, 4.8),
    ("n4", 4, False, 20.0, 25.0, 4.8, 8.0, 6.0, 6.2),
    ("clk", 12, True, 60.0, 80.0, 20.0, 25.0, 24.0, 30.0),
)
PLATFORM_PCT = {"n1": 20.0, "n2": -10.0, "n3": 50.0, "n4": -40.0}
SUVIRA_PCT = {"n1": -20.0, "n2": 35.0, "n3": 20.0, "n4": -20.0}


def table_nets(rows=TABLE):
    return [Net(name, fanout, clock, {"met1": met1, "met2": met2})
            for name, fanout, clock, met1, met2, *_ in rows]


def table_columns(rows=TABLE):
    columns = {key: {} for key in ("wire_load", "platform", "suvira", "pins")}
    for name, *_, wire_load, platform, suvira, pin in rows:
        for key, value in zip(columns, (wire_load, platform, suvira, pin)):
            columns[key][name] = value * FEMTO
    return columns


def table_compare(rows=TABLE):
    return compare(table_nets(rows), **table_columns(rows))


def held_net(name, wire_load_ff, estimate_ff):
    """A net whose platform and suvira estimates are both ESTIMATE_FF."""
    return HeldoutNet(name, 1, 10.0, wire_load_ff * FEMTO, estimate_ff * FEMTO, estimate_ff * FEMTO, 1.0 * FEMTO)


# The comparison on the table

def test_each_error_is_the_hand_value():
    nets = table_compare()
    for net in nets:
        print(f"table: {net.name} platform {net.error_pct('platform'):+.3f} %, suvira {net.error_pct('suvira'):+.3f} %")
        assert net.error_pct("platform") == pytest.approx(PLATFORM_PCT[net.name], rel=1e-12)
        assert net.error_pct("suvira") == pytest.approx(SUVIRA_PCT[net.name], rel=1e-12)
    first = nets[0]
    assert (first.fanout, first.length_um, first.pin_f) == (1, 5.0, pytest.approx(1.7e-15))


def test_an_unknown_column_fails():
    with pytest.raises(HeldoutError, match="wire_load"):
        table_compare()[0].error_pct("wire_load")


def test_medians_of_an_odd_count():
    summary = summarise(table_compare()[:3], "platform")
    print(f"odd: median {summary.median_error_pct:.3f} %, absolute {summary.median_abs_error_pct:.3f} %")
    assert summary.median_error_pct == pytest.approx(20.0)
    assert summary.median_abs_error_pct == pytest.approx(20.0)


def test_medians_of_an_even_count():
    nets = table_compare()
    platform = summarise(nets, "platform")
    suvira = summarise(nets, "suvira")
    print(f"even: platform {platform.median_error_pct:.3f} % ({platform.median_abs_error_pct:.3f} % absolute), "
          f"suvira {suvira.median_error_pct:.3f} % ({suvira.median_abs_error_pct:.3f} % absolute)")
    assert platform.median_error_pct == pytest.approx(5.0)
    assert platform.median_abs_error_pct == pytest.approx(30.0)
    assert suvira.median_error_pct == pytest.approx(0.0, abs=1e-9)
    assert suvira.median_abs_error_pct == pytest.approx(20.0)


def test_the_band_edge_on_both_sides():
    nets = [held_net("high_in", 124.99, 100.0), held_net("high_out", 125.01, 100.0),
            held_net("low_in", 75.01, 100.0), held_net("low_out", 74.99, 100.0)]
    for net in nets:
        print(f"edge: {net.name} {net.error_pct('platform'):+.4f} %")
    summary = summarise(nets, "platform")
    assert summary.share_within == 0.5
    assert sorted(net.name for net in summary.misses) == ["high_out", "low_out"]


def test_misses_come_greatest_first_in_either_order():
    nets = [held_net("a", 160.0, 100.0), held_net("b", 20.0, 100.0), held_net("c", 130.0, 100.0),
            held_net("d", 110.0, 100.0)]
    for order in (nets, nets[::-1]):
        misses = summarise(order, "suvira").misses
        print(f"misses: {[(net.name, round(net.error_pct('suvira'), 3)) for net in misses]}")
        assert [net.name for net in misses] == ["b", "a", "c"]


def test_equal_misses_keep_their_order():
    # 3 against 2 and 1 against 2 are +50 % and -50 % exactly
    plus, minus = held_net("plus", 3.0, 2.0), held_net("minus", 1.0, 2.0)
    assert abs(plus.error_pct("platform")) == abs(minus.error_pct("platform")) == 50.0
    assert [net.name for net in summarise([plus, minus], "platform").misses] == ["plus", "minus"]
    assert [net.name for net in summarise([minus, plus], "platform").misses] == ["minus", "plus"]


def test_a_zero_estimate_is_an_infinite_miss():
    zero = held_net("zero", 1.0, 0.0)
    nets = [held_net("near", 101.0, 100.0), zero, held_net("far", 300.0, 100.0)]
    summary = summarise(nets, "platform")
    print(f"zero: {zero.error_pct('platform')} %, misses {[net.name for net in summary.misses]}")
    assert zero.error_pct("platform") == math.inf
    assert [net.name for net in summary.misses] == ["zero", "far"]
    assert summary.share_within == pytest.approx(1 / 3)


def test_no_wire_on_either_side_is_no_error():
    assert held_net("unloaded", 0.0, 0.0).error_pct("suvira") == 0.0


@pytest.mark.parametrize("column, label", [("wire_load", "wire-load"), ("platform", "platform"),
                                           ("suvira", "suvira"), ("pins", "pin")])
def test_a_net_missing_from_one_column_fails(column, label):
    columns = table_columns()
    del columns[column]["n3"]
    with pytest.raises(HeldoutError) as error:
        compare(table_nets(), **columns)
    print(f"missing: {error.value}")
    assert "n3" in str(error.value)
    assert f"no {label} value" in str(error.value)
    assert isinstance(error.value, SuviraError)


def test_clock_nets_are_left_out_and_counted():
    nets = table_nets()
    columns = table_columns()
    for values in columns.values():
        del values["clk"]
    compared = compare(nets, **columns)
    clocks = len(nets) - len(compared)
    print(f"clock: {len(compared)} signal nets compared, {clocks} clock net left out")
    assert [net.name for net in compared] == ["n1", "n2", "n3", "n4"]
    assert clocks == 1


def test_empty_and_all_clock_lists_fail():
    with pytest.raises(HeldoutError, match="no nets"):
        compare([], {}, {}, {}, {})
    clock_only = [row for row in TABLE if row[2]]
    with pytest.raises(HeldoutError, match="clock"):
        table_compare(clock_only)
    with pytest.raises(HeldoutError, match="no nets"):
        summarise([], "platform")


def test_a_value_that_is_not_a_capacitance_fails():
    columns = table_columns()
    columns["platform"]["n2"] = math.nan
    with pytest.raises(HeldoutError, match="n2"):
        compare(table_nets(), **columns)


# The histogram

def histogram_rows(lines):
    rows = []
    for line in lines:
        match = re.fullmatch(r"\s*(.+?) %\s+(\d+)(?: (#+))?", line)
        assert match, line
        rows.append((match.group(1), int(match.group(2)), len(match.group(3) or "")))
    return rows


def test_histogram_counts_by_hand():
    errors = [-150.0, -math.inf, -100.0, -95.0, -5.0, 0.0, 0.5, 24.99, 99.99, 100.0, math.inf]
    lines = text_histogram(errors)
    print("histogram:\n" + "\n".join(lines))
    rows = histogram_rows(lines)
    assert len(rows) == 22
    counts = {label: count for label, count, _ in rows}
    assert counts == {
        "below -100": 2, "-100 to -90": 2, "-90 to -80": 0, "-80 to -70": 0, "-70 to -60": 0,
        "-60 to -50": 0, "-50 to -40": 0, "-40 to -30": 0, "-30 to -20": 0, "-20 to -10": 0,
        "-10 to +0": 1, "+0 to +10": 2, "+10 to +20": 0, "+20 to +30": 1, "+30 to +40": 0,
        "+40 to +50": 0, "+50 to +60": 0, "+60 to +70": 0, "+70 to +80": 0, "+80 to +90": 0,
        "+90 to +100": 1, "+100 and above": 2,
    }
    assert all(bar == count for _, count, bar in rows)


def test_histogram_bars_are_scaled_for_a_tall_bin():
    rows = histogram_rows(text_histogram([5.0] * 120 + [-45.0] * 3))
    tall = next(row for row in rows if row[0] == "+0 to +10")
    short = next(row for row in rows if row[0] == "-50 to -40")
    print(f"histogram: {tall}, {short}")
    assert tall == ("+0 to +10", 120, 50)
    assert short == ("-50 to -40", 3, 2)


def test_histogram_refuses_nothing_and_nan():
    with pytest.raises(HeldoutError):
        text_histogram([])
    with pytest.raises(HeldoutError):
        text_histogram([1.0, math.nan])
    with pytest.raises(HeldoutError):
        text_histogram([1.0], width_pct=30)


# The estimate run without the tools

def estimate_inputs(folder):
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name in ("design.odb", "kit.lib", "design.sdc", "layer_rc.tcl"):
        paths[name] = folder / name
        paths[name].write_text("")
    return list(paths.values())


def test_a_missing_input_file_fails(tmp_path):
    odb, kit_liberty, sdc, layer_rc = estimate_inputs(tmp_path / "inputs")
    with pytest.raises(HeldoutError, match="nowhere.tcl"):
        estimate(odb, kit_liberty, sdc, tmp_path / "nowhere.tcl", tmp_path / "run", "platform")


def test_a_failing_tool_fails(tmp_path, monkeypatch):
    inputs = estimate_inputs(tmp_path / "inputs")
    fake_tool(tmp_path / "bin", "openroad", "#!/bin/sh\necho '[ERROR ORD-0001] no database'\nexit 1\n",
              monkeypatch)
    with pytest.raises(HeldoutError, match="status 1.*no database"):
        estimate(*inputs, tmp_path / "run", "platform")


def test_a_tool_that_prints_nothing_fails(tmp_path, monkeypatch):
    inputs = estimate_inputs(tmp_path / "inputs")
    fake_tool(tmp_path / "bin", "openroad", "#!/bin/sh\nexit 0\n", monkeypatch)
    with pytest.raises(HeldoutError, match="printed no"):
        estimate(*inputs, tmp_path / "run", "platform")


def test_a_tool_that_writes_no_spef_fails(tmp_path, monkeypatch):
    inputs = estimate_inputs(tmp_path / "inputs")
    fake_tool(tmp_path / "bin", "openroad", "#!/bin/sh\necho 'suvira_net 1e-15 2e-15 n1'\necho suvira_done\n",
              monkeypatch)
    with pytest.raises(HeldoutError, match="no SPEF"):
        estimate(*inputs, tmp_path / "run", "platform")


# gcd through the flow and the tools

@pytest.fixture(scope="module")
def heldout(tmp_path_factory, pdk_root):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "designs" / "src" / "gcd").is_dir():
        pytest.fail("FLOW_HOME must point at OpenROAD-flow-scripts' flow folder, which holds gcd")
    flow = Path(flow_home)
    work = tmp_path_factory.mktemp("heldout")
    kit_liberty = pdk_root / "sky130A" / KIT_LIBERTY

    # Route gcd where OpenROAD-flow-scripts keeps it
    print("heldout: routing gcd")
    design = run_sources("gcd", flow / "designs" / "src" / "gcd" / "gcd.v",
                         flow / "designs" / "sky130hd" / "gcd" / "constraint.sdc", work, pdk_root / "sky130A",
                         log=sys.stdout)
    signal = [net for net in design.nets if not net.clock]

    # Read the released typical group
    print(f"heldout: reading {WIRE_LOAD.name} on {len(signal)} signal nets")
    read = read_liberty(WIRE_LOAD, kit_liberty, design.routed, design.name, GROUP,
                        [net.name for net in signal], folder=work / "wire_load")

    # Estimate with both RC files
    set_rc = flow / "platforms" / "sky130hd" / "setRC.tcl"
    estimates = {}
    for column, layer_rc in (("platform", set_rc), ("suvira", LAYER_RC)):
        print(f"heldout: estimating with {layer_rc}")
        estimates[column] = estimate(design.odb, kit_liberty, design.sdc, layer_rc, work / column, column)
    nets = compare(design.nets, read.wire_cap_f, estimates["platform"].wire_f, estimates["suvira"].wire_f,
                   estimates["platform"].pin_f)
    return SimpleNamespace(design=design, signal=signal, read=read, estimates=estimates, nets=nets,
                           kit_liberty=kit_liberty, work=work)


def spef_net(path, name):
    """The *D_NET total of net NAME in F, the digits it is printed with, the unit and its *CAP section's sum."""
    unit = None
    total = None
    digits = None
    caps = 0.0
    current = None
    section = None
    for line in path.read_text(encoding="utf-8").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            unit = float(words[1]) * SPEF_UNITS[words[2]]
        elif words[0] == "*D_NET":
            current = plain_name(words[1])
            section = None
            if current == name:
                total, digits = float(words[2]) * unit, words[2]
        elif words[0].startswith("*"):
            section = words[0]
        elif section == "*CAP" and current == name:
            caps += float(words[-1]) * unit
    assert total is not None, f"{name} is not in {path}"
    return total, digits, unit, caps


def liberty_group(path, group):
    """C in F/um, the slope and the fanout_length rows of a wire_load group, read with regular expressions."""
    text = path.read_text(encoding="utf-8")
    unit = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*(\w+)\s*\)", text)
    scale = float(unit.group(1)) * {"ff": 1e-15, "pf": 1e-12}[unit.group(2).lower()]
    body = re.search(r'wire_load\s*\(\s*"?' + group + r'"?\s*\)\s*\{(.*?)\}', text, re.S).group(1)
    capacitance = float(re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", body).group(1)) * scale
    slope = float(re.search(r"\bslope\s*:\s*([0-9.eE+-]+)\s*;", body).group(1))
    rows = {int(fanout): float(length) for fanout, length in
            re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([0-9.eE+-]+)\s*\)", body)}
    return capacitance, slope, rows


@pytest.mark.tools
def test_the_estimate_runs_print_no_message(heldout):
    for column, found in heldout.estimates.items():
        print(f"heldout: {column} estimate, {len(found.wire_f)} nets, {len(found.messages)} messages, "
              f"log {found.log}")
        assert found.messages == ()
    print(f"heldout: wire-load read, {len(heldout.read.messages)} messages")
    assert heldout.read.messages == ()


@pytest.mark.tools
def test_one_platform_estimate_against_its_spef(heldout):
    net = max(heldout.signal, key=lambda item: (item.length, item.name))
    found = heldout.estimates["platform"]
    total, digits, unit, caps = spef_net(found.spef, net.name)
    wire = found.wire_f[net.name]
    print(f"spef: {net.name}, fanout {net.fanout}, {net.length:.1f} um: estimate {wire!r} F, *D_NET {digits} "
          f"({(total - wire) / wire:+.2e} relative), *CAP sum {caps!r} F ({(caps - wire) / wire * 100:+.2f} %)")

    # The SPEF prints six significant digits, so the total must lie within half a unit of its last one
    last_digit = float(Decimal(1).scaleb(Decimal(digits).as_tuple().exponent)) * unit
    assert abs(total - wire) <= 0.5 * last_digit * (1 + 1e-9)
    assert abs(total - wire) / wire <= 5e-6

    # The *CAP section of OpenROAD's SPEF holds less than the *D_NET total, so only the total is held to the
    # estimate. No capacitor listed may add up past it.
    assert 0 < caps <= total * (1 + 1e-6)


@pytest.mark.tools
def test_one_wire_load_against_the_liberty_file(heldout):
    capacitance, slope, rows = liberty_group(WIRE_LOAD, GROUP)
    tabulated = [net for net in heldout.signal if net.fanout in rows]
    net = max(tabulated, key=lambda item: (item.fanout, item.name))
    expected = rows[net.fanout] * capacitance
    found = heldout.read.wire_cap_f[net.name]
    print(f"liberty: {net.name}, fanout {net.fanout}: {rows[net.fanout]} um x {capacitance!r} F/um = {expected!r} F, "
          f"OpenSTA {found!r} F (slope {slope} um)")
    assert found == pytest.approx(expected, rel=1e-6)


@pytest.mark.tools
def test_every_signal_net_has_all_three_values(heldout):
    names = [net.name for net in heldout.nets]
    clocks = [net.name for net in heldout.design.nets if net.clock]
    print(f"heldout: {len(names)} signal nets compared, clock nets left out: {clocks}")
    assert names == [net.name for net in heldout.signal]
    assert len(names) + len(clocks) == len(heldout.design.nets)
    assert clocks == ["clk"]
    for net in heldout.nets:
        values = (net.wire_load_f, net.platform_f, net.suvira_f, net.pin_f)
        assert all(math.isfinite(value) and value >= 0 for value in values), net

    # Pin capacitance must not depend on the RC file
    pins = {column: found.pin_f for column, found in heldout.estimates.items()}
    assert all(pins["platform"][name] == pins["suvira"][name] for name in names)


@pytest.mark.tools
def test_opensta_reads_both_spef_files_back(heldout):
    design = heldout.design
    for column, found in heldout.estimates.items():
        messages = read_spef(found.spef, heldout.kit_liberty, design.routed, design.name,
                             folder=heldout.work / f"spef_{column}")
        print(f"spef: OpenSTA read {found.spef.name} with {len(messages)} messages")
        assert messages == ()


@pytest.mark.tools
def test_both_columns_summarised(heldout):
    for column in ("platform", "suvira"):
        summary = summarise(heldout.nets, column)
        print(f"{column}: median error {summary.median_error_pct:+.2f} %, median absolute error "
              f"{summary.median_abs_error_pct:.2f} %, {summary.share_within * 100:.1f} % within 25 %, "
              f"{len(summary.misses)} misses")
        for net in summary.misses[:5]:
            print(f"{column}:   {net.name}, fanout {net.fanout}, {net.length_um:.1f} um, wire load "
                  f"{net.wire_load_f / FEMTO:.3f} fF against {getattr(net, column + '_f') / FEMTO:.3f} fF "
                  f"(pin {net.pin_f / FEMTO:.3f} fF): {net.error_pct(column):+.1f} %")
        print("\n".join(text_histogram(net.error_pct(column) for net in heldout.nets)))
        within = sum(1 for net in heldout.nets if abs(net.error_pct(column)) <= 25.0)
        assert summary.share_within == within / len(heldout.nets)
        assert len(summary.misses) == len(heldout.nets) - within
        assert math.isfinite(summary.median_abs_error_pct)
