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
    from suvira.stack.magic import DONE_MARKER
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


# Limits held to the locked specification

LOCKED_ROWS = {
    "magic_median": "magic_median_max_pct",
    "magic_min_spacing": "magic_min_spacing_max_pct",
    "magic_bus": "magic_bus_max_pct",
}


def test_gate_limits_equal_locked_rows():
    import tomllib

    rows = tomllib.loads((ROOT / "signoff" / "suvira.limits.toml").read_text())["spec"]
    specified = {row["name"]: row for row in rows}
    gate = load_config(ROOT / "suvira.toml").gate
    for name, key in LOCKED_ROWS.items():
        print(f"{name}: locked max {specified[name]['max']}, [gate] {key} = {gate[key]}")
        assert specified[name]["unit"] == "%"
        assert gate[key] == float(specified[name]["max"]), f"[gate] {key} differs from the locked row {name}"
    assert set(LOCKED_ROWS.values()) == set(gate)


@pytest.mark.parametrize("key", sorted(LOCKED_ROWS.values()))
def test_missing_gate_limit_is_named(tmp_path, key):
    text = (ROOT / "suvira.toml").read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"{key} ="))
    path = tmp_path / "suvira.toml"
    path.write_text(text.replace(line + "\n", ""))
    with pytest.raises(SuviraError, match=f"has no key {key}"):
        load_config(path)


# Left-out records

RECORD = '''
[[stack.left_out]]
layer = "met2"
gate = "stack"
median_pct = 12.0
min_spacing_pct = 20.0
bus_pct = 3.0
reason = "test"
'''


def _with_record(tmp_path, record):
    text = (ROOT / "suvira.toml").read_text()
    path = tmp_path / "suvira.toml"
    path.write_text(text.replace("\n[samples]", record + "\n[samples]", 1))
    return path


def test_left_out_record_is_read_by_gate(tmp_path):
    config = load_config(_with_record(tmp_path, RECORD))
    assert config.records("stack")["met2"] == {"median_pct": 12.0, "min_spacing_pct": 20.0, "bus_pct": 3.0,
                                               "reason": "test"}
    committed = load_config(ROOT / "suvira.toml").records("stack")
    assert set(config.records("stack")) == set(committed) | {"met2"}
    assert config.records("fit") == {}


@pytest.mark.parametrize("old, new, message", [
    ('gate = "stack"\n', "", "has no gate"),
    ('gate = "stack"', 'gate = "magic"', "names gate 'magic'"),
    ('gate = "stack"', 'gate = "fit"', "unknown keys bus_pct, median_pct, min_spacing_pct"),
    ('gate = "stack"', 'gate = "mc"', "unknown keys bus_pct, median_pct, min_spacing_pct"),
    ("bus_pct = 3.0\n", "", "has no bus_pct"),
    ("bus_pct = 3.0", 'bus_pct = "3"', "not a number"),
    ("bus_pct = 3.0", "bus_pct = 3.0\ncp_pct = 1.0", "unknown keys cp_pct"),
    ('layer = "met2"', 'layer = "met9"', "unknown layer met9"),
    ('reason = "test"\n', "", "has no reason"),
    ('layer = "met2"', 'layer = "met3"', "names met3 a second time"),
])
def test_left_out_record_needs_its_gate(tmp_path, old, new, message):
    assert old in RECORD
    with pytest.raises(SuviraError, match=message):
        load_config(_with_record(tmp_path, RECORD.replace(old, new)))


FIT_RECORD = '''
[[stack.left_out]]
layer = "met2"
gate = "fit"
heldout_order2_pct = 6.5
reason = "test"
'''


def test_fit_record_holds_its_own_figure(tmp_path):
    config = load_config(_with_record(tmp_path, FIT_RECORD))
    print("fit records:", config.records("fit"))
    assert config.records("fit") == {"met2": {"heldout_order2_pct": 6.5, "reason": "test"}}
    assert "met2" not in config.records("stack")


@pytest.mark.parametrize("old, new, message", [
    ("heldout_order2_pct = 6.5\n", "", "has no heldout_order2_pct"),
    ("heldout_order2_pct = 6.5", 'heldout_order2_pct = "6.5"', "not a number"),
    ("heldout_order2_pct = 6.5", "heldout_order2_pct = 6.5\nmedian_pct = 1.0", "unknown keys median_pct"),
])
def test_bad_fit_record_fails(tmp_path, old, new, message):
    assert old in FIT_RECORD
    with pytest.raises(SuviraError, match=message):
        load_config(_with_record(tmp_path, FIT_RECORD.replace(old, new)))


