import re
import shutil

import pytest

from conftest import ROOT
from olhvsynth.block import timing

CASE = ROOT / "tests" / "cases" / "block" / "timing.rpt"

SETUP_FIRST = "crc_next[3] (output)                    7.800    5.764    2.036 (MET)"
SETUP_SECOND = "u_crc_reg_3/D (DFFR_X1)                10.132    5.764    4.368 (MET)"
HOLD_FIRST = "u_count_reg_3/D (DFFR_X1)               0.581    0.904    0.323 (MET)"


def changed(tmp_path, old, new, name="timing.rpt"):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_case_passes_with_its_worst_paths():
    faults, worst_of = timing.judge(CASE, "ss")
    assert faults == []
    assert (worst_of["setup"].name, worst_of["setup"].slack) == ("crc_next[3] (output)", 2.036)
    assert (worst_of["hold"].name, worst_of["hold"].slack, worst_of["hold"].group) == \
        ("u_count_reg_3/D (DFFR_X1)", 0.323, "clk")


def test_every_endpoint_is_read():
    endpoints = timing.read_report(CASE)
    assert [(endpoint.check, endpoint.group) for endpoint in endpoints] == \
        [("setup", "asynchronous")] * 2 + [("setup", "clk")] * 2 + [("hold", "asynchronous")] + [("hold", "clk")] * 2


def test_zero_slack_passes(tmp_path):
    path = changed(tmp_path, HOLD_FIRST, "u_count_reg_3/D (DFFR_X1)               0.581    0.581    0.000 (MET)")
    assert timing.judge(path, "ff")[0] == []


def test_slack_just_below_zero_fails(tmp_path):
    path = changed(tmp_path, HOLD_FIRST, "u_count_reg_3/D (DFFR_X1)               0.581    0.580   -0.001 (VIOLATED)")
    assert timing.judge(path, "ff")[0] == ["ff hold: slack -0.001 ns at u_count_reg_3/D (DFFR_X1), group clk"]


def test_violation_rounded_to_zero_fails(tmp_path):
    path = changed(tmp_path, SETUP_FIRST, "crc_next[3] (output)                    7.800    7.800   -0.000 (VIOLATED)")
    faults, worst_of = timing.judge(path, "ss")
    assert faults == ["ss setup: slack -0.000 ns at crc_next[3] (output), group clk"]


@pytest.mark.parametrize("first_slack, second_slack", [(2.036, 1.5), (1.5, 2.036)])
def test_worst_setup_is_the_least_in_either_order(tmp_path, first_slack, second_slack):
    first = f"crc_next[3] (output)                    7.800 {7.8 - first_slack:8.3f} {first_slack:8.3f} (MET)"
    second = f"u_crc_reg_3/D (DFFR_X1)                 7.800 {7.8 - second_slack:8.3f} {second_slack:8.3f} (MET)"
    text = CASE.read_text().replace(SETUP_FIRST, first).replace(SETUP_SECOND, second)
    path = tmp_path / "timing.rpt"
    path.write_text(text)
    worst = timing.judge(path, "ss")[1]["setup"]
    assert worst.slack == 1.5
    assert worst.name == ("u_crc_reg_3/D (DFFR_X1)" if second_slack == 1.5 else "crc_next[3] (output)")


def test_worst_violation_wins_across_groups_in_either_order(tmp_path):
    violated = "u_crc_reg_7/RN (DFFR_X1)               10.109   10.309   -0.200 (VIOLATED)"
    early = changed(tmp_path, "u_crc_reg_7/RN (DFFR_X1)               10.109    3.483    6.626 (MET)", violated, "early.rpt")
    late = changed(tmp_path, SETUP_SECOND, "u_crc_reg_3/D (DFFR_X1)                10.132   10.332   -0.200 (VIOLATED)",
                   "late.rpt")
    assert timing.judge(early, "ss")[0] == ["ss setup: slack -0.200 ns at u_crc_reg_7/RN (DFFR_X1), group asynchronous"]
    assert timing.judge(late, "ss")[0] == ["ss setup: slack -0.200 ns at u_crc_reg_3/D (DFFR_X1), group clk"]


def test_missing_report_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="cannot read the report"):
        timing.read_report(tmp_path / "none.rpt")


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
        timing.read_report(changed(tmp_path, old, new))


def test_report_without_hold_paths_fails(tmp_path):
    text = CASE.read_text()
    path = tmp_path / "timing.rpt"
    path.write_text(text[:text.index("min_delay/hold group asynchronous")])
    with pytest.raises(timing.TimingError, match="no hold paths"):
        timing.read_report(path)


def test_empty_report_fails(tmp_path):
    path = tmp_path / "timing.rpt"
    path.write_text("")
    with pytest.raises(timing.TimingError, match="no setup paths"):
        timing.read_report(path)


def test_command_judges_both_corners(tmp_path, capsys):
    for corner in timing.CORNERS:
        shutil.copy(CASE, tmp_path / f"timing_{corner}.rpt")
    assert timing.main([str(tmp_path), "--reports-only"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "timing: pass"

    changed(tmp_path, HOLD_FIRST, "u_count_reg_3/D (DFFR_X1)               0.581    0.580   -0.001 (VIOLATED)", "timing_ff.rpt")
    assert timing.main([str(tmp_path), "--reports-only"]) == 1
    assert "ff hold: slack -0.001 ns" in capsys.readouterr().err

    (tmp_path / "timing_ff.rpt").unlink()
    assert timing.main([str(tmp_path), "--reports-only"]) == 1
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
