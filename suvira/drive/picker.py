"""Worst-corner picker."""

import math
from dataclasses import dataclass

from suvira.drive.drivers import DriveError


@dataclass(frozen=True)
class CornerFigure:
    corner: str
    figure: float


def greatest_and_least(pairs):
    """The (corner, figure) pair with the greatest figure and the one with the least, each a CornerFigure.

    Of corners with equal figures, the one given first is taken, for the greatest and the least alike. An
    empty list, a corner given twice and a figure that is not a finite number are refused.
    """
    items = []
    for pair in pairs:
        try:
            corner, figure = pair
        except (TypeError, ValueError):
            raise DriveError(f"the worst-corner picker takes (corner, figure) pairs, not {pair!r}") from None
        try:
            finite = not isinstance(figure, bool) and isinstance(figure, (int, float)) and math.isfinite(figure)
        except OverflowError:
            finite = False
        if not finite:
            raise DriveError(f"corner {corner} has the figure {figure!r}, not a finite number")
        if not isinstance(corner, str) or not corner:
            raise DriveError(f"a corner is named by its name, not {corner!r}")
        if any(item.corner == corner for item in items):
            raise DriveError(f"corner {corner} is given twice to the worst-corner picker")
        items.append(CornerFigure(corner, float(figure)))
    if not items:
        raise DriveError("the worst-corner picker has no corner to pick from")

    # Keep the first of equal figures, so a later corner wins only by a greater or lesser figure
    greatest = least = items[0]
    for item in items[1:]:
        if item.figure > greatest.figure:
            greatest = item
        if item.figure < least.figure:
            least = item
    return greatest, least
