import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
FAULTS = PROJECT / "tests" / "faults"
BENCH = PROJECT / "block" / "tb_ncl_pipe.v"
NETLIST = PROJECT / "block" / "ncl_pipe.v"

# The bench runs on the RTL netlist, never on a routed one: the unit tests build no block. The models come
# from holdcell.verilog with one delay for every arc, because the tests read nothing that the build writes.
GENERATE = """
import sys, tomllib
from pathlib import Path
from holdcell.verilog import arcs, write_model
folder = Path("build/views/verilog")
folder.mkdir(parents=True, exist_ok=True)
with open("cells/library.toml", "rb") as handle:
    cells = tomllib.load(handle)["cell"]
for cell in cells:
    delays = {arc: {"rise": 0.2e-9, "fall": 0.3e-9} for arc in arcs(cell["inputs"], cell["outputs"])}
    write_model(folder / f"{cell['name']}.v", cell["name"], cell["inputs"], cell["outputs"], delays)
"""


def project_copy(root, patch=None):
    for folder in ("holdcell", "cells", "block"):
        shutil.copytree(PROJECT / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__", "build"))
    shutil.copy(PROJECT / "Makefile", root)
    (root / "tests" / "cases").mkdir(parents=True)
    shutil.copy(PROJECT / "tests" / "cases" / "pipe_winner_models.v", root / "tests" / "cases")
    if patch:
        assert shutil.which("patch"), "patch is not installed"
        subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(FAULTS / patch)], cwd=root,
                       check=True, capture_output=True)
    environment = dict(os.environ, PYTHONPATH=str(root))
    subprocess.run([sys.executable, "-c", GENERATE], cwd=root, env=environment, check=True, capture_output=True)
    return root


def bench(root, *variables):
    for tool in ("make", "iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    return subprocess.run(["make", "--no-print-directory", "bench", *variables], cwd=root, capture_output=True,
                          text=True)


def verdict(run, what="bench"):
    """The bench's final line, or the coverage line."""
    lines = [line for line in run.stdout.splitlines() if re.match(r"(PASS|FAIL): ", line)
             and line.startswith(("PASS: coverage", "FAIL: coverage")) == (what == "coverage")]
    return lines[-1] if lines else ""


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    root = project_copy(tmp_path_factory.mktemp("pipe") / "project")
    return root, bench(root)


def test_bench_passes_on_the_pipeline(clean):
    _, run = clean
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert verdict(run).startswith("PASS: 16 handshakes on each channel")
    assert verdict(run, "coverage") == "PASS: coverage: every one of 20 gates set, held at 0 and at 1, and reset"


# the bench reports its longest wait, and a limit just under it must fail where one just over it passes
def test_handshake_limit(clean, tmp_path):
    _, run = clean
    longest = float(re.search(r"longest wait (\d+\.\d+) ns$", verdict(run))[1])
    assert 1.0 < longest < 100.0
    root = project_copy(tmp_path / "project")
    under = bench(root, f"BENCH_FLAGS=-Ptb_ncl_pipe.LIMIT={longest - 0.01:.3f}")
    assert under.returncode != 0
    assert re.match(rf"FAIL: handshake \d+: .* within {longest - 0.01:.0f} ns", verdict(under)), verdict(under)
    over = bench(root, f"BENCH_FLAGS=-Ptb_ncl_pipe.LIMIT={longest + 0.01:.3f}")
    assert over.returncode == 0, verdict(over)
    assert verdict(over).startswith("PASS")


FAULT_REASONS = {
    "swapped_pipe_rail.patch": r"FAIL: token 0: a 0, b 0 gave xor 1, and 0",
    "stuck_pipe_ki.patch": r"FAIL: handshake 0: the outputs did not become complete DATA within 100 ns",
    "th22_model_starts_at_x.patch": r"FAIL: after the NULL phase ko is [01x], q [01]*x[01x]* and hi 1",
}


