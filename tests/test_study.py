import copy
import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from holdcell import characterise as c
from holdcell import study
from holdcell.gates import Gate

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TYPICAL = c.Corner("typ_3p3V_25C", "tt", 3.3, 25.0)
SLOW = c.Corner("slow_3p0V_125C", "ss", 3.0, 125.0)
CORNERS = [TYPICAL, SLOW]
SLEWS = [20e-12, 63e-12, 200e-12, 630e-12, 2e-9]
LOADS = [6e-15, 12e-15, 24e-15, 60e-15, 192e-15]
INVERTER_CAPACITANCE = 6e-15
GATES = {"th22": Gate("th22", (("A", 1), ("B", 1)), 2),
         "th34w22": Gate("th34w22", (("A", 2), ("B", 2), ("C", 1), ("D", 1)), 3)}


def near(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its absolute floor of 1e-12, which would pass any femto or pico figure."""
    return pytest.approx(expected, rel=rel, abs=abs)


def plane(base, per_slew=0.0, per_load=0.0):
    """A table that bilinear interpolation reproduces exactly."""
    return [[base + per_slew * slew + per_load * load for load in LOADS] for slew in SLEWS]


def edge_tables(delay=200e-12, per_slew=0.2, per_load=2000.0, slew=150e-12, energy=100e-15, peak=400e-6, rms=200e-6):
    return {"delay": plane(delay, per_slew, per_load), "slew": plane(slew, 0.1, 1000.0), "energy": plane(energy),
            "peak": plane(peak), "rms": plane(rms), "side_states": [], "slowest": {}, "decks": []}


def inverter_result(name="hc_inv_x1", corner=TYPICAL, capacitance=INVERTER_CAPACITANCE, rise=None, fall=None):
    return {"cell": name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "slews": SLEWS,
            "loads": LOADS, "inputs": {"A": {"rise_capacitance": capacitance, "fall_capacitance": capacitance}},
            "leakage": [{"inputs": {"A": 0}, "outputs": {"Y": 1}, "watts": 1e-12}], "holds": [],
            "arcs": [{"related": "A", "pin": "Y", "sense": "negative_unate",
                      "rise": rise or edge_tables(slew=100e-12), "fall": fall or edge_tables(slew=80e-12)}]}


def entry(gate, topology, drive=1):
    inputs = [pin for pin, _ in GATES[gate].weights]
    expression = GATES[gate].next_expression()
    return {"name": f"hc_{gate}_{topology}_x{drive}", "class": "CORE", "gate": gate, "topology": topology,
            "drive": drive, "inputs": inputs, "outputs": {"Q": expression}}


def gate_result(cell, gate, corner=TYPICAL, arcs=None, hold=5e-15, leakage=(1e-12, 2e-12), capacitance=None, **tables):
    """A characterised NCL gate; arcs {(pin, 'rise' or 'fall'): edge tables} replaces the defaults."""
    logic = c.Logic.from_entry(cell, GATES[gate])
    holds = []
    for (pin, rising), paths in sorted(c.holds(logic).items()):
        for path in paths:
            holds.append({"pin": pin, "rise": rising, "side_state": dict(zip(logic.inputs, path[-2])),
                          "outputs": {"Q": c.held_levels(logic, path)[0]}, "energy": [hold] * len(SLEWS), "deck": ""})
    arcs = arcs or {}
    return {"cell": cell["name"], "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "slews": SLEWS,
            "loads": LOADS, "holds": holds,
            "inputs": {pin: {"rise_capacitance": (capacitance or {}).get(pin, 5e-15),
                             "fall_capacitance": (capacitance or {}).get(pin, 5e-15)} for pin in logic.inputs},
            "leakage": [{"inputs": {}, "outputs": {}, "watts": watts} for watts in leakage],
            "arcs": [{"related": pin, "pin": "Q", "sense": "positive_unate",
                      **{way: arcs.get((pin, way), edge_tables(**tables)) for way in ("rise", "fall")}}
                     for pin in logic.inputs]}


def library(topologies=study.TOPOLOGIES, studied=study.STUDIED, winner="undecided"):
    cells = [{"name": "hc_inv_x1", "inputs": ["A"], "outputs": {"Y": "~A"}},
             {"name": "hc_inv_x4", "inputs": ["A"], "outputs": {"Y": "~A"}}]
    cells += [entry(gate, topology, drive) for gate, drive in studied for topology in topologies]
    table = {"cell": cells, "gate": {name: {"weights": dict(gate.weights), "threshold": gate.threshold}
                                     for name, gate in GATES.items()}}
    if winner is not None:
        table["study"] = {"winner": winner}
    return table


# a topology's figures scale its peak and delay; the defaults let loop win on speed-energy
FIGURES = {"static": {"peak": 400e-6, "delay": 220e-12}, "semistatic": {"peak": 430e-6, "delay": 160e-12},
           "loop": {"peak": 405e-6, "delay": 200e-12}}


def build_tree(root, table, figures=FIGURES, skip=(), misses=()):
    """A build folder that holds every listed cell's results at both corners, less those in skip."""
    build = root / "build"
    sizes = {}
    for cell in table["cell"]:
        sizes[cell["name"]] = {"width_um": 1.44 * (1 + len(cell["inputs"])), "height_um": 5.46}
        for corner in CORNERS:
            if (cell["name"], corner.name) in skip:
                continue
            if "gate" in cell:
                result = gate_result(cell, cell["gate"], corner, **figures[cell["topology"]])
            else:
                drive = int(cell["name"].rsplit("x", 1)[1])
                result = inverter_result(cell["name"], corner, drive * INVERTER_CAPACITANCE)
            path = build / "characterise" / corner.name / f"{cell['name']}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result))
    (build / "cells.json").write_text(json.dumps({"cells": sizes, "releases": {}}))
    (build / "misses.txt").write_text("".join(f"{name}\tcharacterise\t{corner}: {reason} (deck.sp)\n"
                                              for name, corner, reason in misses))
    return root


def write_result(tmp_path, result, name="hc_th22_loop_x1"):
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(result))
    return path


