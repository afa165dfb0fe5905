import copy
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from holdcell import __main__ as driver
from holdcell import characterise, ncl
from holdcell.gates import Gate, GateError, gate_of
from holdcell.layers import read_layer_map
from holdcell.ncl import Parallel, SchematicError, Series
from holdcell.netlist import read_spice
from holdcell.template import DBU, derive

PROJECT = Path(__file__).resolve().parents[1]
LIBRARY = driver.Project(PROJECT).library()
NAMES = ["hc_th22_static_x1", "hc_th22_semistatic_x1", "hc_th22_loop_x1"]
NAMES_3W22 = ["hc_th34w22_static_x1", "hc_th34w22_semistatic_x1", "hc_th34w22_loop_x1"]
NAMES_X4 = ["hc_th22_semistatic_x4", "hc_th22_loop_x4"]

TH22 = Gate("th22", (("A", 1), ("B", 1)), 2)
TH34W22 = Gate("th34w22", (("A", 2), ("B", 2), ("C", 1), ("D", 1)), 3)
GATES = [TH22, TH34W22, Gate("th23", (("A", 1), ("B", 1), ("C", 1)), 2),
         Gate("th34", (("A", 1), ("B", 1), ("C", 1), ("D", 1)), 3),
         Gate("th33w3", (("A", 3), ("B", 1), ("C", 1), ("D", 1)), 3),
         Gate("ao24", (("A", 1), ("B", 1), ("C", 1), ("D", 1)), None, "Q", (("A", "B"), ("C", "D")))]


def entry(name):
    return copy.deepcopy(next(cell for cell in LIBRARY["cell"] if cell["name"] == name))


def library_with(*cells, gates=None):
    library = {"template": dict(LIBRARY["template"]), "gate": copy.deepcopy(gates or LIBRARY["gate"])}
    library["cell"] = list(cells)
    return library


@pytest.fixture(scope="module")
def length(kit_table):
    return derive(kit_table, LIBRARY["template"]).gate_length / 1000


def devices(library, cell, length):
    return [device for _, group in ncl.transistors(library, cell, length) for device in group]


# networks

@pytest.mark.parametrize("gate", GATES, ids=lambda gate: gate.name)
def test_networks_switch_as_the_gate(gate):
    networks = (ncl.set_network(gate), ncl.reset_network(gate), ncl.hold0_network(gate), ncl.hold1_network(gate))
    set_tree, reset_tree, hold0, hold1 = networks
    for levels in itertools.product((0, 1), repeat=len(gate.inputs)):
        pins = dict(zip(gate.inputs, levels))
        high = {pin for pin, level in pins.items() if level}
        low = set(gate.inputs) - high

        # NMOS conduct on a high gate, PMOS on a low one
        assert ncl.conducts(set_tree, high) == gate.sets(pins)
        assert ncl.conducts(hold0, low) == (not gate.sets(pins))
        assert ncl.conducts(reset_tree, low) == gate.resets(pins)
        assert ncl.conducts(hold1, high) == (not gate.resets(pins))


def test_set_trees():
    assert ncl.set_network(TH22) == Series(("A", "B"))
    assert ncl.hold0_network(TH22) == Parallel(("A", "B"))
    assert ncl.reset_network(TH22) == Series(("A", "B"))
    assert ncl.hold1_network(TH22) == Parallel(("A", "B"))

    # A.B + (A+B).(C+D) in six devices, where the five products take ten
    assert ncl.set_network(TH34W22) == Parallel((Series(("A", "B")),
                                                 Series((Parallel(("A", "B")), Parallel(("C", "D"))))))
    assert [ncl.size(ncl.set_network(gate)) for gate in GATES] == [2, 6, 5, 8, 4, 4]


def test_series_chain_starts_at_the_rail():
    names = iter(["n1", "n2"])
    assert ncl.expand(Series(("A", "B", "C")), "VSS", "out", lambda: next(names)) == [
        ("n1", "A", "VSS"), ("n2", "B", "n1"), ("out", "C", "n2")]
    assert ncl.expand(Parallel(("A", Series(("B", "C")))), "VDD", "out", lambda: "m") == [
        ("out", "A", "VDD"), ("m", "B", "VDD"), ("out", "C", "m")]


