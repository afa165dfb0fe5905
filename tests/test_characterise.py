import json
import math
import re
import shutil
from pathlib import Path

import pytest

from holdcell import characterise as c
from holdcell import liberty
from holdcell.gates import Gate
from conftest import INVERTER_LIBRARY

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "holdcell.limits.toml"
INVERTER = {"name": "hc_inv_x1", "inputs": ["A"], "outputs": {"Y": "~A"}}
VDD = 3.3


def samples(function, end, count=20000):
    time_points = [end * k / count for k in range(count + 1)]
    return time_points, [function(t) for t in time_points]


# edges

def ramp_wave(start, length, rises, vdd=VDD):
    def volts(t):
        share = min(max((t - start) / length, 0.0), 1.0)
        return vdd * (share if rises else 1 - share)
    return volts


def test_edge_delay_and_slew():
    time_points, volts_in = samples(ramp_wave(1e-9, 100e-12, True), 3e-9)
    _, volts_out = samples(ramp_wave(1.1e-9, 200e-12, False), 3e-9)
    delay, slew = c.edge(time_points, volts_in, volts_out, VDD, 1e-9, True, False)
    assert delay == pytest.approx(150e-12, abs=0.2e-12)
    assert slew == pytest.approx(120e-12, abs=0.2e-12)


def test_edge_rising_output():
    time_points, volts_in = samples(ramp_wave(1e-9, 100e-12, False), 3e-9)
    _, volts_out = samples(ramp_wave(1.2e-9, 300e-12, True), 3e-9)
    delay, slew = c.edge(time_points, volts_in, volts_out, VDD, 1e-9, False, True)
    assert delay == pytest.approx(300e-12, abs=0.2e-12)
    assert slew == pytest.approx(180e-12, abs=0.2e-12)


def test_edge_output_short_of_its_rail():
    time_points, volts_in = samples(ramp_wave(1e-9, 100e-12, True), 3e-9)
    _, volts_out = samples(lambda t: VDD - 0.89 * ramp_wave(1.1e-9, 200e-12, True)(t), 3e-9)
    with pytest.raises(c.MeasurementError, match="not at its low rail"):
        c.edge(time_points, volts_in, volts_out, VDD, 1e-9, True, False)

    # one step inside the settled band it is measured
    _, volts_out = samples(lambda t: VDD - 0.91 * ramp_wave(1.1e-9, 200e-12, True)(t), 3e-9)
    c.edge(time_points, volts_in, volts_out, VDD, 1e-9, True, False)


def test_edge_before_the_input():
    time_points, volts_in = samples(ramp_wave(2e-9, 100e-12, True), 3e-9)
    _, volts_out = samples(ramp_wave(0.5e-9, 100e-12, False), 3e-9)
    with pytest.raises(c.MeasurementError, match="never crosses"):
        c.edge(time_points, volts_in, volts_out, VDD, 2e-9, True, False)


# energy of a capacitor charged from the supply and discharged to ground

CAPACITOR, RESISTOR = 10e-15, 5e3
TAU = CAPACITOR * RESISTOR
LEAKAGE = 1e-12


def charging(t):
    return LEAKAGE + (VDD / RESISTOR * math.exp(-(t - 1e-9) / TAU) if t >= 1e-9 else 0.0)


# on the falling edge the supply gives only a short triangle of current through both devices
CROWBAR, CROWBAR_TIME = 10e-6, 20e-12
THROUGH = VDD * CROWBAR * CROWBAR_TIME


def crowbar(t):
    return LEAKAGE + CROWBAR * max(0.0, 1 - abs(t - 1e-9 - CROWBAR_TIME) / CROWBAR_TIME)


def test_supply_energy_of_a_capacitor():
    time_points, rise = samples(charging, 3e-9)
    _, fall = samples(crowbar, 3e-9)
    energy = CAPACITOR * VDD ** 2
    assert c.supply_energy(time_points, rise, VDD, 1e-9) == pytest.approx(energy, rel=2e-3, abs=0)
    assert c.supply_energy(time_points, fall, VDD, 1e-9) == pytest.approx(THROUGH, rel=2e-3, abs=0)
    assert c.transition_energy(time_points, rise, VDD, 1e-9, CAPACITOR, True) == pytest.approx(0, abs=2e-3 * energy)
    assert c.transition_energy(time_points, fall, VDD, 1e-9, CAPACITOR, False) == pytest.approx(THROUGH, rel=2e-3, abs=0)


@pytest.mark.parametrize("wave, rising, internal", [(charging, False, CAPACITOR * VDD ** 2),
                                                    (crowbar, True, THROUGH - CAPACITOR * VDD ** 2)])
def test_swapped_edge_misses_the_capacitor(wave, rising, internal):
    time_points, current = samples(wave, 3e-9)
    found = c.transition_energy(time_points, current, VDD, 1e-9, CAPACITOR, rising)
    assert found == pytest.approx(internal, abs=2e-3 * CAPACITOR * VDD ** 2)


@pytest.mark.parametrize("wave, start, reason", [
    (lambda t: LEAKAGE, 1e-9, "never moves"),
    (lambda t: 0.0, 1e-9, "never moves"),
    (charging, 3e-9, "ends before the transition window starts"),
    (charging, 3.5e-9, "ends before the transition window starts"),
])
def test_supply_energy_without_a_transition(wave, start, reason):
    time_points, current = samples(wave, 3e-9)
    with pytest.raises(c.MeasurementError, match=reason):
        c.supply_energy(time_points, current, VDD, start)


def test_supply_energy_of_a_single_step():
    """One sample off the standing current is a transition, and its window closes."""
    time_points, current = samples(lambda t: LEAKAGE, 3e-9)
    at = next(k for k, t in enumerate(time_points) if t > 1e-9)
    current[at + 1] += CROWBAR
    step = time_points[1] - time_points[0]
    assert c.supply_energy(time_points, current, VDD, 1e-9) == pytest.approx(VDD * CROWBAR * step, rel=1e-6, abs=0)


# peak and RMS supply current of a resistor driven by a triangle

OHMS, T = 10e3, 1e-9


def triangle(t, start=1e-9):
    if start <= t <= start + T:
        return VDD * (t - start) / T
    if start + T < t <= start + 2 * T:
        return VDD * (start + 2 * T - t) / T
    return 0.0


def test_triangle_peak_and_rms():
    time_points, current = samples(lambda t: triangle(t) / OHMS, 4e-9)
    peak, rms = c.supply_current(time_points, current, 1e-9)
    assert peak == pytest.approx(VDD / OHMS, rel=1e-3, abs=0)
    assert rms == pytest.approx(VDD / (OHMS * math.sqrt(3)), rel=5e-3, abs=0)


