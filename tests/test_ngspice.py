"""ngspice runs and their cache."""

import json
import math
import multiprocessing
import time
from pathlib import Path

import pytest

from conftest import fake_tool
from suvira.spice import ngspice
from suvira.spice.ngspice import (ERROR_PATTERNS, Deck, NgspiceError, _write_entry, cache_key, ngspice_version,
                            parse_results, reached_files, run_deck, run_decks)

CASES = Path(__file__).parent / "cases" / "ngspice"
LOGS = CASES / "logs"
RC_DELAY = 1e3 * 1e-12 * math.log(2)
KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
FAKE_VERSION = "ngspice-45 as seen by the tests"


@pytest.fixture(scope="session")
def spinit(pdk_root):
    path = pdk_root / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        pytest.fail(f"the PDK's spinit is missing: {path}")
    return path


@pytest.fixture(scope="session")
def version():
    return ngspice_version()


def case_deck(name, expected=("delay",), deck_name=None):
    text = (CASES / f"{name}.sp").read_text()
    return Deck(name=name if deck_name is None else deck_name, text=text, expected=tuple(expected))


def fake_ngspice(folder, monkeypatch, status):
    """A stand-in ngspice that notes each start in its calls file and exits with STATUS."""
    calls = folder / "ngspice.calls"
    fake_tool(folder, "ngspice", f'#!/bin/sh\necho "$@" >> "{calls}"\nexit {status}\n', monkeypatch)
    return calls


def cache_files(cache):
    """Entries and any other file of the cache, leaving out the folder of lock files."""
    if not Path(cache).exists():
        return []
    return sorted(path.name for path in Path(cache).iterdir() if path.name != ngspice.LOCKS)


def run_files(folder):
    return f"deck {folder / 'deck.sp'}, log {folder / 'ngspice.log'}"


# Version

@pytest.mark.tools
def test_version_is_the_ngspice_banner(version):
    print("ngspice version line:", next(line for line in version.splitlines() if "ngspice" in line))
    assert "ngspice" in version
    assert version == version.strip()


@pytest.mark.parametrize("script", [None, "#!/bin/sh\necho broken\nexit 2\n"])
def test_version_fails_without_a_working_ngspice(tmp_path, monkeypatch, script):
    if script is None:
        monkeypatch.setenv("PATH", str(tmp_path / "empty"))
        message = "can't run ngspice -v"
    else:
        fake_tool(tmp_path / "bin", "ngspice", script, monkeypatch)
        message = "ngspice -v exited with status 2: broken"
    with pytest.raises(NgspiceError, match=message):
        ngspice_version()
    print("version refused:", message)


# Real runs and the cache

@pytest.mark.tools
def test_rc_delay_is_rc_ln2_and_the_rerun_is_cached(tmp_path, monkeypatch, spinit, version):
    deck = case_deck("rc")
    folder = tmp_path / "runs" / "rc"
    cache = tmp_path / "cache"
    first = run_deck(deck, folder, cache, spinit, version)
    error = first.values["delay"] / RC_DELAY - 1
    print(f"rc delay {first.values['delay']:.5e} s against RC ln 2 {RC_DELAY:.5e} s ({error:+.2e}), "
          f"{first.seconds:.2f} s")
    assert not first.cached
    assert set(first.values) == {"delay"}
    assert abs(error) < 0.005
    assert first.folder == folder
    assert (folder / ".spiceinit").read_text() == spinit.read_text()

    # Check the entry written
    [name] = cache_files(cache)
    entry = json.loads((cache / name).read_text())
    assert entry == {"deck": "rc", "key": name.removesuffix(".json"), "values": first.values,
                     "seconds": first.seconds, "version": version}

    # Rerun with an ngspice that would fail if it were started
    calls = fake_ngspice(tmp_path / "bin", monkeypatch, status=1)
    second = run_deck(deck, folder, cache, spinit, version)
    print("rerun cached:", second.cached, "ngspice started:", calls.exists())
    assert second.cached
    assert second.values == first.values
    assert second.seconds == first.seconds
    assert not calls.exists()
    assert not (folder / "ngspice.log").exists()