@pytest.mark.parametrize("patch", sorted(FAULT_REASONS))
def test_fault_fails_the_bench(patch, tmp_path):
    assert (FAULTS / patch).read_text().startswith("Deliberate test bug:")
    run = bench(project_copy(tmp_path / "project", patch))
    assert run.returncode != 0
    assert re.match(FAULT_REASONS[patch], verdict(run)), verdict(run)


def test_missing_model_fails_the_bench(tmp_path):
    root = project_copy(tmp_path / "project")
    (root / "build" / "views" / "verilog" / "hc_th22_loop_x1.v").unlink()
    run = bench(root)
    assert run.returncode != 0
    assert "PASS" not in run.stdout


def test_garbled_model_fails_the_bench(tmp_path):
    root = project_copy(tmp_path / "project")
    model = root / "build" / "views" / "verilog" / "hc_th34w22_loop_x1.v"
    model.write_text(model.read_text().replace("endmodule", "endmodul"))
    run = bench(root)
    assert run.returncode != 0
    assert "PASS" not in run.stdout


def test_missing_netlist_fails_the_bench(tmp_path):
    root = project_copy(tmp_path / "project")
    run = bench(root, "BENCH_NETLIST=build/block/ncl_pipe.v")
    assert run.returncode != 0
    assert "PASS" not in run.stdout


# netlist and token sequence

def instances(text):
    return re.findall(r"^\s*(hc_\w+)\s+(\w+)\s*\(", text, re.M)


def test_pipeline_places_every_library_cell():
    with open(PROJECT / "cells" / "library.toml", "rb") as handle:
        names = {cell["name"] for cell in tomllib.load(handle)["cell"]}
    placed = {master for master, _ in instances(NETLIST.read_text())}
    # taps and fill are placed by the flow
    assert names - placed == {"hc_tap", "hc_fill_x1", "hc_fill_x2"}
    assert placed - names == {"hc_ao24_WINNER_x1", "hc_th23_WINNER_x1", "hc_th34_WINNER_x1"}


def test_token_sequence_holds_every_ordered_pair():
    tokens = [int(value) for _, value in sorted(
        (int(index), value) for index, value in re.findall(r"tokens\[(\d+)\] = (\d);", BENCH.read_text()))]
    assert len(tokens) == 16
    pairs = {(tokens[index], tokens[(index + 1) % len(tokens)]) for index in range(len(tokens))}
    assert pairs == {(first, second) for first in range(4) for second in range(4)}


# gate coverage

