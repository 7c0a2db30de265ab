"""OpenRCX extraction of test wires."""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from suvira.errors import ExtractionError
from suvira.kit.lef import read_tech_lef
from suvira.layout import LENGTHS_UM
from suvira.values import WireCaps, per_length

DBU_PER_UM = 1000
GAP_UM = 50.0
TIMEOUT_S = 900
EXPECTED_WARNINGS = ("RCX-0114",)

C_UNITS_AF = {"FF": 1e3, "PF": 1e6, "NF": 1e9, "UF": 1e12}
R_UNITS_OHM = {"OHM": 1.0, "KOHM": 1e3}
T_UNITS_NS = {"NS": 1.0, "PS": 1e-3}
L_UNITS_H = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}

TEXT_KEYWORDS = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION")
HEADER_KEYWORDS = TEXT_KEYWORDS + (
    "*DESIGN_FLOW", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT",
    "*L_UNIT", "*NAME_MAP", "*POWER_NETS", "*GROUND_NETS", "*PORTS")
NET_SECTIONS = ("*CONN", "*CAP", "*RES", "*INDUC")
HIERARCHY_CHARACTERS = (".", "/", ":", "|")
BUS_PREFIXES = "[{(<:."
BUS_SUFFIXES = "]})>"
DIRECTIONS = ("I", "O", "B")
CONNECTION_ATTRIBUTES = {"*C": 2, "*L": 1, "*D": 1}
QUOTED = re.compile(r'"[^"]*"')
NAME_INDEX = re.compile(r"\*\d+")
ENTRY_INDEX = re.compile(r"[1-9]\d*")


def net_name(structure, length, index):
    return f"{structure.name}__L{length:g}__w{index}"


def _dbu(value_um, what):
    scaled = value_um * DBU_PER_UM
    rounded = round(scaled)
    if abs(scaled - rounded) > 1e-6:
        raise ExtractionError(f"{what} ({value_um} um) is not on the 1 nm DEF grid")
    return int(rounded)


def _rule_name(layer, width_dbu):
    return f"{layer}_w{width_dbu}"