def test_conductance_of_series_and_parallel():
    tree = Parallel(("A", Series(("B", "C"))))
    assert ncl.conductance(tree, {"A"}, 0.9, 0.45) == pytest.approx(2.0)
    assert ncl.conductance(tree, {"B", "C"}, 0.9, 0.45) == pytest.approx(1.0)
    assert ncl.conductance(tree, {"A", "B", "C"}, 0.9, 0.45) == pytest.approx(3.0)
    assert ncl.conductance(tree, {"B"}, 0.9, 0.45) == 0.0


@pytest.mark.parametrize("weights", [(("A", 3), ("B", 1), ("C", 1), ("D", 1)),
                                     (("A", 1), ("B", 1), ("C", 1), ("D", 3))], ids=["heavy_first", "heavy_last"])
def test_write_ratio_takes_the_weakest_set_path(weights, length):
    # the heavy input alone sets through one device, the three light ones through three in series
    gate = Gate("g", weights, 3)
    sizes = ncl.Sizing(1.0, 2.2, set=0.9, reset=1.8, keeper=0.3, pmos_stack=2, nmos_stack=2)
    keeper = 0.3 / length / 2
    ratios = ncl.write_ratios(gate, sizes, length)
    assert ratios["set"] == pytest.approx(0.9 / length / 3 / keeper)
    assert ratios["reset"] == pytest.approx(1.8 / length / 4 / keeper)


@pytest.mark.parametrize("pmos, nmos", [(2, 5), (5, 2)])
def test_each_write_ratio_takes_its_own_keeper_side(pmos, nmos, length):
    # TH22 by hand: SET is two 1.0 um devices in series, RESET two 2.2 um ones
    sizes = ncl.Sizing(1.0, 2.2, set=1.0, reset=2.2, keeper=0.305, pmos_stack=pmos, nmos_stack=nmos)
    ratios = ncl.write_ratios(TH22, sizes, length)
    assert ratios["set"] == pytest.approx((1.0 / 2) / (0.305 / pmos))
    assert ratios["reset"] == pytest.approx((2.2 / 2) / (0.305 / nmos))


# topologies

def test_device_counts_of_the_library_cells(length):
    counts = {name: len(devices(LIBRARY, entry(name), length)) for name in NAMES}
    assert counts == {"hc_th22_static_x1": 12, "hc_th22_semistatic_x1": 6 + 2, "hc_th22_loop_x1": 16}

    # the semi-static 3W22-of-4 gate takes the paper's 14 with two more NMOS in its keeper
    counts = {name: len(devices(LIBRARY, entry(name), length)) for name in NAMES_3W22}
    assert counts == {"hc_th34w22_static_x1": 24, "hc_th34w22_semistatic_x1": 14 + 2, "hc_th34w22_loop_x1": 28}

    # the X4 gates fold their wide devices in layout only, so the schematic counts are those of X1
    counts = {name: len(devices(LIBRARY, entry(name), length)) for name in NAMES_X4}
    assert counts == {"hc_th22_semistatic_x4": 6 + 2, "hc_th22_loop_x4": 16}


def semistatic_3w22(library, length, pmos, nmos):
    cell = {"name": "s", "gate": "th34w22", "topology": "semistatic", "drive": 1,
            "inputs": ["A", "B", "C", "D"], "outputs": {"Q": ""},
            "widths": {"set": 1.0, "reset": 2.2}, "keeper": {"width": 0.305, "pmos": pmos, "nmos": nmos}}
    ratios = ncl.write_ratios(gate_of(library, cell), ncl.sizing(library, cell), length)
    cell["write_ratio"] = {key: round(value, 2) for key, value in ratios.items()}
    return cell


def test_3w22_counts_of_the_paper(length):
    # one keeper device on each side gives the paper's 14 for the semi-static gate
    library = library_with()
    semistatic = semistatic_3w22(library, length, 1, 1)
    static = dict(semistatic, name="t", topology="static", widths={"set": 1.0, "reset": 2.2, "hold": 0.305})
    del static["keeper"], static["write_ratio"]
    loop = dict(static, name="l", topology="loop", widths={"set": 1.0, "reset": 2.2, "hold": 0.305, "loop": 0.305})
    assert [len(devices(library, cell, length)) for cell in (static, semistatic, loop)] == [24, 14, 28]


