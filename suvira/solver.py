"""Two-dimensional field solver."""

import math
import numbers
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu

from suvira.errors import SolverError
from suvira.values import WireCaps

EPS0 = 8.8541878128e-12         # F/m
AF_PER_UM = 1e12                # aF/um in one F/m
SNAP = 1e-6                     # um, lines closer than this are one line
CLEARANCE = 4 * SNAP            # um, conductors closer than this touch
SYMMETRY_TOLERANCE = 1e-9       # relative to the largest Maxwell term
SIGN_TOLERANCE = 1e-9           # relative to the largest Maxwell term


@dataclass(frozen=True)
class Region:
    """A dielectric slab across the whole domain width, z in um."""

    bottom: float
    top: float
    eps_x: float        # relative, lateral
    eps_z: float        # relative, vertical


@dataclass(frozen=True)
class Conductor:
    """A conductor rectangle, um."""

    left: float
    right: float
    bottom: float
    top: float


@dataclass(frozen=True)
class Domain:
    """The solved box and its grid steps, um."""

    half_width: float = 30.0    # Neumann sides at +-half_width
    height: float = 12.0        # Neumann top, substrate at z = 0 held at 0 V
    finest: float = 0.01        # step at every edge and interface
    coarsest: float = 0.5
    growth: float = 1.25        # ratio of neighbouring steps


def maxwell_matrix(conductors, regions, domain=Domain()):
    """Return the Maxwell capacitance matrix of the conductors, aF/um.

    Each item of conductors is a Conductor or a tuple or list of
    Conductors that together form one electrode.
    """
    _check_domain(domain)
    electrodes = _electrodes(conductors, domain)
    slabs = _slabs(regions, domain)
    xs, zs = _grid(electrodes, slabs, domain)
    labels = _labels(xs, zs, electrodes)
    operator = _operator(xs, zs, slabs)
    return _reduce(operator, labels, len(electrodes))


def grid_lines(conductors, regions, domain=Domain()):
    """Return the x and z grid lines that maxwell_matrix would use, um."""
    _check_domain(domain)
    electrodes = _electrodes(conductors, domain)
    slabs = _slabs(regions, domain)
    return _grid(electrodes, slabs, domain)


def grid_size(conductors, regions, domain=Domain()):
    """Return (nx, nz), the number of grid lines in x and z."""
    xs, zs = grid_lines(conductors, regions, domain)
    return len(xs), len(zs)


