"""Kit readers."""

import pytest

from suvira.errors import KitError
from suvira.kit import open_kit
from suvira.kit.lef import parse_tech_lef, read_tech_lef
from suvira.kit.magic_tech import parse_magic_tech, read_magic_tech
from suvira.kit.tracks import parse_tracks, read_tracks, routing_pitch
from conftest import CASES


def test_magic_heights_and_rules(tech):
    assert tech.heights["li1"] == (0.9361, 0.10)
    assert tech.heights["met2"] == (2.0061, 0.36)
    assert tech.area_cap["li1"] == 36.99
    assert tech.overlap_cap[("met2", "met1")] == 133.86
    assert tech.sheet_res["met1"] == pytest.approx(0.125)
    assert tech.sheet_res["li1"] == pytest.approx(12.8)


def test_magic_reads_only_the_nominal_variant():
    text = (CASES / "kit" / "variants.tech").read_text()
    tech = parse_magic_tech(text)
    assert tech.area_cap["met1"] == 25.78
    assert tech.sheet_res["met1"] == pytest.approx(0.125)


def test_magic_garbled_height_fails():
    text = (CASES / "kit" / "variants.tech").read_text().replace("height allm1 1.3761 0.36", "height allm1 1.3761 thick")
    with pytest.raises(KitError, match="can't be read"):
        parse_magic_tech(text)


def test_magic_without_extract_fails():
    with pytest.raises(KitError, match="no extract style"):
        parse_magic_tech("tech\n  sky130A\nend\n")


def test_lef_widths_spacings(kit):
    layers = read_tech_lef(kit.path("tech_lef"))
    assert (layers["li1"].width, layers["li1"].spacing) == (0.17, 0.17)
    assert (layers["met1"].width, layers["met1"].spacing) == (0.14, 0.14)
    assert (layers["met3"].width, layers["met3"].spacing) == (0.30, 0.30)
    assert layers["met2"].direction == "VERTICAL"


def test_lef_layer_without_width_fails():
    with pytest.raises(KitError, match="has no width"):
        parse_tech_lef("LAYER met9\n  TYPE ROUTING ;\n  DIRECTION VERTICAL ;\n  SPACING 0.2 ;\nEND met9\n")


def test_tracks_pitch_follows_direction(kit):
    tracks = read_tracks(kit.path("tracks"))
    assert routing_pitch(tracks, "met1", "HORIZONTAL") == 0.34
    assert routing_pitch(tracks, "met2", "VERTICAL") == 0.46
    assert routing_pitch(tracks, "met3", "HORIZONTAL") == 0.68
    # Unequal X and Y pitches pick by direction, in both orders
    both = parse_tracks("lx X 0.1 0.5\nlx Y 0.1 0.7\n")
    assert routing_pitch(both, "lx", "VERTICAL") == 0.5
    assert routing_pitch(both, "lx", "HORIZONTAL") == 0.7


def test_tracks_garbled_line_fails():
    with pytest.raises(KitError, match="line 2"):
        parse_tracks("met1 X 0.17 0.34\nmet1 Z 0.17\n")


def test_missing_kit_file_fails(pdk_root):
    with pytest.raises(KitError, match="missing"):
        open_kit("sky130A", {"magic_tech": "libs.tech/magic/no_such.tech"}, root=pdk_root)


def test_unknown_kit_fails(pdk_root):
    with pytest.raises(KitError, match="no kit named nokit"):
        open_kit("nokit", {"magic_tech": "libs.tech/magic/sky130A.tech"}, root=pdk_root)


def test_unreadable_paths_fail(tmp_path):
    for reader in (read_magic_tech, read_tech_lef, read_tracks):
        with pytest.raises(KitError):
            reader(tmp_path / "absent")


def test_manifest_is_relative_with_hash(kit):
    rows = kit.manifest()
    assert {role for role, _, _ in rows} >= {"magic_tech", "tech_lef", "tracks"}
    for _, path, digest in rows:
        assert path.startswith("sky130A/")
        assert len(digest) == 64


def test_width_bias_of_the_kit(kit):
    from suvira.kit.rc_models import read_width_bias

    bias = read_width_bias(kit.path("rc_models"), ["li1", "met1", "met2", "met3"])
    assert bias == {"li1": pytest.approx(0.017), "met1": pytest.approx(-0.039),
                    "met2": pytest.approx(-0.039), "met3": pytest.approx(-0.025)}


def test_width_bias_units_and_errors():
    from suvira.kit.rc_models import parse_width_bias

    text = (CASES / "kit" / "width_bias.spice").read_text()
    bias = parse_width_bias(text, ["li1", "met1", "met2"])
    assert bias == {"li1": pytest.approx(0.017), "met1": pytest.approx(-0.039), "met2": pytest.approx(-0.025)}
    with pytest.raises(KitError, match="met3"):
        parse_width_bias(text, ["met3"])
    with pytest.raises(KitError, match="not a length"):
        parse_width_bias(text.replace("-39n", "-39q"), ["met1"])


def test_lef_spacing_table_and_plain_spacing():
    text = (CASES / "kit" / "layers.lef").read_text()
    layers = parse_tech_lef(text)
    assert (layers["mtable"].width, layers["mtable"].spacing, layers["mtable"].thickness) == (0.14, 0.15, 0.35)
    assert (layers["mplain"].width, layers["mplain"].spacing) == (0.3, 0.32)
    assert "via" not in layers


def test_lef_garbled_width_fails():
    text = (CASES / "kit" / "layers.lef").read_text().replace("WIDTH 0.3 ;", "WIDTH wide ;")
    with pytest.raises(KitError, match="mplain"):
        parse_tech_lef(text)
