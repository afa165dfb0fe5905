import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from holdcell import __main__ as driver
from holdcell import widen
from holdcell.draw import check_metal, draw_cell, logic_cell
from holdcell.netlist import read_spice
from holdcell.columns import Column
from holdcell.place import build_placement, contact_free_nets, place
from holdcell.route import (Router, RouteMiss, Rules, Shape, TrackGraph, Wires, box_distance, conflict_pairs,
                            gate_pad, joined, route_cell, routing_figures, strips)
from holdcell.template import derive
from holdcell.widen import overflow_gap, route_widened, widened

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"
FAULTS = PROJECT / "tests" / "faults"


@pytest.fixture(scope="module")
def template(kit_table):
    return derive(kit_table, driver.Project(PROJECT).library()["template"])


@pytest.fixture(scope="module")
def rules(kit_table, template):
    return Rules.from_table(kit_table, template)


PLACED = {}


def placed(template, case):
    if case not in PLACED:
        circuit = read_spice(CASES / case)
        PLACED[case] = circuit, place(circuit, driver.column_options(circuit, template), template.pitches)
    return PLACED[case]


def signals(circuit):
    return [port for port in circuit.ports if port not in ("VDD", "VSS")]


def arranged(template, case, sides):
    """The placer's slots of a two-column case with the diffusion nets given in the test (P left, P right,
    N left, N right for each slot), so that a routing test does not follow the placer's choice
    among placements of equal cost."""
    circuit, placement = placed(template, case)
    slots = tuple(replace(slot, p_left=p_left, p_right=p_right, n_left=n_left, n_right=n_right)
                  for slot, (p_left, p_right, n_left, n_right) in zip(placement.slots, sides))
    return circuit, replace(placement, slots=slots)


def routed(template, rules, case, **options):
    circuit, placement = placed(template, case)
    wires = route_cell(circuit.name, placement, template, rules, signals(circuit), **options)
    return circuit, placement, wires


# one grid step past each space that the router keeps

@pytest.mark.parametrize("layer, space", [("metal1", 180), ("metal2", 210), ("via1", 220), ("poly", 180),
                                          ("cont", 180), ("strip", 180), ("keepout2", 210)])
def test_conflict_just_past_the_space(rules, layer, space):
    assert rules.space({"strip": "metal1", "keepout2": "metal2"}.get(layer, layer)) == space
    wire = (0, 0, 1000, 200)
    for gap, near in ((space - 5, True), (space, False)):
        above = (0, 200 + gap, 1000, 400 + gap)
        found = list(conflict_pairs([(0, layer, wire), (1, layer, above)], rules))
        assert bool(found) is near, (layer, gap)
        found = list(conflict_pairs([(1, layer, above), (0, layer, wire)], rules))
        assert bool(found) is near, (layer, gap)


def test_conflict_across_a_corner(rules):
    # 127 nm in x and y is 179.6 nm across the corner, 128 nm is 181 nm
    wire = (0, 0, 600, 160)
    assert list(conflict_pairs([(0, "metal1", wire), (1, "metal1", (727, 287, 1327, 447))], rules))
    assert not list(conflict_pairs([(0, "metal1", wire), (1, "metal1", (728, 288, 1328, 448))], rules))


def test_conflict_only_on_the_same_layer(rules):
    wire = (0, 0, 1000, 200)
    assert not list(conflict_pairs([(0, "metal1", wire), (1, "metal2", wire)], rules))
    assert list(conflict_pairs([(0, "metal1", wire), (1, "strip", wire)], rules))


def test_joined_boxes():
    assert joined((0, 0, 100, 100), (50, 50, 150, 150))
    assert joined((0, 0, 100, 100), (100, 0, 200, 100))
    # a shared corner is no join, because the deck takes it as two polygons
    assert not joined((0, 0, 100, 100), (100, 100, 200, 200))
    assert not joined((0, 0, 100, 100), (105, 0, 200, 100))
    assert box_distance((0, 0, 100, 100), (100, 100, 200, 200)) == -1


# a Metal2 hop between neighbouring tracks meets M2.d

def test_metal2_hop_meets_the_least_area(rules, template):
    # 0.19 um via, 0.05 um endcaps and 5 nm more at each end: 0.72 by 0.20 um is exactly 0.144 um2
    assert rules.metal2_extension(template.metal1_pitch) == 5
    landing = rules.via + 2 * rules.metal2_enclosure[0] + 2 * 5
    assert (template.metal1_pitch + landing) * rules.metal2_width == rules.metal2_area == 144000

    # one nm2 more asks for the next grid step at each end
    assert replace(rules, metal2_area=144001).metal2_extension(template.metal1_pitch) == 10
    assert replace(rules, metal2_area=142000).metal2_extension(template.metal1_pitch) == 0


# source and drain strips

def contacts_of(found, net, row):
    return [len(strip.contacts) for strip in found if strip.net == net and strip.row == row]