# interpolation

def test_bilinear_is_exact_on_a_plane_and_at_the_corners():
    rows = plane(1.0, 1e9, 1e13)
    for slew in (20e-12, 100e-12, 2e-9):
        for load in (6e-15, 30e-15, 192e-15):
            assert study.bilinear(SLEWS, LOADS, rows, slew, load) == near(1.0 + 1e9 * slew + 1e13 * load)


@pytest.mark.parametrize("slew, load", [(SLEWS[0] * 0.999, 24e-15), (SLEWS[-1] * 1.001, 24e-15),
                                        (200e-12, LOADS[0] * 0.999), (200e-12, LOADS[-1] * 1.001)])
def test_point_just_outside_the_table_is_not_interpolated(slew, load):
    assert study.bilinear(SLEWS, LOADS, plane(1.0), slew, load) is None


def test_point_just_inside_the_table_is_interpolated():
    assert study.bilinear(SLEWS, LOADS, plane(1.0), SLEWS[-1] * 0.999, LOADS[-1] * 0.999) == near(1.0)


def read(tmp_path, result, name):
    """A result as read_result gives it."""
    return study.read_result(write_result(tmp_path, result, name), name, result["corner"])


def test_point_outside_without_a_simulator_fails(tmp_path):
    figures = study.Figures(read(tmp_path, inverter_result(), "hc_inv_x1"))
    with pytest.raises(study.StudyError, match="outside the tables"):
        figures.at(("A", "Y", True), 100e-12, LOADS[-1] * 1.001)


# reading the characterisation

def garbled(result, change):
    result = copy.deepcopy(result)
    change(result)
    return result


GARBLES = {
    "no arcs": lambda r: r.pop("arcs"),
    "no arc": lambda r: r.update(arcs=[]),
    "short table": lambda r: r["arcs"][0]["rise"]["delay"].pop(),
    "short row": lambda r: r["arcs"][0]["fall"]["peak"][2].pop(),
    "text in a table": lambda r: r["arcs"][1]["rise"]["rms"][0].__setitem__(0, "fast"),
    "not finite": lambda r: r["arcs"][1]["rise"]["energy"][0].__setitem__(0, math.nan),
    "boolean": lambda r: r["inputs"]["A"].__setitem__("rise_capacitance", True),
    "non-unate": lambda r: r["arcs"][0].__setitem__("sense", "non_unate"),
    "unknown input": lambda r: r["arcs"][0].__setitem__("related", "Z"),
    "falling slews": lambda r: r.__setitem__("slews", list(reversed(SLEWS))),
    "no leakage": lambda r: r.__setitem__("leakage", []),
    "leakage without watts": lambda r: r["leakage"][0].pop("watts"),
    "no peak": lambda r: r["arcs"][0]["rise"].pop("peak"),
    "hold without energy": lambda r: r["holds"][0].__setitem__("energy", [1e-15]),
    "hold that rises maybe": lambda r: r["holds"][0].__setitem__("rise", "maybe"),
    "hold without side state": lambda r: r["holds"][1].pop("side_state"),
    "other cell": lambda r: r.__setitem__("cell", "hc_th22_static_x1"),
    "other corner": lambda r: r.__setitem__("corner", SLOW.name),
}


def test_a_whole_result_is_read(tmp_path):
    result = read(tmp_path, gate_result(entry("th22", "loop"), "th22"), "hc_th22_loop_x1")
    assert sorted(result["arcs"]) == [("A", "Q", False), ("A", "Q", True), ("B", "Q", False), ("B", "Q", True)]
    assert all(arc["input_rising"] == key[2] for key, arc in result["arcs"].items())


