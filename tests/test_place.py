import ast
import functools
import itertools
import math
import os
import random
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from holdcell import exhaustive
from holdcell import place as placer
from holdcell.columns import Column, ColumnError, Finger, candidates, fingers
from holdcell.exhaustive import SearchInputError, Spacing, candidate_count, search
from holdcell.netlist import Circuit, Device, read_spice
from holdcell.place import (LIMITS, Limits, PitchError, Pitches, PlacementInputError, PlacementMiss,
                            build_placement, contact_free_nets, limits_for, place, row_need, row_reach, trails,
                            width_bound)

CASES = Path(__file__).parent / "cases"
FAULTS = Path(__file__).parent / "faults"
PACKAGE = Path(__file__).resolve().parents[1] / "holdcell"
KIT_LIKE = dict(contacted=830, uncontacted=700, stepped=750, broken=1340, edge=835, site=480, grid=5)
PITCHES = Pitches(**KIT_LIKE)
SPACING = Spacing(**{name: value for name, value in KIT_LIKE.items() if name != "grid"})
MAX_FINGER = 2.5
GRID = 0.005

# the second solve of the 2-of-2 gates stops early to keep the run short
QUICK = 200


def load(name):
    circuit = read_spice(CASES / f"{name}.spice")
    return circuit, fingers(circuit, MAX_FINGER, GRID)


def kit(**changes):
    """The placer's pitches and the exhaustive search's spacing, from the same numbers."""
    values = dict(KIT_LIKE, **changes)
    return Pitches(**values), Spacing(**{name: value for name, value in values.items() if name != "grid"})


def cell(*devices, ports=("A", "B", "C", "Y", "VDD", "VSS")):
    return Circuit("hc_test", ports, tuple(devices), "test")


def nmos(name, drain, gate, source, w=1.0, ng=1, m=1):
    return Device(name, "n", "sg13_hv_nmos", drain, gate, source, "VSS", w, 0.45, ng, m)


def pmos(name, drain, gate, source, w=2.2, ng=1, m=1):
    return Device(name, "p", "sg13_hv_pmos", drain, gate, source, "VDD", w, 0.45, ng, m)


def lone(found):
    return [Column(f.gate, f, None) if f.kind == "p" else Column(f.gate, None, f) for f in found]


def key(column):
    def finger(f):
        return () if f is None else (f.kind, f.gate, tuple(sorted(f.nets)), f.width)
    return column.gate, finger(column.p), finger(column.n)


def brute_force_count(columns_options):
    before = after = 0
    for columns in columns_options:
        keys = [key(column) for column in columns]
        before += math.factorial(len(keys))
        after += len({min(order, order[::-1]) for order in itertools.permutations(keys)})
    return before, after


def brute_force_pairings(found):
    """Every way to give each P finger an N finger of its gate or none, as multisets of column keys."""
    gates = sorted({f.gate for f in found})
    per_gate = []
    for gate in gates:
        p_list = [f for f in found if f.gate == gate and f.kind == "p"]
        n_list = [f for f in found if f.gate == gate and f.kind == "n"]
        seen = set()
        for choice in itertools.product(range(len(n_list) + 1), repeat=len(p_list)):
            taken = [j for j in choice if j < len(n_list)]
            if len(taken) != len(set(taken)):
                continue
            columns = [Column(gate, p, n_list[j] if j < len(n_list) else None) for p, j in zip(p_list, choice)]
            columns += [Column(gate, None, n) for j, n in enumerate(n_list) if j not in taken]
            seen.add(tuple(sorted(key(c) for c in columns)))
        per_gate.append(seen)
    return {tuple(sorted(itertools.chain.from_iterable(parts))) for parts in itertools.product(*per_gate)}


def key_sets(columns_options):
    return sorted(tuple(sorted(key(c) for c in columns)) for columns in columns_options)


def agrees(result, alone):
    """Sites always, cut and span where the second solve closed."""
    assert result.verdict == "OPTIMAL"
    assert (result.sites, result.width) == (alone.sites, alone.width)
    if result.second_verdict == "OPTIMAL":
        assert (result.cut, result.span) == (alone.cut, alone.span)
    else:
        assert result.second_verdict == "FEASIBLE"
        assert (result.cut, result.span) >= (alone.cut, alone.span)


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


@pytest.mark.parametrize("device", [nmos, pmos])
def test_finger_at_the_limit_is_not_folded(device):
    found = fingers(cell(device("M0", "Y", "A", "VSS", w=2.5)), MAX_FINGER, GRID)
    assert [f.width for f in found] == [2.5]


@pytest.mark.parametrize("device", [nmos, pmos])
def test_finger_just_past_the_limit_is_folded(device):
    found = fingers(cell(device("M0", "Y", "A", "VSS", w=2.51)), MAX_FINGER, GRID)
    assert [f.width for f in found] == [1.255, 1.255]


@pytest.mark.parametrize("device", [nmos, pmos])
def test_fold_one_grid_step_past_the_limit_splits_unevenly(device):
    # 501 grid steps in two fingers, the extra step on the first
    found = fingers(cell(device("M0", "Y", "A", "VSS", w=2.505)), MAX_FINGER, GRID)
    assert [f.width for f in found] == [1.255, 1.25]


@pytest.mark.parametrize("device", [nmos, pmos])
def test_uneven_fold_in_three(device):
    # 1198 grid steps in three fingers of at most 440, one extra step on the first
    found = fingers(cell(device("M0", "Y", "A", "VSS", w=5.99)), 2.2, GRID)
    assert [f.width for f in found] == [2.0, 1.995, 1.995]
    assert [f.index for f in found] == [0, 1, 2]

    # two extra steps go to the first two fingers, and m repeats the fold
    found = fingers(cell(device("M0", "Y", "A", "VSS", w=5.995, m=2)), 2.2, GRID)
    assert [f.width for f in found] == [2.0, 2.0, 1.995] * 2
    found = fingers(cell(device("M0", "Y", "A", "VSS", w=6.0 + 0.005)), 2.2, GRID)
    assert [f.width for f in found] == [2.005, 2.0, 2.0]


def test_fold_limit_off_the_grid_is_rounded_down():
    # a 2.203 um limit folds as 2.2 um, so 4.41 um needs three fingers
    found = fingers(cell(nmos("MN0", "Y", "A", "VSS", w=4.41)), 2.203, GRID)
    assert [f.width for f in found] == [1.47, 1.47, 1.47]


def test_unequal_fingers_of_one_device_are_not_interchangeable():
    # the 2.0 um finger has a class of its own, the two 1.995 um fingers share one:
    # 3!/2! = 3 orders and one palindrome, 2 after mirroring
    found = fingers(cell(nmos("MN0", "Y", "A", "VSS", w=5.99)), 2.2, GRID)
    assert len({key(column) for column in lone(found)}) == 2
    assert candidate_count([tuple(lone(found))]) == (6, 2) == brute_force_count([tuple(lone(found))])


def test_folded_inverter():
    # P finger k pairs with N finger k only, so two pairs and the six fingers alone
    circuit, found = load("inv_x4")
    assert [(f.kind, f.width) for f in found] == [("n", 2.0)] * 2 + [("p", 2.2)] * 4
    assert len(candidates(found)) == 2 + 4 + 2


def test_finger_off_the_grid():
    with pytest.raises(ColumnError, match="MN0.*ng=2"):
        fingers(cell(nmos("MN0", "Y", "A", "VSS", w=1.005, ng=2)), MAX_FINGER, GRID)
    with pytest.raises(ColumnError, match="MN0.*off the 0.005 um grid"):
        fingers(cell(nmos("MN0", "Y", "A", "VSS", w=1.002)), MAX_FINGER, GRID)


@pytest.mark.parametrize("limit, grid, reason", [(0, GRID, "must be positive"), (MAX_FINGER, 0, "must be positive"),
                                                 (-1, GRID, "must be positive"), (0.004, GRID, "below the")])
def test_bad_finger_limits(limit, grid, reason):
    with pytest.raises(ColumnError, match=reason):
        fingers(cell(nmos("MN0", "Y", "A", "VSS")), limit, grid)


# candidate columns

def test_candidates_of_the_inverter():
    _, found = load("inv")
    mn0, mp0 = found
    assert candidates(found) == [Column("A", mp0, None), Column("A", None, mn0), Column("A", mp0, mn0)]


