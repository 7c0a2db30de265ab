"""The wire-load step."""

import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from suvira.errors import SuviraError
from suvira.folders import staged
from suvira.wlm.fit import (CORNERS, LAYERS, WireLoadError, at_temperature, fanout_table, layer_entries,
                            layer_shares, wire_corners)

STACK_MAKER = "suvira stack"
FILE_ROLES = ("liberty", "tech_lef", "cell_lef", "tracks", "rc_models")
GENERATOR = "suvira wlm (suvira/wlm/writers.py) from the designs, the stack and the fit"


@dataclass(frozen=True)
class WlmSetup:
    utilisation: float
    temperatures: tuple
    files: dict                   # role -> path relative to the kit


@dataclass
class Written:
    """The two files of one wire corner at one temperature, with the values written into them."""

    corner: str
    temp: float
    liberty: Path
    tcl: Path
    wire_load: object             # writers.WireLoad
    layers: tuple                 # writers.LayerRC


@dataclass
class WlmRun:
    command: str
    commit: str
    config: str
    stack_info: dict
    fit_info: dict
    setup: WlmSetup
    designs: list = field(default_factory=list)
    table: object = None
    shares: dict = None
    corners: dict = None
    written: list = field(default_factory=list)
    heldout: object = None                               # Heldout comparison, when a held-out design is run
    length_errors: list = field(default_factory=list)    # (design, error_pct, layer)
    reads: list = field(default_factory=list)            # (file, messages) of every read
    readbacks: list = field(default_factory=list)        # Readback
    seconds: float = 0.0

    @property
    def read_messages(self):
        return sum(len(messages) for _, messages in self.reads)

    @property
    def worst_readback(self):
        from suvira.wlm.readback import readback_error_pct

        # Judge by the readers' own comparison, keyed by file and value
        worst = readback_error_pct({(item.file, item.what): item.expected for item in self.readbacks},
                                   {(item.file, item.what): item.found for item in self.readbacks})
        return WorstReadback(*worst.name, worst.expected, worst.found, worst.pct)

    @property
    def worst_length(self):
        found = None
        for item in self.length_errors:
            if found is None or item[1] > found[1]:
                found = item
        return found


@dataclass(frozen=True)
class Readback:
    """One value of a written file as a timer or reader gives it back."""

    file: str
    what: str
    expected: float
    found: float


@dataclass(frozen=True)
class WorstReadback(Readback):
    error_pct: float = math.inf


def read_setup(config):
    """The [wlm] table of the configuration."""
    where = config.source or "the configuration"
    raw = config.raw.get("wlm")
    if not isinstance(raw, dict):
        raise WireLoadError(f"{where} has no [wlm] table")
    utilisation = raw.get("utilisation")
    if isinstance(utilisation, bool) or not isinstance(utilisation, (int, float)) or not 0 < utilisation < 1:
        raise WireLoadError(f"{where}: [wlm] utilisation must be a fraction between 0 and 1, not {utilisation!r}")
    temperatures = raw.get("temperatures")
    if not isinstance(temperatures, list) or not temperatures or any(
            isinstance(temp, bool) or not isinstance(temp, (int, float)) for temp in temperatures):
        raise WireLoadError(f"{where}: [wlm] temperatures must be a list of numbers, not {temperatures!r}")
    if len(set(temperatures)) != len(temperatures):
        raise WireLoadError(f"{where}: [wlm] temperatures names one twice: {temperatures}")
    files = raw.get("files")
    missing = [role for role in FILE_ROLES if not isinstance(files, dict) or role not in files]
    if missing:
        raise WireLoadError(f"{where}: [wlm.files] lacks {', '.join(missing)}")
    return WlmSetup(float(utilisation), tuple(float(temp) for temp in temperatures),
                    {role: str(files[role]) for role in FILE_ROLES})


