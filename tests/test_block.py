import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from holdcell import __main__ as driver

PROJECT = Path(__file__).resolve().parents[1]
DESIGN = "ncl_central"
TYPICAL = "holdcell_typ_3p3V_25C.lib"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TECH_LEF = Path(PDK_ROOT) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def environment(kit=True):
    # the scripts run from copies of the project that hold no holdcell package
    values = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    values["PYTHONPATH"] = str(PROJECT)
    return dict(values, PDK_ROOT=PDK_ROOT) if kit else values


def openroad(script, cwd=None, kit=True):
    tool = shutil.which("openroad")
    assert tool, "openroad is not on PATH"
    return subprocess.run([tool, "-exit", "-no_init", "-no_splash", str(script)], cwd=cwd, capture_output=True,
                          text=True, env=environment(kit))


def python(script, root, kit=True):
    return subprocess.run([sys.executable, str(script), "--root", str(root)], capture_output=True, text=True,
                          env=environment(kit))


def flow(root, kit=True):
    return openroad(root / "block" / "flow.tcl", cwd=root, kit=kit)


def project_copy(tmp_path, source):
    root = tmp_path / "project"
    shutil.copytree(source, root)
    return root


# a project with the cells drawn and a stand-in for the typical Liberty, before the flow
@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    root = tmp_path_factory.mktemp("block") / "project"
    shutil.copytree(PROJECT / "cells", root / "cells")
    shutil.copytree(PROJECT / "block", root / "block")
    project = driver.Project(root)
    assert driver.draw(project, []) == 0
    assert driver.lef(project) == 0
    assert (root / "build" / "misses.txt").read_text() == ""
    (root / "build" / "views" / "lib").mkdir(parents=True)
    shutil.copy(PROJECT / "tests" / "cases" / "block_typ.lib", root / "build" / "views" / "lib" / TYPICAL)
    return root


@pytest.fixture(scope="module")
def routed(cells, tmp_path_factory):
    root = tmp_path_factory.mktemp("routed") / "project"
    shutil.copytree(cells, root)
    run = flow(root)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    return root, run.stdout


# DEF

def section(text, name):
    body = re.search(rf"^{name} \d+ ;(.*?)^END {name}", text, re.M | re.S)
    assert body, f"no {name}"
    return [entry.split() for entry in body[1].split(";") if entry.strip()]


def rows(text):
    return [(words[2], int(words[3]), int(words[4]), int(words[7]), int(words[11]))
            for words in (line.split() for line in text.splitlines() if line.startswith("ROW "))]


def components(text):
    """(name, master, x, y) of every instance."""
    found = []
    for words in section(text, "COMPONENTS"):
        at = words.index("(")
        found.append((words[1], words[2], int(words[at + 1]), int(words[at + 2])))
    return found


def tap_positions(text, y):
    return sorted(x for _, master, x, at in components(text) if master == "hc_tap" and at == y)


def followpin_widths(text):
    return {int(width) for words in section(text, "SPECIALNETS")
            for width in re.findall(r"(?:NEW|ROUTED) Metal1 (\d+) \+ SHAPE FOLLOWPIN", " ".join(words))}


def template(root):
    return json.loads((root / "build" / "template.json").read_text())


