"""Wire-load writer and readback tests."""

import math
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import fake_tool
from suvira.errors import SuviraError
from suvira.kit.liberty import Thresholds, parse_header, read_header, read_thresholds
from suvira.wlm.readback import (ReadbackError, read_layer_rc, read_liberty, read_spef, read_wire_load,
                                 readback_error_pct, tool_messages)
from suvira.wlm.writers import (LayerRC, LibraryHeader, WireLoad, WriterError, file_temperature,
                                layer_rc_text, liberty_name, liberty_text, tcl_name)

CASES = Path(__file__).parent / "cases" / "wlm_writers"
NETLIST = CASES / "fanout.v"
SPEF = CASES / "fanout.spef"
TOP = "wlm_fanout"
NET_FANOUTS = {"n1": 1, "n2": 2, "n3": 3, "n5": 5}

KIT_LIBERTY = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
GENERATOR = "suvira wlm --out lib designs"
LIMIT_PCT = 0.1

HEADER = LibraryHeader(Thresholds(input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
                                  output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
                                  slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
                                  slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0,
                                  slew_derate_from_library=1.0),
                       nom_process=1.0, nom_voltage=1.8)

MODEL = WireLoad(name="rcworst", corner="rcworst", temp=125, r_ohm_per_um=0.4172, c_af_per_um=187.35,
                 slope_um=19.75, fanout_length=((1, 11.5), (2, 27.25), (3, 44.0)), area=0.0)
LAYERS = (LayerRC("met1", 0.8929, 191.4), LayerRC("met2", 0.125, 176.3))


@pytest.fixture(scope="module")
def kit_liberty(pdk_root):
    return pdk_root / "sky130A" / KIT_LIBERTY


@pytest.fixture(scope="module")
def tech_lef(pdk_root):
    return pdk_root / "sky130A" / TECH_LEF


def write_liberty(folder, model=MODEL, header=HEADER):
    path = folder / liberty_name(model.corner, model.temp)
    path.write_text(liberty_text(model, header, GENERATOR), encoding="utf-8")
    return path


def write_tcl(folder, layers=LAYERS, text=None):
    path = folder / tcl_name(MODEL.corner, MODEL.temp)
    path.write_text(text or layer_rc_text(layers, MODEL.corner, MODEL.temp, GENERATOR), encoding="utf-8")
    return path


def expected_caps(model):
    """Each net's wire capacitance in F, computed in the test from the table and the slope."""
    table = dict(model.fanout_length)
    last_fanout, last_length = model.fanout_length[-1]
    caps = {}
    for net, fanout in NET_FANOUTS.items():
        length = table[fanout] if fanout in table else last_length + (fanout - last_fanout) * model.slope_um
        caps[net] = length * model.c_af_per_um * 1e-18
    return caps


def layer_values(layers):
    values = {}
    for layer in layers:
        values[f"{layer.layer} R"] = layer.r_ohm_per_um
        values[f"{layer.layer} C"] = layer.c_af_per_um
    return values


def read_values(read):
    values = {}
    for layer in read.r_ohm_per_um:
        values[f"{layer} R"] = read.r_ohm_per_um[layer]
        values[f"{layer} C"] = read.c_af_per_um[layer]
    return values


def plain(value):
    # Unwrap quoted strings
    return str(getattr(value, "value", value))


def nearest_float32(value):
    return float(np.float32(value))


# File names

@pytest.mark.parametrize("temp, text", [(25, "025C"), (25.0, "025C"), (125, "125C"), (-40, "n40C"), (0, "000C"),
                                        (-5, "n05C")])
def test_temperatures_are_spelled_as_the_kit_spells_them(temp, text):
    print(f"names: {temp} -> {file_temperature(temp)}")
    assert file_temperature(temp) == text


def test_file_names_carry_the_corner_and_the_temperature():
    assert liberty_name("rcworst", 125) == "suvira_wlm_rcworst_125C.lib"
    assert tcl_name("rcworst", 125) == "suvira_layer_rc_rcworst_125C.tcl"
    assert liberty_name("typical", -40) == "suvira_wlm_typical_n40C.lib"
    assert tcl_name("cbest", 25) == "suvira_layer_rc_cbest_025C.tcl"


