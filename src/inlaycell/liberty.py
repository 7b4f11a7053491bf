import re
from dataclasses import dataclass, field

import numpy as np

from inlaycell.errors import Stop, read_text

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\v]+)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>(?:\[[^\]\s"]*\]|[^\s(){}:;,"\\/\[]|/(?!\*)|\\(?![ \t\r]*\n))+)
""", re.VERBOSE | re.DOTALL)
CONTINUATION = re.compile(r"\\[ \t\r]*\n")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
POWER_TABLES = ("rise_power", "fall_power", "power")


@dataclass(eq=False)
class Group:
    kind: str
    name: str = ""
    attributes: dict = field(default_factory=dict)   # simple attributes, text as written
    complex: dict = field(default_factory=dict)      # complex attributes, last occurrence
    groups: list = field(default_factory=list)
    line: int = 0
    where: str = ""                                  # the file, for messages
    lines: dict = field(default_factory=dict, repr=False)             # attribute -> line
    argument_lines: dict = field(default_factory=dict, repr=False)    # complex attribute -> line of each argument
    complex_all: list = field(default_factory=list, repr=False)       # (name, arguments) in file order
    parent: "Group" = field(default=None, repr=False)

    def find(self, kind, name=None):
        """Child groups of that kind, and of that name when one is given."""
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None):
        """The one child group of that kind (and name), else Stop."""
        found = self.find(kind, name)
        if len(found) != 1:
            what = f"{kind} ({name})" if name is not None else kind
            if not found:
                raise Stop(f"{self.where}:{self.line}: {self.title()} has no {what}")
            raise Stop(f"{self.where}:{self.line}: {self.title()} has {len(found)} {what} groups, not one")
        return found[0]

    def title(self):
        return f"{self.kind} ({self.name})" if self.name else self.kind

    def at(self, attribute=None):
        """'path:line' of the group, or of one of its attributes."""
        return f"{self.where}:{self.lines.get(attribute, self.line)}"

    def library(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group


def read(path):
    """The library group of a Liberty file."""
    return parse(read_text(path), str(path))


def tokens(text, where):
    """(kind, text, line) for every word, quoted string and punctuation mark.

    Comments and backslash continuations are dropped. Strings lose their quotes and any continuation inside.
    """
    found = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise Stop(f"{where}:{line}: comment is never closed")
            if text.startswith('"', position):
                raise Stop(f"{where}:{line}: quoted string is never closed")
            raise Stop(f"{where}:{line}: unexpected character {text[position]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "string":
            found.append(("string", CONTINUATION.sub("", value[1:-1]), line))
        elif kind in ("word", "punctuation"):
            found.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return found


def parse(text, where):
    """The library group of Liberty text. where names the file in messages."""
    stream = tokens(text, where)
    last_line = text.count("\n") + 1
    position = 0

    def peek():
        return stream[position] if position < len(stream) else ("end", "end of file", last_line)

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def semicolon(line, after):
        kind, value, _ = take()
        if (kind, value) != ("punctuation", ";"):
            raise Stop(f"{where}:{line}: no ';' after {after} (found {shown(kind, value)})")

    def statements(group):
        while True:
            kind, value, line = peek()
            if kind == "end":
                if group.parent is None and group.kind == "":
                    return
                raise Stop(f"{where}:{group.line}: {group.title()} is never closed (no matching '}}')")
            if (kind, value) == ("punctuation", "}"):
                if group.kind == "":
                    raise Stop(f"{where}:{line}: '}}' with no group open")
                take()
                return
            statement(group)

    def statement(group):
        kind, name, line = take()
        if kind != "word":
            raise Stop(f"{where}:{line}: expected an attribute or group name, found {shown(kind, name)}")
        mark_kind, mark, mark_line = take()
        if (mark_kind, mark) == ("punctuation", ":"):
            value_kind, value, value_line = take()
            if value_kind not in ("word", "string"):
                raise Stop(f"{where}:{value_line}: attribute {name} has no value")
            semicolon(line, f"{name} : {value}")
            group.attributes[name] = value
            group.lines[name] = line
            return
        if (mark_kind, mark) != ("punctuation", "("):
            raise Stop(f"{where}:{mark_line}: expected ':' or '(' after {name}, found {shown(mark_kind, mark)}")

        arguments, argument_lines = [], []
        if peek()[:2] == ("punctuation", ")"):
            close_line = take()[2]
        else:
            while True:
                argument_kind, argument, argument_line = take()
                if argument_kind not in ("word", "string"):
                    raise Stop(f"{where}:{argument_line}: {name} (...) has a missing argument, "
                               f"found {shown(argument_kind, argument)}")
                arguments.append(argument)
                argument_lines.append(argument_line)
                end_kind, end, end_line = take()
                if (end_kind, end) == ("punctuation", ")"):
                    close_line = end_line
                    break
                if (end_kind, end) != ("punctuation", ","):
                    raise Stop(f"{where}:{end_line}: expected ',' or ')' in {name} (...), found {shown(end_kind, end)}")

        end_kind, end, end_line = take()
        if (end_kind, end) == ("punctuation", ";"):
            group.complex[name] = arguments
            group.complex_all.append((name, arguments))
            group.lines[name] = line
            group.argument_lines[name] = argument_lines
            return
        if (end_kind, end) == ("punctuation", "{"):
            child = Group(kind=name, name=", ".join(arguments), line=line, where=where, parent=group)
            group.groups.append(child)
            statements(child)
            return
        raise Stop(f"{where}:{close_line}: no ';' or '{{' after {name} (...) (found {shown(end_kind, end)})")

    top = Group(kind="", where=where)
    statements(top)
    if not top.groups:
        raise Stop(f"{where}:{last_line}: no library group")
    library = top.groups[0]
    if library.kind != "library" or top.attributes or top.complex:
        first = min([library.line, *top.lines.values()])
        raise Stop(f"{where}:{first}: the file must hold one library group and nothing else")
    if len(top.groups) > 1:
        raise Stop(f"{where}:{top.groups[1].line}: text after the library group ends")
    library.parent = None
    return library


def shown(kind, value):
    if kind == "end":
        return value
    return f'"{value}"' if kind == "string" else f"'{value}'"


def numbers(group, attribute, index=0):
    """The comma-separated numbers of one argument of a complex attribute, as floats."""
    text = group.complex[attribute][index]
    line = group.argument_lines[attribute][index]
    values = []
    for item in text.split(","):
        item = item.strip()
        if not NUMBER.fullmatch(item):
            raise Stop(f"{group.where}:{line}: {group.title()} {attribute}: '{item}' is not a number")
        values.append(float(item))
    return values


def template(group):
    """The library's lu_table_template or power_lut_template that a table group names, or None."""
    if not group.name or group.name == "scalar":
        return None
    library = group.library()
    kinds = ["lu_table_template", "power_lut_template"]
    if group.kind in POWER_TABLES:
        kinds.reverse()
    for kind in kinds:
        found = library.find(kind, group.name)
        if found:
            return found[0]
    raise Stop(f"{group.where}:{group.line}: {group.title()}: the library has no template {group.name}")


