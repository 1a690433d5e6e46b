"""The timing arcs of a combinational cell: each input to each output under each sensitising side state.

An event is one input switching under one state of the other inputs. It is simulated once, and it
gives an arc for every output that it switches, so a cell with two outputs (a full adder's sum and
carry) has its energy measured once for each event.
"""

import dataclasses
import itertools

from .logic import LogicError, parse

POSITIVE, NEGATIVE, NON_UNATE = "positive_unate", "negative_unate", "non_unate"


def condition(side):
    """A side state as a Liberty condition, "" when there is no other input."""
    return " & ".join(pin if level else f"!{pin}" for pin, level in side)


def verilog_condition(side):
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in side)


@dataclasses.dataclass(frozen=True)
class Arc:
    output: str
    pin: str              # the switching input
    side: tuple           # ((input, level), ...) for every other input, in the cell's pin order
    sense: str            # POSITIVE or NEGATIVE under this side state

    def when(self):
        return condition(self.side)

    def verilog_condition(self):
        return verilog_condition(self.side)


@dataclasses.dataclass(frozen=True)
class Event:
    pin: str
    side: tuple
    outputs: tuple        # ((output, sense), ...) for each output that the event switches, in port order

    @property
    def name(self):
        levels = "_".join(f"{pin}{level}" for pin, level in self.side)
        return self.pin + (f"_{levels}" if levels else "")

    def when(self):
        return condition(self.side)

    def arcs(self):
        return [Arc(output, self.pin, self.side, sense) for output, sense in self.outputs]


def states(inputs):
    """Every assignment of the inputs, the first input as the most significant bit."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def parsed(inputs, functions):
    found = {}
    for output, text in functions.items():
        function = parse(text)
        unknown = set(function.inputs()) - set(inputs)
        if unknown:
            raise LogicError(f"the function of {output} reads {', '.join(sorted(unknown))}, which is no input")
        found[output] = function
    return found


def events(inputs, functions):
    """Events that switch at least one output, by input and then side state counting up."""
    outputs = parsed(inputs, functions)
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for side in states(others):
            switched = []
            for output, function in outputs.items():
                low, high = function.value({**side, pin: 0}), function.value({**side, pin: 1})
                if low != high:
                    switched.append((output, POSITIVE if high else NEGATIVE))
            if switched:
                found.append(Event(pin, tuple((other, side[other]) for other in others), tuple(switched)))
    return found


def arcs(inputs, functions):
    """Sensitised arcs in pin order: inputs, then outputs, then side states counting up."""
    found = [arc for event in events(inputs, functions) for arc in event.arcs()]
    return sorted(found, key=lambda arc: (inputs.index(arc.pin), list(functions).index(arc.output)))


def combined_sense(senses):
    """The sense of the default arc over several side states."""
    senses = set(senses)
    if not senses:
        raise LogicError("no side state to combine")
    return senses.pop() if len(senses) == 1 else NON_UNATE
