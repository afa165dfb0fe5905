import itertools
import math
import random
from pathlib import Path

import pytest

from holdcell.columns import Column, ColumnError, Finger, column_key, fingers, pairings
from holdcell.exhaustive import candidate_count, search
from holdcell.netlist import Circuit, Device, read_spice
from holdcell.place import (PitchError, Pitches, PlacementInputError, PlacementMiss, build_placement,
                            contact_free_nets, place, row_need)

CASES = Path(__file__).parent / "cases"
PITCHES = Pitches(contacted=830, uncontacted=700, broken=1340, edge=835, site=480, grid=5)
MAX_FINGER = 2.5
GRID = 0.005


def load(name):
    circuit = read_spice(CASES / f"{name}.spice")
    return circuit, pairings(fingers(circuit, MAX_FINGER, GRID))


def cell(*devices, ports=("A", "B", "C", "Y", "VDD", "VSS")):
    return Circuit("hc_test", ports, tuple(devices), "test")


def nmos(name, drain, gate, source, w=1.0, ng=1, m=1):
    return Device(name, "n", "sg13_hv_nmos", drain, gate, source, "VSS", w, 0.45, ng, m)


def pmos(name, drain, gate, source, w=2.2, ng=1, m=1):
    return Device(name, "p", "sg13_hv_pmos", drain, gate, source, "VDD", w, 0.45, ng, m)


def brute_force_count(columns_options):
    before = after = 0
    for columns in columns_options:
        numbers = {}
        keys = tuple(numbers.setdefault(column_key(column), len(numbers)) for column in columns)
        before += math.factorial(len(keys))
        after += len({min(order, order[::-1]) for order in itertools.permutations(keys)})
    return before, after


# fingers and folding

def test_fingers_of_inverter():
    circuit, _ = load("inv")
    assert fingers(circuit, MAX_FINGER, GRID) == [
        Finger("MN0", 0, "n", "A", ("Y", "VSS"), 1.0),
        Finger("MP0", 0, "p", "A", ("Y", "VDD"), 2.2),
    ]


def test_ng_splits_the_width_and_m_copies_it():
    found = fingers(cell(nmos("MN0", "Y", "A", "VSS", w=3.0, ng=3, m=2)), MAX_FINGER, GRID)
    assert [f.index for f in found] == [0, 1, 2, 3, 4, 5]
    assert {f.width for f in found} == {1.0}


def test_finger_at_the_limit_is_not_folded():
    found = fingers(cell(pmos("MP0", "Y", "A", "VDD", w=2.5)), MAX_FINGER, GRID)
    assert [f.width for f in found] == [2.5]


def test_finger_just_past_the_limit_is_folded():
    found = fingers(cell(pmos("MP0", "Y", "A", "VDD", w=2.51)), MAX_FINGER, GRID)
    assert [f.width for f in found] == [1.255, 1.255]


def test_folded_inverter():
    circuit, options = load("inv_x4")
    found = fingers(circuit, MAX_FINGER, GRID)
    assert [(f.kind, f.width) for f in found] == [("n", 2.0)] * 2 + [("p", 2.2)] * 4
    assert len(options) == 1
    assert sorted((c.p is not None, c.n is not None) for c in options[0]) == [(True, False)] * 2 + [(True, True)] * 2


def test_fold_off_the_grid():
    with pytest.raises(ColumnError, match="MP0.*off the 0.005 um grid"):
        fingers(cell(pmos("MP0", "Y", "A", "VDD", w=2.505)), MAX_FINGER, GRID)


def test_finger_off_the_grid():
    with pytest.raises(ColumnError, match="MN0.*ng=2"):
        fingers(cell(nmos("MN0", "Y", "A", "VSS", w=1.005, ng=2)), MAX_FINGER, GRID)


@pytest.mark.parametrize("limit, grid", [(0, GRID), (MAX_FINGER, 0), (-1, GRID)])
def test_bad_finger_limits(limit, grid):
    with pytest.raises(ColumnError, match="must be positive"):
        fingers(cell(nmos("MN0", "Y", "A", "VSS")), limit, grid)


# pairings

def test_pairings_of_the_static_gate():
    circuit, options = load("th22")
    assert len(options) == 4
    assert {len(columns) for columns in options} == {6}
    assert all(c.p is not None and c.n is not None for columns in options for c in columns)
    assert len({frozenset(columns) for columns in options}) == 4
    assert options == load("th22")[1]