@pytest.mark.parametrize("temp", [27.5, math.nan, "25"])
def test_a_temperature_that_is_not_whole_is_refused(temp):
    with pytest.raises(WriterError):
        file_temperature(temp)


def test_a_corner_that_is_not_a_plain_name_is_refused():
    with pytest.raises(WriterError):
        liberty_name("rc worst", 25)


# Liberty writer

def test_liberty_file_states_the_model_as_written(tmp_path):
    path = write_liberty(tmp_path)
    text = path.read_text(encoding="utf-8")
    print(f"liberty: {path.name}, {len(text.splitlines())} lines")

    # Check the generated notice
    assert text.startswith("/*")
    notice = text[:text.index("*/")]
    assert GENERATOR in notice and "Do not edit" in notice
    assert "in um" in text

    # Check the library attributes
    library = parse_liberty(text)
    assert library.group_name == "library"
    assert plain(library.args[0]) == "suvira_wlm_rcworst_125C"
    found = {attribute.name: attribute.value for attribute in library.attributes}
    assert plain(found["delay_model"]) == "table_lookup"
    assert plain(found["time_unit"]) == "1ns"
    assert plain(found["pulling_resistance_unit"]) == "1kohm"
    assert plain(found["voltage_unit"]) == "1V"
    assert plain(found["current_unit"]) == "1mA"
    assert plain(found["leakage_power_unit"]) == "1nW"
    assert [float(found["capacitive_load_unit"][0]), plain(found["capacitive_load_unit"][1])] == [1.0, "pf"]
    for name, value in vars(HEADER.thresholds).items():
        assert float(found[name]) == value, name
    assert float(found["nom_process"]) == 1.0
    assert float(found["nom_voltage"]) == 1.8
    assert float(found["nom_temperature"]) == 125.0
    assert plain(found["default_wire_load"]) == "rcworst"
    assert plain(found["default_wire_load_mode"]) == "top"

    # Check the operating conditions
    conditions = library.get_groups("operating_conditions")
    assert [plain(group.args[0]) for group in conditions] == ["rcworst_125C"]
    assert plain(found["default_operating_conditions"]) == "rcworst_125C"
    assert float(conditions[0]["temperature"]) == 125.0
    assert float(conditions[0]["voltage"]) == 1.8

    # Check the group in kohm/um and pF/um
    groups = library.get_groups("wire_load")
    assert [plain(group.args[0]) for group in groups] == ["rcworst"]
    group = groups[0]
    print(f"liberty: R {group['resistance']} kohm/um, C {group['capacitance']} pF/um, slope {group['slope']} um")
    assert float(group["resistance"]) == pytest.approx(0.4172e-3, rel=1e-15)
    assert float(group["capacitance"]) == pytest.approx(187.35e-6, rel=1e-15)
    assert float(group["slope"]) == 19.75
    assert float(group["area"]) == 0.0
    pairs = [tuple(attribute.value) for attribute in group.attributes if attribute.name == "fanout_length"]
    assert pairs == [(1, 11.5), (2, 27.25), (3, 44.0)]


def test_wire_load_reads_back_in_ohm_and_af_per_um(tmp_path):
    read = read_wire_load(write_liberty(tmp_path), "rcworst")
    print(f"liberty: read back {read}")
    assert read["r_ohm_per_um"] == pytest.approx(0.4172, rel=1e-15)
    assert read["c_af_per_um"] == pytest.approx(187.35, rel=1e-15)
    assert read["slope_um"] == 19.75
    assert read["area"] == 0.0
    assert read["fanout_length"] == ((1, 11.5), (2, 27.25), (3, 44.0))
    error = readback_error_pct({"R": 0.4172, "C": 187.35}, {"R": read["r_ohm_per_um"], "C": read["c_af_per_um"]})
    assert error.pct < 1e-12