@pytest.mark.tools
def test_changed_spinit_runs_again(tmp_path, spinit, version):
    deck = case_deck("rc")
    cache = tmp_path / "cache"
    first = run_deck(deck, tmp_path / "runs" / "rc", cache, spinit, version)
    changed = tmp_path / "spinit"
    changed.write_text(spinit.read_text() + "* changed\n")
    second = run_deck(deck, tmp_path / "runs" / "rc", cache, changed, version)
    print("changed spinit cached:", second.cached, "entries:", len(cache_files(cache)))
    assert not first.cached and not second.cached
    assert len(cache_files(cache)) == 2


@pytest.mark.tools
@pytest.mark.parametrize("home", ["", None])
def test_runs_with_an_empty_or_unset_home(tmp_path, monkeypatch, spinit, version, home):
    if home is None:
        monkeypatch.delenv("HOME", raising=False)
    else:
        monkeypatch.setenv("HOME", home)
    result = run_deck(case_deck("rc"), tmp_path / "rc", tmp_path / "cache", spinit, version)
    print(f"HOME {home!r}: delay {result.values['delay']:.4e}")
    assert result.values["delay"] == pytest.approx(RC_DELAY, rel=0.005)


# Keys

CHAIN_DECK = "chain deck\n.lib a.lib sec\n.end\n"
A_LIB = """* library a
.lib sec
.include sub/b.spice
.param inside=1
.endl sec

.lib other
.param outside=1
.endl other
"""


def write_chain(folder):
    (folder / "sub").mkdir(parents=True)
    (folder / "a.lib").write_text(A_LIB)
    (folder / "sub" / "b.spice").write_text("* b\n.include ../c.spice\n")
    (folder / "c.spice").write_text("* c\n.param leaf=1\n")
    return folder


def test_reached_files_follow_the_chain(tmp_path):
    folder = write_chain(tmp_path / "chain")
    files = reached_files(CHAIN_DECK, folder)
    print("chain:", [path.relative_to(folder).as_posix() for path in files])
    assert files == [folder / "a.lib", folder / "sub" / "b.spice", folder / "c.spice"]


def test_keys_follow_every_input(tmp_path):
    folder = write_chain(tmp_path / "chain")
    spiceinit = "set ngbehavior=hsa\n"
    base = cache_key(CHAIN_DECK, spiceinit, FAKE_VERSION, folder)
    assert len(base) == 64 and int(base, 16) >= 0
    assert cache_key(CHAIN_DECK, spiceinit, FAKE_VERSION, folder) == base

    def key_after(path, old, new):
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
        key = cache_key(CHAIN_DECK, spiceinit, FAKE_VERSION, folder)
        path.write_text(text)
        return key

    # Inputs that must give a new key
    changed = {
        "model two includes down": key_after(folder / "c.spice", "leaf=1", "leaf=2"),
        "section sec of a.lib": key_after(folder / "a.lib", "inside=1", "inside=2"),
        "spiceinit": cache_key(CHAIN_DECK, spiceinit + "set ng_nomodcheck\n", FAKE_VERSION, folder),
        "deck": cache_key(CHAIN_DECK.replace("chain deck", "chain deck 2"), spiceinit, FAKE_VERSION, folder),
        "version": cache_key(CHAIN_DECK, spiceinit, FAKE_VERSION + "+1", folder),
    }
    for what, key in changed.items():
        print(f"changed {what}: new key {key[:12]}")
        assert key != base, what
    assert len(set(changed.values())) == len(changed)

    # Parts of a.lib that the deck never reads
    kept = {
        "section other of a.lib": key_after(folder / "a.lib", "outside=1", "outside=2"),
        "comment above the sections": key_after(folder / "a.lib", "* library a", "* library a, renamed"),
    }
    for what, key in kept.items():
        print(f"changed {what}: key kept")
        assert key == base, what


def test_statement_forms(tmp_path, monkeypatch):
    folder = write_chain(tmp_path / "chain")
    monkeypatch.setenv("CHAIN_FOLDER", str(folder))
    deck = "\n".join([
        "statement forms",
        "* .include commented.spice",
        "+ .include continued.spice",
        ".INC 'sub/b.spice'",
        '  .include "c.spice"',
        ".LIB $CHAIN_FOLDER/a.lib SEC",
        ".lib unused",
        ".include never.spice",
        ".endl unused",
        ".end",
    ])
    files = reached_files(deck, folder)
    print("forms:", [path.relative_to(folder).as_posix() for path in files])
    assert files == [folder / "sub" / "b.spice", folder / "c.spice", folder / "a.lib"]