def test_candidates_of_the_static_gate():
    # A and B have two fingers of each kind, 2 + 2 + 4 columns each; Q and qn 3 each
    _, found = load("th22")
    columns = candidates(found)
    assert len(columns) == 22
    assert len(set(columns)) == 22
    assert all(c.gate == f.gate for c in columns for f in (c.p, c.n) if f is not None)


def test_cell_without_fingers_has_no_candidates():
    assert candidates([]) == []


def test_finger_of_unknown_kind():
    with pytest.raises(ColumnError, match="kind 'x'"):
        candidates([Finger("M0", 0, "x", "A", ("Y", "VSS"), 1.0)])


def every_pair(found):
    """Candidate columns with every P finger beside every N finger of its gate."""
    by_gate = {}
    for f in found:
        by_gate.setdefault(f.gate, ([], []))[f.kind == "n"].append(f)
    result = []
    for gate, (p_list, n_list) in by_gate.items():
        result += [Column(gate, f, None) for f in p_list] + [Column(gate, None, f) for f in n_list]
        result += [Column(gate, p, n) for p in p_list for n in n_list]
    return result


def test_folded_16x_inverter_pairs_finger_k_with_finger_k():
    circuit = cell(nmos("MN0", "Y", "A", "VSS", w=16.0, ng=16), pmos("MP0", "Y", "A", "VDD", w=35.2, ng=16))
    found = fingers(circuit, MAX_FINGER, GRID)
    columns = candidates(found)
    assert len(every_pair(found)) == 16 + 16 + 256
    assert len(columns) == 16 + 16 + 16
    assert [(c.p.index, c.n.index) for c in columns if c.p and c.n] == [(k, k) for k in range(16)]


@pytest.mark.parametrize("p_widths, n_widths", [((2.2, 2.2), (1.0, 1.0, 1.0)), ((2.2, 2.2, 2.2), (1.0, 1.0))])
def test_alike_fingers_pair_in_order_with_either_row_longer(p_widths, n_widths):
    circuit = cell(*[pmos(f"MP{k}", "Y", "A", "VDD", w=w) for k, w in enumerate(p_widths)],
                   *[nmos(f"MN{k}", "Y", "A", "VSS", w=w) for k, w in enumerate(n_widths)])
    found = fingers(circuit, MAX_FINGER, GRID)
    pairs = [(c.p.device, c.n.device) for c in candidates(found) if c.p and c.n]
    assert pairs == [("MP0", "MN0"), ("MP1", "MN1")]


@pytest.mark.parametrize("unlike", ["p", "n"])
def test_one_unlike_finger_keeps_every_pair(unlike):
    # a finger of another width, then one on other nets, in either row
    for drain, width in (("Y", 1.5), ("Z", None)):
        p_list = [pmos("MP0", "Y", "A", "VDD"), pmos("MP1", drain if unlike == "p" else "Y", "A", "VDD",
                                                     w=width if unlike == "p" and width else 2.2)]
        n_list = [nmos("MN0", "Y", "A", "VSS"), nmos("MN1", drain if unlike == "n" else "Y", "A", "VSS",
                                                     w=width if unlike == "n" and width else 1.0)]
        found = fingers(cell(*p_list, *n_list, ports=("A", "Y", "Z", "VDD", "VSS")), MAX_FINGER, GRID)
        assert candidates(found) == every_pair(found)


def folded(name):
    """Small cells with alike fingers on one or more gates."""
    cells = {
        "inv_3_2": (nmos("MN0", "Y", "A", "VSS", w=2.0, ng=2), pmos("MP0", "Y", "A", "VDD", w=6.6, ng=3)),
        "nand2_x2": (nmos("MN0", "Y", "A", "n1", w=2.0, ng=2), nmos("MN1", "n1", "B", "VSS", w=2.0, ng=2),
                     pmos("MP0", "Y", "A", "VDD", w=4.4, ng=2), pmos("MP1", "Y", "B", "VDD", w=4.4, ng=2)),
        "nor2_x2": (nmos("MN0", "Y", "A", "VSS", w=2.0, ng=2), nmos("MN1", "Y", "B", "VSS", w=2.0, ng=2),
                    pmos("MP0", "n1", "A", "VDD", w=4.4, ng=2), pmos("MP1", "Y", "B", "n1", w=4.4, ng=2)),
        "buf_x2": (nmos("MN0", "an", "A", "VSS"), pmos("MP0", "an", "A", "VDD"),
                   nmos("MN1", "Y", "an", "VSS", w=2.0, ng=2), pmos("MP1", "Y", "an", "VDD", w=4.4, ng=2)),
        "split_folded": (pmos("MP0", "Y", "A", "n1", w=4.4, ng=2), nmos("MN0", "VSS", "A", "Z", w=2.0, ng=2),
                         pmos("MP1", "n1", "B", "VDD"), nmos("MN1", "Z", "C", "VSS")),
    }
    circuit = cell(*cells[name], ports=("A", "B", "C", "Y", "Z", "VDD", "VSS"))
    return circuit, fingers(circuit, MAX_FINGER, GRID)


@pytest.mark.parametrize("name", ["inv_3_2", "nand2_x2", "nor2_x2", "buf_x2", "split_folded"])
def test_canonical_pairing_keeps_the_least_width(name, monkeypatch):
    circuit, found = folded(name)
    assert len(candidates(found)) < len(every_pair(found))
    canonical = place(circuit, found, PITCHES, spread_conflicts=0)
    alone = search(circuit, found, SPACING)
    assert (canonical.verdict, canonical.sites) == ("OPTIMAL", alone.sites)
    monkeypatch.setattr(placer, "candidates", every_pair)
    assert place(circuit, found, PITCHES, spread_conflicts=0).sites == alone.sites


def test_lone_alike_finger_may_stand_left_of_the_pair():
    # the lone N finger shares n1 with the pair on its right: 2 x 835 + 830 = 2500 dbu, 6 sites.
    # Pair first and the lone finger after it would need a flip of the pair's N finger that
    # breaks its P finger's order, so only the order of lone fingers among themselves is kept.
    circuit = cell(pmos("MP0", "n1", "B", "n2", w=1.0), nmos("MN0", "n1", "B", "n2", w=2.0, ng=2),
                   ports=("B", "VDD", "VSS"))
    found = fingers(circuit, MAX_FINGER, GRID)
    result = place(circuit, found, PITCHES, spread_conflicts=0)
    assert (result.verdict, result.sites) == ("OPTIMAL", 6) == ("OPTIMAL", search(circuit, found, SPACING).sites)
    assert [(slot.column.p is None, slot.column.n.index) for slot in result.slots] == [(True, 1), (False, 0)]


def random_folded_cell(seed):
    rng = random.Random(seed)
    gates = ["A", "B", "C"][:rng.randint(1, 3)]
    devices = []
    for index in range(rng.randint(2, 4)):
        kind = rng.choice("np")
        supply = "VSS" if kind == "n" else "VDD"
        drain, source = (rng.choice(["n1", "n2", "Y", supply]) for _ in range(2))
        count = rng.choice([1, 2, 3])
        devices.append(Device(f"M{index}", kind, f"sg13_hv_{kind}mos", drain, rng.choice(gates), source, supply,
                              1.0 * count, 0.45, count, 1))
    used = {net for d in devices for net in (d.drain, d.gate, d.source)}
    return Circuit(f"hc_folded{seed}", tuple(p for p in ("A", "B", "C", "Y") if p in used) + ("VDD", "VSS"),
                   tuple(devices), "random")


@pytest.mark.parametrize("seed", range(30))
def test_random_folded_cells_match_exhaustive_search(seed):
    circuit = random_folded_cell(seed)
    found = fingers(circuit, MAX_FINGER, GRID)
    result = place(circuit, found, PITCHES, spread_conflicts=0)
    assert (result.verdict, result.sites) == ("OPTIMAL", search(circuit, found, SPACING).sites)


# pitches

def test_pitches_accept_the_limits():
    Pitches(contacted=1400, uncontacted=700, stepped=1400, broken=1400, edge=835, site=480, grid=5)


def test_two_least_pitches_just_below_a_break():
    with pytest.raises(PitchError, match="two uncontacted pitches"):
        Pitches(**dict(KIT_LIKE, broken=1405))


def test_two_least_pitches_just_above_a_break():
    Pitches(**dict(KIT_LIKE, broken=1395))


