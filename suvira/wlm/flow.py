"""Wire-load design flow."""

import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from suvira.errors import SuviraError
from suvira.wlm.lengths import (LAYERS, LengthError, length_sum_errors, read_net_report, read_router_totals,
                                read_segments)

SCRIPTS = Path(__file__).resolve().parent
TOOL_TIMEOUT_S = 600
OVERFLOW_MARK = "global routing overflows"

# Kit files, relative to $PDK_ROOT/sky130A
KIT_FILES = {
    "TECH_LEF": "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
    "CELL_LEF": "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    "LIBERTY": "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
    "TRACKS_INFO": "libs.tech/openlane/sky130_fd_sc_hd/tracks.info",
}


class FlowError(SuviraError):
    """A design can't be synthesised, placed or routed, or its lengths can't be read."""


@dataclass(frozen=True)
class Net:
    name: str
    fanout: int
    clock: bool
    lengths: dict

    @property
    def length(self):
        return sum(self.lengths.values())


@dataclass
class Design:
    """One routed design. CELLS counts the instances after repair_design, tap cells excluded."""

    name: str
    cells: int
    nets: list
    router_totals: dict
    netlist: Path
    sdc: Path
    odb: Path
    folder: Path
    taps: int
    routed: Path                  # the repaired netlist as routed, tap cells left out

    @property
    def clock_nets(self):
        return [net for net in self.nets if net.clock]


def _say(log, text):
    print(text, file=log, flush=True)


def design_sources(design_folder):
    """The Verilog and SDC files of DESIGN_FOLDER, each named after the folder."""
    folder = Path(design_folder)
    if not folder.is_dir():
        raise FlowError(f"design folder {folder} does not exist")
    name = folder.name
    sources = []
    for suffix in (".v", ".sdc"):
        found = sorted(path.name for path in folder.glob(f"*{suffix}") if path.is_file())
        if found != [name + suffix]:
            listed = ", ".join(found) if found else "none"
            raise FlowError(f"{folder} must hold exactly one {suffix} file, {name}{suffix} (it holds {listed})")
        sources.append(folder / found[0])
    return tuple(sources)


def kit_files(kit_root):
    """The kit files that the scripts read, by environment variable."""
    root = Path(kit_root)
    files = {}
    for variable, relative in KIT_FILES.items():
        path = root / relative
        if not path.is_file():
            raise FlowError(f"kit file {path} is missing; kit_root must be $PDK_ROOT/sky130A")
        files[variable] = path
    return files


def _die_area(die_area):
    try:
        x0, y0, x1, y1 = (float(value) for value in die_area)
    except (TypeError, ValueError):
        raise FlowError(f"a die area is four numbers in um (x0 y0 x1 y1), not {die_area!r}") from None
    if x1 <= x0 or y1 <= y0:
        raise FlowError(f"the die area {die_area!r} is empty")
    return f"{x0:g} {y0:g} {x1:g} {y1:g}"


def _run_tool(tool, arguments, folder, log_path, design, environment):
    """Run TOOL in FOLDER with its output in LOG_PATH; return its exit status."""
    try:
        with open(log_path, "w", encoding="utf-8") as handle:
            result = subprocess.run([tool, *arguments], cwd=folder, env=environment, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=TOOL_TIMEOUT_S)
    except FileNotFoundError:
        raise FlowError(f"{tool} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{tool} took more than {TOOL_TIMEOUT_S} s on {design}; see {log_path}") from None
    return result.returncode


def _first_error(log_path, starts):
    for line in log_path.read_text(encoding="utf-8", errors="replace").splitlines():
        stripped = line.strip()
        if any(mark in stripped for mark in starts):
            return stripped
    return None


def _synthesise(name, verilog, folder, files, log):
    netlist = folder / f"{name}_mapped.v"
    log_path = folder / "synth.log"
    environment = dict(os.environ, DESIGN_TOP=name, DESIGN_VERILOG=verilog.name, LIBERTY=str(files["LIBERTY"]),
                       NETLIST_OUT=netlist.name)
    _say(log, f"{name}: synthesis with yosys")
    start = time.monotonic()
    status = _run_tool("yosys", ["-c", "synth.tcl"], folder, log_path, name, environment)
    if status != 0:
        error = _first_error(log_path, ("ERROR:",))
        if error and verilog.name in error:
            raise FlowError(f"yosys can't read {verilog.name} of {name} ({error}); see {log_path}")
        detail = f": {error}" if error else ""
        raise FlowError(f"yosys failed on {name} with exit status {status}{detail}; see {log_path}")
    if not netlist.is_file():
        raise FlowError(f"yosys wrote no netlist for {name}; see {log_path}")
    _say(log, f"{name}: mapped netlist {netlist.name} in {time.monotonic() - start:.1f} s")
    return netlist


