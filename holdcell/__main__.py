import argparse
import json
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import klayout.db
import ortools

from holdcell import characterise as characteriser
from holdcell import liberty as liberty_writer
from holdcell import ncl
from holdcell import rules as rule_table
from holdcell import verilog as verilog_writer
from holdcell.columns import candidates, fingers
from holdcell.draw import DrawMiss, check_metal, draw_cell, fill_cell, tap_cell, write_gds
from holdcell.files import write_text
from holdcell.gates import GateError
from holdcell.lef import Site, write_lef
from holdcell.netlist import NetlistError, check_lengths, read_spice
from holdcell.place import PlacementInputError, PlacementMiss, place, width_bound
from holdcell.route import SUPPLIES, RouteMiss, Rules, routing_figures
from holdcell.template import derive
from holdcell.widen import route_widened

TAP_CLASS = "CORE WELLTAP"
FILL_CLASS = "CORE SPACER"
TAP = "hc_tap"
PROBE_KEYS = {"name", "class", "inputs", "outputs", "schematic", "full_strips"}


class Project:
    def __init__(self, root):
        self.root = Path(root)
        self.build = self.root / "build"
        self.cells = self.root / "cells"
        self.probe_list = self.root / "tests" / "cases" / "probes.toml"

    def library(self):
        with open(self.cells / "library.toml", "rb") as handle:
            return tomllib.load(handle)

    def setup(self):
        table = rule_table.load()
        rule_table.write_reports(table, self.build)
        counts = ", ".join(f"{deck} {count}" for deck, count in sorted(table.parsed.items()))
        print(f"rules: {len(table.rules)} ({counts}), {len(table.unparsed)} unparsed, "
              f"{len(table.disagreements)} kit disagreements")
        library = self.library()
        template = derive(table, library["template"])
        write_text(self.build / "template.json", json.dumps(template.summary(), indent=1, sort_keys=True) + "\n")
        return table, library, template


def releases():
    """OR-Tools and KLayout releases of this run. A FEASIBLE second solve repeats only within one release."""
    return {"klayout": klayout.db.__version__, "ortools": ortools.__version__}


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
    return found


def layout(project, cell, table, template, found=None):
    """Shapes and labels of one cell. found, where given, receives the circuit
    and the placement as soon as each exists (and closed adds a failed placement's
    verdict), so that a miss can report them. A cell widened to route replaces its
    placement there with the wider one."""
    name = cell["name"]
    schematic = project.root / cell["schematic"] if "schematic" in cell else project.cells / f"{name}.spice"
    circuit = read_spice(schematic, name)
    if found is not None:
        found["circuit"] = circuit
    check_lengths(circuit, template.gate_length / 1000)
    if cell["class"] == TAP_CLASS:
        shapes, labels = tap_cell(name, template, table)
        return shapes, labels, circuit, None
    if cell["class"] == FILL_CLASS:
        shapes, labels = fill_cell(name, template, cell.get("sites"))
        return shapes, labels, circuit, None
    placement = place(circuit, column_options(circuit, template), template.pitches)
    if found is not None:
        found["placement"] = placement
    ports = sorted(port for port in circuit.ports if port not in SUPPLIES)
    placement, wires = route_widened(name, placement, template, Rules.from_table(table, template), ports,
                                     full_strips=cell.get("full_strips", ()))
    if found is not None:
        found["placement"] = placement
        found["wires"] = wires
    shapes, labels = draw_cell(name, placement, wires, template)
    return shapes, labels, circuit, placement


def schematics(project, names):
    """Schematics of the NCL cells into build/cells/, from the gate table alone."""
    library = project.library()
    length = derive(rule_table.load(), library["template"]).gate_length / 1000
    failed = []
    for cell in selected(library, names):
        if "gate" not in cell:
            continue
        path = project.build / "cells" / f"{cell['name']}.spice"
        path.unlink(missing_ok=True)
        try:
            text = ncl.schematic(library, cell, length)
        except (ncl.SchematicError, GateError) as error:
            failed.append(str(error))
            continue
        write_text(path, text)
    for line in failed:
        print(f"schematics: {line}")
    return 1 if failed else 0


