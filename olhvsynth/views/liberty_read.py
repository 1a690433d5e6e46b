"""Liberty text read back into nested groups."""

import dataclasses
import re
from pathlib import Path

WORD = re.compile(r"[A-Za-z0-9_.+\-\[\]]+")
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SYMBOLS = "(){}:;,"


class LibertyError(Exception):
    def __init__(self, message, line=None, source="<text>"):
        self.line = line
        super().__init__(f"{source}:{line}: {message}" if line else f"{source}: {message}")


@dataclasses.dataclass(frozen=True)
class Token:
    kind: str  # word, string, symbol or end
    text: str
    line: int


@dataclasses.dataclass(frozen=True)
class Attribute:
    """A simple attribute holds one value; a complex one holds a tuple, with the line of each value."""
    name: str
    value: object
    line: int
    lines: tuple = ()


@dataclasses.dataclass
class Group:
    kind: str
    names: tuple
    line: int
    source: str
    attributes: dict = dataclasses.field(default_factory=dict)
    complex: list = dataclasses.field(default_factory=list)
    groups: list = dataclasses.field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def value(self, name, default=None):
        attribute = self.attributes.get(name)
        return default if attribute is None else attribute.value

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def fail(self, message, line=None):
        raise LibertyError(message, line or self.line, self.source)


def tokenise(text, source):
    tokens = []
    line, position = 1, 0
    while position < len(text):
        character = text[position]

        # layout and comments
        if character == "\n":
            line += 1
            position += 1
            continue
        if character.isspace():
            position += 1
            continue
        if character == "\\":
            joined = CONTINUATION.match(text, position)
            if not joined:
                raise LibertyError("a backslash that does not end the line", line, source)
            line += 1
            position = joined.end()
            continue
        if text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError("a comment that is never closed", line, source)
            line += text.count("\n", position, end)
            position = end + 2
            continue

        # strings, with continued lines joined
        if character == '"':
            start, parts, position = line, [], position + 1
            while True:
                if position >= len(text):
                    raise LibertyError("a string that is never closed", start, source)
                joined = CONTINUATION.match(text, position)
                if joined:
                    line += 1
                    position = joined.end()
                    continue
                character = text[position]
                if character == '"':
                    position += 1
                    break
                if character == "\n":
                    raise LibertyError("a string that is never closed", start, source)
                parts.append(character)
                position += 1
            tokens.append(Token("string", "".join(parts), start))
            continue

        if character in SYMBOLS:
            tokens.append(Token("symbol", character, line))
            position += 1
            continue
        word = WORD.match(text, position)
        if not word:
            raise LibertyError(f"unexpected '{character}'", line, source)
        tokens.append(Token("word", word.group(), line))
        position = word.end()
    tokens.append(Token("end", "", line))
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.position = 0

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        if token.kind != "end":
            self.position += 1
        return token

    def fail(self, message, line):
        raise LibertyError(message, line, self.source)

    def is_symbol(self, token, text):
        return token.kind == "symbol" and token.text == text

    def value(self, after):
        token = self.take()
        if token.kind not in ("word", "string"):
            found = "the end of the file" if token.kind == "end" else f"'{token.text}'"
            self.fail(f"a value is missing after {after}, found {found}", token.line)
        return token

    def arguments(self, name):
        values = []
        if self.is_symbol(self.peek(), ")"):
            self.take()
            return values
        while True:
            values.append(self.value(f"'{name} ('" if not values else f"'{name} (...,'"))
            token = self.take()
            if self.is_symbol(token, ")"):
                return values
            if not self.is_symbol(token, ","):
                self.fail(f"'{name} (' is not closed with ')'", token.line)

    def group(self, kind, names, line):
        group = Group(kind, names, line, self.source)
        label = f"{kind} ({', '.join(names)})"
        while True:
            token = self.take()
            if token.kind == "end":
                self.fail(f"group {label} is never closed", line)
            if self.is_symbol(token, "}"):
                return group
            if token.kind != "word":
                self.fail(f"'{token.text}' where an attribute or a group should begin in {label}", token.line)
            self.statement(group, token)

    def statement(self, group, head):
        name = head.text
        mark = self.take()

        # simple attribute
        if self.is_symbol(mark, ":"):
            value = self.value(f"'{name} :'")
            if not self.is_symbol(self.peek(), ";"):
                self.fail(f"a ';' is missing after '{name} : {value.text}'", value.line)
            self.take()
            if name in group.attributes:
                self.fail(f"'{name}' is given twice in {group.kind} ({group.name})", head.line)
            group.attributes[name] = Attribute(name, value.text, head.line)
            return

        # complex attribute or group
        if not self.is_symbol(mark, "("):
            self.fail(f"'{name}' is followed by neither ':' nor '('", mark.line)
        values = self.arguments(name)
        close = self.tokens[self.position - 1]
        texts = tuple(value.text for value in values)
        if self.is_symbol(self.peek(), "{"):
            self.take()
            group.groups.append(self.group(name, texts, head.line))
        elif self.is_symbol(self.peek(), ";"):
            self.take()
            group.complex.append(Attribute(name, texts, head.line, tuple(value.line for value in values)))
        else:
            self.fail(f"a ';' is missing after '{name} (...)'", close.line)

    def library(self):
        head = self.take()
        if head.kind != "word" or head.text != "library":
            self.fail("the text does not begin with a library group", head.line)
        if not self.is_symbol(self.take(), "("):
            self.fail("'library' is not followed by '('", head.line)
        names = tuple(value.text for value in self.arguments("library"))
        if not self.is_symbol(self.take(), "{"):
            self.fail("'library (...)' is not followed by '{'", head.line)
        library = self.group("library", names, head.line)
        rest = self.peek()
        if rest.kind != "end":
            self.fail(f"'{rest.text}' after the library group", rest.line)
        return library


def parse(text, source="<text>"):
    return Parser(tokenise(text, source), source).library()


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read the Liberty file ({error.strerror})", source=str(path)) from None
    except UnicodeDecodeError:
        raise LibertyError("the Liberty file is not UTF-8 text", source=str(path)) from None
    return parse(text, str(path))


def numbers(group, name="values"):
    """Rows of floats from a complex attribute of quoted, comma-separated numbers."""
    found = [attribute for attribute in group.complex if attribute.name == name]
    if not found:
        group.fail(f"{group.kind} ({group.name}) has no {name}")
    if len(found) > 1:
        group.fail(f"{group.kind} ({group.name}) gives {name} twice", found[1].line)
    attribute = found[0]
    if not attribute.value:
        group.fail(f"{name} of {group.kind} ({group.name}) is empty", attribute.line)

    rows = []
    for text, line in zip(attribute.value, attribute.lines):
        row = []
        for item in text.split(","):
            item = item.strip()
            if not NUMBER.fullmatch(item):
                group.fail(f"'{item}' in {name} of {group.kind} ({group.name}) is not a number", line)
            row.append(float(item))
        if rows and len(row) != len(rows[0]):
            group.fail(f"row {len(rows) + 1} of {name} in {group.kind} ({group.name}) has a length of {len(row)}, "
                       f"row 1 of {len(rows[0])}", line)
        rows.append(row)
    return rows
