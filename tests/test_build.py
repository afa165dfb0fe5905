import json
import os
import shutil
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from holdcell import __main__ as driver
from holdcell import place as placer
from holdcell.draw import check_metal, logic_cell
from holdcell.layers import read_layer_map
from holdcell.route import RouteMiss, Rules
from holdcell.template import derive
from conftest import Overridden

PROJECT = Path(__file__).resolve().parents[1]


def built(tmp_path, name, extra=None):
    folder = tmp_path / name
    shutil.copytree(PROJECT / "cells", folder / "cells")
    if extra:
        extra(folder / "cells")
    assert driver.main(["gds", "--root", str(folder)]) == 0
    assert driver.main(["lef", "--root", str(folder)]) == 0
    return folder / "build"


@pytest.fixture(scope="module")
def library_build(tmp_path_factory):
    return built(tmp_path_factory.mktemp("library"), "library")


def inverter_and_tap(cells):
    """Cuts cells/library.toml down to its template, the inverter and the tap."""
    path = cells / "library.toml"
    head, *entries = path.read_text().split("\n[[cell]]\n")
    kept = [entry for entry in entries if entry.startswith(('name = "hc_inv_x1"\n', 'name = "hc_tap"\n'))]
    assert len(kept) == 2
    path.write_text("\n[[cell]]\n".join([head] + kept))


SLOW = ('name = "hc_th34w22_', 'name = "hc_th22_semistatic_x4"', 'name = "hc_th22_loop_x4"')


def without_slow_gates(cells):
    """Cuts the 3W22-of-4 gates and the X4 gates, the slowest to place, from cells/library.toml."""
    path = cells / "library.toml"
    head, *entries = path.read_text().split("\n[[cell]]\n")
    kept = [entry for entry in entries if not entry.startswith(SLOW)]
    assert len(entries) - len(kept) == 5
    # the gate tables follow the last entry after a blank line
    tail = entries[-1].partition("\n\n")[2] if entries[-1].startswith(SLOW) else ""
    assert "[gate.th22]" in tail + kept[-1]
    path.write_text("\n[[cell]]\n".join([head] + kept) + "\n\n" + tail)


def second_solve_ends(monkeypatch, status):
    solve = placer._Model.solve

    def reported(model, max_conflicts, seed):
        solver, verdict = solve(model, max_conflicts, seed)
        return solver, status if model.sites is not None else verdict

    monkeypatch.setattr(placer._Model, "solve", reported)


def pins():
    with open(PROJECT / "pyproject.toml", "rb") as handle:
        listed = tomllib.load(handle)["project"]["dependencies"]
    exact = dict(entry.split("==") for entry in listed if "==" in entry)
    assert sorted(exact) == ["klayout", "ortools"], listed
    return exact


def test_two_builds_identical(tmp_path, library_build):
    first, second = library_build, built(tmp_path, "two")
    assert (first / "misses.txt").read_text() == ""
    names = sorted(p.name for p in (first / "gds").glob("*.gds"))
    assert names == ["hc_buf_x2.gds", "hc_fill_x1.gds", "hc_fill_x2.gds", "hc_inv_x1.gds", "hc_inv_x4.gds",
                     "hc_tap.gds", "hc_th22_loop_x1.gds", "hc_th22_loop_x4.gds", "hc_th22_semistatic_x1.gds",
                     "hc_th22_semistatic_x4.gds", "hc_th22_static_x1.gds", "hc_th34w22_loop_x1.gds",
                     "hc_th34w22_semistatic_x1.gds", "hc_th34w22_static_x1.gds", "hc_tiehi.gds", "hc_tielo.gds"]
    for name in names:
        assert (first / "gds" / name).read_bytes() == (second / "gds" / name).read_bytes()
    lef = Path("views/lef/holdcell.lef")
    assert (first / lef).read_bytes() == (second / lef).read_bytes()


def inverter(table):
    project = driver.Project(PROJECT)
    library = project.library()
    template = derive(table, library["template"])
    cell = next(c for c in library["cell"] if c["name"] == "hc_inv_x1")
    return driver.layout(project, cell, table, template), template


def test_inverter_pins_land_on_metal2_tracks(kit_table):
    (shapes, labels, circuit, placement), template = inverter(kit_table)
    check_metal("hc_inv_x1", shapes, Rules.from_table(kit_table, template))
    for pin in ("A", "Y"):
        x, y = labels[pin]
        assert x % template.site_width == template.site_width // 2
        assert y // template.metal1_pitch in template.gap_tracks