def test_a_garbled_unit_is_refused_by_the_file_reader(tmp_path):
    path = write_liberty(tmp_path)
    path.write_text(path.read_text().replace("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, qf)"))
    with pytest.raises(ReadbackError, match="qf"):
        read_wire_load(path, "rcworst")


def test_length_extends_the_table_as_opensta_does():
    assert MODEL.length_um(1) == 11.5
    assert MODEL.length_um(3) == 44.0
    assert MODEL.length_um(5) == 44.0 + 2 * 19.75
    assert MODEL.length_um(2.5) == pytest.approx((27.25 + 44.0) / 2)
    assert MODEL.length_um(0) == 0.0


# Layer RC writer

def test_layer_rc_file_sets_units_and_puts_them_back(tmp_path):
    text = write_tcl(tmp_path).read_text()
    lines = text.splitlines()
    print(f"tcl: {len(lines)} lines")
    assert lines[0].startswith("# ")
    assert GENERATOR in lines[1] and "Do not edit" in lines[2]
    assert "    set_cmd_units -capacitance pF -resistance kOhm -distance um" in lines
    assert "    lappend saved $unit [sta::unit_scale $unit]" in lines
    assert "    sta::set_cmd_unit_scale $unit $scale" in lines
    assert lines.index("    sta::set_cmd_unit_scale $unit $scale") > max(
        index for index, line in enumerate(lines) if "set_layer_rc" in line)


