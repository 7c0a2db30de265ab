"""Drive report and figures."""

import csv

from suvira.drive.decks import (FINE_STEP, FINE_WINDOW, FIRST_WINDOW, LINE_STOP, RAMP_STEP_SHARE, SECOND_WINDOW,
                                STEP_SHARE)
from suvira.folders import markdown_table


def temperature(value, extrapolated):
    text = f"{value:g}"
    return f"{text} *extrapolated*" if extrapolated else text


def _verdict(misses):
    return "misses" if misses else "passes"


def _ps(value):
    return f"{value * 1e12:.2f}"


def _share(item):
    return "" if item.estimates is None else f"{item.least_estimate_share:.3f}"


def _quantity(name):
    quantity, edge = name.split("_")
    return f"{edge} {quantity}"


def far_end_rows(run):
    rows = []
    for item in run.far_ends:
        values = item.values
        rows.append([item.corner, item.driver, f"{item.supply:g}", temperature(item.temp, item.extrapolated),
                     f"{item.r_factor:.4f}", _ps(values["delay_fall"]), _ps(values["slew_fall"]),
                     _ps(values["delay_rise"]), _ps(values["slew_rise"]), f"{item.window.step * 1e12:.4f}",
                     f"{item.window.stop * 1e9:.3f}", _share(item),
                     f"{max(error.error_pct for error in item.step_errors):.4f}", f"{item.deck_seconds:.1f}",
                     "yes" if item.cached else "no"])
    return rows


FAR_END_HEADER = ["corner", "driver", "supply (V)", "temperature (C)", "R(T) / R", "delay fall (ps)",
                  "slew fall (ps)", "delay rise (ps)", "slew rise (ps)", "step (ps)", "stop (ns)",
                  "estimate / delay", "step error (%)", "deck (s)", "from cache"]


def current_rows(run):
    rows = []
    for item in run.currents.values():
        rows.append([item.corner, item.driver, item.polarity, f"{item.supply:g}", f"{item.driver_a * 1e6:.4f}",
                     f"{item.fingers_a * 1e6:.4f}", f"{item.error_pct:.4f}"])
    return rows


CURRENT_HEADER = ["corner", "driver", "side", "Vgs = Vds (V)", "driver (uA)", "bare fingers (uA)", "error (%)"]


def summary_lines(run):
    inputs = run.inputs
    lines = []
    if run.line is not None:
        line = run.line
        found = "no crossing" if line.delay_s is None else f"{line.delay_s * 1e12:.4f} ps"
        lines.append(f"line alone: {found} against 0.3787 R C = {line.hand_s * 1e12:.4f} ps, hand_error_pct "
                     f"{line.error_pct:.4g} (max {inputs.setup.line_hand_max_pct:g}), {_verdict(line.misses)}")
    if run.currents and "current" in inputs.parts:
        item = run.worst_current
        lines.append(f"on-current: worst {item.driver} {item.polarity} at {item.corner}, {item.driver_a * 1e6:.4f} uA "
                     f"against {item.fingers_a * 1e6:.4f} uA of its bare fingers, on_current_error_pct "
                     f"{item.error_pct:.4g} (max {inputs.setup.on_current_max_pct:g}), {_verdict(run.current_misses)}")
    if run.far_ends:
        error = run.worst_step
        lines.append(f"step check: {_quantity(error.name)} of {error.driver} at {error.corner} {_ps(error.value)} ps "
                     f"against {_ps(error.fine)} ps at 1/{FINE_STEP} of the step, step_error_pct {error.error_pct:.4g} "
                     f"(max {inputs.setup.step_error_max_pct:g}), {_verdict(run.step_misses)}")
    for item in run.far_ends:
        values = item.values
        lines.append(f"{item.corner} {item.driver} at {item.supply:g} V, "
                     f"{temperature(item.temp, item.extrapolated)} C: delay fall {_ps(values['delay_fall'])} ps, "
                     f"rise {_ps(values['delay_rise'])} ps; slew fall {_ps(values['slew_fall'])} ps, rise "
                     f"{_ps(values['slew_rise'])} ps")
    return lines


