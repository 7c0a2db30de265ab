"""ngspice runs and their cache."""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from suvira.errors import SuviraError
from suvira.folders import Lock

DECK_FILE = "deck.sp"
LOG_FILE = "ngspice.log"
SPICEINIT_FILE = ".spiceinit"
# Folder of the cache that holds one lock file per key
LOCKS = "locks"
BLOCK = 1 << 20

DECK_NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.+-]*")
RESULT_NAME = re.compile(r"[A-Za-z_][\w.]*")
RESULT_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")

# A one-value meas (find at, when, min_at) reports itself as NAME = VALUE too,
# in the layout "%-20s=  %e". Such lines are skipped so that a measure echoed
# under its own name, or repeated over a sweep, is not counted twice.
MEAS_REPORT = re.compile(r"^([A-Za-z_][\w.]*)( *)=  -?\d\.\d+e[+-]\d+$")
MEAS_REPORT_WIDTH = 20

# Lines of ngspice output that mean a run went wrong
ERROR_PATTERNS = (
    ("error", re.compile(r"^\s*error(?::|,|\s+on\s+line\b)", re.IGNORECASE)),
    ("meas_failed", re.compile(r"^\s*meas\s.*\sfailed!\s*$", re.IGNORECASE)),
    ("analysis_failed", re.compile(r"^\s*doAnalyses:")),
    ("aborted", re.compile(r"\bsimulation\(s\) aborted\b")),
    ("unknown_name", re.compile(r"\bno such (?:vector|variable|command)\b")),
)

# Statements that pull in other files
STATEMENT = re.compile(r"^[ \t]*\.(lib|include|inc|endl)(?![^\s])[ \t]*(.*)$", re.IGNORECASE | re.MULTILINE)
TOKEN = re.compile(r"\"([^\"]*)\"|'([^']*)'|(\S+)")
LEADING_VARIABLE = re.compile(r"^\$([^/\\]+)(?=[/\\]|$)")


class NgspiceError(SuviraError):
    """An ngspice run failed, or its deck, output or cache entry can't be used."""


@dataclass(frozen=True)
class Deck:
    """A rendered deck and the names it must print."""

    name: str
    text: str
    expected: tuple


@dataclass
class Result:
    """Values printed by one deck."""

    deck: str
    values: dict
    seconds: float
    cached: bool
    folder: Path


# Version

def ngspice_version():
    """The banner that ngspice -v prints, which keys the cache."""
    with tempfile.TemporaryDirectory(prefix="ngspice_version_") as scratch:
        try:
            done = subprocess.run(["ngspice", "-v"], cwd=scratch, stdin=subprocess.DEVNULL,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  errors="replace", env=_environment())
        except OSError as error:
            raise NgspiceError(f"can't run ngspice -v: {error.strerror or error}") from None
    text = done.stdout.strip()
    if done.returncode != 0:
        raise NgspiceError(f"ngspice -v exited with status {done.returncode}: {text[:200]}")
    if not text:
        raise NgspiceError("ngspice -v printed nothing")
    return text


def _environment():
    return dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")


# Reached files

class _Source:
    """One file read for its statements, with its SHA-256 taken in the same pass."""

    def __init__(self, path, text, digest):
        self.path = path
        self.text = text
        self.digest = digest
        self.top = []
        self.sections = {}
        self.spans = {}
        self._parse()

    def _parse(self):
        text = self.text
        section = None
        opened = 0
        line = 1
        position = 0
        for match in STATEMENT.finditer(text):
            line += text.count("\n", position, match.start())
            position = match.start()
            keyword = match.group(1).lower()
            tokens = _tokens(match.group(2))
            statement = match.group(0).strip()

            # Close a section definition, or open one
            if keyword == "endl" or (keyword == "lib" and len(tokens) == 1):
                if section is not None:
                    end = match.end() if keyword == "endl" else match.start()
                    self.spans[section].append((opened, end))
                    section = None
                if keyword == "lib":
                    section = tokens[0].casefold()
                    opened = match.start()
                    self.sections.setdefault(section, [])
                    self.spans.setdefault(section, [])
                continue

            # Record a reference to another file
            if not tokens or (keyword == "lib" and len(tokens) < 2):
                raise NgspiceError(f"{self.path} line {line}: {statement} names no file")
            reference = (line, statement, tokens[0], tokens[1] if keyword == "lib" else None)
            (self.top if section is None else self.sections[section]).append(reference)

        if section is not None:
            self.spans[section].append((opened, len(text)))

    def section_digest(self, section):
        digest = hashlib.sha256()
        for start, end in self.spans[section]:
            digest.update(self.text[start:end].encode("utf-8", errors="surrogateescape"))
        return digest.hexdigest()


