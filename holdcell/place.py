from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass, fields, replace

from ortools.sat.python import cp_model

from holdcell.columns import Column, Finger, candidates, canonical_gates, column_key, finger_key
from holdcell.netlist import Circuit

SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Limits:
    """Conflict limits of the width proof and of the second solve for cells of up
    to fingers fingers, or of any number where fingers is None."""
    fingers: int | None
    width: int
    spread: int


# The cost of one conflict grows with the model, so larger cells get fewer.
LIMITS = (Limits(16, 200_000, 2_000), Limits(28, 5_000, 200), Limits(None, 2_000, 100))


class PitchError(ValueError):
    pass


class PlacementInputError(ValueError):
    pass


class PlacementMiss(Exception):
    """Kind names the miss. Verdict is the width solve's, and second_verdict the
    second solve's, or None where it did not run. Sites is the width found where
    the width solve ended FEASIBLE, which is not proven least."""

    def __init__(self, cell: str, kind: str, reason: str, verdict: str, second_verdict: str | None = None,
                 conflicts: int | None = None, limits: Limits | None = None, sites: int | None = None):
        self.cell = cell
        self.kind = kind
        self.reason = reason
        self.verdict = verdict
        self.second_verdict = second_verdict
        self.conflicts = conflicts
        self.limits = limits
        self.sites = sites
        super().__init__(f"{cell}: {kind}: {reason}")


