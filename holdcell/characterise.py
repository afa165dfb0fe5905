import dataclasses
import itertools
import json
import math
import os
import re
import subprocess
import time
import tomllib
from collections import deque
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from holdcell.files import write_text
from holdcell.gates import GateError, gate_of
from holdcell.verilog import VerilogError, evaluate, parse_expression

POWER, GROUND = "VDD", "VSS"
KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# grid: slews from 20 % to 80 % of the swing, loads in inputs of the load cell
SLEWS = (20e-12, 63e-12, 200e-12, 630e-12, 2e-9)
FANOUTS = (1, 2, 4, 10, 32)
LOAD_CELL = "hc_inv_x1"
LOAD_STEP = 1e-16
DELAY_SHARE = 0.5
SLEW_SHARES = (0.2, 0.8)
SETTLED_SHARE = 0.1

# simulation
MAX_STEP = 100e-12
QUICK_SLEW = 50e-12
# a record that ends further than this before its stop time was cut short
STOP_SLACK = 0.2e-12
LEAD = 0.5e-9
LEAKAGE_HOLD = 5e-9
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# the supply current of hc_inv_x1 at ss 3.0 V 125 C falls to 1 % of its peak about 25 ps per fF
# after a fast input edge, so each stop time allows 2.4 times that plus a fixed lead for inner stages
SETTLE = 2e-9
SETTLE_PER_FARAD = 60e-12 / 1e-15
# an edge that moves no output can leave an inner node of a long stack charging through a device that
# is nearly off; in the 3W22-of-4 cells such a tail kept over 1 % of its peak up to 4.2 ns past settle(0),
# so a hold run that is still open at its stop time runs once more this much longer
HOLD_TAIL = 6e-9
WINDOW_SHARE = 0.01

ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|"
    r"unable to find definition|could not find a valid modelname|unknown subckt|unable to open|"
    r"too (few|many) parameters for subcircuit|undefined parameter|unknown model type",
    re.I | re.M)


# the one copy of the cell in an operating-point deck of reach()
STATE_COPY = "xstate0"


class MeasurementError(Exception):
    pass


class OpenWindow(MeasurementError):
    """The supply current has not fallen for good below its share of the peak by the stop time."""


class CharacterisationError(Exception):
    def __init__(self, deck, reason):
        super().__init__(deck, reason)
        self.deck = Path(deck)
        self.reason = reason

    def __str__(self):
        return f"{self.deck}: {self.reason}"


# corners and kit

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C"


def corners(path):
    """The [[corner]] entries of a signoff limits file."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("corner")
    except FileNotFoundError:
        raise CharacterisationError(path, "the limits file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(path, f"does not parse: {error}") from None
    if not isinstance(entries, list) or not entries:
        raise CharacterisationError(path, "has no [[corner]]")
    found = []
    for entry in entries:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharacterisationError(path, f"corner {entry.get('name', '?')} lacks {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise CharacterisationError(path, f"corner {entry['name']} has process {entry['process']!r}")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    return found


def typical(found):
    for corner in found:
        if corner.process == "tt":
            return corner
    raise CharacterisationError("signoff/holdcell.limits.toml", "no corner has process tt")


@dataclass(frozen=True)
class Kit:
    root: Path

    @property
    def ngspice(self):
        return Path(self.root) / KIT / "libs.tech" / "ngspice"

    def models(self, corner):
        """The same model sections as signoff's own decks."""
        folder = self.ngspice / "models"
        diode = corner.process if corner.process in ("ss", "ff") else "tt"
        sections = [("cornerMOSlv.lib", f"mos_{corner.process}"), ("cornerMOShv.lib", f"mos_{corner.process}"),
                    ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"),
                    ("cornerDIO.lib", f"dio_{diode}")]
        return [f".lib {folder / name} {section}" for name, section in sections] + [f".include {folder / 'sg13g2_bondpad.lib'}"]

    def init(self):
        """The kit's .spiceinit, reduced to its OSDI loads, on one thread."""
        path = self.ngspice / ".spiceinit"
        if not path.is_file():
            raise CharacterisationError(path, "the kit's .spiceinit is missing")
        lines = ["set num_threads=1"]
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) == 2 and words[0] == "osdi":
                model = Path(words[1].strip("'\"").replace("$PDK_ROOT", str(self.root)).replace("$PDK", KIT))
                if not model.is_file():
                    raise CharacterisationError(path, f"names {model}, which is missing")
                lines.append(f"osdi '{model}'")
        if len(lines) == 1:
            raise CharacterisationError(path, "loads no OSDI model")
        return "\n".join(lines) + "\n"


def kit():
    return Kit(Path(os.environ.get("PDK_ROOT", "/opt/pdk")))


# logic and states

@dataclass(frozen=True)
class Logic:
    name: str
    inputs: tuple
    outputs: tuple
    functions: tuple
    stored: tuple = ()

    @classmethod
    def from_entry(cls, entry, gate=None):
        """The logic of a library.toml cell. An output whose expression names itself stores a level;
        where the cell has an NCL gate, the expression must agree with it."""
        name, inputs, outputs = entry["name"], tuple(entry["inputs"]), tuple(entry["outputs"])
        try:
            trees = tuple(parse_expression(entry["outputs"][pin]) for pin in outputs)
        except VerilogError as error:
            raise MeasurementError(f"{name}: {error}") from None
        stored = []
        for pin, tree in zip(outputs, trees):
            for signal in sorted(names(tree) - set(inputs)):
                if signal in outputs and signal != pin:
                    raise MeasurementError(f"{name}: output {pin} names {signal}, another output")
                if signal != pin:
                    raise MeasurementError(f"{name}: output {pin} names {signal}, which is no pin of the cell")
            if pin in names(tree):
                stored.append(pin)
        logic = cls(name, inputs, outputs, trees, tuple(stored))
        if gate is not None:
            logic.agree(gate)
        low = (0,) * len(inputs)
        for pin, one, other in zip(outputs, logic.settle(low, (0,) * len(outputs)), logic.settle(low, (1,) * len(outputs))):
            if one != other:
                raise MeasurementError(f"{name}: all-low inputs do not reset {pin}")
        return logic

    def agree(self, gate):
        if tuple(gate.inputs) != self.inputs or self.outputs != (gate.output,):
            raise MeasurementError(f"{self.name}: gate {gate.name} has inputs {' '.join(gate.inputs)} and output "
                                   f"{gate.output}, the cell {' '.join(self.inputs)} and {' '.join(self.outputs)}")
        for vector in itertools.product((0, 1), repeat=len(self.inputs)):
            for level in (0, 1):
                levels = dict(zip(self.inputs, vector))
                if self.settle(vector, (level,))[0] != int(gate.next_state(levels, bool(level))):
                    where = " ".join(f"{pin}={value}" for pin, value in levels.items())
                    raise MeasurementError(f"{self.name}: {self.outputs[0]} disagrees with gate {gate.name} "
                                           f"at {where} {self.outputs[0]}={level}")

    def settle(self, vector, held=None):
        """The outputs after vector, with held as the stored levels before it."""
        values = dict(zip(self.inputs, vector))
        if self.stored:
            if held is None:
                raise MeasurementError(f"{self.name}: a stored output needs the level it holds")
            values.update((pin, level) for pin, level in zip(self.outputs, held) if pin in self.stored)
        try:
            return tuple(evaluate(tree, values) for tree in self.functions)
        except VerilogError as error:
            raise MeasurementError(f"{self.name}: {error}") from None


