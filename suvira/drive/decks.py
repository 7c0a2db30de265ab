"""Deck writers of the drive step."""

import math
from dataclasses import dataclass, replace
from pathlib import Path
from string import Template

from suvira.errors import SuviraError

SPICE = Path(__file__).resolve().parent.parent / "spice"
PREFIX = "sky130_fd_pr__"
EDGES = ("fall", "rise")
# Far-end node of each line; the coupled line's victim is driven and its neighbour held quiet
LINES = ("single", "coupled")
FAR = {"single": "far", "coupled": "vfar"}
# Stop time of the line check, in hand values
LINE_STOP = 4
# Point name of the step check's rerun of the nominal point
FINE = "fine"
# Largest step, as a share of the edge's least hand estimate over the deck's points and lines, and at most a
# share of the input ramp. The ramp share holds the input edge to twenty steps: without it g5 at 1.2 V moved
# 0.066 % at a tenth of the step, and 0.025 % with a ramp three times slower.
STEP_SHARE = 1 / 50
RAMP_STEP_SHARE = 1 / 20
# Window after the input's ramp, in the edge's greatest hand estimate. Each edge runs in a transient of its
# own from a settled operating point, so no time is spent settling the line between the edges.
EDGE_WINDOW = 3
# The step check runs the nominal point again at a tenth of the step and twice the windows
FINE_STEP = 10
FINE_WINDOW = 2


@dataclass(frozen=True)
class LinePoint:
    """Per-length values of the lines at one point: R in ohm/um, capacitances in aF/um.

    The single line takes R and Cg; the coupled line, when the point has it, takes R, the pair's own Cg
    on each wire and Cp between them.
    """

    name: str
    r_ohm_per_um: float
    c_af_per_um: float
    pair_c_af_per_um: float = None
    cp_af_per_um: float = None

    @property
    def coupled(self):
        return self.cp_af_per_um is not None

    def scaled(self, factor):
        """The point with R times FACTOR."""
        return replace(self, r_ohm_per_um=self.r_ohm_per_um * factor)


@dataclass(frozen=True)
class Window:
    """The input's edge, and the stop time and largest step of each far-end edge's transient, in seconds."""

    edge_at: float                # the input starts to move
    ramp: float
    stop: dict                    # "fall" and "rise" -> seconds
    step: dict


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

def drive_window(ramp, slowest, fastest, step_divisor=1, window_factor=1):
    """The transients of a deck, from the greatest (SLOWEST) and least (FASTEST) hand estimate of each edge."""
    edge_at = ramp
    stop = {edge: edge_at + ramp + window_factor * EDGE_WINDOW * slowest[edge] for edge in EDGES}
    step = {edge: min(STEP_SHARE * fastest[edge], RAMP_STEP_SHARE * ramp) / step_divisor for edge in EDGES}
    return Window(edge_at, ramp, stop, step)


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
    """Per-section R and C of a line of LENGTH_UM cut into SECTIONS, and of the coupled line when POINT has it."""
    r_section = point.r_ohm_per_um * length_um / sections
    c_section_ff = point.c_af_per_um * 1e-3 * length_um / sections
    params = {"rsec": number(r_section), "csec": capacitance(c_section_ff)}
    if point.coupled:
        params["pcsec"] = capacitance(point.pair_c_af_per_um * 1e-3 * length_um / sections)
        params["cpsec"] = capacitance(point.cp_af_per_um * 1e-3 * length_um / sections)
    return params


def line_nodes(sections, near, far, node):
    return [near] + [f"{node}{index}" for index in range(1, sections)] + [far]


def rc_line(sections, near="near", far="far", resistor="rl", capacitor="cl", node="line", csec="csec"):
    """A line of SECTIONS pi-sections from NEAR to FAR, each R = rsec with CSEC/2 to ground at both ends."""
    nodes = line_nodes(sections, near, far, node)
    lines = []
    for index in range(sections):
        a, b = nodes[index], nodes[index + 1]
        lines.append(f"{capacitor}{index + 1}a {a} 0 {{{csec}/2}}")
        lines.append(f"{resistor}{index + 1} {a} {b} {{rsec}}")
        lines.append(f"{capacitor}{index + 1}b {b} 0 {{{csec}/2}}")
    return "\n".join(lines)


def coupled_line(sections):
    """The victim and its quiet neighbour, each a line of pcsec to ground, joined node by node through cpsec."""
    victim = line_nodes(sections, "vnear", "vfar", "v")
    neighbour = line_nodes(sections, "qnear", "qfar", "q")
    lines = ["* victim", rc_line(sections, "vnear", "vfar", "rv", "cv", "v", "pcsec"),
             "* neighbour", rc_line(sections, "qnear", "qfar", "rq", "cq", "q", "pcsec"),
             "* coupling, split as the sections' ground capacitance is"]
    for index in range(sections):
        lines.append(f"cc{index + 1}a {victim[index]} {neighbour[index]} {{cpsec/2}}")
        lines.append(f"cc{index + 1}b {victim[index + 1]} {neighbour[index + 1]} {{cpsec/2}}")
    return "\n".join(lines)


def line_alters(point, length_um, sections):
    """Control lines that give every element of the lines POINT's values, without a reset."""
    r_section = number(point.r_ohm_per_um * length_um / sections)
    halves = {"cl": point.c_af_per_um}
    resistors = ["rl"]
    if point.coupled:
        halves |= {"cv": point.pair_c_af_per_um, "cq": point.pair_c_af_per_um, "cc": point.cp_af_per_um}
        resistors += ["rv", "rq"]
    halves = {name: capacitance(value * 1e-3 * length_um / sections / 2) for name, value in halves.items()}
    lines = []
    for index in range(1, sections + 1):
        for resistor in resistors:
            lines.append(f"alter {resistor}{index} = {r_section}")
        for name, value in halves.items():
            lines.append(f"alter {name}{index}a = {value}")
            lines.append(f"alter {name}{index}b = {value}")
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