def test_identical_fingers_pair_once():
    circuit = cell(nmos("MN0", "Y", "A", "VSS", w=2.0, ng=2), pmos("MP0", "Y", "A", "VDD", w=4.4, ng=2))
    options = pairings(fingers(circuit, MAX_FINGER, GRID))
    assert len(options) == 1
    assert len(options[0]) == 2


def test_extra_finger_stands_alone():
    circuit = cell(pmos("MP0", "Y", "A", "VDD"), pmos("MP1", "Z", "A", "VDD"), nmos("MN0", "Y", "A", "VSS"),
                   ports=("A", "Y", "Z", "VDD", "VSS"))
    options = pairings(fingers(circuit, MAX_FINGER, GRID))
    assert len(options) == 2
    for columns in options:
        assert len(columns) == 2
        assert sum(c.n is None for c in columns) == 1
    assert {next(c.p.device for c in columns if c.n is not None) for columns in options} == {"MP0", "MP1"}


def test_cell_without_fingers_has_one_empty_pairing():
    assert pairings([]) == [()]


def test_finger_of_unknown_kind():
    with pytest.raises(ColumnError, match="kind 'x'"):
        pairings([Finger("M0", 0, "x", "A", ("Y", "VSS"), 1.0)])


# pitches

def test_pitches_accept_the_limits():
    Pitches(contacted=1400, uncontacted=700, broken=1400, edge=835, site=480, grid=5)


def test_two_least_pitches_just_below_a_break():
    with pytest.raises(PitchError, match="two uncontacted pitches"):
        Pitches(contacted=830, uncontacted=700, broken=1405, edge=835, site=480, grid=5)


def test_two_least_pitches_just_above_a_break():
    Pitches(contacted=830, uncontacted=700, broken=1395, edge=835, site=480, grid=5)


def test_contacted_pitch_just_past_broken():
    with pytest.raises(PitchError, match="contacted pitch 1345 exceeds"):
        Pitches(contacted=1345, uncontacted=700, broken=1340, edge=835, site=480, grid=5)


@pytest.mark.parametrize("field, value, reason", [
    ("broken", 1341, "off the 5 dbu grid"),
    ("edge", 0, "positive whole number"),
    ("site", -480, "positive whole number"),
    ("contacted", 830.0, "positive whole number"),
    ("uncontacted", True, "positive whole number"),
    ("grid", 0, "positive whole number"),
])
def test_bad_pitches(field, value, reason):
    values = dict(contacted=830, uncontacted=700, broken=1340, edge=835, site=480, grid=5)
    values[field] = value
    with pytest.raises(PitchError, match=reason):
        Pitches(**values)


# row rule

def test_row_need_for_each_case():
    free = frozenset({"net1"})
    assert row_need(("Y", "net1"), ("net1", "VSS"), free, PITCHES) == (700, True, False)
    assert row_need(("Y", "VSS"), ("VSS", "Z"), free, PITCHES) == (830, True, True)
    assert row_need(("Y", "VSS"), ("Z", "VSS"), free, PITCHES) == (1340, False, False)
    assert row_need(("VSS", "Y"), ("VSS", "Z"), free, PITCHES) == (1340, False, False)
    assert row_need(None, ("VSS", "Z"), free, PITCHES) == (0, False, False)
    assert row_need(("VSS", "Z"), None, free, PITCHES) == (0, False, False)


def test_gap_takes_the_larger_row_in_either_order():
    p = Finger("MP0", 0, "p", "A", ("Y", "VDD"), 2.2)
    n = Finger("MN0", 0, "n", "A", ("Y", "VSS"), 1.0)
    q = Finger("MP1", 0, "p", "B", ("VDD", "Y"), 2.2)
    m = Finger("MN1", 0, "n", "B", ("VSS", "Z"), 1.0)
    order = [Column("A", p, n), Column("B", q, m)]

    # P shares with a contact while N is broken, then the other way round
    result = build_placement("t", order, [(("Y", "VDD"), ("Y", "VSS")), (("VDD", "Y"), ("Z", "VSS"))],
                             frozenset(), PITCHES, "TEST")
    assert (result.shared_p, result.shared_n) == ((True,), (False,))
    assert result.slots[1].x - result.slots[0].x == 1340
    result = build_placement("t", order, [(("Y", "VDD"), ("Y", "VSS")), (("Y", "VDD"), ("VSS", "Y"))],
                             frozenset(), PITCHES, "TEST")
    assert (result.shared_p, result.shared_n) == ((False,), (True,))
    assert result.slots[1].x - result.slots[0].x == 1340


