"""Wire-load step."""

import csv
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ROOT, fake_tool, kit_coefficients
from suvira.cli import main
from suvira.config import load_config
from suvira.wlm.flow import FlowError
from suvira.wlm.run import run_wlm

CONFIG = ROOT / "suvira.toml"
DESIGNS = ROOT / "designs"
CASE_STACK = CASES / "fit" / "stack"
GARBLED = CASES / "wlm_flow" / "garbled"
SAMPLE_LIBERTY = ROOT / "lib" / "suvira_wlm_typical_025C.lib"
SAMPLE_TCL = ROOT / "lib" / "suvira_layer_rc_typical_025C.tcl"
COMMAND = "suvira wlm (tests/test_wlm.py)"
CORNERS = ("typical", "cworst", "cbest", "rcworst", "rcbest")
TEMPERATURES = {"025C": 25.0, "125C": 125.0, "n40C": -40.0}
LAYERS = ("met1", "met2")
LEFT_OUT_REASON = "marked left out by the wire-load tests"
PLAIN_NET = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER = r"[-+0-9.eE]+"

# Record every call and fail, so that a stand-in that was reached leaves a trace
RECORDING_TOOL = """#!/bin/sh
echo "$(basename "$0") $*" >> "{record}"
exit 1
"""

# Select the written group on a routed netlist and print the wire capacitance of each net
NET_SCRIPT = """\
read_liberty {kit_liberty}
read_liberty {liberty}
read_verilog {netlist}
link_design {top}
set_wire_load_model -name {group} -library {library}
set_wire_load_mode top
{reports}
"""


def liberty_name(corner, temp):
    return f"suvira_wlm_{corner}_{temp}.lib"


def tcl_name(corner, temp):
    return f"suvira_layer_rc_{corner}_{temp}.tcl"


def kit_path(pdk_root, role):
    raw = tomllib.loads(CONFIG.read_text())
    return pdk_root / raw["kit"]["pdk"] / raw["wlm"]["files"][role]


def r_factor(coefficients, temp):
    tc1, tc2, tnom = coefficients
    delta = temp - tnom
    return 1.0 + tc1 * delta + tc2 * delta * delta


def liberty_group(path):
    """The library name and the one wire_load group of a written Liberty file, by regular expression.

    R is in kohm/um and C in pF/um, as the file states them.
    """
    text = Path(path).read_text()
    library = re.search(r"^library\s*\(\s*(\w+)\s*\)", text, re.MULTILINE)
    groups = re.findall(r'wire_load\s*\(\s*"?(\w+)"?\s*\)\s*\{([^}]*)\}', text)
    assert library and len(groups) == 1, f"{path} holds no library with one wire_load group"
    name, body = groups[0]

    def number(attribute):
        match = re.search(rf"^\s*{attribute}\s*:\s*({NUMBER})\s*;", body, re.MULTILINE)
        assert match, f"{path}: wire_load {name} has no {attribute}"
        return float(match.group(1))

    pairs = [(int(fanout), float(length))
             for fanout, length in re.findall(rf"fanout_length\s*\(\s*(\d+)\s*,\s*({NUMBER})\s*\)", body)]
    return SimpleNamespace(library=library.group(1), name=name, r_kohm=number("resistance"),
                           c_pf=number("capacitance"), slope=number("slope"), pairs=pairs)


def layer_rc(path):
    """Each layer's (R kohm/um, C pF/um) in a written set_layer_rc file."""
    found = {}
    for layer, r, c in re.findall(rf"set_layer_rc\s+-layer\s+(\S+)\s+-resistance\s+({NUMBER})\s+"
                                  rf"-capacitance\s+({NUMBER})", Path(path).read_text()):
        found[layer] = (float(r), float(c))
    return found


