import os
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from holdcell import netlist
from holdcell.netlist import Circuit, Device, NetlistError, read_spice

CASES = Path(__file__).parent / "cases"
PROJECT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CDL = KIT / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"


def test_inverter():
    circuit = read_spice(CASES / "inv.spice", "hc_inv_x1")
    assert circuit.name == "hc_inv_x1"
    assert circuit.ports == ("A", "Y", "VDD", "VSS")
    assert circuit.path == str(CASES / "inv.spice")
    assert circuit.devices == (
        Device("MN0", "n", "sg13_hv_nmos", "Y", "A", "VSS", "VSS", 1.0, 0.45, 1, 1),
        Device("MP0", "p", "sg13_hv_pmos", "Y", "A", "VDD", "VDD", 2.2, 0.45, 1, 1),
    )
    assert circuit.nets() == ("A", "Y", "VDD", "VSS")


def test_cell_name_is_case_insensitive():
    assert read_spice(CASES / "inv.spice", "HC_INV_X1").name == "hc_inv_x1"


def test_written_spelling_is_kept():
    circuit = read_spice(CASES / "nand2.spice")
    assert circuit.nets() == ("A", "B", "Y", "VDD", "VSS", "net1")
    assert circuit.devices[0].source == "net1"
    assert {d.model for d in circuit.devices} == {"sg13_hv_nmos", "sg13_hv_pmos"}


def test_kit_style_units_and_fingers():
    circuit = read_spice(CASES / "inv_x4.spice")
    n, p = circuit.devices
    assert (n.w, n.l, n.ng, n.m) == (4.0, 0.45, 2, 1)
    assert (p.w, p.l, p.ng, p.m) == (8.8, 0.45, 2, 1)


def test_multiplier():
    circuit = read_spice(CASES / "th22_x2.spice")
    hold = {d.name: d for d in circuit.devices}["MP4"]
    assert (hold.ng, hold.m) == (1, 2)


def test_continuation_lines_and_cell_choice():
    buffer = read_spice(CASES / "two_cells.spice", "hc_buf_x1")
    assert buffer.ports == ("A", "Y", "VDD", "VSS")
    assert [d.name for d in buffer.devices] == ["MN0", "MP0", "MN1", "MP1"]
    assert buffer.devices[0].w == 1.0
    inverter = read_spice(CASES / "two_cells.spice", "hc_inv_x1")
    assert len(inverter.devices) == 2


def test_tap_cell_has_ports_and_no_devices():
    circuit = read_spice(CASES / "tap.spice")
    assert circuit == Circuit("hc_tap", ("VDD", "VSS"), (), str(CASES / "tap.spice"))


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="does not exist"):
        read_spice(tmp_path / "absent.spice")


