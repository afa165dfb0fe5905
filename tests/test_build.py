import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from holdcell import __main__ as driver
from holdcell.draw import check_metal, logic_cell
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


def test_two_builds_identical(tmp_path):
    first, second = built(tmp_path, "one"), built(tmp_path, "two")
    assert (first / "misses.txt").read_text() == ""
    names = sorted(p.name for p in (first / "gds").glob("*.gds"))
    assert names == ["hc_inv_x1.gds", "hc_tap.gds"]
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


def test_layout_still_written_without_contact_gate_rule(kit_table):
    # the planted fault that drops this rule must give a layout for the kit's DRC to judge
    table = Overridden(kit_table, activcont_gatpoly_space=0.0)
    (shapes, labels, circuit, placement), template = inverter(table)
    check_metal("hc_inv_x1", shapes, Rules.from_table(table, template))
    contacts = [s.box for s in shapes if s.layer == "cont"]
    gate = placement.slots[0].x - template.gate_length // 2, placement.slots[0].x + template.gate_length // 2
    assert any(box[2] == gate[0] or box[0] == gate[1] for box in contacts)


def test_channel_without_tracks(kit_table):
    (shapes, labels, circuit, placement), template = inverter(kit_table)
    narrow = replace(template, gap_tracks=())
    with pytest.raises(RouteMiss, match="no Metal1 track"):
        logic_cell("hc_inv_x1", circuit, placement, narrow, kit_table)


def test_routing_rounds_limit(kit_table):
    from holdcell.draw import diffusion, rails, strips
    from holdcell.route import route_cell

    (shapes, labels, circuit, placement), template = inverter(kit_table)
    rules = Rules.from_table(kit_table, template)
    fixed = rails(placement.width, template)
    for row in ("n", "p"):
        fixed += strips(diffusion(placement, template, row)[1], template, rules, row)
    with pytest.raises(RouteMiss, match="no routing round"):
        route_cell("hc_inv_x1", placement, template, rules, fixed, {"A", "Y"}, rounds=0)
    assert route_cell("hc_inv_x1", placement, template, rules, fixed, {"A", "Y"}, rounds=1)


def test_miss_is_listed_and_others_built(tmp_path):
    def add_broken_cell(cells):
        shutil.copy(PROJECT / "tests" / "cases" / "garbled.spice", cells / "hc_broken.spice")
        with open(cells / "library.toml", "a") as library:
            library.write('\n[[cell]]\nname = "hc_broken"\nclass = "CORE"\ninputs = ["A"]\noutputs = { Y = "~A" }\n')

    build = built(tmp_path, "broken", add_broken_cell)
    misses = (build / "misses.txt").read_text().splitlines()
    assert len(misses) == 1 and misses[0].startswith("hc_broken\tNetlistError")
    assert sorted(p.name for p in (build / "gds").glob("*.gds")) == ["hc_inv_x1.gds", "hc_tap.gds"]
