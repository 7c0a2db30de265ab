"""OpenRCX extraction of test wires."""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from suvira.errors import ExtractionError
from suvira.kit.lef import read_tech_lef
from suvira.stack.layout import LENGTHS_UM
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
NODE_INDEX = re.compile(r"[0-9]+")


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


def _without_comment(raw):
    # Skip escaped characters and quoted strings, where // is not a comment
    quoted = False
    escaped = False
    for index, character in enumerate(raw):
        if escaped:
            escaped = False
        elif character == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif character == "\\":
            escaped = True
        elif raw.startswith("//", index):
            return raw[:index]
    return raw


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


class _SpefReader:
    """State of one SPEF read, fed a line at a time."""

    def __init__(self):
        self.names = {}
        self.header = set()
        self.delimiter = ":"
        self.c_scale = None
        self.r_scale = None
        self.section = None
        self.current = None
        self.declared_total = None
        self.nets = {}
        self.seen = {}
        self.terminals = {}
        self.instances = set()

    def mapped(self, reference, number, raw):
        if not reference.startswith("*"):
            return reference
        if reference not in self.names:
            raise _unread(number, raw, f"names {reference}, which is not in the name map")
        return self.names[reference]

    def node(self, word, number, raw):
        """Split a node into (word, name, index or pin, key), with the name map applied."""
        reference, found, suffix = word.rpartition(self.delimiter)
        if not found:
            name = self.mapped(word, number, raw)
            return word, name, None, name
        name = self.mapped(reference, number, raw)
        return word, name, suffix, f"{name}{self.delimiter}{suffix}"

    def owner(self, node):
        # Take NET:INDEX for a net read so far, or a pin or port from a *CONN read so far
        _, name, suffix, key = node
        if suffix is not None and NODE_INDEX.fullmatch(suffix) and name in self.nets:
            return name
        return self.terminals.get(key)

    def read_line(self, number, raw):
        line = _without_comment(raw).strip()
        if not line:
            return
        words = line.split()
        keyword = words[0]

        # Open and close nets and their sections
        if keyword == "*D_NET":
            self.open_net(words, number, raw)
        elif keyword == "*END":
            self.close_net(words, number, raw)
        elif keyword in NET_SECTIONS:
            self.open_section(keyword, words, number, raw)

        # Read the lines of one net
        elif self.current is not None:
            self.read_net_line(keyword, words, number, raw)

        # Read the header, name map, power nets and ports
        elif self.nets:
            raise _unread(number, raw, "comes after the first *D_NET but is outside every net")
        elif keyword in HEADER_KEYWORDS:
            self.read_header(keyword, line, words, number, raw)
        elif self.section == "*NAME_MAP" and NAME_INDEX.fullmatch(keyword):
            self.read_name(keyword, words, number, raw)
        elif self.section == "*PORTS":
            _connection(words, number, raw, self.names, self.delimiter, pin=False)
        elif keyword.startswith("*"):
            raise _unread(number, raw, f"has {keyword}, which is not read")
        else:
            raise _unread(number, raw)

    def read_header(self, keyword, line, words, number, raw):
        if keyword in self.header:
            raise _unread(number, raw, f"gives {keyword} a second time")
        self.header.add(keyword)
        self.section = keyword
        if keyword in TEXT_KEYWORDS:
            _quoted(line, keyword, number, raw, single=True)
        elif keyword == "*DESIGN_FLOW":
            _quoted(line, keyword, number, raw, single=False)
        elif keyword == "*DIVIDER":
            _character(words, number, raw)
        elif keyword == "*DELIMITER":
            self.delimiter = _character(words, number, raw)
        elif keyword == "*BUS_DELIMITER":
            _bus_delimiter(words, number, raw)
        elif keyword in ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"):
            self.read_unit(keyword, words, number, raw)
        elif keyword in ("*POWER_NETS", "*GROUND_NETS"):
            if len(words) < 2 or any(word.startswith("*") and word not in self.names for word in words[1:]):
                raise _unread(number, raw)
        elif len(words) != 1:
            raise _unread(number, raw)

    def read_unit(self, keyword, words, number, raw):
        if keyword == "*T_UNIT":
            _unit(words, T_UNITS_NS, number, raw)
        elif keyword == "*C_UNIT":
            self.c_scale = _unit(words, C_UNITS_AF, number, raw)
        elif keyword == "*R_UNIT":
            self.r_scale = _unit(words, R_UNITS_OHM, number, raw)
        else:
            _unit(words, L_UNITS_H, number, raw)

    def read_name(self, keyword, words, number, raw):
        if len(words) != 2:
            raise _unread(number, raw)
        if keyword in self.names:
            raise _unread(number, raw, f"maps {keyword} a second time")
        self.names[keyword] = words[1]

    def open_net(self, words, number, raw):
        if self.c_scale is None:
            raise ExtractionError(f"SPEF has no *C_UNIT before its first *D_NET (line {number})")
        if self.current is not None:
            raise _unread(number, raw, "opens a *D_NET inside another")
        if len(words) != 3:
            raise _unread(number, raw)
        if self.delimiter in words[1]:
            raise _unread(number, raw, "names a node, not a net, after *D_NET")
        current = self.mapped(words[1], number, raw)
        if current in self.instances:
            raise _unread(number, raw, f"opens net {current}, which an earlier *CONN uses as an instance")
        if current in self.nets:
            raise ExtractionError(f"SPEF has two *D_NET sections for {current} (line {number})")
        self.current = current
        self.declared_total = _value(words[2], number, raw) * self.c_scale
        self.nets[current] = NetParasitics()
        self.seen[current] = []
        self.section = "*D_NET"

    def open_section(self, keyword, words, number, raw):
        if self.current is None:
            raise _unread(number, raw, f"has {keyword} outside a *D_NET")
        if len(words) != 1:
            raise _unread(number, raw)
        self.section = keyword

    def close_net(self, words, number, raw):
        if self.current is None:
            raise _unread(number, raw, "has *END outside a *D_NET")
        if len(words) != 1:
            raise _unread(number, raw)

        # Check the sum against the D_NET total
        current = self.current
        declared = self.declared_total
        total = self.nets[current].ground + sum(entry[1] for entry in self.seen[current])
        if abs(total - declared) > 1e-3 * abs(declared) + 1e-3:
            raise ExtractionError(
                f"SPEF net {current} totals {total:.6g} aF but its D_NET line says {declared:.6g} aF "
                f"(section ending at line {number})")
        self.current = None
        self.section = None

    def read_net_line(self, keyword, words, number, raw):
        if self.section == "*D_NET":
            raise _unread(number, raw, f"comes before the first section of net {self.current}")
        if self.section == "*INDUC":
            raise _unread(number, raw, "is an inductor, and inductance is not read")
        if self.section == "*CONN":
            if keyword not in ("*P", "*I"):
                raise _unread(number, raw, "is neither a *P port nor an *I pin connection")
            _connection(words[1:], number, raw, self.names, self.delimiter, pin=keyword == "*I")
            self.connect(words[1], number, raw)
            return
        if not ENTRY_INDEX.fullmatch(keyword):
            raise _unread(number, raw)
        if self.section == "*CAP":
            self.read_cap(words, number, raw)
        else:
            self.read_res(words, number, raw)

    def connect(self, word, number, raw):
        _, name, suffix, key = self.node(word, number, raw)

        # Keep instance and net names apart, so NET:INDEX can't also be a pin
        if suffix is not None:
            if name in self.nets:
                raise _unread(number, raw, f"uses net {name} as an instance")
            self.instances.add(name)
        if key in self.terminals:
            raise _unread(number, raw, f"connects {key}, which is already on {self.terminals[key]}")
        self.terminals[key] = self.current

    def check_own(self, word, number, raw):
        if self.owner(self.node(word, number, raw)) != self.current:
            raise _unread(number, raw, f"has {word}, which is not a node of {self.current}")

    def read_cap(self, words, number, raw):
        current = self.current

        # Add a ground cap
        if len(words) == 3:
            self.check_own(words[1], number, raw)
            self.nets[current].ground += _value(words[2], number, raw) * self.c_scale
            return
        if len(words) != 4:
            raise _unread(number, raw)

        # Keep a coupling cap for the merge at the end
        # The far node can be a pin of a net that comes later, so it is
        # resolved only after every *CONN has been read.
        first, second = (self.node(word, number, raw) for word in words[1:3])
        own_first, own_second = (self.owner(node) == current for node in (first, second))
        if own_first and own_second:
            raise _unread(number, raw, f"couples {current} to itself")
        if not own_first and not own_second:
            raise _unread(number, raw, f"has no node of {current}")
        other = second if own_first else first
        self.seen[current].append((other, _value(words[3], number, raw) * self.c_scale, number, raw))

    def read_res(self, words, number, raw):
        if len(words) != 4:
            raise _unread(number, raw)
        for word in words[1:3]:
            self.check_own(word, number, raw)
        if self.r_scale is None:
            raise ExtractionError(f"SPEF has no *R_UNIT before its first resistor (line {number})")
        self.nets[self.current].resistance += _value(words[3], number, raw) * self.r_scale

    def finish(self):
        if self.current is not None:
            raise ExtractionError(f"SPEF ends inside the *D_NET of {self.current}")
        if not self.nets:
            raise ExtractionError("SPEF has no *D_NET section")
        self.collect_couplings()
        _mirror_couplings(self.nets)
        return self.nets

    def collect_couplings(self):
        for name, entries in self.seen.items():
            coupling = self.nets[name].coupling
            for node, value, number, raw in entries:
                other = self.owner(node)
                if other is None:
                    raise _unread(
                        number, raw, f"has {node[0]}, which is neither a net node nor a pin or port in a *CONN")
                if other == name:
                    raise _unread(number, raw, f"couples {name} to itself")
                coupling[other] = coupling.get(other, 0.0) + value


def _mirror_couplings(nets):
    # Copy couplings written once, and check those written twice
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


def parse_spef(text):
    """Return {net name: NetParasitics} from a SPEF of D_NET sections.

    Every line must be read, so a line of any form that is not read here
    raises ExtractionError with its number and text. A node is either
    NET:INDEX or a pin or port that the *CONN of its net lists, and every
    node of a ground cap or resistor must belong to the net it is written in.
    """
    reader = _SpefReader()
    for number, raw in enumerate(text.splitlines(), start=1):
        reader.read_line(number, raw)
    return reader.finish()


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
