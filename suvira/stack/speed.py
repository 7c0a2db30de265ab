"""Solver timing per structure on one core."""

import math
import platform
import time
from dataclasses import replace
from pathlib import Path

from suvira.errors import SuviraError
from suvira.kit import open_kit
from suvira.provenance import git_commit
from suvira.stack import samples
from suvira.stack.gate import greatest
from suvira.stack.layout import structures_for
from suvira.stack.run import cross_section, domain_from, layer_geometry, solve, vertical_stack
from suvira.stack.solver import free_node_count, grid_size

REPEATS = 3

# Largest step of the old grid, which the configuration gave before the grid was graded from the conductors
OLD_COARSEST_UM = 0.5

# Grid and factorisation of each timed solve; the first is the old solver and the last the new one
VARIANTS = (
    ("SuperLU, old grid", "interfaces", "superlu"),
    ("CHOLMOD, old grid", "interfaces", "cholmod"),
    ("SuperLU, new grid", "conductors", "superlu"),
    ("CHOLMOD, new grid", "conductors", "cholmod"),
)


def variant_domain(domain, grading, factor):
    """The configured domain with one variant's grid and factorisation."""
    if grading == "interfaces":
        return replace(domain, grading=grading, factor=factor, coarsest=OLD_COARSEST_UM)
    return replace(domain, grading=grading, factor=factor)


def best_time(seconds):
    """Return the least of the repeated times."""
    values = list(seconds)
    if not values:
        raise SuviraError("there are no timed runs to take the best of")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0.0:
            raise SuviraError(f"a run time must be a finite number of seconds, not {value!r}")
    return min(values)


def slowest(named_times):
    """Return the (name, seconds) pair that took longest; the first wins a tie."""
    pairs = list(named_times)
    if not pairs:
        raise SuviraError("there are no structures to pick the slowest of")
    return greatest(pairs)


def timed(action, repeats=REPEATS):
    """Best time of REPEATS calls of ACTION, seconds."""
    times = []
    for _ in range(repeats):
        started = time.perf_counter()
        action()
        times.append(time.perf_counter() - started)
    return best_time(times)


def timed_solve(stack, structure, point, domain, repeats=REPEATS):
    """Best time of REPEATS solves of one structure, seconds."""
    return timed(lambda: solve(stack, structure, point, domain), repeats)


def grid_text(conductors, regions, domain, liners):
    nx, nz = grid_size(conductors, regions, domain, liners)
    return f"{nx} x {nz}", free_node_count(conductors, regions, domain, liners)


def run_speed(config, out):
    kit = open_kit(config.pdk, config.kit_files)
    stack = vertical_stack(kit, config)
    geometry = layer_geometry(kit, config.layers)
    domain = domain_from(config)
    domains = [variant_domain(domain, grading, factor) for _, grading, factor in VARIANTS]
    nominal = samples.nominal()

    # time every variant of every structure
    rows = []
    for layer in config.layers:
        row = geometry[layer]
        for structure in structures_for(layer, row["min_width"], row["min_spacing"], row["pitch"]):
            conductors, regions, liners = cross_section(stack, structure)
            old_grid = grid_text(conductors, regions, domains[0], liners)
            new_grid = grid_text(conductors, regions, domains[-1], liners)
            times = [timed_solve(stack, structure, nominal, variant) for variant in domains]
            rows.append((structure.name, old_grid, new_grid, times))
            print(f"speed: {structure.name:18s} old {old_grid[0]} ({old_grid[1]}) new {new_grid[0]} "
                  f"({new_grid[1]})  " + "  ".join(f"{seconds:.3f}" for seconds in times)
                  + f" s  x{times[0] / times[-1]:.2f}", flush=True)

    # write the table
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    header = ["structure", "old grid", "old unknowns", "new grid", "new unknowns"]
    header += [f"{name} s" for name, _, _ in VARIANTS] + ["speed-up"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name, old_grid, new_grid, times in rows:
        cells = [name, old_grid[0], str(old_grid[1]), new_grid[0], str(new_grid[1])]
        cells += [f"{seconds:.3f}" for seconds in times] + [f"{times[0] / times[-1]:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    old_worst = slowest((name, times[0]) for name, _, _, times in rows)
    new_worst = slowest((name, times[-1]) for name, _, _, times in rows)
    old_total = sum(times[0] for _, _, _, times in rows)
    new_total = sum(times[-1] for _, _, _, times in rows)
    processor = platform.processor() or platform.machine()
    summary = [
        f"Run: `suvira speed --config {config.source} --out {out}` at commit {git_commit(Path.cwd())}, "
        f"best of {REPEATS} solves per structure at nominal on one core ({processor}), "
        "on the vertical stack before the lateral fit.",
        "",
        f"The old solver is SuperLU on the old grid and the new one CHOLMOD on the new grid. "
        f"All {len(rows)} structures took {old_total:.2f} s old and {new_total:.2f} s new "
        f"({old_total / new_total:.2f} times faster). "
        f"Slowest old: {old_worst[0]} at {old_worst[1]:.3f} s. Slowest new: {new_worst[0]} at {new_worst[1]:.3f} s.",
    ]
    (out / "speed.md").write_text("\n".join(summary) + "\n\n" + "\n".join(lines) + "\n")
    print(f"speed: {old_total:.2f} s old, {new_total:.2f} s new, x{old_total / new_total:.2f}; "
          f"slowest new {new_worst[0]} {new_worst[1]:.3f} s", flush=True)
    return 0
