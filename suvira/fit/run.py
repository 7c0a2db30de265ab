"""The fit step: least-squares variation models and their held-out deviations."""

import csv
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from suvira.config import PARAMETERS
from suvira.errors import GateError, SuviraError
from suvira.folders import read_json, staged
from suvira.stack.gate import RECORD_TOLERANCE, greatest
from suvira.stack.samples import PAPER_POINTS

ORDERS = (1, 2)
PARAMETER_COLUMNS = {name: f"d{name}" for name in PARAMETERS}
SETS = ("nominal", "fit", "held_out", "paper")
MAKER = "suvira stack"

# How far a sample may sit outside the fitted box and still count as inside it
BOX_TOLERANCE = 1e-9


@dataclass(frozen=True)
class Quantity:
    name: str
    column: str
    unit: str
    independent_of: tuple = ()


# The quantities fitted for each kind of structure; R is fitted on the singles only,
# because a pair or bus wire of the same width has the same R.
# R = Rs/w_e does not depend on the oxide, so its dtox terms are written as exactly 0 and
# left out of the least squares, which has no intercept and would otherwise give them a value.
QUANTITIES = {
    "single": (Quantity("R", "r_ohm_per_um", "ohm/um", ("tox",)), Quantity("Cg", "cg_af_per_um", "aF/um")),
    "pair": (Quantity("Cg", "cg_af_per_um", "aF/um"), Quantity("Cp", "cp_af_per_um", "aF/um")),
    "bus": (Quantity("C", "c_af_per_um", "aF/um"),),
}
SAMPLE_COLUMNS = ("structure", "layer", "kind", "width_um", "set", "index", "dw", "dtm", "dtox",
                  "r_ohm_per_um", "cg_af_per_um", "cp_af_per_um", "c_af_per_um")
STACK_KEYS = ("command", "commit", "vary", "held_out", "layers", "left_out", "geometry", "width_bias_um")

# The paper's figures (Bi, van der Meijs and Schilders, section IV-D and Table I)
PAPER_TANGENT_PCT = 3.93
PAPER_TABLE_I_PCT = (6.14, 2.75)


class FitInputError(SuviraError):
    """A stack folder that the fit can't read."""


@dataclass
class Sample:
    set: str
    index: int
    point: tuple          # (dw, dtm, dtox)
    values: dict          # quantity name -> value


@dataclass
class StructureSamples:
    name: str
    layer: str
    kind: str
    width: float
    samples: list

    def of_set(self, name):
        return [sample for sample in self.samples if sample.set == name]

    def nominal(self):
        found = self.of_set("nominal")
        if len(found) != 1 or any(value != 0.0 for value in found[0].point):
            raise FitInputError(f"{self.name} has no nominal point (one row of set nominal at 0, 0, 0) in "
                                f"samples.csv; rerun {MAKER}")
        return found[0]


@dataclass
class StackData:
    folder: Path
    info: dict
    structures: dict      # name -> StructureSamples

    @property
    def varied(self):
        return tuple(self.info["vary"]["names"])

    @property
    def box(self):
        vary = self.info["vary"]
        return {name: (float(vary["low"]), float(vary["high"])) for name in self.varied}


def parse_orders(text):
    """Read '1,2' into (1, 2); only orders 1 and 2 are fitted."""
    words = [word.strip() for word in str(text).split(",")]
    if not any(words):
        raise SuviraError("--order is empty; give 1, 2 or 1,2")
    orders = []
    for word in words:
        if word not in {str(order) for order in ORDERS}:
            raise SuviraError(f"--order {word!r} is not fitted; choose from {', '.join(map(str, ORDERS))}")
        if int(word) in orders:
            raise SuviraError(f"--order names {word} twice")
        orders.append(int(word))
    return tuple(sorted(orders))


def _number(text, where, column, positive=False):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FitInputError(f"{where}: {column} is not a number: {text!r}") from None
    if not math.isfinite(value) or (positive and value <= 0.0):
        raise FitInputError(f"{where}: {column} must be a {'positive' if positive else 'finite'} number, not {text!r}")
    return value


