"""Liberty reader: a group parser that keeps file and line, and a typed layer with exact units."""

import re
from dataclasses import dataclass, field, replace

import numpy as np

from sourceslew.liberty import units
from sourceslew.liberty.model import Cell, Header, Library, PgPin, Pin, Table, TimingGroup


class LibertyError(ValueError):
    """A Liberty file that cannot be read: names the file, the line and the text found there."""

    def __init__(self, message, file=None, line=None, text=None):
        self.message = message
        self.file = file
        self.line = line
        self.text = text
        where = f"{file or '<text>'}:{line}" if line is not None else f"{file or '<text>'}"
        found = f" (found {text!r})" if text is not None else ""
        super().__init__(f"{where}: {message}{found}")


# tree


@dataclass
class Attribute:
    """A simple attribute (name : value ;) or a complex one (name (a, b, ...) ;)."""

    name: str
    value: object            # str for a simple attribute, list of str for a complex one
    complex: bool
    file: str
    line: int

    @property
    def values(self):
        return self.value if self.complex else [self.value]


@dataclass
class Group:
    """name (args) { children }"""

    type: str
    args: list
    file: str
    line: int
    children: list = field(default_factory=list)
    skipped: bool = False    # a cell group whose body parse_file(keep_cell=...) skipped

    @property
    def name(self):
        return self.args[0] if self.args else None

    def attributes(self, name=None):
        return [c for c in self.children if isinstance(c, Attribute) and (name is None or c.name == name)]

    def attribute(self, name):
        """The last attribute of that name (Liberty: a later statement overrides), or None."""
        found = self.attributes(name)
        return found[-1] if found else None

    def value(self, name, default=None):
        """The value of a simple attribute, or default when absent."""
        found = self.attribute(name)
        if found is None:
            return default
        if found.complex:
            raise LibertyError(f"{name} is written as a complex attribute, expected {name} : value ;",
                               found.file, found.line)
        return found.value

    def groups(self, type=None):
        return [c for c in self.children if isinstance(c, Group) and (type is None or c.type == type)]

    def group(self, type, name=None):
        for child in self.groups(type):
            if name is None or child.name == name:
                return child
        return None


# tokenizer

_TOKEN = re.compile(
    r"""
    (?P<space>[ \t\r\f\v]+ | \\[ \t]*\r?\n | \n)
  | (?P<comment>/\*.*?\*/)
  | (?P<opencomment>/\*)
  | (?P<linecomment>//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\[ \t]*\r?\n|\\.)*")
  | (?P<openstring>"(?:[^"\\\n]|\\[ \t]*\r?\n|\\.)*\\[ \t]*\r?\n?\Z)
  | (?P<badstring>")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"/\\]|/(?![/*])|\\(?![ \t]*\r?(?:\n|\Z)))+)
  | (?P<other>.)
    """,
    re.VERBOSE | re.DOTALL,
)

_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")


@dataclass
class Token:
    kind: str     # word, string, punct, comment, eof
    text: str     # the value: a string without its quotes, a punctuation character, a word
    line: int
    indent: int | None = None   # the indentation of its line when it is the first token there


def _tokens(lines, filename):
    """Tokens from an iterable of lines (each ending in a newline but the last).

    Reads one line at a time, more only when a comment or a continued string is open, so a
    caller may stop early without reading the rest of the file.
    """
    lines = iter(lines)
    buffer = ""
    position = 0
    line = 1
    at_start = True
    indent = 0
    while True:
        if position >= len(buffer):
            buffer = next(lines, "")
            position = 0
            if not buffer:
                break
        match = _TOKEN.match(buffer, position)
        kind = match.lastgroup
        if kind in ("opencomment", "openstring"):
            more = next(lines, "")
            if not more:
                what = "comment" if kind == "opencomment" else "string"
                raise LibertyError(f"unterminated {what} at end of file", filename, line,
                                   buffer[position:position + 40])
            buffer = buffer[position:] + more
            position = 0
            continue
        text = match.group()
        position = match.end()
        token = None
        if kind == "space":
            if "\n" in text:
                at_start, indent = True, 0
            elif at_start:
                indent += len(text.expandtabs(8))
        elif kind == "comment":
            yield Token("comment", text[2:-2], line)
        elif kind == "linecomment":
            pass
        elif kind == "string":
            token = Token("string", _CONTINUATION.sub("", text[1:-1]).replace('\\"', '"'), line)
        elif kind == "badstring":
            raise LibertyError("unterminated string", filename, line, buffer[position - 1:].rstrip("\n")[:60])
        elif kind == "punct":
            token = Token("punct", text, line)
        elif kind == "word":
            token = Token("word", text, line)
        else:
            raise LibertyError("unexpected character", filename, line, text)
        if token is not None:
            if at_start:
                token.indent = indent
            at_start = False
            yield token
        elif kind not in ("space", "linecomment"):
            at_start = False
        line += text.count("\n")
    yield Token("eof", "", line)


