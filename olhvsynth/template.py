"""The row template: every number of the olhv row, computed from the rule table and template/olhv.toml."""

import dataclasses
import re
import tomllib
from pathlib import Path

from . import kit
from .rules import RuleError, Rules

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "template" / "olhv.toml"


class TemplateError(Exception):
    pass


def tech_pitch(path, layer):
    """The PITCH of a routing layer in the technology LEF, in nm."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TemplateError(f"{path}: cannot read the technology LEF ({error.strerror})") from None
    found = re.search(rf"^\s*LAYER\s+{layer}\s*\n(.*?)^\s*END\s+{layer}\b", text, re.M | re.S)
    pitch = found and re.search(r"^\s*PITCH\s+([\d.]+)\s*;", found.group(1), re.M)
    if not pitch:
        raise TemplateError(f"{path}: no PITCH for layer {layer}")
    return round(float(pitch.group(1)) * 1000)


@dataclasses.dataclass(frozen=True)
class Template:
    rules: Rules
    site: str
    site_width: int
    track_pitch: int
    tracks: int
    height: int
    rail_width: int
    nmos_length: int
    pmos_length: int
    end: int
    gap: int
    budget: int
    n_bottom: int
    n_top: int
    p_bottom: int
    p_top: int
    nwell_bottom: int
    nwell_top: int
    psd_bottom: int
    psd_top: int
    tgo_bottom: int
    tgo_top: int
    metal2_offset: int
    pin_rows: int
    tap: str

    @property
    def nmos_row(self):
        return self.n_top - self.n_bottom

    @property
    def pmos_row(self):
        return self.p_top - self.p_bottom

    def column_length(self, lengths):
        """A column is as long as its longest gate, whichever type that is."""
        return max(lengths)

    def contacted_pitch(self, lengths):
        rules = self.rules
        return self.column_length(lengths) + 2 * rules["Cnt_f"] + rules["Cnt_a"]

    def uncontacted_pitch(self, lengths):
        return self.column_length(lengths) + self.rules["Gat_b1"]

    def sites(self, width):
        return -(-width // self.site_width)

    def tap_pitch(self, tap_width):
        """Start-to-start distance of TAP cells in a row, in whole sites."""
        reach = min(self.rules["LU_a"], self.rules["LU_b"])
        return (2 * reach - tap_width) // self.site_width * self.site_width

    def metal1_tracks(self):
        return [self.track_pitch * index for index in range(self.tracks + 1)]

    def metal2_tracks(self, width):
        return list(range(self.metal2_offset, width, self.site_width))


def load(rules=None, path=TEMPLATE, tech_lef=None):
    rules = rules or Rules()
    try:
        settings = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TemplateError(f"{path}: cannot read the template ({error})") from None
    try:
        tech_lef = tech_lef or kit.tech_lef()
    except kit.KitError as error:
        raise TemplateError(str(error)) from None
    try:
        row, pins, taps = settings["row"], settings["pins"], settings["taps"]
        return build(rules, row, pins, taps, tech_lef)
    except KeyError as error:
        raise TemplateError(f"{path}: setting {error.args[0]} is missing") from None


def build(rules, row, pins, taps, tech_lef):
    grid = rules.grid
    track_pitch, site_width = tech_pitch(tech_lef, "Metal1"), tech_pitch(tech_lef, "Metal2")
    height = row["tracks"] * track_pitch

    # the flipped row below mirrors the gate end caps, so half a poly space is ours
    end = rules.snap_up(rules["Gat_b"] // 2) + rules["Gat_c"]
    # NWell encloses the PMOS diffusion by NW_c1 and a TAP's N+ tie, on the same row, by NW_e1, and keeps
    # NW_d1 from N+ diffusion and NW_f1 from the TAP's P+ tie below
    enclosure = max(rules["NW_c1"], rules["NW_e1"])
    gap = max(rules["NW_d1"], rules["NW_f1"]) + enclosure
    budget = height - 2 * end - gap
    nmos_row = round(row["nmos_row"] * 1000)
    if nmos_row % grid:
        raise TemplateError(f"nmos_row {row['nmos_row']} um is off the {grid} nm grid")
    pmos_row = budget - nmos_row
    least = rules["Cnt_a"] + 2 * rules["Cnt_c"]
    if min(nmos_row, pmos_row) < least:
        raise TemplateError(f"the diffusion rows ({nmos_row} and {pmos_row} nm) leave no room for a contact ({least} nm)")

    n_bottom, n_top = end, end + nmos_row
    p_bottom, p_top = n_top + gap, height - end
    psd_bottom = p_bottom - rules["pSD_i1"]
    if psd_bottom - n_top < rules["pSD_j1"]:
        raise TemplateError("the pSD edge cannot keep pSD_i1 and pSD_j1 in the N to P gap")

    return Template(
        rules=rules, site=row["site"], site_width=site_width, track_pitch=track_pitch, tracks=row["tracks"],
        height=height, rail_width=rules[row["rail_width"]],
        nmos_length=rules[row["nmos_length"]], pmos_length=rules[row["pmos_length"]],
        end=end, gap=gap, budget=budget,
        n_bottom=n_bottom, n_top=n_top, p_bottom=p_bottom, p_top=p_top,
        nwell_bottom=p_bottom - enclosure, nwell_top=height + enclosure - end,
        psd_bottom=psd_bottom, psd_top=height + rules["pSD_i1"] - end,
        tgo_bottom=-(rules["TGO_c"] - end), tgo_top=height + rules["TGO_c"] - end,
        metal2_offset=round(pins["metal2_offset"] * 1000), pin_rows=pins["rows"], tap=taps["cell"],
    )


__all__ = ["Template", "TemplateError", "RuleError", "load", "build", "tech_pitch"]
