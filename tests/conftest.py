import importlib.util
import json
from pathlib import Path

import pytest

from olhvsynth.rules import Rules, kit_table
from olhvsynth.template import load

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def rules():
    return Rules()


@pytest.fixture(scope="session")
def template(rules):
    return load(rules)


@pytest.fixture
def table_copy(tmp_path):
    """Write a copy of the kit's rule table with some values changed; returns its path."""

    def write(**changes):
        table = json.loads(kit_table().read_text())
        for key, value in changes.items():
            if value is None:
                del table["drc_rules"][key]
            else:
                table["drc_rules"][key] = value
        path = tmp_path / "rules.json"
        path.write_text(json.dumps(table))
        return path

    return write


def load_script(path, name):
    """A script of tests/cases as a module, for its constants and functions."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
