import re
import shutil
import subprocess

import pytest

from conftest import ROOT


def copy_tree(tree):
    shutil.copy(ROOT / "Makefile", tree)
    for folder in ("verilog", "block"):
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))


def block_sim(tree, *arguments):
    return subprocess.run(["make", "--no-print-directory", "block-sim", *arguments], cwd=tree,
                          capture_output=True, text=True)


def test_netlist_matches_model(tmp_path):
    copy_tree(tmp_path)
    run = block_sim(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == "PASS 65536 vectors 4096 cycles"
    assert "check value f4" in run.stdout.splitlines()


def test_routed_netlist_matches_model(tmp_path):
    # make check routes the block before the tests run
    copy_tree(tmp_path)
    routed = ROOT / "build" / "block" / "6_final.v"
    assert routed.is_file(), f"{routed} is missing; run make block"
    run = block_sim(tmp_path, f"BLOCK_NETLIST={routed}")
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == "PASS 65536 vectors 4096 cycles"
    assert "check value f4" in run.stdout.splitlines()


INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((\s*\..*?)\);", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def instances(text):
    """{instance: (cell, {pin: net})} of a structural Verilog netlist."""
    found = {}
    for cell, name, body in INSTANCE.findall(text):
        assert name not in found, f"instance {name} twice"
        found[name] = (cell, dict(PIN.findall(body)))
    return found


def test_instances_are_read_with_their_pins():
    text = "module m (a, y);\n XOR2_X1 u_one (.A(a[0]),\n    .B(b),\n    .Y(y));\n INV_X1 u_two (.A(y), .Y(z));\nendmodule\n"
    assert instances(text) == {"u_one": ("XOR2_X1", {"A": "a[0]", "B": "b", "Y": "y"}),
                               "u_two": ("INV_X1", {"A": "y", "Y": "z"})}


CLOCK = re.compile(r"^\s*create_clock\b[^\n]*\[get_ports\s+\{?([^}\]]+)\}?\]", re.M)
OUTPUT = re.compile(r"^\s*output\s+(?:\[[^\]]*\]\s*)?([\w\s,]+);", re.M)


def clock_ports(sdc):
    return {port for ports in CLOCK.findall(sdc.read_text()) for port in ports.split()}


def test_clock_ports_are_read_from_the_constraints():
    assert clock_ports(ROOT / "block" / "olhv_block.sdc") == {"clk"}


def output_pins(cells):
    """{cell: output pins} from the cell models in verilog/; a cell without a model is left out."""
    found = {}
    for cell in cells:
        model = ROOT / "verilog" / f"{cell}.v"
        if model.is_file():
            declared = OUTPUT.findall(model.read_text())
            found[cell] = {pin.strip() for names in declared for pin in names.split(",")}
    return found


def added_buffers_resolved(written, routed, clocks=None):
    """Faults of a routed netlist against the written one, and the names of the added instances.

    Every written instance keeps its cell and pins. An output pin stays on its written net, while an
    input pin may reach its written net through buffers that the flow added. Every added instance
    is a BUF_X2 whose Y is a new net, or a clock-tree dummy load without Y whose input comes from a
    clock port. No net has two drivers."""
    if clocks is None:
        clocks = clock_ports(ROOT / "block" / "olhv_block.sdc")
    cells = {cell for cell, _ in [*written.values(), *routed.values()]}
    outputs = output_pins(cells)
    faults = [f"{cell} has no model in verilog/" for cell in sorted(cells - outputs.keys())]
    if faults:
        return faults, []

    # added buffers
    written_nets = {net for _, pins in written.values() for net in pins.values()}
    added = {name: routed[name] for name in routed.keys() - written.keys()}
    driven_by = {}
    dummy_loads = []
    for name, (cell, pins) in sorted(added.items()):
        if cell != "BUF_X2":
            faults.append(f"added {name} is a {cell}")
        elif pins.keys() == {"A"}:
            dummy_loads.append(name)
        elif pins.keys() != {"A", "Y"}:
            faults.append(f"added {name} has pins {sorted(pins)}")
        elif pins["Y"] in written_nets:
            faults.append(f"added {name} drives {pins['Y']}, a net of the written netlist")
        else:
            driven_by[pins["Y"]] = pins["A"]

    def source(net):
        seen = set()
        while net in driven_by and net not in seen:
            seen.add(net)
            net = driven_by[net]
        return net

    # The clock tree step can hang a buffer without Y on a clock net to balance its load.
    for name in dummy_loads:
        net = added[name][1]["A"]
        if source(net) not in clocks:
            faults.append(f"added {name} has no Y and its input {net} comes from no clock port")

    # written instances
    for name, (cell, pins) in sorted(written.items()):
        if name not in routed:
            faults.append(f"{name} is missing")
            continue
        routed_cell, routed_pins = routed[name]
        if routed_cell != cell:
            faults.append(f"{name} is a {routed_cell}, written as {cell}")
        if routed_pins.keys() != pins.keys():
            faults.append(f"{name} has pins {sorted(routed_pins)}, written as {sorted(pins)}")
            continue
        for pin, net in sorted(pins.items()):
            if pin in outputs[cell]:
                placed = routed_pins[pin]
            else:
                placed = source(routed_pins[pin])
            if placed != net:
                faults.append(f"{name}/{pin} is on {routed_pins[pin]}, written on {net}")

    # one driver per net
    drivers = {}
    for name, (cell, pins) in sorted(routed.items()):
        for pin in sorted(outputs[cell] & pins.keys()):
            drivers.setdefault(pins[pin], []).append(f"{name}/{pin}")
    for net, pins in sorted(drivers.items()):
        if len(pins) > 1:
            faults.append(f"{net} has {len(pins)} drivers: {', '.join(pins)}")
    return faults, sorted(added)


def test_added_buffers_are_followed_to_their_source():
    written = {"u_reg": ("DFFR_X1", {"D": "d", "CLK": "clk", "RN": "rn", "Q": "q"})}
    routed = {"u_reg": ("DFFR_X1", {"D": "d", "CLK": "clknet_1", "RN": "rn", "Q": "q"}),
              "clkbuf_0": ("BUF_X2", {"A": "clk", "Y": "clknet_0"}),
              "clkbuf_1": ("BUF_X2", {"A": "clknet_0", "Y": "clknet_1"})}
    assert added_buffers_resolved(written, routed) == ([], ["clkbuf_0", "clkbuf_1"])


@pytest.mark.parametrize("change, fault", [
    (lambda routed: routed.update(clkbuf_1=("INV_X1", {"A": "clknet_0", "Y": "clknet_1"})), "added clkbuf_1 is a INV_X1"),
    (lambda routed: routed.update(u_reg=("DFFR_X1", {"D": "q", "CLK": "clknet_1", "RN": "rn", "Q": "q"})),
     "u_reg/D is on q, written on d"),
    (lambda routed: routed.update(clkbuf_0=("BUF_X2", {"A": "rn", "Y": "clknet_0"})), "u_reg/CLK is on clknet_1, written on clk"),
    (lambda routed: routed.update(u_reg=("XOR2_X1", routed["u_reg"][1])), "u_reg is a XOR2_X1, written as DFFR_X1"),
    (lambda routed: routed.pop("u_reg"), "u_reg is missing"),
    (lambda routed: routed.update(clkload0=("BUF_X2", {"A": "rn"})),
     "added clkload0 has no Y and its input rn comes from no clock port"),
    (lambda routed: routed.update(rnbuf=("BUF_X2", {"A": "rn", "Y": "d"})),
     "added rnbuf drives d, a net of the written netlist"),
    (lambda routed: routed.update(clkbuf_2=("BUF_X2", {"A": "clk", "Y": "clknet_1"})),
     "clknet_1 has 2 drivers: clkbuf_1/Y, clkbuf_2/Y"),
    (lambda routed: routed.update(extra=("NAND2_X1", {"A": "d", "B": "rn", "Y": "x"})),
     "NAND2_X1 has no model in verilog/"),
])
def test_changed_instances_fail(change, fault):
    written = {"u_reg": ("DFFR_X1", {"D": "d", "CLK": "clk", "RN": "rn", "Q": "q"})}
    routed = {"u_reg": ("DFFR_X1", {"D": "d", "CLK": "clknet_1", "RN": "rn", "Q": "q"}),
              "clkbuf_0": ("BUF_X2", {"A": "clk", "Y": "clknet_0"}),
              "clkbuf_1": ("BUF_X2", {"A": "clknet_0", "Y": "clknet_1"})}
    change(routed)
    assert fault in added_buffers_resolved(written, routed)[0]


def test_clock_dummy_load_is_listed():
    written = {"u_reg": ("DFFR_X1", {"D": "d", "CLK": "clk", "RN": "rn", "Q": "q"})}
    routed = {"u_reg": ("DFFR_X1", {"D": "d", "CLK": "clknet_1", "RN": "rn", "Q": "q"}),
              "clkbuf_0": ("BUF_X2", {"A": "clk", "Y": "clknet_0"}),
              "clkbuf_1": ("BUF_X2", {"A": "clknet_0", "Y": "clknet_1"}),
              "clkload0": ("BUF_X2", {"A": "clknet_1"})}
    assert added_buffers_resolved(written, routed, clocks={"clk"}) == ([], ["clkbuf_0", "clkbuf_1", "clkload0"])


def test_buffer_in_front_of_an_output_fails():
    written = {"u_a": ("XOR2_X1", {"A": "a", "B": "b", "Y": "n"}),
               "u_b": ("INV_X1", {"A": "n", "Y": "z"})}
    routed = {"u_a": ("XOR2_X1", {"A": "a", "B": "b", "Y": "m"}),
              "u_b": ("INV_X1", {"A": "n", "Y": "z"}),
              "buf": ("BUF_X2", {"A": "n", "Y": "m"})}
    faults, _ = added_buffers_resolved(written, routed, clocks={"clk"})
    assert "u_a/Y is on m, written on n" in faults
    assert "m has 2 drivers: buf/Y, u_a/Y" in faults


def test_routed_netlist_keeps_every_instance_as_written():
    # the clock tree and the resizer add BUF_X2 only; the design turns the other repairs off
    written = instances((ROOT / "block" / "olhv_block.v").read_text())
    routed = ROOT / "build" / "block" / "6_final.v"
    assert routed.is_file(), f"{routed} is missing; run make block"
    assert len(written) == 63
    faults, added = added_buffers_resolved(written, instances(routed.read_text()))
    assert faults == []
    print("added", added)


def patched_block_sim(tmp_path, fault):
    copy_tree(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults" / fault)], cwd=tmp_path, check=True,
                   capture_output=True)
    return block_sim(tmp_path)


def test_testbench_fails_on_the_planted_model_bug(tmp_path):
    run = patched_block_sim(tmp_path, "block_model.patch")
    assert run.returncode != 0
    # crc_next differs in every vector with nonzero data, and the register drifts off from the first byte
    assert "FAIL 69385 mismatches" in run.stdout
    assert run.stdout.count("mismatch in ") == 8


def test_testbench_fails_on_the_planted_register_bug(tmp_path):
    run = patched_block_sim(tmp_path, "block_register_model.patch")
    assert run.returncode != 0
    assert "FAIL 3082 mismatches" in run.stdout
    assert run.stdout.count("mismatch in cycle") == 8
