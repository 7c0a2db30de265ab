"""Team configuration (suvira.toml)."""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from suvira.errors import SuviraError
from suvira.kit import MODELLED_LAYERS

PARAMETERS = ("w", "tm", "tox")
# Gates that can leave a layer out, and the figures each records
LEFT_OUT_FIGURES = {
    "stack": ("median_pct", "min_spacing_pct", "bus_pct"),
    "fit": ("heldout_order2_pct",),
    "mc": ("sigma_error_R_mohm_per_um", "sigma_error_C_af_per_um", "sigma_error_Cp_af_per_um",
           "sigma_error_bus_af_per_um"),
}
LEFT_OUT_GATES = tuple(LEFT_OUT_FIGURES)
GATE_KEYS = ("magic_median_max_pct", "magic_min_spacing_max_pct", "magic_bus_max_pct")


@dataclass(frozen=True)
class Vary:
    """The varied parameters and their range, as fractions of nominal."""

    names: tuple
    low: float
    high: float


@dataclass
class Config:
    pdk: str
    kit_files: dict
    layers: tuple
    vary: Vary
    left_out: dict            # layer -> {gate: record of measured figures and reason}
    held_out_seed: int
    held_out_points: int
    held_out_clearance: float
    solver: dict
    gate: dict
    workers: int
    source: str = ""
    raw: dict = field(default_factory=dict)

    def records(self, gate):
        """The left_out records of one gate, by layer."""
        return {layer: by_gate[gate] for layer, by_gate in self.left_out.items() if gate in by_gate}


def parse_vary(text):
    """Read 'w,tm,tox=-20%..+20%' into a Vary."""
    match = re.fullmatch(r"\s*([a-z,\s]+)=\s*([+-]?\d+(?:\.\d+)?)%\s*\.\.\s*([+-]?\d+(?:\.\d+)?)%\s*", text or "")
    if not match:
        raise SuviraError(f"--vary must read like w,tm,tox=-20%..+20%, not {text!r}")
    names = tuple(name.strip() for name in match.group(1).split(",") if name.strip())
    unknown = [name for name in names if name not in PARAMETERS]
    if unknown or not names:
        raise SuviraError(f"--vary names unknown parameters {unknown or names}; choose from {', '.join(PARAMETERS)}")
    if len(set(names)) != len(names):
        raise SuviraError(f"--vary names a parameter twice: {text!r}")
    low, high = float(match.group(2)) / 100.0, float(match.group(3)) / 100.0
    if not low < 0.0 < high:
        raise SuviraError(f"--vary range must run from below 0 % to above 0 %, not {low:+.0%}..{high:+.0%}")
    if low <= -0.5 or high >= 0.5:
        raise SuviraError(f"--vary range {low:+.0%}..{high:+.0%} is too wide for a first-order model; keep it inside +-50 %")
    return Vary(names, low, high)


def parse_layers(text_or_list):
    items = text_or_list.split(",") if isinstance(text_or_list, str) else list(text_or_list)
    layers = tuple(item.strip() for item in items if item.strip())
    if not layers:
        raise SuviraError("no layer is asked for")
    unknown = [layer for layer in layers if layer not in MODELLED_LAYERS]
    if unknown:
        raise SuviraError(f"unknown layer {', '.join(unknown)}; suvira models {', '.join(MODELLED_LAYERS)}")
    if len(set(layers)) != len(layers):
        raise SuviraError(f"a layer is named twice in {', '.join(layers)}")
    return layers


def _section(raw, name):
    value = raw.get(name, {})
    if not isinstance(value, dict):
        raise SuviraError(f"[{name}] in the configuration must be a table")
    return value


def load_config(path):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SuviraError(f"no configuration at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SuviraError(f"{path} can't be read: {error}") from None

    kit = _section(raw, "kit")
    stack = _section(raw, "stack")
    samples = _section(raw, "samples")
    try:
        left_out = read_left_out(stack.get("left_out", []), path)
        config = Config(
            pdk=str(kit["pdk"]),
            kit_files=dict(kit["files"]),
            layers=parse_layers(stack["layers"]),
            vary=parse_vary(stack["vary"]),
            left_out=left_out,
            held_out_seed=int(samples["held_out_seed"]),
            held_out_points=int(samples["held_out_points"]),
            held_out_clearance=float(samples.get("held_out_clearance", 0.01)),
            solver=dict(_section(raw, "solver")),
            gate={key: float(_section(raw, "gate")[key]) for key in GATE_KEYS},
            workers=int(_section(raw, "run").get("workers", 0)),
            source=str(path),
            raw=raw,
        )
    except KeyError as error:
        raise SuviraError(f"{path} has no key {error.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise SuviraError(f"{path} has a bad value: {error}") from None
    if config.workers < 0:
        raise SuviraError(f"{path}: [run] workers must be 0 (one per core) or more, not {config.workers}")
    return config


def read_left_out(entries, path):
    """Check the left_out records and return them as {layer: {gate: record}}."""
    if not isinstance(entries, list):
        raise SuviraError(f"{path}: left_out must be a list of [[stack.left_out]] records")
    left_out = {}
    for number, entry in enumerate(entries, start=1):
        where = f"{path}: left_out record {number}"
        if not isinstance(entry, dict):
            raise SuviraError(f"{where} is not a table")
        for key in ("layer", "gate", "reason"):
            if key not in entry:
                raise SuviraError(f"{where} has no {key}")
        layer, gate = str(entry["layer"]), str(entry["gate"])
        if layer not in MODELLED_LAYERS:
            raise SuviraError(f"{where} names unknown layer {layer}")
        if gate not in LEFT_OUT_GATES:
            raise SuviraError(f"{where} ({layer}) names gate {gate!r}; a layer is left out by one of "
                              f"{', '.join(LEFT_OUT_GATES)}")
        figures = LEFT_OUT_FIGURES[gate]
        unknown = sorted(set(entry) - set(figures) - {"layer", "gate", "reason"})
        if unknown:
            raise SuviraError(f"{where} ({layer}) has unknown keys {', '.join(unknown)}")
        record = {"reason": str(entry["reason"])}
        for key in figures:
            if key not in entry:
                raise SuviraError(f"{where} ({layer}) has no {key}")
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SuviraError(f"{where} ({layer}) has a {key} that is not a number: {value!r}")
            record[key] = float(value)
        if gate in left_out.get(layer, {}):
            raise SuviraError(f"{where} names {layer} a second time for the {gate} gate")
        left_out.setdefault(layer, {})[gate] = record
    return left_out
