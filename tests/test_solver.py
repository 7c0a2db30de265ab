"""Field solver tests."""

import math
from dataclasses import replace

import numpy as np
import pytest

from suvira.errors import SolverError
from suvira.stack.solver import (
    SIDEWALL_STEPS,
    Conductor,
    Domain,
    Liner,
    Region,
    _conductances,
    _model,
    _slabs,
    _steps,
    _symmetrised,
    grid_lines,
    grid_size,
    ground_and_coupling,
    maxwell_matrix,
    maxwell_sensitivities,
)

EPS0 = 8.8541878128      # aF/um
OXIDE = 3.9

# A metal2 stack in the shape of the sky130A one, with made-up permittivities
METAL2_BOTTOM = 2.0061
METAL2_THICKNESS = 0.36
METAL2_STACK = [
    Region(0.0, 0.9361, 3.91, 3.91),
    Region(0.9361, 1.0361, 8.5, 3.77),
    Region(1.0361, 1.3761, 4.0, 4.0),
    Region(1.3761, 1.7361, 8.0, 3.9),
    Region(1.7361, 2.0061, 4.08, 4.08),
    Region(2.0061, 2.3661, 8.0, 3.9),
    Region(2.3661, 2.7861, 4.1, 4.1),
    Region(2.7861, 3.6311, 7.0, 4.0),
    Region(3.6311, 30.0, 4.0, 4.0),
]


def uniform(eps_x, eps_z=None, top=60.0):
    return [Region(0.0, top, eps_x, eps_x if eps_z is None else eps_z)]


def self_cap(conductor, regions, domain=Domain()):
    return maxwell_matrix([conductor], regions, domain)[0, 0]


def plate_slope(regions, height, domain, thickness=0.01):
    """Return (C(20 um) - C(10 um)) / 10 um of a thin plate, aF/um per um."""
    narrow = self_cap(Conductor(-5.0, 5.0, height, height + thickness), regions, domain)
    wide = self_cap(Conductor(-10.0, 10.0, height, height + thickness), regions, domain)
    return (wide - narrow) / 10.0


def metal2_wire(centre=0.0, width=0.14):
    return Conductor(centre - width / 2, centre + width / 2, METAL2_BOTTOM, METAL2_BOTTOM + METAL2_THICKNESS)


def sidewall_liners(wires, eps_x, eps_z=None, thickness=SIDEWALL_STEPS * Domain().finest):
    """Return a liner against each side of every wire, left side first."""
    eps_z = eps_x if eps_z is None else eps_z
    liners = []
    for wire in wires:
        liners += [Liner(wire.left - thickness, wire.left, wire.bottom, wire.top, eps_x, eps_z),
                   Liner(wire.right, wire.right + thickness, wire.bottom, wire.top, eps_x, eps_z)]
    return liners


def round_wire(radius, centre, slices):
    """Stack rectangles into a circle, each as wide as the chord at its mid-height."""
    parts = []
    for index in range(slices):
        bottom = centre - radius + 2 * radius * index / slices
        top = centre - radius + 2 * radius * (index + 1) / slices
        middle = 0.5 * (bottom + top) - centre
        half = math.sqrt(radius * radius - middle * middle)
        parts.append(Conductor(-half, half, bottom, top))
    return tuple(parts)


# Hand calculations


def test_thin_plate_matches_palmer_fringe():
    # Palmer's strip over a plane: C = eps (w/h + (2/pi)(1 + ln(pi w/h))).
    # The walls are moved to 60 um, because at 30 um they take about 1 % off C.
    width, height = 20.0, 1.0
    domain = Domain(half_width=60.0, height=24.0)
    solved = self_cap(Conductor(-width / 2, width / 2, height, height + 0.01), uniform(OXIDE), domain)
    closed = EPS0 * OXIDE * (width / height + 2 / math.pi * (1 + math.log(math.pi * width / height)))
    area = EPS0 * OXIDE * width / height
    print(f"plate {solved:.2f} aF/um, Palmer {closed:.2f}, area term alone {area:.2f}")
    assert solved == pytest.approx(closed, rel=0.02)
    assert solved > 1.1 * area


def test_plate_slope_is_the_area_term():
    # Put the top wall 2 um over the plate so its top-side charge stays at the edges and
    # the fringe does not grow with width as ln(w) would in open space.
    height = 1.0
    slope = plate_slope(uniform(OXIDE), height, Domain(height=3.0))
    print(f"slope {slope:.4f}, eps/h {EPS0 * OXIDE / height:.4f} aF/um2")
    assert slope == pytest.approx(EPS0 * OXIDE / height, rel=0.01)


