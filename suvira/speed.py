"""Solver timing per structure on one core."""

import platform
import time

from suvira import samples
from suvira.dielectric import derive_stack
from suvira.kit import open_kit
from suvira.kit.magic_tech import read_magic_tech
from suvira.kit.rc_models import read_width_bias
from suvira.layout import structures_for
from suvira.solver import grid_size
from suvira.stack import domain_from, layer_geometry, solve, varied_slabs
from suvira.solver import Conductor, Region

REPEATS = 3


def run_speed(config, out):
    kit = open_kit(config.pdk, config.kit_files)
    stack = derive_stack(read_magic_tech(kit.path("magic_tech")), top=float(config.solver.get("height_um", 12.0)))
    stack.width_bias = read_width_bias(kit.path("rc_models"), config.layers)
    geometry = layer_geometry(kit, config.layers)
    domain = domain_from(config)
    nominal = samples.nominal()

    rows = []
    for layer in config.layers:
        row = geometry[layer]
        for structure in structures_for(layer, row["min_width"], row["min_spacing"], row["pitch"]):
            slabs, (bottom, top) = varied_slabs(stack, layer)
            wires = structure.wires(0.0, stack.width_bias[layer])
            size = grid_size([Conductor(left, right, bottom, top) for left, right in wires],
                             [Region(s.bottom, s.top, s.eps_x, s.eps_z) for s in slabs], domain)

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
