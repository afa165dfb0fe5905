from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass, fields

from ortools.sat.python import cp_model

from holdcell.columns import Column, Finger, column_key
from holdcell.netlist import Circuit

SUPPLIES = ("VDD", "VSS")


class PitchError(ValueError):
    pass


class PlacementInputError(ValueError):
    pass


class PlacementMiss(Exception):
    def __init__(self, cell: str, verdict: str, reason: str):
        self.cell = cell
        self.verdict = verdict
        self.reason = reason
        super().__init__(f"{cell}: {verdict}: {reason}")


@dataclass(frozen=True)
class Pitches:
    contacted: int
    uncontacted: int
    broken: int
    edge: int
    site: int
    grid: int

    def __post_init__(self):
        for item in sorted(fields(self), key=lambda item: item.name != "grid"):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
                raise PitchError(f"{item.name} = {value!r} must be a positive whole number of dbu")
            if value % self.grid:
                raise PitchError(f"{item.name} = {value} dbu is off the {self.grid} dbu grid")

        # Sharing is forced wherever two diffusion nets meet, which is only
        # right while a shared contacted diffusion is no wider than a break.
        if self.contacted > self.broken:
            raise PitchError(f"contacted pitch {self.contacted} exceeds broken pitch {self.broken}")

        # An empty slot between two fingers of one row must already cover a break.
        if 2 * self.uncontacted < self.broken:
            raise PitchError(f"two uncontacted pitches ({2 * self.uncontacted}) are less than "
                             f"the broken pitch {self.broken}")


@dataclass(frozen=True)
class Slot:
    column: Column
    x: int
    p_left: str | None
    p_right: str | None
    n_left: str | None
    n_right: str | None


@dataclass(frozen=True)
class Placement:
    """Width is the cell width in dbu (sites times the site width). Span is the
    summed horizontal extent of every net except VDD and VSS, in dbu."""
    cell: str
    slots: tuple[Slot, ...]
    shared_p: tuple[bool, ...]
    shared_n: tuple[bool, ...]
    contacted_p: tuple[bool, ...]
    contacted_n: tuple[bool, ...]
    width: int
    sites: int
    span: int
    verdict: str
    candidates: int | None


def check_options(circuit: Circuit, columns_options: list[tuple[Column, ...]]):
    if not columns_options:
        raise PlacementInputError(f"{circuit.name}: no pairing of columns given")
    devices = {d.name: d for d in circuit.devices}
    reference = None
    for number, option in enumerate(columns_options, 1):
        used = []
        for column in option:
            if column.p is None and column.n is None:
                raise PlacementInputError(f"{circuit.name}: pairing {number} has a column without fingers")
            for finger, kind in ((column.p, "p"), (column.n, "n")):
                if finger is None:
                    continue
                device = devices.get(finger.device)
                if (device is None or finger.kind != kind or finger.gate != column.gate
                        or (device.kind, device.gate) != (kind, finger.gate)
                        or sorted(finger.nets) != sorted((device.drain, device.source))):
                    raise PlacementInputError(f"{circuit.name}: finger {finger.device}.{finger.index} "
                                              f"does not match its device or its column on gate {column.gate}")
                used.append(finger)
        if len(set(used)) != len(used):
            raise PlacementInputError(f"{circuit.name}: pairing {number} uses a finger twice")
        if reference is None:
            reference = set(used)
        elif set(used) != reference:
            raise PlacementInputError(f"{circuit.name}: pairing {number} holds other fingers than pairing 1")
    if {finger.device for finger in reference} != set(devices):
        raise PlacementInputError(f"{circuit.name}: the columns do not cover every device")


def contact_free_nets(circuit: Circuit, columns: tuple[Column, ...]) -> frozenset[str]:
    """Nets whose only terminals are two diffusion ends, which can meet without a contact."""
    ends = Counter()
    gates = set()
    for column in columns:
        gates.add(column.gate)
        for finger in (column.p, column.n):
            if finger is not None:
                ends.update(finger.nets)
    blocked = gates | set(circuit.ports) | set(SUPPLIES)
    return frozenset(net for net, count in ends.items() if count == 2 and net not in blocked)


def touched_nets(column: Column) -> set[str]:
    nets = {column.gate}
    for finger in (column.p, column.n):
        if finger is not None:
            nets.update(finger.nets)
    return nets - set(SUPPLIES)


def row_need(left: tuple[str, str] | None, right: tuple[str, str] | None,
             free: frozenset[str], pitches: Pitches) -> tuple[int, bool, bool]:
    """Pitch asked by one row between two neighbouring fingers, with the share and contact flags."""
    if left is None or right is None:
        return 0, False, False
    if left[1] != right[0]:
        return pitches.broken, False, False
    if left[1] in free:
        return pitches.uncontacted, True, False
    return pitches.contacted, True, True


def sides(finger: Finger | None, flipped: bool) -> tuple[str, str] | None:
    if finger is None:
        return None
    drain, source = finger.nets
    return (source, drain) if flipped else (drain, source)