def test_round_wire_over_plane():
    # A staircase of 40 slices in a 60 um domain came out 0.3 % high and the
    # default domain 0.5 % low, so 1.5 % is allowed.
    radius, centre = 0.5, 2.0
    domain = Domain(half_width=60.0, height=24.0)
    solved = self_cap(round_wire(radius, centre, 40), uniform(OXIDE), domain)
    closed = 2 * math.pi * EPS0 * OXIDE / math.acosh(centre / radius)
    print(f"round wire {solved:.3f} aF/um, closed form {closed:.3f}")
    assert solved == pytest.approx(closed, rel=0.015)


def test_two_layer_series_plate():
    lower, lower_eps = 0.5, 3.9
    upper, upper_eps = 0.7, 7.0
    regions = [Region(0.0, lower, lower_eps, lower_eps), Region(lower, 3.0, upper_eps, upper_eps)]
    slope = plate_slope(regions, lower + upper, Domain(height=3.0))
    series = EPS0 / (lower / lower_eps + upper / upper_eps)
    print(f"series slope {slope:.4f}, closed form {series:.4f} aF/um2")
    assert slope == pytest.approx(series, rel=0.01)


def test_plate_slope_follows_vertical_permittivity():
    height, domain = 1.0, Domain(height=3.0)
    base = plate_slope(uniform(4.0, 4.0), height, domain)
    vertical = plate_slope(uniform(4.0, 8.0), height, domain)
    lateral = plate_slope(uniform(8.0, 4.0), height, domain)
    print(f"slopes {base:.4f}, eps_z doubled {vertical:.4f}, eps_x doubled {lateral:.4f}")
    assert vertical == pytest.approx(2 * base, rel=0.01)
    assert lateral == pytest.approx(base, rel=0.01)


def test_facing_plates_couple_through_lateral_permittivity():
    plates = [Conductor(-0.4, -0.2, 2.0, 6.0), Conductor(0.2, 0.4, 2.0, 6.0)]

    def coupling(eps_x, eps_z):
        return ground_and_coupling(maxwell_matrix(plates, uniform(eps_x, eps_z))).coupling[0][1]

    base = coupling(4.0, 4.0)
    lateral = coupling(8.0, 4.0) / base
    vertical = coupling(4.0, 8.0) / base
    print(f"coupling ratio with eps_x doubled {lateral:.3f}, with eps_z doubled {vertical:.3f}")
    assert 1.9 < lateral < 2.0
    assert 1.0 < vertical < 1.05


def test_anisotropy_equals_stretched_isotropic_problem():
    # eps (8, 2) is eps 4 with z stretched by sqrt(8 / 2) = 2, substrate and walls included.
    short = [Conductor(-0.4, -0.2, 1.0, 3.0), Conductor(0.2, 0.4, 1.0, 3.0)]
    tall = [Conductor(-0.4, -0.2, 2.0, 6.0), Conductor(0.2, 0.4, 2.0, 6.0)]
    anisotropic = maxwell_matrix(short, uniform(8.0, 2.0), Domain(height=12.0))
    stretched = maxwell_matrix(tall, uniform(4.0), Domain(height=24.0))
    print(f"anisotropic {anisotropic.round(2).tolist()}, stretched {stretched.round(2).tolist()}")
    np.testing.assert_allclose(anisotropic, stretched, rtol=0.005)


# Second solves


def test_metal2_wire_under_finer_grid_and_larger_domain():
    # Found: the finer grid moved C by -0.1 % and the larger domain by +0.7 %.
    wire = [metal2_wire()]
    base = maxwell_matrix(wire, METAL2_STACK)[0, 0]
    finer = maxwell_matrix(wire, METAL2_STACK, Domain(finest=0.005, coarsest=0.25))[0, 0]
    larger = maxwell_matrix(wire, METAL2_STACK, Domain(half_width=60.0, height=24.0))[0, 0]
    print(f"metal2 C {base:.3f}, finer grid {finer / base - 1:+.2%}, larger domain {larger / base - 1:+.2%}")
    assert finer == pytest.approx(base, rel=0.01)
    assert larger == pytest.approx(base, rel=0.01)


