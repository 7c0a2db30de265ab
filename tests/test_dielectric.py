"""Derived permittivities and wire resistance."""

import pytest

from suvira.errors import KitError
from suvira.kit.magic_tech import MagicTech
from suvira.stack.dielectric import EPS0_AF_PER_UM, derive_stack, plate_eps, resistance_per_um, varied_slabs


def test_gap_met1_met2_hand_value(tech):
    # Hand calculation: 133.86 aF/um2 across 2.0061 - 1.7361 = 0.27 um
    hand = 133.86 * 0.27 / 8.8541878128
    assert hand == pytest.approx(4.082, abs=0.001)
    stack = derive_stack(tech)
    assert stack.slab("met1_met2").eps_z == pytest.approx(hand, rel=1e-6)
    assert stack.slab("met1_met2").eps_z == pytest.approx(4.08, abs=0.005)


def test_li1_band_hand_value(tech):
    # Hand calculation: 1/25.78 = d_sub/(e0 e_sub) + 0.10/(e0 e_band) + 0.34/(e0 e_gap)
    eps_sub = 36.99 * 0.9361 / EPS0_AF_PER_UM
    eps_gap = 114.20 * 0.34 / EPS0_AF_PER_UM
    remainder = 1 / 25.78 - 0.9361 / (EPS0_AF_PER_UM * eps_sub) - 0.34 / (EPS0_AF_PER_UM * eps_gap)
    hand = 0.10 / (EPS0_AF_PER_UM * remainder)
    assert hand == pytest.approx(3.77, abs=0.01)
    assert derive_stack(tech).band("li1").eps_z == pytest.approx(hand, rel=1e-6)


def test_substrate_slab(tech):
    slab = derive_stack(tech).slab("sub_li1")
    assert slab.eps_z == pytest.approx(3.911, abs=0.001)
    assert (slab.bottom, slab.top) == (0.0, 0.9361)


def test_band_values_of_every_layer(tech):
    stack = derive_stack(tech)
    expected = {"li1": 3.77, "met1": 3.74, "met2": 3.36, "met3": 3.67}
    for layer, value in expected.items():
        assert stack.band(layer).eps_z == pytest.approx(value, abs=0.01), layer


def test_slabs_tile_to_the_top(tech):
    stack = derive_stack(tech, top=12.0)
    assert stack.slabs[0].bottom == 0.0
    for lower, upper in zip(stack.slabs, stack.slabs[1:]):
        assert upper.bottom == pytest.approx(lower.top)
    assert stack.slabs[-1].top == 12.0


def _tech(li1_area, met1_area):
    tech = MagicTech()
    tech.heights = {"li1": (0.9361, 0.10), "met1": (1.3761, 0.36)}
    tech.area_cap = {"li1": li1_area, "met1": met1_area}
    tech.overlap_cap = {("met1", "li1"): 114.20}
    tech.sheet_res = {"li1": 12.8, "met1": 0.125}
    return tech


def test_zero_remainder_fails():
    # The first plan's rule: the li1 band from li1's own area cap leaves nothing for the band
    tech = _tech(36.99, 0.0)
    eps_sub = plate_eps(36.99, 0.9361)
    eps_gap = plate_eps(114.20, 0.34)
    series = 0.9361 / (EPS0_AF_PER_UM * eps_sub) + 0.34 / (EPS0_AF_PER_UM * eps_gap)
    tech.area_cap["met1"] = 1.0 / series
    with pytest.raises(KitError, match="series remainder"):
        derive_stack(tech)


def test_negative_remainder_fails():
    with pytest.raises(KitError, match="series remainder"):
        derive_stack(_tech(36.99, 40.0))


def test_small_positive_remainder_passes():
    tech = _tech(36.99, 25.78)
    assert derive_stack(tech).band("li1").eps_z > 0


def test_missing_overlap_fails():
    tech = _tech(36.99, 25.78)
    tech.overlap_cap = {}
    with pytest.raises(KitError, match="no overlap cap"):
        derive_stack(tech)