def test_block_is_routed_with_taps_rails_and_fill(routed):
    root, log = routed
    out = root / "build" / "block"
    assert "route: no violation" in log and "fill: 4 rows full" in log
    text = (out / f"{DESIGN}.def").read_text()
    values = template(root)

    found = rows(text)
    assert len(found) == 4 and {site for site, *_ in found} == {"HvSite"}
    masters = {master for _, master, _, _ in components(text)}
    ncl = {"hc_th22_static_x1", "hc_th22_semistatic_x1", "hc_th22_loop_x1", "hc_th34w22_static_x1",
           "hc_th34w22_semistatic_x1", "hc_th34w22_loop_x1", "hc_inv_x4", "hc_th22_semistatic_x4",
           "hc_th22_loop_x4"}
    core = {"hc_buf_x2", "hc_tiehi", "hc_tielo"}
    assert {"hc_inv_x1", "hc_tap", "hc_fill_x2"} | ncl | core <= masters <= {"hc_inv_x1", "hc_tap", "hc_fill_x1",
                                                                              "hc_fill_x2"} | ncl | core
    assert sum(master == "hc_inv_x1" for _, master, _, _ in components(text)) == 22
    assert sum(master == "hc_inv_x4" for _, master, _, _ in components(text)) == 1
    assert all(sum(master == name for _, master, _, _ in components(text)) == 1 for name in core)

    # Metal1 follow-pins of the template's rail width, taps at both ends of every row
    assert followpin_widths(text) == {values["rail_width"]}
    for _, x, y, sites, step in found:
        taps = tap_positions(text, y)
        assert taps[0] == x and taps[-1] == x + sites * step - values["tap_width"]
        assert max(b - a for a, b in zip(taps, taps[1:])) <= values["tap_distance"]
    for suffix in ("odb", "v"):
        assert (out / f"{DESIGN}.{suffix}").stat().st_size > 0


def straps(text):
    """(net, x, width) of every Metal4 stripe."""
    found = []
    for words in section(text, "SPECIALNETS"):
        line = " ".join(words)
        for width, x in re.findall(r"(?:ROUTED|NEW) Metal4 (\d+) \+ SHAPE STRIPE \( (\d+) \d+ \)", line):
            found.append((words[1], int(x), int(width)))
    return found


def test_straps_stand_over_the_end_taps_only(routed):
    # the via stack from a strap lands Metal2 across each rail, closer than M2.b to a cell's own Metal2
    root, _ = routed
    text = (root / "build" / "block" / f"{DESIGN}.def").read_text()
    values = template(root)
    _, x, _, sites, step = rows(text)[0]
    found = sorted(straps(text), key=lambda strap: strap[1])
    assert [net for net, _, _ in found] == ["VSS", "VDD"]
    ends = (x, x + sites * step - values["tap_width"])
    for (_, centre, width), left in zip(found, ends):
        assert left <= centre - width // 2 and centre + width // 2 <= left + values["tap_width"]
    for _, _, y, _, _ in rows(text):
        assert tap_positions(text, y)[0] == ends[0] and tap_positions(text, y)[-1] == ends[1]


def test_tap_distance_and_rail_width_come_from_the_template(cells, tmp_path):
    root = project_copy(tmp_path, cells)
    path = root / "build" / "template.json"
    values = json.loads(path.read_text())
    # the widest cell, hc_th22_loop_x4 at 14.88 um, must still fit between two taps
    values.update(tap_distance=18000, rail_width=250)
    path.write_text(json.dumps(values, indent=1, sort_keys=True) + "\n")
    run = flow(root)
    assert run.returncode == 0, run.stdout[-3000:]
    assert "no two taps more than 18.000 um apart" in run.stdout
    text = (root / "build" / "block" / f"{DESIGN}.def").read_text()
    assert followpin_widths(text) == {250}
    for _, x, y, sites, step in rows(text):
        taps = tap_positions(text, y)
        assert len(taps) >= 3 and max(b - a for a, b in zip(taps, taps[1:])) <= 18000


@pytest.mark.parametrize("missing, message", [
    ("build/views/lef/holdcell.lef", "cell LEF"),
    (f"build/views/lib/{TYPICAL}", "typical Liberty"),
    ("build/template.json", "row template"),
    (f"block/{DESIGN}.v", "netlist"),
])
def test_flow_fails_on_a_missing_input(cells, tmp_path, missing, message):
    root = project_copy(tmp_path, cells)
    (root / missing).unlink()
    stale = root / "build" / "block" / f"{DESIGN}.odb"
    stale.parent.mkdir(parents=True, exist_ok=True)
    stale.write_text("earlier build")
    run = flow(root)
    assert run.returncode != 0
    assert f"{message} {root / missing} is missing" in run.stdout + run.stderr
    assert not stale.exists()