def table(group):
    """(index_1, index_2, values) of a table group such as cell_rise, as numpy arrays.

    values has one row per index_1 entry and one column per index_2 entry. An index that the group does
    not give is taken from the template it names, found in its library through the parent links, so the
    group must come from read() or parse(). A table with index_1 only has an empty index_2 and one column,
    and a scalar table has both indices empty and a 1 x 1 value.
    """
    if "values" not in group.complex:
        raise Stop(f"{group.where}:{group.line}: {group.title()} has no values")
    indices = []
    model = None
    for attribute in ("index_1", "index_2"):
        source = group
        if attribute not in group.complex:
            model = model or template(group)
            source = model if model is not None and attribute in model.complex else None
        if source is None:
            indices.append([])
            continue
        if len(source.complex[attribute]) != 1:
            raise Stop(f"{source.at(attribute)}: {attribute} must be one quoted list")
        indices.append(numbers(source, attribute))
    first, second = indices
    if second and not first:
        raise Stop(f"{group.at('index_2')}: {group.title()} has index_2 but no index_1")

    rows = [numbers(group, "values", i) for i in range(len(group.complex["values"]))]
    lines = group.argument_lines["values"]
    if second:
        shape = (len(first), len(second))
    elif first:
        shape = (1, len(first))
    else:
        shape = (1, 1)
    if len(rows) != shape[0]:
        wanted = f"its index_1 has {shape[0]} entries" if second else "a table of one index or none has one row"
        raise Stop(f"{group.at('values')}: {group.title()} has {len(rows)} rows of values, {wanted}")
    for row, line in zip(rows, lines):
        if len(row) != shape[1]:
            raise Stop(f"{group.where}:{line}: {group.title()} has a row of {len(row)} values, "
                       f"its index has {shape[1]} entries")

    values = np.array(rows, dtype=float)
    if not second:
        values = values.reshape(-1, 1)
    return np.array(first, dtype=float), np.array(second, dtype=float), values


