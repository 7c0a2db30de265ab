"""Accuracy rows on the pending list."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from suvira.errors import SuviraError

CONFIGURATION = "suvira"
SPEC_CHECK = "spec"

# NAME:CHECK or NAME:CHECK:ITEM; an item may hold colons and brackets
KEY = re.compile(r"(?P<name>[A-Za-z0-9_.*-]+):(?P<check>[A-Za-z0-9_.*-]+)(?::(?P<item>\S+))?")


class PendingError(SuviraError):
    """The pending list is missing or holds a row that can't be read."""


@dataclass(frozen=True)
class PendingRow:
    line: int
    key: str
    name: str
    check: str
    item: str
    reason: str


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def covers_configuration(pattern, configuration=CONFIGURATION):
    """True when the NAME pattern covers the configuration or one of its CONFIGURATION-VARIANT names."""
    if matches(pattern, configuration):
        return True
    prefix = configuration + "-"
    if "*" not in pattern:
        return pattern.startswith(prefix) and len(pattern) > len(prefix)

    # Compare the text before the first * with the variant prefix, because any * can take the rest
    head = pattern.split("*", 1)[0]
    return head.startswith(prefix) or prefix.startswith(head)


def is_spec_row(row, configuration=CONFIGURATION):
    # Count a check pattern such as suvira:* too, although signoff lets it cover nothing
    return covers_configuration(row.name, configuration) and matches(row.check, SPEC_CHECK)


def read_rows(text, source="signoff/pending"):
    rows, garbled = [], []
    for number, line in enumerate(text.split("\n"), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue

        # Split off the key and its reason
        words = line.split(None, 1)
        key = words[0]
        reason = words[1].strip(" \t\r|#") if len(words) > 1 else ""
        found = KEY.fullmatch(key)
        if not found:
            garbled.append(f"{source}:{number}: {key} is not NAME:CHECK or NAME:CHECK:ITEM")
            continue
        if not reason:
            garbled.append(f"{source}:{number}: {key} has no reason")
            continue
        rows.append(PendingRow(number, key, found["name"], found["check"], found["item"] or "", reason))

    if garbled:
        raise PendingError("garbled pending rows:\n  " + "\n  ".join(garbled))
    return rows


def spec_rows(text, configuration=CONFIGURATION, source="signoff/pending"):
    return [row for row in read_rows(text, source) if is_spec_row(row, configuration)]


def read_spec_rows(path, configuration=CONFIGURATION):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PendingError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path} can't be read: {error}") from None
    return spec_rows(text, configuration, str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m suvira.pending",
                                     description="Fail when an accuracy row of the specification stands on the pending list.")
    parser.add_argument("path", help="the pending list, e.g. signoff/pending")
    args = parser.parse_args(argv)

    try:
        found = read_spec_rows(args.path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2

    # Report each accuracy row
    for row in found:
        print(f"{args.path}:{row.line}: {row.key}  {row.reason}")
    if found:
        print(f"pending: {args.path} holds {len(found)} accuracy row(s) of {CONFIGURATION}:{SPEC_CHECK}; "
              "leave what misses out of the models instead")
        return 1
    print(f"pending: no accuracy row of {CONFIGURATION}:{SPEC_CHECK} stands on {args.path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
