"""Kit readers of the drive step."""

import re
import time

import pytest

from suvira.errors import KitError
from suvira.kit.cells import parse_device, read_subckt, spice_number
from suvira.kit.devices import check_devices, device_class, read_devices
from suvira.kit.liberty import (parse_header, parse_thresholds, parse_units, read_header,
                                read_thresholds, read_units)
from suvira.kit.rc_models import (EXTRAPOLATED, is_extrapolated, parse_temperature_coefficients,
                                  read_temperature_coefficients, resistance_factor)
from conftest import CASES

DRIVE = CASES / "drive_kit"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RC_MODELS = "sky130A/libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice"
FET_MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
THRESHOLD_SLEWS = ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                   "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")


def kit_file(pdk_root, relative):
    path = pdk_root / relative
    if not path.is_file():
        pytest.fail(f"kit file {path} is missing")
    return path


def set_attribute(text, name, value):
    changed, count = re.subn(rf"{name} : [^;]*;", f"{name} : {value};", text)
    assert count == 1, name
    return changed


# Liberty header

def test_liberty_header_of_the_kit(pdk_root):
    path = kit_file(pdk_root, LIBERTY)

    # Time the header read and parse
    start = time.perf_counter()
    header = read_header(path)
    thresholds = read_thresholds(path)
    units = read_units(path)
    elapsed = time.perf_counter() - start
    print(f"tt header: {len(header)} characters, read and parsed three times in {1e3 * elapsed:.1f} ms")
    assert elapsed < 0.5
    assert "cell (" not in header

    # Check thresholds and units
    assert thresholds.input_threshold_pct_rise == 50.0
    assert thresholds.slew_lower_threshold_pct_rise == 20.0
    assert thresholds.slew_upper_threshold_pct_rise == 80.0
    assert thresholds.slew_lower_threshold_pct_fall == 20.0
    assert thresholds.slew_upper_threshold_pct_fall == 80.0
    assert thresholds.slew_derate_from_library == 1.0
    assert units == {"time_unit": pytest.approx(1e-9, rel=1e-12),
                     "capacitive_load_unit": pytest.approx(1e-12, rel=1e-12)}
    attributes = parse_header(header, path)
    assert attributes["delay_model"] == "table_lookup"
    assert "capacitive_load_unit" not in attributes
    print(f"tt thresholds {thresholds}, units {units}")


def test_liberty_small_header_reads():
    thresholds = read_thresholds(DRIVE / "header.lib")
    assert thresholds.output_threshold_pct_fall == 50.0
    assert read_units(DRIVE / "header.lib") == {"time_unit": 1e-9, "capacitive_load_unit": 1e-12}
    print("small header:", thresholds)


@pytest.mark.parametrize("case, match", [
    ("no_slew_upper.lib", "no slew_upper_threshold_pct_rise"),
    ("garbled_value.lib", "slew_lower_threshold_pct_fall .* not a number"),
    ("lower_above_upper.lib", "slew_lower_threshold_pct_rise .* is not below"),
    ("no_cell.lib", "no cell group"),
])
def test_liberty_bad_thresholds_fail(case, match):
    with pytest.raises(KitError, match=match) as error:
        read_thresholds(DRIVE / case)
    assert case in str(error.value)
    print(f"{case}: {error.value}")


def test_liberty_unknown_unit_fails():
    with pytest.raises(KitError, match="unit ph") as error:
        read_units(DRIVE / "unknown_unit.lib")
    print(error.value)
    text = read_header(DRIVE / "header.lib")
    for written in ('"1min"', '"ns"', '"1.0 ks"'):
        with pytest.raises(KitError, match="time_unit"):
            parse_units(set_attribute(text, "time_unit", written), "header.lib")
    assert parse_units(set_attribute(text, "time_unit", '"10ps"'), "header.lib")["time_unit"] == \
        pytest.approx(1e-11, rel=1e-12)
    assert parse_units(text.replace('(1.0, "pf")', '(1.0, "ff")'), "header.lib")["capacitive_load_unit"] == \
        pytest.approx(1e-15, rel=1e-12)
    with pytest.raises(KitError, match="capacitive_load_unit"):
        parse_units(text.replace('(1.0, "pf")', '(0.0, "pf")'), "header.lib")
    with pytest.raises(KitError, match="no time_unit"):
        parse_units(text.replace('time_unit : "1ns";', ""), "header.lib")


