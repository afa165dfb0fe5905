from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from holdcell import __main__ as driver
from holdcell.columns import Column, Finger
from holdcell.draw import LAYERS, DrawMiss, check_metal, fill_cell, logic_cell, on_grid, tap_cell, write_gds
from holdcell.layers import read_layer_map
from holdcell.netlist import read_spice
from holdcell.place import Placement, Slot, place
from holdcell.route import RouteMiss, Rules, Shape, box_distance, diffusion
from holdcell.template import derive
from conftest import Overridden

# the kit's values of every rule the check reads
RULES = Rules(grid=5, wire=160, metal1_space=180, metal1_area=90000, metal1_wide_width=300, metal1_wide_space=220,
              metal1_wide_run=1000, cont=160, cont_space=180, cont_endcap=50, poly_width=130, poly_enclosure=70,
              poly_space=180, via=190, via_space=220, via_landing=(290, 210), via_enclosure=(50, 10),
              metal2_width=200, metal2_space=210, metal2_area=144000, metal2_enclosure=(50, 5),
              metal2_wide_width=390, metal2_wide_space=240, metal2_wide_run=1000, edge_keepout=90,
              gate_activ_space=70, activ_extension=230)


def wire(net, x1, y1, x2, y2, layer="metal1"):
    return Shape(layer, (x1, y1, x2, y2), net)


def test_rules_are_the_kits(kit_table):
    template = derive(kit_table, driver.Project(PROJECT).library()["template"])
    assert Rules.from_table(kit_table, template) == RULES


def test_space_just_past_the_limit():
    with pytest.raises(DrawMiss, match="Metal1 space 179"):
        check_metal("c", [wire("A", 0, 0, 1000, 160), wire("B", 0, 339, 1000, 499)], RULES)
    check_metal("c", [wire("A", 0, 0, 1000, 160), wire("B", 0, 340, 1000, 500)], RULES)


def test_space_is_euclidean_at_corners():
    # 127 nm in x and y is 179.6 nm across the corner
    with pytest.raises(DrawMiss, match="Metal1 space"):
        check_metal("c", [wire("A", 0, 0, 600, 160), wire("B", 727, 287, 1327, 447)], RULES)
    check_metal("c", [wire("A", 0, 0, 600, 160), wire("B", 728, 288, 1328, 448)], RULES)


def test_notch_within_a_net():
    # two pieces of A joined far away leave 175 nm between them, which the deck measures too
    pieces = [wire("A", 0, 0, 1000, 160), wire("A", 0, 335, 1000, 495), wire("A", 0, 0, 160, 495)]
    with pytest.raises(DrawMiss, match="Metal1 space 175 nm < 180 within net A"):
        check_metal("c", pieces, RULES)
    pieces = [wire("A", 0, 0, 1000, 160), wire("A", 0, 340, 1000, 500), wire("A", 0, 0, 160, 500)]
    check_metal("c", pieces, RULES)


def metal2(net, x1, y1, x2, y2):
    return wire(net, x1, y1, x2, y2, "metal2")


def via(net, x, y):
    return wire(net, x - 95, y - 95, x + 95, y + 95, "via1")


# a Metal1 wire of its own net, so that a case with no Metal1 of interest is still checked
ELSEWHERE = [wire("C", 5000, 0, 6000, 160)]


def hop(net, x, y, below=(50, 10), above=(50, 5)):
    """Two Metal1 wires of one net joined by Metal2 across two tracks, with the given endcap and
    side enclosures of the vias."""
    top = y + 840
    shapes = [metal2(net, x - 95 - above[1], y - 95 - above[0], x + 95 + above[1], top + 95 + above[0]),
              via(net, x, y), via(net, x, top)]
    for level in (y, top):
        shapes.append(wire(net, x - 95 - below[0], level - 95 - below[1], x + 95 + below[0], level + 95 + below[1]))
        shapes.append(wire(net, x - 700, level - 80, x + 700, level + 80))
    return shapes


def test_metal2_hop_passes():
    check_metal("c", hop("A", 1000, 1000), RULES)


def test_metal2_space_just_past_the_limit():
    with pytest.raises(DrawMiss, match="Metal2 space 209"):
        check_metal("c", ELSEWHERE + [metal2("A", 0, 0, 200, 1000), metal2("B", 409, 0, 609, 1000)], RULES)
    check_metal("c", ELSEWHERE + [metal2("A", 0, 0, 200, 1000), metal2("B", 410, 0, 610, 1000)], RULES)


