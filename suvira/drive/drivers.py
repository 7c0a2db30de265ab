"""Drivers, corners and wires of the drive step."""

import math
import re
from dataclasses import dataclass

from suvira.errors import SuviraError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
DRIVER_KEYS = ("name", "n", "p", "fingers", "n_w_um", "p_w_um", "l_um", "load_n_w_um", "load_p_w_um")
CORNER_KEYS = ("name", "process", "vdd", "temp")
LEFT_OUT_KEYS = ("driver", "line", "corner", "delay_pct", "slew_pct", "reason")
LINE_NAMES = ("single", "coupled")
FILE_ROLES = ("spice_lib", "fet_models", "spinit", "rc_models", "cell_netlist", "thresholds")


class DriveError(SuviraError):
    """The drive step's input is wrong, or a run or a check failed."""


@dataclass(frozen=True)
class Driver:
    name: str
    n: str
    p: str
    fingers: int
    n_w_um: float
    p_w_um: float
    l_um: float
    load_n_w_um: float
    load_p_w_um: float


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    extra: bool = False       # added by --temps


@dataclass(frozen=True)
class Wire:
    layer: str
    length_um: float


@dataclass
class DriveSetup:
    """The [drive] part of the configuration."""

    input_slew_ps: float
    sections: int
    line_hand_max_pct: float
    on_current_max_pct: float
    step_error_max_pct: float
    error_max_pct: dict           # "delay" and "slew" -> bound of the drive gate
    left_out: dict                # (driver, line, corner) -> record of a combination the gate leaves out
    low_v: float
    core_v: float
    drivers: tuple
    corners: tuple
    files: dict


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DriveError(f"{where} must be a number, not {value!r}")
    if positive and value <= 0:
        raise DriveError(f"{where} must be above 0, not {value}")
    return float(value)


def _table(raw, key, where):
    value = raw.get(key)
    if not isinstance(value, dict):
        raise DriveError(f"{where} has no [{key}] table")
    return value


def _entries(raw, key, where, keys):
    entries = raw.get(key)
    if not isinstance(entries, list) or not entries:
        raise DriveError(f"{where} has no [[drive.{key}]] entries")
    for number, entry in enumerate(entries, start=1):
        if not isinstance(entry, dict):
            raise DriveError(f"{where}: drive.{key} {number} is not a table")
        missing = [name for name in keys if name not in entry]
        unknown = sorted(set(entry) - set(keys))
        if missing or unknown:
            raise DriveError(f"{where}: drive.{key} {number} lacks {', '.join(missing) or 'nothing'}"
                             f" and has unknown keys {', '.join(unknown) or 'none'}")
    names = [str(entry["name"]) for entry in entries]
    if len(set(names)) != len(names):
        raise DriveError(f"{where}: a drive.{key} name is given twice in {', '.join(names)}")
    return entries


