"""Drive report and figures."""

import csv

from suvira.drive.decks import EDGE_WINDOW, EDGES, FINE, FINE_STEP, FINE_WINDOW, LINE_STOP, RAMP_STEP_SHARE, STEP_SHARE
from suvira.drive.gate import FLOOR_S, GATED_SOURCE, QUANTITIES
from suvira.drive.picker import greatest_and_least
from suvira.folders import markdown_table

NAMES = ("delay_fall", "slew_fall", "delay_rise", "slew_rise")
ORDER_LABELS = {"order1": "order 1", "order2": "order 2"}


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
    """The nominal point's far end on each line, per corner and driver."""
    rows = []
    for item in run.far_ends:
        for line, points in item.lines.items():
            values = points[item.first]
            rows.append([item.corner, item.driver, f"{item.supply:g}", temperature(item.temp, item.extrapolated),
                         f"{item.r_factor:.4f}", line] + [_ps(values[name]) for name in NAMES])
    return rows


FAR_END_HEADER = ["corner", "driver", "supply (V)", "temperature (C)", "R(T) / R", "line", "delay fall (ps)",
                  "slew fall (ps)", "delay rise (ps)", "slew rise (ps)"]


def deck_rows(run):
    rows = []
    for item in run.far_ends:
        window = item.window
        rows.append([item.corner, item.driver] + [f"{window.step[edge] * 1e12:.4f}" for edge in EDGES]
                    + [f"{window.stop[edge] * 1e9:.3f}" for edge in EDGES]
                    + [_share(item), f"{max(error.error_pct for error in item.step_errors):.4f}",
                       f"{item.deck_seconds:.1f}", "yes" if item.cached else "no"])
    return rows


DECK_HEADER = ["corner", "driver", "step fall (ps)", "step rise (ps)", "stop fall (ns)", "stop rise (ns)",
               "estimate / delay", "step error (%)", "deck (s)", "from cache"]


def _where(error):
    return f"{error.point} {error.edge}"


def _error(error):
    return f"{error.error_pct:.3f} ({_where(error)})"


def _worst(errors):
    found = errors[0]
    for error in errors[1:]:
        if error.error_pct > found.error_pct:
            found = error
    return found


def gate_rows(run):
    """Worst order-1 and order-2 errors of each corner, driver and line, with the point and edge of each."""
    groups = {}
    for error in run.errors:
        groups.setdefault(error.combination, {}).setdefault((error.source, error.quantity), []).append(error)
    rows = []
    for (driver, line, corner), group in groups.items():
        left_out = "left out" if (driver, line, corner) in run.inputs.setup.left_out else ""
        rows.append([corner, driver, line] + [_error(_worst(group[(source, quantity)]))
                                              for source in ORDER_LABELS for quantity in QUANTITIES] + [left_out])
    return rows


GATE_HEADER = ["corner", "driver", "line", "order 1 delay (%)", "order 1 slew (%)", "order 2 delay (%)",
               "order 2 slew (%)", "state"]


def nominal_delay(item):
    """The greater of the two edges' delays on the single line at the nominal point, which ranks the corners."""
    values = item.values
    return max(values["delay_fall"], values["delay_rise"])


def corner_rows(run):
    rows = []
    drivers = dict.fromkeys(item.driver for item in run.far_ends)
    for driver in drivers:
        items = [item for item in run.far_ends if item.driver == driver]
        slowest, fastest = greatest_and_least((item.corner, nominal_delay(item)) for item in items)
        rows.append([driver, slowest.corner, _ps(slowest.figure), fastest.corner, _ps(fastest.figure)])
    return rows


CORNER_HEADER = ["driver", "slowest corner", "its delay (ps)", "fastest corner", "its delay (ps)"]


def current_rows(run):
    rows = []
    for item in run.currents.values():
        rows.append([item.corner, item.driver, item.polarity, f"{item.supply:g}", f"{item.driver_a * 1e6:.4f}",
                     f"{item.fingers_a * 1e6:.4f}", f"{item.error_pct:.4f}"])
    return rows


CURRENT_HEADER = ["corner", "driver", "side", "Vgs = Vds (V)", "driver (uA)", "bare fingers (uA)", "error (%)"]


def gate_lines(run):
    """One line per gated quantity, with the point, driver, line and edge that gave the worst error."""
    limits = run.inputs.setup.error_max_pct
    lines = []
    for quantity in QUANTITIES:
        error = run.gate.figures[quantity]
        verdict = _verdict(error.error_pct > limits[quantity])
        first = run.gate.order1.get(quantity)
        beside = f"; order 1 {first.error_pct:.4g} % at {_place(first)}" if first else ""
        lines.append(f"gate: {quantity}_error_pct {error.error_pct:.4g} (max {limits[quantity]:g}) at {_place(error)}, "
                     f"{_ps(error.poly)} ps against {_ps(error.direct)} ps direct, {verdict}{beside}")
    if run.gate.left_out:
        lines.append(f"gate: left out {', '.join('/'.join(key) for key in run.gate.left_out)}")
    for driver, line, corner, why in run.gate.stale:
        lines.append(f"gate: the left-out record of {driver}, {line} line, at {corner} is stale: {why}")
    return lines