MC_RECORD = '''
[[stack.left_out]]
layer = "met2"
gate = "mc"
sigma_error_R_mohm_per_um = 13.0
sigma_error_C_af_per_um = 0.02
sigma_error_Cp_af_per_um = 0.03
sigma_error_bus_af_per_um = 0.04
reason = "test"
'''


def test_mc_record_holds_its_four_figures(tmp_path):
    config = load_config(_with_record(tmp_path, MC_RECORD))
    print("mc records:", config.records("mc"))
    assert config.records("mc") == {"met2": {"sigma_error_R_mohm_per_um": 13.0, "sigma_error_C_af_per_um": 0.02,
                                             "sigma_error_Cp_af_per_um": 0.03, "sigma_error_bus_af_per_um": 0.04,
                                             "reason": "test"}}
    assert "met2" not in config.records("stack") and "met2" not in config.records("fit")


@pytest.mark.parametrize("old, new, message", [
    ("sigma_error_Cp_af_per_um = 0.03\n", "", "has no sigma_error_Cp_af_per_um"),
    ("sigma_error_R_mohm_per_um = 13.0", 'sigma_error_R_mohm_per_um = "13"', "not a number"),
    ("sigma_error_bus_af_per_um = 0.04", "sigma_error_bus_af_per_um = 0.04\nmedian_pct = 1.0", "unknown keys median_pct"),
])
def test_bad_mc_record_fails(tmp_path, old, new, message):
    assert old in MC_RECORD
    with pytest.raises(SuviraError, match=message):
        load_config(_with_record(tmp_path, MC_RECORD.replace(old, new)))


# Worker count

def test_workers_in_the_configuration(tmp_path):
    text = (ROOT / "suvira.toml").read_text()
    path = tmp_path / "suvira.toml"
    path.write_text(text.replace("workers = 0", "workers = -1"))
    with pytest.raises(SuviraError, match="workers must be 0"):
        load_config(path)
    path.write_text(text.replace("workers = 0", "workers = 1"))
    assert load_config(path).workers == 1


@pytest.mark.parametrize("workers, accepted", [("-1", False), ("0", True), ("1", True)])
def test_workers_option(tmp_path, capsys, monkeypatch, workers, accepted):
    import suvira.stack.run

    # Stand in for the run, so only the option is judged
    seen = {}
    monkeypatch.setattr(suvira.stack.run, "run_stack", lambda config, out, command, key=None: seen.setdefault("config", config))
    monkeypatch.setattr(suvira.stack.run, "print_summary", lambda context: None)
    code = main(["stack", "--config", str(ROOT / "suvira.toml"), "--out", str(tmp_path / "stack"),
                 "--workers", workers])
    error = capsys.readouterr().err
    print(f"--workers {workers}: exit {code} {error.strip()}")
    if accepted:
        assert code == 0
        assert seen["config"].workers == int(workers)
    else:
        assert code == 1
        assert "--workers must be 0 (one per core) or more, not -1" in error
        assert not seen


@pytest.mark.parametrize("form, accepted", [("band", True), ("liner", True), ("slope", False)])
def test_lateral_form_option(tmp_path, capsys, monkeypatch, form, accepted):
    import suvira.stack.run

    # Stand in for the run, so only the option is judged
    seen = {}
    monkeypatch.setattr(suvira.stack.run, "run_stack", lambda config, out, command, key=None: seen.setdefault("config", config))
    monkeypatch.setattr(suvira.stack.run, "print_summary", lambda context: None)
    arguments = ["stack", "--config", str(ROOT / "suvira.toml"), "--out", str(tmp_path / "stack"),
                 "--lateral-form", form]
    if accepted:
        assert main(arguments) == 0
        assert seen["config"].solver["lateral_form"] == form
    else:
        with pytest.raises(SystemExit) as exit_info:
            main(arguments)
        error = capsys.readouterr().err
        print(f"--lateral-form {form}: exit {exit_info.value.code} {error.strip()}")
        assert exit_info.value.code == 2
        assert "invalid choice: 'slope'" in error
        assert not seen
