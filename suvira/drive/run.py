"""Drive step: inverter drivers on the nominal wire in ngspice."""

import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from suvira.drive.decks import (EDGES, FINE, FINE_STEP, FINE_WINDOW, LinePoint, Window, current_deck, deck_lines,
                                drive_deck, drive_window, line_deck, result_names)
from suvira.drive.drivers import (DriveError, driver_supply, parse_temps, parse_wire, pick_corners, pick_drivers,
                            read_drive)
from suvira.drive.gate import judge, point_errors
from suvira.errors import SuviraError
from suvira.folders import staged

PARTS = ("line", "current", "wire")
STACK_MAKER = "suvira stack"

# Hand estimate of a driver's switching resistance, as a share of supply over on-current. The usual 0.75
# keeps every estimate near its measured delay (column estimate / delay of reports/drive.md). With 0.35 the
# slow rises at 1.2 V fell to 0.43 of their delay, and three estimates after the second edge ended before
# its slew was measured.
DRIVE_RESISTANCE_SHARE = 0.75
# Gate capacitance of the load inverter for the hand estimate, per um of gate width
LOAD_GATE_FF_PER_UM = 2.0


@dataclass
class Inputs:
    """Everything a run needs, read and checked before any deck runs."""

    setup: object
    parts: tuple
    drivers: tuple
    corners: tuple
    supplies: dict                # (corner name, driver name) -> volts
    wire: object = None
    point: LinePoint = None       # nominal line at the stack's nominal R and Cg
    structure: str = ""
    stack_folder: Path = None
    wire_set: object = None       # every point of the wire decks, from the stack and the fit
    stack_info: dict = None
    tc: tuple = None              # (tc1, tc2, tnom) of the wire's layer
    thresholds: object = None
    files: dict = field(default_factory=dict)
    low_supply_run: bool = True


@dataclass
class Current:
    corner: str
    driver: str
    polarity: str
    supply: float
    driver_a: float
    fingers_a: float

    @property
    def error_pct(self):
        return abs(self.driver_a - self.fingers_a) / self.fingers_a * 100.0


@dataclass
class FarEnd:
    corner: str
    driver: str
    supply: float
    temp: float
    extrapolated: bool
    r_factor: float
    lines: dict                   # line -> point name -> "delay_fall" and so on -> seconds
    window: Window
    deck_seconds: float
    cached: bool
    first: str                    # name of the deck's first point, which the step check runs again
    fine_values: dict = None      # line -> the first point's values at the step check's finer step and longer windows
    fine_window: Window = None
    estimates: dict = None        # (line, edge) -> hand estimate of the first point's delay, seconds

    @property
    def values(self):
        """The first point's far end on the single line."""
        return self.lines["single"][self.first]

    @property
    def least_estimate_share(self):
        """The least of the hand estimates over their measured delays, at the first point."""
        shares = []
        for (line, edge), estimate in self.estimates.items():
            delay = self.lines[line][self.first][f"delay_{edge}"]
            shares.append(estimate / delay if delay > 0 else 0.0)
        return min(shares)

    @property
    def step_errors(self):
        """The first point's delays and slews against the step check's rerun, one per line, quantity and edge."""
        if self.fine_values is None:
            raise DriveError(f"the deck of {self.driver} at {self.corner} has no step check")
        return [StepError(self.corner, self.driver, line, name, self.lines[line][self.first][name],
                          self.fine_values[line][name])
                for line in self.lines for edge in EDGES for name in (f"delay_{edge}", f"slew_{edge}")]


@dataclass(frozen=True)
class StepError:
    """One far-end quantity of a deck's nominal point, at the deck's step and at the fine one."""

    corner: str
    driver: str
    line: str
    name: str                     # "delay_fall" and so on
    value: float
    fine: float

    @property
    def error_pct(self):
        # Count a fine value that is not positive as an endless error, so it always misses
        if not self.fine > 0:
            return math.inf
        return abs(self.value - self.fine) / self.fine * 100.0


