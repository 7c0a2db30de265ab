"""Kit reference report."""

import csv

from suvira.drive.reference_deck import FINE_STEP, FINE_WINDOW, STEP_FLOOR_S
from suvira.folders import markdown_table, shown_path

TABLE_ORDER = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _verdict(misses):
    return "misses" if misses else "passes"


def _ps(value):
    return f"{value * 1e12:.2f}"


def _where(item):
    return f"{item.transition * 1e12:.4g} ps, {item.load * 1e15:.4g} fF"


def summary_lines(run):
    reference = run.reference
    lines = [f"{reference.driver.name} against {reference.cell} at {reference.corner.name}: median_error_pct "
             f"{run.median_error_pct:.4g} over {len(run.comparisons)} values (max {reference.limit:g}), "
             f"{_verdict(run.misses)}"]
    for name in TABLE_ORDER:
        worst = run.table_worst(name)
        lines.append(f"{name}: median {run.table_median(name):.4g} %, worst {worst.error_pct:.4g} % at "
                     f"{_where(worst)} ({_ps(worst.ngspice)} ps against {_ps(worst.table_value)} ps)")
    step = run.worst_step
    lines.append(f"step check: {step.name} {_ps(step.value)} ps against {_ps(step.fine)} ps at 1/{FINE_STEP} of the "
                 f"step, step_error_pct {step.error_pct:.4g}")
    return lines


def figure_lines(run):
    """The figures a bench reads, as name = value, with every digit judged."""
    lines = [f"median_error_pct = {run.median_error_pct!r}"]
    for name in TABLE_ORDER:
        lines.append(f"{name}_median_error_pct = {run.table_median(name)!r}")
        lines.append(f"{name}_worst_error_pct = {run.table_worst(name).error_pct!r}")
    lines.append(f"step_error_pct = {run.worst_step.error_pct!r}")
    return lines


def grid_rows(run):
    """One row per index point: the four tables beside ngspice, in ps."""
    by_place = {}
    for item in run.comparisons:
        by_place.setdefault((item.row, item.column), {})[item.table] = item
    rows = []
    for (row, column), items in sorted(by_place.items()):
        first = items[TABLE_ORDER[0]]
        cells = [f"{first.transition * 1e12:.4g}", f"{first.load * 1e15:.4g}"]
        for name in TABLE_ORDER:
            cells += [_ps(items[name].table_value), _ps(items[name].ngspice)]
        rows.append(cells)
    return rows


GRID_HEADER = ["transition (ps)", "load (fF)"] + [f"{name} {side}" for name in TABLE_ORDER
                                                  for side in ("table (ps)", "ngspice (ps)")]


def write_report(run, path):
    reference = run.reference
    driver, corner = reference.driver, reference.corner
    out = ["# suvira kit reference\n"]
    out.append(f"Made by `{run.command}` with configuration `{run.config}` at commit {run.commit}, in "
               f"{run.seconds:.0f} s.\n")
    out.append(f"The `{driver.name}` driver, built from {driver.fingers} fingers of {driver.n} and {driver.p} as "
               f"{reference.cell} draws them, drives a lumped load at every index point of the cell's tables in "
               f"`{shown_path(run.liberty)}`, at {corner.name} ({corner.process}, {run.supply:g} V, {corner.temp:g} C). The "
               f"input is a ramp whose time between the slew thresholds is the index transition. Delay runs from "
               f"the input's threshold to the output's, and transition is the output's time between the slew "
               f"thresholds, all from the Liberty header. The netlist has no parasitics, so this is a plain-netlist "
               f"figure. An error is |ngspice - table| / |table|.\n")
    rows = []
    for name in TABLE_ORDER:
        worst = run.table_worst(name)
        rows.append([name, f"{run.table_median(name):.3f}", f"{worst.error_pct:.3f}", _where(worst),
                     _ps(worst.table_value), _ps(worst.ngspice)])
    out.append(markdown_table(["table", "median error (%)", "worst error (%)", "at", "table (ps)", "ngspice (ps)"],
                              rows))
    out.append(f"The median error over all {len(run.comparisons)} values is {run.median_error_pct:.3f} % "
               f"(`median_error_pct`, max {reference.limit:g} %), so the check {_verdict(run.misses)}.\n")
    step = run.worst_step
    out.append(f"The grid's corners and middle ran again at 1/{FINE_STEP} of the step and {FINE_WINDOW} times the "
               f"window. The greatest change of a delay or transition, over the larger of the fine value and "
               f"{STEP_FLOOR_S * 1e12:g} ps, is {step.error_pct:.4g} % (`step_error_pct`, {step.name}).\n")
    out.append("## Tables beside ngspice\n")
    out.append(markdown_table(GRID_HEADER, grid_rows(run)))
    out.append(f"## Decks\n\nThe reference deck took {run.deck_seconds:.1f} s of ngspice"
               f"{' (from the cache)' if run.cached else ''}. The on-currents that size each point's window were "
               f"{run.currents['n'] * 1e6:.1f} uA (n) and {run.currents['p'] * 1e6:.1f} uA (p).\n")
    path.write_text("\n".join(out), encoding="utf-8")


def write_results(run, path):
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(["table", "row", "column", "transition_s", "load_f", "table_s", "ngspice_s", "error_pct"])
        for item in run.comparisons:
            writer.writerow([item.table, item.row, item.column, item.transition, item.load, item.table_value,
                             item.ngspice, item.error_pct])


def write_outputs(run, folder):
    write_report(run, folder / "report.md")
    write_results(run, folder / "results.csv")
    (folder / "figures.txt").write_text("\n".join(figure_lines(run)) + "\n", encoding="utf-8")
