"""The specification's deliverables against signoff/pending: every one not built has a row, no built one has."""

import dataclasses
import glob
import re
import sys
import tomllib
from pathlib import Path

KINDS = ("cell", "fault", "study", "view", "bench", "timing", "release", "figure")
PREFIX = "project"
SECTION = "## Deliverables"


class DeliverableError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Deliverable:
    kind: str
    name: str
    evidence: str       # a path glob under the root; built when it matches, except for a figure

    @property
    def key(self):
        return f"{PREFIX}:{self.kind}:{self.name}"


def read_table(text, source="doc/spec.md"):
    """Rows of the Deliverables table: | name | kind | evidence | what it is |."""
    if SECTION not in text:
        raise DeliverableError(f"{source}: no '{SECTION}' section")
    body = text.split(SECTION, 1)[1]
    body = re.split(r"^## ", body, maxsplit=1, flags=re.M)[0]
    rows = [line for line in body.splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise DeliverableError(f"{source}: the Deliverables table is empty")
    found = []
    for line in rows[2:]:
        cells = [cell.strip().strip("`") for cell in line.strip().strip("|").split("|")]
        if len(cells) != 4 or not all(cells[:3]):
            raise DeliverableError(f"{source}: cannot read the row '{line.strip()}'")
        name, kind, evidence = cells[:3]
        if kind not in KINDS:
            raise DeliverableError(f"{source}: {name} has kind '{kind}', not one of {', '.join(KINDS)}")
        found.append(Deliverable(kind, name, evidence))
    keys = [one.key for one in found]
    if len(set(keys)) != len(keys):
        raise DeliverableError(f"{source}: a deliverable is listed twice")
    return found


def read_pending(text):
    """{key: reason} of the project's own rows."""
    rows = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.startswith(f"{PREFIX}:"):
            if len(reason.split()) < 3:
                raise DeliverableError(f"signoff/pending: {key} needs a reason of three words or more")
            rows[key] = reason.strip()
    return rows


def listed_cells(config_text):
    config = tomllib.loads(config_text)
    return set(config.get("library", {}).get("cells", [])) | {cell["name"] for cell in config.get("cell", [])}


def faults(config_text):
    return {fault.get("name", Path(fault.get("patch", "")).stem) for fault in tomllib.loads(config_text).get("fault", [])}


def is_built(deliverable, root, cells, fault_names):
    # A figure's evidence is the code that measures it, which exists long before a run meets the
    # figure, so a figure stays open until its row is taken out of the table and signoff/pending.
    if deliverable.kind == "figure":
        return False
    present = bool(glob.glob(str(root / deliverable.evidence)))
    if deliverable.kind == "cell":
        return present and deliverable.name in cells
    if deliverable.kind == "fault":
        return deliverable.name in fault_names
    if deliverable.kind == "study" and present:
        return not open_misses((root / deliverable.evidence).read_text())
    return present


def open_misses(text):
    """Rows of a study's Listed misses table: a study that still lists a miss is not finished."""
    found = re.search(r"^## Listed misses\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not found:
        return []
    rows = [line for line in found.group(1).splitlines() if line.startswith("|")]
    return rows[2:]


def compare(deliverables, pending, built):
    """Lines on what disagrees; built is {key: bool}."""
    problems = []
    for one in deliverables:
        if built[one.key] and one.key in pending:
            problems.append(f"{one.key} is built but still has a pending row")
        if not built[one.key] and one.key not in pending:
            state = "not met" if one.kind == "figure" else "not built"
            problems.append(f"{one.key} is {state} and has no pending row")
    known = {one.key for one in deliverables}
    problems += [f"{key} in signoff/pending is no deliverable of doc/spec.md" for key in sorted(set(pending) - known)]
    return problems


def check(root):
    root = Path(root)
    try:
        spec = (root / "doc/spec.md").read_text()
        pending = (root / "signoff/pending").read_text()
        config = (root / "signoff/olhv.toml").read_text()
    except OSError as error:
        raise DeliverableError(f"cannot read {error.filename}") from None
    deliverables = read_table(spec)
    cells, fault_names = listed_cells(config), faults(config)
    built = {one.key: is_built(one, root, cells, fault_names) for one in deliverables}
    problems = compare(deliverables, read_pending(pending), built)
    # a figure that names no code measuring it could never be met
    problems += [f"{one.key} names {one.evidence}, which does not exist" for one in deliverables
                 if one.kind == "figure" and not glob.glob(str(root / one.evidence))]
    return deliverables, built, problems


def main():
    deliverables, built, problems = check(Path.cwd())
    for one in deliverables:
        print(f"{'built' if built[one.key] else 'open ':<6} {one.key}")
    for line in problems:
        print(f"error: {line}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