@pytest.mark.parametrize("deck, setup, message", [
    ("t\n.lib a.lib sec\n", "b_missing",
     r"sub/b\.spice line 2: \.include \.\./gone\.spice reaches .*gone\.spice, which is missing"),
    ("t\n.lib a.lib nosec\n", None, r"deck in .* line 2: \.lib a\.lib nosec: .*a\.lib has no section nosec"),
    ("t\n.include nothere.spice\n", None, r"deck in .* line 2: .*nothere\.spice, which is missing"),
    ("t\n.include sub\n", None, r"sub, which is missing"),
    ("t\n.include\n", None, r"line 2: \.include names no file"),
    ("t\n.lib\n", None, r"line 2: \.lib names no file"),
    ("t\n.include $NOKIT_UNSET/c.spice\n", None, r"uses \$NOKIT_UNSET, which is not set"),
])
def test_reached_files_name_the_referring_file(tmp_path, monkeypatch, deck, setup, message):
    folder = write_chain(tmp_path / "chain")
    monkeypatch.delenv("NOKIT_UNSET", raising=False)
    if setup == "b_missing":
        (folder / "sub" / "b.spice").write_text("* b\n.include ../gone.spice\n")
    with pytest.raises(NgspiceError, match=message):
        reached_files(deck, folder)
    print("refused:", message)


@pytest.mark.parametrize("corner, present, absent", [
    ("tt", "libs.tech/combined/corners/tt.spice", "libs.tech/combined/corners/ss.spice"),
    ("ss", "libs.tech/combined/corners/ss.spice", "libs.tech/combined/corners/tt.spice"),
])
def test_reached_files_of_the_kit(pdk_root, tmp_path, corner, present, absent):
    deck = f"kit corner {corner}\n.lib {pdk_root / KIT_LIB} {corner}\n.end\n"
    start = time.perf_counter()
    files = reached_files(deck, tmp_path)
    key = cache_key(deck, "", FAKE_VERSION, tmp_path)
    seconds = time.perf_counter() - start
    kit = (pdk_root / "sky130A").resolve()
    names = [path.relative_to(kit).as_posix() for path in files]
    size = sum(path.stat().st_size for path in files)
    print(f"{corner}: {len(files)} files, {size} bytes, walk and key in {seconds:.2f} s")
    assert len(set(files)) == len(files)
    assert present in names and absent not in names
    assert "libs.tech/combined/continuous/models_fet.spice" in names
    assert any(name.startswith("libs.ref/sky130_fd_pr/spice/") for name in names)
    assert seconds < 5
    assert len(key) == 64

    # Spell the path with $PDK_ROOT, as ngspice allows
    assert reached_files(f"kit\n.lib $PDK_ROOT/{KIT_LIB} {corner}\n", tmp_path) == files


# Output

GOOD_OUTPUT = "\n".join([
    "No. of Data Rows : 10014",
    "Reference value :  0.00000e+00",
    "dfall               =  4.200000e-10 targ=  1.420000e-09 trig=  1.000000e-09",
    "Warning: Dynamic gmin stepping failed",
    "delay = 6.93142E-10",
    "  slew=1.5e-10  ",
    "error = -0.000606831",
    "never = ",
    "Note: Simulation executed from .control section ",
])


def test_parse_reads_every_result_line():
    values = parse_results(GOOD_OUTPUT, ("delay", "slew"), "deck.sp", "ngspice.log")
    print("parsed:", values)
    assert values == {"delay": 6.93142e-10, "slew": 1.5e-10, "error": -0.000606831}


