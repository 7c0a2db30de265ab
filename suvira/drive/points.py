"""Wire points of the drive gate."""

import math
from dataclasses import dataclass
from pathlib import Path

from suvira.config import PARAMETERS
from suvira.drive.decks import LinePoint
from suvira.drive.drivers import DriveError
from suvira.errors import SuviraError
from suvira.folders import read_json

FIT_MAKER = "suvira fit"
STACK_MAKER = "suvira stack"
# Where each point's values come from: the stack's direct solves, or the fit's polynomial of an order
SOURCES = ("direct", "order1", "order2")
SOURCE_ORDERS = {"order1": 1, "order2": 2}
NOMINAL = "nominal"
# Quantities of each wire: R and Cg of the minimum single, Cg and Cp of the minimum pair at minimum spacing
SINGLE_QUANTITIES = ("R", "Cg")
PAIR_QUANTITIES = ("Cg", "Cp")


@dataclass(frozen=True)
class WirePoint:
    """The per-length values of both lines at one point, from one source."""

    line: LinePoint               # R at the stack's temperature
    point: str                    # "nominal" or "held3"
    source: str                   # one of SOURCES
    at: tuple                     # (dw, dtm, dtox)

    @property
    def held_out(self):
        return self.point != NOMINAL


@dataclass(frozen=True)
class WireSet:
    """Every point of a drive deck, with the structures and the fit they came from."""

    points: tuple                 # WirePoint, nominal first, then each held-out point by index
    single: str
    pair: str
    fit_folder: Path
    fit_info: dict                # command and commit of the fit

    @property
    def nominal(self):
        return self.points[0]


def point_name(point, source):
    return f"{point}_{source}"


# The fit

def read_model(fit_folder, stack_info, stack_folder):
    """model.json of FIT_FOLDER, refused unless it was made from the stack that STACK_INFO describes."""
    folder = Path(fit_folder)
    maker = f"{FIT_MAKER} {stack_folder} --out {folder}"
    if not folder.is_dir():
        raise DriveError(f"no fit folder {folder}; {maker} makes it")
    path = folder / "model.json"
    try:
        model = read_json(path, DriveError, maker)
    except SuviraError as error:
        raise DriveError(str(error)) from None
    if not isinstance(model, dict) or not isinstance(model.get("stack"), dict) or \
            not isinstance(model.get("models"), list):
        raise DriveError(f"{path} holds no stack table and models list; rerun {maker}")

    # Refuse a fit of another stack, by the command and commit that made each
    made = model["stack"]
    for key in ("command", "commit"):
        if made.get(key) != stack_info.get(key):
            raise DriveError(f"{path} was fitted to the stack made by `{made.get('command')}` at commit "
                             f"{made.get('commit')}, but {stack_folder} was made by `{stack_info.get('command')}` "
                             f"at commit {stack_info.get('commit')}; rerun {maker}")
    return model


def model_entry(model, structure, quantity, path):
    """The entry of STRUCTURE's QUANTITY, with both orders' coefficients checked."""
    found = [entry for entry in model["models"]
             if isinstance(entry, dict) and entry.get("structure") == structure and entry.get("quantity") == quantity]
    if len(found) != 1:
        raise DriveError(f"{path} holds {len(found)} models of {quantity} of {structure}, not one; rerun {FIT_MAKER}")
    entry = found[0]
    if entry.get("state") != "kept":
        gates = ", ".join(entry.get("left_out_by") or []) or "no gate recorded"
        raise DriveError(f"{structure} is left out of the fit's models (by {gates}), so it has no wire model")
    q0 = entry.get("q0")
    if isinstance(q0, bool) or not isinstance(q0, (int, float)) or not math.isfinite(q0) or q0 <= 0:
        raise DriveError(f"{path}: {quantity} of {structure} has q0 {q0!r}, not a positive number; rerun {FIT_MAKER}")
    coefficients = entry.get("coefficients")
    for order in SOURCE_ORDERS.values():
        terms = coefficients.get(str(order)) if isinstance(coefficients, dict) else None
        if not isinstance(terms, dict) or not terms:
            raise DriveError(f"{path}: {quantity} of {structure} has no order-{order} coefficients; rerun {FIT_MAKER}")
        for term, value in terms.items():
            names = term.split("_")
            if names[0] != f"d{quantity}" or len(names) < 2 or any(name not in PARAMETERS for name in names[1:]):
                raise DriveError(f"{path}: {quantity} of {structure} has a term {term!r} that names no parameter "
                                 f"of {quantity}; rerun {FIT_MAKER}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DriveError(f"{path}: {quantity} of {structure} has {term} = {value!r}, not a number; "
                                 f"rerun {FIT_MAKER}")
    return entry