def closed(project, cell, table, template, rules, found=None):
    """(shapes, labels, circuit, placement, miss) of one cell, with miss (kind, reason) or None.
    A cell that cannot be closed gives no shapes."""
    try:
        shapes, labels, circuit, placement = layout(project, cell, table, template, found)
        check_metal(cell["name"], shapes, rules)
    except PlacementMiss as error:
        if found is not None:
            found["verdict"] = error.verdict
            found["second_verdict"] = error.second_verdict
        return None, None, None, None, (error.kind, error.reason)
    except (RouteMiss, DrawMiss) as error:
        return None, None, None, None, (type(error).__name__, error.reason)
    except (NetlistError, PlacementInputError) as error:
        return None, None, None, None, (type(error).__name__, str(error))
    return shapes, labels, circuit, placement, None


def close_one(job):
    project, cell, table, template, rules = job
    found = {}
    start = time.perf_counter()
    outcome = closed(project, cell, table, template, rules, found)
    return outcome, found, time.perf_counter() - start


def close_each(project, cells, table, template, rules):
    """(closed(), its found, seconds) of each cell, in order, on as many worker processes as the run may
    use. Each placement is one solver thread with a fixed seed and limits by count, so the layouts do
    not depend on the number of workers."""
    jobs = [(project, cell, table, template, rules) for cell in cells]
    count = min(characteriser.workers(), len(jobs))
    if count <= 1:
        return [close_one(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=count) as pool:
        return list(pool.map(close_one, jobs))


def draw(project, names):
    table, library, template = project.setup()
    rules = Rules.from_table(table, template)
    misses = []
    report = {}
    cells = selected(library, names)
    for cell in cells:
        # a cell that fails must leave no layout behind for later stages
        (project.build / "gds" / f"{cell['name']}.gds").unlink(missing_ok=True)
    for cell, (outcome, found, _) in zip(cells, close_each(project, cells, table, template, rules)):
        name = cell["name"]
        gds = project.build / "gds" / f"{name}.gds"
        shapes, labels, circuit, placement, miss = outcome
        if miss:
            misses.append("\t".join((name,) + miss))
            continue
        write_gds(gds, name, shapes, labels, set(circuit.ports))
        width = next(shape.box[2] for shape in shapes if shape.layer == "outline")
        entry = {"width_um": width / 1000, "height_um": template.height / 1000}
        if placement:
            entry.update(verdict=placement.verdict, second_verdict=placement.second_verdict, sites=placement.sites,
                         cut=placement.cut, span=placement.span, order=[s.column.gate for s in placement.slots])
            entry.update(routing_figures(found["wires"]))
        report[name] = entry

    # a fault build redraws some cells only and leaves the full build's lists alone
    if not names:
        write_text(project.build / "misses.txt", "".join(f"{m}\n" for m in misses))
        summary = {"cells": report, "releases": releases()}
        write_text(project.build / "cells.json", json.dumps(summary, indent=1, sort_keys=True) + "\n")
    for line in misses:
        print(f"miss: {line}")

    # A named redraw is a fault build, where a cell that misses must not pass for a layout
    # that the checks then fail.
    return 1 if names and misses else 0


def lef(project):
    table, library, template = project.setup()
    site = Site(template.site_name, template.site_width / 1000, template.height / 1000)
    listed = project.build / "misses.txt"
    drawn = project.build / "cells.json"
    if not listed.is_file() or not drawn.is_file():
        print("lef: build/misses.txt or build/cells.json is missing, run the gds stage for every cell first")
        return 1
    misses = listed.read_text().splitlines()
    missed = {line.split("\t")[0] for line in misses}
    try:
        built = json.loads(drawn.read_text())["cells"]
    except (ValueError, TypeError, KeyError):
        built = None
    if not isinstance(built, dict):
        print("lef: build/cells.json holds no table of cells, run the gds stage for every cell again")
        return 1

    cells = []
    classes = {}
    for cell in library["cell"]:
        name = cell["name"]
        gds = project.build / "gds" / f"{name}.gds"
        if name not in built or not gds.is_file():
            if name not in missed:
                misses.append(f"{name}\tlef\tno GDS of this build")
            continue
        ports = {p: "INPUT" for p in cell["inputs"]}
        ports.update({p: "OUTPUT" for p in cell["outputs"]})
        ports.update({"VDD": "INOUT", "VSS": "INOUT"})
        cells.append((name, gds, ports))
        classes[name] = cell["class"]
    write_lef(project.build / "views" / "lef" / "holdcell.lef", site, cells, classes)
    write_text(listed, "".join(f"{line}\n" for line in misses))
    return 0


def verilog(project):
    return verilog_writer.stage(project.root)


class ProbeListError(Exception):
    pass


def probe_list(project):
    path = project.probe_list
    if not path.is_file():
        raise ProbeListError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("cell")
    except tomllib.TOMLDecodeError as error:
        raise ProbeListError(f"{path}: {error}") from None
    if not isinstance(entries, list) or not entries:
        raise ProbeListError(f"{path} lists no [[cell]]")
    checked = []
    for number, entry in enumerate(entries, 1):
        missing = sorted({"name", "class", "inputs", "outputs"} - set(entry))
        unknown = sorted(set(entry) - PROBE_KEYS)
        if missing or unknown:
            raise ProbeListError(f"{path}: cell {number} " + ", ".join(
                [f"lacks {key}" for key in missing] + [f"has unknown key {key}" for key in unknown]))
        if not isinstance(entry["inputs"], list) or not isinstance(entry["outputs"], dict):
            raise ProbeListError(f"{path}: {entry['name']}: inputs must be a list and outputs a table")
        if entry["name"] == TAP or entry["name"] in (probe["name"] for probe in checked):
            raise ProbeListError(f"{path}: {entry['name']} is listed twice or names the tap")
        probe = dict(entry)
        probe.setdefault("schematic", f"tests/cases/{entry['name']}.spice")
        checked.append(probe)
    return checked


def probe_layout(outcome, found, seconds):
    """(shapes, labels, circuit, report entry, miss) of one probe from close_one(); miss is (kind, reason) or None."""
    entry = {}
    shapes, labels, _, _, miss = outcome
    if "verdict" in found:
        entry.update(verdict=found["verdict"], second_verdict=found["second_verdict"])

    circuit = found.get("circuit")
    placement = found.get("placement")
    entry["devices"] = len(circuit.devices) if circuit else None
    if placement:
        entry.update(columns=len(placement.slots), sites=placement.sites, verdict=placement.verdict,
                     second_verdict=placement.second_verdict)
    if miss is None and "wires" in found:
        entry.update(routing_figures(found["wires"]))
    entry.update(routed=miss is None, miss=": ".join(miss) if miss else None, seconds=round(seconds, 2))
    return shapes, labels, circuit, entry, miss


def probes(project, names):
    """Probe cells into build/probes/, each closed or listed as a miss."""
    try:
        listed = probe_list(project)
    except ProbeListError as error:
        print(f"probes: {error}")
        return 1
    unknown = sorted(set(names) - {p["name"] for p in listed})
    if unknown:
        print(f"probes: unknown probes: {', '.join(unknown)}")
        return 1
    # the rule table and template are derived again but written only by the library's own stages
    table = rule_table.load()
    library = project.library()
    template = derive(table, library["template"])
    tap = next((cell for cell in library["cell"] if cell["name"] == TAP), None)
    if tap is None:
        print(f"probes: cells/library.toml has no {TAP}")
        return 1
    rules = Rules.from_table(table, template)
    folder = project.build / "probes"
    misses = []
    report = {}
    chosen = [tap] + [p for p in listed if not names or p["name"] in names]
    for probe in chosen:
        (folder / "gds" / f"{probe['name']}.gds").unlink(missing_ok=True)
    for probe, done in zip(chosen, close_each(project, chosen, table, template, rules)):
        name = probe["name"]
        gds = folder / "gds" / f"{name}.gds"
        shapes, labels, circuit, entry, miss = probe_layout(*done)
        if probe is tap and miss:
            print(f"probes: {TAP} not drawn: {': '.join(miss)}")
            return 1
        if probe is not tap:
            report[name] = entry
        if miss:
            misses.append("\t".join((name,) + miss))
            continue
        write_gds(gds, name, shapes, labels, set(circuit.ports))

    # the LEF holds every probe with a layout, so that a partial run keeps the others
    cells, classes = [], {}
    for probe in [tap] + listed:
        gds = folder / "gds" / f"{probe['name']}.gds"
        if not gds.is_file():
            continue
        ports = {port: "INPUT" for port in probe["inputs"]}
        ports.update({port: "OUTPUT" for port in probe["outputs"]})
        ports.update({"VDD": "INOUT", "VSS": "INOUT"})
        cells.append((probe["name"], gds, ports))
        classes[probe["name"]] = probe["class"]
    site = Site(template.site_name, template.site_width / 1000, template.height / 1000)
    write_lef(folder / "views" / "lef" / "probes.lef", site, cells, classes)

    # a partial run leaves the lists of the full run alone
    if not names:
        write_text(folder / "misses.txt", "".join(f"{line}\n" for line in misses))
        write_text(folder / "cells.json", json.dumps(report, indent=1, sort_keys=True) + "\n")
    closed = sum(entry["routed"] for entry in report.values())
    print(f"probes: {closed} of {len(report)} closed")
    for line in misses:
        print(f"  miss: {line}")
    return 1 if names and misses else 0


BENCH_HEADER = ("cell", "devices", "fingers", "candidates", "columns", "width limit", "verdict", "conflicts",
                "seconds", "sites", "bound")


def bench_place(project, names):
    """Width proof of every CORE cell of the library and every probe, one after the other,
    into build/bench_place.tsv. The seconds cover both solves and are measured, never a limit."""
    try:
        listed = probe_list(project)
    except ProbeListError as error:
        print(f"bench-place: {error}")
        return 1
    table = rule_table.load()
    library = project.library()
    template = derive(table, library["template"])
    cells = [cell for cell in library["cell"] if cell["class"] == "CORE"] + listed
    unknown = sorted(set(names) - {cell["name"] for cell in cells})
    if unknown:
        print(f"bench-place: unknown cells: {', '.join(unknown)}")
        return 1

    def line(row):
        return f"{row[0]:<26}" + "".join(f"{'' if item is None else item:>12}" for item in row[1:])

    print(line(BENCH_HEADER))
    rows = []
    failed = []
    for cell in cells:
        name = cell["name"]
        if names and name not in names:
            continue
        schematic = project.root / cell["schematic"] if "schematic" in cell else project.cells / f"{name}.spice"
        try:
            circuit = read_spice(schematic, name)
            check_lengths(circuit, template.gate_length / 1000)
            found = column_options(circuit, template)
        except NetlistError as error:
            failed.append(f"{name}: {error}")
            continue
        start = time.perf_counter()
        try:
            placement = place(circuit, found, template.pitches)
            verdict, conflicts, limits = placement.verdict, placement.conflicts, placement.limits
            columns, sites = len(placement.slots), placement.sites
        except PlacementMiss as miss:
            verdict, conflicts, limits, sites = miss.kind, miss.conflicts, miss.limits, miss.sites
            columns = None
        seconds = time.perf_counter() - start
        rows.append((name, len(circuit.devices), len(found), len(candidates(found)), columns,
                     limits.width if limits else None, verdict, conflicts, f"{seconds:.1f}", sites,
                     width_bound(circuit, found, template.pitches)))
        print(line(rows[-1]), flush=True)

    text = "".join("\t".join("" if item is None else str(item) for item in row) + "\n"
                   for row in [BENCH_HEADER] + rows)
    write_text(project.build / "bench_place.tsv", text)
    for reason in failed:
        print(f"bench-place: not measured: {reason}")
    return 1 if failed else 0


def misses(project):
    path = project.build / "misses.txt"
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
    parser.add_argument("stage", choices=["rules", "gds", "lef", "characterise", "liberty", "verilog", "fo4", "misses",
                                          "probes", "schematics", "bench-place"])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--root", default=".", help="project folder (default: the current one)")
    args = parser.parse_args(argv)
    project = Project(args.root)
    if args.stage == "rules":
        project.setup()
        return 0
    if args.stage == "schematics":
        return schematics(project, args.cells)
    if args.stage == "gds":
        return draw(project, args.cells)
    if args.stage == "lef":
        return lef(project)
    if args.stage == "characterise":
        return characteriser.stage(project.root, args.cells)
    if args.stage == "liberty":
        return liberty_writer.stage(project.root)
    if args.stage == "verilog":
        return verilog(project)
    if args.stage == "fo4":
        return characteriser.fo4_stage(project.root)
    if args.stage == "probes":
        return probes(project, args.cells)
    if args.stage == "bench-place":
        return bench_place(project, args.cells)
    return misses(project)


if __name__ == "__main__":
    sys.exit(main())
