"""Routed net lengths."""

import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from suvira.errors import SuviraError

LAYERS = ("met1", "met2")
ESCAPED = re.compile(r"\\(.)")
TOTALS_TITLE = "Global route wire length by layer:"
TOTALS_ROW = re.compile(r"(\S+)\s+([0-9]+(?:\.[0-9]*)?)um\s+[0-9]+%")
TOTALS_HEADER = re.compile(r"Layer\s+Wire length\s+Percentage")
RULE = re.compile(r"-+")


class LengthError(SuviraError):
    """A report of the route can't be read, or its lengths don't add up."""


@dataclass(frozen=True)
class NetRecord:
    name: str
    fanout: int
    clock: bool


@dataclass
class NetReport:
    design: str
    dbu_per_um: int
    cells: int
    taps: int
    nets: list


def plain_name(name):
    """NAME with OpenDB's backslash escapes removed (a\\[0\\] becomes a[0])."""
    return ESCAPED.sub(r"\1", name)


def _fail(path, number, line, reason):
    raise LengthError(f"{path}, line {number}: {reason}: {line.strip()}")


def _whole(text, path, number, line, what):
    try:
        value = int(text)
    except ValueError:
        _fail(path, number, line, f"{what} is not a whole number")
    if value < 0:
        _fail(path, number, line, f"{what} is negative")
    return value


def read_net_report(path):
    """The design, cell counts and nets of the report that route.tcl writes."""
    path = Path(path)
    header = {}
    nets = []
    names = set()
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        keyword = words[0]

        # Read a header line
        if keyword in ("design", "units", "cells", "taps") and len(words) == 2:
            if keyword in header:
                _fail(path, number, line, f"{keyword} is given twice")
            header[keyword] = words[1] if keyword == "design" else _whole(words[1], path, number, line, keyword)
            continue

        # Read a net line (name, sinks, clock flag)
        if keyword == "net" and len(words) == 4:
            name = plain_name(words[1])
            if name in names:
                _fail(path, number, line, "the net is listed twice")
            if words[3] not in ("0", "1"):
                _fail(path, number, line, "the clock flag is neither 0 nor 1")
            fanout = _whole(words[2], path, number, line, "the fanout")
            names.add(name)
            nets.append(NetRecord(name, fanout, words[3] == "1"))
            continue

        _fail(path, number, line, "unexpected line")

    missing = [key for key in ("design", "units", "cells", "taps") if key not in header]
    if missing:
        raise LengthError(f"{path} has no {', '.join(missing)} line")
    if header["units"] == 0:
        raise LengthError(f"{path} gives zero database units per micron")
    return NetReport(header["design"], header["units"], header["cells"], header["taps"], nets)


def read_segments(path, dbu_per_um, layers=LAYERS):
    """Routed length in um of each net on each of LAYERS, from write_global_route_segments.

    A segment between two layers is a via and adds no length. A wire on a
    layer outside LAYERS fails, because it would be left out of the sums.
    """
    path = Path(path)
    lengths = {}
    net = None
    inside = False
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), start=1):
        words = line.split()
        if not words:
            continue

        # Open and close a net's block
        if len(words) == 1 and words[0] not in ("(", ")"):
            if inside:
                _fail(path, number, line, "a net starts inside another net's block")
            net = plain_name(words[0])
            if net in lengths:
                _fail(path, number, line, "the net is listed twice")
            lengths[net] = defaultdict(int)
            continue
        if words == ["("]:
            if net is None or inside:
                _fail(path, number, line, "a block opens without its net")
            inside = True
            continue
        if words == [")"]:
            if not inside:
                _fail(path, number, line, "a block closes that was not opened")
            inside = False
            net = None
            continue

        # Add one segment
        if len(words) != 6 or not inside:
            _fail(path, number, line, "unexpected line")
        try:
            x1, y1, x2, y2 = (int(words[index]) for index in (0, 1, 3, 4))
        except ValueError:
            _fail(path, number, line, "a coordinate is not a whole number")
        first, second = words[2], words[5]
        if first != second:
            if (x1, y1) != (x2, y2):
                _fail(path, number, line, "a via changes position")
            continue
        if x1 != x2 and y1 != y2:
            _fail(path, number, line, "a wire is not straight")
        if first not in layers:
            if (x1, y1) != (x2, y2):
                _fail(path, number, line, f"a wire is on {first}, outside {'-'.join(layers)}")
            continue
        lengths[net][first] += abs(x2 - x1) + abs(y2 - y1)

    if inside:
        raise LengthError(f"{path} ends inside the block of {net}")
    return {name: {layer: dbu[layer] / dbu_per_um for layer in layers} for name, dbu in lengths.items()}


def read_router_totals(path):
    """The router's wire length per layer in um, from the last GRT-0278 table of the log at PATH."""
    path = Path(path)
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    starts = [index for index, line in enumerate(lines) if TOTALS_TITLE in line]
    if not starts:
        raise LengthError(f"{path} has no table of the router's wire length by layer")

    # Read the table as title, header, rule, rows and rule
    index = starts[-1] + 1
    if index >= len(lines) or not TOTALS_HEADER.fullmatch(lines[index].strip()):
        _fail(path, index + 1, lines[index] if index < len(lines) else "", "expected the table's header")
    index += 1
    if index >= len(lines) or not RULE.fullmatch(lines[index].strip()):
        _fail(path, index + 1, lines[index] if index < len(lines) else "", "expected the table's rule")
    totals = {}
    for index in range(index + 1, len(lines)):
        line = lines[index].strip()
        if RULE.fullmatch(line):
            break
        match = TOTALS_ROW.fullmatch(line)
        if not match:
            _fail(path, index + 1, line, "unexpected row of the router's totals")
        layer = match.group(1)
        if layer in totals:
            _fail(path, index + 1, line, "the layer is listed twice")
        totals[layer] = float(match.group(2))
    else:
        raise LengthError(f"{path} ends inside the router's totals")
    if not totals:
        raise LengthError(f"{path} has an empty table of the router's totals")
    return totals


def layer_sums(nets):
    """Sum of the lengths of NETS on each layer, every net counted, clock nets too."""
    sums = defaultdict(float)
    for net in nets:
        for layer, length in net.lengths.items():
            sums[layer] += length
    return dict(sums)


def length_sum_errors(nets, totals):
    """The worst |sum - total| / total in percent over the layers of TOTALS, and its layer.

    Every net is summed, clock nets included. A layer that only one side
    has fails, and so does a zero total, which gives no ratio.
    """
    if not totals:
        raise LengthError("the router gave no totals")
    sums = layer_sums(nets)
    missing = sorted(set(totals) - set(sums))
    if missing:
        raise LengthError(f"no net has a length on {', '.join(missing)}, which the router totals")
    extra = sorted(set(sums) - set(totals))
    if extra:
        raise LengthError(f"the router gave no total for {', '.join(extra)}")

    worst = None
    for layer, total in totals.items():
        if total <= 0:
            raise LengthError(f"the router's total on {layer} is {total:g} um")
        error = abs(sums[layer] - total) / total * 100
        if worst is None or error > worst[0]:
            worst = (error, layer)
    return worst
