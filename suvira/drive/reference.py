"""Kit reference: a driver against its cell's Liberty tables."""

import math
import os
import statistics
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from suvira.drive.decks import EDGES, current_deck
from suvira.drive.drivers import DriveError, driver_supply, read_drive
from suvira.drive.reference_deck import (DRIVE_RESISTANCE_SHARE, SELF_FF_PER_UM, STEP_FLOOR_S, checked_points,
                                         full_ramp, point_name, point_window, reference_deck)
from suvira.folders import staged

# Tables of each far-end edge: the output falls when the input rises
TABLES = {"fall": ("cell_fall", "fall_transition"), "rise": ("cell_rise", "rise_transition")}
REFERENCE_KEYS = ("driver", "cell", "corner", "median_error_max_pct")
@dataclass(frozen=True)
class ReferenceSetup:
    driver: object
    cell: str
    corner: object
    limit: float


@dataclass(frozen=True)
class Comparison:
    """One table entry against ngspice at its index point."""

    table: str
    row: int                      # index of the input transition
    column: int                   # index of the load
    transition: float             # seconds
    load: float                   # farads
    table_value: float            # seconds
    ngspice: float                # seconds

    @property
    def error_pct(self):
        # Take the table's magnitude, because cell_fall reads below zero at a slow ramp into a small load
        if self.table_value == 0.0:
            return 0.0 if self.ngspice == 0.0 else math.inf
        return abs(self.ngspice - self.table_value) / abs(self.table_value) * 100.0


def read_reference(config, setup):
    """The [drive.reference] table: the driver, its cell, the corner and the bound."""
    where = config.source or "the configuration"
    raw = config.raw.get("drive", {}).get("reference")
    if not isinstance(raw, dict):
        raise DriveError(f"{where} has no [drive.reference] table")
    missing = [key for key in REFERENCE_KEYS if key not in raw]
    unknown = sorted(set(raw) - set(REFERENCE_KEYS))
    if missing or unknown:
        raise DriveError(f"{where}: [drive.reference] lacks {', '.join(missing) or 'nothing'} and has unknown "
                         f"keys {', '.join(unknown) or 'none'}")
    drivers = {driver.name: driver for driver in setup.drivers}
    corners = {corner.name: corner for corner in setup.corners}
    if raw["driver"] not in drivers:
        raise DriveError(f"{where}: [drive.reference] driver {raw['driver']!r} is not a configured driver")
    if raw["corner"] not in corners:
        raise DriveError(f"{where}: [drive.reference] corner {raw['corner']!r} is not a configured corner")
    limit = raw["median_error_max_pct"]
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not limit > 0:
        raise DriveError(f"{where}: [drive.reference] median_error_max_pct must be above 0, not {limit!r}")
    return ReferenceSetup(drivers[raw["driver"]], str(raw["cell"]), corners[raw["corner"]], float(limit))


def check_library_corner(header, corner, source):
    """Fail unless the Liberty file was characterised at the corner's supply and temperature."""
    from suvira.kit.liberty import parse_header

    attributes = parse_header(header, source)
    for name, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        try:
            found = float(attributes[name])
        except (KeyError, TypeError, ValueError):
            raise DriveError(f"{source} gives no {name}") from None
        if abs(found - wanted) > 1e-9:
            raise DriveError(f"{source} has {name} {found:g}, but corner {corner.name} runs at {wanted:g}")


# Figures

def median(values):
    values = list(values)
    if not values:
        raise DriveError("there is no error to take the median of")
    return statistics.median(values)


def compare(tables, values):
    """Every table entry against the deck's value at its index point."""
    found = []
    for edge, (delay_table, slew_table) in TABLES.items():
        for table_name, quantity in ((delay_table, "delay"), (slew_table, "slew")):
            table = tables[table_name]
            for row, transition in enumerate(table.transitions):
                for column, load in enumerate(table.loads):
                    printed = f"{point_name(edge, row, column)}_{quantity}"
                    if printed not in values:
                        raise DriveError(f"the reference deck did not print {printed}")
                    found.append(Comparison(table_name, row, column, transition, load, table.values[row][column],
                                            values[printed]))
    return found


@dataclass(frozen=True)
class StepCheck:
    name: str
    value: float
    fine: float

    @property
    def error_pct(self):
        # Take the fine value's magnitude, because a slow ramp into a small load gives a delay below zero
        if not math.isfinite(self.fine):
            return math.inf
        return abs(self.value - self.fine) / max(abs(self.fine), STEP_FLOOR_S) * 100.0


def step_checks(values, checked):
    found = []
    for edge, row, column in sorted(checked):
        for quantity in ("delay", "slew"):
            name = f"{point_name(edge, row, column)}_{quantity}"
            fine = f"fine_{name}"
            if name not in values or fine not in values:
                raise DriveError(f"the reference deck did not print {name} and {fine}")
            found.append(StepCheck(name, values[name], values[fine]))
    return found


