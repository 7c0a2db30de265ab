"""Wire-load report."""

import csv
import statistics

from suvira.folders import markdown_table, shown_path
from suvira.wlm.fit import CORNERS, LAYERS, MIN_NETS


def _temp(value):
    return f"{value:g}"


def _what(item):
    return f"{item.what} of {item.file}"


def figure_lines(run):
    """The figures a bench reads, as name = value, with every digit judged."""
    lines = [f"read_messages = {run.read_messages}"]
    lines.append(f"readback_error_pct = {run.worst_readback.error_pct!r}")
    lines.append(f"length_sum_error_pct = {run.worst_length[1]!r}")
    for name in CORNERS:
        for item in run.written:
            if item.corner == name and item.temp == 25.0:
                lines.append(f"{name}_r_ohm_per_um = {item.wire_load.r_ohm_per_um!r}")
                lines.append(f"{name}_c_af_per_um = {item.wire_load.c_af_per_um!r}")
    lines.append(f"slope_um = {run.table.slope_um!r}")
    if run.heldout is not None:
        summaries = run.heldout.summaries
        lines.append(f"heldout_median_error_pct = {summaries['platform'].median_abs_error_pct!r}")
        for column, summary in summaries.items():
            lines.append(f"heldout_{column}_median_signed_error_pct = {summary.median_error_pct!r}")
            lines.append(f"heldout_{column}_median_abs_error_pct = {summary.median_abs_error_pct!r}")
            lines.append(f"heldout_{column}_within_25_pct = {summary.share_within * 100!r}")
            lines.append(f"heldout_{column}_misses = {len(summary.misses)}")
    return lines


def summary_lines(run):
    lines = []
    for design in run.designs:
        lengths = ", ".join(f"{layer} {sum(net.lengths[layer] for net in design.nets):.1f} um" for layer in LAYERS)
        lines.append(f"{design.name}: {design.cells} cells, {len(design.nets)} nets, {lengths}")
    worst = run.worst_length
    lines.append(f"length_sum_error_pct {worst[1]:.4g} ({worst[0]}, {worst[2]})")
    lines.append(f"fanout_length {', '.join(f'{row.fanout}: {row.length_um:.2f}' for row in run.table.rows)} um; "
                 f"slope {run.table.slope_um:.4g} um")
    for item in run.written:
        if item.temp == 25.0:
            lines.append(f"{item.corner} at 25 C: R {item.wire_load.r_ohm_per_um:.6g} ohm/um, C "
                         f"{item.wire_load.c_af_per_um:.6g} aF/um")
    readback = run.worst_readback
    lines.append(f"read_messages {run.read_messages}; readback_error_pct {readback.error_pct:.3g} "
                 f"({_what(readback)})")
    return lines


def design_rows(run):
    rows = []
    for design in run.designs:
        clocks = [net for net in design.nets if net.clock]
        sums = {layer: sum(net.lengths[layer] for net in design.nets) for layer in LAYERS}
        error = next(item for item in run.length_errors if item[0] == design.name)
        rows.append([design.name, str(design.cells), str(len(design.nets)), str(len(clocks))]
                    + [f"{sums[layer]:.1f}" for layer in LAYERS]
                    + [f"{design.router_totals[layer]:.1f}" for layer in LAYERS] + [f"{error[1]:.4f}"])
    return rows


def corner_rows(run):
    rows = []
    for item in run.written:
        corner = run.corners[item.corner]
        rows.append([item.corner, corner.vertex, _temp(item.temp)]
                    + [f"{layer.r_ohm_per_um:.6g}" for layer in item.layers]
                    + [f"{layer.c_af_per_um:.6g}" for layer in item.layers]
                    + [f"{item.wire_load.r_ohm_per_um:.6g}", f"{item.wire_load.c_af_per_um:.6g}",
                       item.liberty.name])
    return rows


