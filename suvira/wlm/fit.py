"""Wire-load fit and wire corners."""

import itertools
import math
import statistics
from dataclasses import dataclass

from suvira.config import PARAMETERS
from suvira.errors import SuviraError

LAYERS = ("met1", "met2")
# Least number of nets at a fanout for it to enter the table
MIN_NETS = 3
# Wire corners sit at the vertices of the box of this many sigma about nominal
CORNER_SIGMA = 3
CORNERS = ("typical", "cworst", "cbest", "rcworst", "rcbest")


class WireLoadError(SuviraError):
    """The wire-load fit can't be made from the nets or the models given."""


@dataclass(frozen=True)
class FanoutRow:
    fanout: int
    length_um: float              # median routed length of the nets with this fanout
    nets: int


@dataclass(frozen=True)
class FanoutTable:
    rows: tuple                   # FanoutRow, rising fanouts
    slope_um: float               # least-squares length per fanout over the rows
    intercept_um: float
    skipped: tuple                # (fanout, nets) of fanouts with too few nets
    clock_nets: int               # left out of the medians

    def length(self, fanout):
        """The length a wire-load group gives a net of FANOUT: the table, or the slope past its end."""
        for row in self.rows:
            if row.fanout == fanout:
                return row.length_um
        last = self.rows[-1]
        if fanout > last.fanout:
            return last.length_um + (fanout - last.fanout) * self.slope_um
        if fanout < self.rows[0].fanout:
            raise WireLoadError(f"fanout {fanout} lies below the table, which starts at {self.rows[0].fanout}")
        raise WireLoadError(f"fanout {fanout} lies inside the table but has no row of its own")


def median(values):
    values = list(values)
    if not values:
        raise WireLoadError("there is no length to take the median of")
    return statistics.median(values)


def least_squares_slope(points):
    """Slope and intercept of the least-squares line through (fanout, length) POINTS."""
    if len(points) < 2:
        raise WireLoadError(f"a slope needs two tabulated fanouts, not {len(points)}")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def fanout_table(nets, min_nets=MIN_NETS):
    """The fanout_length table of the signal NETS, and the slope that extends it."""
    by_fanout, clock_nets = {}, 0
    for net in nets:
        if net.clock:
            clock_nets += 1
            continue
        if net.fanout < 1:
            continue
        by_fanout.setdefault(net.fanout, []).append(net.length)
    rows, skipped = [], []
    for fanout in sorted(by_fanout):
        lengths = by_fanout[fanout]
        if len(lengths) >= min_nets:
            rows.append(FanoutRow(fanout, median(lengths), len(lengths)))
        else:
            skipped.append((fanout, len(lengths)))
    slope, intercept = least_squares_slope([(row.fanout, row.length_um) for row in rows])
    if not slope > 0:
        raise WireLoadError(f"the fanout table's least-squares slope is {slope:.4g} um per fanout, so it can't "
                            f"extend the table")
    return FanoutTable(tuple(rows), slope, intercept, tuple(skipped), clock_nets)


def layer_shares(nets, layers=LAYERS):
    """Each layer's share of the routed length of the signal NETS."""
    totals = {layer: sum(net.lengths.get(layer, 0.0) for net in nets if not net.clock) for layer in layers}
    whole = sum(totals.values())
    if not whole > 0:
        raise WireLoadError("the signal nets have no routed length")
    return {layer: total / whole for layer, total in totals.items()}


# Per-um values from the fit's models

def layer_entries(model, layer):
    """The order-2 models of LAYER's minimum single R and of its bus total C."""
    entries = [entry for entry in model["models"] if entry.get("layer") == layer]
    singles = [entry for entry in entries if entry.get("kind") == "single" and entry.get("quantity") == "R"]
    buses = [entry for entry in entries if entry.get("kind") == "bus" and entry.get("quantity") == "C"]
    if not singles or len(buses) != 1:
        raise WireLoadError(f"the fit has {len(singles)} single R models and {len(buses)} bus C models of {layer}; "
                            f"rerun suvira fit")
    single = min(singles, key=lambda entry: entry["width_um"])
    for entry in (single, buses[0]):
        if entry.get("state") != "kept":
            gates = ", ".join(entry.get("left_out_by") or []) or "no gate recorded"
            raise WireLoadError(f"{layer} is left out of the fit's models (by {gates}), so it has no wire model")
    return single, buses[0]