def measurements(name, line, thresholds, supply, edge):
    """Control lines that measure the far-end delay and slew of LINE's EDGE for the point NAME, and print them."""
    def level(key):
        return number(supply * getattr(thresholds, key) / 100.0)

    far = f"v({FAR[line]})"
    stem = f"{name}_{line}"
    if edge == "fall":
        lines = [f"meas tran m_{stem}_delay_fall trig v(in) val={level('input_threshold_pct_rise')} rise=1 "
                 f"targ {far} val={level('output_threshold_pct_fall')} fall=1",
                 f"meas tran m_{stem}_slew_fall trig {far} val={level('slew_upper_threshold_pct_fall')} fall=1 "
                 f"targ {far} val={level('slew_lower_threshold_pct_fall')} fall=1"]
    else:
        lines = [f"meas tran m_{stem}_delay_rise trig v(in) val={level('input_threshold_pct_fall')} fall=1 "
                 f"targ {far} val={level('output_threshold_pct_rise')} rise=1",
                 f"meas tran m_{stem}_slew_rise trig {far} val={level('slew_lower_threshold_pct_rise')} rise=1 "
                 f"targ {far} val={level('slew_upper_threshold_pct_rise')} rise=1"]

    # Give slew as Liberty states a transition: the time between the thresholds over the derate
    lines.append(f"let {stem}_delay_{edge} = m_{stem}_delay_{edge}")
    lines.append(f"let {stem}_slew_{edge} = m_{stem}_slew_{edge} / {number(thresholds.slew_derate_from_library)}")
    lines.append(f"print {stem}_delay_{edge} {stem}_slew_{edge}")
    return lines


def result_names(name, line):
    """Names a deck prints for LINE at the point NAME."""
    return tuple(f"{name}_{line}_{quantity}_{edge}" for edge in EDGES for quantity in ("delay", "slew"))


def transient(window, edge):
    step = number(window.step[edge])
    return f"tran {step} {number(window.stop[edge])} 0 {step}"


def input_edge(edge, supply):
    """Control lines that set the input's ramp for the far end's EDGE; the reset also drops every alter."""
    start, end = (0.0, supply) if edge == "fall" else (supply, 0.0)
    return [f"alterparam vfrom={number(start)}", f"alterparam vto={number(end)}", "reset"]


def deck_lines(points):
    """The lines a deck of POINTS carries: the coupled one too when every point has it."""
    coupled = {point.coupled for point in points}
    if len(coupled) != 1:
        raise SuviraError("the points of one deck must all have the coupled line or all lack it")
    return LINES if coupled.pop() else LINES[:1]


def drive_deck(driver, corner, supply, spice_lib, thresholds, points, length_um, sections, window, fine=None):
    """One deck of DRIVER at CORNER that sweeps POINTS of the lines by altering their elements.

    Each far-end edge runs in a transient of its own, every point of the fall first. With FINE, a window at
    a finer step and longer windows, the first point is run once more in it, under the name FINE.
    """
    lines = deck_lines(points)
    sweep = []
    for edge in EDGES:
        sweep.append(f"* far end {edge}s")
        # Start the rise from the parameters again, which holds the first point
        if edge != EDGES[0]:
            sweep += input_edge(edge, supply)
        for index, point in enumerate(points):
            sweep.append(f"* {point.name}, far end {edge}")
            if index:
                sweep += line_alters(point, length_um, sections)
            sweep.append(transient(window, edge))
            for line in lines:
                sweep += measurements(point.name, line, thresholds, supply, edge)
    if fine is not None:
        for edge in EDGES:
            sweep.append(f"* {FINE}: {points[0].name} again at a finer step and longer windows, far end {edge}")
            sweep += input_edge(edge, supply)
            sweep.append(transient(fine, edge))
            for line in lines:
                sweep += measurements(FINE, line, thresholds, supply, edge)
    coupled = ""
    if "coupled" in lines:
        coupled = "\n".join([
            "* Coupled line: the victim driven from the input, its neighbour held quiet by a driver of the same kind",
            f"xvictim in vnear vdd 0 drv_{driver.name}",
            f"xquiet 0 qnear vdd 0 drv_{driver.name}",
            coupled_line(sections),
            f"xvload vfar vload_out vdd 0 load_{driver.name}",
            f"xqload qfar qload_out vdd 0 load_{driver.name}",
        ])
    text = template("drive.sp").substitute(
        title=f"* suvira drive: {driver.name} at {corner.name}, {supply:g} V",
        saved=" ".join(["v(in)"] + [f"v({FAR[line]})" for line in lines]),
        sections=sections,
        process=corner.process,
        temp=number(corner.temp),
        spice_lib=spice_lib,
        supply=number(supply),
        ramp=number(window.ramp),
        edge_at=number(window.edge_at),
        line_params=" ".join(f"{name}={value}" for name, value in line_params(points[0], length_um,
                                                                               sections).items()),
        driver=driver_subckt(driver),
        load=load_subckt(driver),
        driver_name=f"drv_{driver.name}",
        load_name=f"load_{driver.name}",
        line=rc_line(sections),
        coupled=coupled,
        sweep="\n".join(sweep),
    )
    names = [name for point in points for line in lines for name in result_names(point.name, line)]
    if fine is not None:
        names += [name for line in lines for name in result_names(FINE, line)]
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
