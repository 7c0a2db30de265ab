"""The stack step: kit, test wires, extraction, solves and the Magic gate."""

import json
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict
from pathlib import Path

from scipy.optimize import brentq

from suvira import gate, samples
from suvira.dielectric import derive_stack, resistance_per_um, varied_slabs
from suvira.errors import GateError, SuviraError
from suvira.kit import open_kit
from suvira.kit.lef import read_tech_lef
from suvira.kit.magic_tech import read_magic_tech
from suvira.kit.rc_models import read_width_bias
from suvira.kit.tracks import read_tracks, routing_pitch
from suvira.layout import calibration_pattern, structures_for, write_layouts
from suvira.magic import extract_structure
from suvira.openrcx import extract_structures
from suvira.report import write_report
from suvira.solver import Conductor, Domain, Region, ground_and_coupling, maxwell_matrix

# Bracket of the lateral permittivity search
LATERAL_RANGE = (1.0, 40.0)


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


def vertical_stack(kit, config):
    """The derived stack with the kit's electrical width differences, before any lateral fit."""
    stack = derive_stack(read_magic_tech(kit.path("magic_tech")), top=float(config.solver.get("height_um", 12.0)))
    stack.width_bias = read_width_bias(kit.path("rc_models"), config.layers)
    return stack


def cross_section(stack, structure, dw=0.0, dtm=0.0, dtox=0.0):
    """Solver conductors and regions of STRUCTURE at one sample point."""
    slabs, (bottom, top) = varied_slabs(stack, structure.layer, dtm, dtox)
    regions = [Region(slab.bottom, slab.top, slab.eps_x, slab.eps_z) for slab in slabs]
    bias = stack.bias(structure.layer)
    conductors = [Conductor(left, right, bottom, top) for left, right in structure.wires(dw, bias)]
    return conductors, regions


def solve(stack, structure, point, domain):
    """Per-unit-length caps of STRUCTURE at one sample point."""
    conductors, regions = cross_section(stack, structure, point.dw, point.dtm, point.dtox)
    return ground_and_coupling(maxwell_matrix(conductors, regions, domain))


def solve_rows(stack, structure, points, domain):
    """Solve one structure at every point; one task of the worker pool."""
    rows = []
    for point in points:
        caps = solve(stack, structure, point, domain)
        rows.append({
            "structure": structure.name, "layer": structure.layer, "kind": structure.kind,
            "set": point.set, "index": point.index,
            "dw": point.dw, "dtm": point.dtm, "dtox": point.dtox,
            "r_ohm_per_um": resistance_per_um(stack, structure.layer, structure.width, point.dw, point.dtm),
            "cg_af_per_um": caps.cg(structure),
            "cp_af_per_um": caps.cp(structure),
            "c_af_per_um": caps.total(structure),
        })
    return rows


def pattern_coupling(stack, pattern, domain):
    """Coupling of the pattern's victim to its neighbour, the negated Maxwell term."""
    conductors, regions = cross_section(stack, pattern)
    return -maxwell_matrix(conductors, regions, domain)[pattern.victim, pattern.neighbour]


def fit_lateral(stack, pattern, target, domain):
    """Lateral permittivity of the pattern's band that gives the target coupling."""

    def mismatch(eps_x):
        trial = stack.with_lateral(pattern.layer, eps_x, "trial")
        return pattern_coupling(trial, pattern, domain) - target

    low, high = LATERAL_RANGE
    below, above = mismatch(low), mismatch(high)
    if below * above > 0:
        raise SuviraError(
            f"no lateral permittivity of the {pattern.layer} band in {low}..{high} gives the OpenRCX "
            f"coupling {target:.2f} aF/um (solver gives {below + target:.2f} to {above + target:.2f})")
    return brentq(mismatch, low, high, xtol=1e-4, rtol=1e-6)


def calibrate(stack, patterns, targets, domain, sweeps, pool):
    """Fit every modelled band's lateral permittivity, all layers at once per sweep."""
    for sweep in range(sweeps):
        print(f"stack: lateral sweep {sweep + 1} of {sweeps}", flush=True)
        futures = {layer: pool.submit(fit_lateral, stack, patterns[layer], targets[layer], domain)
                   for layer in patterns}
        for layer, future in futures.items():
            rule = (f"OpenRCX coupling of {patterns[layer].name} "
                    f"({targets[layer]:.2f} aF/um, nominal rules), sweep {sweep + 1}")
            stack = stack.with_lateral(layer, future.result(), rule)
    return stack