def test_strips_keep_the_far_tracks_free(rules, template):
    circuit, placement = placed(template, "inv.spice")
    activ, found = strips(placement, template, rules)

    # Y keeps one contact on its 1.0 um NMOS and three on its 2.2 um PMOS, the rails all that fit
    assert contacts_of(found, "Y", "n") == [1] and contacts_of(found, "Y", "p") == [3]
    assert contacts_of(found, "VSS", "n") == [3] and contacts_of(found, "VDD", "p") == [6]

    # the first track above VSS and tracks 10 to 12 below VDD stay M1.b clear of Y's strips,
    # and one more contact on the PMOS strip would break that
    pitch, half = template.metal1_pitch, rules.wire // 2
    n_strip = next(s for s in found if s.net == "Y" and s.row == "n")
    p_strip = next(s for s in found if s.net == "Y" and s.row == "p")
    assert n_strip.metal == (225, 1010, 385, 1270) and p_strip.metal == (225, 2990, 385, 3930)
    assert n_strip.metal[1] - (pitch + half) >= rules.metal1_space
    assert (10 * pitch - half) - p_strip.metal[3] >= rules.metal1_space
    assert (10 * pitch - half) - (p_strip.metal[3] + rules.cont + rules.cont_space) < rules.metal1_space


def test_full_strips_take_the_whole_finger(rules, template):
    circuit, placement = placed(template, "inv.spice")
    activ, found = strips(placement, template, rules, frozenset({"Y"}))
    assert contacts_of(found, "Y", "n") == [3] and contacts_of(found, "Y", "p") == [6]


def test_strip_to_rail_runs_into_it(rules, template):
    circuit, placement = placed(template, "inv.spice")
    activ, found = strips(placement, template, rules)
    vss = next(s for s in found if s.net == "VSS")
    vdd = next(s for s in found if s.net == "VDD")
    assert vss.to_rail and vss.metal[1] == 0
    assert vdd.to_rail and vdd.metal[3] == template.height


# gate pads

def test_pad_covers_contact_and_gate(rules, template):
    assert gate_pad(1000, 1275, 2100, template, rules) == (1000 - 225, 2100 - 150, 1275 + 150, 2100 + 150)
    assert gate_pad(1000, 1000, 2100, template, rules) == (775, 1950, 1225, 2250)


@pytest.mark.parametrize("case", ["hc_probe_inv_folded.spice", "hc_probe_nand2.spice", "hc_probe_nand3.spice",
                                  "hc_probe_nor3.spice", "hc_probe_aoi21.spice", "hc_probe_and2.spice",
                                  "hc_probe_th22_static.spice"])
def test_pads_and_joins_keep_gatpoly_space_to_other_gates(rules, template, case):
    circuit, placement, wires = routed(template, rules, case)
    for slot, box in wires.gate_poly:
        for index, other in enumerate(placement.slots):
            if other.column.gate == placement.slots[slot].column.gate:
                continue
            low, high = other.x - template.gate_length // 2, other.x + template.gate_length // 2
            assert max(low - box[2], box[0] - high) >= rules.poly_space, (slot, box, index)


# the same result whatever order the input gives

@pytest.mark.parametrize("case", ["inv.spice", "nand2.spice", "hc_probe_aoi21.spice"])
def test_result_independent_of_port_order(rules, template, case):
    circuit, placement = placed(template, case)
    ports = signals(circuit)
    forward = route_cell(circuit.name, placement, template, rules, ports)
    backward = route_cell(circuit.name, placement, template, rules, ports[::-1])
    assert forward == backward


def test_two_nets_in_both_orders_take_their_cheapest_pins(rules, template):
    # A and B of the NAND each land on the site centre nearest their gate, whichever comes first,
    # with Y shared in the middle of the P row and net1 in the middle of the N row
    circuit, placement = arranged(template, "nand2.spice", [("VDD", "Y", "Y", "net1"), ("Y", "VDD", "net1", "VSS")])
    results = [route_cell(circuit.name, placement, template, rules, order) for order in (["A", "B"], ["B", "A"])]
    assert results[0] == results[1]
    site = template.site_width
    for slot in placement.slots:
        x, y = results[0].labels[slot.column.gate]
        assert abs(x - slot.x) <= site // 2, slot.column.gate


def test_search_takes_the_cheaper_of_two_targets_in_either_order(rules, template):
    circuit, placement = placed(template, "inv.spice")
    activ, found = strips(placement, template, rules)
    graph = TrackGraph(circuit.name, placement, template, rules, found)
    router = Router(graph, ["Y"])
    # from x 0.925 um the column at 1.2 um is 0.275 um away, the one at 0.24 um 0.685 um
    start = {("m1", 925, 5)}
    near, far = ("m1", 1200, 5), ("m1", 240, 5)
    for targets in ({near, far}, {far, near}):
        path = router.search("Y", start, targets, set(), 0.5)
        ends = {graph.edges[path[-1]].a, graph.edges[path[-1]].b}
        assert near in ends and far not in ends