def test_liberty_threshold_limits():
    text = read_header(DRIVE / "header.lib")

    def changed(name, value):
        return getattr(parse_thresholds(set_attribute(text, name, value), "s"), name)

    # Percentages on 0..100, just inside and just past each end
    for value in (0.0, 100.0):
        assert changed("input_threshold_pct_rise", value) == value
    for value in (-0.001, 100.001):
        with pytest.raises(KitError, match="outside 0 to 100"):
            changed("output_threshold_pct_fall", value)

    # Lower slew threshold below the upper one, for rise and fall, in both orders
    for lower, upper in zip(THRESHOLD_SLEWS[::2], THRESHOLD_SLEWS[1::2]):
        case = set_attribute(set_attribute(text, lower, 79.999), upper, 80.0)
        assert getattr(parse_thresholds(case, "s"), lower) == 79.999
        for low, high in ((80.0, 80.0), (80.0, 20.0)):
            case = set_attribute(set_attribute(text, lower, low), upper, high)
            with pytest.raises(KitError, match=f"{lower} .* is not below"):
                parse_thresholds(case, "s")

    # Derate on 0 (excluded) to 1
    for value in (0.001, 1.0):
        assert changed("slew_derate_from_library", value) == value
    for value in (0.0, 1.001):
        with pytest.raises(KitError, match="slew_derate_from_library"):
            changed("slew_derate_from_library", value)

    # Quoted and garbled numbers
    assert changed("slew_upper_threshold_pct_fall", '"70"') == 70.0
    for value in ('"70x"', "nan", "inf", '"fifty"'):
        with pytest.raises(KitError, match="not a number"):
            changed("input_threshold_pct_fall", value)
    print("threshold limits hold")


def test_liberty_unreadable_text_fails(tmp_path):
    with pytest.raises(KitError, match="liberty-parser can't read the header of broken.lib"):
        parse_header('library ("x") {\n    time_unit : "1ns" ;\n    group ( {\n', "broken.lib")
    with pytest.raises(KitError, match="can't read the Liberty file"):
        read_header(tmp_path / "absent.lib")
    print("unreadable Liberty text and files fail")


# r+c temperature coefficients

def test_met2_coefficients_of_the_kit(pdk_root):
    path = kit_file(pdk_root, RC_MODELS)
    text = path.read_text()
    written = {name: float(re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE).group(1))
               for name in ("tc1rm2", "tc2rm2")}
    tc1, tc2, tnom = read_temperature_coefficients(path, "met2")
    assert (tc1, tc2) == (written["tc1rm2"], written["tc2rm2"])
    assert tnom == 30.0

    # Compare the factor with the closed form
    for temp in (-40.0, 30.0, 125.0):
        delta = temp - 30.0
        expected = 1.0 + written["tc1rm2"] * delta + written["tc2rm2"] * delta ** 2
        assert resistance_factor(tc1, tc2, tnom, temp) == pytest.approx(expected, rel=1e-12)
    assert resistance_factor(tc1, tc2, tnom, 30.0) == 1.0
    assert resistance_factor(tc1, tc2, tnom, 125.0) == pytest.approx(1.294, abs=5e-4)
    assert resistance_factor(tc1, tc2, tnom, -40.0) == pytest.approx(0.775, abs=5e-4)
    print(f"met2 tc1 {tc1} tc2 {tc2} tnom {tnom}, factor at 125 C "
          f"{resistance_factor(tc1, tc2, tnom, 125.0):.4f}, at -40 C {resistance_factor(tc1, tc2, tnom, -40.0):.4f}")


def test_every_layer_has_coefficients(pdk_root):
    path = kit_file(pdk_root, RC_MODELS)
    for layer in ("li1", "met1", "met3", "met4", "met5"):
        tc1, tc2, tnom = read_temperature_coefficients(path, layer)
        assert tnom == 30.0 and tc1 > 0.0
        print(f"{layer}: tc1 {tc1} tc2 {tc2} tnom {tnom}")


