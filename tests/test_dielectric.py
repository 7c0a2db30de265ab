"""Derived permittivities and wire resistance."""

import pytest

from suvira.dielectric import EPS0_AF_PER_UM, derive_stack, plate_eps, resistance_per_um, varied_slabs
from suvira.errors import KitError
from suvira.kit.magic_tech import MagicTech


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


def test_resistance_hand_value(tech):
    stack = derive_stack(tech)
    # Hand calculation: Rs/w, met1 0.125 ohm/sq over 0.14 um
    assert resistance_per_um(stack, "met1", 0.14) == pytest.approx(0.125 / 0.14, rel=1e-9)
    assert resistance_per_um(stack, "li1", 0.17) == pytest.approx(12.8 / 0.17, rel=1e-9)
    # Width and thickness both divide
    assert resistance_per_um(stack, "met1", 0.14, dw=0.2, dtm=-0.2) == pytest.approx(0.125 / (0.14 * 1.2 * 0.8))
