"""Magic gate per layer."""

import math
import statistics
from dataclasses import dataclass

from suvira.errors import GateError

GATED_KINDS = ("single", "pair")
MIN_SPACING_KIND = "pair"

# Largest difference, in percentage points, between a left_out record and the run
RECORD_TOLERANCE = 0.05


@dataclass(frozen=True)
class Item:
    """One compared value: the solver's nominal against Magic's."""

    layer: str
    structure: str
    kind: str
    quantity: str          # Cg, Cp or C (the bus total)
    model: float           # aF/um
    reference: float       # aF/um

    @property
    def error_pct(self):
        return error_pct(self.model, self.reference)


@dataclass(frozen=True)
class LayerVerdict:
    layer: str
    cg_median: float
    cp_median: float
    pooled_median: float
    min_spacing: float     # worse of Cg and Cp of the minimum pair
    bus: float             # bus total, Cg + 2 Cp
    left_out: bool

    @property
    def figure(self):
        """The gated median: the worse of the Cg and Cp medians."""
        return max(self.cg_median, self.cp_median)


def error_pct(model, reference):
    """Relative error in percent against a positive, finite reference."""
    if not (isinstance(reference, (int, float)) and math.isfinite(reference)) or reference <= 0.0:
        raise GateError(f"reference value {reference!r} is not a positive number")
    if not (isinstance(model, (int, float)) and math.isfinite(model)):
        raise GateError(f"model value {model!r} is not a number")
    return abs(model - reference) / reference * 100.0


def greatest(named_values):
    """Return the (name, value) pair with the greatest value; the first wins a tie."""
    pairs = list(named_values)
    if not pairs:
        raise GateError("there is nothing to pick the greatest of")
    best = pairs[0]
    for pair in pairs[1:]:
        if pair[1] > best[1]:
            best = pair
    return best


def layer_verdict(layer, items, left_out=False, min_pair=None):
    """Medians of one layer from its single and pair items."""
    own = [item for item in items if item.layer == layer]
    cg = [item.error_pct for item in own if item.kind in GATED_KINDS and item.quantity == "Cg"]
    cp = [item.error_pct for item in own if item.kind in GATED_KINDS and item.quantity == "Cp"]
    if not cg or not cp:
        raise GateError(f"layer {layer} has no Cg or no Cp item against Magic")
    minimum = [item.error_pct for item in own if item.structure == min_pair and item.quantity in ("Cg", "Cp")]
    if len(minimum) != 2:
        raise GateError(f"layer {layer} needs Cg and Cp of its minimum pair {min_pair}, found {len(minimum)}")
    bus = [item.error_pct for item in own if item.kind == "bus" and item.quantity == "C"]
    if len(bus) != 1:
        raise GateError(f"layer {layer} needs one bus total against Magic, found {len(bus)}")
    return LayerVerdict(layer, statistics.median(cg), statistics.median(cp),
                        statistics.median(cg + cp), max(minimum), bus[0], left_out)


@dataclass(frozen=True)
class Limits:
    median: float
    min_spacing: float
    bus: float


def misses(verdict, limits):
    """Names of the layer's figures that are past their limits."""
    missed = []
    if verdict.figure > limits.median:
        missed.append("median")
    if verdict.min_spacing > limits.min_spacing:
        missed.append("min_spacing")
    if verdict.bus > limits.bus:
        missed.append("bus")
    return missed


def record_drift(verdict, record, tolerance=RECORD_TOLERANCE):
    """(field, recorded, measured) for each figure of a left_out record that differs from the run."""
    measured = {"median_pct": verdict.figure, "min_spacing_pct": verdict.min_spacing, "bus_pct": verdict.bus}
    drift = []
    for key, value in measured.items():
        if key not in record:
            raise GateError(f"the left_out record of {verdict.layer} has no {key}")
        if abs(record[key] - value) > tolerance:
            drift.append((key, record[key], value))
    return drift


@dataclass(frozen=True)
class GateResult:
    verdicts: tuple
    magic_median: tuple        # (layer, value) worst over kept layers
    min_spacing: tuple
    bus: tuple
    stale: tuple               # left-out layers that now pass every figure
    unlisted: tuple            # kept layers that miss a figure
    drift: tuple = ()          # (layer, field, recorded, measured) of records that differ from the run

    @property
    def stale_layers(self):
        """Left-out layers whose record is no longer true, because they pass or a figure moved."""
        return tuple(sorted(set(self.stale) | {layer for layer, *_ in self.drift}))


def judge(verdicts, limits, records=None):
    """The worst figures over the kept layers, and the state of the left-out records.

    RECORDS maps each layer that this gate leaves out to its recorded figures.
    """
    records = records or {}
    for verdict in verdicts:
        if verdict.left_out and verdict.layer not in records:
            raise GateError(f"{verdict.layer} is left out but has no left_out record")
        if not verdict.left_out and verdict.layer in records:
            raise GateError(f"{verdict.layer} has a left_out record but is judged as kept")
    kept = [verdict for verdict in verdicts if not verdict.left_out]
    if not kept:
        raise GateError("every layer is left out, so there is no model to gate")
    stale = tuple(verdict.layer for verdict in verdicts if verdict.left_out and not misses(verdict, limits))
    unlisted = tuple(verdict.layer for verdict in kept if misses(verdict, limits))
    drift = tuple((verdict.layer, *entry) for verdict in verdicts if verdict.left_out
                  for entry in record_drift(verdict, records[verdict.layer]))
    return GateResult(
        verdicts=tuple(verdicts),
        magic_median=greatest((verdict.layer, verdict.figure) for verdict in kept),
        min_spacing=greatest((verdict.layer, verdict.min_spacing) for verdict in kept),
        bus=greatest((verdict.layer, verdict.bus) for verdict in kept),
        stale=stale,
        unlisted=unlisted,
        drift=drift,
    )
