"""Two-dimensional field solver."""

import math
import numbers
import warnings
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu
from sksparse.cholmod import CholmodError, cho_factor

from suvira.errors import SolverError
from suvira.values import WireCaps

EPS0 = 8.8541878128e-12         # F/m
AF_PER_UM = 1e12                # aF/um in one F/m
SNAP = 1e-6                     # um, lines closer than this are one line
CLEARANCE = 4 * SNAP            # um, conductors closer than this touch
SYMMETRY_TOLERANCE = 1e-9       # relative to the largest Maxwell term
SIGN_TOLERANCE = 1e-9           # relative to the largest Maxwell term
SIDEWALL_STEPS = 4              # finest steps from a conductor side to its sidewall line
GRADINGS = ("conductors", "interfaces")
FACTORS = ("cholmod", "superlu")
REFINES = (0, 1)

# Grading "conductors" starts at finest / EDGE_SPLIT on every conductor edge and grows by EDGE_GROWTH.
# Both were refined until every stack structure came within 0.1 % of the bisected grid (reports/grid.md).
EDGE_SPLIT = 8
EDGE_GROWTH = 1.12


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
class Liner:
    """A dielectric rectangle, um, whose permittivity replaces the slab's in the cells it holds."""

    left: float
    right: float
    bottom: float
    top: float
    eps_x: float        # relative, lateral
    eps_z: float        # relative, vertical


@dataclass(frozen=True, eq=False)
class Sensitivities:
    """A Maxwell matrix and its derivatives by each permittivity, aF/um.

    region_x and region_z hold one matrix per region in the order given,
    liner_x and liner_z one per liner. A region's derivative counts only
    the cells it sets, not those under a liner. Where liners overlap, the
    overlap cells count for the first liner that covers them.
    """

    matrix: np.ndarray
    region_x: tuple
    region_z: tuple
    liner_x: tuple
    liner_z: tuple


@dataclass(frozen=True)
class Domain:
    """The solved box and its grid steps, um."""

    half_width: float = 30.0    # Neumann sides at +-half_width
    height: float = 12.0        # Neumann top, substrate at z = 0 held at 0 V
    finest: float = 0.01        # sidewall step, and the first step at every line with grading "interfaces"
    coarsest: float = 0.5
    growth: float = 1.25        # ratio of neighbouring steps with grading "interfaces"
    grading: str = "conductors"     # or "interfaces", the old grid
    refine: int = 0                 # 1 bisects every cell of the graded grid
    factor: str = "cholmod"         # or "superlu"


def maxwell_matrix(conductors, regions, domain=Domain(), liners=()):
    """Return the Maxwell capacitance matrix of the conductors, aF/um.

    Each item of conductors is a Conductor or a tuple or list of
    Conductors that together form one electrode. Liners are Liner
    rectangles laid over the slabs.
    """
    model = _model(conductors, regions, domain, liners)
    operator = _operator(model.xs, model.zs, model.eps_x, model.eps_z)
    matrix, _ = _reduce(operator, model.labels, model.count, domain.factor)
    return matrix


def maxwell_sensitivities(conductors, regions, domain=Domain(), liners=()):
    """Return the Maxwell matrix and its derivatives by every permittivity as Sensitivities.

    The operator K is linear in the cell permittivities and the free-node
    rows of K Phi vanish, so each derivative is exactly Phi^T (dK/dp) Phi
    with the node potentials Phi of the one solve. dK/dp is the operator
    with the parameter's cells at 1 and every other cell at 0.
    """
    model = _model(conductors, regions, domain, liners)
    operator = _operator(model.xs, model.zs, model.eps_x, model.eps_z)
    matrix, potentials = _reduce(operator, model.labels, model.count, domain.factor)

    # take the potential drop over every link once
    nodes = potentials.reshape(len(model.zs), len(model.xs), model.count)
    drops = (nodes[:, 1:] - nodes[:, :-1], nodes[1:] - nodes[:-1])

    # sum each parameter's links
    blank = np.zeros_like(model.eps_x)
    lateral, vertical = [], []
    for parameter in range(model.parameters):
        cells = model.owners == parameter
        if not cells.any():
            lateral.append(np.zeros_like(matrix))
            vertical.append(np.zeros_like(matrix))
            continue
        mask = cells.astype(float)
        name = model.names[parameter]
        lateral.append(_derivative(model, drops, mask, blank, f"{name} eps_x"))
        vertical.append(_derivative(model, drops, blank, mask, f"{name} eps_z"))

    split = model.regions
    return Sensitivities(matrix, tuple(lateral[:split]), tuple(vertical[:split]),
                         tuple(lateral[split:]), tuple(vertical[split:]))