@dataclass
class LineCheck:
    hand_s: float
    delay_s: float                # None when the far end never crossed
    far_end_v: float
    error_pct: float
    r_ohm: float
    c_f: float
    sections: int
    limit: float

    @property
    def misses(self):
        return self.error_pct > self.limit


# Reading and checking the inputs

def kit_files(config, setup):
    from suvira.kit import open_kit

    return open_kit(config.pdk, setup.files).files


def read_wire_point(stack_folder, wire):
    """The nominal R and Cg of the wire layer's minimum single, from the stack folder."""
    from suvira.fit.run import read_stack

    folder = Path(stack_folder)
    if not folder.is_dir():
        raise DriveError(f"no stack folder {folder}; {STACK_MAKER} --out {folder} makes it")
    data = read_stack(folder)
    state = data.info["layers"].get(wire.layer)
    if state is None:
        raise DriveError(f"{folder} has no layer {wire.layer}; it holds {', '.join(data.info['layers'])}")
    if state != "kept":
        reason = data.info["left_out"].get(wire.layer, {}).get("reason", "no reason is recorded")
        raise DriveError(f"{wire.layer} is left out by the stack, so it has no wire model: {reason}")
    singles = [structure for structure in data.structures.values()
               if structure.layer == wire.layer and structure.kind == "single"]
    if not singles:
        raise DriveError(f"{folder}/samples.csv holds no single wire of {wire.layer}; rerun {STACK_MAKER}")
    single = min(singles, key=lambda structure: structure.width)
    nominal = single.nominal().values
    return single, LinePoint("nominal", nominal["R"], nominal["Cg"]), data


def check_expected_corner(corners, expect):
    """Fail unless the single corner run has the process, vdd and temperature EXPECT gives (PROCESS,VDD,TEMP)."""
    if expect is None:
        return
    if len(corners) != 1:
        raise DriveError(f"--expect checks one corner, but the run has {len(corners)}")
    words = [word.strip() for word in expect.split(",")]
    if len(words) != 3:
        raise DriveError(f"--expect must read PROCESS,VDD,TEMP, not {expect!r}")
    corner = corners[0]
    try:
        vdd, temp = float(words[1]), float(words[2])
    except ValueError:
        raise DriveError(f"--expect must read PROCESS,VDD,TEMP with numbers, not {expect!r}") from None
    if (words[0], vdd, temp) != (corner.process, corner.vdd, corner.temp):
        raise DriveError(f"corner {corner.name} is {corner.process}, {corner.vdd:g} V, {corner.temp:g} C in the "
                         f"configuration, but the caller runs it as {words[0]}, {vdd:g} V, {temp:g} C")


def read_inputs(config, parts, devices, wire_text, corner_names, temps_text, stack_folder, expect=None,
                fit_folder=None):
    from suvira.kit.devices import check_devices, device_class
    from suvira.kit.liberty import read_thresholds
    from suvira.kit.rc_models import read_temperature_coefficients

    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        raise DriveError(f"--part must be one of {', '.join(PARTS)}, not {', '.join(unknown) or 'nothing'}")
    setup = read_drive(config)
    files = kit_files(config, setup)
    devices = [name.strip() for name in devices if name.strip()]
    check_devices(devices, files["fet_models"])
    drivers = pick_drivers(setup, devices, device_class)
    corners = pick_corners(setup, corner_names, parse_temps(temps_text))
    check_expected_corner(corners, expect)
    supplies = {(corner.name, driver.name): driver_supply(setup, corner, device_class(driver.n)[1])
                for corner in corners for driver in drivers}
    inputs = Inputs(setup, tuple(parts), drivers, corners, supplies, files=files,
                    low_supply_run=any(corner.vdd == setup.low_v for corner in corners))

    if "line" in parts or "wire" in parts:
        if wire_text is None:
            raise DriveError("--wire is needed for the line and wire parts, like --wire met2:1500um")
        inputs.wire = parse_wire(wire_text)
        single, inputs.point, data = read_wire_point(stack_folder, inputs.wire)
        inputs.structure, inputs.stack_info = single.name, data.info
        inputs.stack_folder = Path(stack_folder)
        inputs.tc = read_temperature_coefficients(files["rc_models"], inputs.wire.layer)
    if "wire" in parts:
        from suvira.drive.points import wire_points

        if fit_folder is None:
            raise DriveError("--fit is needed for the wire part, like --fit fit")
        inputs.wire_set = wire_points(data, single, fit_folder, stack_folder)
        inputs.thresholds = read_thresholds(files["thresholds"])
    return inputs