def test_layer_rc_file_holds_each_layer_in_kohm_and_pf_per_um(tmp_path):
    text = write_tcl(tmp_path).read_text()
    written = {}
    for match in re.finditer(r"set_layer_rc -layer (\S+) -resistance (\S+) -capacitance (\S+)", text):
        written[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    print(f"tcl: written {written}")
    assert set(written) == {"met1", "met2"}

    # 191.4 aF/um is 191.4e-6 pF/um
    assert written["met1"][1] == pytest.approx(191.4e-6, rel=1e-15)
    assert written["met1"][0] == pytest.approx(0.8929e-3, rel=1e-15)
    assert written["met2"][1] == pytest.approx(176.3e-6, rel=1e-15)


# Writer refusals

def model_with(**changes):
    values = dict(vars(MODEL))
    values.update(changes)
    return WireLoad(**values)


@pytest.mark.parametrize("changes, match", [
    ({"c_af_per_um": -187.35}, "C of rcworst"),
    ({"c_af_per_um": 0.0}, "C of rcworst"),
    ({"r_ohm_per_um": math.nan}, "R of rcworst"),
    ({"slope_um": math.inf}, "slope"),
    ({"area": -1.0}, "area"),
    ({"fanout_length": ((1, 11.5), (3, 44.0), (2, 27.25))}, "do not rise"),
    ({"fanout_length": ((1, 11.5), (1, 27.25))}, "do not rise"),
    ({"fanout_length": ()}, "empty"),
    ({"fanout_length": ((0, 5.0), (1, 11.5))}, "least is 1"),
    ({"fanout_length": ((1.5, 11.5),)}, "whole"),
    ({"fanout_length": ((1, -11.5),)}, "length"),
    ({"name": "rc worst"}, "group name"),
    ({"temp": 12.5}, "whole"),
])
def test_the_liberty_writer_refuses_bad_values(changes, match):
    with pytest.raises(WriterError, match=match) as caught:
        liberty_text(model_with(**changes), HEADER, GENERATOR)
    print(f"refused: {caught.value}")
    assert isinstance(caught.value, SuviraError)


@pytest.mark.parametrize("layers, match", [
    ((LayerRC("met1", 0.8929, -191.4),), "C of met1"),
    ((LayerRC("met1", math.nan, 191.4),), "R of met1"),
    ((LayerRC("met1", 0.8929, math.inf),), "C of met1"),
    ((), "no layers"),
    ((LayerRC("met1", 0.8929, 191.4), LayerRC("met1", 0.8929, 191.4)), "twice"),
])
def test_the_tcl_writer_refuses_bad_values(layers, match):
    with pytest.raises(WriterError, match=match) as caught:
        layer_rc_text(layers, "rcworst", 125, GENERATOR)
    print(f"refused: {caught.value}")


def test_a_generator_that_would_end_the_comment_is_refused():
    with pytest.raises(WriterError):
        liberty_text(MODEL, HEADER, "suvira */ wlm")
    with pytest.raises(WriterError):
        layer_rc_text(LAYERS, "rcworst", 125, "suvira\nwlm")


# Error measure

def test_error_limit_splits_just_below_and_just_above():
    below = readback_error_pct({"C": 100.0}, {"C": 100.099})
    above = readback_error_pct({"C": 100.0}, {"C": 100.101})
    print(f"error: {below.pct!r} % and {above.pct!r} %")
    assert below.pct == pytest.approx(0.099) and below.within(LIMIT_PCT)
    assert above.pct == pytest.approx(0.101) and not above.within(LIMIT_PCT)


def test_error_picks_the_worst_value_above_or_below():
    expected = {"met1 R": 1.0, "met1 C": 200.0, "met2 C": 180.0}
    found = {"met1 R": 1.001, "met1 C": 199.0, "met2 C": 180.18}
    worst = readback_error_pct(expected, found)
    print(f"error: worst {worst}")
    assert worst.name == "met1 C" and worst.pct == pytest.approx(0.5)

    # The same values the other way about and in the other order
    worst = readback_error_pct(dict(reversed(list(found.items()))), expected)
    assert worst.name == "met1 C" and worst.pct == pytest.approx(100.0 / 199.0)
    assert readback_error_pct([1.0, 2.0], [1.0, 2.02]).name == 1


def test_error_of_a_missing_value_or_a_zero_expected_value_fails():
    missing = readback_error_pct({"R": 1.0, "C": 2.0}, {"R": 1.0})
    zero = readback_error_pct({"R": 0.0}, {"R": 0.0})
    garbled = readback_error_pct({"R": 1.0}, {"R": math.nan})
    print(f"error: missing {missing.pct}, zero {zero.pct}, nan {garbled.pct}")
    assert missing.name == "C" and missing.pct == math.inf and not missing.within(LIMIT_PCT)
    assert zero.pct == math.inf and not zero.within(LIMIT_PCT)
    assert garbled.pct == math.inf
    with pytest.raises(ReadbackError):
        readback_error_pct({}, {})


# Tool failures

def test_tool_messages_count_warnings_and_errors():
    log = "\n".join([
        "Warning 1154: a.lib line 8, capacitive_load_units are not ff or pf.",
        "Warning: a.v line 3, module x not found.",
        "Error: run.tcl, 2 invalid command name \"x\"",
        "[WARNING EST-0206] -capacitance not supported for vias.",
        "[ERROR EST-0202] layer met9 not found.",
        "[INFO ODB-0227] LEF file: a.tlef, created 14 layers, 25 vias",
        "suvira_net 1e-15 1e-15 n1",
        "suvira_done",
    ])
    assert len(tool_messages(log)) == 5


def test_a_missing_tool_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ReadbackError, match="not on PATH"):
        read_spef(SPEF, tmp_path / "kit.lib", NETLIST, TOP, folder=tmp_path / "run")


def test_a_tool_that_fails_is_an_error(tmp_path, monkeypatch):
    fake_tool(tmp_path / "bin", "sta", "#!/bin/sh\necho 'Error: kit.lib cannot be read.'\nexit 1\n", monkeypatch)
    with pytest.raises(ReadbackError, match="status 1") as caught:
        read_spef(SPEF, tmp_path / "kit.lib", NETLIST, TOP, folder=tmp_path / "run")
    print(f"tool: {caught.value}")


def test_a_tool_that_prints_nothing_is_an_error(tmp_path, monkeypatch):
    fake_tool(tmp_path / "bin", "sta", "#!/bin/sh\nexit 0\n", monkeypatch)
    with pytest.raises(ReadbackError, match="no readback"):
        read_liberty(write_liberty(tmp_path), tmp_path / "kit.lib", NETLIST, TOP, "rcworst", ["n1"],
                     folder=tmp_path / "run")
    fake_tool(tmp_path / "bin", "openroad", "#!/bin/sh\necho suvira_done\nexit 0\n", monkeypatch)
    with pytest.raises(ReadbackError, match="units"):
        read_layer_rc(write_tcl(tmp_path), tmp_path / "tech.tlef", folder=tmp_path / "run")