# misses

def test_no_round_allowed(rules, template):
    circuit, placement = placed(template, "inv.spice")
    with pytest.raises(RouteMiss, match="no routing round allowed"):
        route_cell(circuit.name, placement, template, rules, signals(circuit), rounds=0)


def test_overflow_after_the_last_round_is_a_miss(rules, template):
    # the static 2-of-2 gate needs more than one round, so one round ends with nets clashing
    circuit, placement = placed(template, "hc_probe_th22_static.spice")
    with pytest.raises(RouteMiss, match=r"overflow after 1 rounds: \w+ and \w+"):
        route_cell(circuit.name, placement, template, rules, signals(circuit), rounds=1)
    wires = route_cell(circuit.name, placement, template, rules, signals(circuit))
    assert wires.rounds > 1


def test_unroutable_input_gives_no_layout(rules, template):
    # with 0.4 um of GatPoly space no pad clears the other gate, 0.38 um away, so no gate can be reached
    circuit, placement = placed(template, "nand2.spice")
    with pytest.raises(RouteMiss, match=r"net [AB] has no path on the track graph"):
        route_cell(circuit.name, placement, template, replace(rules, poly_space=400), signals(circuit))


def test_no_gap_track(kit_table, template):
    circuit, placement = placed(template, "inv.spice")
    with pytest.raises(RouteMiss, match="no Metal1 track"):
        logic_cell(circuit.name, circuit, placement, replace(template, gap_tracks=()), kit_table)


# gate contacts of one net

def split_nand(template):
    """The NAND with the P and N fingers of B in two columns side by side, one uncontacted pitch
    apart, as the placer gives it with one sign of its sharing gap flipped."""
    circuit, placement = placed(template, "hc_probe_nand2.spice")
    a, b = (slot.column for slot in placement.slots)
    order = [a, Column("B", None, b.n), Column("B", b.p, None)]
    sides = [(("Y", "VDD"), ("Y", "n1")), (None, ("n1", "VSS")), (("VDD", "Y"), None)]
    for column, (p_sides, n_sides) in zip(order, sides):
        assert sorted(p_sides or ()) == sorted(column.p.nets if column.p else ())
        assert sorted(n_sides or ()) == sorted(column.n.nets if column.n else ())
    free = contact_free_nets(circuit, order)
    return circuit, build_placement(circuit.name, order, sides, free, template.pitches, "OPTIMAL")


def assert_contacts_apart(wires, rules):
    contacts = sorted({shape.box for shape in wires.shapes if shape.layer == "cont"})
    for index, one in enumerate(contacts):
        for other in contacts[index + 1:]:
            assert box_distance(one, other) >= rules.cont_space, (one, other)


@pytest.mark.parametrize("case", ["split nand", "split_pair.spice", "semistatic_keeper.spice"])
def test_gate_contacts_of_one_net_never_merge(rules, template, case):
    # The deck takes two contacts drawn into one for a ContBar (CntB.a1, CntB.h1), and Cnt.b holds
    # between contacts of one net as between any two. Each case drew such a pair before the bar.
    if case == "split nand":
        circuit, placement = split_nand(template)
        assert [slot.x for slot in placement.slots][1:] == [1440, 2140]
    else:
        circuit, placement = placed(template, case)
    wires = route_cell(circuit.name, placement, template, rules, signals(circuit))
    assert_contacts_apart(wires, rules)
    shapes, labels = draw_cell(circuit.name, placement, wires, template)
    check_metal(circuit.name, shapes, rules)


def test_merged_contacts_without_a_way_apart_are_a_miss(rules, template, monkeypatch):
    circuit, placement = split_nand(template)
    plain = Router.route_net

    def barred(self, net, groups, pin, factor):
        return None if self.strict else plain(self, net, groups, pin, factor)

    monkeypatch.setattr(Router, "route_net", barred)
    with pytest.raises(RouteMiss, match=r"gate contacts of B at \(.*\) and \(.*\) overlap in part, and no route"):
        route_cell(circuit.name, placement, template, rules, signals(circuit))


# routed cells

def metal2_pieces(wires):
    region = db.Region()
    for shape in wires.shapes:
        if shape.layer == "metal2":
            region.insert(db.Box(*shape.box))
    return list(region.merged().each())


@pytest.mark.parametrize("case", ["hc_probe_th22_static.spice", "hc_probe_th22_semistatic.spice",
                                  "hc_probe_th22_loop.spice"])
def test_two_of_two_gates_close(rules, template, case):
    circuit, placement, wires = routed(template, rules, case)
    shapes, labels = draw_cell(circuit.name, placement, wires, template)
    check_metal(circuit.name, shapes, rules)
    for polygon in metal2_pieces(wires):
        assert polygon.area() >= rules.metal2_area
    for net, (x, y) in wires.labels.items():
        assert x % template.site_width == template.site_width // 2 and y % template.metal1_pitch == 0, net


