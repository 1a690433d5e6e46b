"""OpenSTA times and powers a small netlist of the library's cells on every committed Liberty."""

import re
import subprocess

import pytest

from olhvsynth.characterise import setup

from conftest import ROOT

NETLIST = """module top (a, b, c, y);
  input a, b, c;
  output y;
  wire n1, n2;
  INV_X1 u1 (.A(a), .Y(n1));
  XOR2_X1 u2 (.A(n1), .B(b), .Y(n2));
  MAJ3_X1 u3 (.A(n2), .B(b), .C(c), .Y(y));
endmodule
"""
SCRIPT = """read_liberty {liberty}
read_verilog {netlist}
link_design top
create_clock -name clk -period 10
set_input_delay 0 -clock clk [all_inputs]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_power_activity -input -activity 0.2
report_power
report_checks -digits 4
exit
"""
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.M)
ARRIVAL = re.compile(r"^\s*(\S+)\s+data arrival time", re.M)


@pytest.mark.parametrize("corner", setup.load().corners, ids=lambda corner: corner.name)
def test_power_and_timing_of_a_small_netlist(tmp_path, corner):
    (tmp_path / "top.v").write_text(NETLIST)
    script = tmp_path / "run.tcl"
    script.write_text(SCRIPT.format(liberty=ROOT / "lib" / f"{corner.library}.lib", netlist=tmp_path / "top.v"))
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"warning|error|critical", output, re.I), output
    internal, switching, leakage, total = (float(value) for value in TOTAL.search(output).groups())
    assert internal > 0 and switching > 0 and leakage > 0
    # three cells in series: each of the order of 0.1 ns, none of them 0
    assert 0.2 < float(ARRIVAL.search(output).group(1)) < 3.0
