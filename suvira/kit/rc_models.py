"""ngspice r+c model parameters."""

import re

from suvira.errors import KitError
from suvira.kit import read_text

# Parameter names of the difference between electrical and drawn width
WIDTH_PARAMETERS = {"li1": "li_dw", "met1": "m1_dw", "met2": "m2_dw", "met3": "m3_dw",
                    "met4": "m4_dw", "met5": "m5_dw"}
SCALE = {"u": 1.0, "n": 1e-3, "": 1e6}


def _microns(text, name):
    match = re.fullmatch(r"([+-]?\d*\.?\d+(?:[eE][+-]?\d+)?)([un]?)", text)
    if not match:
        raise KitError(f"the r+c model parameter {name} = {text} is not a length")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_width_bias(text, layers):
    """Electrical minus drawn width of each layer, um, from the '+ m1_dw = -0.039u' lines."""
    found = {}
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        match = re.match(r"\s*\+?\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            found.setdefault(match.group(1), match.group(2))
    bias = {}
    for layer in layers:
        name = WIDTH_PARAMETERS.get(layer)
        if name is None or name not in found:
            raise KitError(f"the r+c model file gives no electrical width difference for {layer}")
        bias[layer] = _microns(found[name], name)
    return bias


def read_width_bias(path, layers):
    return parse_width_bias(read_text(path, "the r+c model file"), layers)
