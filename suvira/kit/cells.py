"""Standard cell netlist reader."""

import re
from dataclasses import dataclass
from decimal import Decimal

from suvira.errors import KitError

SUFFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
MOSFET_MODEL = re.compile(r"(?:.*_)?[np]fet_", re.IGNORECASE)


def spice_number(text, what="value"):
    """A SPICE number with an optional scale suffix (650000u, 2MEG)."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise KitError(f"{what} {text} is not a SPICE number")
    exponent = SUFFIXES[match.group(2).lower()] if match.group(2) else 0

    # Scale in decimal so that 650000u reads as exactly 0.65
    return float(Decimal(match.group(1)).scaleb(exponent))


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple


def _statements(handle, path):
    # Join continuation lines and drop comments and blank lines
    number, statement = 0, None
    for count, line in enumerate(handle, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if statement is None:
                raise KitError(f"{path} line {count}: a continuation line follows no statement")
            statement += " " + text[1:].strip()
            continue
        if statement is not None:
            yield number, statement
        number, statement = count, text
    if statement is not None:
        yield number, statement


def parse_device(text, where):
    """A MOSFET instance line (X0 Y A VGND VNB model w=650000u l=150000u)."""
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    positional = [token for token in tokens if "=" not in token]
    pairs = [token.split("=", 1) for token in tokens if "=" in token]
    settings = {key.lower(): value for key, value in pairs}

    # Check the shape of the line
    if tokens[0][0].lower() not in "xm" or tokens[:len(positional)] != positional:
        raise KitError(f"{where}: can't read the device line '{text}'")
    if len(positional) != 6 or not MOSFET_MODEL.match(positional[5]):
        raise KitError(f"{where}: '{text}' is not a four-terminal MOSFET")
    extra = sorted(set(settings) - {"w", "l"})
    if sorted(key.lower() for key, _ in pairs) != ["l", "w"]:
        raise KitError(f"{where}: the device line '{text}' must set exactly w and l"
                       + (f", not {', '.join(extra)}" if extra else ""))

    # The kit's models set scale=1u, so the written number is the size in microns.
    name, drain, gate, source, body, model = positional
    return Device(name, drain, gate, source, body, model,
                  spice_number(settings["w"], f"{where}: w"), spice_number(settings["l"], f"{where}: l"))


def read_subckt(path, name):
    """Ports and MOSFETs of one cell of a SPICE netlist."""
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return _find_subckt(_statements(handle, path), path, name)
    except OSError as error:
        raise KitError(f"can't read the cell netlist {path}: {error.strerror}") from None


def _find_subckt(statements, path, name):
    # Find the cell's .subckt line
    for number, text in statements:
        tokens = text.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
            ports = tuple(token for token in tokens[2:] if "=" not in token)
            break
    else:
        raise KitError(f"no cell {name} in {path}")

    # Read its devices up to .ends
    devices = []
    for number, text in statements:
        where = f"{path} line {number}"
        keyword = text.split()[0].lower()
        if keyword == ".ends":
            return Subckt(tokens[1], ports, tuple(devices))
        if keyword.startswith("."):
            raise KitError(f"{where}: {keyword} inside cell {name} is not handled")
        devices.append(parse_device(text, where))
    raise KitError(f"cell {name} in {path} has no .ends")
