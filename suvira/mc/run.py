"""The Monte Carlo step: process spread from the order-2 polynomial against direct solves."""

import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np

from suvira.config import LEFT_OUT_FIGURES, PARAMETERS
from suvira.errors import GateError, SuviraError
from suvira.fit.run import BOX_TOLERANCE, config_sigma, read_stack
from suvira.folders import read_json, staged
from suvira.mc import ORDER, RECORD_TOLERANCE
from suvira.stack.dielectric import Slab, Stack
from suvira.stack.gate import greatest
from suvira.stack.layout import structures_for
from suvira.stack.run import domain_from, solve_rows, usable_cores
from suvira.stack.samples import Point

# The fit box must hold the mean +- SIGMA_SPAN sigma (Sathanur and Jandhyala, section 3)
SIGMA_SPAN = 5.0

# Rounds of redraws before a draw gives up; each round redraws every sample still outside the box
REDRAW_ROUNDS = 100

# Largest relative difference of the direct nominal solve from the stack's nominal value, which
# samples.csv holds to six significant digits
NOMINAL_TOLERANCE = 1e-5

# Sample points per task of the worker pool
CHUNK = 10

STACK_MAKER = "suvira stack"
FIT_MAKER = "suvira fit"


class MonteCarloInputError(SuviraError):
    """A stack or fit folder, or a setting, that the Monte Carlo step can't use."""


@dataclass(frozen=True)
class SpreadClass:
    """One class of a layer: a quantity of one structure, judged in its own unit."""

    name: str          # R, C, Cp or bus, as in the figure names
    suffix: str        # the structure's name after its layer
    quantity: str      # the quantity in model.json
    column: str        # the direct value in the solver's rows
    unit: str          # the class unit
    scale: float       # class unit per model unit
    record_key: str    # the figure of an mc left_out record
    limit_key: str     # the bound's key under [mc] of the configuration

    def structure(self, layer):
        return f"{layer}_{self.suffix}"


CLASSES = (
    SpreadClass("R", "single_w1", "R", "r_ohm_per_um", "mOhm/um", 1000.0,
                "sigma_error_R_mohm_per_um", "sigma_error_max_R_mohm_per_um"),
    SpreadClass("C", "single_w1", "Cg", "cg_af_per_um", "aF/um", 1.0,
                "sigma_error_C_af_per_um", "sigma_error_max_C_af_per_um"),
    SpreadClass("Cp", "pair_w1_s1", "Cp", "cp_af_per_um", "aF/um", 1.0,
                "sigma_error_Cp_af_per_um", "sigma_error_max_Cp_af_per_um"),
    SpreadClass("bus", "bus", "C", "c_af_per_um", "aF/um", 1.0,
                "sigma_error_bus_af_per_um", "sigma_error_max_bus_af_per_um"),
)
assert tuple(spread.record_key for spread in CLASSES) == LEFT_OUT_FIGURES["mc"]


def figure_name(spread, layer):
    return f"sigma_error_{spread.name}_{layer}"


# Settings

def mc_limits(config, layers):
    """The bound of every class on LAYERS from [mc] of the configuration, {(class, layer): value}.

    A bound is a number for every layer or a table of numbers by layer.
    """
    section = config.raw.get("mc")
    if not isinstance(section, dict):
        raise MonteCarloInputError(f"{config.source} has no [mc] table of sigma_error bounds")
    limits = {}
    for spread in CLASSES:
        value = section.get(spread.limit_key)
        if value is None:
            raise MonteCarloInputError(f"{config.source}: [mc] has no {spread.limit_key}")
        for layer in layers:
            bound = value.get(layer) if isinstance(value, dict) else value
            if bound is None:
                raise MonteCarloInputError(f"{config.source}: [mc] {spread.limit_key} has no bound for {layer}")
            if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not bound > 0.0 \
                    or not math.isfinite(bound):
                raise MonteCarloInputError(f"{config.source}: [mc] {spread.limit_key} of {layer} must be a "
                                           f"positive number of {spread.unit}, not {bound!r}")
            limits[(spread.name, layer)] = float(bound)
    return limits