def write_report(run, path):
    inputs = run.inputs
    setup = inputs.setup
    out = ["# suvira drive report\n"]
    out.append(f"Made by `{run.command}` with configuration `{run.config}` at commit {run.commit}, in "
               f"{run.seconds:.0f} s. Parts run: {', '.join(inputs.parts)}.\n")
    if inputs.wire is not None:
        info = inputs.stack_info
        out.append(f"The wire is {inputs.wire.length_um:g} um of {inputs.wire.layer}, the nominal "
                   f"{inputs.structure} of the stack `{inputs.stack_folder}` (made by `{info['command']}` at commit "
                   f"{info['commit']}): R {inputs.point.r_ohm_per_um:.6g} ohm/um at {inputs.tc[2]:g} C, "
                   f"Cg {inputs.point.c_af_per_um:.6g} aF/um, in {setup.sections} pi-sections. R follows the kit's "
                   f"tc1 {inputs.tc[0]:.4g} /K and tc2 {inputs.tc[1]:.4g} /K^2.\n")
    if not inputs.low_supply_run:
        out.append(f"No corner of this run is at the low supply {setup.low_v:g} V, so the low-supply rule is not "
                   f"exercised here.\n")

    if run.far_ends:
        out.append("## Far end\n")
        out.append(f"Delay runs from the input's threshold to the far end's, and slew is the far end's time between "
                   f"the slew thresholds, both from the sky130_fd_sc_hd tt Liberty header. The input ramp's 20-80 % "
                   f"time is {setup.input_slew_ps:g} ps. A fall is the far end falling.\n")
        out.append(markdown_table(FAR_END_HEADER, far_end_rows(run)))
        error = run.worst_step
        out.append(f"The largest step is 1/{1 / STEP_SHARE:g} of the smaller edge's hand estimate of the delay, or "
                   f"1/{1 / RAMP_STEP_SHARE:g} of the input ramp where that is less, and the windows after the two "
                   f"input edges are {FIRST_WINDOW} and {SECOND_WINDOW} estimates long. "
                   f"Each deck runs its nominal point again at 1/{FINE_STEP} of the step and {FINE_WINDOW} times "
                   f"the windows. The greatest change of a far-end delay or "
                   f"slew is {error.error_pct:.4g} % (`step_error_pct`, the {_quantity(error.name)} of "
                   f"{error.driver} at {error.corner}, {_ps(error.value)} ps against {_ps(error.fine)} ps; max "
                   f"{setup.step_error_max_pct:g} %), so the check {_verdict(run.step_misses)}. The column "
                   f"estimate / delay gives the lesser of the two edges' hand estimates over their measured "
                   f"delays.\n")

    out.append("## Checks\n")
    if run.line is not None:
        line = run.line
        found = "no crossing in the window" if line.delay_s is None else f"{line.delay_s * 1e12:.4f} ps"
        out.append(f"The line alone ({line.r_ohm:.2f} ohm, {line.c_f * 1e15:.3f} fF, {line.sections} sections), "
                   f"driven by an ideal step, reaches 50 % at its far end in {found}, against 0.3787 R C = "
                   f"{line.hand_s * 1e12:.4f} ps. `hand_error_pct` is {line.error_pct:.4g} % (max "
                   f"{setup.line_hand_max_pct:g}), so the check {_verdict(line.misses)}. The window ends at "
                   f"{LINE_STOP} hand values, and a far end that never reaches 50 % counts as 100 %.\n")
    if run.currents and "current" in inputs.parts:
        item = run.worst_current
        out.append(f"Each driver's on-current at Vgs = Vds = its supply, as the driver writer draws it, against "
                   f"the sum of bare devices of its fingers written from the configured sizes. "
                   f"`on_current_error_pct` is {item.error_pct:.4g} % (max {setup.on_current_max_pct:g}), at "
                   f"{item.driver} {item.polarity} at {item.corner}, so the check {_verdict(run.current_misses)}.\n")
        out.append(markdown_table(CURRENT_HEADER, current_rows(run)))

    out.append("## Decks\n")
    rows = [[name, f"{seconds:.1f}", "yes" if cached else "no"] for name, (seconds, cached) in
            sorted(run.deck_times.items())]
    out.append("Seconds are those of the ngspice session that made each result, kept with its cache entry.\n")
    out.append(markdown_table(["deck", "ngspice (s)", "from cache"], rows))
    path.write_text("\n".join(out), encoding="utf-8")


def write_results(run, path):
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        names = ("delay_fall", "slew_fall", "delay_rise", "slew_rise")
        writer.writerow(["corner", "driver", "supply_v", "temp_c", "extrapolated", "r_factor"]
                        + [f"{name}_s" for name in names] + ["step_s", "stop_s"]
                        + [f"fine_{name}_s" for name in names] + ["fine_step_s", "fine_stop_s"])
        for item in run.far_ends:
            writer.writerow([item.corner, item.driver, item.supply, item.temp, item.extrapolated, item.r_factor]
                            + [item.values[name] for name in names] + [item.window.step, item.window.stop]
                            + [item.fine_values[name] for name in names]
                            + [item.fine_window.step, item.fine_window.stop])


def write_outputs(run, folder):
    write_report(run, folder / "report.md")
    write_results(run, folder / "results.csv")
    (folder / "figures.txt").write_text("\n".join(figure_lines(run)) + "\n", encoding="utf-8")


def figure_lines(run):
    """The figures a bench reads, as name = value, with every digit judged."""
    lines = []
    inputs = run.inputs
    if run.line is not None:
        lines.append(f"hand_error_pct = {run.line.error_pct!r}")
        lines.append(f"hand_delay_ps = {run.line.hand_s * 1e12!r}")
        if run.line.delay_s is not None:
            lines.append(f"line_delay_ps = {run.line.delay_s * 1e12!r}")
    if run.currents and "current" in inputs.parts:
        lines.append(f"on_current_error_pct = {run.worst_current.error_pct!r}")
        for item in run.currents.values():
            stem = f"{item.driver}_{item.polarity}"
            lines.append(f"{stem}_driver_ua_{item.corner} = {item.driver_a * 1e6!r}")
            lines.append(f"{stem}_fingers_ua_{item.corner} = {item.fingers_a * 1e6!r}")
    if run.far_ends:
        lines.append(f"step_error_pct = {run.worst_step.error_pct!r}")
    for item in run.far_ends:
        for name, value in item.values.items():
            lines.append(f"{item.driver}_{name}_ps_{item.corner} = {value * 1e12!r}")
    return lines