def test_metal2_area_just_past_the_limit():
    # 0.20 by 0.72 um is 0.144 um2, 0.715 um is 5 nm short
    with pytest.raises(DrawMiss, match="Metal2 area of A 143000"):
        check_metal("c", ELSEWHERE + [metal2("A", 0, 0, 200, 715)], RULES)
    check_metal("c", ELSEWHERE + [metal2("A", 0, 0, 200, 720)], RULES)


def cont(net, x, y):
    return Shape("cont", (x - 80, y - 80, x + 80, y + 80), net)


@pytest.mark.parametrize("nets", [("A", "A"), ("A", "B")])
def test_contact_space_just_past_the_limit(nets):
    bar = [wire("A", 0, 0, 2000, 160), wire("B", 0, 600, 2000, 760)]
    with pytest.raises(DrawMiss, match="Cont space 175 nm < 180"):
        check_metal("c", bar + [cont(nets[0], 400, 80), cont(nets[1], 735, 80)], RULES)
    check_metal("c", bar + [cont(nets[0], 400, 80), cont(nets[1], 740, 80)], RULES)


def test_contacts_that_overlap_in_part_are_refused():
    # two gate contacts of one net drawn 15 nm into each other read as one oblong contact
    bar = [wire("A", 0, 0, 2000, 160)]
    with pytest.raises(DrawMiss, match=r"Cont at \(320, 0, 480, 160\) touches or overlaps Cont at \(465, 0, 625, 160\)"):
        check_metal("c", ELSEWHERE + bar + [cont("A", 400, 80), cont("A", 545, 80)], RULES)
    check_metal("c", ELSEWHERE + bar + [cont("A", 400, 80), cont("A", 400, 80)], RULES)


def test_via_space_just_past_the_limit():
    bars = [wire("A", 0, 0, 2000, 210), metal2("A", 0, -5, 2000, 215)]
    with pytest.raises(DrawMiss, match="Via1 space 219"):
        check_metal("c", bars + [via("A", 400, 105), via("A", 809, 105)], RULES)
    check_metal("c", bars + [via("A", 400, 105), via("A", 810, 105)], RULES)


@pytest.mark.parametrize("below, above, layer", [((45, 10), (50, 5), "Metal1"), ((50, 5), (50, 5), "Metal1"),
                                                  ((50, 10), (45, 5), "Metal2"), ((50, 10), (50, 0), "Metal2")])
def test_via_enclosure_just_past_the_limit(below, above, layer):
    with pytest.raises(DrawMiss, match=f"{layer} encloses Via1 of A"):
        check_metal("c", hop("A", 1000, 1000, below, above), RULES)


def test_via_on_another_net():
    shapes = hop("A", 1000, 1000)
    shapes[1] = via("B", 1000, 1000)
    with pytest.raises(DrawMiss, match="Via1 of B at .* on Metal1 of A"):
        check_metal("c", shapes, RULES)


def test_open_across_metal2():
    # without its vias the hop leaves A in three pieces
    with pytest.raises(DrawMiss, match="open: net A is in 3 pieces"):
        check_metal("c", [s for s in hop("A", 1000, 1000) if s.layer != "via1"], RULES)


# wide metal, one grid step past each of its three limits

def wide_pair(width, space, run, layer="metal1"):
    return [wire("A", 0, 0, 2000, width, layer), wire("B", 0, width + space, run, width + space + 200, layer)]


def test_metal1_wide_space_just_past_the_limit():
    with pytest.raises(DrawMiss, match="Metal1 wide-metal space 215 nm < 220"):
        check_metal("c", wide_pair(305, 215, 1005), RULES)
    check_metal("c", wide_pair(305, 220, 1005), RULES)
    check_metal("c", wide_pair(300, 215, 1005), RULES)
    check_metal("c", wide_pair(305, 215, 1000), RULES)


def test_metal2_wide_space_just_past_the_limit():
    with pytest.raises(DrawMiss, match="Metal2 wide-metal space 235 nm < 240"):
        check_metal("c", ELSEWHERE + wide_pair(395, 235, 1005, "metal2"), RULES)
    check_metal("c", ELSEWHERE + wide_pair(395, 240, 1005, "metal2"), RULES)
    check_metal("c", ELSEWHERE + wide_pair(390, 235, 1005, "metal2"), RULES)
    check_metal("c", ELSEWHERE + wide_pair(395, 235, 1000, "metal2"), RULES)


