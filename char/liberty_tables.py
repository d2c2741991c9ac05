"""Reads Liberty groups and looks their tables up at one input slew and load.

Liberty text is read into nested groups with their simple and complex attributes, which is enough for
the cell, pin, timing, power and constraint groups of the kit's libraries and of ours. A table is read
from its index and values, and the slew and load of a point are placed on its axes by the variables of
its template. Between index points the table is interpolated bilinearly.
"""

import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')
COMMENT = re.compile(r"/\*.*?\*/", re.S)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
PUNCTUATION = set("{}();:,")

# axes of a table whose template is not in the text, as the kit's templates name them
DELAY_AXES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str
    parent: "Group" = field(default=None, repr=False)
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def where(self):
        """The group's path from the top, with the related pin of a timing or power group."""
        label = f"{self.kind} ({self.name})"
        if "related_pin" in self.attributes:
            label += f" of related pin {self.attributes['related_pin']}"
        above = self.parent.where if self.parent is not None and self.parent.kind else ""
        return f"{above} > {label}" if above else label

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def named(self, kind, name):
        return next((group for group in self.groups if group.kind == kind and group.name == name), None)

    def descendants(self):
        for group in self.groups:
            yield group
            yield from group.descendants()


# reading

def tokens(text, start=0):
    text = CONTINUATION.sub(" ", COMMENT.sub(" ", text[start:]))
    for match in TOKEN.finditer(text):
        yield match[0]


def unquoted(word):
    return word[1:-1] if word.startswith('"') else word


def parse_group(stream, group, source):
    """The body of a group whose opening brace was just read, up to its closing brace."""
    while True:
        word = next(stream, None)
        if word is None:
            raise LibertyError(f"{source}: {group.where} is not closed")
        if word == "}":
            return group
        if word in PUNCTUATION:
            raise LibertyError(f"{source}: {group.where}: '{word}' where an attribute or group is expected")
        statement(stream, word, group, source)


def statement(stream, word, group, source):
    mark = next(stream, None)
    if mark == ":":
        value = next(stream, None)
        if value is None or value in PUNCTUATION:
            raise LibertyError(f"{source}: {group.where}: attribute {word} has no value")
        group.attributes[word] = unquoted(value)
        if (end := next(stream, None)) != ";":
            raise LibertyError(f"{source}: {group.where}: '{end}' where ';' should end attribute {word}")
        return
    if mark != "(":
        raise LibertyError(f"{source}: {group.where}: {word} is followed by '{mark}'")
    arguments = read_arguments(stream, word, group, source)
    after = next(stream, None)
    if after == "{":
        inner = Group(word, ", ".join(arguments), group)
        group.groups.append(parse_group(stream, inner, source))
    elif after == ";":
        group.complex[word] = arguments
    else:
        raise LibertyError(f"{source}: {group.where}: {word} (...) is followed by '{after}'")


def read_arguments(stream, word, group, source):
    arguments = []
    for item in stream:
        if item == ")":
            return arguments
        if item != ",":
            arguments.append(unquoted(item))
    raise LibertyError(f"{source}: {group.where}: {word} ( is not closed")


def parse(text, source):
    """The top-level groups of a Liberty text (the library, or for a snippet its cells)."""
    root = Group("", "")
    stream = tokens(text)
    for word in stream:
        statement(stream, word, root, source)
    return root.groups


def library(text, source):
    found = [group for group in parse(text, source) if group.kind == "library"]
    if len(found) != 1:
        raise LibertyError(f"{source}: holds {len(found)} library groups, not one")
    return found[0]


def kit_cell(text, name, source="the kit's Liberty"):
    """The group of one cell of a large library, read alone."""
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text, re.M)
    if not start:
        raise LibertyError(f"{source} has no group for cell {name}")
    return parse_group(tokens(text, start.end()), Group("cell", name), source)


def cell(library_group, name, source):
    found = library_group.named("cell", name)
    if found is None:
        raise LibertyError(f"{source} has no group for cell {name}")
    return found


# tables

def numbers(text, source, where):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise LibertyError(f"{source}: {where}: '{text}' is not a list of numbers") from None


def table(group, source):
    """index_1, index_2 (each empty where the table lacks it) and the rows of values."""
    indices = [numbers(group.complex[key][0], source, group.where) if key in group.complex else []
               for key in ("index_1", "index_2")]
    if "values" not in group.complex:
        raise LibertyError(f"{source}: {group.where}: no values")
    values = [numbers(row, source, group.where) for row in group.complex["values"]]
    if indices[1] and not indices[0]:
        raise LibertyError(f"{source}: {group.where}: index_2 without index_1")
    rows, columns = (len(indices[0]), len(indices[1])) if indices[1] else (1, len(indices[0]) or 1)
    if len(values) != rows or any(len(row) != columns for row in values):
        raise LibertyError(f"{source}: {group.where}: values of {len(values)} rows of "
                           f"{sorted({len(row) for row in values})} where the index asks {rows} by {columns}")
    return indices[0], indices[1], values


def between(index, value):
    """The two neighbouring positions of a value in a rising index and the share of the way to the second."""
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{value} lies outside the index {index[0]} to {index[-1]}")
    for position in range(len(index) - 1):
        if value <= index[position + 1]:
            return position, (value - index[position]) / (index[position + 1] - index[position])
    return len(index) - 2, 1.0


def interpolate(index_1, index_2, values, slew, load):
    (row, across), (column, down) = between(index_1, slew), between(index_2, load)
    top = values[row][column] * (1 - down) + values[row][column + 1] * down
    bottom = values[row + 1][column] * (1 - down) + values[row + 1][column + 1] * down
    return top * (1 - across) + bottom * across


def along(index, values, value):
    position, share = between(index, value)
    return values[position] * (1 - share) + values[position + 1] * share


def axes(group, templates):
    template = templates.get(group.name)
    if template is not None:
        return tuple(template.attributes.get(key) for key in ("variable_1", "variable_2"))
    return CONSTRAINT_AXES if group.kind in CONSTRAINT_TABLES else DELAY_AXES


def coordinate(variable, slew, load):
    if (variable or "").endswith(("transition", "transition_time")):
        return slew
    if (variable or "").endswith("capacitance"):
        return load
    raise LibertyError(f"table variable {variable} is neither a transition nor a load")


def templates_of(library_group):
    return {group.name: group for group in library_group.groups
            if group.kind in ("lu_table_template", "power_lut_template")} if library_group else {}


def look_up(group, source, slew, load, templates=None):
    """A table's value at one slew and load, each in the library's own units."""
    index_1, index_2, values = table(group, source)
    if not index_1:
        return values[0][0]
    variables = axes(group, templates or {})
    try:
        first = coordinate(variables[0], slew, load)
        if not index_2:
            return along(index_1, values[0], first)
        return interpolate(index_1, index_2, values, first, coordinate(variables[1], slew, load))
    except LibertyError as error:
        raise LibertyError(f"{source}: {group.where}: {error}") from None


def slowest(cell_group, source, slew, load, edges=("rise", "fall"), templates=None):
    """The cell's longest delay at a slew and load over every arc and the output edges named."""
    kinds = {f"cell_{edge}" for edge in edges}
    found = [look_up(delay, source, slew, load, templates) for delay in cell_group.descendants() if delay.kind in kinds]
    if not found:
        raise LibertyError(f"{source}: {cell_group.name}: no delay table")
    return max(found)
