"""Output folders and JSON inputs."""

import pytest

from suvira.errors import SuviraError
from suvira.folders import read_json, staged


def test_staged_folder_appears_whole(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "old.txt").write_text("old")
    with staged(out) as partial:
        (partial / "new.txt").write_text("new")
        assert not (out / "new.txt").exists()
    print("staged folder renamed:", sorted(path.name for path in out.iterdir()))
    assert sorted(path.name for path in out.iterdir()) == ["new.txt"]
    assert not (tmp_path / "out.partial").exists()


def test_failed_block_leaves_the_old_folder(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "old.txt").write_text("old")
    with pytest.raises(RuntimeError):
        with staged(out) as partial:
            (partial / "new.txt").write_text("new")
            raise RuntimeError("stop")
    print("failed block: old folder kept, partial removed")
    assert sorted(path.name for path in out.iterdir()) == ["old.txt"]
    assert not (tmp_path / "out.partial").exists()


@pytest.mark.parametrize("text, message", [(None, "is missing; suvira stack makes it"),
                                           ("{\"a\": ", "can't be read .*rerun suvira stack")])
def test_read_json_names_the_command(tmp_path, text, message):
    path = tmp_path / "stack.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SuviraError, match=message):
        read_json(path, SuviraError, "suvira stack")
    print(f"read_json: {message}")


def test_read_json_reads_a_document(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"models": [1, 2]}')
    assert read_json(path, SuviraError, "suvira fit") == {"models": [1, 2]}


@pytest.mark.parametrize("path, shown", [
    ("/kits/pdk/sky130A/libs.ref/x.lib", "$PDK_ROOT/sky130A/libs.ref/x.lib"),
    ("/kits/flow/designs/src/gcd/gcd.v", "$FLOW_HOME/designs/src/gcd/gcd.v"),
    ("/kits/pdk2/x.lib", "/kits/pdk2/x.lib"),
    ("build/stack", "build/stack"),
])
def test_shown_path_names_the_kit_and_flow_roots(monkeypatch, path, shown):
    from suvira.folders import shown_path

    monkeypatch.setenv("PDK_ROOT", "/kits/pdk")
    monkeypatch.setenv("FLOW_HOME", "/kits/flow/")
    print(f"{path} -> {shown_path(path)}")
    assert shown_path(path) == shown