@pytest.mark.parametrize("name", sorted(GARBLES))
def test_a_garbled_result_fails(tmp_path, name):
    result = garbled(gate_result(entry("th22", "loop"), "th22"), GARBLES[name])
    with pytest.raises(study.StudyError):
        study.read_result(write_result(tmp_path, result), "hc_th22_loop_x1", TYPICAL.name)


def test_a_missing_or_unparsed_result_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.read_result(tmp_path / "hc_th22_loop_x1.json", "hc_th22_loop_x1", TYPICAL.name)
    path = tmp_path / "hc_th22_loop_x1.json"
    path.write_text('{"cell": "hc_th22_loop_x1", "arcs": [')
    with pytest.raises(study.StudyError, match="does not parse"):
        study.read_result(path, "hc_th22_loop_x1", TYPICAL.name)


def test_the_inverter_arc_has_a_falling_input_for_a_rising_output(tmp_path):
    result = read(tmp_path, inverter_result(), "hc_inv_x1")
    assert result["arcs"]["A", "Y", True]["input_rising"] is False
    assert result["arcs"]["A", "Y", False]["input_rising"] is True


@pytest.mark.parametrize("text", ['{"cells": {"hc_inv_x1": {"width_um": "wide", "height_um": 5.46}}}',
                                  '{"cells": [1, 2]}', '{"cell": {}}', "not json"])
def test_garbled_sizes_fail(tmp_path, text):
    (tmp_path / "cells.json").write_text(text)
    with pytest.raises(study.StudyError):
        study.read_areas(tmp_path / "cells.json")


def test_areas_are_width_times_height(tmp_path):
    (tmp_path / "cells.json").write_text('{"cells": {"hc_inv_x1": {"width_um": 1.44, "height_um": 5.46}, '
                                         '"hc_tap": {"width_um": 0.96, "height_um": 5.46}}}')
    assert study.read_areas(tmp_path / "cells.json") == near({"hc_inv_x1": 1.44 * 5.46, "hc_tap": 0.96 * 5.46})
    with pytest.raises(study.StudyError, match="missing"):
        study.read_areas(tmp_path / "none.json")


# the FO4 point

def test_fo4_load_is_four_worst_inverter_inputs(tmp_path):
    result = inverter_result()
    result["inputs"]["A"] = {"rise_capacitance": 6.2e-15, "fall_capacitance": 6.0e-15}
    assert study.fo4_load(study.Figures(read(tmp_path, result, "hc_inv_x1"))) == near(24.8e-15)
    result["inputs"]["A"] = {"rise_capacitance": 6.0e-15, "fall_capacitance": 6.2e-15}
    assert study.fo4_load(study.Figures(read(tmp_path, result, "hc_inv_x1"))) == near(24.8e-15)


def test_fo4_slews_are_the_fixed_point_of_an_inverter_chain(tmp_path):
    # output slew = a + b · input slew + r · load; a rising output is driven by a falling input
    rise = edge_tables(slew=100e-12)
    fall = edge_tables(slew=60e-12)
    figures = study.Figures(read(tmp_path, inverter_result(rise=rise, fall=fall), "hc_inv_x1"))
    load = study.fo4_load(figures)
    a_rise, a_fall, b = 100e-12 + 1000.0 * load, 60e-12 + 1000.0 * load, 0.1
    expected_rise = (a_rise + b * a_fall) / (1 - b * b)
    expected_fall = (a_fall + b * a_rise) / (1 - b * b)
    slews = study.fo4_slews(figures, load)
    assert slews["rise"] == near(expected_rise, abs=0.01e-12)
    assert slews["fall"] == near(expected_fall, abs=0.01e-12)

    # the edges swapped give other slews, so a swapped edge cannot pass
    swapped = study.fo4_slews(study.Figures(read(tmp_path, inverter_result(rise=fall, fall=rise), "hc_inv_x1")), load)
    assert swapped["rise"] == near(expected_fall, abs=0.01e-12)
    assert abs(swapped["rise"] - slews["rise"]) > 30e-12


def test_fo4_slews_that_do_not_settle_fail(tmp_path):
    # a gain of minus one swings between 200 and 300 ps inside the table and never settles
    rise = edge_tables()
    rise["slew"] = plane(500e-12, -1.0)
    figures = study.Figures(read(tmp_path, inverter_result(rise=rise, fall=rise), "hc_inv_x1"))
    with pytest.raises(study.StudyError, match="still move"):
        study.fo4_slews(figures, 24e-15)


# one row

LOAD = 24e-15
FO4_SLEWS = {"rise": 150e-12, "fall": 120e-12}
CV2 = LOAD * TYPICAL.vdd ** 2


def make_row(tmp_path, result, gate="th22", topology="loop"):
    cell = entry(gate, topology)
    figures = study.Figures(study.read_result(write_result(tmp_path, result, cell["name"]), cell["name"], TYPICAL.name))
    logic = c.Logic.from_entry(cell, GATES[gate])
    return study.row(cell["name"], TYPICAL.name, 10.0, figures, LOAD, FO4_SLEWS, logic, GATES[gate])


