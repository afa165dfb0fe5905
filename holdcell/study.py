import argparse
import csv
import io
import json
import math
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from holdcell import characterise as characteriser
from holdcell.files import write_text
from holdcell.gates import GateError, gate_of

TOPOLOGIES = ("static", "semistatic", "loop")
REFERENCE = "loop"
STUDIED = (("th22", 1), ("th34w22", 1), ("th22", 4))
RULE_GATE = ("th34w22", 1)
TIE_SHARE = 0.05
FANOUT = 4
UNDECIDED = "undecided"
TABLES = ("delay", "slew", "energy", "peak", "rms")

# the input slew is the fixed point of a chain of FO4 inverters, found by a fixed count of rounds
START_SLEW = 200e-12
SLEW_ROUNDS = 12
SLEW_SETTLED = 0.01e-12

GENERATED = ".. tables written by python3 -m holdcell.study --rst"
GENERATED_END = ".. end of the tables written by python3 -m holdcell.study --rst"

# NCL paper, section IV B, Table I: percent of the proposed (hold-loop) topology at 65 nm, 1 V, 25 C.
# Columns: area, input capacitance, parasitic capacitance, GTPS/EPT, GTPS/average leakage.
PAPER_COLUMNS = ("area", "input capacitance", "parasitic capacitance", "GTPS/EPT", "GTPS/leakage")
PAPER = {
    "th22": ("2-of-2", [
        ("X2", "static", ("71.4", "98.4", "82.0", "102.3", "108.3")),
        ("X2", "semistatic", ("50.0", "59.0", "47.0", "58.4", "58.3")),
        ("X7", "static", ("71.4", "106.5", "92.8", "74.9", "75.0")),
        ("X7", "semistatic", ("50.0", "58.1", "53.7", "64.4", "62.5")),
        ("X13", "static", ("81.3", "88.5", "76.7", "69.4", "60.0")),
        ("X13", "semistatic", ("68.8", "100.0", "86.7", "74.9", "80.0")),
    ]),
    "th34w22": ("3W22-of-4", [
        ("X2", "static", ("81.8", "111.7", "111.1", "99.1", "151.6")),
        ("X2", "semistatic", ("77.3", "64.2", "80.3", "47.0", "87.1")),
        ("X7", "static", ("81.8", "129.7", "109.3", "78.3", "112.0")),
        ("X7", "semistatic", ("77.3", "65.3", "77.7", "57.4", "84.0")),
        ("X13", "static", ("84.0", "129.0", "100.5", "72.8", "94.1")),
        ("X13", "semistatic", ("72.0", "87.1", "75.6", "64.7", "82.4")),
    ]),
}


class StudyError(Exception):
    pass


# input files

def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where} is {value!r}, not a number")
    return float(value)


def axis(values, where):
    if not isinstance(values, list) or len(values) < 2:
        raise StudyError(f"{where} is no axis of two or more points")
    values = [finite(value, f"{where}[{at}]") for at, value in enumerate(values)]
    if any(high <= low for low, high in zip(values, values[1:])):
        raise StudyError(f"{where} does not rise")
    return values


def table(rows, shape, where):
    if not isinstance(rows, list) or len(rows) != shape[0] or any(
            not isinstance(row, list) or len(row) != shape[1] for row in rows):
        raise StudyError(f"{where} is not a {shape[0]} by {shape[1]} table")
    return [[finite(value, f"{where}[{i}][{j}]") for j, value in enumerate(row)] for i, row in enumerate(rows)]


