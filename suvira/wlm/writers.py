"""Wire-load file writers."""

import math
import re
from dataclasses import dataclass, fields

from suvira.errors import SuviraError
from suvira.kit.liberty import Thresholds

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
LAYER_UNITS = ("capacitance", "resistance", "distance")


class WriterError(SuviraError):
    """A wire-load file can't be written from the values given."""


@dataclass(frozen=True)
class LayerRC:
    layer: str                 # "met1", "met2"
    r_ohm_per_um: float
    c_af_per_um: float


@dataclass(frozen=True)
class WireLoad:
    name: str                  # group name, e.g. "typical"
    corner: str                # "typical", "cworst", ...
    temp: float                # C
    r_ohm_per_um: float        # the group's R, length-weighted over the layers
    c_af_per_um: float         # the group's C
    slope_um: float            # length per fanout past the table
    fanout_length: tuple       # ((fanout, length_um), ...) rising fanouts
    area: float = 0.0

    def length_um(self, fanout):
        """The wire length OpenSTA takes for FANOUT sinks.

        The table is interpolated between its rows and extended by the slope past either end, with a
        length of zero at the least, as OpenSTA's Wireload::findWireload does.
        """
        rows = self.fanout_length
        first_fanout, first_length = rows[0]
        last_fanout, last_length = rows[-1]
        if fanout <= first_fanout:
            return max(first_length - (first_fanout - fanout) * self.slope_um, 0.0)
        if fanout >= last_fanout:
            return last_length + (fanout - last_fanout) * self.slope_um
        for (low_fanout, low_length), (high_fanout, high_length) in zip(rows, rows[1:]):
            if fanout <= high_fanout:
                break
        return low_length + (high_length - low_length) * (fanout - low_fanout) / (high_fanout - low_fanout)


@dataclass(frozen=True)
class LibraryHeader:
    """What a written library restates of the kit's library.

    The thresholds (slew_derate_from_library among them) and the nominal process and voltage are taken
    from the kit's Liberty header, so that a timer which reads both libraries finds them in agreement.
    The nominal temperature is not held here, because every written library states its own.
    """

    thresholds: Thresholds
    nom_process: float
    nom_voltage: float

    @classmethod
    def from_kit(cls, thresholds, attributes):
        """The header from the kit's thresholds and its library attributes (suvira.kit.liberty.parse_header)."""
        values = {}
        for name in ("nom_process", "nom_voltage"):
            if name not in attributes:
                raise WriterError(f"the kit's Liberty header has no {name}")
            try:
                values[name] = float(attributes[name])
            except (TypeError, ValueError):
                raise WriterError(f"{name} of the kit's Liberty header is {attributes[name]!r}, "
                                  f"not a number") from None
        return cls(thresholds, **values)


def _number(value):
    # Write every digit Python needs to read the value back exactly
    return repr(float(value))


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise WriterError(f"{what} is {value!r}, not a finite positive number")
    return float(value)


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WriterError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _name(value, what):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise WriterError(f"{what} is {value!r}; it must be a letter followed by letters, digits or underscores")
    return value


def _generator(generator):
    # Keep the command on one comment line of either file
    if not isinstance(generator, str) or not generator.strip() or "\n" in generator or "*/" in generator:
        raise WriterError(f"the generator must be one line of text without */, not {generator!r}")
    return generator.strip()


