"""Stack bench: gate items, bus totals and figures."""

import tomllib

import pytest

from suvira import stack as bench
from suvira.errors import GateError
from suvira.gate import GateResult
from suvira.layout import Structure, structures_for
from suvira.samples import nominal
from suvira.values import WireCaps
from conftest import ROOT

BUS = Structure("met2_bus", "met2", "bus", 0.14, 0.32, (-0.46, 0.0, 0.46), 1)
SINGLE = Structure("met2_single_w1", "met2", "single", 0.14, None, (0.0,), 0)
PAIR = Structure("met2_pair_w1_s1", "met2", "pair", 0.14, 0.14, (-0.14, 0.14), 0)

# Outer wires differ from the middle one, so each wrong total gives another value
BUS_CAPS = WireCaps.from_arrays([30.0, 20.0, 31.0], [[0.0, 50.0, 5.0], [50.0, 0.0, 50.0], [5.0, 50.0, 0.0]])


def _rows(structure, caps, monkeypatch):
    monkeypatch.setattr(bench, "solve", lambda stack, s, point, domain: caps)
    monkeypatch.setattr(bench, "resistance_per_um", lambda *arguments: 1.0)
    return bench.solve_rows(None, structure, [nominal()], None)


def test_bus_total_is_cg_plus_twice_cp_of_the_middle_wire(monkeypatch):
    row, = _rows(BUS, BUS_CAPS, monkeypatch)
    middle_cg, cp = 20.0, 50.0
    print(f"bus row: Cg {row['cg_af_per_um']}, Cp {row['cp_af_per_um']}, C {row['c_af_per_um']}")
    assert row["c_af_per_um"] == pytest.approx(middle_cg + 2 * cp)
    assert row["c_af_per_um"] != pytest.approx(middle_cg + cp)
    assert row["c_af_per_um"] != pytest.approx(30.0 + 50.0 + 5.0)

    # The gate item carries the same total on both sides
    magic = {BUS.name: WireCaps.from_arrays([25.0, 10.0, 26.0], [[0.0, 40.0, 4.0], [40.0, 0.0, 40.0],
                                                                 [4.0, 40.0, 0.0]])}
    item, = bench.gate_items([BUS], {BUS.name: row}, magic)
    print(f"bus item: {item}")
    assert (item.quantity, item.model, item.reference) == ("C", pytest.approx(120.0), pytest.approx(90.0))


def test_real_bus_total_is_cg_plus_twice_cp(kit):
    from suvira.config import load_config

    config = load_config(ROOT / "suvira.toml")
    stack = bench.vertical_stack(kit, config)
    bus = structures_for("met2", 0.14, 0.14, 0.46)[-1]
    row, = bench.solve_rows(stack, bus, [nominal()], bench.domain_from(config))
    print(f"met2 bus: Cg {row['cg_af_per_um']:.3f}, Cp {row['cp_af_per_um']:.3f}, C {row['c_af_per_um']:.3f} aF/um")
    assert row["cp_af_per_um"] > row["cg_af_per_um"] > 0.0
    assert row["c_af_per_um"] == pytest.approx(row["cg_af_per_um"] + 2 * row["cp_af_per_um"], rel=1e-6)


@pytest.mark.parametrize("order", [(SINGLE, PAIR), (PAIR, SINGLE)], ids=["single-first", "pair-first"])
def test_gate_items_pair_each_value_with_its_own_reference(order):
    rows = {SINGLE.name: {"cg_af_per_um": 11.0, "cp_af_per_um": None, "c_af_per_um": 11.0},
            PAIR.name: {"cg_af_per_um": 22.0, "cp_af_per_um": 33.0, "c_af_per_um": 55.0}}
    magic = {SINGLE.name: WireCaps.from_arrays([14.0], [[0.0]]),
             PAIR.name: WireCaps.from_arrays([25.0, 26.0], [[0.0, 36.0], [36.0, 0.0]])}
    items = bench.gate_items(list(order), rows, magic)
    found = {(item.structure, item.quantity): (item.model, item.reference) for item in items}
    print(f"items: {found}")
    assert found == {(SINGLE.name, "Cg"): (11.0, 14.0), (PAIR.name, "Cg"): (22.0, 25.0),
                     (PAIR.name, "Cp"): (33.0, 36.0)}


def test_gate_items_fail_on_a_missing_value():
    rows = {SINGLE.name: {"cg_af_per_um": 11.0, "cp_af_per_um": None, "c_af_per_um": 11.0}}
    magic = {SINGLE.name: WireCaps.from_arrays([14.0], [[0.0]])}
    with pytest.raises(GateError, match="met2_single_w1 has no Magic extraction"):
        bench.gate_items([SINGLE], rows, {})
    with pytest.raises(GateError, match="met2_single_w1 has no nominal solve"):
        bench.gate_items([SINGLE], {}, magic)


def test_figures_carry_their_own_values():
    result = GateResult(verdicts=(), magic_median=("li1", 1.5), min_spacing=("met2", 2.5), bus=("li1", 3.5),
                        stale=("met1",), unlisted=(), drift=(("met3", "bus_pct", 23.0, 23.2),))
    lines = bench.figure_lines(result)
    figures = {}
    for line in lines:
        name, value = (part.strip() for part in line.split("="))
        figures[name] = float(value)
    print(f"figures: {figures}")
    assert figures == {"magic_median_error_pct": 1.5, "magic_min_spacing_error_pct": 2.5,
                       "magic_bus_error_pct": 3.5, "left_out_stale_layers": 2.0}

    # Every stack figure that a sign-off row reads is written
    rows = tomllib.loads((ROOT / "signoff" / "suvira.limits.toml").read_text())["spec"]
    wanted = {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith("stack.")}
    assert wanted <= set(figures)