def _place(error):
    return f"{error.point} ({', '.join(f'{value:+.4f}' for value in error.at)}), {error.driver}, {error.line} line, " \
           f"{error.edge}, {error.corner}"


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
        lines.append(f"step check: {_quantity(error.name)} of {error.driver} on the {error.line} line at "
                     f"{error.corner} {_ps(error.value)} ps against {_ps(error.fine)} ps at 1/{FINE_STEP} of the step, "
                     f"step_error_pct {error.error_pct:.4g} (max {inputs.setup.step_error_max_pct:g}), "
                     f"{_verdict(run.step_misses)}")
    if run.gate is not None:
        lines += gate_lines(run)
    for item in run.far_ends:
        for line, points in item.lines.items():
            values = points[item.first]
            lines.append(f"{item.corner} {item.driver} at {item.supply:g} V, "
                         f"{temperature(item.temp, item.extrapolated)} C, {line} line: delay fall "
                         f"{_ps(values['delay_fall'])} ps, rise {_ps(values['delay_rise'])} ps; slew fall "
                         f"{_ps(values['slew_fall'])} ps, rise {_ps(values['slew_rise'])} ps")
    return lines


def _wire_text(inputs, setup):
    info = inputs.stack_info
    text = (f"The wire is {inputs.wire.length_um:g} um of {inputs.wire.layer}, the nominal {inputs.structure} of the "
            f"stack `{inputs.stack_folder}` (made by `{info['command']}` at commit {info['commit']}): R "
            f"{inputs.point.r_ohm_per_um:.6g} ohm/um at {inputs.tc[2]:g} C, Cg {inputs.point.c_af_per_um:.6g} aF/um, "
            f"in {setup.sections} pi-sections. R follows the kit's tc1 {inputs.tc[0]:.4g} /K and tc2 "
            f"{inputs.tc[1]:.4g} /K^2.")
    wires = inputs.wire_set
    if wires is not None:
        nominal = wires.nominal.line
        text += (f" The coupled line is {wires.pair}, two such lines each with its own Cg "
                 f"{nominal.pair_c_af_per_um:.6g} aF/um, joined section by section through Cp "
                 f"{nominal.cp_af_per_um:.6g} aF/um. The victim is driven, and its neighbour's driver of the same "
                 f"kind, its input at 0 V, holds it quiet. The polynomial points come from `{wires.fit_folder}` "
                 f"(made by `{wires.fit_info['command']}` at commit {wires.fit_info['commit']}).")
    return text + "\n"


def _gate_text(run):
    setup = run.inputs.setup
    count = len({error.point for error in run.errors})
    out = ["## Polynomial against direct\n"]
    out.append(f"Each deck runs the nominal point and {count} held-out points of the stack, which the fit never "
               f"saw, three times each: with the directly solved R, Cg and Cp, and with the order-1 and order-2 "
               f"polynomials of the fit as written. R carries the temperature factor in every case. An error is "
               f"|poly - direct| / max(direct, {FLOOR_S * 1e12:g} ps), so below {FLOOR_S * 1e12:g} ps the bound of "
               f"{setup.error_max_pct['delay']:g} % is one of {setup.error_max_pct['delay'] * FLOOR_S * 1e10:g} ps. "
               f"Order 2 is gated (`delay_error_pct` and `slew_error_pct`), and order 1 is printed beside it and "
               f"gates nothing. Each cell gives the worst error with its point and far-end edge.\n")
    out.append(markdown_table(GATE_HEADER, gate_rows(run)))
    for line in gate_lines(run):
        out.append(f"- {line.removeprefix('gate: ')}")
    out.append("")
    if setup.left_out:
        rows = [[driver, line, corner, f"{record['delay_pct']:g}", f"{record['slew_pct']:g}", record["reason"]]
                for (driver, line, corner), record in setup.left_out.items()]
        out.append("The configuration leaves these out of the gate and of `results.csv`:\n")
        out.append(markdown_table(["driver", "line", "corner", "delay (%)", "slew (%)", "reason"], rows))
    return out