def test_wire_order_permutes_the_matrix():
    narrow = metal2_wire(-0.2, 0.14)
    wide = metal2_wire(0.34, 0.4)
    forward = maxwell_matrix([narrow, wide], METAL2_STACK)
    backward = maxwell_matrix([wide, narrow], METAL2_STACK)
    np.testing.assert_allclose(backward, forward[::-1, ::-1], rtol=1e-9)

    caps = ground_and_coupling(forward)
    print(f"narrow Cg {caps.ground[0]:.2f}, wide Cg {caps.ground[1]:.2f}, Cp {caps.coupling[0][1]:.2f}")
    assert caps.ground[1] > caps.ground[0] > 0.0
    assert caps.coupling[0][1] == caps.coupling[1][0] > 0.0


def test_metal2_bus_matrix_is_symmetric_with_negative_couplings():
    bus = [metal2_wire(-0.46), metal2_wire(0.0), metal2_wire(0.46)]
    matrix = maxwell_matrix(bus, METAL2_STACK)
    assert np.array_equal(matrix, matrix.T)
    assert np.all(np.diag(matrix) > 0.0)
    assert np.all(matrix[~np.eye(3, dtype=bool)] < 0.0)
    caps = ground_and_coupling(matrix)
    assert caps.ground[1] < caps.ground[0]
    assert caps.coupling[0][1] > caps.coupling[0][2] > 0.0


def test_grid_lines_hold_every_edge_and_interface():
    domain = Domain()
    wires = [metal2_wire(-0.14), metal2_wire(0.14)]
    xs, zs = grid_lines(wires, METAL2_STACK, domain)
    assert grid_size(wires, METAL2_STACK, domain) == (len(xs), len(zs))
    for edge in (-30.0, -0.21, -0.07, 0.07, 0.21, 30.0):
        assert np.min(np.abs(xs - edge)) < 1e-9
    sidewalls = (-0.23, -0.05, 0.05, 0.23)
    misses = [float(np.min(np.abs(xs - edge))) for edge in sidewalls]
    print(f"sidewall lines {sidewalls} um, largest miss {max(misses):.1e} um")
    assert max(misses) < 1e-9
    for edge in [0.0, 12.0, METAL2_BOTTOM + METAL2_THICKNESS] + [region.bottom for region in METAL2_STACK]:
        assert np.min(np.abs(zs - edge)) < 1e-9
    for lines in (xs, zs):
        steps = np.diff(lines)
        assert np.all(steps > 0.0)
        assert steps.max() <= domain.coarsest + 1e-12

    # Start at the conductor edges below the finest step, and at the side walls from the grading alone
    assert np.diff(xs).min() <= domain.finest / 8 + 1e-12
    assert np.diff(xs)[0] > domain.finest


def test_sidewall_interval_is_graded_from_the_finest_step():
    sidewall = SIDEWALL_STEPS * 0.01
    offsets = _steps(sidewall, Domain(finest=0.01))
    steps = np.diff(np.concatenate([[0.0], offsets]))
    print(f"offsets in a {sidewall:g} um interval {offsets.round(5).tolist()}")
    assert offsets[-1] == pytest.approx(sidewall, abs=1e-15)
    assert steps[0] <= 0.01 + 1e-12 and np.all(steps <= 0.01 * Domain().growth + 1e-12)

    # check the lines from a wire's sidewall line to its left side
    wire = metal2_wire()
    xs, _ = grid_lines([wire], METAL2_STACK)
    inside = xs[(xs > wire.left - sidewall - 1e-9) & (xs < wire.left + 1e-9)]
    np.testing.assert_allclose(inside[[0, -1]], [wire.left - sidewall, wire.left], atol=1e-12)
    np.testing.assert_allclose(inside[1:-1] - inside[0], offsets[:-1], atol=1e-12)


def test_sidewall_lines_stay_inside_the_domain():
    domain = Domain(half_width=2.0, height=3.0)
    wires = [Conductor(-2.0, -1.9, 1.0, 1.2), Conductor(1.99, 2.0, 1.0, 1.2)]
    xs, _ = grid_lines(wires, uniform(OXIDE), domain)
    print(f"x lines from {xs[0]} to {xs[-1]} um, near the right wall {xs[-4:].round(4).tolist()}")
    assert xs[0] == -2.0 and xs[-1] == 2.0
    assert np.min(np.abs(xs - (-1.9 + SIDEWALL_STEPS * 0.01))) < 1e-9
    assert np.min(np.abs(xs - 1.97)) < 1e-9


# Maxwell matrix to ground and coupling


