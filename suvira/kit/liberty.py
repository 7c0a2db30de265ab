"""Liberty header reader."""

import math
import re
from dataclasses import dataclass, fields

from liberty.parser import LibertyParserError, parse_liberty

from suvira.errors import KitError

CELL_GROUP = re.compile(r"\s*cell\s*\(")
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SLEW_PAIRS = (("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"),
              ("slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"))


@dataclass(frozen=True)
class Thresholds:
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float


def read_header(path):
    """Text of a Liberty file up to its first cell group."""
    lines = []
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            for line in handle:
                if CELL_GROUP.match(line):
                    return "".join(lines)
                lines.append(line)
    except OSError as error:
        raise KitError(f"can't read the Liberty file {path}: {error.strerror}") from None
    raise KitError(f"the Liberty file {path} has no cell group")


def _library(text, source):
    # Close the library group that the header leaves open
    try:
        library = parse_liberty(text + "\n}\n")
    except LibertyParserError as error:
        raise KitError(f"liberty-parser can't read the header of {source}: {error}") from None
    if library.group_name != "library":
        raise KitError(f"the header of {source} opens a {library.group_name} group, not a library")
    return library


def _plain(value):
    # Unwrap quoted strings
    return getattr(value, "value", value)


def parse_header(text, source):
    """Simple attributes of the library group, by name."""
    attributes = {}
    for attribute in _library(text, source).attributes:
        if not isinstance(attribute.value, list):
            attributes[attribute.name] = _plain(attribute.value)
    return attributes


def _number(value, name, source):
    value = _plain(value)
    if isinstance(value, bool):
        value = None
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not math.isfinite(number):
        raise KitError(f"{name} in {source} is {value}, not a number")
    return number


def parse_thresholds(text, source):
    attributes = parse_header(text, source)

    # Read every attribute as a number
    values = {}
    for item in fields(Thresholds):
        if item.name not in attributes:
            raise KitError(f"the Liberty file {source} has no {item.name}")
        values[item.name] = _number(attributes[item.name], item.name, source)

    # Check ranges and slew order
    for name, value in values.items():
        if "_pct_" in name and not 0.0 <= value <= 100.0:
            raise KitError(f"{name} in {source} is {value:g}, outside 0 to 100 %")
    for lower, upper in SLEW_PAIRS:
        if values[lower] >= values[upper]:
            raise KitError(f"{lower} ({values[lower]:g}) in {source} is not below "
                           f"{upper} ({values[upper]:g})")

    # Liberty defines the derate on 0 to 1, and a zero derate would scale every slew to nothing.
    derate = values["slew_derate_from_library"]
    if not 0.0 < derate <= 1.0:
        raise KitError(f"slew_derate_from_library in {source} is {derate:g}, outside 0 (excluded) to 1")
    return Thresholds(**values)


def read_thresholds(path):
    return parse_thresholds(read_header(path), path)


def _prefix(unit, base, name, source):
    # Match the prefix by case, so that M (mega) is never read as m (milli)
    match = re.fullmatch(r"\s*([munpf]?)(?i:" + base + r")\s*", unit)
    if not match:
        raise KitError(f"{name} in {source} has the unit {unit}, which is not known")
    return PREFIXES[match.group(1)]


def parse_units(text, source):
    """Time and load capacitance units in seconds and farads."""
    library = _library(text, source)
    found = {attribute.name: attribute.value for attribute in library.attributes}

    # Read the time unit, a simple attribute ("1ns")
    if "time_unit" not in found:
        raise KitError(f"the Liberty file {source} has no time_unit")
    written = str(_plain(found["time_unit"]))
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(\S*)\s*", written)
    if not match:
        raise KitError(f"time_unit in {source} is {written}, not a number and a unit")
    time_unit = float(match.group(1)) * _prefix(match.group(2), "s", "time_unit", source)

    # Read the load unit, a complex attribute (1.0, "pf")
    if "capacitive_load_unit" not in found:
        raise KitError(f"the Liberty file {source} has no capacitive_load_unit")
    load = found["capacitive_load_unit"]
    if not isinstance(load, list) or len(load) != 2:
        raise KitError(f"capacitive_load_unit in {source} is {load}, not (number, unit)")
    scale = _number(load[0], "capacitive_load_unit", source)
    load_unit = scale * _prefix(str(_plain(load[1])), "f", "capacitive_load_unit", source)

    for name, value in (("time_unit", time_unit), ("capacitive_load_unit", load_unit)):
        if value <= 0.0:
            raise KitError(f"{name} in {source} is not positive")
    return {"time_unit": time_unit, "capacitive_load_unit": load_unit}


def read_units(path):
    return parse_units(read_header(path), path)


# Cell tables

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
INDEX_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


@dataclass(frozen=True)
class Table:
    """A delay or transition table of one arc, in seconds, by input transition (s) and load (F)."""

    name: str
    template: str
    transitions: tuple
    loads: tuple
    values: tuple                 # one row per input transition


