import itertools
import math
from pathlib import Path

import pytest

from holdcell import __main__ as driver
from holdcell.exhaustive import Spacing, all_pairings, candidate_count, search
from holdcell.netlist import read_spice
from holdcell.place import PlacementMiss, place
from holdcell.template import derive

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"
LIBRARY = driver.Project(PROJECT).library()
# the 3W22-of-4 gates have too many orders for the exhaustive search, so only their width is
# checked, as the solver's proven least number of sites
LEAST_3W22 = {"hc_th34w22_static_x1": 22, "hc_th34w22_semistatic_x1": 18, "hc_th34w22_loop_x1": 26}
# so have the folded 2-of-2 gates of drive 4
LEAST_X4 = {"hc_th22_semistatic_x4": 24, "hc_th22_loop_x4": 31}
PROVEN = LEAST_3W22 | LEAST_X4
CELLS = [c["name"] for c in LIBRARY["cell"] if c["class"] == "CORE" and c["name"] not in PROVEN]


def key(column):
    def finger(f):
        return None if f is None else (f.kind, f.gate, tuple(sorted(f.nets)), f.width)
    return column.gate, finger(column.p), finger(column.n)


def counted(options):
    before = sum(math.factorial(len(columns)) for columns in options)
    after = 0
    for columns in options:
        keys = [key(c) for c in columns]
        seen = set()
        for order in itertools.permutations(keys):
            if order[::-1] not in seen:
                seen.add(order)
        after += len(seen)
    return before, after


@pytest.fixture(scope="module")
def template(kit_table):
    return derive(kit_table, LIBRARY["template"])


# pairings with the most pairs, their most columns, and the orders before and after
# identical columns and mirror images are merged
TWO_OF_TWO = {
    "hc_th22_static_x1": (4, 6, (2_880, 1_440)),
    "hc_th22_semistatic_x1": (1, 4, (24, 12)),
    "hc_th22_loop_x1": (4, 8, (161_280, 80_640)),
}
SOLVED = {}


def fingers_of(name, template):
    circuit = read_spice(PROJECT / "cells" / f"{name}.spice", name)
    return circuit, driver.column_options(circuit, template)


def solved_and_searched(name, template):
    """The solver's and the exhaustive search's placements, each found once per run."""
    if name not in SOLVED:
        circuit, found = fingers_of(name, template)
        SOLVED[name] = (place(circuit, found, template.pitches),
                        search(circuit, found, Spacing.from_template(template)))
    return SOLVED[name]


def test_search_spacing_of_the_kit(template):
    # the row template's gate pitches of 0.83, 0.70 and 1.30 um, the stepped 0.75 um,
    # 0.65 um from the edge to the outer gate and the 0.48 um site
    assert Spacing.from_template(template) == Spacing(contacted=830, uncontacted=700, stepped=750, broken=1300,
                                                      edge=650, site=480)


@pytest.mark.parametrize("name", TWO_OF_TWO)
def test_two_of_two_cells(name, template):
    # the count comes first, so a change in the netlist shows before any solve
    circuit, found = fingers_of(name, template)
    paired = all_pairings(found, smaller=False)
    pairings, columns, orders = TWO_OF_TWO[name]
    assert (len(paired), max(len(c) for c in paired)) == (pairings, columns)
    assert candidate_count(paired) == counted(paired) == orders

    # place() raises on any verdict but OPTIMAL, which fails the test
    solved, exhaustive = solved_and_searched(name, template)
    assert solved.verdict == "OPTIMAL"
    assert (solved.sites, solved.width) == (exhaustive.sites, exhaustive.width)


def test_two_of_two_limit_is_a_miss(template):
    circuit, found = fingers_of("hc_th22_loop_x1", template)
    with pytest.raises(PlacementMiss) as caught:
        place(circuit, found, template.pitches, max_conflicts=1)
    assert (caught.value.kind, caught.value.verdict, caught.value.second_verdict) == ("UNKNOWN", "UNKNOWN", None)


@pytest.mark.parametrize("name", CELLS)
def test_solver_matches_exhaustive(name, template):
    circuit, found = fingers_of(name, template)
    paired = all_pairings(found, smaller=False)
    assert 1 <= max(len(c) for c in paired) <= 8
    assert candidate_count(paired) == counted(paired)
    solved, exhaustive = solved_and_searched(name, template)
    assert solved.verdict == "OPTIMAL"
    assert solved.second_verdict in ("OPTIMAL", "FEASIBLE")
    assert (solved.sites, solved.width) == (exhaustive.sites, exhaustive.width)
    if solved.second_verdict == "OPTIMAL":
        assert (solved.cut, solved.span) == (exhaustive.cut, exhaustive.span)


def test_inverter_is_three_sites(template):
    circuit = read_spice(PROJECT / "cells" / "hc_inv_x1.spice", "hc_inv_x1")
    found = driver.column_options(circuit, template)
    assert candidate_count(all_pairings(found, smaller=False)) == (1, 1)
    # 2 x 0.65 um from the edges to the one gate is 1.30 um, so three 0.48 um sites
    assert place(circuit, found, template.pitches).sites == 3


def test_static_3w22_netlist_closes(template):
    # The 24-device netlist is placed with the kit's pitches, and its width must be
    # proven. The second solve gets no conflicts here to keep the run short.
    circuit = read_spice(CASES / "th34w22_static.spice")
    found = driver.column_options(circuit, template)
    assert len(found) == 24
    result = place(circuit, found, template.pitches, spread_conflicts=0)
    assert (result.verdict, result.sites) == ("OPTIMAL", 23)
    assert result.second_verdict == "FEASIBLE"


@pytest.mark.parametrize("name", LEAST_3W22)
def test_3w22_gates_are_placed_at_their_least_width(name, template):
    # the second solve gets no conflicts here to keep the run short
    circuit, found = fingers_of(name, template)
    assert len(found) == len(circuit.devices)
    result = place(circuit, found, template.pitches, spread_conflicts=0)
    assert (result.verdict, result.sites) == ("OPTIMAL", LEAST_3W22[name])


@pytest.mark.parametrize("name", LEAST_X4)
def test_x4_gates_are_placed_at_their_least_width(name, template):
    # the output stage, SET and RESET fold into fingers of the X1 widths
    circuit, found = fingers_of(name, template)
    assert len(found) > len(circuit.devices)
    assert max(f.width for f in found if f.kind == "n") <= LIBRARY["template"]["wn"]
    assert max(f.width for f in found if f.kind == "p") <= LIBRARY["template"]["wp"]
    result = place(circuit, found, template.pitches, spread_conflicts=0)
    assert (result.verdict, result.sites) == ("OPTIMAL", LEAST_X4[name])


def test_folded_inverter_is_eight_sites(template):
    # MN0 and MP0 fold into four fingers each, paired in four columns
    circuit, found = fingers_of("hc_inv_x4", template)
    assert sorted((f.kind, f.width) for f in found) == [("n", 1.0)] * 4 + [("p", 2.2)] * 4
    solved, exhaustive = solved_and_searched("hc_inv_x4", template)
    assert (solved.verdict, solved.sites) == ("OPTIMAL", 8)
    assert (exhaustive.sites, exhaustive.width) == (8, solved.width)


def test_every_core_cell_is_compared_or_proven():
    assert sorted(CELLS + list(PROVEN)) == sorted(c["name"] for c in LIBRARY["cell"] if c["class"] == "CORE")