def test_two_wire_split_in_both_orders():
    caps = ground_and_coupling([[5.0, -2.0], [-2.0, 7.0]])
    assert caps.ground == pytest.approx((3.0, 5.0))
    assert caps.coupling == ((0.0, 2.0), (2.0, 0.0))

    caps = ground_and_coupling([[7.0, -2.0], [-2.0, 5.0]])
    assert caps.ground == pytest.approx((5.0, 3.0))


def test_three_wire_split_in_both_orders():
    matrix = np.array([[10.0, -3.0, -1.0], [-3.0, 12.0, -4.0], [-1.0, -4.0, 8.0]])
    caps = ground_and_coupling(matrix)
    assert caps.ground == pytest.approx((6.0, 5.0, 3.0))
    assert caps.coupling == ((0.0, 3.0, 1.0), (3.0, 0.0, 4.0), (1.0, 4.0, 0.0))

    caps = ground_and_coupling(matrix[::-1, ::-1])
    assert caps.ground == pytest.approx((3.0, 5.0, 6.0))
    assert caps.coupling == ((0.0, 4.0, 1.0), (4.0, 0.0, 3.0), (1.0, 3.0, 0.0))


@pytest.mark.parametrize("matrix", [
    [[5.0, 2.0], [2.0, 7.0]],
    [[5.0, 2e-8], [2e-8, 7.0]],
    [[5.0, -2.0, 0.0], [-2.0, 7.0, 0.0]],
    [[5.0, -2.0], [-2.5, 7.0]],
    [[5.0, -6.0], [-6.0, 7.0]],
    [[0.0]],
    [[5.0, float("nan")], [-2.0, 7.0]],
    [],
], ids=["positive", "just-positive", "not-square", "asymmetric", "negative-ground", "zero-diagonal",
        "nan", "empty"])
def test_bad_maxwell_matrix_fails(matrix):
    with pytest.raises(SolverError):
        ground_and_coupling(matrix)


def test_rounding_level_positive_coupling_reads_as_zero():
    caps = ground_and_coupling([[5.0, 2e-9], [2e-9, 7.0]])
    assert caps.coupling == ((0.0, 0.0), (0.0, 0.0))
    assert caps.ground == pytest.approx((5.0, 7.0))


def test_symmetry_limit():
    inside = np.array([[5.0, -2.0], [-2.0 + 4e-9, 7.0]])
    assert _symmetrised(inside)[0, 1] == pytest.approx(-2.0 + 2e-9, abs=1e-15)
    outside = np.array([[5.0, -2.0], [-2.0 + 1e-7, 7.0]])
    with pytest.raises(SolverError, match="not symmetric"):
        _symmetrised(outside)


# Bad input


WIRE = Conductor(-0.1, 0.1, 1.0, 1.2)


@pytest.mark.parametrize("regions, reason", [
    ([], "no dielectric regions"),
    ([Region(0.0, 1.0, 4.0, 4.0), Region(1.001, 20.0, 4.0, 4.0)], "gap at z = 1.0"),
    ([Region(0.0, 1.0, 4.0, 4.0), Region(0.999, 20.0, 4.0, 4.0)], "overlap at z = 1.0"),
    ([Region(0.001, 20.0, 4.0, 4.0)], "gap at z = 0.0"),
    ([Region(0.0, 11.99, 4.0, 4.0)], "below the domain top"),
    ([Region(0.0, 20.0, 0.0, 4.0)], "permittivity"),
    ([Region(0.0, 20.0, 4.0, -1.0)], "permittivity"),
    ([Region(0.0, 20.0, float("nan"), 4.0)], "finite"),
    ([Region(0.0, 1.0, 4.0, 4.0), Region(1.0, 1.0, 4.0, 4.0), Region(1.0, 20.0, 4.0, 4.0)], "no thickness"),
    (["oxide"], "not a Region"),
], ids=["none", "gap", "overlap", "raised", "short", "zero-eps-x", "negative-eps-z", "nan-eps",
        "zero-thickness", "garbled"])
def test_bad_regions_fail(regions, reason):
    with pytest.raises(SolverError, match=reason):
        maxwell_matrix([WIRE], regions)