# parser


class _Stop(Exception):
    pass


class _Parser:
    def __init__(self, tokens, filename, keep_cell=None, header_only=False):
        self.tokens = tokens
        self.filename = filename
        self.keep_cell = keep_cell
        self.header_only = header_only
        self.comments = []          # comments before the first statement
        self.started = False
        self.previous = None
        self.current = None
        self.misfit = None          # the first '}' indented unlike its group's head, and that group
        self._advance()

    def _advance(self):
        self.previous = self.current
        while True:
            token = next(self.tokens)
            if token.kind != "comment":
                break
            if not self.started:
                self.comments.append(token)
        self.current = token
        self.started = True
        return self.previous

    def _error(self, message, token=None):
        token = token or self.current
        text = "end of file" if token.kind == "eof" else token.text
        raise LibertyError(message, self.filename, token.line, text)

    def _is(self, text):
        return self.current.kind == "punct" and self.current.text == text

    def _expect(self, text, what):
        if not self._is(text):
            self._error(f"expected '{text}' {what}")
        return self._advance()

    def _value(self, what):
        if self.current.kind not in ("word", "string"):
            self._error(f"expected a value {what}")
        return self._advance().text

    def statements(self, depth, end):
        """Statements up to the closing brace (end '}') or the end of the file (end 'eof')."""
        children = []
        while True:
            token = self.current
            if token.kind == "eof":
                if end == "eof":
                    return children
                return None
            if token.kind == "punct" and token.text == "}":
                if end == "}":
                    return children
                self._error("'}' with no group open")
            children.append(self.statement(depth))

    def statement(self, depth):
        name = self.current
        if name.kind != "word":
            self._error("expected an attribute or group name")
        self._advance()
        if self._is(":"):
            self._advance()
            value = self._value(f"after '{name.text} :'")
            if not self._is(";"):
                self._error(f"expected ';' after '{name.text} : {value}'", self._missing_semicolon_token())
            self._advance()
            return Attribute(name.text, value, False, self.filename, name.line)
        if not self._is("("):
            self._error(f"expected ':' or '(' after '{name.text}'", name)
        self._advance()
        args = []
        if not self._is(")"):
            while True:
                args.append(self._value(f"in the arguments of '{name.text}'"))
                if self._is(","):
                    self._advance()
                    continue
                if self._is(")"):
                    break
                self._error(f"expected ',' or ')' in the arguments of '{name.text}'")
        self._advance()
        if self._is(";"):
            self._advance()
            return Attribute(name.text, args, True, self.filename, name.line)
        if not self._is("{"):
            self._error(f"expected ';' or '{{' after '{name.text} (...)'", self._missing_semicolon_token())
        group = Group(name.text, args, self.filename, name.line)
        if depth == 1 and name.text == "cell":
            if self.header_only:
                raise _Stop()
            if self.keep_cell is not None and not self.keep_cell(group.name):
                self._skip(group)
                return group
        self._advance()
        children = self.statements(depth + 1, "}")
        if children is None:
            self._unclosed(group)
        group.children = children
        closing = self._advance()
        if (self.misfit is None and name.indent is not None and closing.indent is not None
                and name.indent != closing.indent):
            self.misfit = (closing, group)
        return group

    def _unclosed(self, group):
        """End of file inside a group: name the first '}' indented unlike the group it closes."""
        where = f"group {group.type} ({', '.join(group.args)}) opened at line {group.line} is not closed"
        if self.misfit is not None:
            closing, closed = self.misfit
            raise LibertyError(f"end of file: {where}; a '}}' is probably missing before line {closing.line}, "
                               f"where a '}}' indented unlike {closed.type} ({', '.join(closed.args)}) at line "
                               f"{closed.line} closes it", self.filename, closing.line, "}")
        raise LibertyError(f"end of file: {where}", self.filename, group.line, "end of file")

    def _missing_semicolon_token(self):
        """Report a missing ';' on the line where it belongs when the next token is on a later line."""
        if self.previous is not None and self.current.line > self.previous.line:
            return Token(self.current.kind, self.current.text, self.previous.line)
        return self.current

    def _skip(self, group):
        """Skip a group's body by counting braces; the group keeps no children."""
        self._advance()
        depth = 1
        while depth:
            token = self.current
            if token.kind == "eof":
                self._unclosed(group)
            if token.kind == "punct":
                depth += {"{": 1, "}": -1}.get(token.text, 0)
            self._advance()
        group.children = []
        group.skipped = True