@dataclass
class ReferenceRun:
    reference: ReferenceSetup
    command: str
    commit: str
    config: str
    liberty: str
    supply: float = 0.0
    currents: dict = field(default_factory=dict)     # "n" and "p" -> amperes
    comparisons: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    deck_seconds: float = 0.0
    cached: bool = False
    seconds: float = 0.0

    @property
    def median_error_pct(self):
        return median(item.error_pct for item in self.comparisons)

    def table_median(self, name):
        return median(item.error_pct for item in self.comparisons if item.table == name)

    def table_worst(self, name):
        items = [item for item in self.comparisons if item.table == name]
        found = items[0]
        for item in items[1:]:
            if item.error_pct > found.error_pct:
                found = item
        return found

    @property
    def worst_step(self):
        found = self.steps[0]
        for item in self.steps[1:]:
            if item.error_pct > found.error_pct:
                found = item
        return found

    @property
    def misses(self):
        return self.median_error_pct > self.reference.limit


def run_reference(config, out, cache, command, commit, workers=None, log=sys.stdout):
    """Run the reference deck into OUT; the folder appears only when the deck ran and every value was read."""
    from suvira.drive.reference_report import write_outputs
    from suvira.drive.run import kit_files
    from suvira.kit.devices import device_class
    from suvira.kit.liberty import parse_cell_tables, read_cell_text, read_thresholds
    from suvira.spice.ngspice import Deck, run_decks

    started = time.monotonic()
    setup = read_drive(config)
    reference = read_reference(config, setup)
    files = kit_files(config, setup)
    liberty = files["thresholds"]
    header, text = read_cell_text(liberty, reference.cell)
    tables = parse_cell_tables(header, text, reference.cell, liberty)
    check_library_corner(header, reference.corner, liberty)
    thresholds = read_thresholds(liberty)
    grid = tables.tables["cell_fall"]
    for table in tables.tables.values():
        if (table.transitions, table.loads) != (grid.transitions, grid.loads):
            raise DriveError(f"{table.name} of {reference.cell} has other index points than cell_fall")
    driver, corner = reference.driver, reference.corner
    supply = driver_supply(setup, corner, device_class(driver.n)[1])
    run = ReferenceRun(reference, command, commit, config.source, str(liberty), supply)
    workers = workers or config.workers or len(os.sched_getaffinity(0))
    print(f"kit: {driver.name} against {reference.cell} at {corner.name}, {len(grid.transitions)} x "
          f"{len(grid.loads)} points", file=log, flush=True)

    out = Path(out)
    with staged(out) as folder:
        runs = folder / "runs"

        # Measure the on-currents that the windows are estimated from
        current_text, current_names = current_deck(corner, files["spice_lib"], (driver,), {driver.name: supply})
        results = run_decks([Deck(f"current_{corner.name}", current_text, current_names)], runs, cache,
                            files["spinit"], workers)
        values = results[f"current_{corner.name}"].values
        run.currents = {polarity: values[f"{driver.name}_{polarity}_driver"] for polarity in ("n", "p")}
        if not all(current > 0 for current in run.currents.values()):
            raise DriveError(f"{driver.name} on-currents at {corner.name} are not positive: {run.currents}")

        # Estimate each point's window and run the grid
        self_f = SELF_FF_PER_UM * 1e-15 * driver.fingers * (driver.n_w_um + driver.p_w_um)
        windows = {}
        for edge in EDGES:
            resistance = DRIVE_RESISTANCE_SHARE * supply / run.currents["n" if edge == "fall" else "p"]
            for row, transition in enumerate(grid.transitions):
                ramp = full_ramp(transition, thresholds, edge)
                for column, load in enumerate(grid.loads):
                    windows[(edge, row, column)] = point_window(ramp, resistance, load, self_f)
        checked = checked_points(len(grid.transitions), len(grid.loads))
        deck_text, names = reference_deck(reference, supply, files["spice_lib"], thresholds, tables.tables, windows,
                                          checked)
        deck = Deck(f"reference_{driver.name}_{corner.name}", deck_text, names)
        result = run_decks([deck], runs, cache, files["spinit"], workers)[deck.name]
        run.deck_seconds, run.cached = result.seconds, result.cached
        run.comparisons = compare(tables.tables, result.values)
        run.steps = step_checks(result.values, checked)
        run.seconds = time.monotonic() - started
        write_outputs(run, folder)
    return run


def print_result(run, stream=None):
    from suvira.drive.reference_report import figure_lines, summary_lines

    stream = stream or sys.stdout
    for line in summary_lines(run):
        print(f"kit: {line}", file=stream)
    for line in figure_lines(run):
        print(line, file=stream)