def test_regions_in_any_order_past_the_top_are_accepted():
    # The shuffled stack snaps its 5e-7 um step and clips above the 12 um top, so it solves as the plain one
    shuffled = [Region(1.0, 50.0, 4.0, 4.0), Region(50.0, 80.0, 2.0, 2.0), Region(0.0, 1.0 + 5e-7, 3.0, 3.0)]
    plain = [Region(0.0, 1.0, 3.0, 3.0), Region(1.0, 12.0, 4.0, 4.0)]
    solved = maxwell_matrix([WIRE], shuffled)[0, 0]
    expected = maxwell_matrix([WIRE], plain)[0, 0]
    print(f"shuffled stack {solved:.6f} aF/um, plain stack {expected:.6f}")
    assert solved == pytest.approx(expected, rel=1e-6)
    assert solved != pytest.approx(maxwell_matrix([WIRE], uniform(3.0))[0, 0], rel=0.01)


@pytest.mark.parametrize("conductors, reason", [
    ([], "no conductors"),
    ([Conductor(0.1, 0.1, 1.0, 1.2)], "no width"),
    ([Conductor(0.1, -0.1, 1.0, 1.2)], "no width"),
    ([Conductor(-0.1, 0.1, 1.2, 1.2)], "no thickness"),
    ([Conductor(-30.01, -29.0, 1.0, 1.2)], "outside the domain"),
    ([Conductor(29.0, 30.01, 1.0, 1.2)], "outside the domain"),
    ([Conductor(-0.1, 0.1, 11.0, 12.01)], "outside the domain"),
    ([Conductor(-0.1, 0.1, 0.0, 0.2)], "substrate"),
    ([Conductor(-0.1, 0.1, -0.1, 0.2)], "substrate"),
    ([WIRE, Conductor(0.05, 0.3, 1.1, 1.3)], "overlap or touch"),
    ([WIRE, Conductor(0.1, 0.3, 1.0, 1.2)], "overlap or touch"),
    ([WIRE, (Conductor(0.3, 0.5, 1.0, 1.2), Conductor(-0.05, 0.05, 1.1, 1.4))], "overlap or touch"),
    ([WIRE, ()], "not a Conductor"),
    ([WIRE, "metal2"], "not a Conductor"),
    ([Conductor(-0.1, 0.1, float("inf"), 1.2)], "finite"),
], ids=["none", "zero-width", "negative-width", "zero-thickness", "past-left", "past-right",
        "past-top", "on-substrate", "below-substrate", "overlap", "touching", "group-overlap",
        "empty-group", "garbled", "infinite"])
def test_bad_conductors_fail(conductors, reason):
    with pytest.raises(SolverError, match=reason):
        maxwell_matrix(conductors, uniform(OXIDE))


def test_conductors_just_inside_the_limits_are_accepted():
    domain = Domain(half_width=2.0, height=3.0)
    conductors = [
        Conductor(-2.0, -1.9, 0.002, 0.2),
        Conductor(-1.89, -1.7, 0.5, 0.7),
        Conductor(1.9, 2.0, 2.8, 3.0),
    ]
    matrix = maxwell_matrix(conductors, uniform(OXIDE), domain)
    assert np.all(np.diag(matrix) > 0.0)


@pytest.mark.parametrize("domain", [
    Domain(finest=0.0),
    Domain(coarsest=0.005),
    Domain(growth=1.0),
    Domain(half_width=-1.0),
    Domain(height=float("nan")),
], ids=["zero-finest", "coarsest-below-finest", "no-growth", "negative-width", "nan-height"])
def test_bad_domain_fails(domain):
    with pytest.raises(SolverError, match="domain"):
        maxwell_matrix([WIRE], uniform(OXIDE), domain)


# Liners and sensitivities


BUS_WIRES = [metal2_wire(-0.42), metal2_wire(0.0), metal2_wire(0.42)]
BUS_LINERS = sidewall_liners(BUS_WIRES, 5.0, 4.5)

# Split the liners of a wire that crosses a slab interface at 1.2 um, one part in each slab
SPLIT_STACK = [Region(0.0, 1.2, 3.9, 3.9), Region(1.2, 12.0, 7.0, 4.2)]
SPLIT_WIRES = [Conductor(centre - 0.1, centre + 0.1, 1.0, 1.4) for centre in (-0.5, 0.0, 0.5)]
SPLIT_LINERS = [replace(liner, top=1.2, eps_x=3.9, eps_z=3.9) for liner in sidewall_liners(SPLIT_WIRES, 1.0)] + \
               [replace(liner, bottom=1.2, eps_x=7.0, eps_z=4.2) for liner in sidewall_liners(SPLIT_WIRES, 1.0)]


