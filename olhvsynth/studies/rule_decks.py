"""The kit's DRC decks run on a copy of the rule table with one value changed."""

import argparse
import concurrent.futures
import dataclasses
import json
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from .. import kit
from ..rules import KINDS, RuleError, Rules, kit_table

DECKS = "ihp-sg13g2/libs.tech/klayout/tech/drc"
MAIN_DECK = f"{DECKS}/ihp-sg13g2.drc"
EXTRA_DECK = f"{DECKS}/rule_decks/sg13g2_maximal.drc"
TAP = "TAP"
TIMEOUT = 600

# sign-off's switches for each deck
MAIN_SWITCHES = {
    "thr": "1", "threads": "1", "run_mode": "deep", "no_recommended": "false", "no_beol": "true",
    "no_offgrid": "true", "no_angle": "true", "no_pin": "true", "no_forbidden": "true",
}
# the main deck's back end (Metal1 to Metal5 and the vias), as signoff runs it apart from the front end
BACK_SWITCHES = {"thr": "1", "threads": "1", "run_mode": "flat", "no_recommended": "false", "no_feol": "true"}
EXTRA_SWITCHES = {"thr": "1", "threads": "1", "run_mode": "flat", "no_recommended": "false"}

# log lines
MAIN_START = "Starting running IHP-SG13G2 KLayout DRC runset on "
MAIN_DONE = "KLayout DRC run for tables 'main' completed"
EXTRA_START = "Starting running IHP-SG13G2 Klayout DRC maximum runset on "
EXTRA_DONE = "KLayout DRC run for maximum ruleSet completed"
LOADED_DEFAULT = "Loaded default DRC rules values from "
LOADED_TECH = "Loaded TECH DRC rules values from "
FALLBACK = "The following rules values were missing in tech json and default values were used:"

# The extra deck writes these values as numbers. Each entry is the whole text of a line, bar its
# indent, with {} wherever the value stands, and must match exactly one line of the kit's deck.
# A key with several lines has all of them changed together.
PLACE = "{}"
ENDCAP = "enclosed(Metal1_outside_EdgeSeal, projection, whole_edges, one_side_allowed, two_opposite_sides_allowed)"
EXTRA_LINES = {
    "Act_c": ("GatPoly.ext_enclosed(Act_Nsram, {}.um, metric: projection)",),
    "Act_d": ('Activ_Act_d = Activ.ext_with_area([["<", {}.um2]])',),
    "Gat_a3": ("a = Activ.ext_not(nmosHV).ext_interacting(nmosHV).ext_space({}.um, metric: projection, "
               "consider_touch_points: false, polygon_output: true)",),
    "Gat_a4": ("b = Activ.ext_not(pmosHV).ext_interacting(pmosHV).ext_space({}.um, metric: projection, "
               "consider_touch_points: false, polygon_output: true)",),
    "Gat_b1": ("GP_mosHV_Gat_b1 = GP_mosHV.ext_space({}.um, consider_intersecting_edges: false, "
               "polygon_output: true)",),
    "Gat_c": ("[ Activ.ext_enclosed(GP_Nsram, {}.um),",),
    "Gat_e": ('GatPoly_Gat_e = GatPoly.ext_with_area([["<", {}.um2]])',),
    # the deck takes a contact for a square only at this size, and for a bar above its area
    "Cnt_a": ('Cont_SQ = Cont.ext_rectangles(true, false, [["==", {}.um]], [["==", {}.um]], nil)',
              'ContBar = Cont.ext_with_area([[">", ({}*{}).um2]])'),
    "Cnt_f": ("Cont_Act.ext_not(SVaricap).ext_separation(GP_Nsram, {}.um)",),
    "M1_c1": (f"(({ENDCAP} < {{}}.um))))",),
    "M1_d": ('Metal1_outside_EdgeSeal.ext_with_area([["<", {}.um2]])',),
    # V1.c1 checks only vias of this size
    "V1_a": ('x = V1_Nsram_outside_EdgeSeal.ext_rectangles(false, false, [["==", {}.um]], [["==", {}.um]], nil)',),
    "V1_c": (f"(if_any(enclosed(Metal1_outside_EdgeSeal) < {{}}.um, {ENDCAP} < 0.05.um))))",),
    "V1_c1": (f"(if_any(enclosed(Metal1_outside_EdgeSeal) < 0.01.um, {ENDCAP} < {{}}.um))))",),
    "Mn_c": tuple(f"Via{n - 1}.ext_outside(EdgeSeal).ext_enclosed(Metal{n}_outside_EdgeSeal, {{}}.um, max_angle: 180)"
                  for n in range(2, 6)),
    "Mn_d": tuple(f'Metal{n}_outside_EdgeSeal.ext_with_area([["<", {{}}.um2]])' for n in range(2, 6)),
    "NW_c1": ("PActHV_ana.ext_outside(SVaricap_or_schottky_nbl1).ext_enclosed(NWell, {}.um, "
              "consider_overlaps_as_errors: true)",),
    "NW_d1": ("NWell.ext_separation(NActHV_ana, {}.um)",),
    "NW_e1": ("NAct_NWellHV_ana.ext_outside(SVaricap.ext_or(schottky_nbl1, schottky_nw1, scr1)).ext_enclosed(NWell, "
              "{}.um, consider_overlaps_as_errors: true)",),
    "pSD_a": ("pSD_pSD_a = pSD.ext_width({}.um)",),
    "pSD_b": ("pSD.ext_space({}.um)",),
    "pSD_c": ("Act_NWell.ext_enclosed(pSD_c_tmp1, {}.um)",),
    "pSD_d1": ("pSD.ext_separation(NAct_NWell, {}.um, consider_intersecting_edges: false)",),
    "pSD_i1": ("PGate.ext_enclosed(pSDHV_Nsram, {}.um)",),
    "pSD_j1": ("pSD_Nsram.ext_separation(NGate_outside_SVaricap.inside(ThickGateOx), {}.um)",),
    "TGO_a": ("Activ.ext_enclosed(ThickGateOx, {}.um)",),
    "TGO_c": ("a = Gate.ext_enclosed(ThickGateOx, {}.um, include_min_angle: false, polygon_output: true)",),
    # The deck grows the ties in 0.1 um steps and rounds the count to the nearest, so a value more
    # than 0.05 um past a step is checked as the next step up (19.96 as 20).
    "LU_a": ("x = all_ntie.ext_enlarge_inside(NWell, {}.um, 0.1.um)",),
}

