from __future__ import annotations

import itertools
import math
from collections import Counter

from holdcell.columns import Column, column_key
from holdcell.netlist import Circuit
from holdcell.place import (Pitches, Placement, PlacementMiss, build_placement, check_options, contact_free_nets,
                            empty_placement, row_need, sides, touched_nets)


def _labels(columns: tuple[Column, ...]) -> list[int]:
    numbers: dict = {}
    return [numbers.setdefault(column_key(column), len(numbers)) for column in columns]


def _orders(labels: list[int]):
    """Distinct arrangements of the labels, each mirror pair once, in lexicographic order."""
    current = sorted(labels)
    while True:
        if current <= current[::-1]:
            yield list(current)

        # next permutation
        i = len(current) - 2
        while i >= 0 and current[i] >= current[i + 1]:
            i -= 1
        if i < 0:
            return
        j = len(current) - 1
        while current[j] <= current[i]:
            j -= 1
        current[i], current[j] = current[j], current[i]
        current[i + 1:] = reversed(current[i + 1:])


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
        sizes = Counter(column_key(column) for column in columns).values()
        distinct = math.factorial(n) // math.prod(math.factorial(k) for k in sizes)
        if sum(k % 2 for k in sizes) <= 1:
            palindromes = math.factorial(n // 2) // math.prod(math.factorial(k // 2) for k in sizes)
        else:
            palindromes = 0
        before += math.factorial(n)
        after += (distinct + palindromes) // 2
    return before, after


def _states(column: Column) -> list[tuple]:
    rows = []
    for finger in (column.p, column.n):
        if finger is None:
            rows.append([None])
        elif finger.nets[0] == finger.nets[1]:
            rows.append([sides(finger, False)])
        else:
            rows.append([sides(finger, False), sides(finger, True)])
    return list(itertools.product(*rows))


def _best_orientation(order, states, gap_table, cover, pitches):
    """Left-to-right scan over the flip states. Each state keeps, per summed
    gap, the least span and the states that led to it."""
    layer = {s: {0: (0, (s,))} for s in range(len(states[order[0]]))}
    for position in range(1, len(order)):
        table = gap_table(order[position - 1], order[position])
        weight = cover[position - 1]
        following = {}
        for here in range(len(states[order[position]])):
            best: dict[int, tuple[int, tuple]] = {}
            for before, totals in layer.items():
                gap = table[before][here]
                for total, (span, path) in totals.items():
                    key = total + gap
                    value = span + gap * weight
                    if key not in best or value < best[key][0]:
                        best[key] = (value, path + (here,))
            following[here] = best
        layer = following

    result = None
    for totals in layer.values():
        for total, (span, path) in totals.items():
            sites = math.ceil((2 * pitches.edge + total) / pitches.site)
            if result is None or (sites, span) < result[:2]:
                result = (sites, span, path)
    return result


def search(circuit: Circuit, columns_options: list[tuple[Column, ...]], pitches: Pitches) -> Placement:
    check_options(circuit, columns_options)
    count = candidate_count(columns_options)[1]
    if not circuit.devices:
        return empty_placement(circuit.name, count)

    best = None
    candidates = 0
    for columns in columns_options:
        free = contact_free_nets(circuit, columns)
        states = [_states(column) for column in columns]
        nets = [touched_nets(column) for column in columns]
        cache = {}

        def gap_table(a, b):
            if (a, b) not in cache:
                cache[a, b] = [[max(pitches.uncontacted,
                                    row_need(left[0], right[0], free, pitches)[0],
                                    row_need(left[1], right[1], free, pitches)[0])
                                for right in states[b]] for left in states[a]]
            return cache[a, b]

        members: dict[int, list[int]] = {}
        labels = _labels(columns)
        for c, label in enumerate(labels):
            members.setdefault(label, []).append(c)

        for arrangement in _orders(labels):
            candidates += 1
            taken = Counter()
            order = []
            for label in arrangement:
                order.append(members[label][taken[label]])
                taken[label] += 1

            # nets crossing each gap
            cover = [0] * max(len(order) - 1, 0)
            where: dict[str, list[int]] = {}
            for position, c in enumerate(order):
                for net in nets[c]:
                    where.setdefault(net, []).append(position)
            for positions in where.values():
                for gap in range(min(positions), max(positions)):
                    cover[gap] += 1

            sites, span, path = _best_orientation(order, states, gap_table, cover, pitches)
            if best is None or (sites, span) < best[:2]:
                best = (sites, span, [columns[c] for c in order],
                        [states[c][s] for c, s in zip(order, path)], free)

    sites, span, ordered, orientation, free = best
    result = build_placement(circuit.name, ordered, orientation, free, pitches, "EXHAUSTIVE", candidates)
    if (result.sites, result.span) != (sites, span):
        raise PlacementMiss(circuit.name, "MISMATCH", f"scan gives {sites} sites and span {span}, "
                             f"the placement {result.sites} and {result.span}")
    return result