# Lines of real ngspice output, with the error patterns that each must hit
ERROR_LINES = [
    ("error", "Error: measure  delay  trig(TARG) : out of interval"),
    ("error", "Error on line 4 or its substitute:"),
    ("error", "ERROR: fatal error in ngspice, exit(1)"),
    ("error", "ERROR, library file sub/x.lib not found"),
    ("meas_failed", " meas tran slope deriv v(out) at=2n failed!"),
    ("analysis_failed", 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "loop"'),
    ("aborted", "tran simulation(s) aborted"),
    ("unknown_name", "measure: no such command available in ngspice"),
    ("error unknown_name", "Error: measure  late  trig(TARG) : no such vector as 'v(nosuch)'"),
    ("error unknown_name", "Error: &delay: no such variable."),
]


@pytest.mark.parametrize("patterns, line", ERROR_LINES)
def test_error_line_fails_the_run(patterns, line):
    hits = [name for name, regex in ERROR_PATTERNS if regex.search(line)]
    assert " ".join(hits) == patterns
    with pytest.raises(NgspiceError, match=r"\(deck runs/d/deck\.sp, log runs/d/ngspice\.log\): line 10: "):
        parse_results(GOOD_OUTPUT + "\n" + line, ("delay",), "runs/d/deck.sp", "runs/d/ngspice.log")
    print(f"{patterns}: {line.strip()}")


def test_every_error_pattern_is_tested():
    tested = {name for patterns, _ in ERROR_LINES for name in patterns.split(" ")}
    print("patterns tested:", " ".join(sorted(tested)))
    assert {name for name, _ in ERROR_PATTERNS} == tested


@pytest.mark.parametrize("line", [
    "Warning: source stepping failed",
    "Note: Transient op started",
    "errors = 2",
    "meas_failed = 1",
    "Transient solution failed -",
    "Reset re-loads circuit rc sweep",
])
def test_ordinary_lines_are_not_errors(line):
    assert not [name for name, regex in ERROR_PATTERNS if regex.search(line)]
    print("not an error:", line)


@pytest.mark.parametrize("value", ["1.2e-1x0", "nan", "inf", "-inf", "1e309", "1_000", "0x10", "1.2.3", "e5",
                                   "--1", "6.9E-10s"])
def test_garbled_value_fails(value):
    with pytest.raises(NgspiceError, match=rf"log ngspice\.log\): line 2: unparsed value in 'delay = {value}'$"):
        parse_results(f"x\ndelay = {value}\n", ("delay",), "deck.sp", "ngspice.log")
    print("refused value:", value)


@pytest.mark.parametrize("value, number", [("6.93142E-10", 6.93142e-10), ("-0.000606831", -0.000606831),
                                           ("0", 0.0), ("1.23457E-300", 1.23457e-300), ("+.5", 0.5), ("5.", 5.0),
                                           ("1e308", 1e308)])
def test_plain_values_parse(value, number):
    assert parse_results(f"delay = {value}", ("delay",), "deck.sp", "ngspice.log") == {"delay": number}
    print(f"value {value}: {number!r}")


@pytest.mark.parametrize("first, second", [("1e-10", "2e-10"), ("2e-10", "1e-10"), ("1e-10", "1e-10"),
                                           ("1e-1x0", "1e-10"), ("1e-10", "1e-1x0")])
def test_name_printed_twice_fails(first, second):
    with pytest.raises(NgspiceError, match="line 2: delay printed twice"):
        parse_results(f"delay = {first}\ndelay = {second}\n", ("delay",), "deck.sp", "ngspice.log")
    print(f"printed twice: {first}, {second}")


@pytest.mark.parametrize("expected, message", [(("delay", "slew"), "not printed: slew"),
                                               (("slew", "delay"), "not printed: slew"),
                                               (("delay", "delay"), "expected names repeat")])
def test_missing_or_repeated_expected_name_fails(expected, message):
    with pytest.raises(NgspiceError, match=message):
        parse_results("delay = 1e-10\n", expected, "deck.sp", "ngspice.log")
    print(f"expected {expected}: {message}")


@pytest.mark.parametrize("line, report", [
    ("vmid                =  9.816753e-01", True),
    ("current             =  -6.068310e-04", True),
    ("abcdefghijklmnopqrs =  9.816753e-01", True),
    ("abcdefghijklmnopqrst=  9.816753e-01", True),
    ("abcdefghijklmnopqrstu=  9.816753e-01", True),
    ("abcdefghijklmnopqr =  9.816753e-01", False),
    ("abcdefghijklmnopqrst =  9.816753e-01", False),
    ("vmid               =  9.816753e-01", False),
    ("vmid                 =  9.816753e-01", False),
    ("vmid                = 9.816753e-01", False),
    ("vmid = 9.816753e-01", False),
])
def test_meas_reports_are_not_results(line, report):
    values = parse_results(line, (), "deck.sp", "ngspice.log")
    print(f"{line!r}: {'meas report' if report else 'result'}")
    assert values == ({} if report else {line.split("=")[0].strip(): pytest.approx(9.816753e-01)})


def test_real_output_of_one_value_measures():
    expected = ("vmid", "tcross", "current", "delay")
    values = parse_results((LOGS / "meas_reports.out").read_text(), expected, "meas_reports.sp",
                           "meas_reports.out")
    print("meas_reports.out:", values)
    assert values == {"vmid": 0.981675, "tcross": 1.69364e-09, "current": -0.000606831, "delay": 6.93142e-10}


def test_real_output_of_a_kit_sweep():
    values = parse_results((LOGS / "kit_sweep.out").read_text(), ("dfall_10f", "dfall_20f"), "kit_sweep.sp",
                           "kit_sweep.out")
    print("kit_sweep.out:", values)
    assert values == {"dfall_10f": 3.08371e-11, "dfall_20f": 5.09845e-11}


@pytest.mark.parametrize("name, expected, message", [
    ("aborted_sweep", ("delay_a", "delay_b"), r"line \d+: Error: Transient op failed, timestep too small"),
    ("control_errors", ("delay_a", "delay_b"), r"Error: measure  slope failed"),
])
def test_real_output_of_a_failed_sweep(name, expected, message):
    text = (LOGS / f"{name}.out").read_text()
    with pytest.raises(NgspiceError, match=message) as caught:
        parse_results(text, expected, f"{name}.sp", f"{name}.out")
    print(f"{name}.out:", caught.value)


# Failed runs

@pytest.mark.tools
@pytest.mark.parametrize("name, expected, message", [
    ("failed_meas", ("delay",), r"out of interval"),
    ("failed_meas", ("delay",), r"meas tran delay .* failed!"),
    ("rc", ("delay", "slew"), r"not printed: slew"),
    ("garbled", ("delay",), r"unparsed value in 'delay = 1\.2e-1x0'"),
    ("twice", ("delay",), r"delay printed twice"),
    ("netlist_error", ("delay",), r"exited with status 1, first error at line \d+: Error: unknown subckt"),
    ("missing_include", ("delay",), r"nothere\.spice, which is missing; ngspice not started"),
])
def test_failed_run_names_deck_and_log(tmp_path, spinit, version, name, expected, message):
    folder = tmp_path / "runs" / name
    cache = tmp_path / "cache"
    with pytest.raises(NgspiceError, match=message) as caught:
        run_deck(case_deck(name, expected), folder, cache, spinit, version)
    print(f"{name}:", caught.value)
    assert run_files(folder) in str(caught.value)
    assert cache_files(cache) == []


def test_non_zero_exit_fails(tmp_path, monkeypatch, spinit):
    calls = fake_ngspice(tmp_path / "bin", monkeypatch, status=3)
    folder = tmp_path / "runs" / "rc"
    with pytest.raises(NgspiceError, match="ngspice exited with status 3") as caught:
        run_deck(case_deck("rc"), folder, tmp_path / "cache", spinit, FAKE_VERSION)
    print("fake ngspice:", caught.value)
    assert run_files(folder) in str(caught.value)
    assert calls.read_text() == "-b deck.sp\n"
    assert cache_files(tmp_path / "cache") == []


def test_old_run_folder_is_cleared(tmp_path, monkeypatch, spinit):
    fake_ngspice(tmp_path / "bin", monkeypatch, status=3)
    folder = tmp_path / "runs" / "rc"
    folder.mkdir(parents=True)
    (folder / "stale.raw").write_text("old")
    with pytest.raises(NgspiceError):
        run_deck(case_deck("rc"), folder, tmp_path / "cache", spinit, FAKE_VERSION)
    print("run folder after a new run:", sorted(path.name for path in folder.iterdir()))
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "deck.sp", "ngspice.log"]