def test_contacted_pitch_just_past_broken():
    with pytest.raises(PitchError, match="contacted pitch 1345 exceeds"):
        Pitches(**dict(KIT_LIKE, contacted=1345))


def test_stepped_pitch_just_past_broken():
    Pitches(**dict(KIT_LIKE, stepped=1340))
    with pytest.raises(PitchError, match="stepped pitch 1345 exceeds"):
        Pitches(**dict(KIT_LIKE, stepped=1345))


@pytest.mark.parametrize("field, value, reason", [
    ("broken", 1341, "off the 5 dbu grid"),
    ("stepped", 751, "off the 5 dbu grid"),
    ("stepped", 0, "positive whole number"),
    ("edge", 0, "positive whole number"),
    ("site", -480, "positive whole number"),
    ("contacted", 830.0, "positive whole number"),
    ("uncontacted", True, "positive whole number"),
    ("grid", 0, "positive whole number"),
])
def test_bad_pitches(field, value, reason):
    with pytest.raises(PitchError, match=reason):
        Pitches(**dict(KIT_LIKE, **{field: value}))


def test_pitches_need_the_stepped_pitch():
    values = dict(KIT_LIKE)
    del values["stepped"]
    with pytest.raises(TypeError, match="stepped"):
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


def test_row_need_of_unequal_fingers_takes_the_larger():
    free = frozenset({"net1"})
    assert row_need(("Y", "net1"), ("net1", "VSS"), free, PITCHES, True) == (750, True, False)
    assert row_need(("Y", "VSS"), ("VSS", "Z"), free, PITCHES, True) == (830, True, True)
    assert row_need(("Y", "VSS"), ("Z", "VSS"), free, PITCHES, True) == (1340, False, False)

    # one grid step past the contacted pitch, then one below it
    for stepped, contacted in ((835, 835), (825, 830)):
        need = row_need(("Y", "VSS"), ("VSS", "Z"), free, Pitches(**dict(KIT_LIKE, stepped=stepped)), True)
        assert need == (contacted, True, True)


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


def test_stepped_gap_in_either_row():
    # series pairs on the free nets n1 and n2: unequal fingers in either row, in either
    # order, ask the stepped pitch and equal ones the uncontacted pitch
    sides = [(("Y", "n1"), ("Y", "n2")), (("n1", "VDD"), ("n2", "VSS"))]
    free = frozenset({"n1", "n2"})
    for widths, gap in ((((2.2, 1.0), (1.0, 1.0)), 750), (((1.0, 2.2), (1.0, 1.0)), 750),
                        (((2.2, 2.2), (1.0, 0.74)), 750), (((2.2, 2.2), (0.74, 1.0)), 750),
                        (((2.2, 2.2), (1.0, 1.0)), 700)):
        (p_left, p_right), (n_left, n_right) = widths
        order = [Column("A", Finger("MP0", 0, "p", "A", ("Y", "n1"), p_left),
                        Finger("MN0", 0, "n", "A", ("Y", "n2"), n_left)),
                 Column("B", Finger("MP1", 0, "p", "B", ("n1", "VDD"), p_right),
                        Finger("MN1", 0, "n", "B", ("n2", "VSS"), n_right))]
        result = build_placement("t", order, sides, free, PITCHES, "TEST")
        alone = exhaustive.measure("t", order, sides, free, SPACING)
        assert result.slots[1].x - result.slots[0].x == alone.xs[1] - alone.xs[0] == gap
        for found in (result, alone):
            assert (found.shared_p, found.shared_n, found.contacted_p, found.contacted_n) == \
                ((True,), (True,), (False,), (False,))


def test_cut_counts_the_nets_over_the_busiest_gap():
    # columns touching {A, Y, Z}, {B, Y, Z} and {C, Z}: two nets over the first gap and one
    # over the second, then the same order reversed
    a = Finger("MP0", 0, "p", "A", ("Y", "Z"), 2.2)
    b = Finger("MP1", 0, "p", "B", ("Z", "Y"), 2.2)
    c = Finger("MP2", 0, "p", "C", ("VDD", "Z"), 2.2)
    order = [Column("A", a, None), Column("B", b, None), Column("C", c, None)]
    sides = [(("Y", "Z"), None), (("Z", "Y"), None), (("VDD", "Z"), None)]
    for columns, flips in ((order, sides), (order[::-1], [(row[::-1], None) for row, _ in sides[::-1]])):
        assert build_placement("t", columns, flips, frozenset(), PITCHES, "TEST").cut == 2
        assert exhaustive.measure("t", columns, flips, frozenset(), SPACING).cut == 2

    # a single column has no gap
    assert build_placement("t", order[:1], sides[:1], frozenset(), PITCHES, "TEST").cut == 0
    assert exhaustive.measure("t", order[:1], sides[:1], frozenset(), SPACING).cut == 0


def test_cut_comes_before_the_span():
    # the least span at 9 sites, 4590, has three nets over one gap; two nets at most cost 4720
    circuit = cell(pmos("MP0", "VDD", "C", "Y"), pmos("MP1", "n1", "D", "Y"), pmos("MP2", "n1", "B", "VDD"),
                   pmos("MP3", "Y", "B", "Z"), ports=("A", "B", "C", "D", "Y", "Z", "VDD", "VSS"))
    found = fingers(circuit, MAX_FINGER, GRID)
    free = exhaustive.free_nets(circuit, found)
    every = []
    for order in itertools.permutations(found):
        for flips in itertools.product((False, True), repeat=len(order)):
            sides = [(f.nets[::-1] if flip else f.nets, None) for f, flip in zip(order, flips)]
            every.append(exhaustive.measure("t", [Column(f.gate, f, None) for f in order], sides, free, SPACING))
    assert min((p.sites, p.span, p.cut) for p in every) == (9, 4590, 3)
    assert min((p.sites, p.cut, p.span) for p in every) == (9, 2, 4720)
    result = place(circuit, found, PITCHES)
    assert (result.sites, result.cut, result.span, result.second_verdict) == (9, 2, 4720, "OPTIMAL")
    alone = search(circuit, found, SPACING)
    assert (alone.sites, alone.cut, alone.span) == (9, 2, 4720)


# single cells

def test_inverter():
    circuit, found = load("inv")
    result = place(circuit, found, PITCHES)
    assert (result.verdict, result.second_verdict) == ("OPTIMAL", "OPTIMAL")
    assert result.candidates is None
    assert result.sites == 4
    assert result.width == 4 * 480
    assert result.slots[0].x == 960
    assert (result.span, result.cut) == (0, 0)
    alone = search(circuit, found, SPACING)
    assert (alone.sites, alone.width, alone.candidates) == (4, 1920, 1)


def test_meeting_nets_need_a_flip():
    circuit, found = load("series2")
    result = place(circuit, found, PITCHES)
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
    circuit, found = load("apart")
    result = place(circuit, found, PITCHES)
    assert result.shared_n == (False,)
    assert result.contacted_n == (False,)
    assert result.slots[1].x - result.slots[0].x == 1340

    # 2 x 835 + 1340 = 3010 dbu, 6.27 sites
    assert (result.sites, result.width) == (7, 3360)
    alone = search(circuit, found, SPACING)
    assert (alone.sites, alone.width, alone.shared_n) == (7, 3360, (False,))


def test_series_node_between_two_fingers_needs_no_contact():
    circuit, found = load("series2")
    assert contact_free_nets(circuit, lone(found)) == {"net1"}
    assert exhaustive.free_nets(circuit, found) == {"net1"}

    # 2 x 835 + 700 = 2370 dbu fits 5 sites, and only net1 reaches both columns
    result = place(circuit, found, PITCHES)
    alone = search(circuit, found, SPACING)
    assert result.slots[1].x - result.slots[0].x == alone.xs[1] - alone.xs[0] == 700
    for found in (result, alone):
        assert (found.shared_n, found.contacted_n) == ((True,), (False,))
        assert (found.sites, found.width, found.span) == (5, 2400, 700)


@pytest.mark.parametrize("name", ["series2_port", "series2_gate"])
def test_series_node_that_is_a_port_or_gate_needs_a_contact(name):
    circuit, found = load(name)
    assert "net1" not in contact_free_nets(circuit, lone(found))
    result = place(circuit, found, PITCHES)
    pairs = [(a, b) for a, b in zip(result.slots, result.slots[1:]) if a.n_right == "net1" == b.n_left]
    assert len(pairs) == 1
    index = result.slots.index(pairs[0][0])
    assert result.shared_n[index] and result.contacted_n[index]
    assert pairs[0][1].x - pairs[0][0].x == 830


