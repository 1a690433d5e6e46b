"""olhvsynth: build row cells from their netlists."""

import argparse
import sys
from pathlib import Path

from .layout.geometry import LayoutError
from .layout.place import LIMIT, OPTION
from .netlist import NetlistError
from .rules import RuleError, Rules
from .synth import synthesise
from .template import TemplateError, load
from .views import lef


def order_limit(text):
    try:
        limit = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number of search nodes") from None
    if limit < 0:
        raise argparse.ArgumentTypeError(f"{limit} is negative; give a count of search nodes, 0 or more")
    return limit


def changed_rules(rules, template):
    """For a layout that cannot be placed or routed with a changed rule table: the rules that differ from
    the kit's and the template's fixed row, which together are what the layout could not fit."""
    changes = rules.changed()
    if not changes:
        return ""
    named = ", ".join(f"{key} at {value:g} (the kit's {kit:g})" for key, value, kit in changes)
    return (f", with the rule table's {named}, in the template's row of {template.tracks} Metal1 tracks "
            f"and a {template.nmos_row / 1000:g} um NMOS row")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="olhvsynth", description="Build olhv row cells from CDL netlists.")
    parser.add_argument("netlists", nargs="+", help="cells/NAME.cdl")
    parser.add_argument("--rules", help="rule table (default: the kit's sg13g2_tech_default.json)")
    parser.add_argument("--template", default=None, help="row template (default: template/olhv.toml)")
    parser.add_argument("--gds", default="build/gds", help="folder for the GDS")
    parser.add_argument("--lef", default="lef", help="folder for the LEF")
    parser.add_argument(OPTION, type=order_limit, default=LIMIT, metavar="N",
                        help=f"search nodes the placer may examine in one cell (default {LIMIT:,})")
    arguments = parser.parse_args(argv)

    try:
        rules = Rules(arguments.rules)
        template = load(rules, arguments.template) if arguments.template else load(rules)
    except (RuleError, TemplateError, ValueError) as error:
        print(f"olhvsynth: {error}", file=sys.stderr)
        return 1
    try:
        built = [synthesise(path, template, arguments.placer_limit) for path in arguments.netlists]
    except LayoutError as error:
        print(f"olhvsynth: {error}{changed_rules(rules, template)}", file=sys.stderr)
        return 1
    except (RuleError, TemplateError, NetlistError, ValueError) as error:
        print(f"olhvsynth: {error}", file=sys.stderr)
        return 1

    folder = Path(arguments.lef)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{template.site}.lef").write_text(lef.site(template))
    name = max([12] + [len(one.cell.name) + 1 for one in built])
    print(f"{'cell':<{name}} {'sites':>5} {'width um':>9} {'bound':>5} {'over':>4}")
    for one in built:
        one.write(arguments.gds, folder)
        sites = one.width // template.site_width
        least, over = (one.bound.sites, sites - one.bound.sites) if one.bound else ("-", "-")
        print(f"{one.cell.name:<{name}} {sites:>5} {one.width / 1000:>9.2f} {least:>5} {over:>4}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
