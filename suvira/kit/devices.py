"""Device names of the kit's continuous models."""

import re
from pathlib import Path

from suvira.errors import KitError

PREFIX = "sky130_fd_pr__"
DEVICE_LINE = re.compile(r"\s*\.subckt\s+" + PREFIX + r"(\S+)\s+d\s+g\s+s\s+b(?:\s|$)", re.IGNORECASE)
VOLTAGE = re.compile(r"(?:^|_)g?(\d{1,2})v(\d)(?!\d)")

_cache = {}


def _short(name):
    return name[len(PREFIX):] if name.startswith(PREFIX) else name


def read_devices(path):
    """Device names (nfet_01v8, ...) from the .subckt lines of models_fet.spice."""
    key = str(Path(path).resolve())
    if key in _cache:
        return _cache[key]

    # Scan the .subckt lines only
    names = []
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            for line in handle:
                match = DEVICE_LINE.match(line)
                if match and match.group(1) not in names:
                    names.append(match.group(1))
    except OSError as error:
        raise KitError(f"can't read the device models {path}: {error.strerror}") from None
    if not names:
        raise KitError(f"{path} defines no {PREFIX}* device with terminals d g s b")

    _cache[key] = tuple(names)
    return _cache[key]


def device_class(name):
    """Polarity ("n" or "p") and supply voltage of a MOSFET name."""
    short = _short(name)
    match = re.match(r"([np])fet_(.+)", short)
    if not match:
        raise KitError(f"{name} is not an nfet_ or pfet_ device")
    voltage = VOLTAGE.search(match.group(2))
    if not voltage:
        raise KitError(f"{name} carries no supply voltage (such as 01v8)")
    return match.group(1), float(f"{voltage.group(1)}.{voltage.group(2)}")


def check_devices(names, path):
    """Fail unless every name is a device of the model file."""
    known = read_devices(path)
    unknown = [name for name in names if _short(name) not in known]
    if unknown:
        transistors = sorted(name for name in known if re.match(r"[np]fet_", name))
        raise KitError(f"{', '.join(unknown)} {'is' if len(unknown) == 1 else 'are'} not defined in {path}. "
                       f"Its MOSFETs are {', '.join(transistors)}")