def write_report(run, path):
    out = ["# suvira wire-load report\n"]
    out.append(f"Made by `{run.command}` with configuration `{run.config}` at commit {run.commit}, in "
               f"{run.seconds:.0f} s, from the stack made by `{run.stack_info['command']}` at commit "
               f"{run.stack_info['commit']} and the fit made by `{run.fit_info['command']}` at commit "
               f"{run.fit_info['commit']}.\n")
    out.append("## Designs\n")
    out.append("Each design is mapped by Yosys, placed, repaired and routed globally on met1 and met2 by OpenROAD. "
               "A net's length on a layer is the sum of its routed segments there, and the sums over every net, "
               "clock nets included, are held to the router's own per-layer totals.\n")
    out.append(markdown_table(["design", "cells", "nets", "clock nets"] + [f"{layer} (um)" for layer in LAYERS]
                              + [f"router {layer} (um)" for layer in LAYERS] + ["sum error (%)"],
                              design_rows(run)))
    table = run.table
    out.append("## Fanout table\n")
    out.append(f"`fanout_length` at fanout f is the median routed length of the signal nets with f sinks over both "
               f"designs, for every fanout with at least {MIN_NETS} nets. The {table.clock_nets} clock nets are left "
               f"out, because no clock tree is built. `slope` is the least-squares slope through the tabulated "
               f"points, {table.slope_um:.4f} um per fanout (intercept {table.intercept_um:.4f} um), and extends "
               f"the table past fanout {table.rows[-1].fanout}.\n")
    names = [design.name for design in run.designs]
    counts = {(design.name, row.fanout): sum(1 for net in design.nets if not net.clock and net.fanout == row.fanout)
              for design in run.designs for row in table.rows}
    out.append(markdown_table(["fanout"] + [f"nets of {name}" for name in names] + ["nets", "median length (um)"],
                              [[str(row.fanout)] + [str(counts[(name, row.fanout)]) for name in names]
                               + [str(row.nets), f"{row.length_um:.3f}"] for row in table.rows]))
    if table.skipped:
        out.append("Fanouts with too few nets: " + ", ".join(f"{fanout} ({count})" for fanout, count in table.skipped)
                   + ".\n")
    shares = ", ".join(f"{layer} {share * 100:.2f} %" for layer, share in run.shares.items())
    out.append(f"The signal nets' routed length is {shares}, and the group's R and C are the layers' values "
               f"weighted by these shares.\n")
    out.append("## Corners\n")
    out.append("A layer's C is its bus total (Cg + 2 Cp of the middle wire) and its R the minimum single's, from "
               "the fit's order-2 models. `typical` is nominal. `cworst` and `cbest` are the vertices of the box of "
               "three sigma with the greatest and least group C, and `rcworst` and `rcbest` those of R C, picked by "
               "the drive step's worst-corner picker. R carries each layer's tc1 and tc2 about the kit's 30 C.\n")
    out.append(markdown_table(["corner", "vertex", "temperature (C)"] + [f"{layer} R (ohm/um)" for layer in LAYERS]
                              + [f"{layer} C (aF/um)" for layer in LAYERS]
                              + ["group R (ohm/um)", "group C (aF/um)", "Liberty file"], corner_rows(run)))
    out.append("## Read checks\n")
    readback = run.worst_readback
    out.append(f"OpenSTA read every Liberty file with the kit's Liberty and a mapped design, and OpenROAD read every "
               f"Tcl file after the technology LEF. They printed {run.read_messages} errors and warnings "
               f"(`read_messages`). The greatest difference of a value read back from the one written is "
               f"{readback.error_pct:.3g} % (`readback_error_pct`, {_what(readback)}). OpenSTA prints no "
               f"wire-load resistance, so the group's R is read back with liberty-parser, which is not the timer's "
               f"own reading.\n")
    worst = run.worst_length
    out.append(f"The worst per-layer length sum is {worst[1]:.4f} % from the router's total "
               f"(`length_sum_error_pct`, {worst[0]}, {worst[2]}).\n")
    if run.heldout is not None:
        out += heldout_text(run)
    path.write_text("\n".join(out), encoding="utf-8")


COLUMNS = {"platform": "the platform's setRC.tcl", "suvira": "suvira's typical Tcl file at 25 C"}
# Nets longer than this show the estimate's length against the routed segments
LONG_NET_UM = 20.0