def polynomial(entry, at):
    """The order-2 value of ENTRY at AT, (dw, dtm, dtox), from its written coefficients."""
    point = dict(zip(PARAMETERS, at))
    where = f"{entry.get('structure')} {entry.get('quantity')}"
    q0 = entry.get("q0")
    if isinstance(q0, bool) or not isinstance(q0, (int, float)) or not math.isfinite(q0) or not q0 > 0:
        raise WireLoadError(f"{where} has q0 {q0!r}, not a positive number; rerun suvira fit")
    terms = entry.get("coefficients", {}).get("2")
    if not isinstance(terms, dict) or not terms:
        raise WireLoadError(f"{where} has no order-2 coefficients")
    for term, value in terms.items():
        prefix, _, rest = term.partition("_")
        names = rest.split("_") if rest else []
        if prefix != f"d{entry.get('quantity')}" or not 1 <= len(names) <= 2 or \
                any(name not in point for name in names) or isinstance(value, bool) or \
                not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WireLoadError(f"{where} has a term {term} = {value!r} that is not an order-2 term of its "
                                f"quantity")

    # Evaluate the checked terms as the fit does
    from suvira.fit.run import evaluate

    return evaluate(entry, 2, point)


@dataclass(frozen=True)
class LayerValues:
    layer: str
    r_ohm_per_um: float           # the minimum single's R at the fit's reference temperature
    c_af_per_um: float            # the bus total, Cg + 2 Cp of the middle wire


def layer_values(model, at, layers=LAYERS):
    """Each layer's R and bus total C at AT on the order-2 models."""
    found = {}
    for layer in layers:
        single, bus = layer_entries(model, layer)
        found[layer] = LayerValues(layer, polynomial(single, at), polynomial(bus, at))
        if not all(value > 0 and math.isfinite(value) for value in (found[layer].r_ohm_per_um,
                                                                    found[layer].c_af_per_um)):
            raise WireLoadError(f"{layer} at {at} gives R {found[layer].r_ohm_per_um:.6g} ohm/um and C "
                                f"{found[layer].c_af_per_um:.6g} aF/um; both must be above 0")
    return found


def group_values(values, shares):
    """The group's R and C per um: the layers' values weighted by their shares of routed length."""
    missing = [layer for layer in shares if layer not in values]
    if missing:
        raise WireLoadError(f"no R and C of {', '.join(missing)}, which carries routed length")
    r = sum(values[layer].r_ohm_per_um * share for layer, share in shares.items())
    c = sum(values[layer].c_af_per_um * share for layer, share in shares.items())
    return r, c


# Wire corners

@dataclass(frozen=True)
class WireCorner:
    name: str
    vertex: str                   # "nominal" or a label such as "w+ tm- tox+"
    at: tuple                     # (dw, dtm, dtox)
    values: dict                  # layer -> LayerValues
    r_ohm_per_um: float           # the group's
    c_af_per_um: float


def vertices(half_width):
    """The eight vertices of the box of HALF_WIDTH about nominal, each with its label."""
    found = []
    for signs in itertools.product((1, -1), repeat=len(PARAMETERS)):
        label = " ".join(f"{name}{'+' if sign > 0 else '-'}" for name, sign in zip(PARAMETERS, signs))
        found.append((label, tuple(sign * half_width for sign in signs)))
    return found


def wire_corners(model, shares, sigma, box):
    """typical at nominal, and the worst and best C and R C among the vertices of the box of 3 sigma."""
    from suvira.drive.picker import greatest_and_least

    half = CORNER_SIGMA * sigma
    for name in PARAMETERS:
        low, high = box.get(name, (0.0, 0.0))
        if not (low <= -half and half <= high):
            raise WireLoadError(f"the corners at +-{half:.3g} in d{name} lie outside the fitted box {low}..{high}")
    nominal = (0.0,) * len(PARAMETERS)
    corners = {}
    values = layer_values(model, nominal)
    corners["typical"] = WireCorner("typical", "nominal", nominal, values, *group_values(values, shares))
    candidates = {}
    for label, at in vertices(half):
        values = layer_values(model, at)
        candidates[label] = WireCorner("", label, at, values, *group_values(values, shares))

    # Pick with the drive step's worst-corner picker, by C and by R C
    c_worst, c_best = greatest_and_least((label, item.c_af_per_um) for label, item in candidates.items())
    rc_worst, rc_best = greatest_and_least((label, item.r_ohm_per_um * item.c_af_per_um)
                                           for label, item in candidates.items())
    for name, picked in (("cworst", c_worst), ("cbest", c_best), ("rcworst", rc_worst), ("rcbest", rc_best)):
        item = candidates[picked.corner]
        corners[name] = WireCorner(name, item.vertex, item.at, item.values, item.r_ohm_per_um, item.c_af_per_um)
    return corners


def at_temperature(corner, temp, coefficients, shares):
    """The corner's layer values and group R at TEMP: R scaled by each layer's tc1 and tc2 about tnom."""
    scaled = {}
    for layer, values in corner.values.items():
        if layer not in coefficients:
            raise WireLoadError(f"no temperature coefficients of {layer}")
        tc1, tc2, tnom = coefficients[layer]
        delta = temp - tnom
        factor = 1.0 + tc1 * delta + tc2 * delta * delta
        scaled[layer] = LayerValues(layer, values.r_ohm_per_um * factor, values.c_af_per_um)
    r, c = group_values(scaled, shares)
    return scaled, r, c
