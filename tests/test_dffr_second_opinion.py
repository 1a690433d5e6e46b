"""DFFR_X1 in the tt Liberty against benches/dffr_second_opinion.sp: pulse widths and RN energy."""

import pytest

from olhvsynth.views.liberty_read import LibertyError, numbers, read

from bench_run import figures, run_bench
from conftest import ROOT

DECK = ROOT / "benches" / "dffr_second_opinion.sp"
NETLIST = ROOT / "build" / "netlists" / "DFFR_X1.spice"
LIBERTY = ROOT / "lib" / "olhv_tt_3p3V_25C.lib"

# The deck steps the widths by 2.5 ps and the characteriser bisects to 1.9 ps, so both figures
# lie within one step above the same boundary. The 2 % covers the simulators' time steps.
STEP = 0.0025
PULSE_SHARE = 0.02
PULSES = {
    "clk_min_pulse_width_high": ("CLK", "min_pulse_width_high"),
    "clk_min_pulse_width_low": ("CLK", "min_pulse_width_low"),
    "rn_min_pulse_width_low": ("RN", "min_pulse_width_low"),
}
# RN's width is the larger of the sweeps with CLK held low and held high
CLEAR_LEVELS = ["rn_min_pulse_width_low_clk_low", "rn_min_pulse_width_low_clk_high"]

# the energy point: RN slew (ns) and the load on Q (pF)
SLEW, LOAD = 0.3, 0.02
ENERGY_SHARE = 0.03
# the settled delays that the pulse trials are judged against, from the tables at the fastest slew
DELAY_SHARE = 0.03
REFERENCES = {"clk_q_ref": ("CLK", "cell_rise"), "rn_q_ref": ("RN", "cell_fall")}
# the clear delay with CLK high, which the Liberty's slower-of-both RN to Q must cover
CLEAR_HIGH_REFERENCE = "rn_q_ref_clk_high"

NAMES = [*PULSES, *CLEAR_LEVELS, "rn_fall_energy", "rn_rise_energy", *REFERENCES, CLEAR_HIGH_REFERENCE]


# ngspice

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    output = run_bench(tmp_path_factory.mktemp("dffr_second_opinion"), DECK, NETLIST, r"error|warning|broken|no boundary", 180)
    return figures(output, NAMES)


# Liberty

def only(group, kind, name=None, **attributes):
    found = [child for child in group.children(kind) if (name is None or child.name == name)
             and all(child.value(key) == value for key, value in attributes.items())]
    assert len(found) == 1, f"{LIBERTY.name}: {group.kind} {group.name} has {len(found)} {kind} {name or ''} " \
                            f"{attributes or ''}, not one"
    return found[0]


def axis(library, template, variable):
    groups = [group for group in library.groups if group.kind.endswith("_template") and group.name == template]
    assert len(groups) == 1, f"{LIBERTY.name}: no template {template}"
    return numbers(groups[0], variable)[0]


def table(library, group):
    """{(slew, load): value} of a table, load None where it has a slew axis only."""
    rows = numbers(group)
    slews = axis(library, group.name, "index_1")
    if len(rows) == 1 and len(rows[0]) == len(slews):
        return {(slew, None): value for slew, value in zip(slews, rows[0])}
    loads = axis(library, group.name, "index_2")
    assert len(rows) == len(slews) and all(len(row) == len(loads) for row in rows), \
        f"{LIBERTY.name}: {group.kind} {group.name} is not {len(slews)} by {len(loads)}"
    return {(slew, load): value for slew, row in zip(slews, rows) for load, value in zip(loads, row)}


@pytest.fixture(scope="module")
def liberty():
    try:
        library = read(LIBERTY)
    except LibertyError as error:
        pytest.fail(str(error))
    cell = only(library, "cell", "DFFR_X1")
    pins = {name: only(cell, "pin", name) for name in ("CLK", "RN", "Q")}

    widths = {}
    for name, (pin, attribute) in PULSES.items():
        text = pins[pin].value(attribute)
        assert text is not None, f"{LIBERTY.name}: pin {pin} of DFFR_X1 has no {attribute}"
        widths[name] = float(text)

    # RN rising changes no output, so its energy sits on the pin; RN falling clears Q, so it sits on Q
    rise = table(library, only(only(pins["RN"], "internal_power"), "rise_power"))
    fall = table(library, only(only(pins["Q"], "internal_power", related_pin="RN"), "fall_power"))
    energies = {"rn_rise_energy": {slew: value for (slew, _), value in rise.items()},
                "rn_fall_energy": {slew: value for (slew, load), value in fall.items() if load == LOAD}}

    delays = {}
    for name, (related, kind) in REFERENCES.items():
        timing = only(pins["Q"], "timing", related_pin=related)
        delays[name] = table(library, only(timing, kind))[(0.025, LOAD)]
    return widths, energies, delays