def test_touching_nets_short():
    with pytest.raises(DrawMiss, match="Metal1 short A/B"):
        check_metal("c", [wire("A", 0, 0, 1000, 160), wire("B", 1000, 0, 2000, 160)], RULES)


def test_open_net():
    with pytest.raises(DrawMiss, match="open: net A is in 2 pieces"):
        check_metal("c", [wire("A", 0, 0, 1000, 160), wire("A", 0, 600, 1000, 760)], RULES)


def test_area_just_past_the_limit():
    with pytest.raises(DrawMiss, match="Metal1 area of A"):
        check_metal("c", [wire("A", 0, 0, 562, 160)], RULES)
    check_metal("c", [wire("A", 0, 0, 563, 160)], RULES)


def test_gatpoly_space_between_nets():
    stems = [wire("A", 0, 0, 450, 2000, "poly"), wire("B", 629, 0, 1079, 2000, "poly")]
    with pytest.raises(DrawMiss, match="GatPoly space 179"):
        check_metal("c", stems + ELSEWHERE, RULES)
    stems[1] = wire("B", 630, 0, 1080, 2000, "poly")
    check_metal("c", stems + ELSEWHERE, RULES)


def test_metal_without_net():
    with pytest.raises(DrawMiss, match="has no net"):
        check_metal("c", [wire(None, 0, 0, 1000, 160)], RULES)


def test_no_metal():
    with pytest.raises(DrawMiss, match="no Metal1"):
        check_metal("c", [], RULES)


def test_box_distance_both_orders():
    a, b = (0, 0, 100, 100), (400, 500, 500, 600)
    assert box_distance(a, b) == box_distance(b, a) == 500
    assert box_distance(a, (50, 50, 60, 60)) == -1


# cells drawn from the kit's rules

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"


def template_of(table):
    return derive(table, driver.Project(PROJECT).library()["template"])


def drawn(table, case, ports=None, widths=None):
    template = template_of(table)
    circuit = read_spice(CASES / case)
    if ports is not None:
        circuit = replace(circuit, ports=ports)
    if widths is not None:
        devices = tuple(replace(d, w=widths.get(d.kind, d.w)) for d in circuit.devices)
        circuit = replace(circuit, devices=devices)
    placement = place(circuit, driver.column_options(circuit, template), template.pitches)
    shapes, labels = logic_cell(circuit.name, circuit, placement, template, table)
    check_metal(circuit.name, shapes, Rules.from_table(table, template))
    return shapes


def built(table, name):
    project = driver.Project(PROJECT)
    library = project.library()
    template = derive(table, library["template"])
    cell = next(c for c in library["cell"] if c["name"] == name)
    shapes, labels, circuit, placement = driver.layout(project, cell, table, template)
    check_metal(name, shapes, Rules.from_table(table, template))
    return shapes, labels, circuit


def test_odd_via_keeps_every_shape_on_the_grid(kit_table, tmp_path):
    # a 0.185 um Via1 gives a 0.285 by 0.205 um landing, an odd number of grid steps
    table = Overridden(kit_table, via1_size=0.185)
    shapes, labels, circuit = built(table, "hc_inv_x1")
    off = [s for s in shapes if any(value % 5 for value in s.box)]
    assert off == []
    for pin in ("A", "Y"):
        x, y = labels[pin]
        assert Shape("metal1", (x - 145, y - 105, x + 145, y + 105), pin) in shapes

    path = tmp_path / "hc_inv_x1.gds"
    write_gds(path, "hc_inv_x1", shapes, labels, set(circuit.ports))
    layout = db.Layout()
    layout.read(str(path))
    points = [point for index in layout.layer_indexes()
              for shape in layout.top_cell().shapes(index).each() if not shape.is_text()
              for point in shape.polygon.each_point_hull()]
    assert points and all(point.x % 5 == 0 and point.y % 5 == 0 for point in points)


def test_off_grid_shape_is_refused():
    with pytest.raises(DrawMiss, match=r"metal1 of A at \(0, 0, 1002, 160\) is off the 5 nm grid"):
        on_grid("c", [wire("A", 0, 0, 1000, 160), wire("A", 0, 0, 1002, 160)], 5)
    on_grid("c", [wire("A", 0, 0, 1005, 160)], 5)


