import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from holdcell import characterise as c

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).parent / "faults"
LIMITS = ROOT / "signoff" / "holdcell.limits.toml"
INVERTER = {"name": "hc_inv_x1", "inputs": ["A"], "outputs": {"Y": "~A"}}
TYPICAL = c.corners(LIMITS)[0]

# one grid point near the middle of the table: 200 ps input slew into about four inverter inputs
SLEW, LOAD = 200e-12, 24e-15

# the same waveform read twice, so the figures agree far closer than a factor of 2 or a C·V²
RELATIVE = 0.01
ENERGY_FLOOR = 0.1e-15


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """The schematic with the kit's X cards, which ngspice needs."""
    path = tmp_path_factory.mktemp("netlist") / "hc_inv_x1.spice"
    path.write_text(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / "hc_inv_x1.spice").read_text()))
    return path


def faulty(tmp_path, name, monkeypatch):
    """A copy of the characteriser with a deliberate test bug from tests/faults applied."""
    copy = tmp_path / "copy"
    (copy / "holdcell").mkdir(parents=True)
    shutil.copy(ROOT / "holdcell" / "characterise.py", copy / "holdcell")
    subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(FAULTS / name)], cwd=copy, check=True, capture_output=True)
    module_name = f"faulty_{Path(name).stem}"
    spec = importlib.util.spec_from_file_location(module_name, copy / "holdcell" / "characterise.py")
    module = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, module_name, module)
    spec.loader.exec_module(module)
    return module


# ngspice .meas

