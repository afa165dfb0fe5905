import itertools
import re
from dataclasses import replace

import pytest

from holdcell.place import PitchError
from holdcell.rules import MissingRelation
from holdcell.template import TemplateError, check, derive, kit_pitch
from conftest import Overridden

X1 = {"wn": 1.0, "wp": 2.2, "gap_tracks": 3}

# an Act.b up to 0.8 um keeps two uncontacted pitches over a break (0.45 + 2 * 0.32 + 0.8)
WIDE_ACTIV_SPACE = {"gate_space_hv": 0.5}


def test_row_of_the_kit(kit_table):
    template = derive(kit_table, X1)
    assert template.pitches_in_row == 13
    assert template.height == 5460
    assert template.site_width == 480
    assert template.rail_width == 270
    assert template.gap_tracks == (4, 5, 6)
    assert template.rail_margin == 270
    assert (template.n_bottom, template.n_top, template.p_bottom, template.p_top) == (270, 1270, 2990, 5190)
    # midway between NW.d1.dig above 1.27 and NW.c1.dig below 2.99
    assert template.nwell_y == 2130 and template.psd_y == 2130
    assert (template.nwell_past, template.psd_past, template.tgo_past) == (310, 310, 340)
    assert template.edge_clearance == 105
    assert template.activ_enclosure_cont == 50
    assert template.gate_length == 450


def test_pitches_of_the_kit(kit_table):
    pitches = derive(kit_table, X1).pitches
    # end extension 0.11 + 0.16 + 0.05 = 0.32, broken 0.45 + 2 * 0.32 + 0.21, edge 0.225 + 0.32 + 0.105
    assert (pitches.contacted, pitches.uncontacted, pitches.broken, pitches.edge) == (830, 700, 1300, 650)


def test_stepped_pitch_of_the_kit(kit_table):
    # gate length 0.45 + Act.c 0.23 + Gat.d 0.07, below the contacted pitch of the kit
    template = derive(kit_table, X1)
    assert template.pitches.stepped == 750
    assert template.sources["stepped"] == ["Act.c", "Gat.a3", "Gat.a4", "Gat.d"]


@pytest.mark.parametrize("changes, stepped", [
    ({"gatpoly_activ_space": 0.075}, 755),
    ({"activ_sd_extension": 0.235}, 755),
    ({"gate_length_nmos_hv": 0.5}, 800),
    ({"gate_length_pmos_hv": 0.5}, 800),
    ({"gatpoly_activ_space": 0.62}, 1300),
])
def test_stepped_pitch_one_grid_step_past_the_kit(kit_table, changes, stepped):
    assert derive(Overridden(kit_table, **changes), X1).pitches.stepped == stepped


def test_stepped_pitch_past_the_broken_pitch(kit_table):
    # 0.45 + 0.23 + 0.625 is one grid step past the 1.30 um break
    with pytest.raises(PitchError, match="stepped pitch 1305 exceeds broken pitch 1300"):
        derive(Overridden(kit_table, gatpoly_activ_space=0.625), X1)


def test_stepped_pitch_needs_its_rules(kit_table):
    for name in ("activ_sd_extension", "gatpoly_activ_space"):
        with pytest.raises(TemplateError, match=name):
            derive(Overridden(kit_table, **{name: 0.0701}), X1)
        with pytest.raises(MissingRelation, match=name):
            derive(Without(kit_table, **{name: None}), X1)


def test_tap_policy(kit_table):
    template = derive(kit_table, X1)
    # NWell tie 0.31 + 0.03 from the side, substrate tie 0.18 - 0.105 + 0.18
    assert (template.tap_ntie_margin, template.tap_ptie_margin) == (340, 255)
    # 2 * 0.34 + 0.26 = 0.94 fits in 2 sites, and 40 - 0.96 rounds down to 39
    assert template.tap_width == 960
    assert template.tap_distance == 39000


def test_rule_names_recorded(kit_table):
    sources = derive(kit_table, X1).sources
    assert "Cnt.f" in sources["contacted"]
    assert sources["nwell_y"] == ["NW.c1.dig", "NW.d1.dig"]
    assert sources["rail_margin"] == ["Act.b", "Gat.b", "Gat.b1", "Gat.c"]
    assert sources["rail_width"] == ["M1.b", "M1.e", "V1.a", "V1.c"]
    assert {"pSD.d", "pSD.d1", "NW.e1.dig", "Cnt.c.digibnd"} <= set(sources["tap_width"])
    assert {"Gat.d", "Cnt.d", "Cnt.e"} <= set(sources["gap_tracks"])


