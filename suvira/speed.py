"""Solver timing per structure on one core."""

import platform
import time

from suvira import samples
from suvira.kit import open_kit
from suvira.layout import structures_for
from suvira.solver import grid_size
from suvira.stack import cross_section, domain_from, layer_geometry, solve, vertical_stack

REPEATS = 3


def run_speed(config, out):
    kit = open_kit(config.pdk, config.kit_files)
    stack = vertical_stack(kit, config)
    geometry = layer_geometry(kit, config.layers)
    domain = domain_from(config)
    nominal = samples.nominal()

    rows = []
    for layer in config.layers:
        row = geometry[layer]
        for structure in structures_for(layer, row["min_width"], row["min_spacing"], row["pitch"]):
            conductors, regions, liners = cross_section(stack, structure)
            size = grid_size(conductors, regions, domain, liners)

            # Take the best of a few runs to keep other load out of the figure
            best = None
            for _ in range(REPEATS):
                started = time.perf_counter()
                solve(stack, structure, nominal, domain)
                elapsed = time.perf_counter() - started
                best = elapsed if best is None else min(best, elapsed)
            rows.append((structure.name, size, best))
            print(f"speed: {structure.name:18s} grid {size[0]}x{size[1]}  {best:.3f} s", flush=True)

    out.mkdir(parents=True, exist_ok=True)
    lines = ["| structure | grid | seconds |", "|---|---|---|"]
    lines += [f"| {name} | {size[0]} x {size[1]} | {seconds:.3f} |" for name, size, seconds in rows]
    worst = max(rows, key=lambda row: row[2])
    summary = (f"Best of {REPEATS} solves per structure at nominal on one core ({platform.processor() or platform.machine()}). "
               f"Slowest: {worst[0]} at {worst[2]:.3f} s.\n")
    (out / "speed.md").write_text(summary + "\n" + "\n".join(lines) + "\n")
    print(f"speed: slowest {worst[0]} {worst[2]:.3f} s", flush=True)
    return 0