def _whole(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value != int(value):
        raise WriterError(f"{what} is {value!r}, not a whole number")
    return int(value)


def file_temperature(temp):
    """The temperature as the kit's file names spell it: 25 -> 025C, 125 -> 125C, -40 -> n40C."""
    degrees = _whole(temp, "the temperature")
    if degrees < 0:
        return f"n{-degrees:02d}C"
    return f"{degrees:03d}C"


def liberty_name(corner, temp):
    return f"suvira_wlm_{_name(corner, 'the corner')}_{file_temperature(temp)}.lib"


def tcl_name(corner, temp):
    return f"suvira_layer_rc_{_name(corner, 'the corner')}_{file_temperature(temp)}.tcl"


def library_name(corner, temp):
    return f"suvira_wlm_{_name(corner, 'the corner')}_{file_temperature(temp)}"


def _fanout_rows(wire_load):
    rows = wire_load.fanout_length
    if not isinstance(rows, (tuple, list)) or not rows:
        raise WriterError(f"the fanout table of {wire_load.name} is empty")
    checked = []
    for row in rows:
        if not isinstance(row, (tuple, list)) or len(row) != 2:
            raise WriterError(f"the fanout table of {wire_load.name} has a row {row!r}, not (fanout, length)")
        fanout = _whole(row[0], f"a fanout of {wire_load.name}")
        if fanout < 1:
            raise WriterError(f"the fanout table of {wire_load.name} has a fanout of {fanout}; the least is 1")
        length = _positive(row[1], f"the length of {wire_load.name} at fanout {fanout}")
        checked.append((fanout, length))
    for (low, _), (high, _) in zip(checked, checked[1:]):
        if high <= low:
            raise WriterError(f"the fanouts of {wire_load.name} do not rise: {low} is followed by {high}")
    return checked


def _check_header(header):
    if not isinstance(header, LibraryHeader):
        raise WriterError(f"the library header is a {type(header).__name__}, not a LibraryHeader")
    thresholds = {item.name: _finite(getattr(header.thresholds, item.name), item.name)
                  for item in fields(Thresholds)}
    for name, value in thresholds.items():
        if "_pct_" in name and not 0.0 <= value <= 100.0:
            raise WriterError(f"{name} is {value:g}, outside 0 to 100 %")
    _positive(thresholds["slew_derate_from_library"], "slew_derate_from_library")
    _finite(header.nom_process, "nom_process")
    _positive(header.nom_voltage, "nom_voltage")
    return thresholds


def liberty_text(wire_load, header, generator):
    """A whole Liberty library holding WIRE_LOAD as its one and default wire_load group.

    HEADER is the LibraryHeader taken from the kit's library; the nominal temperature and the operating
    conditions are the wire load's own temperature. R is written in kohm/um and C in pF/um.
    """
    generator = _generator(generator)
    group = _name(wire_load.name, "the group name")
    name = library_name(wire_load.corner, wire_load.temp)
    conditions = f"{wire_load.corner}_{file_temperature(wire_load.temp)}"
    thresholds = _check_header(header)
    temp = _finite(wire_load.temp, "the temperature")

    # Convert to kohm/um and pF/um
    resistance = _positive(wire_load.r_ohm_per_um, f"R of {group}") / 1e3
    capacitance = _positive(wire_load.c_af_per_um, f"C of {group}") / 1e6
    slope = _positive(wire_load.slope_um, f"the slope of {group}")
    area = _finite(wire_load.area, f"the area of {group}")
    if area < 0:
        raise WriterError(f"the area of {group} is {area!r}, below zero")
    rows = _fanout_rows(wire_load)

    lines = [
        f"/* Wire-load model of corner {wire_load.corner} at {temp:g} C.",
        f"   Generated by {generator}.",
        "   Do not edit this file. Change the inputs and run the command again. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "",
        "  /* Units */",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "",
        "  /* Thresholds of the kit's library */",
    ]
    lines += [f"  {key} : {_number(value)};" for key, value in thresholds.items()]
    lines += [
        "",
        "  /* Nominal conditions */",
        f"  nom_process : {_number(header.nom_process)};",
        f"  nom_voltage : {_number(header.nom_voltage)};",
        f"  nom_temperature : {_number(temp)};",
        f'  operating_conditions ("{conditions}") {{',
        f"    process : {_number(header.nom_process)};",
        f"    voltage : {_number(header.nom_voltage)};",
        f"    temperature : {_number(temp)};",
        "    tree_type : balanced_tree;",
        "  }",
        f'  default_operating_conditions : "{conditions}";',
        "",
        "  /* Liberty measures wire-load lengths in um, so resistance is in kohm/um and",
        "     capacitance in pF/um, and slope and fanout_length are in um. */",
        f'  wire_load ("{group}") {{',
        f"    resistance : {_number(resistance)};",
        f"    capacitance : {_number(capacitance)};",
        f"    area : {_number(area)};",
        f"    slope : {_number(slope)};",
    ]
    lines += [f"    fanout_length ({fanout}, {_number(length)});" for fanout, length in rows]
    lines += [
        "  }",
        f'  default_wire_load : "{group}";',
        "  default_wire_load_mode : top;",
        "}",
    ]
    return "\n".join(lines) + "\n"


def layer_rc_text(layers, corner, temp, generator):
    """An OpenROAD script of set_layer_rc commands for LAYERS, in kohm/um and pF/um.

    set_layer_rc reads its values in the session's command units, so the script sets its own units
    and puts the session's back at the end, after an error too.
    """
    generator = _generator(generator)
    _name(corner, "the corner")
    temp = _finite(temp, "the temperature")

    # Refuse a temperature that the file names can't spell
    file_temperature(temp)
    if not isinstance(layers, (tuple, list)) or not layers:
        raise WriterError("no layers to write")
    names = [layer.layer for layer in layers]
    for name in names:
        _name(name, "a layer name")
    if len(set(names)) != len(names):
        raise WriterError(f"a layer is named twice: {', '.join(names)}")

    # Convert to kohm/um and pF/um
    commands = []
    for layer in layers:
        resistance = _positive(layer.r_ohm_per_um, f"R of {layer.layer}") / 1e3
        capacitance = _positive(layer.c_af_per_um, f"C of {layer.layer}") / 1e6
        commands.append(f"    set_layer_rc -layer {layer.layer} -resistance {_number(resistance)} "
                        f"-capacitance {_number(capacitance)}")

    units = " ".join(LAYER_UNITS)
    lines = [
        f"# Layer RC of corner {corner} at {temp:g} C",
        f"# Generated by {generator}.",
        "# Do not edit this file. Change the inputs and run the command again.",
        "",
        "# Run in a lambda to leave no variable behind in the session",
        "apply {{} {",
        "  # Save the session's units",
        "  set saved {}",
        f"  foreach unit {{{units}}} {{",
        "    lappend saved $unit [sta::unit_scale $unit]",
        "  }",
        "",
        "  set failed [catch {",
        "    # Set the units of the values below",
        "    set_cmd_units -capacitance pF -resistance kOhm -distance um",
        "",
        "    # Set each layer in kOhm/um and pF/um",
        *commands,
        "  } message options]",
        "",
        "  # Restore the session's units, also when a command failed",
        "  foreach {unit scale} $saved {",
        "    sta::set_cmd_unit_scale $unit $scale",
        "  }",
        "  if {$failed} {",
        "    return -options $options $message",
        "  }",
        "}}",
    ]
    return "\n".join(lines) + "\n"