def grid_lines(conductors, regions, domain=Domain(), liners=()):
    """Return the x and z grid lines that maxwell_matrix would use, um."""
    electrodes, slabs, _, rectangles = _checked(conductors, regions, domain, liners)
    return _grid(electrodes, slabs, rectangles, domain)


def grid_size(conductors, regions, domain=Domain(), liners=()):
    """Return (nx, nz), the number of grid lines in x and z."""
    xs, zs = grid_lines(conductors, regions, domain, liners)
    return len(xs), len(zs)


def free_node_count(conductors, regions, domain=Domain(), liners=()):
    """Return the number of free nodes, the unknowns that maxwell_matrix would solve for."""
    electrodes, slabs, _, rectangles = _checked(conductors, regions, domain, liners)
    xs, zs = _grid(electrodes, slabs, rectangles, domain)
    return int(np.count_nonzero(_labels(xs, zs, electrodes) < 0))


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


@dataclass(frozen=True, eq=False)
class _Model:
    """A checked problem on its grid, with the parameter that sets each cell."""

    xs: np.ndarray
    zs: np.ndarray
    labels: np.ndarray      # per node, as _labels gives
    count: int              # electrodes
    owners: np.ndarray      # per cell, region index or regions + liner index
    eps_x: np.ndarray       # per cell
    eps_z: np.ndarray       # per cell
    regions: int
    parameters: int
    names: tuple            # per parameter, for messages


def _checked(conductors, regions, domain, liners):
    """Check every input and return the electrodes, slabs, slab sources and liners."""
    _check_domain(domain)
    electrodes = _electrodes(conductors, domain)
    slabs, sources = _slabs(regions, domain)
    return electrodes, slabs, sources, _liners(liners, domain)


def _model(conductors, regions, domain, liners):
    """Check the inputs, place the grid and give every cell its owner and permittivity."""
    regions = list(regions)
    electrodes, slabs, sources, rectangles = _checked(conductors, regions, domain, liners)
    xs, zs = _grid(electrodes, slabs, rectangles, domain)
    owners = _owners(xs, zs, slabs, sources, rectangles, len(regions))

    # look up each cell's permittivity through its owner
    layers = regions + rectangles
    eps_x = np.array([layer.eps_x for layer in layers])[owners]
    eps_z = np.array([layer.eps_z for layer in layers])[owners]
    names = tuple([f"region {index}" for index in range(len(regions))]
                  + [f"liner {index}" for index in range(len(rectangles))])
    return _Model(xs, zs, _labels(xs, zs, electrodes), len(electrodes), owners, eps_x, eps_z,
                  len(regions), len(layers), names)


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
    if not isinstance(domain.grading, str) or domain.grading not in GRADINGS:
        raise SolverError(f"domain grading must be one of {', '.join(GRADINGS)}, not {domain.grading!r}")
    if not isinstance(domain.factor, str) or domain.factor not in FACTORS:
        raise SolverError(f"domain factor must be one of {', '.join(FACTORS)}, not {domain.factor!r}")
    refine = domain.refine
    if isinstance(refine, bool) or not isinstance(refine, numbers.Integral) or refine not in REFINES:
        raise SolverError(f"domain refine must be 0 or 1, not {domain.refine!r}")