def test_missing_spinit_fails(tmp_path, spinit):
    folder = tmp_path / "runs" / "rc"
    with pytest.raises(NgspiceError, match="can't copy spinit") as caught:
        run_deck(case_deck("rc"), folder, tmp_path / "cache", tmp_path / "nospinit", FAKE_VERSION)
    print("missing spinit:", str(caught.value)[:80])
    assert run_files(folder) in str(caught.value)


# Cache entries

def _write_many(cache, key, mark, count):
    for index in range(count):
        _write_entry(cache, key, {"writer": mark, "index": index, "padding": mark * 20000})


def test_two_writers_leave_one_whole_entry(tmp_path):
    cache = tmp_path / "cache"
    key = "0" * 64
    entry = cache / f"{key}.json"
    context = multiprocessing.get_context("fork")
    writers = [context.Process(target=_write_many, args=(cache, key, mark, 300)) for mark in "ab"]
    for writer in writers:
        writer.start()

    # Read the entry while both write it
    reads = 0
    while any(writer.is_alive() for writer in writers):
        if entry.exists():
            document = json.loads(entry.read_text())
            assert document["padding"] == document["writer"] * 20000
            reads += 1
    for writer in writers:
        writer.join()
        assert writer.exitcode == 0

    document = json.loads(entry.read_text())
    print(f"two writers: {reads} whole reads while writing, last entry from writer {document['writer']}")
    assert document["writer"] in ("a", "b") and document["index"] == 299
    assert document["padding"] == document["writer"] * 20000
    assert cache_files(cache) == [f"{key}.json"]
    assert oct(entry.stat().st_mode & 0o777) == "0o644"


