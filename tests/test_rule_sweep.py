import pytest

from olhvsynth.rules import KINDS
from olhvsynth.studies import rule_sweep


@pytest.mark.parametrize("key, kit, direction, value", [
    ("Act_b", 0.21, "grown", 0.28),      # 0.28 exactly
    ("Act_b", 0.21, "shrunk", 0.155),    # 0.1575 down onto the grid
    ("Gat_b1", 0.25, "grown", 0.335),    # 0.3333 up onto the grid
    ("Cnt_a", 0.16, "grown", 0.22),      # 0.2133 up onto an even number of steps
    ("Cnt_a", 0.16, "shrunk", 0.12),
    ("M1_e_w", 0.3, "shrunk", 0.22),     # 0.225 down onto an even number of steps
    ("Act_d", 0.122, "grown", 0.162667),  # an area is only scaled
])
def test_a_swept_value_moves_outward_onto_the_rules_step(key, kit, direction, value):
    assert rule_sweep.swept_value(key, kit, direction, 0.005) == value


def test_every_change_is_at_least_a_quarter():
    for key in rule_sweep.keys():
        for direction, factor in rule_sweep.FACTORS.items():
            value = rule_sweep.swept_value(key, 1.0, direction, 0.005)
            assert abs(value - 1.0) >= 0.25 - 1e-9, (key, direction, value)


def test_the_sweep_covers_every_key_but_the_grid():
    assert set(rule_sweep.keys()) == set(KINDS) - {"grid"}


def test_an_unknown_key_fails(capsys):
    assert rule_sweep.main(["--cells", "cells/INV_X1.cdl", "--cases", "cells/TAP.cdl", "--keys", "nokey"]) == 1
    assert "nokey is not a key" in capsys.readouterr().err


RESULT = {"key": "Gat_c", "direction": "grown", "kit": 0.18, "value": 0.24,
          "cells": {"built": True, "stops": [], "sites": {"INV_X1": 3, "XOR2_X1": 12}},
          "cases": {"built": True, "stops": []},
          "decks": {"runs": 6, "failed": []}}


def test_verdicts():
    assert rule_sweep.verdict(RESULT) == "clean"
    stopped = dict(RESULT, cells=dict(RESULT["cells"], built=False, stops=["olhvsynth: DFFR_X1: net CP cannot be routed"]))
    assert rule_sweep.verdict(stopped) == "stopped"
    assert rule_sweep.verdict(dict(RESULT, decks={"runs": 6, "failed": ["extra INV_X1: ..."]})) == "dirty"
    # a library whose decks did not run is never clean
    assert rule_sweep.verdict({key: value for key, value in RESULT.items() if key != "decks"}) == "dirty"


def test_the_table_shows_stops_and_moved_widths():
    stopped = dict(RESULT, cells=dict(RESULT["cells"], built=False, stops=["olhvsynth: DFFR_X1: net CP cannot be routed"]))
    lines = rule_sweep.table_lines([RESULT, stopped], {"INV_X1": 3, "XOR2_X1": 11})
    assert lines[2] == "| Gat_c | grown | 0.18 -> 0.24 | built | built | clean | XOR2_X1 11 -> 12 |"
    assert "olhvsynth: DFFR_X1: net CP cannot be routed" in lines[3]