@pytest.mark.parametrize("tail, closes", [(0.009, True), (0.011, False), (0.02, False)])
def test_triangle_with_a_tail(tail, closes):
    def current(t):
        return (triangle(t) + (tail * VDD if t > 1e-9 + 1.5 * T else 0.0)) / OHMS

    time_points, values = samples(current, 4e-9)
    if closes:
        c.supply_current(time_points, values, 1e-9)
    else:
        with pytest.raises(c.MeasurementError, match="still above 1 % of its peak at the stop time"):
            c.supply_current(time_points, values, 1e-9)


def test_ramp_that_holds_never_closes():
    time_points, values = samples(lambda t: min(max(t - 1e-9, 0) / T, 1) * VDD / OHMS, 4e-9)
    with pytest.raises(c.MeasurementError, match="still above"):
        c.supply_current(time_points, values, 1e-9)


def test_window_after_the_record():
    time_points, values = samples(lambda t: triangle(t) / OHMS, 4e-9)
    with pytest.raises(c.MeasurementError, match="ends before"):
        c.supply_current(time_points, values, 5e-9)


def test_capacitance():
    def current(t):
        return 1e-12 + (6e-15 * VDD / 100e-12 if 1e-9 <= t <= 1.1e-9 else 0.0)

    time_points, values = samples(current, 3e-9)
    assert c.capacitance(time_points, values, 1e-9, VDD) == pytest.approx(6e-15, rel=2e-3, abs=0)


@pytest.mark.parametrize("wave, start, reason", [
    (lambda t: 1e-12, 1e-9, "input current never moves"),
    (lambda t: 6e-15 * VDD / 100e-12 if 1e-9 <= t <= 1.1e-9 else 0.0, 3e-9, "ends before"),
    (lambda t: 6e-15 * VDD / 100e-12 if 1e-9 <= t <= 1.1e-9 else 0.0, 3.5e-9, "ends before"),
])
def test_capacitance_without_a_transition(wave, start, reason):
    time_points, values = samples(wave, 3e-9)
    with pytest.raises(c.MeasurementError, match=reason):
        c.capacitance(time_points, values, start, VDD)


# worst values

@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_value_in_both_orders(values):
    assert c.worst(values) == 2.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_table_in_both_orders(order):
    slow = [[2.0, 1.0], [4.0, 3.0]]
    fast = [[1.0, 2.0], [3.0, 4.0]]
    assert c.worst_table([slow, fast][::order]) == [[2.0, 2.0], [4.0, 4.0]]


def test_worst_of_nothing_and_of_unequal_tables():
    with pytest.raises(c.MeasurementError):
        c.worst([])
    with pytest.raises(c.MeasurementError, match="shapes"):
        c.worst_table([[[1.0, 2.0]], [[1.0]]])


# files

def test_wrdata(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text(" 0 1 2\n 1e-9 3 4\n")
    waves = c.read_wrdata(path, ["v:A", "i:VDD"])
    assert waves.time == [0, 1e-9] and waves.columns["i:VDD"] == [2, 4]


@pytest.mark.parametrize("text, reason", [
    (" 0 1 2\n 1e-9 3\n", "2 columns"),
    (" 0 1 2\n 1e-9 x 4\n", "no number"),
    (" 0 1 nan\n 1e-9 3 4\n", "not finite"),
    ("", "no waveform"),
])
def test_garbled_wrdata(tmp_path, text, reason):
    path = tmp_path / "run0.txt"
    path.write_text(text)
    with pytest.raises(c.MeasurementError, match=reason):
        c.read_wrdata(path, ["v:A", "i:VDD"])


def test_missing_wrdata(tmp_path):
    with pytest.raises(c.MeasurementError, match="was not written"):
        c.read_wrdata(tmp_path / "run0.txt", ["v:A"])


def test_corners_of_the_limits_file():
    found = c.corners(LIMITS)
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in found] == [
        ("typ_3p3V_25C", "tt", 3.3, 25), ("slow_3p0V_125C", "ss", 3.0, 125)]
    assert c.typical(found).name == "typ_3p3V_25C"


