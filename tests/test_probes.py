import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from holdcell import __main__ as driver
from holdcell import rules
from holdcell.exhaustive import Spacing, search
from holdcell.layers import read_layer_map
from holdcell.netlist import read_spice
from holdcell.place import LIMITS, place, width_bound
from holdcell.template import derive

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"

INVERTER = """
[[cell]]
name = "hc_probe_inv"
class = "CORE"
inputs = ["A"]
outputs = { Y = "~A" }
"""

# a gate net with no port and no other terminal gets no contact, so the cell is a miss after placement
FLOATING = """
[[cell]]
name = "hc_floating"
class = "CORE"
inputs = []
outputs = { Y = "1'b0" }
schematic = "tests/cases/floating_gate.spice"
"""

NAND2 = """
[[cell]]
name = "hc_probe_nand2"
class = "CORE"
inputs = ["A", "B"]
outputs = { Y = "~(A & B)" }
"""

GARBLED = """
[[cell]]
name = "hc_inv_x1"
class = "CORE"
inputs = ["A"]
outputs = { Y = "~A" }
schematic = "tests/cases/garbled.spice"
"""


def project(tmp_path, listed):
    folder = tmp_path / "project"
    shutil.copytree(PROJECT / "cells", folder / "cells")
    cases = folder / "tests" / "cases"
    cases.mkdir(parents=True)
    for name in ("hc_probe_inv.spice", "hc_probe_nand2.spice", "floating_gate.spice", "garbled.spice"):
        shutil.copy(CASES / name, cases / name)
    if listed is not None:
        (cases / "probes.toml").write_text(listed)
    return folder


def run(folder, *names):
    return driver.main(["probes", *names, "--root", str(folder)])


def test_miss_is_listed_and_the_run_goes_on(tmp_path):
    folder = project(tmp_path, FLOATING + GARBLED + INVERTER)
    assert run(folder) == 0
    build = folder / "build" / "probes"
    misses = (build / "misses.txt").read_text().splitlines()
    assert [line.split("\t")[0] for line in misses] == ["hc_floating", "hc_inv_x1"]
    assert misses[0] == "hc_floating\tDrawMiss\tgate of column 0 has no contact"
    assert misses[1].startswith("hc_inv_x1\tNetlistError\t")
    assert sorted(p.name for p in (build / "gds").glob("*.gds")) == ["hc_probe_inv.gds", "hc_tap.gds"]

    report = json.loads((build / "cells.json").read_text())
    assert report["hc_probe_inv"]["routed"] is True and report["hc_probe_inv"]["miss"] is None
    assert {key: report["hc_probe_inv"][key] for key in ("devices", "columns", "sites", "verdict")} == {
        "devices": 2, "columns": 1, "sites": 3, "verdict": "OPTIMAL"}
    assert report["hc_probe_inv"]["seconds"] >= 0

    # placed, then missed in drawing, so the placement is still reported
    assert report["hc_floating"]["routed"] is False and report["hc_floating"]["miss"] == "DrawMiss: gate of column 0 has no contact"
    assert report["hc_floating"]["columns"] == 1 and report["hc_floating"]["verdict"] == "OPTIMAL"
    assert report["hc_inv_x1"]["devices"] is None and "columns" not in report["hc_inv_x1"]

    lef = (build / "views" / "lef" / "probes.lef").read_text()
    assert "MACRO hc_probe_inv" in lef and "MACRO hc_tap" in lef and "MACRO hc_floating" not in lef
    assert "CLASS CORE WELLTAP" in lef
    assert [p.name for p in (folder / "build").iterdir()] == ["probes"]


def test_failed_probe_leaves_no_layout(tmp_path):
    folder = project(tmp_path, INVERTER)
    assert run(folder) == 0
    gds = folder / "build" / "probes" / "gds" / "hc_probe_inv.gds"
    assert gds.is_file()
    shutil.copy(CASES / "garbled.spice", folder / "tests" / "cases" / "hc_probe_inv.spice")
    assert run(folder) == 0
    assert not gds.exists()
    assert (folder / "build" / "probes" / "misses.txt").read_text().startswith("hc_probe_inv\tNetlistError\t")


def test_partial_run_leaves_the_lists_and_other_probes_alone(tmp_path):
    folder = project(tmp_path, INVERTER + FLOATING + NAND2)
    assert run(folder) == 0
    build = folder / "build" / "probes"
    lists = [(build / name).read_text() for name in ("misses.txt", "cells.json")]
    assert run(folder, "hc_probe_inv") == 0
    assert [(build / name).read_text() for name in ("misses.txt", "cells.json")] == lists
    lef = (build / "views" / "lef" / "probes.lef").read_text()
    assert [line for line in lef.splitlines() if line.startswith("MACRO")] == [
        "MACRO hc_tap", "MACRO hc_probe_inv", "MACRO hc_probe_nand2"]
    assert run(folder, "hc_nothing") == 1


def test_missing_probe_list_fails(tmp_path):
    assert run(project(tmp_path, None)) == 1
    assert not (tmp_path / "project" / "build" / "probes").exists()


@pytest.mark.parametrize("listed", [
    "[[cell]\nname = 'x'",
    "",
    INVERTER.replace('class = "CORE"\n', ""),
    INVERTER.replace('class = "CORE"\n', 'class = "CORE"\nsize = 2\n'),
    INVERTER + INVERTER,
    INVERTER.replace('"hc_probe_inv"', '"hc_tap"'),
    INVERTER.replace('inputs = ["A"]', 'inputs = "A"'),
])
def test_garbled_probe_list_fails(tmp_path, listed):
    assert run(project(tmp_path, listed)) == 1
    assert not (tmp_path / "project" / "build" / "probes").exists()