def names(tree):
    if isinstance(tree, str):
        return {tree} if re.fullmatch(r"[A-Za-z_]\w*", tree) else set()
    return set().union(*(names(operand) for operand in tree[1:]))


def states(logic):
    """{(inputs, outputs): the vectors from all-low to that state}, one input changing at each step.
    All-low resets every stored output, so the walk starts there and never from a stored level."""
    low = (0,) * len(logic.inputs)
    start = (low, logic.settle(low, (0,) * len(logic.outputs)))
    paths = {start: (low,)}
    queue = deque([start])
    while queue:
        state = queue.popleft()
        vector, held = state
        for at in range(len(vector)):
            moved = vector[:at] + (1 - vector[at],) + vector[at + 1:]
            after = (moved, logic.settle(moved, held))
            if after not in paths:
                paths[after] = paths[state] + (moved,)
                queue.append(after)
    return paths


def toggled(logic):
    """(state, pin, path through the edge, outputs after it) for every state and input."""
    for (vector, held), path in states(logic).items():
        for at, pin in enumerate(logic.inputs):
            moved = vector[:at] + (1 - vector[at],) + vector[at + 1:]
            yield (vector, held), pin, path + (moved,), logic.settle(moved, held)


def arcs(logic):
    """{(input, output, output rises): [the vectors from all-low through the measured edge]} for every side state."""
    found = {}
    for (_, held), pin, path, after in toggled(logic):
        for index, output in enumerate(logic.outputs):
            if after[index] != held[index]:
                found.setdefault((pin, output, bool(after[index])), []).append(path)
    return found


def holds(logic):
    """{(input, input rises): [the vectors from all-low through the edge]} for every edge that moves no output."""
    found = {}
    for (_, held), pin, path, after in toggled(logic):
        if after == held:
            found.setdefault((pin, bool(path[-1][logic.inputs.index(pin)])), []).append(path)
    return found


def held_levels(logic, path):
    """The outputs of the state before the last edge of path."""
    levels = logic.settle(path[0], (0,) * len(logic.outputs))
    for vector in path[1:-1]:
        levels = logic.settle(vector, levels)
    return levels


def sense(logic, found, pin, output):
    """positive_unate, negative_unate or non_unate, from the edges of the arcs that arcs() found."""
    at = logic.inputs.index(pin)
    same = {bool(path[-1][at]) == rising for rising in (False, True) for path in found.get((pin, output, rising), [])}
    if same == {True}:
        return "positive_unate"
    if same == {False}:
        return "negative_unate"
    return "non_unate"


# waveforms

@dataclass
class Waves:
    time: list
    columns: dict


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale: time, then one column a vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    time_points, columns = [], {name: [] for name in names}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names) + 1:
            raise MeasurementError(f"{path.name} line {number} has {len(words)} columns, not {len(names) + 1}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path.name} line {number} holds no number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path.name} line {number} holds a value that is not finite")
        time_points.append(values[0])
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    if len(time_points) < 2:
        raise MeasurementError(f"{path.name} holds no waveform")
    return Waves(time_points, columns)


def crossings(time_points, values, level, rising):
    found = []
    sign = 1 if rising else -1
    for at in range(len(values) - 1):
        before, after = sign * (values[at] - level), sign * (values[at + 1] - level)
        if before < 0 <= after:
            found.append(time_points[at] + (time_points[at + 1] - time_points[at]) * before / (before - after))
    return found


def interpolate(time_points, values, at):
    if at <= time_points[0]:
        return values[0]
    if at >= time_points[-1]:
        return values[-1]
    low, high = 0, len(time_points) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time_points[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - time_points[low]) / (time_points[high] - time_points[low])
    return values[low] + share * (values[high] - values[low])