@pytest.mark.parametrize("change", [
    lambda values: values.pop("tap_distance"),
    lambda values: values.update(tap_distance="39000"),
    lambda values: values.update(tap_distance=39.0),
])
def test_flow_fails_on_a_template_without_the_tap_distance(cells, tmp_path, change):
    root = project_copy(tmp_path, cells)
    path = root / "build" / "template.json"
    values = json.loads(path.read_text())
    change(values)
    path.write_text(json.dumps(values, indent=1, sort_keys=True) + "\n")
    run = flow(root)
    assert run.returncode != 0
    assert "build/template.json has no tap_distance" in run.stdout + run.stderr


def test_every_step_fails_without_the_kit(routed, tmp_path):
    root = project_copy(tmp_path, routed[0])
    run = flow(root, kit=False)
    assert run.returncode != 0 and "flow: PDK_ROOT is not set" in run.stdout + run.stderr
    assert not (root / "build" / "block" / f"{DESIGN}.odb").exists()
    shutil.copytree(routed[0] / "build" / "block", root / "build" / "block", dirs_exist_ok=True)
    for script in ("stream.py", "picture.py"):
        run = python(root / "block" / script, root, kit=False)
        assert run.returncode == 1 and "PDK_ROOT is not set" in run.stderr


# stream and picture