def _liners(liners, domain):
    """Check the liners and return them as a list."""
    try:
        items = list(liners)
    except TypeError:
        raise SolverError(f"liners must be a sequence of Liners, not {liners!r}") from None
    for index, liner in enumerate(items):
        if not isinstance(liner, Liner):
            raise SolverError(f"liner {index} is not a Liner: {liner!r}")
        values = (liner.left, liner.right, liner.bottom, liner.top, liner.eps_x, liner.eps_z)
        if not all(_is_number(value) for value in values):
            raise SolverError(f"liner {index} has a value that is not a finite number: {liner}")
        if liner.eps_x <= 0.0 or liner.eps_z <= 0.0:
            raise SolverError(f"liner {index} has a permittivity that is not positive: {liner}")
        if liner.right - liner.left < SNAP or liner.top - liner.bottom < SNAP:
            raise SolverError(f"liner {index} has no width or no height: {liner}")
        if (liner.left < -domain.half_width or liner.right > domain.half_width
                or liner.bottom < 0.0 or liner.top > domain.height):
            raise SolverError(f"liner {index} lies outside the domain "
                              f"(x within +-{domain.half_width}, z from 0 to {domain.height}): {liner}")

    # check that overlapping liners agree
    for first in range(len(items)):
        for second in range(first + 1, len(items)):
            one, other = items[first], items[second]
            if (one.left < other.right - SNAP and other.left < one.right - SNAP
                    and one.bottom < other.top - SNAP and other.bottom < one.top - SNAP
                    and (one.eps_x, one.eps_z) != (other.eps_x, other.eps_z)):
                raise SolverError(f"liners {first} and {second} overlap with different permittivities: "
                                  f"{one} and {other}")
    return items


def _slabs(regions, domain):
    """Check that the regions tile [0, height] and return them clipped, bottom first.

    Also return the index of each slab's region in the order given.
    """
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
    ordered = sorted(range(len(items)), key=lambda index: items[index].bottom)
    level = 0.0
    slabs = []
    sources = []
    for index in ordered:
        region = items[index]
        if abs(region.bottom - level) > SNAP:
            kind = "gap" if region.bottom > level else "overlap"
            raise SolverError(f"the dielectric regions leave a {kind} at z = {level} um "
                              f"(next region starts at {region.bottom} um)")
        if level < domain.height - SNAP:
            slabs.append(Region(level, min(region.top, domain.height), region.eps_x, region.eps_z))
            sources.append(index)
        level = region.top
    if level < domain.height - SNAP:
        raise SolverError(f"the dielectric regions end at z = {level} um, below the domain top "
                          f"at {domain.height} um")
    return slabs, sources


def _grid(electrodes, slabs, liners, domain):
    """Place grid lines on every edge and interface and grade them in between."""
    x_edges, z_edges = [], []
    for rectangles in electrodes:
        for part in rectangles:
            x_edges += [part.left, part.right]
            z_edges += [part.bottom, part.top]

    # Put a line SIDEWALL_STEPS finest steps off every conductor side, liners or not. A liner of that
    # thickness then adds no line, so one with its slab's permittivity leaves the matrix unchanged.
    sidewall = SIDEWALL_STEPS * domain.finest
    for rectangles in electrodes:
        for part in rectangles:
            x_edges += [max(part.left - sidewall, -domain.half_width),
                        min(part.right + sidewall, domain.half_width)]

    # add the liner edges, slab interfaces and the domain bounds
    x_others = [-domain.half_width, domain.half_width]
    x_others += [edge for liner in liners for edge in (liner.left, liner.right)]
    z_others = [0.0, domain.height] + [edge for liner in liners for edge in (liner.bottom, liner.top)]
    z_others += [slab.bottom for slab in slabs]

    xs = _graded(x_edges, x_others, domain)
    zs = _graded(z_edges, z_others, domain)
    for _ in range(domain.refine):
        xs, zs = _bisected(xs), _bisected(zs)
    return xs, zs


def _edge_grading(domain):
    """Return the first step off a conductor edge and its growth."""
    if domain.grading == "conductors":
        return domain.finest / EDGE_SPLIT, EDGE_GROWTH
    return domain.finest, domain.growth