def test_probe_list_names_existing_netlists():
    with open(CASES / "probes.toml", "rb") as handle:
        listed = tomllib.load(handle)["cell"]
    assert len(listed) >= 12
    for probe in listed:
        assert (PROJECT / probe.get("schematic", f"tests/cases/{probe['name']}.spice")).is_file(), probe["name"]


PROBES = tomllib.loads((CASES / "probes.toml").read_text())["cell"]
TEMPLATE = derive(rules.load(), driver.Project(PROJECT).library()["template"])


def probe_fingers(entry):
    circuit = read_spice(PROJECT / entry.get("schematic", f"tests/cases/{entry['name']}.spice"), entry["name"])
    return circuit, driver.column_options(circuit, TEMPLATE)


# probes past the first class of limits are solved by bench-place and the probe run only
SMALL = [entry for entry in PROBES if len(probe_fingers(entry)[1]) <= LIMITS[0].fingers]


def test_large_probes_are_in_the_list():
    assert {entry["name"] for entry in PROBES} - {entry["name"] for entry in SMALL} >= {
        "hc_probe_buf16", "hc_probe_dffr", "hc_probe_th34_static", "hc_probe_ao24_static", "hc_th34w22_static"}


@pytest.mark.parametrize("entry", SMALL, ids=[entry["name"] for entry in SMALL])
def test_probe_placement_matches_exhaustive_search(entry):
    circuit, found = probe_fingers(entry)
    solved = place(circuit, found, TEMPLATE.pitches, spread_conflicts=0)
    assert solved.verdict == "OPTIMAL"
    assert width_bound(circuit, found, TEMPLATE.pitches) <= solved.sites

    # the exhaustive comparison covers probes of eight columns or fewer
    if len(solved.slots) <= 8:
        assert solved.sites == search(circuit, found, Spacing.from_template(TEMPLATE)).sites


# the planted sharing-sign fault of the probe sign-off

def test_sharing_sign_fault_still_draws_the_nand(tmp_path, kit_table):
    # the kit's DRC can only judge the fault while the generator still writes the probe
    assert shutil.which("patch"), "patch is not installed"
    copy = tmp_path / "copy"
    shutil.copytree(PROJECT / "holdcell", copy / "holdcell", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(PROJECT / "cells", copy / "cells")
    shutil.copytree(CASES, copy / "tests" / "cases")
    patch = PROJECT / "tests" / "faults" / "sharing_gap_sign.patch"
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    done = subprocess.run([sys.executable, "-m", "holdcell", "probes", "hc_probe_nand2"], cwd=copy,
                          env=dict(os.environ, PYTHONPATH=str(copy)), capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "probes: 1 of 1 closed" in done.stdout and "miss:" not in done.stdout, done.stdout

    # B stands in two columns, so the cell is a site wider than the clean 5
    layout = db.Layout()
    layout.read(str(copy / "build" / "probes" / "gds" / "hc_probe_nand2.gds"))
    outline = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*read_layer_map()["prBoundary.drawing"])))
    site = derive(kit_table, driver.Project(PROJECT).library()["template"]).site_width
    assert outline.bbox().width() == 6 * site


# placement benchmark

def bench(folder, *names):
    return driver.main(["bench-place", *names, "--root", str(folder)])


def test_bench_table(tmp_path):
    folder = project(tmp_path, INVERTER + NAND2)
    assert bench(folder, "hc_probe_inv", "hc_probe_nand2") == 0
    lines = (folder / "build" / "bench_place.tsv").read_text().splitlines()
    assert lines[0].split("\t") == list(driver.BENCH_HEADER)
    rows = {line.split("\t")[0]: dict(zip(driver.BENCH_HEADER, line.split("\t"))) for line in lines[1:]}
    assert list(rows) == ["hc_probe_inv", "hc_probe_nand2"]

    # one column of 2 x 650 dbu is 2.7 so 3 sites. The NAND shares Y with a contact on P
    # and n1 without one on N: 2 x 650 + 830 = 2130 dbu, 4.4 so 5 sites, and each gate
    # gives a P column, an N column and a pair.
    expected = {"hc_probe_inv": ("2", "2", "3", "1", "3", "3"), "hc_probe_nand2": ("4", "4", "6", "2", "5", "5")}
    for name, fixed in expected.items():
        row = rows[name]
        assert (row["devices"], row["fingers"], row["candidates"], row["columns"], row["sites"], row["bound"]) == fixed
        assert (row["verdict"], row["width limit"]) == ("OPTIMAL", str(LIMITS[0].width))
        assert int(row["conflicts"]) >= 0 and float(row["seconds"]) >= 0


def test_bench_with_an_unreadable_netlist_fails(tmp_path, capsys):
    listed = INVERTER + GARBLED.replace('"hc_inv_x1"', '"hc_probe_garbled"')
    folder = project(tmp_path, listed)
    assert bench(folder, "hc_probe_garbled", "hc_probe_inv") == 1
    assert "not measured: hc_probe_garbled" in capsys.readouterr().out
    lines = (folder / "build" / "bench_place.tsv").read_text().splitlines()
    assert [line.split("\t")[0] for line in lines[1:]] == ["hc_probe_inv"]


def test_bench_of_an_unknown_cell_or_without_a_probe_list_fails(tmp_path):
    assert bench(project(tmp_path / "one", INVERTER), "hc_nothing") == 1
    assert bench(project(tmp_path / "two", None)) == 1
    assert not (tmp_path / "one" / "project" / "build").exists()