def ground_and_coupling(maxwell):
    """Split a Maxwell matrix into ground caps (row sums) and couplings."""
    matrix = np.asarray(maxwell, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or matrix.shape[0] == 0:
        raise SolverError(f"a Maxwell matrix must be square and not empty, not {matrix.shape}")
    if not np.all(np.isfinite(matrix)):
        raise SolverError("the Maxwell matrix has a value that is not finite")

    # check symmetry and signs against the largest term
    scale = float(np.max(np.abs(matrix)))
    tolerance = SIGN_TOLERANCE * scale
    asymmetry = float(np.max(np.abs(matrix - matrix.T)))
    if asymmetry > SYMMETRY_TOLERANCE * scale:
        raise SolverError(f"the Maxwell matrix is not symmetric (largest difference {asymmetry:.6g})")
    count = matrix.shape[0]
    for row in range(count):
        if matrix[row, row] <= 0.0:
            raise SolverError(f"Maxwell diagonal term {row} is {matrix[row, row]:.6g}, not positive")
        for column in range(count):
            if column != row and matrix[row, column] > tolerance:
                raise SolverError(f"Maxwell term ({row}, {column}) is {matrix[row, column]:.6g}, "
                                  "a positive coupling term")

    # split into row sums and negated off-diagonals
    ground = matrix.sum(axis=1)
    for row, value in enumerate(ground):
        if value < -tolerance:
            raise SolverError(f"conductor {row} has a negative ground capacitance ({value:.6g})")
    coupling = -matrix.copy()
    np.fill_diagonal(coupling, 0.0)

    # Clear rounding-level signs to zero, because they are below the tolerance above.
    ground = np.maximum(ground, 0.0)
    coupling = np.maximum(coupling, 0.0)
    return WireCaps.from_arrays(ground, coupling)


def _electrodes(conductors, domain):
    """Check the conductors and return each electrode as a tuple of rectangles."""
    items = list(conductors)
    if not items:
        raise SolverError("no conductors were given")
    electrodes = []
    for index, item in enumerate(items):
        if isinstance(item, Conductor):
            rectangles = [item]
        elif isinstance(item, (tuple, list)):
            rectangles = list(item)
        else:
            rectangles = []
        if not rectangles or not all(isinstance(part, Conductor) for part in rectangles):
            raise SolverError(f"conductor {index} is not a Conductor or a group of Conductors: {item!r}")
        for part in rectangles:
            _check_rectangle(index, part, domain)
        electrodes.append(tuple(rectangles))

    # check that no two electrodes touch or overlap
    for first in range(len(electrodes)):
        for second in range(first + 1, len(electrodes)):
            for one in electrodes[first]:
                for other in electrodes[second]:
                    if (one.left < other.right + CLEARANCE and other.left < one.right + CLEARANCE
                            and one.bottom < other.top + CLEARANCE and other.bottom < one.top + CLEARANCE):
                        raise SolverError(f"conductors {first} and {second} overlap or touch: "
                                          f"{one} and {other}")
    return electrodes


def _check_rectangle(index, part, domain):
    values = (part.left, part.right, part.bottom, part.top)
    if not all(_is_number(value) for value in values):
        raise SolverError(f"conductor {index} has a coordinate that is not a finite number: {part}")
    if part.right - part.left < SNAP or part.top - part.bottom < SNAP:
        raise SolverError(f"conductor {index} has no width or no thickness: {part}")
    if part.bottom < CLEARANCE:
        raise SolverError(f"conductor {index} reaches the substrate at z = 0: {part}")
    if part.left < -domain.half_width or part.right > domain.half_width or part.top > domain.height:
        raise SolverError(f"conductor {index} lies outside the domain "
                          f"(x within +-{domain.half_width}, z up to {domain.height}): {part}")


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _check_domain(domain):
    for name in ("half_width", "height", "finest", "coarsest", "growth"):
        value = getattr(domain, name)
        if not _is_number(value) or value <= 0.0:
            raise SolverError(f"domain {name} must be a positive number, not {value!r}")
    if domain.coarsest < domain.finest:
        raise SolverError(f"domain coarsest step {domain.coarsest} is finer than its finest {domain.finest}")
    if domain.growth <= 1.0:
        raise SolverError(f"domain growth must be above 1, not {domain.growth}")


def _slabs(regions, domain):
    """Check that the regions tile [0, height] and return them clipped, bottom first."""
    items = list(regions)
    if not items:
        raise SolverError("no dielectric regions were given")
    for index, region in enumerate(items):
        if not isinstance(region, Region):
            raise SolverError(f"region {index} is not a Region: {region!r}")
        values = (region.bottom, region.top, region.eps_x, region.eps_z)
        if not all(_is_number(value) for value in values):
            raise SolverError(f"region {index} has a value that is not a finite number: {region}")
        if region.eps_x <= 0.0 or region.eps_z <= 0.0:
            raise SolverError(f"region {index} has a permittivity that is not positive: {region}")
        if region.top - region.bottom < SNAP:
            raise SolverError(f"region {index} has no thickness: {region}")

    # walk the slabs upward from the substrate
    ordered = sorted(items, key=lambda region: region.bottom)
    level = 0.0
    slabs = []
    for region in ordered:
        if abs(region.bottom - level) > SNAP:
            kind = "gap" if region.bottom > level else "overlap"
            raise SolverError(f"the dielectric regions leave a {kind} at z = {level} um "
                              f"(next region starts at {region.bottom} um)")
        if level < domain.height - SNAP:
            slabs.append(Region(level, min(region.top, domain.height), region.eps_x, region.eps_z))
        level = region.top
    if level < domain.height - SNAP:
        raise SolverError(f"the dielectric regions end at z = {level} um, below the domain top "
                          f"at {domain.height} um")
    return slabs


def _grid(electrodes, slabs, domain):
    """Place grid lines on every edge and interface and grade them in between."""
    x_lines = [-domain.half_width, domain.half_width]
    z_lines = [0.0, domain.height]
    for rectangles in electrodes:
        for part in rectangles:
            x_lines += [part.left, part.right]
            z_lines += [part.bottom, part.top]
    z_lines += [slab.bottom for slab in slabs]
    return _graded(x_lines, domain), _graded(z_lines, domain)


def _graded(lines, domain):
    lines = np.unique(np.asarray(lines, dtype=float))
    kept = [lines[0]]
    for value in lines[1:]:
        if value - kept[-1] > SNAP:
            kept.append(value)
    points = [kept[0]]
    for start, end in zip(kept[:-1], kept[1:]):
        points.extend(start + _steps(end - start, domain))
    return np.asarray(points)


def _steps(length, domain):
    """Return the offsets of the points after 0 in [0, length], graded from both ends."""
    half = 0.5 * length
    steps = []
    total = 0.0
    step = domain.finest
    while total < half * (1.0 - 1e-12):
        steps.append(step)
        total += step
        step = min(step * domain.growth, domain.coarsest)

    # Shrink the half sequence to end exactly at the middle, so no step exceeds its nominal size.
    scaled = np.asarray(steps) * (half / total)
    sizes = np.concatenate([scaled, scaled[::-1]])
    offsets = np.cumsum(sizes)
    offsets[-1] = length
    return offsets


def _labels(xs, zs, electrodes):
    """Label each node: -1 free, 0 substrate, k + 1 on electrode k."""
    labels = np.full((len(zs), len(xs)), -1, dtype=int)
    labels[0, :] = 0
    for index, rectangles in enumerate(electrodes):
        for part in rectangles:
            columns = (xs >= part.left - SNAP) & (xs <= part.right + SNAP)
            rows = (zs >= part.bottom - SNAP) & (zs <= part.top + SNAP)
            labels[np.ix_(rows, columns)] = index + 1
    return labels


def _operator(xs, zs, slabs):
    """Assemble the finite-volume operator over every node, in units of eps0."""
    nx, nz = len(xs), len(zs)
    hx = np.diff(xs)
    hz = np.diff(zs)

    # look up the permittivity of each cell row by its centre
    centres = 0.5 * (zs[:-1] + zs[1:])
    bottoms = np.array([slab.bottom for slab in slabs])
    rows = np.searchsorted(bottoms, centres, side="right") - 1
    eps_x = np.array([slab.eps_x for slab in slabs])[rows]
    eps_z = np.array([slab.eps_z for slab in slabs])[rows]

    # sum horizontal link conductances over the half cells above and below
    face = np.zeros(nz)
    face[:-1] += 0.5 * eps_x * hz
    face[1:] += 0.5 * eps_x * hz
    horizontal = face[:, None] / hx[None, :]

    # sum vertical link conductances over the half cells either side
    width = np.zeros(nx)
    width[:-1] += 0.5 * hx
    width[1:] += 0.5 * hx
    vertical = (eps_z / hz)[:, None] * width[None, :]

    # scatter links into a symmetric matrix with zero row sums
    index = np.arange(nx * nz).reshape(nz, nx)
    heads = np.concatenate([index[:, :-1].ravel(), index[:-1, :].ravel()])
    tails = np.concatenate([index[:, 1:].ravel(), index[1:, :].ravel()])
    values = np.concatenate([horizontal.ravel(), vertical.ravel()])
    diagonal = np.bincount(heads, values, nx * nz) + np.bincount(tails, values, nx * nz)
    rows_all = np.concatenate([heads, tails, np.arange(nx * nz)])
    columns_all = np.concatenate([tails, heads, np.arange(nx * nz)])
    entries = np.concatenate([-values, -values, diagonal])
    return sparse.csr_matrix((entries, (rows_all, columns_all)), shape=(nx * nz, nx * nz))


def _reduce(operator, labels, count):
    """Eliminate the free nodes and return the Maxwell matrix, aF/um."""
    flat = labels.ravel()
    free = np.flatnonzero(flat < 0)
    fixed = np.flatnonzero(flat > 0)
    if free.size == 0:
        raise SolverError("the grid has no free nodes")

    # map fixed nodes to their electrodes
    owner = sparse.csr_matrix((np.ones(fixed.size), (np.arange(fixed.size), flat[fixed] - 1)),
                              shape=(fixed.size, count))
    free_free = operator[free][:, free].tocsc()
    free_fixed = operator[free][:, fixed] @ owner
    fixed_fixed = owner.T @ (operator[fixed][:, fixed] @ owner)

    # factor once, solve once per electrode
    try:
        factor = splu(free_free, permc_spec="MMD_AT_PLUS_A",
                      options={"SymmetricMode": True}, diag_pivot_thresh=0.0)
    except RuntimeError as error:
        raise SolverError(f"the field matrix could not be factored: {error}") from None
    potentials = factor.solve(-free_fixed.toarray())
    charges = fixed_fixed.toarray() + free_fixed.T @ potentials
    if not np.all(np.isfinite(charges)):
        raise SolverError("the field solution has a value that is not finite")
    return _symmetrised(charges * EPS0 * AF_PER_UM)


def _symmetrised(matrix):
    """Average a matrix with its transpose, or fail if they differ beyond rounding."""
    scale = float(np.max(np.abs(matrix)))
    if not scale > 0.0:
        raise SolverError("the Maxwell matrix is zero")
    asymmetry = float(np.max(np.abs(matrix - matrix.T)))
    if asymmetry > SYMMETRY_TOLERANCE * scale:
        raise SolverError(f"the Maxwell matrix is not symmetric: largest difference {asymmetry:.3g} "
                          f"against largest term {scale:.3g} aF/um")
    return 0.5 * (matrix + matrix.T)
