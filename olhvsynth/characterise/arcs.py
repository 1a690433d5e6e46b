"""The timing arcs of a combinational cell: each input to each output under each sensitising side state."""

import dataclasses
import itertools

from .logic import LogicError, parse

POSITIVE, NEGATIVE, NON_UNATE = "positive_unate", "negative_unate", "non_unate"


@dataclasses.dataclass(frozen=True)
class Arc:
    output: str
    pin: str              # the switching input
    side: tuple           # ((input, level), ...) for every other input, in the cell's pin order
    sense: str            # POSITIVE or NEGATIVE under this side state

    @property
    def name(self):
        levels = "_".join(f"{pin}{level}" for pin, level in self.side)
        return f"{self.pin}_{self.output}" + (f"_{levels}" if levels else "")

    def when(self):
        """The side state as a Liberty condition, or "" when there is no other input."""
        return " & ".join(pin if level else f"!{pin}" for pin, level in self.side)

    def verilog_condition(self):
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.side)


def states(inputs):
    """Every assignment of the inputs, the first input as the most significant bit."""
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def arcs(inputs, functions):
    """Sensitised arcs in pin order: inputs, then outputs, then side states counting up."""
    found = []
    for output, text in functions.items():
        function = parse(text)
        unknown = set(function.inputs()) - set(inputs)
        if unknown:
            raise LogicError(f"the function of {output} reads {', '.join(sorted(unknown))}, which is no input")
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            for side in states(others):
                low, high = function.value({**side, pin: 0}), function.value({**side, pin: 1})
                if low != high:
                    sense = POSITIVE if high else NEGATIVE
                    found.append(Arc(output, pin, tuple((other, side[other]) for other in others), sense))
    return sorted(found, key=lambda arc: (inputs.index(arc.pin), list(functions).index(arc.output)))


def combined_sense(senses):
    """The sense of the default arc over several side states."""
    senses = set(senses)
    if not senses:
        raise LogicError("no side state to combine")
    return senses.pop() if len(senses) == 1 else NON_UNATE
