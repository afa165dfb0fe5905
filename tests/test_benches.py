import csv
import json
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from holdcell import __main__ as driver
from holdcell import characterise, keeper, ncl
from holdcell.netlist import read_spice
from holdcell.template import derive

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "holdcell.toml"
LIMITS = ROOT / "signoff" / "holdcell.limits.toml"
CELL = "hc_th22_semistatic_x1"
BENCH = "semistatic_write"
FLIP = "tests/cases/semistatic_flip.sp"
FIGURES = {"vm": "semistatic_write.vm", "reset_margin": "semistatic_write.reset_margin",
           "set_margin": "semistatic_write.set_margin", "vm_loop": "flip.vm_loop",
           "reset_before": "flip.reset_before", "reset_after": "flip.reset_after",
           "set_before": "flip.set_before", "set_after": "flip.set_after"}

# the drive 4 semi-static gate, on its own copy of the 2-of-2 deck
CELL_X4 = "hc_th22_semistatic_x4"
BENCH_X4 = "semistatic_write_x4"
FIGURES_X4 = {name: f"{BENCH_X4}.{name}" for name in ("vm", "reset_margin", "set_margin")}

# the 3W22-of-4 deck, with a set margin for each product of the set function
CELL_3W22 = "hc_th34w22_semistatic_x1"
BENCH_3W22 = "semistatic_write_3w22"
PRODUCTS = ("ab", "ac", "ad", "bc", "bd")
FIGURES_3W22 = {name: f"{BENCH_3W22}.{name}" for name in
                ("vm", "reset_margin", "set_margin", *(f"set_margin_{product}" for product in PRODUCTS))}


def configured(table, name):
    entries = [entry for entry in tomllib.loads(CONFIG.read_text()).get(table, []) if entry.get("name") == name]
    assert len(entries) == 1, f"signoff/holdcell.toml needs exactly one [[{table}]] {name}"
    return entries[0]