# Checks that hold the value but cannot see the edge that our rows draw to it, found by growing
# each value far past the cells' own margin
BLIND = {
    "pSD_i1": "pSD.i1 takes only pSD shapes wholly inside ThickGateOx, and the row's pSD crosses its edge",
    "TGO_c": "TGO.c keeps only errors over Activ, so it misses ThickGateOx across the gate's width",
}

# Rules that the kit's layout meets exactly, grown: Act.b fails at 0.215 in DFFR_X1 and XOR2_X1,
# Gat.b1 at 0.255 in MAJ3_X1 alone
CONTROL = (
    ("main", "Act_b", 0.215, "DFFR_X1"),
    ("extra", "Gat_b1", 0.30, "MAJ3_X1"),
)


class DeckError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Line:
    number: int
    before: str
    after: str


@dataclasses.dataclass(frozen=True)
class Run:
    deck: str
    cell: str
    violations: dict
    values: dict            # what the deck read: the table its log names, or the changed deck lines' value
    log: Path
    report: Path
    seconds: float
    lines: tuple = ()


@dataclasses.dataclass(frozen=True)
class DeckChange:
    """Where the kit's decks take one rule value from."""
    key: str
    table: str | None       # the main deck's include that reads it from the rule table
    switch: str | None      # the main deck's switch that leaves that include out
    lines: tuple = ()       # lines of the extra deck that hold it as a number
    blind: str | None = None

    @property
    def from_table(self):
        """The study's main deck run reads the value from the table."""
        return self.table is not None and any(switches.get(self.switch) != "true"
                                              for switches in (MAIN_SWITCHES, BACK_SWITCHES))

    @property
    def unchecked(self):
        return not self.from_table and not self.lines


def rule_name(key):
    """The report's name of a rule key (Act_b is Act.b, Gat_b1 is Gat.b1)."""
    return key.replace("_", ".", 1)


def number_text(value):
    return repr(float(value))


def kit_values():
    return Rules(kit_table()).raw


# rule table copies