def git_commit(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"
    return head + (" with uncommitted changes" if dirty else "")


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


def lateral_table(stack, patterns, targets, domain):
    """The fitted lateral values and how closely each pattern's coupling is met."""
    table = {}
    for layer, pattern in patterns.items():
        achieved = pattern_coupling(stack, pattern, domain)
        table[layer] = {"pattern": pattern.name, "openrcx": targets[layer], "solver": achieved,
                        "eps_x": stack.band(layer).eps_x, "eps_z": stack.band(layer).eps_z,
                        "mismatch_pct": gate.error_pct(achieved, targets[layer])}
    return table


def extract_and_solve(stack, structures, patterns, points, kit, layouts, runs, domain, sweeps, workers):
    """Run Magic, OpenRCX, the lateral fit and every solve in one pool of workers."""
    pool = ProcessPoolExecutor(max_workers=workers)
    try:
        # Queue OpenRCX first, because the lateral fit waits for it
        rcx_jobs = [pool.submit(extract_structures, [s for s in structures if s.layer == layer] + [pattern],
                                kit, runs / f"openrcx_{layer}")
                    for layer, pattern in patterns.items()]
        magic_jobs = {s.name: pool.submit(extract_structure, s, layouts, kit, runs / f"magic_{s.name}")
                      for s in structures}

        openrcx = {}
        for job in rcx_jobs:
            openrcx.update(job.result())
        print("stack: OpenRCX done", flush=True)

        # Fit the lateral values to OpenRCX's pattern couplings
        targets = {layer: openrcx[pattern.name].cp(pattern) for layer, pattern in patterns.items()}
        stack = calibrate(stack, patterns, targets, domain, sweeps, pool)
        lateral = lateral_table(stack, patterns, targets, domain)

        magic = {name: job.result() for name, job in magic_jobs.items()}
        print("stack: Magic done", flush=True)

        solve_jobs = [pool.submit(solve_rows, stack, s, points, domain) for s in structures]
        rows = [row for job in solve_jobs for row in job.result()]
        print("stack: solves done", flush=True)
    finally:
        # Drop queued work, so that a failed part stops the run at once
        pool.shutdown(wait=True, cancel_futures=True)
    return stack, lateral, openrcx, magic, rows


def run_stack(config, out, command_line):
    """Run the whole stack step into OUT; the folder appears only when every part succeeded."""
    started = time.monotonic()
    out = Path(out)

    # Read the kit and derive the vertical stack
    kit = open_kit(config.pdk, config.kit_files)
    geometry = layer_geometry(kit, config.layers)
    stack = vertical_stack(kit, config)
    domain = domain_from(config)

    # Build the sample points and the structures
    held_points = samples.held_out_set(config.vary, config.held_out_points, config.held_out_seed,
                                       config.held_out_clearance)
    points = [samples.nominal()] + samples.fit_set(config.vary) + held_points
    structures, patterns = [], {}
    for layer in config.layers:
        row = geometry[layer]
        structures += structures_for(layer, row["min_width"], row["min_spacing"], row["pitch"])
        patterns[layer] = calibration_pattern(layer, row["min_width"], row["min_spacing"])
    limits = gate.Limits(median=config.gate["magic_median_max_pct"],
                         min_spacing=config.gate["magic_min_spacing_max_pct"],
                         bus=config.gate["magic_bus_max_pct"])

    partial = out.with_name(out.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    try:
        layouts = partial / "layouts"
        write_layouts(structures, layouts)
        workers = config.workers or usable_cores()
        print(f"stack: {len(structures)} structures, {len(points)} points, {workers} workers", flush=True)
        stack, lateral, openrcx, magic, rows = extract_and_solve(
            stack, structures, patterns, points, kit, layouts, partial / "runs", domain,
            int(config.solver.get("lateral_sweeps", 3)), workers)

        # Gate each layer against Magic
        nominal_rows = {row["structure"]: row for row in rows if row["set"] == "nominal"}
        items = gate_items(structures, nominal_rows, magic)
        records = {layer: record for layer, record in config.records("stack").items() if layer in config.layers}
        verdicts = [gate.layer_verdict(layer, items, left_out=layer in records, min_pair=f"{layer}_pair_w1_s1")
                    for layer in config.layers]
        result = gate.judge(verdicts, limits, records)

        context = {
            "command": command_line, "config": config.source, "commit": git_commit(Path.cwd()),
            "seed": config.held_out_seed, "elapsed_s": time.monotonic() - started, "workers": workers,
            "kit": kit.manifest(), "stack": stack, "geometry": geometry, "lateral": lateral,
            "structures": structures, "by_name": {s.name: s for s in structures + list(patterns.values())},
            "points": points, "rows": rows, "magic": magic, "openrcx": openrcx, "items": items,
            "result": result, "limits": limits, "left_out": records, "vary": config.vary,
            "domain": domain,
        }
        write_outputs(partial, context)
    except BaseException:
        shutil.rmtree(partial, ignore_errors=True)
        raise

    shutil.rmtree(out, ignore_errors=True)
    partial.rename(out)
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
    stack = context["stack"]
    (folder / "stack.json").write_text(json.dumps({
        "slabs": [asdict(slab) for slab in stack.slabs],
        "heights": stack.heights, "sheet_res_ohm_per_sq": stack.sheet_res, "width_bias_um": stack.width_bias,
        "geometry": context["geometry"], "lateral": context["lateral"],
        "kit": [{"role": role, "path": path, "sha256": digest} for role, path, digest in context["kit"]],
    }, indent=1) + "\n")
    figures = figure_lines(context["result"])
    (folder / "figures.txt").write_text("".join(line + "\n" for line in figures))
    write_report(folder / "report.md", context)


def figure_lines(result):
    """The bench's figures, as 'name = value' lines for sign-off."""
    return [
        f"magic_median_error_pct = {result.magic_median[1]:.3f}",
        f"magic_min_spacing_error_pct = {result.min_spacing[1]:.3f}",
        f"magic_bus_error_pct = {result.bus[1]:.3f}",
        f"left_out_stale_layers = {len(result.stale_layers)}",
    ]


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
