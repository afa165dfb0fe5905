from __future__ import annotations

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


def fold(width: int, limit: int, step: int) -> list[int]:
    """Fewest fingers no wider than the limit, on the grid, the wider ones first."""
    parts = -(-(width // step) // (limit // step))
    steps, extra = divmod(width // step, parts)
    return [(steps + (index < extra)) * step for index in range(parts)]


def fingers(circuit: Circuit, max_finger_width: float, grid: float) -> list[Finger]:
    limit = round(max_finger_width * PICO)
    step = round(grid * PICO)
    if limit <= 0 or step <= 0:
        raise ColumnError(circuit.path, f"finger limit {max_finger_width} um and grid {grid} um must be positive")
    if limit < step:
        raise ColumnError(circuit.path, f"finger limit {max_finger_width} um is below the {grid} um grid")

    result = []
    for device in circuit.devices:
        total = round(device.w * PICO)
        if total % device.ng or (total // device.ng) % step:
            raise ColumnError(circuit.path, f"device {device.name}: w={device.w} um over ng={device.ng} "
                                            f"gives fingers off the {grid} um grid")
        widths = [round(part / PICO, 6) for part in fold(total // device.ng, limit, step)]
        widths *= device.m * device.ng
        result += [Finger(device.name, index, device.kind, device.gate, (device.drain, device.source), width)
                   for index, width in enumerate(widths)]
    return result


def alike(found: list[Finger]) -> bool:
    return len({finger_key(finger) for finger in found}) == 1


def canonical_gates(found: list[Finger]) -> dict[str, tuple[list[Finger], list[Finger]]]:
    """Gate nets whose P fingers are all alike and whose N fingers are all alike, with both lists."""
    by_gate: dict[str, tuple[list[Finger], list[Finger]]] = {}
    for finger in found:
        if finger.kind not in ("p", "n"):
            raise ColumnError(None, f"finger {finger.device}.{finger.index} has kind {finger.kind!r}")
        by_gate.setdefault(finger.gate, ([], []))[finger.kind == "n"].append(finger)
    return {gate: lists for gate, lists in by_gate.items() if all(lists) and all(alike(part) for part in lists)}


def candidates(found: list[Finger]) -> list[Column]:
    """Every column a finger can stand in: alone, or with a finger of the other kind on its gate.

    On a gate net whose P fingers are all alike and whose N fingers are all alike, P
    finger k pairs only with N finger k. Any pairing there can be relabelled to that
    one without moving a finger, because alike fingers differ in their names only."""
    canonical = canonical_gates(found)
    by_gate: dict[str, tuple[list[Finger], list[Finger]]] = {}
    for finger in found:
        by_gate.setdefault(finger.gate, ([], []))[finger.kind == "n"].append(finger)

    result = []
    for gate, (p_list, n_list) in by_gate.items():
        result += [Column(gate, finger, None) for finger in p_list]
        result += [Column(gate, None, finger) for finger in n_list]
        if gate in canonical:
            result += [Column(gate, p, n) for p, n in zip(p_list, n_list)]
        else:
            result += [Column(gate, p, n) for p in p_list for n in n_list]
    return result
