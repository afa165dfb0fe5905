from __future__ import annotations

import itertools
from dataclasses import dataclass

from holdcell.netlist import Circuit, NetlistError

PICO = 1_000_000


class ColumnError(NetlistError):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    kind: str
    gate: str
    nets: tuple[str, str]
    width: float


@dataclass(frozen=True)
class Column:
    gate: str
    p: Finger | None
    n: Finger | None


def finger_key(finger: Finger | None):
    if finger is None:
        return None
    return (finger.kind, finger.gate, tuple(sorted(finger.nets)), finger.width)


def column_key(column: Column):
    """Equal keys mark columns that can trade places without changing the cell."""
    return (column.gate, finger_key(column.p), finger_key(column.n))


def fingers(circuit: Circuit, max_finger_width: float, grid: float) -> list[Finger]:
    limit = round(max_finger_width * PICO)
    step = round(grid * PICO)
    if limit <= 0 or step <= 0:
        raise ColumnError(circuit.path, f"finger limit {max_finger_width} um and grid {grid} um must be positive")

    result = []
    for device in circuit.devices:
        total = round(device.w * PICO)
        if total % device.ng or (total // device.ng) % step:
            raise ColumnError(circuit.path, f"device {device.name}: w={device.w} um over ng={device.ng} "
                                            f"gives fingers off the {grid} um grid")
        width = total // device.ng

        # fold
        parts = -(-width // limit)
        if width % parts or (width // parts) % step:
            raise ColumnError(circuit.path, f"device {device.name}: a {width / PICO:g} um finger folds into "
                                            f"{parts} fingers of {width / parts / PICO:g} um, off the {grid} um grid")
        folded = round(width // parts / PICO, 6)

        count = device.m * device.ng * parts
        result += [Finger(device.name, index, device.kind, device.gate, (device.drain, device.source), folded)
                   for index in range(count)]
    return result


def _matchings(rows: list[int], columns: list[int], total: int):
    """Every matrix of pair counts with row and column sums within the class sizes."""
    cells = [(i, j) for i in range(len(rows)) for j in range(len(columns))]

    def extend(position, left, row_room, column_room, chosen):
        if left == 0:
            yield dict(chosen)
            return
        if position == len(cells):
            return
        i, j = cells[position]
        for count in range(min(left, row_room[i], column_room[j]), -1, -1):
            row_room[i] -= count
            column_room[j] -= count
            chosen.append(((i, j), count))
            yield from extend(position + 1, left - count, row_room, column_room, chosen)
            chosen.pop()
            row_room[i] += count
            column_room[j] += count

    yield from extend(0, total, list(rows), list(columns), [])


def _classes(members: list[Finger]) -> list[list[Finger]]:
    grouped: dict = {}
    for finger in members:
        grouped.setdefault(finger_key(finger), []).append(finger)
    return list(grouped.values())


def _gate_pairings(gate: str, p_fingers: list[Finger], n_fingers: list[Finger]) -> list[tuple[Column, ...]]:
    p_classes = _classes(p_fingers)
    n_classes = _classes(n_fingers)
    total = min(len(p_fingers), len(n_fingers))
    options = []
    for matrix in _matchings([len(c) for c in p_classes], [len(c) for c in n_classes], total):
        p_left = [list(c) for c in p_classes]
        n_left = [list(c) for c in n_classes]
        columns = []
        for (i, j), count in matrix.items():
            for _ in range(count):
                columns.append(Column(gate, p_left[i].pop(0), n_left[j].pop(0)))
        columns += [Column(gate, f, None) for c in p_left for f in c]
        columns += [Column(gate, None, f) for c in n_left for f in c]
        options.append(tuple(columns))
    return options


def pairings(fingers: list[Finger]) -> list[tuple[Column, ...]]:
    by_gate: dict[str, tuple[list[Finger], list[Finger]]] = {}
    for finger in fingers:
        if finger.kind not in ("p", "n"):
            raise ColumnError(None, f"finger {finger.device}.{finger.index} has kind {finger.kind!r}")
        p_list, n_list = by_gate.setdefault(finger.gate, ([], []))
        (p_list if finger.kind == "p" else n_list).append(finger)

    per_gate = [_gate_pairings(gate, p_list, n_list) for gate, (p_list, n_list) in by_gate.items()]
    return [tuple(itertools.chain.from_iterable(choice)) for choice in itertools.product(*per_gate)]
