import pytest

from checks.deliverables import Deliverable, DeliverableError, check, compare, open_misses, read_pending, read_table

from conftest import ROOT

TABLE = """## Deliverables

| Deliverable | Kind | Evidence | What it is |
|---|---|---|---|
| INV_X1 | cell | cells/INV_X1.cdl | inverter |
| width_bound | study | doc/studies/width_bound.md | bound |
"""


def test_the_project_keeps_pending_in_step():
    deliverables, built, problems = check(ROOT)
    assert problems == []
    assert built["project:cell:INV_X1"] and built["project:cell:TAP"] and built["project:cell:XOR2_X1"]
    assert not built["project:cell:XNOR2_X1"]


def test_table_rows():
    rows = read_table(TABLE)
    assert rows == [Deliverable("cell", "INV_X1", "cells/INV_X1.cdl"), Deliverable("study", "width_bound", "doc/studies/width_bound.md")]


def test_missing_section_fails():
    with pytest.raises(DeliverableError, match="no '## Deliverables' section"):
        read_table("# Spec\n")


def test_garbled_row_fails():
    with pytest.raises(DeliverableError, match="cannot read the row"):
        read_table(TABLE + "| XOR2_X1 | cell |\n")


def test_unknown_kind_fails():
    with pytest.raises(DeliverableError, match="kind 'gadget'"):
        read_table(TABLE + "| XOR2_X1 | gadget | cells/XOR2_X1.cdl | xor |\n")


def test_row_without_reason_fails():
    with pytest.raises(DeliverableError, match="needs a reason"):
        read_pending("project:cell:XOR2_X1 not built\n")


def test_unbuilt_without_row_and_built_with_row_both_fail():
    rows = read_table(TABLE)
    built = {"project:cell:INV_X1": True, "project:study:width_bound": False}
    assert compare(rows, {}, built) == ["project:study:width_bound is not built and has no pending row"]
    pending = {"project:cell:INV_X1": "x y z", "project:study:width_bound": "x y z"}
    assert compare(rows, pending, built) == ["project:cell:INV_X1 is built but still has a pending row"]


def test_row_for_an_unknown_deliverable_fails():
    rows = read_table(TABLE)
    built = {"project:cell:INV_X1": True, "project:study:width_bound": False}
    pending = {"project:study:width_bound": "x y z", "project:cell:NOPE": "x y z"}
    assert compare(rows, pending, built) == ["project:cell:NOPE in signoff/pending is no deliverable of doc/spec.md"]


def test_missing_files_fail(tmp_path):
    with pytest.raises(DeliverableError, match="cannot read"):
        check(tmp_path)


def project(root, table_rows, pending_rows):
    (root / "doc").mkdir()
    (root / "signoff").mkdir()
    (root / "doc/spec.md").write_text(TABLE + table_rows)
    (root / "signoff/pending").write_text("project:study:width_bound not written yet\n" + pending_rows)
    (root / "signoff/olhv.toml").write_text('[library]\ncells = ["INV_X1"]\n')
    (root / "cells").mkdir()
    (root / "cells/INV_X1.cdl").write_text("")
    (root / "bench.py").write_text("")


FIGURE = "| speed | figure | bench.py | fast enough |\n"


def test_a_figure_with_its_evidence_still_needs_its_pending_row(tmp_path):
    project(tmp_path, FIGURE, "project:figure:speed not met yet\n")
    deliverables, built, problems = check(tmp_path)
    assert Deliverable("figure", "speed", "bench.py") in deliverables
    assert built["project:figure:speed"] is False
    assert problems == []


def test_a_figure_without_a_pending_row_is_reported(tmp_path):
    project(tmp_path, FIGURE, "")
    assert check(tmp_path)[2] == ["project:figure:speed is not met and has no pending row"]


def test_a_figure_whose_evidence_is_missing_is_reported(tmp_path):
    project(tmp_path, "| speed | figure | gone.py | fast enough |\n", "project:figure:speed not met yet\n")
    assert check(tmp_path)[2] == ["project:figure:speed names gone.py, which does not exist"]


def test_a_study_that_lists_misses_is_not_built():
    table = "## Listed misses\n\n| Change | What happens |\n|---|---|\n| Gat_c 0.24 um | DFFR_X1 stops |\n\n## Next\n"
    assert open_misses(table) == ["| Gat_c 0.24 um | DFFR_X1 stops |"]
    assert open_misses(table.replace("| Gat_c 0.24 um | DFFR_X1 stops |\n", "")) == []
    assert open_misses("## Brief run\n\n| Cell | Width |\n|---|---|\n| INV_X1 | 1.34 |\n") == []