# single cells

def test_inverter():
    circuit, options = load("inv")
    assert len(options[0]) == 1
    assert candidate_count(options) == (1, 1)
    result = place(circuit, options, PITCHES)
    assert result.verdict == "OPTIMAL"
    assert result.candidates is None
    assert result.sites == 4
    assert result.width == 4 * 480
    assert result.slots[0].x == 960
    assert result.span == 0
    exhaustive = search(circuit, options, PITCHES)
    assert (exhaustive.verdict, exhaustive.candidates) == ("EXHAUSTIVE", 1)
    assert exhaustive.width == result.width


def test_meeting_nets_need_a_flip():
    circuit, options = load("series2")
    result = place(circuit, options, PITCHES)
    assert result.shared_n == (True,)
    assert result.contacted_n == (False,)
    left, right = result.slots
    assert left.n_right == right.n_left == "net1"
    flipped = [slot.n_left != slot.column.n.nets[0] for slot in result.slots]
    assert sorted(flipped) == [False, True]

    # 2 x 835 + 700 = 2370 dbu in 5 sites, centred with 15 dbu on the left
    assert result.sites == 5
    assert [slot.x for slot in result.slots] == [850, 1550]


def test_fingers_without_a_common_net_never_share():
    circuit, options = load("apart")
    result = place(circuit, options, PITCHES)
    assert result.shared_n == (False,)
    assert result.contacted_n == (False,)
    assert result.slots[1].x - result.slots[0].x == 1340
    assert result.sites == math.ceil((2 * 835 + 1340) / 480)


def test_series_node_between_two_fingers_needs_no_contact():
    circuit, options = load("series2")
    assert contact_free_nets(circuit, options[0]) == {"net1"}


@pytest.mark.parametrize("name", ["series2_port", "series2_gate"])
def test_series_node_that_is_a_port_or_gate_needs_a_contact(name):
    circuit, options = load(name)
    assert "net1" not in contact_free_nets(circuit, options[0])
    result = place(circuit, options, PITCHES)
    pairs = [(a, b) for a, b in zip(result.slots, result.slots[1:]) if a.n_right == "net1" == b.n_left]
    assert len(pairs) == 1
    index = result.slots.index(pairs[0][0])
    assert result.shared_n[index] and result.contacted_n[index]
    assert pairs[0][1].x - pairs[0][0].x == 830


def test_node_with_three_diffusion_ends_needs_a_contact():
    circuit = cell(nmos("MN0", "Y", "A", "net1"), nmos("MN1", "net1", "B", "VSS"), nmos("MN2", "net1", "C", "VSS"))
    assert contact_free_nets(circuit, pairings(fingers(circuit, MAX_FINGER, GRID))[0]) == frozenset()


def test_supplies_always_need_a_contact():
    circuit = cell(nmos("MN0", "VDD", "A", "VSS"), nmos("MN1", "VSS", "B", "VDD"), ports=("A", "B"))
    assert contact_free_nets(circuit, pairings(fingers(circuit, MAX_FINGER, GRID))[0]) == frozenset()


# cross-check against the exhaustive search

@pytest.mark.parametrize("name", ["nand2", "nand3", "inv_x4", "series2_gate", "th22", "th22_x2"])
def test_solver_matches_exhaustive_search(name):
    circuit, options = load(name)
    count = candidate_count(options)
    assert count == brute_force_count(options)
    result = place(circuit, options, PITCHES)
    assert result.verdict == "OPTIMAL"
    exhaustive = search(circuit, options, PITCHES)
    assert exhaustive.candidates == count[1]
    assert (result.sites, result.span) == (exhaustive.sites, exhaustive.span)