def test_more_gap_tracks_grow_the_row(kit_table):
    heights = [derive(kit_table, dict(X1, gap_tracks=tracks)).pitches_in_row for tracks in (2, 3, 4)]
    assert heights == [12, 13, 14]


def test_gate_length_is_the_longer_in_both_orders(kit_table):
    for nmos, pmos in ((0.45, 0.5), (0.5, 0.45)):
        table = Overridden(kit_table, gate_length_nmos_hv=nmos, gate_length_pmos_hv=pmos)
        assert derive(table, X1).gate_length == 500


def test_rail_margin_is_the_largest_in_every_order(kit_table):
    # half of Act.b, half of Gat.b1, and Gat.c plus half of the kit's Gat.b (0.09)
    for first, second, third in itertools.permutations((300, 290, 280)):
        table = Overridden(kit_table, activ_space=2 * first / 1000, gate_space_hv=2 * second / 1000,
                           gatpoly_endcap=(third - 90) / 1000)
        template = derive(table, X1)
        assert template.rail_margin == template.n_bottom == template.height - template.p_top == 300

        # one grid step less on either side breaks the rule behind the largest term
        name = {first: "Act.b", second: "Gat.b1", third: "Gat.c, Gat.b"}[300]
        for changes in ({"n_bottom": 295}, {"p_top": template.p_top + 5}):
            with pytest.raises(TemplateError, match=f"breaks {re.escape(name)}$"):
                check(replace(template, **changes), table)


def test_rail_margin_halves_round_up(kit_table):
    # 0.575 / 2 and 0.185 / 2 are off the grid; a wider Act.b needs Gat.b1 wide enough to keep
    # two uncontacted pitches over a break
    assert derive(Overridden(kit_table, activ_space=0.575, gate_space_hv=0.39), X1).rail_margin == 290
    assert derive(Overridden(kit_table, gate_space_hv=0.575), X1).rail_margin == 290
    assert derive(Overridden(kit_table, gatpoly_space=0.185), X1).rail_margin == 275


def test_thick_oxide_past_is_the_larger_in_both_orders(kit_table):
    for gate, activ, past in ((0.34, 0.27, 340), (0.3, 0.36, 360)):
        table = Overridden(kit_table, tgo_extension_gate=gate, tgo_extension_activ=activ)
        assert derive(table, X1).tgo_past == past


def test_wells_past_follow_nw_c1_dig(kit_table):
    template = derive(Overridden(kit_table, nwell_enclosure_pactiv_tgo_digibnd=0.35), X1)
    assert (template.nwell_past, template.psd_past) == (350, 350)
    # the analog NW.c1 (0.62) takes no part
    template = derive(Overridden(kit_table, nwell_enclosure_pactiv_tgo=0.9), X1)
    assert (template.nwell_past, template.psd_past, template.pitches_in_row) == (310, 310, 13)


# each margin one grid step inside its rule, then at the rule's limit
MARGINS = [
    ("rail margin at the bottom", {"n_bottom": 265}, {"n_bottom": 270}, "Gat.c, Gat.b"),
    ("rail margin at the top", {"p_top": 5195}, {"p_top": 5190}, "Gat.c, Gat.b"),
    # a smaller edge clearance also brings a neighbour's NMOS nearer the tap's substrate tie
    # (pSD.d), so that margin is widened here
    ("edge clearance", {"edge_clearance": 100, "tap_ptie_margin": 260},
     {"edge_clearance": 105, "tap_ptie_margin": 260}, "Act.b"),
    # 0.31 - 0.105 at the side, 0.31 - 0.27 at the top once the side is out of the way
    ("nwell past the side", {"nwell_past": 200}, {"nwell_past": 205}, "NW.c1.dig"),
    ("nwell past the top", {"edge_clearance": 275, "nwell_past": 35},
     {"edge_clearance": 275, "nwell_past": 40}, "NW.c1.dig"),
    ("nwell edge above the N diffusion", {"nwell_y": 1575}, {"nwell_y": 1580}, "NW.d1.dig"),
    ("nwell edge below the P diffusion", {"nwell_y": 2685}, {"nwell_y": 2680}, "NW.c1.dig"),
    # 0.18 - 0.105 at the side; past 0.31 the tap's NWell tie no longer keeps pSD.d1
    ("psd past the side", {"psd_past": 70}, {"psd_past": 75}, "pSD.c"),
    ("psd past into the tap", {"psd_past": 315}, {"psd_past": 310}, "pSD.d1"),
    ("psd edge above the N gates", {"psd_y": 1665}, {"psd_y": 1670}, "pSD.j1"),
    ("psd edge below the P gates", {"psd_y": 2595}, {"psd_y": 2590}, "pSD.i1"),
    # 0.27 - 0.105 at the side, 0.34 - 0.27 at the rails once the side is out of the way
    ("thick oxide past the side", {"tgo_past": 160}, {"tgo_past": 165}, "TGO.a"),
    ("thick oxide past the rails", {"edge_clearance": 275, "tgo_past": 65},
     {"edge_clearance": 275, "tgo_past": 70}, "TGO.c"),
    # 0.42 - 0.105 - 0.18 leaves half a rail of 0.135; a 0.44 pitch takes M1.b out of the way
    ("rail beside a pin on track 1", {"rail_width": 275}, {"rail_width": 270}, "M1.b"),
    ("rail at the M1.e width", {"metal1_pitch": 440, "rail_width": 305},
     {"metal1_pitch": 440, "rail_width": 300}, "M1.e"),
    ("tap NWell tie", {"tap_ntie_margin": 335}, {"tap_ntie_margin": 340}, "pSD.d1"),
    ("tap substrate tie", {"tap_ptie_margin": 250}, {"tap_ptie_margin": 255}, "pSD.d"),
]