def _graded(edges, others, domain):
    """Return the lines on every edge and other line, graded in between.

    With grading "interfaces" every line starts at the finest step. With
    "conductors" a conductor edge starts at the edge step and any other line
    at the step a grading from the nearest edge would have reached there.
    """
    edges = np.asarray(edges, dtype=float)
    lines = np.unique(np.concatenate([edges, np.asarray(others, dtype=float)]))
    kept = [lines[0]]
    for value in lines[1:]:
        if value - kept[-1] > SNAP:
            kept.append(value)
    kept = np.asarray(kept)

    # size the first step at every line and its growth
    starts = np.full(kept.size, domain.finest)
    growths = np.full(kept.size, domain.growth)
    if domain.grading == "conductors":
        distance = np.min(np.abs(kept[:, None] - edges[None, :]), axis=1)
        distance[distance <= SNAP] = 0.0
        step, growth = _edge_grading(domain)
        starts = np.minimum(step + (growth - 1.0) * distance, domain.coarsest)
        growths[:] = growth

    points = [kept[0]]
    for index in range(kept.size - 1):
        offsets = _steps(kept[index + 1] - kept[index], domain, (starts[index], growths[index]),
                         (starts[index + 1], growths[index + 1]))
        points.extend(kept[index] + offsets)
    return np.asarray(points)


def _steps(length, domain, left=None, right=None):
    """Return the offsets of the points after 0 in [0, length], graded from both ends.

    LEFT and RIGHT are each end's first step and growth, a conductor edge's
    unless given.
    """
    left = _edge_grading(domain) if left is None else left
    right = _edge_grading(domain) if right is None else right
    if left == right:
        return _even_steps(length, domain, *left)

    # Grow each end in turn, always the one whose next step is smaller
    (low_step, low_growth), (high_step, high_growth) = left, right
    lower, upper = [], []
    total = 0.0
    while total < length * (1.0 - 1e-12):
        if low_step <= high_step:
            lower.append(low_step)
            total += low_step
            low_step = min(low_step * low_growth, domain.coarsest)
        else:
            upper.append(high_step)
            total += high_step
            high_step = min(high_step * high_growth, domain.coarsest)

    # shrink the steps to end exactly at length
    sizes = np.asarray(lower + upper[::-1]) * (length / total)
    offsets = np.cumsum(sizes)
    offsets[-1] = length
    return offsets


def _even_steps(length, domain, first, growth):
    half = 0.5 * length
    steps = []
    total = 0.0
    step = first
    while total < half * (1.0 - 1e-12):
        steps.append(step)
        total += step
        step = min(step * growth, domain.coarsest)

    # Shrink the half sequence to end exactly at the middle, so no step exceeds its nominal size.
    scaled = np.asarray(steps) * (half / total)
    sizes = np.concatenate([scaled, scaled[::-1]])
    offsets = np.cumsum(sizes)
    offsets[-1] = length
    return offsets


def _bisected(lines):
    middles = 0.5 * (lines[:-1] + lines[1:])
    return np.insert(lines, np.arange(1, lines.size), middles)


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


def _owners(xs, zs, slabs, sources, liners, first_liner):
    """Return the parameter that sets each cell, by the cell centre.

    A cell in a slab takes its region's index, a cell in liner k takes
    first_liner + k, and an overlap cell goes to the first liner over it.
    """
    centres_x = 0.5 * (xs[:-1] + xs[1:])
    centres_z = 0.5 * (zs[:-1] + zs[1:])

    # look up the slab of each cell row
    bottoms = np.array([slab.bottom for slab in slabs])
    rows = np.searchsorted(bottoms, centres_z, side="right") - 1
    owners = np.repeat(np.asarray(sources)[rows][:, None], len(centres_x), axis=1)

    # paint the liners, last one first
    for index in reversed(range(len(liners))):
        liner = liners[index]
        columns = (centres_x > liner.left) & (centres_x < liner.right)
        inside = (centres_z > liner.bottom) & (centres_z < liner.top)
        owners[np.ix_(inside, columns)] = first_liner + index
    return owners