def check_sigma(sigma, box):
    """Fail unless SIGMA is a positive fraction whose SIGMA_SPAN sigma lies inside the box of every parameter."""
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not math.isfinite(sigma) or sigma <= 0.0:
        raise MonteCarloInputError(f"sigma must be a positive fraction, not {sigma!r}")
    if not box:
        raise MonteCarloInputError("the fit box varies no parameter, so there is nothing to sample")
    for name, (low, high) in box.items():
        reach = SIGMA_SPAN * sigma
        if reach > min(-low, high) + BOX_TOLERANCE:
            raise MonteCarloInputError(
                f"sigma {sigma:.4%} puts {SIGMA_SPAN:g} sigma at {reach:.4%}, outside the fitted box of d{name} "
                f"{low:+.2%}..{high:+.2%}; the fit range must hold the mean +- {SIGMA_SPAN:g} sigma")


# Drawing the samples

@dataclass(frozen=True)
class Draw:
    """The Monte Carlo samples: a row of (dw, dtm, dtox) each, and how many draws fell outside the box."""

    points: np.ndarray
    redrawn: int
    seed: int
    sigma: float
    varied: tuple


def redraw_outside(values, low, high, draw_rows, rounds=REDRAW_ROUNDS):
    """Redraw every row of VALUES with a value outside LOW..HIGH; return the rows and the count redrawn.

    DRAW_ROWS(n) gives n new rows. A row redrawn twice counts twice.
    """
    values = np.array(values, dtype=float)
    redrawn = 0
    for _ in range(rounds):
        outside = np.any((values < low - BOX_TOLERANCE) | (values > high + BOX_TOLERANCE), axis=1)
        count = int(outside.sum())
        if count == 0:
            return values, redrawn
        values[outside] = draw_rows(count)
        redrawn += count
    raise MonteCarloInputError(f"samples were still outside the box after {rounds} rounds of redraws")


def draw(count, seed, sigma, box):
    """COUNT points from independent Gaussians of SIGMA in the parameters of BOX, from SEED alone.

    A parameter that BOX does not vary stays at 0.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise MonteCarloInputError(f"--samples must be a whole number of 2 or more, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MonteCarloInputError(f"--seed must be a whole number of 0 or more, not {seed!r}")
    check_sigma(sigma, box)
    varied = tuple(name for name in PARAMETERS if name in box)
    low = np.array([box[name][0] for name in varied])
    high = np.array([box[name][1] for name in varied])
    generator = np.random.default_rng(seed)
    values = generator.normal(0.0, sigma, size=(count, len(varied)))
    values, redrawn = redraw_outside(values, low, high,
                                     lambda rows: generator.normal(0.0, sigma, size=(rows, len(varied))))
    points = np.zeros((count, len(PARAMETERS)))
    for column, name in enumerate(varied):
        points[:, PARAMETERS.index(name)] = values[:, column]
    return Draw(points, redrawn, seed, float(sigma), varied)


# Statistics

def mean_and_sigma(values):
    """Mean and sample standard deviation (n - 1) of VALUES."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise GateError(f"a mean and sigma need two or more values, not {values.shape}")
    if not np.all(np.isfinite(values)):
        raise GateError("a value to take the mean and sigma of is not finite")
    mean = float(values.sum() / len(values))
    sigma = math.sqrt(float(((values - mean) ** 2).sum()) / (len(values) - 1))
    return mean, sigma