# Hand estimates

def r_factor(tc, temp):
    from suvira.kit.rc_models import resistance_factor

    tc1, tc2, tnom = tc
    return resistance_factor(tc1, tc2, tnom, temp)


def full_ramp(setup, thresholds):
    """The input ramp from 0 to 100 %, whose time between the slew thresholds is input_slew_ps."""
    span = (thresholds.slew_upper_threshold_pct_rise - thresholds.slew_lower_threshold_pct_rise) / 100.0
    return setup.input_slew_ps * 1e-12 / span


def expected_delay(supply, on_current, r_ohm, c_f, load_f):
    """Hand estimate of the far-end 50 % delay of a driver of ON_CURRENT into the line and its load."""
    resistance = DRIVE_RESISTANCE_SHARE * supply / on_current
    return math.log(2) * resistance * (c_f + load_f) + 0.3787 * r_ohm * c_f + math.log(2) * r_ohm * load_f


# Decks

def line_plan(inputs):
    from suvira.spice.ngspice import Deck

    text, hand = line_deck(inputs.point, inputs.wire.length_um, inputs.setup.sections)
    return Deck("line", text, ("line_far_end_v",)), hand


def current_plan(inputs, corner):
    from suvira.spice.ngspice import Deck

    supplies = {driver.name: inputs.supplies[(corner.name, driver.name)] for driver in inputs.drivers}
    text, names = current_deck(corner, inputs.files["spice_lib"], inputs.drivers, supplies)
    return Deck(f"current_{corner.name}", text, names)


@dataclass(frozen=True)
class WirePlan:
    deck: object
    window: Window
    fine: Window                  # None without the step check
    factor: float                 # R(T) / R
    estimates: dict               # (line, edge) -> seconds, at the first point
    points: tuple                 # LinePoints as the deck runs them, R at the corner's temperature


def line_estimates(point, length, supply, currents, load_f):
    """Hand estimates of the far-end delay of each line and edge at POINT, by (line, edge)."""
    capacitances = {"single": point.c_af_per_um}
    if point.coupled:
        # Hold the quiet neighbour as ground, so the victim sees its own Cg and Cp
        capacitances["coupled"] = point.pair_c_af_per_um + point.cp_af_per_um
    r_ohm = point.r_ohm_per_um * length
    return {(line, edge): expected_delay(supply, currents[polarity].driver_a, r_ohm, c_af * 1e-18 * length, load_f)
            for line, c_af in capacitances.items() for edge, polarity in (("fall", "n"), ("rise", "p"))}