@pytest.mark.parametrize("inside, limit, name", [case[1:] for case in MARGINS], ids=[case[0] for case in MARGINS])
def test_check_refuses_a_margin_one_step_inside_its_rule(kit_table, inside, limit, name):
    template = derive(kit_table, X1)
    with pytest.raises(TemplateError, match=f"row template breaks {re.escape(name)}$"):
        check(replace(template, **inside), kit_table)
    check(replace(template, **limit), kit_table)


def test_check_names_every_rule_broken(kit_table):
    template = replace(derive(kit_table, X1), edge_clearance=100, psd_y=1665)
    with pytest.raises(TemplateError, match=r"breaks Act\.b, pSD\.j1, pSD\.d$"):
        check(template, kit_table)


CHECKED = ("activ_space", "gate_space_hv", "gatpoly_endcap", "gatpoly_space", "nwell_enclosure_pactiv_tgo_digibnd",
           "nwell_space_nactiv_tgo_digibnd", "psd_enclosure_pactiv", "psd_space_ngate_tgo", "psd_enclosure_pgate_tgo",
           "tgo_extension_gate", "tgo_extension_activ", "metal1_space", "metal1_wide_width", "psd_space_nactiv_nwell",
           "psd_space_nactiv")


class Without(Overridden):
    def relation(self, name):
        if name in self.values:
            raise MissingRelation(f"relation {name} finds none of its rules in the deck")
        return self.table.relation(name)


@pytest.mark.parametrize("name", CHECKED)
def test_check_fails_without_a_relation(kit_table, name):
    template = derive(kit_table, X1)
    with pytest.raises(MissingRelation, match=name):
        check(template, Without(kit_table, **{name: None}))
    with pytest.raises(TypeError):
        check(template, Overridden(kit_table, **{name: None}))


@pytest.mark.parametrize("changes, field, name", [
    ({"nwell_enclosure_ntie_tgo_digibnd": 0.7}, "tap_ntie_margin", "NW.e1.dig"),
    (dict(activ_space=0.8, **WIDE_ACTIV_SPACE), "tap_ntie_margin", "Act.b"),
    (dict(activ_space=0.8, **WIDE_ACTIV_SPACE), "tap_ptie_margin", "Act.b"),
])
def test_check_refuses_a_tap_margin_below_its_other_terms(kit_table, changes, field, name):
    # derive gives 0.7 - 0.31 = 0.39 and 0.8 / 2 = 0.4, well above pSD.d1 and pSD.d
    table = Overridden(kit_table, **changes)
    template = derive(table, X1)
    with pytest.raises(TemplateError, match=re.escape(name)):
        check(replace(template, **{field: getattr(template, field) - 5}), table)


def test_end_extension_is_the_larger_in_both_orders(kit_table):
    # Act.c against Cnt.f + Cnt.a + Cnt.c.digibnd (0.11 + 0.16 + 0.05 in the kit)
    table = Overridden(kit_table, activ_sd_extension=0.325)
    assert derive(table, X1).end_extension == 325
    table = Overridden(kit_table, activ_sd_extension=0.315)
    assert derive(table, X1).end_extension == 320
    table = Overridden(kit_table, activ_sd_extension=0.315, activcont_gatpoly_space=0.1)
    assert derive(table, X1).end_extension == 315