def row_conductances(xs, zs, slabs):
    """The link conductances from one permittivity per cell row, as before cell permittivities."""
    nx, nz = len(xs), len(zs)
    hx = np.diff(xs)
    hz = np.diff(zs)
    centres = 0.5 * (zs[:-1] + zs[1:])
    bottoms = np.array([slab.bottom for slab in slabs])
    rows = np.searchsorted(bottoms, centres, side="right") - 1
    eps_x = np.array([slab.eps_x for slab in slabs])[rows]
    eps_z = np.array([slab.eps_z for slab in slabs])[rows]
    face = np.zeros(nz)
    face[:-1] += 0.5 * eps_x * hz
    face[1:] += 0.5 * eps_x * hz
    horizontal = face[:, None] / hx[None, :]
    width = np.zeros(nx)
    width[:-1] += 0.5 * hx
    width[1:] += 0.5 * hx
    vertical = (eps_z / hz)[:, None] * width[None, :]
    return horizontal, vertical


def relative_difference(one, other):
    one, other = np.asarray(one), np.asarray(other)
    return float(np.max(np.abs(one - other)) / np.max(np.abs(other)))


def test_cell_conductances_match_row_conductances_without_liners():
    domain = Domain()
    model = _model(BUS_WIRES, METAL2_STACK, domain, ())
    slabs, _ = _slabs(METAL2_STACK, domain)
    cells = _conductances(model.xs, model.zs, model.eps_x, model.eps_z)
    rows = row_conductances(model.xs, model.zs, slabs)
    for name, cell, row in zip(("horizontal", "vertical"), cells, rows):
        difference = relative_difference(cell, row)
        print(f"{name} links, cell against row permittivities on a {len(model.xs)}x{len(model.zs)} grid: "
              f"{difference:.2e} relative")
        assert cell.shape == row.shape
        assert difference <= 1e-12


@pytest.mark.parametrize("wires, regions, liners", [
    (BUS_WIRES, METAL2_STACK, sidewall_liners(BUS_WIRES, 8.0, 3.9)),
    (SPLIT_WIRES, SPLIT_STACK, SPLIT_LINERS),
], ids=["metal2-band", "split-at-interface"])
def test_liner_with_slab_permittivity_changes_nothing(wires, regions, liners):
    bare = maxwell_matrix(wires, regions)
    lined = maxwell_matrix(wires, regions, liners=liners)
    difference = relative_difference(lined, bare)
    print(f"C11 bare {bare[1, 1]:.6f}, lined {lined[1, 1]:.6f} aF/um, largest difference {difference:.2e}")
    assert grid_size(wires, regions, liners=liners) == grid_size(wires, regions)
    assert difference <= 1e-9


def test_liner_changes_the_matrix():
    bare = maxwell_matrix(BUS_WIRES, METAL2_STACK)
    lined = maxwell_matrix(BUS_WIRES, METAL2_STACK, liners=BUS_LINERS)
    print(f"C12 bare {bare[0, 1]:.4f}, with eps 5.0/4.5 liners {lined[0, 1]:.4f} aF/um")
    assert relative_difference(lined, bare) > 1e-3


def test_low_permittivity_liner_cuts_close_coupling_most():
    regions = uniform(4.0)

    def coupling_drop(spacing):
        wires = [Conductor(-spacing / 2 - 0.14, -spacing / 2, 1.0, 1.36),
                 Conductor(spacing / 2, spacing / 2 + 0.14, 1.0, 1.36)]
        bare = -maxwell_matrix(wires, regions)[0, 1]
        lined = -maxwell_matrix(wires, regions, liners=sidewall_liners(wires, 1.0))[0, 1]
        return 1.0 - lined / bare

    close, far = coupling_drop(0.14), coupling_drop(0.56)
    print(f"eps 1.0 liners cut Cp by {close:.2%} at 0.14 um and {far:.2%} at 0.56 um")
    assert close > far > 0.0


def test_sensitivities_carry_the_same_matrix():
    result = maxwell_sensitivities(BUS_WIRES, METAL2_STACK, liners=BUS_LINERS)
    matrix = maxwell_matrix(BUS_WIRES, METAL2_STACK, liners=BUS_LINERS)
    print(f"C22 {result.matrix[1, 1]:.6f} and {matrix[1, 1]:.6f} aF/um, "
          f"{len(result.region_x)} regions, {len(result.liner_x)} liners")
    assert np.array_equal(result.matrix, matrix)
    assert len(result.region_x) == len(result.region_z) == len(METAL2_STACK)
    assert len(result.liner_x) == len(result.liner_z) == len(BUS_LINERS)


