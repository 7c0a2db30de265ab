"""Deck writers of the drive step."""

import math
from dataclasses import dataclass
from pathlib import Path
from string import Template

from suvira.errors import SuviraError

SPICE = Path(__file__).resolve().parent.parent / "spice"
PREFIX = "sky130_fd_pr__"
EDGES = ("fall", "rise")
# Stop time of the line check, in hand values
LINE_STOP = 4
# Point name of the step check's rerun of the nominal point
FINE = "fine"
# Largest step, as a share of the smaller edge's hand estimate, and at most a share of the input ramp. The
# ramp share holds the input edge to twenty steps: without it g5 at 1.2 V moved 0.066 % at a tenth of the
# step, and 0.025 % with a ramp three times slower.
STEP_SHARE = 1 / 50
RAMP_STEP_SHARE = 1 / 20
# Window after each input edge, in hand estimates. The first is long because the far end must settle
# before the input turns, or the second edge starts from a level short of the rail.
FIRST_WINDOW = 10
SECOND_WINDOW = 3
# The step check runs the nominal point again at a tenth of the step and twice the windows
FINE_STEP = 10
FINE_WINDOW = 2


@dataclass(frozen=True)
class LinePoint:
    """One set of per-length values of a line: R in ohm/um, Cg in aF/um."""

    name: str
    r_ohm_per_um: float
    c_af_per_um: float


@dataclass(frozen=True)
class Window:
    """Input edges, stop time and largest step of a transient run, in seconds."""

    rise_at: float
    ramp: float
    fall_at: float
    stop: float
    step: float