def field_of(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise StudyError(f"{where} has no {key}")
    return record[key]


def read_result(path, cell, corner):
    """A characterisation result, checked for every field the study reads."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path} does not parse: {error}") from None
    where = str(path)
    if field_of(data, "cell", where) != cell or field_of(data, "corner", where) != corner:
        raise StudyError(f"{path} holds {data.get('cell')} at {data.get('corner')}, not {cell} at {corner}")
    result = {"cell": cell, "corner": corner, "vdd": finite(field_of(data, "vdd", where), f"{where} vdd"),
              "slews": axis(field_of(data, "slews", where), f"{where} slews"),
              "loads": axis(field_of(data, "loads", where), f"{where} loads")}
    shape = (len(result["slews"]), len(result["loads"]))

    inputs = field_of(data, "inputs", where)
    if not isinstance(inputs, dict) or not inputs:
        raise StudyError(f"{where} has no input capacitance")
    result["inputs"] = {pin: {way: finite(field_of(ways, f"{way}_capacitance", f"{where} input {pin}"),
                                          f"{where} input {pin} {way}") for way in ("rise", "fall")}
                        for pin, ways in inputs.items()}

    leakage = field_of(data, "leakage", where)
    if not isinstance(leakage, list) or not leakage:
        raise StudyError(f"{where} has no leakage state")
    result["leakage"] = [finite(field_of(state, "watts", f"{where} leakage {at}"), f"{where} leakage {at}")
                         for at, state in enumerate(leakage)]

    arcs = field_of(data, "arcs", where)
    if not isinstance(arcs, list) or not arcs:
        raise StudyError(f"{where} has no arc")
    result["arcs"] = {}
    for arc in arcs:
        related, pin, sense = (field_of(arc, key, f"{where} arc") for key in ("related", "pin", "sense"))
        if related not in result["inputs"]:
            raise StudyError(f"{where}: arc from {related!r}, which has no input capacitance")
        if sense not in ("positive_unate", "negative_unate"):
            raise StudyError(f"{where}: arc {related} to {pin} is {sense!r}, so its input edge is unknown")
        for way in ("rise", "fall"):
            edge = field_of(arc, way, f"{where} arc {related} to {pin}")
            rising = way == "rise"
            result["arcs"][related, pin, rising] = {
                "input_rising": rising == (sense == "positive_unate"),
                **{name: table(field_of(edge, name, f"{where} arc {related} to {pin} {way}"), shape,
                               f"{where} arc {related} to {pin} {way} {name}") for name in TABLES}}

    holds = field_of(data, "holds", where)
    if not isinstance(holds, list):
        raise StudyError(f"{where} holds no list of edges that move no output")
    result["holds"] = []
    for at, hold in enumerate(holds):
        label = f"{where} hold {at}"
        energy = field_of(hold, "energy", label)
        if not isinstance(energy, list) or len(energy) != shape[0]:
            raise StudyError(f"{label} has no energy for each slew")
        side, outputs = field_of(hold, "side_state", label), field_of(hold, "outputs", label)
        if not isinstance(side, dict) or not isinstance(outputs, dict):
            raise StudyError(f"{label} has no side state")
        rise = field_of(hold, "rise", label)
        if not isinstance(rise, bool):
            raise StudyError(f"{label} rises {rise!r}, neither true nor false")
        result["holds"].append({"pin": field_of(hold, "pin", label), "rise": rise,
                                "side_state": side, "outputs": outputs,
                                "energy": [finite(value, f"{label} energy") for value in energy]})
    return result


def read_areas(path):
    """{cell: um²} from build/cells.json."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    try:
        cells = json.loads(path.read_text())["cells"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{path} does not parse: {error}") from None
    if not isinstance(cells, dict):
        raise StudyError(f"{path} has no cell table")
    areas = {}
    for name, cell in cells.items():
        if isinstance(cell, dict) and "width_um" in cell and "height_um" in cell:
            areas[name] = finite(cell["width_um"], f"{path} {name} width_um") * finite(
                cell["height_um"], f"{path} {name} height_um")
    return areas


def recorded_winner(library):
    study = library.get("study")
    if not isinstance(study, dict) or "winner" not in study:
        raise StudyError("cells/library.toml has no [study] winner")
    winner = study["winner"]
    if winner != UNDECIDED and winner not in TOPOLOGIES:
        raise StudyError(f"cells/library.toml records winner {winner!r}, which is no topology and not {UNDECIDED!r}")
    return winner


# interpolation

def locate(points, value):
    """(index, share) of value between points[index] and points[index + 1], or None outside them."""
    if not points[0] <= value <= points[-1]:
        return None
    for index in range(len(points) - 1):
        if value <= points[index + 1]:
            return index, (value - points[index]) / (points[index + 1] - points[index])
    return None


def linear(points, values, at):
    found = locate(points, at)
    if found is None:
        return None
    index, share = found
    return values[index] + share * (values[index + 1] - values[index])


def bilinear(slews, loads, rows, slew, load):
    """The table at (slew, load), or None where the point lies outside the table."""
    row, column = locate(slews, slew), locate(loads, load)
    if row is None or column is None:
        return None
    (i, s), (j, t) = row, column
    return ((1 - s) * (1 - t) * rows[i][j] + (1 - s) * t * rows[i][j + 1]
            + s * (1 - t) * rows[i + 1][j] + s * t * rows[i + 1][j + 1])


# figures at one point

class Simulator:
    """The characteriser's decks at one slew and load, for points outside the tables."""

    def __init__(self, entry, gate, netlist, corner, folder, kit_setup):
        try:
            self.logic = characteriser.Logic.from_entry(entry, gate)
        except characteriser.MeasurementError as error:
            raise StudyError(str(error)) from None
        self.cell, self.netlist, self.corner, self.folder = entry["name"], Path(netlist), corner, Path(folder)
        self.kit = kit_setup
        self.ports = tuple(self.logic.inputs) + tuple(self.logic.outputs) + (characteriser.POWER, characteriser.GROUND)
        self.decks = []

    def job(self, kind, label, **more):
        return characteriser.Job(kind, self.cell, self.logic, self.ports, self.netlist.resolve(), self.corner,
                                 self.folder / label, tuple(self.kit.models(self.corner)), self.kit.init(), **more)

    def run(self, job):
        try:
            result = characteriser.WORK[job.kind](job)
        except (characteriser.CharacterisationError, characteriser.MeasurementError) as error:
            raise StudyError(f"{self.cell} at {self.corner.name}: {error}") from None
        self.decks.append(result["deck"])
        return result

    def arc(self, key, slew, load):
        pin, output, rising = key
        paths = characteriser.arcs(self.logic).get(key)
        if not paths:
            raise StudyError(f"{self.cell} has no arc {pin} to {output} {'rise' if rising else 'fall'}")
        figures = {}
        for side, path in enumerate(paths):
            label = f"{pin}_{output}_{'rise' if rising else 'fall'}_{side}"
            result = self.run(self.job("arc", label, arc=key, path=path, slews=(slew,), loads=(load,)))
            for name in TABLES:
                figures[name] = max(figures.get(name, -math.inf), result[name][0][0])
        return figures

    def hold(self, pin, rising, side_state, outputs, slew, load):
        for side, path in enumerate(characteriser.holds(self.logic).get((pin, rising), [])):
            held = dict(zip(self.logic.outputs, characteriser.held_levels(self.logic, path)))
            if dict(zip(self.logic.inputs, path[-2])) == side_state and held == outputs:
                label = f"{pin}_hold_{'rise' if rising else 'fall'}_{side}"
                return self.run(self.job("hold", label, arc=(pin, rising), path=path, slews=(slew,),
                                         loads=(load,)))["energy"][0]
        raise StudyError(f"{self.cell}: {pin} {'rising' if rising else 'falling'} from {side_state} "
                         f"holding {outputs} moves an output or is never reached")


class Figures:
    """One cell at one corner: its tables where they hold a point, its simulator elsewhere."""

    def __init__(self, result, simulator=None, direct=False):
        self.result = result
        self.simulator = simulator
        self.direct = direct
        self.simulated = {}

    def outside(self, what):
        if self.simulator is None:
            raise StudyError(f"{self.result['cell']} at {self.result['corner']}: {what} lies outside the tables "
                             f"and there is nothing to simulate it with")

    def at(self, key, slew, load):
        """delay, slew, energy (the characteriser's, load charge excluded), peak and RMS of one arc."""
        arc = self.result["arcs"].get(key)
        if arc is None:
            raise StudyError(f"{self.result['cell']} at {self.result['corner']} has no arc {key}")
        found = {name: bilinear(self.result["slews"], self.result["loads"], arc[name], slew, load) for name in TABLES}
        if all(value is not None for value in found.values()) and not self.direct:
            return found
        self.outside(f"{slew * 1e12:.4g} ps into {load * 1e15:.4g} fF")
        if (key, slew, load) not in self.simulated:
            self.simulated[key, slew, load] = self.simulator.arc(key, slew, load)
        return self.simulated[key, slew, load]

    def hold_energy(self, pin, rising, side_state, outputs, slew):
        for hold in self.result["holds"]:
            if (hold["pin"], hold["rise"], hold["side_state"], hold["outputs"]) == (pin, rising, side_state, outputs):
                value = linear(self.result["slews"], hold["energy"], slew)
                if value is not None and not self.direct:
                    return value
                self.outside(f"a hold edge at {slew * 1e12:.4g} ps")
                return self.simulator.hold(pin, rising, side_state, outputs, slew, self.result["loads"][0])
        raise StudyError(f"{self.result['cell']} at {self.result['corner']} has no record of {pin} "
                         f"{'rising' if rising else 'falling'} from {side_state} holding {outputs}")


def worst_capacitance(result):
    return max(value for ways in result["inputs"].values() for value in ways.values())


def fo4_load(inverter):
    return FANOUT * worst_capacitance(inverter.result)


def fo4_slews(inverter, load):
    """{'rise': s, 'fall': s}: the output slews of an inverter in a chain of inverters that each
    drive load, each edge driven by the other edge of the inverter before it."""
    found = {}
    for key, arc in inverter.result["arcs"].items():
        found.setdefault(key[2], key)
    if set(found) != {True, False}:
        raise StudyError(f"{inverter.result['cell']} lacks a rising or a falling output")
    slews = {"rise": START_SLEW, "fall": START_SLEW}
    change = math.inf
    for _ in range(SLEW_ROUNDS):
        moved = {"rise": inverter.at(found[True], slews["fall"], load)["slew"],
                 "fall": inverter.at(found[False], slews["rise"], load)["slew"]}
        change = max(abs(moved[way] - slews[way]) for way in slews)
        slews = moved
    if change > SLEW_SETTLED:
        raise StudyError(f"the FO4 slews of {inverter.result['cell']} still move by {change * 1e12:.3g} ps "
                         f"after {SLEW_ROUNDS} rounds")
    return slews


def supply_energy(arc_figures, load, vdd, output_rising):
    """What the supply gives for an output edge: the characteriser leaves out the load's C·V²."""
    return arc_figures["energy"] + (load * vdd * vdd if output_rising else 0.0)


def cycle_edges(logic, gate):
    """(pin, rises, inputs before the edge, outputs before the edge, outputs after it) for one DATA and
    NULL wavefront: the first set of inputs that sets the gate rises in input order, then falls in it."""
    group = gate.set_products()[0]
    vector = dict.fromkeys(logic.inputs, 0)
    held = logic.settle(tuple(vector.values()), (0,) * len(logic.outputs))
    edges = []
    for rising in (True, False):
        for pin in group:
            before = dict(vector)
            vector[pin] = int(rising)
            after = logic.settle(tuple(vector.values()), held)
            edges.append((pin, rising, before, dict(zip(logic.outputs, held)), dict(zip(logic.outputs, after))))
            held = after
    if any(edges[-1][4].values()):
        raise StudyError(f"{logic.name}: the NULL wavefront leaves an output high")
    return edges


@dataclass
class Row:
    cell: str
    corner: str
    area: float
    capacitance: float
    delay_mean: float
    delay_worst: float
    energy: float
    cycle: float
    leakage_mean: float
    leakage_worst: float
    peak: float
    rms: float
    load: float
    slews: dict = field(default_factory=dict)

    @property
    def speed_energy(self):
        """The NCL paper's GTPS/EPT: transitions per second over joules per transition."""
        return 1 / (self.delay_mean * self.energy)

    @property
    def speed_leakage(self):
        """The NCL paper's GTPS over the mean leakage."""
        return 1 / (self.delay_mean * self.leakage_mean)


def row(cell, corner, area, figures, load, slews, logic, gate):
    result = figures.result
    vdd = result["vdd"]
    delays, energies, peaks, rms = [], [], [], []
    at_fo4 = {}
    for key, arc in sorted(result["arcs"].items()):
        found = figures.at(key, slews["rise" if arc["input_rising"] else "fall"], load)
        at_fo4[key] = found
        delays.append(found["delay"])
        energies.append(supply_energy(found, load, vdd, key[2]))
        peaks.append(found["peak"])
        rms.append(found["rms"])

    cycle = 0.0
    for pin, rising, before, held, after in cycle_edges(logic, gate):
        moved = [output for output in logic.outputs if after[output] != held[output]]
        slew = slews["rise" if rising else "fall"]
        if not moved:
            cycle += figures.hold_energy(pin, rising, before, held, slew)
        for output in moved:
            key = (pin, output, bool(after[output]))
            if key not in at_fo4:
                raise StudyError(f"{cell} at {corner}: the cycle moves {output} by {pin}, which has no arc")
            cycle += supply_energy(at_fo4[key], load, vdd, key[2])

    found = Row(cell, corner, area, worst_capacitance(result), sum(delays) / len(delays), max(delays),
                sum(energies) / len(energies), cycle, sum(result["leakage"]) / len(result["leakage"]),
                max(result["leakage"]), max(peaks), max(rms), load, dict(slews))

    # the paper's ratios divide by these, so a figure at or below zero is a broken result
    if min(delays) <= 0:
        raise StudyError(f"{cell} at {corner}: a delay is not above zero")
    for name in ("area", "capacitance", "energy", "leakage_mean", "peak", "rms"):
        if getattr(found, name) <= 0:
            raise StudyError(f"{cell} at {corner}: {name} is not above zero")
    return found


# the winner

def choose(candidates):
    """(winner, tie set) from {topology: (worst peak supply current, speed-energy)}: the tie set holds every
    topology within TIE_SHARE of the lowest peak, and its highest speed-energy wins."""
    if not candidates:
        raise StudyError("no topology to choose from")
    for topology, (peak, speed) in candidates.items():
        if not (math.isfinite(peak) and math.isfinite(speed)) or peak <= 0 or speed <= 0:
            raise StudyError(f"{topology} has peak {peak!r} and speed-energy {speed!r}")
    lowest = min(peak for peak, _ in candidates.values())
    tie = sorted(topology for topology, (peak, _) in candidates.items() if peak <= lowest * (1 + TIE_SHARE))
    best = max(candidates[topology][1] for topology in tie)
    winners = [topology for topology in tie if candidates[topology][1] == best]
    if len(winners) > 1:
        raise StudyError(f"{' and '.join(winners)} have the same speed-energy, so the rule picks none")
    return winners[0], tie


def rule_figures(rows, topologies, typical):
    """{topology: (worst peak, geometric mean of the speed-energy)} over the studied gates at the typical corner."""
    found = {}
    for topology in topologies:
        chosen = [rows[gate, drive, topology, typical] for gate, drive in STUDIED]
        found[topology] = (max(row.peak for row in chosen),
                           math.exp(sum(math.log(row.speed_energy) for row in chosen) / len(chosen)))
    return found


# the study

@dataclass
class Outcome:
    rows: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    untabled: list = field(default_factory=list)
    excluded: dict = field(default_factory=dict)
    winner: str = UNDECIDED
    reason: str = ""
    rule: dict = field(default_factory=dict)
    tie: list = field(default_factory=list)
    recorded: str = None
    simulated: list = field(default_factory=list)


def studied_cells(library):
    """{(gate, drive, topology): library entry} of the cells the study covers."""
    found = {}
    for entry in library.get("cell", []):
        key = (entry.get("gate"), entry.get("drive"), entry.get("topology"))
        if (key[0], key[1]) in STUDIED and key[2] in TOPOLOGIES:
            if key in found:
                raise StudyError(f"cells/library.toml lists {found[key]['name']} and {entry['name']} "
                                 f"as {key[0]} x{key[1]} {key[2]}")
            found[key] = entry
    return found


def characterisation_misses(path):
    """{(cell, corner): reason} of the characterise lines of build/misses.txt."""
    path = Path(path)
    found = {}
    for line in path.read_text().splitlines() if path.is_file() else []:
        words = line.split("\t")
        if len(words) == 3 and words[1] == characteriser.MISS_TAG and ": " in words[2]:
            corner, reason = words[2].split(": ", 1)
            found[words[0], corner] = reason
    return found


def run(root, found_corners, library, kit_setup=None, folder=None, direct=False):
    """Every studied cell at every corner, and the winner. A listed cell without results is an error,
    except a TH34W22 x1 whose characterisation failed: the rule leaves its topology out."""
    root = Path(root)
    build = root / "build"
    folder = Path(folder or build / "study")
    outcome = Outcome()
    typical = characteriser.typical(found_corners).name
    entries = {entry["name"]: entry for entry in library.get("cell", [])}
    misses = characterisation_misses(build / "misses.txt")
    try:
        cells = studied_cells(library)
        areas = read_areas(build / "cells.json")
    except StudyError as error:
        outcome.errors.append(str(error))
        outcome.reason = "the study has errors"
        return outcome

    def untabled(gate_name, drive, topology, corner, reason, error=True):
        outcome.untabled.append((gate_name, drive, topology, corner.name, reason))
        if error:
            outcome.errors.append(f"{gate_name} x{drive} {topology} at {corner.name}: {reason}")

    def figures_of(name, corner, result):
        simulator = None
        if kit_setup is not None:
            simulator = Simulator(entries[name], gate_of(library, entries[name]),
                                  build / "extracted" / f"{name}.spice", corner, folder / corner.name / name, kit_setup)
        return Figures(result, simulator, direct)

    for gate_name, drive in STUDIED:
        inverter = f"hc_inv_x{drive}"
        for corner in found_corners:
            present = []
            for topology in TOPOLOGIES:
                if (gate_name, drive, topology) in cells:
                    present.append(topology)
                else:
                    untabled(gate_name, drive, topology, corner, "not in cells/library.toml", error=False)
            if not present:
                continue
            try:
                if inverter not in entries:
                    raise StudyError(f"its load cell {inverter} is not in cells/library.toml")
                inverter_result = read_result(build / "characterise" / corner.name / f"{inverter}.json",
                                              inverter, corner.name)
                inverter_figures = figures_of(inverter, corner, inverter_result)
                load = fo4_load(inverter_figures)
                slews = fo4_slews(inverter_figures, load)
            except (StudyError, GateError) as error:
                for topology in present:
                    untabled(gate_name, drive, topology, corner, f"no FO4 load: {error}")
                continue
            if inverter_figures.simulator:
                outcome.simulated += inverter_figures.simulator.decks

            for topology in present:
                name = cells[gate_name, drive, topology]["name"]
                if (gate_name, drive) == RULE_GATE and (name, corner.name) in misses:
                    outcome.excluded.setdefault(topology, f"{name} at {corner.name}: {misses[name, corner.name]}")
                    untabled(gate_name, drive, topology, corner, f"characterisation failed: "
                             f"{misses[name, corner.name]}", error=False)
                    continue
                try:
                    result = read_result(build / "characterise" / corner.name / f"{name}.json", name, corner.name)
                    if name not in areas:
                        raise StudyError(f"build/cells.json has no size of {name}")
                    gate = gate_of(library, cells[gate_name, drive, topology])
                    if gate is None:
                        raise StudyError(f"{name} names no gate")
                    logic = characteriser.Logic.from_entry(cells[gate_name, drive, topology], gate)
                    figures = figures_of(name, corner, result)
                    outcome.rows[gate_name, drive, topology, corner.name] = row(
                        name, corner.name, areas[name], figures, load, slews, logic, gate)
                except (StudyError, GateError, characteriser.MeasurementError) as error:
                    untabled(gate_name, drive, topology, corner, str(error))
                    continue
                if figures.simulator:
                    outcome.simulated += figures.simulator.decks

    decide(outcome, found_corners, typical)
    try:
        outcome.recorded = recorded_winner(library)
    except StudyError as error:
        outcome.errors.append(str(error))
        return outcome
    if outcome.recorded != outcome.winner:
        outcome.errors.append(f"cells/library.toml records winner {outcome.recorded!r}, the rule gives "
                              f"{outcome.winner!r}" + (f" ({outcome.reason})" if outcome.reason else ""))
    return outcome


def decide(outcome, found_corners, typical):
    """The winner by the rule, or UNDECIDED with the reason: a studied cell not built, or an error."""
    if outcome.errors:
        outcome.reason = "the study has errors"
        return
    eligible = [topology for topology in TOPOLOGIES if topology not in outcome.excluded]
    absent = sorted({f"{gate} x{drive} {topology}" for gate, drive in STUDIED for topology in eligible
                     for corner in found_corners if (gate, drive, topology, corner.name) not in outcome.rows})
    if absent:
        outcome.reason = "not tabled: " + ", ".join(absent)
        return
    if not eligible:
        outcome.reason = "no topology's TH34W22 x1 switches and holds at every corner"
        return
    outcome.rule = rule_figures(outcome.rows, eligible, typical)
    outcome.winner, outcome.tie = choose(outcome.rule)


# reports

COLUMNS = (
    ("area", "area_um2", "area", "um²", 1.0, 2),
    ("capacitance", "input_capacitance_fF", "worst input capacitance", "fF", 1e15, 2),
    ("delay_mean", "delay_mean_ps", "mean delay", "ps", 1e12, 1),
    ("delay_worst", "delay_worst_ps", "worst delay", "ps", 1e12, 1),
    ("energy", "energy_fJ", "energy per output transition", "fJ", 1e15, 1),
    ("cycle", "cycle_energy_fJ", "energy of one NCL cycle", "fJ", 1e15, 1),
    ("leakage_mean", "leakage_mean_pW", "mean leakage", "pW", 1e12, 3),
    ("leakage_worst", "leakage_worst_pW", "worst leakage", "pW", 1e12, 3),
    ("peak", "peak_current_uA", "peak supply current", "uA", 1e6, 1),
    ("rms", "rms_current_uA", "RMS supply current", "uA", 1e6, 1),
    ("speed_energy", "gtps_per_pj", "GTPS/EPT", "GTPS/pJ", 1e-21, 2),
    ("speed_leakage", "gtps_per_pw", "GTPS/leakage", "GTPS/pW", 1e-21, 3),
)
TITLES = {"th22": "TH22 (2-of-2)", "th34w22": "TH34W22 (3W22-of-4)"}


def percent(rows, key, name):
    gate, drive, _, corner = key
    reference = rows.get((gate, drive, REFERENCE, corner))
    if reference is None:
        return None
    return 100 * getattr(rows[key], name) / getattr(reference, name)


def keys_of(rows, gate, drive, found_corners):
    return [(gate, drive, topology, corner.name) for corner in found_corners for topology in TOPOLOGIES
            if (gate, drive, topology, corner.name) in rows]


def table_csv(rows, gate, drive, found_corners):
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    header = ["topology", "corner", "cell", "fo4_load_fF", "slew_rise_ps", "slew_fall_ps"]
    header += [column for _, column, *_ in COLUMNS]
    header += [f"{name}_percent_of_{REFERENCE}" for name, *_ in COLUMNS]
    writer.writerow(header)
    for key in keys_of(rows, gate, drive, found_corners):
        found = rows[key]
        line = [key[2], key[3], found.cell, f"{found.load * 1e15:.4f}", f"{found.slews['rise'] * 1e12:.3f}",
                f"{found.slews['fall'] * 1e12:.3f}"]
        line += [f"{getattr(found, name) * scale:.{digits + 2}f}" for name, _, _, _, scale, digits in COLUMNS]
        line += ["" if percent(rows, key, name) is None else f"{percent(rows, key, name):.2f}" for name, *_ in COLUMNS]
        writer.writerow(line)
    return out.getvalue()


def rst_table(title, header, lines, widths=None):
    out = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header, *lines]:
        out += [f"   {'*' if at == 0 else ' '} - {cell}" if cell != "" else f"   {'*' if at == 0 else ' '} -"
                for at, cell in enumerate(line)]
    return out + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def generated_rst(outcome, found_corners, commit):
    """The generated part of doc/study.rst, its first line naming the command."""
    lines = [GENERATED, f".. on commit {commit}, over the build folder of that working tree", ""]
    for gate, drive in STUDIED:
        title = f"{TITLES[gate]} X{drive}"
        lines += heading(title, "~")
        keys = keys_of(outcome.rows, gate, drive, found_corners)
        if keys:
            first = {}
            for key in keys:
                first.setdefault(key[3], outcome.rows[key])
            loads = ", ".join(f"{corner} {found.load * 1e15:.2f} fF with input slews of {found.slews['rise'] * 1e12:.1f} "
                              f"ps rising and {found.slews['fall'] * 1e12:.1f} ps falling" for corner, found in first.items())
            lines += [f"FO4 load of ``hc_inv_x{drive}``: {loads}. Each figure is followed by its percentage "
                      f"of the hold-loop topology at the same corner.", ""]
            header = ["topology", "corner"] + [f"{label} ({unit})" for _, _, label, unit, _, _ in COLUMNS]
            body = []
            for key in keys:
                found = outcome.rows[key]
                cells = [key[2], key[3]]
                for name, _, _, _, scale, digits in COLUMNS:
                    share = percent(outcome.rows, key, name)
                    value = f"{getattr(found, name) * scale:.{digits}f}"
                    cells.append(value if share is None else f"{value} ({share:.1f} %)")
                body.append(cells)
            lines += rst_table(f"{title}, extracted, into FO4", header, body)
        missing = {}
        for untabled_gate, untabled_drive, topology, corner, reason in outcome.untabled:
            if (untabled_gate, untabled_drive) == (gate, drive):
                missing.setdefault((topology, reason), []).append(corner)
        if missing:
            lines += ["Not tabled:", ""]
            lines += [f"- {topology} at {', '.join(corners)}: {reason}" for (topology, reason), corners in missing.items()]
            lines.append("")
        paper_gate, paper_rows = PAPER[gate]
        lines += rst_table(f"NCL paper, Table I, {paper_gate}: percent of the proposed (hold-loop) topology "
                           f"at 65 nm, 1 V, 25 C",
                           ["drive", "topology", *PAPER_COLUMNS], [[drive_name, topology, *values]
                                                                   for drive_name, topology, values in paper_rows])
    lines += heading("Recomputed winner", "~")
    if outcome.rule:
        body = [[topology, f"{peak * 1e6:.1f}", f"{speed * 1e-21:.2f}", "yes" if topology in outcome.tie else "no"]
                for topology, (peak, speed) in outcome.rule.items()]
        body += [[topology, "", "", f"left out: {reason}"] for topology, reason in outcome.excluded.items()]
        lines += rst_table("the rule at the typical corner",
                           ["topology", "worst peak supply current (uA)", "GTPS/EPT, geometric mean (GTPS/pJ)",
                            "in the tie set"], body)
    lines += [f"The rule gives: **{outcome.winner}**" + (f" ({outcome.reason})." if outcome.reason else "."), ""]
    if outcome.errors:
        lines += ["Errors of this run:", ""] + [f"- {error}" for error in outcome.errors] + [""]
    lines += [GENERATED_END]
    return "\n".join(lines) + "\n"


def replace_generated(text, generated):
    """text with its generated part replaced."""
    if text.count(GENERATED + "\n") != 1 or text.count(GENERATED_END + "\n") != 1:
        raise StudyError("doc/study.rst does not hold exactly one generated part between its two markers")
    start = text.index(GENERATED + "\n")
    end = text.index(GENERATED_END + "\n") + len(GENERATED_END) + 1
    if end < start:
        raise StudyError("doc/study.rst ends its generated part before it starts")
    return text[:start] + generated + text[end:]


def commit_of(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":(exclude)doc/study.rst"], cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    return head + (" with uncommitted changes" if changed else "") + f" at {stamp}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m holdcell.study")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--rst", action="store_true", help="rewrite the generated part of doc/study.rst")
    parser.add_argument("--direct", action="store_true",
                        help="simulate every FO4 point, also inside the tables, into build/study/direct/")
    args = parser.parse_args(argv)
    root = Path(args.root)
    begin = time.perf_counter()
    try:
        found_corners = characteriser.corners(root / "signoff" / "holdcell.limits.toml")
        kit_setup = characteriser.kit()
        kit_setup.init()
        with open(root / "cells" / "library.toml", "rb") as handle:
            library = tomllib.load(handle)
    except characteriser.CharacterisationError as error:
        print(f"study: {error}")
        return 1
    except (OSError, tomllib.TOMLDecodeError) as error:
        print(f"study: cells/library.toml: {error}")
        return 1

    folder = root / "build" / "study"
    if args.direct:
        if args.rst:
            print("study: --direct writes no doc")
            return 1
        folder = folder / "direct"
    outcome = run(root, found_corners, library, kit_setup, folder, args.direct)
    for old in folder.glob("*.csv"):
        old.unlink()
    for gate, drive in STUDIED:
        if keys_of(outcome.rows, gate, drive, found_corners):
            write_text(folder / f"{gate}_x{drive}.csv", table_csv(outcome.rows, gate, drive, found_corners))
    generated = generated_rst(outcome, found_corners, commit_of(root))
    write_text(folder / "study.rst", generated)
    if args.rst:
        doc = root / "doc" / "study.rst"
        try:
            write_text(doc, replace_generated(doc.read_text() if doc.is_file() else "", generated))
        except StudyError as error:
            outcome.errors.append(str(error))

    for key, found in sorted(outcome.rows.items()):
        print(f"study: {found.cell:24} {key[3]:15} delay {found.delay_mean * 1e12:6.1f}/{found.delay_worst * 1e12:6.1f} ps "
              f"energy {found.energy * 1e15:6.1f} fJ cycle {found.cycle * 1e15:6.1f} fJ peak {found.peak * 1e6:6.1f} uA")
    for gate, drive, topology, corner, reason in outcome.untabled:
        print(f"study: not tabled: {gate} x{drive} {topology} at {corner}: {reason}")
    print(f"study: winner {outcome.winner}" + (f" ({outcome.reason})" if outcome.reason else "")
          + f", recorded {outcome.recorded}")
    for error in outcome.errors:
        print(f"study: error: {error}")
    print(f"study: {len(outcome.rows)} rows, {len(outcome.simulated)} decks simulated, "
          f"{time.perf_counter() - begin:.1f} s")
    if outcome.errors:
        return 1
    if outcome.winner == UNDECIDED:
        print("study: pending: the winner is undecided until every studied cell is built")
    return 0


if __name__ == "__main__":
    sys.exit(main())
