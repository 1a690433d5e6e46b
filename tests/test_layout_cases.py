import re
import subprocess
import sys
import tomllib

from conftest import CASES, ROOT, load_script

LAYOUT = CASES / "layout"
ARRAYS = CASES / "arrays"
GENERATOR = LAYOUT / "generate.py"


def generator():
    return load_script(GENERATOR, "generate")


def test_committed_cases_are_the_generators(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    for name in written:
        assert (LAYOUT / name).read_bytes() == (tmp_path / name).read_bytes(), name

    # a generated file that the generator no longer writes
    header = generator().HEADER
    committed = [path.name for path in LAYOUT.glob("*.*") if path.suffix in (".cdl", ".toml")
                 and header in path.read_text().splitlines()[0]]
    assert sorted(committed) == written


def contact_steps(rules, row):
    """Widths where one more contact fits: 2 Cnt_c + Cnt_a + k (Cnt_a + Cnt_b), up to the row."""
    first = 2 * rules["Cnt_c"] + rules["Cnt_a"]
    pitch = rules["Cnt_a"] + rules["Cnt_b"]
    return list(range(first, row + 1, pitch))


def test_every_boundary_has_both_neighbours(rules, template):
    module = generator()
    step = rules.grid
    for widths, row in ((module.NMOS, template.nmos_row), (module.PMOS, template.pmos_row)):
        for boundary in contact_steps(rules, row):
            assert {boundary - step, boundary, boundary + step} <= set(widths), boundary
        assert {rules["Act_a"], rules["Act_a"] + step} <= set(widths)
        assert {row - step, row} <= set(widths)
        assert max(widths) == row


def test_every_width_is_built():
    module = generator()
    cases = module.cases()
    assert set(module.NMOS) <= {nmos for nmos, _ in cases}
    assert set(module.PMOS) <= {pmos for _, pmos in cases}
    assert set(module.REVIEW) <= set(cases)
    assert len({module.name(*case) for case in cases}) == len(cases)


def placer_cases():
    """The benchmark netlists that the Makefile's layout cases build."""
    found = re.search(r"^PLACER_CASES := \$\(patsubst %,tests/cases/placer/%\.cdl,([\w ]+)\)$",
                      (ROOT / "Makefile").read_text(), re.M)
    assert found, "the Makefile has no PLACER_CASES line"
    return set(found.group(1).split())


def test_configuration_lists_every_case():
    configuration = tomllib.loads((ROOT / "signoff/cases.toml").read_text())
    listed = set(configuration["library"]["cells"]) | {cell["name"] for cell in configuration.get("cell", [])}
    built = {path.stem for path in LAYOUT.glob("*.cdl")} | {path.stem for path in ARRAYS.glob("*.cdl")} | {"TAP"}
    assert listed == built | placer_cases()
    schematics = {cell["name"]: cell.get("schematic") for cell in configuration.get("cell", [])}
    for name in placer_cases():
        assert schematics[name] == f"tests/cases/placer/{name}.cdl"
        assert (CASES / "placer" / f"{name}.cdl").is_file()


def test_tap_stagger_is_the_same_bytes_each_run(tmp_path):
    # a process of its own, because gdsfactory keeps every cell name that this one has written
    subprocess.run([sys.executable, "-m", "olhvsynth", str(ROOT / "cells" / "TAP.cdl"),
                    "--gds", str(tmp_path), "--lef", str(tmp_path)], check=True, capture_output=True)
    site = tmp_path / "olhv_site.lef"
    written = []
    for _ in range(2):
        subprocess.run([sys.executable, str(ARRAYS / "arrays.py"), str(tmp_path), str(site)], check=True)
        written.append((tmp_path / "TAP_STAGGER.gds").read_bytes())
    assert written[0] == written[1]