def changed(regions, liners, kind, index, factor):
    """Scale one permittivity: kind is region_x, region_z, liner_x or liner_z."""
    owner, axis = kind.split("_")
    items = list(regions if owner == "region" else liners)
    name = f"eps_{axis}"
    items[index] = replace(items[index], **{name: getattr(items[index], name) * factor})
    return (items, liners) if owner == "region" else (regions, items)


@pytest.mark.parametrize("kind, index", [
    ("region_x", 5), ("region_z", 4), ("region_z", 6), ("region_x", 8), ("liner_x", 2), ("liner_z", 3),
], ids=["band-eps-x", "below-eps-z", "above-eps-z", "top-eps-x", "liner-eps-x", "liner-eps-z"])
def test_derivative_matches_central_difference(kind, index):
    step = 1e-4
    result = maxwell_sensitivities(BUS_WIRES, METAL2_STACK, liners=BUS_LINERS)
    derivative = getattr(result, kind)[index]
    regions, liners = changed(METAL2_STACK, BUS_LINERS, kind, index, 1.0 + step)
    upper = maxwell_matrix(BUS_WIRES, regions, liners=liners)
    regions, liners = changed(METAL2_STACK, BUS_LINERS, kind, index, 1.0 - step)
    lower = maxwell_matrix(BUS_WIRES, regions, liners=liners)
    eps = getattr(METAL2_STACK[index] if kind.startswith("region") else BUS_LINERS[index], f"eps_{kind[-1]}")
    difference = (upper - lower) / (2.0 * step * eps)

    # compare the terms above 1e-3 of the largest
    # A liner's eps_z derivative is only 1e-6 to 1e-5 of the diagonal terms, so rounding in the matrix
    # reaches a few 1e-6 of it in the difference at this step (3.5e-6 for liner 3, 1.2e-5 for liner 0).
    kept = np.abs(difference) > 1e-3 * np.max(np.abs(difference))
    error = np.abs(derivative - difference)[kept] / np.abs(difference)[kept]
    print(f"{kind} {index}: dC22 {derivative[1, 1]:.6g}, difference {difference[1, 1]:.6g} aF/um, "
          f"worst of {kept.sum()} terms {error.max():.2e}")
    assert error.max() <= 1e-5


def test_permittivities_times_derivatives_sum_to_the_matrix():
    # The matrix is homogeneous of degree 1 in all permittivities together (Euler's relation).
    result = maxwell_sensitivities(BUS_WIRES, METAL2_STACK, liners=BUS_LINERS)
    total = np.zeros_like(result.matrix)
    for region, lateral, vertical in zip(METAL2_STACK, result.region_x, result.region_z):
        total += region.eps_x * lateral + region.eps_z * vertical
    for liner, lateral, vertical in zip(BUS_LINERS, result.liner_x, result.liner_z):
        total += liner.eps_x * lateral + liner.eps_z * vertical
    difference = relative_difference(total, result.matrix)
    print(f"sum of eps dC/deps C22 {total[1, 1]:.6f}, matrix {result.matrix[1, 1]:.6f} aF/um, "
          f"largest difference {difference:.2e}")
    assert difference <= 1e-9


def test_region_derivatives_follow_the_given_order():
    # The last region lies above the 12 um top, so it sets no cell.
    regions = [Region(1.0, 12.0, 4.0, 4.0), Region(12.0, 20.0, 2.0, 2.0), Region(0.0, 1.0, 3.0, 3.0)]
    wires = [Conductor(-0.3, -0.1, 1.2, 1.5), Conductor(0.1, 0.3, 1.2, 1.5)]
    result = maxwell_sensitivities(wires, regions)
    ordered = maxwell_sensitivities(wires, [regions[2], regions[0], regions[1]])
    print(f"dC11/deps_z by region: {[round(float(term[0, 0]), 4) for term in result.region_z]}")
    for given, sorted_index in ((0, 1), (1, 2), (2, 0)):
        assert np.array_equal(result.region_x[given], ordered.region_x[sorted_index])
        assert np.array_equal(result.region_z[given], ordered.region_z[sorted_index])
    assert not result.region_x[1].any() and not result.region_z[1].any()
    assert result.region_z[0][0, 0] > 0.0 and result.region_z[2][0, 0] > 0.0
    assert result.liner_x == () and result.liner_z == ()


