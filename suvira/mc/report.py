"""Monte Carlo report, figures and plots."""

import csv

from suvira.folders import markdown_table
from suvira.mc import ORDER, RECORD_TOLERANCE


def _point(point):
    return "(" + ", ".join(f"{value:+.4f}" for value in point) + ")"


def class_rows(context):
    """One table row per class: means, sigmas, sigma_error, its bound, the ratio and the worst sample."""
    result, points = context["result"], context["draw"].points
    rows = []
    for item in result.classes:
        poly_mean, poly_sigma = item.poly_stats
        direct_mean, direct_sigma = item.direct_stats
        index, worst_pct = item.worst
        judged = "left out (mc record)" if item.layer in result.records else ("misses" if item.misses else "passes")
        rows.append([item.layer, item.name, item.structure, item.unit, f"{poly_mean:.5g}", f"{direct_mean:.5g}",
                     f"{item.mean_error:.4g}", f"{poly_sigma:.5g}", f"{direct_sigma:.5g}", f"{item.sigma_error:.4g}",
                     f"{item.limit:g}", "" if item.sigma_ratio is None else f"{item.sigma_ratio:.4f}",
                     f"{worst_pct:.3f}", index,
                     _point(points[index]), judged])
    return rows


CLASS_HEADER = ["layer", "class", "structure", "unit", "mean poly", "mean direct", "mean error", "sigma poly",
                "sigma direct", "sigma_error", "max", "sigma poly / direct", "worst %", "sample",
                "(dw, dtm, dtox)", "state"]


def _skipped(context):
    skipped = context["plan"].skipped
    if not skipped:
        return "No layer of the stack is skipped.\n"
    return "".join(f"- {layer} is skipped: {reason}\n" for layer, reason in skipped.items())


def _records(context):
    result = context["result"]
    lines = []
    if not result.records:
        lines.append("No layer has a `left_out` record of the mc gate.\n")
    for layer, record in sorted(result.records.items()):
        figures = ", ".join(f"{key} {value:g}" for key, value in record.items() if key != "reason")
        lines.append(f"- {layer} is left out by the mc gate ({figures}): {record['reason']}\n")
    found = messages(result)
    if found:
        lines.append("\nTo act on:\n\n" + "".join(f"- {line}\n" for line in found))
    return "".join(lines)


def header(context):
    draw = context["draw"]
    model, info = context["model"], context["stack_info"]
    varied = ", ".join(f"d{name}" for name in draw.varied)
    return (f"Made by `{context['command']}` with configuration `{context['config']}` at commit {context['commit']}, "
            f"from the stack `{context['stack_folder']}` (made by `{info['command']}` at commit {info['commit']}) "
            f"and the fit `{context['fit_folder']}` (made by `{model['command']}` at commit {model['commit']}). "
            f"{context['count']} samples of {varied} from independent Gaussians of sigma {draw.sigma:.2%}, "
            f"seed {draw.seed}; {draw.redrawn} draws fell outside the fitted box and were redrawn. "
            f"The order-{ORDER} polynomial was evaluated on every sample at once, and the same samples were "
            f"solved directly ({context['direct_solves']} solves, the nominal point of each structure included, "
            f"{context['solve_s']:.0f} s on {context['workers']} workers; the whole step took "
            f"{context['elapsed_s']:.0f} s).\n")


def _explain():
    return ("`sigma_error` is |sigma poly - sigma direct| in the class's unit, and `mean error` is |mean poly - "
            "mean direct|; both sigmas are sample standard deviations (n - 1) over the same samples. `worst %` is "
            "the greatest |poly - direct| / direct over the samples, at the sample shown. A least-squares order-2 "
            "fit over the +-5 sigma box overstates the sigma of R, because R has cubic terms in dw and dtm, so the "
            "ratio column shows how far. The direct R is the closed form Rs / (w_e t) of the stack step, and the "
            "direct C, Cp and bus total are solver runs.\n")


def report_text(context):
    result = context["result"]
    out = ["# suvira Monte Carlo report\n\n", header(context), "\n## Classes\n\n", _explain(), "\n",
           markdown_table(CLASS_HEADER, class_rows(context)), "\n## Layers\n\n", _skipped(context), "\n",
           _records(context), f"\nAn mc record is held to the run within {RECORD_TOLERANCE:g} in its class unit.\n",
           "\n## Figures\n\n```\n", "".join(line + "\n" for line in figure_lines(result)), "```\n",
           "\n## Plots\n\nUnder `plots/` of the output folder: for each class, `LAYER_CLASS_pdf.png` holds the "
           "probability densities of the polynomial and of the direct values on one axis, and "
           "`LAYER_CLASS_error.png` the histogram of the per-sample relative error poly - direct.\n"]
    return "".join(out)


