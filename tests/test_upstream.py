"""Upstream folders made once and reused by key."""

import json
import multiprocessing
import shutil
import sys
import time
from pathlib import Path

import pytest

from suvira import upstream
from suvira.config import load_config
from suvira.upstream import Lock, Step, UpstreamError, differences, ensure, module_closure, recorded_key, sealed
from conftest import ROOT

PACKAGE = ROOT / "suvira"
ENTRIES = ["suvira.__main__", "suvira.cli"]


def _key(**parts):
    return sealed({"step": "stack", "command": ["stack"], "config": {"sha256": "c"}, "kit": [], "modules": {},
                   "tools": {"magic": "8.3.629"}, **parts})


def _write(folder, key):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stack.json").write_text(json.dumps({"key": key}))


# Two benches at once

def _bench(root, expected, count, log):
    """One bench: take the lock and make the folder with a stand-in step that counts its runs."""
    step = Step("stack", root / "stack", "stack.json", ("stack",))

    def make(step):
        with open(count, "a") as handle:
            handle.write("run\n")
        time.sleep(0.5)
        _write(step.folder, expected)

    with open(log, "w") as stream, Lock(root / upstream.LOCK):
        print(ensure(step, expected, make, log=stream), file=stream)


def test_two_benches_at_once_make_the_folder_once(tmp_path):
    expected = _key()
    count = tmp_path / "count"
    benches = [multiprocessing.get_context("fork").Process(target=_bench, args=(tmp_path, expected, count,
                                                                                tmp_path / f"log{index}"))
               for index in range(2)]
    for bench in benches:
        bench.start()
    for bench in benches:
        bench.join(60)
    logs = [(tmp_path / f"log{index}").read_text() for index in range(2)]
    print("".join(logs))
    assert [bench.exitcode for bench in benches] == [0, 0]
    assert count.read_text() == "run\n"
    assert sorted(log.splitlines()[-1] for log in logs) == ["made", "reused"]


# Reuse by key

def _counting(expected):
    runs = []

    def make(step):
        runs.append(step.name)
        _write(step.folder, expected)
    return runs, make


@pytest.mark.parametrize("part, value", [
    ("command", ["stack", "--layers", "li1,met1"]),
    ("config", {"sha256": "d"}),
    ("kit", [{"role": "magic_tech", "path": "sky130A/libs.tech/magic/sky130A.tech", "sha256": "e"}]),
    ("tools", {"magic": "8.3.630"}),
    ("modules", {"suvira/stack/solver.py": "f"}),
])
def test_a_folder_whose_key_differs_is_made_again(tmp_path, part, value):
    expected = _key()
    recorded = _key(**{part: value})
    step = Step("stack", tmp_path / "stack", "stack.json", ("stack",))
    _write(step.folder, recorded)
    runs, make = _counting(expected)
    print(f"recorded differs in {differences(recorded, expected)}")
    assert differences(recorded, expected)[0].startswith(part)
    assert ensure(step, expected, make) == "made"
    assert runs == ["stack"]
    assert recorded_key(step.folder, "stack.json") == expected


def test_a_folder_whose_key_equals_is_reused(tmp_path):
    expected = _key()
    step = Step("stack", tmp_path / "stack", "stack.json", ("stack",))
    _write(step.folder, expected)
    runs, make = _counting(expected)
    assert ensure(step, expected, make) == "reused"
    assert runs == []


@pytest.mark.parametrize("text", [None, "", "{not json", json.dumps({"key": {"step": "stack"}}),
                                  json.dumps(["key"])])
def test_a_folder_without_a_readable_key_is_made_again(tmp_path, text):
    expected = _key()
    step = Step("stack", tmp_path / "stack", "stack.json", ("stack",))
    step.folder.mkdir()
    if text is not None:
        (step.folder / "stack.json").write_text(text)
    print(f"record {text!r}")
    assert recorded_key(step.folder, "stack.json") is None
    runs, make = _counting(expected)
    assert ensure(step, expected, make) == "made"
    assert runs == ["stack"]


def test_a_made_folder_with_another_key_is_refused(tmp_path):
    expected = _key()
    step = Step("stack", tmp_path / "stack", "stack.json", ("stack",))
    _, make = _counting(_key(tools={"magic": "8.3.630"}))
    with pytest.raises(UpstreamError, match="records key .* differs in tools"):
        ensure(step, expected, make)


def test_digest_covers_every_part():
    base = _key()
    assert sealed(base) == base
    for part, value in [("command", ["fit"]), ("tools", {}), ("modules", {"suvira/fit/run.py": "0"})]:
        assert _key(**{part: value})["digest"] != base["digest"]


# Modules of each step