def test_static_topology(length):
    found = {device.name: device for device in devices(LIBRARY, entry("hc_th22_static_x1"), length)}
    assert (found["MP0"].gate, found["MP0"].drain, found["MP0"].width) == ("qn", "Q", 2.2)
    assert (found["MN0"].gate, found["MN0"].drain, found["MN0"].width) == ("qn", "Q", 1.0)

    # the Q devices sit between the inner node and HOLD0 or HOLD1
    assert (found["MP1"].drain, found["MP1"].gate, found["MP1"].source) == ("qn", "Q", "h0")
    assert (found["MN1"].drain, found["MN1"].gate, found["MN1"].source) == ("qn", "Q", "g0")
    hold0 = [d for d in found.values() if d.kind == "p" and d.drain == "h0"]
    hold1 = [d for d in found.values() if d.kind == "n" and d.drain == "g0"]
    assert sorted((d.gate, d.source) for d in hold0) == [("A", "VDD"), ("B", "VDD")]
    assert sorted((d.gate, d.source) for d in hold1) == [("A", "VSS"), ("B", "VSS")]


def keeper_chains(found):
    """The keeper devices of each kind, walked from the rail to the inner node."""
    chains = {}
    for kind, rail in (("p", "VDD"), ("n", "VSS")):
        keeper = [d for d in found if d.kind == kind and d.gate == "Q"]
        chain = [rail]
        for device in keeper:
            assert device.source == chain[-1]
            chain.append(device.drain)
        assert chain[-1] == "qn"
        assert {d.width for d in keeper} == {0.305}
        chains[kind] = len(keeper)
    return chains


@pytest.mark.parametrize("name", ["hc_th22_semistatic_x1", "hc_th34w22_semistatic_x1", "hc_th22_semistatic_x4"])
def test_semistatic_keeper_is_a_stack_on_q(name, length):
    stated = entry(name)["keeper"]
    assert keeper_chains(devices(LIBRARY, entry(name), length)) == {"p": stated["pmos"], "n": stated["nmos"]}


@pytest.mark.parametrize("pmos, nmos", [(1, 3), (3, 1)])
def test_keeper_sides_have_their_own_length(pmos, nmos, length):
    library = library_with()
    cell = semistatic_3w22(library, length, pmos, nmos)
    found = devices(library, cell, length)
    assert keeper_chains(found) == {"p": pmos, "n": nmos}
    assert len(found) == 12 + pmos + nmos


def test_loop_topology(length):
    found = {device.name: device for device in devices(LIBRARY, entry("hc_th22_loop_x1"), length)}
    assert (found["MP0"].drain, found["MP0"].gate, found["MP0"].source) == ("Q", "sn", "VDD")
    assert (found["MN0"].drain, found["MN0"].gate, found["MN0"].source) == ("Q", "rn", "VSS")
    assert (found["MP1"].drain, found["MP1"].gate, found["MN1"].drain, found["MN1"].gate) == ("qb", "Q", "qb", "Q")

    # P2 on RESET's node and N2 on SET's node cut the driving inverter P3-N3
    assert (found["MP3"].drain, found["MP3"].gate, found["MP3"].source) == ("k1", "qb", "VDD")
    assert (found["MP2"].drain, found["MP2"].gate, found["MP2"].source) == ("Q", "rn", "k1")
    assert (found["MN3"].drain, found["MN3"].gate, found["MN3"].source) == ("k0", "qb", "VSS")
    assert (found["MN2"].drain, found["MN2"].gate, found["MN2"].source) == ("Q", "sn", "k0")
    assert {found[name].width for name in ("MP1", "MP2", "MP3", "MN1", "MN2", "MN3")} == {0.305}


# SET and RESET keep the X1 ratio of an input, wn and wp for wn + wp of gate, rounded up to 0.05 um
SIZING_STEP = 0.05
DRIVEN = {"static": ("qn", "qn"), "semistatic": ("qn", "qn"), "loop": ("sn", "rn")}


def ratio_widths(found, topology):
    wn, wp = LIBRARY["template"]["wn"], LIBRARY["template"]["wp"]
    set_node, reset_node = DRIVEN[topology]
    gate = {node: sum(d.width for d in found if d.gate == node) for node in (set_node, reset_node)}
    return (math.ceil(round(gate[set_node] * wn / (wn + wp) / SIZING_STEP, 6)) * SIZING_STEP,
            math.ceil(round(gate[reset_node] * wp / (wn + wp) / SIZING_STEP, 6)) * SIZING_STEP)