@dataclass
class Document:
    """A parsed Liberty file: its top-level statements and the comments before the first one."""

    file: str
    children: list
    comments: list

    def libraries(self):
        return [c for c in self.children if isinstance(c, Group) and c.type == "library"]


def _parse_lines(lines, filename, keep_cell=None):
    parser = _Parser(_tokens(lines, filename), filename, keep_cell=keep_cell)
    children = parser.statements(0, "eof")
    return Document(filename, children, [c.text for c in parser.comments])


def parse_text(text, filename="<text>", keep_cell=None):
    """Parse Liberty text into a Document."""
    return _parse_lines(text.splitlines(keepends=True), filename, keep_cell)


def parse_file(path, keep_cell=None):
    """Parse a whole Liberty file into a Document.

    keep_cell(name) -> bool, when given, selects the cell groups whose bodies are kept; the
    others are skipped by counting braces (and so are not checked beyond that): they keep no
    children and have skipped set.
    """
    path = str(path)
    with open(path, encoding="utf-8", errors="replace") as stream:
        return _parse_lines(stream, path, keep_cell)


def read_header(path):
    """The library group of a Liberty file with the statements before its first cell group.

    Stops reading at the first cell group, so a large library is not read in full.
    """
    path = str(path)
    with open(path, encoding="utf-8", errors="replace") as stream:
        parser = _Parser(_tokens(stream, path), path, header_only=True)
        name = parser.current
        if name.kind != "word" or name.text != "library":
            parser._error("expected a library group")
        # the head is parsed here rather than by statement(), so that the body can stop at the first cell
        parser._advance()
        parser._expect("(", "after 'library'")
        args = []
        while not parser._is(")"):
            args.append(parser._value("in the arguments of 'library'"))
            if parser._is(","):
                parser._advance()
        parser._advance()
        parser._expect("{", "after 'library (...)'")
        library = Group("library", args, path, name.line)
        try:
            while not parser._is("}"):
                if parser.current.kind == "eof":
                    parser._unclosed(library)
                library.children.append(parser.statement(1))
        except _Stop:
            pass
        return library


# typed layer


@dataclass
class ScalarTable(Table):
    """A Liberty scalar table (template "scalar"): one value, no index.

    The model's Table has no scalar form; a scalar table is kept as a Table with empty indices
    and its value here.
    """

    value: float = 0.0


THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

TRANSITION = "input_net_transition"
LOAD = "total_output_net_capacitance"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class _Units:
    def __init__(self, library):
        time = library.attribute("time_unit")
        if time is None:
            raise LibertyError("library has no time_unit", library.file, library.line, library.name)
        try:
            self.time = units.time_scale(library.value("time_unit"))
        except ValueError as error:
            raise LibertyError(str(error), time.file, time.line, time.value) from None
        load = library.attribute("capacitive_load_unit")
        if load is None:
            raise LibertyError("library has no capacitive_load_unit", library.file, library.line, library.name)
        if not load.complex or len(load.value) != 2:
            raise LibertyError("capacitive_load_unit must be (multiple, ff|pf)", load.file, load.line,
                               str(load.value))
        try:
            self.capacitance = units.capacitance_scale(*load.value)
        except ValueError as error:
            raise LibertyError(str(error), load.file, load.line, ", ".join(load.value)) from None
        voltage = library.attribute("voltage_unit")
        self.voltage = units.VOLTAGE_UNITS["1v"]
        if voltage is not None:
            try:
                self.voltage = units.voltage_scale(library.value("voltage_unit"))
            except ValueError as error:
                raise LibertyError(str(error), voltage.file, voltage.line, voltage.value) from None


def _number(text, node, what, scale=1):
    try:
        return units.to_si(text, units.decimal(scale))
    except ValueError:
        raise LibertyError(f"{what} is not a number", node.file, node.line, text) from None


