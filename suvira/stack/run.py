"""The stack step: kit, test wires, extraction, solves and the Magic gate."""

import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from suvira.errors import GateError, SuviraError
from suvira.folders import staged
from suvira.kit import open_kit
from suvira.kit.lef import read_tech_lef
from suvira.kit.magic_tech import read_magic_tech
from suvira.kit.rc_models import read_width_bias
from suvira.kit.tracks import read_tracks, routing_pitch
from suvira.provenance import git_commit
from suvira.stack import gate, samples
from suvira.stack.dielectric import derive_stack, resistance_per_um, varied_slabs
from suvira.stack.layout import calibration_patterns, structures_for, write_layouts
from suvira.stack.magic import extract_structure
from suvira.stack.openrcx import extract_structures
from suvira.stack.report import write_report
from suvira.stack.solver import (
    SIDEWALL_STEPS,
    Conductor,
    Domain,
    Liner,
    Region,
    ground_and_coupling,
    maxwell_matrix,
    maxwell_sensitivities,
)

# Lateral forms and their fitted parameters
LATERAL_FORMS = {"band": ("eps_x",), "liner": ("eps_x", "liner_eps")}

# Range of every lateral permittivity, and how near an end counts as reaching it
LATERAL_RANGE = (1.0, 40.0)
RANGE_END = 1e-3

# Steps of one least-squares fit, and the change of log(eps) at which it has settled
LATERAL_EVALUATIONS = 40
LATERAL_STEP = 1e-6


@dataclass(frozen=True)
class LateralModel:
    """How the lateral permittivity of every band is fitted."""

    form: str
    sweeps: int
    liner_um: float
    mismatch_max_pct: float


def layer_geometry(kit, layers):
    """Least width, least spacing and routing pitch of each layer, from the LEF and tracks.info."""
    lef = read_tech_lef(kit.path("tech_lef"))
    tracks = read_tracks(kit.path("tracks"))
    geometry = {}
    for layer in layers:
        if layer not in lef:
            raise SuviraError(f"the technology LEF has no routing layer {layer}")
        row = lef[layer]
        geometry[layer] = {
            "min_width": row.width,
            "min_spacing": row.spacing,
            "pitch": routing_pitch(tracks, layer, row.direction),
            "direction": row.direction,
        }
    return geometry


def usable_cores():
    """Cores this process may run on, which taskset or a container can limit."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def domain_from(config):
    solver = config.solver
    return Domain(half_width=float(solver.get("half_width_um", 30.0)),
                  height=float(solver.get("height_um", 12.0)),
                  finest=float(solver.get("finest_um", 0.01)),
                  coarsest=float(solver.get("coarsest_um", 0.5)))


def lateral_model(config, domain):
    """The lateral form, its sweeps, the liner thickness and the bound on the fit's mismatch."""
    solver = config.solver
    form = str(solver.get("lateral_form", ""))
    if form not in LATERAL_FORMS:
        raise SuviraError(f"[solver] lateral_form must be one of {', '.join(LATERAL_FORMS)}, not {form!r}")
    for key in ("lateral_sweeps", "lateral_mismatch_max_pct"):
        if key not in solver:
            raise SuviraError(f"[solver] has no {key}")
    sweeps = solver["lateral_sweeps"]
    if isinstance(sweeps, bool) or not isinstance(sweeps, int) or sweeps < 1:
        raise SuviraError(f"[solver] lateral_sweeps must be a whole number of 1 or more, not {sweeps!r}")
    bound = solver["lateral_mismatch_max_pct"]
    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not bound > 0.0:
        raise SuviraError(f"[solver] lateral_mismatch_max_pct must be a positive number, not {bound!r}")
    return LateralModel(form, sweeps, SIDEWALL_STEPS * domain.finest, float(bound))


def vertical_stack(kit, config):
    """The derived stack with the kit's electrical width differences, before any lateral fit."""
    stack = derive_stack(read_magic_tech(kit.path("magic_tech")), top=float(config.solver.get("height_um", 12.0)))
    stack.width_bias = read_width_bias(kit.path("rc_models"), config.layers)
    return stack


