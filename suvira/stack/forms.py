"""Lateral forms side by side."""

import argparse
import json
import sys
from pathlib import Path

import pandas

from suvira.errors import SuviraError


def read_run(folder):
    """Form, command line, commit, per-layer figures and worst pattern mismatch of one stack run."""
    folder = Path(folder)
    try:
        verdicts = pandas.read_csv(folder / "verdicts.csv")
        stack = json.loads((folder / "stack.json").read_text())
    except (OSError, ValueError) as error:
        raise SuviraError(f"{folder} is not a finished stack run ({error}); make it with suvira stack") from None
    try:
        forms = {entry["form"] for entry in stack["lateral"].values()}
        worst = {layer: max(abs(row["mismatch_pct"]) for row in entry["patterns"])
                 for layer, entry in stack["lateral"].items()}
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise SuviraError(f"{folder}/stack.json has no lateral fit per layer ({error!r})") from None
    if len(forms) != 1 or not stack.get("command") or not stack.get("commit"):
        raise SuviraError(f"{folder}/stack.json names no single lateral form or no command and commit")
    if set(verdicts.layer) != set(worst):
        raise SuviraError(f"{folder}: the layers of verdicts.csv and of the lateral fit differ")
    return forms.pop(), stack["command"], stack["commit"], verdicts, worst


def forms_table(folders):
    """A Markdown table of every layer's figures under each run's form, and the runs."""
    lines = ["| form | layer | worst pattern mismatch % | Cg median % | Cp median % | min pair worst % | bus C % "
             "| misses |", "|---|---|---|---|---|---|---|---|"]
    runs = []
    for folder in folders:
        form, command, commit, verdicts, worst = read_run(folder)
        runs.append(f"- {form}: `{command}` at commit {commit}")
        for row in verdicts.itertuples():
            lines.append(f"| {form} | {row.layer} | {worst[row.layer]:.2f} | {row.cg_median_pct:.2f} | {row.cp_median_pct:.2f} | "
                         f"{row.min_spacing_pct:.2f} | {row.bus_pct:.2f} | {row.misses} |")
    return "\n".join(lines) + "\n\nRuns:\n\n" + "\n".join(runs) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m suvira.stack.forms", description=__doc__)
    parser.add_argument("runs", nargs="+", help="stack run folders, one per lateral form")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(forms_table(args.runs))
    except SuviraError as error:
        print(f"suvira.stack.forms: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
