"""Shared test fixtures."""

import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        pytest.fail("PDK_ROOT must point at the folder that holds sky130A")
    return Path(root)


@pytest.fixture(scope="session")
def kit(pdk_root):
    from suvira.config import load_config
    from suvira.kit import open_kit

    config = load_config(ROOT / "suvira.toml")
    return open_kit(config.pdk, config.kit_files, root=pdk_root)


@pytest.fixture(scope="session")
def tech(kit):
    from suvira.kit.magic_tech import read_magic_tech

    return read_magic_tech(kit.path("magic_tech"))


def fake_tool(folder, name, text, monkeypatch, keep_path=False):
    """Put a stand-in program NAME first on PATH (alone on it unless KEEP_PATH)."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / name
    program.write_text(text)
    program.chmod(0o755)
    path = f"{folder}:{os.environ['PATH']}" if keep_path else str(folder)
    monkeypatch.setenv("PATH", path)
    return program


def kit_coefficients(rc_models, layer):
    """tc1, tc2 and tnom of a metal layer, read from the kit's .param and .model lines."""
    text = Path(rc_models).read_text()
    code = layer.removeprefix("met")
    found = {}
    for name, pattern in (("tc1", rf"^\.param\s+tc1rm{code}\s*=\s*(\S+)"),
                          ("tc2", rf"^\.param\s+tc2rm{code}\s*=\s*(\S+)"),
                          ("tnom", rf"^\.model\s+sky130_fd_pr__res_generic_m{code}\s+r\s.*\btnom\s*=\s*(\S+)")):
        match = re.search(pattern, text, re.MULTILINE)
        if match is None:
            pytest.fail(f"{rc_models} has no {name} line for {layer}")
        found[name] = float(match.group(1))
    return found["tc1"], found["tc2"], found["tnom"]
