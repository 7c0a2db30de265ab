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
    match = re.fullmatch(r"\s*([munpf]?)" + base + r"\s*", unit, re.IGNORECASE)
    if not match:
        raise KitError(f"{name} in {source} has the unit {unit}, which is not known")
    return PREFIXES[match.group(1).lower()]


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