def wire_plan(inputs, corner, driver, currents, points=None, step_check=True):
    """DRIVER's deck at CORNER, sweeping POINTS (default: the run's wire points), with its windows and R factor.

    Each edge's window holds its slowest point and line, and its step follows the fastest. With STEP_CHECK
    the first point is run again at the fine step and windows.
    """
    from suvira.spice.ngspice import Deck

    supply = inputs.supplies[(corner.name, driver.name)]
    factor = r_factor(inputs.tc, corner.temp)
    if points is None:
        points = [point.line for point in inputs.wire_set.points]
    points = tuple(point.scaled(factor) for point in points)
    length = inputs.wire.length_um
    load_f = LOAD_GATE_FF_PER_UM * 1e-15 * (driver.load_n_w_um + driver.load_p_w_um)
    sides = {polarity: currents[(corner.name, driver.name, polarity)] for polarity in ("n", "p")}
    every = [line_estimates(point, length, supply, sides, load_f) for point in points]
    slowest = {edge: max(value for estimates in every for (line, side), value in estimates.items() if side == edge)
               for edge in EDGES}
    fastest = {edge: min(value for estimates in every for (line, side), value in estimates.items() if side == edge)
               for edge in EDGES}
    ramp = full_ramp(inputs.setup, inputs.thresholds)
    window = drive_window(ramp, slowest, fastest)
    fine = drive_window(ramp, slowest, fastest, FINE_STEP, FINE_WINDOW) if step_check else None
    text, printed = drive_deck(driver, corner, supply, inputs.files["spice_lib"], inputs.thresholds, points,
                               length, inputs.setup.sections, window, fine)
    return WirePlan(Deck(f"drive_{driver.name}_{corner.name}", text, printed), window, fine, factor, every[0],
                    points)


# Judging

def worst(items, value):
    """The item with the greatest VALUE; the first of equal ones wins."""
    items = list(items)
    if not items:
        raise DriveError("nothing to pick the worst of")
    best = items[0]
    for item in items[1:]:
        if value(item) > value(best):
            best = item
    return best


def read_currents(results, inputs, corners):
    currents = {}
    for corner in corners:
        values = results[f"current_{corner.name}"].values
        for driver in inputs.drivers:
            for polarity in ("n", "p"):
                item = Current(corner.name, driver.name, polarity, inputs.supplies[(corner.name, driver.name)],
                               values[f"{driver.name}_{polarity}_driver"], values[f"{driver.name}_{polarity}_fingers"])
                if not (item.driver_a > 0 and item.fingers_a > 0):
                    raise DriveError(f"{driver.name} {polarity} on-current at {corner.name} is not positive "
                                     f"(driver {item.driver_a:g} A, fingers {item.fingers_a:g} A); see "
                                     f"{results[f'current_{corner.name}'].folder}")
                currents[(corner.name, driver.name, polarity)] = item
    return currents


def line_check(result, hand, inputs):
    """The line alone against 0.3787 R C; a far end that never crossed counts as a 100 % mismatch."""
    far_end = result.values["line_far_end_v"]
    delay = result.values.get("line_delay")
    if far_end <= 0.5 or delay is None:
        error = 100.0
        delay = None
    else:
        error = abs(delay - hand) / hand * 100.0
    length = inputs.wire.length_um
    return LineCheck(hand, delay, far_end, error, inputs.point.r_ohm_per_um * length,
                     inputs.point.c_af_per_um * 1e-18 * length, inputs.setup.sections, inputs.setup.line_hand_max_pct)


def point_values(result, name, line):
    """Far-end delays and slews that RESULT printed for LINE at the point NAME, by quantity and edge."""
    names = result_names(name, line)
    missing = [printed for printed in names if printed not in result.values]
    if missing:
        raise DriveError(f"deck {result.deck} did not print {', '.join(missing)}; see {result.folder}")
    return {printed.removeprefix(f"{name}_{line}_"): result.values[printed] for printed in names}


def far_end(result, corner, driver, supply, plan):
    from suvira.kit.rc_models import is_extrapolated

    lines = deck_lines(plan.points)
    values = {line: {point.name: point_values(result, point.name, line) for point in plan.points} for line in lines}
    fine = {line: point_values(result, FINE, line) for line in lines} if plan.fine is not None else None
    return FarEnd(corner.name, driver.name, supply, corner.temp, is_extrapolated(corner.temp), plan.factor, values,
                  plan.window, result.seconds, result.cached, plan.points[0].name, fine, plan.fine, plan.estimates)


# Running