def loop_at_drive_4(set_width=2.85, reset_width=3.0):
    cell = entry("hc_th22_loop_x1")
    cell.update(name="l4", drive=4, widths=dict(cell["widths"], set=set_width, reset=reset_width))
    return cell


def test_sizing_rule_by_hand(length):
    # hold loop: SET drives P0 and N2, RESET drives N0 and P2
    # X1: 2.505 * 1.0 / 3.2 = 0.783 to 0.80, 1.305 * 2.2 / 3.2 = 0.897 to 0.90
    # X4: 9.105 * 1.0 / 3.2 = 2.845 to 2.85, 4.305 * 2.2 / 3.2 = 2.960 to 3.00
    loop = loop_at_drive_4()
    assert ratio_widths(devices(LIBRARY, entry("hc_th22_loop_x1"), length), "loop") == pytest.approx((0.8, 0.9))
    assert ratio_widths(devices(library_with(loop), loop, length), "loop") == pytest.approx((2.85, 3.0))
    # the output inverter alone: 12.8 um of gate at X4 takes exactly 4.0 and 8.8 um
    found = devices(LIBRARY, entry("hc_th22_semistatic_x4"), length)
    assert ratio_widths(found, "semistatic") == pytest.approx((4.0, 8.8))


@pytest.mark.parametrize("name", NAMES + NAMES_3W22 + NAMES_X4)
def test_set_and_reset_follow_the_sizing_rule(name, length):
    cell = entry(name)
    found = devices(LIBRARY, cell, length)
    stated = (cell["widths"]["set"], cell["widths"]["reset"])
    assert stated == pytest.approx(ratio_widths(found, cell["topology"]), abs=1e-9)


@pytest.mark.parametrize("set_width", [2.80, 2.90])
def test_sizing_rule_refuses_a_step_off(set_width, length):
    cell = loop_at_drive_4(set_width=set_width)
    found = devices(library_with(cell), cell, length)
    assert ratio_widths(found, "loop")[0] == pytest.approx(2.85)
    assert cell["widths"]["set"] != pytest.approx(ratio_widths(found, "loop")[0], abs=1e-9)


def test_widths_are_written_as_given():
    assert [ncl._number(value) for value in (1.0, 2.2, 0.305, 0.45, 12.0)] == ["1.0", "2.2", "0.305", "0.45", "12.0"]


@pytest.mark.parametrize("name", NAMES + NAMES_3W22 + NAMES_X4)
def test_schematic_reads_back(name, tmp_path, length):
    text = ncl.schematic(LIBRARY, entry(name), length)
    lines = text.splitlines()
    assert lines[0] == "* generated by holdcell.ncl from cells/library.toml"
    assert all(line.startswith(("*", ".subckt", ".ends", "XM")) for line in lines)
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    circuit = read_spice(path, name)
    assert circuit.ports == (*entry(name)["inputs"], "Q", "VDD", "VSS")
    assert [(d.name, d.drain, d.gate, d.source, d.w) for d in circuit.devices] == [
        (d.name, d.drain, d.gate, d.source, d.width) for d in devices(LIBRARY, entry(name), length)]
    assert {d.l for d in circuit.devices} == {length}


def test_committed_schematics_are_the_generated_ones(length):
    for cell in ncl.ncl_cells(LIBRARY):
        committed = (PROJECT / "cells" / f"{cell['name']}.spice").read_text()
        assert committed == ncl.schematic(LIBRARY, cell, length), cell["name"]


# the gate table entry

def garbled(name, change):
    cell = entry(name)
    change(cell)
    return cell


