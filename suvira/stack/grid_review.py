"""Grid review against the bisected grid."""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from suvira.config import load_config
from suvira.errors import SuviraError
from suvira.kit import open_kit
from suvira.provenance import git_commit
from suvira.stack.gate import greatest
from suvira.stack.layout import calibration_patterns, structures_for
from suvira.stack.run import cross_section, domain_from, layer_geometry, usable_cores, vertical_stack
from suvira.stack.solver import SIDEWALL_STEPS, ground_and_coupling, grid_size, maxwell_matrix
from suvira.stack.speed import variant_domain

# Largest deviation of Cg or Cp from the bisected grid, percent
LIMIT_PCT = 0.1

def read_lateral(folder):
    """Band eps_x and liner eps of each layer from the lateral fit in a stack folder's stack.json."""
    path = Path(folder) / "stack.json"
    try:
        lateral = json.loads(path.read_text())["lateral"]
        fit = {layer: (float(entry["eps_x"]), float(entry["liner_eps"])) for layer, entry in lateral.items()
               if entry["form"] == "liner"}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SuviraError(f"{path} holds no liner-form lateral fit ({error!r}); run suvira stack first") from None
    return fit


def fitted_stack(kit, config, domain, lateral):
    """The vertical stack with LATERAL, {layer: (eps_x, liner eps)}, on every configured layer."""
    stack = vertical_stack(kit, config)
    for layer in config.layers:
        if layer not in lateral:
            raise SuviraError(f"the grid review has no lateral fit for {layer}")
        eps_x, liner_eps = lateral[layer]
        stack = stack.with_lateral(layer, eps_x, "grid review", (liner_eps, SIDEWALL_STEPS * domain.finest))
    return stack


def review_structures(kit, config):
    """The stack structures and the calibration patterns of every configured layer."""
    geometry = layer_geometry(kit, config.layers)
    structures, patterns = [], []
    for layer in config.layers:
        row = geometry[layer]
        structures += structures_for(layer, row["min_width"], row["min_spacing"], row["pitch"])
        patterns += calibration_patterns(layer, row["min_width"], row["min_spacing"])
    return structures, patterns


def victim_caps(stack, structure, domain):
    """Cg and Cp (None without a neighbour) of the structure's victim, aF/um."""
    conductors, regions, liners = cross_section(stack, structure)
    caps = ground_and_coupling(maxwell_matrix(conductors, regions, domain, liners))
    return caps.cg(structure), caps.cp(structure)


def deviation_pct(value, reference):
    """Deviation of VALUE from REFERENCE, percent; None when the structure has no such value."""
    if value is None and reference is None:
        return None
    if value is None or reference is None or not reference > 0.0:
        raise SuviraError(f"cannot compare {value!r} against the bisected grid's {reference!r}")
    return 100.0 * (value / reference - 1.0)


def review_row(stack, structure, domain):
    """Grid sizes and deviations of one structure; one task of the worker pool."""
    conductors, regions, liners = cross_section(stack, structure)
    old = variant_domain(domain, "interfaces", domain.factor)
    fine = replace(domain, refine=1)
    sizes = [grid_size(conductors, regions, variant, liners) for variant in (old, domain, fine)]
    new_cg, new_cp = victim_caps(stack, structure, domain)
    fine_cg, fine_cp = victim_caps(stack, structure, fine)
    row = {"structure": structure.name, "sizes": sizes, "cg": new_cg, "cp": new_cp,
           "cg_pct": deviation_pct(new_cg, fine_cg), "cp_pct": deviation_pct(new_cp, fine_cp)}
    print(f"grid: {structure.name:18s} {sizes[1][0]} x {sizes[1][1]}  Cg {row['cg_pct']:+.4f} %"
          + ("" if row["cp_pct"] is None else f"  Cp {row['cp_pct']:+.4f} %"), flush=True)
    return row


def worst_row(rows):
    """Return (structure and quantity, deviation %) of the largest deviation."""
    pairs = []
    for row in rows:
        pairs.append((f"{row['structure']} Cg", abs(row["cg_pct"])))
        if row["cp_pct"] is not None:
            pairs.append((f"{row['structure']} Cp", abs(row["cp_pct"])))
    return greatest(pairs)