def test_no_metal2_over_a_pin_landing(rules, template):
    for case in ("hc_probe_th22_static.spice", "hc_probe_th22_loop.spice"):
        circuit, placement, wires = routed(template, rules, case)
        assert metal2_pieces(wires)
        # the Metal2 landing over a pin: M2.c1 endcaps and the hop extension past the via
        half_width = rules.metal2_width // 2
        half_length = (rules.via + 2 * rules.metal2_enclosure[0]) // 2 + rules.metal2_extension(template.metal1_pitch)
        for net, (x, y) in wires.labels.items():
            landing = (x - half_width, y - half_length, x + half_width, y + half_length)
            for shape in wires.shapes:
                if shape.layer == "metal2":
                    assert box_distance(shape.box, landing) >= rules.metal2_space, (net, shape)


def test_pin_refuses_a_landing_under_its_own_metal2(rules, template):
    circuit, placement = placed(template, "inv.spice")
    activ, found = strips(placement, template, rules)
    graph = TrackGraph(circuit.name, placement, template, rules, found)
    router = Router(graph, ["Y"])
    via = next(i for i, e in enumerate(graph.edges) if e.kind == "via1" and e.a == ("m1", 240, 5))
    tree = {via}
    path = router.search("Y", {("m1", 240, 5)}, {("pin",)}, tree, 0.5)
    assert graph.edges[path[-1]].a != ("m1", 240, 5)
    path = router.search("Y", {("m1", 240, 5)}, {("pin",)}, set(), 0.5)
    assert graph.edges[path[-1]].a == ("m1", 240, 5)


def test_long_wires_and_pins_beside_the_rails(rules, template):
    # X joins its outer NMOS strips on track 1 and Z its outer PMOS strips on track 12
    circuit, placement = arranged(template, "hc_probe_far_tracks.spice",
                                  [("Z", "Y", "X", "Y"), ("Y", "Z", "Y", "X")])
    wires = route_cell(circuit.name, placement, template, rules, signals(circuit))
    shapes, labels = draw_cell(circuit.name, placement, wires, template)
    check_metal(circuit.name, shapes, rules)
    pitch = template.metal1_pitch
    for net, track in (("X", 1), ("Z", template.pitches_in_row - 1)):
        y = track * pitch
        runs = [s.box for s in wires.shapes if s.net == net and s.layer == "metal1" and s.box[1] < y < s.box[3]]
        region = db.Region()
        for box in runs:
            region.insert(db.Box(*box))
        assert max(polygon.bbox().width() for polygon in region.merged().each()) > 1000, net
        assert wires.labels[net][1] == y, net


def test_every_metal1_piece_meets_the_least_area(rules, template):
    circuit, placement, wires = routed(template, rules, "hc_probe_nand3.spice")
    for net in signals(circuit):
        region = db.Region()
        for shape in wires.shapes:
            if shape.net == net and shape.layer in ("metal1", "strip"):
                region.insert(db.Box(*shape.box))
        assert all(polygon.area() >= rules.metal1_area for polygon in region.merged().each()), net


def test_two_routes_identical(rules, template):
    first = routed(template, rules, "hc_probe_th22_semistatic.spice")[2]
    second = routed(template, rules, "hc_probe_th22_semistatic.spice")[2]
    assert first == second


# edge costs

def inverter_graph(template, rules):
    circuit, placement = placed(template, "inv.spice")
    activ, found = strips(placement, template, rules)
    return TrackGraph(circuit.name, placement, template, rules, found)


@pytest.mark.parametrize("cost", [0, -1, float("nan"), float("inf")])
def test_graph_refuses_an_edge_that_costs_nothing_or_less(rules, template, cost):
    graph = inverter_graph(template, rules)
    count = len(graph.edges)
    with pytest.raises(RouteMiss, match=r"metal1 edge from .* costs .*, and every edge must cost more than zero"):
        graph.add("metal1", ("m1", 240, 5), ("m1", 720, 5), [], cost)
    assert len(graph.edges) == count


def test_graph_takes_the_least_positive_cost(rules, template):
    graph = inverter_graph(template, rules)
    graph.add("metal1", ("m1", 240, 5), ("m1", 720, 5), [], 1)
    assert graph.edges[-1].base == 1.0
    assert all(edge.base > 0 for edge in graph.edges)


class FlatRouter(Router):
    """Every step at one price, to reach the search's own check past the graph's."""

    def __init__(self, graph, nets, price):
        super().__init__(graph, nets)
        self.flat = price

    def cost(self, index, net, factor):
        return self.flat


@pytest.mark.parametrize("price, refused", [(0.0, True), (-1.0, True), (1.0, False)])
def test_search_refuses_a_step_that_costs_nothing_or_less(rules, template, price, refused):
    graph = inverter_graph(template, rules)
    router = FlatRouter(graph, ["Y"], price)
    start, target = {("m1", 925, 5)}, {("m1", 1200, 5)}
    if refused:
        with pytest.raises(RouteMiss, match="every step must cost more than zero"):
            router.search("Y", start, target, set(), 0.5)
    else:
        assert router.search("Y", start, target, set(), 0.5)