def arcs_with(delays=None, energies=None, peaks=None, rms=None):
    found = {}
    for key in (("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")):
        found[key] = edge_tables(delay=(delays or {}).get(key, 200e-12), energy=(energies or {}).get(key, 50e-15),
                                 peak=(peaks or {}).get(key, 300e-6), rms=(rms or {}).get(key, 150e-6))
    return found


def at_point(base, way):
    return base + 0.2 * FO4_SLEWS[way] + 2000.0 * LOAD


@pytest.mark.parametrize("slow", ["A", "B"])
def test_mean_and_worst_delay_in_both_orders(tmp_path, slow):
    fast = "B" if slow == "A" else "A"
    delays = {(slow, "fall"): 350e-12, (slow, "rise"): 250e-12, (fast, "fall"): 300e-12, (fast, "rise"): 200e-12}
    found = make_row(tmp_path, gate_result(entry("th22", "loop"), "th22", arcs=arcs_with(delays)))
    by_hand = [at_point(delay, way) for (_, way), delay in delays.items()]
    assert found.delay_worst == near(at_point(350e-12, "fall"))
    assert found.delay_mean == near(sum(by_hand) / 4)
    assert found.delay_mean == near(275e-12 + 0.2 * 135e-12 + 48e-12)


@pytest.mark.parametrize("high", ["A", "B"])
@pytest.mark.parametrize("name", ["peak", "rms"])
def test_worst_supply_current_in_both_orders(tmp_path, high, name):
    low = "B" if high == "A" else "A"
    currents = {(high, "rise"): 520e-6, (low, "rise"): 480e-6, (high, "fall"): 100e-6, (low, "fall"): 90e-6}
    found = make_row(tmp_path, gate_result(entry("th22", "loop"), "th22", arcs=arcs_with(**{name + "s" if name == "peak"
                                                                                             else name: currents})))
    assert getattr(found, name) == near(520e-6)


@pytest.mark.parametrize("capacitance", [{"A": 7e-15, "B": 5e-15}, {"A": 5e-15, "B": 7e-15}])
def test_worst_input_capacitance_in_both_orders(tmp_path, capacitance):
    assert make_row(tmp_path, gate_result(entry("th22", "loop"), "th22", capacitance=capacitance)).capacitance == \
        near(7e-15)


@pytest.mark.parametrize("leakage", [(1e-12, 3e-12, 2e-12), (3e-12, 2e-12, 1e-12)])
def test_mean_and_worst_leakage_in_both_orders(tmp_path, leakage):
    found = make_row(tmp_path, gate_result(entry("th22", "loop"), "th22", leakage=leakage))
    assert (found.leakage_mean, found.leakage_worst) == near((2e-12, 3e-12))


def test_energy_per_transition_adds_the_load_charge_on_rising_outputs_only(tmp_path):
    energies = {("A", "rise"): 100e-15, ("A", "fall"): 50e-15, ("B", "rise"): 80e-15, ("B", "fall"): 40e-15}
    found = make_row(tmp_path, gate_result(entry("th22", "loop"), "th22", arcs=arcs_with(energies=energies)))
    assert found.energy == near((100e-15 + 50e-15 + 80e-15 + 40e-15 + 2 * CV2) / 4)
    assert found.speed_energy == near(1 / (found.delay_mean * found.energy))


def hold_energies(result, energies):
    """Each hold record's energy by (pin, rises, Q held); every other record 1 pJ, so a wrong pick shows."""
    for hold in result["holds"]:
        value = energies.get((hold["pin"], hold["rise"], hold["outputs"]["Q"]), 1e-12)
        hold["energy"] = [value(slew) if callable(value) else value for slew in SLEWS]
    return result


def test_cycle_energy_of_th22_by_hand(tmp_path):
    energies = {("A", "rise"): 100e-15, ("A", "fall"): 50e-15, ("B", "rise"): 80e-15, ("B", "fall"): 40e-15}
    result = gate_result(entry("th22", "loop"), "th22", arcs=arcs_with(energies=energies))

    # A rises while B and Q are low, at the rising slew, and falls while B and Q are high
    hold_energies(result, {("A", True, 0): lambda slew: slew * 1e-4, ("A", False, 1): 11e-15})
    found = make_row(tmp_path, result)
    assert found.cycle == near(150e-12 * 1e-4 + 80e-15 + CV2 + 11e-15 + 40e-15)


def test_cycle_edges_of_th34w22():
    cell = entry("th34w22", "loop")
    edges = study.cycle_edges(c.Logic.from_entry(cell, GATES["th34w22"]), GATES["th34w22"])
    assert [(pin, rising, held["Q"], after["Q"]) for pin, rising, _, held, after in edges] == [
        ("A", True, 0, 0), ("B", True, 0, 1), ("A", False, 1, 1), ("B", False, 1, 0)]
    assert edges[2][2] == {"A": 1, "B": 1, "C": 0, "D": 0}