def _conductances(xs, zs, eps_x, eps_z):
    """Return the horizontal and vertical link conductances from cell permittivities, in units of eps0."""
    nx, nz = len(xs), len(zs)
    hx = np.diff(xs)
    hz = np.diff(zs)

    # sum horizontal link conductances over the half cells above and below
    face = np.zeros((nz, nx - 1))
    face[:-1] += 0.5 * eps_x * hz[:, None]
    face[1:] += 0.5 * eps_x * hz[:, None]
    horizontal = face / hx[None, :]

    # sum vertical link conductances over the half cells either side
    width = np.zeros((nz - 1, nx))
    width[:, :-1] += 0.5 * eps_z * hx[None, :]
    width[:, 1:] += 0.5 * eps_z * hx[None, :]
    vertical = width / hz[:, None]
    return horizontal, vertical


def _operator(xs, zs, eps_x, eps_z):
    """Assemble the finite-volume operator over every node from cell permittivities, in units of eps0."""
    nx, nz = len(xs), len(zs)
    horizontal, vertical = _conductances(xs, zs, eps_x, eps_z)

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


def _reduce(operator, labels, count, factor="cholmod"):
    """Eliminate the free nodes and return the Maxwell matrix, aF/um, and the node potentials.

    Column k of the potentials holds every node's potential with electrode
    k at 1 V and the others and the substrate at 0 V.
    """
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
    factored = _factored(free_free, factor)
    try:
        potentials = factored.solve(-free_fixed.toarray())
    except CholmodError as error:
        raise SolverError(f"the field matrix could not be solved: {error}") from None
    charges = fixed_fixed.toarray() + free_fixed.T @ potentials
    if not np.all(np.isfinite(charges)):
        raise SolverError("the field solution has a value that is not finite")

    # gather the potentials of every node
    nodes = np.zeros((flat.size, count))
    nodes[fixed] = owner.toarray()
    nodes[free] = potentials
    return _symmetrised(charges * EPS0 * AF_PER_UM), nodes


def _factored(matrix, factor):
    """Factor the free-node matrix with CHOLMOD (Cholesky) or SuperLU (LU)."""
    if factor == "superlu":
        try:
            return splu(matrix, permc_spec="MMD_AT_PLUS_A", options={"SymmetricMode": True},
                        diag_pivot_thresh=0.0)
        except RuntimeError as error:
            raise SolverError(f"the field matrix could not be factored: {error}") from None
    if factor != "cholmod":
        raise SolverError(f"factor must be one of {', '.join(FACTORS)}, not {factor!r}")

    # Turn CHOLMOD's warnings into failures, because a tiny pivot means the matrix is not positive definite.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            return cho_factor(matrix, order="amd", supernodal_mode="simplicial")
    except (CholmodError, Warning) as error:
        raise SolverError(f"the field matrix could not be factored: {error}") from None


def _derivative(model, drops, eps_x, eps_z, name):
    """Return Phi^T K Phi, aF/um, for the operator K of the given cell permittivities.

    Sum g d d^T over the links (conductance g, potential drop d) rather than
    assembling K, because that is the same sum with no sparse matrix to build.
    """
    result = np.zeros((model.count, model.count))
    for conductance, drop in zip(_conductances(model.xs, model.zs, eps_x, eps_z), drops):
        rows = drop.reshape(-1, model.count)
        result += rows.T @ (conductance.reshape(-1, 1) * rows)
    return _symmetrised(result * EPS0 * AF_PER_UM, f"the derivative by {name}", zero_allowed=True)


def _symmetrised(matrix, name="the Maxwell matrix", zero_allowed=False):
    """Average a matrix with its transpose, or fail if they differ beyond rounding."""
    scale = float(np.max(np.abs(matrix)))
    if not scale > 0.0 and not zero_allowed:
        raise SolverError(f"{name} is zero")
    asymmetry = float(np.max(np.abs(matrix - matrix.T)))
    if asymmetry > SYMMETRY_TOLERANCE * scale:
        raise SolverError(f"{name} is not symmetric: largest difference {asymmetry:.3g} "
                          f"against largest term {scale:.3g} aF/um")
    return 0.5 * (matrix + matrix.T)