def _simple_number(group, name, scale=1, required=False):
    attribute = group.attribute(name)
    if attribute is None:
        if required:
            raise LibertyError(f"{group.type} has no {name}", group.file, group.line, group.name)
        return None
    return _number(group.value(name), attribute, name, scale)


def _numbers(attribute, scale):
    """The numbers of a complex attribute such as index_1 ("1, 2, 3") or values ("1, 2", "3, 4")."""
    rows = []
    for text in attribute.values:
        words = [w for w in re.split(r"[\s,]+", text.strip()) if w]
        rows.append([_number(w, attribute, attribute.name, scale) for w in words])
    return rows


def _flat(attribute, scale):
    return [value for row in _numbers(attribute, scale) for value in row]


class _Templates:
    def __init__(self, library):
        self.groups = {}
        for group in library.groups("lu_table_template"):
            self.groups[group.name] = group

    def variables(self, name, table):
        if name == "scalar":
            return []
        group = self.groups.get(name)
        if group is None:
            raise LibertyError(f"table uses the undefined lu_table_template {name!r}", table.file, table.line, name)
        variables = []
        for number in (1, 2, 3):
            variable = group.value(f"variable_{number}")
            if variable is not None:
                variables.append(variable)
        return variables


def _table(group, templates, scales):
    """A table group (cell_rise ("template") { ... }) as a model Table in SI units."""
    template_name = group.name
    if template_name is None:
        raise LibertyError(f"{group.type} names no template", group.file, group.line)
    variables = templates.variables(template_name, group)
    values_attribute = group.attribute("values")
    if values_attribute is None or not values_attribute.complex:
        raise LibertyError(f"{group.type} has no values", group.file, group.line, template_name)
    values = _flat(values_attribute, scales.time)
    if not variables:
        if len(values) != 1:
            raise LibertyError(f"scalar {group.type} holds {len(values)} values", values_attribute.file,
                               values_attribute.line, ", ".join(values_attribute.values))
        return ScalarTable([], None, np.empty(0), value=values[0])
    for variable in variables:
        if variable not in (TRANSITION, LOAD):
            raise LibertyError(f"{group.type} over the variable {variable!r} is not supported (only "
                               f"{TRANSITION} and {LOAD})", group.file, group.line, template_name)
    if len(set(variables)) != len(variables):
        raise LibertyError(f"template {template_name!r} repeats a variable", group.file, group.line, template_name)
    template = templates.groups[template_name]
    indices = []
    for number, variable in enumerate(variables, start=1):
        scale = scales.time if variable == TRANSITION else scales.capacitance
        own = group.attribute(f"index_{number}")
        source = own if own is not None else template.attribute(f"index_{number}")
        if source is None:
            raise LibertyError(f"{group.type} has no index_{number}, nor has its template {template_name!r}",
                               group.file, group.line, template_name)
        indices.append(_flat(source, scale))
    shape = tuple(len(index) for index in indices)
    if len(values) != int(np.prod(shape)):
        raise LibertyError(f"{group.type} holds {len(values)} values for indices of shape {shape}",
                           values_attribute.file, values_attribute.line, template_name)
    array = np.array(values, dtype=float).reshape(shape)
    if len(variables) == 1:
        if variables[0] != TRANSITION:
            raise LibertyError(f"one-dimensional {group.type} over {variables[0]} is not supported "
                               f"(the model's one-dimensional tables are over {TRANSITION})",
                               group.file, group.line, template_name)
        return Table(indices[0], None, array)
    if variables[0] == TRANSITION:
        return Table(indices[0], indices[1], array)
    return Table(indices[1], indices[0], array.T.copy())


def _is_zero_scalar(table):
    return isinstance(table, ScalarTable) and table.value == 0.0


def _timing(group, templates, scales):
    related = group.value("related_pin")
    if related is None:
        raise LibertyError("timing group has no related_pin", group.file, group.line)
    tables = {}
    for name in TABLES:
        found = group.groups(name)
        if len(found) > 1:
            raise LibertyError(f"timing group holds {name} twice", found[1].file, found[1].line)
        tables[name] = _table(found[0], templates, scales) if found else None
    scalar = _is_zero_scalar(tables["rise_transition"]) and _is_zero_scalar(tables["fall_transition"])
    if scalar:
        tables["rise_transition"] = tables["fall_transition"] = None
    out = []
    for pin in related.split():
        out.append(TimingGroup(
            related_pin=pin,
            timing_sense=group.value("timing_sense"),
            timing_type=group.value("timing_type", "combinational"),
            scalar_transition=scalar,
            when=group.value("when"),
            sdf_cond=group.value("sdf_cond"),
            line=group.line,
            **tables,
        ))
    return out