@pytest.mark.parametrize("change, message", [
    (lambda c: c.pop("widths"), "no widths table"),
    (lambda c: c["widths"].pop("hold"), "width hold is None"),
    (lambda c: c["widths"].update(set=0), "width set is 0"),
    (lambda c: c["widths"].update(reset=-1.0), "width reset is -1.0"),
    (lambda c: c["widths"].update(set="1.0"), "width set is '1.0'"),
    (lambda c: c["widths"].update(set=True), "width set is True"),
    (lambda c: c["widths"].update(keeper=0.3), "width keeper is not used"),
    (lambda c: c.update(topology="dynamic"), "topology 'dynamic'"),
    (lambda c: c.pop("topology"), "topology None"),
    (lambda c: c.update(drive=0), "drive 0"),
    (lambda c: c.update(drive=1.5), "drive 1.5"),
    (lambda c: c.update(keeper={"width": 0.305, "pmos": 1, "nmos": 1}), "only the semistatic"),
    (lambda c: c.update(outputs={"Y": "A & B"}), "lists outputs"),
    (lambda c: c.update(gate="th99"), "does not define"),
    (lambda c: c.update(inputs=["B", "A"]), "lists inputs"),
], ids=["no_widths", "no_hold", "zero", "negative", "text", "boolean", "unused_key", "topology", "no_topology",
        "drive_zero", "drive_fraction", "keeper_on_static", "output", "gate", "input_order"])
def test_garbled_static_entry(change, message, length):
    with pytest.raises((SchematicError, GateError), match=re.escape(message)):
        ncl.schematic(LIBRARY, garbled("hc_th22_static_x1", change), length)


@pytest.mark.parametrize("change, message", [
    (lambda c: c.pop("keeper"), "keeper must be"),
    (lambda c: c["keeper"].pop("pmos"), "keeper must be"),
    (lambda c: c["keeper"].pop("nmos"), "keeper must be"),
    (lambda c: c["keeper"].pop("width"), "keeper must be"),
    (lambda c: c.update(keeper={"width": 0.305, "stack": 1}), "keeper must be"),
    (lambda c: c["keeper"].update(stack=1), "keeper must be"),
    (lambda c: c.update(keeper=1), "keeper must be"),
    (lambda c: c["keeper"].update(pmos=0), "keeper pmos stack 0"),
    (lambda c: c["keeper"].update(nmos=0), "keeper nmos stack 0"),
    (lambda c: c["keeper"].update(nmos=-1), "keeper nmos stack -1"),
    (lambda c: c["keeper"].update(pmos=1.5), "keeper pmos stack 1.5"),
    (lambda c: c["keeper"].update(nmos="1"), "keeper nmos stack '1'"),
    (lambda c: c["keeper"].update(pmos=True), "keeper pmos stack True"),
    (lambda c: c["keeper"].update(width=0.0), "keeper width is 0.0"),
    (lambda c: c.pop("write_ratio"), "must state set and reset"),
    (lambda c: c["write_ratio"].pop("reset"), "must state set and reset"),
    (lambda c: c["write_ratio"].update(set="1.64"), "not a number"),
    (lambda c: c["widths"].update(hold=0.305), "width hold is not used"),
], ids=["no_keeper", "no_pmos", "no_nmos", "no_width", "one_stack", "extra_key", "keeper_number", "pmos_zero",
        "nmos_zero", "nmos_negative", "pmos_fraction", "nmos_text", "pmos_boolean", "keeper_zero", "no_ratio",
        "one_ratio", "ratio_text", "hold"])
def test_garbled_semistatic_entry(change, message, length):
    with pytest.raises(SchematicError, match=re.escape(message)):
        ncl.schematic(LIBRARY, garbled("hc_th22_semistatic_x1", change), length)


def test_stated_write_ratio_within_its_rounding(length):
    cell = entry("hc_th22_semistatic_x1")
    sizes = ncl.sizing(LIBRARY, cell)
    ratios = ncl.write_ratios(TH22, sizes, length)
    assert cell["write_ratio"] == {key: round(value, 2) for key, value in ratios.items()}
    assert ncl.check_write_ratio(TH22, cell, sizes, length) == ratios

    # one step of the stated rounding off, either way and on either ratio
    for key in ("set", "reset"):
        for step in (-ncl.RATIO_STEP, ncl.RATIO_STEP):
            off = copy.deepcopy(cell)
            off["write_ratio"][key] = round(off["write_ratio"][key] + step, 2)
            with pytest.raises(SchematicError, match=f"write_ratio {key} is stated"):
                ncl.check_write_ratio(TH22, off, sizes, length)


