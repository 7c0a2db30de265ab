"""Left-out layers and the pending list."""

import re
import subprocess
import sys

import pytest

from suvira.config import load_config
from suvira.pending import PendingError, main as pending_main, read_rows, read_spec_rows, spec_rows
from conftest import CASES, ROOT


def _pending_layers(text):
    return {match.group(1) for match in re.finditer(r"^plan:layer_(\w+)\s", text, re.MULTILINE)}


def test_left_out_layers_stand_on_the_pending_list():
    left_out = set(load_config(ROOT / "suvira.toml").left_out)
    listed = _pending_layers((ROOT / "signoff" / "pending").read_text())
    print(f"left out: {sorted(left_out)}, pending: {sorted(listed)}")
    assert left_out == listed


def _pending_drive(text):
    """(driver, line, corner) of every plan:drive_DRIVER_LINE_CORNER row."""
    found = set()
    for match in re.finditer(r"^plan:drive_(\w+?)_(single|coupled)_(\w+)\s", text, re.MULTILINE):
        found.add((match.group(1), match.group(2), match.group(3)))
    return found


def test_left_out_drive_combinations_stand_on_the_pending_list():
    from suvira.drive.drivers import read_drive

    left_out = set(read_drive(load_config(ROOT / "suvira.toml")).left_out)
    listed = _pending_drive((ROOT / "signoff" / "pending").read_text())
    print(f"drive left out: {sorted(left_out)}, pending: {sorted(listed)}")
    assert left_out == listed


def test_pending_reader_sees_drive_rows():
    text = "plan:drive_g5_coupled_ss_125C_1v20  7.5 % delay\nplan:drive  not built\nplan:layer_met3  x\n"
    assert _pending_drive(text) == {("g5", "coupled", "ss_125C_1v20")}
    assert _pending_drive("plan:drive_lvt_hvt_single_tt_025C_1v80  x\n") == {("lvt_hvt", "single", "tt_025C_1v80")}
    assert _pending_drive("# plan:drive_g5_single_tt_025C_1v80 in a comment\n") == set()


def test_pending_reader_sees_rows_in_both_directions():
    assert _pending_layers("plan:layer_met1   left out\nplan:fit  not built\n") == {"met1"}
    assert _pending_layers("# plan:layer_met1 in a comment\n") == set()


# Accuracy rows on the pending list

PENDING_CASES = CASES / "pending"


def _case_rows(name):
    lines = (PENDING_CASES / name).read_text().split("\n")
    return [line for line in lines if line.strip() and not line.startswith("#")]


@pytest.mark.parametrize("line", _case_rows("spec_rows"), ids=lambda line: line.split()[0])
def test_spec_row_is_caught(line):
    found = spec_rows("# list\n" + line + "\n")
    print(f"{line.split()[0]}: caught {[row.key for row in found]}")
    assert [(row.line, row.key) for row in found] == [(2, line.split()[0])]


@pytest.mark.parametrize("line", _case_rows("other_rows"), ids=lambda line: line.split()[0])
def test_other_row_passes(line):
    rows = read_rows(line + "\n")
    print(f"{line.split()[0]}: read as {rows[0].name}:{rows[0].check}, reason '{rows[0].reason}'")
    assert len(rows) == 1
    assert spec_rows(line + "\n") == []


@pytest.mark.parametrize("line", _case_rows("garbled_rows"), ids=str.strip)
def test_garbled_row_fails(line):
    with pytest.raises(PendingError) as caught:
        spec_rows("# list\nplan:fit   not built\n" + line + "\n", source="list")
    print(f"{line!r}: {caught.value}")
    assert "list:3:" in str(caught.value)


def test_spec_row_is_found_in_either_order():
    spec, other = _case_rows("spec_rows")[0], _case_rows("other_rows")[0]
    first = spec_rows(f"{spec}\n{other}\n")
    last = spec_rows(f"{other}\n{spec}\n")
    print(f"spec row first: line {[row.line for row in first]}, last: line {[row.line for row in last]}")
    assert [row.line for row in first] == [1]
    assert [row.line for row in last] == [2]


def test_missing_pending_list_fails(tmp_path, capsys):
    with pytest.raises(PendingError, match="does not exist"):
        read_spec_rows(tmp_path / "pending")
    assert pending_main([str(tmp_path / "pending")]) == 2
    message = capsys.readouterr().err
    print(message)
    assert "does not exist" in message


def test_undecodable_pending_list_fails(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_bytes(b"suvira:faults   caught \xff\xfe later\n")
    assert pending_main([str(path)]) == 2
    message = capsys.readouterr().err
    print(message)
    assert "can't be read" in message


def test_command_lists_every_spec_row(capsys):
    status = pending_main([str(PENDING_CASES / "spec_rows")])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    for line in _case_rows("spec_rows"):
        assert f" {line.split()[0]}  " in output


def test_command_passes_other_rows(capsys):
    status = pending_main([str(PENDING_CASES / "other_rows")])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert output.count("\n") == 1 and "no accuracy row" in output


def test_command_names_every_garbled_line(capsys):
    status = pending_main([str(PENDING_CASES / "garbled_rows")])
    message = capsys.readouterr().err
    print(message)
    assert status == 2
    for number in range(2, 2 + len(_case_rows("garbled_rows"))):
        assert f"garbled_rows:{number}:" in message


def test_project_pending_list_holds_no_spec_row():
    command = [sys.executable, "-m", "suvira.pending", "signoff/pending"]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "no accuracy row" in result.stdout