def check_layers(stack_info, model, stack_folder):
    """Fail unless the stack and the fit keep met1 and met2, naming the reason of any left out."""
    for layer in LAYERS:
        state = stack_info.get("layers", {}).get(layer)
        if state is None:
            raise WireLoadError(f"{stack_folder} has no layer {layer}; the designs are routed on "
                                f"{' and '.join(LAYERS)}")
        if state != "kept":
            reason = stack_info.get("left_out", {}).get(layer, {}).get("reason", "no reason is recorded")
            raise WireLoadError(f"{layer} is left out by the stack, so it has no wire model: {reason}")
        layer_entries(model, layer)


@dataclass(frozen=True)
class HeldoutSources:
    name: str
    verilog: Path
    sdc: Path
    set_rc: Path                  # the platform's own set_layer_rc file


@dataclass
class Heldout:
    sources: HeldoutSources
    design: object                # flow.Design
    nets: list                    # heldout.HeldoutNet of the signal nets
    clock_nets: int
    summaries: dict               # column -> heldout.ColumnSummary
    spefs: dict                   # column -> SPEF written by the estimate


def heldout_sources(name, flow_home):
    """gcd, or another design of OpenROAD-flow-scripts, read where it lies under FLOW_HOME."""
    if not flow_home:
        raise WireLoadError(f"FLOW_HOME is not set, so the held-out design {name} can't be found; set it to "
                            f"OpenROAD-flow-scripts' flow folder")
    flow = Path(flow_home)
    source = flow / "designs" / "src" / name
    verilog = source / f"{name}.v"
    sdc = flow / "designs" / "sky130hd" / name / "constraint.sdc"
    set_rc = flow / "platforms" / "sky130hd" / "setRC.tcl"
    for path, what in ((verilog, "Verilog file"), (sdc, "SDC"), (set_rc, "platform's setRC.tcl")):
        if not path.is_file():
            raise WireLoadError(f"the held-out design {name} has no {what} at {path}")
    return HeldoutSources(name, verilog, sdc, set_rc)