def test_variation_moves_the_wire(tech):
    stack = derive_stack(tech)
    slabs, (bottom, top) = varied_slabs(stack, "met2", dtm=0.2, dtox=-0.2)
    assert bottom == pytest.approx(2.0061 * 0.8)
    assert top - bottom == pytest.approx(0.36 * 1.2)
    # Slabs above keep their thickness and the stack still reaches the top
    assert slabs[-1].top == pytest.approx(12.0)
    above = [slab for slab in slabs if slab.name == "met2_met3"][0]
    assert above.thickness == pytest.approx(0.42)
    # A thicker oxide moves the wire up
    _, (raised, _) = varied_slabs(stack, "met2", dtox=0.2)
    assert raised == pytest.approx(2.0061 * 1.2)


def _biased(tech):
    stack = derive_stack(tech)
    stack.width_bias = {"li1": 0.017, "met1": -0.039, "met2": -0.039, "met3": -0.025}
    return stack


def test_resistance_hand_value(tech):
    stack = _biased(tech)
    # Hand calculation: Rs over the electrical width, met1 0.125 ohm/sq over 0.14 - 0.039 um
    assert resistance_per_um(stack, "met1", 0.14) == pytest.approx(0.125 / 0.101, rel=1e-9)
    assert resistance_per_um(stack, "li1", 0.17) == pytest.approx(12.8 / 0.187, rel=1e-9)
    # Width scales before the bias is added, and thickness divides
    assert resistance_per_um(stack, "met1", 0.14, dw=0.2, dtm=-0.2) == pytest.approx(
        0.125 / ((0.14 * 1.2 - 0.039) * 0.8), rel=1e-9)


def test_resistance_without_width_bias_fails(tech):
    with pytest.raises(KitError, match="no electrical width bias for met1"):
        resistance_per_um(derive_stack(tech), "met1", 0.14)


def test_resistance_of_a_wire_with_no_electrical_width_fails(tech):
    stack = _biased(tech)
    assert resistance_per_um(stack, "met1", 0.04) > 0.0
    with pytest.raises(KitError, match="no electrical width"):
        resistance_per_um(stack, "met1", 0.039)


# OpenRCX rule files number conductors from li1 up
RULE_LEVELS = {"li1": 1, "met1": 2, "met3": 4}


def rule_resistance(path, level):
    """Drawn width and resistance (ohm/um) of the first row of 'Metal LEVEL RESOVER 0'."""
    lines = open(path).read().splitlines()
    start = lines.index(f"Metal {level} RESOVER 0")
    width = float(lines[start + 1].split()[-1])
    words = lines[start + 2].split()
    # Rule values are kohm/um
    return width, float(words[3]) * 1e3


def test_resistance_at_electrical_width_matches_openrcx_rules(kit):
    from suvira.config import load_config
    from suvira.kit.lef import read_tech_lef
    from suvira.stack.run import vertical_stack
    from conftest import ROOT

    stack = vertical_stack(kit, load_config(ROOT / "suvira.toml"))
    lef = read_tech_lef(kit.path("tech_lef"))
    hand = {"li1": 12.8 / 0.187, "met1": 0.125 / 0.101, "met3": 0.047 / 0.275}
    for layer, level in RULE_LEVELS.items():
        width, rule = rule_resistance(kit.path("openrcx_rules"), level)
        solved = resistance_per_um(stack, layer, lef[layer].width)
        drawn = stack.sheet_res[layer] / lef[layer].width
        print(f"{layer}: rule {rule:.4f} ohm/um at {width} um, suvira {solved:.4f}, closed form "
              f"{hand[layer]:.4f}, drawn width alone {drawn:.4f}")
        assert width == lef[layer].width
        assert solved == pytest.approx(hand[layer], rel=1e-9)
        assert solved == pytest.approx(rule, rel=1e-4)
    assert hand["met1"] == pytest.approx(1.2376, abs=1e-4)
    assert hand["li1"] == pytest.approx(68.45, abs=0.01)
    assert hand["met3"] == pytest.approx(0.1709, abs=1e-4)