def write_page(rows, path, commit, coarsest, stack, stack_commit):
    def size(pair):
        return f"{pair[0]} x {pair[1]}"

    table = ["| structure | old grid | new grid | bisected grid | Cg aF/um | Cg deviation % | Cp aF/um | Cp deviation % |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        cp = "" if row["cp"] is None else f"{row['cp']:.3f}"
        cp_pct = "" if row["cp_pct"] is None else f"{row['cp_pct']:+.4f}"
        table.append(f"| {row['structure']} | {size(row['sizes'][0])} | {size(row['sizes'][1])} | "
                     f"{size(row['sizes'][2])} | {row['cg']:.3f} | {row['cg_pct']:+.4f} | {cp} | {cp_pct} |")
    name, value = worst_row(rows)
    misses = [row["structure"] for row in rows
              if abs(row["cg_pct"]) > LIMIT_PCT or (row["cp_pct"] is not None and abs(row["cp_pct"]) > LIMIT_PCT)]
    verdict = (f"Every structure is within {LIMIT_PCT} %." if not misses
               else f"{len(misses)} structures miss {LIMIT_PCT} %: {', '.join(misses)}.")
    text = f"""# Solver grid

The solver places a grid line on every conductor edge, sidewall line, liner edge and dielectric
interface, so each cell has one permittivity. The new grid (grading "conductors") starts at a
step of 1.25 nm on every conductor edge and sidewall line and grows by 1.12 from there. A line
away from the conductors, such as a dielectric interface or the substrate, starts at the step
that this grading has reached at its distance from the nearest conductor edge, so it adds few
lines. The side walls take the step of that grading too, and no step is larger than the
configured coarsest step ({coarsest:g} um). The old grid (grading "interfaces") started at the
finest step (10 nm) on every line and grew by 1.25 up to 0.5 um.

You can check the grid with `scripts/report_grid`, which runs `python -m suvira.stack.grid_review`.
It solves every stack structure and calibration pattern of the default configuration at nominal on the new grid and on
the same grid with every cell bisected (`Domain(refine=1)`), and compares the victim's Cg and
Cp. The stack is the vertical stack with the liner-form lateral fit of `{stack}/stack.json`
(made at commit {stack_commit}), so the sidewall liners are in place. This page was written by
that command on this machine at commit {commit}. A structure must come within {LIMIT_PCT} % of the bisected grid in both Cg and Cp.

{verdict} The worst is {name} at {value:.4f} %.

{chr(10).join(table)}
"""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m suvira.stack.grid_review",
                                     description="Compare the solver grid with the bisected grid.")
    parser.add_argument("--config", default="suvira.toml")
    parser.add_argument("--out", default="reports/grid.md")
    parser.add_argument("--stack", default="build/stack", help="stack folder whose lateral fit is used")
    args = parser.parse_args(argv)

    # build the fitted stack and the structures
    config = load_config(args.config)
    kit = open_kit(config.pdk, config.kit_files)
    domain = domain_from(config)
    try:
        stack = fitted_stack(kit, config, domain, read_lateral(args.stack))
        stack_commit = json.loads((Path(args.stack) / "stack.json").read_text()).get("commit", "unknown")
    except SuviraError as error:
        print(f"grid: error: {error}", file=sys.stderr)
        return 1
    structures, patterns = review_structures(kit, config)
    structures = structures + patterns
    workers = min(2, usable_cores())
    print(f"grid: {len(structures)} structures, {workers} workers", flush=True)

    # solve every structure on both grids
    with ProcessPoolExecutor(workers) as pool:
        rows = list(pool.map(review_row, [stack] * len(structures), structures, [domain] * len(structures)))
    misses = write_page(rows, Path(args.out), git_commit(Path.cwd()), domain.coarsest, args.stack, stack_commit)
    name, value = worst_row(rows)
    print(f"grid: worst {name} {value:.4f} %, {len(misses)} over {LIMIT_PCT} %, wrote {args.out}", flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