def integral(time_points, values, start, end):
    """Trapezoidal integral from start to end, with the ends interpolated."""
    if end <= start:
        return 0.0
    points = [(start, interpolate(time_points, values, start))]
    points += [(t, v) for t, v in zip(time_points, values) if start < t < end]
    points.append((end, interpolate(time_points, values, end)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def edge(time_points, volts_in, volts_out, vdd, start, input_rising, output_rising):
    """(delay, slew) of one output edge: 50 % to 50 %, and 20 % to 80 % of the swing."""
    if abs(volts_out[-1] - (vdd if output_rising else 0.0)) > SETTLED_SHARE * vdd:
        raise MeasurementError(f"the output ends at {volts_out[-1]:.3g} V, not at its {'high' if output_rising else 'low'} rail")
    marks = [t for t in crossings(time_points, volts_in, DELAY_SHARE * vdd, input_rising) if t >= start]
    if not marks:
        raise MeasurementError("the input never crosses 50 %")
    found = {}
    for share in (SLEW_SHARES[0], DELAY_SHARE, SLEW_SHARES[1]):
        times = [t for t in crossings(time_points, volts_out, share * vdd, output_rising) if t >= start]
        if not times:
            raise MeasurementError(f"the output never crosses {100 * share:g} % after the input edge")
        found[share] = times[-1]
    return found[DELAY_SHARE] - marks[0], abs(found[SLEW_SHARES[1]] - found[SLEW_SHARES[0]])


def transition_window(time_points, current, start, share=WINDOW_SHARE):
    """(start, end): from the input edge until the current falls below share of its peak for good."""
    inside = [(t, abs(i)) for t, i in zip(time_points, current) if t >= start]
    if len(inside) < 2:
        raise MeasurementError("the record ends before the transition window starts")
    peak = max(i for _, i in inside)
    if peak == 0:
        raise MeasurementError("the supply current never moves in the transition window")
    level = share * peak
    last = max(at for at, (_, i) in enumerate(inside) if i >= level)
    if last == len(inside) - 1:
        raise OpenWindow(f"the supply current is still above {100 * share:g} % of its peak at the stop time")
    (t0, i0), (t1, i1) = inside[last], inside[last + 1]
    return start, t0 + (t1 - t0) * (i0 - level) / (i0 - i1)


def supply_current(time_points, current, start):
    """(peak, RMS) of the supply current over the transition window."""
    begin, end = transition_window(time_points, current, start)
    peak = max(abs(i) for t, i in zip(time_points, current) if begin <= t <= end)
    mean_square = integral(time_points, [i * i for i in current], begin, end) / (end - begin)
    return peak, math.sqrt(mean_square)


def moving_current(time_points, current, start, source):
    """The current less its standing value at the end of the record. A record without a sample
    after start to integrate, or one that never moves after it, is an error and never a zero."""
    moving = [i - current[-1] for i in current]
    inside = [i for t, i in zip(time_points, moving) if t >= start]
    if len(inside) < 2:
        raise MeasurementError("the record ends before the transition window starts")
    if not any(inside):
        raise MeasurementError(f"the {source} current never moves after the input edge")
    return moving


def supply_energy(time_points, current, volts, start):
    """What the supply gives from the input edge on, less its standing current (leakage)."""
    moving = moving_current(time_points, current, start, "supply")

    # the window must close before the stop time, but the charge runs on to the stop time,
    # because an exponential tail still holds 1 % of it when its current is down to 1 % of the peak
    transition_window(time_points, current, start)
    return volts * integral(time_points, moving, start, time_points[-1])


def transition_energy(time_points, current, volts, start, load, output_rising):
    """Supply energy less the load's C·V², which the supply gives only where the output rises."""
    drawn = supply_energy(time_points, current, volts, start)
    return drawn - load * volts * volts if output_rising else drawn


def capacitance(time_points, current, start, swing):
    """Charge over swing, from the input edge to the end of the record."""
    moving = moving_current(time_points, current, start, "input")
    return abs(integral(time_points, moving, start, time_points[-1])) / swing


def worst(values):
    """The greatest value: the slowest delay, the largest capacitance or energy."""
    values = list(values)
    if not values:
        raise MeasurementError("no value to take the worst of")
    return max(values)


def worst_table(tables):
    """The greatest entry at each grid point over tables of one shape."""
    tables = list(tables)
    if not tables:
        raise MeasurementError("no table to take the worst of")
    shape = [len(row) for row in tables[0]]
    if any([len(row) for row in table] != shape for table in tables):
        raise MeasurementError("tables of different shapes")
    return [[worst(table[row][column] for table in tables) for column in range(width)] for row, width in enumerate(shape)]


# decks

def settle(load):
    return SETTLE + SETTLE_PER_FARAD * load


def ramp(slew):
    return slew / (SLEW_SHARES[1] - SLEW_SHARES[0])


@dataclass(frozen=True)
class Run:
    """One transient: the input edges (pin, start, ramp, rises), the loads, where to start saving and stop."""
    edges: tuple
    loads: tuple
    save: float
    stop: float
    start: float
    max_step: float = MAX_STEP
    levels: tuple = ()


def walk(logic, path, load, last_slew, begin=LEAD):
    """The edges that take the cell along path, quick edges before the last one at last_slew.
    A step that moves an output is held for the settling time of the load, any other step for settle(0)."""
    edges = []
    at = begin
    levels = logic.settle(path[0], (0,) * len(logic.outputs))
    for step, (before, after) in enumerate(zip(path, path[1:])):
        final = step == len(path) - 2
        for pin, old, new in zip(logic.inputs, before, after):
            if old != new:
                edges.append((pin, at, ramp(last_slew if final else QUICK_SLEW), bool(new)))
        if not final:
            moved = logic.settle(after, levels)
            at += settle(load if moved != levels else 0)
            levels = moved
    return tuple(edges), at


def from_state(logic, path, last_slew):
    """The last edge of path from the state before it, which the run starts in: the edges, and the
    input levels from time zero."""
    edges = tuple((pin, LEAD, ramp(last_slew), bool(new))
                  for pin, old, new in zip(logic.inputs, path[-2], path[-1]) if old != new)
    return edges, LEAD, tuple(path[-2])


def pwl(edges, pin, vdd, level=0):
    level = level * vdd
    points = [(0.0, level)]
    for name, start, length, rises in edges:
        if name != pin:
            continue
        points.append((start, level))
        level = vdd if rises else 0.0
        points.append((start + length, level))
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in points)


@dataclass(frozen=True)
class Deck:
    cell: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    netlist: Path
    corner: Corner
    folder: Path
    runs: tuple
    models: tuple
    init: str
    title: str
    dump: bool = False
    seeds: tuple = ()

    @property
    def path(self):
        return self.folder / "deck.sp"

    def node(self, port):
        return port.lower()

    def probes(self):
        return ([f"v({self.node(pin)})" for pin in self.inputs + self.outputs]
                + [f"i(vin_{self.node(pin)})" for pin in self.inputs]
                + [f"i(vsupply_{self.node(port)})" for port in (POWER, GROUND)])

    def names(self):
        return ([f"v:{pin}" for pin in self.inputs + self.outputs] + [f"i:{pin}" for pin in self.inputs]
                + [f"i:{port}" for port in (POWER, GROUND)])

    def text(self, order):
        vdd = self.corner.vdd
        lines = [f"* {self.title}", *self.models, f".temp {self.corner.temp:g}", f".param vdd={vdd:g}",
                 f'.include "{self.netlist}"',
                 f"xdut {' '.join(self.node(port) for port in order)} {self.cell}",
                 f"vsupply_{self.node(POWER)} {self.node(POWER)} 0 {vdd:g}",
                 f"vsupply_{self.node(GROUND)} {self.node(GROUND)} 0 0"]
        lines += [f"vin_{self.node(pin)} {self.node(pin)} 0 pwl(0 0 1 0)" for pin in self.inputs]
        loaded = any(run.loads for run in self.runs)
        if loaded:
            lines += [f"cload_{self.node(pin)} {self.node(pin)} 0 1f" for pin in self.outputs]
        # a run from a state starts at the node voltages of a transient that reached it
        lines += [f".ic v({node})={volts:.9g}" for node, volts in self.seeds]
        lines += [f".option {OPTIONS}", ".control", "set wr_singlescale", "set filetype=ascii",
                  f"save {'all' if self.dump else ' '.join(self.probes())}"]
        for at, run in enumerate(self.runs):
            levels = run.levels or (0,) * len(self.inputs)
            lines += [f"alter @vin_{self.node(pin)}[pwl] = [ {pwl(run.edges, pin, vdd, level)} ]"
                      for pin, level in zip(self.inputs, levels)]
            if loaded:
                lines += [f"alter cload_{self.node(pin)} = {load:.6g}" for pin, load in zip(self.outputs, run.loads)]
            lines += [f"tran {run.max_step / 10:.6g} {run.stop:.12g} {run.save:.12g} {run.max_step:.6g}",
                      f"wrdata run{at}.txt {' '.join(self.probes())}"]
            if self.dump:
                lines.append(f"write nodes{at}.raw")
            lines.append("destroy all")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def operating_points(self, order, levels, seeds, raw=None):
        """One copy of the cell for each state, its inputs at levels, every node seeded as seeds gives it;
        with raw, every node voltage is written there too."""
        vdd = self.corner.vdd
        lines = [f"* {self.title}, operating points", *self.models, f".temp {self.corner.temp:g}", f".param vdd={vdd:g}",
                 f'.include "{self.netlist}"']
        for at, (vector, nodes) in enumerate(zip(levels, seeds)):
            lines += [f".subckt state{at}", f"xdut {' '.join(self.node(port) for port in order)} {self.cell}",
                      f"vsupply_{self.node(POWER)} {self.node(POWER)} 0 {vdd:g}",
                      f"vsupply_{self.node(GROUND)} {self.node(GROUND)} 0 0"]
            lines += [f"vin_{self.node(pin)} {self.node(pin)} 0 {level * vdd:g}" for pin, level in zip(self.inputs, vector)]
            lines += [".ends", f"xstate{at} state{at}"]
            lines += [f".nodeset v(xstate{at}.{node})={volts:.9g}" for node, volts in sorted(nodes.items())]
        lines += [f".option {OPTIONS}", ".control", "set filetype=ascii", "op"]
        for at in range(len(levels)):
            lines += [f"print i(v.xstate{at}.vsupply_{self.node(POWER)})"]
            lines += [f"print v(xstate{at}.{self.node(pin)})" for pin in self.outputs]
        if raw:
            lines.append(f"write {raw}")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"


def subcircuit_ports(path, cell):
    """The ports of .subckt cell in a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text(errors="replace")
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not match:
        raise MeasurementError(f"{path} has no .subckt {cell}")
    ports = tuple(word for word in match[1].split() if "=" not in word)
    if not re.search(r"(?im)^\s*\.ends\b", text[match.end():]):
        raise MeasurementError(f"{path}: .subckt {cell} has no .ends")
    return ports


def read_nodes(path, driven):
    """{node: volts} at the last point of an ASCII raw file: the cell's own nodes and its outputs,
    without the nodes that sources drive and the models' internal nodes."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasurementError(f"{path.name} is no ASCII raw file") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    words = " ".join(lines[values:]).split()
    if len(words) < count + 1 or len(words) % (count + 1):
        raise MeasurementError(f"{path.name} ends inside a point")
    try:
        last = [float(word) for word in words[-count:]]
    except ValueError:
        raise MeasurementError(f"{path.name} holds a value that is no number") from None
    found = {}
    for name, value in zip(names, last):
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        if match and match[1] not in driven:
            found[match[1]] = value
    if not found:
        raise MeasurementError(f"{path.name} holds no node of the cell")
    return found


def ngspice(path):
    """Run a deck in its own folder, which holds its .spiceinit, and stop on any error in its log."""
    path = Path(path)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(path.parent), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=environment,
                          capture_output=True, text=True, errors="replace")
    log = done.stdout + done.stderr
    write_text(path.with_suffix(".log"), log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors or done.returncode != 0:
        raise CharacterisationError(path, "ngspice failed: " + ("; ".join(errors[:3]) or f"exit code {done.returncode}"))


def simulate(deck):
    """Waves of every run of a deck, from one ngspice process in the deck's own folder."""
    deck.folder.mkdir(parents=True, exist_ok=True)
    for old in [*deck.folder.glob("run*.txt"), *deck.folder.glob("nodes*.raw")]:
        old.unlink()
    write_text(deck.folder / ".spiceinit", deck.init)
    try:
        ports = subcircuit_ports(deck.netlist, deck.cell)
    except MeasurementError as error:
        write_text(deck.path, deck.text(deck.ports))
        raise CharacterisationError(deck.path, str(error)) from None
    write_text(deck.path, deck.text(ports))
    if sorted(port.upper() for port in ports) != sorted(port.upper() for port in deck.ports):
        raise CharacterisationError(deck.path, f"{deck.netlist} has ports {' '.join(ports)}, the cell {' '.join(deck.ports)}")
    ngspice(deck.path)
    waves = []
    for at, run in enumerate(deck.runs):
        try:
            found = read_wrdata(deck.folder / f"run{at}.txt", deck.names())
        except MeasurementError as error:
            raise CharacterisationError(deck.path, f"run {at}: {error}") from None
        if found.time[-1] < run.stop - STOP_SLACK:
            raise CharacterisationError(deck.path, f"run {at} ends at {found.time[-1]:.4g} s, before its stop time")
        waves.append(found)
    return waves


# jobs

@dataclass(frozen=True)
class Job:
    kind: str
    cell: str
    logic: Logic
    ports: tuple
    netlist: Path
    corner: Corner
    folder: Path
    models: tuple
    init: str
    arc: tuple = ()
    path: tuple = ()
    slews: tuple = ()
    loads: tuple = ()
    max_step: float = MAX_STEP
    seeds: tuple = ()
    state_seeds: tuple = ()

    def deck(self, runs, title, dump=False, seeds=(), folder=None):
        return Deck(self.cell, self.ports, self.logic.inputs, self.logic.outputs, self.netlist, self.corner,
                    folder or self.folder, tuple(runs), self.models, self.init, title, dump, tuple(seeds))


def toggles(logic):
    """(path to the state, the pin that moves) for every state and input."""
    for (vector, _), path in states(logic).items():
        for at, pin in enumerate(logic.inputs):
            yield path + (vector[:at] + (1 - vector[at],) + vector[at + 1:],), pin


def capacitance_job(job):
    """Input capacitance: the charge over swing of every input edge from every state, with a quick edge and
    no load. The runs of a state start at its operating point, so each state has a deck of its own, under
    capacitance/ in the job's folder. job.state_seeds gives the node voltages of every state; without them
    the job finds them itself."""
    logic, vdd = job.logic, job.corner.vdd
    paths = states(logic)
    seeds = dict(job.state_seeds)
    if not seeds:
        seeds = {state: tuple(sorted(nodes.items()))
                 for state, (_, nodes) in zip(paths, reach(job, list(paths.values()), job.folder / "state"))}
    found = {pin: {"rise": [], "fall": []} for pin in logic.inputs}
    for at, ((vector, held), path) in enumerate(paths.items()):
        runs, pins = [], []
        for index, pin in enumerate(logic.inputs):
            moved = vector[:index] + (1 - vector[index],) + vector[index + 1:]
            edges, start, levels = from_state(logic, path + (moved,), QUICK_SLEW)
            runs.append(Run(edges, (), start - LEAD / 2, start + ramp(QUICK_SLEW) + settle(0), start, levels=levels))
            pins.append((pin, bool(moved[index])))
        deck = job.deck(runs, f"{job.cell} input capacitance from state {at} at {job.corner}",
                        seeds=seeds[vector, held], folder=job.folder / f"state{at}")
        for (pin, rises), run, waves in zip(pins, runs, simulate(deck)):
            farads = capacitance(waves.time, waves.columns[f"i:{pin}"], run.start, vdd)
            found[pin]["rise" if rises else "fall"].append(farads)
    return {pin: {f"{way}_capacitance": worst(values) for way, values in ways.items()} for pin, ways in found.items()}


def reach(job, paths, folder=None):
    """The DC operating point of the state at the end of each path: (supply amperes, {node: volts}).
    Each state is reached from all-low in one transient of every path, its outputs are checked, and
    the operating point starts from the voltage of every node of the cell at the end of it, so a
    stored level is kept; the outputs are checked there again. Each state has an operating point of
    its own: in one operating point of every state together, a state of the 3W22-of-4 hold-loop cell
    came out with the other stored level, which that state alone keeps."""
    logic = job.logic
    runs = []
    for path in paths:
        edges, start = walk(logic, path, 0, QUICK_SLEW)
        end = (start + ramp(QUICK_SLEW) if len(path) > 1 else 0.0) + LEAKAGE_HOLD
        runs.append(Run(edges, (), end - LEAD, end, end - LEAD))
    deck = job.deck(runs, f"{job.cell} states at {job.corner}", dump=True, folder=folder)
    driven = {deck.node(pin) for pin in logic.inputs} | {deck.node(POWER), deck.node(GROUND)}
    records = simulate(deck)
    order = subcircuit_ports(deck.netlist, deck.cell)
    found = []
    for at, (path, waves) in enumerate(zip(paths, records)):
        vector, held = path[-1], held_levels(logic, path + (path[-1],))
        check_state(deck, logic, vector, held, {pin: waves.columns[f"v:{pin}"][-1] for pin in logic.outputs})
        point = deck.folder / f"op{at}.sp"
        try:
            seeds = read_nodes(deck.folder / f"nodes{at}.raw", driven)
            write_text(point, deck.operating_points(order, [vector], [seeds], point.with_suffix(".raw").name))
            ngspice(point)
            nodes = read_nodes(point.with_suffix(".raw"), {f"{STATE_COPY}.{node}" for node in driven})
        except MeasurementError as error:
            raise CharacterisationError(deck.path, f"run {at}: {error}") from None
        printed = dict(re.findall(r"(?m)^(\S+) = (\S+)$", point.with_suffix(".log").read_text()))
        try:
            amperes = -float(printed[f"i(v.{STATE_COPY}.vsupply_{deck.node(POWER)})"])
            volts = {pin: float(printed[f"v({STATE_COPY}.{deck.node(pin)})"]) for pin in logic.outputs}
        except (KeyError, ValueError):
            raise CharacterisationError(point, f"no operating point printed for state {at}") from None
        check_state(deck, logic, vector, held, volts, point)
        found.append((amperes, {node.removeprefix(f"{STATE_COPY}."): value for node, value in nodes.items()}))
    return found


def state_seeds(job):
    """The node voltages at the DC operating point of the state before the job's last edge: the job's own
    where characterise() found them in its leakage job, else from a transient and operating point of the
    job's own."""
    if job.seeds:
        return job.seeds
    ((_, nodes),) = reach(job, [job.path[:-1]], job.folder / "state")
    return tuple(sorted(nodes.items()))


def leakage_job(job):
    """Supply power of every state at its DC operating point, which reach() finds. The result holds the
    node voltages of each operating point too, under "nodes", for the runs that start in a state."""
    logic, vdd = job.logic, job.corner.vdd
    paths = list(states(logic).items())
    found = []
    for ((vector, held), _), (amperes, nodes) in zip(paths, reach(job, [path for _, path in paths])):
        found.append({"inputs": dict(zip(logic.inputs, vector)), "outputs": dict(zip(logic.outputs, held)),
                      "watts": vdd * amperes, "nodes": nodes})
    return found


def check_state(deck, logic, vector, held, volts, where=None):
    """Every output within the settled band of the level that the state holds."""
    vdd = deck.corner.vdd
    for pin, level in zip(logic.outputs, held):
        if abs(volts[pin] - level * vdd) > SETTLED_SHARE * vdd:
            stored = "".join(f" with {name}={value}" for name, value in zip(logic.outputs, held) if name in logic.stored)
            raise CharacterisationError(where or deck.path, f"{pin} stands at {volts[pin]:.3g} V in state "
                                                            f"{dict(zip(logic.inputs, vector))}{stored}")


def arc_job(job):
    logic, vdd = job.logic, job.corner.vdd
    pin, output, rising = job.arc
    path = job.path
    at = logic.outputs.index(output)
    input_rising = bool(path[-1][logic.inputs.index(pin)])
    runs = []
    for slew in job.slews:
        for load in job.loads:
            loads = tuple(load if name == output else job.loads[0] for name in logic.outputs)
            edges, start, levels = from_state(logic, path, slew)
            stop = start + ramp(slew) + settle(max(loads))
            runs.append(Run(edges, loads, start - LEAD / 2, stop, start, job.max_step, levels))
    deck = job.deck(runs, f"{job.cell} {pin} to {output} {'rise' if rising else 'fall'} at {job.corner}",
                    seeds=state_seeds(job))
    tables = {name: [[None] * len(job.loads) for _ in job.slews] for name in ("delay", "slew", "energy", "peak", "rms")}
    for number, (run, waves) in enumerate(zip(runs, simulate(deck))):
        row, column = divmod(number, len(job.loads))
        supply = [-i for i in waves.columns[f"i:{POWER}"]]
        try:
            delay, slew = edge(waves.time, waves.columns[f"v:{pin}"], waves.columns[f"v:{output}"], vdd,
                               run.start, input_rising, rising)
            energy = transition_energy(waves.time, supply, vdd, run.start, run.loads[at], rising)
            peak, rms = supply_current(waves.time, supply, run.start)
        except MeasurementError as error:
            raise CharacterisationError(deck.path, f"run {number} (slew {job.slews[row] * 1e12:.4g} ps, "
                                                   f"load {job.loads[column] * 1e15:.4g} fF): {error}") from None
        for name, value in (("delay", delay), ("slew", slew), ("energy", energy), ("peak", peak), ("rms", rms)):
            tables[name][row][column] = value
    return {"side_state": dict(zip(logic.inputs, path[-2])), "deck": str(deck.path), **tables}


def hold_job(job):
    """Supply energy of an input edge that moves no output, at each input slew and the smallest load."""
    return measure_holds(job, [job.path], state_seeds(job))[0]


def holds_job(job):
    """hold_job() for every edge from the state at the end of job.path that moves no output, in one deck."""
    paths = [path for found in holds(job.logic).values() for path in found if path[:-1] == job.path]
    if not paths:
        raise MeasurementError(f"no edge from the state at the end of {job.path} holds the outputs")
    if job.seeds:
        seeds = job.seeds
    else:
        ((_, nodes),) = reach(job, [job.path], job.folder / "state")
        seeds = tuple(sorted(nodes.items()))
    return measure_holds(job, paths, seeds)


def moved(logic, path):
    """(pin, rises) of the last edge of path."""
    index = next(at for at, (old, new) in enumerate(zip(path[-2], path[-1])) if old != new)
    return logic.inputs[index], bool(path[-1][index])


def measure_holds(job, paths, seeds):
    """One deck of the edges at the ends of paths, all from one state, at each input slew. A run whose supply
    current is still above WINDOW_SHARE of its peak at its stop time is run once more, HOLD_TAIL longer,
    in a deck of its own; if it is still open then, the job fails."""
    logic, vdd = job.logic, job.corner.vdd
    held = held_levels(logic, paths[0])
    loads = (job.loads[0],) * len(logic.outputs)
    edges_of = [moved(logic, path) for path in paths]
    title = f"{job.cell} " + ", ".join(f"{pin} {'rise' if rises else 'fall'}" for pin, rises in edges_of) + \
        f" holding the outputs at {job.corner}"

    def measure(run, waves):
        supply = [-i for i in waves.columns[f"i:{POWER}"]]
        for output, level in zip(logic.outputs, held):
            volts = [v for t, v in zip(waves.time, waves.columns[f"v:{output}"]) if t >= run.start]
            if abs(volts[-1] - level * vdd) > SETTLED_SHARE * vdd or any(
                    abs(v - level * vdd) > DELAY_SHARE * vdd for v in volts):
                raise MeasurementError(f"{output} leaves {level * vdd:g} V and ends at {volts[-1]:.3g} V")
        return supply_energy(waves.time, supply, vdd, run.start)

    runs, cases = [], []
    for path in paths:
        for slew in job.slews:
            edges, start, levels = from_state(logic, path, slew)
            stop = start + ramp(slew) + settle(job.loads[0])
            runs.append(Run(edges, loads, start - LEAD / 2, stop, start, job.max_step, levels))
            cases.append((path, slew))
    deck = job.deck(runs, title, seeds=seeds)

    def where(number, more=""):
        (pin, rises), slew = edges_of[number // len(job.slews)], cases[number][1]
        return f"run {number} ({pin} {'rise' if rises else 'fall'}, slew {slew * 1e12:.4g} ps{more})"

    energies, longer = {}, []
    for number, (run, waves) in enumerate(zip(runs, simulate(deck))):
        try:
            energies[number] = measure(run, waves)
        except OpenWindow:
            longer.append(number)
        except MeasurementError as error:
            raise CharacterisationError(deck.path, f"{where(number)}: {error}") from None
    if longer:
        again = [dataclasses.replace(runs[number], stop=runs[number].stop + HOLD_TAIL) for number in longer]
        deck = job.deck(again, f"{title}, {HOLD_TAIL * 1e9:g} ns longer", seeds=seeds, folder=job.folder / "longer")
        for number, run, waves in zip(longer, again, simulate(deck)):
            try:
                energies[number] = measure(run, waves)
            except MeasurementError as error:
                raise CharacterisationError(deck.path, f"{where(number, f', run again {HOLD_TAIL * 1e9:g} ns longer')}: "
                                                       f"{error}") from None
    count = len(job.slews)
    return [{"pin": pin, "rise": rises, "side_state": dict(zip(logic.inputs, path[-2])),
             "outputs": dict(zip(logic.outputs, held)),
             "energy": [energies[number] for number in range(at * count, (at + 1) * count)],
             "deck": str(job.folder / "deck.sp")}
            for at, (path, (pin, rises)) in enumerate(zip(paths, edges_of))]


def combine_sides(results):
    """The tables of one arc over its side states: the greatest entry at each grid point, so the slowest
    side state's delay. slowest names the side state with the greatest delay at the middle of the grid."""
    results = list(results)
    if not results:
        raise MeasurementError("an arc without a side state")
    combined = {kind: worst_table(result[kind] for result in results) for kind in ("delay", "slew", "energy", "peak", "rms")}

    def middle(result):
        rows = result["delay"]
        return rows[len(rows) // 2][len(rows[0]) // 2]

    return {**combined, "side_states": [result["side_state"] for result in results],
            "slowest": max(results, key=middle)["side_state"], "decks": [result["deck"] for result in results]}


WORK = {"capacitance": capacitance_job, "leakage": leakage_job, "arc": arc_job, "hold": hold_job, "holds": holds_job}


def run_job(job):
    try:
        return job, WORK[job.kind](job), None
    except CharacterisationError as error:
        return job, None, error
    except MeasurementError as error:
        return job, None, CharacterisationError(job.folder / "deck.sp", str(error))


def workers():
    return len(os.sched_getaffinity(0))


def pool_map(jobs, count):
    if count <= 1 or len(jobs) <= 1:
        return [run_job(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=min(count, len(jobs))) as pool:
        return list(pool.map(run_job, jobs))


# library

def grid_loads(farads):
    return tuple(round(fanout * farads / LOAD_STEP) * LOAD_STEP for fanout in FANOUTS)


@dataclass
class Outcome:
    results: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)


def characterise(entries, netlists, found_corners, folder, kit_setup, count=None, slews=SLEWS, max_step=MAX_STEP,
                 gates=None):
    """Characterise cells at every corner. entries are library.toml cells with logic, netlists {cell: path},
    gates {cell: Gate} for the NCL cells. Returns an Outcome with {(cell, corner): result} and
    {(cell, corner): CharacterisationError}."""
    count = count or workers()
    folder = Path(folder)
    init = kit_setup.init()
    outcome = Outcome()
    logics = {}
    for entry in entries:
        try:
            logics[entry["name"]] = Logic.from_entry(entry, (gates or {}).get(entry["name"]))
        except MeasurementError as error:
            for corner in found_corners:
                outcome.failures[entry["name"], corner.name] = CharacterisationError(folder, str(error))

    def job(kind, name, corner, label, **more):
        logic = logics[name]
        ports = tuple(logic.inputs) + tuple(logic.outputs) + (POWER, GROUND)
        return Job(kind, name, logic, ports, Path(netlists[name]).resolve(), corner, folder / corner.name / name / label,
                   tuple(kit_setup.models(corner)), init, max_step=max_step, **more)

    # the load cell's capacitance sets the grid, so it finds its states itself and runs first
    first = [job("leakage", name, corner, "leakage") for corner in found_corners for name in logics]
    first += [job("capacitance", LOAD_CELL, corner, "capacitance") for corner in found_corners if LOAD_CELL in logics]
    partial, reached = {}, {}
    for done, result, error in pool_map(first, count):
        key = (done.cell, done.corner.name)
        if error:
            outcome.failures.setdefault(key, error)
        elif done.kind == "leakage":
            # the node voltages of each state start the runs of its edges, and stay out of the results
            partial.setdefault(key, {})["leakage"] = [{k: v for k, v in state.items() if k != "nodes"} for state in result]
            reached[key] = {(tuple(state["inputs"].values()), tuple(state["outputs"].values())):
                            tuple(sorted(state["nodes"].items())) for state in result}
        else:
            partial.setdefault(key, {})[done.kind] = result

    def seeds(key, path):
        return reached[key][tuple(path[-2]), held_levels(logics[key[0]], path)]

    second = []
    for corner in found_corners:
        reference = partial.get((LOAD_CELL, corner.name), {}).get("capacitance")
        if reference is None:
            reason = outcome.failures.get((LOAD_CELL, corner.name))
            for name in logics:
                outcome.failures.setdefault((name, corner.name), CharacterisationError(
                    reason.deck if reason else folder, f"no load grid: the input capacitance of {LOAD_CELL} is unknown"))
            continue
        loads = grid_loads(worst(value for pin in reference.values() for value in pin.values()))
        outcome.loads[corner.name] = loads
        for name, logic in logics.items():
            if (name, corner.name) in outcome.failures:
                continue
            for (pin, output, rising), paths in sorted(arcs(logic).items()):
                for side, path in enumerate(paths):
                    label = f"{pin}_{output}_{'rise' if rising else 'fall'}_{side}"
                    second.append(job("arc", name, corner, label, arc=(pin, output, rising), path=path,
                                      slews=tuple(slews), loads=loads, seeds=seeds((name, corner.name), path)))
            held = {path[:-1] for paths in holds(logic).values() for path in paths}
            for at, ((vector, state), path) in enumerate(states(logic).items()):
                if path in held:
                    second.append(job("holds", name, corner, f"holds_{at}", path=path, slews=tuple(slews),
                                      loads=loads, seeds=reached[name, corner.name][vector, state]))
            if name != LOAD_CELL:
                second.append(job("capacitance", name, corner, "capacitance", path=(),
                                  state_seeds=tuple(reached[name, corner.name].items())))

    # the longest decks first, so that no long one starts last
    second.sort(key=lambda done: (done.kind != "arc", -len(done.path), -max(done.loads or (0,))))
    sides, kept = {}, {}
    for done, result, error in pool_map(second, count):
        key = (done.cell, done.corner.name)
        if error:
            outcome.failures.setdefault(key, error)
        elif done.kind == "holds":
            kept.setdefault(key, []).extend(result)
        elif done.kind == "capacitance":
            partial.setdefault(key, {})["capacitance"] = result
        else:
            sides.setdefault(key, {}).setdefault(done.arc, []).append(result)

    for corner in found_corners:
        for name, logic in logics.items():
            key = (name, corner.name)
            if key in outcome.failures or key not in partial:
                continue
            timing = {}
            for (pin, output, rising), results in sorted(sides.get(key, {}).items()):
                entry = timing.setdefault((pin, output), {"related": pin, "pin": output})
                entry["rise" if rising else "fall"] = combine_sides(results)
            found = arcs(logic)
            for (pin, output), entry in timing.items():
                entry["sense"] = sense(logic, found, pin, output)
            outcome.results[key] = {"cell": name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                                    "slews": list(slews), "loads": list(outcome.loads[corner.name]),
                                    "inputs": partial[key]["capacitance"], "leakage": partial[key]["leakage"],
                                    "arcs": list(timing.values()),
                                    "holds": sorted(kept.get(key, []), key=lambda edge: (
                                        edge["pin"], edge["rise"], tuple(edge["side_state"].values()),
                                        tuple(edge["outputs"].values())))}
    return outcome


# fanout of four

FANOUT_SETTLE = 5e-9


@dataclass(frozen=True)
class Fanout:
    fall: float
    rise: float
    fall_energy: float
    rise_energy: float

    @property
    def energy(self):
        return (self.fall_energy + self.rise_energy) / 2


def fo4(cell, netlist, corner, folder, kit_setup):
    """Delay and supply energy of each output edge of a cell that drives four copies of itself.
    A copy of the cell that also drives four shapes the input edge, and the cell under test has a
    supply of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "fo4.sp"
    record = folder / "fo4.txt"
    record.unlink(missing_ok=True)
    try:
        ports = subcircuit_ports(netlist, cell)
    except MeasurementError as error:
        raise CharacterisationError(deck, str(error)) from None
    if sorted(port.upper() for port in ports) != ["A", "VDD", "VSS", "Y"]:
        raise CharacterisationError(deck, f"{cell} has ports {' '.join(ports)}, not A Y VDD VSS")

    def instance(name, node_in, node_out, supply):
        nodes = {"A": node_in, "Y": node_out, "VDD": supply, "VSS": "0"}
        return f"x{name} {' '.join(nodes[port.upper()] for port in ports)} {cell}"

    vdd, quick = corner.vdd, ramp(QUICK_SLEW)
    first, second = LEAD, LEAD + FANOUT_SETTLE
    stop = second + FANOUT_SETTLE
    lines = [f"* {cell} fanout of four at {corner}", *kit_setup.models(corner), f".temp {corner.temp:g}",
             f'.include "{Path(netlist).resolve()}"', f"vsupply vdd 0 {vdd:g}", f"vdut vdd_dut 0 {vdd:g}",
             f"vin in 0 pwl(0 0 {first:.6g} 0 {first + quick:.6g} {vdd:g} {second:.6g} {vdd:g} {second + quick:.6g} 0)",
             instance("shape", "in", "a", "vdd"), instance("dut", "a", "y", "vdd_dut")]
    lines += [instance(f"side{k}", "a", f"side{k}", "vdd") for k in range(3)]
    lines += [instance(f"load{k}", "y", f"load{k}", "vdd") for k in range(4)]
    lines += [f".option {OPTIONS}", ".control", "set wr_singlescale", "save v(a) v(y) i(vdut)",
              f"tran {MAX_STEP / 10:.6g} {stop:.6g} 0 {MAX_STEP:.6g}", "wrdata fo4.txt v(a) v(y) i(vdut)", "quit", ".endc", ".end"]
    write_text(folder / ".spiceinit", kit_setup.init())
    write_text(deck, "\n".join(lines) + "\n")
    ngspice(deck)
    try:
        waves = read_wrdata(record, ["a", "y", "i"])
        if waves.time[-1] < stop - STOP_SLACK:
            raise MeasurementError(f"the run ends at {waves.time[-1]:.4g} s, before its stop time")
        supply = [-i for i in waves.columns["i"]]
        early = sum(t < second for t in waves.time)

        # the shaper inverts, so the first input edge makes the output rise
        rise, _ = edge(waves.time[:early], waves.columns["a"][:early], waves.columns["y"][:early], vdd, first, False, True)
        fall, _ = edge(waves.time, waves.columns["a"], waves.columns["y"], vdd, second, True, False)
        rise_energy = supply_energy(waves.time[:early], supply[:early], vdd, first)
        fall_energy = supply_energy(waves.time, supply, vdd, second)
    except MeasurementError as error:
        raise CharacterisationError(deck, str(error)) from None
    return Fanout(fall, rise, fall_energy, rise_energy)


def kit_inverter(kit_setup):
    return Path(kit_setup.root) / KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def fo4_stage(root):
    root = Path(root)
    kit_setup = kit()
    try:
        found_corners = corners(root / "signoff" / "holdcell.limits.toml")
    except CharacterisationError as error:
        print(f"fo4: {error}")
        return 1
    folder = root / "build" / "fo4"
    benches = [(LOAD_CELL, root / "build" / "extracted" / f"{LOAD_CELL}.spice", corner) for corner in found_corners]
    benches.append(("sg13g2_inv_1", kit_inverter(kit_setup), Corner("tt_1p2V_25C", "tt", 1.2, 25.0)))
    print(f"{'cell':14} {'corner':16} {'fall ps':>8} {'rise ps':>8} {'energy fJ':>10}")
    for cell, netlist, corner in benches:
        try:
            found = fo4(cell, netlist, corner, folder / cell / corner.name, kit_setup)
        except CharacterisationError as error:
            print(f"fo4: {error}")
            return 1
        print(f"{cell:14} {corner.name:16} {found.fall * 1e12:8.1f} {found.rise * 1e12:8.1f} {found.energy * 1e15:10.2f}")
    return 0


# stage

MISS_TAG = "characterise"


def record_misses(path, tag, lines):
    """Replace this stage's lines of the misses file, keeping every other stage's."""
    path = Path(path)
    kept = [line for line in (path.read_text().splitlines() if path.is_file() else [])
            if line.split("\t")[1:2] != [tag]]
    write_text(path, "".join(f"{line}\n" for line in kept + list(lines)))


def library(root):
    with open(Path(root) / "cells" / "library.toml", "rb") as handle:
        return tomllib.load(handle)


def stage(root, names=(), count=None):
    root = Path(root)
    build = root / "build"
    begin = time.perf_counter()
    try:
        found_corners = corners(root / "signoff" / "holdcell.limits.toml")
        kit_setup = kit()
        kit_setup.init()
    except CharacterisationError as error:
        print(f"characterise: {error}")
        return 1
    table = library(root)
    cells = [entry for entry in table["cell"] if entry["outputs"]]
    unknown = set(names) - {entry["name"] for entry in table["cell"]}
    if unknown:
        raise SystemExit(f"unknown cells: {', '.join(sorted(unknown))}")
    chosen = [entry for entry in cells if not names or entry["name"] in names or entry["name"] == LOAD_CELL]
    results = build / "characterise"
    for entry in chosen:
        for corner in found_corners:
            (results / corner.name / f"{entry['name']}.json").unlink(missing_ok=True)

    # a cell whose gate cannot be read is a miss at every corner
    gates, refused = {}, {}
    for entry in chosen:
        try:
            gates[entry["name"]] = gate_of(table, entry)
        except GateError as error:
            for corner in found_corners:
                refused[entry["name"], corner.name] = CharacterisationError(root / "cells" / "library.toml", str(error))
    chosen = [entry for entry in chosen if entry["name"] in gates]
    netlists = {entry["name"]: build / "extracted" / f"{entry['name']}.spice" for entry in chosen}
    outcome = characterise(chosen, netlists, found_corners, results, kit_setup, count, gates=gates)
    outcome.failures.update(refused)

    for (name, corner), result in sorted(outcome.results.items()):
        write_text(results / corner / f"{name}.json", json.dumps(result, indent=1, sort_keys=True) + "\n")
    misses = [f"{name}\t{MISS_TAG}\t{corner}: {error.reason} ({error.deck})"
              for (name, corner), error in sorted(outcome.failures.items())]
    if not names:
        record_misses(build / "misses.txt", MISS_TAG, misses)
    for line in misses:
        print(f"miss: {line}")
    print(f"characterise: {len(outcome.results)} cell corners in {time.perf_counter() - begin:.1f} s "
          f"on {count or workers()} workers")
    return 0