@pytest.mark.parametrize("text, reason", [
    ("[[corner]\n", "does not parse"),
    ('kind = "cells"\n', "no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "x"\nprocess = "tt"\ntemp = 25\n', "lacks vdd"),
    ('[[corner]]\nname = "x"\nprocess = "typical"\nvdd = 3.3\ntemp = 25\n', "process 'typical'"),
])
def test_garbled_limits(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(c.CharacterisationError, match=reason):
        c.corners(path)


def test_missing_limits(tmp_path):
    with pytest.raises(c.CharacterisationError, match="missing"):
        c.corners(tmp_path / "limits.toml")


def test_kit_init_on_one_thread():
    text = c.kit().init()
    assert text.startswith("set num_threads=1\n")
    assert "psp103.osdi'" in text


def fake_kit(tmp_path, lines):
    folder = tmp_path / c.KIT / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(lines)
    return c.Kit(tmp_path)


def test_kit_init_with_missing_model(tmp_path):
    kit = fake_kit(tmp_path, "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
    with pytest.raises(c.CharacterisationError, match="psp103.osdi, which is missing"):
        kit.init()


def test_kit_init_without_models(tmp_path):
    with pytest.raises(c.CharacterisationError, match="loads no OSDI model"):
        fake_kit(tmp_path, "* nothing\n").init()


# states and arcs

def test_states_of_nand2_from_all_low():
    logic = c.Logic.from_entry({"name": "nand2", "inputs": ["A", "B"], "outputs": {"Y": "~(A & B)"}})
    found = c.states(logic)
    assert set(found) == {((0, 0), (1,)), ((1, 0), (1,)), ((0, 1), (1,)), ((1, 1), (0,))}
    for path in found.values():
        assert path[0] == (0, 0)
        assert all(sum(a != b for a, b in zip(one, two)) == 1 for one, two in zip(path, path[1:]))
    arcs = c.arcs(logic)
    assert sorted(arcs) == [("A", "Y", False), ("A", "Y", True), ("B", "Y", False), ("B", "Y", True)]
    assert [path[-2] for path in arcs["A", "Y", False]] == [(0, 1)]
    assert c.sense(logic, arcs, "A", "Y") == "negative_unate"


class Hold(c.Logic):
    """2-of-2: sets when both inputs are high, resets when both are low, holds otherwise."""

    def settle(self, vector, held=None):
        if all(vector):
            return (1,)
        if not any(vector):
            return (0,)
        return held


def test_hold_states_are_reached_from_all_low():
    logic = Hold("th22", ("A", "B"), ("Q",), ())
    found = c.states(logic)
    assert ((1, 0), (1,)) in found and ((1, 0), (0,)) in found
    assert found[(1, 0), (1,)][:3] == ((0, 0), (1, 0), (1, 1))
    arcs = c.arcs(logic)
    assert [path[-2] for path in arcs["A", "Q", True]] == [(0, 1)]
    assert [path[-2] for path in arcs["A", "Q", False]] == [(1, 0)]
    assert c.sense(logic, arcs, "A", "Q") == "positive_unate"


def test_xor_is_not_unate():
    logic = c.Logic.from_entry({"name": "xor2", "inputs": ["A", "B"], "outputs": {"Y": "A ^ B"}})
    arcs = c.arcs(logic)
    assert c.sense(logic, arcs, "A", "Y") == "non_unate"


def test_unreadable_function():
    with pytest.raises(c.MeasurementError, match="inv"):
        c.Logic.from_entry({"name": "inv", "inputs": ["A"], "outputs": {"Y": "~"}})


# ngspice on the inverter

TYPICAL = c.corners(LIMITS)[0]


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """The schematic with the kit's X cards, which ngspice needs."""
    path = tmp_path_factory.mktemp("netlist") / "hc_inv_x1.spice"
    path.write_text(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / "hc_inv_x1.spice").read_text()))
    return path


def job(kind, folder, netlist, **more):
    kit = c.kit()
    return c.Job(kind, "hc_inv_x1", c.Logic.from_entry(INVERTER), ("A", "Y", "VDD", "VSS"), netlist, TYPICAL,
                 folder, tuple(kit.models(TYPICAL)), kit.init(), **more)


def arc_job(folder, netlist, max_step=c.MAX_STEP, slews=(20e-12, 200e-12), loads=(6e-15, 24e-15)):
    path = c.arcs(c.Logic.from_entry(INVERTER))["A", "Y", False][0]
    return job("arc", folder, netlist, arc=("A", "Y", False), path=path, slews=slews, loads=loads, max_step=max_step)


def gate_capacitance():
    """Gate area of the schematic times the oxide capacitance of the kit's HV models at tt."""
    models = Path(c.kit().ngspice) / "models"
    parameters = (models / "sg13g2_moshv_parm.lib").read_text()
    corners = (models / "cornerMOShv.lib").read_text()
    typical = re.search(r"(?ims)^\.lib mos_tt\s*$(.*?)^\.endl", corners)[1]
    farads = 0.0
    for kind, width, length in re.findall(r"(?m)^M\S+ \S+ \S+ \S+ \S+ sg13_hv_(n|p)mos w=(\S+)u l=(\S+)u",
                                          (ROOT / "cells" / "hc_inv_x1.spice").read_text()):
        thickness, relative = re.search(rf"toxo\s*=\s*'([\d.eE+-]+)\*sg13g2_hv_{kind}mos_toxo'\s+epsroxo\s*=\s*([\d.]+)", parameters).groups()
        factor = re.search(rf"sg13g2_hv_{kind}mos_toxo\s*=\s*([\d.]+)", typical)[1]
        area = float(width) * float(length) * 1e-12
        farads += area * 8.854e-12 * float(relative) / (float(thickness) * float(factor))
    return farads


def test_input_capacitance_against_gate_area(tmp_path, inverter):
    found = c.capacitance_job(job("capacitance", tmp_path, inverter))
    gate = gate_capacitance()
    assert 6.5e-15 < gate < 7.5e-15
    for farads in found["A"].values():
        assert abs(farads / gate - 1) < 0.3


def test_one_picosecond_step_gives_the_same_delays(tmp_path, inverter):
    coarse = c.arc_job(arc_job(tmp_path / "coarse", inverter))
    fine = c.arc_job(arc_job(tmp_path / "fine", inverter, max_step=1e-12))
    for coarse_row, fine_row in zip(coarse["delay"], fine["delay"]):
        for coarse_delay, fine_delay in zip(coarse_row, fine_row):
            assert abs(coarse_delay - fine_delay) < 0.5e-12


def test_leakage_states(tmp_path, inverter):
    found = c.leakage_job(job("leakage", tmp_path, inverter))
    assert [(state["inputs"], state["outputs"]) for state in found] == [({"A": 0}, {"Y": 1}), ({"A": 1}, {"Y": 0})]
    assert all(0 < state["watts"] < 1e-9 for state in found)


def broken(tmp_path, inverter, text):
    path = tmp_path / "hc_inv_x1.spice"
    path.write_text(text(inverter.read_text()))
    return path


@pytest.mark.parametrize("text, reason", [
    (lambda netlist: netlist.replace(".ends", "XQ Y A nosuchmodel w=1u\n.ends"), "ngspice failed: Error: unknown subckt"),
    (lambda netlist: netlist.replace(".subckt", "subckt"), "has no .subckt hc_inv_x1"),
    (lambda netlist: netlist.replace(".ends hc_inv_x1", ""), "has no .ends"),
    (lambda netlist: netlist.replace("A Y VDD VSS", "A Y VDD"), "has ports A Y VDD, the cell"),
])
def test_garbled_netlist_names_the_deck(tmp_path, inverter, text, reason):
    netlist = broken(tmp_path, inverter, text)
    outcome = c.characterise([INVERTER], {"hc_inv_x1": netlist}, [TYPICAL], tmp_path / "run", c.kit(), 1)
    assert not outcome.results
    error = outcome.failures["hc_inv_x1", TYPICAL.name]
    assert reason in error.reason
    assert error.deck.name == "deck.sp" and error.deck.is_file()


def test_missing_netlist_names_the_deck(tmp_path):
    outcome = c.characterise([INVERTER], {"hc_inv_x1": tmp_path / "none.spice"}, [TYPICAL], tmp_path / "run", c.kit(), 1)
    error = outcome.failures["hc_inv_x1", TYPICAL.name]
    assert "none.spice is missing" in error.reason and error.deck.is_file()


def stuck(netlist):
    """The NMOS gate on VSS: the output never falls."""
    return re.sub(r"(?m)^(XMN0 \S+) A ", r"\1 VSS ", netlist)


def test_failed_measurement_names_the_arc_deck(tmp_path, inverter):
    netlist = broken(tmp_path, inverter, stuck)
    with pytest.raises(c.CharacterisationError) as error:
        c.arc_job(arc_job(tmp_path / "arc", netlist, slews=(20e-12,), loads=(6e-15,)))
    assert error.value.deck == tmp_path / "arc" / "deck.sp"
    assert re.search(r"run 0 \(slew 20 ps, load 6 fF\): the output ends at \S+ V, not at its low rail", error.value.reason)


def project(tmp_path, netlist, cells=INVERTER_LIBRARY):
    """The inverter and the tap, so that the library grows without changing these tests."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(LIMITS, tmp_path / "signoff")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "library.toml").write_text(cells)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "hc_inv_x1.spice").write_text(netlist)
    lef = tmp_path / "build" / "views" / "lef" / "holdcell.lef"
    lef.parent.mkdir(parents=True)
    lef.write_text("MACRO hc_inv_x1\n  SIZE 1.44 BY 5.46 ;\nEND hc_inv_x1\nMACRO hc_tap\n  SIZE 0.96 BY 5.46 ;\nEND hc_tap\n")
    stale = liberty.library_path(tmp_path / "build", TYPICAL.name)
    stale.parent.mkdir(parents=True)
    stale.write_text("stale\n")
    return stale


def test_failed_cell_leaves_no_liberty(tmp_path, inverter):
    stale = project(tmp_path, stuck(inverter.read_text()))
    assert c.stage(tmp_path) == 0
    assert liberty.stage(tmp_path) == 0
    assert not list((tmp_path / "build" / "views" / "lib").iterdir())
    assert not list((tmp_path / "build" / "characterise").rglob("*.json"))
    misses = (tmp_path / "build" / "misses.txt").read_text()
    assert "hc_inv_x1\tcharacterise\ttyp_3p3V_25C: " in misses and "deck.sp)" in misses
    assert f"{stale.name}\tliberty\tnot written: no characterisation of hc_inv_x1" in misses


def test_stage_keeps_other_stages_misses(tmp_path, inverter):
    project(tmp_path, stuck(inverter.read_text()))
    misses = tmp_path / "build" / "misses.txt"
    misses.write_text("hc_tap\tDrawMiss\tno room\nhc_inv_x1\tcharacterise\told line\n")
    c.stage(tmp_path)
    lines = misses.read_text().splitlines()
    assert lines[0] == "hc_tap\tDrawMiss\tno room"
    assert not any("old line" in line for line in lines)
    assert sum("\tcharacterise\t" in line for line in lines) == 2


def test_results_of_the_inverter(tmp_path, inverter):
    outcome = c.characterise([INVERTER], {"hc_inv_x1": inverter}, [TYPICAL], tmp_path, c.kit(), slews=(20e-12, 200e-12))
    result = outcome.results["hc_inv_x1", TYPICAL.name]
    json.dumps(result)
    farads = max(result["inputs"]["A"].values())
    assert result["loads"] == pytest.approx([round(n * farads / 1e-16) * 1e-16 for n in c.FANOUTS], rel=1e-9, abs=0)
    (arc,) = result["arcs"]
    assert (arc["related"], arc["pin"], arc["sense"]) == ("A", "Y", "negative_unate")
    for edge in ("rise", "fall"):
        delays = arc[edge]["delay"]
        assert len(delays) == 2 and len(delays[0]) == 5
        assert all(one < two for row in delays for one, two in zip(row, row[1:]))
        assert all(peak > rms > 0 for row_peak, row_rms in zip(arc[edge]["peak"], arc[edge]["rms"])
                   for peak, rms in zip(row_peak, row_rms))
    # rise plus fall energy stays above zero once the load's C·V² is taken from the rise alone
    assert all(rise + fall > 0 for rise_row, fall_row in zip(arc["rise"]["energy"], arc["fall"]["energy"])
               for rise, fall in zip(rise_row, fall_row))


def test_stage_without_limits(tmp_path, capsys):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "library.toml").write_text(INVERTER_LIBRARY)
    assert c.stage(tmp_path) == 1
    assert "holdcell.limits.toml: the limits file is missing" in capsys.readouterr().out


@pytest.mark.parametrize("short, fails", [(0.02e-12, False), (0.5e-12, True)])
def test_run_that_ends_before_its_stop_time(tmp_path, inverter, monkeypatch, short, fails):
    deck = job("capacitance", tmp_path, inverter).deck([c.Run((), (), 0.0, 1e-9, 0.0)], "stop time")

    def fake(path):
        (path.parent / "run0.txt").write_text(f" 0 0 0 0 0 0\n {1e-9 - short:.12g} 0 0 0 0 0\n")

    monkeypatch.setattr(c, "ngspice", fake)
    if fails:
        with pytest.raises(c.CharacterisationError, match="before its stop time"):
            c.simulate(deck)
    else:
        assert len(c.simulate(deck)) == 1


def test_leakage_against_operating_point(tmp_path, inverter):
    """The inverter has no stored state, so a DC operating point is a fair second method here."""
    found = c.leakage_job(job("leakage", tmp_path / "transient", inverter))
    kit = c.kit()
    folder = tmp_path / "op"
    folder.mkdir()
    (folder / ".spiceinit").write_text(kit.init())
    lines = ["* leakage by operating point", *kit.models(TYPICAL), f".temp {TYPICAL.temp:g}", f'.include "{inverter}"',
             "xdut a y vdd vss hc_inv_x1", f"vdd vdd 0 {TYPICAL.vdd:g}", "vss vss 0 0", "va a 0 0",
             ".control", "op", "print -i(vdd)", f"alter va dc {TYPICAL.vdd:g}", "op", "print -i(vdd)", "quit", ".endc", ".end"]
    (folder / "op.sp").write_text("\n".join(lines) + "\n")
    c.ngspice(folder / "op.sp")
    amperes = [float(value) for value in re.findall(r"-i\(vdd\) = (\S+)", (folder / "op.log").read_text())]
    assert len(amperes) == 2
    for state, current in zip(found, amperes):
        assert state["watts"] == pytest.approx(TYPICAL.vdd * current, rel=0.01, abs=0)


# NCL gates

TH22 = Gate("th22", (("A", 1), ("B", 1)), 2)
TH34W22 = Gate("th34w22", (("A", 2), ("B", 2), ("C", 1), ("D", 1)), 3)
TH22_ENTRY = {"name": "hc_th22_x1", "gate": "th22", "inputs": ["A", "B"], "outputs": {"Q": "(A & B) | Q & (A | B)"}}


def th22_logic():
    return c.Logic.from_entry(TH22_ENTRY, TH22)


def test_th22_states_with_the_stored_level():
    found = c.states(th22_logic())
    assert sorted(found) == [((0, 0), (0,)), ((0, 1), (0,)), ((0, 1), (1,)), ((1, 0), (0,)), ((1, 0), (1,)),
                             ((1, 1), (1,))]
    assert found[(1, 0), (1,)] == ((0, 0), (1, 0), (1, 1), (1, 0))


def test_th22_side_states():
    arcs = c.arcs(th22_logic())
    assert sorted(arcs) == [("A", "Q", False), ("A", "Q", True), ("B", "Q", False), ("B", "Q", True)]

    # A to Q rising from B=1; A to Q falling from B=0 with Q held high, B lowered first
    assert arcs["A", "Q", True] == [((0, 0), (0, 1), (1, 1))]
    assert arcs["A", "Q", False] == [((0, 0), (1, 0), (1, 1), (1, 0), (0, 0))]
    assert c.sense(th22_logic(), arcs, "B", "Q") == "positive_unate"


def test_th22_edges_that_hold():
    found = c.holds(th22_logic())
    assert sorted(found) == [("A", False), ("A", True), ("B", False), ("B", True)]
    assert [path[-2] for path in found["A", True]] == [(0, 0), (0, 1)]
    assert [path[-2] for path in found["A", False]] == [(1, 0), (1, 1)]
    assert c.holds(c.Logic.from_entry(INVERTER)) == {}


def test_th34w22_side_states_of_a():
    logic = c.Logic.from_entry({"name": "hc_th34w22_x1", "inputs": ["A", "B", "C", "D"],
                                "outputs": {"Q": TH34W22.next_expression()}}, TH34W22)
    arcs = c.arcs(logic)
    assert sorted(path[-2] for path in arcs["A", "Q", True]) == [(0, 0, 0, 1), (0, 0, 1, 0), (0, 0, 1, 1),
                                                                 (0, 1, 0, 0)]
    assert [path[-2] for path in arcs["A", "Q", False]] == [(1, 0, 0, 0)]
    assert len(c.states(logic)) == 16 + 16 - 1 - 10


@pytest.mark.parametrize("outputs, gate, reason", [
    ({"Q": "(A & B) | Q & A"}, TH22, "disagrees with gate th22 at A=0 B=1 Q=1"),
    ({"Q": "(A & B) | Q"}, None, "all-low inputs do not reset Q"),
    ({"Q": "(A & B) | Q & (A | B)", "Z": "~Q"}, None, "output Z names Q"),
    ({"Q": "(A & B) | R & (A | B)"}, None, "names R"),
    ({"Q": "(A & B) | Q & (A | B)"}, Gate("th22", (("A", 1), ("C", 1)), 2), "gate th22 has inputs A C"),
])
def test_garbled_state_function(outputs, gate, reason):
    with pytest.raises(c.MeasurementError, match=reason):
        c.Logic.from_entry({"name": "hc_th22_x1", "inputs": ["A", "B"], "outputs": outputs}, gate)


def side(state, delay):
    table = [[delay, delay + 1e-12], [delay + 2e-12, delay + 3e-12]]
    return {"side_state": state, "deck": f"{state}", **{kind: table for kind in ("delay", "slew", "energy", "peak", "rms")}}


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_state_in_both_orders(order):
    fast, slow = side({"B": 1, "C": 0}, 100e-12), side({"B": 0, "C": 1}, 140e-12)
    combined = c.combine_sides([fast, slow][::order])
    assert combined["delay"] == slow["delay"] and combined["energy"] == slow["energy"]
    assert combined["slowest"] == {"B": 0, "C": 1}
    assert len(combined["side_states"]) == 2


def test_unequal_side_states_are_combined_point_by_point():
    one, two = side({"B": 1}, 100e-12), side({"B": 0}, 100e-12)
    two["delay"] = [[90e-12, 120e-12], [130e-12, 90e-12]]
    assert c.combine_sides([one, two])["delay"] == [[100e-12, 120e-12], [130e-12, 103e-12]]
    assert c.combine_sides([two, one])["delay"] == [[100e-12, 120e-12], [130e-12, 103e-12]]


def test_no_side_state_fails():
    with pytest.raises(c.MeasurementError):
        c.combine_sides([])


# ngspice on the static TH22 of tests/cases

@pytest.fixture(scope="module")
def th22(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "th22.spice"
    path.write_text(re.sub(r"(?m)^M", "XM", (ROOT / "tests" / "cases" / "th22.spice").read_text()))
    return path


def th22_job(kind, folder, netlist, **more):
    kit = c.kit()
    return c.Job(kind, "hc_th22_x1", th22_logic(), ("A", "B", "Q", "VDD", "VSS"), netlist, TYPICAL, folder,
                 tuple(kit.models(TYPICAL)), kit.init(), **more)


def test_th22_leakage_in_every_state(tmp_path, th22):
    found = c.leakage_job(th22_job("leakage", tmp_path, th22))
    assert len(found) == 6
    assert {"inputs": {"A": 1, "B": 0}, "outputs": {"Q": 1}} in [
        {key: state[key] for key in ("inputs", "outputs")} for state in found]
    assert all(0 < state["watts"] < 20e-12 for state in found)


def test_hold_state_leakage_against_a_long_transient(tmp_path, th22):
    """A held 1 Q with A high and B low, reached from all-low and then left alone for 20 ms, by when the
    internal nodes have stopped charging: its mean supply power over the last millisecond is the leakage."""
    found = c.leakage_job(th22_job("leakage", tmp_path / "leakage", th22))
    (state,) = [state for state in found if state["inputs"] == {"A": 1, "B": 0} and state["outputs"] == {"Q": 1}]
    kit = c.kit()
    folder = tmp_path / "long"
    folder.mkdir()
    (folder / ".spiceinit").write_text(kit.init())
    vdd = TYPICAL.vdd
    lines = ["* held state for 20 ms", *kit.models(TYPICAL), f".temp {TYPICAL.temp:g}", f'.include "{th22}"',
             "xdut a b q vdd vss hc_th22_x1", f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
             f"va a 0 pwl(0 0 1n 0 1.1n {vdd:g})", f"vb b 0 pwl(0 0 4n 0 4.1n {vdd:g} 7n {vdd:g} 7.1n 0)",
             f".option {c.OPTIONS}", ".control", "set wr_singlescale", "save i(vdd) v(q)",
             "tran 10p 20m 0 1m", "wrdata long.txt i(vdd) v(q)", "quit", ".endc", ".end"]
    (folder / "long.sp").write_text("\n".join(lines) + "\n")
    c.ngspice(folder / "long.sp")
    waves = c.read_wrdata(folder / "long.txt", ["i", "q"])
    assert waves.columns["q"][-1] > 0.9 * vdd
    watts = -vdd * c.integral(waves.time, waves.columns["i"], 19e-3, 20e-3) / 1e-3
    assert state["watts"] == pytest.approx(watts, rel=0.05, abs=0)


def test_gate_that_does_not_hold_fails(tmp_path):
    netlist = tmp_path / "th22.spice"
    netlist.write_text(re.sub(r"(?m)^M", "XM", (ROOT / "tests" / "cases" / "th22_no_hold.spice").read_text()))
    with pytest.raises(c.CharacterisationError, match=r"Q stands at \S+ V in state \{'A': \d, 'B': \d\} with Q=1"):
        c.leakage_job(th22_job("leakage", tmp_path / "leakage", netlist))
    # a hold job without node voltages reaches its state itself, and refuses it there
    path = c.holds(th22_logic())["B", True][1]
    with pytest.raises(c.CharacterisationError, match=r"hold/state/deck.sp: Q stands at \S+ V in state \{'A': 1, 'B': 0\} with Q=1"):
        c.hold_job(th22_job("hold", tmp_path / "hold", netlist, arc=("B", True), path=path, slews=(63e-12,),
                            loads=(6e-15,)))
    # started with Q high, the run must see Q leave its level
    with pytest.raises(c.CharacterisationError, match="Q leaves 3.3 V and ends at"):
        c.hold_job(th22_job("hold", tmp_path / "seeded", netlist, arc=("B", True), path=path, slews=(63e-12,),
                            loads=(6e-15,), seeds=(("q", 3.3), ("xdut.qn", 0.0))))


def hold_energy(folder, netlist, cell, rising, slews=(20e-12, 630e-12)):
    kit = c.kit()
    path = c.holds(th22_logic())["A", rising][0]
    job = c.Job("hold", cell, th22_logic(), ("A", "B", "Q", "VDD", "VSS"), netlist, TYPICAL, folder,
                tuple(kit.models(TYPICAL)), kit.init(), arc=("A", rising), path=path, slews=slews, loads=(6e-15,))
    return c.hold_job(job)


@pytest.mark.parametrize("rising", [True, False])
def test_hold_energy_against_a_switched_capacitor(tmp_path, th22, rising):
    """A rises and falls with B low, so Q holds. The same gate with a 50 fF capacitor that A switches to the supply
    must cost C·V² more on A's rise and the same on its fall, where the capacitor discharges to ground."""
    farads = 50e-15
    wrapped = tmp_path / "wrapped.spice"
    wrapped.write_text(th22.read_text() + "\n".join([
        ".subckt th22_cap A B Q VDD VSS",
        "xgate A B Q VDD VSS hc_th22_x1",
        "sup VDD top A VSS switch",
        "sdown top VSS VDD A switch",
        f"ctop top VSS {farads:g}",
        ".model switch sw vt=1.65 vh=0.2 ron=100 roff=1e12",
        ".ends", ""]))
    plain = hold_energy(tmp_path / "plain", th22, "hc_th22_x1", rising)
    loaded = hold_energy(tmp_path / "loaded", wrapped, "th22_cap", rising)
    assert plain["side_state"] == {"A": int(not rising), "B": 0} and plain["outputs"] == {"Q": 0}
    added = farads * TYPICAL.vdd ** 2 if rising else 0.0
    for bare, more in zip(plain["energy"], loaded["energy"]):
        assert more - bare == pytest.approx(added, abs=0.02 * farads * TYPICAL.vdd ** 2)


def test_walk_holds_the_load_only_where_the_output_moves():
    path = c.arcs(th22_logic())["A", "Q", False][0]
    edges, start = c.walk(th22_logic(), path, 100e-15, 200e-12)
    load = c.settle(100e-15)
    assert [(pin, rises) for pin, _, _, rises in edges] == [("A", True), ("B", True), ("B", False), ("A", False)]

    # A rises and Q holds, B rises and Q rises under its load, B falls and Q holds
    times = [c.LEAD, c.LEAD + c.settle(0), c.LEAD + c.settle(0) + load, c.LEAD + 2 * c.settle(0) + load]
    assert [at for _, at, _, _ in edges] == pytest.approx(times, rel=1e-12, abs=0)
    assert start == edges[-1][1]
    assert edges[-1][2] == pytest.approx(c.ramp(200e-12)) and edges[0][2] == pytest.approx(c.ramp(c.QUICK_SLEW))



# runs that start in the state before their edge

def test_from_state_gives_the_last_edge_only():
    path = c.arcs(th22_logic())["A", "Q", False][0]
    edges, start, levels = c.from_state(th22_logic(), path, 200e-12)
    assert edges == (("A", c.LEAD, pytest.approx(c.ramp(200e-12)), False),)
    assert start == c.LEAD and levels == tuple(path[-2]) == (1, 0)


@pytest.mark.parametrize("level, first", [(0, "0 0"), (1, "0 3.3")])
def test_pwl_starts_at_the_given_level(level, first):
    text = c.pwl((("A", 1e-9, 1e-10, not level),), "A", 3.3, level)
    assert text.split()[:2] == first.split()
    assert text.split()[-1] == ("3.3" if not level else "0")


def test_deck_sets_each_seed_as_an_initial_condition(tmp_path, th22):
    job = th22_job("arc", tmp_path, th22)
    run = c.Run((("B", c.LEAD, 1e-10, True),), (6e-15,), 0.25e-9, 3e-9, c.LEAD, c.MAX_STEP, (1, 0))
    text = job.deck([run], "seeded", seeds=(("q", 0.001), ("xdut.qn", 3.299))).text(("A", "B", "Q", "VDD", "VSS"))
    assert ".ic v(q)=0.001" in text.splitlines() and ".ic v(xdut.qn)=3.299" in text.splitlines()
    assert "alter @vin_a[pwl] = [ 0 3.3 ]" in text and "alter @vin_b[pwl] = [ 0 0 5e-10 0 6e-10 3.3 ]" in text
    assert ".ic" not in job.deck([run], "unseeded").text(("A", "B", "Q", "VDD", "VSS"))


def test_seeded_and_own_walk_runs_agree(tmp_path, th22):
    """characterise() seeds a run from the node voltages of its leakage transient; a job without seeds walks
    into the state in a transient of its own, which is the same walk, so both must give the same figures."""
    states = c.leakage_job(th22_job("leakage", tmp_path / "leakage", th22))
    logic = th22_logic()
    path = c.arcs(logic)["B", "Q", True][0]
    (state,) = [state for state in states if tuple(state["inputs"].values()) == path[-2]
                and tuple(state["outputs"].values()) == c.held_levels(logic, path)]
    more = dict(arc=("B", "Q", True), path=path, slews=(63e-12,), loads=(6e-15, 24e-15))
    seeded = c.arc_job(th22_job("arc", tmp_path / "seeded", th22, seeds=tuple(sorted(state["nodes"].items())), **more))
    walked = c.arc_job(th22_job("arc", tmp_path / "walked", th22, **more))
    assert (tmp_path / "walked" / "state" / "deck.sp").is_file() and not (tmp_path / "seeded" / "state").exists()
    for name in ("delay", "slew", "energy", "peak"):
        assert seeded[name][0] == pytest.approx(walked[name][0], rel=1e-3, abs=0), name


def test_seeded_run_against_the_walk_to_its_state(tmp_path, th22):
    """The same arc measured in one transient from all-low through every step of its path, as the
    characteriser did before runs started in their state: the delay must agree within 2 %. The inner
    nodes that no device drives stand at their operating point in one and where the walk left them in
    the other; 280.2 against 278.4 ps was seen."""
    logic = th22_logic()
    path = c.arcs(logic)["A", "Q", False][0]
    seeded = c.arc_job(th22_job("arc", tmp_path / "seeded", th22, arc=("A", "Q", False), path=path,
                                slews=(200e-12,), loads=(12e-15,)))
    edges, start = c.walk(logic, path, 12e-15, 200e-12)
    run = c.Run(edges, (12e-15,), start - c.LEAD / 2, start + c.ramp(200e-12) + c.settle(12e-15), start)
    deck = th22_job("arc", tmp_path / "walk", th22).deck([run], "whole walk")
    (waves,) = c.simulate(deck)
    delay, slew = c.edge(waves.time, waves.columns["v:A"], waves.columns["v:Q"], TYPICAL.vdd, start, False, False)
    assert seeded["delay"][0][0] == pytest.approx(delay, rel=0.02, abs=0)
    assert seeded["slew"][0][0] == pytest.approx(slew, rel=0.02, abs=0)


@pytest.mark.parametrize("tail, fails", [(6e-9, False), (0.1e-9, True)])
def test_open_hold_run_runs_once_longer(tmp_path, th22, monkeypatch, tail, fails):
    """A settling time of -1 ns stops the run 50 ps into its 1.05 ns input ramp, while the supply current still
    flows: the run goes again HOLD_TAIL longer, and a tail that still stops inside the ramp fails the job.
    The state before the edge is all-low, so no walk step takes the patched settling time."""
    slews = (630e-12,)
    plain = hold_energy(tmp_path / "plain", th22, "hc_th22_x1", True, slews)
    assert not (tmp_path / "plain" / "longer").exists()
    monkeypatch.setattr(c, "settle", lambda load: -1e-9)
    monkeypatch.setattr(c, "HOLD_TAIL", tail)
    if fails:
        with pytest.raises(c.CharacterisationError, match=r"run again 0.1 ns longer\): the supply current is still"):
            hold_energy(tmp_path / "short", th22, "hc_th22_x1", True, slews)
        return
    found = hold_energy(tmp_path / "short", th22, "hc_th22_x1", True, slews)
    assert (tmp_path / "short" / "longer" / "deck.sp").is_file()
    assert found["energy"][0] == pytest.approx(plain["energy"][0], rel=0.02, abs=0.05e-15)


def test_holds_job_gives_each_edge_as_hold_job_does(tmp_path, th22):
    """Every edge that holds Q from all-low (A rising, B rising), in one deck, against a deck each."""
    logic = th22_logic()
    low = ((0, 0),)
    together = c.holds_job(th22_job("holds", tmp_path / "together", th22, path=low, slews=(63e-12,), loads=(6e-15,)))
    assert [(edge["pin"], edge["rise"]) for edge in together] == [("A", True), ("B", True)]
    for edge in together:
        path = low + ((1, 0) if edge["pin"] == "A" else (0, 1),)
        alone = c.hold_job(th22_job("hold", tmp_path / edge["pin"], th22, arc=(edge["pin"], True), path=path,
                                    slews=(63e-12,), loads=(6e-15,)))
        assert path in c.holds(logic)[edge["pin"], True]
        assert edge["energy"] == pytest.approx(alone["energy"], rel=1e-6, abs=0)
        assert (edge["side_state"], edge["outputs"]) == (alone["side_state"], alone["outputs"])


def test_holds_job_from_a_state_without_such_an_edge_fails(tmp_path, inverter):
    with pytest.raises(c.MeasurementError, match="no edge from the state"):
        c.holds_job(job("holds", tmp_path, inverter, path=((0,),), slews=(63e-12,), loads=(6e-15,)))


def test_capacitance_from_given_states_equals_its_own(tmp_path, th22):
    """characterise() hands the capacitance job the operating point of every state from the leakage job;
    without them the job finds them itself, so the figures must be the same."""
    states = c.leakage_job(th22_job("leakage", tmp_path / "leakage", th22))
    given = tuple(((tuple(state["inputs"].values()), tuple(state["outputs"].values())),
                   tuple(sorted(state["nodes"].items()))) for state in states)
    seeded = c.capacitance_job(th22_job("capacitance", tmp_path / "seeded", th22, state_seeds=given))
    own = c.capacitance_job(th22_job("capacitance", tmp_path / "own", th22))
    assert (tmp_path / "own" / "state").is_dir() and not (tmp_path / "seeded" / "state").exists()
    assert len(list((tmp_path / "seeded").glob("state*/deck.sp"))) == len(states) == 6
    for pin in ("A", "B"):
        for way in ("rise_capacitance", "fall_capacitance"):
            assert seeded[pin][way] == pytest.approx(own[pin][way], rel=1e-6, abs=0)
            assert 5e-15 < seeded[pin][way] < 15e-15


def test_each_state_has_an_operating_point_of_its_own(tmp_path):
    """In one operating point of all 21 states, the state C=1 Q=0 of the extracted 3W22-of-4 hold-loop
    cell came out with Q high; alone, it keeps Q low. Here the committed schematic."""
    netlist = tmp_path / "loop.spice"
    netlist.write_text(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / "hc_th34w22_loop_x1.spice").read_text()))
    entry = {"name": "hc_th34w22_loop_x1", "gate": "th34w22", "inputs": ["A", "B", "C", "D"],
             "outputs": {"Q": "(A & B) | (A & C) | (A & D) | (B & C) | (B & D) | Q & (A | B | C | D)"}}
    logic = c.Logic.from_entry(entry, TH34W22)
    kit = c.kit()
    job = c.Job("leakage", entry["name"], logic, ("A", "B", "C", "D", "Q", "VDD", "VSS"), netlist, TYPICAL,
                tmp_path / "leakage", tuple(kit.models(TYPICAL)), kit.init())
    found = c.leakage_job(job)
    assert len(found) == len(c.states(logic)) == 21
    assert len(list((tmp_path / "leakage").glob("op*.sp"))) == 21
    assert {"inputs": {"A": 0, "B": 0, "C": 1, "D": 0}, "outputs": {"Q": 0}} in [
        {key: state[key] for key in ("inputs", "outputs")} for state in found]


