"""Kit reference deck writer."""

import math
from dataclasses import dataclass

from suvira.drive.decks import EDGES, driver_subckt, number, template

# Hand estimate: the driver's resistance as a share of supply over on-current, and its own output
# capacitance per um of device width
DRIVE_RESISTANCE_SHARE = 0.75
SELF_FF_PER_UM = 0.6
# Time scale of a point: the RC estimate and a thirtieth of the input ramp, because a slow ramp sets the
# output's edge through the inverter's gain. The step is a fiftieth of it, at most a twentieth of the ramp,
# and the window after the ramp five of it. With a tenth of the ramp, the rise transition of the slowest
# ramp into 0.5 fF moved 0.08 % at a tenth of the step.
RAMP_SHARE = 1 / 30
STEP_SHARE = 1 / 50
RAMP_STEP_SHARE = 1 / 20
WINDOW = 5
# The step check reruns the grid's corners and middle at a tenth of the step and twice the window. Below
# 40 ps, the drive gate's floor, its bound is an absolute one: the 3 ps fall transition into 0.5 fF moved
# 0.07 % (2 fs) at a tenth of the step whether the step was a fiftieth of the time scale or a two-hundredth.
FINE_STEP = 10
FINE_WINDOW = 2
STEP_FLOOR_S = 40e-12


@dataclass(frozen=True)
class PointWindow:
    ramp: float
    edge_at: float
    stop: float
    step: float


# Windows

def full_ramp(transition, thresholds, edge):
    """The input ramp from 0 to 100 % whose time between the slew thresholds is TRANSITION times the derate.

    EDGE is the far end's: its input edge is the other one.
    """
    side = "rise" if edge == "fall" else "fall"
    span = (getattr(thresholds, f"slew_upper_threshold_pct_{side}")
            - getattr(thresholds, f"slew_lower_threshold_pct_{side}")) / 100.0
    return transition * thresholds.slew_derate_from_library / span


def point_window(ramp, resistance, load, self_f):
    """Edge, stop and largest step of one point."""
    scale = math.log(2) * resistance * (load + self_f) + RAMP_SHARE * ramp
    step = min(STEP_SHARE * scale, RAMP_STEP_SHARE * ramp)
    edge_at = ramp
    return PointWindow(ramp, edge_at, edge_at + ramp + WINDOW * scale, step)


# Deck

def point_name(edge, row, column):
    return f"{edge}_{row}_{column}"


def measurements(name, edge, thresholds, supply):
    """Delay and transition of the output's EDGE, printed under NAME."""
    def level(key):
        return number(supply * getattr(thresholds, key) / 100.0)

    side = "rise" if edge == "fall" else "fall"
    lower, upper = level(f"slew_lower_threshold_pct_{edge}"), level(f"slew_upper_threshold_pct_{edge}")
    first, last = (upper, lower) if edge == "fall" else (lower, upper)
    return [f"meas tran m_{name}_delay trig v(in) val={level(f'input_threshold_pct_{side}')} {side}=1 "
            f"targ v(out) val={level(f'output_threshold_pct_{edge}')} {edge}=1",
            f"meas tran m_{name}_slew trig v(out) val={first} {edge}=1 targ v(out) val={last} {edge}=1",
            f"let {name}_delay = m_{name}_delay",
            f"let {name}_slew = m_{name}_slew / {number(thresholds.slew_derate_from_library)}",
            f"print {name}_delay {name}_slew"]


def transient(window, divisor=1, factor=1):
    step = number(window.step / divisor)
    stop = window.edge_at + window.ramp + factor * (window.stop - window.edge_at - window.ramp)
    return f"tran {step} {number(stop)} 0 {step}"


def reference_deck(reference, supply, spice_lib, thresholds, tables, windows, checked):
    """One deck of every index point and both edges, and the step check of the points CHECKED."""
    driver, corner = reference.driver, reference.corner
    grid = tables["cell_fall"]
    sweep, names = [], []
    for edge in EDGES:
        start, end = (0.0, supply) if edge == "fall" else (supply, 0.0)
        for row, transition in enumerate(grid.transitions):
            # Set the ramp of this transition; the reset re-reads the parameters
            sweep.append(f"* far end {edge}s, input transition {transition * 1e12:.4g} ps")
            sweep += [f"alterparam tramp={number(windows[(edge, row, 0)].ramp)}",
                      f"alterparam tedge={number(windows[(edge, row, 0)].edge_at)}",
                      f"alterparam vfrom={number(start)}", f"alterparam vto={number(end)}", "reset"]
            for column, load in enumerate(grid.loads):
                name = point_name(edge, row, column)
                sweep.append(f"alter cload = {number(load)}")
                sweep.append(transient(windows[(edge, row, column)]))
                sweep += measurements(name, edge, thresholds, supply)
                names += [f"{name}_delay", f"{name}_slew"]
            for column in range(len(grid.loads)):
                if (edge, row, column) in checked:
                    name = f"fine_{point_name(edge, row, column)}"
                    sweep.append(f"alter cload = {number(grid.loads[column])}")
                    sweep.append(transient(windows[(edge, row, column)], FINE_STEP, FINE_WINDOW))
                    sweep += measurements(name, edge, thresholds, supply)
                    names += [f"{name}_delay", f"{name}_slew"]
    first = windows[("fall", 0, 0)]
    text = template("reference.sp").substitute(
        title=f"* suvira kit reference: {driver.name} against {reference.cell} at {corner.name}, {supply:g} V",
        process=corner.process,
        temp=number(corner.temp),
        spice_lib=spice_lib,
        supply=number(supply),
        ramp=number(first.ramp),
        edge_at=number(first.edge_at),
        load=number(grid.loads[0]),
        driver=driver_subckt(driver),
        driver_name=f"drv_{driver.name}",
        sweep="\n".join(sweep),
    )
    return text, tuple(names)


def checked_points(rows, columns):
    """The grid's four corners and its middle, for each edge."""
    places = {(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1), (rows // 2, columns // 2)}
    return {(edge, row, column) for edge in EDGES for row, column in places}
