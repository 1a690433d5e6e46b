import os
import stat

import pytest

from olhvsynth.characterise.simulate import Job, SimulationError, run, run_all

GOOD = "ngspice-45 done"


def fake(tmp_path, text, code=0, name="fake_ngspice"):
    """An executable that prints text and exits with code, in place of ngspice."""
    path = tmp_path / name
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_a_clean_run_returns_its_output(tmp_path):
    job = Job(tmp_path / "run", "* deck\n.end\n", fake(tmp_path, f"leak_0 = 1e-13\n{GOOD}"))
    assert "leak_0" in run(job)
    assert (tmp_path / "run" / "deck.sp").read_text() == "* deck\n.end\n"
    assert (tmp_path / "run" / ".spiceinit").exists() and (tmp_path / "run" / "run.log").exists()


@pytest.mark.parametrize("text, code, message", [
    (f"Error: no such vector zz\n{GOOD}", 0, "Error: no such vector"),
    (f"Warning: singular matrix:  check node a\n{GOOD}", 0, "singular matrix"),
    ("leak_0 = 1e-13\n", 0, "did not finish"),
    (GOOD, 1, "exited with 1"),
    (f"Circuit: * olhv characterisation: ERROR_X1, A switching\nwarning: the step is too small\n{GOOD}", 0, "warning"),
    (f"doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n{GOOD}", 0, "aborted"),
])
def test_trouble_fails(tmp_path, text, code, message):
    with pytest.raises(SimulationError, match=message):
        run(Job(tmp_path / "run", "* deck\n", fake(tmp_path, text, code)))


def test_a_missing_simulator_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot start"):
        run(Job(tmp_path / "run", "* deck\n", str(tmp_path / "no_ngspice")))


def test_stale_waveforms_are_removed(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "point_0_0.txt").write_text("old")
    run(Job(folder, "* deck\n", fake(tmp_path, GOOD)))
    assert not (folder / "point_0_0.txt").exists()


def test_a_garbled_deck_fails_in_ngspice(tmp_path):
    deck = "* garbled\nVpower vdd 0 3.3\nR1 vdd\n.control\nop\nprint v(nosuch)\nquit\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        run(Job(tmp_path / "run", deck))


def test_pool_keeps_the_order_and_stops_on_a_failure(tmp_path):
    jobs = [Job(tmp_path / f"run{index}", f"* deck {index}\n", fake(tmp_path, f"n = {index}\n{GOOD}", name=f"fake{index}"))
            for index in range(4)]
    outputs = run_all(jobs, 2)
    assert [output.split()[2] for output in outputs] == ["0", "1", "2", "3"]
    broken = jobs + [Job(tmp_path / "bad", "* deck\n", str(tmp_path / "no_ngspice"))]
    with pytest.raises(SimulationError):
        run_all(broken, 2)


def test_the_first_failure_stops_the_jobs_still_waiting(tmp_path):
    slow = tmp_path / "slow_ngspice"
    slow.write_text(f"#!/bin/sh\nsleep 1\ntouch ran\necho '{GOOD}'\n")
    slow.chmod(slow.stat().st_mode | stat.S_IEXEC)
    jobs = [Job(tmp_path / "bad", "* deck\n", str(tmp_path / "no_ngspice"))]
    jobs += [Job(tmp_path / f"run{index}", "* deck\n", str(slow)) for index in range(6)]
    with pytest.raises(SimulationError, match="cannot start"):
        run_all(jobs, 2)
    assert len(list(tmp_path.glob("run*/ran"))) < 6


def test_a_title_that_names_error_is_no_trouble(tmp_path):
    text = f"Circuit: * olhv characterisation: ERROR_X1, A switching\nReset re-loads circuit * ERROR_X1\n{GOOD}"
    assert "ERROR_X1" in run(Job(tmp_path / "run", "* deck\n", fake(tmp_path, text)))


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        run(Job(tmp_path / "run", "* deck\n", fake(tmp_path, GOOD)))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="cannot copy the kit's ngspice start-up file"):
        run(Job(tmp_path / "run", "* deck\n", fake(tmp_path, GOOD)))