def cross_section(stack, structure, dw=0.0, dtm=0.0, dtox=0.0):
    """Solver conductors, regions and sidewall liners of STRUCTURE at one sample point."""
    slabs, (bottom, top) = varied_slabs(stack, structure.layer, dtm, dtox)
    regions = [Region(slab.bottom, slab.top, slab.eps_x, slab.eps_z) for slab in slabs]
    bias = stack.bias(structure.layer)
    wires = structure.wires(dw, bias)
    conductors = [Conductor(left, right, bottom, top) for left, right in wires]
    liners = []
    if structure.layer in stack.liners:
        eps, thickness = stack.liners[structure.layer]
        for left, right in wires:
            liners += [Liner(left - thickness, left, bottom, top, eps, eps),
                       Liner(right, right + thickness, bottom, top, eps, eps)]
    return conductors, regions, liners


def band_region(stack, layer):
    """Index of LAYER's band among the regions that cross_section gives."""
    for index, slab in enumerate(stack.slabs):
        if slab.band_of == layer:
            return index
    raise SuviraError(f"the stack has no band for {layer}")


def solve(stack, structure, point, domain):
    """Per-unit-length caps of STRUCTURE at one sample point."""
    conductors, regions, liners = cross_section(stack, structure, point.dw, point.dtm, point.dtox)
    return ground_and_coupling(maxwell_matrix(conductors, regions, domain, liners))


def solve_rows(stack, structure, points, domain):
    """Solve one structure at every point; one task of the worker pool."""
    rows = []
    for point in points:
        caps = solve(stack, structure, point, domain)
        rows.append({
            "structure": structure.name, "layer": structure.layer, "kind": structure.kind,
            "width_um": structure.width, "set": point.set, "index": point.index,
            "dw": point.dw, "dtm": point.dtm, "dtox": point.dtox,
            "r_ohm_per_um": resistance_per_um(stack, structure.layer, structure.width, point.dw, point.dtm),
            "cg_af_per_um": caps.cg(structure),
            "cp_af_per_um": caps.cp(structure),
            "c_af_per_um": caps.total(structure),
        })
    return rows


def pattern_coupling(stack, pattern, domain):
    """Coupling of the pattern's victim to its neighbour, the negated Maxwell term."""
    conductors, regions, liners = cross_section(stack, pattern)
    return -maxwell_matrix(conductors, regions, domain, liners)[pattern.victim, pattern.neighbour]


def pattern_response(stack, pattern, domain, form):
    """The pattern's coupling and its derivatives by the parameters of FORM, from one solve."""
    conductors, regions, liners = cross_section(stack, pattern)
    result = maxwell_sensitivities(conductors, regions, domain, liners)
    victim, neighbour = pattern.victim, pattern.neighbour
    gradient = [-result.region_x[band_region(stack, pattern.layer)][victim, neighbour]]
    if form == "liner":
        gradient.append(-sum(term[victim, neighbour] for term in result.liner_x + result.liner_z))
    return -result.matrix[victim, neighbour], gradient


def lateral_stack(stack, layer, form, values, liner_um, rule):
    """STACK with the lateral parameters of FORM set on LAYER's band."""
    liner = (values[1], liner_um) if form == "liner" else None
    return stack.with_lateral(layer, values[0], rule, liner)


