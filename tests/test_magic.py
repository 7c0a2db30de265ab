"""Magic layouts and extraction."""

from pathlib import Path

import pytest

from suvira.stack import magic
from conftest import fake_tool
from suvira.errors import ExtractionError, SuviraError
from suvira.kit import open_kit
from suvira.kit.lef import read_tech_lef
from suvira.kit.tracks import read_tracks, routing_pitch
from suvira.stack.layout import Structure, structures_for, write_layouts, write_mag
from suvira.values import WireCaps

CASES = Path(__file__).parent / "cases" / "magic"
STACK = Path(__file__).parent / "cases" / "stack"

# Metal2 rules of the nominal extract style in sky130A.tech
MET2_AREA = 17.5        # aF/um2
MET2_FRINGE = 37.76     # aF/um per edge
MET2_SIDEWALL = 50.0    # aF/um, divided by (spacing + offset)
MET2_OFFSET = 0.3       # um


def kit_structures(kit):
    lef = read_tech_lef(kit.path("tech_lef"))
    tracks = read_tracks(kit.path("tracks"))
    structures = []
    for layer in ("li1", "met1", "met2", "met3"):
        routing = lef[layer]
        pitch = routing_pitch(tracks, layer, routing.direction)
        structures += structures_for(layer, routing.width, routing.spacing, pitch)
    return structures


def met2_min_pair():
    return next(structure for structure in structures_for("met2", 0.14, 0.14, 0.46)
                if structure.name == "met2_pair_w1_s1")


# Parser

def test_parser_reads_a_good_netlist():
    caps = magic.read_spice(CASES / "pair_L100.spice", 2)
    assert caps.ground == pytest.approx((4149.26, 4500.0))
    assert caps.coupling[0][1] == pytest.approx(11363.6)
    assert caps.coupling[1][0] == pytest.approx(11363.6)
    assert caps.coupling[0][0] == 0.0


def test_parser_reads_unit_suffixes_and_sums_repeated_pairs():
    caps = magic.read_spice(CASES / "suffixes.spice", 3)
    assert caps.ground == pytest.approx((1500.0, 1500.0, 2500.0))
    assert caps.coupling[0][1] == pytest.approx(2500.0)
    assert caps.coupling[1][2] == pytest.approx(3000.0)
    assert caps.coupling[0][2] == 0.0


@pytest.mark.parametrize("text, farads", [
    ("1", 1.0), ("2.5f", 2.5e-15), ("2.5F", 2.5e-15), ("3fF", 3e-15), ("40a", 40e-18),
    ("0.5p", 0.5e-12), ("1e-15", 1e-15), ("1.5E-3n", 1.5e-12), ("2meg", 2e6), ("2m", 2e-3), (".5u", 0.5e-6),
])
def test_spice_values(text, farads):
    assert magic.spice_value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "1.2.3f", "4.1x9f", "1e", "--1", "1ff f"])
def test_spice_values_reject_garbage(text):
    with pytest.raises(ValueError):
        magic.spice_value(text)


def test_parser_fails_on_a_garbled_capacitor():
    with pytest.raises(ExtractionError, match=r"garbled\.spice line 4 .*4\.1x9f"):
        magic.read_spice(CASES / "garbled.spice", 2)


def test_parser_fails_on_a_missing_wire():
    with pytest.raises(ExtractionError, match=r"missing_wire\.spice has no node for w1"):
        magic.read_spice(CASES / "missing_wire.spice", 2)


def test_parser_fails_on_a_net_that_is_no_wire():
    with pytest.raises(ExtractionError, match=r"line 4 names net a_n42_0#"):
        magic.read_spice(CASES / "stranger_net.spice", 2)


def test_parser_fails_on_a_wire_index_just_past_the_count():
    magic.read_spice(CASES / "suffixes.spice", 3)
    with pytest.raises(ExtractionError, match=r"names net w2"):
        magic.read_spice(CASES / "suffixes.spice", 2)


def test_parser_fails_on_another_element():
    with pytest.raises(ExtractionError, match=r"resistor\.spice line 4 can't be read: R0"):
        magic.read_spice(CASES / "resistor.spice", 2)


def test_parser_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ExtractionError, match="can't read the Magic netlist"):
        magic.read_spice(tmp_path / "none.spice", 2)