def test_node_with_three_diffusion_ends_needs_a_contact():
    circuit = cell(nmos("MN0", "Y", "A", "net1"), nmos("MN1", "net1", "B", "VSS"), nmos("MN2", "net1", "C", "VSS"))
    assert contact_free_nets(circuit, lone(fingers(circuit, MAX_FINGER, GRID))) == frozenset()


def test_supplies_always_need_a_contact():
    circuit = cell(nmos("MN0", "VDD", "A", "VSS"), nmos("MN1", "VSS", "B", "VDD"), ports=("A", "B"))
    assert contact_free_nets(circuit, lone(fingers(circuit, MAX_FINGER, GRID))) == frozenset()


# diffusion that steps in width

@pytest.mark.parametrize("stepped, sites", [(730, 5), (735, 6), (750, 6)])
def test_unequal_series_pair_one_grid_step_past_five_sites(stepped, sites):
    # net1 joins a 0.74 and a 1.00 um finger: 2 x 835 + 730 = 2400 dbu is five sites, 735 is past them
    circuit, found = load("series2_mixed")
    given, own = kit(stepped=stepped)
    result = place(circuit, found, given)
    assert (result.shared_n, result.contacted_n) == ((True,), (False,))
    assert result.slots[1].x - result.slots[0].x == stepped
    assert result.sites == sites
    agrees(result, search(circuit, found, own))


@pytest.mark.parametrize("stepped, gap", [(825, 830), (830, 830), (835, 835)])
def test_mixed_and2_takes_the_larger_pitch_on_a_contacted_step(stepped, gap):
    # the 0.74 um NMOS of B shares VSS with the 1.00 um NMOS of the inverter
    circuit, found = load("and2_mixed")
    given, own = kit(stepped=stepped)
    result = place(circuit, found, given)
    x = {slot.column.gate: slot.x for slot in result.slots}
    assert len(result.slots) == 3
    assert abs(x["nd"] - x["B"]) == gap
    alone = search(circuit, found, own)
    agrees(result, alone)

    # 2 x 835 + 830 + the step, 7 sites either way
    assert (alone.sites, alone.span) == (7, 1660 + gap)


# width bound

def finger(device, kind, nets, gate="A", width=1.0):
    return Finger(device, 0, kind, gate, nets, width)


def test_trails_of_hand_graphs():
    chain = [finger("M0", "n", ("Y", "n1")), finger("M1", "n", ("n1", "VSS"))]
    assert trails(chain) == 1

    # four ends of odd degree need two runs, and a part apart needs its own
    star = [finger(f"M{k}", "n", (f"Y{k}", "VSS")) for k in range(4)]
    assert trails(star) == 2
    assert trails(chain + [finger("M9", "n", ("Z", "W"))]) == 2

    # a finger on one net is a loop, which any run through that net takes along
    assert trails([finger("M0", "n", ("n1", "n1"))]) == 1
    assert trails(chain + [finger("M9", "n", ("n1", "n1"))]) == 1
    assert trails([]) == 0


def test_row_reach_takes_each_free_net_once():
    # one run of three fingers: the free net n1 without a contact, Y with one
    row = [finger("M0", "n", ("VSS", "n1")), finger("M1", "n", ("n1", "Y")), finger("M2", "n", ("Y", "VSS"))]
    assert row_reach(row, frozenset({"n1"}), PITCHES) == 700 + 830
    assert row_reach(row, frozenset(), PITCHES) == 830 + 830

    # a free net that is not shared in this row counts nothing, and two runs cost a break
    apart = [finger("M0", "n", ("VSS", "n1")), finger("M1", "n", ("Y", "Z"))]
    assert row_reach(apart, frozenset({"n1"}), PITCHES) == 1340
    assert row_reach([], frozenset(), PITCHES) == 0


def met():
    # N: Y-VSS and n1-n3 have no net in common, a break of 1340. P: one run on n3 or Y, 830.
    # Two columns on A ask 700. 2 x 835 + 1340 = 3010 dbu, 6.27 so 7 sites.
    return cell(nmos("MN0", "Y", "A", "VSS"), nmos("MN1", "n1", "A", "n3", w=2.0),
                pmos("MP0", "n3", "A", "Y", w=2.0), pmos("MP1", "Y", "A", "n3", w=2.0), ports=("A", "Y", "VDD", "VSS"))


def test_bound_met_is_optimal_without_search():
    circuit = met()
    found = fingers(circuit, MAX_FINGER, GRID)
    assert width_bound(circuit, found, PITCHES) == 7 == search(circuit, found, SPACING).sites

    # one conflict allowed, none used: the first placement in 7 sites ends the solve
    result = place(circuit, found, PITCHES, max_conflicts=1, spread_conflicts=0)
    assert (result.verdict, result.sites, result.bound, result.conflicts) == ("OPTIMAL", 7, 7, 0)


def test_bound_not_met_needs_the_proof():
    # th22 has a bound of 12 sites and a least width of 14
    circuit, found = load("th22")
    assert width_bound(circuit, found, PITCHES) == 12
    with pytest.raises(PlacementMiss) as caught:
        place(circuit, found, PITCHES, max_conflicts=1, spread_conflicts=0)
    assert caught.value.verdict != "OPTIMAL" and caught.value.conflicts >= 0
    result = solved("th22")
    assert (result.verdict, result.sites, result.bound) == ("OPTIMAL", 14, 12)


def test_placement_under_the_bound_is_a_mismatch(monkeypatch):
    circuit = met()
    found = fingers(circuit, MAX_FINGER, GRID)
    monkeypatch.setattr(placer, "width_bound", lambda circuit, found, pitches: 8)
    with pytest.raises(PlacementMiss) as caught:
        place(circuit, found, PITCHES, spread_conflicts=0)
    assert caught.value.kind == "MISMATCH" and "7 sites is under the bound of 8" in caught.value.reason


def test_bound_one_grid_step_past_a_site():
    # 3010 dbu is exactly two sites of 1505, and 3020 with edges of 840 needs a third
    circuit = met()
    found = fingers(circuit, MAX_FINGER, GRID)
    for changes, sites in ((dict(site=1505), 2), (dict(edge=840, site=1505), 3)):
        given, own = kit(**changes)
        assert width_bound(circuit, found, given) == sites == search(circuit, found, own).sites


def swapped(circuit):
    """The same cell with its P and N rows exchanged."""
    other = {"n": ("p", "sg13_hv_pmos", "VDD"), "p": ("n", "sg13_hv_nmos", "VSS")}
    swap = {"VDD": "VSS", "VSS": "VDD"}
    devices = []
    for d in circuit.devices:
        kind, model, bulk = other[d.kind]
        devices.append(replace(d, kind=kind, model=model, bulk=bulk, drain=swap.get(d.drain, d.drain),
                               source=swap.get(d.source, d.source)))
    return replace(circuit, devices=tuple(devices))


def test_bound_takes_the_greater_row_in_either_order():
    # the N row of met() asks 1340 and its P row 830, so the P row alone would give 6 sites
    circuit = met()
    for given in (circuit, swapped(circuit)):
        found = fingers(given, MAX_FINGER, GRID)
        rows = {kind: row_reach([f for f in found if f.kind == kind], frozenset(), PITCHES) for kind in "pn"}
        assert sorted(rows.values()) == [830, 1340]
        assert width_bound(given, found, PITCHES) == 7 == search(given, found, SPACING).sites


def test_bound_takes_the_columns_where_they_ask_more():
    # a lone P finger on A and a lone N finger on B: no row has two fingers, but two
    # columns stand 700 apart, 2 x 835 + 700 = 2370 dbu or 5 sites, in either order
    circuit = cell(pmos("MP0", "Y", "A", "VDD"), nmos("MN0", "Y", "B", "VSS"))
    for given in (circuit, swapped(circuit)):
        found = fingers(given, MAX_FINGER, GRID)
        assert width_bound(given, found, PITCHES) == 5 == search(given, found, SPACING).sites


@pytest.mark.parametrize("name", ["inv", "nand2", "nand3", "inv_x4", "series2", "series2_gate", "series2_port",
                                  "series2_mixed", "apart", "and2_mixed", "split_pair", "th22", "th22_x2"])
