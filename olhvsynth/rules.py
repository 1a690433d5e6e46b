"""The kit's design rule table, as integers in nm on the rule grid."""

import json
import math
from pathlib import Path

from . import kit

MINIMUM, MAXIMUM, EXACT, AREA, COUNT = "minimum", "maximum", "exact", "area", "count"

# Every key the synthesiser reads, and how its value is taken
KINDS = {
    "grid": EXACT,
    "Act_a": MINIMUM, "Act_b": MINIMUM, "Act_c": MINIMUM, "Act_d": AREA,
    "Gat_a3": MINIMUM, "Gat_a4": MINIMUM, "Gat_b": MINIMUM, "Gat_b1": MINIMUM,
    "Gat_c": MINIMUM, "Gat_d": MINIMUM, "Gat_e": AREA,
    "Cnt_a": EXACT, "Cnt_b": MINIMUM, "Cnt_c": MINIMUM, "Cnt_d": MINIMUM,
    "Cnt_e": MINIMUM, "Cnt_f": MINIMUM,
    "M1_a": MINIMUM, "M1_b": MINIMUM, "M1_c1": MINIMUM, "M1_d": AREA, "M1_e_w": MAXIMUM,
    "V1_a": EXACT, "V1_b": MINIMUM, "V1_c": MINIMUM, "V1_c1": MINIMUM,
    "Mn_a": MINIMUM, "Mn_b": MINIMUM, "Mn_c": MINIMUM, "Mn_d": AREA,
    "NW_c1": MINIMUM, "NW_d1": MINIMUM, "NW_e1": MINIMUM, "NW_f1": MINIMUM,
    "pSD_a": MINIMUM, "pSD_b": MINIMUM, "pSD_c": MINIMUM, "pSD_c1": MINIMUM,
    "pSD_d1": MINIMUM, "pSD_i1": MINIMUM, "pSD_j1": MINIMUM,
    "TGO_a": MINIMUM, "TGO_c": MINIMUM,
    "LU_a": MAXIMUM, "LU_b": MAXIMUM,
}

# Widths drawn about a grid point (a wire, contact or via on its track, a rail on the cell edge), which
# take an even number of grid steps: a minimum rounds up to one, a maximum down, and an exact width of
# an odd number of steps cannot be drawn.
CENTRED = {"M1_a", "Mn_a", "V1_a", "Cnt_a", "M1_e_w"}


class RuleError(Exception):
    pass


def kit_table():
    try:
        return kit.rule_table()
    except kit.KitError as error:
        raise RuleError(str(error)) from None


class Rules:
    """Rule values by their kit name. A length comes back in nm, an area in nm2, a count as is."""

    def __init__(self, path=None):
        self.path = Path(path) if path else kit_table()
        try:
            text = self.path.read_text()
        except OSError as error:
            raise RuleError(f"{self.path}: cannot read the rule table ({error.strerror})") from None
        try:
            table = json.loads(text)
        except json.JSONDecodeError as error:
            raise RuleError(f"{self.path}: not a JSON rule table (line {error.lineno}: {error.msg})") from None
        if not isinstance(table, dict) or not isinstance(table.get("drc_rules"), dict):
            raise RuleError(f"{self.path}: has no 'drc_rules' table")
        self.raw = table["drc_rules"]
        self.cache = {}
        self.grid = None
        self.grid = self["grid"]

    def number(self, key):
        if key not in KINDS:
            raise RuleError(f"{self.path}: rule {key} is not in the synthesiser's list of used rules")
        if key not in self.raw:
            raise RuleError(f"{self.path}: rule {key} is missing")
        value = self.raw[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"{self.path}: rule {key} is {value!r}, not a number")
        if value < 0:
            raise RuleError(f"{self.path}: rule {key} is negative ({value})")
        return value

    def __getitem__(self, key):
        if key not in self.cache:
            self.cache[key] = self._take(key)
        return self.cache[key]

    def _take(self, key):
        value, kind = self.number(key), KINDS[key]
        if kind == COUNT:
            if value != int(value):
                raise RuleError(f"{self.path}: rule {key} is {value}, not a whole count")
            return int(value)
        if kind == AREA:
            return math.ceil(round(value * 1e6, 6))
        nm = round(value * 1000, 6)
        if key == "grid":
            if nm != int(nm) or nm <= 0:
                raise RuleError(f"{self.path}: rule grid is {value} um, not a whole number of nm")
            return int(nm)
        step = 2 * self.grid if key in CENTRED else self.grid
        steps = nm / step
        if kind == MINIMUM:
            return math.ceil(round(steps, 6)) * step
        if kind == MAXIMUM:
            return math.floor(round(steps, 6)) * step
        if round(nm / self.grid, 6) != int(round(nm / self.grid, 6)):
            raise RuleError(f"{self.path}: rule {key} is {value} um, off the {self.grid} nm grid, but must be drawn exactly")
        if round(steps, 6) != int(round(steps, 6)):
            raise RuleError(f"{self.path}: rule {key} is {value} um, an odd number of {self.grid} nm grid steps, "
                            f"but is drawn exactly about a grid point")
        return int(round(steps)) * step

    def changed(self):
        """(key, value, kit value) in um of every key the synthesiser reads that differs from the kit's table."""
        kit = Rules()
        return [(key, self.raw[key], kit.raw[key]) for key in KINDS
                if key in self.raw and key in kit.raw and self.raw[key] != kit.raw[key]]

    def snap_up(self, nm):
        return -(-nm // self.grid) * self.grid

    def snap_down(self, nm):
        return nm // self.grid * self.grid
