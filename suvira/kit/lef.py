"""Technology LEF reader."""

import re
from dataclasses import dataclass

from suvira.errors import KitError
from suvira.kit import read_text

LAYER_BLOCK = re.compile(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.MULTILINE | re.DOTALL)


@dataclass(frozen=True)
class RoutingLayer:
    name: str
    direction: str        # HORIZONTAL or VERTICAL
    width: float          # um
    spacing: float        # um, least spacing at zero parallel run
    thickness: float | None


def _statements(body):
    """The ';'-terminated statements of a LAYER block, comments removed, as word lists."""
    text = "\n".join(line.split("#", 1)[0] for line in body.splitlines())
    return [statement.split() for statement in text.split(";") if statement.strip()]


def _routing_layer(name, body):
    fields = {}
    for words in _statements(body):
        keyword = words[0]
        if keyword in ("TYPE", "DIRECTION"):
            fields[keyword.lower()] = words[1]
        elif keyword in ("WIDTH", "THICKNESS") and len(words) == 2:
            fields[keyword.lower()] = float(words[1])
        elif keyword == "SPACING" and "spacing" not in fields:
            fields["spacing"] = float(words[1])
        elif keyword == "SPACINGTABLE":
            # The first row's first entry is the spacing at the least width and zero run
            first_row = words.index("WIDTH")
            fields["spacing"] = float(words[first_row + 2])
    if fields.get("type") != "ROUTING":
        return None
    missing = [key for key in ("direction", "width", "spacing") if key not in fields]
    if missing:
        raise KitError(f"LEF layer {name} has no {', '.join(missing)}")
    return RoutingLayer(name, fields["direction"], fields["width"], fields["spacing"], fields.get("thickness"))


def parse_tech_lef(text):
    """Return {name: RoutingLayer} for every routing layer."""
    layers = {}
    for match in LAYER_BLOCK.finditer(text):
        name = match.group(1)
        try:
            layer = _routing_layer(name, match.group(2))
        except (IndexError, ValueError):
            raise KitError(f"LEF layer {name} has a statement that can't be read") from None
        if layer is not None:
            layers[name] = layer
    if not layers:
        raise KitError("the technology LEF has no routing layer")
    return layers


def read_tech_lef(path):
    return parse_tech_lef(read_text(path, "the technology LEF"))