def test_bound_never_exceeds_the_least_width(name):
    circuit, found = load(name)
    assert 1 <= width_bound(circuit, found, PITCHES) <= searched(name).sites


@pytest.mark.parametrize("seed", range(20))
def test_bound_of_random_cells(seed):
    for circuit in (random_cell(seed), random_folded_cell(seed)):
        for pitches, own in RANDOM_PITCHES.values():
            found = fingers(circuit, MAX_FINGER, GRID)
            assert width_bound(circuit, found, pitches) <= search(circuit, found, own).sites


def test_bound_of_bad_input():
    circuit = met()
    found = fingers(circuit, MAX_FINGER, GRID)
    with pytest.raises(PlacementInputError, match="no finger of device"):
        width_bound(circuit, found[1:], PITCHES)
    with pytest.raises(PlacementInputError, match="is not a finger"):
        width_bound(circuit, found + ["MN9"], PITCHES)
    with pytest.raises(PlacementInputError, match="does not match its device"):
        width_bound(circuit, load("nand2")[1], PITCHES)
    with pytest.raises(PlacementInputError, match="is not a Pitches"):
        width_bound(circuit, found, SPACING)
    assert width_bound(load("tap")[0], [], PITCHES) == 0



# the row template's pitches, which test_library.py holds against the kit
TEMPLATE = dict(contacted=830, uncontacted=700, stepped=750, broken=1300, edge=650, site=480, grid=5)

# hc_th22_static_x4 in one trail per row, every share contacted. Its P and N rows are the
# same graph with VDD, r1 and h0 for VSS, s1 and g0, so one gate order runs both trails.
# Gate, P device and sides, N device and sides, alike fingers taken in their order.
STATIC_X4_TRAILS = [
    ("B", "MP3", ("qn", "r1"), "MN3", ("qn", "s1")), ("A", "MP2", ("r1", "VDD"), "MN2", ("s1", "VSS")),
    ("qn", "MP0", ("VDD", "Q"), "MN0", ("VSS", "Q")), ("qn", "MP0", ("Q", "VDD"), "MN0", ("Q", "VSS")),
    ("A", "MP2", ("VDD", "r1"), "MN2", ("VSS", "s1")), ("B", "MP3", ("r1", "qn"), "MN3", ("s1", "qn")),
    ("B", "MP3", ("qn", "r1"), "MN3", ("qn", "s1")), ("A", "MP2", ("r1", "VDD"), "MN2", ("s1", "VSS")),
    ("qn", "MP0", ("VDD", "Q"), "MN0", ("VSS", "Q")), ("qn", "MP0", ("Q", "VDD"), "MN0", ("Q", "VSS")),
    ("A", "MP2", ("VDD", "r1"), "MN2", ("VSS", "s1")), ("B", "MP3", ("r1", "qn"), "MN3", ("s1", "qn")),
    ("Q", "MP1", ("qn", "h0"), "MN1", ("qn", "g0")), ("A", "MP4", ("h0", "VDD"), "MN4", ("g0", "VSS")),
    ("B", "MP5", ("VDD", "h0"), "MN5", ("VSS", "g0")),
]


def static_x4():
    """The drive-4 static 2-of-2 gate folded like a library cell, P at 2.2 um and N at 1.0 um."""
    circuit = read_spice(CASES / "hc_th22_static_x4.spice")
    found = []
    for kind, limit in (("n", 1.0), ("p", 2.2)):
        devices = tuple(d for d in circuit.devices if d.kind == kind)
        found += fingers(replace(circuit, devices=devices), limit, GRID)
    return circuit, found


def static_x4_trails(found):
    pool = {}
    for f in found:
        pool.setdefault(f.device, []).append(f)
    order, orientation = [], []
    for gate, p_device, p_sides, n_device, n_sides in STATIC_X4_TRAILS:
        order.append(Column(gate, pool[p_device].pop(0), pool[n_device].pop(0)))
        orientation.append((p_sides, n_sides))
    assert not any(pool.values())
    return order, orientation


@pytest.mark.parametrize("edge, sites", [(650, 27), (670, 27), (675, 28)])
def test_static_x4_bound_is_met_by_one_trail_per_row(edge, sites):
    # 2 x 650 + 14 x 830 = 12920 dbu, 26.9 so 27 sites. 40 dbu are left, so edges of
    # 670 still fit 27 sites and 675 take 28, in the bound and in both measures.
    circuit, found = static_x4()
    assert (len(found), sum(f.kind == "p" for f in found)) == (30, 15)
    values = dict(TEMPLATE, edge=edge)
    pitches = Pitches(**values)
    spacing = Spacing(**{name: value for name, value in values.items() if name != "grid"})
    order, orientation = static_x4_trails(found)
    free = contact_free_nets(circuit, lone(found))
    assert free == frozenset() == exhaustive.free_nets(circuit, found)
    ours = build_placement(circuit.name, order, orientation, free, pitches, "HAND")
    theirs = exhaustive.measure(circuit.name, order, orientation, free, spacing)
    assert all(ours.shared_p + ours.shared_n + ours.contacted_p + ours.contacted_n)
    assert ours.sites == theirs.sites == width_bound(circuit, found, pitches) == sites


def test_static_x4_trails_are_a_placement_of_the_model():
    # with every choice of the hand placement fixed, the width model takes it at once,
    # so a width solve that stops above 27 sites has not found it
    circuit, found = static_x4()
    pitches = Pitches(**TEMPLATE)
    order, orientation = static_x4_trails(found)
    model = placer._Model(circuit, found, pitches)
    index = {column: k for k, column in enumerate(model.columns)}
    chosen = [index[column] for column in order]
    for k, used in enumerate(model.use):
        model.model.add(used == (k in chosen))
    model.model.add(model.first[chosen[0]] == 1)
    for a, b in zip(chosen, chosen[1:]):
        model.model.add(model.follows[a, b] == 1)
    for column, sides in zip(order, orientation):
        for f, side in zip((column.p, column.n), sides):
            model.model.add(model.flip[f] == (side != f.nets))
    solver, verdict = model.solve(1, 1)
    assert (verdict, solver.value(model.objective), solver.num_conflicts, model.bound) == ("OPTIMAL", 27, 0, 27)


# exhaustive search on its own
# exhaustive search on its own