def test_stream_holds_every_cell_as_drawn(routed, tmp_path):
    root = project_copy(tmp_path, routed[0])
    run = python(root / "block" / "stream.py", root)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(root / "build" / "block" / f"{DESIGN}.gds"))
    assert [cell.name for cell in layout.top_cells()] == [DESIGN]
    for name in ("hc_inv_x1", "hc_tap", "hc_fill_x2", "hc_th22_static_x1", "hc_th22_semistatic_x1",
                 "hc_th22_loop_x1", "hc_th34w22_static_x1", "hc_th34w22_semistatic_x1", "hc_th34w22_loop_x1",
                 "hc_buf_x2", "hc_tiehi", "hc_tielo", "hc_inv_x4", "hc_th22_semistatic_x4", "hc_th22_loop_x4"):
        drawn = db.Layout()
        drawn.read(str(root / "build" / "gds" / f"{name}.gds"))
        for index in drawn.layer_indexes():
            info = drawn.get_info(index)
            mine = db.Region(drawn.top_cell().begin_shapes_rec(index))
            theirs = db.Region(layout.cell(name).begin_shapes_rec(layout.layer(info.layer, info.datatype)))
            assert (mine ^ theirs).is_empty(), (name, str(info))

    # pins on Metal2 and Metal4 pin and text layers
    texts = {(layout.get_info(index).layer, layout.get_info(index).datatype): sorted(
        shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text())
        for index in layout.layer_indexes()}
    assert texts[(10, 25)] == ["a", "b", "c", "y0", "y1", "y2", "y3", "y4", "y5", "y6", "y7"]
    assert texts[(50, 25)] == ["VDD", "VSS"]

    run = python(root / "block" / "picture.py", root)
    assert run.returncode == 0, run.stderr
    assert (root / "build" / "block" / f"{DESIGN}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_stream_fails_on_a_missing_cell_gds(routed, tmp_path):
    root = project_copy(tmp_path, routed[0])
    (root / "build" / "gds" / "hc_tap.gds").unlink()
    stale = root / "build" / "block" / f"{DESIGN}.gds"
    stale.write_text("earlier build")
    run = python(root / "block" / "stream.py", root)
    assert run.returncode == 1
    assert f"no GDS of a cell that the block places: {root / 'build' / 'gds' / 'hc_tap.gds'}" in run.stderr
    assert not stale.exists()


def test_stream_fails_on_a_gds_of_another_cell(routed, tmp_path):
    root = project_copy(tmp_path, routed[0])
    layout = db.Layout()
    layout.read(str(root / "build" / "gds" / "hc_tap.gds"))
    layout.top_cell().name = "hc_other"
    layout.write(str(root / "build" / "gds" / "hc_tap.gds"))
    run = python(root / "block" / "stream.py", root)
    assert run.returncode == 1
    assert "holds no layout of hc_tap" in run.stderr


@pytest.mark.parametrize("change, message", [
    (lambda text: None, "DEF"),
    (lambda text: re.sub(r"^COMPONENTS.*?^END COMPONENTS\n", "", text, flags=re.M | re.S), "has no COMPONENTS"),
])
def test_stream_fails_on_a_missing_or_garbled_def(routed, tmp_path, change, message):
    root = project_copy(tmp_path, routed[0])
    path = root / "build" / "block" / f"{DESIGN}.def"
    text = change(path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    run = python(root / "block" / "stream.py", root)
    assert run.returncode == 1 and message in run.stderr


def test_picture_fails_without_the_block_gds(routed, tmp_path):
    root = project_copy(tmp_path, routed[0])
    (root / "build" / "block" / f"{DESIGN}.gds").unlink(missing_ok=True)
    run = python(root / "block" / "picture.py", root)
    assert run.returncode == 1 and "is missing; run make block first" in run.stderr


# the top module, named once

def test_block_design_file_names_the_top_module():
    assert (PROJECT / "block" / "design.txt").read_text().strip() == DESIGN


def test_flow_stream_and_picture_follow_the_design_file(routed, tmp_path):
    root = project_copy(tmp_path, routed[0])
    netlist = (root / "block" / f"{DESIGN}.v").read_text()
    (root / "block" / "ncl_other.v").write_text(netlist.replace(f"module {DESIGN} ", "module ncl_other "))
    (root / "block" / "design.txt").write_text("ncl_other\n")
    run = flow(root)
    assert run.returncode == 0, run.stdout[-3000:]
    for script in ("stream.py", "picture.py"):
        run = python(root / "block" / script, root)
        assert run.returncode == 0, run.stderr
    for suffix in ("def", "odb", "v", "gds", "png"):
        assert (root / "build" / "block" / f"ncl_other.{suffix}").stat().st_size > 0


@pytest.mark.parametrize("text", [None, "", "ncl central\n"])
def test_missing_or_garbled_design_file_stops_every_step(routed, tmp_path, text):
    root = project_copy(tmp_path, routed[0])
    path = root / "block" / "design.txt"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    message = "is missing" if text is None else "names no module"
    run = flow(root)
    assert run.returncode != 0
    assert "design.txt" in run.stdout + run.stderr
    assert text is None or message in run.stdout + run.stderr
    for script in ("stream.py", "picture.py"):
        run = python(root / "block" / script, root)
        assert run.returncode == 1
        assert "design.txt" in run.stderr and message in run.stderr


# the flow's own checks, on one row of 84 sites (40.32 um) from x 0

CHECKS = PROJECT / "block" / "checks.tcl"


def check(cells, tmp_path, body, rows=1):
    netlist = tmp_path / "empty.v"
    netlist.write_text("module empty ();\nendmodule\n")
    script = tmp_path / "case.tcl"
    script.write_text(f"""
read_lef {TECH_LEF}
read_lef {cells / 'build' / 'views' / 'lef' / 'holdcell.lef'}
read_verilog {netlist}
link_design empty
initialize_floorplan -site HvSite -die_area {{0 0 40.32 {rows * 5.46}}} -core_area {{0 0 40.32 {rows * 5.46}}}
source {CHECKS}
set block [ord::get_db_block]
proc put {{master x {{row 0}}}} {{
    set inst [odb::dbInst_create [ord::get_db_block] [[ord::get_db] findMaster $master] $master.$row.$x]
    $inst setLocation [expr {{$x * 480}}] [expr {{$row * 5460}}]
    $inst setPlacementStatus PLACED
}}
{body}
""")
    return openroad(script)


def row_of_taps(*sites):
    return "\n".join(f"put hc_tap {x}" for x in sites)


def test_taps_exactly_at_the_distance_pass_and_one_nm_past_fails(cells, tmp_path):
    # taps at sites 0, 40 and 82: 19.2 and 20.16 um apart, the last one ending the row
    taps = row_of_taps(0, 40, 82)
    run = check(cells, tmp_path, taps + "\ncheck_taps hc_tap 20160")
    assert run.returncode == 0, run.stdout + run.stderr
    run = check(cells, tmp_path, taps + "\ncheck_taps hc_tap 20159")
    assert run.returncode != 0
    assert "row ROW_0 has hc_tap at 19.200 and 39.360 um, more than 20.159 um apart" in run.stdout + run.stderr


def test_taps_placed_out_of_order_are_measured_along_the_row(cells, tmp_path):
    run = check(cells, tmp_path, row_of_taps(82, 0, 40) + "\ncheck_taps hc_tap 20159")
    assert run.returncode != 0 and "19.200 and 39.360 um" in run.stdout + run.stderr


@pytest.mark.parametrize("sites, message", [
    ((1, 82), "row ROW_0 starts at 0.000 um, its first hc_tap at 0.480 um"),
    ((0, 81), "row ROW_0 ends at 40.320 um, its last hc_tap at 39.840 um"),
    ((), "row ROW_0 has no hc_tap"),
])
def test_row_without_a_tap_at_an_end_fails(cells, tmp_path, sites, message):
    run = check(cells, tmp_path, row_of_taps(*sites) + "\ncheck_taps hc_tap 39000")
    assert run.returncode != 0 and message in run.stdout + run.stderr


def test_every_row_is_checked(cells, tmp_path):
    run = check(cells, tmp_path, row_of_taps(0, 41, 82) + "\ncheck_taps hc_tap 39000", rows=2)
    assert run.returncode != 0 and "row ROW_1 has no hc_tap" in run.stdout + run.stderr


def fills(first, last):
    return "\n".join(f"put hc_fill_x1 {x}" for x in range(first, last))


def test_full_row_passes_and_one_empty_site_fails(cells, tmp_path):
    run = check(cells, tmp_path, fills(0, 84) + "\ncheck_rows_full")
    assert run.returncode == 0, run.stdout + run.stderr
    for empty, where in ((0, "0.000 to 0.480"), (41, "19.680 to 20.160"), (83, "39.840 to 40.320")):
        run = check(cells, tmp_path, fills(0, empty) + "\n" + fills(empty + 1, 84) + "\ncheck_rows_full")
        assert run.returncode != 0 and f"row ROW_0 is empty from {where} um" in run.stdout + run.stderr


@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_a_cell_inside_a_wider_one_does_not_shorten_the_filled_span(cells, tmp_path, order):
    # a tap at sites 0 and 1 and a one-site fill over site 0 reach 0.96 um, whatever their order
    pair = ["put hc_tap 0", "put hc_fill_x1 0"]
    if order == "narrow first":
        pair.reverse()
    run = check(cells, tmp_path, "\n".join(pair) + "\n" + fills(3, 84) + "\ncheck_rows_full")
    assert run.returncode != 0 and "row ROW_0 is empty from 0.960 to 1.440 um" in run.stdout + run.stderr


@pytest.mark.parametrize("report, passes", [
    (None, False),
    ("", True),
    ("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n", False),
])
def test_route_violations_are_read_from_the_report(cells, tmp_path, report, passes):
    path = tmp_path / "route.drc"
    if report is not None:
        path.write_text(report)
    run = check(cells, tmp_path, f"check_route_violations {path}")
    assert (run.returncode == 0) == passes, run.stdout + run.stderr
    if report is None:
        assert "was not written" in run.stdout + run.stderr