# OpenSTA

@pytest.mark.tools
def test_opensta_reads_the_library_and_gives_each_wire_capacitance(tmp_path, kit_liberty):
    header = LibraryHeader.from_kit(read_thresholds(kit_liberty), parse_header(read_header(kit_liberty),
                                                                              kit_liberty))
    path = write_liberty(tmp_path, header=header)
    read = read_liberty(path, kit_liberty, NETLIST, TOP, "rcworst", list(NET_FANOUTS), folder=tmp_path / "sta")
    print(f"sta: {read.library} group {read.group}, {len(read.messages)} messages")
    assert read.library == "suvira_wlm_rcworst_125C"
    assert read.messages == ()

    # Fanout 5 lies two past the table's last row, at 44 + 2 x 19.75 um
    expected = expected_caps(MODEL)
    assert expected["n5"] == pytest.approx((44.0 + 2 * 19.75) * 187.35e-18, rel=1e-15)
    for net, fanout in NET_FANOUTS.items():
        error = abs(read.wire_cap_f[net] - expected[net]) / expected[net]
        print(f"sta: {net} fanout {fanout}: {read.wire_cap_f[net]!r} F against {expected[net]!r} F, "
              f"{error:.2e} relative")
        assert read.wire_cap_f[net] == pytest.approx(expected[net], rel=1e-6)
        assert read.wire_cap_min_f[net] == pytest.approx(expected[net], rel=1e-6)
        assert read.wire_cap_f[net] == pytest.approx(MODEL.length_um(fanout) * MODEL.c_af_per_um * 1e-18,
                                                     rel=1e-6)


@pytest.mark.tools
def test_opensta_warns_about_a_garbled_unit(tmp_path, kit_liberty):
    path = write_liberty(tmp_path)
    path.write_text(path.read_text().replace("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, qf)"))
    read = read_liberty(path, kit_liberty, NETLIST, TOP, "rcworst", list(NET_FANOUTS), folder=tmp_path / "sta")
    print(f"sta: {read.messages}")
    assert read.messages
    assert any("capacitive_load_unit" in message for message in read.messages)


@pytest.mark.tools
def test_opensta_reads_the_spef(tmp_path, kit_liberty):
    messages = read_spef(SPEF, kit_liberty, NETLIST, TOP, folder=tmp_path / "clean")
    print(f"spef: clean file, {len(messages)} messages")
    assert messages == ()

    # Name a net the design lacks
    wrong = tmp_path / "wrong.spef"
    wrong.write_text(SPEF.read_text().replace("*2 n2\n", "*2 n9\n"))
    messages = read_spef(wrong, kit_liberty, NETLIST, TOP, folder=tmp_path / "wrong")
    print(f"spef: wrong net, {messages}")
    assert len(messages) == 1 and "n9" in messages[0]


# OpenROAD

@pytest.mark.tools
def test_openroad_reads_the_layer_rc_back_and_restores_the_units(tmp_path, tech_lef):
    read = read_layer_rc(write_tcl(tmp_path), tech_lef, folder=tmp_path / "openroad")
    print(f"openroad: {len(read.messages)} messages, units before {read.units_before}, after {read.units_after}")
    assert read.messages == ()
    assert read.units_restored
    assert read.units_after["capacitance"] == pytest.approx(1e-15, rel=1e-6)

    # OpenROAD holds layer RC and unit scales as 32-bit floats, so each value is held to its nearest float32.
    for layer in LAYERS:
        for what, found, written, scale in (
                ("R", read.r_ohm_per_um[layer.layer], layer.r_ohm_per_um, 1e6),
                ("C", read.c_af_per_um[layer.layer], layer.c_af_per_um, 1e-12)):
            held = nearest_float32(written * scale) / scale
            error = abs(found - written) / written
            print(f"openroad: {layer.layer} {what} {found!r} against {written!r} ({error:.2e} relative), "
                  f"float32 {held!r}")
            assert found == pytest.approx(held, rel=1e-9)
            assert found == pytest.approx(written, rel=1e-7)
    error = readback_error_pct(layer_values(LAYERS), read_values(read))
    print(f"openroad: worst {error.name} {error.pct:.2e} %")
    assert error.within(LIMIT_PCT)