def test_not_a_text_file(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00.subckt")
    with pytest.raises(NetlistError, match="not a text file"):
        read_spice(path)


@pytest.mark.parametrize("name, line, reason", [
    ("garbled.spice", 3, "four nodes"),
    ("no_ends.spice", 2, "has no .ends"),
    ("bad_width.spice", 3, "not a number"),
    ("bad_fingers.spice", 3, "ng=1.5, not a whole number"),
    ("outside.spice", 2, "outside any subcircuit"),
    ("resistor.spice", 5, "R0 is not a MOS transistor"),
    ("wrong_model.spice", 4, "MN0 uses model nokit_nmos"),
    ("unconnected_port.spice", 2, "port B is not connected"),
    ("bad_bulk.spice", 3, "NMOS MN0 has bulk VDD, must be VSS"),
    ("param.spice", 2, r"card \.param is not supported"),
    ("include.spice", 3, r"card \.include is not supported"),
    ("global.spice", 2, r"card \.GLOBAL is not supported"),
    ("lib.spice", 2, r"card \.lib is not supported"),
    ("model.spice", 5, r"card \.model is not supported"),
    ("end.spice", 6, r"card \.end is not supported"),
    ("x_other.spice", 7, "X0 instantiates hc_inv_x1, not sg13_hv_nmos or sg13_hv_pmos"),
    ("x_wrong_model.spice", 3, "XMN0 instantiates nokit_nmos, not sg13_hv_nmos or sg13_hv_pmos"),
    ("x_three_nodes.spice", 3, "XMN0 has 3 nodes, sg13_hv_nmos takes four"),
    ("x_five_nodes.spice", 4, "XMP0 has 5 nodes, sg13_hv_pmos takes four"),
    ("x_twice.spice", 5, "XMN0 writes device MN0 a second time"),
    ("x_no_name.spice", 3, "element X has no name"),
    ("x_shadow.spice", 2, "subcircuit sg13_hv_nmos has the name of a kit device"),
    ("unknown_parameter.spice", 3, "device MN0 has parameter nosuch, which sg13_hv_nmos does not declare"),
    ("misspelt_width.spice", 4, "device MP0 has parameter wdith, which sg13_hv_pmos does not declare"),
    ("area_parameter.spice", 3, r"device MN0 has parameter as, which the layout does not carry \(only w, l, ng, m\)"),
])
def test_rejected_cells(name, line, reason):
    with pytest.raises(NetlistError, match=reason) as caught:
        read_spice(CASES / name)
    assert caught.value.line == line
    assert caught.value.path == str(CASES / name)
    assert str(caught.value).startswith(f"{CASES / name}:{line}: ")


@pytest.mark.parametrize("nmos, pmos, reason", [
    ("w=1u l=0.45u", "VDD VSS sg13_hv_pmos w=2.2u", "PMOS MP0 has bulk VSS, must be VDD"),
    ("l=0.45u", "VDD VDD sg13_hv_pmos w=2.2u", "MN0 has no w"),
    ("w=1u l=0.45u m=0", "VDD VDD sg13_hv_pmos w=2.2u", "m=0, must be positive"),
])
def test_device_parameters(tmp_path, nmos, pmos, reason):
    path = tmp_path / "inverter.spice"
    path.write_text(".subckt hc_inv_x1 A Y VDD VSS\n"
                    f"MN0 Y A VSS VSS sg13_hv_nmos {nmos}\n"
                    f"MP0 Y A {pmos} l=0.45u\n"
                    ".ends\n")
    with pytest.raises(NetlistError, match=reason):
        read_spice(path)


def inverter_with(tmp_path, card):
    path = tmp_path / "inverter.spice"
    path.write_text(".subckt hc_inv_x1 A Y VDD VSS\n"
                    "MP0 Y A VDD VDD sg13_hv_pmos w=2.2u l=0.45u\n"
                    f"{card}\n"
                    ".ends\n")
    return path


@pytest.mark.parametrize("parameters, reason", [
    ("w=1u l=0.45u nf=2", "parameter nf, which sg13_hv_nmos does not declare"),
    ("w=1u l=0.45u mult=2", "parameter mult, which sg13_hv_nmos does not declare"),
    ("w=1u l=0.45u TRISE=5", "parameter TRISE, which the layout does not carry"),
    ("w=1u l=0.45u w=2u", "parameter w twice"),
    ("w=1u l=0.45u ng=1 NG=2", "parameter NG twice"),
])
@pytest.mark.parametrize("element", ["MN0", "XMN0"])
def test_parameters_the_reader_refuses(tmp_path, parameters, reason, element):
    path = inverter_with(tmp_path, f"{element} Y A VSS VSS sg13_hv_nmos {parameters}")
    with pytest.raises(NetlistError, match=reason) as caught:
        read_spice(path)
    assert str(caught.value).startswith(f"{path}:3: device MN0 has ")


@pytest.mark.parametrize("element, reason", [
    ("MN0", "device MN0 has =, not a parameter=value pair"),
    ("XMN0", "element XMN0 instantiates 1u"),
])
def test_spaced_parameter_is_refused(tmp_path, element, reason):
    path = inverter_with(tmp_path, f"{element} Y A VSS VSS sg13_hv_nmos w = 1u l=0.45u")
    with pytest.raises(NetlistError, match=reason) as caught:
        read_spice(path)
    assert caught.value.line == 3


def test_parameters_in_any_case():
    upper = read_spice(CASES / "upper_case_parameters.spice")
    assert upper == replace(read_spice(CASES / "inv.spice"), path=str(CASES / "upper_case_parameters.spice"))


@pytest.mark.parametrize("models", ["sg13g2_moshv_mod.lib", "sg13g2_moshv_mod_mismatch.lib"])
def test_kit_declares_the_parameters_the_reader_knows(models):
    declared = {}
    for _, statement in netlist._statements((KIT / "libs.tech/ngspice/models" / models).read_text()):
        words = statement.split()
        if words[0].lower() == ".subckt" and words[1].lower() in netlist.MODELS:
            declared[words[1].lower()] = {word.split("=")[0].lower() for word in words if "=" in word}
    assert declared == {model: netlist.KIT_PARAMETERS for model in netlist.MODELS}
    assert set(netlist.PARAMETERS) <= netlist.KIT_PARAMETERS


def schematics():
    """(path, cell) of every library cell and every probe, from their lists."""
    with open(PROJECT / "cells" / "library.toml", "rb") as handle:
        found = [(PROJECT / "cells" / f"{cell['name']}.spice", cell["name"]) for cell in tomllib.load(handle)["cell"]]
    with open(CASES / "probes.toml", "rb") as handle:
        for probe in tomllib.load(handle)["cell"]:
            found.append((PROJECT / probe.get("schematic", f"tests/cases/{probe['name']}.spice"), probe["name"]))
    return found


def test_schematic_list_is_whole():
    listed = {path for path, _ in schematics()}
    assert listed >= set(PROJECT.glob("cells/*.spice")) | set(CASES.glob("hc_probe_*.spice"))


@pytest.mark.parametrize("path, cell", schematics(), ids=lambda value: getattr(value, "name", value))
def test_committed_schematics_still_read(path, cell):
    assert read_spice(path, cell).name == cell


def test_supply_ports_may_stay_unused(tmp_path):
    path = tmp_path / "nonly.spice"
    path.write_text(".subckt hc_pull A Y VDD VSS\nMN0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n")
    assert read_spice(path).ports == ("A", "Y", "VDD", "VSS")


def test_unknown_cell():
    with pytest.raises(NetlistError, match="no subcircuit hc_nor2_x1"):
        read_spice(CASES / "inv.spice", "hc_nor2_x1")


def test_several_cells_need_a_name():
    with pytest.raises(NetlistError, match="holds 2 subcircuits"):
        read_spice(CASES / "two_cells.spice")


@pytest.mark.parametrize("text, reason", [
    (".subckt a A\n.subckt b B\n.ends\n", "inside subcircuit a"),
    (".ends\n", ".ends without .subckt"),
    (".subckt a A\n.ends\n.subckt A B\n.ends\n", "defined twice"),
    ("+ VDD VSS\n", "continuation line"),
])
def test_block_structure(tmp_path, text, reason):
    path = tmp_path / "structure.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=reason):
        read_spice(path)


def test_kit_cdl_low_voltage_cell_is_rejected():
    lines = KIT_CDL.read_text().splitlines()
    with pytest.raises(NetlistError, match="uses model sg13_lv_nmos") as caught:
        read_spice(KIT_CDL, "sg13g2_inv_1")
    assert lines[caught.value.line - 1].startswith("MN0 ")


def test_device_lines():
    circuit = read_spice(CASES / "th22.spice")
    assert [(d.name, d.line) for d in circuit.devices[:3]] == [("MP0", 5), ("MP1", 6), ("MN0", 8)]


def test_x_cards_read_like_m_cards():
    written = read_spice(CASES / "x_inv.spice")
    assert written == replace(read_spice(CASES / "inv.spice"), path=str(CASES / "x_inv.spice"))
    assert [d.line for d in written.devices] == [3, 4]


def test_x_and_m_cards_mixed():
    mixed = read_spice(CASES / "x_nand2.spice")
    assert mixed == replace(read_spice(CASES / "nand2.spice"), path=str(CASES / "x_nand2.spice"))
    assert [d.name for d in mixed.devices] == ["MN0", "MN1", "MP0", "MP1"]
    assert [d.line for d in mixed.devices] == [3, 4, 5, 6]


def test_x_card_parameters_are_checked(tmp_path):
    path = tmp_path / "inverter.spice"
    path.write_text(".subckt hc_inv_x1 A Y VDD VSS\n"
                    "XMN0 Y A VSS VSS sg13_hv_nmos l=0.45u\n"
                    "XMP0 Y A VDD VDD sg13_hv_pmos w=2.2u l=0.45u\n"
                    ".ends\n")
    with pytest.raises(NetlistError, match="MN0 has no w") as caught:
        read_spice(path)
    assert caught.value.line == 2


def test_lengths_at_the_gate_length_pass():
    netlist.check_lengths(read_spice(CASES / "inv.spice"), 0.45)
    netlist.check_lengths(read_spice(CASES / "x_nand2.spice"), 0.45)


@pytest.mark.parametrize("name, line, reason", [
    ("long_nmos.spice", 3, "device MN0 has l=0.455 um, the template gate length is 0.45 um"),
    ("short_nmos.spice", 3, "device MN0 has l=0.445 um, the template gate length is 0.45 um"),
    ("long_pmos.spice", 4, "device MP0 has l=0.455 um, the template gate length is 0.45 um"),
    ("short_pmos.spice", 4, "device MP0 has l=0.445 um, the template gate length is 0.45 um"),
])
def test_lengths_one_grid_step_off_fail(name, line, reason):
    circuit = read_spice(CASES / name)
    with pytest.raises(NetlistError, match=reason) as caught:
        netlist.check_lengths(circuit, 0.45)
    assert caught.value.line == line
    assert str(caught.value).startswith(f"{CASES / name}:{line}: ")


def test_lengths_of_built_devices_have_no_line():
    device = Device("MN0", "n", "sg13_hv_nmos", "Y", "A", "VSS", "VSS", 1.0, 0.5, 1, 1)
    circuit = Circuit("hc_inv_x1", ("A", "Y", "VDD", "VSS"), (device,), "built")
    with pytest.raises(NetlistError, match="^built: device MN0 has l=0.5 um"):
        netlist.check_lengths(circuit, 0.45)


@pytest.mark.parametrize("length", [0, -0.45, None, "0.45"])
def test_lengths_against_a_bad_gate_length(length):
    with pytest.raises(ValueError, match="gate length"):
        netlist.check_lengths(read_spice(CASES / "inv.spice"), length)
