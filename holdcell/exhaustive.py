from __future__ import annotations

import itertools
import math
from collections import Counter
from dataclasses import dataclass, fields

from holdcell.columns import Column, Finger
from holdcell.netlist import Circuit

POWER = frozenset({"VDD", "VSS"})


class SearchInputError(ValueError):
    pass


class SearchMiss(Exception):
    pass


@dataclass(frozen=True)
class Spacing:
    """Gate pitches, cell edge and site width in dbu."""
    contacted: int
    uncontacted: int
    stepped: int
    broken: int
    edge: int
    site: int

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
                raise SearchInputError(f"{item.name} = {value!r} is not a positive whole number of dbu")

        # The scan always shares a diffusion where two nets meet, and puts a lone finger
        # of one row two slots from the next finger of that row.
        for name in ("contacted", "stepped"):
            if getattr(self, name) > self.broken:
                raise SearchInputError(f"{name} = {getattr(self, name)} dbu is above broken = {self.broken} dbu")
        if 2 * self.uncontacted < self.broken:
            raise SearchInputError(f"two uncontacted pitches of {self.uncontacted} dbu do not reach "
                                   f"broken = {self.broken} dbu")

    @classmethod
    def from_numbers(cls, numbers) -> "Spacing":
        """From a mapping such as the pitches of build/template.json. Other keys are left alone."""
        if not isinstance(numbers, dict):
            raise SearchInputError(f"pitches {numbers!r} are not a mapping")
        missing = [item.name for item in fields(cls) if item.name not in numbers]
        if missing:
            raise SearchInputError(f"no {missing[0]} among the pitches {sorted(numbers)}")
        return cls(**{item.name: numbers[item.name] for item in fields(cls)})

    @classmethod
    def from_template(cls, template) -> "Spacing":
        return cls.from_numbers(template.summary()["pitches"])


@dataclass(frozen=True)
class Result:
    """Columns in slot order with their (P sides, N sides), and each gate's x from
    the cell's left edge. Widths and spans are in dbu."""
    cell: str
    columns: tuple[Column, ...]
    sides: tuple[tuple, ...]
    xs: tuple[int, ...]
    shared_p: tuple[bool, ...]
    shared_n: tuple[bool, ...]
    contacted_p: tuple[bool, ...]
    contacted_n: tuple[bool, ...]
    sites: int
    width: int
    cut: int
    span: int
    candidates: int


def finger_class(finger: Finger | None):
    if finger is None:
        return ()
    return finger.kind, finger.gate, tuple(sorted(finger.nets)), finger.width


def column_class(column: Column):
    return column.gate, finger_class(column.p), finger_class(column.n)


# input checks

def _check_fingers(circuit: Circuit, found: list[Finger]):
    devices = {device.name: device for device in circuit.devices}
    seen = set()
    for finger in found:
        if not isinstance(finger, Finger):
            raise SearchInputError(f"{circuit.name}: {finger!r} is not a finger")
        device = devices.get(finger.device)
        if (device is None or (finger.kind, finger.gate) != (device.kind, device.gate)
                or sorted(finger.nets) != sorted((device.drain, device.source))):
            raise SearchInputError(f"{circuit.name}: finger {finger.device}.{finger.index} "
                                      f"does not match its device")
        if (finger.device, finger.index) in seen:
            raise SearchInputError(f"{circuit.name}: finger {finger.device}.{finger.index} is given twice")
        seen.add((finger.device, finger.index))
    covered = {name for name, _ in seen}
    for name in devices:
        if name not in covered:
            raise SearchInputError(f"{circuit.name}: no finger of device {name}")


# pairings

def _gate_pairings(gate: str, p_fingers: list[Finger], n_fingers: list[Finger], smaller: bool):
    p_pools: dict = {}
    n_pools: dict = {}
    for finger in p_fingers:
        p_pools.setdefault(finger_class(finger), []).append(finger)
    for finger in n_fingers:
        n_pools.setdefault(finger_class(finger), []).append(finger)
    p_pools = list(p_pools.values())
    n_pools = list(n_pools.values())
    most = min(len(p_fingers), len(n_fingers))

    # pair counts per (P class, N class), within the room left in both classes
    cells = [(i, j) for i in range(len(p_pools)) for j in range(len(n_pools))]
    p_room = [len(pool) for pool in p_pools]
    n_room = [len(pool) for pool in n_pools]
    choices = []

    def fill(position, counts):
        if position == len(cells):
            if smaller or sum(counts) == most:
                choices.append(tuple(counts))
            return
        i, j = cells[position]
        for count in range(min(p_room[i], n_room[j]) + 1):
            p_room[i] -= count
            n_room[j] -= count
            fill(position + 1, counts + [count])
            p_room[i] += count
            n_room[j] += count

    fill(0, [])
    result = []
    for counts in choices:
        p_left = [iter(pool) for pool in p_pools]
        n_left = [iter(pool) for pool in n_pools]
        columns = []
        for (i, j), count in zip(cells, counts):
            columns += [Column(gate, next(p_left[i]), next(n_left[j])) for _ in range(count)]
        columns += [Column(gate, finger, None) for rest in p_left for finger in rest]
        columns += [Column(gate, None, finger) for rest in n_left for finger in rest]
        result.append(columns)
    return result