def port_nets(netlist):
    """Names of the nets that reach a port of the netlist's module, bits of a bus included."""
    import re

    names = set()
    text = netlist.read_text(encoding="utf-8", errors="replace")
    for match in re.finditer(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", text, re.MULTILINE):
        high, low = match.group(2), match.group(3)
        # Take escaped identifiers, such as \req_msg[0] after splitnets, without their backslash
        for name in (word.strip().removeprefix("\\") for word in match.group(4).split(",")):
            if high is None:
                names.add(name)
            else:
                step = 1 if int(high) >= int(low) else -1
                names |= {f"{name}[{bit}]" for bit in range(int(low), int(high) + step, step)}
    return names


def _ff(value):
    return f"{value * 1e15:.3f}"


def _pct(value):
    return f"{value:+.1f}"


def heldout_text(run):
    from suvira.wlm.heldout import text_histogram

    held = run.heldout
    design = held.design
    out = ["## Held-out design\n"]
    out.append(f"`{held.sources.name}` of OpenROAD-flow-scripts (`{shown_path(held.sources.verilog)}` with "
               f"`{shown_path(held.sources.sdc)}`), "
               f"which the wire-load fit never saw, was mapped, repaired and routed by the same scripts: "
               f"{design.cells} cells, {len(held.nets)} signal nets compared and {held.clock_nets} clock net left "
               f"out. Each net's wire capacitance under the `typical` group at 25 C in OpenSTA is set against "
               f"OpenROAD's `estimate_parasitics -global_routing` with the platform's own `{held.sources.set_rc.name}`, "
               f"which suvira did not write (column platform), and with suvira's typical Tcl file at 25 C, which "
               f"isolates the length model from the per-um values (column suvira). An error is (wire load - "
               f"estimate) / estimate. Pin capacitance is the same on every side and is not part of the error.\n")
    rows = [[column, _pct(summary.median_error_pct), f"{summary.median_abs_error_pct:.1f}",
             f"{summary.share_within * 100:.1f}", str(len(summary.misses))]
            for column, summary in held.summaries.items()]
    out.append(markdown_table(["column", "median error (%)", "median absolute error (%)", "within 25 % (%)",
                               "nets beyond 25 %"], rows))
    out.append(f"The median absolute error against the platform's estimate is the recorded goal figure "
               f"`heldout_median_error_pct`, {held.summaries['platform'].median_abs_error_pct:.2f} %.\n")
    ports = port_nets(design.routed)
    groups = {"I/O nets": [net for net in held.nets if net.name in ports],
              "other nets": [net for net in held.nets if net.name not in ports]}
    rows = [[label, str(len(nets)), _pct(statistics.median(net.error_pct("platform") for net in nets))]
            for label, nets in groups.items() if nets]
    out.append("Nets that reach a port of the design (I/O nets) run from wherever the pin was placed, so their "
               "length follows pin placement and not their fanout:\n")
    out.append(markdown_table(["nets", "count", "median error against platform (%)"], rows))
    typical = next(item for item in run.written if item.corner == "typical" and item.temp == 25.0)
    ratios = [net.suvira_f / (typical.wire_load.c_af_per_um * 1e-18) / net.length_um for net in held.nets
              if net.length_um > LONG_NET_UM]
    if ratios:
        out.append(f"The estimate also draws the wire from each pin to its gcell, which the router's segments leave "
                   f"out. With suvira's per-um values, the estimate's wire over the group's C is "
                   f"{statistics.median(ratios):.2f} times the routed length in the median over the {len(ratios)} "
                   f"nets longer than {LONG_NET_UM:g} um, and "
                   f"{sum(1 for net in held.nets if net.length_um == 0)} nets have no routed segment at all.\n")
    for column in held.summaries:
        errors = [net.error_pct(column) for net in held.nets]
        out.append(f"Errors against {COLUMNS[column]}, in bins of 10 %:\n")
        out.append("```\n" + "\n".join(text_histogram(errors)) + "\n```\n")
    misses = sorted({net.name: net for summary in held.summaries.values() for net in summary.misses}.values(),
                    key=lambda net: (-abs(net.error_pct("platform")), net.name))
    out.append(f"Nets beyond 25 % in either column, by their error against the platform's estimate "
               f"({len(misses)} nets):\n")
    out.append(markdown_table(["net", "fanout", "length (um)", "wire load (fF)", "platform (fF)", "suvira (fF)",
                               "pin (fF)", "against platform (%)", "against suvira (%)"],
                              [[net.name, str(net.fanout), f"{net.length_um:.1f}", _ff(net.wire_load_f),
                                _ff(net.platform_f), _ff(net.suvira_f), _ff(net.pin_f), _pct(net.error_pct("platform")),
                                _pct(net.error_pct("suvira"))] for net in misses]))
    out.append("The plots `plots/heldout_errors.png` (both columns' histograms) and `plots/heldout_nets.png` (wire "
               "load against each estimate per net, log axes) are in the output folder.\n")
    return out


def write_nets(run, path):
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(["design", "net", "fanout", "clock"] + [f"{layer}_um" for layer in LAYERS])
        for design in run.designs:
            for net in design.nets:
                writer.writerow([design.name, net.name, net.fanout, net.clock]
                                + [net.lengths[layer] for layer in LAYERS])


def write_heldout(run, path):
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(["net", "fanout", "length_um", "wire_load_f", "platform_f", "suvira_f", "pin_f",
                         "error_platform_pct", "error_suvira_pct"])
        for net in run.heldout.nets:
            writer.writerow([net.name, net.fanout, net.length_um, net.wire_load_f, net.platform_f, net.suvira_f,
                             net.pin_f, net.error_pct("platform"), net.error_pct("suvira")])


def write_plots(run, folder):
    """The held-out errors' histograms, and wire load against each estimate per net on log axes."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    held = run.heldout
    folder.mkdir(parents=True, exist_ok=True)
    figure, plot = plt.subplots(figsize=(6, 4))
    for column in held.summaries:
        errors = [max(-100.0, min(200.0, net.error_pct(column))) for net in held.nets]
        plot.hist(errors, bins=30, range=(-100, 200), alpha=0.5, label=f"against {column}")
    plot.axvline(-25, color="grey", linestyle=":")
    plot.axvline(25, color="grey", linestyle=":")
    plot.set_xlabel("(wire load - estimate) / estimate (%), clipped to -100..200")
    plot.set_ylabel("nets")
    plot.set_title(f"{held.design.name}: wire-load capacitance against the global-route estimates")
    plot.legend()
    figure.tight_layout()
    figure.savefig(folder / "heldout_errors.png", dpi=80)
    plt.close(figure)

    figure, plot = plt.subplots(figsize=(6, 4))
    for column in held.summaries:
        pairs = [(getattr(net, f"{column}_f") * 1e15, net.wire_load_f * 1e15) for net in held.nets
                 if getattr(net, f"{column}_f") > 0]
        plot.scatter([x for x, _ in pairs], [y for _, y in pairs], s=8, label=column)
    low = min(net.wire_load_f for net in held.nets) * 1e15
    high = max(max(net.wire_load_f, net.platform_f, net.suvira_f) for net in held.nets) * 1e15
    plot.plot([low, high], [low, high], color="grey", linewidth=0.8)
    plot.set_xscale("log")
    plot.set_yscale("log")
    plot.set_xlabel("global-route estimate (fF)")
    plot.set_ylabel("wire load, typical at 25 C (fF)")
    plot.set_title(f"{held.design.name}: wire capacitance per net")
    plot.legend()
    figure.tight_layout()
    figure.savefig(folder / "heldout_nets.png", dpi=80)
    plt.close(figure)


def write_outputs(run, folder):
    write_report(run, folder / "report.md")
    write_nets(run, folder / "nets.csv")
    if run.heldout is not None:
        write_heldout(run, folder / "heldout.csv")
        write_plots(run, folder / "plots")
    (folder / "figures.txt").write_text("\n".join(figure_lines(run)) + "\n", encoding="utf-8")
