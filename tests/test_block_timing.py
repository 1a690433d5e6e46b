import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from olhvsynth.block import timing

CASE = ROOT / "tests" / "cases" / "block" / "timing.rpt"

SETUP_FIRST = "crc_next[3] (output)                    7.800    5.764    2.036 (MET)"
SETUP_SECOND = "u_crc_reg_3/D (DFFR_X1)                10.132    5.764    4.368 (MET)"
HOLD_FIRST = "u_count_reg_3/D (DFFR_X1)               0.581    0.904    0.323 (MET)"
SS, FF = "olhv_ss_3p0V_125C", "olhv_ff_3p6V_m40C"
# the endpoints of the case, each in both checks
EXPECTED = {f"{name}/{pin}" for name in ("u_crc_reg_3", "u_crc_reg_7", "u_count_reg_1", "u_count_reg_3")
            for pin in ("D", "RN")} | {"crc_next[3]", "crc[5]"}


def changed(tmp_path, old, new, name="timing.rpt"):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def ff_case(tmp_path, old=None, new=None, name="timing.rpt"):
    text = CASE.read_text().replace(f"library {SS}", f"library {FF}")
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def test_case_passes_with_its_worst_paths():
    faults, worst_of = timing.judge(CASE, "ss", EXPECTED)
    assert faults == []
    assert (worst_of["setup"].name, worst_of["setup"].slack) == ("crc_next[3] (output)", 2.036)
    assert (worst_of["hold"].name, worst_of["hold"].slack, worst_of["hold"].group) == \
        ("u_count_reg_3/D (DFFR_X1)", 0.323, "clk")


def test_every_endpoint_is_read():
    endpoints = timing.read_report(CASE, SS)
    assert [(endpoint.check, endpoint.group) for endpoint in endpoints] == \
        [("setup", "asynchronous")] * 4 + [("setup", "clk")] * 6 + [("hold", "asynchronous")] * 4 + [("hold", "clk")] * 6


def test_zero_slack_passes(tmp_path):
    path = ff_case(tmp_path, HOLD_FIRST, "u_count_reg_3/D (DFFR_X1)               0.581    0.581    0.000 (MET)")
    assert timing.judge(path, "ff", EXPECTED)[0] == []


def test_slack_just_below_zero_fails(tmp_path):
    path = ff_case(tmp_path, HOLD_FIRST, "u_count_reg_3/D (DFFR_X1)               0.581    0.580   -0.001 (VIOLATED)")
    assert timing.judge(path, "ff", EXPECTED)[0] == ["ff hold: slack -0.001 ns at u_count_reg_3/D (DFFR_X1), group clk"]


def test_violation_rounded_to_zero_fails(tmp_path):
    path = changed(tmp_path, SETUP_FIRST, "crc_next[3] (output)                    7.800    7.800   -0.000 (VIOLATED)")
    faults, worst_of = timing.judge(path, "ss", EXPECTED)
    assert faults == ["ss setup: slack -0.000 ns at crc_next[3] (output), group clk"]


@pytest.mark.parametrize("first_slack, second_slack", [(2.036, 1.5), (1.5, 2.036)])
def test_worst_setup_is_the_least_in_either_order(tmp_path, first_slack, second_slack):
    first = f"crc_next[3] (output)                    7.800 {7.8 - first_slack:8.3f} {first_slack:8.3f} (MET)"
    second = f"u_crc_reg_3/D (DFFR_X1)                 7.800 {7.8 - second_slack:8.3f} {second_slack:8.3f} (MET)"
    text = CASE.read_text().replace(SETUP_FIRST, first).replace(SETUP_SECOND, second)
    path = tmp_path / "timing.rpt"
    path.write_text(text)
    worst = timing.judge(path, "ss", EXPECTED)[1]["setup"]
    assert worst.slack == 1.5
    assert worst.name == ("u_crc_reg_3/D (DFFR_X1)" if second_slack == 1.5 else "crc_next[3] (output)")


def test_worst_violation_wins_across_groups_in_either_order(tmp_path):
    violated = "u_crc_reg_7/RN (DFFR_X1)               10.109   10.309   -0.200 (VIOLATED)"
    early = changed(tmp_path, "u_crc_reg_7/RN (DFFR_X1)               10.109    3.483    6.626 (MET)", violated, "early.rpt")
    late = changed(tmp_path, SETUP_SECOND, "u_crc_reg_3/D (DFFR_X1)                10.132   10.332   -0.200 (VIOLATED)",
                   "late.rpt")
    assert timing.judge(early, "ss", EXPECTED)[0] == ["ss setup: slack -0.200 ns at u_crc_reg_7/RN (DFFR_X1), group asynchronous"]
    assert timing.judge(late, "ss", EXPECTED)[0] == ["ss setup: slack -0.200 ns at u_crc_reg_3/D (DFFR_X1), group clk"]


def test_missing_report_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="cannot read the report"):
        timing.read_report(tmp_path / "none.rpt", SS)


