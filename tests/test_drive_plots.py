"""Drive gate plots."""

import pytest

from suvira.drive.drivers import DriveError
from suvira.drive.gate import PointError
from suvira.drive.plots import write_plots

DRIVERS = ("hd", "lvt")
CORNERS = ("tt_025C_1v80", "ss_125C_1v20")
LINES = ("single", "coupled")
# Listed out of order so that the plots must sort them by number
POINTS = {"held10": (0.02, -0.01, 0.0), "held2": (-0.03, 0.01, 0.02), "held7": (0.0, 0.04, -0.02)}
SLOPES = {"order1": 0.04, "order2": 0.01}


def _errors(drivers=DRIVERS, sources=("order1", "order2")):
    """Made-up errors whose values differ by driver, corner, line, point, edge and order."""
    errors = []
    for driver_index, driver in enumerate(drivers):
        for corner_index, corner in enumerate(CORNERS):
            for line_index, line in enumerate(LINES):
                for point_index, (point, at) in enumerate(POINTS.items()):
                    for quantity, base in (("delay", 60e-12), ("slew", 110e-12)):
                        for edge, skew in (("fall", 1.0), ("rise", 1.15)):
                            direct = (base * skew * (1 + 0.3 * driver_index + 0.5 * corner_index + 0.2 * line_index)
                                      + point_index * 3e-12)
                            for source in sources:
                                poly = direct * (1 + SLOPES[source] * (point_index + 1) * (-1) ** point_index)
                                errors.append(PointError(corner, driver, line, point, source, quantity, edge, at,
                                                         poly, direct))
    return errors


def test_one_delay_and_one_error_plot_per_driver(tmp_path):
    errors = _errors()
    print(f"plots: {len(errors)} point errors of {len(DRIVERS)} drivers")
    folder = tmp_path / "plots"
    written = write_plots(errors, folder)
    print(f"plots: wrote {', '.join(path.name for path in written)}")

    expected = [folder / name for driver in DRIVERS for name in (f"delay_{driver}.png", f"errors_{driver}.png")]
    assert written == expected
    assert sorted(folder.iterdir()) == sorted(expected)
    for path in written:
        assert path.read_bytes().startswith(b"\x89PNG"), path.name


def test_a_driver_with_one_corner_and_line_gets_one_panel(tmp_path):
    errors = [error for error in _errors(drivers=("hd",))
              if error.corner == CORNERS[0] and error.line == "single"]
    written = write_plots(errors, tmp_path)
    print(f"plots: one panel, wrote {', '.join(path.name for path in written)}")
    assert [path.name for path in written] == ["delay_hd.png", "errors_hd.png"]


def test_an_empty_list_fails_and_writes_nothing(tmp_path):
    folder = tmp_path / "plots"
    with pytest.raises(DriveError, match="no held-out point error"):
        write_plots([], folder)
    print("plots: an empty list is refused")
    assert not folder.exists()


def test_a_driver_without_order_2_fails(tmp_path):
    errors = _errors(drivers=("hd",)) + _errors(drivers=("lvt",), sources=("order1",))
    folder = tmp_path / "plots"
    with pytest.raises(DriveError, match="lvt has no order-2 error"):
        write_plots(errors, folder)
    print("plots: a driver with only order-1 errors is refused")
    assert not folder.exists()
