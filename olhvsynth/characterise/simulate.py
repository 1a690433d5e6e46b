"""Running the decks: one ngspice process a deck, each in its own run folder, in a pool of workers."""

import dataclasses
import multiprocessing
import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import kit

SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
# ngspice reports trouble on lines like these and still exits with 0
TROUBLE = re.compile(r"error|warning|fail|abort|not found|cannot|can't|unknown", re.I)
FINISHED = re.compile(r"^ngspice-\d+ done$", re.M)
# lines that echo the deck's title, which holds cell and pin names
TITLE = re.compile(r"^\s*(Circuit:|Reset re-loads circuit)")


class SimulationError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Job:
    folder: Path
    deck: str
    ngspice: str = "ngspice"


def run(job):
    """Write the deck into its folder and run it; returns the printed output. Any sign of trouble fails."""
    job.folder.mkdir(parents=True, exist_ok=True)
    for stale in job.folder.glob("*.txt"):
        stale.unlink()
    (job.folder / "deck.sp").write_text(job.deck)
    try:
        shutil.copyfile(kit.kit_file(SPICEINIT, "ngspice start-up file"), job.folder / ".spiceinit")
    except kit.KitError as error:
        raise SimulationError(str(error)) from None
    except OSError as error:
        raise SimulationError(f"{error.filename}: cannot copy the kit's ngspice start-up file "
                              f"({error.strerror})") from None
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([job.ngspice, "-b", "deck.sp"], cwd=job.folder, env=environment,
                              capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"{job.folder}: cannot start {job.ngspice} ({error.strerror})") from None
    output = done.stdout + done.stderr
    (job.folder / "run.log").write_text(output)
    if done.returncode:
        raise SimulationError(f"{job.folder}: ngspice exited with {done.returncode}; see run.log")
    trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line) and not TITLE.match(line)]
    if trouble:
        raise SimulationError(f"{job.folder}: ngspice reported '{trouble[0]}'; see run.log")
    if not FINISHED.search(output):
        raise SimulationError(f"{job.folder}: ngspice did not finish the deck; see run.log")
    return output


def numbered(item):
    index, job = item
    return index, run(job)


def run_all(jobs, workers):
    """Outputs in the order of jobs. The first failure stops the pool and the run."""
    if workers <= 1:
        return [run(job) for job in jobs]
    outputs = [None] * len(jobs)
    pool = multiprocessing.Pool(workers)
    try:
        for index, output in pool.imap_unordered(numbered, enumerate(jobs)):
            outputs[index] = output
    except BaseException:
        pool.terminate()
        raise
    else:
        pool.close()
    finally:
        pool.join()
    return outputs