@pytest.fixture
def package_copy(tmp_path):
    copy = tmp_path / "suvira"
    shutil.copytree(PACKAGE, copy, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def _touch(path):
    path.write_text(path.read_text() + "\n# changed\n")


def test_stack_modules_hold_the_solver_and_not_the_fit():
    modules = module_closure(["suvira.stack.run"], PACKAGE, entries=ENTRIES)
    print(f"stack modules: {', '.join(modules)}")
    assert {"suvira/stack/run.py", "suvira/stack/solver.py", "suvira/cli.py", "suvira/__init__.py",
            "suvira/kit/__init__.py", "suvira/stack/samples.py"} <= set(modules)
    assert "suvira/fit/run.py" not in modules and "suvira/fit/report.py" not in modules


def test_a_stack_module_change_changes_the_stack_key_and_a_fit_change_does_not(package_copy):
    before = module_closure(["suvira.stack.run"], package_copy, entries=ENTRIES)
    _touch(package_copy / "fit" / "run.py")
    assert module_closure(["suvira.stack.run"], package_copy, entries=ENTRIES) == before
    _touch(package_copy / "stack" / "solver.py")
    after = module_closure(["suvira.stack.run"], package_copy, entries=ENTRIES)
    print(f"changed: {[name for name in after if after[name] != before[name]]}")
    assert [name for name in after if after[name] != before[name]] == ["suvira/stack/solver.py"]


def test_a_fit_module_change_changes_the_fit_modules(package_copy):
    before = module_closure(["suvira.fit.run"], package_copy, entries=ENTRIES)
    assert "suvira/fit/run.py" in before
    _touch(package_copy / "fit" / "run.py")
    after = module_closure(["suvira.fit.run"], package_copy, entries=ENTRIES)
    assert after["suvira/fit/run.py"] != before["suvira/fit/run.py"]


def test_a_module_that_does_not_parse_fails(package_copy):
    (package_copy / "stack" / "solver.py").write_text("def broken(:\n")
    with pytest.raises(UpstreamError, match="can't read module"):
        module_closure(["suvira.stack.run"], package_copy, entries=ENTRIES)


# Whole keys

@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """A stand-in kit whose files are small, under a PDK_ROOT of its own."""
    config = load_config(ROOT / "suvira.toml")
    for role, path in config.kit_files.items():
        target = tmp_path / "pdk" / config.pdk / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(f"{role}\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path / "pdk" / config.pdk, config


def test_stack_key_follows_config_kit_tools_and_command(tmp_path, kit_copy):
    kit, config = kit_copy
    tools = {"magic": "8.3.629", "openroad": "26Q2"}
    base = upstream.stack_key(config, upstream.STACK_ARGS, tools=tools)
    assert upstream.stack_key(config, upstream.STACK_ARGS, tools=tools) == base

    # Change each part in turn
    changed = {}
    changed["command"] = upstream.stack_key(config, upstream.STACK_ARGS[:-1] + ("build/other",), tools=tools)
    changed["tools"] = upstream.stack_key(config, upstream.STACK_ARGS, tools={**tools, "openroad": "26Q3"})
    (kit / config.kit_files["tech_lef"]).write_text("changed\n")
    changed["kit"] = upstream.stack_key(config, upstream.STACK_ARGS, tools=tools)
    copy = tmp_path / "suvira.toml"
    copy.write_text((ROOT / "suvira.toml").read_text() + "\n")
    changed["config"] = upstream.stack_key(load_config(copy), upstream.STACK_ARGS, tools=tools)
    for part, key in changed.items():
        print(f"{part}: differs in {differences(key, base)}")
        assert key["digest"] != base["digest"]
        assert any(part_name.startswith(part) for part_name in differences(key, base))


def test_tool_that_can_not_tell_its_version_fails(monkeypatch):
    monkeypatch.setitem(upstream.TOOL_VERSIONS, "magic", ("not-a-tool-on-this-machine", "--version"))
    with pytest.raises(UpstreamError, match="can't read the version of magic"):
        upstream.tool_versions(["magic"])
    monkeypatch.setitem(upstream.TOOL_VERSIONS, "magic", (sys.executable, "-c", "import sys; sys.exit(3)"))
    with pytest.raises(UpstreamError, match="exited 3"):
        upstream.tool_versions(["magic"])


def test_fit_key_follows_the_stack_digest(kit_copy):
    _, config = kit_copy
    one = upstream.fit_key(config, upstream.FIT_ARGS, "a" * 64)
    other = upstream.fit_key(config, upstream.FIT_ARGS, "b" * 64)
    assert one["digest"] != other["digest"]
    assert differences(one, other) == ["stack"]