def test_parser_fails_on_self_and_substrate_loops():
    with pytest.raises(ExtractionError, match="joins a wire to itself"):
        magic.parse_spice("C0 w0 w0 1f\nC1 w0 VSUBS 1f\n", 1)
    with pytest.raises(ExtractionError, match="joins the substrate to itself"):
        magic.parse_spice("C0 VSUBS VSUBS 1f\nC1 w0 VSUBS 1f\n", 1)


# Two-length difference

def test_length_difference_of_unequal_wires():
    short = magic.read_spice(CASES / "pair_L100.spice", 2)
    long = magic.read_spice(CASES / "pair_L200.spice", 2)
    caps = magic.length_difference(short, long, "pair")
    assert caps.ground == pytest.approx((41.5, 42.0))
    assert caps.coupling[0][1] == pytest.approx(113.636)
    assert caps.coupling[1][0] == pytest.approx(113.636)


def test_length_difference_fails_when_the_lengths_are_swapped():
    short = magic.read_spice(CASES / "pair_L100.spice", 2)
    long = magic.read_spice(CASES / "pair_L200.spice", 2)
    with pytest.raises(ExtractionError, match="does not grow with length"):
        magic.length_difference(long, short, "pair")


def test_length_difference_fails_on_shrinking_coupling():
    short = WireCaps.from_arrays([10.0, 10.0], [[0.0, 50.0], [50.0, 0.0]])
    long = WireCaps.from_arrays([20.0, 20.0], [[0.0, 40.0], [40.0, 0.0]])
    with pytest.raises(ExtractionError, match="coupling capacitance shrinks"):
        magic.length_difference(short, long, "pair")


# Layouts

def test_write_mag_draws_every_wire_on_the_grid(tmp_path):
    path = tmp_path / "pair.mag"
    write_mag(met2_min_pair(), 100.0, path)
    lines = path.read_text().splitlines()
    assert lines[:5] == ["magic", "tech sky130A", "magscale 1 2", "timestamp 1", "<< metal2 >>"]
    assert "rect -42 0 -14 20000" in lines
    assert "rect 14 0 42 20000" in lines
    assert "rlabel metal2 -28 10000 -28 10000 0 w0" in lines
    assert "rlabel metal2 28 10000 28 10000 0 w1" in lines
    assert lines[-1] == "<< end >>"


def test_write_mag_rejects_an_off_grid_width(tmp_path):
    # 0.15 um gives edges at 0.075 um, exactly on the 5 nm grid
    write_mag(Structure("ok", "met2", "single", 0.15, None, (0.0,), 0), 100.0, tmp_path / "ok.mag")
    with pytest.raises(SuviraError, match="width 0.151 um is off"):
        write_mag(Structure("bad", "met2", "single", 0.151, None, (0.0,), 0), 100.0, tmp_path / "bad.mag")


def test_write_mag_rejects_an_edge_off_the_grid(tmp_path):
    # 0.145 um lies on the grid but its half does not
    with pytest.raises(SuviraError, match="left edge of wire 0"):
        write_mag(Structure("bad", "met2", "single", 0.145, None, (0.0,), 0), 100.0, tmp_path / "bad.mag")


def test_write_mag_rejects_an_off_grid_centre(tmp_path):
    # An odd width in grid units puts the centre between grid points
    with pytest.raises(SuviraError, match="centre of wire 0 0.0025 um is off"):
        write_mag(Structure("bad", "met2", "single", 0.145, None, (0.0025,), 0), 100.0, tmp_path / "bad.mag")


def test_write_mag_rejects_an_unknown_layer(tmp_path):
    with pytest.raises(SuviraError, match="no Magic paint type for layer poly"):
        write_mag(Structure("bad", "poly", "single", 0.15, None, (0.0,), 0), 100.0, tmp_path / "bad.mag")


def test_committed_layouts_match_fresh_ones(kit, tmp_path):
    structures = kit_structures(kit)
    assert len(structures) == 40
    write_layouts(structures, tmp_path)
    fresh = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in STACK.iterdir())
    assert fresh == committed
    assert len(fresh) == 81
    for name in fresh:
        assert (tmp_path / name).read_bytes() == (STACK / name).read_bytes(), name


# Magic runs