def test_patched_copy_still_writes_the_inverter(tmp_path):
    # the planted fault must give a layout for the kit's DRC to judge, so it is applied as signoff applies it
    copy = tmp_path / "copy"
    shutil.copytree(PROJECT / "holdcell", copy / "holdcell")
    shutil.copytree(PROJECT / "cells", copy / "cells")
    patch = PROJECT / "tests" / "faults" / "drop_contact_gate_rule.patch"
    subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    environment = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "holdcell", "gds", "hc_inv_x1"], cwd=copy, env=environment,
                   check=True, capture_output=True)

    layout = db.Layout()
    layout.read(str(copy / "build" / "gds" / "hc_inv_x1.gds"))
    top = layout.top_cell()
    layers = read_layer_map()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*layers[name])))

    activ, poly, cont = region("Activ.drawing"), region("GatPoly.drawing"), region("Cont.drawing")
    on_activ = cont & activ
    assert on_activ.count() > 0
    # Cnt.f asks 0.11 um; with the rule gone the contacts sit against the gate
    assert on_activ.space_check(110, False, db.Metrics.Euclidian).count() == 0
    assert (on_activ & poly).is_empty()
    assert on_activ.separation_check(poly, 1).count() > 0


def test_channel_without_tracks(kit_table):
    (shapes, labels, circuit, placement), template = inverter(kit_table)
    narrow = replace(template, gap_tracks=())
    with pytest.raises(RouteMiss, match="no Metal1 track"):
        logic_cell("hc_inv_x1", circuit, placement, narrow, kit_table)


def test_routing_rounds_limit(kit_table):
    from holdcell.route import route_cell

    (shapes, labels, circuit, placement), template = inverter(kit_table)
    rules = Rules.from_table(kit_table, template)
    with pytest.raises(RouteMiss, match="no routing round"):
        route_cell("hc_inv_x1", placement, template, rules, ["A", "Y"], rounds=0)
    wires = route_cell("hc_inv_x1", placement, template, rules, ["A", "Y"], rounds=1)

    # one round closes the inverter in its three sites: A takes its gate contact (column 0) and lands
    # on the middle site centre (0.72), Y on the first site centre (0.24), both on track 5 (y 2.10)
    assert wires.labels == {"A": (720, 2100), "Y": (240, 2100)}
    assert wires.contacted == (0,)


def test_miss_is_listed_and_others_built(tmp_path):
    def add_broken(cells):
        shutil.copy(PROJECT / "tests" / "cases" / "garbled.spice", cells / "hc_broken.spice")
        with open(cells / "library.toml", "a") as library:
            library.write('\n[[cell]]\nname = "hc_broken"\nclass = "CORE"\ninputs = ["A"]\noutputs = { Y = "~A" }\n')

    def add_broken_cell(cells):
        without_slow_gates(cells)
        add_broken(cells)

    build = built(tmp_path, "broken", add_broken_cell)
    misses = (build / "misses.txt").read_text().splitlines()
    assert len(misses) == 1 and misses[0].startswith("hc_broken\tNetlistError")
    assert sorted(p.name for p in (build / "gds").glob("*.gds")) == [
        "hc_buf_x2.gds", "hc_fill_x1.gds", "hc_fill_x2.gds", "hc_inv_x1.gds", "hc_inv_x4.gds", "hc_tap.gds",
        "hc_th22_loop_x1.gds", "hc_th22_semistatic_x1.gds", "hc_th22_static_x1.gds", "hc_tiehi.gds", "hc_tielo.gds"]


def test_failed_cell_leaves_no_layout(tmp_path):
    folder = tmp_path / "stale"
    build = built(tmp_path, "stale", without_slow_gates)
    assert (build / "gds" / "hc_inv_x1.gds").is_file()

    # the same cell, now unreadable, must lose its earlier GDS and its LEF macro
    shutil.copy(PROJECT / "tests" / "cases" / "garbled.spice", folder / "cells" / "hc_inv_x1.spice")
    assert driver.main(["gds", "--root", str(folder)]) == 0
    assert not (build / "gds" / "hc_inv_x1.gds").exists()
    assert driver.main(["lef", "--root", str(folder)]) == 0
    lef = (build / "views" / "lef" / "holdcell.lef").read_text()
    assert "MACRO hc_inv_x1" not in lef and "MACRO hc_tap" in lef
    misses = (build / "misses.txt").read_text().splitlines()
    assert len(misses) == 1 and misses[0].startswith("hc_inv_x1\tNetlistError")


def test_lef_lists_a_cell_without_layout(tmp_path):
    folder = tmp_path / "lost"
    build = built(tmp_path, "lost", without_slow_gates)
    (build / "gds" / "hc_tap.gds").unlink()
    assert driver.main(["lef", "--root", str(folder)]) == 0
    assert (build / "misses.txt").read_text() == "hc_tap\tlef\tno GDS of this build\n"
    assert "MACRO hc_tap" not in (build / "views" / "lef" / "holdcell.lef").read_text()