def test_unknown_layer_is_refused(tmp_path):
    path = tmp_path / "c.gds"
    with pytest.raises(DrawMiss, match="gatecont"):
        write_gds(path, "c", [wire("A", 0, 0, 1000, 160), Shape("gatecont", (0, 0, 10, 10), "A")], {}, {"A"})
    assert not path.exists()


def test_narrow_diffusion_has_no_contact(kit_table):
    # a signal contact starts 0.135 + 0.18 + 0.05 um from the cell edge, so that its strip keeps
    # M1.b from the rail, and with 0.05 um beyond it a diffusion from 0.27 um needs 0.305 um
    shapes = drawn(kit_table, "narrow_contact.spice", widths={"n": 0.305})
    assert any(s.layer == "cont" and s.net == "Y" and s.box[1::2] == (365, 525) for s in shapes)
    # the VSS contact is not held back, and sits in the middle of its diffusion
    assert any(s.layer == "cont" and s.net == "VSS" and s.box[1::2] == (340, 500) for s in shapes)
    with pytest.raises(RouteMiss, match="hc_narrow: diffusion of Y too narrow for a contact"):
        drawn(kit_table, "narrow_contact.spice", widths={"n": 0.3})

    # the same from the VDD rail, which is 5.46 um up
    shapes = drawn(kit_table, "narrow_contact.spice", widths={"n": 1.0, "p": 0.305})
    assert any(s.layer == "cont" and s.net == "Y" and s.box[1::2] == (4935, 5095) for s in shapes)
    with pytest.raises(RouteMiss, match="hc_narrow: diffusion of Y too narrow for a contact"):
        drawn(kit_table, "narrow_contact.spice", widths={"n": 1.0, "p": 0.3})


def test_supply_on_the_wrong_row_is_routed_to_its_rail(kit_table):
    # the strip is a signal strip, and the check finds the supply in one piece with its rail
    for case, net, row in (("vdd_on_n_row.spice", "VDD", (270, 1270)), ("vss_on_p_row.spice", "VSS", (2990, 5190))):
        shapes = drawn(kit_table, case)
        strip = [s for s in shapes if s.layer == "strip" and s.net == net and row[0] <= s.box[1] < row[1]]
        assert len(strip) == 1, case


def test_gate_without_contact(kit_table):
    with pytest.raises(DrawMiss, match="hc_floating: gate of column 0 has no contact"):
        drawn(kit_table, "floating_gate.spice")
    assert any(s.layer == "cont" and s.net == "G" for s in drawn(kit_table, "floating_gate.spice", ("G", "Y", "VDD", "VSS")))


def tie_boxes(shapes):
    return sorted(s.box for s in shapes if s.layer == "activ")


def test_tap_ties_of_the_kit(kit_table):
    # 0.26 um ties in the middle of 0.96 um, the substrate tie from 0.155 + 0.18 up to
    # 2.13 - 0.31 - 0.18, the NWell tie from 2.13 + 0.24 up to 5.46 - 0.34
    shapes, labels = tap_cell("hc_tap", template_of(kit_table), kit_table)
    assert tie_boxes(shapes) == [(350, 335, 610, 1640), (350, 2370, 610, 5120)]
    assert [s.box for s in shapes if s.layer == "psd"] == [(170, 155, 790, 1820)]


def test_tap_tie_ends_take_the_nearer_limit_in_both_orders(kit_table):
    template = template_of(kit_table)

    # substrate tie from the rail margin once half of pSD.b plus pSD.c is below it (0.05 + 0.18)
    table = Overridden(kit_table, psd_space=0.1)
    low = tie_boxes(tap_cell("hc_tap", template, table)[0])[0][1]
    assert low == 270

    # substrate tie up to NW.f1.digibnd below the NWell edge once that is the nearer (2.13 - 0.5)
    table = Overridden(kit_table, nwell_space_ptie_tgo_digibnd=0.5)
    high = tie_boxes(tap_cell("hc_tap", template, table)[0])[0][3]
    assert high == 1630

    # NWell tie up to the P diffusion's top once the tap margin is the smaller
    shapes, labels = tap_cell("hc_tap", replace(template, tap_ntie_margin=260), kit_table)
    assert tie_boxes(shapes)[1][3] == 5190