def summary_text(context):
    """The short report for reports/mc.md: the header, the class table, the skipped layers and the figures."""
    result = context["result"]
    return "".join(["# Monte Carlo\n\n", header(context), "\n", _explain(), "\n",
                    markdown_table(CLASS_HEADER, class_rows(context)), "\n", _skipped(context), "\n",
                    _records(context), "\nFigures, as the bench prints them:\n\n```\n",
                    "".join(line + "\n" for line in figure_lines(result)), "```\n"])


def write_plots(folder, context):
    """Two PNG plots per class: the densities of both kinds, and the histogram of the relative error."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from scipy.stats import gaussian_kde

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for item in context["result"].classes:
        low = min(item.poly.min(), item.direct.min())
        high = max(item.poly.max(), item.direct.max())
        pad = 0.1 * (high - low) or 1e-3 * max(abs(high), 1.0)
        axis = [low - pad + (high - low + 2 * pad) * step / 399 for step in range(400)]
        figure, plot = plt.subplots(figsize=(6, 4))
        for values, label in ((item.poly, f"order-{ORDER} polynomial"), (item.direct, "direct")):
            # Draw a density curve only where the values spread, because a kernel estimate needs a spread
            if values.max() > values.min():
                line, = plot.plot(axis, gaussian_kde(values)(axis), label=label)
                plot.hist(values, bins=30, density=True, alpha=0.25, color=line.get_color())
            else:
                plot.axvline(values[0], label=f"{label}, one value")
        plot.set_xlabel(f"{item.name} of {item.structure} ({item.unit})")
        plot.set_ylabel("probability density")
        plot.set_title(f"{item.layer} {item.name}: sigma_error {item.sigma_error:.3g} {item.unit}")
        plot.legend()
        figure.tight_layout()
        path = folder / f"{item.layer}_{item.name}_pdf.png"
        figure.savefig(path, dpi=80)
        plt.close(figure)
        written.append(path)

        figure, plot = plt.subplots(figsize=(6, 4))
        plot.hist(item.relative_error_pct, bins=30)
        plot.set_xlabel("(poly - direct) / direct (%)")
        plot.set_ylabel("samples")
        plot.set_title(f"{item.layer} {item.name} of {item.structure}")
        figure.tight_layout()
        path = folder / f"{item.layer}_{item.name}_error.png"
        figure.savefig(path, dpi=80)
        plt.close(figure)
        written.append(path)
    return written


def write_outputs(folder, context):
    """figures.txt, samples.csv, report.md, summary.md and the plots."""
    result = context["result"]
    (folder / "figures.txt").write_text("".join(line + "\n" for line in figure_lines(result)))
    write_samples(folder / "samples.csv", context)
    write_plots(folder / "plots", context)
    (folder / "report.md").write_text(report_text(context))
    (folder / "summary.md").write_text(summary_text(context))


def figure_lines(result):
    """The bench's figures, as 'name = value' lines for sign-off, each value in full."""
    lines = [f"{item.figure} = {float(item.sigma_error)!r}" for item in result.judged()]
    lines.append(f"left_out_stale_layers = {len(result.stale_layers)}")
    return lines


def messages(result):
    """What the user must act on: misses not named, and mc records that are no longer true."""
    lines = []
    for layer in result.unlisted:
        missed = [f"{item.name} {item.sigma_error:.4g} {item.unit} against {item.limit:g}"
                  for item in result.classes if item.layer == layer and item.misses]
        lines.append(f"{layer} misses {', '.join(missed)} and has no left_out record with gate mc")
    for layer in result.stale:
        lines.append(f"{layer} has an mc left_out record but every class passes now; remove the record")
    for layer, key, recorded, measured in result.drift:
        lines.append(f"{layer} mc left_out record {key} is {recorded:.4g} but the run gives {measured:.4g}; "
                     f"correct the record")
    for layer in result.unmeasured:
        lines.append(f"{layer} has an mc left_out record but the run did not measure it, so the record can't be "
                     f"judged; remove it or keep the layer")
    return lines


def write_samples(path, context):
    """One row per sample: its point, and each class's polynomial and direct values."""
    result, points = context["result"], context["draw"].points
    header = ["index", "dw", "dtm", "dtox"]
    for item in result.classes:
        header += [f"{item.name}_{item.layer}_poly", f"{item.name}_{item.layer}_direct"]
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for index, point in enumerate(points):
            row = [index] + [f"{value:.9g}" for value in point]
            for item in result.classes:
                row += [f"{item.poly[index]:.9g}", f"{item.direct[index]:.9g}"]
            writer.writerow(row)
