"""Drive deck speed: model load and time per line point."""

import tempfile
from dataclasses import replace
from pathlib import Path

from suvira.drive.drivers import DriveError
from suvira.drive.run import current_plan, read_currents, read_inputs, wire_plan
from suvira.folders import markdown_table
from suvira.provenance import git_commit

# Points of the longer deck; the shorter holds one. The model load spreads by about half a second from one
# session to the next, so the longer deck holds enough points to stand well clear of it, and each deck's
# time is the best of a few sessions.
POINTS = 41
SESSIONS = 3
DEVICES = ("nfet_01v8", "pfet_01v8_hvt")
CORNER = "tt_025C_1v80"


def _deck_seconds(inputs, corner, driver, currents, count, step_check, folder):
    """Least wall time of SESSIONS uncached ngspice sessions of DRIVER's deck with COUNT copies of the nominal point."""
    from suvira.spice.ngspice import run_deck

    nominal = inputs.wire_set.nominal.line
    points = [replace(nominal, name=f"copy{index}") for index in range(1, count + 1)]
    deck = wire_plan(inputs, corner, driver, currents, points, step_check=step_check).deck
    label = f"{count}{'_check' if step_check else ''}"
    seconds = []
    for session in range(SESSIONS):
        result = run_deck(deck, folder / f"speed_{label}_{session}", folder / f"cache_{label}_{session}",
                          inputs.files["spinit"])
        seconds.append(result.seconds)
    return min(seconds)


def per_point(one_s, many_s, points=POINTS):
    """Seconds per point from decks of one and POINTS points; a time that is not positive was not resolved."""
    value = (many_s - one_s) / (points - 1)
    if not value > 0:
        raise DriveError(f"the deck of {points} points took {many_s:.2f} s and that of one {one_s:.2f} s, so the "
                         f"time per point is not resolved; run drive-speed again on a core of its own")
    return value


def speed_rows(config, stack_folder, fit_folder, wire_text):
    from suvira.spice.ngspice import run_decks

    inputs = read_inputs(config, ("wire",), list(DEVICES), wire_text, [CORNER], None, stack_folder,
                         fit_folder=fit_folder)
    corner, driver = inputs.corners[0], inputs.drivers[0]
    with tempfile.TemporaryDirectory(prefix="suvira-drive-speed-") as scratch:
        folder = Path(scratch)
        results = run_decks([current_plan(inputs, corner)], folder / "runs", folder / "cache", inputs.files["spinit"],
                            1)
        currents = read_currents(results, inputs, inputs.corners)
        one = _deck_seconds(inputs, corner, driver, currents, 1, False, folder)
        many = _deck_seconds(inputs, corner, driver, currents, POINTS, False, folder)
        checked = _deck_seconds(inputs, corner, driver, currents, 1, True, folder)
    point = per_point(one, many)
    return {"driver": driver.name, "corner": corner.name, "one_s": one, "many_s": many, "checked_s": checked,
            "per_point_s": point, "load_s": one - point, "check_s": checked - one}


def run_drive_speed(config, stack_folder, fit_folder, wire_text, out):
    command = (f"suvira drive-speed --stack {stack_folder} --fit {fit_folder} --wire {wire_text} --out {out} "
               f"--config {config.source}")
    print(f"drive-speed: timing the {DEVICES[0]}/{DEVICES[1]} deck at {CORNER} with 1 and {POINTS} points, and with "
          f"1 point and the step check", flush=True)
    row = speed_rows(config, stack_folder, fit_folder, wire_text)
    table = markdown_table(
        ["driver", "corner", "deck of 1 point (s)", f"deck of {POINTS} points (s)", "1 point and step check (s)",
         "per point (s)", "model load and set-up (s)", "step check (s)"],
        [[row["driver"], row["corner"], f"{row['one_s']:.2f}", f"{row['many_s']:.2f}", f"{row['checked_s']:.2f}",
          f"{row['per_point_s']:.3f}", f"{row['load_s']:.2f}", f"{row['check_s']:.2f}"]])
    text = (f"Made by `{command}` at commit {git_commit(Path.cwd())}, uncached. Each deck's time is the least of "
            f"{SESSIONS} ngspice sessions, and every point runs the single and the coupled line at once. The time "
            f"per point is the difference of the two decks without the step "
            f"check over {POINTS - 1} points, "
            f"and the rest of the one-point deck is the model load and set-up. The step check's rerun of the "
            f"nominal point at a tenth of the step and twice the windows is the third deck's time over the "
            f"first's.\n\n{table}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "speed.md").write_text(text)
    print(text, end="")
    return 0