def test_extrapolated_temperatures():
    assert EXTRAPOLATED == (-40.0, 125.0)
    for temp in (-40.0, 25.0, 125.0):
        assert not is_extrapolated(temp)
    for temp in (-55.0, -40.001, 125.001, 150.0):
        assert is_extrapolated(temp)
    print("extrapolated outside -40 .. 125 C")


def test_small_resistor_cards():
    text = (DRIVE / "rc_cards.spice").read_text()

    # Braced and bare names, suffixes and continuation lines
    assert parse_temperature_coefficients(text, "li1") == (6.0e-4, -3.7e-7, 25.0)
    assert parse_temperature_coefficients(text, "met1") == (pytest.approx(3.2e-3), pytest.approx(3.1e-7), 30.0)

    # Missing and garbled values
    with pytest.raises(KitError, match="no .param defines tc2rm2"):
        parse_temperature_coefficients(text, "met2")
    with pytest.raises(KitError, match="sets no tnom"):
        parse_temperature_coefficients(text, "met3")
    with pytest.raises(KitError, match="tc2r of sky130_fd_pr__res_generic_m4 .* is not a SPICE number"):
        parse_temperature_coefficients(text, "met4")
    with pytest.raises(KitError, match="no resistor card sky130_fd_pr__res_generic_m5"):
        parse_temperature_coefficients(text, "met5")
    with pytest.raises(KitError, match="no generic resistor card is known for layer poly"):
        parse_temperature_coefficients(text, "poly")
    with pytest.raises(KitError, match="can't read"):
        read_temperature_coefficients(DRIVE / "absent.spice", "met2")
    print("small resistor cards: missing card, parameter, tnom and garbled value fail")


# Cell netlist

def test_spice_numbers():
    cases = {"650000u": 0.65, "1e+06u": 1.0, "150000u": 0.15, "1.5k": 1500.0, "2MEG": 2e6, "2meg": 2e6,
             "3f": 3e-15, "4P": 4e-12, "5n": 5e-9, "6m": 6e-3, "7g": 7e9, "8T": 8e12, ".5": 0.5, "-2.5e-3": -2.5e-3,
             "10": 10.0}
    for text, value in cases.items():
        assert spice_number(text) == pytest.approx(value, rel=1e-15), text
    assert spice_number("650000u") == 0.65
    for text in ("1.2x", "", "u", "1..2", "1e", "2megx", "1mil", "3 f"):
        with pytest.raises(KitError, match="not a SPICE number"):
            spice_number(text)
    print(f"{len(cases)} SPICE numbers read, garbled ones refused")