RAW = """Title: * test
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
	0	time	time
	1	v(a)	voltage
	2	v(q)	voltage
	3	v(n.xdut.x0.nsg13_hv_nmos#di)	voltage
	4	v(xdut.qn)	voltage
Values:
 0	0.0
	0.0
	0.0
	0.0
	3.3
 1	1e-9
	3.3
	3.29
	0.1
	0.01
"""


def test_nodes_at_the_end_of_a_run(tmp_path):
    path = tmp_path / "nodes0.raw"
    path.write_text(RAW)
    assert c.read_nodes(path, {"a"}) == {"q": 3.29, "xdut.qn": 0.01}


@pytest.mark.parametrize("text, reason", [
    (RAW[:-6], "ends inside a point"),
    (RAW.replace("Values:", "Points:"), "no ASCII raw file"),
    (RAW.replace("3.29", "high"), "no number"),
    (RAW.replace("v(q)", "i(q)").replace("v(xdut.qn)", "i(xdut.qn)"), "no node of the cell"),
])
def test_garbled_nodes(tmp_path, text, reason):
    path = tmp_path / "nodes0.raw"
    path.write_text(text)
    with pytest.raises(c.MeasurementError, match=reason):
        c.read_nodes(path, {"a"})
    with pytest.raises(c.MeasurementError, match="was not written"):
        c.read_nodes(tmp_path / "nodes1.raw", {"a"})