def probe_copy(root, patch=None):
    shutil.copytree(PROJECT / "holdcell", root / "holdcell", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(PROJECT / "cells", root / "cells")
    shutil.copytree(CASES, root / "tests" / "cases")
    if patch:
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)], cwd=root,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    done = subprocess.run([sys.executable, "-m", "holdcell", "probes", "hc_probe_inv_folded"], cwd=root,
                          env=dict(os.environ, PYTHONPATH=str(root)), capture_output=True, text=True)

    # a named probe that misses fails the run
    missed = "miss:" in done.stdout
    assert done.returncode == (1 if missed else 0), done.stdout + done.stderr
    return done.stdout


def test_negative_strap_cost_is_refused(tmp_path):
    # the folded inverter joins its two gates with GatPoly, whose cost the patch makes -1360
    assert shutil.which("patch"), "patch is not installed"
    assert "miss:" not in probe_copy(tmp_path / "clean")
    assert (tmp_path / "clean" / "build" / "probes" / "gds" / "hc_probe_inv_folded.gds").is_file()

    printed = probe_copy(tmp_path / "faulty", FAULTS / "negative_strap_cost.patch")
    assert "miss: hc_probe_inv_folded\tRouteMiss\tstrap edge from ('stem', 0) to ('stem', 1) costs -1360.0" in printed
    assert not (tmp_path / "faulty" / "build" / "probes" / "gds" / "hc_probe_inv_folded.gds").exists()


# routing figures

UNWIDENED = {"metal2_across_nm": 0, "least_sites": None, "extra_sites": 0}


def wires_with(shapes, straps=()):
    return Wires(tuple(shapes), (), (), (), (), {}, 1, tuple(straps))


def test_figures_by_hand():
    shapes = [
        # two overlapping pieces make one 1.0 um wire
        Shape("metal2", (140, 0, 340, 600), "A"),
        Shape("metal2", (140, 400, 340, 1000), "A"),
        # a wire wider than tall counts its width
        Shape("metal2", (1000, 0, 1500, 200), "B"),
        # the same via drawn twice is one via
        Shape("via1", (145, 55, 335, 245), "A"),
        Shape("via1", (145, 55, 335, 245), "A"),
        Shape("via1", (145, 755, 335, 945), "A"),
        Shape("metal1", (0, 0, 5000, 160), "A"),
        Shape("poly", (0, 2000, 3000, 2130), "A"),
    ]
    straps = [(560, 1615, 1840, 1745), (3000, 1615, 3700, 1745)]
    assert routing_figures(wires_with(shapes, straps)) == dict(UNWIDENED, strap_nm=1280 + 700, metal2_nm=1000 + 500,
                                                               vias=2)
    assert routing_figures(wires_with(shapes[::-1], straps[::-1])) == routing_figures(wires_with(shapes, straps))
    assert routing_figures(wires_with([])) == dict(UNWIDENED, strap_nm=0, metal2_nm=0, vias=0)


def test_figures_of_an_l_shaped_piece():
    # 1.0 um along a track and 0.8 um up a site centre, 0.2 um wide, meeting at a corner:
    # the centre line is 0.9 + 0.7 um, and the bounding box alone would give 1.0 um
    shapes = [Shape("metal2", (0, 0, 1000, 200), "A"), Shape("metal2", (800, 0, 1000, 800), "A")]
    assert routing_figures(wires_with(shapes))["metal2_nm"] == 900 + 700
    assert routing_figures(wires_with(shapes[::-1]))["metal2_nm"] == 900 + 700


def test_figures_of_a_run_from_a_landing_long_in_y():
    # the landing stands 50 nm past the run on each side, which adds its overhang and never a multiple
    shapes = [Shape("metal2", (0, 0, 1000, 200), "A"), Shape("metal2", (0, -50, 200, 250), "A")]
    assert routing_figures(wires_with(shapes))["metal2_nm"] == 1000 + 100
    assert routing_figures(wires_with(shapes[::-1]))["metal2_nm"] == 1000 + 100


def test_figures_carry_the_sites_and_the_length_along_the_tracks():
    wires = replace(wires_with([]), least_sites=23, extra_sites=2, across_nm=960)
    figures = routing_figures(wires)
    assert (figures["least_sites"], figures["extra_sites"], figures["metal2_across_nm"]) == (23, 2, 960)


@pytest.mark.parametrize("wires", [None, "wires"])
def test_figures_of_no_wires_fail(wires):
    with pytest.raises(AttributeError):
        routing_figures(wires)


def test_figures_refuse_a_garbled_strap():
    with pytest.raises(ValueError, match="strap"):
        routing_figures(wires_with([], [(1840, 1615, 560, 1745)]))