def test_lef_needs_the_gds_stage(tmp_path):
    folder = tmp_path / "unbuilt"
    shutil.copytree(PROJECT / "cells", folder / "cells")
    assert driver.main(["lef", "--root", str(folder)]) == 1
    assert not (folder / "build" / "views").exists()


def test_device_of_another_length_is_a_miss(tmp_path):
    def long_channel(cells):
        path = cells / "hc_inv_x1.spice"
        path.write_text(path.read_text().replace("w=2.2u l=0.45u", "w=2.2u l=0.455u"))

    def long_inverter(cells):
        inverter_and_tap(cells)
        long_channel(cells)

    build = built(tmp_path, "long", long_inverter)
    misses = (build / "misses.txt").read_text().splitlines()
    assert len(misses) == 1
    assert misses[0].startswith("hc_inv_x1\tNetlistError") and "MP0 has l=0.455 um" in misses[0]


def test_cell_widths_are_the_drawn_outlines(library_build):
    # sites of 0.48 um: one and two for the fill cells, three for the inverter, two for the tap,
    # twelve for the static 2-of-2 gate, eight for the semi-static one and sixteen for the hold-loop one,
    # 22, 18 and 26 for the 3W22-of-4 gates in the same order, seven for the buffer, three for each tie,
    # eight for the X4 inverter, and 24 and 31 for the semi-static and hold-loop X4 gates
    cells = json.loads((library_build / "cells.json").read_text())["cells"]
    assert {name: entry["width_um"] for name, entry in cells.items()} == {
        "hc_fill_x1": 0.48, "hc_fill_x2": 0.96, "hc_inv_x1": 1.44, "hc_tap": 0.96,
        "hc_buf_x2": 3.36, "hc_tiehi": 1.44, "hc_tielo": 1.44,
        "hc_th22_static_x1": 5.76, "hc_th22_semistatic_x1": 3.84, "hc_th22_loop_x1": 7.68,
        "hc_th34w22_static_x1": 10.56, "hc_th34w22_semistatic_x1": 8.64, "hc_th34w22_loop_x1": 12.48,
        "hc_inv_x4": 3.84, "hc_th22_semistatic_x4": 11.52, "hc_th22_loop_x4": 14.88}


def test_both_verdicts_of_every_placed_cell_are_recorded(library_build):
    # the second solves of the 2-of-2 hold-loop gate, of every 3W22-of-4 gate and of the folded
    # 2-of-2 gates stop at their conflict limit with the pinned OR-Tools
    cells = json.loads((library_build / "cells.json").read_text())["cells"]
    placed = {name: (entry["verdict"], entry["second_verdict"]) for name, entry in cells.items() if "order" in entry}
    assert placed == {"hc_inv_x1": ("OPTIMAL", "OPTIMAL"), "hc_th22_static_x1": ("OPTIMAL", "OPTIMAL"),
                      "hc_buf_x2": ("OPTIMAL", "OPTIMAL"), "hc_tiehi": ("OPTIMAL", "OPTIMAL"),
                      "hc_tielo": ("OPTIMAL", "OPTIMAL"),
                      "hc_th22_semistatic_x1": ("OPTIMAL", "OPTIMAL"), "hc_th22_loop_x1": ("OPTIMAL", "FEASIBLE"),
                      "hc_th34w22_static_x1": ("OPTIMAL", "FEASIBLE"),
                      "hc_th34w22_semistatic_x1": ("OPTIMAL", "FEASIBLE"),
                      "hc_th34w22_loop_x1": ("OPTIMAL", "FEASIBLE"), "hc_inv_x4": ("OPTIMAL", "OPTIMAL"),
                      "hc_th22_semistatic_x4": ("OPTIMAL", "FEASIBLE"), "hc_th22_loop_x4": ("OPTIMAL", "FEASIBLE")}
    assert all(isinstance(cells[name]["cut"], int) for name in placed)


def test_routing_figures_of_every_placed_cell_are_recorded(library_build):
    # a change in the router shows here first, even where DRC and LVS stay clean
    cells = json.loads((library_build / "cells.json").read_text())["cells"]
    figures = {name: (entry["strap_nm"], entry["metal2_nm"], entry["vias"]) for name, entry in cells.items()
               if "order" in entry}
    assert figures == {"hc_inv_x1": (0, 0, 0), "hc_th22_static_x1": (0, 1140, 2), "hc_buf_x2": (1280, 0, 0),
                       "hc_tiehi": (0, 0, 0), "hc_tielo": (0, 0, 0),
                       "hc_th22_semistatic_x1": (0, 0, 0), "hc_th22_loop_x1": (0, 1140, 2),
                       "hc_th34w22_static_x1": (0, 12720, 13), "hc_th34w22_semistatic_x1": (0, 0, 0),
                       "hc_th34w22_loop_x1": (0, 11040, 13), "hc_inv_x4": (1280, 0, 0),
                       "hc_th22_semistatic_x4": (3840, 25500, 19), "hc_th22_loop_x4": (0, 39950, 31)}
    assert not any(key in entry for entry in cells.values() if "order" not in entry
                   for key in ("strap_nm", "metal2_nm", "vias"))


