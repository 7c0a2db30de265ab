"""Dielectric stack derived from the kit's rules."""

from dataclasses import dataclass, field, replace

from suvira.errors import KitError
from suvira.kit import CONDUCTORS

EPS0_AF_PER_UM = 8.8541878128   # vacuum permittivity in aF/um


@dataclass(frozen=True)
class Slab:
    """A horizontal dielectric layer of the stack."""

    name: str              # e.g. sub_li1, li1_band, li1_met1
    bottom: float          # um
    top: float             # um
    eps_x: float
    eps_z: float
    rule: str              # the kit rule the value came from
    band_of: str | None = None   # conductor whose band this is

    @property
    def thickness(self):
        return self.top - self.bottom


@dataclass
class Stack:
    """The ordered slabs from the substrate to the top, and the conductor heights."""

    slabs: list
    heights: dict          # layer -> (bottom, thickness) um
    sheet_res: dict        # layer -> ohm/sq
    width_bias: dict = field(default_factory=dict)   # layer -> electrical minus drawn width, um
    liners: dict = field(default_factory=dict)       # layer -> (permittivity, thickness um) of sidewall liners

    def slab(self, name):
        for slab in self.slabs:
            if slab.name == name:
                return slab
        raise KeyError(name)

    def band(self, layer):
        return self.slab(f"{layer}_band")

    def bias(self, layer):
        """Electrical minus drawn width of LAYER, um, as the kit's r+c models give it."""
        if layer not in self.width_bias:
            raise KitError(f"the stack has no electrical width bias for {layer}; read it from the r+c models")
        return self.width_bias[layer]

    def with_lateral(self, layer, eps_x, rule, liner=None):
        """Return a copy whose band of LAYER has the given lateral permittivity.

        LINER is (permittivity, thickness um) of an isotropic liner on both sides of every
        LAYER wire, or None for no liner.
        """
        slabs = [replace(slab, eps_x=eps_x, rule=slab.rule.split(" | lateral")[0] + f" | lateral: {rule}")
                 if slab.band_of == layer else slab for slab in self.slabs]
        liners = dict(self.liners)
        liners.pop(layer, None)
        if liner is not None:
            eps, thickness = liner
            if not eps > 0.0 or not thickness > 0.0:
                raise KitError(f"a {layer} liner needs a positive permittivity and thickness, not {liner!r}")
            liners[layer] = (float(eps), float(thickness))
        return Stack(slabs, dict(self.heights), dict(self.sheet_res), dict(self.width_bias), liners)


def plate_eps(cap_af_per_um2, gap_um):
    """Relative permittivity of a plate capacitor of the given area cap and gap."""
    return cap_af_per_um2 * gap_um / EPS0_AF_PER_UM