def _entry_for(tmp_path, spinit, **changes):
    deck = case_deck("rc")
    key = cache_key(deck.text, spinit.read_text(), FAKE_VERSION, tmp_path)
    document = {"deck": "rc", "key": key, "values": {"delay": 6.93142e-10}, "seconds": 0.1,
                "version": FAKE_VERSION}
    document.update(changes)
    return deck, key, document


def test_whole_entry_is_read_without_ngspice(tmp_path, monkeypatch, spinit):
    calls = fake_ngspice(tmp_path / "bin", monkeypatch, status=1)
    deck, key, document = _entry_for(tmp_path, spinit)
    _write_entry(tmp_path / "cache", key, document)
    result = run_deck(deck, tmp_path / "runs" / "rc", tmp_path / "cache", spinit, FAKE_VERSION)
    print("entry read:", result.values, "cached:", result.cached)
    assert result.cached and result.values == {"delay": 6.93142e-10} and result.seconds == 0.1
    assert not calls.exists()


@pytest.mark.parametrize("garble, message", [
    ("truncate", "can't be read"),
    ("empty", "can't be read"),
    ("binary", "can't be read"),
    ("list", r"is garbled \(not an object\)"),
    ("nan", r"is garbled \(delay is not a finite number\)"),
    ("string", r"is garbled \(delay is not a finite number\)"),
    ("no_seconds", r"is garbled \(seconds is missing"),
    ("negative_seconds", r"is garbled \(seconds is not a time\)"),
    ("other_key", r"is garbled \(key differs"),
    ("other_version", r"is garbled \(version differs"),
    ("short", r"lacks delay"),
])
def test_garbled_entry_is_an_error(tmp_path, monkeypatch, spinit, garble, message):
    calls = fake_ngspice(tmp_path / "bin", monkeypatch, status=1)
    deck, key, document = _entry_for(tmp_path, spinit)
    text = json.dumps(document)
    changed = {
        "truncate": text[:-5],
        "empty": "",
        "list": "[1, 2]",
        "nan": text.replace("6.93142e-10", "NaN"),
        "string": text.replace("6.93142e-10", '"6.93142e-10"'),
        "no_seconds": json.dumps({name: value for name, value in document.items() if name != "seconds"}),
        "negative_seconds": text.replace('"seconds": 0.1', '"seconds": -0.1'),
        "other_key": text.replace(key, "1" * 64),
        "other_version": text.replace(FAKE_VERSION, "ngspice-44"),
        "short": text.replace('"delay"', '"slew"'),
    }
    entry = tmp_path / "cache" / f"{key}.json"
    entry.parent.mkdir()
    if garble == "binary":
        entry.write_bytes(b"\xff\xfe\x00garbled")
    else:
        assert changed[garble] != text
        entry.write_text(changed[garble])
    folder = tmp_path / "runs" / "rc"
    with pytest.raises(NgspiceError, match=message) as caught:
        run_deck(deck, folder, tmp_path / "cache", spinit, FAKE_VERSION)
    print(f"{garble}:", str(caught.value)[:100])
    assert run_files(folder) in str(caught.value)
    assert entry.exists() and not calls.exists()