def test_inverters_of_the_kit(pdk_root):
    path = kit_file(pdk_root, NETLIST)
    start = time.perf_counter()
    inv_4 = read_subckt(path, "sky130_fd_sc_hd__inv_4")
    elapsed = time.perf_counter() - start
    assert elapsed < 1.0
    assert inv_4.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")

    # Four of each polarity, sizes in microns
    sizes = sorted((device.model, device.w_um, device.l_um) for device in inv_4.devices)
    assert sizes == [("sky130_fd_pr__nfet_01v8", 0.65, 0.15)] * 4 + [("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)] * 4
    assert all(device.gate == "A" for device in inv_4.devices)
    inv_1 = read_subckt(path, "sky130_fd_sc_hd__inv_1")
    assert sorted((device.model, device.w_um, device.l_um) for device in inv_1.devices) == \
        [("sky130_fd_pr__nfet_01v8", 0.65, 0.15), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]
    print(f"inv_4 read in {1e3 * elapsed:.1f} ms: {len(inv_4.devices)} devices; inv_1: {inv_1.devices}")

    with pytest.raises(KitError, match="no cell sky130_fd_sc_hd__inv_nokit"):
        read_subckt(path, "sky130_fd_sc_hd__inv_nokit")


def test_small_cells():
    path = DRIVE / "cells.spice"

    # Continuations, M lines, spaced settings and either order of w and l
    cell = read_subckt(path, "drive_kit_inv")
    assert cell.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert [(device.name, device.drain, device.source, device.w_um, device.l_um) for device in cell.devices] == \
        [("X0", "Y", "VGND", 0.65, 0.15), ("M1", "Y", "VPWR", 1.0, 0.15)]

    # Lines that can't be read
    failures = {
        "drive_kit_resistor": "not a four-terminal MOSFET",
        "drive_kit_multiplier": "must set exactly w and l, not m",
        "drive_kit_garbled_width": "w 650000x is not a SPICE number",
        "drive_kit_no_length": "must set exactly w and l",
        "drive_kit_include": r"\.include inside cell drive_kit_include is not handled",
        "drive_kit_capacitor": "can't read the device line",
        "drive_kit_unended": "has no .ends",
        "drive_kit_nokit": "no cell drive_kit_nokit",
    }
    for name, match in failures.items():
        with pytest.raises(KitError, match=match) as error:
            read_subckt(path, name)
        print(f"{name}: {error.value}")
    with pytest.raises(KitError, match="line 1: a continuation line follows no statement"):
        read_subckt(DRIVE / "orphan_continuation.spice", "drive_kit_inv")
    with pytest.raises(KitError, match="can't read the cell netlist"):
        read_subckt(DRIVE / "absent.spice", "drive_kit_inv")
    with pytest.raises(KitError, match="not a four-terminal MOSFET"):
        parse_device("X0 Y A VGND sky130_fd_pr__nfet_01v8 w=1 l=1", "case")
    with pytest.raises(KitError, match="can't read the device line"):
        parse_device("X0 Y A w=1 VGND VNB sky130_fd_pr__nfet_01v8 l=1", "case")


# Devices

def test_devices_of_the_kit(pdk_root):
    path = kit_file(pdk_root, FET_MODELS)
    classes = {"nfet_01v8": ("n", 1.8), "nfet_01v8_lvt": ("n", 1.8), "pfet_01v8": ("p", 1.8),
               "pfet_01v8_hvt": ("p", 1.8), "nfet_g5v0d10v5": ("n", 5.0), "pfet_g5v0d10v5": ("p", 5.0)}
    check_devices(list(classes), path)
    check_devices(["sky130_fd_pr__nfet_01v8"], path)
    for name, expected in classes.items():
        assert device_class(name) == expected
    assert read_devices(path) is read_devices(path)
    print(f"{len(read_devices(path))} devices in the kit: {', '.join(read_devices(path))}")

    with pytest.raises(KitError) as error:
        check_devices(["nfet_01v8", "nfet_nokit"], path)
    message = str(error.value)
    assert message.startswith("nfet_nokit is not defined")
    assert all(name in message for name in classes)
    print(message)


def test_device_classes():
    assert device_class("nfet_03v3_nvt") == ("n", 3.3)
    assert device_class("nfet_05v0_nvt") == ("n", 5.0)
    assert device_class("pfet_20v0") == ("p", 20.0)
    assert device_class("sky130_fd_pr__pfet_01v8_hvt") == ("p", 1.8)
    for name, match in (("nfet_nokit", "no supply voltage"), ("pfet_lvt", "no supply voltage"),
                        ("nokit_01v8", "not an nfet_ or pfet_"), ("esd_nfet_g5v0d10v5", "not an nfet_ or pfet_")):
        with pytest.raises(KitError, match=match):
            device_class(name)
    print("device classes read, names without polarity or voltage refused")


def test_small_device_files():
    assert read_devices(DRIVE / "devices.spice") == ("nfet_01v8", "pfet_01v8")
    with pytest.raises(KitError, match="defines no"):
        read_devices(DRIVE / "no_devices.spice")
    with pytest.raises(KitError, match="can't read"):
        read_devices(DRIVE / "absent.spice")
    with pytest.raises(KitError, match="pfet_01v8_hvt is not defined .* nfet_01v8, pfet_01v8$"):
        check_devices(["pfet_01v8_hvt"], DRIVE / "devices.spice")
    print("small device files read, empty and absent ones refused")