def template(name):
    path = SPICE / name
    try:
        return Template(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise SuviraError(f"can't read deck template {path}: {error.strerror}") from None


def number(value):
    """A value as a deck writes it, to nine digits."""
    if not math.isfinite(value):
        raise SuviraError(f"a deck value must be finite, not {value}")
    return f"{value:.9g}"


# Transient window

def drive_window(ramp, fall_estimate, rise_estimate, step_divisor=1, window_factor=1):
    """Input edges, stop and step of a deck; the input rises first, so the far end falls first."""
    rise_at = ramp
    fall_at = rise_at + ramp + window_factor * FIRST_WINDOW * fall_estimate
    stop = fall_at + ramp + window_factor * SECOND_WINDOW * rise_estimate
    step = min(STEP_SHARE * min(fall_estimate, rise_estimate), RAMP_STEP_SHARE * ramp)
    return Window(rise_at, ramp, fall_at, stop, step / step_divisor)


# Driver writer

def inverter(name, n, p, fingers, n_w_um, p_w_um, l_um):
    """An inverter subcircuit of FINGERS n and p devices, sizes in microns, ports in out vdd vss."""
    lines = [f".subckt {name} in out vdd vss"]
    for finger in range(1, fingers + 1):
        lines.append(f"xn{finger} out in vss vss {PREFIX}{n} w={number(n_w_um)} l={number(l_um)}")
    for finger in range(1, fingers + 1):
        lines.append(f"xp{finger} out in vdd vdd {PREFIX}{p} w={number(p_w_um)} l={number(l_um)}")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def driver_subckt(driver):
    return inverter(f"drv_{driver.name}", driver.n, driver.p, driver.fingers, driver.n_w_um, driver.p_w_um,
                    driver.l_um)


def load_subckt(driver):
    return inverter(f"load_{driver.name}", driver.n, driver.p, 1, driver.load_n_w_um, driver.load_p_w_um,
                    driver.l_um)


# Bare devices of a driver's fingers, written from the configured sizes alone

def bare_fingers(driver, polarity, supply, supply_node, prefix):
    """Lines of one bare device per finger at Vgs = Vds = SUPPLY, and the sources whose current it draws."""
    device = driver.n if polarity == "n" else driver.p
    width = driver.n_w_um if polarity == "n" else driver.p_w_um
    lines, sources = [], []
    for finger in range(1, driver.fingers + 1):
        drain = f"{prefix}_d{finger}"
        source = f"v{prefix}_d{finger}"
        size = f"w={number(width)} l={number(driver.l_um)}"
        if polarity == "n":
            lines.append(f"{source} {drain} 0 {number(supply)}")
            lines.append(f"x{prefix}_{finger} {drain} {supply_node} 0 0 {PREFIX}{device} {size}")
        else:
            lines.append(f"{source} {drain} 0 0")
            lines.append(f"x{prefix}_{finger} {drain} 0 {supply_node} {supply_node} {PREFIX}{device} {size}")
        sources.append(source)
    return lines, sources


# RC-line writer

def capacitance(c_ff):
    """A capacitance in fF as the deck writes it."""
    return f"{number(c_ff)}f"


def line_params(point, length_um, sections):
    """Per-section R and C of a line of LENGTH_UM cut into SECTIONS."""
    r_section = point.r_ohm_per_um * length_um / sections
    c_section_ff = point.c_af_per_um * 1e-3 * length_um / sections
    return {"rsec": number(r_section), "csec": capacitance(c_section_ff)}


def rc_line(sections, near="near", far="far"):
    """A line of SECTIONS pi-sections from NEAR to FAR, each R = rsec with csec/2 to ground at both ends."""
    nodes = [near] + [f"line{index}" for index in range(1, sections)] + [far]
    lines = []
    for index in range(sections):
        a, b = nodes[index], nodes[index + 1]
        lines.append(f"cl{index + 1}a {a} 0 {{csec/2}}")
        lines.append(f"rl{index + 1} {a} {b} {{rsec}}")
        lines.append(f"cl{index + 1}b {b} 0 {{csec/2}}")
    return "\n".join(lines)


def line_alters(point, length_um, sections):
    """Control lines that give every element of the line POINT's values, without a reset."""
    r_section = point.r_ohm_per_um * length_um / sections
    c_half_ff = point.c_af_per_um * 1e-3 * length_um / sections / 2
    lines = []
    for index in range(1, sections + 1):
        lines.append(f"alter cl{index}a = {capacitance(c_half_ff)}")
        lines.append(f"alter rl{index} = {number(r_section)}")
        lines.append(f"alter cl{index}b = {capacitance(c_half_ff)}")
    return lines


def hand_line_delay(point, length_um):
    """The distributed line's far-end 50 % delay for an ideal step, 0.3787 R C, in seconds."""
    return 0.3787 * point.r_ohm_per_um * length_um * point.c_af_per_um * 1e-18 * length_um


# Decks

def line_deck(point, length_um, sections):
    """The line alone, driven by an ideal step, with its stop time and step from the hand value."""
    hand = hand_line_delay(point, length_um)
    params = line_params(point, length_um, sections)
    text = template("line.sp").substitute(
        title=f"* suvira line check: {point.name}, {length_um:g} um in {sections} sections",
        sections=sections,
        line_params=" ".join(f"{name}={value}" for name, value in params.items()),
        line=rc_line(sections),
        step_rise=number(hand * 1e-6),
        tstep=number(hand / 500),
        stop=number(LINE_STOP * hand),
        tmax=number(hand / 500),
    )
    return text, hand


def measurements(point, thresholds, supply):
    """Control lines that measure far-end delay and slew of both edges, and print them."""
    level = {name: number(supply * getattr(thresholds, name) / 100.0) for name in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")}
    derate = number(thresholds.slew_derate_from_library)
    name = point.name
    lines = [
        f"meas tran m_{name}_delay_fall trig v(in) val={level['input_threshold_pct_rise']} rise=1 "
        f"targ v(far) val={level['output_threshold_pct_fall']} fall=1",
        f"meas tran m_{name}_slew_fall trig v(far) val={level['slew_upper_threshold_pct_fall']} fall=1 "
        f"targ v(far) val={level['slew_lower_threshold_pct_fall']} fall=1",
        f"meas tran m_{name}_delay_rise trig v(in) val={level['input_threshold_pct_fall']} fall=1 "
        f"targ v(far) val={level['output_threshold_pct_rise']} rise=1",
        f"meas tran m_{name}_slew_rise trig v(far) val={level['slew_lower_threshold_pct_rise']} rise=1 "
        f"targ v(far) val={level['slew_upper_threshold_pct_rise']} rise=1",
    ]
    for edge in EDGES:
        # Give slew as Liberty states a transition: the time between the thresholds over the derate
        lines.append(f"let {name}_delay_{edge} = m_{name}_delay_{edge}")
        lines.append(f"let {name}_slew_{edge} = m_{name}_slew_{edge} / {derate}")
        lines.append(f"print {name}_delay_{edge} {name}_slew_{edge}")
    return lines


def result_names(name):
    """Names a deck prints for the point NAME."""
    return tuple(f"{name}_{quantity}_{edge}" for edge in EDGES for quantity in ("delay", "slew"))


def transient(window):
    return f"tran {number(window.step)} {number(window.stop)} 0 {number(window.step)}"


def drive_deck(driver, corner, supply, spice_lib, thresholds, points, length_um, sections, window, fine=None):
    """One deck of DRIVER at CORNER that sweeps POINTS of the line by altering its elements.

    With FINE, a window at a finer step and longer edges, the first point is run once more in it after the
    sweep, under the name FINE.
    """
    sweep = []
    for index, point in enumerate(points):
        sweep.append(f"* {point.name}")
        # Take the first point from the deck's parameters, and alter the line's elements for the others
        if index:
            sweep += line_alters(point, length_um, sections)
        sweep.append(transient(window))
        sweep += measurements(point, thresholds, supply)
    if fine is not None:
        # Move the second edge with the longer first window; the reset also drops the sweep's alters, so
        # the line is back at the first point's parameters
        again = LinePoint(FINE, points[0].r_ohm_per_um, points[0].c_af_per_um)
        sweep.append(f"* {FINE}: {points[0].name} again at a finer step and longer windows")
        sweep.append(f"alterparam tfall={number(fine.fall_at)}")
        sweep.append("reset")
        sweep.append(transient(fine))
        sweep += measurements(again, thresholds, supply)
    text = template("drive.sp").substitute(
        title=f"* suvira drive: {driver.name} at {corner.name}, {supply:g} V",
        sections=sections,
        process=corner.process,
        temp=number(corner.temp),
        spice_lib=spice_lib,
        supply=number(supply),
        ramp=number(window.ramp),
        rise_at=number(window.rise_at),
        fall_at=number(window.fall_at),
        line_params=" ".join(f"{name}={value}" for name, value in line_params(points[0], length_um,
                                                                               sections).items()),
        driver=driver_subckt(driver),
        load=load_subckt(driver),
        driver_name=f"drv_{driver.name}",
        load_name=f"load_{driver.name}",
        line=rc_line(sections),
        sweep="\n".join(sweep),
    )
    names = [name for point in points for name in result_names(point.name)]
    if fine is not None:
        names += result_names(FINE)
    return text, tuple(names)


def current_deck(corner, spice_lib, drivers, supplies):
    """One deck per corner: each driver's on-currents as written, and the bare devices of its fingers."""
    instances, prints, names = [], [], []
    subckts = "\n".join(driver_subckt(driver) for driver in drivers)
    for driver in drivers:
        supply = number(supplies[driver.name])
        node = f"s_{driver.name}"
        instances.append(f"* {driver.name} at {supply} V")
        instances.append(f"vs_{driver.name} {node} 0 {supply}")

        # Drive each side on with Vgs = Vds = supply; the other side sits at zero bias
        instances.append(f"vo_{driver.name}_n o_{driver.name}_n 0 {supply}")
        instances.append(f"x{driver.name}_n {node} o_{driver.name}_n {node} 0 drv_{driver.name}")
        instances.append(f"vo_{driver.name}_p o_{driver.name}_p 0 0")
        instances.append(f"x{driver.name}_p 0 o_{driver.name}_p {node} 0 drv_{driver.name}")
        prints.append(f"let {driver.name}_n_driver = -i(vo_{driver.name}_n)")
        prints.append(f"let {driver.name}_p_driver = i(vo_{driver.name}_p)")

        for polarity in ("n", "p"):
            lines, sources = bare_fingers(driver, polarity, supplies[driver.name], node,
                                          f"{driver.name}_{polarity}_bare")
            instances += lines
            sign = "-" if polarity == "n" else ""
            total = " + ".join(f"{sign}i({source})" for source in sources)
            prints.append(f"let {driver.name}_{polarity}_fingers = {total}")
        for polarity in ("n", "p"):
            for kind in ("driver", "fingers"):
                names.append(f"{driver.name}_{polarity}_{kind}")
    prints.append("print " + " ".join(names))
    text = template("current.sp").substitute(
        title=f"* suvira on-currents at {corner.name}",
        process=corner.process,
        temp=number(corner.temp),
        spice_lib=spice_lib,
        subckts=subckts,
        instances="\n".join(instances),
        prints="\n".join(prints),
    )
    return text, tuple(names)
