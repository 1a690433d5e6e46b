"""Boolean functions of the cells' outputs, and the side states that sensitise each arc."""

import dataclasses
import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
# binding strength of the binary operators, weakest first; "!" binds tightest
BINARY = {"|": 1, "^": 2, "&": 3}


class LogicError(Exception):
    pass


def tokens(text):
    found = []
    for name, constant, symbol in TOKEN.findall(text.strip()):
        if symbol and symbol not in "!&|^()":
            raise LogicError(f"'{text}': '{symbol}' is not an operator (use ! & ^ |)")
        found.append(name or constant or symbol)
    return found


@dataclasses.dataclass(frozen=True)
class Expression:
    """A parsed function: ("var", name), ("const", 0 or 1), ("!", a) or (op, a, b)."""
    tree: tuple

    def value(self, state):
        return evaluate(self.tree, state)

    def inputs(self):
        return sorted(names(self.tree))

    def liberty(self):
        return spell(self.tree, "!", top=True)

    def verilog(self):
        return spell(self.tree, "~", top=True)


def parse(text):
    items = tokens(text)
    if not items:
        raise LogicError("an empty function")
    tree, rest = binary(items, 1, text)
    if rest:
        raise LogicError(f"'{text}': unexpected '{rest[0]}'")
    return Expression(tree)


def binary(items, strength, text):
    if strength > max(BINARY.values()):
        return unary(items, text)
    left, rest = binary(items, strength + 1, text)
    while rest and BINARY.get(rest[0]) == strength:
        symbol = rest[0]
        right, rest = binary(rest[1:], strength + 1, text)
        left = (symbol, left, right)
    return left, rest


def unary(items, text):
    if not items:
        raise LogicError(f"'{text}': an operator has nothing after it")
    head, rest = items[0], items[1:]
    if head == "!":
        inner, rest = unary(rest, text)
        return ("!", inner), rest
    if head == "(":
        inner, rest = binary(rest, 1, text)
        if not rest or rest[0] != ")":
            raise LogicError(f"'{text}': a '(' is not closed")
        return inner, rest[1:]
    if head in ("0", "1"):
        return ("const", int(head)), rest
    if head in "&|^)":
        raise LogicError(f"'{text}': '{head}' has no operand before it")
    return ("var", head), rest


def evaluate(tree, state):
    kind = tree[0]
    if kind == "var":
        if tree[1] not in state:
            raise LogicError(f"no value for {tree[1]}")
        return int(bool(state[tree[1]]))
    if kind == "const":
        return tree[1]
    if kind == "!":
        return 1 - evaluate(tree[1], state)
    left, right = evaluate(tree[1], state), evaluate(tree[2], state)
    return {"&": left & right, "|": left | right, "^": left ^ right}[kind]


def names(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def spell(tree, negation, top=False):
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return str(tree[1]) if negation == "!" else f"1'b{tree[1]}"
    if kind == "!":
        return negation + spell(tree[1], negation)
    text = f"{spell(tree[1], negation)} {kind} {spell(tree[2], negation)}"
    return text if top else f"({text})"