def empty_placement(cell: str, candidates: int | None) -> Placement:
    return Placement(cell, (), (), (), (), (), 0, 0, 0, "EMPTY", candidates)


def build_placement(cell: str, order: list[Column], orientation: list[tuple], free: frozenset[str],
                    pitches: Pitches, verdict: str, candidates: int | None = None) -> Placement:
    """Placement of columns in slot order, each with its (P sides, N sides)."""
    gaps = []
    flags = {"p": ([], []), "n": ([], [])}
    for index in range(len(order) - 1):
        gap = pitches.uncontacted
        for row, position in (("p", 0), ("n", 1)):
            need, shared, contacted = row_need(orientation[index][position], orientation[index + 1][position],
                                               free, pitches)
            gap = max(gap, need)
            flags[row][0].append(shared)
            flags[row][1].append(contacted)
        gaps.append(gap)

    raw = 2 * pitches.edge + sum(gaps)
    sites = math.ceil(raw / pitches.site)
    width = sites * pitches.site
    shift = (width - raw) // 2 // pitches.grid * pitches.grid
    xs = [pitches.edge]
    for gap in gaps:
        xs.append(xs[-1] + gap)

    reach: dict[str, list[int]] = {}
    for column, x in zip(order, xs):
        for net in touched_nets(column):
            reach.setdefault(net, []).append(x)
    span = sum(max(x) - min(x) for x in reach.values())

    slots = []
    for column, x, (p_sides, n_sides) in zip(order, xs, orientation):
        p_left, p_right = p_sides or (None, None)
        n_left, n_right = n_sides or (None, None)
        slots.append(Slot(column, x + shift, p_left, p_right, n_left, n_right))
    return Placement(cell, tuple(slots),
                     tuple(flags["p"][0]), tuple(flags["n"][0]),
                     tuple(flags["p"][1]), tuple(flags["n"][1]),
                     width, sites, span, verdict, candidates)


