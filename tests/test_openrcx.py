"""OpenRCX runner tests."""

import re
import sys
from pathlib import Path

import pytest

from conftest import fake_tool
from suvira.errors import ExtractionError, KitError
from suvira.kit import Kit, open_kit
from suvira.kit.lef import RoutingLayer, read_tech_lef
from suvira.stack.layout import Structure, calibration_patterns, structures_for
from suvira.stack.openrcx import (caps_of, extract_structures, net_name, parse_spef,
                            run_openrcx, write_def)

CASES = Path(__file__).parent / "cases" / "openrcx"
SPEF_CASE = CASES / "three_nets.spef.txt"
CONNECTIONS_CASE = CASES / "connections.spef.txt"

LAYERS = {
    "li1": RoutingLayer("li1", "VERTICAL", 0.17, 0.17, None),
    "met1": RoutingLayer("met1", "HORIZONTAL", 0.14, 0.14, None),
    "met2": RoutingLayer("met2", "VERTICAL", 0.14, 0.14, None),
}


def spef_text():
    return SPEF_CASE.read_text()


def edited(old, new, case=SPEF_CASE):
    text = case.read_text()
    assert old in text
    return text.replace(old, new, 1)


def fails_on(text, line, match=""):
    """Parse TEXT, expect an error naming LINE and its number, and return the message."""
    lines = text.splitlines()
    assert lines.count(line) == 1
    number = lines.index(line) + 1
    with pytest.raises(ExtractionError) as caught:
        parse_spef(text)
    message = str(caught.value)
    print(f"line {number}: {message}")
    assert f"line {number} " in message
    assert message.endswith(line.strip())
    assert re.search(match, message)
    return message


# SPEF reader

def test_spef_sums_ground_and_coupling_in_af():
    nets = parse_spef(spef_text())
    assert set(nets) == {"left", "middle", "right"}
    assert nets["left"].ground == pytest.approx(4000.0)
    assert nets["middle"].ground == pytest.approx(2000.0)
    assert nets["right"].ground == pytest.approx(3000.0)
    assert nets["left"].coupling == pytest.approx({"middle": 8000.0})
    assert nets["middle"].resistance == pytest.approx(120.5)


def test_spef_coupling_is_read_in_both_node_orders():
    nets = parse_spef(spef_text())

    # Check left and middle, written other net first in middle's section
    assert nets["middle"].coupling["left"] == pytest.approx(8000.0)

    # Check middle and right, written own net first in both sections
    assert nets["middle"].coupling["right"] == pytest.approx(500.0)
    assert nets["right"].coupling["middle"] == pytest.approx(500.0)
    assert "right" not in nets["left"].coupling


def test_spef_coupling_written_once_is_mirrored():
    text = edited("*D_NET *1 0.012", "*D_NET *1 0.004")
    text = text.replace("3 *1:3 *2:3 0.008\n*RES\n1 *1:2", "*RES\n1 *1:2", 1)
    nets = parse_spef(text)
    assert nets["left"].coupling["middle"] == pytest.approx(8000.0)
    assert nets["middle"].coupling["left"] == pytest.approx(8000.0)


def test_spef_femtofarad_unit_scales_values():
    nets = parse_spef(edited("*C_UNIT 1 PF", "*C_UNIT 10 FF"))
    assert nets["left"].ground == pytest.approx(40.0)
    assert nets["left"].coupling["middle"] == pytest.approx(80.0)


def test_spef_kilohm_unit_scales_resistance():
    nets = parse_spef(edited("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM"))
    assert nets["right"].resistance == pytest.approx(99000.0)


@pytest.mark.parametrize("old, new", [
    ("2 *1:2 0.002", "2 *1:2 0.0O2"),
    ("2 *1:2 0.002", "2 *1:2 nan"),
    ("2 *1:2 0.002", "2 *1:2"),
    ("3 *1:3 *2:3 0.008", "3 *1:3 *2:3 0.008 extra"),
    ("1 *3:3 0.003", "1 *3:3 0.003:0.003:0.003"),
    ("1 *1:2 *1:3 120.5", "1 *1:2 *1:3"),
])
def test_spef_garbled_line_fails(old, new):
    with pytest.raises(ExtractionError, match="can't be read|triplet"):
        parse_spef(edited(old, new))


@pytest.mark.parametrize("old, new", [
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"),
])
def test_spef_unknown_unit_fails(old, new):
    with pytest.raises(ExtractionError, match="unknown unit"):
        parse_spef(edited(old, new))