def test_edge_clearance_is_half_of_act_b(kit_table):
    # rounded up to the grid; a wider TGO.a widens the thick oxide past the edge instead
    for space, clearance in ((0.21, 105), (0.215, 110), (0.22, 110)):
        assert derive(Overridden(kit_table, activ_space=space), X1).edge_clearance == clearance
    template = derive(Overridden(kit_table, tgo_extension_activ=0.4), X1)
    assert (template.edge_clearance, template.tgo_past) == (105, 400)


def test_tap_ntie_margin_is_the_largest_in_every_order(kit_table):
    # half of Act.b, psd_past (0.31) plus pSD.d1, and NW.e1.dig less nwell_past (0.31)
    for first, second, third in itertools.permutations((400, 390, 380)):
        table = Overridden(kit_table, activ_space=2 * first / 1000, psd_space_nactiv_nwell=(second - 310) / 1000,
                           nwell_enclosure_ntie_tgo_digibnd=(third + 310) / 1000, **WIDE_ACTIV_SPACE)
        assert derive(table, X1).tap_ntie_margin == 400


def test_tap_ptie_margin_is_the_larger_in_both_orders(kit_table):
    # half of Act.b against pSD.d less half of Act.b plus pSD.c
    assert derive(kit_table, X1).tap_ptie_margin == 255
    wide = Overridden(kit_table, activ_space=0.8, **WIDE_ACTIV_SPACE)
    assert derive(wide, X1).tap_ptie_margin == 400
    # pSD.d below half of Act.b leaves pSD.c alone, which holds the tie's pSD inside the tap
    wide = Overridden(kit_table, activ_space=0.8, psd_enclosure_pactiv=0.5, **WIDE_ACTIV_SPACE)
    assert derive(wide, X1).tap_ptie_margin == 500


def test_tap_width_takes_the_larger_margin_in_whole_sites(kit_table):
    # 2 * margin + 0.26 against 0.96 um, for either margin
    for changes, width in (({"psd_space_nactiv_nwell": 0.04}, 960), ({"psd_space_nactiv_nwell": 0.045}, 1440),
                           ({"psd_space_nactiv": 0.275}, 960), ({"psd_space_nactiv": 0.28}, 1440)):
        assert derive(Overridden(kit_table, **changes), X1).tap_width == width


def test_pin_width_is_the_larger_in_both_orders(kit_table, tmp_path):
    # a Via1 landing (0.21) against the least Metal1 width; the wider wire needs a wider
    # Metal1 pitch, so that a 0.3 um rail keeps M1.b from a pin on track 1
    assert derive(kit_table, X1).pin_width == 210
    table = Overridden(kit_table, metal1_width=0.25)
    assert derive(table, X1, lef_with_pitch(tmp_path, 0.455)).pin_width == 250


def test_rail_keeps_m1_b_from_a_pin_wider_than_a_via1_landing(kit_table):
    # 2 * (0.42 - 0.125 - 0.16) = 0.27 um leaves M1.b from a 0.25 um pin on track 1
    template = derive(Overridden(kit_table, metal1_width=0.25, metal1_space=0.16), X1)
    assert (template.pin_width, template.rail_width) == (250, 270)


def test_rail_width_follows_each_input(kit_table, tmp_path):
    # 2 * (pitch - landing / 2 - M1.b) against the M1.e width, each down to 2 grid steps
    assert derive(kit_table, X1).rail_width == 270
    assert derive(Overridden(kit_table, metal1_space=0.175), X1).rail_width == 280
    assert derive(Overridden(kit_table, metal1_space=0.185), X1).rail_width == 260
    assert derive(Overridden(kit_table, via1_size=0.18), X1).rail_width == 280
    assert derive(Overridden(kit_table, metal1_enclosure_via1=0.015), X1).rail_width == 260
    assert derive(kit_table, X1, lef_with_pitch(tmp_path, 0.425)).rail_width == 280
    # a 0.205 landing takes 0.103 of the pitch: 2 * 0.137 = 0.274
    assert derive(Overridden(kit_table, via1_size=0.185), X1).rail_width == 270
    # the least Metal1 width takes no part
    assert derive(Overridden(kit_table, metal1_width=0.15), X1).rail_width == 270


