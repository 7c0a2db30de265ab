"""Monte Carlo speed: the polynomial against one direct solve."""

import os
import platform
from pathlib import Path

from suvira.folders import markdown_table
from suvira.mc import ORDER
from suvira.mc.run import CLASSES, evaluate_many, read_inputs
from suvira.provenance import git_commit
from suvira.stack.dielectric import resistance_per_um
from suvira.stack.run import solve
from suvira.stack.samples import Point
from suvira.stack.speed import REPEATS, timed

# The speed-up that the polynomial must reach over one direct solve
TARGET = 1e5
# R's direct value is a closed form, about as cheap per sample as the polynomial, so its ratio carries no target
NO_TARGET = "none, for information"


def speed_rows(config, stack_folder, fit_folder, count, seed):
    """One row per class: the polynomial's time on COUNT samples, one direct solve's time and the speed-up."""
    inputs = read_inputs(config, stack_folder, fit_folder, count, seed)
    samples, chosen, stack, domain = inputs.draw, inputs.plan, inputs.stack, inputs.domain
    point = Point("mc", 0, *map(float, samples.points[0]))
    spread_of = {spread.name: spread for spread in CLASSES}

    rows = []
    for (name, layer), entry in chosen.entries.items():
        structure = chosen.structures[entry["structure"]]
        poly_s = timed(lambda: evaluate_many(entry, ORDER, samples.points))

        # Time R's direct value as the closed form it is, and every other class as a solve
        if spread_of[name].quantity == "R":
            direct_s = timed(lambda: resistance_per_um(stack, layer, structure.width, point.dw, point.dtm))
            direct = "closed form Rs / (w_e t)"
        else:
            direct_s = timed(lambda: solve(stack, structure, point, domain))
            direct = "solve"
        rows.append({"layer": layer, "class": name, "structure": structure.name, "poly_s": poly_s,
                     "direct_s": direct_s, "direct": direct, "speedup": direct_s / (poly_s / count),
                     "targeted": direct == "solve"})
    return rows


def verdict(row):
    if not row["targeted"]:
        return NO_TARGET
    return "met" if row["speedup"] >= TARGET else "not met"


def missed(rows):
    """Classes with a target whose speed-up is under it."""
    return [f"{row['layer']} {row['class']}" for row in rows if row["targeted"] and row["speedup"] < TARGET]


def speed_text(rows, count, command, commit):
    table = markdown_table(
        ["layer", "class", "structure", f"polynomial on {count:,} samples (s)", "one direct value (s)", "direct is",
         "speed-up", f"target {TARGET:.0e}"],
        [[row["layer"], row["class"], row["structure"], f"{row['poly_s']:.4f}", f"{row['direct_s']:.3g}",
          row["direct"], f"{row['speedup']:.3g}", verdict(row)] for row in rows])
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    return (f"Made by `{command}` at commit {commit} on {platform.processor() or platform.machine()}, "
            f"{cores} core(s) allowed. Each time is the best of {REPEATS} runs. The speed-up is one direct "
            f"value's time over the polynomial's time per sample. The target applies to the classes whose direct "
            f"value is a field solve. R's ratio is printed for information only.\n\n{table}")


def run_mc_speed(config, stack_folder, fit_folder, out, count, seed):
    command = (f"suvira mc-speed {stack_folder} --fit {fit_folder} --samples {count} --seed {seed} "
               f"--out {out} --config {config.source}")
    print(f"mc-speed: timing the order-{ORDER} polynomial on {count:,} samples", flush=True)
    rows = speed_rows(config, stack_folder, fit_folder, count, seed)
    text = speed_text(rows, count, command, git_commit(Path.cwd()))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "speed.md").write_text(text)
    print(text, end="")
    under = missed(rows)
    if under:
        print(f"mc-speed: the speed-up is under {TARGET:.0e} for {', '.join(under)}")
    return 0