def test_tap_just_too_narrow(kit_table):
    # the larger tap margin on both sides of a 0.26 um tie: 2 * 0.34 + 0.26, then 2 * 0.4 + 0.26
    template = template_of(kit_table)
    for margins, least in (({}, 940), ({"tap_ptie_margin": 400}, 1060)):
        tap_cell("hc_tap", replace(template, tap_width=least, **margins), kit_table)
        with pytest.raises(DrawMiss, match="hc_tap: tap too narrow for its ties"):
            tap_cell("hc_tap", replace(template, tap_width=least - 5, **margins), kit_table)


def test_substrate_tie_just_too_short(kit_table):
    # a contact needs 0.16 + 2 * 0.05 of tie above its start at 0.335 um
    template = template_of(kit_table)

    # NW.f1.digibnd below the NWell edge at 2.13 um
    table = Overridden(kit_table, nwell_space_ptie_tgo_digibnd=1.535)
    tap_cell("hc_tap", template, table)
    table = Overridden(kit_table, nwell_space_ptie_tgo_digibnd=1.54)
    with pytest.raises(DrawMiss, match="hc_tap: VSS tie too short for a contact"):
        tap_cell("hc_tap", template, table)

    # pSD.b moves both ends, from b / 2 (rounded up) + 0.18 up to 2.13 - b - 0.18, which holds
    # 0.26 um for b up to 1.005
    table = Overridden(kit_table, psd_space=1.005)
    tap_cell("hc_tap", template, table)
    table = Overridden(kit_table, psd_space=1.01)
    with pytest.raises(DrawMiss, match="hc_tap: VSS tie too short for a contact"):
        tap_cell("hc_tap", template, table)


def test_well_tie_just_too_short(kit_table):
    # the tie runs from 2.13 + e up to the tap margin below the top edge, which is e - 0.31
    # once that is the larger, so 0.26 um fit for e up to 1.69
    table = Overridden(kit_table, nwell_enclosure_ntie_tgo_digibnd=1.69)
    tap_cell("hc_tap", template_of(table), table)
    table = Overridden(kit_table, nwell_enclosure_ntie_tgo_digibnd=1.695)
    with pytest.raises(DrawMiss, match="hc_tap: VDD tie too short for a contact"):
        tap_cell("hc_tap", template_of(table), table)


# hc_inv_x1 is 3 sites, hc_tap 2 and the fill cells 1 and 2; the tap's only pSD is its substrate tie's
@pytest.mark.parametrize("name, width, psd", [
    ("hc_inv_x1", 1440, (-310, 2130, 1750, 5770)),
    ("hc_tap", 960, (170, 155, 790, 1820)),
    ("hc_fill_x1", 480, (-310, 2130, 790, 5770)),
    ("hc_fill_x2", 960, (-310, 2130, 1270, 5770)),
])
def test_built_cells_carry_digibnd_and_layers_past_the_outline(kit_table, tmp_path, name, width, psd):
    shapes, labels, circuit = built(kit_table, name)

    # NWell and pSD 0.31 um past the top and side edges, ThickGateOx 0.34 um past every edge
    expected = {
        "outline": (0, 0, width, 5460),
        "digibnd": (0, 0, width, 5460),
        "nwell": (-310, 2130, width + 310, 5770),
        "psd": psd,
        "tgo": (-340, -340, width + 340, 5800),
    }
    for layer, box in expected.items():
        assert [s.box for s in shapes if s.layer == layer] == [box], layer

    # the same boxes in the written layout, DigiBnd on 16/0
    path = tmp_path / f"{name}.gds"
    write_gds(path, name, shapes, labels, set(circuit.ports))
    layout = db.Layout()
    layout.read(str(path))
    layer_map = read_layer_map()
    assert layer_map[LAYERS["digibnd"]] == (16, 0)
    for layer, box in expected.items():
        index = layout.find_layer(*layer_map[LAYERS[layer]])
        assert index is not None, layer
        region = db.Region(layout.top_cell().shapes(index))
        assert region.count() == 1 and region.is_box(), layer
        assert region.bbox() == db.Box(*box), layer


@pytest.mark.parametrize("name, sites", [("hc_fill_x1", 1), ("hc_fill_x2", 2)])
def test_fill_holds_rails_and_no_device(kit_table, name, sites):
    shapes, labels, circuit = built(kit_table, name)
    width = sites * 480
    assert circuit.devices == () and set(circuit.ports) == {"VDD", "VSS"}
    assert not [s for s in shapes if s.layer in ("activ", "poly", "cont", "via1", "metal2")]
    rails = sorted((s.net, s.box) for s in shapes if s.layer == "metal1")
    assert rails == [("VDD", (0, 5325, width, 5595)), ("VSS", (0, -135, width, 135))]
    assert set(labels) == {"VDD", "VSS"}