def test_cycle_without_its_hold_record_fails(tmp_path):
    result = gate_result(entry("th22", "loop"), "th22")
    result["holds"] = [hold for hold in result["holds"] if not (hold["pin"] == "A" and hold["rise"])]
    with pytest.raises(study.StudyError, match="no record of A rising"):
        make_row(tmp_path, result)


# the winner

@pytest.mark.parametrize("order", [("static", "semistatic", "loop"), ("loop", "semistatic", "static")])
def test_lowest_peak_outside_the_tie_loses_to_nobody_else(order):
    # peaks 1.00, 1.04 and 1.08 with speed-energy in reverse order: the tie set holds the first two
    figures = {"static": (1.00e-3, 1.0), "semistatic": (1.04e-3, 2.0), "loop": (1.08e-3, 3.0)}
    candidates = {topology: figures[topology] for topology in order}
    assert study.choose(candidates) == ("semistatic", ["semistatic", "static"])


@pytest.mark.parametrize("order", [("static", "loop"), ("loop", "static")])
@pytest.mark.parametrize("share, winner", [(1.0499, "loop"), (1.0501, "static")])
def test_tie_set_just_inside_and_just_outside_five_percent(order, share, winner):
    figures = {"static": (400e-6, 1.0), "loop": (400e-6 * share, 1.1)}
    assert study.choose({topology: figures[topology] for topology in order})[0] == winner


@pytest.mark.parametrize("order", [("static", "loop"), ("loop", "static")])
def test_highest_speed_energy_wins_in_both_orders(order):
    figures = {"static": (400e-6, 1.2), "loop": (401e-6, 1.1)}
    assert study.choose({topology: figures[topology] for topology in order})[0] == "static"
    figures = {"static": (401e-6, 1.1), "loop": (400e-6, 1.2)}
    assert study.choose({topology: figures[topology] for topology in order})[0] == "loop"


@pytest.mark.parametrize("candidates", [{}, {"loop": (math.nan, 1.0)}, {"loop": (400e-6, 0.0)},
                                        {"loop": (400e-6, 1.0), "static": (400e-6, 1.0)}])
def test_no_winner_from_bad_or_equal_candidates(candidates):
    with pytest.raises(study.StudyError):
        study.choose(candidates)


def test_recorded_winner_must_be_a_topology_or_undecided():
    assert study.recorded_winner({"study": {"winner": "loop"}}) == "loop"
    assert study.recorded_winner({"study": {"winner": "undecided"}}) == "undecided"
    for table in ({}, {"study": {}}, {"study": {"winner": "dynamic"}}, {"study": "loop"}):
        with pytest.raises(study.StudyError):
            study.recorded_winner(table)


# whole runs on a build folder of synthetic results

def test_run_decides_the_rule_and_agrees_with_the_record(tmp_path):
    table = library(winner="loop")
    outcome = study.run(build_tree(tmp_path, table), CORNERS, table)
    assert outcome.errors == []
    assert len(outcome.rows) == 18
    assert outcome.winner == "loop"
    assert outcome.tie == ["loop", "static"]
    assert outcome.rule["semistatic"][0] == near(430e-6)

    # the X4 load is four inputs of hc_inv_x4, four times those of hc_inv_x1 here
    assert outcome.rows["th22", 4, "loop", TYPICAL.name].load == near(16 * INVERTER_CAPACITANCE)
    assert outcome.rows["th22", 1, "loop", TYPICAL.name].load == near(4 * INVERTER_CAPACITANCE)


def test_run_fails_where_the_record_differs(tmp_path):
    table = library(winner="static")
    outcome = study.run(build_tree(tmp_path, table), CORNERS, table)
    assert outcome.winner == "loop"
    assert outcome.errors == ["cells/library.toml records winner 'static', the rule gives 'loop'"]


@pytest.mark.parametrize("winner", [None, "fastest"])
def test_run_fails_without_a_readable_record(tmp_path, winner):
    table = library(winner=winner)
    assert len(study.run(build_tree(tmp_path, table), CORNERS, table).errors) == 1


def test_peak_just_past_the_tie_changes_the_winner(tmp_path):
    figures = copy.deepcopy(FIGURES)
    figures["loop"]["peak"] = 400e-6 * 1.0501
    table = library(winner="static")
    outcome = study.run(build_tree(tmp_path, table, figures), CORNERS, table)
    assert (outcome.errors, outcome.winner, outcome.tie) == ([], "static", ["static"])