def off_by(value, reference):
    return abs(value - reference) / abs(reference)


# comparisons

def tolerance(reference):
    return STEP + PULSE_SHARE * reference


@pytest.mark.parametrize("name", PULSES)
def test_pulse_width(measured, liberty, name):
    widths, _, _ = liberty
    value, reference = measured[name], widths[name]
    assert abs(value - reference) <= tolerance(reference), \
        f"{name}: the deck's sweep gives {value:.5g} ns, the Liberty holds {reference:.5g} ns"


@pytest.mark.parametrize("level", CLEAR_LEVELS)
def test_rn_pulse_of_the_liberty_clears_at_either_clock_level(measured, liberty, level):
    widths, _, _ = liberty
    value, reference = measured[level], widths["rn_min_pulse_width_low"]
    assert value <= reference + tolerance(reference), \
        f"{level}: the deck's sweep needs {value:.5g} ns, the Liberty's RN pulse is {reference:.5g} ns"


# the other pulse figures must be told apart, or a swapped pin or level would pass
RIVALS = [(name, other) for name in PULSES for other in PULSES if other != name]
SAME_AT_TT = {("rn_min_pulse_width_low", "clk_min_pulse_width_low"), ("clk_min_pulse_width_low", "rn_min_pulse_width_low")}
SAME_AT_TT_MISS = pytest.mark.xfail(
    strict=True, reason="known miss: RN low with CLK high needs about 0.208 ns at tt and CLK low 0.210 ns, so a swap "
                        "of these two lies within the bench's tolerance at tt")


@pytest.mark.parametrize("name, other", [pytest.param(*pair, marks=SAME_AT_TT_MISS) if pair in SAME_AT_TT else pair
                                         for pair in RIVALS])
def test_pulse_widths_are_told_apart(measured, liberty, name, other):
    widths, _, _ = liberty
    value, rival = measured[name], widths[other]
    bound = tolerance(widths[name])
    assert abs(rival - value) > bound, f"{name}: the Liberty's {other} ({rival:.5g} ns) is within " \
                                       f"{bound * 1000:.2g} ps of the deck's {value:.5g} ns"


@pytest.mark.parametrize("name", ["rn_rise_energy", "rn_fall_energy"])
def test_rn_energy(measured, liberty, name):
    _, energies, _ = liberty
    values = energies[name]
    assert SLEW in values, f"{LIBERTY.name}: {name} has no point at {SLEW} ns"
    value, reference = measured[name], values[SLEW]
    assert off_by(value, reference) <= ENERGY_SHARE, \
        f"{name}: the deck measures {value:.5g} pJ, the Liberty holds {reference:.5g} pJ"

    # the other edge and the neighbouring slews must be told apart, or a swap would pass
    other = "rn_fall_energy" if name == "rn_rise_energy" else "rn_rise_energy"
    slews = sorted(values)
    index = slews.index(SLEW)
    assert 0 < index < len(slews) - 1, f"{LIBERTY.name}: {SLEW} ns lies on the edge of the slew axis"
    rivals = {f"{other} at {SLEW} ns": energies[other][SLEW]}
    rivals.update({f"{name} at {slews[step]} ns": values[slews[step]] for step in (index - 1, index + 1)})
    for what, rival in rivals.items():
        assert off_by(rival, value) > ENERGY_SHARE, f"{name}: {what} ({rival:.5g} pJ) is within {ENERGY_SHARE:.0%}"


@pytest.mark.parametrize("name", REFERENCES)
def test_reference_delay(measured, liberty, name):
    _, _, delays = liberty
    value, reference = measured[name], delays[name]
    assert off_by(value, reference) <= DELAY_SHARE, \
        f"{name}: the deck measures {value:.5g} ns, the Liberty holds {reference:.5g} ns at 0.025 ns and {LOAD} pF"


def test_clear_delay_with_clk_high_is_covered(measured, liberty):
    _, _, delays = liberty
    value, reference = measured[CLEAR_HIGH_REFERENCE], delays["rn_q_ref"]
    assert value <= reference * (1 + DELAY_SHARE), \
        f"{CLEAR_HIGH_REFERENCE}: the deck measures {value:.5g} ns with CLK high, more than the Liberty's RN to Q " \
        f"{reference:.5g} ns at 0.025 ns and {LOAD} pF"
