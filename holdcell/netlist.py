from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
BULK = {"n": "VSS", "p": "VDD"}
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    def __init__(self, path, reason: str, line: int | None = None):
        self.path = str(path or "")
        self.line = line
        self.reason = reason
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {reason}" if where else reason)


@dataclass(frozen=True)
class Device:
    """One transistor as written. w and l are in micrometres, and w is the
    total width of one instance, shared by its ng fingers as in the kit CDL."""
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int
    m: int


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    path: str

    def nets(self) -> tuple[str, ...]:
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            seen.update(dict.fromkeys((device.drain, device.gate, device.source, device.bulk)))
        return tuple(seen)


@dataclass
class _Block:
    name: str
    line: int
    elements: dict[str, tuple[str, int]] = field(default_factory=dict)
    written: dict[str, set[str]] = field(default_factory=dict)
    spelling: dict[str, str] = field(default_factory=dict)


def _statements(text: str):
    """Logical lines with the number of their first physical line."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                yield number, stripped
                continue
            current += " " + stripped[1:]
            continue
        if current is not None:
            yield start, current
        current, start = stripped, number
    if current is not None:
        yield start, current


def _scan(path: Path, text: str) -> dict[str, _Block]:
    """Subcircuit blocks with their element lines and name spellings.

    The klayout reader upper-cases every name and accepts a nested .subckt or a
    missing .ends, so the block structure is checked here and the written
    spelling of each name is kept.
    """
    blocks: dict[str, _Block] = {}
    block = None
    for number, statement in _statements(text):
        tokens = statement.split()
        head = tokens[0].lower()

        if statement.startswith("+"):
            raise NetlistError(path, "continuation line without a statement before it", number)

        if head == ".subckt":
            if block is not None:
                raise NetlistError(path, f".subckt inside subcircuit {block.name} (line {block.line})", number)
            if len(tokens) < 2:
                raise NetlistError(path, ".subckt without a name", number)
            ports = [t for t in tokens[2:] if "=" not in t]
            block = _Block(tokens[1], number)
            if tokens[1].upper() in blocks:
                raise NetlistError(path, f"subcircuit {tokens[1]} is defined twice", number)
            blocks[tokens[1].upper()] = block
            for port in ports:
                block.spelling.setdefault(port.upper(), port)
            continue

        if head == ".ends":
            if block is None:
                raise NetlistError(path, ".ends without .subckt", number)
            block = None
            continue

        if head.startswith("."):
            continue

        if block is None:
            raise NetlistError(path, f"element {tokens[0]} is outside any subcircuit", number)
        key = tokens[0].upper()
        if key in block.elements:
            raise NetlistError(path, f"element {tokens[0]} appears twice in {block.name}", number)
        block.elements[key] = (tokens[0], number)
        if head.startswith("m"):
            for name in tokens[1:6]:
                block.spelling.setdefault(name.upper(), name)
            block.written[key] = {t.split("=")[0].upper() for t in tokens if "=" in t}

    if block is not None:
        raise NetlistError(path, f"subcircuit {block.name} has no .ends", block.line)
    return blocks


class _Delegate(kdb.NetlistSpiceReaderDelegate):
    def __init__(self):
        self.transistors = []

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element == "M":
            self.transistors.append((circuit.name, element + name, model, [n.name for n in nets], parameters))
        return True


def _positive(path, line, device, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise NetlistError(path, f"device {device} has {key}={value}, not a number", line)
    if value <= 0:
        raise NetlistError(path, f"device {device} has {key}={value:g}, must be positive", line)
    return value


def _whole(path, line, device, key, value):
    value = _positive(path, line, device, key, value)
    if value != int(value):
        raise NetlistError(path, f"device {device} has {key}={value:g}, not a whole number", line)
    return int(value)


def read_spice(path: Path, cell: str | None = None) -> Circuit:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(path, "file does not exist")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise NetlistError(path, f"not a text file ({error.reason})") from None
    blocks = _scan(path, text)

    delegate = _Delegate()
    netlist = kdb.Netlist()
    try:
        netlist.read(str(path), kdb.NetlistSpiceReader(delegate))
    except RuntimeError as error:
        message = str(error)
        found = re.match(r"(.*) in .*, line (\d+) in Netlist\.read", message, re.S)
        if found:
            raise NetlistError(path, found.group(1), int(found.group(2))) from None
        raise NetlistError(path, message) from None

    # pick the subcircuit
    if cell is None:
        if len(blocks) != 1:
            names = ", ".join(b.name for b in blocks.values()) or "none"
            raise NetlistError(path, f"file holds {len(blocks)} subcircuits ({names}), name one")
        block = next(iter(blocks.values()))
    elif cell.upper() in blocks:
        block = blocks[cell.upper()]
    else:
        raise NetlistError(path, f"no subcircuit {cell}")
    source = netlist.circuit_by_name(block.name.upper())
    if source is None:
        raise NetlistError(path, f"subcircuit {block.name} was not read", block.line)

    for spelled, line in block.elements.values():
        if not spelled.upper().startswith("M"):
            raise NetlistError(path, f"element {spelled} is not a MOS transistor", line)

    def spelling(name):
        return block.spelling.get(name.upper(), name)

    ports = tuple(spelling(pin.name()) for pin in source.each_pin())

    # devices
    devices = []
    for owner, key, model, nets, parameters in delegate.transistors:
        if owner != source.name:
            continue
        name, line = block.elements.get(key, (key, None))
        drain, gate, diffusion, bulk = (spelling(n) for n in nets)
        model = model.lower()
        if model not in MODELS:
            raise NetlistError(path, f"device {name} uses model {spelling(model)}, "
                               "not sg13_hv_nmos or sg13_hv_pmos", line)
        kind = MODELS[model]
        if bulk != BULK[kind]:
            raise NetlistError(path, f"{kind.upper()}MOS {name} has bulk {bulk}, must be {BULK[kind]}", line)
        # The reader fills in its own default for a missing w or l, so the
        # written line is checked instead.
        for size in ("W", "L"):
            if size not in block.written.get(key, ()):
                raise NetlistError(path, f"device {name} has no {size.lower()}", line)
        w = _positive(path, line, name, "w", parameters.get("W"))
        l = _positive(path, line, name, "l", parameters.get("L"))
        devices.append(Device(
            name=name, kind=kind, model=model,
            drain=drain, gate=gate, source=diffusion, bulk=bulk,
            w=round(w * 1e6, 6), l=round(l * 1e6, 6),
            ng=_whole(path, line, name, "ng", parameters.get("NG", 1)),
            m=_whole(path, line, name, "m", parameters.get("M", 1)),
        ))

    # ports in use
    used = {net for d in devices for net in (d.drain, d.gate, d.source, d.bulk)}
    for port in ports:
        if port not in used and port not in SUPPLIES:
            raise NetlistError(path, f"port {port} is not connected", block.line)

    return Circuit(block.name, ports, tuple(devices), str(path))