@pytest.mark.parametrize("tail, closes", [(0.009, True), (0.011, False)])
def test_supply_energy_needs_its_window_to_close(tail, closes):
    def current(t):
        return (triangle(t) + (tail * VDD if t > 1e-9 + 1.5 * T else 0.0)) / OHMS

    time_points, values = samples(current, 4e-9)
    if closes:
        c.supply_energy(time_points, values, VDD, 1e-9)
    else:
        with pytest.raises(c.MeasurementError, match="still above 1 % of its peak at the stop time"):
            c.supply_energy(time_points, values, VDD, 1e-9)


def test_cell_with_an_undefined_gate_is_a_miss(tmp_path, inverter, capsys):
    cells = INVERTER_LIBRARY + ('\n[[cell]]\nname = "hc_th22_x1"\ngate = "th22"\ninputs = ["A", "B"]\n'
                                'outputs = { Q = "(A & B) | Q & (A | B)" }\n')
    project(tmp_path, inverter.read_text(), cells)
    assert c.stage(tmp_path) == 0
    misses = (tmp_path / "build" / "misses.txt").read_text().splitlines()
    assert sorted(line.split(": ")[0] for line in misses if line.startswith("hc_th22_x1")) == [
        "hc_th22_x1\tcharacterise\tslow_3p0V_125C", "hc_th22_x1\tcharacterise\ttyp_3p3V_25C"]
    assert all("names gate th22, which cells/library.toml does not define" in line for line in misses if "th22" in line)