def fit_lateral(stack, layer, patterns, targets, domain, form, liner_um, mismatch_max_pct):
    """Least-squares lateral parameters of LAYER's band over its patterns' OpenRCX couplings.

    Every pattern weighs the same, as its relative mismatch.
    """
    names = LATERAL_FORMS.get(form)
    if names is None:
        raise SuviraError(f"unknown lateral form {form!r}; choose from {', '.join(LATERAL_FORMS)}")
    if len(patterns) < len(names):
        raise SuviraError(f"the {layer} lateral form {form} has {len(names)} parameters but only "
                          f"{len(patterns)} pattern spacings to fit them to")
    band = stack.band(layer)
    start = [band.eps_x] + ([stack.liners.get(layer, (band.eps_x,))[0]] if form == "liner" else [])
    low, high = LATERAL_RANGE
    start = np.clip(start, low * 1.01, high * 0.99)

    # Fit the logarithms, on which the couplings are close to linear
    def evaluate(logs):
        values = np.exp(logs)
        trial = lateral_stack(stack, layer, form, values, liner_um, "trial")
        responses = [pattern_response(trial, pattern, domain, form) for pattern in patterns]
        residual = np.array([value / target - 1.0 for (value, _), target in zip(responses, targets)])
        jacobian = np.array([np.asarray(gradient) * values / target for (_, gradient), target in zip(responses, targets)])
        return residual, jacobian

    logs = np.log(start)
    residual, jacobian = evaluate(logs)
    bounds = np.log(low), np.log(high)
    for _ in range(LATERAL_EVALUATIONS):
        step = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]
        if np.max(np.abs(step)) < LATERAL_STEP:
            break

        # Shorten the Gauss-Newton step, kept inside the range, until it lowers the mismatch
        scale = 1.0
        while scale >= LATERAL_STEP:
            trial_logs = np.clip(logs + scale * step, *bounds)
            trial_residual, trial_jacobian = evaluate(trial_logs)
            if trial_residual @ trial_residual < residual @ residual:
                break
            scale *= 0.25
        else:
            break
        logs, residual, jacobian = trial_logs, trial_residual, trial_jacobian
    else:
        raise SuviraError(f"the {layer} lateral fit ({form}) did not settle in {LATERAL_EVALUATIONS} steps")
    found = np.exp(logs)

    # Refuse a parameter at the end of its range, because the form can't reach the kit there
    for name, value in zip(names, found):
        if value < low * (1.0 + RANGE_END) or value > high * (1.0 - RANGE_END):
            raise SuviraError(f"the {layer} lateral fit ({form}) puts {name} at {value:.4g}, the end of its "
                              f"range {low}..{high}; no value inside the range fits the OpenRCX couplings")
    mismatch = [100.0 * value for value in residual]
    check_mismatch(layer, form, patterns, mismatch, mismatch_max_pct)
    return [float(value) for value in found], mismatch


def check_mismatch(layer, form, patterns, mismatch, bound_pct):
    """Fail when a fitted pattern is further from OpenRCX than the stated bound."""
    worst = max(range(len(mismatch)), key=lambda index: abs(mismatch[index]))
    if abs(mismatch[worst]) > bound_pct:
        raise SuviraError(f"the {layer} lateral fit ({form}) leaves {patterns[worst].name} "
                          f"{mismatch[worst]:+.2f} % from OpenRCX, past the bound of {bound_pct:g} %")


def calibrate(stack, patterns, targets, domain, model, pool):
    """Fit every modelled band's lateral parameters, all layers at once per sweep."""
    for sweep in range(model.sweeps):
        print(f"stack: lateral sweep {sweep + 1} of {model.sweeps} ({model.form})", flush=True)
        futures = {layer: pool.submit(fit_lateral, stack, layer, patterns[layer], targets[layer], domain,
                                      model.form, model.liner_um, model.mismatch_max_pct)
                   for layer in patterns}
        for layer, future in futures.items():
            values, _ = future.result()
            rule = (f"{model.form} form, least squares on OpenRCX couplings of "
                    f"{', '.join(pattern.name for pattern in patterns[layer])} (nominal rules), sweep {sweep + 1}")
            stack = lateral_stack(stack, layer, model.form, values, model.liner_um, rule)
    return stack