def test_unbuilt_cells_leave_the_winner_undecided_and_are_listed(tmp_path):
    table = library(studied=(("th22", 1),))
    outcome = study.run(build_tree(tmp_path, table), CORNERS, table)
    assert outcome.errors == []
    assert outcome.winner == "undecided"
    assert "th34w22 x1 loop" in outcome.reason and "th22 x4 static" in outcome.reason
    assert len(outcome.untabled) == 12
    assert len(outcome.rows) == 6


def test_undecided_rule_fails_against_a_recorded_winner(tmp_path):
    table = library(studied=(("th22", 1),), winner="loop")
    assert study.run(build_tree(tmp_path, table), CORNERS, table).errors[0].startswith(
        "cells/library.toml records winner 'loop', the rule gives 'undecided'")


@pytest.mark.parametrize("name", ["hc_th22_static_x4", "hc_inv_x4", "hc_th34w22_semistatic_x1"])
def test_a_listed_cell_without_results_fails(tmp_path, name):
    table = library(winner="loop")
    outcome = study.run(build_tree(tmp_path, table, skip={(name, SLOW.name)}), CORNERS, table)
    assert outcome.errors and outcome.winner == "undecided"
    assert any(name in error and SLOW.name in error for error in outcome.errors)


def test_a_garbled_result_fails_the_run(tmp_path):
    table = library(winner="loop")
    build_tree(tmp_path, table)
    path = tmp_path / "build" / "characterise" / TYPICAL.name / "hc_th22_loop_x1.json"
    path.write_text(path.read_text()[:-20])
    outcome = study.run(tmp_path, CORNERS, table)
    assert outcome.winner == "undecided"
    assert any("does not parse" in error for error in outcome.errors)


def test_a_missing_size_fails_the_run(tmp_path):
    table = library(winner="loop")
    build_tree(tmp_path, table)
    sizes = json.loads((tmp_path / "build" / "cells.json").read_text())
    del sizes["cells"]["hc_th22_static_x1"]
    (tmp_path / "build" / "cells.json").write_text(json.dumps(sizes))
    assert any("no size of hc_th22_static_x1" in error for error in study.run(tmp_path, CORNERS, table).errors)


def test_a_th34w22_that_fails_characterisation_leaves_its_topology_out(tmp_path):
    table = library(winner="static")
    name = "hc_th34w22_loop_x1"
    build_tree(tmp_path, table, skip={(name, SLOW.name)}, misses=[(name, SLOW.name, "Q stands at 1.2 V")])
    outcome = study.run(tmp_path, CORNERS, table)
    assert outcome.errors == []
    assert outcome.excluded == {"loop": f"{name} at {SLOW.name}: Q stands at 1.2 V (deck.sp)"}
    assert outcome.winner == "static" and sorted(outcome.rule) == ["semistatic", "static"]


def test_reports_of_a_whole_run(tmp_path):
    table = library(winner="loop")
    outcome = study.run(build_tree(tmp_path, table), CORNERS, table)
    text = study.table_csv(outcome.rows, "th22", 1, CORNERS)
    lines = text.splitlines()
    assert len(lines) == 7
    header = lines[0].split(",")
    static = dict(zip(header, lines[1].split(",")))
    assert static["topology"] == "static" and static["corner"] == TYPICAL.name
    assert float(static["peak_percent_of_loop"]) == near(100 * 400 / 405, abs=0.01)
    generated = study.generated_rst(outcome, CORNERS, "abc1234")
    assert generated.splitlines()[0] == study.GENERATED
    assert generated.rstrip().splitlines()[-1] == study.GENERATED_END
    assert "The rule gives: **loop**." in generated
    assert "98.8 %" in generated


def test_generated_part_is_replaced_between_its_markers():
    text = f"Study\n=====\n\nbefore\n\n{study.GENERATED}\nold\n{study.GENERATED_END}\n\nafter\n"
    new = f"{study.GENERATED}\nnew\n{study.GENERATED_END}\n"
    assert study.replace_generated(text, new) == f"Study\n=====\n\nbefore\n\n{new}\nafter\n"
    for broken in ("no markers\n", text.replace(study.GENERATED_END, "end"), text + text):
        with pytest.raises(study.StudyError):
            study.replace_generated(broken, new)


# ngspice: the study's own decks against .meas, and the tables against a simulation at the point

TH22_ENTRY = {"name": "hc_th22_x1", "gate": "th22", "inputs": ["A", "B"], "outputs": {"Q": "(A & B) | Q & (A | B)"}}
POINT_SLEW, POINT_LOAD = 150e-12, 20e-15


@pytest.fixture(scope="module")
def th22_netlist(tmp_path_factory):
    """The static TH22 schematic with the kit's X cards, which ngspice needs."""
    path = tmp_path_factory.mktemp("netlist") / "th22.spice"
    path.write_text(re.sub(r"(?m)^M", "XM", (CASES / "th22.spice").read_text()))
    return path


def simulator(netlist, folder):
    return study.Simulator(TH22_ENTRY, GATES["th22"], netlist, TYPICAL, folder, c.kit())