@pytest.mark.parametrize("side, write", [("pmos", "set"), ("nmos", "reset")])
def test_keeper_change_needs_a_new_ratio(side, write, length):
    cell = entry("hc_th22_semistatic_x1")
    stated = cell["write_ratio"][write]
    cell["keeper"][side] += 1
    with pytest.raises(SchematicError, match=f"write_ratio {write} is stated as {stated}, the widths give "):
        ncl.schematic(LIBRARY, cell, length)


def test_cell_without_gate(length):
    with pytest.raises(SchematicError, match="names no gate"):
        ncl.transistors(LIBRARY, entry("hc_inv_x1"), length)


# the schematics stage

def test_stage_writes_every_ncl_cell(tmp_path):
    shutil.copytree(PROJECT / "cells", tmp_path / "cells")
    assert driver.main(["schematics", "--root", str(tmp_path)]) == 0
    written = sorted(path.name for path in (tmp_path / "build" / "cells").iterdir())
    assert written == sorted(f"{name}.spice" for name in NAMES + NAMES_3W22 + NAMES_X4)
    for name in written:
        assert (tmp_path / "build" / "cells" / name).read_text() == (PROJECT / "cells" / name).read_text()


def test_stage_stops_on_a_garbled_entry(tmp_path, capsys):
    shutil.copytree(PROJECT / "cells", tmp_path / "cells")
    stale = tmp_path / "build" / "cells" / "hc_th22_loop_x1.spice"
    stale.parent.mkdir(parents=True)
    stale.write_text("* from an earlier build\n")
    table = tmp_path / "cells" / "library.toml"
    text = table.read_text()
    loop_widths = 'name = "hc_th22_loop_x1"\n', "widths = { set = 0.8, reset = 0.9, hold = 0.305, loop = 0.305 }"
    start = text.index(loop_widths[0])
    end = text.index(loop_widths[1], start) + len(loop_widths[1])
    assert text.count(loop_widths[0]) == 1 and "[[cell]]" not in text[start:end]
    table.write_text(text[:start] + text[start:end].replace(loop_widths[1], "widths = { set = 0.8, reset = 0.9, hold = 0.305 }")
                     + text[end:])

    assert driver.main(["schematics", "--root", str(tmp_path)]) == 1
    assert "cell hc_th22_loop_x1: width loop is None" in capsys.readouterr().out
    assert not stale.exists()
    assert (tmp_path / "build" / "cells" / "hc_th22_static_x1.spice").is_file()


# switching at both corners

STEPS = [(0, 0), (1, 0), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (0, 0)]
PERIOD = 5e-9
EDGE = 100e-12
CORNERS = characterise.corners(PROJECT / "signoff" / "holdcell.limits.toml")


def walk(gate, steps=STEPS):
    """Q after each step from the all-low reset, with the (inputs, stored state) pairs seen."""
    state, states, seen = False, [], set()
    for levels in steps:
        pins = dict(zip(gate.inputs, levels))
        seen.add((levels, state))
        state = gate.next_state(pins, state)
        states.append(state)
    return states, seen


def walk_3w22():
    """Steps from the all-low reset that apply every vector once with Q low and once with Q high:
    all low then the vector, all high then the vector."""
    steps = [(0, 0, 0, 0)]
    for levels in itertools.product((0, 1), repeat=4):
        steps += [(0, 0, 0, 0), levels, (1, 1, 1, 1), levels]
    return steps


def source(levels, vdd):
    points = [f"0 {levels[0] * vdd}"]
    for number in range(1, len(levels)):
        start = number * PERIOD
        points += [f"{start:.4g} {levels[number - 1] * vdd}", f"{start + EDGE:.4g} {levels[number] * vdd}"]
    return " ".join(points)


