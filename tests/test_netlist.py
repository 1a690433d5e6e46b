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
