"""Drive gate: the polynomial's far ends against the direct solves."""

from dataclasses import dataclass

from suvira.drive.drivers import DriveError

# Below this delay or slew the bound is an absolute one: 5 % of 40 ps is 2 ps, the specification's
# "5 % or 2 ps, whichever is larger"
FLOOR_S = 40e-12
QUANTITIES = ("delay", "slew")
GATED_SOURCE = "order2"
# How far a left-out record's figures may lie from the run's, in percentage points
RECORD_TOLERANCE = 0.05


@dataclass(frozen=True)
class PointError:
    """One far-end delay or slew of the polynomial's line against the directly solved line, at one point."""

    corner: str
    driver: str
    line: str                     # "single" or "coupled"
    point: str                    # "held3"
    source: str                   # "order1" or "order2"
    quantity: str                 # "delay" or "slew"
    edge: str                     # "fall" or "rise", the far end's edge
    at: tuple                     # (dw, dtm, dtox)
    poly: float                   # seconds
    direct: float                 # seconds

    @property
    def error_pct(self):
        return abs(self.poly - self.direct) / max(self.direct, FLOOR_S) * 100.0

    @property
    def combination(self):
        return self.driver, self.line, self.corner


def worst(errors):
    """The greatest error; the first of equal ones wins."""
    errors = list(errors)
    if not errors:
        raise DriveError("no point error to pick the worst of")
    found = errors[0]
    for error in errors[1:]:
        if error.error_pct > found.error_pct:
            found = error
    return found


def point_errors(corner, driver, lines, points):
    """Errors of every held-out point's polynomial values against its direct values.

    LINES maps a line to {point name: {"delay_fall": seconds, ...}}; POINTS are the deck's WirePoints.
    """
    found = []
    direct = {point.point: point for point in points if point.source == "direct"}
    for point in points:
        if not point.held_out or point.source == "direct":
            continue
        if point.point not in direct:
            raise DriveError(f"{point.line.name} has no directly solved point {point.point} to be held to")
        reference = direct[point.point].line.name
        for line, values in lines.items():
            for quantity in QUANTITIES:
                for edge in ("fall", "rise"):
                    name = f"{quantity}_{edge}"
                    found.append(PointError(corner, driver, line, point.point, point.source, quantity, edge,
                                            point.at, values[point.line.name][name], values[reference][name]))
    return found


@dataclass(frozen=True)
class GateResult:
    figures: dict                 # quantity -> worst PointError of order 2 over the kept combinations
    order1: dict                  # quantity -> worst PointError of order 1 over the kept combinations
    combinations: dict            # (driver, line, corner) -> {quantity: worst order-2 PointError}
    left_out: tuple               # (driver, line, corner) of the records that this run judged
    stale: tuple                  # (driver, line, corner, why) of records that now pass or differ from the run

    def misses(self, limits):
        return any(error.error_pct > limits[quantity] for quantity, error in self.figures.items())

    @property
    def stale_records(self):
        return len({item[:3] for item in self.stale})


def judge(errors, records, limits):
    """Worst errors per quantity over the combinations not left out, and the state of the left-out records.

    RECORDS maps (driver, line, corner) to a record with delay_pct and slew_pct, LIMITS a quantity to its bound.
    """
    errors = list(errors)
    if not errors:
        raise DriveError("the drive gate has no held-out point to judge")
    by_combination = {}
    for error in errors:
        if error.source == GATED_SOURCE:
            by_combination.setdefault(error.combination, []).append(error)
    combinations = {}
    for key, group in by_combination.items():
        missing = [quantity for quantity in QUANTITIES if not any(error.quantity == quantity for error in group)]
        if missing:
            raise DriveError(f"{', '.join(key)} has no order-2 {' or '.join(missing)} error to judge")
        combinations[key] = {quantity: worst(error for error in group if error.quantity == quantity)
                             for quantity in QUANTITIES}
    kept = [error for error in errors if error.combination not in records]
    if not kept:
        raise DriveError("every driver, line and corner of this run is left out, so there is nothing to gate")
    figures = {quantity: worst(error for error in kept if error.source == GATED_SOURCE and error.quantity == quantity)
               for quantity in QUANTITIES}
    order1 = {}
    for quantity in QUANTITIES:
        found = [error for error in kept if error.source == "order1" and error.quantity == quantity]
        if found:
            order1[quantity] = worst(found)

    # Judge only the records of combinations this run made
    judged, stale = [], []
    for key, record in sorted(records.items()):
        if key not in combinations:
            continue
        judged.append(key)
        measured = {quantity: combinations[key][quantity].error_pct for quantity in QUANTITIES}
        if all(measured[quantity] <= limits[quantity] for quantity in QUANTITIES):
            stale.append((*key, "passes now"))
            continue
        for quantity in QUANTITIES:
            if abs(record[f"{quantity}_pct"] - measured[quantity]) > RECORD_TOLERANCE:
                stale.append((*key, f"{quantity} recorded {record[f'{quantity}_pct']:g} %, measured "
                                    f"{measured[quantity]:.4g} %"))
    return GateResult(figures, order1, combinations, tuple(judged), tuple(stale))