def _route(name, netlist, sdc, folder, files, utilisation, die_area, log):
    log_path = folder / "route.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1", DESIGN_NAME=name, NETLIST=netlist.name, SDC=sdc.name,
                       UTILISATION=f"{utilisation:g}", DIE_AREA=die_area or "",
                       **{variable: str(path) for variable, path in files.items()})
    if die_area:
        _say(log, f"{name}: place and route with openroad on a die of {die_area} um")
    else:
        _say(log, f"{name}: place and route with openroad at {utilisation:.0%} utilisation")
    start = time.monotonic()
    command = ["-exit", "-no_init", "-no_splash", "-threads", "1", "route.tcl"]
    status = _run_tool("openroad", command, folder, log_path, name, environment)
    text = log_path.read_text(encoding="utf-8", errors="replace")
    if OVERFLOW_MARK in text:
        raise FlowError(f"global routing of {name} overflows on met1-met2; see {log_path}")
    if status != 0:
        error = _first_error(log_path, ("[ERROR", "Error:"))
        detail = f": {error}" if error else ""
        raise FlowError(f"openroad failed on {name} with exit status {status}{detail}; see {log_path}")
    outputs = [folder / f"{name}{suffix}" for suffix in (".nets", ".segments", ".odb", ".routed.v")]
    for path in outputs:
        if not path.is_file():
            raise FlowError(f"openroad wrote no {path.name} for {name}; see {log_path}")
    _say(log, f"{name}: routed in {time.monotonic() - start:.1f} s")
    return outputs


def _read_nets(name, nets_path, segments_path, log_path):
    try:
        report = read_net_report(nets_path)
        lengths = read_segments(segments_path, report.dbu_per_um)
        totals = read_router_totals(log_path)
    except LengthError as error:
        raise FlowError(str(error)) from None
    if report.design != name:
        raise FlowError(f"{nets_path} is the report of {report.design}, not of {name}")
    if not report.nets:
        raise FlowError(f"{nets_path} lists no nets for {name}")

    # Give every net its routed lengths, zero for a net the router left out
    known = {record.name for record in report.nets}
    unknown = sorted(set(lengths) - known)
    if unknown:
        raise FlowError(f"{segments_path} routes nets that {nets_path} does not list: {', '.join(unknown[:5])}")
    zero = {layer: 0.0 for layer in LAYERS}
    nets = [Net(record.name, record.fanout, record.clock, dict(lengths.get(record.name, zero)))
            for record in report.nets]
    return report, nets, totals


def run_design(design_folder, work, kit_root, utilisation=0.4, log=sys.stdout, die_area=None):
    """Synthesise, place and globally route one design, and read its net lengths.

    The design runs in WORK/<name>, which is made afresh. DIE_AREA (x0, y0,
    x1, y1 in um) replaces the floorplan's utilisation when it is given.
    """
    verilog, sdc = design_sources(design_folder)
    return run_sources(verilog.stem, verilog, sdc, work, kit_root, utilisation, log, die_area)


def run_sources(name, verilog, sdc, work, kit_root, utilisation=0.4, log=sys.stdout, die_area=None):
    """Run the design NAME, whose top module is NAME, from a Verilog file and an SDC that lie anywhere.

    Both files are copied into the run folder, WORK/<name>, and never into the project.
    """
    verilog, sdc = Path(verilog), Path(sdc)
    for path, what in ((verilog, "Verilog file"), (sdc, "SDC")):
        if not path.is_file():
            raise FlowError(f"the {what} of {name}, {path}, does not exist")
    files = kit_files(kit_root)
    if not 0 < utilisation < 1:
        raise FlowError(f"utilisation must lie between 0 and 1, not {utilisation}")
    die = _die_area(die_area) if die_area is not None else None

    # Make the run folder with the scripts and sources
    folder = Path(work) / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for source, target in ((SCRIPTS / "synth.tcl", "synth.tcl"), (SCRIPTS / "route.tcl", "route.tcl"),
                           (verilog, f"{name}.v"), (sdc, f"{name}.sdc")):
        shutil.copy2(source, folder / target)
    verilog, sdc = folder / f"{name}.v", folder / f"{name}.sdc"
    _say(log, f"{name}: run folder {folder}")

    # Run the tools
    netlist = _synthesise(name, verilog, folder, files, log)
    nets_path, segments_path, odb, routed = _route(name, netlist, sdc, folder, files, utilisation, die, log)

    # Read the lengths
    report, nets, totals = _read_nets(name, nets_path, segments_path, folder / "route.log")
    sums = ", ".join(f"{layer} {length:.1f} um" for layer, length in totals.items())
    _say(log, f"{name}: {report.cells} cells (and {report.taps} taps), {len(nets)} nets, router totals {sums}")
    try:
        error, layer = length_sum_errors(nets, totals)
    except LengthError as problem:
        raise FlowError(f"{name}: {problem}") from None
    _say(log, f"{name}: net lengths add up to the router's totals within {error:.3f} % ({layer})")
    return Design(name, report.cells, nets, totals, netlist, sdc, odb, folder, report.taps, routed)