def test_fill_sites_just_past_the_limit(kit_table):
    template = template_of(kit_table)
    fill_cell("hc_fill_x1", template, 1)
    for sites in (0, -1, 1.0, True, "1", None):
        with pytest.raises(DrawMiss, match="a fill cell is a whole number of sites"):
            fill_cell("hc_fill_x1", template, sites)


# a diffusion shared by fingers of unequal width

def pair(template, row, widths, gap, contacted):
    """Two fingers of one row at x 1000 and 1000 + gap, sharing net M between them."""
    slots = []
    for index, (gate, width) in enumerate(zip("AB", widths)):
        nets = ("X", "M") if index == 0 else ("M", "Z")
        finger = Finger(f"M{gate}", 0, row, gate, nets, width)
        column = Column(gate, finger, None) if row == "p" else Column(gate, None, finger)
        sides = nets + (None, None) if row == "p" else (None, None) + nets
        slots.append(Slot(column, 1000 + index * gap, *sides))
    shared = ((True,), (False,)) if row == "p" else ((False,), (True,))
    flags = ((contacted,), (False,)) if row == "p" else ((False,), (contacted,))
    return Placement("c", tuple(slots), *shared, *flags, 3840, 8, gap, "TEST", None)


def activ(template, row, widths, gap, contacted=True):
    return diffusion(pair(template, row, widths, gap, contacted), template, row, RULES)


# Gate stems at 775..1225 and 1605..2055 for a contacted pitch. The wider finger's
# Activ beyond the narrower one starts Gat.d (0.07 um) past the narrower finger's gate.
@pytest.mark.parametrize("widths, expected", [
    ((0.74, 1.0), [(455, 270, 1605, 1010), (1295, 270, 2375, 1270)]),
    ((1.0, 0.74), [(455, 270, 1535, 1270), (1225, 270, 2375, 1010)]),
])
def test_wider_finger_stops_short_of_the_narrower_gate(kit_table, widths, expected):
    boxes, terminals = activ(template_of(kit_table), "n", widths, 830)
    assert boxes == expected


def test_wider_finger_stops_short_of_the_narrower_gate_in_the_p_row(kit_table):
    template = template_of(kit_table)
    boxes, terminals = activ(template, "p", (1.5, 2.2), 830)
    assert boxes == [(455, 3690, 1605, 5190), (1295, 2990, 2375, 5190)]


@pytest.mark.parametrize("widths", [(0.74, 1.0), (1.0, 0.74)])
def test_shared_contacts_lie_in_the_common_span(kit_table, widths):
    boxes, terminals = activ(template_of(kit_table), "n", widths, 830)
    assert [t for t in terminals if t[0] == "M"] == [("M", 1415, 270, 1010)]


def test_equal_fingers_share_their_full_width(kit_table):
    boxes, terminals = activ(template_of(kit_table), "n", (1.0, 1.0), 830)
    assert boxes == [(455, 270, 1605, 1270), (1225, 270, 2375, 1270)]
    assert [t for t in terminals if t[0] == "M"] == [("M", 1415, 270, 1270)]


def test_stepped_pitch_just_past_its_limit(kit_table):
    # uncontacted, stems at 775..1225 and 1525..1975 leave 0.07 + 0.23 um for the step
    template = template_of(kit_table)
    boxes, terminals = activ(template, "n", (0.74, 1.0), 750, contacted=False)
    assert boxes == [(455, 270, 1525, 1010), (1295, 270, 2295, 1270)]
    assert [t for t in terminals if t[0] == "M"] == []
    with pytest.raises(RouteMiss, match=r"Gat.d and Act.c"):
        activ(template, "n", (0.74, 1.0), 745, contacted=False)
    with pytest.raises(RouteMiss, match=r"Gat.d and Act.c"):
        activ(template, "n", (1.0, 0.74), 745, contacted=False)


def test_stepped_probe_is_drawn(kit_table):
    shapes = drawn(kit_table, "hc_probe_stepped.spice")
    n_row = sorted(s.box for s in shapes if s.layer == "activ" and s.box[1] == 270)
    assert [box[3] for box in n_row] in ([1270, 1010], [1010, 1270])