def gate_items(structures, nominal_rows, magic):
    """Solver against Magic at nominal: Cg of every structure, Cp of pairs, the bus total."""
    items = []
    for structure in structures:
        if structure.name not in nominal_rows or structure.name not in magic:
            missing = "nominal solve" if structure.name not in nominal_rows else "Magic extraction"
            raise GateError(f"{structure.name} has no {missing} to compare")
        solved = nominal_rows[structure.name]
        caps = magic[structure.name]
        if structure.kind == "bus":
            quantities = [("C", solved["c_af_per_um"], caps.total(structure))]
        else:
            quantities = [("Cg", solved["cg_af_per_um"], caps.cg(structure))]
        if structure.kind == "pair":
            quantities.append(("Cp", solved["cp_af_per_um"], caps.cp(structure)))
        items += [gate.Item(structure.layer, structure.name, structure.kind, quantity, model, reference)
                  for quantity, model, reference in quantities]
    return items


def lateral_table(stack, patterns, targets, domain, model):
    """The fitted lateral values and how closely each pattern's coupling is met."""
    table = {}
    for layer, layer_patterns in patterns.items():
        rows = []
        for pattern, target in zip(layer_patterns, targets[layer]):
            achieved = pattern_coupling(stack, pattern, domain)
            rows.append({"pattern": pattern.name, "spacing_um": pattern.spacing, "openrcx": target,
                         "solver": achieved, "mismatch_pct": 100.0 * (achieved / target - 1.0)})

        # Hold the final table to the bound too, because a later sweep moves the other bands
        check_mismatch(layer, model.form, layer_patterns, [row["mismatch_pct"] for row in rows],
                       model.mismatch_max_pct)
        liner = stack.liners.get(layer)
        table[layer] = {"form": model.form, "eps_x": stack.band(layer).eps_x, "eps_z": stack.band(layer).eps_z,
                        "liner_eps": None if liner is None else liner[0],
                        "liner_um": None if liner is None else liner[1], "patterns": rows}
    return table


def floor_table(structures, patterns, openrcx, magic):
    """OpenRCX's coupling against Magic's at each pattern spacing and at the bus pitch, per layer."""
    by_name = {structure.name: structure for structure in structures}
    rows = []
    for layer, layer_patterns in patterns.items():
        for pattern in layer_patterns:
            pair = by_name.get(pattern.name.replace("_pattern_", "_pair_w1_"))
            if pair is None or pair.name not in magic:
                raise GateError(f"{pattern.name} has no Magic pair at its spacing to compare")
            rows.append({"layer": layer, "where": pattern.name.rsplit("_", 1)[1], "spacing_um": pattern.spacing,
                         "openrcx": openrcx[pattern.name].cp(pattern), "magic": magic[pair.name].cp(pair),
                         "magic_structure": pair.name})
        bus = by_name[f"{layer}_bus"]
        rows.append({"layer": layer, "where": "bus", "spacing_um": bus.spacing,
                     "openrcx": openrcx[bus.name].cp(bus), "magic": magic[bus.name].cp(bus),
                     "magic_structure": bus.name})
    for row in rows:
        row["difference_pct"] = 100.0 * (row["openrcx"] / row["magic"] - 1.0)
    return rows


def extract_and_solve(stack, structures, patterns, points, kit, layouts, runs, domain, model, workers):
    """Run Magic, OpenRCX, the lateral fit and every solve in one pool of workers."""
    pool = ProcessPoolExecutor(max_workers=workers)
    try:
        # Queue OpenRCX first, because the lateral fit waits for it
        rcx_jobs = [pool.submit(extract_structures, [s for s in structures if s.layer == layer] + layer_patterns,
                                kit, runs / f"openrcx_{layer}")
                    for layer, layer_patterns in patterns.items()]
        magic_jobs = {s.name: pool.submit(extract_structure, s, layouts, kit, runs / f"magic_{s.name}")
                      for s in structures}

        openrcx = {}
        for job in rcx_jobs:
            openrcx.update(job.result())
        print("stack: OpenRCX done", flush=True)

        # Fit the lateral values to OpenRCX's pattern couplings
        targets = {layer: [openrcx[pattern.name].cp(pattern) for pattern in layer_patterns]
                   for layer, layer_patterns in patterns.items()}
        stack = calibrate(stack, patterns, targets, domain, model, pool)
        lateral = lateral_table(stack, patterns, targets, domain, model)

        magic = {name: job.result() for name, job in magic_jobs.items()}
        print("stack: Magic done", flush=True)

        solve_jobs = [pool.submit(solve_rows, stack, s, points, domain) for s in structures]
        rows = [row for job in solve_jobs for row in job.result()]
        print("stack: solves done", flush=True)
    finally:
        # Drop queued work, so that a failed part stops the run at once
        pool.shutdown(wait=True, cancel_futures=True)
    return stack, lateral, openrcx, magic, rows


