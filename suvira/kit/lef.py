"""Technology LEF reader."""

from dataclasses import dataclass

from suvira.errors import KitError
from suvira.kit import read_text


@dataclass(frozen=True)
class RoutingLayer:
    name: str
    direction: str        # HORIZONTAL or VERTICAL
    width: float          # um
    spacing: float        # um, least spacing at zero parallel run
    thickness: float | None


def parse_tech_lef(text):
    """Return {name: RoutingLayer} for every routing layer."""
    layers = {}
    current = None
    spacing_table = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        try:
            if words[0] == "LAYER" and len(words) == 2:
                current = {"name": words[1]}
                spacing_table = False
            elif current is None:
                continue
            elif words[0] == "END" and len(words) == 2 and words[1] == current["name"]:
                if current.get("type") == "ROUTING":
                    missing = [key for key in ("direction", "width", "spacing") if key not in current]
                    if missing:
                        raise KitError(f"LEF layer {current['name']} has no {', '.join(missing)}")
                    layers[current["name"]] = RoutingLayer(
                        current["name"], current["direction"], current["width"],
                        current["spacing"], current.get("thickness"))
                current = None
            elif words[0] == "TYPE":
                current["type"] = words[1]
            elif words[0] == "DIRECTION":
                current["direction"] = words[1]
            elif words[0] == "WIDTH" and not spacing_table and "width" not in current:
                current["width"] = float(words[1])
            elif words[0] == "SPACING" and "spacing" not in current:
                current["spacing"] = float(words[1])
            elif words[0] == "SPACINGTABLE":
                spacing_table = True
            elif spacing_table and words[0] == "WIDTH" and "spacing" not in current:
                # First row at width 0: its first entry is the least spacing
                current["spacing"] = float(words[2])
            elif words[0] == "THICKNESS":
                current["thickness"] = float(words[1])
            if line.endswith(";") and spacing_table and words[0] != "SPACINGTABLE" and words[0] not in ("PARALLELRUNLENGTH", "WIDTH"):
                spacing_table = False
            elif spacing_table and words[0] == "WIDTH" and raw.rstrip().endswith(";"):
                spacing_table = False
        except (IndexError, ValueError):
            raise KitError(f"line {number} of the technology LEF can't be read: {raw.strip()}") from None
    if not layers:
        raise KitError("the technology LEF has no routing layer")
    return layers


def read_tech_lef(path):
    return parse_tech_lef(read_text(path, "the technology LEF"))