# FUNCTIONS

FUNCTION_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<constant>[01])(?![A-Za-z0-9_])"
                            r"|(?P<operator>[!'&*|+^()]))")


def function(text, at):
    """A Liberty function or when string as a tree of tuples.

    The nodes are ('pin', name), ('constant', 0 or 1), ('not', node), and ('and', ...), ('or', ...) and
    ('xor', ...) over two or more nodes. Inversion binds tightest, then ^, then & (or * or a space), then
    | (or +). at is 'path:line' for messages.
    """
    items = []
    position = 0
    while position < len(text):
        if not text[position:].strip():
            break
        match = FUNCTION_TOKEN.match(text, position)
        if match is None:
            bad = text[position:].lstrip()[0]
            raise Stop(f'{at}: function "{text}": unexpected character {bad!r}')
        items.append((match.lastgroup, match.group(match.lastgroup)))
        position = match.end()
    if not items:
        raise Stop(f'{at}: function "{text}" is empty')

    place = 0

    def peek():
        return items[place] if place < len(items) else ("end", "")

    def fail(problem):
        kind, value = peek()
        found = "the end" if kind == "end" else f"'{value}'"
        raise Stop(f'{at}: function "{text}": {problem}, found {found}')

    def starts_operand():
        kind, value = peek()
        return kind in ("name", "constant") or value in ("!", "(")

    def joined(operator, nodes):
        flat = []
        for node in nodes:
            flat.extend(node[1:] if node[0] == operator else [node])
        return flat[0] if len(flat) == 1 else (operator, *flat)

    def sum_of():
        nonlocal place
        terms = [product()]
        while peek() in (("operator", "|"), ("operator", "+")):
            place += 1
            terms.append(product())
        return joined("or", terms)

    def product():
        nonlocal place
        factors = [parity()]
        while True:
            if peek() in (("operator", "&"), ("operator", "*")):
                place += 1
            elif not starts_operand():
                break
            factors.append(parity())
        return joined("and", factors)

    def parity():
        nonlocal place
        factors = [inverted()]
        while peek() == ("operator", "^"):
            place += 1
            factors.append(inverted())
        return joined("xor", factors)

    def inverted():
        nonlocal place
        if peek() == ("operator", "!"):
            place += 1
            return ("not", inverted())
        node = primary()
        while peek() == ("operator", "'"):
            place += 1
            node = ("not", node)
        return node

    def primary():
        nonlocal place
        kind, value = peek()
        if kind == "name":
            place += 1
            return ("pin", value)
        if kind == "constant":
            place += 1
            return ("constant", int(value))
        if value == "(":
            place += 1
            node = sum_of()
            if peek() != ("operator", ")"):
                fail("expected ')'")
            place += 1
            return node
        fail("expected a pin, 0, 1, '!' or '('")

    tree = sum_of()
    if place != len(items):
        fail("unexpected text after the expression")
    return tree


def pins(tree):
    """The pin names that a function tree reads."""
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(pins(node) for node in tree[1:]))