def read_samples(path):
    """Structures and their solved samples from samples.csv, every needed field checked."""
    try:
        handle = open(path, newline="", encoding="utf-8")
    except FileNotFoundError:
        raise FitInputError(f"{path} is missing; {MAKER} makes it") from None
    structures = {}
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise FitInputError(f"{path} is empty; rerun {MAKER}")
        missing = [column for column in SAMPLE_COLUMNS if column not in header]
        if missing:
            raise FitInputError(f"{path} has no column {', '.join(missing)}; rerun {MAKER}")
        position = {column: header.index(column) for column in SAMPLE_COLUMNS}
        for line, row in enumerate(reader, start=2):
            where = f"{path}:{line}"
            if len(row) != len(header):
                raise FitInputError(f"{where}: {len(row)} fields where the header has {len(header)}")
            field = {column: row[index] for column, index in position.items()}
            kind, set_name = field["kind"], field["set"]
            if kind not in QUANTITIES:
                raise FitInputError(f"{where}: unknown kind {kind!r}")
            if set_name not in SETS:
                raise FitInputError(f"{where}: unknown set {set_name!r}")
            if not field["structure"] or not field["layer"]:
                raise FitInputError(f"{where}: no structure or layer")
            try:
                index = int(field["index"])
            except ValueError:
                raise FitInputError(f"{where}: index is not a whole number: {field['index']!r}") from None
            point = tuple(_number(field[column], where, column) for column in PARAMETER_COLUMNS.values())
            width = _number(field["width_um"], where, "width_um", positive=True)
            values = {quantity.name: _number(field[quantity.column], where, quantity.column, positive=True)
                      for quantity in QUANTITIES[kind]}
            structure = structures.setdefault(field["structure"], StructureSamples(
                field["structure"], field["layer"], kind, width, []))
            if (structure.layer, structure.kind, structure.width) != (field["layer"], kind, width):
                raise FitInputError(f"{where}: {structure.name} changes its layer, kind or width")
            if any(sample.set == set_name and sample.index == index for sample in structure.samples):
                raise FitInputError(f"{where}: {structure.name} has point {set_name} {index} twice")
            structure.samples.append(Sample(set_name, index, point, values))
    if not structures:
        raise FitInputError(f"{path} holds no samples; rerun {MAKER}")
    return structures


def read_stack(folder, digest=None):
    """The stack folder's samples.csv and stack.json, or an error that names the command that makes them.

    With DIGEST, the stack.json key digest must equal it.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise FitInputError(f"no stack folder {folder}; {MAKER} --out {folder} makes it")
    path = folder / "stack.json"
    info = read_json(path, FitInputError, MAKER)
    missing = [key for key in STACK_KEYS if not isinstance(info, dict) or key not in info]
    if missing:
        raise FitInputError(f"{path} has no {', '.join(missing)}; rerun {MAKER}")
    vary = info["vary"]
    try:
        names, low, high = list(vary["names"]), float(vary["low"]), float(vary["high"])
    except (KeyError, TypeError, ValueError):
        raise FitInputError(f"{path}: vary must hold names, low and high; rerun {MAKER}") from None
    if not names or any(name not in PARAMETER_COLUMNS for name in names) or not low < 0.0 < high:
        raise FitInputError(f"{path}: vary {vary!r} can't be fitted; rerun {MAKER}")
    if not all(isinstance(info[key], dict) for key in ("layers", "left_out", "held_out")):
        raise FitInputError(f"{path}: layers, left_out and held_out must be tables; rerun {MAKER}")
    held_out = info["held_out"].get("points")
    if isinstance(held_out, bool) or not isinstance(held_out, int) or held_out < 1:
        raise FitInputError(f"{path}: held_out points must be a whole number above 0, not {held_out!r}; "
                            f"rerun {MAKER}")
    if digest is not None:
        check_digest(info, digest, path)

    data = StackData(folder, info, read_samples(folder / "samples.csv"))
    for structure in data.structures.values():
        if structure.layer not in info["layers"]:
            raise FitInputError(f"{structure.name} is on layer {structure.layer}, which {path} does not list")
        count = len(structure.of_set("held_out"))
        if count != held_out:
            raise FitInputError(f"{structure.name} has {count} held-out rows in samples.csv, but {path} plans "
                                f"{held_out}; rerun {MAKER}")
        check_in_box(structure, data)

    # Refuse a listed layer without samples, so that its fit records can't go unjudged
    solved = {structure.layer for structure in data.structures.values()}
    unsolved = [layer for layer in info["layers"] if layer not in solved]
    if unsolved:
        raise FitInputError(f"{path} lists layer {', '.join(unsolved)}, but samples.csv holds no sample of it; "
                            f"rerun {MAKER}")
    return data


def check_digest(info, expected, path):
    """Fail unless stack.json's key digest is EXPECTED."""
    key = info.get("key")
    found = key.get("digest") if isinstance(key, dict) else None
    if not isinstance(found, str) or found != expected:
        shown = found if isinstance(found, str) else "none (no key.digest string)"
        raise FitInputError(f"{path} has the stack digest {shown}, not the expected {expected}, so the stack was "
                            f"made by another command, configuration, kit, tools or code; rerun {MAKER}")