def worst_sample(poly, direct):
    """(index, |poly - direct| / direct percent) of the sample with the greatest error; the first wins a tie."""
    poly, direct = np.asarray(poly, dtype=float), np.asarray(direct, dtype=float)
    if poly.shape != direct.shape or poly.ndim != 1 or len(poly) == 0:
        raise GateError(f"poly and direct values must be two lists of one length, not {poly.shape} and {direct.shape}")
    if not np.all(direct > 0.0) or not np.all(np.isfinite(poly)):
        raise GateError("a direct value is not positive or a polynomial value is not finite")
    errors = np.abs(poly - direct) / direct * 100.0
    return greatest((index, float(value)) for index, value in enumerate(errors))


# The polynomial on every sample at once

def evaluate_many(entry, order, points):
    """The model of ENTRY at every row of POINTS ((dw, dtm, dtox) each), from its written coefficients."""
    points = np.asarray(points, dtype=float)
    prefix = f"d{entry['quantity']}_"
    try:
        terms = entry["coefficients"][str(order)]
    except (KeyError, TypeError):
        raise GateError(f"{entry['structure']} {entry['quantity']} has no order-{order} coefficients") from None
    total = np.zeros(len(points))
    for term, value in terms.items():
        if not term.startswith(prefix):
            raise GateError(f"{entry['structure']} {entry['quantity']} has a term {term} of another quantity")
        product = np.full(len(points), float(value))
        for name in term[len(prefix):].split("_"):
            if name not in PARAMETERS:
                raise GateError(f"{entry['structure']} term {term} names unknown parameter {name}")
            product *= points[:, PARAMETERS.index(name)]
        total += product
    return float(entry["q0"]) * (1.0 + total)


# Inputs

def fit_command(stack_folder, fit_folder):
    return f"{FIT_MAKER} {stack_folder} --out {fit_folder}"


def read_model(fit_folder, stack_folder):
    """model.json of FIT_FOLDER, or an error that names the command that makes it."""
    folder = Path(fit_folder)
    make = fit_command(stack_folder, fit_folder)
    if not folder.is_dir():
        raise MonteCarloInputError(f"no fit folder {folder}; {make} makes it")
    path = folder / "model.json"
    model = read_json(path, MonteCarloInputError, make)
    if not isinstance(model, dict) or not isinstance(model.get("models"), list) \
            or not isinstance(model.get("box"), dict):
        raise MonteCarloInputError(f"{path} has no list of models or no box; rerun {make}")
    for key in ("command", "commit"):
        if not isinstance(model.get(key), str):
            raise MonteCarloInputError(f"{path} has no {key}; rerun {make}")
    orders = model.get("orders")
    if not isinstance(orders, list) or ORDER not in orders:
        raise MonteCarloInputError(f"{path} holds no order-{ORDER} models (orders {orders!r}); "
                                   f"rerun {make} --order 1,2")
    for name, limits in model["box"].items():
        if name not in PARAMETERS or not isinstance(limits, list) or len(limits) != 2 \
                or not all(_is_number(value) for value in limits):
            raise MonteCarloInputError(f"{path}: box {name} must be a parameter with a low and a high number, "
                                       f"not {limits!r}; rerun {make}")
    for number, entry in enumerate(model["models"], start=1):
        check_entry(entry, number, path, make)
    return model


def _is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_entry(entry, number, path, make):
    """Fail on a model entry without its names, a positive q0 and numeric order-2 coefficients."""
    if not isinstance(entry, dict) or not all(key in entry for key in
                                              ("structure", "layer", "quantity", "q0", "coefficients", "state")):
        raise MonteCarloInputError(f"{path}: model {number} lacks a structure, layer, quantity, q0, "
                                   f"coefficients or state; rerun {make}")
    where = f"{path}: {entry['structure']} {entry['quantity']}"
    if not _is_number(entry["q0"]) or not entry["q0"] > 0.0:
        raise MonteCarloInputError(f"{where} has q0 {entry['q0']!r}, not a positive number; rerun {make}")
    terms = entry["coefficients"].get(str(ORDER)) if isinstance(entry["coefficients"], dict) else None
    if not isinstance(terms, dict) or not terms:
        raise MonteCarloInputError(f"{where} has no order-{ORDER} coefficients; rerun {make}")
    for term, value in terms.items():
        if not _is_number(value):
            raise MonteCarloInputError(f"{where} has {term} {value!r}, not a number; rerun {make}")