def _pins(group, templates, scales):
    capacitances = {}
    for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
        capacitances[name] = _simple_number(group, name, scales.capacitance)
    timing = []
    for child in group.groups("timing"):
        timing.extend(_timing(child, templates, scales))
    direction = group.value("direction")
    if direction is None:
        raise LibertyError(f"pin {group.name} has no direction", group.file, group.line, group.name)
    pins = []
    for name in group.args:
        pins.append(Pin(
            name=name,
            direction=direction,
            function=group.value("function"),
            three_state=group.value("three_state"),
            related_power_pin=group.value("related_power_pin", "VPWR"),
            related_ground_pin=group.value("related_ground_pin", "VGND"),
            timing=list(timing) if len(group.args) == 1 else [replace(t) for t in timing],
            **capacitances,
        ))
    return pins


def _cell(group, templates, scales):
    area = _simple_number(group, "area", required=True)
    pg_pins = []
    for pg in group.groups("pg_pin"):
        pg_pins.append(PgPin(pg.name, pg.value("pg_type"), pg.value("voltage_name")))
    pins = []
    for child in group.groups("pin"):
        pins.extend(_pins(child, templates, scales))
    return Cell(name=group.name, area=area, pins=pins, pg_pins=tuple(pg_pins))


def _conditions(library, scales):
    """(corner, process, voltage, temperature)."""
    default = library.attribute("default_operating_conditions")
    conditions = library.groups("operating_conditions")
    group = None
    if default is not None:
        corner = library.value("default_operating_conditions")
        group = library.group("operating_conditions", corner)
        if group is None:
            raise LibertyError("default_operating_conditions names no operating_conditions group",
                               default.file, default.line, corner)
    elif len(conditions) == 1:
        corner = conditions[0].name
    else:
        corner = ""
    out = [corner]
    for name, scale in (("process", 1), ("voltage", scales.voltage), ("temperature", 1)):
        value = _simple_number(group, name, scale) if group is not None else None
        if value is None:
            value = _simple_number(library, f"nom_{name}", scale)
        if value is None:
            raise LibertyError(f"library gives no {name}: neither the default operating_conditions nor "
                               f"nom_{name}", library.file, library.line, library.name)
        out.append(value)
    return tuple(out)


def _header_comments(document):
    """The lines of the comment block that opens the file."""
    if not document.comments:
        return []
    lines = [line.strip() for line in document.comments[0].splitlines()]
    while lines and not lines[0]:
        lines.pop(0)
    while lines and not lines[-1]:
        lines.pop()
    return lines


def read_library(path, cells=None):
    """The typed Library of a Liberty file; with cells (names), only those cells, in file order."""
    wanted = None if cells is None else set(cells)
    keep = None if wanted is None else (lambda name: name in wanted)
    document = parse_file(path, keep_cell=keep)
    libraries = document.libraries()
    if len(libraries) != 1:
        raise LibertyError(f"expected one library group, found {len(libraries)}", str(path), 1)
    library = libraries[0]
    scales = _Units(library)
    templates = _Templates(library)
    corner, process, voltage, temperature = _conditions(library, scales)
    thresholds = {}
    for name in THRESHOLDS:
        value = _simple_number(library, name)
        if value is not None:
            thresholds[name] = value
    derate = _simple_number(library, "slew_derate_from_library")
    header = Header(
        name=library.name,
        corner=corner,
        process=process,
        voltage=voltage,
        temperature=temperature,
        thresholds=thresholds,
        slew_derate_from_library=1.0 if derate is None else derate,
        default_max_transition=_simple_number(library, "default_max_transition", scales.time),
        comments=_header_comments(document),
    )
    out = []
    for group in library.groups("cell"):
        if wanted is not None and group.name not in wanted:
            continue
        out.append(_cell(group, templates, scales))
    if wanted is not None:
        missing = wanted - {cell.name for cell in out}
        if missing:
            raise LibertyError(f"no cell {', '.join(sorted(missing))} in the library", str(path), library.line)
    return Library(header=header, cells=out)
