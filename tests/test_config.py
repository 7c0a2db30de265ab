"""Configuration and command-line input."""

import pytest

from suvira.cli import main
from suvira.config import load_config, parse_layers, parse_vary
from suvira.errors import SuviraError
from conftest import ROOT, fake_tool


def test_vary_default_range():
    vary = parse_vary("w,tm,tox=-20%..+20%")
    assert vary.names == ("w", "tm", "tox")
    assert (vary.low, vary.high) == (-0.2, 0.2)


@pytest.mark.parametrize("text", [
    "w,tm,tox=+20%..-20%",       # reversed
    "w,tm,tox=0%..+20%",         # no negative side
    "w,tm,tox=-20..+20",         # no percent
    "w,tm,tox=-60%..+20%",       # past the model's reach
    "w,tm,rho=-20%..+20%",       # unknown parameter
    "w,w=-20%..+20%",            # twice
    "",
])
def test_bad_vary_fails(text):
    with pytest.raises(SuviraError):
        parse_vary(text)


def test_vary_just_inside_the_reach():
    assert parse_vary("w=-49%..+49%").low == -0.49
    with pytest.raises(SuviraError):
        parse_vary("w=-50%..+49%")


def test_unknown_layer_fails():
    with pytest.raises(SuviraError, match="unknown layer poly"):
        parse_layers("met1,poly")


def test_config_loads():
    config = load_config(ROOT / "suvira.toml")
    assert config.layers == ("li1", "met1", "met2", "met3")
    assert config.held_out_points == 12


def test_missing_config_fails(tmp_path):
    with pytest.raises(SuviraError, match="no configuration"):
        load_config(tmp_path / "suvira.toml")


def test_config_without_key_fails(tmp_path):
    path = tmp_path / "suvira.toml"
    path.write_text('[kit]\npdk = "sky130A"\n')
    with pytest.raises(SuviraError, match="has no key"):
        load_config(path)


@pytest.mark.parametrize("arguments, message", [
    (["--pdk", "nokit"], "no kit named nokit"),
    (["--layers", "li1,met9"], "unknown layer met9"),
    (["--vary", "w,tm,tox=-20%..-10%"], "--vary range"),
])
def test_stack_bad_input_writes_nothing(tmp_path, capsys, arguments, message):
    out = tmp_path / "stack"
    code = main(["stack", "--config", str(ROOT / "suvira.toml"), "--out", str(out)] + arguments)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not out.exists()
    assert not (tmp_path / "stack.partial").exists()


def test_missing_kit_file_writes_nothing(tmp_path, capsys):
    config = tmp_path / "suvira.toml"
    text = (ROOT / "suvira.toml").read_text().replace("sky130A.magicrc", "absent.magicrc")
    config.write_text(text)
    out = tmp_path / "stack"
    assert main(["stack", "--config", str(config), "--out", str(out)]) == 1
    assert "absent.magicrc" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.tools
def test_garbled_magic_output_stops_the_run(tmp_path, capsys, monkeypatch):
    # A stand-in for Magic that writes a netlist with a garbled capacitor line
    from suvira.magic import DONE_MARKER
    fake_tool(tmp_path / "bin", "magic",
              "#!/bin/sh\nfor layout in *.mag; do\n"
              "  printf 'C0 w0 VSUBS 1.2f\\nC1 w0 VSUBS twelve\\n' > \"${layout%.mag}.spice\"\n"
              f"done\necho '{DONE_MARKER}'\n", monkeypatch, keep_path=True)
    out = tmp_path / "stack"
    code = main(["stack", "--config", str(ROOT / "suvira.toml"), "--layers", "li1", "--workers", "2",
                 "--out", str(out)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "twelve" in error or "line 2" in error
    assert not out.exists()
    assert not (tmp_path / "stack.partial").exists()