def test_candidate_counts_of_the_static_gates():
    assert candidate_count(load("th22")[1]) == (4 * math.factorial(6), 4 * math.factorial(6) // 2)
    assert candidate_count(load("th22_x2")[1]) == (161_280, 4 * (math.factorial(8) // 4) // 2)


def test_candidate_count_with_palindromes():
    a = Column("A", Finger("MP0", 0, "p", "A", ("Y", "VDD"), 2.2), None)
    b = Column("B", Finger("MP1", 0, "p", "B", ("Y", "VDD"), 2.2), None)
    options = [(a, a, b)]
    assert candidate_count(options) == (6, 2) == brute_force_count(options)
    options = [(a, a, b, b)]
    assert candidate_count(options) == (24, 4) == brute_force_count(options)


def test_pairing_order_does_not_change_the_result():
    circuit, options = load("th22")
    forward = place(circuit, options, PITCHES)
    backward = place(circuit, options[::-1], PITCHES)
    assert (forward.sites, forward.span) == (backward.sites, backward.span)
    forward = search(circuit, options, PITCHES)
    backward = search(circuit, options[::-1], PITCHES)
    assert (forward.sites, forward.span) == (backward.sites, backward.span)


def random_cell(seed):
    rng = random.Random(seed)
    gates = ["A", "B", "C", "n1"][:rng.randint(1, 4)]
    devices = []
    for index in range(rng.randint(2, 6)):
        kind = rng.choice("np")
        supply = "VSS" if kind == "n" else "VDD"
        drain, source = (rng.choice(["n1", "n2", "n3", "Y", supply]) for _ in range(2))
        device = Device(f"M{index}", kind, f"sg13_hv_{kind}mos", drain, rng.choice(gates), source, supply,
                        rng.choice([1.0, 2.0]), 0.45, 1, 1)
        devices.append(device)
    used = {net for d in devices for net in (d.drain, d.gate, d.source)}
    return Circuit(f"hc_random{seed}", tuple(p for p in ("A", "B", "C", "Y") if p in used) + ("VDD", "VSS"),
                   tuple(devices), "random")


@pytest.mark.parametrize("pitches", [PITCHES, Pitches(1000, 700, 1400, 600, 500, 5)])
def test_random_cells_match_exhaustive_search(pitches):
    for seed in range(20):
        circuit = random_cell(seed)
        options = pairings(fingers(circuit, MAX_FINGER, GRID))
        result = place(circuit, options, pitches)
        exhaustive = search(circuit, options, pitches)
        assert (result.sites, result.span) == (exhaustive.sites, exhaustive.span), circuit.name


# limits and bad input

def test_conflict_limit_too_small():
    circuit, options = load("th22")
    with pytest.raises(PlacementMiss) as caught:
        place(circuit, options, PITCHES, max_conflicts=1)
    assert caught.value.verdict != "OPTIMAL"
    assert caught.value.cell == "hc_th22_x1"


def test_same_seed_gives_the_same_placement():
    circuit, options = load("th22")
    assert place(circuit, options, PITCHES, seed=7) == place(circuit, options, PITCHES, seed=7)


def test_tap_cell_gives_an_empty_placement():
    circuit, options = load("tap")
    assert options == [()]
    result = place(circuit, options, PITCHES)
    assert (result.slots, result.width, result.sites, result.verdict) == ((), 0, 0, "EMPTY")
    result = search(circuit, options, PITCHES)
    assert (result.slots, result.width, result.verdict, result.candidates) == ((), 0, "EMPTY", 1)


def test_no_pairing_given():
    circuit, _ = load("inv")
    with pytest.raises(PlacementInputError, match="no pairing"):
        place(circuit, [], PITCHES)
    with pytest.raises(PlacementInputError, match="no pairing"):
        search(circuit, [], PITCHES)


def test_pairings_that_miss_a_device():
    circuit, options = load("nand2")
    with pytest.raises(PlacementInputError, match="do not cover every device"):
        place(circuit, [options[0][:1]], PITCHES)


def test_pairings_with_different_fingers():
    circuit, options = load("nand2")
    other = tuple(Column(c.gate, c.p, c.n and Finger(c.n.device, c.n.index, "n", c.gate, c.n.nets, 2.0))
                  for c in options[0])
    with pytest.raises(PlacementInputError, match="other fingers than pairing 1"):
        place(circuit, [options[0], other], PITCHES)


def test_columns_of_another_cell():
    circuit, _ = load("nand2")
    with pytest.raises(PlacementInputError, match="does not match its device"):
        place(circuit, load("nand3")[1], PITCHES)


def test_finger_used_twice():
    circuit, options = load("inv")
    with pytest.raises(PlacementInputError, match="uses a finger twice"):
        place(circuit, [options[0] * 2], PITCHES)


def test_bad_conflict_limit():
    circuit, options = load("inv")
    with pytest.raises(PlacementInputError, match="not a count"):
        place(circuit, options, PITCHES, max_conflicts=-1)