def key_digest(record):
    key = record.get("key") if isinstance(record, dict) else None
    return key if isinstance(key, dict) else {}


def check_same_stack(model, data, fit_folder, stack_folder):
    """Fail unless the fit was made from this very stack, by its recorded key."""
    stack_digest = key_digest(data.info).get("digest")
    fit_stack = key_digest(model).get("stack")
    if not isinstance(stack_digest, str) or not isinstance(fit_stack, str):
        raise MonteCarloInputError(f"{stack_folder}/stack.json or {fit_folder}/model.json records no key, so the fit "
                                   f"can't be matched to the stack; rerun {STACK_MAKER} and "
                                   f"{fit_command(stack_folder, fit_folder)}")
    if fit_stack != stack_digest:
        raise MonteCarloInputError(f"{fit_folder} was fitted on the stack of key {fit_stack[:12]}, but {stack_folder} "
                                   f"has key {stack_digest[:12]}; rerun {fit_command(stack_folder, fit_folder)}")
    box = {name: (float(low), float(high)) for name, (low, high) in model["box"].items()}
    if box != data.box:
        raise MonteCarloInputError(f"{fit_folder}/model.json has the box {box}, but {stack_folder} was solved on "
                                   f"{data.box}; rerun {fit_command(stack_folder, fit_folder)}")
    return box