# ties: one state, no input

TIES = {"hc_tiehi": {"name": "hc_tiehi", "inputs": [], "outputs": {"Y": "1"}},
        "hc_tielo": {"name": "hc_tielo", "inputs": [], "outputs": {"Y": "0"}}}


def tie_job(kind, folder, name, netlist, corner=TYPICAL):
    kit = c.kit()
    return c.Job(kind, name, c.Logic.from_entry(TIES[name]), ("Y", "VDD", "VSS"), netlist, corner, folder,
                 tuple(kit.models(corner)), kit.init())


@pytest.fixture(scope="module")
def ties(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ties")
    for name in TIES:
        (folder / f"{name}.spice").write_text(re.sub(r"(?m)^M", "XM", (ROOT / "cells" / f"{name}.spice").read_text()))
    return folder


@pytest.mark.parametrize("name, level", [("hc_tiehi", 1), ("hc_tielo", 0)])
@pytest.mark.parametrize("corner", c.corners(LIMITS), ids=lambda corner: corner.name)
def test_tie_holds_its_level_with_no_leakage_path(tmp_path, ties, name, level, corner):
    # the output device has no voltage across it and the diode-connected device carries only the leakage
    # of the gate it holds, so the supply current must stay far below a femtowatt of power
    job = tie_job("leakage", tmp_path, name, ties / f"{name}.spice", corner)
    assert c.capacitance_job(job) == {}
    (state,) = c.leakage_job(job)
    assert (state["inputs"], state["outputs"]) == ({}, {"Y": level})
    assert abs(state["watts"]) < 1e-15
    assert abs(state["nodes"]["y"] - level * corner.vdd) < 1e-3


def test_tie_at_the_other_rail_is_refused(tmp_path):
    netlist = ROOT / "tests" / "cases" / "tie_swapped_high.spice"
    with pytest.raises(c.CharacterisationError, match=r"Y stands at \S+ V in state \{\}"):
        c.leakage_job(tie_job("leakage", tmp_path, "hc_tiehi", netlist))


def test_ties_are_characterised_without_arcs(tmp_path, ties, inverter):
    netlists = {name: ties / f"{name}.spice" for name in TIES} | {"hc_inv_x1": inverter}
    entries = [INVERTER, *TIES.values()]
    outcome = c.characterise(entries, netlists, [TYPICAL], tmp_path, c.kit(), count=1, slews=(20e-12,))
    assert not outcome.failures
    for name, level in (("hc_tiehi", 1), ("hc_tielo", 0)):
        result = outcome.results[name, TYPICAL.name]
        assert (result["inputs"], result["arcs"], result["holds"]) == ({}, [], [])
        assert [state["outputs"] for state in result["leakage"]] == [{"Y": level}]
