from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
KIT_SUBCIRCUITS = frozenset(model.upper() for model in MODELS)
BULK = {"n": "VSS", "p": "VDD"}
SUPPLIES = ("VDD", "VSS")

# every instance parameter that sg13_hv_nmos and sg13_hv_pmos declare in the kit's ngspice models
KIT_PARAMETERS = frozenset("w l ng m mm_ok as ad pd ps trise z1 z2 wmin rfmode pre_layout".split())
# ngspice drops an unknown instance parameter without a word, and a kit parameter that the
# layout does not carry would change a simulation of the schematic only, so both are refused
PARAMETERS = ("w", "l", "ng", "m")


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
    total width of one instance, shared by its ng fingers as in the kit CDL.
    line is where the card starts in its file and takes no part in comparisons."""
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
    line: int | None = field(default=None, compare=False)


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
    elements: dict[str, tuple[str, int, str]] = field(default_factory=dict)
    written: dict[str, list[str]] = field(default_factory=dict)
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
    spelling of each name is kept. Elements are keyed by device name, which
    for an X card is its name without the X.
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
            if tokens[1].upper() in KIT_SUBCIRCUITS:
                raise NetlistError(path, f"subcircuit {tokens[1]} has the name of a kit device", number)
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

        # klayout would act on these cards (or drop them) without a word
        if head.startswith("."):
            raise NetlistError(path, f"card {tokens[0]} is not supported", number)

        if block is None:
            raise NetlistError(path, f"element {tokens[0]} is outside any subcircuit", number)
        name = tokens[0]
        written = name
        if head.startswith("x"):
            name = _kit_instance(path, number, tokens)
        key = name.upper()
        if key in block.elements:
            first = block.elements[key]
            if first[2].upper() == written.upper():
                raise NetlistError(path, f"element {written} appears twice in {block.name}", number)
            raise NetlistError(path, f"element {written} writes device {name} a second time "
                               f"(line {first[1]})", number)
        block.elements[key] = (name, number, written)
        if head[0] in "mx":
            for node in [t for t in tokens[1:] if "=" not in t][:5]:
                block.spelling.setdefault(node.upper(), node)
            block.written[key] = [t for t in tokens if "=" in t]

    if block is not None:
        raise NetlistError(path, f"subcircuit {block.name} has no .ends", block.line)
    return blocks


def _kit_instance(path, line, tokens) -> str:
    """Device name of an X card, which must instantiate a kit transistor."""
    card = tokens[0]
    if len(card) == 1:
        raise NetlistError(path, f"element {card} has no name", line)
    positional = [t for t in tokens[1:] if "=" not in t]
    if not positional:
        raise NetlistError(path, f"element {card} instantiates nothing", line)
    subcircuit = positional[-1]
    if subcircuit.lower() not in MODELS:
        raise NetlistError(path, f"element {card} instantiates {subcircuit}, "
                           "not sg13_hv_nmos or sg13_hv_pmos", line)
    if len(positional) != 5:
        raise NetlistError(path, f"element {card} has {len(positional) - 1} nodes, "
                           f"{subcircuit} takes four", line)
    return card[1:]


class _Delegate(kdb.NetlistSpiceReaderDelegate):
    def __init__(self):
        self.transistors = []

    # The kit defines its transistors as subcircuits for ngspice, so its own
    # netlists write X cards. Asking for them here makes klayout pass them to
    # element() instead of instantiating an empty subcircuit.
    def wants_subcircuit(self, name):
        return name.upper() in KIT_SUBCIRCUITS

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element in ("M", "X"):
            key = (name if element == "X" else element + name).upper()
            self.transistors.append((circuit.name, key, model, [n.name for n in nets], parameters))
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


def _parameters(path, line, device, model, tokens) -> set[str]:
    """The parameter names of a card in lower case, each known and given once."""
    found = set()
    for token in tokens:
        written, _, value = token.partition("=")
        if not written or not value:
            raise NetlistError(path, f"device {device} has {token}, not a parameter=value pair", line)
        name = written.lower()
        if name not in KIT_PARAMETERS:
            raise NetlistError(path, f"device {device} has parameter {written}, which {model} does not declare", line)
        if name not in PARAMETERS:
            raise NetlistError(path, f"device {device} has parameter {written}, which the layout does not carry "
                               f"(only {', '.join(PARAMETERS)})", line)
        if name in found:
            raise NetlistError(path, f"device {device} has parameter {written} twice", line)
        found.add(name)
    return found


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

    for _, line, written in block.elements.values():
        if written[0].upper() not in "MX":
            raise NetlistError(path, f"element {written} is not a MOS transistor", line)

    def spelling(name):
        return block.spelling.get(name.upper(), name)

    ports = tuple(spelling(pin.name()) for pin in source.each_pin())

    # devices
    devices = []
    for owner, key, model, nets, parameters in delegate.transistors:
        if owner != source.name:
            continue
        name, line, _ = block.elements.get(key, (key, None, key))
        drain, gate, diffusion, bulk = (spelling(n) for n in nets)
        model = model.lower()
        if model not in MODELS:
            raise NetlistError(path, f"device {name} uses model {spelling(model)}, "
                               "not sg13_hv_nmos or sg13_hv_pmos", line)
        kind = MODELS[model]
        written = _parameters(path, line, name, model, block.written.get(key, ()))
        if bulk != BULK[kind]:
            raise NetlistError(path, f"{kind.upper()}MOS {name} has bulk {bulk}, must be {BULK[kind]}", line)
        # The reader fills in its own default for a missing w or l, so the
        # written line is checked instead.
        for size in ("w", "l"):
            if size not in written:
                raise NetlistError(path, f"device {name} has no {size}", line)
        w = _positive(path, line, name, "w", parameters.get("W"))
        l = _positive(path, line, name, "l", parameters.get("L"))
        devices.append(Device(
            name=name, kind=kind, model=model,
            drain=drain, gate=gate, source=diffusion, bulk=bulk,
            w=round(w * 1e6, 6), l=round(l * 1e6, 6),
            ng=_whole(path, line, name, "ng", parameters.get("NG", 1)),
            m=_whole(path, line, name, "m", parameters.get("M", 1)),
            line=line,
        ))

    # ports in use
    used = {net for d in devices for net in (d.drain, d.gate, d.source, d.bulk)}
    for port in ports:
        if port not in used and port not in SUPPLIES:
            raise NetlistError(path, f"port {port} is not connected", block.line)

    return Circuit(block.name, ports, tuple(devices), str(path))


def check_lengths(circuit: Circuit, gate_length_um: float) -> None:
    """Refuse a device whose l differs from the gate length the template draws."""
    if isinstance(gate_length_um, bool) or not isinstance(gate_length_um, (int, float)) or not gate_length_um > 0:
        raise ValueError(f"gate length {gate_length_um!r} is not a positive number of micrometres")
    for device in circuit.devices:
        if round(device.l, 6) != round(gate_length_um, 6):
            raise NetlistError(circuit.path, f"device {device.name} has l={device.l:g} um, "
                               f"the template gate length is {gate_length_um:g} um", device.line)
