import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from holdcell import characterise, ncl
from holdcell import rules as rule_table
from holdcell.files import write_text
from holdcell.gates import GateError, gate_of
from holdcell.template import derive

ROW = "semistatic_write"
CONFIG = Path("signoff") / "holdcell.toml"
LIMITS = Path("signoff") / "holdcell.limits.toml"
INNER = "qn"
MOST = 6
SWEEP_STEP = 5e-3

# the PMOS stack holds qn against SET, the NMOS stack against RESET
WRITES = {"pmos": "set", "nmos": "reset"}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class KeeperError(Exception):
    pass


@dataclass(frozen=True)
class Write:
    """Inner node levels of the DC write bench at one corner, with Q held at its stored level."""
    vm: float
    reset_inner: float
    set_inner: tuple[float, ...]

    @property
    def reset_margin(self) -> float:
        return self.reset_inner - self.vm

    @property
    def set_margin(self) -> float:
        # the product that leaves qn highest is the weakest set write
        return self.vm - max(self.set_inner)

    def margin(self, side: str) -> float:
        return self.set_margin if WRITES[side] == "set" else self.reset_margin


@dataclass
class Found:
    stacks: dict[str, int]
    writes: dict[tuple[int, int], dict[str, Write]] = field(default_factory=dict)


# limits