def bench(folder, netlist, cell, corner, steps=STEPS, pins=("A", "B")):
    """Q sampled at the end of each step, from one ngspice run at the corner."""
    kit = characterise.Kit(Path(os.environ["PDK_ROOT"]))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.init())
    samples = "\n".join(f"meas tran q{k} find v(q) at={(k + 1) * PERIOD - 0.2e-9:.4g}" for k in range(len(steps)))
    deck = "\n".join([
        f"* {cell} through every input vector and stored state",
        *kit.models(corner),
        f".include {netlist}",
        f".temp {corner.temp}",
        f"vdd vdd 0 {corner.vdd}",
        "vss vss 0 0",
        *(f"v{pin.lower()} {pin.lower()} 0 pwl({source([step[k] for step in steps], corner.vdd)})"
          for k, pin in enumerate(pins)),
        f"x1 {' '.join(pin.lower() for pin in pins)} q vdd vss {cell}",
        "cload q 0 10f",
        ".control",
        f"tran 10p {len(steps) * PERIOD:.4g}",
        samples,
        ".endc",
        ".end", ""])
    path = folder / "bench.sp"
    path.write_text(deck)
    characterise.ngspice(path)
    found = dict(re.findall(r"^q(\d+)\s*=\s*(\S+)", path.with_suffix(".log").read_text(), re.M))
    assert sorted(map(int, found)) == list(range(len(steps))), f"{path}: samples missing"
    return [float(found[str(k)]) for k in range(len(steps))]


def levels_of(samples, vdd):
    return [True if value > 0.9 * vdd else False if value < 0.1 * vdd else None for value in samples]


def test_walk_covers_every_vector_and_state():
    states, seen = walk(TH22)
    assert seen == {(levels, state) for levels in itertools.product((0, 1), repeat=2) for state in (False, True)}
    assert states == [False, False, True, True, True, True, False, False, False]


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("name", NAMES + NAMES_X4)
def test_cell_sets_holds_and_resets(name, corner, tmp_path):
    samples = bench(tmp_path, PROJECT / "cells" / f"{name}.spice", name, corner)
    assert levels_of(samples, corner.vdd) == walk(TH22)[0], samples


def test_3w22_walk_covers_every_vector_and_state():
    states, seen = walk(TH34W22, walk_3w22())
    assert seen == {(levels, state) for levels in itertools.product((0, 1), repeat=4) for state in (False, True)}
    # A with C sets, A alone holds either level
    steps = walk_3w22()
    assert states[steps.index((1, 0, 1, 0))] is True
    assert states[steps.index((1, 0, 0, 0))] is False and states[steps.index((1, 0, 0, 0)) + 2] is True


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("name", NAMES_3W22)
def test_3w22_cell_sets_holds_and_resets(name, corner, tmp_path):
    steps = walk_3w22()
    samples = bench(tmp_path, PROJECT / "cells" / f"{name}.spice", name, corner, steps, TH34W22.inputs)
    assert levels_of(samples, corner.vdd) == walk(TH34W22, steps)[0], samples


def test_3w22_bench_refuses_swapped_weights(tmp_path, length):
    # C of weight 2 and A of weight 1 set on other vectors, which the walk must see
    gates = copy.deepcopy(LIBRARY["gate"])
    gates["th34w22"]["weights"] = {"A": 1, "B": 2, "C": 2, "D": 1}
    cell = entry("hc_th34w22_static_x1")
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(ncl.schematic(library_with(cell, gates=gates), cell, length))
    typical = characterise.typical(CORNERS)
    steps = walk_3w22()
    samples = bench(tmp_path / "run", netlist, cell["name"], typical, steps, TH34W22.inputs)
    assert levels_of(samples, typical.vdd) != walk(TH34W22, steps)[0]


def test_bench_refuses_a_wrong_gate(tmp_path, length):
    # with threshold 1 one high input sets Q, which the 2-of-2 walk must see
    gates = copy.deepcopy(LIBRARY["gate"])
    gates["th22"]["threshold"] = 1
    cell = entry("hc_th22_static_x1")
    netlist = tmp_path / "wrong.spice"
    netlist.write_text(ncl.schematic(library_with(cell, gates=gates), cell, length))
    typical = characterise.typical(CORNERS)
    assert levels_of(bench(tmp_path / "run", netlist, cell["name"], typical), typical.vdd) != walk(TH22)[0]


def test_bench_fails_without_a_netlist(tmp_path):
    with pytest.raises(characterise.CharacterisationError):
        bench(tmp_path, tmp_path / "missing.spice", "hc_th22_static_x1", CORNERS[0])


# the planted placer fault