def test_exhaustive_search_imports_nothing_of_the_placer():
    tree = ast.parse((PACKAGE / "exhaustive.py").read_text())
    modules = {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    modules |= {alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
    assert {name for name in modules if name.startswith("holdcell")} == {"holdcell.columns", "holdcell.netlist"}


def test_exhaustive_search_refuses_the_placer_pitches():
    circuit, found = load("inv")
    with pytest.raises(SearchInputError, match="is not a Spacing"):
        search(circuit, found, PITCHES)


def test_spacing_at_its_limits():
    # shared pitches up to the break, two uncontacted pitches down to it
    Spacing(contacted=1340, uncontacted=670, stepped=1340, broken=1340, edge=835, site=480)
    for field, value, reason in (("contacted", 1345, "contacted = 1345 dbu is above broken"),
                                 ("stepped", 1345, "stepped = 1345 dbu is above broken"),
                                 ("uncontacted", 665, "two uncontacted pitches of 665 dbu")):
        values = dict(contacted=1340, uncontacted=670, stepped=1340, broken=1340, edge=835, site=480)
        with pytest.raises(SearchInputError, match=reason):
            Spacing(**dict(values, **{field: value}))


@pytest.mark.parametrize("field, value", [("contacted", 0), ("edge", -835), ("site", 480.0), ("broken", True),
                                          ("uncontacted", "700"), ("stepped", None)])
def test_bad_spacing(field, value):
    values = {name: number for name, number in KIT_LIKE.items() if name != "grid"}
    with pytest.raises(SearchInputError, match=f"{field} = .* is not a positive whole number"):
        Spacing(**dict(values, **{field: value}))


def test_spacing_from_numbers():
    assert Spacing.from_numbers(KIT_LIKE) == SPACING
    values = dict(KIT_LIKE)
    del values["site"]
    with pytest.raises(SearchInputError, match="no site among the pitches"):
        Spacing.from_numbers(values)
    with pytest.raises(SearchInputError, match="not a mapping"):
        Spacing.from_numbers([830, 700, 750, 1340, 835, 480])


@pytest.mark.parametrize("devices, ports, free", [
    ([nmos("MN0", "Y", "A", "net1"), nmos("MN1", "net1", "B", "VSS")], ("A", "B", "Y"), {"net1"}),
    ([nmos("MN0", "Y", "A", "net1"), nmos("MN1", "net1", "B", "VSS"), nmos("MN2", "net1", "C", "VSS")],
     ("A", "B", "C", "Y"), set()),
    ([nmos("MN0", "Y", "A", "net1", m=2), nmos("MN1", "net1", "B", "VSS")], ("A", "B", "Y"), set()),
    ([nmos("MN0", "Y", "A", "net1"), nmos("MN1", "net1", "B", "VSS")], ("A", "B", "Y", "net1"), set()),
    ([nmos("MN0", "Y", "A", "net1"), nmos("MN1", "net1", "B", "VSS"), nmos("MN2", "Y", "net1", "VSS")],
     ("A", "B", "Y"), set()),
    ([nmos("MN0", "Y", "A", "VSS"), nmos("MN1", "VSS", "B", "Z")], ("A", "B", "Y"), set()),
    ([nmos("MN0", "Y", "A", "n2"), nmos("MN1", "n2", "B", "n3"), nmos("MN2", "n3", "C", "VSS")],
     ("A", "B", "C", "Y"), {"n2", "n3"}),
], ids=["two_ends", "three_ends", "two_fingers", "port", "gate", "supply_and_one_end", "chain"])
def test_free_nets_of_the_exhaustive_search(devices, ports, free):
    circuit = cell(*devices, ports=ports + ("VDD", "VSS"))
    assert exhaustive.free_nets(circuit, fingers(circuit, MAX_FINGER, GRID)) == free


def test_row_pitch_of_the_exhaustive_search():
    row = exhaustive.row_pitch
    free = frozenset({"net1"})
    assert row(("Y", "net1"), ("net1", "VSS"), free, SPACING) == 700
    assert row(("Y", "VSS"), ("VSS", "Z"), free, SPACING) == 830
    assert row(("Y", "VSS"), ("Z", "VSS"), free, SPACING) == 1340
    assert row(("VSS", "Y"), ("VSS", "Z"), free, SPACING) == 1340
    assert row(None, ("VSS", "Z"), free, SPACING) == 0
    assert row(("VSS", "Z"), None, free, SPACING) == 0


def test_row_pitch_of_unequal_fingers_in_the_exhaustive_search():
    row = exhaustive.row_pitch
    free = frozenset({"net1"})
    for widths in ((0.74, 1.0), (1.0, 0.74)):
        assert row(("Y", "net1"), ("net1", "VSS"), free, SPACING, widths) == 750
        assert row(("Y", "VSS"), ("VSS", "Z"), free, SPACING, widths) == 830
        assert row(("Y", "VSS"), ("Z", "VSS"), free, SPACING, widths) == 1340
        assert row(("Y", "VSS"), ("VSS", "Z"), free, kit(stepped=835)[1], widths) == 835
    assert row(("Y", "net1"), ("net1", "VSS"), free, SPACING, (1.0, 1.0)) == 700


def test_exhaustive_gap_takes_the_larger_row_in_either_order():
    p = Finger("MP0", 0, "p", "A", ("Y", "VDD"), 2.2)
    n = Finger("MN0", 0, "n", "A", ("Y", "VSS"), 1.0)
    q = Finger("MP1", 0, "p", "B", ("VDD", "Y"), 2.2)
    m = Finger("MN1", 0, "n", "B", ("VSS", "Z"), 1.0)
    order = [Column("A", p, n), Column("B", q, m)]

    result = exhaustive.measure("t", order, [(("Y", "VDD"), ("Y", "VSS")), (("VDD", "Y"), ("Z", "VSS"))],
                                frozenset(), SPACING)
    assert (result.shared_p, result.shared_n, result.contacted_p) == ((True,), (False,), (True,))
    assert result.xs[1] - result.xs[0] == 1340
    result = exhaustive.measure("t", order, [(("Y", "VDD"), ("Y", "VSS")), (("Y", "VDD"), ("VSS", "Y"))],
                                frozenset(), SPACING)
    assert (result.shared_p, result.shared_n, result.contacted_n) == ((False,), (True,), (True,))
    assert result.xs[1] - result.xs[0] == 1340

    # a P-only column beside an N-only column asks only the uncontacted pitch
    result = exhaustive.measure("t", [Column("A", p, None), Column("B", None, m)],
                                [(("Y", "VDD"), None), (None, ("VSS", "Z"))], frozenset(), SPACING)
    assert result.xs[1] - result.xs[0] == 700
    assert (result.width, result.span) == (2400, 0)


def test_width_one_grid_step_past_a_site():
    circuit, found = load("series2")

    # 2 x 835 + 700 = 2370 dbu is exactly two sites of 1185, 2 x 840 + 700 = 2380 needs a third
    exact, exact_own = kit(site=1185)
    past, past_own = kit(edge=840, site=1185)
    assert (search(circuit, found, exact_own).sites, search(circuit, found, exact_own).width) == (2, 2370)
    assert (search(circuit, found, past_own).sites, search(circuit, found, past_own).width) == (3, 3555)
    assert (place(circuit, found, exact).sites, place(circuit, found, past).sites) == (2, 3)


def test_nand2_by_hand():
    circuit, found = load("nand2")

    # net1 is the only free net. Paired, P shares VDD or Y with a contact (830) and N
    # shares net1 without one (700), so 2 x 835 + 830 = 2500 dbu, 5.2 so 6 sites.
    # Y and net1 reach both columns, span 2 x 830. Splitting a pair adds a gap of at
    # least 700, 2 x 835 + 2 x 700 = 3070 dbu or 7 sites.
    result = search(circuit, found, SPACING, bound=False)
    assert (result.sites, result.width, result.span, result.cut) == (6, 2880, 1660, 2)
    assert (result.shared_p, result.contacted_p, result.shared_n, result.contacted_n) == \
        ((True,), (True,), (True,), (False,))

    # orders: both paired 2!/2, one split 3!/2 twice, both split 4!/2
    assert result.candidates == 1 + 3 + 3 + 12


def test_own_pairings_of_nand2():
    _, found = load("nand2")
    assert sorted(len(columns) for columns in exhaustive.all_pairings(found)) == [2, 3, 3, 4]
    assert [len(columns) for columns in exhaustive.all_pairings(found, smaller=False)] == [2]


def test_identical_fingers_give_one_pairing_each():
    circuit = cell(nmos("MN0", "Y", "A", "VSS", w=2.0, ng=2), pmos("MP0", "Y", "A", "VDD", w=4.4, ng=2))
    found = fingers(circuit, MAX_FINGER, GRID)

    # two, one or no pairs of the identical fingers
    assert sorted(len(columns) for columns in exhaustive.all_pairings(found)) == [2, 3, 4]


@pytest.mark.parametrize("name", ["inv", "nand2", "nand3", "inv_x4", "series2_gate", "th22", "th22_x2"])
def test_own_pairings_against_brute_force(name):
    _, found = load(name)
    every = brute_force_pairings(found)
    assert key_sets(exhaustive.all_pairings(found)) == sorted(every)
    fewest = min(len(columns) for columns in every)
    largest = sorted(columns for columns in every if len(columns) == fewest)
    assert key_sets(exhaustive.all_pairings(found, smaller=False)) == largest


@pytest.mark.parametrize("name", ["nand2", "nand3", "inv_x4", "series2_gate"])
def test_candidate_count_of_every_pairing(name):
    _, found = load(name)
    options = exhaustive.all_pairings(found)
    assert candidate_count(options) == brute_force_count(options)


@pytest.mark.parametrize("name", ["nand2", "nand3", "inv_x4", "series2", "series2_gate", "apart", "and2_mixed"])
def test_bound_keeps_the_best(name):
    circuit, found = load(name)
    every = search(circuit, found, SPACING, bound=False)
    assert every.candidates == candidate_count(exhaustive.all_pairings(found))[1]
    bounded = search(circuit, found, SPACING)
    assert (bounded.sites, bounded.cut, bounded.span) == (every.sites, every.cut, every.span)
    assert bounded.candidates <= every.candidates


# cross-check against the exhaustive search

@functools.lru_cache(maxsize=None)
def solved(name):
    circuit, found = load(name)
    return place(circuit, found, PITCHES, spread_conflicts=QUICK if name.startswith("th22") else None)


@functools.lru_cache(maxsize=None)
def searched(name):
    circuit, found = load(name)
    return search(circuit, found, SPACING)


# nand2 as above. nand3 has P sharing Y or VDD with a contact in both gaps:
# 2 x 835 + 2 x 830 = 3330 dbu, 7 sites, span Y 1660 + net1 830 + net2 830.
# inv_x4 has four P fingers sharing with contacts: 2 x 835 + 3 x 830 = 4160 dbu,
# 9 sites, Y and A through all four columns, span 2 x 2490. series2_gate meets
# on net1, a gate, and VSS, both contacted: 3330 dbu, 7 sites, net1 spans 1660.
# split_pair as in its own test below.
BY_HAND = {"nand2": (6, 1660), "nand3": (7, 3320), "inv_x4": (9, 4980), "series2_gate": (7, 1660),
           "split_pair": (9, 4460)}


@pytest.mark.parametrize("name", ["nand2", "nand3", "inv_x4", "series2_gate", "th22", "th22_x2", "split_pair"])
def test_solver_matches_exhaustive_search(name):
    circuit, found = load(name)
    own = exhaustive.all_pairings(found, smaller=False)
    count = candidate_count(own)
    assert count == brute_force_count(own)
    alone = search(circuit, found, SPACING, smaller=False, bound=False)
    assert alone.candidates == count[1]
    every = searched(name)
    assert every.sites <= alone.sites
    result = solved(name)
    agrees(result, every)
    if name in BY_HAND:
        assert (every.sites, every.span) == BY_HAND[name]
        assert result.second_verdict == "OPTIMAL"


def test_split_pair_by_hand():
    circuit, found = load("split_pair")

    # paired, every order of the columns A, B and C puts two rows without a common
    # net side by side: 2 x 835 + 2 x 1340 = 4350 dbu, 9.06 so 10 sites
    paired = search(circuit, found, SPACING, smaller=False, bound=False)
    assert (paired.sites, paired.candidates) == (10, 3)

    # A, B P-only, B N-only, C: 700, 700 and 830 on the port Z, 3900 dbu or 9 sites.
    # Y spans 2230, n1 and B 700 each, Z 830.
    split = search(circuit, found, SPACING)
    assert (split.sites, split.width, split.span) == (9, 4320, 4460)
    assert [(column.p is None, column.n is None) for column in split.columns] == \
        [(True, False), (False, True), (True, False), (False, False)]


@pytest.mark.parametrize("name", ["nand2", "nand3", "inv_x4", "series2_gate", "th22", "th22_x2", "split_pair"])
def test_solver_matches_exhaustive_search_with_smaller_matchings(name):
    every = searched(name)
    result = solved(name)
    assert (every.sites, every.cut, every.span) <= (result.sites, result.cut, result.span)
    assert every.sites == result.sites


def test_split_pair_is_placed_split():
    result = solved("split_pair")
    assert (result.sites, result.second_verdict) == (9, "OPTIMAL")
    assert sum(slot.column.p is None or slot.column.n is None for slot in result.slots) == 3


def test_candidate_counts_of_the_static_gates():
    # th22: 4 pairings of 6 distinct columns, 720 orders each, 360 after mirroring
    assert candidate_count(exhaustive.all_pairings(load("th22")[1], smaller=False)) == (2880, 1440)

    # th22_x2: 4 pairings of 8 columns with the Q and qn columns doubled,
    # 8!/(2! 2!) = 10080 orders, no palindrome with four odd classes, 5040 after mirroring
    assert candidate_count(exhaustive.all_pairings(load("th22_x2")[1], smaller=False)) == (161_280, 20_160)


def test_candidate_count_with_palindromes():
    a = Column("A", Finger("MP0", 0, "p", "A", ("Y", "VDD"), 2.2), None)
    b = Column("B", Finger("MP1", 0, "p", "B", ("Y", "VDD"), 2.2), None)
    options = [(a, a, b)]
    assert candidate_count(options) == (6, 2) == brute_force_count(options)
    options = [(a, a, b, b)]
    assert candidate_count(options) == (24, 4) == brute_force_count(options)


def test_finger_order_does_not_change_the_result():
    circuit, found = load("split_pair")
    forward = place(circuit, found, PITCHES)
    backward = place(circuit, found[::-1], PITCHES)
    assert (forward.sites, forward.cut, forward.span) == (backward.sites, backward.cut, backward.span)
    forward = search(circuit, found, SPACING)
    backward = search(circuit, found[::-1], SPACING)
    assert (forward.sites, forward.cut, forward.span) == (backward.sites, backward.cut, backward.span)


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


# the stepped pitch lies between the uncontacted and contacted pitches in one, above both in the other
RANDOM_PITCHES = {"kit": (PITCHES, SPACING),
                  "wide": kit(contacted=1000, uncontacted=700, stepped=1100, broken=1400, edge=600, site=500)}


@pytest.mark.parametrize("seed", range(20))
@pytest.mark.parametrize("pitches", sorted(RANDOM_PITCHES))
def test_random_cells_match_exhaustive_search(pitches, seed):
    pitches, own = RANDOM_PITCHES[pitches]
    circuit = random_cell(seed)
    found = fingers(circuit, MAX_FINGER, GRID)
    result = place(circuit, found, pitches)
    every = search(circuit, found, own, bound=False)
    assert every.candidates == candidate_count(exhaustive.all_pairings(found))[1]
    bounded = search(circuit, found, own)
    assert (bounded.sites, bounded.cut, bounded.span) == (every.sites, every.cut, every.span)
    agrees(result, every)


# planted fault in the placer

COMPARE = """
import sys
from pathlib import Path

import holdcell
from holdcell.columns import fingers
from holdcell.exhaustive import Spacing, search
from holdcell.netlist import read_spice
from holdcell.place import Pitches, place

pitches = Pitches(contacted=830, uncontacted=700, stepped=750, broken=1340, edge=835, site=480, grid=5)
spacing = Spacing(contacted=830, uncontacted=700, stepped=750, broken=1340, edge=835, site=480)
print("package", Path(holdcell.__file__).resolve().parent)
for name in sys.argv[2:]:
    circuit = read_spice(Path(sys.argv[1]) / f"{name}.spice")
    found = fingers(circuit, 2.5, 0.005)
    solved = place(circuit, found, pitches, spread_conflicts=0)
    alone = search(circuit, found, spacing)
    same = solved.verdict == "OPTIMAL" and solved.sites == alone.sites
    print("match" if same else "mismatch", name, solved.sites, alone.sites)
"""


def compare_copy(root, names):
    done = subprocess.run(["python3", "-c", COMPARE, str(CASES), *names], cwd=root, capture_output=True,
                          text=True, env=dict(os.environ, PYTHONPATH=str(root)))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == f"package {(root / 'holdcell').resolve()}"
    return {line.split()[1]: line.split()[0] for line in lines[1:]}


def test_planted_free_net_fault_is_caught(tmp_path):
    assert shutil.which("patch"), "patch is not installed"
    names = ["series2", "th22"]
    for copy in ("clean", "faulty"):
        shutil.copytree(PACKAGE, tmp_path / copy / "holdcell", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0",
                              "-i", str(FAULTS / "placer_free_net.patch")],
                             cwd=tmp_path / "faulty", capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    assert compare_copy(tmp_path / "clean", names) == dict.fromkeys(names, "match")
    assert compare_copy(tmp_path / "faulty", names)["th22"] == "mismatch"


# limits and bad input

def test_conflict_limit_too_small():
    circuit, found = load("th22")
    with pytest.raises(PlacementMiss) as caught:
        place(circuit, found, PITCHES, max_conflicts=1)
    assert caught.value.verdict not in ("OPTIMAL", "INFEASIBLE")
    assert (caught.value.cell, caught.value.kind, caught.value.second_verdict) == \
        ("hc_th22_x1", caught.value.verdict, None)
    assert caught.value.verdict in caught.value.reason
    assert (caught.value.limits.width, caught.value.limits.spread) == (1, LIMITS[0].spread)
    assert f"after {caught.value.conflicts} conflicts (limit 1)" in caught.value.reason


# conflict limits by the size of the cell

def alike(count):
    return [Finger("MN0", k, "n", "A", ("Y", "VSS"), 1.0) for k in range(count)]


@pytest.mark.parametrize("count, expected", [(1, 0), (16, 0), (17, 1), (28, 1), (29, 2), (400, 2)])
def test_limit_class_on_each_side_of_its_bound(count, expected):
    assert [limits.fingers for limits in LIMITS] == [16, 28, None]
    assert limits_for(alike(count)) == LIMITS[expected]


def test_larger_cells_get_fewer_conflicts():
    for larger, smaller in zip(LIMITS[1:], LIMITS):
        assert larger.width < smaller.width and larger.spread < smaller.spread


@pytest.mark.parametrize("count, expected", [(16, 0), (17, 1), (28, 1), (29, 2)])
def test_place_takes_the_limits_of_the_class(monkeypatch, count, expected):
    given = []
    solve = placer._Model.solve

    def counted(model, max_conflicts, seed):
        given.append(max_conflicts)
        return solve(model, max_conflicts, seed)

    monkeypatch.setattr(placer._Model, "solve", counted)
    circuit = cell(nmos("MN0", "Y", "A", "VSS", w=float(count), ng=count))
    result = place(circuit, fingers(circuit, MAX_FINGER, GRID), PITCHES)
    assert given == [LIMITS[expected].width, LIMITS[expected].spread]
    assert result.limits == LIMITS[expected] and result.verdict == "OPTIMAL"

    # a limit given overrides its class
    given.clear()
    result = place(circuit, fingers(circuit, MAX_FINGER, GRID), PITCHES, max_conflicts=7, spread_conflicts=3)
    assert given == [7, 3] and result.limits == Limits(LIMITS[expected].fingers, 7, 3)


def test_second_solve_records_its_own_verdict():
    # closed on nand2, stopped at its limit on th22, the width held in both
    circuit, found = load("nand2")
    assert place(circuit, found, PITCHES).second_verdict == "OPTIMAL"
    result = solved("th22")
    assert (result.verdict, result.second_verdict, result.sites) == ("OPTIMAL", "FEASIBLE", 14)


def end_solve_with(monkeypatch, status, second=True):
    """The width solve or the second solve reports status, whatever the solver found."""
    solve = placer._Model.solve

    def reported(model, max_conflicts, seed):
        solver, verdict = solve(model, max_conflicts, seed)
        return solver, status if (model.sites is not None) == second else verdict

    monkeypatch.setattr(placer._Model, "solve", reported)


@pytest.mark.parametrize("status", ["OPTIMAL", "FEASIBLE"])
def test_second_verdict_with_a_placement_is_recorded(monkeypatch, status):
    end_solve_with(monkeypatch, status)
    circuit, found = load("nand2")
    result = place(circuit, found, PITCHES)
    assert (result.verdict, result.second_verdict, result.sites, result.cut, result.span) == \
        ("OPTIMAL", status, 6, 2, 1660)


@pytest.mark.parametrize("status", ["INFEASIBLE", "MODEL_INVALID", "UNKNOWN", "NOT_A_STATUS"])
def test_second_verdict_without_a_placement_is_a_miss(monkeypatch, status):
    end_solve_with(monkeypatch, status)
    circuit, found = load("nand2")
    with pytest.raises(PlacementMiss) as caught:
        place(circuit, found, PITCHES)
    miss = caught.value
    assert (miss.cell, miss.kind, miss.verdict, miss.second_verdict) == \
        ("hc_nand2_x1", f"second solve {status}", "OPTIMAL", status)
    assert f"ended {status}" in miss.reason and "proven 6 sites" in miss.reason


@pytest.mark.parametrize("status", ["FEASIBLE", "INFEASIBLE", "MODEL_INVALID", "UNKNOWN"])
def test_width_verdict_other_than_optimal_is_a_miss(monkeypatch, status):
    end_solve_with(monkeypatch, status, second=False)
    circuit, found = load("nand2")
    with pytest.raises(PlacementMiss) as caught:
        place(circuit, found, PITCHES)
    assert (caught.value.kind, caught.value.verdict, caught.value.second_verdict) == (status, status, None)

    # only a FEASIBLE width has a placement to report
    found_width = "with a placement in 6 sites against a bound of 6"
    assert (found_width in caught.value.reason) == (status == "FEASIBLE")
    assert caught.value.sites == (6 if status == "FEASIBLE" else None)


def test_second_solve_one_site_short_is_infeasible(monkeypatch):
    # the second model given one site less than the proof, so the hint breaks it
    build = placer._Model.__init__

    def short(model, circuit, found, pitches, sites=None):
        build(model, circuit, found, pitches, None if sites is None else sites - 1)

    monkeypatch.setattr(placer._Model, "__init__", short)
    circuit, found = load("nand2")
    with pytest.raises(PlacementMiss) as caught:
        place(circuit, found, PITCHES)
    assert (caught.value.kind, caught.value.second_verdict) == ("second solve INFEASIBLE", "INFEASIBLE")


def test_second_model_with_an_empty_domain_is_invalid(monkeypatch):
    spread = placer._Model._spread

    def empty(model, width):
        spread(model, width)
        model.model.new_int_var(1, 0, "empty")

    monkeypatch.setattr(placer._Model, "_spread", empty)
    circuit, found = load("nand2")
    with pytest.raises(PlacementMiss) as caught:
        place(circuit, found, PITCHES)
    assert (caught.value.kind, caught.value.second_verdict) == ("second solve MODEL_INVALID", "MODEL_INVALID")


def test_second_solve_without_its_hint_at_no_conflicts_is_unknown(monkeypatch):
    # with the hint the same solve returns the width solve's placement FEASIBLE
    circuit, found = load("nand2")
    assert place(circuit, found, PITCHES, spread_conflicts=0).second_verdict == "FEASIBLE"
    monkeypatch.setattr(placer._Model, "hint", lambda model, other, solver: None)
    with pytest.raises(PlacementMiss) as caught:
        place(circuit, found, PITCHES, spread_conflicts=0)
    assert (caught.value.kind, caught.value.second_verdict) == ("second solve UNKNOWN", "UNKNOWN")


def test_same_seed_gives_the_same_placement():
    circuit, found = load("nand3")
    assert place(circuit, found, PITCHES, seed=7) == place(circuit, found, PITCHES, seed=7)


def test_tap_cell_gives_an_empty_placement():
    circuit, found = load("tap")
    assert found == []
    result = place(circuit, found, PITCHES)
    assert (result.slots, result.width, result.sites, result.verdict) == ((), 0, 0, "EMPTY")
    result = search(circuit, found, SPACING)
    assert (result.columns, result.width, result.sites, result.candidates) == ((), 0, 0, 1)


def test_no_finger_given():
    circuit, _ = load("inv")
    with pytest.raises(PlacementInputError, match="no finger of device"):
        place(circuit, [], PITCHES)
    with pytest.raises(SearchInputError, match="no finger of device"):
        search(circuit, [], SPACING)


@pytest.mark.parametrize("run, pitches, error", [(place, PITCHES, PlacementInputError),
                                                 (search, SPACING, SearchInputError)], ids=["place", "search"])
def test_bad_fingers_are_refused(run, pitches, error):
    circuit, found = load("nand2")
    assert [f.device for f in found] == ["MN0", "MN1", "MP0", "MP1"]
    with pytest.raises(error, match="no finger of device MN0"):
        run(circuit, found[1:], pitches)
    with pytest.raises(error, match="MN0.0 is given twice"):
        run(circuit, found + found[:1], pitches)
    with pytest.raises(error, match="'MN9' is not a finger"):
        run(circuit, found + ["MN9"], pitches)
    for wrong in (replace(found[0], nets=("Y", "VSS")), replace(found[0], kind="p"),
                  replace(found[0], gate="B"), replace(found[0], device="MN9")):
        with pytest.raises(error, match="does not match its device"):
            run(circuit, [wrong] + found[1:], pitches)


def test_columns_are_not_fingers():
    circuit, found = load("nand2")
    with pytest.raises(PlacementInputError, match="is not a finger"):
        place(circuit, lone(found), PITCHES)


def test_fingers_of_another_cell():
    circuit, _ = load("nand2")
    with pytest.raises(PlacementInputError, match="does not match its device"):
        place(circuit, load("nand3")[1], PITCHES)


@pytest.mark.parametrize("limits", [dict(max_conflicts=-1), dict(spread_conflicts=-1),
                                    dict(max_conflicts=True), dict(spread_conflicts=1.5)])
def test_bad_conflict_limit(limits):
    circuit, found = load("inv")
    with pytest.raises(PlacementInputError, match="not a count"):
        place(circuit, found, PITCHES, **limits)
