"""Upstream folders made once per run."""

import argparse
import ast
import hashlib
import json
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from suvira.errors import SuviraError
from suvira.folders import Lock
from suvira.kit import sha256

PACKAGE = Path(__file__).resolve().parent
LOCK = "upstream.lock"

# Commands of the sign-off benches, as arguments of python -m suvira
STACK_ARGS = ("stack", "--pdk", "sky130A", "--layers", "li1,met1,met2,met3",
              "--vary", "w,tm,tox=-20%..+20%", "--out", "build/stack")
FIT_ARGS = ("fit", "build/stack", "--out", "build/fit")

# Tools whose versions enter a key, and how each prints its version
TOOL_VERSIONS = {"magic": ("magic", "--version"), "openroad": ("openroad", "-version")}


class UpstreamError(SuviraError):
    """An upstream folder could not be made or does not match its key."""


@dataclass(frozen=True)
class Step:
    """A step whose folder later benches read."""

    name: str
    folder: Path
    record: str             # file in the folder that holds the key
    args: tuple             # arguments of python -m suvira
    expected: dict = field(default=None, compare=False)


# Key of a step

def _imports(path, top_level_only):
    """Names of the suvira modules that a source file imports."""
    try:
        tree = ast.parse(Path(path).read_text(encoding="utf-8"), filename=str(path))
    except (OSError, SyntaxError) as error:
        raise UpstreamError(f"can't read module {path}: {error}") from None
    nodes = tree.body if top_level_only else list(ast.walk(tree))
    names = []
    for node in nodes:
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names.append(node.module)
            names += [f"{node.module}.{alias.name}" for alias in node.names]
    return [name for name in names if name == "suvira" or name.startswith("suvira.")]


def _module_file(name, package):
    """Source file of a suvira module, or None for a name that is not a module (a function, say)."""
    parts = name.split(".")[1:]
    base = package.joinpath(*parts) if parts else package
    if base.is_dir() and (base / "__init__.py").is_file():
        return base / "__init__.py"
    module = base.with_suffix(".py")
    return module if module.is_file() else None


def module_closure(roots, package=PACKAGE, entries=()):
    """Every suvira module that ROOTS import, at any depth and inside functions too, with their packages.

    ENTRIES are read only for their top-level imports, because the command
    line imports each step inside its own handler.
    """
    files = {}
    waiting = [(name, False) for name in roots] + [(name, True) for name in entries]
    walked = set()
    while waiting:
        name, top_level_only = waiting.pop()
        if name in walked:
            continue
        walked.add(name)
        path = _module_file(name, package)
        if path is None:
            continue
        files[path.relative_to(package.parent).as_posix()] = path

        # Walk the packages above the module too, which Python runs first
        parents = name.split(".")
        waiting += [(".".join(parents[:depth]), False) for depth in range(1, len(parents))]
        waiting += [(imported, False) for imported in _imports(path, top_level_only)]
    return {key: sha256(path) for key, path in sorted(files.items())}