def run_stack(config, out, command_line, key=None):
    """Run the whole stack step into OUT; the folder appears only when every part succeeded.

    KEY, when given, is recorded in stack.json for the benches that reuse the folder.
    """
    started = time.monotonic()
    out = Path(out)

    # Read the kit and derive the vertical stack
    kit = open_kit(config.pdk, config.kit_files)
    geometry = layer_geometry(kit, config.layers)
    stack = vertical_stack(kit, config)
    domain = domain_from(config)
    model = lateral_model(config, domain)

    # Build the sample points and the structures
    held_points = samples.held_out_set(config.vary, config.held_out_points, config.held_out_seed,
                                       config.held_out_clearance)
    points = [samples.nominal()] + samples.fit_set(config.vary) + held_points + samples.paper_set()
    structures, patterns = [], {}
    for layer in config.layers:
        row = geometry[layer]
        structures += structures_for(layer, row["min_width"], row["min_spacing"], row["pitch"])
        patterns[layer] = calibration_patterns(layer, row["min_width"], row["min_spacing"])
    limits = gate.Limits(median=config.gate["magic_median_max_pct"],
                         min_spacing=config.gate["magic_min_spacing_max_pct"],
                         bus=config.gate["magic_bus_max_pct"])

    with staged(out) as partial:
        layouts = partial / "layouts"
        write_layouts(structures, layouts)
        workers = config.workers or usable_cores()
        print(f"stack: {len(structures)} structures, {len(points)} points, {workers} workers", flush=True)
        stack, lateral, openrcx, magic, rows = extract_and_solve(
            stack, structures, patterns, points, kit, layouts, partial / "runs", domain,
            model, workers)

        # Gate each layer against Magic
        nominal_rows = {row["structure"]: row for row in rows if row["set"] == "nominal"}
        items = gate_items(structures, nominal_rows, magic)
        records = {layer: record for layer, record in config.records("stack").items() if layer in config.layers}
        verdicts = [gate.layer_verdict(layer, items, left_out=layer in records, min_pair=f"{layer}_pair_w1_s1")
                    for layer in config.layers]
        result = gate.judge(verdicts, limits, records)
        floor = floor_table(structures, patterns, openrcx, magic)

        context = {
            "command": command_line, "config": config.source, "commit": git_commit(Path.cwd()),
            "seed": config.held_out_seed, "held_out_points": config.held_out_points,
            "held_out_clearance": config.held_out_clearance, "elapsed_s": time.monotonic() - started, "workers": workers,
            "kit": kit.manifest(), "stack": stack, "geometry": geometry, "lateral": lateral,
            "structures": structures,
            "by_name": {s.name: s for s in structures + [p for group in patterns.values() for p in group]},
            "floor": floor,
            "points": points, "rows": rows, "magic": magic, "openrcx": openrcx, "items": items,
            "result": result, "limits": limits, "left_out": records, "vary": config.vary,
            "domain": domain, "key": key,
        }
        write_outputs(partial, context)
    return context