def derive_stack(tech, top=12.0):
    """Build the slabs from the Magic rules: area caps, overlaps and heights."""
    layers = [layer for layer in CONDUCTORS if layer in tech.heights]
    for needed in ("li1", "met1"):
        if needed not in layers:
            raise KitError(f"the Magic technology file has no height for {needed}")
    for layer in layers:
        if layer not in tech.area_cap:
            raise KitError(f"the Magic technology file has no area cap for {layer}")

    slabs = []

    # Substrate to the first conductor
    first = layers[0]
    bottom, _ = tech.heights[first]
    eps = plate_eps(tech.area_cap[first], bottom)
    slabs.append(Slab(f"sub_{first}", 0.0, bottom, eps, eps,
                      f"areacap {first} {tech.area_cap[first]} aF/um2 over {bottom} um"))

    for index, layer in enumerate(layers):
        bottom, thickness = tech.heights[layer]
        band_top = bottom + thickness
        upper = layers[index + 1] if index + 1 < len(layers) else None

        if upper is None:
            # Nothing above the last conductor: keep the last value to the top
            last = slabs[-1]
            slabs.append(Slab(f"{layer}_band", bottom, max(top, band_top), last.eps_x, last.eps_z,
                              f"kept from {last.name}", band_of=layer))
            break

        upper_bottom = tech.heights[upper][0]
        if upper_bottom <= band_top:
            raise KitError(f"{upper} starts at {upper_bottom} um, inside {layer} ({bottom} to {band_top} um)")
        pair = (upper, layer)
        if pair not in tech.overlap_cap:
            raise KitError(f"the Magic technology file has no overlap cap of {upper} over {layer}")
        gap = upper_bottom - band_top
        gap_eps = plate_eps(tech.overlap_cap[pair], gap)
        gap_slab = Slab(f"{layer}_{upper}", band_top, upper_bottom, gap_eps, gap_eps,
                        f"overlap {upper} over {layer} {tech.overlap_cap[pair]} aF/um2 across {gap:.4f} um")

        # Band value from the next conductor's area cap, less every other slab's series term
        series = sum(slab.thickness / (EPS0_AF_PER_UM * slab.eps_z) for slab in slabs)
        series += gap_slab.thickness / (EPS0_AF_PER_UM * gap_slab.eps_z)
        remainder = 1.0 / tech.area_cap[upper] - series
        if remainder <= 0.0:
            raise KitError(
                f"the {layer} band has a series remainder of {remainder:.4g} um2/aF from areacap "
                f"{upper} {tech.area_cap[upper]}; the rules below it already exceed that cap")
        band_eps = thickness / (EPS0_AF_PER_UM * remainder)
        slabs.append(Slab(f"{layer}_band", bottom, band_top, band_eps, band_eps,
                          f"areacap {upper} {tech.area_cap[upper]} aF/um2 less the series slabs below",
                          band_of=layer))
        slabs.append(gap_slab)

    # Extend the last slab to the top of the domain
    if slabs[-1].top < top:
        slabs[-1] = replace(slabs[-1], top=top)
    return Stack(slabs, {layer: tech.heights[layer] for layer in layers},
                 dict(tech.sheet_res))


def varied_slabs(stack, layer, dtm=0.0, dtox=0.0):
    """Slabs and the wire's (bottom, top) for a wire on LAYER at (dtm, dtox).

    Every slab below the wire's bottom is scaled by 1 + dtox, the wire's own
    band by 1 + dtm, and everything above moves with them.
    """
    wire_bottom, wire_thickness = stack.heights[layer]
    slabs = []
    z = 0.0
    new_bottom = None
    for slab in stack.slabs:
        if slab.top <= wire_bottom + 1e-9:
            scale = 1.0 + dtox
        elif slab.band_of == layer:
            scale = 1.0 + dtm
            new_bottom = z
        else:
            scale = 1.0
        if slab.band_of == layer and slab is stack.slabs[-1]:
            # The last band reaches the top of the domain; only the wire part scales
            height = wire_thickness * (1.0 + dtm) + (slab.top - wire_bottom - wire_thickness)
        else:
            height = slab.thickness * scale
        slabs.append(replace(slab, bottom=z, top=z + height))
        z += height
    if new_bottom is None:
        raise KitError(f"the stack has no band for {layer}")

    # Keep the top slab reaching the domain top when the stack shrinks
    if slabs[-1].top < stack.slabs[-1].top:
        slabs[-1] = replace(slabs[-1], top=stack.slabs[-1].top)
    return slabs, (new_bottom, new_bottom + wire_thickness * (1.0 + dtm))


def resistance_per_um(stack, layer, width, dw=0.0, dtm=0.0):
    """Wire resistance per unit length, ohm/um: Rs over the electrical width, scaled by thickness."""
    electrical = width * (1.0 + dw) + stack.bias(layer)
    if electrical <= 0.0:
        raise KitError(f"a {layer} wire of {width:g} um at dw {dw:+.0%} has no electrical width ({electrical:.4g} um)")
    return stack.sheet_res[layer] / (electrical * (1.0 + dtm))
