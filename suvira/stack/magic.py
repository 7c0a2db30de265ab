"""Magic extraction runs."""

import os
import re
import shutil
import signal
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from suvira.errors import ExtractionError, KitError
from suvira.stack.layout import LENGTHS_UM, mag_name
from suvira.values import WireCaps, per_length

# Substrate net that ext2spice writes for bare substrate ($SUB in the kit's rc file)
SUBSTRATE = "VSUBS"

TIMEOUT_S = 120
DONE_MARKER = "suvira: extraction done"

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)
WIRE = re.compile(r"^w(\d+)$")

SCRIPT = """\
load {cell}
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice
puts "{marker}"
quit -noprompt
"""


def spice_value(text):
    """Return a SPICE number with an optional scale suffix, in farads."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def parse_spice(text, count, source="netlist"):
    """Return WireCaps in aF from an ext2spice netlist of wires w0 to wN-1."""
    ground = np.zeros(count)
    coupling = np.zeros((count, count))
    seen = set()

    def wire(net, number, raw):
        if net == SUBSTRATE:
            return None
        match = WIRE.match(net)
        if not match or int(match.group(1)) >= count:
            raise ExtractionError(f"{source} line {number} names net {net}, which is not a test wire: {raw.strip()}")
        index = int(match.group(1))
        seen.add(index)
        return index

    for number, raw in enumerate(text.splitlines(), start=1):
        # Drop inline comments, such as the "$ **FLOATING" that ext2spice puts
        # on a net with a single element
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".subckt", ".ends", ".end"):
            continue
        if keyword[0] != "c" or len(words) != 4:
            raise ExtractionError(f"{source} line {number} can't be read: {raw.strip()}")
        try:
            value = spice_value(words[3]) * 1e18
        except ValueError:
            raise ExtractionError(f"{source} line {number} has no readable value: {raw.strip()}") from None

        # Add ground or coupling for the pair of nets
        first = wire(words[1], number, raw)
        second = wire(words[2], number, raw)
        if first is None and second is None:
            raise ExtractionError(f"{source} line {number} joins the substrate to itself: {raw.strip()}")
        if first == second:
            raise ExtractionError(f"{source} line {number} joins a wire to itself: {raw.strip()}")
        if first is None or second is None:
            ground[second if first is None else first] += value
        else:
            coupling[first, second] += value
            coupling[second, first] += value

    missing = [f"w{index}" for index in range(count) if index not in seen]
    if missing:
        raise ExtractionError(f"{source} has no node for {', '.join(missing)}")
    return WireCaps.from_arrays(ground, coupling)


def read_spice(path, count):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise ExtractionError(f"can't read the Magic netlist {path}: {error.strerror}") from None
    return parse_spice(text, count, source=str(path))


def run_magic(mag, kit, rundir):
    """Extract one layout in RUNDIR and return the path of its netlist."""
    try:
        rcfile = kit.path("magicrc")
    except KitError as error:
        raise ExtractionError(str(error)) from None
    if shutil.which("magic") is None:
        raise ExtractionError("magic is not on PATH")
    mag = Path(mag)
    if not mag.is_file():
        raise ExtractionError(f"layout {mag} is missing")

    # Copy the layout into a clean run folder
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    cell = mag.stem
    netlist = rundir / f"{cell}.spice"
    for stale in (netlist, rundir / f"{cell}.ext"):
        stale.unlink(missing_ok=True)
    shutil.copyfile(mag, rundir / mag.name)
    script = rundir / "extract.tcl"
    script.write_text(SCRIPT.format(cell=cell, marker=DONE_MARKER), encoding="ascii")

    # Run Magic in batch with the kit's rc file. It gets a session of its own
    # so that a time-out can end the whole process group.
    env = dict(os.environ, PDK_ROOT=str(kit.root), OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    log = rundir / "magic.log"
    process = subprocess.Popen(command, cwd=rundir, env=env, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise ExtractionError(f"Magic took more than {TIMEOUT_S} s on {mag.name} (run folder {rundir})") from None
    log.write_text(output, encoding="utf-8")

    # Fail on anything short of a finished script and a netlist
    if process.returncode != 0:
        raise ExtractionError(f"Magic exited with {process.returncode} on {mag.name}, see {log}")
    if DONE_MARKER not in output:
        raise ExtractionError(f"Magic stopped before the end of its script on {mag.name}, see {log}")
    if "Creating new cell" in output:
        raise ExtractionError(f"Magic could not read {mag.name}, see {log}")
    if not netlist.is_file():
        raise ExtractionError(f"Magic wrote no netlist for {mag.name}, see {log}")
    return netlist


def extract_layout(mag, count, kit, rundir):
    """Absolute caps of one layout, aF."""
    return read_spice(run_magic(mag, kit, rundir), count)


def length_difference(short, long, name):
    """Per-unit-length caps from the short and long extractions of NAME."""
    short_length, long_length = LENGTHS_UM
    caps = per_length(short, long, long_length - short_length)

    # Fail on a value that shrinks with length, which means swapped or broken layouts
    if min(caps.ground) <= 0:
        raise ExtractionError(f"{name}: ground capacitance does not grow with length ({caps.ground} aF/um)")
    if np.min(caps.coupling) < 0:
        raise ExtractionError(f"{name}: coupling capacitance shrinks with length")
    return caps


def extract_structure(structure, folder, kit, workdir):
    """Per-unit-length caps of one structure from its two layouts, aF/um."""
    count = len(structure.centres)
    caps = []
    for length in LENGTHS_UM:
        name = mag_name(structure, length)
        caps.append(extract_layout(Path(folder) / f"{name}.mag", count, kit, Path(workdir) / name))
    return length_difference(caps[0], caps[1], structure.name)


def extract_all(structures, folder, kit, workroot, workers=1):
    """Extract every structure, one Magic per worker, and return {name: WireCaps}."""
    workroot = Path(workroot)
    names = [structure.name for structure in structures]
    if len(set(names)) != len(names):
        raise ExtractionError("two structures share a name, so their run folders would collide")
    if workers < 1:
        raise ExtractionError(f"workers must be at least 1, not {workers}")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {structure.name: pool.submit(extract_structure, structure, folder, kit,
                                                workroot / structure.name)
                   for structure in structures}
        return {name: future.result() for name, future in futures.items()}