@pytest.mark.tools
@pytest.mark.parametrize("case", ["values in fF under the pF line", "pF values under an fF line",
                                  "pF values and no units line"])
def test_a_layer_rc_file_in_the_wrong_units_fails_the_limit(tmp_path, tech_lef, case):
    text = layer_rc_text(LAYERS, MODEL.corner, MODEL.temp, GENERATOR)
    units = "set_cmd_units -capacitance pF -resistance kOhm -distance um"
    if case == "values in fF under the pF line":
        text = layer_rc_text(tuple(LayerRC(layer.layer, layer.r_ohm_per_um, layer.c_af_per_um * 1000)
                                   for layer in LAYERS), MODEL.corner, MODEL.temp, GENERATOR)
    elif case == "pF values under an fF line":
        text = text.replace(units, "set_cmd_units -capacitance fF -resistance kOhm -distance um")
    else:
        text = text.replace(units, "")
    read = read_layer_rc(write_tcl(tmp_path, text=text), tech_lef, folder=tmp_path / "openroad")
    error = readback_error_pct(layer_values(LAYERS), read_values(read))
    print(f"openroad: {case}: worst {error.name}, {error.found!r} against {error.expected!r}, {error.pct:.4g} %")
    assert not error.within(LIMIT_PCT)


@pytest.mark.tools
def test_a_layer_rc_file_wholly_in_ff_reads_back_the_same(tmp_path, tech_lef):
    # Values in fF/um under an fF line mean the same capacitance, so the readback rightly passes them.
    text = layer_rc_text(tuple(LayerRC(layer.layer, layer.r_ohm_per_um, layer.c_af_per_um * 1000)
                               for layer in LAYERS), MODEL.corner, MODEL.temp, GENERATOR)
    text = text.replace("-capacitance pF", "-capacitance fF")
    read = read_layer_rc(write_tcl(tmp_path, text=text), tech_lef, folder=tmp_path / "openroad")
    error = readback_error_pct(layer_values(LAYERS), read_values(read))
    print(f"openroad: wholly in fF, worst {error.name} {error.pct:.2e} %")
    assert error.within(LIMIT_PCT)


@pytest.mark.tools
def test_a_clean_pair_passes_and_a_garbled_one_fails(tmp_path, kit_liberty, tech_lef):
    liberty = write_liberty(tmp_path)
    wires = read_liberty(liberty, kit_liberty, NETLIST, TOP, "rcworst", list(NET_FANOUTS), folder=tmp_path / "sta")
    group = read_wire_load(liberty, "rcworst")
    layers = read_layer_rc(write_tcl(tmp_path), tech_lef, folder=tmp_path / "openroad")
    expected = {**expected_caps(MODEL), "group R": MODEL.r_ohm_per_um, **layer_values(LAYERS)}
    found = {**wires.wire_cap_f, "group R": group["r_ohm_per_um"], **read_values(layers)}
    error = readback_error_pct(expected, found)
    messages = len(wires.messages) + len(layers.messages)
    print(f"pair: clean, {messages} messages, worst {error.name} {error.pct:.2e} %")
    assert messages == 0 and error.within(LIMIT_PCT) and layers.units_restored

    # Garble the load unit
    liberty.write_text(liberty.read_text().replace("(1, pf)", "(1, qf)"))
    wires = read_liberty(liberty, kit_liberty, NETLIST, TOP, "rcworst", list(NET_FANOUTS), folder=tmp_path / "bad")
    print(f"pair: garbled, {len(wires.messages)} messages")
    assert wires.messages
    with pytest.raises(ReadbackError):
        read_wire_load(liberty, "rcworst")
