"""Magic technology file reader."""

import re
from dataclasses import dataclass, field

from suvira.errors import KitError
from suvira.kit import MAGIC_TYPES, read_text

TYPE_TO_LAYER = {value: key for key, value in MAGIC_TYPES.items()}


@dataclass
class MagicTech:
    """Extraction rules of the default ngspice style, nominal variant."""

    heights: dict = field(default_factory=dict)     # layer -> (bottom, thickness) um
    sheet_res: dict = field(default_factory=dict)   # layer -> ohm/sq
    area_cap: dict = field(default_factory=dict)    # layer -> aF/um2 to substrate
    overlap_cap: dict = field(default_factory=dict)  # (upper, lower) -> aF/um2
    perimeter_cap: dict = field(default_factory=dict)  # layer -> aF/um
    lines: dict = field(default_factory=dict)       # key -> source line number

    def height(self, layer):
        if layer not in self.heights:
            raise KitError(f"the Magic technology file has no height for {layer}")
        return self.heights[layer]


def _extract_lines(text):
    """Yield (number, words) of the first extract style, nominal variant only."""
    in_extract = False
    in_style = False
    active = True
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if not in_extract:
            if words == ["extract"]:
                in_extract = True
            continue
        if words[0] == "end":
            return
        if words[0] == "style":
            if in_style:
                return
            in_style = True
            active = True
            continue
        if words[0] == "variants":
            names = "".join(words[1:])
            active = names == "*" or "()" in names.split(",")
            continue
        if in_style and active:
            yield number, words


def _layer(types):
    return TYPE_TO_LAYER.get(types)


def parse_magic_tech(text):
    tech = MagicTech()
    for number, words in _extract_lines(text):
        key = words[0]
        try:
            if key == "height" and _layer(words[1]):
                layer = _layer(words[1])
                tech.heights[layer] = (float(words[2]), float(words[3]))
                tech.lines[("height", layer)] = number
            elif key == "resist":
                match = re.fullmatch(r"\((\w+)\)/\w+", words[1])
                if match and _layer(match.group(1)):
                    layer = _layer(match.group(1))
                    tech.sheet_res[layer] = float(words[2]) / 1000.0
                    tech.lines[("resist", layer)] = number
            elif key == "defaultareacap" and _layer(words[1]):
                layer = _layer(words[1])
                tech.area_cap[layer] = float(words[3])
                tech.lines[("areacap", layer)] = number
            elif key == "defaultperimeter" and _layer(words[1]):
                layer = _layer(words[1])
                tech.perimeter_cap[layer] = float(words[3])
                tech.lines[("perimeter", layer)] = number
            elif key == "defaultoverlap" and _layer(words[1]) and _layer(words[3]):
                pair = (_layer(words[1]), _layer(words[3]))
                tech.overlap_cap[pair] = float(words[5])
                tech.lines[("overlap",) + pair] = number
        except (IndexError, ValueError):
            raise KitError(f"line {number} of the Magic technology file can't be read: {' '.join(words)}") from None
    if not tech.heights:
        raise KitError("the Magic technology file has no extract style with height lines")
    return tech


def read_magic_tech(path):
    return parse_magic_tech(read_text(path, "the Magic technology file"))