def test_releases_are_recorded_and_pinned(library_build):
    releases = json.loads((library_build / "cells.json").read_text())["releases"]
    assert releases == driver.releases() == pins()


def test_second_solve_without_a_placement_is_a_miss(tmp_path, monkeypatch):
    second_solve_ends(monkeypatch, "INFEASIBLE")
    build = built(tmp_path, "infeasible", inverter_and_tap)
    misses = (build / "misses.txt").read_text().splitlines()
    assert [line.split("\t")[:2] for line in misses] == [["hc_inv_x1", "second solve INFEASIBLE"]]
    assert "proven 3 sites" in misses[0]
    assert sorted(p.name for p in (build / "gds").glob("*.gds")) == ["hc_tap.gds"]
    assert sorted(json.loads((build / "cells.json").read_text())["cells"]) == ["hc_tap"]


def test_named_redraw_of_a_cell_that_misses_fails(tmp_path, monkeypatch):
    # the whole build lists the miss and goes on, a fault build of that cell fails
    second_solve_ends(monkeypatch, "INFEASIBLE")
    folder = tmp_path / "named"
    shutil.copytree(PROJECT / "cells", folder / "cells")
    inverter_and_tap(folder / "cells")
    assert driver.main(["gds", "--root", str(folder)]) == 0
    assert driver.main(["gds", "hc_tap", "--root", str(folder)]) == 0
    assert driver.main(["gds", "hc_inv_x1", "--root", str(folder)]) == 1
    assert not (folder / "build" / "gds" / "hc_inv_x1.gds").exists()


def inverter_probe(tmp_path):
    """A project whose probe list holds the inverter probe alone."""
    folder = tmp_path / "probes"
    shutil.copytree(PROJECT / "cells", folder / "cells")
    cases = folder / "tests" / "cases"
    cases.mkdir(parents=True)
    shutil.copy(PROJECT / "tests" / "cases" / "hc_probe_inv.spice", cases)
    (cases / "probes.toml").write_text('[[cell]]\nname = "hc_probe_inv"\nclass = "CORE"\ninputs = ["A"]\n'
                                       'outputs = { Y = "~A" }\n')
    return folder


@pytest.mark.parametrize("status", [None, "UNKNOWN"])
def test_probe_stage_records_the_second_verdict(tmp_path, monkeypatch, status):
    folder = inverter_probe(tmp_path)
    if status:
        second_solve_ends(monkeypatch, status)
    assert driver.main(["probes", "--root", str(folder)]) == 0
    entry = json.loads((folder / "build" / "probes" / "cells.json").read_text())["hc_probe_inv"]
    assert (entry["verdict"], entry["second_verdict"], entry["routed"]) == ("OPTIMAL", status or "OPTIMAL", not status)
    if status:
        assert entry["miss"].startswith(f"second solve {status}: ")


def test_named_probe_redraw_that_misses_fails(tmp_path, monkeypatch):
    folder = inverter_probe(tmp_path)
    assert driver.main(["probes", "hc_probe_inv", "--root", str(folder)]) == 0
    second_solve_ends(monkeypatch, "UNKNOWN")
    assert driver.main(["probes", "--root", str(folder)]) == 0
    assert driver.main(["probes", "hc_probe_inv", "--root", str(folder)]) == 1


def test_lef_needs_a_table_of_cells(tmp_path):
    # the cells of an older build without releases, a list, a cut-off file and no table at all
    folder = tmp_path / "garbled"
    build = built(tmp_path, "garbled", inverter_and_tap)
    lef = build / "views" / "lef" / "holdcell.lef"
    for text in ('{"hc_inv_x1": {"width_um": 1.44}}', '{"cells": [1]}', "{", "[]"):
        (build / "cells.json").write_text(text)
        lef.unlink(missing_ok=True)
        assert driver.main(["lef", "--root", str(folder)]) == 1, text
        assert not lef.exists()


def test_every_dependency_is_pinned():
    with open(PROJECT / "pyproject.toml", "rb") as handle:
        listed = tomllib.load(handle)["project"]["dependencies"]
    assert all(entry.count("==") == 1 for entry in listed), listed
    assert len(pins()) == len(listed) == 2