def test_spef_without_capacitance_unit_fails():
    with pytest.raises(ExtractionError, match="no \\*C_UNIT"):
        parse_spef(edited("*C_UNIT 1 PF\n", ""))


def test_spef_total_that_disagrees_fails():
    with pytest.raises(ExtractionError, match="totals"):
        parse_spef(edited("*D_NET *3 0.0035", "*D_NET *3 0.0045"))


def test_spef_total_just_inside_rounding_passes():
    nets = parse_spef(edited("*D_NET *3 0.0035", "*D_NET *3 0.0035030"))
    assert nets["right"].ground == pytest.approx(3000.0)


def test_spef_coupling_that_differs_between_sections_fails():
    text = edited("*D_NET *2 0.0105", "*D_NET *2 0.0115")
    text = text.replace("3 *1:3 *2:3 0.008\n4 *2:3", "3 *1:3 *2:3 0.009\n4 *2:3", 1)
    with pytest.raises(ExtractionError, match="differs"):
        parse_spef(text)


def test_spef_node_missing_from_name_map_fails():
    with pytest.raises(ExtractionError, match="name map"):
        parse_spef(edited("4 *2:3 *3:3 0.0005", "4 *2:3 *4:3 0.0005"))


def test_spef_coupling_of_a_net_to_itself_fails():
    with pytest.raises(ExtractionError, match="itself"):
        parse_spef(edited("4 *2:3 *3:3 0.0005", "4 *2:3 *2:2 0.0005"))


def test_spef_cut_short_fails():
    text = spef_text().rstrip()
    assert text.endswith("*END")
    with pytest.raises(ExtractionError, match="ends inside"):
        parse_spef(text[:-len("*END")])


def test_spef_without_nets_fails():
    header = spef_text().split("*NAME_MAP")[0]
    with pytest.raises(ExtractionError, match="no \\*D_NET"):
        parse_spef(header)


def test_spef_three_nets_case_reads_the_same_values():
    nets = parse_spef(spef_text())
    read = {name: (net.ground, net.coupling, net.resistance) for name, net in nets.items()}
    print(read)
    assert read == {
        "left": (pytest.approx(4000.0), pytest.approx({"middle": 8000.0}), pytest.approx(120.5)),
        "middle": (pytest.approx(2000.0), pytest.approx({"left": 8000.0, "right": 500.0}),
                   pytest.approx(120.5)),
        "right": (pytest.approx(3000.0), pytest.approx({"middle": 500.0}), pytest.approx(99.0)),
    }


def test_spef_connection_forms_pass():
    nets = parse_spef(CONNECTIONS_CASE.read_text())
    for name, net in nets.items():
        print(f"{name}: ground {net.ground:g} aF, coupling {net.coupling}, {net.resistance:g} ohm")
    assert set(nets) == {"feed", "tap"}
    assert nets["feed"].ground == pytest.approx(1000.0)
    assert nets["feed"].coupling == pytest.approx({"tap": 500.0})
    assert nets["feed"].resistance == pytest.approx(250.0)
    assert nets["tap"].ground == pytest.approx(500.0)
    assert nets["tap"].resistance == pytest.approx(100.0)


PORT = "*P feed I"
PIN = "*I *3:A I *D sky130_fd_sc_hd__inv_1"


@pytest.mark.parametrize("old, new", [
    (PORT, "*P feed X"),
    (PORT, "*P feed"),
    (PORT, "*P"),
    (PORT, "feed B"),
    (PORT, "*P feed I *C 1"),
    (PORT, "*P feed I *C 1 2 3"),
    (PORT, "*P feed I *L"),
    (PORT, "*P feed I *L 0.001:0.002:0.003"),
    (PORT, "*P feed I *L 1 *L 1"),
    (PORT, "*P feed I *C x 2"),
    (PORT, "*N *1:1 *C 1 2"),
    (PIN, "*I *3:A I *D"),
    (PIN, "*I *3:A I *D *C"),
    (PIN, "*I *3 I"),
    (PIN, "*I *3: I"),
    (PIN, "*I *9:A I"),
    (PIN, "*I *3:A I *S 0.1 0.2"),
    (PIN, "4 *1:1 0.25"),
])
def test_spef_garbled_connection_fails(old, new):
    fails_on(edited(old, new, CONNECTIONS_CASE), new)


def test_spef_port_list_entry_is_read():
    fails_on(edited("feed I\n", "feed I *D\n", CONNECTIONS_CASE), "feed I *D")
    fails_on(edited("feed I\n", "feed\n", CONNECTIONS_CASE), "feed", "direction")