def meas(folder, title, lines, names):
    """Run a deck of measurements in its own folder on one thread and read the printed values."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(c.kit().init())
    deck = folder / "meas.sp"
    deck.write_text("\n".join([f"* {title}", *lines]) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "meas.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*error|failed!|not available", log), log[-2000:]
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
    missing = [name for name in names if name not in printed]
    assert not missing, f"{', '.join(missing)} not printed in {folder / 'meas.log'}"
    return {name: float(printed[name]) for name in names}


# one arc of the inverter at one grid point

def arc_times(rising):
    """(start, save, stop) of the measured edge: A rises for a falling output, and
    rises quickly then falls after the load settles for a rising one."""
    start = c.LEAD + (c.settle(LOAD) if rising else 0.0)
    return start, start - c.LEAD / 2, start + c.ramp(SLEW) + c.settle(LOAD)


def arc_second_run(folder, netlist, rising):
    vdd = TYPICAL.vdd
    start, save, stop = arc_times(rising)
    ramp = c.ramp(SLEW)
    if rising:
        quick = c.ramp(c.QUICK_SLEW)
        wave = f"0 0 {c.LEAD:.12g} 0 {c.LEAD + quick:.12g} {vdd:g} {start:.12g} {vdd:g} {start + ramp:.12g} 0"
    else:
        wave = f"0 0 {start:.12g} 0 {start + ramp:.12g} {vdd:g}"
    kit = c.kit()
    lines = [*kit.models(TYPICAL), f".temp {TYPICAL.temp:g}", f'.include "{netlist}"',
             "xcell a y vdd vss hc_inv_x1", f"vdd vdd 0 {vdd:g}", "vss vss 0 0", f"va a 0 pwl({wave})",
             f"cload y 0 {LOAD:g}", f".option {c.OPTIONS}", ".control",
             f"tran {c.MAX_STEP / 10:g} {stop:.12g} {save:.12g} {c.MAX_STEP:g}",
             "let supply = -i(vdd)",
             "let magnitude = abs(supply)",
             "let standing = supply[length(supply) - 1]",
             f"meas tran charge INTEG supply from={start:.12g} to={stop:.12g}",
             f"meas tran peak MAX magnitude from={start:.12g} to={stop:.12g}",
             "let level = 0.01 * peak",
             f"meas tran closing WHEN magnitude=$&level FALL=LAST from={start:.12g}",
             f"meas tran rms RMS supply from={start:.12g} to=$&closing",
             "set numdgt=9",
             "print charge standing peak closing rms", "quit", ".endc", ".end"]
    found = meas(folder, f"hc_inv_x1 output {'rise' if rising else 'fall'} by .meas", lines,
                 ["charge", "standing", "peak", "closing", "rms"])
    energy = vdd * (found["charge"] - found["standing"] * (stop - start))
    if rising:
        energy -= LOAD * vdd * vdd
    return {"energy": energy, "peak": found["peak"], "rms": found["rms"]}


def arc_figures(module, folder, netlist, rising):
    kit = module.kit()
    logic = module.Logic.from_entry(INVERTER)
    path = module.arcs(logic)["A", "Y", rising][0]
    job = module.Job("arc", "hc_inv_x1", logic, ("A", "Y", "VDD", "VSS"), netlist, TYPICAL, folder,
                     tuple(kit.models(TYPICAL)), kit.init(), arc=("A", "Y", rising), path=path, slews=(SLEW,),
                     loads=(LOAD,))
    result = module.arc_job(job)
    return {name: result[name][0][0] for name in ("energy", "peak", "rms")}


def mismatches(project, second):
    """The figures of each edge that miss the second run."""
    missed = []
    for edge in ("rise", "fall"):
        for name, value in second[edge].items():
            floor = ENERGY_FLOOR if name == "energy" else 0.0
            if abs(project[edge][name] - value) > RELATIVE * abs(value) + floor:
                missed.append(f"{edge} {name}")
    return missed


@pytest.fixture(scope="module")
def arc_second(tmp_path_factory, inverter):
    folder = tmp_path_factory.mktemp("meas")
    return {edge: arc_second_run(folder / edge, inverter, edge == "rise") for edge in ("rise", "fall")}


def project_arcs(module, folder, inverter):
    return {edge: arc_figures(module, folder / edge, inverter, edge == "rise") for edge in ("rise", "fall")}


def test_arc_figures_against_meas(tmp_path, inverter, arc_second):
    project = project_arcs(c, tmp_path, inverter)
    for edge in ("rise", "fall"):
        print(f"{edge}: " + ", ".join(f"{name} {project[edge][name]:.6g} against {arc_second[edge][name]:.6g}"
                                      for name in ("energy", "peak", "rms")))
    assert mismatches(project, arc_second) == []

    # the rising output draws the load's charge, the falling one only the crowbar current
    assert arc_second["rise"]["peak"] > 5 * arc_second["fall"]["peak"]


@pytest.mark.parametrize("patch, missed", [
    ("energy_on_falling_edge.patch", ["rise energy", "fall energy"]),
    ("vss_supply_current.patch", ["rise peak", "rise rms", "fall peak", "fall rms"]),
    ("half_supply_energy.patch", ["rise energy", "fall energy"]),
])
def test_faulty_arc_figures_miss_meas(tmp_path, inverter, arc_second, monkeypatch, patch, missed):
    module = faulty(tmp_path, patch, monkeypatch)
    assert mismatches(project_arcs(module, tmp_path / "run", inverter), arc_second) == missed


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("name, floor", [("energy", ENERGY_FLOOR), ("peak", 0.0), ("rms", 0.0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_mismatch_just_past_the_tolerance(edge, name, floor, sign):
    second = {way: {"energy": -20e-15, "peak": 400e-6, "rms": 200e-6} for way in ("rise", "fall")}
    for share, missed in ((0.99, []), (1.01, [f"{edge} {name}"])):
        project = {way: dict(figures) for way, figures in second.items()}
        value = second[edge][name]
        project[edge][name] = value + sign * share * (RELATIVE * abs(value) + floor)
        assert mismatches(project, second) == missed


# fanout of four

def fo4_second_run(folder, deck):
    """The deck that fo4 wrote, with ngspice .meas in place of its wrdata."""
    vdd = TYPICAL.vdd
    first, second = c.LEAD, c.LEAD + c.FANOUT_SETTLE
    half = vdd / 2
    lines = Path(deck).read_text().splitlines()[1:]
    (stop,) = [float(line.split()[2]) for line in lines if line.startswith("tran ")]
    assert stop == pytest.approx(second + c.FANOUT_SETTLE, rel=1e-9, abs=0)
    measured = ["let supply = -i(vdut)",
                "let fall_standing = supply[length(supply) - 1]",
                f"meas tran rise_delay TRIG v(a) VAL={half:g} FALL=1 TARG v(y) VAL={half:g} RISE=1",
                f"meas tran fall_delay TRIG v(a) VAL={half:g} RISE=1 TARG v(y) VAL={half:g} FALL=1",
                f"meas tran rise_charge INTEG supply from={first:.12g} to={second:.12g}",
                f"meas tran rise_standing FIND supply AT={second:.12g}",
                f"meas tran fall_charge INTEG supply from={second:.12g} to={stop:.12g}",
                "set numdgt=9",
                "print rise_delay fall_delay rise_charge rise_standing fall_charge fall_standing"]
    recorded = [at for at, line in enumerate(lines) if line.startswith("wrdata ")]
    assert len(recorded) == 1
    lines[recorded[0]:recorded[0] + 1] = measured
    found = meas(folder, "hc_inv_x1 fanout of four by .meas", lines,
                 ["rise_delay", "fall_delay", "rise_charge", "rise_standing", "fall_charge", "fall_standing"])
    return {"rise": (found["rise_delay"], vdd * (found["rise_charge"] - found["rise_standing"] * (second - first))),
            "fall": (found["fall_delay"], vdd * (found["fall_charge"] - found["fall_standing"] * (stop - second)))}


@pytest.fixture(scope="module")
def fo4_run(tmp_path_factory, inverter):
    folder = tmp_path_factory.mktemp("fo4")
    found = c.fo4("hc_inv_x1", inverter, TYPICAL, folder / "project", c.kit())
    return found, folder / "project", fo4_second_run(folder / "meas", folder / "project" / "fo4.sp")


def fo4_misses(found, second):
    missed = []
    for edge, (delay, energy) in second.items():
        if abs(getattr(found, edge) - delay) > 1e-12:
            missed.append(f"{edge} delay")
        if abs(getattr(found, f"{edge}_energy") - energy) > 0.02 * abs(energy):
            missed.append(f"{edge} energy")
    return missed


def test_fo4_against_meas(fo4_run):
    found, _, second = fo4_run
    for edge in ("rise", "fall"):
        print(f"{edge}: delay {getattr(found, edge) * 1e12:.3f} against {second[edge][0] * 1e12:.3f} ps, "
              f"energy {getattr(found, edge + '_energy') * 1e15:.3f} against {second[edge][1] * 1e15:.3f} fJ")
    assert fo4_misses(found, second) == []
    assert found.energy == pytest.approx((second["rise"][1] + second["fall"][1]) / 2, rel=0.02, abs=0)

    # the rising output draws the charge of four inputs and its own drain
    assert second["rise"][1] > 10 * abs(second["fall"][1])


@pytest.mark.parametrize("patch, missed", [
    ("fo4_swapped_energy.patch", ["rise energy", "fall energy"]),
    ("half_supply_energy.patch", ["rise energy", "fall energy"]),
])
def test_faulty_fo4_misses_meas(tmp_path, inverter, fo4_run, monkeypatch, patch, missed):
    module = faulty(tmp_path, patch, monkeypatch)
    found = module.fo4("hc_inv_x1", inverter, TYPICAL, tmp_path / "run", module.kit())
    assert fo4_misses(found, fo4_run[2]) == missed


def test_fo4_just_past_the_tolerance():
    second = {"rise": (150e-12, 300e-15), "fall": (130e-12, -10e-15)}
    close = c.Fanout(130e-12 + 0.99e-12, 150e-12 - 0.99e-12, -10e-15 * 1.0199, 300e-15 * 0.9801)
    assert fo4_misses(close, second) == []
    far = c.Fanout(130e-12 + 1.01e-12, 150e-12 - 1.01e-12, -10e-15 * 1.0201, 300e-15 * 0.9799)
    assert fo4_misses(far, second) == ["rise delay", "rise energy", "fall delay", "fall energy"]


def test_fo4_missing_netlist(tmp_path):
    with pytest.raises(c.CharacterisationError, match="none.spice is missing"):
        c.fo4("hc_inv_x1", tmp_path / "none.spice", TYPICAL, tmp_path / "run", c.kit())


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("A Y VDD VSS", "A Y VDD"), "has ports A Y VDD, not A Y VDD VSS"),
    (lambda text: text.replace(".ends hc_inv_x1", ""), "has no .ends"),
    (lambda text: text.replace(".subckt hc_inv_x1", ".subckt hc_buf_x1"), "has no .subckt hc_inv_x1"),
    (lambda text: text.replace(".ends", "XQ Y A nosuchmodel w=1u\n.ends"), "ngspice failed: Error: unknown subckt"),
])
def test_fo4_garbled_netlist(tmp_path, inverter, change, reason):
    netlist = tmp_path / "hc_inv_x1.spice"
    netlist.write_text(change(inverter.read_text()))
    with pytest.raises(c.CharacterisationError, match=re.escape(reason)):
        c.fo4("hc_inv_x1", netlist, TYPICAL, tmp_path / "run", c.kit())


def fake_ngspice(monkeypatch, text):
    def fake(path):
        if text is not None:
            (path.parent / "fo4.txt").write_text(text)

    monkeypatch.setattr(c, "ngspice", fake)


@pytest.mark.parametrize("text, reason", [
    (" 0 3.3 0 0\n 1e-9 3.3 0\n", "line 2 has 3 columns, not 4"),
    (" 0 3.3 0 0\n 1e-9 high 0 0\n", "no number"),
    ("", "no waveform"),
])
def test_fo4_garbled_record(tmp_path, inverter, monkeypatch, text, reason):
    fake_ngspice(monkeypatch, text)
    with pytest.raises(c.CharacterisationError, match=reason):
        c.fo4("hc_inv_x1", inverter, TYPICAL, tmp_path, c.kit())


def test_fo4_stale_record_is_not_read(tmp_path, inverter, fo4_run, monkeypatch):
    shutil.copy(fo4_run[1] / "fo4.txt", tmp_path / "fo4.txt")
    fake_ngspice(monkeypatch, None)
    with pytest.raises(c.CharacterisationError, match="fo4.txt was not written"):
        c.fo4("hc_inv_x1", inverter, TYPICAL, tmp_path, c.kit())


@pytest.mark.parametrize("short, fails", [(0.02e-12, False), (0.5e-12, True), (5e-9, True)])
def test_fo4_run_that_ends_before_its_stop_time(tmp_path, inverter, fo4_run, monkeypatch, short, fails):
    stop = c.LEAD + 2 * c.FANOUT_SETTLE
    lines = (fo4_run[1] / "fo4.txt").read_text().splitlines()
    kept = [line for line in lines if float(line.split()[0]) < stop - short]
    last = kept[-1].split()
    kept.append(" ".join([f"{stop - short:.12e}", *last[1:]]))
    fake_ngspice(monkeypatch, "\n".join(kept) + "\n")
    if fails:
        with pytest.raises(c.CharacterisationError, match="before its stop time"):
            c.fo4("hc_inv_x1", inverter, TYPICAL, tmp_path, c.kit())
    else:
        c.fo4("hc_inv_x1", inverter, TYPICAL, tmp_path, c.kit())


def stage_root(tmp_path, netlist=None):
    (tmp_path / "signoff").mkdir()
    shutil.copy(LIMITS, tmp_path / "signoff")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    if netlist is not None:
        shutil.copy(netlist, tmp_path / "build" / "extracted" / "hc_inv_x1.spice")
    return tmp_path


def test_fo4_stage(tmp_path, inverter, fo4_run, capsys):
    assert c.fo4_stage(stage_root(tmp_path, inverter)) == 0
    rows = {tuple(line.split()[:2]): line.split()[2:] for line in capsys.readouterr().out.splitlines()[1:]}
    assert sorted(rows) == [("hc_inv_x1", "slow_3p0V_125C"), ("hc_inv_x1", "typ_3p3V_25C"),
                            ("sg13g2_inv_1", "tt_1p2V_25C")]
    found = fo4_run[0]
    assert [float(value) for value in rows["hc_inv_x1", "typ_3p3V_25C"]] == pytest.approx(
        [found.fall * 1e12, found.rise * 1e12, found.energy * 1e15], rel=0, abs=0.051)


def test_fo4_stage_without_netlist(tmp_path, capsys):
    assert c.fo4_stage(stage_root(tmp_path)) == 1
    assert re.search(r"fo4: \S+fo4.sp: \S+hc_inv_x1.spice is missing", capsys.readouterr().out)


def test_fo4_stage_without_limits(tmp_path, capsys):
    assert c.fo4_stage(tmp_path) == 1
    assert "holdcell.limits.toml: the limits file is missing" in capsys.readouterr().out