def test_layer_starting_inside_the_one_below_fails():
    # li1 runs from 0.9361 to 1.0361 um
    tech = _tech(36.99, 25.78)
    tech.heights["met1"] = (1.0361 + 1e-4, 0.36)
    assert derive_stack(tech).slab("li1_met1").thickness == pytest.approx(1e-4)
    tech.heights["met1"] = (1.0361 - 1e-4, 0.36)
    with pytest.raises(KitError, match="met1 starts at 1.036 um, inside li1"):
        derive_stack(tech)
    tech.heights["met1"] = (1.0361, 0.36)
    with pytest.raises(KitError, match="inside li1"):
        derive_stack(tech)


# Varied points against a hand calculation

PLATE_SLABS = [
    # name, bottom, top, eps, band_of
    ("sub_low", 0.0, 0.03, 3.0, None),
    ("sub_high", 0.03, 0.05, 6.0, None),
    ("met2_band", 0.05, 0.15, 4.0, "met2"),
    ("above", 0.15, 12.0, 4.0, None),
]


def plate_stack():
    """A thin two-slab oxide under met2, so a 50 um plate has under 1 % fringe."""
    from suvira.stack.dielectric import Slab, Stack

    slabs = [Slab(name, bottom, top, eps, eps, "test", band_of) for name, bottom, top, eps, band_of in PLATE_SLABS]
    return Stack(slabs, {"met2": (0.05, 0.10)}, {"met2": 0.125}, {"met2": 0.0})


def test_varied_plate_against_hand_calculation():
    from suvira.stack.layout import Structure
    from suvira.stack.run import cross_section, solve
    from suvira.stack.samples import Point
    from suvira.stack.solver import Domain

    stack = plate_stack()
    plate = Structure("plate", "met2", "single", 50.0, None, (0.0,), 0)
    domain = Domain(half_width=40.0)

    def cap(dw=0.0, dtm=0.0, dtox=0.0):
        return solve(stack, plate, Point("test", 0, dw, dtm, dtox), domain).cg(plate)

    # Hand calculation: a series plate over 0.03 um of 3.0 and 0.02 um of 6.0
    area = 50.0 * EPS0_AF_PER_UM / (0.03 / 3.0 + 0.02 / 6.0)
    nominal = cap()
    print(f"plate {nominal:.1f} aF/um, area term {area:.1f}, fringe {nominal / area - 1:+.2%}")
    assert area < nominal < 1.01 * area

    # Thicker oxide lowers C by the slab thickness ratio
    thicker = cap(dtox=0.2)
    print(f"dtox +20 %: ratio {thicker / nominal:.4f}, hand {1 / 1.2:.4f}")
    assert thicker / nominal == pytest.approx(1 / 1.2, rel=0.003)

    # Thicker metal moves the top only, so C hardly moves
    taller = cap(dtm=0.2)
    print(f"dtm +20 %: ratio {taller / nominal:.4f}")
    assert taller / nominal == pytest.approx(1.0, abs=0.003)

    # Check the plate's edges in the cross-section
    (nominal_plate,), _, _ = cross_section(stack, plate)
    (raised,), _, _ = cross_section(stack, plate, dtox=0.2)
    (thick,), _, _ = cross_section(stack, plate, dtm=0.2)
    (wide,), _, _ = cross_section(stack, plate, dw=0.2)
    assert (nominal_plate.bottom, nominal_plate.top) == pytest.approx((0.05, 0.15))
    assert (raised.bottom, raised.top) == pytest.approx((0.06, 0.16))
    assert (thick.bottom, thick.top) == pytest.approx((0.05, 0.17))
    assert (wide.left, wide.right) == pytest.approx((-30.0, 30.0))