def load_coverage():
    spec = importlib.util.spec_from_file_location("block_coverage", PROJECT / "block" / "coverage.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


COVERAGE = load_coverage()

TH22_MODEL = """module hc_th22_static_x1 (A, B, Q);
  input A;
  input B;
  output Q;
  reg IQ;
  initial IQ = 1'b0;
  always @(A or B)
    IQ = (A & B) | IQ & (A | B);
  assign Q = IQ;
endmodule
module hc_inv_x1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
"""
TH22_NETLIST = "  hc_th22_static_x1 g (.A(a), .B(b), .Q(q));\n  hc_inv_x1 u (.A(q), .Y(y));\n"


def vcd(steps):
    """A VCD of tb.dut.g, with steps [(time, {"A" or "B" or "IQ": level})]."""
    lines = ["$timescale 1ps $end", "$scope module tb $end", "$scope module dut $end", "$scope module g $end",
             "$var wire 1 ! A $end", "$var wire 1 \" B $end", "$var reg 1 # IQ $end", "$upscope $end",
             "$upscope $end", "$upscope $end", "$enddefinitions $end"]
    codes = {"A": "!", "B": "\"", "IQ": "#"}
    for time, levels in steps:
        lines.append(f"#{time}")
        lines += [f"{level}{codes[name]}" for name, level in levels.items()]
    return "\n".join(lines) + "\n"


# a 2-of-2 gate through its whole cycle: A first, B sets it, A falls and it holds, B falls and it resets
CYCLE = [(0, {"A": 0, "B": 0, "IQ": 0}), (1000, {"A": 1}), (2000, {"B": 1, "IQ": 1}), (3000, {"A": 0}),
         (4000, {"B": 0, "IQ": 0})]


def test_coverage_of_a_whole_cycle():
    assert COVERAGE.coverage(vcd(CYCLE), TH22_NETLIST, [TH22_MODEL], "tb.dut") == (1, [])


@pytest.mark.parametrize("steps, lacking", [
    # both inputs fall in one step, so the gate never holds at 1
    (CYCLE[:3] + [(3000, {"A": 0, "B": 0, "IQ": 0})], "hold at 1"),
    # both inputs rise in one step, so the gate never holds at 0
    ([CYCLE[0], (1000, {"A": 1, "B": 1, "IQ": 1})] + CYCLE[3:], "hold at 0"),
    (CYCLE[:4], "reset"),
    (CYCLE[:1], "set, hold at 0, hold at 1, reset"),
])
def test_coverage_names_the_missing_event(steps, lacking):
    count, misses = COVERAGE.coverage(vcd(steps), TH22_NETLIST, [TH22_MODEL], "tb.dut")
    assert count == 1
    assert misses == [f"g (hc_th22_static_x1) never saw {lacking}"]


# a stored level that starts unknown makes neither a hold at 0 nor a set
def test_coverage_skips_steps_with_an_unknown_level():
    steps = [(0, {"A": 0, "B": 0, "IQ": "x"}), (1000, {"A": 1}), (2000, {"B": 1, "IQ": 1})] + CYCLE[3:]
    assert COVERAGE.coverage(vcd(steps), TH22_NETLIST, [TH22_MODEL], "tb.dut")[1] == [
        "g (hc_th22_static_x1) never saw set, hold at 0"]


@pytest.mark.parametrize("text, netlist, message", [
    (vcd(CYCLE).replace("$enddefinitions $end", ""), TH22_NETLIST, "no $enddefinitions"),
    (vcd(CYCLE).replace("#3000", "#3e3"), TH22_NETLIST, "garbled time"),
    (vcd(CYCLE).replace("\n1!\n", "\n1?\n"), TH22_NETLIST, "cannot be read"),
    (vcd(CYCLE).replace("IQ $end", "QQ $end"), TH22_NETLIST, "tb.dut.g has no IQ in the VCD"),
    (vcd(CYCLE), "  hc_inv_x1 u (.A(q), .Y(y));\n", "holds no gate with a stored level"),
])
def test_coverage_refuses_a_missing_or_garbled_input(text, netlist, message):
    with pytest.raises(COVERAGE.CoverageError, match=re.escape(message)):
        COVERAGE.coverage(text, netlist, [TH22_MODEL], "tb.dut")


def test_coverage_command_fails_on_a_missing_file(tmp_path):
    netlist = tmp_path / "netlist.v"
    netlist.write_text(TH22_NETLIST)
    model = tmp_path / "model.v"
    model.write_text(TH22_MODEL)
    run = subprocess.run([sys.executable, str(PROJECT / "block" / "coverage.py"), "--vcd", str(tmp_path / "none.vcd"),
                          "--netlist", str(netlist), str(model)], capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.strip() == f"FAIL: coverage: {tmp_path / 'none.vcd'} is missing"


# the bench with both bits of every token applied at once leaves the first completion gate without a hold
def test_bench_without_skew_fails_the_coverage(tmp_path):
    patch = "pipe_bench_without_skew.patch"
    assert (FAULTS / patch).read_text().startswith("Deliberate test bug:")
    run = bench(project_copy(tmp_path / "project", patch))
    assert run.returncode != 0
    assert verdict(run).startswith("PASS: 16 handshakes")
    assert "coverage: s1_done (hc_th34w22_static_x1) never saw hold at 0, hold at 1" in run.stdout
    assert re.fullmatch(r"FAIL: coverage: \d+ of 20 gates never set, held at 0 and at 1, and reset",
                        verdict(run, "coverage"))