def figures_of(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"{path}: unreadable figure line {line!r}"
        figures[name] = float(value)
    return figures


def nets_of(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def table_length(group, fanout):
    """Length at FANOUT from the table's own row, or by the slope past its last row."""
    rows = dict(group.pairs)
    if fanout in rows:
        return rows[fanout]
    last_fanout, last_length = group.pairs[-1]
    assert fanout > last_fanout, f"fanout {fanout} is neither in the table nor past it"
    return last_length + (fanout - last_fanout) * group.slope


def model_entry(model, structure, quantity):
    found = [entry for entry in model["models"]
             if entry["structure"] == structure and entry["quantity"] == quantity]
    assert len(found) == 1, f"model.json holds {len(found)} entries of {quantity} of {structure}"
    return found[0]


# Fit and run

@pytest.fixture(scope="module")
def fit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wlm_fit") / "fit"
    print(f"fitting {CASE_STACK} into {folder}")
    assert main(["fit", str(CASE_STACK), "--out", str(folder), "--config", str(CONFIG)]) == 0
    return folder


@pytest.fixture(scope="module")
def wlm(tmp_path_factory, fit, pdk_root):
    out = tmp_path_factory.mktemp("wlm") / "lib"
    print(f"running the wire-load step into {out}")
    started = time.monotonic()
    run = run_wlm(load_config(CONFIG), DESIGNS, out, CASE_STACK, fit, COMMAND, "test", log=sys.stdout,
                  flow_home=os.environ.get("FLOW_HOME"))
    print(f"wire-load step done in {time.monotonic() - started:.1f} s")
    return SimpleNamespace(out=out, run=run, fit=fit, figures=figures_of(out / "figures.txt"),
                           nets=nets_of(out / "nets.csv"))


# End to end

@pytest.mark.tools
def test_out_folder_holds_every_corner_file(wlm):
    expected = {"report.md", "nets.csv", "figures.txt", "runs", "heldout.csv", "plots"}
    for corner in CORNERS:
        for temp in TEMPERATURES:
            expected |= {liberty_name(corner, temp), tcl_name(corner, temp)}
    found = {path.name for path in wlm.out.iterdir()}
    print(f"{wlm.out}: {len(found)} entries")
    assert found == expected
    assert (wlm.out / "runs").is_dir()
    assert all((wlm.out / name).is_file() for name in expected - {"runs", "plots"})
    assert sorted(path.name for path in (wlm.out / "plots").iterdir()) == ["heldout_errors.png", "heldout_nets.png"]
    assert not wlm.out.with_name(wlm.out.name + ".partial").exists()


@pytest.mark.tools
def test_kept_read_scripts_name_the_files_in_out(wlm):
    partial = f"{wlm.out.name}.partial"
    stale = sorted(path.relative_to(wlm.out) for path in (wlm.out / "runs").rglob("*.tcl")
                   if partial in path.read_text())
    print(f"{len(stale)} kept scripts name {partial}: {[str(path) for path in stale[:3]]}")
    assert not stale


@pytest.mark.tools
def test_files_read_back_clean(wlm):
    figures = wlm.figures
    print(f"read_messages {figures['read_messages']:g}, readback_error_pct {figures['readback_error_pct']:.3g}, "
          f"length_sum_error_pct {figures['length_sum_error_pct']:.3g}")
    assert figures["read_messages"] == 0
    assert figures["readback_error_pct"] < 0.1
    assert figures["length_sum_error_pct"] < 1.0


def signal_shares(nets):
    totals = {layer: sum(float(row[f"{layer}_um"]) for row in nets if row["clock"] == "False") for layer in LAYERS}
    whole = sum(totals.values())
    return {layer: total / whole for layer, total in totals.items()}


@pytest.mark.tools
def test_typical_c_is_the_length_weighted_bus_total(wlm):
    assert {row["clock"] for row in wlm.nets} == {"True", "False"}
    shares = signal_shares(wlm.nets)
    model = json.loads((wlm.fit / "model.json").read_text())
    buses = {layer: model_entry(model, f"{layer}_bus", "C")["q0"] for layer in LAYERS}
    hand = sum(buses[layer] * shares[layer] for layer in LAYERS)
    written = liberty_group(wlm.out / liberty_name("typical", "025C")).c_pf * 1e6
    print(f"shares {shares}, bus totals {buses} aF/um: hand {hand:.9g}, figures "
          f"{wlm.figures['typical_c_af_per_um']:.9g}, Liberty {written:.9g} aF/um")
    assert 0.2 < shares["met1"] < 0.8
    assert wlm.figures["typical_c_af_per_um"] == pytest.approx(hand, rel=1e-12)
    assert written == pytest.approx(hand, rel=1e-12)


@pytest.mark.tools
def test_net_wire_capacitance_follows_the_table_and_its_slope(wlm, pdk_root, tmp_path):
    liberty = wlm.out / liberty_name("typical", "025C")
    group = liberty_group(liberty)
    print(f"{liberty.name}: C {group.c_pf:.9g} pF/um, slope {group.slope:.6g} um, fanout_length {group.pairs}")

    # Pick a plain-named signal net of alu8 at a tabulated fanout and one past the table
    last = group.pairs[-1][0]
    candidates = [row for row in wlm.nets if row["design"] == "alu8" and row["clock"] == "False"
                  and PLAIN_NET.fullmatch(row["net"])]
    tabulated = [fanout for fanout, _ in group.pairs if fanout > 1]
    inside = next((row for row in candidates if int(row["fanout"]) in tabulated), None)
    past = next((row for row in candidates if int(row["fanout"]) > last), None)
    assert inside and past, f"alu8 has no plain signal net in the table and past fanout {last}"
    picked = {row["net"]: int(row["fanout"]) for row in (inside, past)}

    # Read the nets' wire capacitance in OpenSTA, in the kit library's pF
    script = tmp_path / "nets.tcl"
    script.write_text(NET_SCRIPT.format(
        kit_liberty=kit_path(pdk_root, "liberty"), liberty=liberty, netlist=wlm.out / "runs" / "alu8" / "alu8.routed.v",
        top="alu8", group=group.name, library=group.library,
        reports="\n".join(f"report_net -digits 8 {name}" for name in picked)))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(rf"^Net (\S+)\n(?:.*\n)*? Wire capacitance: ({NUMBER})-", result.stdout, re.MULTILINE))

    for name, fanout in picked.items():
        expected = table_length(group, fanout) * group.c_pf
        print(f"{name} (fanout {fanout}): OpenSTA {found.get(name)} pF, fanout length x C {expected:.8f} pF")
        assert name in found, result.stdout
        assert float(found[name]) == pytest.approx(expected, rel=1e-5)


@pytest.mark.tools
def test_typical_r_at_25c_is_the_weighted_minimum_single(wlm, pdk_root):
    shares = signal_shares(wlm.nets)
    model = json.loads((wlm.fit / "model.json").read_text())
    rc_models = kit_path(pdk_root, "rc_models")
    hand = 0.0
    for layer in LAYERS:
        singles = [entry for entry in model["models"]
                   if entry["layer"] == layer and entry["kind"] == "single" and entry["quantity"] == "R"]
        single = min(singles, key=lambda entry: entry["width_um"])
        hand += single["q0"] * r_factor(kit_coefficients(rc_models, layer), 25.0) * shares[layer]
    written = liberty_group(wlm.out / liberty_name("typical", "025C")).r_kohm * 1e3
    print(f"typical R at 25 C: hand {hand:.9g}, Liberty {written:.9g} ohm/um")
    assert written == pytest.approx(hand, rel=1e-12)


@pytest.mark.tools
@pytest.mark.parametrize("corner", CORNERS)
def test_r_scales_with_temperature_between_the_layers(wlm, pdk_root, corner):
    rc_models = kit_path(pdk_root, "rc_models")
    ratios = {}
    for layer in LAYERS:
        coefficients = kit_coefficients(rc_models, layer)
        ratios[layer] = r_factor(coefficients, 125.0) / r_factor(coefficients, 25.0)
    hot = liberty_group(wlm.out / liberty_name(corner, "125C")).r_kohm
    room = liberty_group(wlm.out / liberty_name(corner, "025C")).r_kohm
    print(f"{corner}: group R 125 C / 25 C {hot / room:.6f}, met1 {ratios['met1']:.6f}, met2 {ratios['met2']:.6f}")
    assert min(ratios.values()) < hot / room < max(ratios.values())

    # Check each layer of the Tcl files carries its own factor exactly
    hot_layers = layer_rc(wlm.out / tcl_name(corner, "125C"))
    room_layers = layer_rc(wlm.out / tcl_name(corner, "025C"))
    for layer in LAYERS:
        assert hot_layers[layer][0] / room_layers[layer][0] == pytest.approx(ratios[layer], rel=1e-12)


@pytest.mark.tools
@pytest.mark.parametrize("corner", CORNERS)
def test_c_is_the_same_at_every_temperature(wlm, corner):
    groups = {temp: liberty_group(wlm.out / liberty_name(corner, temp)).c_pf for temp in TEMPERATURES}
    layers = {temp: {layer: values[1] for layer, values in layer_rc(wlm.out / tcl_name(corner, temp)).items()}
              for temp in TEMPERATURES}
    print(f"{corner}: group C {groups} pF/um, layer C {layers}")
    assert len(set(groups.values())) == 1
    assert all(layers[temp] == layers["025C"] for temp in TEMPERATURES)
    assert set(layers["025C"]) == set(LAYERS)


# Committed samples

@pytest.mark.parametrize("path", [SAMPLE_LIBERTY, SAMPLE_TCL], ids=lambda path: path.suffix[1:])
def test_sample_is_committed_and_says_how_it_was_made(path):
    assert path.is_file(), (f"{path.relative_to(ROOT)} is missing; copy it from the sign-off bench's run "
                            f"(scripts/bench_wlm writes it into build/wlm) and commit it")
    top = path.read_text().splitlines()[:3]
    print("\n".join(top))
    assert any(line.lstrip("/*# ").startswith("Generated by suvira wlm") for line in top)
    assert any("Do not edit this file" in line for line in top)


def test_sample_liberty_holds_one_rising_wire_load_group():
    assert SAMPLE_LIBERTY.is_file(), f"{SAMPLE_LIBERTY.relative_to(ROOT)} is missing; see the test above"
    library = parse_liberty(SAMPLE_LIBERTY.read_text())
    groups = library.get_groups("wire_load")
    assert len(groups) == 1
    pairs = []
    for attribute in groups[0].attributes:
        if attribute.name == "fanout_length":
            fanout, length = (float(getattr(value, "value", value)) for value in attribute.value)
            pairs.append((fanout, length))
    print(f"wire_load {groups[0].args[0]}: fanout_length {pairs}")
    assert len(pairs) >= 2
    for (low_fanout, low_length), (high_fanout, high_length) in zip(pairs, pairs[1:]):
        assert high_fanout > low_fanout
        assert high_length >= low_length


def test_sample_group_lies_between_its_layers():
    for path in (SAMPLE_LIBERTY, SAMPLE_TCL):
        assert path.is_file(), f"{path.relative_to(ROOT)} is missing; see the tests above"
    group = liberty_group(SAMPLE_LIBERTY)
    layers = layer_rc(SAMPLE_TCL)
    print(f"group R {group.r_kohm:.6g} kohm/um, C {group.c_pf:.6g} pF/um; layers {layers}")
    assert set(layers) == set(LAYERS)
    for index, value in ((0, group.r_kohm), (1, group.c_pf)):
        values = [layers[layer][index] for layer in LAYERS]
        assert min(values) <= value <= max(values)


# Bad input

def wlm_arguments(designs, out, stack=CASE_STACK, fit=None, config=CONFIG):
    return ["wlm", str(designs), "--stack", str(stack), "--fit", str(fit), "--out", str(out),
            "--config", str(config)]


def refused(arguments, out, capsys, pattern):
    """Run the step, expect exit 1 with an error matching PATTERN and nothing written; return the error."""
    started = time.monotonic()
    status = main(arguments)
    seconds = time.monotonic() - started
    error = capsys.readouterr().err
    print(f"exit {status} after {seconds:.1f} s: {error.strip()}")
    assert status == 1
    lines = [line for line in error.splitlines() if line.startswith("suvira wlm: error: ")]
    assert len(lines) == 1, error
    assert re.search(pattern, lines[0]), lines[0]
    assert not out.exists()
    assert not out.with_name(out.name + ".partial").exists()
    return lines[0]


@pytest.fixture
def stand_ins(tmp_path, monkeypatch):
    """Stand-in yosys and openroad first on PATH; the record they leave when called."""
    record = tmp_path / "tool_calls.txt"
    for name in ("yosys", "openroad"):
        fake_tool(tmp_path / "bin", name, RECORDING_TOOL.format(record=record), monkeypatch, keep_path=True)
    yield record
    calls = record.read_text() if record.exists() else ""
    assert not calls, f"a tool ran before the step failed: {calls}"


def copy_fit(fit, folder, edit):
    shutil.copytree(fit, folder)
    path = folder / "model.json"
    model = json.loads(path.read_text())
    edit(model)
    path.write_text(json.dumps(model, indent=1))
    return folder


def copy_stack(folder, edit):
    shutil.copytree(CASE_STACK, folder)
    path = folder / "stack.json"
    info = json.loads(path.read_text())
    edit(info)
    path.write_text(json.dumps(info, indent=1))
    return folder


def edited_config(folder, edit):
    """A copy of the team configuration, its text changed by EDIT."""
    path = folder / "suvira.toml"
    path.write_text(edit(CONFIG.read_text()))
    return path


def test_a_missing_designs_folder_is_refused(tmp_path, fit, capsys, stand_ins):
    missing = tmp_path / "nowhere"
    refused(wlm_arguments(missing, tmp_path / "out", fit=fit), tmp_path / "out", capsys,
            rf"no designs folder {re.escape(str(missing))}")


def test_a_designs_folder_without_a_design_is_refused(tmp_path, fit, capsys, stand_ins):
    empty = tmp_path / "designs"
    empty.mkdir()
    (empty / "README.md").write_text("No designs yet.\n")
    refused(wlm_arguments(empty, tmp_path / "out", fit=fit), tmp_path / "out", capsys,
            rf"{re.escape(str(empty))} holds no design folder")


def test_a_design_without_an_sdc_is_refused(tmp_path, fit, capsys, stand_ins):
    designs = tmp_path / "designs"
    shutil.copytree(DESIGNS / "counter16", designs / "counter16")
    (designs / "counter16" / "counter16.sdc").unlink()
    refused(wlm_arguments(designs, tmp_path / "out", fit=fit), tmp_path / "out", capsys,
            r"exactly one \.sdc file, counter16\.sdc \(it holds none\)")


@pytest.mark.tools
def test_verilog_that_yosys_cannot_read_is_refused(tmp_path, fit, capsys, pdk_root):
    designs = tmp_path / "designs"
    shutil.copytree(GARBLED, designs / "garbled")
    refused(wlm_arguments(designs, tmp_path / "out", fit=fit), tmp_path / "out", capsys,
            r"yosys can't read garbled\.v of garbled \(.*syntax error")


def test_a_missing_stack_folder_is_refused(tmp_path, fit, capsys, stand_ins):
    missing = tmp_path / "no_stack"
    refused(wlm_arguments(DESIGNS, tmp_path / "out", stack=missing, fit=fit), tmp_path / "out", capsys,
            rf"no stack folder {re.escape(str(missing))}")


def test_a_missing_fit_folder_is_refused(tmp_path, capsys, stand_ins):
    missing = tmp_path / "no_fit"
    refused(wlm_arguments(DESIGNS, tmp_path / "out", fit=missing), tmp_path / "out", capsys,
            rf"no fit folder {re.escape(str(missing))}")


def test_a_fit_of_another_stack_is_refused(tmp_path, fit, capsys, stand_ins):
    def other_commit(model):
        model["stack"]["commit"] = "0000000"

    other = copy_fit(fit, tmp_path / "fit", other_commit)
    refused(wlm_arguments(DESIGNS, tmp_path / "out", fit=other), tmp_path / "out", capsys,
            r"was fitted to the stack made by .* at commit 0000000, but")


def test_a_stack_without_met2_is_refused_with_its_reason(tmp_path, fit, capsys, stand_ins):
    def leave_out_met2(info):
        info["layers"]["met2"] = "left out"
        info["left_out"]["met2"] = {"reason": LEFT_OUT_REASON}

    stack = copy_stack(tmp_path / "stack", leave_out_met2)
    refused(wlm_arguments(DESIGNS, tmp_path / "out", stack=stack, fit=fit), tmp_path / "out", capsys,
            rf"met2 is left out by the stack.*{LEFT_OUT_REASON}")


def test_a_fit_without_the_met1_bus_is_refused(tmp_path, fit, capsys, stand_ins):
    def leave_out_bus(model):
        entry = model_entry(model, "met1_bus", "C")
        entry["state"] = "left out"
        entry["left_out_by"] = ["fit"]

    left_out = copy_fit(fit, tmp_path / "fit", leave_out_bus)
    refused(wlm_arguments(DESIGNS, tmp_path / "out", fit=left_out), tmp_path / "out", capsys,
            r"met1 is left out of the fit's models \(by fit\)")


def test_a_configuration_without_wlm_is_refused(tmp_path, fit, capsys, stand_ins):
    def drop_wlm(text):
        kept, inside = [], False
        for line in text.splitlines(keepends=True):
            header = re.match(r"\[+([^\]]+)\]+\s*$", line)
            if header:
                inside = header.group(1) == "wlm" or header.group(1).startswith("wlm.")
            if not inside:
                kept.append(line)
        return "".join(kept)

    config = edited_config(tmp_path, drop_wlm)
    assert "wlm" not in tomllib.loads(config.read_text())
    refused(wlm_arguments(DESIGNS, tmp_path / "out", fit=fit, config=config), tmp_path / "out", capsys,
            r"has no \[wlm\] table")


def test_a_utilisation_above_one_is_refused(tmp_path, fit, capsys, stand_ins):
    config = edited_config(tmp_path, lambda text: re.sub(r"(?m)^utilisation\s*=.*$", "utilisation = 1.5", text))
    assert tomllib.loads(config.read_text())["wlm"]["utilisation"] == 1.5
    refused(wlm_arguments(DESIGNS, tmp_path / "out", fit=fit, config=config), tmp_path / "out", capsys,
            r"\[wlm\] utilisation must be a fraction between 0 and 1, not 1\.5")


def test_a_routing_overflow_is_refused(tmp_path, fit, capsys, monkeypatch, stand_ins, pdk_root):
    calls = []

    # Stand in for the flow, because the step has no option for a die too small to route
    def overflowing(design_folder, *arguments, **keywords):
        calls.append(Path(design_folder).name)
        raise FlowError(f"global routing of {Path(design_folder).name} overflows on met1-met2; "
                        f"see {tmp_path / 'route.log'}")

    monkeypatch.setattr("suvira.wlm.flow.run_design", overflowing)
    designs = tmp_path / "designs"
    shutil.copytree(DESIGNS / "counter16", designs / "counter16")
    refused(wlm_arguments(designs, tmp_path / "out", fit=fit), tmp_path / "out", capsys,
            r"global routing of counter16 overflows on met1-met2")
    assert calls == ["counter16"]


# Held-out design

def flow_copy(folder, drop=None):
    """A FLOW_HOME holding gcd's Verilog, SDC and the platform's setRC.tcl, less the file DROP."""
    flow = Path(os.environ["FLOW_HOME"])
    files = {"verilog": "designs/src/gcd/gcd.v", "sdc": "designs/sky130hd/gcd/constraint.sdc",
             "set_rc": "platforms/sky130hd/setRC.tcl"}
    for name, relative in files.items():
        if name == drop:
            continue
        (folder / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(flow / relative, folder / relative)
    return folder


@pytest.mark.parametrize("drop, pattern", [
    ("verilog", r"held-out design gcd has no Verilog file at \S+/designs/src/gcd/gcd\.v$"),
    ("sdc", r"held-out design gcd has no SDC at \S+/designs/sky130hd/gcd/constraint\.sdc$"),
    ("set_rc", r"held-out design gcd has no platform's setRC\.tcl at \S+/platforms/sky130hd/setRC\.tcl$"),
])
def test_a_held_out_design_missing_a_file_is_refused(tmp_path, fit, capsys, stand_ins, monkeypatch, drop,
                                                     pattern):
    monkeypatch.setenv("FLOW_HOME", str(flow_copy(tmp_path / "flow", drop)))
    refused(wlm_arguments(DESIGNS, tmp_path / "out", fit=fit), tmp_path / "out", capsys, pattern)


def test_a_missing_flow_home_is_refused(tmp_path, fit, capsys, stand_ins, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    refused(wlm_arguments(DESIGNS, tmp_path / "out", fit=fit), tmp_path / "out", capsys,
            r"FLOW_HOME is not set, so the held-out design gcd can't be found")


def test_an_unknown_held_out_design_is_refused(tmp_path, fit, capsys, stand_ins):
    refused(wlm_arguments(DESIGNS, tmp_path / "out", fit=fit) + ["--heldout", "nokit"], tmp_path / "out", capsys,
            r"held-out design nokit has no Verilog file at \S+/designs/src/nokit/nokit\.v$")


@pytest.mark.tools
def test_held_out_comparison_is_reported(wlm):
    held = wlm.run.heldout
    platform = held.summaries["platform"]
    print(f"gcd: {len(held.nets)} signal nets, {held.clock_nets} clock nets; against the platform median "
          f"{platform.median_error_pct:+.2f} %, absolute {platform.median_abs_error_pct:.2f} %, "
          f"{len(platform.misses)} misses")
    assert held.design.name == "gcd"
    assert held.clock_nets >= 1
    assert wlm.figures["heldout_median_error_pct"] == platform.median_abs_error_pct
    report = (wlm.out / "report.md").read_text()
    assert "## Held-out design" in report
    for net in platform.misses:
        assert f"| {net.name} |" in report
    with open(wlm.out / "heldout.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(held.nets)


def test_port_nets_are_read_from_the_netlist(tmp_path):
    from suvira.wlm.report import port_nets

    netlist = tmp_path / "top.v"
    netlist.write_text("module top (clk, \\a[1] , \\a[0] , y, z);\n input clk;\n input \\a[1] ;\n input \\a[0] ;\n"
                       " output [2:0] y;\n output [0:1] z;\n wire _001_;\nendmodule\n")
    found = port_nets(netlist)
    print(f"ports: {sorted(found)}")
    assert found == {"clk", "a[1]", "a[0]", "y[0]", "y[1]", "y[2]", "z[0]", "z[1]"}
