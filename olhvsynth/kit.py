"""IHP SG13G2 as the synthesiser sees it: where the kit's files are, its layers, devices and supplies."""

import os
from pathlib import Path

RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

# device models, by the finger type that the synthesiser draws
DEVICES = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
# the least gate length of each type
LENGTH_RULE = {"n": "Gat_a3", "p": "Gat_a4"}

POWER, GROUND = "VDD", "VSS"
SUPPLIES = (POWER, GROUND)

# Our names for the kit's layers: (layer name in ihp-gdsfactory, purpose)
LAYERS = {
    "Activ": "Activdrawing",
    "GatPoly": "GatPolydrawing",
    "Cont": "Contdrawing",
    "Metal1": "Metal1drawing",
    "Via1": "Via1drawing",
    "Metal2": "Metal2drawing",
    "pin": "Metal1pin",
    "text": "Metal1text",
    "pSD": "pSDdrawing",
    "NWell": "NWelldrawing",
    "ThickGateOx": "ThickGateOxdrawing",
    "boundary": "prBoundaryboundary",
}


class KitError(Exception):
    pass


def kit_file(relative, what):
    """A file of the kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so the kit's {what} cannot be found")
    return Path(root) / relative


def rule_table():
    return kit_file(RULE_TABLE, "rule table")


def tech_lef():
    return kit_file(TECH_LEF, "technology LEF")


def layer_map():
    """(layer, datatype) for each of our layer names, from ihp-gdsfactory's layer table.

    The table is read from the package's files: importing the package loads its circuit models
    as well, which takes about 20 s.
    """
    import importlib.util

    import yaml

    spec = importlib.util.find_spec("ihp")
    if spec is None or not spec.origin:
        raise RuntimeError("ihp-gdsfactory is not installed, so the kit's layer map is missing")
    views = yaml.safe_load((Path(spec.origin).parent / "layers.yaml").read_text())["LayerViews"]
    return {name: tuple(views[kit]["layer"]) for name, kit in LAYERS.items()}