@dataclass
class DriveRun:
    inputs: Inputs
    command: str
    commit: str
    config: str
    line: LineCheck = None
    currents: dict = None
    far_ends: list = field(default_factory=list)
    errors: list = field(default_factory=list)        # PointError of every held-out point, both orders
    gate: object = None                               # GateResult over the far ends
    deck_times: dict = field(default_factory=dict)    # deck name -> (seconds, cached)
    seconds: float = 0.0

    @property
    def worst_current(self):
        return worst(self.currents.values(), lambda item: item.error_pct) if self.currents else None

    @property
    def worst_step(self):
        """The greatest step error, over decks, edges and the delay and slew of each."""
        if not self.far_ends:
            return None
        return worst([error for item in self.far_ends for error in item.step_errors], lambda error: error.error_pct)

    @property
    def step_misses(self):
        return self.worst_step.error_pct > self.inputs.setup.step_error_max_pct

    @property
    def current_misses(self):
        return self.worst_current.error_pct > self.inputs.setup.on_current_max_pct


def run_drive(config, parts, devices, wire_text, corner_names, temps_text, stack_folder, out, cache, command,
              commit, workers=None, expect=None, log=sys.stdout, fit_folder=None):
    """Run the asked parts into OUT; the folder appears only when every deck ran and parsed."""
    from suvira.drive.report import write_outputs
    from suvira.spice.ngspice import run_decks

    started = time.monotonic()
    inputs = read_inputs(config, parts, devices, wire_text, corner_names, temps_text, stack_folder, expect,
                         fit_folder)
    workers = workers or config.workers or len(os.sched_getaffinity(0))
    run = DriveRun(inputs, command, commit, config.source)
    print(f"drive: parts {', '.join(inputs.parts)}; drivers {', '.join(d.name for d in inputs.drivers)}; corners "
          f"{', '.join(c.name for c in inputs.corners)}; {workers} workers", file=log, flush=True)
    if not inputs.low_supply_run:
        print(f"drive: no corner of this run is at the low supply {inputs.setup.low_v:g} V", file=log, flush=True)

    out = Path(out)
    with staged(out) as folder:
        runs = folder / "runs"

        # Run the line alone and the on-currents, which the wire decks' hand estimates use
        first = []
        if "line" in inputs.parts:
            deck, hand = line_plan(inputs)
            first.append(deck)
        if "current" in inputs.parts or "wire" in inputs.parts:
            first += [current_plan(inputs, corner) for corner in inputs.corners]
        results = run_decks(first, runs, cache, inputs.files["spinit"], workers)
        for name, result in results.items():
            run.deck_times[name] = (result.seconds, result.cached)
        if "line" in inputs.parts:
            run.line = line_check(results["line"], hand, inputs)
        if "current" in inputs.parts or "wire" in inputs.parts:
            run.currents = read_currents(results, inputs, inputs.corners)

        # Run every driver at every corner on the nominal wire
        if "wire" in inputs.parts:
            plans = {}
            for corner in inputs.corners:
                for driver in inputs.drivers:
                    plan = wire_plan(inputs, corner, driver, run.currents)
                    plans[plan.deck.name] = (plan, corner, driver)
            results = run_decks([plan.deck for plan, _, _ in plans.values()], runs, cache, inputs.files["spinit"],
                                workers)
            for name, (plan, corner, driver) in plans.items():
                result = results[name]
                run.deck_times[name] = (result.seconds, result.cached)
                item = far_end(result, corner, driver, inputs.supplies[(corner.name, driver.name)], plan)
                run.far_ends.append(item)
                run.errors += point_errors(corner.name, driver.name, item.lines, inputs.wire_set.points)
            run.gate = judge(run.errors, inputs.setup.left_out, inputs.setup.error_max_pct)
        run.seconds = time.monotonic() - started
        write_outputs(run, folder)
    return run


# Output

def print_result(run, stream=None):
    from suvira.drive.report import figure_lines, summary_lines

    stream = stream or sys.stdout
    for line in summary_lines(run):
        print(f"drive: {line}", file=stream)
    for line in figure_lines(run):
        print(line, file=stream)


def check_workers(workers):
    if workers is not None and workers < 0:
        raise SuviraError(f"--workers must be 0 (one per core) or more, not {workers}")