def write_report(run, path):
    inputs = run.inputs
    setup = inputs.setup
    out = ["# suvira drive report\n"]
    out.append(f"Made by `{run.command}` with configuration `{run.config}` at commit {run.commit}, in "
               f"{run.seconds:.0f} s. Parts run: {', '.join(inputs.parts)}.\n")
    if inputs.wire is not None:
        out.append(_wire_text(inputs, setup))
    if not inputs.low_supply_run:
        out.append(f"No corner of this run is at the low supply {setup.low_v:g} V, so the low-supply rule is not "
                   f"exercised here.\n")

    if run.far_ends:
        out.append("## Far end\n")
        out.append(f"Delay runs from the input's threshold to the far end's, and slew is the far end's time between "
                   f"the slew thresholds, both from the sky130_fd_sc_hd tt Liberty header. The input ramp's 20-80 % "
                   f"time is {setup.input_slew_ps:g} ps. A fall is the far end falling. The table gives the nominal "
                   f"point with its directly solved values.\n")
        out.append(markdown_table(FAR_END_HEADER, far_end_rows(run)))
        out.append("The slowest and fastest corner of each driver are those of the greater of its two edges' "
                   "delays on the single line at the nominal point, among the corners of this run. Of equal delays "
                   "the corner run first is named.\n")
        out.append(markdown_table(CORNER_HEADER, corner_rows(run)))
    if run.gate is not None:
        out += _gate_text(run)

    if run.far_ends:
        error = run.worst_step
        out.append("## Transient\n")
        out.append(f"Each far-end edge runs in a transient of its own, from a settled operating point. Its largest "
                   f"step is 1/{1 / STEP_SHARE:g} of the edge's least hand estimate over the points and lines, or "
                   f"1/{1 / RAMP_STEP_SHARE:g} of the input ramp where that is less, and its window after the "
                   f"input's ramp is {EDGE_WINDOW} of the edge's greatest estimates. "
                   f"Each deck runs its nominal point again at 1/{FINE_STEP} of the step and {FINE_WINDOW} times "
                   f"the windows. The greatest change of a far-end delay or slew is {error.error_pct:.4g} % "
                   f"(`step_error_pct`, the {_quantity(error.name)} of {error.driver} on the {error.line} line at "
                   f"{error.corner}, {_ps(error.value)} ps against {_ps(error.fine)} ps; max "
                   f"{setup.step_error_max_pct:g} %), so the check {_verdict(run.step_misses)}. The column "
                   f"estimate / delay gives the least of the nominal point's hand estimates over their measured "
                   f"delays.\n")
        out.append(markdown_table(DECK_HEADER, deck_rows(run)))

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


RESULT_COLUMNS = ["corner", "driver", "supply_v", "temp_c", "extrapolated", "r_factor", "line", "point", "source",
                  "dw", "dtm", "dtox", "r_ohm_per_um", "cg_af_per_um", "cp_af_per_um"] + \
    [f"{name}_s" for name in NAMES] + ["step_fall_s", "step_rise_s", "stop_fall_s", "stop_rise_s"]


def write_results(run, path):
    """One row per corner, driver, line and point; the step check's rerun is the point FINE."""
    points = {} if run.inputs.wire_set is None else {point.line.name: point for point in run.inputs.wire_set.points}
    left_out = run.inputs.setup.left_out
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(RESULT_COLUMNS)
        for item in run.far_ends:
            common = [item.corner, item.driver, item.supply, item.temp, item.extrapolated, item.r_factor]
            for line, values in item.lines.items():
                if (item.driver, line, item.corner) in left_out:
                    continue
                rows = [(name, values[name], item.window) for name in values]
                if item.fine_values is not None:
                    rows.append((FINE, item.fine_values[line], item.fine_window))
                for name, far, window in rows:
                    point = points.get(item.first if name == FINE else name)
                    source, at, element = ("", ("", "", ""), None) if point is None else \
                        (point.source, point.at, point.line)
                    if element is not None:
                        element = element.scaled(item.r_factor)
                        ground = element.c_af_per_um if line == "single" else element.pair_c_af_per_um
                        values_row = [element.r_ohm_per_um, ground, element.cp_af_per_um if line == "coupled" else ""]
                    else:
                        values_row = ["", "", ""]
                    writer.writerow(common + [line, name, source, *at] + values_row
                                    + [far[key] for key in NAMES] + [window.step[edge] for edge in EDGES]
                                    + [window.stop[edge] for edge in EDGES])


def write_outputs(run, folder):
    write_report(run, folder / "report.md")
    write_results(run, folder / "results.csv")
    if run.errors:
        from suvira.drive.plots import write_plots

        write_plots(run.errors, folder / "plots")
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
    if run.gate is not None:
        for quantity in QUANTITIES:
            lines.append(f"{quantity}_error_pct = {run.gate.figures[quantity].error_pct!r}")
        for quantity, error in run.gate.order1.items():
            lines.append(f"{quantity}_error_order1_pct = {error.error_pct!r}")
        lines.append(f"left_out_stale_records = {run.gate.stale_records}")
    for item in run.far_ends:
        for line, points in item.lines.items():
            stem = item.driver if line == "single" else f"{item.driver}_{line}"
            for name, value in points[item.first].items():
                lines.append(f"{stem}_{name}_ps_{item.corner} = {value * 1e12!r}")
    return lines