def changed_table(key, value, folder):
    values = kit_values()
    if key not in values:
        raise DeckError(f"rule {key} is not in the kit's table ({kit_table()})")
    values = dict(values, **{key: value})
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{key}_{value}.json"
    path.write_text(json.dumps({"drc_rules": values}, indent=4) + "\n")
    return path.resolve()


def read_table(path):
    try:
        return dict(Rules(path).raw)
    except RuleError as error:
        raise DeckError(str(error)) from None


def table_changes(values):
    """Every key whose value differs from the kit's, as (kit value, value)."""
    kit = kit_values()
    changes = {key: (kit.get(key), values.get(key)) for key in kit.keys() | values.keys()
               if kit.get(key) != values.get(key)}
    return dict(sorted(changes.items()))


# logs

def lines_after(text, marker):
    return [line.split(marker, 1)[1].strip() for line in text.splitlines() if marker in line]


def check_main_log(text, table, tech):
    """The table that the main deck took its defaults from, once the log shows it read only our copies."""
    if MAIN_DONE not in text:
        raise DeckError(f"the main deck's log has no '{MAIN_DONE}' line, so the run did not finish")
    if FALLBACK in text:
        missing = len(lines_after(text, "  - "))
        raise DeckError(f"the main deck fell back on default values for {missing} rules missing from {tech}")
    defaults = lines_after(text, LOADED_DEFAULT)
    if not defaults:
        raise DeckError(f"the main deck's log has no '{LOADED_DEFAULT.strip()}' line")
    if defaults != [str(table)]:
        raise DeckError(f"the main deck loaded its defaults from {', '.join(defaults)}, not {table}")
    techs = lines_after(text, LOADED_TECH)
    if techs != [str(tech)]:
        raise DeckError(f"the main deck loaded its tech table from {', '.join(techs) or 'nothing'}, not {tech}")
    return Path(defaults[0])


def check_extra_log(text):
    if EXTRA_DONE not in text:
        raise DeckError(f"the extra deck's log has no '{EXTRA_DONE}' line, so the run did not finish")


# reports

