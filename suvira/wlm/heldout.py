"""Held-out wire-load comparison."""

import math
import os
import statistics
import subprocess
from dataclasses import dataclass
from pathlib import Path

from suvira.errors import SuviraError
from suvira.wlm.readback import tool_messages

SCRIPT = Path(__file__).resolve().parent / "estimate.tcl"
TIMEOUT_S = 300
DONE = "suvira_done"
COLUMNS = ("platform", "suvira")
BAND_PCT = 25.0
BAR_WIDTH = 50


class HeldoutError(SuviraError):
    """The held-out comparison lacks a value, or its estimate run failed."""


@dataclass(frozen=True)
class Estimate:
    """OpenROAD's global-route estimate of every net of a routed design."""

    wire_f: dict                  # net -> F
    pin_f: dict                   # net -> F
    spef: Path
    messages: tuple               # errors and warnings the tool printed
    log: Path


@dataclass(frozen=True)
class HeldoutNet:
    name: str
    fanout: int
    length_um: float
    wire_load_f: float
    platform_f: float
    suvira_f: float
    pin_f: float

    def error_pct(self, column):
        """(wire load - estimate) / estimate in percent, against the estimate of COLUMN.

        A zero estimate gives an infinite error with the sign of the difference. A net with no wire on
        either side (a net without a sink) gives 0 %, because both agree exactly.
        """
        if column not in COLUMNS:
            raise HeldoutError(f"no column {column!r}; the columns are {', '.join(COLUMNS)}")
        estimate_f = getattr(self, f"{column}_f")
        difference = self.wire_load_f - estimate_f
        if estimate_f == 0:
            return 0.0 if difference == 0 else math.copysign(math.inf, difference)
        return difference / estimate_f * 100.0


@dataclass(frozen=True)
class ColumnSummary:
    column: str
    median_error_pct: float
    median_abs_error_pct: float
    share_within: float           # of nets within the band
    misses: tuple                 # HeldoutNet beyond the band, greatest |error| first


def _word(value, folder):
    if isinstance(value, Path):
        # Name files from the run folder, so a kept driver still runs once its output folder is renamed
        value = os.path.relpath(value.resolve(), folder.resolve())
    text = str(value)
    if any(character in text for character in "{}\\\n"):
        raise HeldoutError(f"{text!r} can't be quoted for Tcl")
    return "{" + text + "}"


def _number(text, what, log):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise HeldoutError(f"openroad printed {text!r} as {what}, not a capacitance; see {log}")
    return value


def estimate(odb, kit_liberty, sdc, rc_tcl, folder, name):
    """Estimate every net's parasitics from the global route in ODB, with the set_layer_rc file RC_TCL.

    FOLDER holds the driver, the log and the SPEF, each named NAME.
    """
    inputs = {"odb": Path(odb), "kit_liberty": Path(kit_liberty), "sdc": Path(sdc), "layer_rc": Path(rc_tcl)}
    for key, path in inputs.items():
        if not path.is_file():
            raise HeldoutError(f"the estimate {name} has no {key.replace('_', ' ')} file: {path} does not exist")
    if not SCRIPT.is_file():
        raise HeldoutError(f"{SCRIPT} is missing; the package was installed without its Tcl scripts")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spef = folder / f"{name}.spef"
    driver = folder / f"{name}.tcl"
    log = folder / f"{name}.log"
    spef.unlink(missing_ok=True)

    # Write the driver
    lines = [f"# {name} estimate"]
    lines += [f"set estimate({key}) {_word(path, folder)}" for key, path in inputs.items()]
    lines.append(f"set estimate(spef) {_word(spef.name, folder)}")
    lines.append(f"source {_word(SCRIPT, folder)}")
    driver.write_text("\n".join(lines) + "\n", encoding="utf-8")

    # Run OpenROAD on one thread
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", driver.name]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w", encoding="utf-8") as handle:
            done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise HeldoutError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise HeldoutError(f"openroad took more than {TIMEOUT_S} s on the estimate {name}; see {log}") from None

    # Check the log
    text = log.read_text(encoding="utf-8", errors="replace")
    messages = tool_messages(text)
    if done.returncode != 0:
        shown = "; ".join(messages[:3]) or "no message"
        raise HeldoutError(f"openroad exited with status {done.returncode} on the estimate {name} ({shown}); "
                           f"see {log}")
    printed = [line.strip() for line in text.splitlines()]
    if DONE not in printed:
        raise HeldoutError(f"openroad printed no capacitance for the estimate {name}; see {log}")

    # Collect the nets
    wire, pin = {}, {}
    for line in printed:
        if not line.startswith("suvira_net "):
            continue
        words = line.split(maxsplit=3)
        if len(words) != 4:
            raise HeldoutError(f"openroad printed {line!r}, not a net's capacitance; see {log}")
        net = words[3]
        if net in wire:
            raise HeldoutError(f"openroad printed the net {net} twice; see {log}")
        wire[net] = _number(words[1], f"the wire capacitance of {net}", log)
        pin[net] = _number(words[2], f"the pin capacitance of {net}", log)
    if not wire:
        raise HeldoutError(f"openroad printed no net for the estimate {name}; see {log}")
    if not spef.is_file():
        raise HeldoutError(f"openroad wrote no SPEF for the estimate {name}; see {log}")
    return Estimate(wire, pin, spef, messages, log)


