"""Wire-load file readback."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from suvira.errors import SuviraError

SCRIPTS = Path(__file__).resolve().parent
TIMEOUT_S = 300
DONE = "suvira_done"
LAYERS = ("met1", "met2")
UNITS = ("capacitance", "resistance", "distance")
FEMTOFARAD = 1e-15

# OpenSTA prints "Warning: ...", "Warning 1154: ..." and "Error: ...", OpenROAD "[WARNING EST-0206] ..."
MESSAGE = re.compile(r"\s*(?:(?:Warning|Error)\b|\[(?:WARNING|ERROR|CRITICAL)\b)")
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
RESISTANCE_UNIT = re.compile(r"\s*(1|10|100)\s*(k?)ohm\s*")


class ReadbackError(SuviraError):
    """A timer could not read a written file back, or printed nothing to check."""


@dataclass(frozen=True)
class LibertyRead:
    """Wire capacitance of each net as OpenSTA takes it from a written wire_load group."""

    library: str
    group: str
    wire_cap_f: dict              # net -> F, max
    wire_cap_min_f: dict          # net -> F, min
    messages: tuple               # errors and warnings the tool printed
    log: Path


@dataclass(frozen=True)
class LayerRead:
    """Layer RC as OpenROAD holds it after sourcing a written set_layer_rc file."""

    r_ohm_per_um: dict            # layer -> ohm/um
    c_af_per_um: dict             # layer -> aF/um
    units_before: dict            # unit -> scale of the session before the file
    units_after: dict             # unit -> scale after it
    units_restored: bool
    messages: tuple
    log: Path


@dataclass(frozen=True)
class Deviation:
    """The value read back furthest from the one written, in percent of the written value."""

    name: object
    expected: float
    found: float
    pct: float

    def within(self, limit_pct):
        return math.isfinite(self.pct) and self.pct <= limit_pct


def tool_messages(text):
    """The error and warning lines of a tool's log."""
    return tuple(line.strip() for line in text.splitlines() if MESSAGE.match(line))


def _tcl_word(value):
    text = str(value)
    if any(character in text for character in "{}\\\n"):
        raise ReadbackError(f"{text!r} can't be quoted for Tcl")
    return "{" + text + "}"


def _tcl_value(value, folder):
    if isinstance(value, (list, tuple)):
        return "{" + " ".join(_tcl_word(item) for item in value) + "}"
    if isinstance(value, Path):
        # Name files from the run folder, so a kept script still runs once its output folder is renamed
        return _tcl_word(os.path.relpath(value.resolve(), folder.resolve()))
    return _tcl_word(value)


def _default_folder(path):
    path = Path(path)
    return path.parent / "readback" / path.stem


