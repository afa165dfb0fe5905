import pytest

from holdcell.template import TemplateError, derive, kit_pitch
from conftest import Overridden

X1 = {"wn": 1.0, "wp": 2.2, "gap_tracks": 3}


def test_row_of_the_kit(kit_table):
    template = derive(kit_table, X1)
    assert template.pitches_in_row == 14
    assert template.height == 5880
    assert template.site_width == 480
    assert template.rail_width == 320
    assert template.gap_tracks == (4, 5, 6)
    assert (template.n_bottom, template.n_top, template.p_bottom, template.p_top) == (340, 1340, 3060, 5260)
    assert template.nwell_y == 2200 and template.psd_y == 2200
    assert template.gate_length == 450


def test_pitches_of_the_kit(kit_table):
    pitches = derive(kit_table, X1).pitches
    assert (pitches.contacted, pitches.uncontacted, pitches.broken, pitches.edge) == (830, 700, 1340, 835)


def test_tap_policy(kit_table):
    template = derive(kit_table, X1)
    assert template.tap_width == 1920
    assert template.tap_distance == 38000


def test_rule_names_recorded(kit_table):
    sources = derive(kit_table, X1).sources
    assert "Cnt.f" in sources["contacted"]
    assert sources["nwell_y"] == ["NW.c1", "NW.d1"]


def test_more_gap_tracks_grow_the_row(kit_table):
    heights = [derive(kit_table, dict(X1, gap_tracks=tracks)).pitches_in_row for tracks in (2, 3, 4)]
    assert heights == [13, 14, 15]


def test_gate_length_is_the_longer_in_both_orders(kit_table):
    for nmos, pmos in ((0.45, 0.5), (0.5, 0.45)):
        table = Overridden(kit_table, gate_length_nmos_hv=nmos, gate_length_pmos_hv=pmos)
        assert derive(table, X1).gate_length == 500


def test_width_off_grid(kit_table):
    with pytest.raises(TemplateError, match="grid"):
        derive(kit_table, dict(X1, wn=1.001))


def test_width_below_activ_width(kit_table):
    with pytest.raises(TemplateError, match="least Activ width"):
        derive(kit_table, dict(X1, wn=0.145))
    assert derive(kit_table, dict(X1, wn=0.15)).n_top == 490


def test_psd_window_closed(kit_table):
    table = Overridden(kit_table, psd_space_ngate_tgo=0.9, psd_enclosure_pgate_tgo=0.9)
    with pytest.raises(TemplateError, match="pSD"):
        derive(table, dict(X1, gap_tracks=1))


def lef_with_pitch(tmp_path, pitch):
    path = tmp_path / "tech.lef"
    path.write_text(
        f"LAYER Metal1\n  TYPE ROUTING ;\n  PITCH {pitch} ;\nEND Metal1\n"
        "LAYER Metal2\n  TYPE ROUTING ;\n  PITCH 0.48 ;\nEND Metal2\n"
    )
    return path


def test_metal1_pitch_just_below_via_landing(kit_table, tmp_path):
    # a Via1 landing (0.21) beside a minimum wire (0.16) at 0.18 needs 0.365
    with pytest.raises(TemplateError, match="Metal1 pitch"):
        derive(kit_table, X1, lef_with_pitch(tmp_path, 0.36))
    assert derive(kit_table, X1, lef_with_pitch(tmp_path, 0.365)).metal1_pitch == 365


def test_missing_lef(kit_table, tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        derive(kit_table, X1, tmp_path / "none.lef")


def test_lef_without_pitch(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("LAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\n")
    with pytest.raises(TemplateError, match="no PITCH for Metal1"):
        kit_pitch("Metal1", path)
