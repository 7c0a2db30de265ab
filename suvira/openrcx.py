"""OpenRCX extraction of test wires."""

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


def _unit(words, table, keyword):
    if len(words) != 3:
        raise ExtractionError(f"SPEF {keyword} line can't be read: {' '.join(words)}")
    try:
        scale = float(words[1])
    except ValueError:
        raise ExtractionError(f"SPEF {keyword} line can't be read: {' '.join(words)}") from None
    unit = words[2].upper()
    if unit not in table:
        raise ExtractionError(f"SPEF {keyword} has an unknown unit {words[2]}")
    return scale * table[unit]


def _value(text, number, raw):
    if ":" in text:
        raise ExtractionError(f"SPEF line {number} has a min:typ:max triplet, which is not read: {raw.strip()}")
    try:
        return float(text)
    except ValueError:
        raise ExtractionError(f"SPEF line {number} can't be read: {raw.strip()}") from None


def parse_spef(text):
    """Return {net name: NetParasitics} from a SPEF of D_NET sections."""
    names = {}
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
                raise ExtractionError(f"SPEF line {number} names {reference}, which is not in the name map")
            return names[reference]
        return reference

    def close(number):
        if current is None:
            return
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

        if keyword == "*DELIMITER":
            delimiter = words[1] if len(words) > 1 else delimiter
        elif keyword == "*C_UNIT":
            c_scale = _unit(words, C_UNITS_AF, "*C_UNIT")
        elif keyword == "*R_UNIT":
            r_scale = _unit(words, R_UNITS_OHM, "*R_UNIT")
        elif keyword == "*NAME_MAP":
            section = "names"
        elif keyword == "*D_NET":
            if c_scale is None:
                raise ExtractionError(f"SPEF has no *C_UNIT before its first *D_NET (line {number})")
            if current is not None:
                raise ExtractionError(f"SPEF line {number} opens a *D_NET inside another")
            if len(words) != 3:
                raise ExtractionError(f"SPEF line {number} can't be read: {raw.strip()}")
            current = net_of(words[1], number, raw)
            if current in nets:
                raise ExtractionError(f"SPEF has two *D_NET sections for {current}")
            declared_total = _value(words[2], number, raw) * c_scale
            nets[current] = NetParasitics()
            seen[current] = []
            section = "net"
        elif keyword == "*END":
            if current is None:
                raise ExtractionError(f"SPEF line {number} has *END outside a *D_NET")
            close(number)
            current = None
            section = None
        elif keyword in ("*CAP", "*RES", "*CONN", "*INDUC"):
            if current is None:
                raise ExtractionError(f"SPEF line {number} has {keyword} outside a *D_NET")
            section = keyword
        elif section == "names" and re.fullmatch(r"\*\d+", keyword):
            if len(words) != 2:
                raise ExtractionError(f"SPEF name map line {number} can't be read: {raw.strip()}")
            names[keyword] = words[1]
        elif current is None:
            if not keyword.startswith("*"):
                raise ExtractionError(f"SPEF line {number} can't be read: {raw.strip()}")
            section = None
        elif section == "*CAP":
            if len(words) == 3:
                if net_of(words[1], number, raw) != current:
                    raise ExtractionError(f"SPEF line {number} puts a ground cap of another net in {current}")
                nets[current].ground += _value(words[2], number, raw) * c_scale
            elif len(words) == 4:
                first = net_of(words[1], number, raw)
                second = net_of(words[2], number, raw)
                if first == second:
                    raise ExtractionError(f"SPEF line {number} couples {first} to itself")
                if current not in (first, second):
                    raise ExtractionError(f"SPEF line {number} couples two nets other than {current}")
                other = second if first == current else first
                seen[current].append((other, _value(words[3], number, raw) * c_scale))
            else:
                raise ExtractionError(f"SPEF line {number} can't be read: {raw.strip()}")
        elif section == "*RES":
            if len(words) != 4:
                raise ExtractionError(f"SPEF line {number} can't be read: {raw.strip()}")
            if r_scale is None:
                raise ExtractionError(f"SPEF has no *R_UNIT before its first resistor (line {number})")
            nets[current].resistance += _value(words[3], number, raw) * r_scale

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