def test_step_without_rules_is_refused(kit_table):
    template = template_of(kit_table)
    with pytest.raises(ValueError, match="no rules"):
        diffusion(pair(template, "n", (0.74, 1.0), 830, True), template, "n")
    diffusion(pair(template, "n", (1.0, 1.0), 830, True), template, "n")


def test_pin_is_the_labelled_metal1_piece(tmp_path):
    # A's two Metal1 pieces meet only through Metal2, and its pin is the piece under the label
    from holdcell.lef import Site, write_lef

    shapes = hop("A", 1200, 1000) + [Shape("outline", (0, 0, 2400, 5460), None)]
    path = tmp_path / "c.gds"
    write_gds(path, "c", shapes, {"A": (1200, 1000)}, {"A"})
    layout = db.Layout()
    layout.read(str(path))
    layer_map = read_layer_map()
    pin = db.Region(layout.top_cell().shapes(layout.find_layer(*layer_map["Metal1.pin"]))).merged()
    assert pin.count() == 1 and pin.bbox().contains(db.Point(1200, 1000))
    assert not pin.bbox().contains(db.Point(1200, 1840))
    lef = tmp_path / "c.lef"
    write_lef(lef, Site("HvSite", 0.48, 5.46), [("c", path, {"A": "INPUT"})], {"c": "CORE"})
    obstruction = lef.read_text().split("  OBS")[1]
    assert "LAYER Metal1 ;\n      POLYGON 1.055 1.735 1.055 1.760 0.500 1.760" in obstruction


def test_label_off_its_metal_is_refused(tmp_path):
    with pytest.raises(DrawMiss, match="label of A at \\(3000, 3000\\) is not on its Metal1"):
        write_gds(tmp_path / "c.gds", "c", hop("A", 1200, 1000), {"A": (3000, 3000)}, {"A"})
    assert not (tmp_path / "c.gds").exists()


# Metal2 along a Metal1 track

def run_along(net, x1, x2, y):
    """Metal2 along a track from one Via1 to another, each with its Metal2 landing long in x
    (0.30 by 0.20 um), and the Metal1 wires below them."""
    shapes = [metal2(net, x1 - 150, y - 100, x2 + 150, y + 100), via(net, x1, y), via(net, x2, y)]
    for x in (x1, x2):
        shapes.append(wire(net, x - 145, y - 105, x + 145, y + 105))
        shapes.append(wire(net, x - 145, y - 80, x + 600, y + 80))
    return shapes


def test_run_along_a_track_passes():
    check_metal("c", run_along("A", 1000, 1480, 1000), RULES)


@pytest.mark.parametrize("order", [1, -1])
def test_landing_long_in_x_beside_a_line_just_past_the_limit(order):
    # the landing's edge is 100 nm below the track, the line on the next track 0.205 or 0.21 um above it
    line = [metal2("B", 500, 1305, 2500, 1505)]
    with pytest.raises(DrawMiss, match="Metal2 space 205 nm < 210 between"):
        check_metal("c", (run_along("A", 1000, 1480, 1000) + line)[::order], RULES)
    line = [metal2("B", 500, 1310, 2500, 1510)]
    check_metal("c", (run_along("A", 1000, 1480, 1000) + line)[::order], RULES)


def test_landing_long_in_y_beside_a_line_on_the_next_track_is_refused():
    # a hop down one track ends in a landing 0.15 um above the track, 0.17 um from Metal2 on the next
    # track 0.42 um above
    shapes = [metal2("A", 900, 430, 1100, 1150), via("A", 1000, 580), via("A", 1000, 1000)]
    for y in (580, 1000):
        shapes += [wire("A", 855, y - 105, 1145, y + 105), wire("A", 855, y - 80, 1600, y + 80)]
    check_metal("c", shapes, RULES)
    with pytest.raises(DrawMiss, match="Metal2 space 170 nm < 210 between"):
        check_metal("c", shapes + [metal2("B", 500, 1320, 2500, 1520)], RULES)


def test_run_along_a_track_with_too_short_a_landing_is_refused():
    # a landing 45 nm past the via in x and 5 nm in y encloses it by less than M2.c1
    shapes = run_along("A", 1000, 1480, 1000)
    shapes[0] = metal2("A", 1000 - 140, 900, 1480 + 140, 1100)
    with pytest.raises(DrawMiss, match="Metal2 encloses Via1"):
        check_metal("c", shapes, RULES)
