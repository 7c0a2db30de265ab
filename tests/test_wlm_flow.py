"""Wire-load flow tests."""

import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from suvira.wlm.flow import FlowError, Net, run_design
from suvira.wlm.lengths import (LengthError, layer_sums, length_sum_errors, plain_name, read_net_report,
                                read_router_totals, read_segments)

DESIGNS = ROOT / "designs"
NAMES = ("counter16", "alu8")
GARBLED = CASES / "wlm_flow" / "garbled"

# A die one row high and 650 um long, too thin to route on met1 and met2
STRIP_DIE = (0, 0, 650, 8.2)

# Give one layer 1 ohm/um and every other layer and via none, so that a net's resistance is its length there
SPEF_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_global_route_segments {segments}
foreach target {{met1 met2}} {{
    foreach layer {{li1 met1 met2 met3 met4 met5}} {{
        set resistance [expr {{$layer eq $target ? 1e-3 : 0.0}}]
        set_layer_rc -layer $layer -resistance $resistance -capacitance 1e-6
    }}
    foreach via {{mcon via via2 via3 via4}} {{
        set_layer_rc -via $via -resistance 0.0
    }}
    estimate_parasitics -global_routing -spef_file $target.spef
}}
"""
OHMS = {"OHM": 1.0, "KOHM": 1e3}


def net(name, met1, met2, clock=False, fanout=1):
    return Net(name, fanout, clock, {"met1": met1, "met2": met2})


@pytest.fixture(scope="module")
def routed(tmp_path_factory, pdk_root):
    work = tmp_path_factory.mktemp("wlm")
    designs = {}
    for name in NAMES:
        print(f"running {name}")
        designs[name] = run_design(DESIGNS / name, work, pdk_root / "sky130A", log=sys.stdout)
    return designs


def spef_wire_length(path, name):
    """Length in um of net NAME in the SPEF at PATH, from its own wire resistors at 1 ohm per um.

    Resistors from a pin to the net's first node are left out, because
    they model the pin's access and are not segments of the route.
    """
    unit = None
    current = None
    in_resistors = False
    length = 0.0
    found = False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*R_UNIT":
            unit = float(words[1]) * OHMS[words[2]]
        elif words[0] == "*D_NET":
            current = plain_name(words[1])
            found = found or current == name
            in_resistors = False
        elif words[0] == "*RES":
            in_resistors = True
        elif words[0] == "*END":
            in_resistors = False
        elif in_resistors and current == name and len(words) == 4:
            nodes = [plain_name(node).rpartition(":") for node in words[1:3]]
            if all(owner == name and index.isdigit() for owner, _, index in nodes):
                length += float(words[3]) * unit
    assert found, f"{name} is not in {path}"
    return length


# The two designs through the flow

@pytest.mark.tools
def test_both_designs_route_with_their_counts(routed):
    for design in routed.values():
        print(f"{design.name}: {design.cells} cells, {design.taps} taps left out, {len(design.nets)} nets, "
              f"folder {design.folder}")
        assert design.cells > 100
        assert len(design.nets) > 100
        assert design.netlist.is_file() and design.odb.is_file() and design.sdc.is_file()
        for log_name in ("synth.log", "route.log"):
            assert (design.folder / log_name).is_file()


@pytest.mark.tools
def test_every_connected_net_has_a_sink(routed):
    # A net without a sink is kept with fanout 0, and it must have no route
    for design in routed.values():
        unconnected = [item for item in design.nets if item.fanout == 0]
        print(f"{design.name}: {len(unconnected)} nets without a sink, "
              f"fanout up to {max(item.fanout for item in design.nets)}")
        for item in unconnected:
            assert item.length == 0, item
        assert all(item.fanout >= 1 for item in design.nets if item not in unconnected)


@pytest.mark.tools
def test_clk_is_the_clock_net(routed):
    for design in routed.values():
        clocks = [item.name for item in design.nets if item.clock]
        print(f"{design.name}: clock nets {clocks}")
        assert "clk" in clocks


@pytest.mark.tools
def test_layer_sums_match_the_router_totals(routed):
    for design in routed.values():
        error, layer = length_sum_errors(design.nets, design.router_totals)
        sums = layer_sums(design.nets)
        clock = layer_sums(design.clock_nets)
        for name, total in design.router_totals.items():
            print(f"{design.name} {name}: nets {sums[name]:.1f} um, router {total:.1f} um, "
                  f"clock share {clock[name] / total:.1%}")
        print(f"{design.name}: worst error {error:.4f} % on {layer}")
        assert set(design.router_totals) == {"met1", "met2"}
        assert error < 1.0
        assert all(clock[name] > 0 for name in design.router_totals)


@pytest.mark.tools
@pytest.mark.parametrize("name", NAMES)
def test_net_length_matches_its_spef_wires(routed, name, pdk_root, tmp_path):
    design = routed[name]
    liberty = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    script = tmp_path / "spef.tcl"
    script.write_text(SPEF_SCRIPT.format(odb=design.odb, liberty=liberty,
                                         segments=design.folder / f"{name}.segments"))

    # Write one SPEF per layer from the router's data
    print(f"{name}: writing SPEF files from {design.odb.name}")
    with open(tmp_path / "spef.log", "w") as log:
        status = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", script.name],
                                cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT, timeout=300).returncode
    assert status == 0, (tmp_path / "spef.log").read_text()

    # Check the longest net and the clock net
    longest = max(design.nets, key=lambda item: item.length)
    for item in {longest.name: longest, "clk": next(n for n in design.nets if n.name == "clk")}.values():
        for layer in ("met1", "met2"):
            expected = spef_wire_length(tmp_path / f"{layer}.spef", item.name)
            print(f"{name} {item.name} {layer}: segments {item.lengths[layer]:.2f} um, SPEF {expected:.2f} um")
            assert item.lengths[layer] == pytest.approx(expected, rel=1e-3, abs=1e-6)


# Length sums on made-up nets

def test_sums_just_inside_one_percent_pass():
    nets = [net("a", 60.0, 30.0), net("clk", 39.01, 20.0, clock=True)]
    error, layer = length_sum_errors(nets, {"met1": 100.0, "met2": 50.0})
    print(f"inside: {error:.3f} % on {layer}")
    assert layer == "met1"
    assert error == pytest.approx(0.99)
    assert error < 1.0


def test_sums_just_past_one_percent_fail_the_limit():
    nets = [net("a", 60.0, 30.0), net("clk", 38.99, 20.0, clock=True)]
    error, layer = length_sum_errors(nets, {"met1": 100.0, "met2": 50.0})
    print(f"past: {error:.3f} % on {layer}")
    assert layer == "met1"
    assert error == pytest.approx(1.01)
    assert error > 1.0


@pytest.mark.parametrize("order", [("met1", "met2"), ("met2", "met1")])
def test_either_layer_can_be_the_worst(order):
    # met1 is 0.5 % short and met2 0.8 % long, then the other way round
    for worst, lengths in (("met2", (99.5, 50.4)), ("met1", (99.2, 50.25))):
        nets = [net("a", lengths[0], lengths[1])]
        totals = {layer: {"met1": 100.0, "met2": 50.0}[layer] for layer in order}
        error, layer = length_sum_errors(nets, totals)
        print(f"order {order}: {error:.3f} % on {layer}")
        assert layer == worst
        assert error == pytest.approx(0.8)


def test_clock_nets_count_in_the_sums():
    nets = [net("a", 90.0, 45.0), net("clk", 10.0, 5.0, clock=True)]
    error, _ = length_sum_errors(nets, {"met1": 100.0, "met2": 50.0})
    print(f"with the clock net: {error:.3f} %")
    assert error == pytest.approx(0.0)
    assert length_sum_errors(nets[:1], {"met1": 100.0, "met2": 50.0})[0] == pytest.approx(10.0)


def test_a_layer_missing_from_the_totals_fails():
    with pytest.raises(LengthError, match="no total for met2") as caught:
        length_sum_errors([net("a", 1.0, 1.0)], {"met1": 1.0})
    print(caught.value)


def test_a_layer_missing_from_the_nets_fails():
    with pytest.raises(LengthError, match="met3") as caught:
        length_sum_errors([net("a", 1.0, 1.0)], {"met1": 1.0, "met2": 1.0, "met3": 1.0})
    print(caught.value)


def test_a_zero_total_fails():
    with pytest.raises(LengthError, match="met2 is 0 um") as caught:
        length_sum_errors([net("a", 1.0, 0.0)], {"met1": 1.0, "met2": 0.0})
    print(caught.value)


# Readers of the route's reports

def test_segments_add_wires_and_skip_vias(tmp_path):
    path = tmp_path / "demo.segments"
    path.write_text("a\\[0\\]\n(\n0 0 li1 0 0 met1\n0 0 met1 6900 0 met1\n6900 0 met1 6900 0 met2\n"
                    "6900 0 met2 6900 13800 met2\n)\nclk\n(\n)\n")
    lengths = read_segments(path, 1000)
    print(f"segments: {lengths}")
    assert lengths == {"a[0]": {"met1": 6.9, "met2": 13.8}, "clk": {"met1": 0.0, "met2": 0.0}}


def test_a_garbled_segment_line_is_named(tmp_path):
    path = tmp_path / "demo.segments"
    path.write_text("a\n(\n0 0 met1 6900 met1\n)\n")
    with pytest.raises(LengthError, match=r"line 3: unexpected line: 0 0 met1 6900 met1") as caught:
        read_segments(path, 1000)
    print(caught.value)


def test_a_wire_outside_the_routing_layers_fails(tmp_path):
    path = tmp_path / "demo.segments"
    path.write_text("a\n(\n0 0 met3 6900 0 met3\n)\n")
    with pytest.raises(LengthError, match="on met3, outside met1-met2"):
        read_segments(path, 1000)


def test_router_totals_are_read_from_the_last_table(tmp_path):
    table = ("[INFO GRT-0278] Global route wire length by layer:\nLayer    Wire length  Percentage\n"
             "--------------------------------\nmet1     {}um    55%\nmet2     2159.70um    44%\n"
             "--------------------------------\n")
    path = tmp_path / "route.log"
    path.write_text("start\n" + table.format("10.00") + table.format("2663.40") + "end\n")
    totals = read_router_totals(path)
    print(f"totals: {totals}")
    assert totals == {"met1": 2663.4, "met2": 2159.7}


def test_a_garbled_router_row_is_named(tmp_path):
    path = tmp_path / "route.log"
    path.write_text("[INFO GRT-0278] Global route wire length by layer:\nLayer    Wire length  Percentage\n"
                    "--------------------------------\nmet1     2663.40 um    55%\n"
                    "--------------------------------\n")
    with pytest.raises(LengthError, match=r"line 4: unexpected row") as caught:
        read_router_totals(path)
    print(caught.value)


def test_a_log_without_router_totals_fails(tmp_path):
    path = tmp_path / "route.log"
    path.write_text("[INFO GRT-0018] Total wirelength: 8466 um\n")
    with pytest.raises(LengthError, match="no table"):
        read_router_totals(path)


def test_a_net_report_line_that_is_not_understood_fails(tmp_path):
    path = tmp_path / "demo.nets"
    path.write_text("design demo\nunits 1000\ncells 3\ntaps 1\nnet a 1 0\nnet b one 0\n")
    with pytest.raises(LengthError, match="line 6: the fanout is not a whole number") as caught:
        read_net_report(path)
    print(caught.value)
    path.write_text("design demo\nunits 1000\ncells 3\ntaps 1\nnet a 1 0\nwire b 1 0\n")
    with pytest.raises(LengthError, match="line 6: unexpected line"):
        read_net_report(path)


# Bad input

def test_a_missing_design_folder_fails(tmp_path):
    work = tmp_path / "work"
    with pytest.raises(FlowError, match="does not exist") as caught:
        run_design(tmp_path / "nowhere", work, tmp_path / "kit")
    print(caught.value)
    assert not work.exists()


def test_a_design_without_an_sdc_fails(tmp_path):
    folder = tmp_path / "counter16"
    folder.mkdir()
    shutil.copy(DESIGNS / "counter16" / "counter16.v", folder)
    work = tmp_path / "work"
    with pytest.raises(FlowError, match=r"exactly one \.sdc file, counter16\.sdc \(it holds none\)") as caught:
        run_design(folder, work, tmp_path / "kit")
    print(caught.value)
    assert not work.exists()


@pytest.mark.tools
def test_verilog_that_yosys_cannot_read_fails(tmp_path, pdk_root):
    with pytest.raises(FlowError) as caught:
        run_design(GARBLED, tmp_path, pdk_root / "sky130A", log=sys.stdout)
    message = str(caught.value)
    print(message)
    assert re.search(r"yosys can't read garbled\.v of garbled \(.*syntax error", message)
    assert message.endswith(str(tmp_path / "garbled" / "synth.log"))


@pytest.mark.tools
def test_a_routing_overflow_names_the_design(tmp_path, pdk_root):
    with pytest.raises(FlowError) as caught:
        run_design(DESIGNS / "counter16", tmp_path, pdk_root / "sky130A", log=sys.stdout, die_area=STRIP_DIE)
    message = str(caught.value)
    print(message)
    assert message.startswith("global routing of counter16 overflows")
    assert "GRT-0116" in (tmp_path / "counter16" / "route.log").read_text()