def write_def(structures, lengths, path, tech_lef_layers):
    """Draw every structure at every length as routed nets with no pins.

    Wires run in the layer's preferred direction, and groups are placed
    side by side across them, so every structure of one DEF must be on
    layers of the same direction. A wire whose width differs from the
    layer's LEF width gets a non-default rule of that width, because a
    ROUTED path in NETS is drawn at the default width otherwise.
    Returns {structure name: {length: [net names]}}.
    """
    if not structures:
        raise ExtractionError("no structures to draw")
    if not lengths:
        raise ExtractionError("no wire lengths to draw")
    names = [structure.name for structure in structures]
    if len(set(names)) != len(names):
        raise ExtractionError("structure names repeat in one DEF")
    for structure in structures:
        if structure.layer not in tech_lef_layers:
            raise ExtractionError(f"{structure.layer} is not a routing layer of the technology LEF")
    directions = {tech_lef_layers[structure.layer].direction for structure in structures}
    if len(directions) != 1:
        raise ExtractionError("one DEF can't mix horizontal and vertical layers; their groups would cross")

    margin = _dbu(GAP_UM, "the gap")
    rules = {}
    nets = []
    net_names = {}
    cursor = margin
    far_corner = [0, 0]

    # Place groups side by side across the wires
    for structure in structures:
        layer = tech_lef_layers[structure.layer]
        width = _dbu(structure.width, f"the width of {structure.name}")
        if width <= 0 or width % 2:
            raise ExtractionError(
                f"the width of {structure.name} must be a positive even number of nm, not {width}")
        default_width = _dbu(layer.width, f"the LEF width of {layer.name}")
        rule = None
        if width != default_width:
            rule = _rule_name(layer.name, width)
            rules[rule] = (layer.name, width)

        centres = [_dbu(centre, f"a wire centre of {structure.name}") for centre in structure.centres]
        first_edge = min(centres) - width // 2
        extent = max(centres) + width // 2 - first_edge
        vertical = layer.direction == "VERTICAL"
        net_names[structure.name] = {}

        for length in lengths:
            span = _dbu(length, "a wire length")
            group = []
            for index, centre in enumerate(centres):
                across = cursor + centre - first_edge
                if vertical:
                    points = f"( {across} {margin} ) ( * {margin + span} )"
                    corner = (across + width // 2, margin + span + width // 2)
                else:
                    points = f"( {margin} {across} ) ( {margin + span} * )"
                    corner = (margin + span + width // 2, across + width // 2)
                far_corner = [max(far_corner[0], corner[0]), max(far_corner[1], corner[1])]
                name = net_name(structure, length, index)
                option = f" + NONDEFAULTRULE {rule}" if rule else ""
                nets.append(f"- {name}{option} + ROUTED {layer.name} {points} ;")
                group.append(name)
            net_names[structure.name][length] = group
            cursor += extent + margin

    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        "DESIGN wires ;",
        f"UNITS DISTANCE MICRONS {DBU_PER_UM} ;",
        f"DIEAREA ( 0 0 ) ( {far_corner[0] + margin} {far_corner[1] + margin} ) ;",
    ]

    # Write one rule per wide width, with every other layer at its default
    if rules:
        lines.append(f"NONDEFAULTRULES {len(rules)} ;")
        for rule, (layer_name, width) in rules.items():
            lines.append(f"- {rule}")
            for other in tech_lef_layers.values():
                other_width = width if other.name == layer_name else _dbu(other.width, f"the LEF width of {other.name}")
                lines.append(f"  + LAYER {other.name} WIDTH {other_width}")
            lines.append("  ;")
        lines.append("END NONDEFAULTRULES")

    lines.append(f"NETS {len(nets)} ;")
    lines.extend(nets)
    lines.append("END NETS")
    lines.append("END DESIGN")
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")
    return net_names


def _tcl_path(path):
    text = str(Path(path).resolve())
    if any(character in text for character in "{}\\"):
        raise ExtractionError(f"path can't be quoted for Tcl: {text}")
    return "{" + text + "}"


def run_openrcx(def_path, kit, workdir, timeout=TIMEOUT_S):
    """Extract DEF_PATH with the kit's nominal rules; return the SPEF path."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spef_path = workdir / "wires.spef"
    log_path = workdir / "openrcx.log"
    script_path = workdir / "extract.tcl"
    if spef_path.exists():
        spef_path.unlink()

    # Write the script
    # A zero coupling threshold is set because OpenRCX otherwise moves
    # couplings under 0.1 fF to ground, which would shift Cp into Cg.
    script = "\n".join([
        f"read_lef {_tcl_path(kit.path('tech_lef'))}",
        f"read_def {_tcl_path(def_path)}",
        "define_process_corner -ext_model_index 0 nom",
        f"extract_parasitics -ext_model_file {_tcl_path(kit.path('openrcx_rules'))} -coupling_threshold 0",
        f"write_spef {_tcl_path(spef_path)}",
        "",
    ])
    script_path.write_text(script, encoding="utf-8")

    # Run OpenROAD on one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", script_path.name]
    try:
        with open(log_path, "w", encoding="utf-8") as log:
            result = subprocess.run(command, cwd=workdir, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise ExtractionError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"openroad took more than {timeout} s; see {log_path}") from None

    # Check the log
    # Only RCX-0114 (a net with no terminal) is expected for test wires.
    # OpenDB reports some DEF errors as warnings, so any other warning fails.
    text = log_path.read_text(encoding="utf-8", errors="replace")
    problems = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("[ERROR") or stripped.startswith("Error:") or stripped.startswith("Signal "):
            problems.append(stripped)
        elif stripped.startswith("[WARNING") and not any(code in stripped for code in EXPECTED_WARNINGS):
            problems.append(stripped)
    if result.returncode != 0:
        problems.insert(0, f"openroad exited with status {result.returncode}")
    if problems:
        shown = "; ".join(problems[:5])
        raise ExtractionError(f"OpenRCX run failed ({shown}); see {log_path}")
    if not spef_path.is_file() or spef_path.stat().st_size == 0:
        raise ExtractionError(f"OpenRCX wrote no SPEF; see {log_path}")
    return spef_path


@dataclass
class NetParasitics:
    """Lumped parasitics of one net: aF to ground, aF to each other net, ohms."""

    ground: float = 0.0
    coupling: dict = field(default_factory=dict)
    resistance: float = 0.0


def _unread(number, raw, reason="can't be read"):
    return ExtractionError(f"SPEF line {number} {reason}: {raw.strip()}")


def _unit(words, table, number, raw):
    if len(words) != 3:
        raise _unread(number, raw)
    try:
        scale = float(words[1])
    except ValueError:
        raise _unread(number, raw) from None
    if not math.isfinite(scale) or scale <= 0:
        raise _unread(number, raw, "has a unit scale that is not a positive number")
    unit = words[2].upper()
    if unit not in table:
        raise _unread(number, raw, f"has an unknown unit {words[2]}")
    return scale * table[unit]


def _value(text, number, raw):
    if ":" in text:
        raise _unread(number, raw, "has a min:typ:max triplet, which is not read")
    try:
        value = float(text)
    except ValueError:
        raise _unread(number, raw) from None
    if not math.isfinite(value):
        raise _unread(number, raw)
    return value


def _quoted(line, keyword, number, raw, single):
    rest = line[len(keyword):].strip()
    strings = QUOTED.findall(rest)
    if not strings or QUOTED.sub("", rest).strip() or (single and len(strings) != 1):
        raise _unread(number, raw)


def _character(words, number, raw):
    if len(words) != 2 or words[1] not in HIERARCHY_CHARACTERS:
        raise _unread(number, raw)
    return words[1]


def _bus_delimiter(words, number, raw):
    text = "".join(words[1:])
    if len(words) not in (2, 3) or len(text) not in (1, 2) or text[0] not in BUS_PREFIXES:
        raise _unread(number, raw)
    if len(text) == 2 and text[1] not in BUS_SUFFIXES:
        raise _unread(number, raw)


def _connection(words, number, raw, names, delimiter, pin):
    if len(words) < 2 or words[1] not in DIRECTIONS:
        raise _unread(number, raw, "has no I, O or B direction where one is needed")

    # Check the port or instance pin name
    name = words[0]
    reference, _, terminal = name.rpartition(delimiter)
    if pin and (not reference or not terminal):
        raise _unread(number, raw, f"names no instance pin (instance{delimiter}pin)")
    reference = reference or name
    if reference.startswith("*") and reference not in names:
        raise _unread(number, raw, f"names {reference}, which is not in the name map")

    # Check the optional coordinates, load and driving cell
    found = set()
    index = 2
    while index < len(words):
        attribute = words[index]
        count = CONNECTION_ATTRIBUTES.get(attribute)
        if count is None:
            raise _unread(number, raw, f"has {attribute} where only *C, *L or *D can follow")
        if attribute in found:
            raise _unread(number, raw, f"gives {attribute} twice")
        found.add(attribute)
        values = words[index + 1:index + 1 + count]
        if len(values) != count:
            raise _unread(number, raw)
        if attribute == "*D":
            if values[0].startswith("*"):
                raise _unread(number, raw)
        else:
            for value in values:
                _value(value, number, raw)
        index += 1 + count


def parse_spef(text):
    """Return {net name: NetParasitics} from a SPEF of D_NET sections.

    Every line must be read, so a line of any form that is not read here
    raises ExtractionError with its number and text.
    """
    names = {}
    header = set()
    delimiter = ":"
    c_scale = None
    r_scale = None
    section = None
    current = None
    declared_total = None
    nets = {}
    seen = {}

    def net_of(node, number, raw):
        reference = node.rsplit(delimiter, 1)[0] if delimiter in node else node
        if reference.startswith("*"):
            if reference not in names:
                raise _unread(number, raw, f"names {reference}, which is not in the name map")
            return names[reference]
        return reference

    def close(number):
        entry = nets[current]
        total = entry.ground + sum(value for _, value in seen[current])
        if abs(total - declared_total) > 1e-3 * abs(declared_total) + 1e-3:
            raise ExtractionError(
                f"SPEF net {current} totals {total:.6g} aF but its D_NET line says {declared_total:.6g} aF "
                f"(section ending at line {number})")

    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0]

        # Open and close nets and their sections
        if keyword == "*D_NET":
            if c_scale is None:
                raise ExtractionError(f"SPEF has no *C_UNIT before its first *D_NET (line {number})")
            if current is not None:
                raise _unread(number, raw, "opens a *D_NET inside another")
            if len(words) != 3:
                raise _unread(number, raw)
            current = net_of(words[1], number, raw)
            if current in nets:
                raise ExtractionError(f"SPEF has two *D_NET sections for {current} (line {number})")
            declared_total = _value(words[2], number, raw) * c_scale
            nets[current] = NetParasitics()
            seen[current] = []
            section = "*D_NET"
        elif keyword == "*END":
            if current is None:
                raise _unread(number, raw, "has *END outside a *D_NET")
            if len(words) != 1:
                raise _unread(number, raw)
            close(number)
            current = None
            section = None
        elif keyword in NET_SECTIONS:
            if current is None:
                raise _unread(number, raw, f"has {keyword} outside a *D_NET")
            if len(words) != 1:
                raise _unread(number, raw)
            section = keyword

        # Read the lines of one net
        elif current is not None:
            if section == "*D_NET":
                raise _unread(number, raw, f"comes before the first section of net {current}")
            if section == "*INDUC":
                raise _unread(number, raw, "is an inductor, and inductance is not read")
            if section == "*CONN":
                if keyword not in ("*P", "*I"):
                    raise _unread(number, raw, "is neither a *P port nor an *I pin connection")
                _connection(words[1:], number, raw, names, delimiter, pin=keyword == "*I")
                continue
            if not ENTRY_INDEX.fullmatch(keyword):
                raise _unread(number, raw)
            if section == "*CAP":
                if len(words) == 3:
                    if net_of(words[1], number, raw) != current:
                        raise _unread(number, raw, f"puts a ground cap of another net in {current}")
                    nets[current].ground += _value(words[2], number, raw) * c_scale
                elif len(words) == 4:
                    first = net_of(words[1], number, raw)
                    second = net_of(words[2], number, raw)
                    if first == second:
                        raise _unread(number, raw, f"couples {first} to itself")
                    if current not in (first, second):
                        raise _unread(number, raw, f"couples two nets other than {current}")
                    other = second if first == current else first
                    seen[current].append((other, _value(words[3], number, raw) * c_scale))
                else:
                    raise _unread(number, raw)
            else:
                if len(words) != 4:
                    raise _unread(number, raw)
                if r_scale is None:
                    raise ExtractionError(f"SPEF has no *R_UNIT before its first resistor (line {number})")
                nets[current].resistance += _value(words[3], number, raw) * r_scale

        # Read the header, name map, power nets and ports
        elif nets:
            raise _unread(number, raw, "comes after the first *D_NET but is outside every net")
        elif keyword in HEADER_KEYWORDS:
            if keyword in header:
                raise _unread(number, raw, f"gives {keyword} a second time")
            header.add(keyword)
            section = keyword
            if keyword in TEXT_KEYWORDS:
                _quoted(line, keyword, number, raw, single=True)
            elif keyword == "*DESIGN_FLOW":
                _quoted(line, keyword, number, raw, single=False)
            elif keyword == "*DIVIDER":
                _character(words, number, raw)
            elif keyword == "*DELIMITER":
                delimiter = _character(words, number, raw)
            elif keyword == "*BUS_DELIMITER":
                _bus_delimiter(words, number, raw)
            elif keyword == "*T_UNIT":
                _unit(words, T_UNITS_NS, number, raw)
            elif keyword == "*C_UNIT":
                c_scale = _unit(words, C_UNITS_AF, number, raw)
            elif keyword == "*R_UNIT":
                r_scale = _unit(words, R_UNITS_OHM, number, raw)
            elif keyword == "*L_UNIT":
                _unit(words, L_UNITS_H, number, raw)
            elif keyword in ("*POWER_NETS", "*GROUND_NETS"):
                if len(words) < 2 or any(word.startswith("*") and word not in names for word in words[1:]):
                    raise _unread(number, raw)
            elif len(words) != 1:
                raise _unread(number, raw)
        elif section == "*NAME_MAP" and NAME_INDEX.fullmatch(keyword):
            if len(words) != 2:
                raise _unread(number, raw)
            if keyword in names:
                raise _unread(number, raw, f"maps {keyword} a second time")
            names[keyword] = words[1]
        elif section == "*PORTS":
            _connection(words, number, raw, names, delimiter, pin=False)
        elif keyword.startswith("*"):
            raise _unread(number, raw, f"has {keyword}, which is not read")
        else:
            raise _unread(number, raw)

    if current is not None:
        raise ExtractionError(f"SPEF ends inside the *D_NET of {current}")
    if not nets:
        raise ExtractionError("SPEF has no *D_NET section")

    # Collect each net's own coupling entries
    for name, entries in seen.items():
        for other, value in entries:
            nets[name].coupling[other] = nets[name].coupling.get(other, 0.0) + value

    # Mirror couplings written once, and check those written twice
    for name, entry in nets.items():
        for other, value in entry.coupling.items():
            if other not in nets:
                continue
            mirror = nets[other].coupling
            if name not in mirror:
                mirror[name] = value
            elif abs(mirror[name] - value) > 1e-4 * max(abs(value), abs(mirror[name])) + 1e-3:
                raise ExtractionError(
                    f"SPEF coupling between {name} and {other} differs: {value:.6g} and {mirror[name]:.6g} aF")
    return nets


def caps_of(structure, nets, names):
    """WireCaps in aF of one drawn copy, from parsed SPEF nets."""
    own = set(names)
    count = len(names)
    ground = [0.0] * count
    coupling = [[0.0] * count for _ in range(count)]
    missing = [name for name in names if name not in nets]
    if missing:
        raise ExtractionError(f"the SPEF has no net {', '.join(missing)} of {structure.name}")
    for index, name in enumerate(names):
        ground[index] = nets[name].ground
        for other, value in nets[name].coupling.items():
            if other not in own:
                raise ExtractionError(
                    f"{name} couples {value:.3g} aF to {other}, outside its structure; the groups are too close")
            coupling[index][names.index(other)] = value
    return WireCaps.from_arrays(ground, coupling)


def extract_structures(structures, kit, workdir, lengths=LENGTHS_UM):
    """Return {structure name: WireCaps per unit length} from one OpenRCX run."""
    if len(lengths) != 2 or lengths[1] <= lengths[0]:
        raise ExtractionError(f"two increasing lengths are needed, not {lengths}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    layers = read_tech_lef(kit.path("tech_lef"))

    # Draw, extract and read back
    def_path = workdir / "wires.def"
    net_names = write_def(structures, lengths, def_path, layers)
    spef_path = run_openrcx(def_path, kit, workdir)
    nets = parse_spef(spef_path.read_text(encoding="utf-8", errors="replace"))

    # Subtract the short copy to cancel the end caps
    result = {}
    for structure in structures:
        short, long = (caps_of(structure, nets, net_names[structure.name][length]) for length in lengths)
        result[structure.name] = per_length(short, long, lengths[1] - lengths[0])
    return result