def check_in_box(structure, data):
    """Fail when a sample of the fit or held-out set lies outside the box the stack was solved on."""
    box = data.box
    for sample in structure.samples:
        if sample.set not in ("fit", "held_out"):
            continue
        for name, value in zip(PARAMETER_COLUMNS, sample.point):
            low, high = box.get(name, (0.0, 0.0))
            if not low - BOX_TOLERANCE <= value <= high + BOX_TOLERANCE:
                raise FitInputError(f"{structure.name} point {sample.set} {sample.index} has d{name} {value!r}, "
                                    f"outside the box {low:+.2f}..{high:+.2f} of stack.json")


def term_name(feature):
    """'w tm' -> 'w_tm' and 'w^2' -> 'w_w', from PolynomialFeatures' names."""
    words = []
    for word in feature.split():
        base, _, power = word.partition("^")
        words += [base] * (int(power) if power else 1)
    return "_".join(words)


def fit_terms(points, ratios, order, names, zero=()):
    """Least-squares coefficients of RATIOS (Q/Q0 - 1) on the monomials of POINTS up to ORDER, no intercept.

    Every term that holds a parameter of ZERO is not fitted and comes back as exactly 0.
    """
    from sklearn.linear_model import LinearRegression
    from sklearn.preprocessing import PolynomialFeatures

    points = np.asarray(points, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    features = PolynomialFeatures(degree=order, include_bias=False)
    design = features.fit_transform(points)
    terms = [term_name(feature) for feature in features.get_feature_names_out(list(names))]
    free = [index for index, term in enumerate(terms) if not set(term.split("_")) & set(zero)]
    if len(ratios) < len(free):
        raise SuviraError(f"order {order} has {len(free)} terms but only {len(ratios)} fit points")
    design = design[:, free]
    if free and np.linalg.matrix_rank(design) < len(free):
        raise SuviraError(f"the fit points can't separate the {len(free)} terms of order {order}")
    coefficients = dict.fromkeys(terms, 0.0)
    if free:
        regression = LinearRegression(fit_intercept=False).fit(design, ratios)
        for index, value in zip(free, regression.coef_):
            coefficients[terms[index]] = float(value)
    return coefficients


def fit_structure(structure, varied, orders):
    """Q0 and the coefficients of each order for every quantity of one structure."""
    nominal = structure.nominal()
    fit_points = structure.of_set("fit")
    columns = [list(PARAMETER_COLUMNS).index(name) for name in varied]
    points = np.array([[sample.point[column] for column in columns] for sample in fit_points]).reshape(-1, len(varied))
    fitted = {}
    for quantity in QUANTITIES[structure.kind]:
        q0 = nominal.values[quantity.name]
        ratios = [sample.values[quantity.name] / q0 - 1.0 for sample in fit_points]
        coefficients = {}
        for order in orders:
            try:
                terms = fit_terms(points, ratios, order, varied, quantity.independent_of)
            except SuviraError as error:
                raise FitInputError(f"{structure.name} {quantity.name}: {error}") from None
            coefficients[order] = {f"d{quantity.name}_{term}": value for term, value in terms.items()}
        fitted[quantity.name] = (q0, coefficients)
    return fitted


def layer_states(data, fit_records):
    """Per layer of the stack: kept, or the gates that leave it out."""
    states = {}
    for layer in data.info["layers"]:
        gates = []
        if layer in data.info["left_out"] or data.info["layers"][layer] != "kept":
            gates.append("stack")
        if layer in fit_records:
            gates.append("fit")
        states[layer] = gates
    return states


def model_entries(data, orders, sigma, states):
    """The entries of model.json, one per structure and quantity."""
    entries = []
    box = {name: list(limits) for name, limits in data.box.items()}
    for structure in data.structures.values():
        for name, (q0, fitted) in fit_structure(structure, data.varied, orders).items():
            quantity = next(item for item in QUANTITIES[structure.kind] if item.name == name)
            coefficients = {}
            for order, terms in fitted.items():
                coefficients[str(order)] = {term: float(value) for term, value in terms.items()}
            left_out_by = states[structure.layer]
            entries.append({
                "structure": structure.name, "layer": structure.layer, "kind": structure.kind,
                "width_um": structure.width, "quantity": name, "q0": q0, "unit": quantity.unit,
                "coefficients": coefficients, "box": box, "sigma": sigma,
                "state": "left out" if left_out_by else "kept", "left_out_by": left_out_by,
            })
    return entries


def evaluate(entry, order, point):
    """The model value of ENTRY at POINT ({parameter: fraction}), from its written coefficients."""
    prefix = f"d{entry['quantity']}_"
    total = 0.0
    for term, value in entry["coefficients"][str(order)].items():
        if not term.startswith(prefix):
            raise GateError(f"{entry['structure']} {entry['quantity']} has a term {term} of another quantity")
        product = float(value)
        for name in term[len(prefix):].split("_"):
            if name not in PARAMETER_COLUMNS:
                raise GateError(f"{entry['structure']} term {term} names unknown parameter {name}")
            product *= point[name]
        total += product
    return entry["q0"] * (1.0 + total)


@dataclass(frozen=True)
class Deviation:
    """|model - direct| / direct of one quantity at one point, percent."""

    order: int
    layer: str
    quantity: str
    structure: str
    set: str
    index: int
    point: tuple
    model: float
    direct: float

    @property
    def pct(self):
        return abs(self.model - self.direct) / self.direct * 100.0


def worst(deviations):
    """The greatest deviation; the first wins a tie."""
    return greatest((deviation, deviation.pct) for deviation in deviations)[0]


def deviations(model, data, set_name, order):
    """The deviation of every written model from the direct solves at the points of SET_NAME."""
    found = []
    for entry in model["models"]:
        structure = data.structures.get(entry["structure"])
        if structure is None:
            raise GateError(f"model.json holds {entry['structure']}, which the stack did not solve")
        points = structure.of_set(set_name)
        if not points:
            raise GateError(f"{structure.name} has no {set_name} point in samples.csv")
        for sample in points:
            point = dict(zip(PARAMETER_COLUMNS, sample.point))
            found.append(Deviation(order, entry["layer"], entry["quantity"], entry["structure"], sample.set,
                                   sample.index, sample.point, evaluate(entry, order, point),
                                   sample.values[entry["quantity"]]))
    return found


@dataclass(frozen=True)
class FitResult:
    worst: dict           # (order, layer, quantity) -> Deviation
    layer_worst: dict     # (order, layer) -> Deviation
    figure: dict          # order -> Deviation, worst over the kept layers
    unlisted: tuple       # kept layers that miss the order-2 limit
    stale: tuple          # layers with a fit record that now pass
    drift: tuple          # (layer, recorded, measured) of fit records that differ from the run
    unmeasured: tuple     # layers with a fit record that the stack did not solve

    @property
    def stale_layers(self):
        return tuple(sorted(set(self.stale) | set(self.unmeasured) | {layer for layer, *_ in self.drift}))


def judge(model, data, orders, limit_pct, fit_records):
    """Worst held-out deviations per order, layer and quantity, and the state of the fit's own records."""
    by_group, by_layer = {}, {}
    for order in orders:
        for deviation in deviations(model, data, "held_out", order):
            by_group.setdefault((order, deviation.layer, deviation.quantity), []).append(deviation)
            by_layer.setdefault((order, deviation.layer), []).append(deviation)
    group_worst = {key: worst(values) for key, values in by_group.items()}
    layer_worst = {key: worst(values) for key, values in by_layer.items()}
    kept = sorted({entry["layer"] for entry in model["models"] if entry["state"] == "kept"})
    if not kept:
        raise GateError("every layer is left out, so there is no fit to gate")
    figure = {order: worst(layer_worst[(order, layer)] for layer in kept) for order in orders}
    unlisted, stale, drift, unmeasured = [], [], [], []
    if 2 in orders:
        unlisted = [layer for layer in kept if layer_worst[(2, layer)].pct > limit_pct]
        for layer, record in sorted(fit_records.items()):
            if (2, layer) not in layer_worst:
                unmeasured.append(layer)
                continue
            measured = layer_worst[(2, layer)].pct
            if measured <= limit_pct:
                stale.append(layer)
            if abs(record["heldout_order2_pct"] - measured) > RECORD_TOLERANCE:
                drift.append((layer, record["heldout_order2_pct"], measured))
    return FitResult(group_worst, layer_worst, figure, tuple(unlisted), tuple(stale), tuple(drift),
                     tuple(unmeasured))


def paper_cases(model, data):
    """The paper's two cases: R of each single at dtm -20 %, and every quantity at -10 % in all three."""
    tangent, table = [], []
    varied = set(data.varied)
    for entry in model["models"]:
        structure = data.structures[entry["structure"]]
        paper = {sample.index: sample for sample in structure.of_set("paper")}
        if sorted(paper) != list(range(len(PAPER_POINTS))):
            raise GateError(f"{structure.name} has paper points {sorted(paper)} in samples.csv, not "
                            f"{list(range(len(PAPER_POINTS)))}; rerun {MAKER}")
        for index, expected in enumerate(PAPER_POINTS):
            if any(abs(value - target) > BOX_TOLERANCE for value, target in zip(paper[index].point, expected)):
                raise GateError(f"{structure.name} paper point {index} is at {paper[index].point}, not {expected}; "
                                f"rerun {MAKER}")
        if entry["quantity"] == "R" and "tm" in varied:
            sample = paper[0]
            dtm = sample.point[1]
            direct = sample.values["R"]
            # R/R0 = 1/(1 + dtm) has slope -1 at nominal, so its tangent is R0 (1 - dtm)
            closed_form = entry["q0"] * (1.0 - dtm)
            row = {"structure": entry["structure"], "layer": entry["layer"], "state": entry["state"],
                   "q0": entry["q0"], "direct": direct, "dtm": dtm,
                   "tangent_pct": abs(closed_form - direct) / direct * 100.0}
            point = dict(zip(PARAMETER_COLUMNS, sample.point))
            if "1" in entry["coefficients"]:
                row["order1_pct"] = abs(evaluate(entry, 1, point) - direct) / direct * 100.0
            tangent.append(row)
        if varied == set(PARAMETER_COLUMNS) and entry["state"] == "kept":
            sample = paper[1]
            direct = sample.values[entry["quantity"]]
            point = dict(zip(PARAMETER_COLUMNS, sample.point))
            row = {"structure": entry["structure"], "layer": entry["layer"], "quantity": entry["quantity"],
                   "order0_pct": abs(entry["q0"] - direct) / direct * 100.0}
            for order in entry["coefficients"]:
                row[f"order{order}_pct"] = abs(evaluate(entry, int(order), point) - direct) / direct * 100.0
            table.append(row)
    return tangent, table


def corner_cases(model, data):
    """R of each single wire at the fit set's corner (high dw, high dtm, dtox 0), signed model error per order."""
    if not {"w", "tm"} <= set(data.varied):
        return []
    box = data.box
    corner = (box["w"][1], box["tm"][1], 0.0)
    bias = data.info.get("width_bias_um", {})
    rows = []
    for entry in model["models"]:
        if entry["quantity"] != "R":
            continue
        structure = data.structures[entry["structure"]]
        found = [sample for sample in structure.of_set("fit")
                 if all(abs(value - target) <= BOX_TOLERANCE for value, target in zip(sample.point, corner))]
        if len(found) != 1 or entry["layer"] not in bias:
            raise GateError(f"{structure.name} has {len(found)} fit points at {corner} and "
                            f"{'a' if entry['layer'] in bias else 'no'} width bias in stack.json; rerun {MAKER}")
        direct = found[0].values["R"]
        point = dict(zip(PARAMETER_COLUMNS, corner))
        row = {"structure": entry["structure"], "layer": entry["layer"], "state": entry["state"],
               "corner": corner, "a": structure.width / (structure.width + float(bias[entry["layer"]]))}
        for order in entry["coefficients"]:
            row[f"order{order}_pct"] = (evaluate(entry, int(order), point) / direct - 1.0) * 100.0
        rows.append(row)
    return rows


def fit_limit(config):
    """The order-2 held-out bound from [fit] of the configuration."""
    section = config.raw.get("fit", {})
    value = section.get("heldout_order2_max_pct") if isinstance(section, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0.0:
        raise SuviraError(f"{config.source}: [fit] heldout_order2_max_pct must be a positive number, not {value!r}")
    return float(value)


def config_sigma(config):
    """sigma of each parameter from [samples], as a fraction."""
    value = config.raw.get("samples", {}).get("sigma")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.0 < value < 1.0:
        raise SuviraError(f"{config.source}: [samples] sigma must be a fraction between 0 and 1, not {value!r}")
    return float(value)


def _holds_json(value):
    try:
        json.dumps(value, allow_nan=False)
    except (TypeError, ValueError):
        return False
    return True


def run_fit(config, stack_folder, out, orders, command_line, commit, *, stack_digest=None, key=None):
    """Fit every structure of STACK_FOLDER into OUT; the folder appears only when every part succeeded.

    With STACK_DIGEST, the stack must carry that key digest. KEY, a table, is written into model.json.
    """
    started = time.perf_counter()
    out = Path(out)
    limit = fit_limit(config)
    sigma = config_sigma(config)
    fit_records = config.records("fit")
    if key is not None and not (isinstance(key, dict) and _holds_json(key)):
        raise SuviraError(f"the fit's key must be a table that JSON can hold, not {key!r}")

    data = read_stack(stack_folder, stack_digest)
    states = layer_states(data, fit_records)
    model = {"command": command_line, "commit": commit}
    if key is not None:
        model["key"] = key
    model |= {
        "stack": {"folder": str(stack_folder), "command": data.info["command"], "commit": data.info["commit"],
                  "held_out_seed": data.info["held_out"].get("seed")},
        "orders": list(orders), "box": {name: list(limits) for name, limits in data.box.items()}, "sigma": sigma,
        "models": model_entries(data, orders, sigma, states),
    }

    with staged(out) as partial:
        (partial / "model.json").write_text(json.dumps(model, indent=1) + "\n")

        # Judge the model as written, so that a wrong coefficient in the file shows
        written = json.loads((partial / "model.json").read_text())
        result = judge(written, data, orders, limit, fit_records)
        tangent, table = paper_cases(written, data)
        corners = corner_cases(written, data)
        elapsed = time.perf_counter() - started
        context = {"model": written, "data": data, "result": result, "orders": orders, "limit": limit,
                   "tangent": tangent, "table": table, "corners": corners, "elapsed_s": elapsed, "states": states,
                   "records": fit_records, "config": config.source,
                   "paper": {"tangent_pct": PAPER_TANGENT_PCT, "table_i_pct": PAPER_TABLE_I_PCT}}
        from suvira.fit.report import figure_lines, report_text, summary_text

        (partial / "report.md").write_text(report_text(context))
        (partial / "summary.md").write_text(summary_text(context))
        (partial / "figures.txt").write_text("".join(line + "\n" for line in figure_lines(result, orders)))
    return context


def print_result(context, stream=None):
    from suvira.fit.report import figure_lines, messages, report_text

    stream = stream or sys.stdout
    stream.write(report_text(context))
    for line in messages(context):
        print(f"fit: {line}", file=stream)
    for line in figure_lines(context["result"], context["orders"]):
        print(line, file=stream)