def write_outputs(folder, context):
    """Tables, the derived stack and the report."""
    import pandas

    pandas.DataFrame(context["rows"]).to_csv(folder / "samples.csv", index=False, float_format="%.6g")
    for source in ("magic", "openrcx"):
        table = []
        for name, caps in sorted(context[source].items()):
            structure = context["by_name"].get(name)
            if structure is None:
                continue
            table.append({"structure": name, "layer": structure.layer, "kind": structure.kind,
                          "cg_af_per_um": caps.cg(structure), "cp_af_per_um": caps.cp(structure),
                          "c_af_per_um": caps.total(structure)})
        pandas.DataFrame(table).to_csv(folder / f"{source}.csv", index=False, float_format="%.6g")
    pandas.DataFrame([{**asdict(item), "error_pct": item.error_pct} for item in context["items"]]).to_csv(
        folder / "items.csv", index=False, float_format="%.6g")
    limits = context["limits"]
    pandas.DataFrame([{"layer": verdict.layer, "cg_median_pct": verdict.cg_median, "cp_median_pct": verdict.cp_median,
                       "gated_median_pct": verdict.figure, "min_spacing_pct": verdict.min_spacing,
                       "bus_pct": verdict.bus, "state": "left out" if verdict.left_out else "kept",
                       "misses": " ".join(gate.misses(verdict, limits)) or "none"}
                      for verdict in context["result"].verdicts]).to_csv(
        folder / "verdicts.csv", index=False, float_format="%.6g")
    stack = context["stack"]
    (folder / "stack.json").write_text(json.dumps({
        "slabs": [asdict(slab) for slab in stack.slabs],
        "command": context["command"], "commit": context["commit"], "key": context.get("key"),
        "heights": stack.heights, "sheet_res_ohm_per_sq": stack.sheet_res, "width_bias_um": stack.width_bias,
        "liners": {layer: {"eps": eps, "thickness_um": thickness} for layer, (eps, thickness) in stack.liners.items()},
        "geometry": context["geometry"], "lateral": context["lateral"], "floor": context["floor"],
        "vary": {"names": list(context["vary"].names), "low": context["vary"].low, "high": context["vary"].high},
        "held_out": {"seed": context["seed"], "points": context["held_out_points"],
                     "clearance": context["held_out_clearance"]},
        "layers": {verdict.layer: "left out" if verdict.left_out else "kept" for verdict in context["result"].verdicts},
        "left_out": context["left_out"],
        "kit": [{"role": role, "path": path, "sha256": digest} for role, path, digest in context["kit"]],
    }, indent=1) + "\n")
    figures = figure_lines(context["result"])
    (folder / "figures.txt").write_text("".join(line + "\n" for line in figures))
    write_report(folder / "report.md", context)


def figure_lines(result):
    """The bench's figures, as 'name = value' lines for sign-off."""
    return [
        f"magic_median_error_pct = {figure_text(result.magic_median[1])}",
        f"magic_min_spacing_error_pct = {figure_text(result.min_spacing[1])}",
        f"magic_bus_error_pct = {figure_text(result.bus[1])}",
        f"left_out_stale_layers = {len(result.stale_layers)}",
    ]


def figure_text(value):
    """A figure with every digit the gate judged, so the row reads the same value."""
    return repr(float(value))


def print_summary(context, stream=sys.stdout):
    result = context["result"]
    for verdict in result.verdicts:
        state = "left out" if verdict.left_out else "kept"
        print(f"stack: {verdict.layer:5s} Cg median {verdict.cg_median:5.2f} %  Cp median {verdict.cp_median:5.2f} %  "
              f"min pair {verdict.min_spacing:5.2f} %  bus {verdict.bus:5.2f} %  ({state})", file=stream)
    limits = context["limits"]
    for verdict in result.verdicts:
        if verdict.layer in result.unlisted:
            print(f"stack: {verdict.layer} misses {', '.join(gate.misses(verdict, limits))} against Magic "
                  f"and is not named in left_out", file=stream)
    for layer in result.stale:
        print(f"stack: {layer} is named in left_out but now passes; remove it from left_out", file=stream)
    for layer, key, recorded, measured in result.drift:
        print(f"stack: {layer} left_out record {key} is {recorded:.2f} but the run gives {measured:.2f}; "
              f"correct the record", file=stream)
    print(f"stack: worst median {result.magic_median[1]:.2f} % on {result.magic_median[0]}, "
          f"{context['elapsed_s']:.0f} s", file=stream)
    for line in figure_lines(result):
        print(line, file=stream)