# Many decks

def rc_pair():
    text = (CASES / "rc.sp").read_text()
    slow = text.replace("R1 in out 1k", "R1 in out 2k")
    assert slow != text
    return [Deck("rc_1k", text, ("delay",)), Deck("rc_2k", slow, ("delay",))]


@pytest.mark.tools
def test_run_decks_on_two_workers(tmp_path, spinit, capsys):
    runs, cache = tmp_path / "runs", tmp_path / "cache"
    results = run_decks(rc_pair(), runs, cache, spinit, workers=2)
    progress = capsys.readouterr().err
    with capsys.disabled():
        print("\n" + progress, end="")
    assert sorted(results) == ["rc_1k", "rc_2k"]
    assert results["rc_2k"].values["delay"] == pytest.approx(2 * results["rc_1k"].values["delay"], rel=1e-3)
    assert all(not result.cached and result.folder == runs / name for name, result in results.items())
    assert sorted(line.split(":")[0] for line in progress.splitlines()) == ["ngspice rc_1k", "ngspice rc_2k"]

    # Read both from the cache, in the other order
    again = run_decks(rc_pair()[::-1], runs, cache, spinit, workers=0)
    assert all(result.cached for result in again.values())
    assert {name: result.values for name, result in again.items()} == \
        {name: result.values for name, result in results.items()}
    assert capsys.readouterr().err.count(": cached") == 2


@pytest.mark.tools
@pytest.mark.parametrize("order", [1, -1])
def test_run_decks_raises_the_failure(tmp_path, spinit, order):
    decks = [case_deck("rc"), case_deck("failed_meas")][::order]
    with pytest.raises(NgspiceError, match="out of interval") as caught:
        run_decks(decks, tmp_path / "runs", tmp_path / "cache", spinit, workers=2)
    print("run_decks:", str(caught.value)[:120])
    assert run_files(tmp_path / "runs" / "failed_meas") in str(caught.value)


@pytest.mark.parametrize("names, message", [
    (["rc", "rc"], "deck names repeat: rc"),
    (["rc", "other", "rc"], "deck names repeat: rc"),
    (["../escape"], "can't name a run folder"),
    (["a/b"], "can't name a run folder"),
    ([""], "can't name a run folder"),
])
def test_run_decks_refuses_bad_names_before_any_run(tmp_path, monkeypatch, spinit, names, message):
    calls = fake_ngspice(tmp_path / "bin", monkeypatch, status=1)
    decks = [case_deck("rc", deck_name=name) for name in names]
    with pytest.raises(NgspiceError, match=message):
        run_decks(decks, tmp_path / "runs", tmp_path / "cache", spinit, workers=2)
    print(f"{names}: refused")
    assert not calls.exists()
    assert not (tmp_path / "runs").exists()


def _run_in(folder, cache, spinit, version, queue):
    result = run_deck(Deck("slow", "* slow deck\n.end\n", ("x",)), folder, cache, spinit, version)
    queue.put(result.cached)


def test_one_deck_run_twice_at_once_starts_ngspice_once(tmp_path, monkeypatch, spinit):
    calls = tmp_path / "ngspice.calls"
    fake_tool(tmp_path / "bin", "ngspice", f'#!/bin/sh\necho start >> "{calls}"\nsleep 1\necho "x = 1.5"\n',
              monkeypatch)
    cache = tmp_path / "cache"

    # Start two runs of one deck in two run folders, as two benches would
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    workers = [context.Process(target=_run_in, args=(tmp_path / f"run{index}", cache, spinit, FAKE_VERSION, queue))
               for index in range(2)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    cached = sorted(queue.get() for _ in workers)
    starts = calls.read_text().splitlines()
    print(f"two runs at once: cached {cached}, ngspice started {len(starts)} time(s), cache {cache_files(cache)}")
    assert [worker.exitcode for worker in workers] == [0, 0]
    assert cached == [False, True]
    assert len(starts) == 1
    assert len([name for name in cache_files(cache) if name.endswith(".json")]) == 1