def meas_run(deck, start, stop, rising, vdd):
    """deck with its wrdata replaced by .meas: delay at 50 %, supply energy from the edge on, peak."""
    folder = deck.parent
    half = vdd / 2
    way = "RISE" if rising else "FALL"
    measured = ["let supply = -i(vsupply_vdd)", "let magnitude = abs(supply)",
                "let standing = supply[length(supply) - 1]",
                f"meas tran delay TRIG v(a) VAL={half:g} {way}=LAST TARG v(q) VAL={half:g} {way}=LAST",
                f"meas tran charge INTEG supply from={start:.12g} to={stop:.12g}",
                f"meas tran peak MAX magnitude from={start:.12g} to={stop:.12g}",
                "set numdgt=9", "print delay charge standing peak"]
    lines = deck.read_text().splitlines()
    recorded = [at for at, line in enumerate(lines) if line.startswith("wrdata ")]
    assert len(recorded) == 1
    lines[recorded[0]:recorded[0] + 1] = measured
    second = folder / "meas.sp"
    second.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", second.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*error|failed!|not available", log), log[-2000:]
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
    assert {"delay", "charge", "standing", "peak"} <= set(printed), log[-2000:]
    found = {name: float(printed[name]) for name in ("delay", "charge", "standing", "peak")}
    return {"delay": found["delay"], "energy": vdd * (found["charge"] - found["standing"] * (stop - start)),
            "peak": found["peak"]}


def misses_meas(project, second):
    missed = []
    if abs(project["delay"] - second["delay"]) > 1e-12:
        missed.append("delay")
    if abs(project["energy"] - second["energy"]) > 0.02 * abs(second["energy"]):
        missed.append("energy")
    if abs(project["peak"] - second["peak"]) > 0.01 * second["peak"]:
        missed.append("peak")
    return missed


@pytest.fixture(scope="module")
def simulated_edges(tmp_path_factory, th22_netlist):
    """A to Q of the TH22 at one point outside any table, by the study's simulator and by .meas."""
    folder = tmp_path_factory.mktemp("study")
    found = {}
    for rising in (True, False):
        runner = simulator(th22_netlist, folder)
        key = ("A", "Q", rising)
        figures = runner.arc(key, POINT_SLEW, POINT_LOAD)
        path = c.arcs(runner.logic)[key][0]
        _, start, _ = c.from_state(runner.logic, path, POINT_SLEW)
        stop = start + c.ramp(POINT_SLEW) + c.settle(POINT_LOAD)
        project = {"delay": figures["delay"], "peak": figures["peak"],
                   "energy": study.supply_energy(figures, POINT_LOAD, TYPICAL.vdd, rising)}
        found[rising] = project, meas_run(Path(runner.decks[0]), start, stop, rising, TYPICAL.vdd), figures
    return found


@pytest.mark.parametrize("rising", [True, False])
def test_study_edge_against_meas(simulated_edges, rising):
    project, second, _ = simulated_edges[rising]
    print(f"{'rise' if rising else 'fall'}: delay {project['delay'] * 1e12:.3f} against {second['delay'] * 1e12:.3f} ps, "
          f"energy {project['energy'] * 1e15:.3f} against {second['energy'] * 1e15:.3f} fJ, "
          f"peak {project['peak'] * 1e6:.2f} against {second['peak'] * 1e6:.2f} uA")
    assert misses_meas(project, second) == []


def test_study_edges_swapped_miss_meas(simulated_edges):
    rise, fall = simulated_edges[True], simulated_edges[False]
    assert misses_meas(fall[0], rise[1]) == ["delay", "energy", "peak"]
    assert misses_meas(rise[0], fall[1]) == ["delay", "energy", "peak"]

    # the load's charge on the falling edge instead of the rising one misses both energies
    for rising, (_, second, figures) in simulated_edges.items():
        wrong = {"delay": figures["delay"], "peak": figures["peak"],
                 "energy": study.supply_energy(figures, POINT_LOAD, TYPICAL.vdd, not rising)}
        assert misses_meas(wrong, second) == ["energy"]


def test_meas_misses_just_past_the_tolerance():
    second = {"delay": 250e-12, "energy": 300e-15, "peak": 400e-6}
    close = {"delay": 250e-12 + 0.99e-12, "energy": 300e-15 * 1.0199, "peak": 400e-6 * 0.9901}
    far = {"delay": 250e-12 - 1.01e-12, "energy": 300e-15 * 0.9799, "peak": 400e-6 * 1.0101}
    assert misses_meas(close, second) == []
    assert misses_meas(far, second) == ["delay", "energy", "peak"]


