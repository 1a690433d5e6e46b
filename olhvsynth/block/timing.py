"""Setup and hold slack of the routed block at ss and ff, from OpenSTA with the routed parasitics."""

import argparse
import dataclasses
import re
import subprocess
import sys
from pathlib import Path

from ..views.liberty_read import LibertyError, read

CORNERS = {"ss": "olhv_ss_3p0V_125C.lib", "ff": "olhv_ff_3p6V_m40C.lib"}
DESIGN = "olhv_block"

GROUP = re.compile(r"^(max|min)_delay/(setup|hold) group (\S+)$")
HEADER = (re.compile(r"^Required\s+Actual$"), re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"), re.compile(r"^-+$"))
ENDPOINT = re.compile(r"^(\S+ \([^()]+\))\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
LIBRARY = re.compile(r"^library (\S+)$")
END = "end of report"
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", re.M)
CONSTRAINTS = {"setup_rising", "hold_rising", "recovery_rising", "removal_rising"}
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\(", re.M)
OUTPUT = re.compile(r"^\s*output\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.M)

# the report gives three decimals, so a slack may differ from its own difference by one rounding each
ROUNDING = 0.0015


class TimingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Endpoint:
    check: str
    group: str
    name: str
    slack: float
    met: bool


def read_report(path, library):
    """Every endpoint of an OpenSTA report_checks -format end, with its slack checked against its delays.
    The script writes the library's name before the reports and a last line after them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TimingError(f"{path}: cannot read the report ({error.strerror})") from None

    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise TimingError(f"{path}: the report is empty")
    named = LIBRARY.match(lines[0][1])
    if not named:
        raise TimingError(f"{path}:{lines[0][0]}: the report does not start with its library")
    if named.group(1) != library:
        raise TimingError(f"{path}:{lines[0][0]}: the report is of {named.group(1)}, not {library}")
    if lines[-1][1] != END:
        raise TimingError(f"{path}: the report does not end with '{END}', so it was cut short")

    endpoints = []
    headings = []
    check = group = None
    for number, line in lines[1:-1]:
        heading = GROUP.match(line)
        if heading:
            check, group = heading.group(2), heading.group(3)
            if (check, group) in headings:
                raise TimingError(f"{path}:{number}: {check} group {group} comes twice")
            headings.append((check, group))
            continue
        if check is None:
            raise TimingError(f"{path}:{number}: '{line}' comes before any path group")
        if any(pattern.match(line) for pattern in HEADER):
            continue
        found = ENDPOINT.match(line)
        if not found:
            raise TimingError(f"{path}:{number}: cannot read '{line}'")

        name, required, actual, slack, state = found.groups()
        required, actual, slack = float(required), float(actual), float(slack)
        expected = required - actual if check == "setup" else actual - required
        if abs(slack - expected) > ROUNDING:
            raise TimingError(f"{path}:{number}: slack {slack} of {name} is not its delays' difference {expected:.3f}")
        # -0.000 is a violation rounded to zero, so a zero slack may carry either mark
        if (state == "MET" and slack < 0) or (state == "VIOLATED" and slack > 0):
            raise TimingError(f"{path}:{number}: slack {slack} of {name} is marked {state}")
        endpoints.append(Endpoint(check, group, name, slack, state == "MET"))

    for wanted in ("setup", "hold"):
        if not any(endpoint.check == wanted for endpoint in endpoints):
            raise TimingError(f"{path}: no {wanted} paths")
    groups = {check: {group for kind, group in headings if kind == check} for check in ("setup", "hold")}
    if groups["setup"] != groups["hold"]:
        raise TimingError(f"{path}: setup has the groups {sorted(groups['setup'])}, "
                          f"hold {sorted(groups['hold'])}")
    return endpoints


def expected_endpoints(netlist, liberty):
    """Every output port bit and every constrained register pin of the netlist, which both the setup and
    the hold report must hold."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise TimingError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
    try:
        library = read(liberty)
    except LibertyError as error:
        raise TimingError(str(error)) from None

    constrained = {}
    for cell in library.children("cell"):
        for pin in cell.children("pin"):
            if any(timing.value("timing_type") in CONSTRAINTS for timing in pin.children("timing")):
                constrained.setdefault(cell.name, []).append(pin.name)

    expected = set()
    for high, low, name in OUTPUT.findall(text):
        if high:
            step = 1 if int(high) >= int(low) else -1
            expected.update(f"{name}[{bit}]" for bit in range(int(low), int(high) + step, step))
        else:
            expected.add(name)
    if not expected:
        raise TimingError(f"{netlist}: no output ports")
    for cell, instance in INSTANCE.findall(text):
        expected.update(f"{instance}/{pin}" for pin in constrained.get(cell, ()))
    return expected


def worst(endpoints, check):
    """The endpoint of the least slack of one check; the first one read wins a tie."""
    least = None
    for endpoint in endpoints:
        if endpoint.check != check:
            continue
        if least is None or (endpoint.slack, endpoint.met) < (least.slack, least.met):
            least = endpoint
    return least


def judge(path, corner, expected, library=None):
    """(faults, {check: worst Endpoint}) of one corner's report, which must time every expected endpoint
    in both checks."""
    endpoints = read_report(path, library or Path(CORNERS[corner]).stem)
    worst_of = {check: worst(endpoints, check) for check in ("setup", "hold")}
    faults = [f"{corner} {check}: slack {endpoint.slack:.3f} ns at {endpoint.name}, group {endpoint.group}"
              for check, endpoint in worst_of.items() if not endpoint.met]
    for check in ("setup", "hold"):
        timed = {endpoint.name.split()[0] for endpoint in endpoints if endpoint.check == check}
        missing = sorted(set(expected) - timed)
        if missing:
            faults.append(f"{corner} {check}: {len(missing)} endpoints not timed: {', '.join(missing[:8])}")
    return faults, worst_of


def design_lines(netlist, spef, liberty, sdc):
    """Tcl that reads the routed block at one corner and logs what check_setup and the parasitics' annotation find."""
    return [
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {DESIGN}",
        f"read_sdc {sdc}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {spef}",
        "check_setup -verbose",
        "report_parasitic_annotation -report_unannotated",
    ]


def sta_script(netlist, spef, liberty, sdc, report):
    return "\n".join(design_lines(netlist, spef, liberty, sdc) + [
        f"set report [open {report} w]",
        'puts $report "library [get_full_name [lindex [get_libs *] 0]]"',
        "close $report",
        f"report_checks -path_delay max -format end -group_path_count 1000 -digits 3 >> {report}",
        f"report_checks -path_delay min -format end -group_path_count 1000 -digits 3 >> {report}",
        f"set report [open {report} a]",
        f'puts $report "{END}"',
        "close $report",
        "",
    ])


def check_log(log, corner):
    """Faults of an STA log: any error or warning, such as a clock port that matched nothing or the
    unclocked pins and unconstrained endpoints of check_setup, and any driver without parasitics."""
    faults = [line.strip() for line in log.splitlines() if re.match(r"\s*(Error|Warning)", line)]
    counts = {kind: int(count) for count, kind in ANNOTATION.findall(log)}
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            faults.append(f"the log does not say how many drivers are {kind}")
        elif counts[kind]:
            faults.append(f"{counts[kind]} {kind} drivers")
    return [f"{corner}: {fault}" for fault in faults]


def run_sta(block, corner, lib_dir, sdc, sta="sta"):
    """Write block/timing_CORNER.rpt with OpenSTA and return its path."""
    block = Path(block)
    report = block / f"timing_{corner}.rpt"
    script = block / f"timing_{corner}.tcl"
    report.unlink(missing_ok=True)
    inputs = [block / "6_final.v", block / "6_final.spef", Path(lib_dir) / CORNERS[corner], Path(sdc)]
    for path in inputs:
        if not path.is_file():
            raise TimingError(f"{path} is missing")
    script.write_text(sta_script(*(path.resolve() for path in inputs), report.resolve()))

    # OpenSTA reports a Tcl error on stdout and may still exit 0
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    log = run.stdout + run.stderr
    (block / f"timing_{corner}.log").write_text(log)
    if run.returncode != 0:
        raise TimingError(f"{sta} failed at {corner}: {log.strip()[-400:]}")
    faults = check_log(log, corner)
    if faults:
        raise TimingError("; ".join(faults[:10]))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m olhvsynth.block.timing",
                                     description="Setup and hold slack of the routed block at ss and ff.")
    parser.add_argument("block", help="folder with 6_final.v and 6_final.spef (build/block)")
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--sdc", default="block/olhv_block.sdc")
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--reports-only", action="store_true", help="judge the reports already in the folder")
    arguments = parser.parse_args(argv)

    faults = []
    for corner in CORNERS:
        try:
            expected = expected_endpoints(Path(arguments.block) / "6_final.v", Path(arguments.lib_dir) / CORNERS[corner])
            if arguments.reports_only:
                report = Path(arguments.block) / f"timing_{corner}.rpt"
            else:
                report = run_sta(arguments.block, corner, arguments.lib_dir, arguments.sdc, arguments.sta)
            found, worst_of = judge(report, corner, expected)
        except TimingError as error:
            print(f"timing: {error}", file=sys.stderr)
            return 1
        faults += found
        for check, endpoint in worst_of.items():
            print(f"timing: {corner} {check} slack {endpoint.slack:.3f} ns at {endpoint.name}")

    for line in faults:
        print(f"timing: {line}", file=sys.stderr)
    print(f"timing: {'FAIL' if faults else 'pass'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