def violations(report):
    """Violation count by rule name in a KLayout report database."""
    report = Path(report)
    if not report.is_file():
        raise DeckError(f"{report}: no report was written")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise DeckError(f"{report}: unreadable report ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise DeckError(f"{report}: not a KLayout report database")
    counts = {}
    for item in items.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return dict(sorted(counts.items()))


# running KLayout

def run_klayout(deck, gds, cell, folder, name, switches):
    klayout = shutil.which("klayout")
    if not klayout:
        raise DeckError("klayout is not on PATH")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise DeckError(f"{gds}: no such layout")
    report, log = folder / f"{name}.lyrdb", folder / f"{name}.log"

    # the decks' logger appends to an existing file, and a stale report would pass for a new one
    report.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    options = {"input": gds, "report": report, "top_cell": cell, "topcell": cell, **switches, "log": log}
    command = [klayout, "-b", "-r", str(deck)]
    for option, value in options.items():
        command += ["-rd", f"{option}={value}"]
    (folder / f"{name}.cmd").write_text(" ".join(command) + "\n")

    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{name}: KLayout ran past {TIMEOUT} s") from None
    seconds = time.monotonic() - start
    (folder / f"{name}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stderr or done.stdout).strip().splitlines()[-5:])
        raise DeckError(f"{name}: KLayout exited with {done.returncode}\n{tail}")
    if not log.is_file():
        raise DeckError(f"{name}: KLayout wrote no log at {log}")
    return log.read_text(errors="replace"), report, log, seconds


def main_deck(gds, cell, table, folder, default=None, back=False):
    """The main deck on gds with every rule value from table.

    The deck skips drc_json when it names the same file as drc_json_default, and then warns
    that every rule fell back on the defaults. It is given a second, identical copy as drc_json
    instead, so the warning still means what it says.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table = Path(table).resolve()
    tech = folder / f"{table.stem}.tech.json"
    shutil.copyfile(table, tech)
    default = Path(default).resolve() if default else table

    name = f"{cell}.{'back' if back else 'main'}.{table.stem}"
    switches = dict(BACK_SWITCHES if back else MAIN_SWITCHES, drc_json_default=default, drc_json=tech)
    text, report, log, seconds = run_klayout(kit.kit_file(MAIN_DECK, "main DRC deck"), gds, cell, folder,
                                             name, switches)
    if lines_after(text, MAIN_START) != [str(Path(gds).resolve())]:
        raise DeckError(f"{log}: the main deck did not report running on {gds}")
    enabled = "BEOL enabled: true" if back else "FEOL enabled: true"
    if enabled not in text:
        raise DeckError(f"{log}: the main deck does not say '{enabled}'")
    loaded = check_main_log(text, table, tech)
    if tech.read_bytes() != loaded.read_bytes():
        raise DeckError(f"{tech} no longer matches {loaded}")
    return Run("back" if back else "main", cell, violations(report), read_table(loaded), log, report, seconds)


# where each rule is checked

def table_reads():
    """{key: (include, switch)} for every rule value that the main deck's includes read from the table."""
    main = kit.kit_file(MAIN_DECK, "main DRC deck")
    if not main.is_file():
        raise DeckError(f"{main}: no such deck")
    reads = {}
    for include in re.findall(r"^# %include (\S+)", main.read_text(), re.M):
        text = (main.parent / include).read_text()
        keys = re.findall(r"drc_rules\[\s*['\"](\w+)['\"]\s*\]", text)

        # a key built at run time would be missed here, so the deck must name each one
        if len(keys) != text.count("drc_rules["):
            raise DeckError(f"{include} reads the rule table by a key that is not written out")
        if not keys:
            continue
        guard = re.search(r"^if TABLES\.include\?\('\w+'\) \|\| ([A-Z]+)$", text, re.M)
        if not guard:
            raise DeckError(f"{include} reads the rule table outside a FEOL or BEOL block")
        for key in keys:
            reads.setdefault(key, (include, f"no_{guard.group(1).lower()}"))
    return reads


def deck_changes(key, reads=None):
    if key not in KINDS or key == "grid":
        raise DeckError(f"{key} is not a rule that the synthesiser reads")
    include, switch = (reads if reads is not None else table_reads()).get(key, (None, None))
    return DeckChange(key, include, switch, EXTRA_LINES.get(key, ()), BLIND.get(key))


# extra deck copies

def change_line(text, pattern, replacement):
    """text with the one line that pattern matches substituted, and that line before and after."""
    regex = re.compile(pattern)
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if regex.search(line)]
    if len(found) != 1:
        where = ", ".join(str(index + 1) for index in found[:10]) or "none"
        raise DeckError(f"pattern {pattern!r} must match exactly one line, matched {len(found)} (lines {where})")
    index = found[0]
    before = lines[index]
    lines[index] = regex.sub(replacement, before, count=1)
    return "".join(lines), Line(index + 1, before.rstrip("\n"), lines[index].rstrip("\n"))


def line_pattern(template, value=None):
    """The whole line of template with value in each place, or with a group for each place."""
    number = r"([0-9][0-9.e+-]*)" if value is None else re.escape(number_text(value))
    return r"^([ \t]*)" + number.join(re.escape(part) for part in template.split(PLACE)) + r"[ \t]*$"


def extra_templates(key):
    if key not in EXTRA_LINES:
        raise DeckError(f"no known line of the extra deck holds {key} (known: {', '.join(EXTRA_LINES)})")
    return EXTRA_LINES[key]


def edit_extra(text, key, old, new):
    """The extra deck's text with every line of key changed from old to new, those lines, and the value
    that the changed lines hold."""
    lines, found = [], set()
    for template in extra_templates(key):
        filled = template.replace(PLACE, number_text(new))
        text, line = change_line(text, line_pattern(template, old), lambda match: match.group(1) + filled)
        lines.append(line)
        found.update(float(number) for number in re.match(line_pattern(template), line.after).groups()[1:])
    if len(found) != 1:
        raise DeckError(f"the changed lines of {key} hold {sorted(found)}, not one value")
    return text, tuple(lines), found.pop()


def changed_extra_deck(key, old, new, folder):
    source = kit.kit_file(EXTRA_DECK, "extra DRC deck")
    text, lines, value = edit_extra(source.read_text(), key, old, new)
    path = Path(folder) / f"sg13g2_maximal.{key}_{new}.drc"
    path.write_text(text)
    return path, lines, value


def extra_deck(gds, cell, key, old, new, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck, lines, value = changed_extra_deck(key, old, new, folder)
    name = f"{cell}.extra.{key}_{new}"
    text, report, log, seconds = run_klayout(deck, gds, cell, folder, name, EXTRA_SWITCHES)
    if lines_after(text, EXTRA_START) != [str(Path(gds).resolve())]:
        raise DeckError(f"{log}: the extra deck did not report running on {gds}")
    check_extra_log(text)
    return Run("extra", cell, violations(report), {key: value}, log, report, seconds, lines)


# layouts

def between_taps(gds_dir, cell, folder):
    """The cell with a TAP on each side, as sign-off checks a row cell. Returns the file and top cell."""
    return row_of(gds_dir, [cell], folder, f"{cell}_TAPS")


def row_of(gds_dir, cells, folder, name):
    """One row of the cells in turn with a TAP before, between and after them, so that every cell stands
    between two TAPs as in between_taps. Returns the file and top cell."""
    gds_dir = Path(gds_dir)
    boundary = kit.layer_map()["boundary"]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    row_name = name
    parts = {}
    for name in [TAP] + [cell for cell in cells if cell != TAP]:
        path = gds_dir / f"{name}.gds"
        if not path.is_file():
            raise DeckError(f"{path}: no such layout")
        source = db.Layout()
        source.read(str(path))
        if abs(source.dbu - layout.dbu) > 1e-12:
            raise DeckError(f"{path}: database unit {source.dbu}, expected {layout.dbu}")
        tops = [item for item in source.top_cells() if item.name == name]
        if not tops:
            raise DeckError(f"{path}: no top cell {name}")
        outline = db.Region(tops[0].begin_shapes_rec(source.layer(*boundary))).bbox()
        if outline.empty():
            raise DeckError(f"{path}: {name} has no outline on {boundary}")
        part = layout.create_cell(name)
        part.copy_tree(tops[0])
        parts[name] = (part, outline)

    x = 0
    for name in [TAP] + [piece for cell in cells for piece in (cell, TAP)]:
        part, outline = parts[name]
        top.insert(db.CellInstArray(part.cell_index(), db.Trans(x - outline.left, -outline.bottom)))
        x += outline.width()
    top.flatten(-1, True)

    path = Path(folder).resolve() / f"{row_name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path, top.name


# control

@dataclasses.dataclass(frozen=True)
class Outcome:
    deck: str
    key: str
    value: float
    cell: str
    grown: bool
    run: Run | None
    problem: str | None

    @property
    def passed(self):
        return self.problem is None

    def describe(self):
        found = ", ".join(f"{rule} {count}" for rule, count in self.run.violations.items()) if self.run else "-"
        seconds = f"{self.run.seconds:.1f} s" if self.run else "-"
        loaded = self.run.values.get(self.key) if self.run else "-"
        verdict = "ok" if self.passed else f"FAIL: {self.problem}"
        return (f"{self.deck:5} {self.key} {'grown' if self.grown else 'kit'} loaded {loaded} {self.cell}: "
                f"violations {found or 'none'} ({seconds}) {verdict}")


def judge(run, key, value, grown):
    """Why run does not show what the control expects, or None."""
    kit_value = kit_values()[key]
    if run.values.get(key) != value:
        return f"the deck read {key} = {run.values.get(key)}, not {value}"
    if run.deck == "main":
        changes, expected = table_changes(run.values), ({key: (kit_value, value)} if grown else {})
        if changes != expected:
            return f"the loaded table differs from the kit's in {changes or 'nothing'}, expected {expected or 'nothing'}"
    wrong = [str(line.number) for line in run.lines if grown == (line.before == line.after)]
    if wrong:
        return f"line {', '.join(wrong)} of the extra deck {'did not change' if grown else 'changed'}"
    if grown and not run.violations.get(rule_name(key)):
        return f"no {rule_name(key)} violation with {key} grown to {value}"
    if not grown and run.violations:
        return "the kit's own values must give no violation"
    return None


def control(gds_dir, folder, default=None, entries=CONTROL):
    """Each rule of entries grown and at the kit's value. default replaces the main deck's drc_json_default."""
    folder = Path(folder)
    outcomes = []
    for deck, key, grown_value, cell in entries:
        kit_value = kit_values()[key]
        for value, grown in ((grown_value, True), (kit_value, False)):
            run, problem = None, None
            try:
                gds, top = between_taps(gds_dir, cell, folder / cell)
                if deck == "main":
                    table = changed_table(key, value, folder)
                    run = main_deck(gds, top, table, folder, default=default)
                else:
                    run = extra_deck(gds, top, key, kit_value, value, folder)
                problem = judge(run, key, value, grown)
            except (DeckError, RuleError, kit.KitError, OSError, RuntimeError) as error:
                problem = str(error)
            outcomes.append(Outcome(deck, key, value, cell, grown, run, problem))
    return outcomes


def library_cell(gds_dir, cell, table, key, folder):
    """One cell of a library built with a changed table, between two of its TAPs, under the main deck run
    on that table and the extra deck, edited to the table's value where it writes the rule as a number;
    both must be clean."""
    return judged(lambda: between_taps(gds_dir, cell, folder / cell), cell, table, key, folder)


def library_row(gds_dir, cells, table, key, folder):
    """The same for all the cells at once, in one row with a TAP between every two."""
    return judged(lambda: row_of(gds_dir, cells, folder / "ROW", "ROW"), "ROW", table, key, folder)


def judged(layout, cell, table, key, folder):
    value = read_table(table)[key]
    outcomes = []
    try:
        change = deck_changes(key)
        gds, top = layout()
        for back in (False, True):
            run = main_deck(gds, top, table, folder / cell, back=back)
            outcomes.append(Outcome(run.deck, key, value, cell, True, run, judge_clean(run, key, value)))
        if change.lines:
            run = extra_deck(gds, top, key, kit_values()[key], value, folder / cell)
        else:
            text, report, log, seconds = run_klayout(kit.kit_file(EXTRA_DECK, "extra DRC deck"), gds, top,
                                                     (folder / cell).resolve(), f"{top}.extra", EXTRA_SWITCHES)
            check_extra_log(text)
            run = Run("extra", top, violations(report), {key: value}, log, report, seconds)
        outcomes.append(Outcome("extra", key, value, cell, True, run, judge_clean(run, key, value)))
    except (DeckError, RuleError, kit.KitError, OSError, RuntimeError) as error:
        outcomes.append(Outcome("main", key, value, cell, True, None, str(error)))
    return outcomes


def judge_clean(run, key, value):
    if run.values.get(key) != value:
        return f"the deck read {key} = {run.values.get(key)}, not {value}"
    if run.violations:
        return "a library built with the changed table must give no violation"
    return None


def library(gds_dir, cells, table, key, folder, jobs=1):
    folder = Path(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        found = pool.map(lambda cell: library_cell(gds_dir, cell, table, key, folder), cells)
        return [outcome for outcomes in found for outcome in outcomes]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rule_decks", description="The kit's DRC decks on a changed rule table.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("control", help="grown rules must fail and the kit's values pass")
    run.add_argument("--gds-dir", type=Path, default=Path("build/gds"))
    run.add_argument("--folder", type=Path, default=Path("build/rule_change/control"))
    built = commands.add_parser("library", help="a library built with a changed table must pass the decks run on it")
    built.add_argument("table", type=Path)
    built.add_argument("key")
    built.add_argument("cells", nargs="+")
    built.add_argument("--gds-dir", type=Path, required=True)
    built.add_argument("--folder", type=Path, required=True)
    built.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)

    if options.command == "library":
        try:
            change = deck_changes(options.key)
        except DeckError as error:
            parser.error(str(error))
        if change.unchecked:
            where = f"only {change.table}, which {change.switch}=true leaves out" if change.table else "no deck"
            print(f"note: no deck run here checks {options.key}: {where}")
        if change.blind:
            print(f"note: {change.blind}")
        outcomes = library(options.gds_dir, options.cells, options.table, options.key, options.folder, options.jobs)
    else:
        outcomes = control(options.gds_dir, options.folder)
    for outcome in outcomes:
        print(outcome.describe())
        for line in outcome.run.lines if outcome.run else ():
            print(f"      line {line.number}: {line.before.strip()}")
            print(f"      now: {line.after.strip()}")
    failed = [outcome for outcome in outcomes if not outcome.passed]
    print(f"{options.command} {'failed' if failed else 'passed'}: {len(outcomes) - len(failed)} of {len(outcomes)} runs as expected")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