def _tokens(text):
    return [next(group for group in match.groups() if group is not None) for match in TOKEN.finditer(text)]


def _read_source(path):
    digest = hashlib.sha256()
    blocks = []
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(BLOCK), b""):
            digest.update(block)
            blocks.append(block)
    text = b"".join(blocks).decode("utf-8", errors="surrogateescape")
    return _Source(path, text, digest.hexdigest())


def _resolve(name, base, referrer, line, statement):
    """Where ngspice finds NAME, given the folder of the file that names it."""
    match = LEADING_VARIABLE.match(name)
    if match:
        value = os.environ.get(match.group(1))
        if value is None:
            raise NgspiceError(f"{referrer} line {line}: {statement} uses ${match.group(1)}, which is not set")
        name = value + name[match.end():]
    if name.startswith("~"):
        name = os.path.expanduser(name)
    return (Path(base) / name).resolve()


def _walk(deck_text, folder, deck_label=None):
    """SHA-256 of every (file, section) that the deck reaches, in the order they are reached.

    A library reached through .lib PATH SECTION is hashed over that section
    alone, because ngspice reads nothing else of it into the circuit. A file
    reached through .include is hashed whole.
    """
    folder = Path(folder)
    deck_label = deck_label or f"deck in {folder}"
    deck = _Source(deck_label, deck_text, None)
    sources = {}
    reached = {}
    pending = [(reference, folder, deck_label) for reference in reversed(deck.top)]

    while pending:
        (line, statement, name, section), base, referrer = pending.pop()
        path = _resolve(name, base, referrer, line, statement)
        section = section.casefold() if section is not None else None
        if (path, section) in reached:
            continue

        # Read each file once, whatever section of it is asked for
        if path not in sources:
            if not path.is_file():
                raise NgspiceError(f"{referrer} line {line}: {statement} reaches {path}, which is missing")
            try:
                sources[path] = _read_source(path)
            except OSError as error:
                raise NgspiceError(f"{referrer} line {line}: can't read {path}: {error.strerror}") from None
        source = sources[path]

        # Follow the whole file, or one section of a library
        if section is None:
            references = source.top
            reached[path, section] = source.digest
        else:
            references = source.sections.get(section)
            if references is None:
                raise NgspiceError(f"{referrer} line {line}: {statement}: {path} has no section {section}")
            reached[path, section] = source.section_digest(section)
        pending += [(reference, path.parent, path) for reference in reversed(references)]

    return reached


def reached_files(deck_text, folder):
    """Every file that DECK_TEXT pulls in through .lib and .include, with relative paths taken from FOLDER."""
    return list(dict.fromkeys(path for path, _ in _walk(deck_text, folder)))


def cache_key(deck_text, spiceinit_text, version, folder):
    return _key(deck_text, spiceinit_text, version, _walk(deck_text, folder))


def _key(deck_text, spiceinit_text, version, reached):
    document = {
        "deck": deck_text,
        "spiceinit": spiceinit_text,
        "version": version,
        "files": sorted([str(path), section or "", digest] for (path, section), digest in reached.items()),
    }
    return hashlib.sha256(json.dumps(document, sort_keys=True).encode("utf-8")).hexdigest()


# Output