def test_overlap_cells_count_for_the_first_liner():
    wires = [Conductor(-0.1, -0.02, 1.0, 1.4), Conductor(0.02, 0.1, 1.0, 1.4)]
    middle = Liner(-0.02, 0.02, 1.0, 1.4, 2.0, 2.0)
    right = Liner(0.0, 0.04, 1.0, 1.4, 2.0, 2.0)
    first = maxwell_sensitivities(wires, uniform(4.0), liners=[middle, right])
    second = maxwell_sensitivities(wires, uniform(4.0), liners=[right, middle])
    print(f"dC12/deps_x of the middle liner first {first.liner_x[0][0, 1]:.4f}, "
          f"second {second.liner_x[1][0, 1]:.4f} aF/um")
    assert np.array_equal(first.matrix, second.matrix)
    assert abs(first.liner_x[0][0, 1]) > abs(second.liner_x[1][0, 1]) > 0.0
    np.testing.assert_allclose(first.liner_x[0] + first.liner_x[1], second.liner_x[0] + second.liner_x[1],
                               rtol=1e-12, atol=1e-12 * np.max(np.abs(first.liner_x[0])))


@pytest.mark.parametrize("liners, reason", [
    (["liner"], "not a Liner"),
    ([WIRE], "not a Liner"),
    (Liner(0.1, 0.12, 1.0, 1.2, 4.0, 4.0), "sequence of Liners"),
    (None, "sequence of Liners"),
    ([Liner(0.1, 0.12, 1.0, 1.2, float("nan"), 4.0)], "finite"),
    ([Liner(0.1, float("inf"), 1.0, 1.2, 4.0, 4.0)], "finite"),
    ([Liner(0.1, 0.12, 1.0, 1.2, 0.0, 4.0)], "permittivity"),
    ([Liner(0.1, 0.12, 1.0, 1.2, 4.0, -1.0)], "permittivity"),
    ([Liner(0.1, 0.1, 1.0, 1.2, 4.0, 4.0)], "no width"),
    ([Liner(0.12, 0.1, 1.0, 1.2, 4.0, 4.0)], "no width"),
    ([Liner(0.1, 0.12, 1.2, 1.2, 4.0, 4.0)], "no height"),
    ([Liner(-30.01, -29.9, 1.0, 1.2, 4.0, 4.0)], "outside the domain"),
    ([Liner(29.9, 30.01, 1.0, 1.2, 4.0, 4.0)], "outside the domain"),
    ([Liner(0.1, 0.12, 11.0, 12.01, 4.0, 4.0)], "outside the domain"),
    ([Liner(0.1, 0.12, -0.01, 0.2, 4.0, 4.0)], "outside the domain"),
    ([Liner(0.1, 0.14, 1.0, 1.2, 4.0, 4.0), Liner(0.13, 0.16, 1.1, 1.3, 4.0, 3.0)], "overlap"),
], ids=["garbled", "conductor", "bare-liner", "none", "nan-eps", "infinite-edge", "zero-eps-x",
        "negative-eps-z", "zero-width", "negative-width", "zero-height", "past-left", "past-right",
        "past-top", "below-substrate", "unequal-overlap"])
def test_bad_liners_fail(liners, reason):
    with pytest.raises(SolverError, match=reason):
        maxwell_matrix([WIRE], uniform(OXIDE), liners=liners)
    with pytest.raises(SolverError, match=reason):
        maxwell_sensitivities([WIRE], uniform(OXIDE), liners=liners)


def test_liners_just_inside_the_limits_are_accepted():
    domain = Domain(half_width=2.0, height=3.0)
    liners = [
        Liner(-2.0, -1.98, 0.0, 3.0, 1.0, 1.0),
        Liner(1.98, 2.0, 0.0, 3.0, 1e-3, 1e-3),
        Liner(0.1, 0.12, 1.0, 1.2, 2.0, 2.0),
        Liner(0.12, 0.14, 1.0, 1.2, 6.0, 6.0),
        Liner(0.13, 0.15, 1.1, 1.3, 6.0, 6.0),
        Liner(0.5, 0.5 + 2e-6, 1.0, 1.0 + 2e-6, 5.0, 5.0),
        Liner(-0.12, -0.08, 1.1, 1.3, 2.0, 2.0),
    ]
    bare = maxwell_matrix([WIRE], uniform(OXIDE), domain)[0, 0]
    lined = maxwell_matrix([WIRE], uniform(OXIDE), domain, liners)[0, 0]
    print(f"C {bare:.4f} aF/um bare, {lined:.4f} with liners at the limits")
    assert 0.0 < lined < bare