def polynomial(entry, order, at):
    """The value of ENTRY's polynomial of ORDER at AT, (dw, dtm, dtox), as written, by the fit's own evaluation."""
    from suvira.fit.run import evaluate

    return evaluate(entry, order, dict(zip(PARAMETERS, at)))


# The stack

def minimum_pair(data, layer, stack_folder):
    """The pair of LAYER at minimum width and minimum spacing, by the stack's geometry."""
    from suvira.stack.layout import structures_for

    try:
        row = data.info["geometry"][layer]
        drawn = structures_for(layer, float(row["min_width"]), float(row["min_spacing"]), float(row["pitch"]))
    except (KeyError, TypeError, ValueError) as error:
        raise DriveError(f"{stack_folder}/stack.json has no geometry of {layer} ({error!r}); "
                         f"rerun {STACK_MAKER}") from None
    pairs = [structure for structure in drawn if structure.kind == "pair"]
    least = min(pairs, key=lambda structure: (structure.width, structure.spacing))
    if least.name not in data.structures:
        raise DriveError(f"{stack_folder}/samples.csv holds no {least.name}, the minimum pair of {layer}; "
                         f"rerun {STACK_MAKER}")
    return data.structures[least.name]


def _by_index(structure, stack_folder):
    held = {sample.index: sample for sample in structure.of_set("held_out")}
    if not held:
        raise DriveError(f"{structure.name} has no held-out point in {stack_folder}/samples.csv; "
                         f"rerun {STACK_MAKER}")
    return held


def wire_points(data, single, fit_folder, stack_folder):
    """Nominal and held-out points of the single and coupled lines: direct, order 1 and order 2.

    DATA is the stack as the fit reads it, SINGLE the wire's minimum single.
    """
    model = read_model(fit_folder, data.info, stack_folder)
    path = Path(fit_folder) / "model.json"
    pair = minimum_pair(data, single.layer, stack_folder)
    entries = {("single", name): model_entry(model, single.name, name, path) for name in SINGLE_QUANTITIES}
    entries |= {("pair", name): model_entry(model, pair.name, name, path) for name in PAIR_QUANTITIES}

    # Pair each held-out point of the single with the pair's point of the same index
    singles, pairs = _by_index(single, stack_folder), _by_index(pair, stack_folder)
    if sorted(singles) != sorted(pairs):
        raise DriveError(f"{single.name} and {pair.name} hold different held-out points in {stack_folder}; "
                         f"rerun {STACK_MAKER}")
    rows = [(NOMINAL, single.nominal(), pair.nominal())]
    for index in sorted(singles):
        one, two = singles[index], pairs[index]
        if any(abs(a - b) > 1e-9 for a, b in zip(one.point, two.point)):
            raise DriveError(f"held-out point {index} of {single.name} lies at {one.point}, but that of "
                             f"{pair.name} at {two.point}; rerun {STACK_MAKER}")
        rows.append((f"held{index}", one, two))

    points = []
    for label, one, two in rows:
        at = tuple(one.point)
        for source in SOURCES:
            if source == "direct":
                values = (one.values["R"], one.values["Cg"], two.values["Cg"], two.values["Cp"])
            else:
                order = SOURCE_ORDERS[source]
                values = tuple(polynomial(entries[key], order, at) for key in (
                    ("single", "R"), ("single", "Cg"), ("pair", "Cg"), ("pair", "Cp")))
            name = point_name(label, source)
            if not all(value > 0 for value in values):
                raise DriveError(f"{name} of {single.name} and {pair.name} gives R, Cg, pair Cg and Cp "
                                 f"{', '.join(f'{value:.6g}' for value in values)}; each must be above 0")
            points.append(WirePoint(LinePoint(name, *values), label, source, at))
    info = {key: model.get(key) for key in ("command", "commit")}
    return WireSet(tuple(points), single.name, pair.name, Path(fit_folder), info)