def _is_meas_report(line):
    match = MEAS_REPORT.match(line)
    if not match:
        return False
    name, padding = match.group(1), match.group(2)
    if len(name) >= MEAS_REPORT_WIDTH:
        return padding == ""
    return len(name) + len(padding) == MEAS_REPORT_WIDTH


def _number(text):
    if not NUMBER.fullmatch(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def _first_error(text):
    for number, line in enumerate(text.splitlines(), start=1):
        for _, pattern in ERROR_PATTERNS:
            if pattern.search(line):
                return f"line {number}: {line.strip()}"
    return None


def parse_results(text, expected, deck_path, log_path):
    """Every NAME = VALUE line of ngspice output, or an NgspiceError on any error line or missing name."""
    where = f"(deck {deck_path}, log {log_path})"
    if len(set(expected)) != len(expected):
        raise NgspiceError(f"expected names repeat {where}")
    problems = []
    printed = set()
    values = {}

    # Check every line for errors and results
    for number, line in enumerate(text.splitlines(), start=1):
        if any(pattern.search(line) for _, pattern in ERROR_PATTERNS):
            problems.append(f"line {number}: {line.strip()}")
            continue
        match = RESULT_LINE.match(line)
        if not match or _is_meas_report(line):
            continue
        name, value = match.group(1), _number(match.group(2))
        if name in printed:
            problems.append(f"line {number}: {name} printed twice")
        elif value is None:
            problems.append(f"line {number}: unparsed value in {line.strip()!r}")
        else:
            values[name] = value
        printed.add(name)

    # Require every expected name
    missing = [name for name in expected if name not in printed]
    if missing:
        problems.append("not printed: " + ", ".join(missing))

    if problems:
        shown = "; ".join(problems[:4])
        if len(problems) > 4:
            shown += f"; and {len(problems) - 4} more"
        raise NgspiceError(f"ngspice run failed {where}: {shown}")
    return values


# Cache entries

def _write_entry(cache, key, document):
    """Write CACHE/KEY.json through a temporary file, so readers see a whole entry or none."""
    cache = Path(cache)
    cache.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{key}.", suffix=".tmp", dir=cache)
    try:
        # Open the entry to readers, because mkstemp makes it private
        os.fchmod(handle, 0o644)
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            json.dump(document, stream, indent=1, sort_keys=True)
            stream.write("\n")
        os.replace(temporary, cache / f"{key}.json")
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def _read_entry(path, key, version, expected, where):
    """Values and seconds of a cache entry, or an NgspiceError if it is garbled or short."""
    try:
        document = json.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise NgspiceError(f"cache entry {path} can't be read ({error}); remove it {where}") from None
    problem = _entry_problem(document, key, version)
    if problem:
        raise NgspiceError(f"cache entry {path} is garbled ({problem}); remove it {where}")
    missing = [name for name in expected if name not in document["values"]]
    if missing:
        raise NgspiceError(f"cache entry {path} lacks {', '.join(missing)}, so the deck does not print it {where}")
    return document["values"], float(document["seconds"])


def _entry_problem(document, key, version):
    if not isinstance(document, dict):
        return "not an object"
    for field, kind in (("deck", str), ("key", str), ("values", dict), ("seconds", (int, float)),
                        ("version", str)):
        if not isinstance(document.get(field), kind) or isinstance(document.get(field), bool):
            return f"{field} is missing or of the wrong type"
    if document["key"] != key:
        return "key differs from its file name"
    if document["version"] != version:
        return "version differs from the one keyed"
    if not math.isfinite(document["seconds"]) or document["seconds"] < 0:
        return "seconds is not a time"
    for name, value in document["values"].items():
        if not RESULT_NAME.fullmatch(name):
            return f"bad name {name!r}"
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return f"{name} is not a finite number"
    return None


# Runs

def run_deck(deck, folder, cache, spinit, version=None):
    """Run one deck in its own clean FOLDER, or take its values from CACHE."""
    folder = Path(folder)
    deck_path = folder / DECK_FILE
    log_path = folder / LOG_FILE
    where = f"(deck {deck_path}, log {log_path})"

    # Set up a clean run folder
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck_path.write_text(deck.text, encoding="utf-8")
    try:
        shutil.copyfile(spinit, folder / SPICEINIT_FILE)
    except OSError as error:
        raise NgspiceError(f"can't copy spinit {spinit}: {error.strerror} {where}") from None
    spiceinit_text = (folder / SPICEINIT_FILE).read_text(encoding="utf-8", errors="replace")

    # Key the run
    try:
        version = ngspice_version() if version is None else version
        files = _walk(deck.text, folder, deck_path)
    except NgspiceError as error:
        raise NgspiceError(f"{error}; ngspice not started {where}") from None
    key = _key(deck.text, spiceinit_text, version, files)

    # Hold the key's lock, so that a second run of the same deck at once waits and reads the entry
    with Lock(Path(cache) / LOCKS / f"{key}.lock"):
        return _cached_or_run(deck, folder, cache, key, version, where)


def _cached_or_run(deck, folder, cache, key, version, where):
    deck_path = folder / DECK_FILE
    log_path = folder / LOG_FILE
    entry = Path(cache) / f"{key}.json"
    if entry.exists():
        values, seconds = _read_entry(entry, key, version, deck.expected, where)
        return Result(deck=deck.name, values=values, seconds=seconds, cached=True, folder=folder)

    # Run ngspice in batch
    start = time.perf_counter()
    try:
        with open(log_path, "w", encoding="utf-8") as log:
            done = subprocess.run(["ngspice", "-b", DECK_FILE], cwd=folder, env=_environment(),
                                  stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise NgspiceError(f"can't run ngspice: {error.strerror or error} {where}") from None
    seconds = time.perf_counter() - start
    text = log_path.read_text(encoding="utf-8", errors="replace")
    if done.returncode != 0:
        first = _first_error(text)
        detail = f", first error at {first}" if first else ""
        raise NgspiceError(f"ngspice exited with status {done.returncode}{detail} {where}")
    values = parse_results(text, deck.expected, deck_path, log_path)

    # Keep only a run that parsed whole
    _write_entry(cache, key, {"deck": deck.name, "key": key, "values": values, "seconds": seconds,
                              "version": version})
    return Result(deck=deck.name, values=values, seconds=seconds, cached=False, folder=folder)


def run_decks(decks, runs, cache, spinit, workers=None):
    """Run every deck in RUNS/<name>/ on a pool of WORKERS processes, and return the results by deck name."""
    decks = list(decks)
    runs = Path(runs)

    # Check the names before any run
    names = [deck.name for deck in decks]
    for name in names:
        if not isinstance(name, str) or not DECK_NAME.fullmatch(name):
            raise NgspiceError(f"deck name {name!r} can't name a run folder")
    repeated = sorted(name for name, count in Counter(names).items() if count > 1)
    if repeated:
        raise NgspiceError(f"deck names repeat: {', '.join(repeated)}")
    if not decks:
        return {}

    version = ngspice_version()
    workers = min(workers or os.cpu_count() or 1, len(decks))
    results = {}
    failure = None
    with ProcessPoolExecutor(max_workers=workers) as executor:
        futures = {executor.submit(run_deck, deck, runs / deck.name, cache, spinit, version): deck.name
                   for deck in decks}
        for future in as_completed(futures):
            name = futures[future]
            error = future.exception()
            if error is None:
                result = future.result()
                results[name] = result
                state = "cached" if result.cached else f"{result.seconds:.1f} s"
            else:
                state = "failed"
                if not isinstance(error, SuviraError):
                    error = NgspiceError(f"deck {name} stopped its worker: {error!r} "
                                         f"(deck {runs / name / DECK_FILE}, log {runs / name / LOG_FILE})")
                failure = error
            print(f"ngspice {name}: {state}", file=sys.stderr, flush=True)

            # Drop queued decks after a failure, and let running ones finish
            if failure is not None:
                executor.shutdown(wait=True, cancel_futures=True)
                break
    if failure is not None:
        raise failure
    return results