def solver_stack(info, path):
    """The solver's stack as the stack step fitted it, from stack.json."""
    try:
        slabs = [Slab(str(slab["name"]), float(slab["bottom"]), float(slab["top"]), float(slab["eps_x"]),
                      float(slab["eps_z"]), str(slab["rule"]), slab["band_of"]) for slab in info["slabs"]]
        heights = {layer: (float(bottom), float(thickness)) for layer, (bottom, thickness) in info["heights"].items()}
        sheet = {layer: float(value) for layer, value in info["sheet_res_ohm_per_sq"].items()}
        bias = {layer: float(value) for layer, value in info["width_bias_um"].items()}
        liners = {layer: (float(entry["eps"]), float(entry["thickness_um"])) for layer, entry in info["liners"].items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise MonteCarloInputError(f"{path} holds no solver stack that can be read ({error!r}); "
                                   f"rerun {STACK_MAKER}") from None
    if not slabs:
        raise MonteCarloInputError(f"{path} holds no slabs; rerun {STACK_MAKER}")
    return Stack(slabs, heights, sheet, bias, liners)


def layer_structures(info, layer, path):
    """The test structures of LAYER, rebuilt from the geometry in stack.json, by name."""
    try:
        row = info["geometry"][layer]
        found = structures_for(layer, float(row["min_width"]), float(row["min_spacing"]), float(row["pitch"]))
    except (KeyError, TypeError, ValueError) as error:
        raise MonteCarloInputError(f"{path} has no geometry of {layer} ({error!r}); rerun {STACK_MAKER}") from None
    return {structure.name: structure for structure in found}


def skip_reason(layer, gates, data, config):
    """Why LAYER is left out, from the records of the gates that left it out."""
    reasons = []
    for gate in gates:
        if gate == "stack":
            record = data.info["left_out"].get(layer, {})
            reasons.append(f"stack gate: {record.get('reason', 'the stack did not keep it')}")
        else:
            record = config.records(gate).get(layer, {})
            reasons.append(f"{gate} gate: {record.get('reason', 'no reason recorded')}")
    return "; ".join(reasons)


@dataclass
class Plan:
    """What the step measures: the classes of each measured layer, and the layers it skips."""

    entries: dict = field(default_factory=dict)     # (class, layer) -> model entry
    structures: dict = field(default_factory=dict)  # name -> Structure
    layers: list = field(default_factory=list)      # measured layers, in stack order
    skipped: dict = field(default_factory=dict)     # layer -> reason


def plan(model, data, config, stack_folder, fit_folder):
    """Pick each class's model and structure on every layer that the stack and fit kept."""
    path = Path(stack_folder) / "stack.json"
    make = fit_command(stack_folder, fit_folder)
    for entry in model["models"]:
        if entry["structure"] not in data.structures:
            raise MonteCarloInputError(f"{fit_folder}/model.json holds a model of {entry['structure']}, which "
                                       f"{stack_folder} lacks; rerun {make}")
    by_layer = {}
    for entry in model["models"]:
        by_layer.setdefault(entry["layer"], []).append(entry)
    result = Plan()
    for layer in data.info["layers"]:
        entries = by_layer.get(layer, [])
        gates = sorted({gate for entry in entries for gate in entry.get("left_out_by", [])})
        if not entries:
            result.skipped[layer] = f"{fit_folder}/model.json holds no model of it"
            continue
        if any(entry["state"] != "kept" for entry in entries):
            result.skipped[layer] = skip_reason(layer, gates or ["stack"], data, config)
            continue
        structures = layer_structures(data.info, layer, path)
        for spread in CLASSES:
            name = spread.structure(layer)
            found = [entry for entry in entries if entry["structure"] == name and entry["quantity"] == spread.quantity]
            if len(found) != 1:
                raise MonteCarloInputError(f"{fit_folder}/model.json holds {len(found)} models of {name} "
                                           f"{spread.quantity}, not one; rerun {make}")
            if name not in structures:
                raise MonteCarloInputError(f"{path} geometry makes no structure {name}; rerun {STACK_MAKER}")
            if abs(structures[name].width - data.structures[name].width) > 1e-9:
                raise MonteCarloInputError(f"{name} is {structures[name].width} um wide by the geometry of {path} "
                                           f"but {data.structures[name].width} um in samples.csv; rerun {STACK_MAKER}")
            result.entries[(spread.name, layer)] = found[0]
            result.structures[name] = structures[name]
        result.layers.append(layer)
    if not result.layers:
        raise MonteCarloInputError(f"every layer of {stack_folder} is left out, so there is nothing to sample")
    return result


# Direct solves

def direct_rows(stack, structures, draw_points, domain, workers):
    """Solve each structure at the nominal point and at every sample, in a pool of WORKERS processes.

    Returns {structure: rows}, the nominal row first and then one row per sample in order.
    """
    points = [Point("mc", index, *map(float, row)) for index, row in enumerate(draw_points)]
    chunks = [points[start:start + CHUNK] for start in range(0, len(points), CHUNK)]
    pool = ProcessPoolExecutor(max_workers=workers)
    try:
        jobs = {name: [pool.submit(solve_rows, stack, structure, [Point("nominal", 0, 0.0, 0.0, 0.0)], domain)]
                + [pool.submit(solve_rows, stack, structure, chunk, domain) for chunk in chunks]
                for name, structure in structures.items()}
        rows = {name: [row for job in structure_jobs for row in job.result()] for name, structure_jobs in jobs.items()}
    finally:
        # Drop queued work, so that a failed solve stops the run at once
        pool.shutdown(wait=True, cancel_futures=True)
    return rows


def check_nominal(entries, rows, spread_of):
    """Fail unless the direct nominal solve of each class equals the stack's nominal value, q0 of the model."""
    for (name, layer), entry in entries.items():
        spread = spread_of[name]
        solved = rows[entry["structure"]][0][spread.column]
        q0 = float(entry["q0"])
        if not abs(solved / q0 - 1.0) <= NOMINAL_TOLERANCE:
            raise GateError(f"the direct nominal solve of {entry['structure']} gives {spread.quantity} {solved:.6g}, "
                            f"but the stack's nominal value is {q0:.6g}; the stack was solved with another solver, "
                            f"grid or configuration than this run's")


# Results

@dataclass(frozen=True)
class ClassResult:
    """One class of one layer: the polynomial and the direct values at every sample, in the class unit."""

    name: str
    layer: str
    structure: str
    unit: str
    limit: float
    poly: np.ndarray
    direct: np.ndarray

    @property
    def figure(self):
        return figure_name(next(spread for spread in CLASSES if spread.name == self.name), self.layer)

    @cached_property
    def poly_stats(self):
        return mean_and_sigma(self.poly)

    @cached_property
    def direct_stats(self):
        return mean_and_sigma(self.direct)

    @property
    def sigma_error(self):
        return abs(self.poly_stats[1] - self.direct_stats[1])

    @property
    def mean_error(self):
        return abs(self.poly_stats[0] - self.direct_stats[0])

    @property
    def sigma_ratio(self):
        """sigma poly over sigma direct, or None when the direct values do not spread."""
        direct = self.direct_stats[1]
        return self.poly_stats[1] / direct if direct > 0.0 else None

    @property
    def worst(self):
        return worst_sample(self.poly, self.direct)

    @property
    def relative_error_pct(self):
        return (self.poly - self.direct) / self.direct * 100.0

    @property
    def misses(self):
        return self.sigma_error > self.limit


@dataclass(frozen=True)
class McResult:
    classes: tuple        # ClassResult of every measured layer
    records: dict         # layer -> mc left_out record
    unlisted: tuple       # layers not left out by mc with a class that misses
    stale: tuple          # layers with an mc record whose classes all pass now
    drift: tuple          # (layer, key, recorded, measured) of mc records that differ from the run
    unmeasured: tuple     # layers with an mc record that the run did not measure

    @property
    def stale_layers(self):
        return tuple(sorted(set(self.stale) | set(self.unmeasured) | {layer for layer, *_ in self.drift}))

    def judged(self):
        """The classes whose figures the rows judge: every measured layer without an mc record."""
        return [result for result in self.classes if result.layer not in self.records]


def judge(classes, records):
    """The misses of the judged layers, and the state of the mc left_out records."""
    by_layer = {}
    for result in classes:
        by_layer.setdefault(result.layer, []).append(result)
    unlisted = tuple(layer for layer, results in by_layer.items()
                     if layer not in records and any(result.misses for result in results))
    stale, drift, unmeasured = [], [], []
    for layer, record in sorted(records.items()):
        if layer not in by_layer:
            unmeasured.append(layer)
            continue
        results = by_layer[layer]
        if not any(result.misses for result in results):
            stale.append(layer)
        for result in results:
            key = next(spread.record_key for spread in CLASSES if spread.name == result.name)
            if key not in record:
                raise GateError(f"the mc left_out record of {layer} has no {key}")
            if abs(record[key] - result.sigma_error) > RECORD_TOLERANCE:
                drift.append((layer, key, record[key], result.sigma_error))
    return McResult(tuple(classes), dict(records), unlisted, tuple(stale), tuple(drift), tuple(unmeasured))


# The step

@dataclass(frozen=True)
class Inputs:
    """The checked inputs of a run: the stack, the model, the draw and the solver's set-up."""

    data: object          # the stack folder as the fit reads it
    model: dict
    draw: Draw
    plan: Plan
    stack: Stack
    domain: object


def read_inputs(config, stack_folder, fit_folder, count, seed):
    """Read and check the stack and fit folders, draw the samples and pick the classes."""
    sigma = config_sigma_or_error(config)
    data = read_stack(stack_folder)
    model = read_model(fit_folder, stack_folder)
    box = check_same_stack(model, data, fit_folder, stack_folder)
    samples = draw(count, seed, sigma, box)
    chosen = plan(model, data, config, stack_folder, fit_folder)
    stack = solver_stack(data.info, Path(stack_folder) / "stack.json")
    return Inputs(data, model, samples, chosen, stack, domain_from(config))


def run_mc(config, stack_folder, fit_folder, out, count, seed, command_line, commit, workers=None, log=sys.stdout):
    """Sample, evaluate and solve into OUT; the folder appears only when every part succeeded."""
    from suvira.mc.report import write_outputs

    started = time.monotonic()
    out = Path(out)

    # Read and check every input before anything is written
    inputs = read_inputs(config, stack_folder, fit_folder, count, seed)
    data, model, samples, chosen, stack, domain = (inputs.data, inputs.model, inputs.draw, inputs.plan,
                                                   inputs.stack, inputs.domain)
    limits = mc_limits(config, chosen.layers)
    records = config.records("mc")
    workers = workers or config.workers or usable_cores()
    print(f"mc: {count} samples from seed {seed}, sigma {samples.sigma:.2%}, {samples.redrawn} redrawn; "
          f"{len(chosen.structures)} structures on {', '.join(chosen.layers)}, {workers} workers", file=log, flush=True)

    # Evaluate the polynomial on every sample at once
    spread_of = {spread.name: spread for spread in CLASSES}
    poly = {key: evaluate_many(entry, ORDER, samples.points) for key, entry in chosen.entries.items()}

    # Solve the same samples directly
    solve_started = time.monotonic()
    rows = direct_rows(stack, chosen.structures, samples.points, domain, workers)
    solve_s = time.monotonic() - solve_started
    print(f"mc: {sum(len(value) for value in rows.values())} direct solves in {solve_s:.0f} s", file=log, flush=True)
    check_nominal(chosen.entries, rows, spread_of)
    classes = []
    for (name, layer), entry in chosen.entries.items():
        spread = spread_of[name]
        solved = rows[entry["structure"]][1:]
        if [row["index"] for row in solved] != list(range(count)):
            raise GateError(f"the direct solves of {entry['structure']} came back out of order")
        direct = np.array([row[spread.column] for row in solved]) * spread.scale
        classes.append(ClassResult(name, layer, entry["structure"], spread.unit, limits[(name, layer)],
                                   poly[(name, layer)] * spread.scale, direct))
    result = judge(classes, records)

    context = {"command": command_line, "commit": commit, "config": config.source, "seed": seed, "count": count,
               "draw": samples, "result": result, "plan": chosen, "model": model, "stack_info": data.info,
               "stack_folder": str(stack_folder), "fit_folder": str(fit_folder), "workers": workers,
               "solve_s": solve_s, "direct_solves": sum(len(value) for value in rows.values()),
               "elapsed_s": time.monotonic() - started}

    with staged(out) as partial:
        write_outputs(partial, context)
    return context


def config_sigma_or_error(config):
    """sigma from [samples], with a Monte Carlo error for a missing or wrong value."""
    try:
        return config_sigma(config)
    except SuviraError as error:
        raise MonteCarloInputError(str(error)) from None


def _ratio(item):
    return "none, because the direct values do not spread" if item.sigma_ratio is None else f"{item.sigma_ratio:.4f}"


def print_result(context, stream=None):
    from suvira.mc.report import figure_lines, messages

    stream = stream or sys.stdout
    result = context["result"]
    for item in result.classes:
        poly_mean, poly_sigma = item.poly_stats
        direct_mean, direct_sigma = item.direct_stats
        print(f"mc: {item.layer:5s} {item.name:3s} sigma poly {poly_sigma:.5g} direct {direct_sigma:.5g} {item.unit}, "
              f"sigma_error {item.sigma_error:.4g} (max {item.limit:g}), ratio {_ratio(item)}", file=stream)
    for layer, reason in context["plan"].skipped.items():
        print(f"mc: {layer} skipped: {reason}", file=stream)
    for line in messages(result):
        print(f"mc: {line}", file=stream)
    for line in figure_lines(result):
        print(line, file=stream)