def test_folded_inverter_figures(rules, template):
    # two columns of A one contacted pitch apart, joined by GatPoly from the outer edge of one
    # gate to the outer edge of the other: 0.83 + 0.45 um, with no Metal2 and no via
    circuit, placement, wires = routed(template, rules, "hc_probe_inv_folded.spice")
    assert [slot.x for slot in placement.slots] == [785, 1615] and wires.joins == ((0, 1),)
    assert routing_figures(wires) == dict(UNWIDENED, strap_nm=830 + 450, metal2_nm=0, vias=0, least_sites=5)


def test_follower_figures(rules, template):
    # Y of the NMOS follower climbs from track 1 to the gap track 4 on Metal2: three pitches of
    # 0.42 um between two vias, and a 0.29 um landing (0.19 um via, two 0.05 um endcaps) with
    # 5 nm more at each end
    circuit, placement, wires = routed(template, rules, "vdd_on_n_row.spice")
    vias = sorted(shape.box for shape in wires.shapes if shape.layer == "via1")
    assert [(box[1] + box[3]) // 2 for box in vias] == [420, 1680]
    assert routing_figures(wires) == dict(UNWIDENED, strap_nm=0, metal2_nm=3 * 420 + 190 + 2 * 50 + 2 * 5, vias=2,
                                          least_sites=placement.sites)


# Metal2 along the Metal1 tracks

def graph_of(template, rules, case, across):
    circuit, placement = placed(template, case)
    activ, found = strips(placement, template, rules)
    return TrackGraph(circuit.name, placement, template, rules, found, across)


def along(graph):
    return [index for index, edge in enumerate(graph.edges) if edge.a[0] == edge.b[0] == "m2x"]


def across_via(graph, x, t):
    return next(index for index, edge in enumerate(graph.edges) if edge.kind == "via1" and edge.b == ("m2x", x, t))


def test_metal2_along_the_tracks_only_with_its_lever(rules, template):
    plain = graph_of(template, rules, "nand2.spice", False)
    lever = graph_of(template, rules, "nand2.spice", True)
    assert not along(plain) and not any(node[0] == "m2x" for node in plain.adjacent)
    assert lever.edges[:len(plain.edges)] == plain.edges

    # on the tracks between the rails only, from site centre to neighbouring site centre, dearer than upright
    sites = lever.sites
    assert {lever.edges[index].a[2] for index in along(lever)} == set(range(1, template.pitches_in_row))
    for index in along(lever):
        edge = lever.edges[index]
        assert sites.index(edge.b[1]) == sites.index(edge.a[1]) + 1
        assert edge.base == 4 * template.site_width > 3 * template.site_width


def test_via_that_ends_metal2_along_a_track_lands_long_in_x(rules, template):
    graph = graph_of(template, rules, "nand2.spice", True)
    for index, edge in enumerate(graph.edges):
        if edge.kind != "via1":
            continue
        landing = dict(edge.shapes)["metal2"]
        width, height = landing[2] - landing[0], landing[3] - landing[1]
        # 0.19 um via, M2.c1 endcaps and the 5 nm hop extension one way, M2.c the other
        assert sorted((width, height)) == [200, 300]
        assert (width > height) == (edge.b[0] == "m2x"), edge


def test_no_metal2_within_half_of_m2_b_of_a_side_edge(rules, template):
    # a landing long in x on the outer site centres would come 90 nm from the side edge
    graph = graph_of(template, rules, "nand2.spice", True)
    width = graph.placement.width
    assert rules.metal2_edge_keepout() == 105
    outer = [across_via(graph, x, 5) for x in (graph.sites[0], graph.sites[-1])]
    assert all(index in graph.dropped for index in outer)
    assert across_via(graph, graph.sites[1], 5) not in graph.dropped
    for index, edge in enumerate(graph.edges):
        for layer, box in edge.shapes:
            if layer == "metal2" and index not in graph.dropped:
                assert box[0] >= 105 and width - box[2] >= 105, edge


@pytest.mark.parametrize("space, near", [(210, False), (220, False), (225, True)])
def test_landing_long_in_x_beside_metal2_along_the_next_track(rules, template, space, near):
    # the landing reaches 0.10 um from its track and the line 0.10 um from the next, 0.42 um away
    graph = graph_of(template, replace(rules, metal2_space=space), "nand2.spice", True)
    x = graph.sites[1]
    landing = across_via(graph, x, 5)
    line = next(index for index in along(graph) if graph.edges[index].a == ("m2x", x, 6))
    assert (line in graph.conflicts[landing]) is near
    assert (landing in graph.conflicts[line]) is near


def test_landing_long_in_y_clashes_with_metal2_along_the_next_track(rules, template):
    graph = graph_of(template, rules, "nand2.spice", True)
    x = graph.sites[1]
    upright = next(index for index, edge in enumerate(graph.edges) if edge.kind == "via1" and edge.b == ("m2", x, 5))
    line = next(index for index in along(graph) if graph.edges[index].a == ("m2x", x, 6))
    assert line in graph.conflicts[upright]


def test_cells_that_route_keep_their_routes(rules, template):
    for case in ("hc_probe_th22_static.spice", "hc_probe_nand2.spice"):
        circuit, placement = placed(template, case)
        wires = route_cell(circuit.name, placement, template, rules, signals(circuit))
        again = route_widened(circuit.name, placement, template, rules, signals(circuit))
        assert again == (placement, wires) and wires.across_nm == 0 and wires.extra_sites == 0


def test_static_3w22_of_4_closes_at_its_least_width_with_metal2_along_the_tracks(rules, template):
    # 24 devices with hold devices of 1.0 um: 23 sites, where the upright Metal2 alone overflows
    circuit, placement = placed(template, "th34w22_static.spice")
    assert placement.sites == 23
    with pytest.raises(RouteMiss, match="overflow after 40 rounds") as plain:
        route_cell(circuit.name, placement, template, rules, signals(circuit))
    assert plain.value.overflow
    routed_placement, wires = route_widened(circuit.name, placement, template, rules, signals(circuit))
    assert routed_placement == placement and (wires.least_sites, wires.extra_sites) == (23, 0)
    assert wires.across_nm > 0
    shapes, labels = draw_cell(circuit.name, routed_placement, wires, template)
    check_metal(circuit.name, shapes, rules)

    # the length along the tracks, from the drawn lines less a landing beyond the via at each end
    lines = [shape.box for shape in wires.shapes if shape.layer == "metal2"
             and shape.box[2] - shape.box[0] > 300 and shape.box[3] - shape.box[1] == rules.metal2_width]
    assert sum(box[2] - box[0] - rules.metal2_width for box in lines) == wires.across_nm
    for net, (x, y) in wires.labels.items():
        keepout = (x - 100, y - 150, x + 100, y + 150)
        for shape in wires.shapes:
            if shape.layer == "metal2":
                assert box_distance(shape.box, keepout) >= rules.metal2_space, (net, shape)


# widening at the overflow gap

def test_overflow_gap_takes_the_most_in_both_orders(template):
    circuit, placement = placed(template, "hc_probe_nand3.spice")
    first, second, third = (slot.x for slot in placement.slots)
    inside = (first + second) // 2, (second + third) // 2
    for overflow, gap in (([inside[0]] * 2 + [inside[1]], 1), ([inside[1]] * 2 + [inside[0]], 2)):
        assert overflow_gap(placement, overflow) == gap
        assert overflow_gap(placement, overflow[::-1]) == gap

    # equal counts take the leftmost gap, a position on a gate the gap on its left,
    # and the cell ends count as gaps of their own
    assert overflow_gap(placement, [inside[1], inside[0]]) == 1
    assert overflow_gap(placement, [inside[0], inside[1]]) == 1
    assert overflow_gap(placement, [second]) == 1 and overflow_gap(placement, [second + 1]) == 2
    assert overflow_gap(placement, [0]) == 0 and overflow_gap(placement, [placement.width]) == 3


def test_overflow_gap_needs_a_position(template):
    circuit, placement = placed(template, "hc_probe_nand3.spice")
    with pytest.raises(ValueError, match="no overflow position"):
        overflow_gap(placement, ())


def test_widened_moves_the_right_part_by_one_site(template):
    circuit, placement = placed(template, "hc_probe_nand3.spice")
    site = template.site_width
    wider = widened(placement, 2, site)
    assert [slot.x for slot in wider.slots] == [placement.slots[0].x, placement.slots[1].x, placement.slots[2].x + site]
    assert [slot.column for slot in wider.slots] == [slot.column for slot in placement.slots]
    assert (wider.sites, wider.width) == (placement.sites + 1, placement.width + site)
    assert wider.shared_n == placement.shared_n and wider.contacted_p == placement.contacted_p
    assert wider.cut == placement.cut

    # span measured again from the slots: each net reaching both sides of the gap grows by a site
    def measured(result):
        reach = {}
        for slot in result.slots:
            for net in {slot.column.gate} | {side for side in (slot.p_left, slot.p_right, slot.n_left, slot.n_right)
                                             if side}:
                if net not in ("VDD", "VSS"):
                    reach.setdefault(net, []).append(slot.x)
        return sum(max(xs) - min(xs) for xs in reach.values())

    assert measured(placement) == placement.span and measured(wider) == wider.span > placement.span
    for gap in (-1, 4):
        with pytest.raises(ValueError, match="outside"):
            widened(placement, gap, site)


class Overflowing:
    """route_cell that overflows at the given positions on its first calls, then routes."""

    def __init__(self, overflows):
        self.overflows = list(overflows)
        self.calls = []

    def __call__(self, cell, placement, template, rules, ports, full_strips=(), across=False):
        self.calls.append((placement, across))
        if len(self.calls) <= len(self.overflows):
            raise RouteMiss(cell, "overflow after 40 rounds: planted", self.overflows[len(self.calls) - 1])
        return route_cell(cell, placement, template, rules, ports, full_strips=full_strips, across=across)


@pytest.mark.parametrize("heavier", [0, 1])
@pytest.mark.parametrize("order", [1, -1])
def test_widening_at_the_reported_gap(rules, template, monkeypatch, heavier, order):
    # two gaps overflow, one with three clashes and one with one
    circuit, placement = placed(template, "hc_probe_nand3.spice")
    first, second, third = (slot.x for slot in placement.slots)
    inside = [(first + second) // 2, (second + third) // 2]
    overflow = ([inside[heavier]] * 3 + [inside[1 - heavier]])[::order]
    stand_in = Overflowing([overflow, overflow])
    monkeypatch.setattr(widen, "route_cell", stand_in)
    wider, wires = route_widened(circuit.name, placement, template, rules, signals(circuit))

    # at the least width without the lever, then with it, then one site wider at the heavier gap
    assert [(call.sites, across) for call, across in stand_in.calls] == [(7, False), (7, True), (8, True)]
    assert wider == widened(placement, heavier + 1, template.site_width) == stand_in.calls[2][0]
    assert (wires.least_sites, wires.extra_sites) == (7, 1)
    assert routing_figures(wires)["extra_sites"] == 1
    shapes, labels = draw_cell(circuit.name, wider, wires, template)
    check_metal(circuit.name, shapes, rules)


@pytest.mark.parametrize("overflows, extra", [(3, 2), (4, None)])
def test_widening_stops_two_sites_past_the_least_width(rules, template, monkeypatch, overflows, extra):
    # three overflows close at two extra sites, a fourth is one past the limit
    circuit, placement = placed(template, "hc_probe_nand3.spice")
    gap = (placement.slots[0].x + placement.slots[1].x) // 2
    stand_in = Overflowing([[gap]] * overflows)
    monkeypatch.setattr(widen, "route_cell", stand_in)
    if extra is None:
        with pytest.raises(RouteMiss, match="overflow at 9 sites, 2 past the least width of 7: overflow after 40 "
                                            "rounds: planted") as miss:
            route_widened(circuit.name, placement, template, rules, signals(circuit))
        assert miss.value.overflow == (gap,)
    else:
        wider, wires = route_widened(circuit.name, placement, template, rules, signals(circuit))
        assert (wider.sites, wires.least_sites, wires.extra_sites) == (9, 7, 2)
        assert [slot.x - old.x for slot, old in zip(wider.slots, placement.slots)] == [0, 960, 960]
    assert [call.sites for call, _ in stand_in.calls] == [7, 7, 8, 9]


def test_other_misses_are_not_widened(rules, template, monkeypatch):
    circuit, placement = placed(template, "nand2.spice")
    calls = []

    def no_path(cell, placement, *args, **options):
        calls.append(placement)
        raise RouteMiss(cell, "net A has no path on the track graph")

    monkeypatch.setattr(widen, "route_cell", no_path)
    with pytest.raises(RouteMiss, match="no path") as miss:
        route_widened(circuit.name, placement, template, rules, signals(circuit))
    assert len(calls) == 1 and miss.value.overflow == ()


def test_overflow_two_sites_past_the_least_width_is_a_miss(rules, template, monkeypatch):
    # the static 2-of-2 gate still clashes after a single round at 13, 14 and 15 sites
    circuit, placement = placed(template, "hc_probe_th22_static.spice")
    calls = []

    def one_round(cell, placement, *args, **options):
        calls.append((placement.sites, options.get("across", False)))
        return route_cell(cell, placement, *args, rounds=1, **options)

    monkeypatch.setattr(widen, "route_cell", one_round)
    with pytest.raises(RouteMiss, match=r"overflow at 15 sites, 2 past the least width of 13: overflow after 1 "
                                         r"rounds: \w+ and \w+ both need") as miss:
        route_widened(circuit.name, placement, template, rules, signals(circuit))
    assert miss.value.overflow
    assert calls == [(13, False), (13, True), (14, True), (15, True)]


def test_cell_overflowing_past_two_sites_has_no_layout(kit_table, template, monkeypatch):
    monkeypatch.setattr(widen, "route_cell", lambda *args, **options: route_cell(*args, rounds=1, **options))
    project = driver.Project(PROJECT)
    cell = {"name": "hc_probe_th22_static", "class": "CORE", "schematic": "tests/cases/hc_probe_th22_static.spice"}
    rules = Rules.from_table(kit_table, template)
    shapes, labels, circuit, placement, miss = driver.closed(project, cell, kit_table, template, rules)
    assert (shapes, labels, placement) == (None, None, None)
    assert miss[0] == "RouteMiss" and miss[1].startswith("overflow at 15 sites, 2 past the least width of 13")