def row_limit(config) -> float:
    """The least write margin in volts, from the [[spec]] row of the write bench."""
    config = Path(config)
    try:
        with open(config, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except FileNotFoundError:
        raise KeeperError(f"{config} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise KeeperError(f"{config} does not parse: {error}") from None
    rows = [row for row in specs if isinstance(row, dict) and row.get("name") == ROW]
    if len(rows) != 1:
        raise KeeperError(f"{config} holds {len(rows)} [[spec]] rows named {ROW}, not one")
    limit, unit = rows[0].get("min"), rows[0].get("unit")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
        raise KeeperError(f"{config}: [[spec]] {ROW} has min {limit!r}, not a number")
    if unit != "V":
        raise KeeperError(f"{config}: [[spec]] {ROW} is in {unit!r}, not V")
    return float(limit)


def shortest(margins: dict[int, dict[str, float]], limit: float) -> int | None:
    """The least stack length whose margin meets the limit at every corner, or None."""
    for length in sorted(margins):
        if not margins[length]:
            raise KeeperError(f"stack of {length} has no corner")
        if min(margins[length].values()) >= limit:
            return length
    return None


# bench

def trial(library: dict, cell: dict, stacks: dict[str, int], length: float) -> dict:
    """The cell's entry with other keeper stacks and the write ratios that they give."""
    entry = dict(cell, keeper=dict(cell.get("keeper") or {}, **stacks))
    entry.pop("write_ratio", None)
    ratios = ncl.write_ratios(gate_of(library, entry), ncl.sizing(library, entry), length)
    entry["write_ratio"] = {key: round(value, 2) for key, value in ratios.items()}
    return entry


def deck(name: str, gate, ports, netlist, corner, models) -> str:
    def instance(label, high, q):
        nodes = {pin.upper(): ("vdd" if pin in high else "0") for pin in gate.inputs}
        nodes.update(Q=q, VDD="vdd", VSS="0")
        missing = [port for port in ports if port.upper() not in nodes]
        if missing:
            raise KeeperError(f"{netlist}: port {missing[0]} of {name} is no pin of gate {gate.name}")
        return f"x{label} {' '.join(nodes[port.upper()] for port in ports)} {name}"

    vdd = f"{corner.vdd:g}"
    products = gate.set_products()
    lines = [f"{name} DC write margin at {corner}", *models, f'.include "{netlist}"', f".temp {corner.temp:g}",
             f"vsupply vdd 0 {vdd}", "",
             "* output inverter transfer, inner node swept",
             instance("transfer", (), "qtransfer"), f"vinner xtransfer.{INNER} 0 0", "",
             "* reset write against the NMOS stack, Q held high",
             instance("reset", (), "qreset"), f"vqreset qreset 0 {vdd}", "",
             "* set writes against the PMOS stack, one for each product of the set function, Q held low"]
    for number, product in enumerate(products, 1):
        lines += [instance(f"set{number}", product, f"qset{number}"), f"vqset{number} qset{number} 0 0"]
    lines += ["", f".dc vinner 0 {vdd} {SWEEP_STEP:g}",
              f".meas dc vm find v(xtransfer.{INNER}) when v(qtransfer)=v(xtransfer.{INNER})",
              f".meas dc reset_inner find v(xreset.{INNER}) at=0"]
    lines += [f".meas dc set_inner{number} find v(xset{number}.{INNER}) at=0" for number in range(1, len(products) + 1)]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def read_write(text: str, products: int, source="the log") -> Write:
    """The bench's figures from an ngspice log, each printed exactly once as a finite number."""
    wanted = ["vm", "reset_inner"] + [f"set_inner{number}" for number in range(1, products + 1)]
    seen: dict[str, list[str]] = {}
    for name, value in FIGURE.findall(text):
        if name in wanted:
            seen.setdefault(name, []).append(value)
    values = {}
    for name in wanted:
        found = seen.get(name, [])
        if len(found) != 1:
            raise KeeperError(f"{source} prints {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise KeeperError(f"{source}: {name} is {found[0]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise KeeperError(f"{source}: {name} is {found[0]}")
    return Write(values["vm"], values["reset_inner"], tuple(values[name] for name in wanted[2:]))


def measure(library, cell, stacks, length, corner, folder, kit_setup) -> Write:
    """Run the write bench on the cell with the given keeper stacks, in a folder of its own."""
    entry = trial(library, cell, stacks, length)
    gate = gate_of(library, entry)
    name = entry["name"]
    folder = Path(folder)
    netlist = folder / f"{name}.spice"
    path = folder / "write.sp"
    write_text(netlist, ncl.schematic(library, entry, length))
    try:
        write_text(folder / ".spiceinit", kit_setup.init())
        ports = characterise.subcircuit_ports(netlist, name)
        write_text(path, deck(name, gate, ports, netlist.resolve(), corner, kit_setup.models(corner)))
        characterise.ngspice(path)
    except (characterise.MeasurementError, characterise.CharacterisationError) as error:
        raise KeeperError(str(error)) from None
    return read_write(path.with_suffix(".log").read_text(errors="replace"), len(gate.set_products()), path)


def search(library, cell, length, corners, limit, folder, kit_setup, most=MOST) -> Found:
    """The shortest stack on each side whose write meets the limit at every corner, trying
    1 to most devices. Both sides take the same length in a run, because the stack that a
    write does not fight is off in that write."""
    if isinstance(most, bool) or not isinstance(most, int) or most < 1:
        raise KeeperError(f"search count {most!r} is not a whole number of at least 1")
    if not corners:
        raise KeeperError("no corners to search at")
    name = cell["name"]
    folder = Path(folder)
    found = Found({})
    margins = {side: {} for side in WRITES}

    def run(stacks):
        key = (stacks["pmos"], stacks["nmos"])
        if key not in found.writes:
            found.writes[key] = {corner.name: measure(library, cell, stacks, length, corner,
                                                      folder / f"pmos{key[0]}_nmos{key[1]}" / corner.name, kit_setup)
                                 for corner in corners}
        return found.writes[key]

    for count in range(1, most + 1):
        writes = run({side: count for side in WRITES})
        for side in WRITES:
            margins[side][count] = {corner: write.margin(side) for corner, write in writes.items()}
        for side in WRITES:
            if side not in found.stacks:
                best = shortest(margins[side], limit)
                if best is not None:
                    found.stacks[side] = best
        if len(found.stacks) == len(WRITES):
            break
    for side in WRITES:
        if side not in found.stacks:
            raise KeeperError(f"cell {name}: no {side} keeper stack of 1 to {most} devices lets "
                              f"{WRITES[side].upper()} meet {limit:g} V at every corner")

    # the pair that is stated must meet the row on both sides
    for corner, write in run(found.stacks).items():
        for side in WRITES:
            if write.margin(side) < limit:
                raise KeeperError(f"cell {name}: keeper pmos {found.stacks['pmos']} nmos {found.stacks['nmos']} "
                                  f"gives a {WRITES[side]} margin of {write.margin(side):.3f} V at {corner}")
    return found


def stated(library, cell) -> dict[str, int]:
    sizes = ncl.sizing(library, cell)
    return {"pmos": sizes.pmos_stack, "nmos": sizes.nmos_stack}


# command

def semistatic_cells(library):
    return [cell for cell in ncl.ncl_cells(library) if cell.get("topology") == "semistatic"]


def report(library, cell, length, root, kit_setup, most) -> bool:
    corners = characterise.corners(root / LIMITS)
    limit = row_limit(root / CONFIG)
    name = cell["name"]
    found = search(library, cell, length, corners, limit, root / "build" / "keeper" / name, kit_setup, most)
    print(f"{name}: write margins in V, least {limit:g}")
    print(f"  {'pmos':>4} {'nmos':>4} {'corner':16} {'set':>7} {'reset':>7}")
    for (pmos, nmos), writes in sorted(found.writes.items()):
        for corner, write in writes.items():
            print(f"  {pmos:4} {nmos:4} {corner:16} {write.set_margin:7.3f} {write.reset_margin:7.3f}")
    ratios = ncl.write_ratios(gate_of(library, cell), ncl.sizing(library, trial(library, cell, found.stacks, length)),
                              length)
    given = stated(library, cell)
    print(f"  found pmos {found.stacks['pmos']} nmos {found.stacks['nmos']}, write ratios set {ratios['set']:.2f} "
          f"reset {ratios['reset']:.2f}; the gate table states pmos {given['pmos']} nmos {given['nmos']}")
    return given == found.stacks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m holdcell.keeper")
    parser.add_argument("cells", nargs="*", help="semi-static cells (default: every one)")
    parser.add_argument("--root", default=".", help="project folder (default: the current one)")
    parser.add_argument("--most", type=int, default=MOST, help=f"longest stack to try (default: {MOST})")
    args = parser.parse_args(argv)
    root = Path(args.root)
    with open(root / "cells" / "library.toml", "rb") as handle:
        library = tomllib.load(handle)
    cells = semistatic_cells(library)
    unknown = set(args.cells) - {cell["name"] for cell in cells}
    if unknown:
        print(f"keeper: no semi-static cell {', '.join(sorted(unknown))}")
        return 1
    length = derive(rule_table.load(), library["template"]).gate_length / 1000
    kit_setup = characterise.kit()
    agreed = True
    for cell in cells:
        if args.cells and cell["name"] not in args.cells:
            continue
        try:
            agreed &= report(library, cell, length, root, kit_setup, args.most)
        except (KeeperError, characterise.CharacterisationError, ncl.SchematicError, GateError) as error:
            print(f"keeper: {error}")
            agreed = False
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