@pytest.mark.parametrize("old, new, message", [
    (SETUP_FIRST, "crc_next[3] (output)                    7.800    5.764", "cannot read 'crc_next[3] (output)"),
    (SETUP_FIRST, "crc_next[3] (output)                    7.800    5.764    2.136 (MET)",
     "slack 2.136 of crc_next[3] (output) is not its delays' difference 2.036"),
    (HOLD_FIRST, "u_count_reg_3/D (DFFR_X1)               0.904    0.581   -0.323 (MET)", "is marked MET"),
    (HOLD_FIRST, "u_count_reg_3/D (DFFR_X1)               0.581    0.904    0.323 (VIOLATED)", "is marked VIOLATED"),
    ("max_delay/setup group asynchronous", "Error: sta stopped\nmax_delay/setup group asynchronous",
     "comes before any path group"),
    ("min_delay/hold group asynchronous", "No paths found.\nmin_delay/hold group asynchronous", "cannot read 'No paths found.'"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    with pytest.raises(timing.TimingError, match=re.escape(message)):
        timing.read_report(changed(tmp_path, old, new), SS)


def test_report_without_hold_paths_fails(tmp_path):
    text = CASE.read_text()
    path = tmp_path / "timing.rpt"
    path.write_text(text[:text.index("min_delay/hold group asynchronous")] + "end of report\n")
    with pytest.raises(timing.TimingError, match="no hold paths"):
        timing.read_report(path, SS)


def test_empty_report_fails(tmp_path):
    path = tmp_path / "timing.rpt"
    path.write_text("")
    with pytest.raises(timing.TimingError, match="the report is empty"):
        timing.read_report(path, SS)


def test_command_judges_both_corners(tmp_path, capsys):
    shutil.copy(CASE, tmp_path / "timing_ss.rpt")
    ff_case(tmp_path, name="timing_ff.rpt")
    (tmp_path / "6_final.v").write_text(NETLIST)
    arguments = [str(tmp_path), "--reports-only", "--lib-dir", str(ROOT / "lib")]
    assert timing.main(arguments) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "timing: pass"

    shutil.copy(CASE, tmp_path / "timing_ff.rpt")
    assert timing.main(arguments) == 1
    assert f"the report is of {SS}, not {FF}" in capsys.readouterr().err

    ff_case(tmp_path, HOLD_FIRST, "u_count_reg_3/D (DFFR_X1)               0.581    0.580   -0.001 (VIOLATED)", "timing_ff.rpt")
    assert timing.main(arguments) == 1
    assert "ff hold: slack -0.001 ns" in capsys.readouterr().err

    (tmp_path / "timing_ff.rpt").unlink()
    assert timing.main(arguments) == 1
    assert "cannot read the report" in capsys.readouterr().err


def test_sta_needs_the_routed_parasitics(tmp_path):
    (tmp_path / "6_final.v").write_text("module olhv_block; endmodule\n")
    with pytest.raises(timing.TimingError, match="6_final.spef is missing"):
        timing.run_sta(tmp_path, "ss", ROOT / "lib", ROOT / "block" / "olhv_block.sdc")


def test_routed_block_meets_timing_at_ss_and_ff(tmp_path):
    # make check routes the block before the tests run
    block = ROOT / "build" / "block"
    assert (block / "6_final.spef").is_file(), f"{block / '6_final.spef'} is missing; run make block"
    copy = tmp_path / "block"
    copy.mkdir()
    for name in ("6_final.v", "6_final.spef"):
        shutil.copy(block / name, copy)
    assert timing.main([str(copy), "--lib-dir", str(ROOT / "lib"), "--sdc", str(ROOT / "block" / "olhv_block.sdc")]) == 0


NETLIST = """module olhv_block (crc_next, crc, clk, rn, d);
 output [3:3] crc_next;
 output [5:5] crc;
 input clk;
 input rn;
 input d;
 DFFR_X1 u_crc_reg_3 (.D(d), .CLK(clk), .RN(rn), .Q(q3));
 DFFR_X1 u_crc_reg_7 (.D(d), .CLK(clk), .RN(rn), .Q(q7));
 DFFR_X1 u_count_reg_1 (.D(d), .CLK(clk), .RN(rn), .Q(q1));
 DFFR_X1 u_count_reg_3 (.D(d), .CLK(clk), .RN(rn), .Q(q13));
 XOR2_X1 u_mix (.A(q3), .B(q7), .Y(crc_next[3]));
endmodule
"""


def test_expected_endpoints_are_outputs_and_constrained_register_pins(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text(NETLIST.replace("[3:3] crc_next", "[1:0] crc_next"))
    expected = timing.expected_endpoints(netlist, ROOT / "lib" / "olhv_ss_3p0V_125C.lib")
    registers = {f"{name}/{pin}" for name in ("u_crc_reg_3", "u_crc_reg_7", "u_count_reg_1", "u_count_reg_3")
                 for pin in ("D", "RN")}
    assert expected == {"crc_next[0]", "crc_next[1]", "crc[5]"} | registers


def test_endpoint_left_out_of_a_check_fails(tmp_path):
    path = changed(tmp_path, "u_count_reg_1/RN (DFFR_X1)              0.507    2.706    2.199 (MET)\n", "")
    faults = timing.judge(path, "ss", EXPECTED)[0]
    assert faults == ["ss hold: 1 endpoints not timed: u_count_reg_1/RN"]
    assert timing.judge(CASE, "ss", EXPECTED | {"u_count_reg_2/D"})[0] == [
        "ss setup: 1 endpoints not timed: u_count_reg_2/D", "ss hold: 1 endpoints not timed: u_count_reg_2/D"]


@pytest.mark.parametrize("old, new, message", [
    (f"library {SS}\n", "", "does not start with its library"),
    (f"library {SS}", f"library {FF}", f"the report is of {FF}, not {SS}"),
    ("end of report", "", "was cut short"),
    ("min_delay/hold group clk", "max_delay/setup group clk", "setup group clk comes twice"),
    ("min_delay/hold group asynchronous", "min_delay/hold group clk2", "setup has the groups ['asynchronous', 'clk'], "
     "hold ['clk', 'clk2']"),
])
def test_report_of_another_library_or_cut_short_fails(tmp_path, old, new, message):
    with pytest.raises(timing.TimingError, match=re.escape(message)):
        timing.read_report(changed(tmp_path, old, new), SS)


def test_two_reports_run_together_fail(tmp_path):
    path = tmp_path / "timing.rpt"
    path.write_text(CASE.read_text() + ff_case(tmp_path, name="ff.rpt").read_text())
    with pytest.raises(timing.TimingError, match=re.escape(f"cannot read 'end of report'")):
        timing.read_report(path, SS)


CLEAN_LOG = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"


@pytest.mark.parametrize("log, faults", [
    (CLEAN_LOG, []),
    ("Warning: olhv_block.sdc line 2, port 'clock' not found.\n" + CLEAN_LOG,
     ["ss: Warning: olhv_block.sdc line 2, port 'clock' not found."]),
    ("Warning: There are 12 unclocked register/latch pins.\n" + CLEAN_LOG,
     ["ss: Warning: There are 12 unclocked register/latch pins."]),
    ("Found 3 unannotated drivers.\nFound 0 partially unannotated drivers.\n", ["ss: 3 unannotated drivers"]),
    ("Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n", ["ss: 1 partially unannotated drivers"]),
    ("Found 0 unannotated drivers.\n", ["ss: the log does not say how many drivers are partially unannotated"]),
    ("", ["ss: the log does not say how many drivers are unannotated",
          "ss: the log does not say how many drivers are partially unannotated"]),
])
def test_log_with_a_warning_or_unannotated_drivers_fails(log, faults):
    assert timing.check_log(log, "ss") == faults


def test_clock_port_that_matches_nothing_fails(tmp_path):
    block = ROOT / "build" / "block"
    assert (block / "6_final.spef").is_file(), f"{block / '6_final.spef'} is missing; run make block"
    sdc = tmp_path / "wrong_clock.sdc"
    sdc.write_text((ROOT / "block" / "olhv_block.sdc").read_text().replace("[get_ports clk]", "[get_ports clock]"))
    copy = tmp_path / "block"
    copy.mkdir()
    for name in ("6_final.v", "6_final.spef"):
        shutil.copy(block / name, copy)
    with pytest.raises(timing.TimingError, match="port 'clock' not found"):
        timing.run_sta(copy, "ss", ROOT / "lib", sdc)


def test_drivers_without_parasitics_fail(tmp_path):
    block = ROOT / "build" / "block"
    assert (block / "6_final.spef").is_file(), f"{block / '6_final.spef'} is missing; run make block"
    copy = tmp_path / "block"
    copy.mkdir()
    shutil.copy(block / "6_final.v", copy)
    spef = (block / "6_final.spef").read_text()
    index = re.search(r"^(\*\d+) rn$", spef, re.M).group(1)
    sections = re.split(r"(?=^\*D_NET )", spef, flags=re.M)
    kept = [section for section in sections if not section.startswith(f"*D_NET {index} ")]
    assert len(kept) == len(sections) - 1
    (copy / "6_final.spef").write_text("".join(kept))
    with pytest.raises(timing.TimingError, match="1 unannotated drivers"):
        timing.run_sta(copy, "ss", ROOT / "lib", ROOT / "block" / "olhv_block.sdc")


def test_timing_scripts_do_not_route_the_block_again():
    run = subprocess.run(["make", "-pn", "build/block.done"], capture_output=True, text=True, cwd=ROOT)
    # make also prints target-specific variables as "target: NAME := value"
    rule = [line for line in run.stdout.splitlines() if line.startswith("build/block.done:") and "=" not in line]
    assert len(rule) == 1, run.stderr
    prerequisites = rule[0].split(":", 1)[1].split()
    assert "olhvsynth/block/taps.py" in prerequisites
    assert not {"olhvsynth/block/timing.py", "olhvsynth/block/path_check.py"} & set(prerequisites)
