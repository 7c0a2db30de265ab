"""Stack bench: gate items, bus totals and figures."""

import tomllib

import pytest

from suvira.errors import GateError
from suvira.stack import run as bench
from suvira.stack.gate import GateResult
from suvira.stack.layout import Structure, structures_for
from suvira.stack.samples import nominal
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
    result = GateResult(verdicts=(), magic_median=("li1", 10.0004), min_spacing=("met2", 25.00001), bus=("li1", 3.5),
                        stale=("met1",), unlisted=(), drift=(("met3", "bus_pct", 23.0, 23.2),))
    lines = bench.figure_lines(result)
    figures = {}
    for line in lines:
        name, value = (part.strip() for part in line.split("="))
        figures[name] = float(value)
    print(f"figures: {figures}")
    assert figures == {"magic_median_error_pct": 10.0004, "magic_min_spacing_error_pct": 25.00001,
                       "magic_bus_error_pct": 3.5, "left_out_stale_layers": 2.0}

    # A figure just past its row's limit prints past it, not rounded onto it
    assert figures["magic_median_error_pct"] > 10.0 and figures["magic_min_spacing_error_pct"] > 25.0

    # Every stack figure that a sign-off row reads is written
    rows = tomllib.loads((ROOT / "signoff" / "suvira.limits.toml").read_text())["spec"]
    wanted = {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith("stack.")}
    assert wanted <= set(figures)


# OpenRCX against Magic per spacing

def _pair_caps(coupling, ground=40.0):
    return WireCaps.from_arrays([ground, ground], [[0.0, coupling], [coupling, 0.0]])


def _trio_caps(coupling, ground=30.0):
    return WireCaps.from_arrays([ground, ground, ground],
                                [[0.0, coupling, 2.0], [coupling, 0.0, coupling], [2.0, coupling, 0.0]])


def test_floor_pairs_each_pattern_with_the_magic_pair_at_its_spacing():
    from suvira.stack.layout import calibration_patterns

    structures = structures_for("met2", 0.14, 0.14, 0.46)
    patterns = {"met2": calibration_patterns("met2", 0.14, 0.14)}
    openrcx = {"met2_pattern_s1": _trio_caps(104.0), "met2_pattern_s2": _trio_caps(80.0),
               "met2_pattern_s4": _trio_caps(51.0), "met2_bus": _trio_caps(73.0)}
    magic = {s.name: _pair_caps(value) for s, value in zip(structures, range(1, 11)) if s.kind == "pair"}
    magic.update({"met2_pair_w1_s1": _pair_caps(113.0), "met2_pair_w1_s2": _pair_caps(86.0),
                  "met2_pair_w1_s4": _pair_caps(58.0), "met2_bus": _trio_caps(80.0)})
    rows = bench.floor_table(structures, patterns, openrcx, magic)
    for row in rows:
        print(f"{row['where']}: OpenRCX {row['openrcx']} Magic {row['magic']} ({row['magic_structure']}) "
              f"{row['difference_pct']:+.2f} %")
    assert [row["magic_structure"] for row in rows] == [
        "met2_pair_w1_s1", "met2_pair_w1_s2", "met2_pair_w1_s4", "met2_bus"]
    assert [row["difference_pct"] for row in rows] == pytest.approx(
        [100 * (104 / 113 - 1), 100 * (80 / 86 - 1), 100 * (51 / 58 - 1), 100 * (73 / 80 - 1)])

    # A pattern whose spacing has no Magic pair fails
    del magic["met2_pair_w1_s4"]
    with pytest.raises(GateError, match="met2_pattern_s4 has no Magic pair"):
        bench.floor_table(structures, patterns, openrcx, magic)


# Forms side by side

def _run(folder, form, layers):
    import json

    folder.mkdir()
    # Put the worst pattern first on one layer and last on the other
    lateral = {}
    for index, (layer, value) in enumerate(layers.items()):
        patterns = [{"mismatch_pct": 1.25}, {"mismatch_pct": -value / 4}]
        lateral[layer] = {"form": form, "patterns": patterns[::-1] if index % 2 else patterns}
    (folder / "stack.json").write_text(json.dumps({"command": f"suvira stack --lateral-form {form}",
                                                   "commit": "abc123", "lateral": lateral}))
    lines = ["layer,cg_median_pct,cp_median_pct,gated_median_pct,min_spacing_pct,bus_pct,state,misses"]
    lines += [f"{layer},1.5,{value},{value},3.25,4.5,kept,none" for layer, value in layers.items()]
    (folder / "verdicts.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_forms_table_gives_every_run_and_layer(tmp_path):
    from suvira.stack.forms import forms_table

    table = forms_table([_run(tmp_path / "a", "liner", {"li1": 7.81, "met1": 8.48}),
                         _run(tmp_path / "b", "band", {"li1": 8.36, "met1": 7.59})])
    print(table)
    assert "| liner | li1 | 1.95 | 1.50 | 7.81 | 3.25 | 4.50 | none |" in table
    assert "| band | met1 | 1.90 | 1.50 | 7.59 | 3.25 | 4.50 | none |" in table
    assert "| band | li1 | 2.09 |" in table
    assert "- band: `suvira stack --lateral-form band` at commit abc123" in table


@pytest.mark.parametrize("spoil", ["no verdicts", "no command", "two forms", "garbled json", "no patterns",
                                   "other layers"])
def test_forms_table_refuses_an_unfinished_run(tmp_path, spoil):
    import json

    from suvira.errors import SuviraError
    from suvira.stack.forms import forms_table

    folder = _run(tmp_path / "a", "liner", {"li1": 7.81, "met1": 8.48})
    if spoil == "no verdicts":
        (folder / "verdicts.csv").unlink()
    elif spoil == "no command":
        stack = json.loads((folder / "stack.json").read_text())
        del stack["command"]
        (folder / "stack.json").write_text(json.dumps(stack))
    elif spoil == "two forms":
        lateral = {"li1": {"form": "liner", "patterns": [{"mismatch_pct": 1.0}]},
                   "met1": {"form": "band", "patterns": [{"mismatch_pct": 1.0}]}}
        (folder / "stack.json").write_text(json.dumps({"lateral": lateral}))
    elif spoil == "no patterns":
        (folder / "stack.json").write_text(json.dumps({"lateral": {"li1": {"form": "liner"},
                                                                   "met1": {"form": "liner"}}}))
    elif spoil == "other layers":
        (folder / "verdicts.csv").write_text(
            "layer,cg_median_pct,cp_median_pct,gated_median_pct,min_spacing_pct,bus_pct,state,misses\n"
            "met2,1.5,7.8,7.8,3.25,4.5,kept,none\n")
    else:
        (folder / "stack.json").write_text("{not json")
    with pytest.raises(SuviraError):
        forms_table([folder])


@pytest.mark.parametrize("order", [1, -1])
def test_floor_summary_picks_least_greatest_and_largest_in_either_order(order):
    from suvira.stack.report import floor_summary

    rows = [{"layer": "met3", "difference_pct": value} for value in (4.29, 14.89, 6.96)]
    rows += [{"layer": "met2", "difference_pct": value} for value in (-8.05, -11.66, -7.08, 2.5)]
    summary = floor_summary(rows[::order])
    print(f"order {order}: {summary}")
    assert summary["met3"] == (4.29, 14.89, 14.89)
    assert summary["met2"] == (-11.66, 2.5, 11.66)