def corners():
    return {entry["process"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def toml_table(header, entry):
    return "\n".join([header, *(f"{key} = {json.dumps(value)}" for key, value in entry.items())]) + "\n"


@pytest.fixture(scope="module")
def measure(tmp_path_factory):
    """Run the configured bench row and the transient writes through signoff on a stand-in schematic."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not installed")
    bench, row = configured("bench", BENCH), configured("spec", BENCH)
    found = {}

    def run(case, text=None):
        """A 2-of-2 stand-in or the committed cell by name; with text, that schematic of the
        3W22-of-4 cell under the name case, judged by its own bench."""
        if case in found:
            return found[case]
        project = tmp_path_factory.mktemp(case)
        if case == "committed_x4":
            cell, ports, figures = CELL_X4, "A B Q VDD VSS", FIGURES_X4
            benches, rows = [configured("bench", BENCH_X4)], [configured("spec", BENCH_X4)]
            schematic = ROOT / "cells" / f"{CELL_X4}.spice"
            sources = (LIMITS, ROOT / benches[0]["deck"], schematic)
        elif text is None:
            cell, ports, benches, figures = CELL, "A B Q VDD VSS", [bench, {"name": "flip", "deck": FLIP}], FIGURES
            schematic = ROOT / "cells" / f"{CELL}.spice" if case == "committed" else CASES / f"{case}.spice"
            sources = (LIMITS, ROOT / bench["deck"], ROOT / FLIP, schematic)
            rows = [row]
        else:
            cell, ports, figures = CELL_3W22, "A B C D Q VDD VSS", FIGURES_3W22
            benches, rows = [configured("bench", BENCH_3W22)], [configured("spec", BENCH_3W22)]
            schematic = ROOT / "cells" / f"{CELL_3W22}.spice"
            sources = (LIMITS, ROOT / benches[0]["deck"])
            (project / "cells").mkdir()
            (project / "cells" / schematic.name).write_text(text)
        for source in sources:
            target = project / source.relative_to(ROOT)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target)

        # the project's own benches and rows, with figures of the decks as stretch rows
        parts = ['include = "signoff/holdcell.limits.toml"\n',
                 toml_table("[library]", {"cells": [cell], "schematic": str(schematic.relative_to(ROOT))}),
                 toml_table("[[cell]]", {"name": cell, "ports": ports})]
        parts += [toml_table("[[bench]]", entry) for entry in benches]
        parts += [toml_table("[[spec]]", entry) for entry in rows]
        parts += [toml_table("[[spec]]", {"name": name, "figure": figure, "stretch": True, "unit": "V"})
                  for name, figure in figures.items()]
        (project / "signoff" / "bench.toml").write_text("\n".join(parts))

        environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
        done = subprocess.run(["signoff", "run", "signoff/bench.toml", "--only", "spec"], cwd=project, env=environment,
                              capture_output=True, text=True)
        report = project / "build" / "signoff" / "bench" / "report.json"
        assert report.is_file(), f"signoff wrote no report: {done.stdout[-2000:]}{done.stderr[-2000:]}"
        items = {item["name"]: item for item in json.loads(report.read_text())["checks"]["spec"]["items"]}
        names = {entry["name"]: process for process, entry in corners().items()}
        values = {}
        with open(project / "build" / "signoff" / "bench" / "spec" / "values.csv", newline="") as table:
            for line in csv.DictReader(table):
                values[line["row"], names[line["where"]]] = float(line["value"])
        found[case] = items, values
        return found[case]

    return run


def judged(items):
    return items[f"{BENCH}/schematic"]["status"]


# the configured row on the stand-ins

def test_recommended_keeper_meets_the_row(measure):
    items, values = measure("semistatic_keeper")
    assert judged(items) == "pass", items[f"{BENCH}/schematic"]["text"]
    assert set(corners()) <= {process for row, process in values if row == BENCH}


def test_row_limit_one_grid_step(measure):
    # keeper widths 0.350 and 0.355 um put the slow corner's margin either side of 0.33 V
    items, values = measure("semistatic_keeper_limit")
    assert judged(items) == "pass"
    assert 0.33 < values[BENCH, "ss"] < 0.35
    items, values = measure("semistatic_keeper_past_limit")
    assert judged(items) == "fail"
    assert 0.30 < values[BENCH, "ss"] < 0.33


def test_weaker_write_sets_the_figure(measure):
    for case, weaker, stronger in (("semistatic_keeper", "reset_margin", "set_margin"),
                                   ("semistatic_keeper_set_edge", "set_margin", "reset_margin")):
        _, values = measure(case)
        for process in corners():
            assert values[weaker, process] < values[stronger, process] - 0.1, case
            assert values[BENCH, process] == pytest.approx(values[weaker, process], abs=1e-5), case


# a second method: the switching point of a self-biased inverter, and transient writes

def test_switching_point_equals_self_biased_inverter(measure):
    _, values = measure("semistatic_keeper")
    for process in corners():
        assert values["vm", process] == pytest.approx(values["vm_loop", process], abs=2e-3)
        assert 0.3 < values["vm", process] / corners()[process]["vdd"] < 0.6


def flipped(values, process, write):
    vdd = corners()[process]["vdd"]
    before, after = values[f"{write}_before", process], values[f"{write}_after", process]
    held_high = write == "reset"
    assert (before > 0.9 * vdd) if held_high else (before < 0.1 * vdd), "the write did not start from the held state"
    if (after < 0.1 * vdd) if held_high else (after > 0.9 * vdd):
        return True
    assert (after > 0.9 * vdd) if held_high else (after < 0.1 * vdd), f"Q settled between the rails: {after} V"
    return False


def test_positive_margin_writes_flip(measure):
    _, values = measure("semistatic_keeper")
    for process in corners():
        assert values[BENCH, process] > 0
        assert flipped(values, process, "reset") and flipped(values, process, "set")


# with Q held at its rail the figure is a sufficient test of a write, not an exact one (at ss the
# edge keeper still flips at -0.03 V), so the stronger step is taken well past zero
@pytest.mark.parametrize("edge, stronger, write", [
    ("semistatic_keeper_edge", "semistatic_keeper_edge_stronger", "reset"),
    ("semistatic_keeper_set_edge", "semistatic_keeper_set_stronger", "set"),
])
def test_one_step_stronger_keeper_holds(measure, edge, stronger, write):
    _, values = measure(edge)
    assert values[f"{write}_margin", "tt"] > 0
    assert flipped(values, "tt", write)

    _, values = measure(stronger)
    assert values[f"{write}_margin", "tt"] < -0.3
    assert not flipped(values, "tt", write)


# missing and garbled measurements

def test_missing_inner_node_fails(measure):
    items, values = measure("semistatic_unnamed_inner")
    assert judged(items) != "pass"
    assert not [key for key in values if key[0] == BENCH]


@pytest.mark.parametrize("case", ["semistatic_stuck_low", "semistatic_stuck_high"])
def test_output_that_never_switches_fails(measure, case):
    items, _ = measure(case)
    assert judged(items) != "pass"


# keeper stacks: the search of holdcell.keeper over the generated schematic

LIBRARY = driver.Project(ROOT).library()
SEMISTATIC = keeper.semistatic_cells(LIBRARY)
SIDES = tuple(keeper.WRITES)

# a 3W22-of-4 gate of the library's sizes, whose RESET has four PMOS in series
TH34W22 = {"name": "hc_th34w22_semistatic_x1", "gate": "th34w22", "topology": "semistatic", "drive": 1,
           "inputs": ["A", "B", "C", "D"], "outputs": {"Q": ""}, "widths": {"set": 1.0, "reset": 2.2},
           "keeper": {"width": 0.305, "pmos": 1, "nmos": 1}}


@pytest.fixture(scope="module")
def bench_setup(kit_table):
    length = derive(kit_table, LIBRARY["template"]).gate_length / 1000
    return length, characterise.corners(LIMITS), keeper.row_limit(CONFIG), characterise.kit()


@pytest.fixture(scope="module")
def searched(bench_setup, tmp_path_factory):
    length, found_corners, limit, kit_setup = bench_setup
    found = {}

    def run(cell):
        if cell["name"] not in found:
            folder = tmp_path_factory.mktemp(cell["name"])
            found[cell["name"]] = keeper.search(LIBRARY, cell, length, found_corners, limit, folder, kit_setup)
        return found[cell["name"]]

    return run


def shorter_misses(bench_setup, cell, stacks, side, folder):
    """Whether the write of that side misses the row at one corner or more with one device less."""
    length, found_corners, limit, kit_setup = bench_setup
    fewer = dict(stacks, **{side: stacks[side] - 1})
    margins = [keeper.measure(LIBRARY, cell, fewer, length, corner, folder / corner.name, kit_setup).margin(side)
               for corner in found_corners]
    return min(margins) < limit, margins


def test_write_rows_share_the_search_limit():
    rows = [entry for entry in tomllib.loads(CONFIG.read_text())["spec"] if entry["name"].startswith(BENCH)]
    assert SEMISTATIC and rows
    assert {(entry["min"], entry["unit"]) for entry in rows} == {(keeper.row_limit(CONFIG), "V")}


@pytest.mark.parametrize("cell", SEMISTATIC, ids=lambda cell: cell["name"])
def test_every_semistatic_cell_is_searched(cell):
    # each semi-static cell has a write row of its own, at the limit that the search reads
    rows = [entry for entry in tomllib.loads(CONFIG.read_text())["spec"] if entry["name"].startswith(BENCH)]
    assert cell["name"] in {entry["cell"] for entry in rows}


@pytest.mark.parametrize("cell", SEMISTATIC, ids=lambda cell: cell["name"])
def test_stated_stacks_are_the_shortest_that_write(cell, searched):
    assert searched(cell).stacks == keeper.stated(LIBRARY, cell)


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("cell", SEMISTATIC, ids=lambda cell: cell["name"])
def test_one_device_shorter_misses_the_row(cell, side, bench_setup, tmp_path):
    stacks = keeper.stated(LIBRARY, cell)
    if stacks[side] == 1:
        # no shorter stack exists, so the side must be the single device
        assert stacks[side] == 1
        return
    missed, margins = shorter_misses(bench_setup, cell, stacks, side, tmp_path)
    assert missed, margins


def test_four_series_pmos_need_three_nmos(searched, bench_setup, tmp_path):
    # two NMOS meet the row at tt but not at ss, so the search must take three
    found = searched(TH34W22)
    assert found.stacks == {"pmos": 1, "nmos": 3}
    _, found_corners, limit, _ = bench_setup
    margins = {corner.process: found.writes[2, 2][corner.name].reset_margin for corner in found_corners}
    assert margins["tt"] >= limit > margins["ss"]
    assert shorter_misses(bench_setup, TH34W22, found.stacks, "nmos", tmp_path)[0]


def test_search_count_without_a_writing_stack_fails(bench_setup, tmp_path):
    length, found_corners, limit, kit_setup = bench_setup
    with pytest.raises(keeper.KeeperError, match="no nmos keeper stack of 1 to 2 devices lets RESET meet"):
        keeper.search(LIBRARY, TH34W22, length, found_corners, limit, tmp_path, kit_setup, most=2)
    with pytest.raises(keeper.KeeperError, match="search count 0"):
        keeper.search(LIBRARY, TH34W22, length, found_corners, limit, tmp_path, kit_setup, most=0)


@pytest.mark.parametrize("cell", SEMISTATIC, ids=lambda cell: cell["name"])
def test_search_agrees_with_the_signoff_row(cell, searched, measure):
    # a second simulation: signoff's own run of each configured deck on the committed schematic
    rows = {CELL: (BENCH, "committed", None),
            CELL_3W22: (BENCH_3W22, "committed_3w22", (ROOT / "cells" / f"{CELL_3W22}.spice").read_text()),
            CELL_X4: (BENCH_X4, "committed_x4", None)}
    assert cell["name"] in rows, f"{cell['name']} has no deck that signoff runs"
    name = {entry.name: entry.process for entry in characterise.corners(LIMITS)}
    bench, case, text = rows[cell["name"]]
    items, values = measure(case, text)
    assert items[f"{bench}/schematic"]["status"] == "pass", items[f"{bench}/schematic"]["text"]
    found = searched(cell)
    for corner, write in found.writes[found.stacks["pmos"], found.stacks["nmos"]].items():
        assert write.set_margin == pytest.approx(values["set_margin", name[corner]], abs=5e-3)
        assert write.reset_margin == pytest.approx(values["reset_margin", name[corner]], abs=5e-3)
        assert write.vm == pytest.approx(values["vm", name[corner]], abs=5e-3)


# the 3W22-of-4 deck on generated stand-ins

def stand_in(nmos=3, narrow=()):
    """The committed 3W22-of-4 schematic with another NMOS keeper stack, or with the SET devices
    named in narrow at 0.5 um."""
    cell = dict(next(c for c in SEMISTATIC if c["name"] == CELL_3W22))
    length = {d.l for d in read_spice(ROOT / "cells" / f"{CELL_3W22}.spice", CELL_3W22).devices}.pop()
    text = ncl.schematic(LIBRARY, keeper.trial(LIBRARY, cell, {"nmos": nmos}, length), length)
    for device in narrow:
        card = next(line for line in text.splitlines() if line.startswith(f"X{device} "))
        assert " sg13_hv_nmos w=1.0u " in card
        text = text.replace(card, card.replace("w=1.0u", "w=0.5u"))
    return text


def test_3w22_row_needs_three_nmos(measure):
    # two NMOS meet the row at tt only, so the row must fail them
    items, values = measure("committed_3w22", stand_in())
    assert items[f"{BENCH_3W22}/schematic"]["status"] == "pass"
    assert min(values[BENCH_3W22, process] for process in corners()) >= 0.33
    items, values = measure("nmos2_3w22", stand_in(nmos=2))
    assert items[f"{BENCH_3W22}/schematic"]["status"] == "fail"
    assert values[BENCH_3W22, "tt"] >= 0.33 > values[BENCH_3W22, "ss"]
    assert values[BENCH_3W22, "ss"] == pytest.approx(values["reset_margin", "ss"], abs=1e-5)


@pytest.mark.parametrize("weak, devices", [("ab", ("MN4", "MN5")), ("bd", ("MN7", "MN9"))],
                         ids=["first_product", "last_product"])
def test_3w22_weakest_set_product_sets_the_figure(measure, weak, devices):
    # with the one product narrow, its margin is the least and sets the figure
    _, values = measure(f"weak_{weak}_3w22", stand_in(narrow=devices))
    for process in corners():
        margins = {product: values[f"set_margin_{product}", process] for product in PRODUCTS}
        assert min(margins, key=margins.get) == weak
        assert all(margins[weak] < value - 0.02 for product, value in margins.items() if product != weak)
        assert values["set_margin", process] == pytest.approx(margins[weak], abs=1e-5)


def test_3w22_missing_inner_node_fails(measure):
    text = stand_in().replace(" qn ", " inner ")
    assert " qn " not in text
    items, values = measure("unnamed_inner_3w22", text)
    assert items[f"{BENCH_3W22}/schematic"]["status"] != "pass"
    assert not [key for key in values if key[0] == BENCH_3W22]


# the search's reading of the bench and of its limit

def log(vm, reset_inner, *set_inner):
    lines = ["  Measurements for DC Analysis", "", f"vm                  =  {vm:e}",
             f"reset_inner         =  {reset_inner:e}"]
    lines += [f"set_inner{number}          =  {value:e}" for number, value in enumerate(set_inner, 1)]
    return "\n".join(lines) + "\n"


def test_margins_from_the_log():
    write = keeper.read_write(log(1.5, 2.9, 0.2), 1)
    assert (write.vm, write.reset_inner, write.set_inner) == (1.5, 2.9, (0.2,))
    assert write.reset_margin == pytest.approx(1.4) and write.set_margin == pytest.approx(1.3)
    assert write.margin("pmos") == write.set_margin and write.margin("nmos") == write.reset_margin


@pytest.mark.parametrize("set_inner", [(0.1, 0.3), (0.3, 0.1)], ids=["weakest_last", "weakest_first"])
def test_weakest_set_product_sets_the_margin(set_inner):
    assert keeper.read_write(log(1.5, 2.9, *set_inner), 2).set_margin == pytest.approx(1.2)


@pytest.mark.parametrize("reset_inner, set_inner, meets", [
    (1.831, 1.169, True), (1.829, 1.169, False), (1.831, 1.171, False), (1.830, 1.170, True),
], ids=["inside", "reset_outside", "set_outside", "at_limit"])
def test_row_limit_just_inside_and_outside(reset_inner, set_inner, meets):
    limit = keeper.row_limit(CONFIG)
    assert limit == configured("spec", BENCH)["min"] == 0.33
    write = keeper.read_write(log(1.5, reset_inner, set_inner), 1)
    margins = {1: {"tt": min(write.set_margin, write.reset_margin)}}
    assert (keeper.shortest(margins, limit) == 1) is meets


@pytest.mark.parametrize("margins", [{"tt": 0.5, "ss": 0.2}, {"tt": 0.2, "ss": 0.5}], ids=["slow_misses", "typical_misses"])
def test_shortest_needs_every_corner(margins):
    assert keeper.shortest({1: margins, 2: {"tt": 0.6, "ss": 0.4}}, 0.33) == 2
    assert keeper.shortest({1: margins}, 0.33) is None


def test_shortest_takes_the_least_length():
    meets = {"tt": 0.5, "ss": 0.4}
    assert keeper.shortest({3: meets, 2: meets, 1: {"tt": 0.1, "ss": 0.1}}, 0.33) == 2
    assert keeper.shortest({1: meets, 2: meets}, 0.33) == 1
    with pytest.raises(keeper.KeeperError, match="no corner"):
        keeper.shortest({1: {}}, 0.33)


@pytest.mark.parametrize("text, products, message", [
    ("", 1, "prints vm 0 times"),
    (log(1.5, 2.9, 0.2).replace("vm ", "vx "), 1, "prints vm 0 times"),
    (log(1.5, 2.9, 0.2), 2, "prints set_inner2 0 times"),
    (log(1.5, 2.9, 0.2) + "vm = 1.4\n", 1, "prints vm 2 times"),
    (log(1.5, 2.9, 0.2).replace("1.500000e+00", "failed"), 1, "vm is 'failed'"),
    (log(1.5, 2.9, 0.2).replace("2.900000e+00", "nan"), 1, "reset_inner is nan"),
], ids=["empty", "no_vm", "one_product_short", "twice", "failed", "nan"])
def test_missing_or_garbled_log_fails(text, products, message):
    with pytest.raises(keeper.KeeperError, match=re.escape(message)):
        keeper.read_write(text, products)


class MissingModels(characterise.Kit):
    def models(self, corner):
        return [f".lib {self.root / 'missing' / 'cornerMOShv.lib'} mos_{corner.process}"]


def test_bench_without_models_fails(bench_setup, tmp_path):
    length, found_corners, _, kit_setup = bench_setup
    cell = SEMISTATIC[0]
    with pytest.raises(keeper.KeeperError, match="ngspice failed"):
        keeper.measure(LIBRARY, cell, keeper.stated(LIBRARY, cell), length, found_corners[0], tmp_path,
                       MissingModels(kit_setup.root))


def test_bench_without_the_kit_fails(bench_setup, tmp_path):
    length, found_corners, _, _ = bench_setup
    cell = SEMISTATIC[0]
    with pytest.raises(keeper.KeeperError, match="spiceinit is missing"):
        keeper.measure(LIBRARY, cell, keeper.stated(LIBRARY, cell), length, found_corners[0], tmp_path,
                       characterise.Kit(tmp_path / "nokit"))


def command_project(root, change=None):
    for folder in ("cells", "signoff"):
        shutil.copytree(ROOT / folder, root / folder)
    if change:
        table = root / "cells" / "library.toml"
        old, new = change
        assert table.read_text().count(old) == 1
        table.write_text(table.read_text().replace(old, new))
    return ["--root", str(root)]


def test_command_accepts_the_stated_stacks(tmp_path, capsys):
    assert keeper.main(command_project(tmp_path)) == 0
    assert "found pmos 1 nmos 1" in capsys.readouterr().out


def test_command_refuses_other_stated_stacks(tmp_path, capsys):
    # two PMOS with the write ratio that they give, so only the search can object
    change = ("keeper = { width = 0.305, pmos = 1, nmos = 1 }\nwrite_ratio = { set = 1.64, reset = 3.61 }",
              "keeper = { width = 0.305, pmos = 2, nmos = 1 }\nwrite_ratio = { set = 3.28, reset = 3.61 }")
    assert keeper.main(command_project(tmp_path, change)) == 1
    out = capsys.readouterr().out
    assert "found pmos 1 nmos 1" in out and "the gate table states pmos 2 nmos 1" in out


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("[[spec", "does not parse"),
    ("", "holds 0 [[spec]] rows"),
    ('[[spec]]\nname = "semistatic_write"\nmin = 0.33\nunit = "V"\n' * 2, "holds 2 [[spec]] rows"),
    ('[[spec]]\nname = "semistatic_write"\nunit = "V"\n', "min None"),
    ('[[spec]]\nname = "semistatic_write"\nmin = "0.33"\nunit = "V"\n', "min '0.33'"),
    ('[[spec]]\nname = "semistatic_write"\nmin = 330\nunit = "mV"\n', "in 'mV'"),
], ids=["missing", "garbled", "no_row", "two_rows", "no_min", "text_min", "millivolts"])
def test_missing_or_garbled_row_fails(text, message, tmp_path):
    path = tmp_path / "holdcell.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(keeper.KeeperError, match=re.escape(message)):
        keeper.row_limit(path)


# tie levels: each tie against the tie_levels row, on stand-in schematics

TIE_BENCH = "tie_levels"
TIES = ("hc_tiehi", "hc_tielo")
TIE_FIGURES = ("high_drop", "low_rise", "level_margin")


@pytest.fixture(scope="module")
def tie_levels(tmp_path_factory):
    """Items and {(figure, process): value} of the tie_levels row, with each tie's schematic as named:
    "committed" or a case of tests/cases."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not installed")
    bench, row = configured("bench", TIE_BENCH), configured("spec", TIE_BENCH)
    found = {}

    def run(high="committed", low="committed"):
        if (high, low) in found:
            return found[high, low]
        project = tmp_path_factory.mktemp(f"tie_{high}_{low}")
        for source in (LIMITS, ROOT / bench["deck"]):
            target = project / source.relative_to(ROOT)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, target)
        (project / "cells").mkdir()
        for cell, case in zip(TIES, (high, low)):
            source = ROOT / "cells" / f"{cell}.spice" if case == "committed" else CASES / f"{case}.spice"
            shutil.copy(source, project / "cells" / f"{cell}.spice")

        parts = ['include = "signoff/holdcell.limits.toml"\n',
                 toml_table("[library]", {"cells": list(TIES), "schematic": "cells/{cell}.spice"})]
        parts += [toml_table("[[cell]]", {"name": cell, "ports": "Y VDD VSS"}) for cell in TIES]
        parts += [toml_table("[[bench]]", bench), toml_table("[[spec]]", row)]
        parts += [toml_table("[[spec]]", {"name": name, "figure": f"{TIE_BENCH}.{name}", "stretch": True, "unit": "V"})
                  for name in TIE_FIGURES if name != "level_margin"]
        (project / "signoff" / "bench.toml").write_text("\n".join(parts))

        environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
        done = subprocess.run(["signoff", "run", "signoff/bench.toml", "--only", "spec"], cwd=project, env=environment,
                              capture_output=True, text=True)
        report = project / "build" / "signoff" / "bench" / "report.json"
        assert report.is_file(), f"signoff wrote no report: {done.stdout[-2000:]}{done.stderr[-2000:]}"
        items = {item["name"]: item for item in json.loads(report.read_text())["checks"]["spec"]["items"]}
        names = {entry["name"]: process for process, entry in corners().items()}
        values = {}
        with open(project / "build" / "signoff" / "bench" / "spec" / "values.csv", newline="") as table:
            for line in csv.DictReader(table):
                figure = "level_margin" if line["row"] == TIE_BENCH else line["row"]
                values[figure, names[line["where"]]] = float(line["value"])
        found[high, low] = items, values
        return found[high, low]

    return run