@dataclass(frozen=True)
class Pitches:
    contacted: int
    uncontacted: int
    stepped: int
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

        # Sharing is forced wherever two diffusion nets meet, which is only right
        # while a shared diffusion, contacted or stepped, is no wider than a break.
        for name in ("contacted", "stepped"):
            if getattr(self, name) > self.broken:
                raise PitchError(f"{name} pitch {getattr(self, name)} exceeds broken pitch {self.broken}")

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
    summed horizontal extent of every net except VDD and VSS, in dbu, and cut the
    most of those nets that cross one gap between neighbouring slots. Verdict
    belongs to the width, second_verdict to the solve that lowers cut and span."""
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
    cut: int = 0
    second_verdict: str | None = None
    bound: int | None = None
    conflicts: int | None = None
    limits: Limits | None = None



def check_fingers(circuit: Circuit, found: list[Finger]):
    devices = {device.name: device for device in circuit.devices}
    seen = set()
    for finger in found:
        if not isinstance(finger, Finger):
            raise PlacementInputError(f"{circuit.name}: {finger!r} is not a finger")
        device = devices.get(finger.device)
        if (device is None or (finger.kind, finger.gate) != (device.kind, device.gate)
                or sorted(finger.nets) != sorted((device.drain, device.source))):
            raise PlacementInputError(f"{circuit.name}: finger {finger.device}.{finger.index} "
                                      f"does not match its device")
        if (finger.device, finger.index) in seen:
            raise PlacementInputError(f"{circuit.name}: finger {finger.device}.{finger.index} is given twice")
        seen.add((finger.device, finger.index))
    missing = sorted(devices.keys() - {name for name, _ in seen})
    if missing:
        raise PlacementInputError(f"{circuit.name}: no finger of device {missing[0]}")


def contact_free_nets(circuit: Circuit, columns) -> frozenset[str]:
    """Nets whose only terminals are two diffusion ends, which can meet without a contact.
    The columns must hold every finger once."""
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
    nets = set()
    for finger in (column.p, column.n):
        if finger is not None:
            nets |= finger_nets(finger)
    return nets


def finger_nets(finger: Finger) -> set[str]:
    return ({finger.gate} | set(finger.nets)) - set(SUPPLIES)


def row_need(left: tuple[str, str] | None, right: tuple[str, str] | None, free: frozenset[str],
             pitches: Pitches, stepped: bool = False) -> tuple[int, bool, bool]:
    """Pitch asked by one row between two neighbouring fingers, with the share and contact flags.
    Stepped marks fingers of unequal widths."""
    if left is None or right is None:
        return 0, False, False
    if left[1] != right[0]:
        return pitches.broken, False, False
    step = pitches.stepped if stepped else 0
    if left[1] in free:
        return max(pitches.uncontacted, step), True, False
    return max(pitches.contacted, step), True, True


def unequal(left: Finger | None, right: Finger | None) -> bool:
    return left is not None and right is not None and left.width != right.width


def sides(finger: Finger | None, flipped: bool) -> tuple[str, str] | None:
    if finger is None:
        return None
    drain, source = finger.nets
    return (source, drain) if flipped else (drain, source)


def empty_placement(cell: str, candidates: int | None) -> Placement:
    return Placement(cell, (), (), (), (), (), 0, 0, 0, "EMPTY", candidates)


def build_placement(cell: str, order: list[Column], orientation: list[tuple], free: frozenset[str],
                    pitches: Pitches, verdict: str, candidates: int | None = None,
                    second_verdict: str | None = None) -> Placement:
    """Placement of columns in slot order, each with its (P sides, N sides)."""
    gaps = []
    flags = {"p": ([], []), "n": ([], [])}
    for index in range(len(order) - 1):
        gap = pitches.uncontacted
        left, right = order[index], order[index + 1]
        for row, position in (("p", 0), ("n", 1)):
            need, shared, contacted = row_need(orientation[index][position], orientation[index + 1][position],
                                               free, pitches, unequal(getattr(left, row), getattr(right, row)))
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
    for position, (column, x) in enumerate(zip(order, xs)):
        for net in touched_nets(column):
            reach.setdefault(net, []).append((x, position))
    span = sum(max(reach[net])[0] - min(reach[net])[0] for net in reach)
    cut = max((sum(1 for places in reach.values() if min(places)[1] <= index < max(places)[1])
               for index in range(len(gaps))), default=0)

    slots = []
    for column, x, (p_sides, n_sides) in zip(order, xs, orientation):
        p_left, p_right = p_sides or (None, None)
        n_left, n_right = n_sides or (None, None)
        slots.append(Slot(column, x + shift, p_left, p_right, n_left, n_right))
    return Placement(cell, tuple(slots),
                     tuple(flags["p"][0]), tuple(flags["n"][0]),
                     tuple(flags["p"][1]), tuple(flags["n"][1]),
                     width, sites, span, verdict, candidates, cut, second_verdict)


def trails(row: list[Finger]) -> int:
    """Fewest runs of shared diffusion that hold every finger of a row.

    The fingers are edges of a graph on their diffusion nets, and a run of fingers
    that share their diffusion is a trail in it. A connected part of the graph with
    o nets of odd degree needs max(1, o / 2) trails."""
    parent: dict[str, str] = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    degree = Counter()
    for finger in row:
        drain, source = finger.nets
        degree.update((drain, source))
        parent[root(drain)] = root(source)
    odd = Counter(root(net) for net, count in degree.items() if count % 2)
    return sum(max(1, odd[part] // 2) for part in {root(net) for net in degree})


def row_reach(row: list[Finger], free: frozenset[str], pitches: Pitches) -> int:
    """Least distance in dbu from the first finger of a row to its last.

    Each run after the first starts with a break. Two fingers of the row that do
    not share stand a break apart, or two gaps, which is no less. A share costs the
    contacted pitch, or the uncontacted one on a free net, and a free net joins two
    diffusion ends only, so it is shared once at most."""
    if not row:
        return 0
    runs = trails(row)
    shares = len(row) - runs
    ends = Counter(net for finger in row for net in finger.nets)
    free_shares = min(shares, sum(1 for net in free if ends[net] == 2))
    broken, contacted, uncontacted = row_costs(pitches)
    return (runs - 1) * broken + free_shares * uncontacted + (shares - free_shares) * contacted


def row_costs(pitches: Pitches) -> tuple[int, int, int]:
    """Least distance between two fingers of a row that do not share, that share with a
    contact, and that share without one."""
    return (max(pitches.broken, pitches.uncontacted), max(pitches.contacted, pitches.uncontacted),
            pitches.uncontacted)


def width_bound(circuit: Circuit, found: list[Finger], pitches: Pitches) -> int:
    """Fewest sites that any placement of the fingers can take: the greater reach of the
    two rows, or a least gap between every two of the fewest columns, whichever is more."""
    found = list(found)
    check_fingers(circuit, found)
    if not isinstance(pitches, Pitches):
        raise PlacementInputError(f"{circuit.name}: {pitches!r} is not a Pitches")
    if not found:
        return 0
    free = contact_free_nets(circuit, [Column(f.gate, f, None) for f in found])
    per_gate = Counter((finger.gate, finger.kind) for finger in found)
    columns = sum(max(per_gate[gate, "p"], per_gate[gate, "n"]) for gate in {finger.gate for finger in found})
    reach = max(row_reach([f for f in found if f.kind == kind], free, pitches) for kind in ("p", "n"))
    reach = max(reach, (columns - 1) * pitches.uncontacted)
    return -(-(2 * pitches.edge + reach) // pitches.site)


class _StopAtBound(cp_model.CpSolverSolutionCallback):
    def __init__(self, bound: int):
        super().__init__()
        self.bound = bound
        self.met = False

    def on_solution_callback(self):
        if self.objective_value == self.bound:
            self.met = True
            self.stop_search()


class _Model:
    """Every column that the fingers can form is a node of one circuit, and a
    node left out of the circuit is a column not built, so the pairing is a
    choice of the solver. With sites given, the width is held within them and
    the objective is the cut, then the span."""

    def __init__(self, circuit: Circuit, found: list[Finger], pitches: Pitches, sites: int | None = None):
        self.found = found
        self.pitches = pitches
        self.columns = candidates(found)
        self.free = contact_free_nets(circuit, [column for column in self.columns if None in (column.p, column.n)])
        self.model = model = cp_model.CpModel()
        self.sites = sites
        count = len(self.columns)
        self.flip = {finger: model.new_bool_var(f"flip_{finger.device}_{finger.index}")
                     for finger in found if finger.nets[0] != finger.nets[1]}

        # each finger in exactly one built column
        self.use = [model.new_bool_var(f"use{k}") for k in range(count)]
        for finger in found:
            model.add_exactly_one(self.use[k] for k, column in enumerate(self.columns)
                                  if finger in (column.p, column.n))

        # column order as a circuit through the built columns, node 0 being both cell edges
        self.first = [model.new_bool_var(f"first{k}") for k in range(count)]
        self.last = [model.new_bool_var(f"last{k}") for k in range(count)]
        arcs = []
        for k in range(count):
            arcs += [(0, k + 1, self.first[k]), (k + 1, 0, self.last[k]), (k + 1, k + 1, ~self.use[k])]
        self.follows = {}
        self.gaps = {}
        self.meets = {}
        for a, left in enumerate(self.columns):
            for b, right in enumerate(self.columns):
                if a != b and not {left.p, left.n} & {right.p, right.n} - {None}:
                    self.follows[a, b] = model.new_bool_var(f"next{a}_{b}")
                    arcs.append((a + 1, b + 1, self.follows[a, b]))
                    self.gaps[a, b] = self._arc_gap(left, right, self.follows[a, b])
        model.add_circuit(arcs)
        self._tie_meets()
        self.end = 2 * pitches.edge + sum(self.gaps.values())

        # identical fingers keep their order, and of a mirrored pair the one whose first column ranks lower
        ranks: dict = {}
        rank = [ranks.setdefault(column_key(column), len(ranks)) for column in self.columns]
        alone = any({column.p, column.n} - {None} == set(found) for column in self.columns)
        strict = len(ranks) == len(rank) and not alone
        model.add(sum(r * literal for r, literal in zip(rank, self.first)) + strict
                  <= sum(r * literal for r, literal in zip(rank, self.last)))
        classes: dict = {}
        for finger in found:
            classes.setdefault(finger_key(finger), []).append(finger)
        identical = [members for members in classes.values() if len(members) > 1]
        pairs = self._canonical_pairs()
        if identical or sites is not None:
            self._positions()
            for members in identical:
                self._keep_order(members, pairs.get(members[0].gate, []))

        most = 2 * pitches.edge + max(len(found) - 1, 0) * max(pitches.broken, pitches.uncontacted)
        if sites is None:
            self.bound = width_bound(circuit, found, pitches)
            self.objective = model.new_int_var(1, -(-most // pitches.site), "sites")
            model.add(self.objective * pitches.site >= self.end)
        else:
            model.add(self.end <= sites * pitches.site)
            self._spread(sites * pitches.site)
        model.minimize(self.objective)

    def _canonical_pairs(self) -> dict[str, list]:
        """Use literals of the pair columns of each canonical gate, pair k built only after pair k - 1."""
        index = {column: k for k, column in enumerate(self.columns)}
        pairs = {}
        for gate, (p_list, n_list) in canonical_gates(self.found).items():
            pairs[gate] = [self.use[index[Column(gate, p, n)]] for p, n in zip(p_list, n_list)]
            for one, other in zip(pairs[gate], pairs[gate][1:]):
                self.model.add_implication(other, one)
        return pairs

    def _keep_order(self, members: list[Finger], pairs: list):
        """Alike fingers stand left to right in the order given. On a canonical gate the
        order holds among the paired fingers and among the lone ones, but not between a
        paired finger and the lone one after it, because pairs are taken first."""
        model = self.model
        for k, (one, other) in enumerate(zip(members, members[1:])):
            constraint = model.add(self.position[one] < self.position[other])
            if k + 1 < len(pairs):
                last_pair = model.new_bool_var("")
                model.add(last_pair == pairs[k] - pairs[k + 1])
                constraint.only_enforce_if(~last_pair)
            elif k < len(pairs):
                constraint.only_enforce_if(~pairs[k])

    def _side(self, finger, side, net):
        """Literal for 'the finger's left (side 0) or right (side 1) net is net', or a constant."""
        drain, source = finger.nets
        if drain == source:
            return drain == net
        if net == (drain, source)[side]:
            return ~self.flip[finger]
        if net == (source, drain)[side]:
            return self.flip[finger]
        return False

    def _meet(self, row, left, right, net, follows):
        """Literal for 'left's right net is right's left net', tied to the arcs between their columns."""
        key = (row, left, right, net)
        if key not in self.meets:
            literals = [self._side(left, 1, net), self._side(right, 0, net)]
            if any(item is False for item in literals):
                return None
            literal = self.model.new_bool_var(f"meet_{row}{left.device}_{right.device}_{net}")
            self.meets[key] = (literal, [item for item in literals if item is not True], [])
        self.meets[key][2].append(follows)
        return self.meets[key][0]

    def _arc_gap(self, left: Column, right: Column, follows):
        """Gap from left to right when right follows left, else zero, as a sum of level literals."""
        pitches = self.pitches
        rows = []
        for row in ("p", "n"):
            one, other = getattr(left, row), getattr(right, row)
            if one is None or other is None:
                continue
            values = []
            for net in sorted(set(one.nets) & set(other.nets)):
                literal = self._meet(row, one, other, net, follows)
                if literal is not None:
                    need, _, _ = row_need(("", net), (net, ""), self.free, pitches, unequal(one, other))
                    values.append((max(need, pitches.uncontacted), literal))
            rows.append(values)
        levels = sorted({need for values in rows for need, _ in values} | ({pitches.broken} if rows else set()))
        gap = pitches.uncontacted * follows
        below = pitches.uncontacted
        lower = follows
        for level in levels:
            if level == pitches.uncontacted:
                continue
            above = self.model.new_bool_var("")
            gap += (level - below) * above
            below = level
            self.model.add_implication(above, lower)
            lower = above
            short = [sum(literal for need, literal in values if need < level) for values in rows]
            for meeting in short:
                self.model.add(above >= follows - meeting)
            self.model.add(above <= sum(1 - meeting for meeting in short))
        return gap

    def _tie_meets(self):
        model = self.model
        for literal, sides_needed, arcs in self.meets.values():
            for side in sides_needed:
                model.add_implication(literal, side)
            model.add(literal <= sum(arcs))
            model.add(literal >= sum(arcs) + sum(sides_needed) - len(sides_needed))

        # A net with d diffusion ends in a row takes at most d // 2 shares, and an end
        # takes part in one share at most. Both hold in any order and tighten the bound.
        by_net: dict = {}
        by_end: dict = {}
        for (row, left, right, net), (literal, _, _) in self.meets.items():
            by_net.setdefault((row, net), []).append(literal)
            by_end.setdefault((left, 1, net), []).append(literal)
            by_end.setdefault((right, 0, net), []).append(literal)
        for (row, net), literals in by_net.items():
            ends = sum(finger.nets.count(net) for finger in self.found if finger.kind == row)
            model.add(sum(literals) <= ends // 2)
        for (finger, side, net), literals in by_end.items():
            model.add(sum(literals) <= self._side(finger, side, net))

    def _positions(self):
        model = self.model
        count = len(self.columns)
        top = max(len(self.found) - 1, 0)
        self.slot = [model.new_int_var(0, top, f"slot{k}") for k in range(count)]
        for k in range(count):
            model.add(self.slot[k] == 0).only_enforce_if(self.first[k])
        for (a, b), follows in self.follows.items():
            model.add(self.slot[b] == self.slot[a] + 1).only_enforce_if(follows)
        self.position = {finger: model.new_int_var(0, top, f"position_{finger.device}_{finger.index}")
                         for finger in self.found}
        for k, column in enumerate(self.columns):
            for finger in (column.p, column.n):
                if finger is not None:
                    model.add(self.position[finger] == self.slot[k]).only_enforce_if(self.use[k])

    def _spread(self, width: int):
        """Most nets across one gap, then the summed span, with the width held."""
        model = self.model
        pitches = self.pitches
        low, high = pitches.edge, width - pitches.edge
        x = [model.new_int_var(low, high, f"x{k}") for k in range(len(self.columns))]
        for k in range(len(self.columns)):
            model.add(x[k] == low).only_enforce_if(self.first[k])
        for (a, b), follows in self.follows.items():
            model.add(x[b] == x[a] + self.gaps[a, b]).only_enforce_if(follows)
        place = {finger: model.new_int_var(low, high, f"place_{finger.device}_{finger.index}")
                 for finger in self.found}
        for k, column in enumerate(self.columns):
            for finger in (column.p, column.n):
                if finger is not None:
                    model.add(place[finger] == x[k]).only_enforce_if(self.use[k])

        members: dict[str, list[Finger]] = {}
        for finger in self.found:
            for net in finger_nets(finger):
                members.setdefault(net, []).append(finger)
        members = {net: fingers for net, fingers in sorted(members.items()) if len(fingers) > 1}

        spans = []
        gaps = max(len(self.found) - 1, 0)
        crossing = [[] for _ in range(gaps)]
        for net, fingers in members.items():
            right = model.new_int_var(low, high, f"right_{net}")
            left = model.new_int_var(low, high, f"left_{net}")
            model.add_max_equality(right, [place[finger] for finger in fingers])
            model.add_min_equality(left, [place[finger] for finger in fingers])
            spans.append(right - left)
            first = model.new_int_var(0, gaps, f"first_{net}")
            last = model.new_int_var(0, gaps, f"last_{net}")
            model.add_min_equality(first, [self.position[finger] for finger in fingers])
            model.add_max_equality(last, [self.position[finger] for finger in fingers])
            for index in range(gaps):
                starts = model.new_bool_var("")
                ends = model.new_bool_var("")
                model.add(first <= index).only_enforce_if(starts)
                model.add(first > index).only_enforce_if(~starts)
                model.add(last > index).only_enforce_if(ends)
                model.add(last <= index).only_enforce_if(~ends)
                crosses = model.new_bool_var("")
                model.add_bool_or([~starts, ~ends, crosses])
                crossing[index].append(crosses)
        self.cut = model.new_int_var(0, len(members), "cut")
        for literals in crossing:
            model.add(self.cut >= sum(literals))
        self.span = sum(spans)
        self.objective = self.cut * (len(members) * width + 1) + self.span

    def hint(self, other: "_Model", solver):
        """Start from another model's solution over the same columns."""
        for mine, theirs in ((self.use, other.use), (self.first, other.first), (self.last, other.last)):
            for literal, value in zip(mine, theirs):
                self.model.add_hint(literal, solver.boolean_value(value))
        for key, literal in self.follows.items():
            self.model.add_hint(literal, solver.boolean_value(other.follows[key]))
        for finger, literal in self.flip.items():
            self.model.add_hint(literal, solver.boolean_value(other.flip[finger]))

    def solve(self, max_conflicts: int, seed: int):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = seed
        solver.parameters.max_number_of_conflicts = max_conflicts

        # Probing and LP cuts cost the second solve more time than they return under its
        # small limit, and it needs no proof of its own to close the cell.
        if self.sites is not None:
            solver.parameters.cp_model_probing_level = 0
            solver.parameters.cut_level = 0
            status = solver.solve(self.model)
            return solver, solver.status_name(status)

        # A placement in as few sites as the bound needs no proof, so the search stops there.
        # The bound stays out of the model, because there it slowed the proof of cells that
        # do not meet it.
        stop = _StopAtBound(self.bound)
        status = solver.solve(self.model, stop)
        verdict = solver.status_name(status)
        if verdict == "FEASIBLE" and stop.met:
            verdict = "OPTIMAL"
        return solver, verdict

    def placement(self, solver, cell: str, verdict: str, second_verdict: str | None = None) -> Placement:
        following = {a: b for (a, b), literal in self.follows.items() if solver.boolean_value(literal)}
        k = next(k for k, literal in enumerate(self.first) if solver.boolean_value(literal))
        order = [k]
        while order[-1] in following:
            order.append(following[order[-1]])
        orientation = []
        for k in order:
            column = self.columns[k]
            orientation.append(tuple(
                sides(finger, finger in self.flip and solver.boolean_value(self.flip[finger]))
                for finger in (column.p, column.n)))
        return build_placement(cell, [self.columns[k] for k in order], orientation, self.free, self.pitches,
                               verdict, None, second_verdict)


def limits_for(found: list[Finger]) -> Limits:
    count = len(found)
    return next(limits for limits in LIMITS if limits.fingers is None or count <= limits.fingers)


def place(circuit: Circuit, found: list[Finger], pitches: Pitches, max_conflicts: int | None = None,
          seed: int = 1, spread_conflicts: int | None = None) -> Placement:
    """Least width in sites over every pairing, order and flip of the fingers, which
    must be proven OPTIMAL. A second solve then lowers the cut and the span within
    that width. A cell without devices gives an empty placement. A limit left out
    is that of the cell's class in LIMITS."""
    found = list(found)
    check_fingers(circuit, found)
    given = limits_for(found)
    given = Limits(given.fingers, given.width if max_conflicts is None else max_conflicts,
                   given.spread if spread_conflicts is None else spread_conflicts)
    for limit in (given.width, given.spread):
        if isinstance(limit, bool) or not isinstance(limit, int) or limit < 0:
            raise PlacementInputError(f"{circuit.name}: conflict limit {limit!r} is not a count")
    if not circuit.devices:
        return empty_placement(circuit.name, None)

    width = _Model(circuit, found, pitches)
    solver, verdict = width.solve(given.width, seed)
    conflicts = solver.num_conflicts
    if verdict != "OPTIMAL":
        sites = round(solver.objective_value) if verdict == "FEASIBLE" else None
        found_width = f" with a placement in {sites} sites against a bound of {width.bound}" if sites else ""
        raise PlacementMiss(circuit.name, verdict, f"the width ended {verdict}{found_width} after {conflicts} "
                                                   f"conflicts (limit {given.width})", verdict,
                            conflicts=conflicts, limits=given, sites=sites)
    first = width.placement(solver, circuit.name, verdict)
    first = replace(first, bound=width.bound, conflicts=conflicts, limits=given)
    if first.sites < width.bound:
        raise PlacementMiss(circuit.name, "MISMATCH", f"a placement in {first.sites} sites is under the bound "
                                                      f"of {width.bound} sites", verdict,
                            conflicts=conflicts, limits=given)
    if first.sites != solver.value(width.objective):
        raise PlacementMiss(circuit.name, "MISMATCH", f"model gives {solver.value(width.objective)} sites, "
                                                      f"the placement {first.sites}", verdict,
                            conflicts=conflicts, limits=given)

    # The hint is the width solve's placement, which the second model must accept without
    # a conflict. A second solve that ends without any placement therefore points to a
    # faulty model, UNKNOWN as much as INFEASIBLE or MODEL_INVALID.
    spread = _Model(circuit, found, pitches, first.sites)
    spread.hint(width, solver)
    again, second = spread.solve(given.spread, seed)
    if second not in ("OPTIMAL", "FEASIBLE"):
        raise PlacementMiss(circuit.name, f"second solve {second}",
                            f"the second solve ended {second} after {again.num_conflicts} conflicts "
                            f"(limit {given.spread}) without a placement in the proven {first.sites} sites",
                            verdict, second, conflicts, given)
    result = spread.placement(again, circuit.name, verdict, second)
    result = replace(result, bound=width.bound, conflicts=conflicts, limits=given)
    expected = (first.sites, again.value(spread.cut), again.value(spread.span))
    measured = (result.sites, result.cut, result.span)
    if measured[0] != expected[0] or measured > expected or (second == "OPTIMAL" and measured != expected):
        raise PlacementMiss(circuit.name, "MISMATCH", f"second solve gives {expected[0]} sites, cut {expected[1]} "
                                                      f"and span {expected[2]}, the placement {measured}",
                            verdict, second, conflicts, given)
    if (first.cut, first.span) < (result.cut, result.span):
        return replace(first, second_verdict=second)
    return result
