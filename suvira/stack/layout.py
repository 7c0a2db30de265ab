"""Test-wire structures and their layouts."""

from dataclasses import dataclass
from pathlib import Path

from suvira.errors import SuviraError
from suvira.kit import MAGIC_PAINT

SINGLE_WIDTHS = (1, 2, 4)
PAIR_WIDTHS = (1, 2)
PAIR_SPACINGS = (1, 2, 4)
PATTERN_SPACINGS = (1, 2, 4)
LENGTHS_UM = (100.0, 200.0)


@dataclass(frozen=True)
class Structure:
    """Parallel wires of one layer, seen in cross-section."""

    name: str
    layer: str
    kind: str             # single, pair, bus or pattern
    width: float          # drawn width of every wire, um
    spacing: float | None  # drawn edge-to-edge spacing, um
    centres: tuple        # wire centres, um
    victim: int           # the wire whose Cg and Cp are reported

    def wires(self, dw=0.0, bias=0.0):
        """Return (left, right) of each wire, the width scaled about its centre and then biased."""
        half = 0.5 * (self.width * (1.0 + dw) + bias)
        return [(centre - half, centre + half) for centre in self.centres]

    @property
    def neighbour(self):
        """The wire whose coupling to the victim is reported as Cp, or None."""
        if len(self.centres) == 1:
            return None
        return 1 if self.victim == 0 else 0


def _row(layer, kind, name, width, spacing, count, victim):
    pitch = width + spacing if spacing is not None else 0.0
    first = -0.5 * pitch * (count - 1)
    centres = tuple(round(first + index * pitch, 6) for index in range(count))
    return Structure(name, layer, kind, width, spacing, centres, victim)


def structures_for(layer, min_width, min_spacing, pitch):
    """The Magic test structures of one layer: singles, pairs and the bus."""
    rows = []
    for factor in SINGLE_WIDTHS:
        rows.append(_row(layer, "single", f"{layer}_single_w{factor}", factor * min_width, None, 1, 0))
    for factor in PAIR_WIDTHS:
        for gap in PAIR_SPACINGS:
            rows.append(_row(layer, "pair", f"{layer}_pair_w{factor}_s{gap}",
                             factor * min_width, gap * min_spacing, 2, 0))
    rows.append(_row(layer, "bus", f"{layer}_bus", min_width, round(pitch - min_width, 6), 3, 1))
    return rows


def calibration_pattern(layer, min_width, min_spacing, factor):
    """Three minimum wires at FACTOR times minimum spacing, coupling of the middle one to the first."""
    return _row(layer, "pattern", f"{layer}_pattern_s{factor}", min_width, factor * min_spacing, 3, 1)


def calibration_patterns(layer, min_width, min_spacing, factors=PATTERN_SPACINGS):
    """The patterns that the lateral model of LAYER is fitted to, one per spacing."""
    return [calibration_pattern(layer, min_width, min_spacing, factor) for factor in factors]


# Magic layout grid of sky130A (magscale 1 2), um per database unit
MAG_GRID_UM = 0.005

# Magic warns about a zero timestamp, so a fixed non-zero one keeps the
# committed files reproducible and the extraction log quiet.
MAG_TIMESTAMP = 1


def _grid_units(value, what, structure):
    units = round(value / MAG_GRID_UM)
    if abs(units * MAG_GRID_UM - value) > 1e-9:
        raise SuviraError(f"{structure.name}: {what} {value:g} um is off the {MAG_GRID_UM} um Magic grid")
    return units


def mag_name(structure, length_um):
    return f"{structure.name}_L{length_um:g}"


def write_mag(structure, length_um, path):
    """Write one structure at one length as a Magic layout."""
    if structure.layer not in MAGIC_PAINT:
        raise SuviraError(f"{structure.name}: no Magic paint type for layer {structure.layer}")
    paint = MAGIC_PAINT[structure.layer]

    # Check every coordinate against the grid
    _grid_units(structure.width, "width", structure)
    length = _grid_units(length_um, "length", structure)
    if length <= 0:
        raise SuviraError(f"{structure.name}: length must be positive, not {length_um:g} um")
    rects = []
    for index, (centre, (left, right)) in enumerate(zip(structure.centres, structure.wires())):
        rects.append((_grid_units(left, f"left edge of wire {index}", structure),
                      _grid_units(right, f"right edge of wire {index}", structure),
                      _grid_units(centre, f"centre of wire {index}", structure)))

    # Draw the wires along y and label each at its middle
    lines = ["magic", "tech sky130A", "magscale 1 2", f"timestamp {MAG_TIMESTAMP}", f"<< {paint} >>"]
    for left, right, _ in rects:
        lines.append(f"rect {left} 0 {right} {length}")
    lines.append("<< labels >>")
    middle = length // 2
    for index, (_, _, centre) in enumerate(rects):
        lines.append(f"rlabel {paint} {centre} {middle} {centre} {middle} 0 w{index}")
    lines.append("<< end >>")

    with open(path, "w", encoding="ascii", newline="\n") as handle:
        handle.write("\n".join(lines) + "\n")


LAYOUTS_README = """\
# Test-wire layouts

The files in this folder are generated. Do not edit them. Regenerate them with:

    python -m suvira layouts --out tests/cases/stack

Each file holds one structure at one length (`STRUCTURE_L100.mag` and
`STRUCTURE_L200.mag`), drawn on the sky130A Magic grid over bare substrate.
The wires run along y and are labelled `w0`, `w1` and so on from left to right.
"""


def write_layouts(structures, folder):
    """Write every structure at both lengths, and the folder's README."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for structure in structures:
        for length in LENGTHS_UM:
            path = folder / f"{mag_name(structure, length)}.mag"
            write_mag(structure, length, path)
            written.append(path)
    with open(folder / "README.md", "w", encoding="ascii", newline="\n") as handle:
        handle.write(LAYOUTS_README)
    return written
