import math
import re
import subprocess
import sys
import time

import pytest

from olhvsynth.layout.fold import fold_all
from olhvsynth.layout.place import order_count, pair_columns
from olhvsynth.netlist import read
from olhvsynth.studies import placer_benchmark
from olhvsynth.studies.placer_benchmark import Result, figure, measure, row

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
        columns = len(pair_columns(fold_all(cell, template)))
        assert path.stem.startswith(f"C{columns:02d}_"), path.name
        assert f", {columns} columns" in path.read_text().splitlines()[1], path.name
        counts.append(columns)
    assert counts == list(range(2, 21))


def test_nand3_orders_and_time(template):
    # three columns, each an NMOS and a PMOS with two turns: 3! x 4^3
    cell, fingers = prepared("C03_NAND3", template)
    start = time.perf_counter()
    result = measure(cell, fingers, template)
    wall = time.perf_counter() - start
    assert result.needed == result.examined == math.factorial(3) * 4 ** 3 == 384
    assert result.finished
    assert 0 < result.seconds <= wall


def test_nand2_figures(template):
    # The two columns share Y on PMOS (contacted: 0.11 + 0.16 + 0.11 um between the gates) and the
    # series net on NMOS (0.25 um), so 0.38 um apart. Each end adds Act_b / 2 + 0.11 + 0.16 + 0.07 um,
    # and the gates are 0.45 um long: 2 x 0.445 + 2 x 0.45 + 0.38 = 2.17 um, 5 sites of 0.48 um.
    cell, fingers = prepared("C02_NAND2", template)
    result = measure(cell, fingers, template)
    assert (result.columns, result.fingers, result.examined) == (2, 4, math.factorial(2) * 4 * 4)
    assert result.needed == order_count(pair_columns(fingers)) == 32
    assert (result.breaks, result.sites) == (0, 5)
    assert row(result).startswith("| C02_NAND2 | 2 | 4 | 32 | 32 | finished | 0 | 5 | ")


def test_a_limit_just_below_the_orders_reports_stopped(template):
    cell, fingers = prepared("C02_NAND2", template)
    result = measure(cell, fingers, template, limit=31)
    assert (result.needed, result.examined, result.finished, result.breaks, result.sites) == (32, 31, False, None, None)
    assert row(result).startswith("| C02_NAND2 | 2 | 4 | 32 | 31 | stopped |  |  | ")
    assert measure(cell, fingers, template, limit=32).finished


def test_thousands_are_grouped():
    result = Result("BIG", 9, 18, 95_126_814_720, 1_000_000, False, None, None, 7.5)
    assert row(result) == "| BIG | 9 | 18 | 9.51e10 | 1,000,000 | stopped |  |  | 7.500 |"


def test_needed_counts_turn_to_three_figures_at_ten_digits():
    assert figure(9_999_999_999) == "9,999,999,999"
    assert figure(10 ** 10) == "1.00e10"
    # 20! x 4^20 = 2,432,902,008,176,640,000 x 1,099,511,627,776 = 2.675 x 10^30, rounded up
    assert figure(math.factorial(20) * 4 ** 20) == "2.68e30"


def test_a_stopped_netlist_examines_exactly_the_limit(template):
    # C07_BUF_F6: 7! x 4^7 orders, of which only the first 1,000 are examined
    cell, fingers = prepared("C07_BUF_F6", template)
    result = measure(cell, fingers, template, limit=1000)
    assert (result.needed, result.examined, result.finished) == (82_575_360, 1000, False)
    assert row(result).startswith("| C07_BUF_F6 | 7 | 14 | 82,575,360 | 1,000 | stopped |  |  | ")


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


def test_command_prints_one_row_per_netlist_on_one_core():
    # a process of its own, because the benchmark pins itself to one CPU
    script = ("import os, sys; from olhvsynth.studies import placer_benchmark as b; code = b.main(sys.argv[1:]); "
              "print(len(os.sched_getaffinity(0))); sys.exit(code)")
    netlists = [str(PLACER / f"{name}.cdl") for name in ("C02_NAND2", "C03_NAND3")]
    done = subprocess.run([sys.executable, "-c", script, *netlists, "--limit", "100"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[-1] == "1"
    rows = [line for line in lines if re.match(r"\| C0", line)]
    assert rows[0].startswith("| C02_NAND2 | 2 | 4 | 32 | 32 | finished | 0 | 5 | ")
    assert rows[1].startswith("| C03_NAND3 | 3 | 6 | 384 | 100 | stopped |  |  | ")
