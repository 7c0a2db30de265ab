"""Output folders, JSON inputs and report tables."""

import fcntl
import json
import os
import shutil
from contextlib import contextmanager
from pathlib import Path


@contextmanager
def staged(out):
    """A folder OUT.partial to write into, renamed to OUT only when the block ends without an error."""
    out = Path(out)
    partial = out.with_name(out.name + ".partial")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir(parents=True)
    try:
        yield partial
    except BaseException:
        shutil.rmtree(partial, ignore_errors=True)
        raise
    shutil.rmtree(out, ignore_errors=True)
    partial.rename(out)


def read_json(path, error, make):
    """The JSON document at PATH; ERROR names MAKE, the command that makes it, when it is missing or garbled."""
    try:
        return json.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise error(f"{path} is missing; {make} makes it") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exception:
        raise error(f"{path} can't be read ({exception}); rerun {make}") from None


class Lock:
    """An exclusive lock on a file, held while the with-block runs."""

    def __init__(self, path):
        self.path = Path(path)

    def __enter__(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.handle = open(self.path, "a")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self

    def __exit__(self, *_):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def shown_path(path):
    """PATH as a report names it: under $PDK_ROOT or $FLOW_HOME when it lies there, so no machine's folder shows."""
    text = str(path)
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        root = os.environ.get(variable)
        if root and (text == root or text.startswith(root.rstrip("/") + "/")):
            return f"${variable}{text[len(root.rstrip('/')):]}"
    return text