@pytest.mark.parametrize("rising", [True, False])
def test_tables_interpolated_against_a_simulation_at_the_point(tmp_path, th22_netlist, simulated_edges, rising):
    runner = simulator(th22_netlist, tmp_path)
    key = ("A", "Q", rising)
    path = c.arcs(runner.logic)[key][0]
    slews, loads = (63e-12, 200e-12), (12e-15, 24e-15)
    tables = runner.run(runner.job("arc", "grid", arc=key, path=path, slews=slews, loads=loads))
    result = {"cell": "hc_th22_x1", "corner": TYPICAL.name, "slews": list(slews), "loads": list(loads),
              "arcs": {key: {name: tables[name] for name in study.TABLES}}}
    interpolated = study.Figures(result).at(key, POINT_SLEW, POINT_LOAD)
    simulated = simulated_edges[rising][2]
    print(f"{'rise' if rising else 'fall'}: " + ", ".join(
        f"{name} {interpolated[name]:.5g} against {simulated[name]:.5g}" for name in study.TABLES))
    assert interpolated["delay"] == near(simulated["delay"], rel=0.02)
    # the figure the study reports is the supply's energy, the load's charge included
    assert study.supply_energy(interpolated, POINT_LOAD, TYPICAL.vdd, rising) == near(
        study.supply_energy(simulated, POINT_LOAD, TYPICAL.vdd, rising), rel=0.02)

    # a falling output's peak is the crowbar current, which the grid follows only within about a third
    if rising:
        assert interpolated["peak"] == near(simulated["peak"], rel=0.02)


class Recorder:
    """A simulator that records what it is asked and answers with fixed figures."""

    def __init__(self):
        self.asked = []

    def arc(self, key, slew, load):
        self.asked.append(("arc", key, slew, load))
        return {"delay": 1e-9, "slew": 1e-9, "energy": 1e-12, "peak": 1e-3, "rms": 1e-3}

    def hold(self, pin, rising, side_state, outputs, slew, load):
        self.asked.append(("hold", pin, rising, slew, load))
        return 2e-12


def test_points_outside_the_tables_are_simulated_once(tmp_path):
    recorder = Recorder()
    figures = study.Figures(read(tmp_path, gate_result(entry("th22", "loop"), "th22"), "hc_th22_loop_x1"), recorder)
    inside = figures.at(("A", "Q", True), 150e-12, 24e-15)
    assert inside["delay"] == near(200e-12 + 0.2 * 150e-12 + 2000.0 * 24e-15)
    for _ in range(2):
        assert figures.at(("A", "Q", True), 150e-12, LOADS[-1] * 1.001)["delay"] == 1e-9
    assert figures.hold_energy("A", True, {"A": 0, "B": 0}, {"Q": 0}, SLEWS[-1] * 1.001) == 2e-12
    assert recorder.asked == [("arc", ("A", "Q", True), 150e-12, LOADS[-1] * 1.001),
                              ("hold", "A", True, SLEWS[-1] * 1.001, LOADS[0])]


def test_direct_figures_simulate_inside_the_tables_too(tmp_path):
    recorder = Recorder()
    result = read(tmp_path, gate_result(entry("th22", "loop"), "th22"), "hc_th22_loop_x1")
    figures = study.Figures(result, recorder, direct=True)
    assert figures.at(("B", "Q", False), 150e-12, 24e-15)["delay"] == 1e-9
    assert figures.hold_energy("A", True, {"A": 0, "B": 0}, {"Q": 0}, 150e-12) == 2e-12
    assert [asked[0] for asked in recorder.asked] == ["arc", "hold"]


def test_simulated_hold_edge(tmp_path, th22_netlist):
    runner = simulator(th22_netlist, tmp_path)
    # each edge couples into the supply through the gates, and only the pair is a loss: a few fJ in the static gate
    rise = runner.hold("A", True, {"A": 0, "B": 0}, {"Q": 0}, POINT_SLEW, POINT_LOAD)
    fall = runner.hold("A", False, {"A": 1, "B": 0}, {"Q": 0}, POINT_SLEW, POINT_LOAD)
    print(f"hold pair: {rise * 1e15:.3f} and {fall * 1e15:.3f} fJ")
    assert abs(rise) > 10e-15 and 0 <= rise + fall < 10e-15
    with pytest.raises(study.StudyError, match="moves an output"):
        runner.hold("A", True, {"A": 0, "B": 1}, {"Q": 0}, POINT_SLEW, POINT_LOAD)


@pytest.mark.parametrize("change", [
    lambda r: r["arcs"][0]["rise"].__setitem__("delay", plane(-400e-12)),
    lambda r: [arc[way].__setitem__("energy", plane(-1e-12)) for arc in r["arcs"] for way in ("rise", "fall")],
    lambda r: r.__setitem__("leakage", [{"watts": 0.0}]),
])
def test_figures_at_or_below_zero_fail(tmp_path, change):
    with pytest.raises(study.StudyError, match="not above zero"):
        make_row(tmp_path, garbled(gate_result(entry("th22", "loop"), "th22"), change))