def _value(values, column, net):
    if net not in values:
        raise HeldoutError(f"the net {net} has no {column} value")
    value = values[net]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise HeldoutError(f"the {column} value of the net {net} is {value!r}, not a capacitance")
    return float(value)


def compare(nets, wire_load, platform, suvira, pins):
    """The signal nets of NETS (flow.Net) with their three wire capacitances and their pin capacitance.

    Clock nets are left out, because no clock tree is built before the estimate.
    """
    nets = list(nets)
    if not nets:
        raise HeldoutError("no nets to compare")
    signal = [net for net in nets if not net.clock]
    if not signal:
        raise HeldoutError(f"the {len(nets)} nets are all clock nets, so none is compared")
    columns = {"wire-load": wire_load, "platform": platform, "suvira": suvira, "pin": pins}
    compared, seen = [], set()
    for net in signal:
        if net.name in seen:
            raise HeldoutError(f"the net {net.name} is given twice")
        seen.add(net.name)
        values = {column: _value(found, column, net.name) for column, found in columns.items()}
        compared.append(HeldoutNet(net.name, net.fanout, net.length, values["wire-load"], values["platform"],
                                   values["suvira"], values["pin"]))
    return compared


def summarise(nets, column, band_pct=BAND_PCT):
    """Median error, median absolute error, share within BAND_PCT and the misses of one column."""
    nets = list(nets)
    if not nets:
        raise HeldoutError(f"no nets to summarise for the column {column}")
    errors = [net.error_pct(column) for net in nets]
    within = sum(1 for error in errors if abs(error) <= band_pct)

    # Sort the misses by |error|, keeping equal ones in their given order
    misses = [(abs(error), net) for error, net in zip(errors, nets) if not abs(error) <= band_pct]
    misses.sort(key=lambda item: -item[0])
    return ColumnSummary(column, statistics.median(errors), statistics.median(abs(error) for error in errors),
                         within / len(nets), tuple(net for _, net in misses))


def text_histogram(errors, width_pct=10, limit_pct=100):
    """Errors in bins of WIDTH_PCT from -LIMIT_PCT to +LIMIT_PCT, with a bin past either end.

    Each bin holds its lower edge and not its upper one. A bar has one # per net, scaled down to
    50 characters for the tallest bin when a bin holds more.
    """
    errors = list(errors)
    if not errors:
        raise HeldoutError("no errors to draw")
    if not width_pct > 0 or not limit_pct > 0:
        raise HeldoutError(f"the bin width {width_pct} and the limit {limit_pct} must be positive")
    inner = limit_pct / width_pct
    if inner != int(inner):
        raise HeldoutError(f"the limit {limit_pct} % is not a whole number of {width_pct} % bins")
    inner = int(inner)

    # Count the errors, the two end bins first and last
    counts = [0] * (2 * inner + 2)
    for error in errors:
        if math.isnan(error):
            raise HeldoutError("an error is not a number")
        if error < -limit_pct:
            counts[0] += 1
        elif error >= limit_pct:
            counts[-1] += 1
        else:
            counts[1 + min(int((error + limit_pct) // width_pct), 2 * inner - 1)] += 1

    # Label the bins
    labels = [f"below {-limit_pct:+g}"]
    labels += [f"{-limit_pct + index * width_pct:+g} to {-limit_pct + (index + 1) * width_pct:+g}"
               for index in range(2 * inner)]
    labels.append(f"{limit_pct:+g} and above")

    # Draw the bars
    tallest = max(counts)
    size = len(max(labels, key=len))
    lines = []
    for label, count in zip(labels, counts):
        bar = count if tallest <= BAR_WIDTH else math.ceil(count * BAR_WIDTH / tallest)
        lines.append(f"{label:>{size}} % {count:5d} {'#' * bar}".rstrip())
    return lines
