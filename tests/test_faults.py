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
from suvira.layout import structures_for
from suvira.samples import nominal
from suvira.stack import domain_from, solve, vertical_stack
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