def read_drive(config):
    """The drive step's setup from the configuration's [drive] table."""
    where = config.source or "the configuration"
    raw = config.raw.get("drive")
    if not isinstance(raw, dict):
        raise DriveError(f"{where} has no [drive] table")
    supply = _table(raw, "supply", where)
    files = _table(raw, "files", where)
    missing = [role for role in FILE_ROLES if role not in files]
    if missing:
        raise DriveError(f"{where}: [drive.files] lacks {', '.join(missing)}")

    drivers = []
    for entry in _entries(raw, "driver", where, DRIVER_KEYS):
        name = str(entry["name"])
        fingers = entry["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise DriveError(f"{where}: driver {name} must have 1 or more fingers, not {fingers!r}")
        sizes = {key: _number(entry[key], f"{where}: driver {name} {key}")
                 for key in ("n_w_um", "p_w_um", "l_um", "load_n_w_um", "load_p_w_um")}
        drivers.append(Driver(name, str(entry["n"]), str(entry["p"]), fingers, **sizes))

    corners = []
    for entry in _entries(raw, "corner", where, CORNER_KEYS):
        name = str(entry["name"])
        if entry["process"] not in PROCESSES:
            raise DriveError(f"{where}: corner {name} has process {entry['process']!r}; "
                             f"choose from {', '.join(PROCESSES)}")
        corners.append(Corner(name, entry["process"], _number(entry["vdd"], f"{where}: corner {name} vdd"),
                              _number(entry["temp"], f"{where}: corner {name} temp", positive=False)))

    left_out = read_left_out(raw.get("left_out", []), where, {driver.name for driver in drivers},
                             {corner.name for corner in corners})

    sections = raw.get("sections")
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise DriveError(f"{where}: [drive] sections must be a whole number above 0, not {sections!r}")
    setup = DriveSetup(
        input_slew_ps=_number(raw.get("input_slew_ps"), f"{where}: [drive] input_slew_ps"),
        sections=sections,
        line_hand_max_pct=_number(raw.get("line_hand_max_pct"), f"{where}: [drive] line_hand_max_pct"),
        on_current_max_pct=_number(raw.get("on_current_max_pct"), f"{where}: [drive] on_current_max_pct"),
        step_error_max_pct=_number(raw.get("step_error_max_pct"), f"{where}: [drive] step_error_max_pct"),
        error_max_pct={quantity: _number(raw.get(f"{quantity}_error_max_pct"),
                                         f"{where}: [drive] {quantity}_error_max_pct")
                       for quantity in ("delay", "slew")},
        left_out=left_out,
        low_v=_number(supply.get("low_v"), f"{where}: [drive.supply] low_v"),
        core_v=_number(supply.get("core_v"), f"{where}: [drive.supply] core_v"),
        drivers=tuple(drivers),
        corners=tuple(corners),
        files={role: str(files[role]) for role in FILE_ROLES},
    )
    if not any(corner.vdd == setup.low_v for corner in setup.corners):
        raise DriveError(f"{where}: no drive corner runs at the low supply {setup.low_v} V (supply.low_v); "
                         f"the corners are {', '.join(f'{c.name} ({c.vdd} V)' for c in setup.corners)}")
    return setup


def read_left_out(entries, where, drivers, corners):
    """The [[drive.left_out]] records, by (driver, line, corner)."""
    if not isinstance(entries, list):
        raise DriveError(f"{where}: drive.left_out must be a list of [[drive.left_out]] records")
    records = {}
    for number, entry in enumerate(entries, start=1):
        if not isinstance(entry, dict):
            raise DriveError(f"{where}: drive.left_out {number} is not a table")
        missing = [name for name in LEFT_OUT_KEYS if name not in entry]
        unknown = sorted(set(entry) - set(LEFT_OUT_KEYS))
        if missing or unknown:
            raise DriveError(f"{where}: drive.left_out {number} lacks {', '.join(missing) or 'nothing'}"
                             f" and has unknown keys {', '.join(unknown) or 'none'}")
        key = (entry["driver"], entry["line"], entry["corner"])
        if not all(isinstance(part, str) for part in key) or key[0] not in drivers or key[1] not in LINE_NAMES or key[2] not in corners:
            raise DriveError(f"{where}: drive.left_out {number} names driver {key[0]!r}, line {key[1]!r} and "
                             f"corner {key[2]!r}; the drivers are {', '.join(sorted(drivers))}, the lines "
                             f"{', '.join(LINE_NAMES)} and the corners {', '.join(sorted(corners))}")
        if key in records:
            raise DriveError(f"{where}: drive.left_out names {', '.join(key)} twice")
        if not isinstance(entry["reason"], str) or not entry["reason"].strip():
            raise DriveError(f"{where}: drive.left_out {number} gives no reason")
        record = {name: _number(entry[name], f"{where}: drive.left_out {number} {name}", positive=False)
                  for name in ("delay_pct", "slew_pct")}
        if any(value < 0 for value in record.values()):
            raise DriveError(f"{where}: drive.left_out {number} records a negative error")
        records[key] = {**record, "reason": entry["reason"]}
    return records


# Drivers named by their devices

def pick_drivers(setup, devices, device_class):
    """The configured drivers whose n and p devices are both named, in the configuration's order.

    DEVICE_CLASS maps a device name to (polarity, supply). Every named voltage class must have an n and a
    p device, and every named device must serve a configured driver.
    """
    names = [name.strip() for name in devices if name.strip()]
    if not names:
        raise DriveError("--devices names no device")
    if len(set(names)) != len(names):
        raise DriveError(f"--devices names a device twice: {', '.join(names)}")
    classes = {}
    for name in names:
        polarity, supply = device_class(name)
        classes.setdefault(supply, {}).setdefault(polarity, []).append(name)
    for supply, polarities in sorted(classes.items()):
        if set(polarities) != {"n", "p"}:
            only = ", ".join(name for group in polarities.values() for name in group)
            raise DriveError(f"the {supply:g} V class has only {only}; an inverter needs an n and a p device "
                             f"of one class")

    chosen = [driver for driver in setup.drivers if driver.n in names and driver.p in names]
    for driver in chosen:
        if device_class(driver.n)[1] != device_class(driver.p)[1]:
            raise DriveError(f"driver {driver.name} pairs {driver.n} with {driver.p}, of another voltage class")
    used = {device for driver in chosen for device in (driver.n, driver.p)}
    idle = [name for name in names if name not in used]
    if idle:
        raise DriveError(f"no configured driver is built from {', '.join(idle)} with the other devices named; "
                         f"the drivers are {', '.join(f'{d.name} ({d.n}, {d.p})' for d in setup.drivers)}")
    return tuple(chosen)


def driver_supply(setup, corner, class_supply):
    """Supply of a driver of CLASS_SUPPLY volts at CORNER.

    A corner at the low supply runs every driver there. Any other corner runs the core class at its own
    vdd and every other class at the class's own voltage.
    """
    if corner.vdd == setup.low_v:
        return setup.low_v
    if class_supply == setup.core_v:
        return corner.vdd
    return class_supply


# Corners asked for

def temperature_name(temp):
    """Temperature as corner names write it: 025C, 125C, n40C."""
    if temp != int(temp):
        text = f"{abs(temp):g}".replace(".", "p")
    else:
        text = f"{abs(int(temp))}" if temp < 0 else f"{int(temp):03d}"
    return ("n" if temp < 0 else "") + text + "C"


def pick_corners(setup, names, temps):
    """The corners of a run: NAMES (default every configured one), then one per extra temperature."""
    known = {corner.name: corner for corner in setup.corners}
    if names:
        unknown = [name for name in names if name not in known]
        if unknown:
            raise DriveError(f"unknown corner {', '.join(unknown)}; the configuration has {', '.join(known)}")
        if len(set(names)) != len(names):
            raise DriveError(f"--corner names a corner twice: {', '.join(names)}")
        corners = [known[name] for name in names]
    else:
        corners = list(setup.corners)
    for temp in temps:
        name = f"tt_{temperature_name(temp)}_{setup.core_v:.2f}".replace(".", "v")
        if any(corner.name == name for corner in corners):
            raise DriveError(f"--temps {temp:g} repeats corner {name}")
        corners.append(Corner(name, "tt", setup.core_v, float(temp), extra=True))
    return tuple(corners)


def parse_temps(text):
    if not text:
        return ()
    temps = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise DriveError(f"--temps must be comma-separated temperatures in C, not {text!r}") from None
        if not math.isfinite(value):
            raise DriveError(f"--temps must be finite, not {item}")
        temps.append(value)
    return tuple(temps)


def parse_wire(text):
    """Read LAYER:LENGTH (um or mm) into a Wire."""
    match = re.fullmatch(r"\s*([a-z][a-z0-9]*)\s*(?::\s*(.*?))?\s*", text or "")
    if not match:
        raise DriveError(f"--wire must read like met2:1500um, not {text!r}")
    layer, length = match.group(1), match.group(2)
    if not length:
        raise DriveError(f"--wire {text} gives no length; write it like {layer}:1500um")
    number = re.fullmatch(r"([+-]?\d+(?:\.\d*)?(?:[eE][+-]?\d+)?)\s*(um|mm)", length)
    if not number:
        raise DriveError(f"--wire length {length!r} must be a number in um or mm, like 1500um")
    value = float(number.group(1)) * (1000.0 if number.group(2) == "mm" else 1.0)
    if not math.isfinite(value) or value <= 0:
        raise DriveError(f"--wire length must be above 0, not {length}")
    return Wire(layer, value)
