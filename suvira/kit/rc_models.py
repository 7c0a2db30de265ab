"""ngspice r+c model parameters."""

import re

from suvira.errors import KitError
from suvira.kit import read_text
from suvira.kit.cells import spice_number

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


# Layer codes of the generic resistor cards (sky130_fd_pr__res_generic_m2)
RESISTOR_CODES = {"li1": "l1", "met1": "m1", "met2": "m2", "met3": "m3", "met4": "m4", "met5": "m5"}

# Temperatures outside this range, C, are extrapolated from the r+c model
EXTRAPOLATED = (-40.0, 125.0)

SETTING = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{]+)")


def _spice_statements(text):
    # Join continuation lines and drop comments
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)
    return statements


def _resolve(value, parameters, name, card):
    # Look a bare or braced name up in the .param lines
    bare = value.strip("{}").strip()
    if re.fullmatch(r"[A-Za-z_]\w*", bare):
        if bare.lower() not in parameters:
            raise KitError(f"{card} sets {name} = {value}, but no .param defines {bare}")
        bare = parameters[bare.lower()].strip("{}").strip()
    return spice_number(bare, f"{name} of {card}")


def parse_temperature_coefficients(text, layer, source="the r+c model file"):
    """tc1, tc2 and tnom of a layer's generic resistor card."""
    code = RESISTOR_CODES.get(layer)
    if code is None:
        raise KitError(f"no generic resistor card is known for layer {layer}")
    card = f"sky130_fd_pr__res_generic_{code}"

    # Collect parameters and find the card
    parameters, settings = {}, None
    for statement in _spice_statements(text):
        keyword, _, rest = statement.replace("\t", " ").partition(" ")
        if keyword.lower() == ".param":
            parameters.update((key.lower(), value) for key, value in SETTING.findall(rest))
        elif keyword.lower() == ".model" and settings is None:
            words = rest.split()
            if len(words) >= 2 and words[0].lower() == card and words[1].lower() == "r":
                settings = {key.lower(): value for key, value in SETTING.findall(rest)}
    if settings is None:
        raise KitError(f"{source} has no resistor card {card} for {layer}")

    # Resolve each coefficient
    values = []
    for name in ("tc1r", "tc2r", "tnom"):
        if name not in settings:
            raise KitError(f"{card} in {source} sets no {name}")
        values.append(_resolve(settings[name], parameters, name, card))
    return tuple(values)


def read_temperature_coefficients(path, layer):
    return parse_temperature_coefficients(read_text(path, "the r+c model file"), layer, path)


def resistance_factor(tc1, tc2, tnom, temp):
    """Resistance at TEMP over resistance at TNOM."""
    delta = temp - tnom
    return 1.0 + tc1 * delta + tc2 * delta * delta


def is_extrapolated(temp):
    low, high = EXTRAPOLATED
    return not low <= temp <= high