@dataclass(frozen=True)
class CellTables:
    cell: str
    pin: str
    related_pin: str
    tables: dict                  # table name -> Table


def _cell_pattern(cell):
    return re.compile(r'\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)')


def read_cell_text(path, cell):
    """The header of a Liberty file and the text of one cell group, without parsing the rest."""
    header, group, depth, opened, in_header = [], [], 0, False, True
    pattern = _cell_pattern(cell)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            for line in handle:
                if group or pattern.match(line):
                    group.append(line)
                    depth += line.count("{") - line.count("}")
                    opened = opened or "{" in line
                    if opened and depth <= 0:
                        break
                    continue
                if in_header and CELL_GROUP.match(line):
                    in_header = False
                if in_header:
                    header.append(line)
    except OSError as error:
        raise KitError(f"can't read the Liberty file {path}: {error.strerror}") from None
    if not group:
        raise KitError(f"the Liberty file {path} has no cell {cell}")
    if not opened or depth > 0:
        raise KitError(f"the cell group {cell} in {path} is not closed")
    return "".join(header), "".join(group)


def _values(group, key, name, source):
    """A 1-D or 2-D array attribute as rows of floats."""
    try:
        rows = [[float(item) for item in _plain(text).split(",")] for text in group[key]]
    except (TypeError, ValueError):
        raise KitError(f"{name} in {source} has a {key} that is not a list of numbers") from None
    if not rows or any(not row for row in rows) or not all(math.isfinite(value) for row in rows for value in row):
        raise KitError(f"{name} in {source} has an empty or unreadable {key}")
    return rows


def _index(group, template, key, name, source):
    if group.get(key) is not None:
        rows = _values(group, key, name, source)
    elif template is not None and template.get(key) is not None:
        rows = _values(template, key, f"template of {name}", source)
    else:
        raise KitError(f"{name} in {source} has no {key}, and neither has its template")
    if len(rows) != 1:
        raise KitError(f"{name} in {source} has a {key} of {len(rows)} rows, not one")
    index = rows[0]
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise KitError(f"{key} of {name} in {source} does not rise: {index}")
    return index


def parse_cell_tables(header, text, cell, source, names=TABLE_NAMES):
    """The tables NAMES of the one timing arc of CELL's output pin, in seconds and farads."""
    try:
        library = parse_liberty(header + text + "\n}\n")
    except LibertyParserError as error:
        raise KitError(f"liberty-parser can't read cell {cell} of {source}: {error}") from None
    units = parse_units(header, source)
    templates = {_plain(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    groups = [group for group in library.get_groups("cell") if group.args and _plain(group.args[0]) == cell]
    if len(groups) != 1:
        raise KitError(f"{source} holds {len(groups)} cell groups {cell}, not one")
    group = groups[0]

    # Take the output pin with the one timing arc
    arcs = [(pin, timing) for pin in group.get_groups("pin") for timing in pin.get_groups("timing")]
    if len(arcs) != 1:
        raise KitError(f"cell {cell} in {source} has {len(arcs)} timing arcs, not one")
    pin, timing = arcs[0]
    tables = {}
    for name in names:
        found = timing.get_groups(name)
        if len(found) != 1:
            raise KitError(f"cell {cell} in {source} has {len(found)} {name} tables, not one")
        table = found[0]
        template_name = _plain(table.args[0]) if table.args else None
        template = templates.get(template_name)
        if template is None:
            raise KitError(f"{name} of {cell} in {source} names the template {template_name}, which the header "
                           f"does not define")
        variables = tuple(_plain(template.get(f"variable_{number}")) for number in (1, 2))
        if variables != INDEX_VARIABLES:
            raise KitError(f"template {template_name} in {source} indexes {variables}, not {INDEX_VARIABLES}")
        transitions = _index(table, template, "index_1", f"{name} of {cell}", source)
        loads = _index(table, template, "index_2", f"{name} of {cell}", source)
        if table.get("values") is None:
            raise KitError(f"{name} of {cell} in {source} has no values")
        values = _values(table, "values", name, source)
        if len(values) != len(transitions) or any(len(row) != len(loads) for row in values):
            raise KitError(f"{name} of {cell} in {source} holds {len(values)} x {len(values[0])} values for "
                           f"{len(transitions)} transitions and {len(loads)} loads")
        time, load = units["time_unit"], units["capacitive_load_unit"]
        tables[name] = Table(name, template_name, tuple(value * time for value in transitions),
                             tuple(value * load for value in loads),
                             tuple(tuple(value * time for value in row) for row in values))
    return CellTables(cell, _plain(pin.args[0]), _plain(timing.get("related_pin")), tables)


def read_cell_tables(path, cell, names=TABLE_NAMES):
    header, text = read_cell_text(path, cell)
    return parse_cell_tables(header, text, cell, path, names)