@pytest.mark.tools
def test_magic_met2_min_pair_against_the_rules(kit, tmp_path):
    pair = met2_min_pair()
    caps = magic.extract_structure(pair, STACK, kit, tmp_path)
    cg = caps.cg(pair)
    cp = caps.cp(pair)
    print(f"met2 minimum pair: Cg {cg:.2f} aF/um, Cp {cp:.2f} aF/um")

    # Check coupling against the sidewall rule, which Magic applies once per pair
    assert cp == pytest.approx(MET2_SIDEWALL / (pair.spacing + MET2_OFFSET), rel=0.01)

    # Check ground between one outer fringe and a half-shielded inner one
    area = MET2_AREA * pair.width
    assert area + MET2_FRINGE <= cg <= area + 1.5 * MET2_FRINGE
    assert caps.ground[0] == pytest.approx(caps.ground[1], rel=1e-6)


@pytest.mark.tools
def test_magic_run_keeps_the_committed_folder_clean(kit, tmp_path):
    before = sorted(path.name for path in STACK.iterdir())
    netlist = magic.run_magic(STACK / "met2_single_w1_L100.mag", kit, tmp_path / "run")
    assert netlist.parent == tmp_path / "run"
    assert sorted(path.name for path in STACK.iterdir()) == before


@pytest.mark.tools
def test_magic_run_fails_on_an_unreadable_layout(kit, tmp_path):
    with pytest.raises(ExtractionError, match="Magic could not read unreadable.mag"):
        magic.run_magic(CASES / "unreadable.mag", kit, tmp_path)


@pytest.mark.tools
def test_magic_run_fails_past_the_time_out(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(magic, "TIMEOUT_S", 0.01)
    with pytest.raises(ExtractionError, match="Magic took more than 0.01 s"):
        magic.run_magic(STACK / "met2_single_w1_L100.mag", kit, tmp_path)


def test_magic_run_fails_without_magic(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractionError, match="magic is not on PATH"):
        magic.run_magic(STACK / "met2_single_w1_L100.mag", kit, tmp_path)


@pytest.mark.parametrize("body, message", [
    ("exit 3", "Magic exited with 3"),
    ("echo started", "Magic stopped before the end of its script"),
    (f"echo '{magic.DONE_MARKER}'", "Magic wrote no netlist"),
])
def test_magic_run_fails_on_a_broken_tool(kit, tmp_path, monkeypatch, body, message):
    fake_tool(tmp_path / "bin", "magic", f"#!/bin/sh\n{body}\n", monkeypatch)
    with pytest.raises(ExtractionError, match=message):
        magic.run_magic(STACK / "met2_single_w1_L100.mag", kit, tmp_path / "run")


def test_magic_run_fails_without_an_rc_file(tmp_path):
    bare = open_kit("sky130A", {})
    with pytest.raises(ExtractionError, match="no kit file is configured for magicrc"):
        magic.run_magic(STACK / "met2_single_w1_L100.mag", bare, tmp_path)


def test_magic_run_fails_on_a_missing_layout(kit, tmp_path):
    with pytest.raises(ExtractionError, match="layout .*none.mag is missing"):
        magic.run_magic(tmp_path / "none.mag", kit, tmp_path / "run")


def test_extract_all_refuses_shared_names(kit, tmp_path):
    pair = met2_min_pair()
    with pytest.raises(ExtractionError, match="share a name"):
        magic.extract_all([pair, pair], STACK, kit, tmp_path)


@pytest.mark.tools
def test_extract_all_runs_two_workers(kit, tmp_path):
    structures = [structure for structure in structures_for("met2", 0.14, 0.14, 0.46)
                  if structure.name in ("met2_single_w1", "met2_pair_w1_s1")]
    caps = magic.extract_all(structures, STACK, kit, tmp_path, workers=2)
    assert sorted(caps) == ["met2_pair_w1_s1", "met2_single_w1"]
    single = caps["met2_single_w1"].cg(structures[0])
    assert single == pytest.approx(MET2_AREA * 0.14 + 2 * MET2_FRINGE, rel=0.01)
    assert (tmp_path / "met2_pair_w1_s1" / "met2_pair_w1_s1_L200" / "met2_pair_w1_s1_L200.spice").is_file()


def test_bias_widens_each_wire_about_its_centre():
    from suvira.stack.layout import structures_for

    pair = [s for s in structures_for("met2", 0.14, 0.14, 0.46) if s.name == "met2_pair_w1_s1"][0]
    (left0, right0), (left1, right1) = pair.wires(0.1, -0.039)
    assert right0 - left0 == pytest.approx(0.14 * 1.1 - 0.039)
    assert 0.5 * (left1 + right1) == pytest.approx(pair.centres[1])
    assert left1 - right0 == pytest.approx(0.28 - 0.14 * 1.1 + 0.039)
