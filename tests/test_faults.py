"""Planted-fault patches."""

import json
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))

# Solve the met2 minimum pair as the bench does, electrical width included
SOLVE_MIN_PAIR = """
import json, sys
from suvira.config import load_config
from suvira.kit import open_kit
from suvira.stack.layout import structures_for
from suvira.stack.run import domain_from, solve, vertical_stack
from suvira.stack.samples import nominal
config = load_config(sys.argv[1])
stack = vertical_stack(open_kit(config.pdk, config.kit_files), config)
pair = [s for s in structures_for("met2", 0.14, 0.14, 0.46) if s.name == "met2_pair_w1_s1"][0]
caps = solve(stack, pair, nominal(), domain_from(config))
print(json.dumps([caps.cg(pair), caps.cp(pair)]))
"""


def _copy(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "suvira", copy / "suvira", ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def _solve_in(folder, pdk_root):
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PYTHONPATH=str(folder))
    result = subprocess.run([sys.executable, "-c", SOLVE_MIN_PAIR, str(ROOT / "suvira.toml")], cwd=folder,
                            capture_output=True, text=True, env=environment, timeout=300)
    assert result.returncode == 0, result.stderr
    return tuple(json.loads(result.stdout))


def test_there_are_faults():
    assert FAULTS


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug_and_applies(tmp_path, patch):
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")
    copy = _copy(tmp_path)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_swap_patch_changes_the_solve(tmp_path, pdk_root):
    clean = _solve_in(_copy(tmp_path / "clean"), pdk_root)
    faulty_copy = _copy(tmp_path / "faulty")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/swap_ground_coupling.patch")],
                   cwd=faulty_copy, check=True, capture_output=True)
    faulty = _solve_in(faulty_copy, pdk_root)
    print(f"met2 minimum pair Cg, Cp: clean {clean[0]:.2f}, {clean[1]:.2f}; patched {faulty[0]:.2f}, {faulty[1]:.2f}")
    # The patched copy solves afresh and reports the two values exchanged
    assert faulty[0] == pytest.approx(clean[1], rel=1e-6)
    assert faulty[1] == pytest.approx(clean[0], rel=1e-6)
    assert clean[1] > 2 * clean[0]


def _fit_in(folder, out):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    result = subprocess.run([sys.executable, "-m", "suvira", "fit", str(ROOT / "tests/cases/fit/stack"),
                             "--out", str(out), "--config", str(ROOT / "suvira.toml")],
                            cwd=folder, capture_output=True, text=True, env=environment, timeout=300)
    assert result.returncode == 0, result.stderr
    return json.loads((out / "model.json").read_text())


def test_dR_tm_patch_changes_dR_tm_only(tmp_path):
    clean = _fit_in(_copy(tmp_path / "clean"), tmp_path / "fit_clean")
    faulty_copy = _copy(tmp_path / "faulty")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/flip_dR_tm.patch")],
                   cwd=faulty_copy, check=True, capture_output=True)
    faulty = _fit_in(faulty_copy, tmp_path / "fit_faulty")

    # Compare every coefficient; only dR_tm may differ, and there by its sign
    assert len(clean["models"]) == len(faulty["models"])
    flipped = 0
    for before, after in zip(clean["models"], faulty["models"]):
        assert {key: value for key, value in before.items() if key != "coefficients"} == \
            {key: value for key, value in after.items() if key != "coefficients"}
        for order, terms in before["coefficients"].items():
            for term, value in terms.items():
                if term == "dR_tm":
                    assert after["coefficients"][order][term] == -value != 0.0
                    flipped += 1
                else:
                    assert after["coefficients"][order][term] == value
    singles = sum(1 for model in clean["models"] if model["quantity"] == "R")
    print(f"dR_tm flipped in {flipped} places ({singles} wires, orders {sorted(clean['models'][0]['coefficients'])})")
    assert flipped == 2 * singles > 0
    # Leave out the command and the key, which name each copy's own output folder and code
    assert {key: value for key, value in clean.items() if key not in ("models", "command", "key")} == \
        {key: value for key, value in faulty.items() if key not in ("models", "command", "key")}


# Drive step faults, run through the command line of each copy

CASE_STACK = ROOT / "tests" / "cases" / "mc" / "stack"
HD_DEVICES = "nfet_01v8,pfet_01v8_hvt"
G5_DEVICES = "nfet_g5v0d10v5,pfet_g5v0d10v5"


@pytest.fixture(scope="module")
def drive_cache(tmp_path_factory):
    return tmp_path_factory.mktemp("drive_cache")


def _patched(tmp_path, name):
    copy = _copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / name)], cwd=copy, check=True,
                   capture_output=True)
    return copy


def _figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"{path}: unreadable figure line {line!r}"
        figures[name] = float(value)
    return figures