def tie_judged(items):
    return items[f"{TIE_BENCH}/schematic"]["status"]


def test_committed_ties_meet_the_row(tie_levels):
    items, values = tie_levels()
    assert tie_judged(items) == "pass"
    limit = configured("spec", TIE_BENCH)["min"]
    assert min(values["level_margin", process] for process in corners()) >= limit


def test_margin_is_the_band_less_the_worse_tie(tie_levels):
    _, values = tie_levels()
    for process, corner in corners().items():
        worse = max(values["high_drop", process], values["low_rise", process])
        assert values["level_margin", process] == pytest.approx(0.1 * corner["vdd"] - worse, abs=1e-5)


@pytest.mark.parametrize("high, low, worse", [("tie_weak_high", "committed", "high_drop"),
                                              ("committed", "tie_weak_low", "low_rise")],
                         ids=["weak_high", "weak_low"])
def test_weaker_tie_sets_the_margin_and_misses(tie_levels, high, low, worse):
    items, values = tie_levels(high, low)
    assert tie_judged(items) != "pass"
    for process, corner in corners().items():
        assert values["level_margin", process] == pytest.approx(0.1 * corner["vdd"] - values[worse, process], abs=1e-5)
    assert min(values["level_margin", process] for process in corners()) < configured("spec", TIE_BENCH)["min"]


def test_tie_at_the_other_rail_fails(tie_levels):
    items, values = tie_levels("tie_swapped_high")
    assert tie_judged(items) != "pass"
    assert values["high_drop", "tt"] > 3.0


def test_missing_tie_fails(tie_levels):
    # the tie-high schematic holds a tie-low only
    items, values = tie_levels("tie_weak_low", "committed")
    assert tie_judged(items) != "pass"
    assert not [key for key in values if key[0] == "level_margin"]