def design_folders(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise WireLoadError(f"no designs folder {folder}")
    found = sorted(path for path in folder.iterdir() if path.is_dir())
    if not found:
        raise WireLoadError(f"{folder} holds no design folder")
    return found


def run_wlm(config, designs_folder, out, stack_folder, fit_folder, command, commit, log=sys.stdout,
            heldout="gcd", flow_home=None):
    """Route the designs, fit the wire load, write every corner's files into OUT and read them back.

    With HELDOUT, that design of OpenROAD-flow-scripts under FLOW_HOME is routed too, and its nets' wire
    capacitance under the typical group is set against OpenROAD's global-route estimates.
    """
    from suvira.drive.points import read_model
    from suvira.fit.run import read_stack
    from suvira.kit import open_kit
    from suvira.kit.rc_models import read_temperature_coefficients
    from suvira.wlm.report import write_outputs

    started = time.monotonic()
    setup = read_setup(config)
    kit = open_kit(config.pdk, setup.files)
    folder = Path(stack_folder)
    if not folder.is_dir():
        raise WireLoadError(f"no stack folder {folder}; {STACK_MAKER} --out {folder} makes it")
    data = read_stack(folder)
    try:
        model = read_model(fit_folder, data.info, stack_folder)
    except SuviraError as error:
        raise WireLoadError(str(error)) from None
    check_layers(data.info, model, stack_folder)
    folders = design_folders(designs_folder)
    sources = heldout_sources(heldout, flow_home) if heldout else None
    if sources is not None and 25.0 not in setup.temperatures:
        raise WireLoadError("the held-out comparison uses the typical files at 25 C, which [wlm] temperatures "
                            "leaves out")
    coefficients = {layer: read_temperature_coefficients(kit.files["rc_models"], layer) for layer in LAYERS}
    run = WlmRun(command, commit, config.source, data.info, {key: model.get(key) for key in ("command", "commit")},
                 setup)
    print(f"wlm: {len(folders)} designs ({', '.join(path.name for path in folders)}), "
          f"{len(CORNERS)} corners at {', '.join(f'{temp:g}' for temp in setup.temperatures)} C", file=log, flush=True)

    out = Path(out)
    with staged(out) as partial:
        route_designs(run, folders, partial / "runs", kit, log)
        fit_wire_load(run, model, coefficients, partial, kit, log)
        read_back(run, kit, partial / "runs" / "reads", log)
        if sources is not None:
            compare_heldout(run, sources, kit, partial / "runs", log)
        run.seconds = time.monotonic() - started
        write_outputs(run, partial)
    return run


def route_designs(run, folders, work, kit, log):
    from suvira.wlm.flow import run_design
    from suvira.wlm.lengths import length_sum_errors

    for path in folders:
        design = run_design(path, work, kit.root / kit.pdk, run.setup.utilisation, log=log)
        run.designs.append(design)
        error, layer = length_sum_errors(design.nets, design.router_totals)
        run.length_errors.append((design.name, error, layer))


def fit_wire_load(run, model, coefficients, folder, kit, log):
    from suvira.wlm.writers import LayerRC, WireLoad, layer_rc_text, liberty_name, liberty_text, tcl_name

    nets = [net for design in run.designs for net in design.nets]
    run.table = fanout_table(nets)
    run.shares = layer_shares(nets)
    run.corners = wire_corners(model, run.shares, float(model["sigma"]), model["box"])
    header = library_header(kit.files["liberty"])
    for name in CORNERS:
        corner = run.corners[name]
        for temp in run.setup.temperatures:
            values, r, c = at_temperature(corner, temp, coefficients, run.shares)
            wire_load = WireLoad(name, name, temp, r, c, run.table.slope_um,
                                 tuple((row.fanout, row.length_um) for row in run.table.rows))
            layers = tuple(LayerRC(layer, values[layer].r_ohm_per_um, values[layer].c_af_per_um)
                           for layer in LAYERS)
            liberty, tcl = folder / liberty_name(name, temp), folder / tcl_name(name, temp)
            liberty.write_text(liberty_text(wire_load, header, GENERATOR), encoding="utf-8")
            tcl.write_text(layer_rc_text(layers, name, temp, GENERATOR), encoding="utf-8")
            run.written.append(Written(name, temp, liberty, tcl, wire_load, layers))
    print(f"wlm: wrote {2 * len(run.written)} files", file=log, flush=True)


def library_header(liberty):
    """What the written libraries state of the kit's library: thresholds, process and voltage."""
    from suvira.kit.liberty import parse_header, read_header, read_thresholds
    from suvira.wlm.writers import LibraryHeader

    attributes = parse_header(read_header(liberty), liberty)
    return LibraryHeader.from_kit(read_thresholds(liberty), attributes)


def read_back(run, kit, work, log):
    """Read every written file with the timers and compare what they give back with what was written.

    Each Liberty file is read by OpenSTA on the first design as routed, and every signal net's wire
    capacitance under the group is held to the group's length at the net's fanout times its C. OpenSTA
    prints no wire-load resistance, so the group's R and C are also read with liberty-parser.
    """
    from suvira.wlm.readback import read_layer_rc, read_liberty, read_wire_load

    design = run.designs[0]
    nets = {net.name: net for net in design.nets if not net.clock and net.fanout > 0}
    for item in run.written:
        wire_load = item.wire_load
        read = read_liberty(item.liberty, kit.files["liberty"], design.routed, design.name, wire_load.name,
                            tuple(nets), folder=work / item.liberty.stem)
        run.reads.append((item.liberty.name, read.messages))
        for name, net in nets.items():
            expected = wire_load.length_um(net.fanout) * wire_load.c_af_per_um * 1e-18
            run.readbacks.append(Readback(item.liberty.name, f"wire capacitance of {name} (fanout {net.fanout})",
                                          expected, read.wire_cap_f[name]))
        group = read_wire_load(item.liberty, wire_load.name)
        run.readbacks.append(Readback(item.liberty.name, "group R (liberty-parser)", wire_load.r_ohm_per_um,
                                      group["r_ohm_per_um"]))
        run.readbacks.append(Readback(item.liberty.name, "group C (liberty-parser)", wire_load.c_af_per_um,
                                      group["c_af_per_um"]))

        # Read the Tcl file in a session set to fF, which the file must leave as it found it
        layers = read_layer_rc(item.tcl, kit.files["tech_lef"], folder=work / item.tcl.stem)
        messages = list(layers.messages)
        if not layers.units_restored:
            messages.append(f"the session's units were {layers.units_before} before the file and "
                            f"{layers.units_after} after it")
        run.reads.append((item.tcl.name, tuple(messages)))
        for layer in item.layers:
            run.readbacks.append(Readback(item.tcl.name, f"{layer.layer} R (est::layer_resistance)",
                                          layer.r_ohm_per_um, layers.r_ohm_per_um[layer.layer]))
            run.readbacks.append(Readback(item.tcl.name, f"{layer.layer} C (est::layer_capacitance)",
                                          layer.c_af_per_um, layers.c_af_per_um[layer.layer]))
    print(f"wlm: read back {len(run.written)} Liberty and {len(run.written)} Tcl files: {run.read_messages} "
          f"messages, worst {run.worst_readback.error_pct:.3g} % ({run.worst_readback.what} of "
          f"{run.worst_readback.file})", file=log, flush=True)


def compare_heldout(run, sources, kit, work, log):
    """Route the held-out design and set its nets' wire-load capacitance against the global-route estimates."""
    from suvira.wlm.flow import run_sources
    from suvira.wlm.heldout import compare, estimate, summarise
    from suvira.wlm.readback import read_liberty, read_spef

    design = run_sources(sources.name, sources.verilog, sources.sdc, work, kit.root / kit.pdk,
                         run.setup.utilisation, log=log)
    typical = next(item for item in run.written if item.corner == "typical" and item.temp == 25.0)
    signal = [net for net in design.nets if not net.clock]
    folder = work / "heldout"
    read = read_liberty(typical.liberty, kit.files["liberty"], design.routed, design.name, typical.wire_load.name,
                        tuple(net.name for net in signal), folder=folder / "wire_load")
    run.reads.append((f"{typical.liberty.name} on {design.name}", read.messages))
    estimates = {"platform": estimate(design.odb, kit.files["liberty"], design.sdc, sources.set_rc,
                                      folder / "platform", "platform"),
                 "suvira": estimate(design.odb, kit.files["liberty"], design.sdc, typical.tcl, folder / "suvira",
                                    "suvira")}
    for column, found in estimates.items():
        run.reads.append((f"estimate of {design.name} with the {column} RC", found.messages))
        messages = read_spef(found.spef, kit.files["liberty"], design.routed, design.name,
                             folder=folder / f"spef_{column}")
        run.reads.append((found.spef.name, messages))
    nets = compare(signal, read.wire_cap_f, estimates["platform"].wire_f, estimates["suvira"].wire_f,
                   estimates["platform"].pin_f)
    summaries = {column: summarise(nets, column) for column in estimates}
    run.heldout = Heldout(sources, design, nets, len(design.nets) - len(signal), summaries,
                          {column: found.spef for column, found in estimates.items()})
    platform = summaries["platform"]
    print(f"wlm: held-out {design.name}: {len(nets)} signal nets, median absolute error "
          f"{platform.median_abs_error_pct:.3g} % against the platform's estimate, {platform.share_within * 100:.1f} % "
          f"within 25 %", file=log, flush=True)


def print_result(run, stream=None):
    from suvira.wlm.report import figure_lines, summary_lines

    stream = stream or sys.stdout
    for line in summary_lines(run):
        print(f"wlm: {line}", file=stream)
    for line in figure_lines(run):
        print(line, file=stream)