def tool_versions(names):
    """First line each tool prints of its version; a tool that can't tell fails."""
    versions = {}
    for name in names:
        command = TOOL_VERSIONS[name]
        # Run it in a folder of its own, so nothing it writes lands in the project
        try:
            with tempfile.TemporaryDirectory(prefix="suvira-version-") as folder:
                done = subprocess.run(command, capture_output=True, text=True, timeout=60, cwd=folder)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise UpstreamError(f"can't read the version of {name}: {error}") from None
        lines = [line.strip() for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        if done.returncode != 0 or not lines:
            raise UpstreamError(f"{' '.join(command)} exited {done.returncode} and printed no version")
        versions[name] = lines[0]
    return versions


def sealed(key):
    """KEY with its digest, the SHA-256 of everything else in it."""
    body = {name: value for name, value in key.items() if name != "digest"}
    text = json.dumps(body, sort_keys=True, separators=(",", ":"))
    return {**body, "digest": hashlib.sha256(text.encode()).hexdigest()}


def config_entry(path):
    path = Path(path)
    if not path.is_file():
        raise UpstreamError(f"no configuration at {path}")
    return {"path": path.as_posix(), "sha256": sha256(path)}


def stack_key(config, args, package=PACKAGE, tools=None):
    """Key of a stack folder: command, configuration, kit files, stack modules and tool versions."""
    from suvira.kit import open_kit

    kit = open_kit(config.pdk, config.kit_files)
    return sealed({
        "step": "stack",
        "command": list(args),
        "config": config_entry(config.source),
        "kit": [{"role": role, "path": path, "sha256": digest} for role, path, digest in kit.manifest()],
        "modules": module_closure(["suvira.stack.run"], package, entries=["suvira.__main__", "suvira.cli"]),
        "tools": tool_versions(TOOL_VERSIONS) if tools is None else dict(tools),
    })


def fit_key(config, args, stack_digest, package=PACKAGE):
    """Key of a fit folder: command, configuration, fit modules and the key of the stack it read."""
    return sealed({
        "step": "fit",
        "command": list(args),
        "config": config_entry(config.source),
        "modules": module_closure(["suvira.fit.run"], package, entries=["suvira.__main__", "suvira.cli"]),
        "stack": stack_digest,
    })


def recorded_key(folder, record):
    """The key a folder records, or None when the folder, its record or the key is missing."""
    path = Path(folder) / record
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    key = data.get("key") if isinstance(data, dict) else None
    return key if isinstance(key, dict) and isinstance(key.get("digest"), str) else None


def differences(recorded, expected):
    """Parts of two keys that differ, named for the log."""
    if recorded is None:
        return ["no key"]
    parts = []
    for name in sorted(set(recorded) | set(expected)):
        if name == "digest" or recorded.get(name) == expected.get(name):
            continue
        one, other = recorded.get(name), expected.get(name)
        if isinstance(one, dict) and isinstance(other, dict):
            changed = sorted(item for item in set(one) | set(other) if one.get(item) != other.get(item))
            parts.append(f"{name} ({', '.join(changed)})")
        else:
            parts.append(name)
    return parts


# Making a folder once

def ensure(step, expected, make, log=sys.stderr):
    """Reuse STEP's folder when its key equals EXPECTED, else call MAKE and check the key it recorded.

    The caller holds the lock. Returns "reused" or "made".
    """
    recorded = recorded_key(step.folder, step.record)
    if recorded is not None and recorded["digest"] == expected["digest"]:
        print(f"upstream: {step.folder} reused (key {expected['digest'][:12]})", file=log, flush=True)
        return "reused"
    reason = "it is missing" if not Path(step.folder).exists() else \
        f"its key differs in {', '.join(differences(recorded, expected))}"
    print(f"upstream: making {step.folder}, because {reason}", file=log, flush=True)
    make(step)

    # Refuse a folder whose recorded key is not the one this bench judges
    made = recorded_key(step.folder, step.record)
    if made is None or made["digest"] != expected["digest"]:
        raise UpstreamError(f"{step.folder} was made but records key "
                            f"{made['digest'][:12] if made else 'none'}, not {expected['digest'][:12]}; "
                            f"it differs in {', '.join(differences(made, expected))}")
    print(f"upstream: {step.folder} made (key {expected['digest'][:12]})", file=log, flush=True)
    return "made"


def run_suvira(step):
    """Make a folder with python -m suvira; its output goes to stderr, apart from the bench's figures."""
    command = [sys.executable, "-m", "suvira", *step.args]
    print(f"upstream: python -m suvira {' '.join(step.args)}", file=sys.stderr, flush=True)
    done = subprocess.run(command, stdout=sys.stderr, stderr=sys.stderr)
    if done.returncode != 0:
        raise UpstreamError(f"python -m suvira {step.args[0]} exited {done.returncode}")


def _step_config(args):
    from suvira.arguments import build_parser, stack_config

    parsed = build_parser().parse_args(list(args))
    return parsed, stack_config(parsed) if parsed.command == "stack" else None


def expected_stack(args=STACK_ARGS):
    parsed, config = _step_config(args)
    return Step("stack", Path(parsed.out), "stack.json", tuple(args), stack_key(config, args))


def expected_fit(stack_digest, args=FIT_ARGS):
    from suvira.arguments import build_parser
    from suvira.config import load_config

    parsed = build_parser().parse_args(list(args))
    full = tuple(args) + ("--stack-key", stack_digest)
    return Step("fit", Path(parsed.out), "model.json", full, fit_key(load_config(parsed.config), full, stack_digest))


def build(target, root=Path("build"), make=run_suvira):
    """Make or reuse the stack, and the fit when TARGET is fit, under one lock."""
    with Lock(root / LOCK):
        stack = expected_stack()
        ensure(stack, stack.expected, make)
        if target == "stack":
            return
        fit = expected_fit(stack.expected["digest"])
        ensure(fit, fit.expected, make)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m suvira.upstream",
                                     description="Make or reuse build/stack (and build/fit) under build/upstream.lock.")
    parser.add_argument("target", choices=("stack", "fit"))
    args = parser.parse_args(argv)
    try:
        build(args.target)
    except SuviraError as error:
        print(f"upstream: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
