"""ngspice decks: one for each event, which runs every table point with alterparam, and one for leakage."""

import dataclasses

from ..kit import GROUND, POWER

EDGE_START = 0.1    # ns, first edge


@dataclasses.dataclass(frozen=True)
class Point:
    slew: int          # index into the slew axis
    load: int          # index into the load axis
    ramp: float        # ns, 0 to 100 %
    capacitance: float  # pF
    second: float      # ns, start of the falling edge
    stop: float        # ns

    @property
    def data(self):
        return f"point_{self.slew}_{self.load}.txt"


def points(settings):
    found = []
    for slew_index, slew in enumerate(settings.slews):
        for load_index, load in enumerate(settings.loads):
            # times are kept to 0.01 ps, so that the deck states them exactly
            ramp, window = round(settings.ramp(slew), 5), round(settings.window(slew, load), 5)
            second = EDGE_START + window
            found.append(Point(slew_index, load_index, ramp, load, round(second, 5), round(second + window, 5)))
    return found


def node(port):
    return port.lower()


def header(cell, netlist, corner, title):
    return [f"* olhv characterisation: {cell}, {title}, corner {corner.name}",
            f".lib cornerMOShv.lib mos_{corner.process}",
            f".include {netlist}",
            f".option temp={corner.temp:g}",
            f".param vdd={corner.vdd:g}",
            f"Vpower {node(POWER)} 0 {{vdd}}",
            f"Vground {node(GROUND)} 0 0"]


def control(settings, lines):
    return [".control",
            "set num_threads = 1",
            f"set rndseed = {settings.seed}",
            "set wr_singlescale",
            "set wr_vecnames",
            *lines,
            "quit",
            ".endc",
            ".end",
            ""]


def event_deck(cell, ports, netlist, corner, settings, event, outputs):
    """The switching pin rises at EDGE_START and falls at each point's second edge; every output
    of the cell carries the point's load."""
    pin = node(event.pin)
    lines = header(cell, netlist, corner, f"{event.pin} switching" + (f" with {event.when()}" if event.side else ""))
    first = points(settings)[0]
    lines += [f".param ramp={first.ramp:.5f}n cload={first.capacitance:.6g}p second={first.second:.5f}n",
              f"Vin_{pin} {pin} 0 pwl(0 0 {EDGE_START}n 0 '{EDGE_START}n+ramp' {{vdd}} "
              f"'second' {{vdd}} 'second+ramp' 0)"]
    for other, level in event.side:
        lines.append(f"Vside_{node(other)} {node(other)} 0 {'{vdd}' if level else '0'}")
    lines.append(f"Xcell {' '.join(node(port) for port in ports)} {cell}")
    lines += [f"Cload_{node(output)} {node(output)} {node(GROUND)} {{cload}}" for output in outputs]
    # The charges that the supply and the input source deliver, integrated by the simulator on
    # 1 pF (1 V is 1 pC), with the same steps and formula as the load, so that its C V^2 cancels.
    # A trapezoidal sum of the saved current differs from it by up to 0.5 fJ at the fastest edges.
    # The operating point would charge them to the leakage times 1e15 ohm, where the printed
    # digits run out, so they start from 0 V.
    lines += ["Fsupply 0 qsupply Vpower -1", "Csupply qsupply 0 1p", "Rsupply qsupply 0 1e15",
              f"Finput 0 qinput Vin_{pin} -1", "Cinput qinput 0 1p", "Rinput qinput 0 1e15",
              ".ic v(qsupply)=0 v(qinput)=0"]
    saved = " ".join(f"v({node(output)})" for output in outputs)

    steps = []
    for index, point in enumerate(points(settings)):
        if index:
            steps += [f"alterparam ramp={point.ramp:.5f}n",
                      f"alterparam cload={point.capacitance:.6g}p",
                      f"alterparam second={point.second:.5f}n",
                      "reset"]
        steps += [f"tran 1p {point.stop:.5f}n 0 {settings.max_step * 1000:g}p",
                  f"wrdata {point.data} v({pin}) {saved} v(qsupply) v(qinput)"]
    return "\n".join(lines + control(settings, steps))


def leakage_deck(cell, ports, netlist, corner, settings, inputs, states):
    """The supply power of every input state, printed as leak_K for the K-th state."""
    lines = header(cell, netlist, corner, "leakage")
    if inputs:
        lines += [f".param {' '.join(f'level_{node(pin)}=0' for pin in inputs)}"]
    lines += [f"Vside_{node(pin)} {node(pin)} 0 {{level_{node(pin)}}}" for pin in inputs]
    lines.append(f"Xcell {' '.join(node(port) for port in ports)} {cell}")
    steps = []
    for index, state in enumerate(states):
        steps += [f"alterparam level_{node(pin)}={corner.vdd * state[pin]:g}" for pin in inputs]
        steps += ["reset"] if inputs else []
        steps += ["op", f"let leak_{index} = -i(vpower) * {corner.vdd:g}", f"print leak_{index}"]
    return "\n".join(lines + control(settings, steps))