def _drive_in(folders, arguments, tmp_path, cache, pdk_root):
    """figures.txt of suvira drive in each copy. The copies run side by side, which keeps both cores busy.

    ARGUMENTS is one list for every copy, or a list per copy by label.
    """
    started = {}
    for label, folder in folders.items():
        out = tmp_path / f"drive_{label}"
        own = arguments[label] if isinstance(arguments, dict) else arguments
        command = [sys.executable, "-m", "suvira", "drive", *own, "--out", str(out), "--cache", str(cache),
                   "--config", str(ROOT / "suvira.toml")]
        environment = dict(os.environ, PDK_ROOT=str(pdk_root), PYTHONPATH=str(folder))
        started[label] = out, subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                               text=True, env=environment)
    figures = {}
    for label, (out, process) in started.items():
        stdout, stderr = process.communicate(timeout=300)
        assert process.returncode == 0, f"{label}: {stdout}{stderr}"
        figures[label] = _figures(out / "figures.txt")
    return figures


@pytest.mark.tools
def test_pf_patch_fails_the_line_check(tmp_path, pdk_root, drive_cache):
    folders = {"clean": _copy(tmp_path / "clean"), "faulty": _patched(tmp_path / "faulty", "pf_for_ff.patch")}
    arguments = ["--part", "line", "--devices", HD_DEVICES, "--wire", "met1:1500um", "--stack", str(CASE_STACK)]
    figures = _drive_in(folders, arguments, tmp_path, drive_cache, pdk_root)
    clean, faulty = figures["clean"], figures["faulty"]
    print(f"met1 line alone: hand_error_pct clean {clean['hand_error_pct']:.4g}, patched {faulty['hand_error_pct']:g}")
    assert clean["hand_error_pct"] < 1.0
    assert faulty["hand_error_pct"] == 100.0
    assert "line_delay_ps" in clean and "line_delay_ps" not in faulty
    assert faulty["hand_delay_ps"] == clean["hand_delay_ps"]


@pytest.mark.tools
def test_g5_length_patch_fails_the_on_current_check(tmp_path, pdk_root, drive_cache):
    folders = {"clean": _copy(tmp_path / "clean"), "faulty": _patched(tmp_path / "faulty", "g5_length.patch")}
    arguments = ["--part", "current", "--devices", G5_DEVICES, "--corner", "tt_025C_1v80"]
    figures = _drive_in(folders, arguments, tmp_path, drive_cache, pdk_root)
    clean, faulty = figures["clean"], figures["faulty"]
    print(f"g5 at tt_025C_1v80: on_current_error_pct clean {clean['on_current_error_pct']:.4g}, patched "
          f"{faulty['on_current_error_pct']:.4g}; n driver {clean['g5_n_driver_ua_tt_025C_1v80']:.1f} uA clean, "
          f"{faulty['g5_n_driver_ua_tt_025C_1v80']:.1f} uA patched, against "
          f"{faulty['g5_n_fingers_ua_tt_025C_1v80']:.1f} uA of its bare finger")
    assert clean["on_current_error_pct"] < 1.0
    assert faulty["on_current_error_pct"] > 1.0

    # Check that only the n side's driver moves from its clean value
    for name in ("g5_n_fingers_ua_tt_025C_1v80", "g5_p_driver_ua_tt_025C_1v80", "g5_p_fingers_ua_tt_025C_1v80"):
        assert faulty[name] == pytest.approx(clean[name], rel=1e-6), name
    assert faulty["g5_n_driver_ua_tt_025C_1v80"] < clean["g5_n_driver_ua_tt_025C_1v80"]


@pytest.mark.tools
def test_dR_tm_patch_fails_the_drive_gate(tmp_path, pdk_root, drive_cache):
    # Fit the case stack in a clean and a patched copy, then run hd at one corner on met2 in each
    folders = {"clean": _copy(tmp_path / "clean"), "faulty": _patched(tmp_path / "faulty", "flip_dR_tm.patch")}
    stack = ROOT / "tests" / "cases" / "fit" / "stack"
    fits = {label: tmp_path / f"fit_{label}" for label in folders}
    for label, folder in folders.items():
        _fit_in(folder, fits[label])
    arguments = {label: ["--part", "wire", "--devices", HD_DEVICES, "--wire", "met2:1500um", "--stack", str(stack),
                         "--fit", str(fits[label]), "--corner", "tt_025C_1v80"] for label in folders}
    figures = _drive_in(folders, arguments, tmp_path, drive_cache, pdk_root)
    clean, faulty = figures["clean"], figures["faulty"]
    print(f"hd on met2 at tt_025C_1v80: delay_error_pct clean {clean['delay_error_pct']:.4g}, patched "
          f"{faulty['delay_error_pct']:.4g}; slew_error_pct clean {clean['slew_error_pct']:.4g}, patched "
          f"{faulty['slew_error_pct']:.4g}")
    assert clean["delay_error_pct"] < 5.0
    assert faulty["delay_error_pct"] > 5.0

    # Check the directly solved nominal far end of both copies; the faulty points widen the deck's windows and
    # narrow its step, so it moves within the step check's bound
    for name in ("hd_delay_fall_ps_tt_025C_1v80", "hd_coupled_delay_rise_ps_tt_025C_1v80"):
        assert faulty[name] == pytest.approx(clean[name], rel=5e-4), name