class _Model:
    def __init__(self, circuit: Circuit, columns: tuple[Column, ...], pitches: Pitches):
        self.columns = columns
        self.pitches = pitches
        self.free = contact_free_nets(circuit, columns)
        self.model = cp_model.CpModel()
        self.flip = {}
        n = len(columns)
        model = self.model

        for c, column in enumerate(columns):
            for row, finger in (("p", column.p), ("n", column.n)):
                if finger is not None and finger.nets[0] != finger.nets[1]:
                    self.flip[c, row] = model.new_bool_var(f"flip_{row}{c}")

        # slot order as a path through the columns
        self.slot = [model.new_int_var(0, n - 1, f"slot{c}") for c in range(n)]
        low = pitches.edge
        high = pitches.edge + (n - 1) * max(pitches.broken, pitches.uncontacted)
        self.x = [model.new_int_var(low, high, f"x{c}") for c in range(n)]
        self.end = model.new_int_var(low + pitches.edge, high + pitches.edge, "end")
        arcs = []
        for c in range(n):
            first = model.new_bool_var(f"first{c}")
            last = model.new_bool_var(f"last{c}")
            arcs += [(0, c + 1, first), (c + 1, 0, last)]
            model.add(self.slot[c] == 0).only_enforce_if(first)
            model.add(self.x[c] == pitches.edge).only_enforce_if(first)
            model.add(self.end == self.x[c] + pitches.edge).only_enforce_if(last)
        used_gaps = []
        for a in range(n):
            for b in range(n):
                if a == b:
                    continue
                follows = model.new_bool_var(f"next{a}_{b}")
                arcs.append((a + 1, b + 1, follows))
                model.add(self.slot[b] == self.slot[a] + 1).only_enforce_if(follows)
                used_gaps.append(self._arc_gap(a, b, follows))
                model.add(self.x[b] == self.x[a] + used_gaps[-1]).only_enforce_if(follows)
        model.add_circuit(arcs)
        model.add_all_different(self.slot)

        # The row width is also written as a sum over the arcs because its
        # linear relaxation bounds the width far better than the x chain.
        model.add(self.end == 2 * pitches.edge + sum(used_gaps))

        # interchangeable columns and the mirror image
        classes: dict = {}
        for c, column in enumerate(columns):
            classes.setdefault(column_key(column), []).append(c)
        for members in classes.values():
            for a, b in zip(members, members[1:]):
                model.add(self.slot[a] < self.slot[b])
        singles = [members[0] for members in classes.values() if len(members) == 1]
        if len(singles) >= 2:
            model.add(self.slot[singles[0]] < self.slot[singles[1]])

        # objective
        self.sites = model.new_int_var(1, -(-(high + pitches.edge) // pitches.site), "sites")
        model.add(self.sites * pitches.site >= self.end)
        model.add(self.sites * pitches.site <= self.end + pitches.site - 1)
        reach: dict[str, list[int]] = {}
        for c, column in enumerate(columns):
            for net in touched_nets(column):
                reach.setdefault(net, []).append(c)
        spans = []
        for net, members in sorted(reach.items()):
            if len(members) < 2:
                continue
            top = model.new_int_var(low, high, f"top_{net}")
            bottom = model.new_int_var(low, high, f"bottom_{net}")
            model.add_max_equality(top, [self.x[c] for c in members])
            model.add_min_equality(bottom, [self.x[c] for c in members])
            spans.append(top - bottom)
        self.span = sum(spans)
        weight = len(spans) * (high - low) + 1
        model.minimize(self.sites * weight + self.span)

    def _side_literal(self, c, row, side, net):
        """Literal for 'the finger's left (side 0) or right (side 1) net is net', or a constant."""
        finger = self.columns[c].p if row == "p" else self.columns[c].n
        drain, source = finger.nets
        if drain == source:
            return drain == net
        flip = self.flip[c, row]
        if net == (drain, source)[side]:
            return flip.Not()
        if net == (source, drain)[side]:
            return flip
        return False

    def _meets(self, a, b, row, net):
        literals = [self._side_literal(a, row, 1, net), self._side_literal(b, row, 0, net)]
        if any(item is False for item in literals):
            return 0
        literals = [item for item in literals if item is not True]
        if not literals:
            return 1
        if len(literals) == 1:
            return literals[0]
        both = self.model.new_bool_var(f"meet_{row}{a}_{b}_{net}")
        self.model.add_bool_and(literals).only_enforce_if(both)
        self.model.add_bool_or([item.Not() for item in literals] + [both])
        return both

    def _arc_gap(self, a, b, follows):
        """Gap from column a to column b when b follows a, else zero."""
        pitches = self.pitches
        model = self.model
        top = max(pitches.broken, pitches.uncontacted)
        gap = model.new_int_var(0, top, f"gap{a}_{b}")
        model.add(gap == 0).only_enforce_if(follows.Not())
        model.add(gap >= pitches.uncontacted * follows)
        bounds = [pitches.uncontacted]
        for row in ("p", "n"):
            left = self.columns[a].p if row == "p" else self.columns[a].n
            right = self.columns[b].p if row == "p" else self.columns[b].n
            if left is None or right is None:
                continue
            saved = 0
            for net in sorted(set(left.nets) & set(right.nets)):
                saving = pitches.broken - (pitches.uncontacted if net in self.free else pitches.contacted)
                saved += saving * self._meets(a, b, row, net)
            model.add(gap >= pitches.broken * follows - saved)
            bounds.append(pitches.broken - saved)

        # exact when the arc is used, so that x holds the true positions
        chosen = model.new_int_var(pitches.uncontacted, top, f"need{a}_{b}")
        model.add_max_equality(chosen, bounds)
        model.add(gap == chosen).only_enforce_if(follows)
        return gap

    def solve(self, max_conflicts: int, seed: int):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = seed
        solver.parameters.max_number_of_conflicts = max_conflicts
        status = solver.solve(self.model)
        return solver, solver.status_name(status)

    def placement(self, solver, cell: str) -> Placement:
        order = sorted(range(len(self.columns)), key=lambda c: solver.value(self.slot[c]))
        orientation = []
        for c in order:
            column = self.columns[c]
            orientation.append(tuple(
                sides(finger, (c, row) in self.flip and solver.boolean_value(self.flip[c, row]))
                for row, finger in (("p", column.p), ("n", column.n))))
        result = build_placement(cell, [self.columns[c] for c in order], orientation, self.free,
                                 self.pitches, "OPTIMAL")
        expected = (solver.value(self.sites), solver.value(self.span))
        if (result.sites, result.span) != expected:
            raise PlacementMiss(cell, "MISMATCH",
                                f"model gives {expected[0]} sites and span {expected[1]}, "
                                f"the placement {result.sites} and {result.span}")
        return result


def place(circuit: Circuit, columns_options: list[tuple[Column, ...]], pitches: Pitches,
          max_conflicts: int = 200_000, seed: int = 1) -> Placement:
    """Solve one model per pairing of columns and keep the best. Every model
    must close OPTIMAL. A cell without devices gives an empty placement."""
    check_options(circuit, columns_options)
    if isinstance(max_conflicts, bool) or not isinstance(max_conflicts, int) or max_conflicts < 0:
        raise PlacementInputError(f"{circuit.name}: conflict limit {max_conflicts!r} is not a count")
    if not circuit.devices:
        return empty_placement(circuit.name, None)

    best = None
    for number, columns in enumerate(columns_options, 1):
        model = _Model(circuit, columns, pitches)
        solver, verdict = model.solve(max_conflicts, seed)
        if verdict != "OPTIMAL":
            raise PlacementMiss(circuit.name, verdict,
                                f"pairing {number} of {len(columns_options)} ended {verdict} after "
                                f"{solver.num_conflicts} conflicts (limit {max_conflicts})")
        result = model.placement(solver, circuit.name)
        if best is None or (result.sites, result.span) < (best.sites, best.span):
            best = result
    return best
