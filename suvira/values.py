"""Per-unit-length capacitances of a structure."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class WireCaps:
    """Ground and coupling capacitance per unit length, aF/um.

    ground[i] is wire i's capacitance to the substrate and coupling[i][j]
    the capacitance between wires i and j (symmetric, zero diagonal).
    """

    ground: tuple
    coupling: tuple

    @classmethod
    def from_arrays(cls, ground, coupling):
        ground = np.asarray(ground, dtype=float)
        coupling = np.asarray(coupling, dtype=float)
        count = len(ground)
        if coupling.shape != (count, count):
            raise ValueError(f"coupling must be {count} by {count}, not {coupling.shape}")
        return cls(tuple(float(value) for value in ground),
                   tuple(tuple(float(value) for value in row) for row in coupling))

    def cg(self, structure):
        return self.ground[structure.victim]

    def cp(self, structure):
        if structure.neighbour is None:
            return None
        return self.coupling[structure.victim][structure.neighbour]

    def total(self, structure):
        """The victim's whole capacitance, Cg plus every coupling."""
        victim = structure.victim
        return self.ground[victim] + sum(self.coupling[victim])


def per_length(short, long, length_difference):
    """Per-unit-length caps from two extractions of different lengths."""
    ground = (np.array(long.ground) - np.array(short.ground)) / length_difference
    coupling = (np.array(long.coupling) - np.array(short.coupling)) / length_difference
    return WireCaps.from_arrays(ground, coupling)