def test_spef_inductance_entry_fails():
    text = edited("1 *1:2 *1:3 120.5\n*END", "1 *1:2 *1:3 120.5\n*INDUC\n1 *1:2 *1:3 1e-9\n*END")
    fails_on(text, "1 *1:2 *1:3 1e-9", "inductance is not read")


def test_spef_empty_inductance_section_passes():
    nets = parse_spef(edited("1 *1:2 *1:3 120.5\n*END", "1 *1:2 *1:3 120.5\n*INDUC\n*END"))
    print(f"left: {nets['left'].resistance:g} ohm")
    assert nets["left"].resistance == pytest.approx(120.5)


@pytest.mark.parametrize("line", ["*V 1", "9 *1:3 0.002", "*P left I", "left"])
def test_spef_line_before_the_first_section_fails(line):
    text = edited("*D_NET *1 0.012\n", f"*D_NET *1 0.012\n{line}\n")
    fails_on(text, line, "before the first section of net left")


@pytest.mark.parametrize("old, new, line", [
    ('*SPEF "ieee 1481-1999"', "*SPEF ieee", "*SPEF ieee"),
    ('*DESIGN "wires"', '*DESIGN "wires" "more"', '*DESIGN "wires" "more"'),
    ('*DATE "unset"', '*DATE "unset" x', '*DATE "unset" x'),
    ('*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"', "*DESIGN_FLOW NAME_SCOPE", "*DESIGN_FLOW NAME_SCOPE"),
    ("*DIVIDER /", "*DIVIDER -", "*DIVIDER -"),
    ("*DELIMITER :", "*DELIMITER", "*DELIMITER"),
    ("*DELIMITER :", "*DELIMITER ::", "*DELIMITER ::"),
    ("*BUS_DELIMITER []", "*BUS_DELIMITER [)]", "*BUS_DELIMITER [)]"),
    ("*BUS_DELIMITER []", "*BUS_DELIMITER ]", "*BUS_DELIMITER ]"),
    ("*T_UNIT 1 NS", "*T_UNIT 1 SEC", "*T_UNIT 1 SEC"),
    ("*L_UNIT 1 HENRY", "*L_UNIT 0 HENRY", "*L_UNIT 0 HENRY"),
    ("*C_UNIT 1 PF", "*C_UNIT -1 PF", "*C_UNIT -1 PF"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PF\n*C_UNIT 1 FF", "*C_UNIT 1 FF"),
    ("*NAME_MAP", "*NAME_MAP *1", "*NAME_MAP *1"),
    ("*1 left", "*1 left extra", "*1 left extra"),
    ("*2 middle", "*2 middle\n*2 other", "*2 other"),
    ("*NAME_MAP", "*POWER_NETS\n*NAME_MAP", "*POWER_NETS"),
    ("*3 right\n", "*3 right\n*GROUND_NETS *7\n", "*GROUND_NETS *7"),
    ("*NAME_MAP", '*DEFINE u1 "cell"\n*NAME_MAP', '*DEFINE u1 "cell"'),
    ("*L_UNIT 1 HENRY", "*L_UNIT 1 HENRY\nloose words", "loose words"),
])
def test_spef_garbled_header_fails(old, new, line):
    fails_on(edited(old, new), line)


@pytest.mark.parametrize("old, new, line", [
    ("*END\n\n*D_NET *2", "*END\n*PORTS\n*D_NET *2", "*PORTS"),
    ("*END\n\n*D_NET *2", "*END\n9 *1:3 0.002\n*D_NET *2", "9 *1:3 0.002"),
    ("*END\n\n*D_NET *3", "*END\n*C_UNIT 1 FF\n*D_NET *3", "*C_UNIT 1 FF"),
])
def test_spef_line_between_nets_fails(old, new, line):
    fails_on(edited(old, new), line, "after the first \\*D_NET")


@pytest.mark.parametrize("old, new", [
    ("2 *1:2 0.002", "x *1:2 0.002"),
    ("2 *1:2 0.002", "0 *1:2 0.002"),
    ("1 *1:2 *1:3 120.5", "*1:2 *1:3 120.5 1"),
    ("*CAP\n1 *1:3", "*CAP 1\n1 *1:3"),
])
def test_spef_entry_without_an_index_or_with_extra_words_fails(old, new):
    fails_on(edited(old, new), new.split("\n")[0])


def test_spef_end_with_extra_words_fails():
    text = spef_text()
    assert text.rstrip().endswith("*END")
    text = text.rstrip() + " left\n"
    fails_on(text, "*END left")



def read_nets(text):
    nets = parse_spef(text)
    for name, net in nets.items():
        print(f"{name}: ground {net.ground:g} aF, coupling {net.coupling}, {net.resistance:g} ohm")
    return nets


# Comments and quoted strings

@pytest.mark.parametrize("vendor", [
    '*VENDOR "https://theopenroadproject.org"',
    '*VENDOR "https://theopenroadproject.org" // site "of the tool',
])
def test_spef_slashes_inside_a_quoted_string_are_kept(vendor):
    text = edited('*VENDOR "The OpenROAD Project"', vendor)
    text = text.replace("*NAME_MAP\n", "// names of the nets\n*NAME_MAP\n", 1)
    nets = read_nets(text)
    assert nets["left"].coupling == pytest.approx({"middle": 8000.0})


def test_spef_escaped_slashes_in_a_name_are_kept():
    nets = read_nets(edited("*3 right", "*3 right\\/\\/edge // the third net"))
    assert set(nets) == {"left", "middle", "right\\/\\/edge"}
    assert nets["middle"].coupling["right\\/\\/edge"] == pytest.approx(500.0)


def test_spef_unclosed_quote_before_slashes_fails():
    line = '*VENDOR "https://theopenroadproject.org'
    fails_on(edited('*VENDOR "The OpenROAD Project"', line), line)


# Net names and nodes

@pytest.mark.parametrize("line", ["*D_NET *1:7 0.012", "*D_NET left:7 0.012", "*D_NET *1: 0.012"])
def test_spef_d_net_naming_a_node_fails(line):
    fails_on(edited("*D_NET *1 0.012", line), line, "node")


@pytest.mark.parametrize("old, new", [
    ("1 *1:1 0.5", "1 *3:A 0.5"),
    ("1 *1:1 0.5", "1 feed 0.5"),
    ("1 *1:1 0.5", "1 u1:A 0.5"),
])
def test_spef_ground_cap_on_a_connected_pin_or_port_counts_for_its_net(old, new):
    nets = read_nets(edited(old, new, CONNECTIONS_CASE))
    assert nets["feed"].ground == pytest.approx(1000.0)
    assert nets["feed"].coupling == pytest.approx({"tap": 500.0})


@pytest.mark.parametrize("old, new", [
    ("3 *1:2 *2:1 0.5", "3 *1:2 *4:Y 0.5"),
    ("3 *1:2 *2:1 0.5", "3 *4:Y *1:2 0.5"),
    ("3 *1:2 *2:1 0.5", "3 *1:2 pad 0.5"),
    ("2 *2:1 *1:2 0.5", "2 *2:1 *3:A 0.5"),
    ("2 *2:1 *1:2 0.5", "2 feed *2:1 0.5"),
])
def test_spef_coupling_to_a_pin_or_port_goes_to_its_net(old, new):
    text = edited("*I u3/core:Z B", "*I u3/core:Z B\n*I *4:Y O", CONNECTIONS_CASE)
    nets = read_nets(text.replace(old, new, 1))
    assert set(nets) == {"feed", "tap"}
    assert nets["feed"].coupling == pytest.approx({"tap": 500.0})
    assert nets["tap"].coupling == pytest.approx({"feed": 500.0})


@pytest.mark.parametrize("old, new, match", [
    ("1 *1:1 0.5", "1 *3:Y 0.5", "not a node of feed"),
    ("1 *1:1 0.5", "1 *4:Y 0.5", "not a node of feed"),
    ("1 *1:1 0.5", "1 tap 0.5", "not a node of feed"),
    ("1 *1:1 0.5", "1 *2:2 0.5", "not a node of feed"),
    ("1 *1:1 0.5", "1 *1:B 0.5", "not a node of feed"),
    ("1 *1:1 0.5", "1 *1: 0.5", "not a node of feed"),
    ("3 *1:2 *2:1 0.5", "3 *1:2 *4:Y 0.5", "neither"),
    ("3 *1:2 *2:1 0.5", "3 *1:2 *2:B 0.5", "neither"),
    ("3 *1:2 *2:1 0.5", "3 *1:2 *5:1 0.5", "name map"),
    ("3 *1:2 *2:1 0.5", "3 *2:1 *3:Y 0.5", "no node of feed"),
    ("3 *1:2 *2:1 0.5", "3 *1:2 *3:A 0.5", "itself"),
])
def test_spef_cap_on_a_node_outside_the_net_fails(old, new, match):
    fails_on(edited(old, new, CONNECTIONS_CASE), new, match)


def test_spef_instance_named_like_an_earlier_net_fails():
    text = edited("*I u3/core:Z B", "*I u3/core:Z B\n*I *1:3 I", CONNECTIONS_CASE)
    fails_on(text, "*I *1:3 I", "uses net feed as an instance")


def test_spef_net_named_like_an_earlier_instance_fails():
    text = edited("*P feed I\n", "*P feed I\n*I *2:A I\n", CONNECTIONS_CASE)
    fails_on(text, "*D_NET *2 1.0", "tap, which an earlier \\*CONN uses as an instance")


@pytest.mark.parametrize("line", ["*I *3:A O", "*P feed B", "*I u1:A O"])
def test_spef_pin_in_two_connection_sections_fails(line):
    fails_on(edited("*I u3/core:Z B", f"*I u3/core:Z B\n{line}", CONNECTIONS_CASE), line, "already on feed")


def test_spef_pin_twice_in_one_connection_section_fails():
    pin = "*I *4:A I *C 20.0 3.0 *L 0.0015 *D sky130_fd_sc_hd__inv_1"
    fails_on(edited(pin, f"{pin}\n*I *3:A O", CONNECTIONS_CASE), "*I *3:A O", "already on feed")


def test_spef_coupling_to_a_pin_connected_later_in_the_same_net_fails():
    text = edited("1 *1:1 *1:2 0.25\n", "1 *1:1 *1:2 0.25\n*CONN\n*I *3:Z I\n", CONNECTIONS_CASE)
    fails_on(text.replace("3 *1:2 *2:1 0.5", "3 *1:2 *3:Z 0.5", 1), "3 *1:2 *3:Z 0.5", "couples feed to itself")


# Resistor nodes

def test_spef_resistor_to_a_connected_pin_passes():
    nets = read_nets(edited("1 *1:1 *1:2 0.25", "1 *1:1 *3:A 0.25", CONNECTIONS_CASE))
    assert nets["feed"].resistance == pytest.approx(250.0)


@pytest.mark.parametrize("new, match", [
    ("1 *3:2 *3:3 120.5", "not a node of left"),
    ("1 *1:2 *2:3 120.5", "not a node of left"),
    ("1 *2:3 *1:3 120.5", "not a node of left"),
    ("1 *1:2 u1:A 120.5", "not a node of left"),
    ("1 *9:2 *9:3 120.5", "\\*9, which is not in the name map"),
    ("1 *1:2 *9:3 120.5", "\\*9, which is not in the name map"),
])
def test_spef_resistor_outside_the_net_fails(new, match):
    fails_on(edited("1 *1:2 *1:3 120.5", new), new, match)


# Caps of one structure

def three_wires():
    return Structure("trio", "met2", "pattern", 0.14, 0.28, (-0.42, 0.0, 0.42), 1)


def test_caps_of_builds_the_matrix():
    caps = caps_of(three_wires(), parse_spef(spef_text()), ["left", "middle", "right"])
    assert caps.ground == pytest.approx((4000.0, 2000.0, 3000.0))
    assert caps.coupling[0][1] == pytest.approx(8000.0)
    assert caps.coupling[2][1] == pytest.approx(500.0)
    assert caps.coupling[0][2] == 0.0


def test_caps_of_coupling_outside_the_structure_fails():
    pair = Structure("duo", "met2", "pair", 0.14, 0.28, (-0.21, 0.21), 0)
    with pytest.raises(ExtractionError, match="outside its structure"):
        caps_of(pair, parse_spef(spef_text()), ["left", "middle"])


def test_caps_of_missing_net_fails():
    with pytest.raises(ExtractionError, match="no net"):
        caps_of(three_wires(), parse_spef(spef_text()), ["left", "middle", "other"])


# DEF writer

NET_LINE = re.compile(
    r"^- (\S+)(?: \+ NONDEFAULTRULE (\S+))? \+ ROUTED (\S+) \( (\d+) (\d+) \) \( (\S+) (\S+) \) ;$")


def read_def_nets(text):
    """Return nets {name: (rule, layer, x0, y0, x1, y1)}, rules and the die area."""
    nets = {}
    rules = {}
    rule = None
    for line in text.splitlines():
        match = NET_LINE.match(line)
        if match:
            name, rule_name, layer, x0, y0, x1, y1 = match.groups()
            x1 = x0 if x1 == "*" else x1
            y1 = y0 if y1 == "*" else y1
            nets[name] = (rule_name, layer, int(x0), int(y0), int(x1), int(y1))
        elif re.match(r"^- \S+$", line):
            rule = line.split()[1]
            rules[rule] = {}
        elif line.strip().startswith("+ LAYER"):
            words = line.split()
            rules[rule][words[2]] = int(words[4])
    die = [int(value) for value in re.search(r"DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)", text).groups()]
    count = int(re.search(r"^NETS (\d+) ;", text, re.M).group(1))
    assert count == len(nets)
    return nets, rules, die


def wire_box(net, width):
    _, _, x0, y0, x1, y1 = net
    half = width // 2
    return (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def test_def_draws_every_wire_at_every_length(tmp_path):
    met2 = structures_for("met2", 0.14, 0.14, 0.46)
    chosen = [met2[0], met2[6]]   # single w1 and pair w2 s1
    path = tmp_path / "wires.def"
    names = write_def(chosen, (100.0, 200.0), path, LAYERS)
    nets, rules, die = read_def_nets(path.read_text())

    # Check names and count
    assert len(nets) == 6
    assert names["met2_pair_w2_s1"][200.0] == ["met2_pair_w2_s1__L200__w0", "met2_pair_w2_s1__L200__w1"]
    assert net_name(chosen[0], 100.0, 0) == "met2_single_w1__L100__w0"

    # Check widths
    assert nets["met2_single_w1__L100__w0"][0] is None
    rule = nets["met2_pair_w2_s1__L100__w0"][0]
    assert rules[rule] == {"li1": 170, "met1": 140, "met2": 280}

    # Check coordinates of the vertical pair
    left = nets["met2_pair_w2_s1__L100__w0"]
    right = nets["met2_pair_w2_s1__L100__w1"]
    assert left[1] == "met2"
    assert right[2] - left[2] == 420
    assert left[2] == left[4]
    assert (left[3], left[5]) == (50000, 150000)
    long = nets["met2_pair_w2_s1__L200__w0"]
    assert (long[3], long[5]) == (50000, 250000)

    # Check that groups are apart and inside the die
    boxes = {}
    for name, net in nets.items():
        width = 280 if net[0] else 140
        boxes[name] = wire_box(net, width)
        box = boxes[name]
        assert 0 <= box[0] and 0 <= box[1] and box[2] <= die[2] and box[3] <= die[3]
    groups = {}
    for name, box in boxes.items():
        groups.setdefault(name.rsplit("__", 1)[0], []).append(box)
    spans = sorted((min(b[0] for b in group), max(b[2] for b in group)) for group in groups.values())
    assert len(spans) == 4
    for (_, right_edge), (left_edge, _) in zip(spans, spans[1:]):
        assert left_edge - right_edge >= 50000


def test_def_runs_horizontal_layers_along_x(tmp_path):
    bus = structures_for("met1", 0.14, 0.14, 0.34)[-1]
    path = tmp_path / "wires.def"
    write_def([bus], (100.0,), path, LAYERS)
    nets, rules, _ = read_def_nets(path.read_text())
    rows = [nets[f"met1_bus__L100__w{index}"] for index in range(3)]
    assert not rules
    assert [(row[2], row[4]) for row in rows] == [(50000, 150000)] * 3
    assert [row[3] - rows[0][3] for row in rows] == [0, 340, 680]
    assert all(row[3] == row[5] for row in rows)


def single(width, centre=0.0, layer="met2", name="probe"):
    return Structure(name, layer, "single", width, None, (centre,), 0)


def test_def_width_on_an_even_nanometre_passes(tmp_path):
    path = tmp_path / "a.def"
    names = write_def([single(0.142)], (100.0,), path, LAYERS)
    nets, rules, _ = read_def_nets(path.read_text())
    name = names["probe"][100.0][0]
    rule, layer = nets[name][:2]
    print(f"{name} on {layer} uses rule {rule}: {rules.get(rule)}")
    assert layer == "met2"
    assert rule is not None
    assert rules[rule] == {"li1": 170, "met1": 140, "met2": 142}


@pytest.mark.parametrize("width", [0.141, 0.1405, 0.0])
def test_def_width_off_the_grid_fails(tmp_path, width):
    with pytest.raises(ExtractionError, match="width"):
        write_def([single(width)], (100.0,), tmp_path / "a.def", LAYERS)


def test_def_centre_off_the_grid_fails(tmp_path):
    with pytest.raises(ExtractionError, match="centre"):
        write_def([single(0.14, centre=0.0005)], (100.0,), tmp_path / "a.def", LAYERS)


def test_def_unknown_layer_fails(tmp_path):
    with pytest.raises(ExtractionError, match="met9"):
        write_def([single(0.14, layer="met9")], (100.0,), tmp_path / "a.def", LAYERS)


def test_def_mixed_directions_fail(tmp_path):
    mixed = [single(0.14, layer="met2", name="up"), single(0.14, layer="met1", name="across")]
    with pytest.raises(ExtractionError, match="mix"):
        write_def(mixed, (100.0,), tmp_path / "a.def", LAYERS)


def test_def_empty_or_repeated_input_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no structures"):
        write_def([], (100.0,), tmp_path / "a.def", LAYERS)
    with pytest.raises(ExtractionError, match="no wire lengths"):
        write_def([single(0.14)], (), tmp_path / "a.def", LAYERS)
    with pytest.raises(ExtractionError, match="repeat"):
        write_def([single(0.14), single(0.28)], (100.0,), tmp_path / "a.def", LAYERS)


def test_extract_needs_two_increasing_lengths(tmp_path):
    kit = Kit(root=tmp_path, pdk="nokit", files={})
    with pytest.raises(ExtractionError, match="two increasing lengths"):
        extract_structures([single(0.14)], kit, tmp_path, lengths=(200.0, 100.0))


# OpenROAD runner, with a stand-in program

def fake_kit(tmp_path):
    files = {"tech_lef": tmp_path / "tech.lef", "openrcx_rules": tmp_path / "rules"}
    return Kit(root=tmp_path, pdk="nokit", files=files)


def fake_openroad(tmp_path, monkeypatch, body):
    fake_tool(tmp_path / "bin", "openroad", f"#!{sys.executable}\nimport shutil, sys, time\n{body}\n", monkeypatch)


COPY_SPEF = f"shutil.copy({str(SPEF_CASE)!r}, 'wires.spef')"
NO_TERMINAL = "print('[WARNING RCX-0114] Net 1 left does not start from an iterm or a bterm.')"


def test_runner_accepts_a_clean_run(tmp_path, monkeypatch):
    fake_openroad(tmp_path, monkeypatch, f"{NO_TERMINAL}\n{COPY_SPEF}")
    run = tmp_path / "run"
    spef = run_openrcx(tmp_path / "wires.def", fake_kit(tmp_path), run)
    assert spef == run / "wires.spef"
    assert "write_spef" in (run / "extract.tcl").read_text()
    assert "RCX-0114" in (run / "openrcx.log").read_text()


@pytest.mark.parametrize("body, message", [
    (f"print('[ERROR ODB-0421] DEF parser returns an error!')\n{COPY_SPEF}", "ODB-0421"),
    (f"print('Error: extract.tcl, 2 ODB-0421')\n{COPY_SPEF}", "Error:"),
    (f"print('[WARNING ODB-0387] error: rule has no layer')\n{COPY_SPEF}", "ODB-0387"),
    (f"{COPY_SPEF}\nsys.exit(1)", "status 1"),
    (NO_TERMINAL, "no SPEF"),
])
def test_runner_failures_raise(tmp_path, monkeypatch, body, message):
    fake_openroad(tmp_path, monkeypatch, body)
    with pytest.raises(ExtractionError, match=message):
        run_openrcx(tmp_path / "wires.def", fake_kit(tmp_path), tmp_path / "run")


def test_runner_time_out_raises(tmp_path, monkeypatch):
    fake_openroad(tmp_path, monkeypatch, "time.sleep(60)")
    with pytest.raises(ExtractionError, match="more than 1 s"):
        run_openrcx(tmp_path / "wires.def", fake_kit(tmp_path), tmp_path / "run", timeout=1)


def test_runner_without_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractionError, match="not on PATH"):
        run_openrcx(tmp_path / "wires.def", fake_kit(tmp_path), tmp_path / "run")


def test_runner_without_rules_in_the_kit_fails(tmp_path):
    kit = Kit(root=tmp_path, pdk="nokit", files={"tech_lef": tmp_path / "tech.lef"})
    with pytest.raises(KitError, match="openrcx_rules"):
        run_openrcx(tmp_path / "wires.def", kit, tmp_path / "run")


def test_wrong_kit_name_fails(kit):
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit", {role: kit.relative(path).split("/", 1)[1] for role, path in kit.files.items()})


# Real extraction of metal2

def rule_row(path, level, distance):
    """Coupling and fringe (aF/um) of one row of 'Metal LEVEL OVER 0'."""
    lines = Path(path).read_text().splitlines()
    start = lines.index(f"Metal {level} OVER 0")
    for line in lines[start + 2:]:
        if line.startswith("END DIST"):
            break
        words = line.split()
        if abs(float(words[0]) - distance) < 1e-9:
            # Rule values are pF/um
            return float(words[1]) * 1e6, float(words[2]) * 1e6
    raise AssertionError(f"no row at {distance} um under Metal {level} OVER 0")


@pytest.fixture(scope="module")
def met2_run(tmp_path_factory, kit):
    layer = read_tech_lef(kit.path("tech_lef"))["met2"]
    assert (layer.width, layer.spacing) == (0.14, 0.14)
    structures = structures_for("met2", 0.14, 0.14, 0.46) + calibration_patterns("met2", 0.14, 0.14)
    workdir = tmp_path_factory.mktemp("openrcx_met2")
    caps = extract_structures(structures, kit, workdir)
    for structure in structures:
        value = caps[structure.name]
        coupling = value.cp(structure)
        shown = "none" if coupling is None else f"{coupling:.3f}"
        print(f"{structure.name}: Cg {value.cg(structure):.3f} Cp {shown} aF/um")
    return kit, {structure.name: structure for structure in structures}, caps, workdir


# Rule files number conductors from li1 up, so metal2 is Metal 3
MET2_RULE_LEVEL = 3
TOLERANCE = 0.005


@pytest.mark.tools
@pytest.mark.parametrize("factor, rule_coupling", [(1, 104.487), (2, 80.1056), (4, 51.36)])
def test_met2_pattern_coupling_matches_the_rule_file(met2_run, factor, rule_coupling):
    kit, structures, caps, _ = met2_run
    pattern = structures[f"met2_pattern_s{factor}"]
    assert (pattern.width, pattern.spacing) == (0.14, pytest.approx(0.14 * factor))
    coupling, fringe = rule_row(kit.path("openrcx_rules"), MET2_RULE_LEVEL, round(0.14 * factor, 6))
    print(f"{pattern.name}: rule coupling {coupling:.4f}, fringe {fringe:.4f} aF/um")
    assert coupling == pytest.approx(rule_coupling, abs=1e-3)

    # Check the victim's coupling to each neighbour
    value = caps[pattern.name]
    assert value.cp(pattern) == pytest.approx(coupling, rel=TOLERANCE)
    assert value.coupling[1][2] == pytest.approx(coupling, rel=TOLERANCE)

    # Check the victim's ground, one fringe term for each side
    assert value.cg(pattern) == pytest.approx(2 * fringe, rel=TOLERANCE)


@pytest.mark.tools
def test_met2_wide_pair_is_spaced_by_its_drawn_width(met2_run):
    kit, structures, caps, _ = met2_run
    pair = structures["met2_pair_w2_s1"]
    assert (pair.width, pair.spacing) == (0.28, 0.14)

    # A pair drawn at the default width would be 0.28 um apart and read the 0.28 row
    near, _ = rule_row(kit.path("openrcx_rules"), MET2_RULE_LEVEL, 0.14)
    far, _ = rule_row(kit.path("openrcx_rules"), MET2_RULE_LEVEL, 0.28)
    assert caps["met2_pair_w2_s1"].cp(pair) == pytest.approx(near, rel=TOLERANCE)
    assert abs(near - far) > 0.2 * near


@pytest.mark.tools
def test_met2_spef_is_read_whole(met2_run):
    _, _, _, workdir = met2_run
    text = (workdir / "wires.spef").read_text()
    nets = parse_spef(text)
    drawn, _, _ = read_def_nets((workdir / "wires.def").read_text())
    keywords = sorted({line.split()[0] for line in text.splitlines()
                       if line.startswith("*") and not re.match(r"\*\d", line)})
    print(f"{len(nets)} nets read; keywords {' '.join(keywords)}")
    assert set(nets) == set(drawn)
    assert text.count("*D_NET") == len(nets)


@pytest.mark.tools
def test_met2_singles_carry_their_drawn_width(met2_run):
    _, structures, _, workdir = met2_run
    nets = parse_spef((workdir / "wires.spef").read_text())

    # OpenRCX extends a wire by half its width at each end, so R grows by r*w
    for factor in (1, 2, 4):
        name = f"met2_single_w{factor}"
        short = nets[f"{name}__L100__w0"].resistance
        long = nets[f"{name}__L200__w0"].resistance
        per_um = (long - short) / 100.0
        drawn = short / per_um - 100.0
        assert drawn == pytest.approx(structures[name].width, abs=0.005)