def drawn(root, spacing, patch=None):
    shutil.copytree(PROJECT / "holdcell", root / "holdcell", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(PROJECT / "cells", root / "cells")
    if patch:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)], cwd=root,
                       check=True, capture_output=True)
    done = subprocess.run([sys.executable, "-m", "holdcell", "gds", "hc_th22_static_x1"], cwd=root,
                          env=dict(os.environ, PYTHONPATH=str(root)), capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "miss:" not in done.stdout, done.stdout
    layout = db.Layout()
    layout.read(str(root / "build" / "gds" / "hc_th22_static_x1.gds"))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(*read_layer_map()["Activ.drawing"]))).merged()
    close = activ.isolated_check(round(spacing / layout.dbu), False, db.Metrics.Euclidian)
    return [edge_pair.distance() * layout.dbu for edge_pair in close.each()]


def test_short_break_fault_still_draws_the_static_gate(tmp_path, kit_table):
    # the patched placer must still write a layout whose diffusions break Act.b by the patch's
    # shortening, which is in the template's units of 1 / DBU um
    assert shutil.which("patch"), "patch is not installed"
    patch = PROJECT / "tests" / "faults" / "flipped_sharing_sign.patch"
    shortenings = {int(value) for value in re.findall(r"^\+.*pitches\.broken - (\d+)", patch.read_text(), re.M)}
    assert len(shortenings) == 1, f"{patch.name} shortens the break pitch by {sorted(shortenings)}"
    assert kit_table.relation_rules("activ_space") == ("Act.b",)
    spacing = kit_table.relation("activ_space")

    assert drawn(tmp_path / "clean", spacing) == []
    close = drawn(tmp_path / "faulty", spacing, patch)
    assert close
    assert close == pytest.approx([spacing - shortenings.pop() / DBU] * len(close), abs=1e-6)


# the planted input swap

SWAP = PROJECT / "tests" / "faults" / "swapped_3w22_input.patch"
GATES_READ = """
import json, sys
from holdcell.netlist import read_spice
print(json.dumps({name: {d.name: d.gate for d in read_spice(f"cells/{name}.spice", name).devices}
                  for name in sys.argv[1:]}))
"""


def swapped_copy(root):
    shutil.copytree(PROJECT / "holdcell", root / "holdcell", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(PROJECT / "cells", root / "cells")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(SWAP)], cwd=root, check=True,
                   capture_output=True)
    return dict(os.environ, PYTHONPATH=str(root))


def test_swap_patch_is_marked_as_a_test_bug():
    assert SWAP.read_text().startswith("Deliberate test bug:")


def test_swapped_input_fault_reads_only_the_3w22_gates(tmp_path):
    assert shutil.which("patch"), "patch is not installed"
    environment = swapped_copy(tmp_path)
    done = subprocess.run([sys.executable, "-c", GATES_READ, *NAMES, *NAMES_3W22], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, check=True)
    patched = json.loads(done.stdout)
    exchange = {"A": "C", "C": "A"}
    for name in NAMES + NAMES_3W22:
        written = {d.name: d.gate for d in read_spice(PROJECT / "cells" / f"{name}.spice", name).devices}
        if name in NAMES_3W22:
            assert patched[name] == {device: exchange.get(gate, gate) for device, gate in written.items()}
            assert patched[name] != written
        else:
            assert patched[name] == written
    assert (tmp_path / "cells" / "hc_th34w22_static_x1.spice").read_text() == (
        PROJECT / "cells" / "hc_th34w22_static_x1.spice").read_text()


def test_swapped_input_fault_still_draws_the_3w22_gates(tmp_path):
    # a cell that the patched generator could not draw would lose its GDS and fail LVS for that
    # reason alone, so each must still be written with its pins
    assert shutil.which("patch"), "patch is not installed"
    environment = swapped_copy(tmp_path)
    done = subprocess.run([sys.executable, "-m", "holdcell", "gds", *NAMES_3W22], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "miss:" not in done.stdout, done.stdout
    build = tmp_path / "build"
    assert sorted(path.name for path in (build / "gds").iterdir()) == sorted(f"{name}.gds" for name in NAMES_3W22)
    assert not (build / "cells.json").exists() and not (build / "misses.txt").exists()
    text_layer = read_layer_map()["Metal1.text"]
    for name in NAMES_3W22:
        layout = db.Layout()
        layout.read(str(build / "gds" / f"{name}.gds"))
        texts = {shape.text.string for shape in layout.top_cell().shapes(layout.layer(*text_layer)).each()
                 if shape.is_text()}
        assert {"A", "B", "C", "D", "Q"} <= texts, (name, texts)
