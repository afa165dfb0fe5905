import argparse
import json
import os
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

from holdcell import rules as rule_table
from holdcell.template import derive
from holdcell.netlist import NetlistError, read_spice
from holdcell.columns import fingers, pairings
from holdcell.place import PlacementMiss, place
from holdcell.draw import DrawMiss, check_metal, logic_cell, tap_cell, write_gds
from holdcell.route import RouteMiss, Rules
from holdcell.lef import Site, write_lef
from holdcell.verilog import write_model

ROOT = Path.cwd()
BUILD = ROOT / "build"
LIBRARY = ROOT / "cells" / "library.toml"


def load_library(path=LIBRARY):
    with open(path, "rb") as handle:
        library = tomllib.load(handle)
    return library


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def setup():
    table = rule_table.load()
    rule_table.write_reports(table, BUILD)
    counts = ", ".join(f"{deck} {count}" for deck, count in sorted(table.parsed.items()))
    print(f"rules: {len(table.rules)} ({counts}), {len(table.unparsed)} unparsed, "
          f"{len(table.disagreements)} kit disagreements")
    library = load_library()
    template = derive(table, library["template"])
    write_atomic(BUILD / "template.json", json.dumps(template.summary(), indent=1, sort_keys=True) + "\n")
    return table, library, template


def selected(library, names):
    cells = library["cell"]
    if names:
        unknown = set(names) - {c["name"] for c in cells}
        if unknown:
            raise SystemExit(f"unknown cells: {', '.join(sorted(unknown))}")
        cells = [c for c in cells if c["name"] in names]
    return cells


def column_options(circuit, template):
    # each kind folds at its own X1 width, so the finger fits its row
    found = []
    for kind in ("n", "p"):
        devices = tuple(d for d in circuit.devices if d.kind == kind)
        found += fingers(replace(circuit, devices=devices), template.max_finger[kind] / 1000, template.grid / 1000)
    return pairings(found)


def layout(cell, table, template):
    name = cell["name"]
    circuit = read_spice(ROOT / "cells" / f"{name}.spice", name)
    if cell["class"] == "CORE WELLTAP":
        shapes, labels = tap_cell(name, template, table)
        return shapes, labels, circuit, None
    placement = place(circuit, column_options(circuit, template), template.pitches)
    shapes, labels = logic_cell(name, circuit, placement, template, table)
    return shapes, labels, circuit, placement


def draw(names):
    table, library, template = setup()
    rules = Rules.from_table(table, template)
    misses = []
    report = {}
    for cell in selected(library, names):
        name = cell["name"]
        try:
            shapes, labels, circuit, placement = layout(cell, table, template)
            check_metal(name, shapes, rules)
        except (NetlistError, PlacementMiss, RouteMiss, DrawMiss) as miss:
            reason = getattr(miss, "verdict", None) or str(miss)
            misses.append(f"{name}\t{type(miss).__name__}\t{reason}")
            continue
        write_gds(BUILD / "gds" / f"{name}.gds", name, shapes, labels, set(circuit.ports))
        entry = {"width_um": (placement.width if placement else template.tap_width) / 1000,
                 "height_um": template.height / 1000}
        if placement:
            entry.update(verdict=placement.verdict, sites=placement.sites, span=placement.span,
                         order=[s.column.gate for s in placement.slots])
        report[name] = entry
    if not names:
        write_atomic(BUILD / "misses.txt", "".join(f"{m}\n" for m in misses))
    write_atomic(BUILD / "cells.json", json.dumps(report, indent=1, sort_keys=True) + "\n")
    for line in misses:
        print(f"miss: {line}")
    return 0


def lef():
    table, library, template = setup()
    site = Site(template.site_name, template.site_width / 1000, template.height / 1000)
    cells = []
    classes = {}
    for cell in library["cell"]:
        name = cell["name"]
        gds = BUILD / "gds" / f"{name}.gds"
        if not gds.is_file():
            continue
        ports = {p: "INPUT" for p in cell["inputs"]}
        ports.update({p: "OUTPUT" for p in cell["outputs"]})
        ports.update({"VDD": "INOUT", "VSS": "INOUT"})
        cells.append((name, gds, ports))
        classes[name] = cell["class"]
    write_lef(BUILD / "views" / "lef" / "holdcell.lef", site, cells, classes)
    return 0


def verilog():
    library = load_library()
    for cell in library["cell"]:
        name = cell["name"]
        write_model(BUILD / "views" / "verilog" / f"{name}.v", name, cell["inputs"], cell["outputs"])
    return 0


def misses():
    path = BUILD / "misses.txt"
    if not path.is_file():
        print("misses: build/misses.txt is missing, the cells were not built")
        return 1
    lines = path.read_text().splitlines()
    print(f"misses: {len(lines)}")
    for line in lines:
        print(f"  {line}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="holdcell")
    parser.add_argument("stage", choices=["rules", "gds", "lef", "verilog", "misses"])
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    if args.stage == "rules":
        setup()
        return 0
    if args.stage == "gds":
        return draw(args.cells)
    if args.stage == "lef":
        return lef()
    if args.stage == "verilog":
        return verilog()
    return misses()


if __name__ == "__main__":
    sys.exit(main())