def all_pairings(found: list[Finger], smaller: bool = True) -> list[tuple[Column, ...]]:
    """Every pairing of P and N fingers on a common gate net, identical fingers
    taken once. Without smaller, only the matchings with the most pairs."""
    by_gate: dict[str, tuple[list, list]] = {}
    for finger in found:
        if finger.kind not in ("p", "n"):
            raise SearchInputError(f"finger {finger.device}.{finger.index} has kind {finger.kind!r}")
        by_gate.setdefault(finger.gate, ([], []))[finger.kind == "n"].append(finger)
    per_gate = [_gate_pairings(gate, *by_gate[gate], smaller) for gate in sorted(by_gate)]
    return [tuple(itertools.chain.from_iterable(choice)) for choice in itertools.product(*per_gate)]


def candidate_count(columns_options) -> tuple[int, int]:
    """Orders before and after merging interchangeable columns and mirror images.

    Per pairing of n columns in classes of sizes k_i there are n! orders before,
    P = n! / prod(k_i!) distinct ones, and (P + R) / 2 after mirror merging,
    where R = floor(n/2)! / prod(floor(k_i/2)!) palindromes if at most one k_i
    is odd and R = 0 otherwise.
    """
    before = after = 0
    for columns in columns_options:
        n = len(columns)
        sizes = Counter((c.gate,) + tuple(None if f is None else (f.kind, f.gate, frozenset(f.nets), f.width)
                                          for f in (c.p, c.n))
                        for c in columns).values()
        distinct = math.factorial(n) // math.prod(math.factorial(k) for k in sizes)
        if sum(k % 2 for k in sizes) <= 1:
            palindromes = math.factorial(n // 2) // math.prod(math.factorial(k // 2) for k in sizes)
        else:
            palindromes = 0
        before += math.factorial(n)
        after += (distinct + palindromes) // 2
    return before, after


# width and span rules

def free_nets(circuit: Circuit, found: list[Finger]) -> frozenset[str]:
    """Nets that may meet without a contact: exactly two diffusion ends and no other terminal."""
    ends = Counter(net for finger in found for net in finger.nets)
    blocked = {device.gate for device in circuit.devices} | set(circuit.ports) | POWER
    return frozenset(net for net, count in ends.items() if count == 2 and net not in blocked)


def row_pitch(left: tuple[str, str] | None, right: tuple[str, str] | None, free: frozenset[str],
              spacing: Spacing, widths: tuple = (None, None)) -> int:
    """Pitch one row asks between two fingers, given as their sides and widths."""
    if left is None or right is None:
        return 0
    if left[1] != right[0]:
        return spacing.broken
    shared = spacing.uncontacted if left[1] in free else spacing.contacted
    if widths[0] != widths[1]:
        return max(shared, spacing.stepped)
    return shared


def _width(finger: Finger | None):
    return None if finger is None else finger.width


def _gap(columns: tuple[Column, Column], left: tuple, right: tuple, free: frozenset[str], spacing: Spacing) -> int:
    one, other = columns
    return max(spacing.uncontacted,
               row_pitch(left[0], right[0], free, spacing, (_width(one.p), _width(other.p))),
               row_pitch(left[1], right[1], free, spacing, (_width(one.n), _width(other.n))))


def _nets(column: Column) -> frozenset[str]:
    nets = {column.gate}
    for finger in (column.p, column.n):
        if finger is not None:
            nets.update(finger.nets)
    return frozenset(nets - POWER)


def _sites(total: int, spacing: Spacing) -> int:
    return -(-(2 * spacing.edge + total) // spacing.site)


def _orientations(column: Column) -> list[tuple]:
    rows = []
    for finger in (column.p, column.n):
        if finger is None:
            rows.append([None])
        else:
            drain, source = finger.nets
            rows.append([(drain, source)] if drain == source else [(drain, source), (source, drain)])
    return list(itertools.product(*rows))


def measure(cell: str, order: list[Column], orientation: list[tuple], free: frozenset[str], spacing: Spacing,
            candidates: int = 0) -> Result:
    """Result of columns in slot order, each with its (P sides, N sides)."""
    gaps = [_gap(columns, left, right, free, spacing)
            for columns, left, right in zip(zip(order, order[1:]), orientation, orientation[1:])]
    flags = []
    for row in (0, 1):
        pairs = [(left[row], right[row]) for left, right in zip(orientation, orientation[1:])]
        shared = tuple(a is not None and b is not None and a[1] == b[0] for a, b in pairs)
        contacted = tuple(s and a[1] not in free for s, (a, _) in zip(shared, pairs))
        flags.append((shared, contacted))

    sites = _sites(sum(gaps), spacing)
    xs = list(itertools.accumulate(gaps, initial=spacing.edge))

    reach: dict[str, list[int]] = {}
    for column, x in zip(order, xs):
        for net in _nets(column):
            reach.setdefault(net, []).append(x)
    span = sum(max(x) - min(x) for x in reach.values())
    cut = max((sum(1 for x in reach.values() if min(x) < boundary <= max(x)) for boundary in xs[1:]), default=0)
    return Result(cell, tuple(order), tuple(orientation), tuple(xs), flags[0][0], flags[1][0], flags[0][1],
                  flags[1][1], sites, sites * spacing.site, cut, span, candidates)


# search

class _Best:
    def __init__(self):
        self.key = None
        self.order = None
        self.orientation = None
        self.candidates = 0

    def beaten_by(self, sites: int, cut: int, span: int) -> bool:
        return self.key is None or (sites, cut, span) < self.key


def _scan(columns: tuple[Column, ...], free: frozenset[str], spacing: Spacing, bound: bool, best: _Best):
    """Every distinct order of the columns, each mirror pair once, built left to right.
    Per last orientation a frontier keeps the least span for each summed gap and the
    orientations that gave it. The cut follows from the order alone. With bound,
    entries that cannot beat the best are dropped."""
    n = len(columns)
    numbers: dict = {}
    labels = [numbers.setdefault(column_class(column), len(numbers)) for column in columns]
    members: dict[int, list[int]] = {}
    for c, label in enumerate(labels):
        members.setdefault(label, []).append(c)
    states = [_orientations(column) for column in columns]
    nets = [_nets(column) for column in columns]
    tables = {}

    left = Counter(labels)
    unplaced = Counter(net for c in range(n) for net in nets[c])
    placed: set[str] = set()
    sequence: list[int] = []
    order: list[int] = []

    def table(a, b):
        if (a, b) not in tables:
            tables[a, b] = [[_gap((columns[a], columns[b]), x, y, free, spacing) for y in states[b]]
                            for x in states[a]]
        return tables[a, b]

    def trim(frontier, remaining_gaps, cut):
        kept = {}
        for state, totals in frontier.items():
            entries = {}
            least = None
            for total in sorted(totals):
                span, path = totals[total]

                # a larger total with no smaller span can never win
                if least is not None and span >= least:
                    continue
                least = span
                floor = _sites(total + remaining_gaps * spacing.uncontacted, spacing)
                if not bound or best.beaten_by(floor, cut, span):
                    entries[total] = (span, path)
            if entries:
                kept[state] = entries
        return kept

    def finish(frontier, cut):
        for totals in frontier.values():
            for total, (span, path) in totals.items():
                sites = _sites(total, spacing)
                if best.beaten_by(sites, cut, span):
                    best.key = (sites, cut, span)
                    best.order = [columns[c] for c in order]
                    best.orientation = [states[c][s] for c, s in zip(order, path)]

    def extend(frontier, cut):
        if len(order) == n:
            if sequence <= sequence[::-1]:
                best.candidates += 1
                finish(frontier, cut)
            return
        for label in sorted(left):
            if not left[label]:
                continue
            c = members[label][len(members[label]) - left[label]]

            # nets open across the gap before c
            cover = sum(1 for net in placed if unplaced[net])
            if order:
                steps = table(order[-1], c)
                following = {}
                for before, totals in frontier.items():
                    for here in range(len(states[c])):
                        gap = steps[before][here]
                        target = following.setdefault(here, {})
                        for total, (span, path) in totals.items():
                            value = span + gap * cover
                            if total + gap not in target or value < target[total + gap][0]:
                                target[total + gap] = (value, path + (here,))
            else:
                following = {here: {0: (0, (here,))} for here in range(len(states[c]))}
            following = trim(following, n - len(order) - 1, max(cut, cover))
            if not following:
                continue

            left[label] -= 1
            unplaced.subtract(nets[c])
            added = nets[c] - placed
            placed.update(added)
            sequence.append(label)
            order.append(c)
            extend(following, max(cut, cover))
            order.pop()
            sequence.pop()
            placed.difference_update(added)
            unplaced.update(nets[c])
            left[label] += 1

    extend({}, 0)


def search(circuit: Circuit, found, spacing: Spacing, smaller: bool = True, bound: bool = True) -> Result:
    """Least (sites, cut, span) over the pairings of the fingers and every order and flip of their columns.

    Without smaller, only the matchings with the most pairs are searched. With bound,
    a partial order is dropped as soon as it cannot beat the best so far, so
    candidates counts the orders scanned to the end only.
    """
    if not isinstance(spacing, Spacing):
        raise SearchInputError(f"{circuit.name}: {spacing!r} is not a Spacing")
    found = list(found)
    _check_fingers(circuit, found)
    if not circuit.devices:
        return Result(circuit.name, (), (), (), (), (), (), (), 0, 0, 0, 0, 1)

    free = free_nets(circuit, found)
    best = _Best()

    # fewest columns first, so that the bound is tight early
    for columns in sorted(all_pairings(found, smaller), key=len):
        _scan(columns, free, spacing, bound, best)

    result = measure(circuit.name, best.order, best.orientation, free, spacing, best.candidates)
    if (result.sites, result.cut, result.span) != best.key:
        raise SearchMiss(f"{circuit.name}: the scan gives {best.key[0]} sites, cut {best.key[1]} and span "
                         f"{best.key[2]}, its measured result {result.sites}, {result.cut} and {result.span}")
    return result
