import subprocess
import sys

import pytest

from olhvsynth.library import length_errors
from olhvsynth.netlist import NetlistError, read

from conftest import CASES, ROOT

BAD = {
    "INV_UNKNOWN_DEVICE": (4, "unknown device 'sg13_lv_nmos'"),
    "INV_NMOS_SHORT": (4, r"length 0.4 um is below Gat_a3"),
    "INV_OFF_GRID": (4, r"width 0.602 um is off the 5 nm grid"),
    "INV_FLOATING_GATE": (5, "gate net B of MP0 floats"),
    "INV_MISSING_PORT": (2, r"\*.PININFO names B, which is not a port"),
    "INV_SHORT": (5, "MN1 shorts VDD to VSS"),
    "DUP_PORT": (2, r"port A is listed twice \(port names ignore case\)"),
    "DUP_PORT_CASE": (2, r"port a is listed twice \(port names ignore case\)"),
    "DUP_DEVICE": (5, r"device mn0 is named twice \(first at line 4\)"),
    "INV_FINGER_NARROW": (4, r"MN0 finger width 0.145 um is below Act_a \(0.15 um\)"),
    "INV_DANGLING_DRAIN": (5, "net Z of MN1 connects to nothing else"),
    "INV_SUPPLY_CASE": (4, "net vss of MN0 differs from VSS only in case, which SPICE and LVS take as one net"),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_netlist_names_cell_and_line(rules, name):
    line, message = BAD[name]
    with pytest.raises(NetlistError, match=message) as error:
        read(CASES / f"{name}.cdl", rules)
    assert str(error.value).startswith(f"{name} (")
    assert f"{name}.cdl:{line})" in str(error.value)


def test_empty_file(rules):
    with pytest.raises(NetlistError, match=r"^EMPTY \(.*\): the netlist is empty"):
        read(CASES / "EMPTY.cdl", rules)


def test_missing_file(rules, tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        read(tmp_path / "NONE.cdl", rules)


def test_a_folder_is_no_netlist(rules, tmp_path):
    with pytest.raises(NetlistError, match="a folder, not a netlist"):
        read(tmp_path, rules)


def test_missing_settings(rules, tmp_path):
    (tmp_path / "INV.cdl").write_text((ROOT / "cells/INV_X1.cdl").read_text().replace("INV_X1", "INV"))
    with pytest.raises(NetlistError, match="settings file is missing"):
        read(tmp_path / "INV.cdl", rules)


def test_output_without_function(rules, tmp_path):
    (tmp_path / "INV.cdl").write_text((ROOT / "cells/INV_X1.cdl").read_text().replace("INV_X1", "INV"))
    (tmp_path / "INV.toml").write_text('drive = "X1"\n')
    with pytest.raises(NetlistError, match="output Y has no function"):
        read(tmp_path / "INV.cdl", rules)


def test_inverter_reads(rules):
    cell = read(ROOT / "cells/INV_X1.cdl", rules)
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert cell.directions == {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}
    assert [(device.kind, device.width, device.length) for device in cell.devices] == [("n", 600, 450), ("p", 1800, 400)]
    assert cell.functions == {"Y": "!A"}


def test_continuation_lines(rules, tmp_path):
    text = (ROOT / "cells/INV_X1.cdl").read_text().replace("INV_X1", "INV").replace(" w=1.8u", "\n+ w=1.8u")
    (tmp_path / "INV.cdl").write_text(text)
    (tmp_path / "INV.toml").write_text((ROOT / "cells/INV_X1.toml").read_text())
    assert read(tmp_path / "INV.cdl", rules).devices[1].width == 1800


def test_every_library_netlist_uses_the_template_lengths(rules, template):
    for path in sorted((ROOT / "cells").glob("*.cdl")):
        assert length_errors(read(path, rules), template) == [], path.name


def test_pmos_at_the_nmos_length_is_read_but_not_library(rules, template):
    cell = read(CASES / "INV_PMOS_LONG.cdl", rules)
    assert cell.devices[1].length == 450
    errors = length_errors(cell, template)
    assert len(errors) == 1 and "MP0 is 0.45 um long" in errors[0] and "INV_PMOS_LONG.cdl:5" in errors[0]


def test_nmos_at_the_pmos_length_is_rejected(rules):
    with pytest.raises(NetlistError, match="below Gat_a3"):
        read(CASES / "INV_NMOS_SHORT.cdl", rules)


def test_bad_netlist_writes_no_view(tmp_path):
    gds, lef = tmp_path / "gds", tmp_path / "lef"
    run = subprocess.run([sys.executable, "-m", "olhvsynth", str(CASES / "INV_FLOATING_GATE.cdl"), "--gds", str(gds), "--lef", str(lef)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 1
    assert "INV_FLOATING_GATE" in run.stderr and ":5)" in run.stderr
    assert not gds.exists() and not lef.exists()


def write_inverter(folder, name, nmos="w=0.6u l=0.45u", pmos="w=1.8u l=0.4u", extra=""):
    (folder / f"{name}.cdl").write_text(
        f"* {name}\n.SUBCKT {name} A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n{extra}"
        f"MN0 Y A VSS VSS sg13_hv_nmos {nmos}\nMP0 Y A VDD VDD sg13_hv_pmos {pmos}\n.ENDS\n")
    (folder / f"{name}.toml").write_text('[function]\nY = "!A"\n')
    return folder / f"{name}.cdl"


def test_length_one_grid_step_below_the_rule_fails(rules, tmp_path):
    with pytest.raises(NetlistError, match=r"MN0 length 0.445 um is below Gat_a3"):
        read(write_inverter(tmp_path, "INV", nmos="w=0.6u l=0.445u"), rules)
    with pytest.raises(NetlistError, match=r"MP0 length 0.395 um is below Gat_a4"):
        read(write_inverter(tmp_path, "INV", pmos="w=1.8u l=0.395u"), rules)


def test_length_at_the_rule_passes(rules, tmp_path):
    cell = read(write_inverter(tmp_path, "INV", nmos="w=0.6u l=450n", pmos="w=1.8u l=0.4u"), rules)
    assert [device.length for device in cell.devices] == [450, 400]


def test_garbled_size_fails(rules, tmp_path):
    with pytest.raises(NetlistError, match="'0.6uu' is not a size"):
        read(write_inverter(tmp_path, "INV", nmos="w=0.6uu l=0.45u"), rules)


def test_unused_port_names_the_subckt_line(rules, tmp_path):
    path = tmp_path / "INV.cdl"
    path.write_text("* INV\n\n.SUBCKT INV A B Y VDD VSS\n*.PININFO A:I B:I Y:O VDD:B VSS:B\n"
                    "MN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u\nMP0 Y A VDD VDD sg13_hv_pmos w=1.8u l=0.4u\n.ENDS\n")
    (tmp_path / "INV.toml").write_text('[function]\nY = "!A"\n')
    with pytest.raises(NetlistError, match=r"INV\.cdl:3\): port B connects to no device"):
        read(path, rules)


def test_finger_at_act_a_is_read(rules):
    cell = read(CASES / "INV_FINGER_AT_RULE.cdl", rules)
    assert cell.devices[0].width == rules["Act_a"]


def test_finger_width_counts_every_finger(rules, tmp_path):
    cell = read(write_inverter(tmp_path, "INV", nmos="w=0.3u l=0.45u ng=2"), rules)
    assert (cell.devices[0].width, cell.devices[0].fingers) == (300, 2)
    with pytest.raises(NetlistError, match=r"^INV \(.*INV\.cdl:4\): MN0 finger width 0.145 um is below Act_a \(0.15 um\)$"):
        read(write_inverter(tmp_path, "INV", nmos="w=0.29u l=0.45u ng=2"), rules)


def test_repeated_device_name_is_refused(rules, tmp_path):
    path = write_inverter(tmp_path, "INV", extra="MN0 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u\n")
    with pytest.raises(NetlistError, match=r"INV\.cdl:5\): device MN0 is named twice \(first at line 4\)"):
        read(path, rules)


def test_a_net_on_one_drain_that_drives_a_gate_is_read(rules, tmp_path):
    # X is on one channel terminal only, but the PMOS gate reads it, so it is no dangling net
    (tmp_path / "PULL.cdl").write_text(
        ".SUBCKT PULL A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"
        "MN0 X A VSS VSS sg13_hv_nmos w=0.6u l=0.45u\nMP0 Y X VDD VDD sg13_hv_pmos w=1.8u l=0.4u\n.ENDS\n")
    (tmp_path / "PULL.toml").write_text('[function]\nY = "A"\n')
    assert [device.name for device in read(tmp_path / "PULL.cdl", rules).devices] == ["MN0", "MP0"]
