import re
import subprocess
import sys
import time

import pytest

from olhvsynth.layout.fold import fold_all
from olhvsynth.layout.place import place
from olhvsynth.layout.stages import column_count, split
from olhvsynth.netlist import read
from olhvsynth.studies import placer_benchmark
from olhvsynth.studies.placer_benchmark import Result, measure, row

from conftest import CASES, ROOT, load_script

PLACER = CASES / "placer"
GENERATOR = PLACER / "generate.py"


def generator():
    return load_script(GENERATOR, "generate_placer")


def prepared(name, template):
    cell = read(PLACER / f"{name}.cdl", template.rules)
    return cell, fold_all(cell, template)


def test_committed_netlists_are_the_generators(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    for name in written:
        assert (PLACER / name).read_bytes() == (tmp_path / name).read_bytes(), name
    committed = sorted(path.name for path in PLACER.iterdir() if path.suffix in (".cdl", ".toml"))
    assert committed == written


def test_every_count_from_2_to_20_has_a_netlist_of_that_many_columns(template):
    counts = []
    for path in sorted(PLACER.glob("*.cdl")):
        cell = read(path, template.rules)
        columns = sum(column_count(stage) for stage in split(fold_all(cell, template)))
        assert path.stem.startswith(f"C{columns:02d}_"), path.name
        assert f", {columns} columns" in path.read_text().splitlines()[1], path.name
        counts.append(columns)
    assert counts == list(range(2, 21))


def committed_table():
    """Breaks, sites and bound of each row of the table in the Placer benchmark section of the specification."""
    text = (ROOT / "doc" / "spec.md").read_text()
    section = text.split("\n## Placer benchmark\n", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if re.fullmatch(r"C\d\d_\w+", cells[0]):
            rows[cells[0]] = tuple(map(int, cells[6:9]))
    return rows


@pytest.mark.parametrize("name", [path.stem for path in sorted(PLACER.glob("*.cdl"))])
def test_every_netlist_keeps_the_breaks_sites_and_bound_of_the_committed_table(template, name):
    rows = committed_table()
    assert sorted(rows) == sorted(path.stem for path in PLACER.glob("*.cdl"))
    cell, fingers = prepared(name, template)
    result = measure(cell, fingers, template)
    assert result.finished
    assert (result.breaks, result.sites, result.bound) == rows[name]


def test_nand3_nodes_and_time(template):
    cell, fingers = prepared("C03_NAND3", template)
    start = time.perf_counter()
    result = measure(cell, fingers, template)
    wall = time.perf_counter() - start
    assert result.finished
    assert result.examined == place(fingers, cell, template).examined
    assert 0 < result.seconds <= wall


def test_nand2_figures(template):
    # The two columns share Y on PMOS (contacted: 0.11 + 0.16 + 0.11 um between the gates) and the
    # series net on NMOS (0.25 um), so 0.38 um apart. Each end adds Act_b / 2 + 0.11 + 0.16 + 0.07 um,
    # and the gates are 0.45 um long: 2 x 0.445 + 2 x 0.45 + 0.38 = 2.17 um, 5 sites of 0.48 um.
    # The bound counts the same: one gap, contacted because Y is an output.
    cell, fingers = prepared("C02_NAND2", template)
    result = measure(cell, fingers, template)
    examined = place(fingers, cell, template).examined
    assert (result.columns, result.fingers, result.stages, result.examined) == (2, 4, 1, examined)
    assert (result.breaks, result.sites, result.bound) == (0, 5, 5)
    assert row(result).startswith(f"| C02_NAND2 | 2 | 4 | 1 | {examined} | finished | 0 | 5 | 5 | ")


def test_a_limit_just_below_the_nodes_reports_stopped(template):
    cell, fingers = prepared("C02_NAND2", template)
    needed = place(fingers, cell, template).examined
    result = measure(cell, fingers, template, limit=needed - 1)
    assert (result.examined, result.finished, result.breaks, result.sites, result.bound) == (needed - 1, False, None,
                                                                                             None, 5)
    assert row(result).startswith(f"| C02_NAND2 | 2 | 4 | 1 | {needed - 1} | stopped |  |  | 5 | ")
    assert measure(cell, fingers, template, limit=needed).finished


def test_thousands_are_grouped():
    result = Result("BIG", 9, 18, 2, 1_000_000, False, None, None, 17, 7.5)
    assert row(result) == "| BIG | 9 | 18 | 2 | 1,000,000 | stopped |  |  | 17 | 7.500 |"


def test_a_stopped_netlist_examines_exactly_the_limit(template):
    cell, fingers = prepared("C07_BUF_F6", template)
    result = measure(cell, fingers, template, limit=100)
    assert (result.examined, result.finished) == (100, False)
    assert row(result).startswith("| C07_BUF_F6 | 7 | 14 | 2 | 100 | stopped |  |  | 14 | ")


def test_missing_netlist_fails(tmp_path, capsys):
    missing = tmp_path / "NOPE.cdl"
    assert placer_benchmark.main([str(missing)]) == 1
    assert f"{missing}: no such netlist" in capsys.readouterr().err


def test_folder_fails(tmp_path, capsys):
    assert placer_benchmark.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err == f"placer_benchmark: {tmp_path}: a folder, not a netlist\n"


def test_netlist_without_devices_fails(capsys):
    tap = ROOT / "cells" / "TAP.cdl"
    assert placer_benchmark.main([str(PLACER / "C02_NAND2.cdl"), str(tap)]) == 1
    captured = capsys.readouterr()
    assert captured.err == f"placer_benchmark: TAP ({tap}): no devices to place\n"
    assert captured.out == ""


def test_garbled_netlist_fails(tmp_path, capsys):
    garbled = tmp_path / "GARBLED.cdl"
    garbled.write_text(".SUBCKT GARBLED A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\nMN0 Y A\n.ENDS\n")
    (tmp_path / "GARBLED.toml").write_text('[function]\nY = "!A"\n')
    assert placer_benchmark.main([str(PLACER / "C02_NAND2.cdl"), str(garbled)]) == 1
    error = capsys.readouterr().err
    assert f"({garbled}:3)" in error and "a device needs drain, gate, source, bulk and a model" in error


def test_garbled_settings_fail(tmp_path, capsys):
    netlist = tmp_path / "C02_NAND2.cdl"
    netlist.write_text((PLACER / "C02_NAND2.cdl").read_text())
    (tmp_path / "C02_NAND2.toml").write_text("drive = \n")
    assert placer_benchmark.main([str(netlist)]) == 1
    assert str(tmp_path / "C02_NAND2.toml") in capsys.readouterr().err


def test_negative_limit_is_refused():
    with pytest.raises(SystemExit) as refused:
        placer_benchmark.main(["--limit", "-1"])
    assert refused.value.code == 2


def test_command_prints_one_row_per_netlist_on_one_core(template):
    # a process of its own, because the benchmark pins itself to one CPU
    script = ("import os, sys; from olhvsynth.studies import placer_benchmark as b; code = b.main(sys.argv[1:]); "
              "print(len(os.sched_getaffinity(0))); sys.exit(code)")
    names = ("C02_NAND2", "C03_NAND3")
    needed = []
    for name in names:
        cell, fingers = prepared(name, template)
        needed.append(place(fingers, cell, template).examined)
    limit = needed[0] + 1
    assert needed[1] > limit
    netlists = [str(PLACER / f"{name}.cdl") for name in names]
    done = subprocess.run([sys.executable, "-c", script, *netlists, "--limit", str(limit)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[-1] == "1"
    rows = [line for line in lines if re.match(r"\| C0", line)]
    assert rows[0].startswith(f"| C02_NAND2 | 2 | 4 | 1 | {needed[0]} | finished | 0 | 5 | 5 | ")
    assert rows[1].startswith(f"| C03_NAND3 | 3 | 6 | 1 | {limit} | stopped |  |  | 7 | ")