def test_rail_width_is_the_smaller_in_both_orders(kit_table):
    # 0.27 from the pitch against the M1.e width
    assert derive(Overridden(kit_table, metal1_wide_width=0.285), X1).rail_width == 270
    assert derive(Overridden(kit_table, metal1_wide_width=0.265), X1).rail_width == 260
    assert derive(Overridden(kit_table, metal1_wide_width=0.275), X1).rail_width == 270


def test_rail_just_past_a_via1_landing(kit_table):
    # a 0.24 landing leaves 2 * (0.42 - 0.12 - 0.18) = 0.24, a 0.245 landing 0.23; an M2.b of
    # 0.16 keeps the wider Metal2 landings along the tracks within the pitch
    table = Overridden(kit_table, via1_size=0.225, metal2_space=0.16)
    with pytest.raises(TemplateError, match="rail cannot land a Via1"):
        derive(table, X1)
    assert derive(Overridden(kit_table, via1_size=0.22, metal2_space=0.16), X1).rail_width == 240

    # the M1.e width snapped down below the 0.21 landing
    with pytest.raises(TemplateError, match="rail cannot land a Via1"):
        derive(Overridden(kit_table, metal1_wide_width=0.205), X1)
    assert derive(Overridden(kit_table, metal1_wide_width=0.21), X1).rail_width == 210


def test_width_off_grid(kit_table):
    for key in ("wn", "wp"):
        on = X1[key]
        for width in (on + 0.001, on + 0.004, on + 0.0004):
            with pytest.raises(TemplateError, match="grid"):
                derive(kit_table, dict(X1, **{key: width}))
        for width in (on, on + 0.005):
            assert derive(kit_table, dict(X1, **{key: width})).max_finger[key[1]] == round(width * 1000)


def test_width_below_activ_width(kit_table):
    for key in ("wn", "wp"):
        with pytest.raises(TemplateError, match="least Activ width"):
            derive(kit_table, dict(X1, **{key: 0.145}))
    assert derive(kit_table, dict(X1, wn=0.15)).n_top == 420
    assert derive(kit_table, dict(X1, wp=0.15)).max_finger["p"] == 150


def test_missing_or_garbled_config(kit_table):
    for key in ("wn", "wp", "gap_tracks"):
        config = {k: v for k, v in X1.items() if k != key}
        with pytest.raises(TemplateError, match=key):
            derive(kit_table, config)
    for tracks in (0, -1, "three", 2.5):
        with pytest.raises(TemplateError, match="gap_tracks"):
            derive(kit_table, dict(X1, gap_tracks=tracks))


def test_rule_value_off_grid(kit_table):
    with pytest.raises(TemplateError, match="cont_size"):
        derive(Overridden(kit_table, cont_size=0.163), X1)


def test_gate_contact_pad_keeps_gatpoly_from_the_n_diffusion(kit_table):
    # the pad on track 4 starts at 1.68 - 0.08 - 0.07 = 1.53, 0.26 um above the N diffusion
    rows = []
    for space in (0.26, 0.265):
        template = derive(Overridden(kit_table, gatpoly_activ_space=space), X1)
        rows.append((template.pitches_in_row, template.gap_tracks))
    assert rows == [(13, (4, 5, 6)), (14, (5, 6, 7))]


def test_gate_contact_pad_keeps_gatpoly_from_the_p_diffusion(kit_table):
    # a 2.4 um PMOS starts at 2.79, 0.12 um above the pad on track 6, which ends at 2.52 + 0.15
    rows = []
    for space in (0.12, 0.125):
        template = derive(Overridden(kit_table, gatpoly_activ_space=space), dict(X1, wp=2.4))
        rows.append((template.pitches_in_row, template.gap_tracks))
    assert rows == [(13, (4, 5, 6)), (14, (4, 5, 6))]


def test_psd_edge_held_between_its_limits(kit_table):
    # the NWell edge is at 2.13 um, pSD.j1 from the N gates at 1.27 + x, pSD.i1 below the P gates at 2.99 - x
    for space, edge in ((0.86, 2130), (0.865, 2135), (0.9, 2170)):
        assert derive(Overridden(kit_table, psd_space_ngate_tgo=space), X1).psd_y == edge
    for enclosure, edge in ((0.86, 2130), (0.865, 2125), (0.9, 2090)):
        assert derive(Overridden(kit_table, psd_enclosure_pgate_tgo=enclosure), X1).psd_y == edge


