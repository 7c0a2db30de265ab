"""Drive gate plots."""

import math
import re
from pathlib import Path

from suvira.drive.drivers import DriveError
from suvira.drive.gate import FLOOR_S, GATED_SOURCE

EDGES = ("fall", "rise")
EDGE_COLOURS = {"fall": "tab:blue", "rise": "tab:red"}
# Direct values are filled, the polynomial orders hollow
SOURCE_STYLES = {
    "direct": ("o", "direct", True),
    "order1": ("^", "order 1", False),
    "order2": ("s", "order 2", False),
}
ERROR_LABEL = f"|poly - direct| / max(direct, {FLOOR_S * 1e12:g} ps) (%)"


def _first_seen(values):
    return list(dict.fromkeys(values))


def _point_key(name):
    # Sort held-out points by the number in their name, so held10 follows held9
    digits = re.findall(r"\d+", name)
    return (int(digits[-1]) if digits else math.inf, name)


def _delay_values(errors):
    """Delays in ps per (source, edge, point) of one panel, the direct ones under "direct"."""
    values = {}
    for error in errors:
        values.setdefault(("direct", error.edge), {}).setdefault(error.point, error.direct * 1e12)
        values.setdefault((error.source, error.edge), {})[error.point] = error.poly * 1e12
    return values


def _delay_figure(plt, driver, errors):
    panels = _first_seen((error.corner, error.line) for error in errors)
    columns = min(2, len(panels))
    rows = math.ceil(len(panels) / columns)
    figure, axes = plt.subplots(rows, columns, figsize=(6 * columns, 4 * rows), squeeze=False)

    for index, (corner, line) in enumerate(panels):
        plot = axes[index // columns][index % columns]
        group = [error for error in errors if (error.corner, error.line) == (corner, line)]
        points = sorted(_first_seen(error.point for error in group), key=_point_key)
        position = {point: place for place, point in enumerate(points)}
        values = _delay_values(group)

        # Draw each source and edge as its own series
        for source, (marker, label, filled) in SOURCE_STYLES.items():
            for edge in EDGES:
                found = values.get((source, edge))
                if not found:
                    continue
                colour = EDGE_COLOURS[edge]
                named = sorted(found, key=_point_key)
                plot.plot([position[point] for point in named], [found[point] for point in named],
                          linestyle="none", marker=marker, markersize=7 if filled else 9, color=colour,
                          markerfacecolor=colour if filled else "none", label=f"{label}, {edge}")

        plot.set_xticks(range(len(points)))
        plot.set_xticklabels(points)
        plot.set_xlabel("held-out point")
        plot.set_ylabel("far-end delay (ps)")
        plot.set_title(f"{driver}: {corner}, {line} line")
        plot.legend(fontsize="small")

    # Hide the spare panel of an odd count
    for index in range(len(panels), rows * columns):
        axes[index // columns][index % columns].set_visible(False)
    figure.tight_layout()
    return figure


def _error_figure(plt, driver, errors):
    figure, plot = plt.subplots(figsize=(6, 4))
    series = [[error.error_pct for error in errors if error.quantity == quantity] for quantity in ("delay", "slew")]
    plot.hist(series, bins=20, label=["delay", "slew"])
    plot.set_xlabel(ERROR_LABEL)
    plot.set_ylabel("errors")
    plot.set_title(f"{driver}: order-2 errors at the held-out points")
    plot.legend()
    figure.tight_layout()
    return figure


def write_plots(errors, folder):
    """Write a delay and an error plot per driver into FOLDER, and return their paths in order."""
    errors = list(errors)
    if not errors:
        raise DriveError("there is no held-out point error to plot")

    # Check every driver before writing anything
    drivers = _first_seen(error.driver for error in errors)
    for driver in drivers:
        own = [error for error in errors if error.driver == driver]
        if not any(error.source == GATED_SOURCE for error in own):
            raise DriveError(f"driver {driver} has no order-2 error to plot")
        if not any(error.quantity == "delay" for error in own):
            raise DriveError(f"driver {driver} has no far-end delay to plot")

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for driver in drivers:
        own = [error for error in errors if error.driver == driver]

        # Write the delays
        figure = _delay_figure(plt, driver, [error for error in own if error.quantity == "delay"])
        path = folder / f"delay_{driver}.png"
        figure.savefig(path, dpi=80)
        plt.close(figure)
        written.append(path)

        # Write the order-2 error histogram
        figure = _error_figure(plt, driver, [error for error in own if error.source == GATED_SOURCE])
        path = folder / f"errors_{driver}.png"
        figure.savefig(path, dpi=80)
        plt.close(figure)
        written.append(path)
    return written