def _run(program, script, values, folder, name):
    """Run SCRIPT with PROGRAM in FOLDER, the readback array set to VALUES; return the log's lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = SCRIPTS / script
    if not source.is_file():
        raise ReadbackError(f"{source} is missing; the package was installed without its Tcl scripts")
    driver = folder / f"{name}.tcl"
    log = folder / f"{name}.log"

    # Write the driver
    lines = [f"# {name} readback"]
    lines += [f"set readback({key}) {_tcl_value(value, folder)}" for key, value in values.items()]
    lines.append(f"source {_tcl_word(source)}")
    driver.write_text("\n".join(lines) + "\n", encoding="utf-8")

    # Run the tool
    command = [program, "-no_init", "-no_splash", "-exit", driver.name]
    try:
        with open(log, "w", encoding="utf-8") as handle:
            done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ReadbackError(f"{program} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ReadbackError(f"{program} took more than {TIMEOUT_S} s; see {log}") from None

    # Check the log
    text = log.read_text(encoding="utf-8", errors="replace")
    messages = tool_messages(text)
    if done.returncode != 0:
        shown = "; ".join(messages[:3]) or "no message"
        raise ReadbackError(f"{program} exited with status {done.returncode} ({shown}); see {log}")
    lines = [line.strip() for line in text.splitlines()]
    if DONE not in lines:
        raise ReadbackError(f"{program} printed no readback; see {log}")
    return lines, messages, log


def _float(text, what, log):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReadbackError(f"{what} is {text!r}, not a number; see {log}")
    return value


def _missing(lines, log, what):
    missing = [line.split(maxsplit=1)[1] for line in lines if line.startswith("suvira_missing ")]
    if missing:
        raise ReadbackError(f"the design has no {what} {', '.join(missing)}; see {log}")


def _parse(liberty):
    try:
        return parse_liberty(Path(liberty).read_text(encoding="utf-8"))
    except OSError as error:
        raise ReadbackError(f"can't read {liberty}: {error.strerror}") from None
    except LibertyParserError as error:
        raise ReadbackError(f"liberty-parser can't read {liberty}: {error}") from None


def _plain(value):
    return getattr(value, "value", value)


def read_liberty(liberty, kit_liberty, netlist, top, group, nets, folder=None):
    """Read a written library in OpenSTA with the kit's library and a mapped NETLIST of kit cells.

    The group GROUP is set on the design in top mode, and the wire capacitance of each of NETS is taken
    from the timer, min and max. FOLDER holds the script and the log, next to LIBERTY by default.
    """
    nets = tuple(nets)
    if not nets:
        raise ReadbackError("no nets to read")
    library = _parse(liberty)
    if library.group_name != "library" or not library.args:
        raise ReadbackError(f"{liberty} holds no named library group")
    name = str(_plain(library.args[0]))
    values = {"kit_liberty": Path(kit_liberty), "liberty": Path(liberty), "netlist": Path(netlist), "top": top,
              "group": group, "library": name, "nets": nets}
    lines, messages, log = _run("sta", "read_liberty.tcl", values, folder or _default_folder(liberty),
                                "read_liberty")

    # Collect the nets
    _missing(lines, log, "net")
    maximum, minimum = {}, {}
    for line in lines:
        if line.startswith("suvira_net "):
            words = line.split(maxsplit=3)
            if len(words) != 4:
                raise ReadbackError(f"sta printed {line!r}, not a net's capacitance; see {log}")
            maximum[words[3]] = _float(words[1], f"the wire capacitance of {words[3]}", log)
            minimum[words[3]] = _float(words[2], f"the wire capacitance of {words[3]}", log)
    absent = [net for net in nets if net not in maximum]
    if absent:
        raise ReadbackError(f"sta printed no wire capacitance of {', '.join(absent)}; see {log}")
    return LibertyRead(name, group, maximum, minimum, messages, log)


def read_layer_rc(tcl, tech_lef, layers=LAYERS, folder=None):
    """Source a written set_layer_rc file in OpenROAD after the technology LEF, in a session set to fF.

    The layers' R and C are taken with est::layer_resistance and est::layer_capacitance, which OpenROAD
    holds as 32-bit floats (about 6e-8 relative). report_layer_rc is not used, because it prints three
    significant figures. FOLDER holds the script and the log, next to TCL by default.
    """
    layers = tuple(layers)
    if not layers:
        raise ReadbackError("no layers to read")
    values = {"tech_lef": Path(tech_lef), "layer_rc": Path(tcl), "layers": layers}
    lines, messages, log = _run("openroad", "read_layer_rc.tcl", values, folder or _default_folder(tcl),
                                "read_layer_rc")

    # Collect the units
    units = {"before": {}, "after": {}}
    for line in lines:
        if line.startswith("suvira_unit "):
            words = line.split()
            if len(words) != 4 or words[1] not in units:
                raise ReadbackError(f"openroad printed {line!r}, not a unit; see {log}")
            units[words[1]][words[2]] = _float(words[3], f"the {words[2]} unit", log)
    for moment in units:
        if set(units[moment]) != set(UNITS):
            raise ReadbackError(f"openroad printed no units {moment} the file; see {log}")

    # Collect the layers in ohm/um and aF/um
    _missing(lines, log, "layer")
    resistance, capacitance = {}, {}
    for line in lines:
        if line.startswith("suvira_layer "):
            words = line.split(maxsplit=3)
            if len(words) != 4:
                raise ReadbackError(f"openroad printed {line!r}, not a layer's RC; see {log}")
            resistance[words[3]] = _float(words[1], f"R of {words[3]}", log) * 1e-6
            capacitance[words[3]] = _float(words[2], f"C of {words[3]}", log) * 1e12
    absent = [layer for layer in layers if layer not in resistance]
    if absent:
        raise ReadbackError(f"openroad printed no RC of {', '.join(absent)}; see {log}")

    before, after = units["before"], units["after"]
    restored = after == before and math.isclose(after["capacitance"], FEMTOFARAD, rel_tol=1e-6)
    return LayerRead(resistance, capacitance, before, after, restored, messages, log)


def read_spef(spef, kit_liberty, netlist, top, folder=None):
    """The errors and warnings of OpenSTA reading SPEF onto the linked NETLIST."""
    values = {"kit_liberty": Path(kit_liberty), "netlist": Path(netlist), "top": top, "spef": Path(spef)}
    _, messages, _ = _run("sta", "read_spef.tcl", values, folder or _default_folder(spef), "read_spef")
    return messages


def _liberty_unit(found, name, liberty):
    if name not in found:
        raise ReadbackError(f"{liberty} has no {name}")
    value = found[name]
    if name == "capacitive_load_unit":
        if not isinstance(value, list) or len(value) != 2:
            raise ReadbackError(f"capacitive_load_unit in {liberty} is {value!r}, not (number, unit)")
        scale = _float(str(_plain(value[0])), "capacitive_load_unit", liberty)
        unit = str(_plain(value[1])).strip().lower()
        if unit not in CAPACITANCE_UNITS:
            raise ReadbackError(f"capacitive_load_unit in {liberty} is in {unit}, not ff or pf")
        return scale * CAPACITANCE_UNITS[unit]
    match = RESISTANCE_UNIT.fullmatch(str(_plain(value)))
    if not match:
        raise ReadbackError(f"{name} in {liberty} is {_plain(value)!r}, not 1, 10 or 100 ohm or kohm")
    return float(match.group(1)) * (1e3 if match.group(2) else 1.0)


def read_wire_load(liberty, group):
    """The wire_load group GROUP of a written library, read with liberty-parser.

    OpenSTA prints no wire-load resistance, so the group's R is read here from the file itself. This
    is liberty-parser's reading, not the timer's own. Values are converted with the file's units to
    ohm/um and aF/um, with slope and fanout_length in um.
    """
    library = _parse(liberty)
    found = {attribute.name: attribute.value for attribute in library.attributes}
    ohm = _liberty_unit(found, "pulling_resistance_unit", liberty)
    farad = _liberty_unit(found, "capacitive_load_unit", liberty)
    groups = [item for item in library.get_groups("wire_load")
              if item.args and str(_plain(item.args[0])) == group]
    if len(groups) != 1:
        raise ReadbackError(f"{liberty} holds {len(groups)} wire_load groups {group}, not one")

    # Read the simple attributes and the table rows
    simple, rows = {}, []
    for attribute in groups[0].attributes:
        if attribute.name == "fanout_length":
            pair = attribute.value
            if not isinstance(pair, list) or len(pair) != 2:
                raise ReadbackError(f"a fanout_length of {group} in {liberty} is {pair!r}, not (fanout, length)")
            fanout = _float(str(_plain(pair[0])), "a fanout", liberty)
            rows.append((int(fanout) if fanout.is_integer() else fanout,
                         _float(str(_plain(pair[1])), "a fanout length", liberty)))
        else:
            simple[attribute.name] = attribute.value
    for name in ("resistance", "capacitance", "slope"):
        if name not in simple:
            raise ReadbackError(f"the wire_load group {group} in {liberty} has no {name}")
    number = {name: _float(str(_plain(value)), f"{name} of {group}", liberty) for name, value in simple.items()}
    return {
        "r_ohm_per_um": number["resistance"] * ohm,
        "c_af_per_um": number["capacitance"] * farad * 1e18,
        "slope_um": number["slope"],
        "area": number.get("area", 0.0),
        "fanout_length": tuple(rows),
    }


def readback_error_pct(expected, found):
    """The worst |found - expected| / expected x 100 over the values of EXPECTED, with what it was.

    EXPECTED and FOUND are mappings by name, or sequences matched by position. A value missing from
    FOUND, one that is not a finite number, or an expected value that is not positive gives an
    infinite error, so that no limit passes it.
    """
    if not isinstance(expected, dict):
        expected = dict(enumerate(expected))
    if not isinstance(found, dict):
        found = dict(enumerate(found))
    if not expected:
        raise ReadbackError("no values to compare")
    worst = None
    for name, want in expected.items():
        got = found.get(name)
        try:
            usable = math.isfinite(want) and want > 0 and got is not None and math.isfinite(got)
        except TypeError:
            usable = False
        pct = abs(got - want) / want * 100.0 if usable else math.inf
        if worst is None or pct > worst.pct:
            worst = Deviation(name, want, got, pct)
    return worst