def test_row_height_limit_of_100_pitches(kit_table):
    # a wire on track 6 needs the P diffusion from 2.52 + 0.08 + 0.18 = 2.78 um, and 100 pitches
    # put its top at 42 - 0.27 um
    assert derive(kit_table, dict(X1, wp=38.95)).pitches_in_row == 100
    for width in (38.955, 41.0):
        with pytest.raises(TemplateError, match="100 Metal1 pitches"):
            derive(kit_table, dict(X1, wp=width))


def test_psd_window_closed(kit_table):
    table = Overridden(kit_table, psd_space_ngate_tgo=0.9, psd_enclosure_pgate_tgo=0.9)
    with pytest.raises(TemplateError, match="pSD"):
        derive(table, dict(X1, gap_tracks=1))


def lef_with_pitch(tmp_path, pitch, metal2=0.48):
    path = tmp_path / "tech.lef"
    path.write_text(
        f"LAYER Metal1\n  TYPE ROUTING ;\n  PITCH {pitch} ;\nEND Metal1\n"
        f"LAYER Metal2\n  TYPE ROUTING ;\n  PITCH {metal2} ;\nEND Metal2\n"
    )
    return path


def test_metal1_pitch_just_below_via_landing(kit_table, tmp_path):
    # a Via1 landing (0.21) beside a minimum wire (0.16) at 0.18 needs 0.365, and a rail
    # as wide as the landing needs 0.21 + 0.18 = 0.39; an M2.b of 0.16 keeps Metal2 along
    # the tracks (0.36) out of the way
    table = Overridden(kit_table, metal2_space=0.16)
    with pytest.raises(TemplateError, match="Metal1 pitch of the technology LEF is below the via-landing pitch"):
        derive(table, X1, lef_with_pitch(tmp_path, 0.36))
    for pitch in (0.365, 0.385):
        with pytest.raises(TemplateError, match="rail cannot land a Via1"):
            derive(table, X1, lef_with_pitch(tmp_path, pitch))
    template = derive(table, X1, lef_with_pitch(tmp_path, 0.39))
    assert (template.metal1_pitch, template.rail_width) == (390, 210)


@pytest.mark.parametrize("changes, held", [
    # a Metal2 landing long in x (0.10 um each side of the track), M2.b and half a line: 0.42 um
    ({}, True),
    ({"metal2_space": 0.22}, True),
    ({"metal2_space": 0.225}, False),
    # a wider landing also widens the line
    ({"metal2_enclosure_via1": 0.01}, True),
    ({"metal2_enclosure_via1": 0.015}, False),
    ({"metal2_width": 0.22}, True),
    ({"metal2_width": 0.23}, False),
])
def test_metal1_pitch_holds_a_landing_beside_metal2_along_the_next_track(kit_table, changes, held):
    table = Overridden(kit_table, **changes)
    if held:
        assert derive(table, X1).metal1_pitch == 420
    else:
        with pytest.raises(TemplateError, match="below the pitch of a Metal2 landing beside Metal2 along"):
            derive(table, X1)


def test_metal1_pitch_one_step_below_metal2_along_the_tracks(kit_table, tmp_path):
    with pytest.raises(TemplateError, match="below the pitch of a Metal2 landing"):
        derive(kit_table, X1, lef_with_pitch(tmp_path, 0.405))
    assert derive(kit_table, X1, lef_with_pitch(tmp_path, 0.41)).metal1_pitch == 410


def test_metal2_pitch_just_below_via_landing(kit_table, tmp_path):
    # a Via1 landing on Metal2 (0.2) beside a minimum wire (0.2) at 0.21 needs 0.41
    with pytest.raises(TemplateError, match="Metal2 pitch"):
        derive(kit_table, X1, lef_with_pitch(tmp_path, 0.42, 0.405))
    assert derive(kit_table, X1, lef_with_pitch(tmp_path, 0.42, 0.41)).site_width == 410


def test_pitch_off_grid(kit_table, tmp_path):
    for metal1, metal2 in ((0.421, 0.48), (0.42, 0.481)):
        with pytest.raises(TemplateError, match="grid"):
            derive(kit_table, X1, lef_with_pitch(tmp_path, metal1, metal2))
    assert derive(kit_table, X1, lef_with_pitch(tmp_path, 0.425, 0.485)).height == 13 * 425


def test_missing_lef(kit_table, tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        derive(kit_table, X1, tmp_path / "none.lef")


def test_lef_without_pitch(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("LAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\n")
    with pytest.raises(TemplateError, match="no PITCH for Metal1"):
        kit_pitch("Metal1", path)
