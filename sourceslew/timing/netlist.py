"""Verilog reader for flat structural netlists as Yosys and OpenROAD write them.

Anything outside that form is refused with the file, the line and the text found there, rather
than read in part.
"""

import re
from dataclasses import dataclass, field

from sourceslew.timing.design import InputError, Instance, Netlist, Port


class VerilogError(InputError):
    pass


# each match is the skipped text before a token (space, comments, attributes) and the token
_TOKEN = re.compile(
    r"""
    (?:\s+|/\*.*?\*/|//[^\n]*|\(\*(?!\)).*?\*\))*
    (?:
        (?P<opencomment>/\*)
      | (?P<openattribute>\(\*(?!\)))
      | (?P<escaped>\\\S+)
      | (?P<constant>\d*[ \t]*'[ \t]*[sS]?[bBoOdDhH][ \t]*[0-9a-fA-F_xXzZ?]+)
      | (?P<number>\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<punct>[()\[\]{};,.:=])
      | (?P<other>.)
      | (?P<end>\Z)
    )
    """,
    re.VERBOSE | re.DOTALL,
)

DIRECTIONS = ("input", "output", "inout")

# keywords that open behavioural code or anything else a flat netlist does not hold
_REFUSED = {
    "always", "always_comb", "always_ff", "always_latch", "initial", "reg", "logic", "integer", "real",
    "time", "parameter", "localparam", "defparam", "generate", "genvar", "function", "task", "specify",
    "primitive", "table", "supply0", "supply1", "tri", "tri0", "tri1", "triand", "trior", "trireg",
    "wand", "wor", "uwire", "signed", "if", "case", "for", "while", "begin", "end", "macromodule",
}
_GATES = {"and", "nand", "or", "nor", "xor", "xnor", "not", "buf", "bufif0", "bufif1", "notif0", "notif1",
          "pullup", "pulldown", "nmos", "pmos", "cmos", "tran", "rtran"}
_KEYWORDS = {"module", "endmodule", "assign", "wire", *DIRECTIONS} | _REFUSED | _GATES

_BASES = {"b": 2, "o": 8, "d": 10, "h": 16}


@dataclass(slots=True)
class _Token:
    kind: str      # name, escaped, number, constant, punct, other, eof
    text: str      # an escaped name without its backslash
    line: int
    start: int = 0
    end: int = 0


@dataclass
class _Declaration:
    name: str
    range: tuple | None      # (msb, lsb), None for a scalar
    line: int
    direction: str | None = None
    wire: bool = False

    def bits(self):
        if self.range is None:
            return [self.name]
        msb, lsb = self.range
        step = -1 if msb >= lsb else 1
        return [f"{self.name}[{index}]" for index in range(msb, lsb + step, step)]


@dataclass
class _Module:
    name: str
    line: int
    header: list = field(default_factory=list)         # port names in header order
    declarations: dict = field(default_factory=dict)   # name -> _Declaration
    bits: dict = field(default_factory=dict)           # bit name -> _Declaration
    instances: dict = field(default_factory=dict)      # name -> Instance
    aliases: dict = field(default_factory=dict)        # bit -> bit, 0 or 1
    assign_lines: dict = field(default_factory=dict)   # bit -> line of its assign
    wide: list = field(default_factory=list)           # VerilogError of each connection of several bits


# an instance in the form Yosys writes, with named connections of scalar nets and bit selects only;
# every other instance goes through the token parser
_NAME = r"[A-Za-z_][A-Za-z0-9_$]*"
_CONNECTION = rf"\.\s*({_NAME})\s*\(\s*(?:({_NAME})\s*(?:\[\s*(\d+)\s*\]\s*)?)?\)"
_INSTANCE = re.compile(rf"({_NAME})\s+({_NAME})\s*\(\s*((?:{_CONNECTION}\s*(?:,\s*{_CONNECTION}\s*)*)?)\)\s*;")
_CONNECTIONS = re.compile(_CONNECTION)


def _token_at(text, offset, line, filename):
    """The token after the space and comments that begin at offset; line is the line at offset."""
    match = _TOKEN.match(text, offset)
    kind = match.lastgroup
    start, end = match.span(kind)
    line += text.count("\n", offset, start)
    if kind == "end":
        return _Token("eof", "end of file", line, len(text), len(text))
    if kind in ("opencomment", "openattribute"):
        what = "comment" if kind == "opencomment" else "attribute"
        raise VerilogError(f"unterminated {what} at end of file", filename, line, text[start:start + 2])
    return _Token(kind, text[start + 1:end] if kind == "escaped" else text[start:end], line, start, end)


def _check_closed(text, filename):
    """Refuse a comment or an attribute that is never closed ahead of any other error, because the
    parser takes tokens only as far as it reads."""
    opened = text.rfind("/*")
    comment = opened >= 0 and text.find("*/", opened + 2) < 0
    opened = text.rfind("(*")
    attribute = opened >= 0 and text.find("*)", opened + 2) < 0
    if not (comment or attribute):
        return
    token = _token_at(text, 0, 1, filename)
    while token.kind != "eof":
        token = _token_at(text, token.end, token.line, filename)


class _Parser:
    def __init__(self, text, filename):
        self.file = filename
        self.text = text
        _check_closed(text, filename)
        self.current = _token_at(text, 0, 1, filename)
        self.taken = 0       # the end of the last token taken

    def advance(self):
        token = self.current
        if token.kind != "eof":
            self.taken = token.end
            self.current = _token_at(self.text, token.end, token.line, self.file)
        return token

    def peek(self):
        """The token after the current one."""
        if self.current.kind == "eof":
            return self.current
        return _token_at(self.text, self.current.end, self.current.line, self.file)

    def error(self, message, token=None):
        token = token or self.current
        raise VerilogError(message, self.file, token.line, token.text)

    def since(self, token):
        """The source text from a token to the last one taken."""
        return self.text[token.start:self.taken]

    def is_punct(self, text):
        return self.current.kind == "punct" and self.current.text == text

    def is_keyword(self, text):
        return self.current.kind == "name" and self.current.text == text

    def expect(self, text, what):
        if not self.is_punct(text):
            self.error(f"expected '{text}' {what}")
        return self.advance()

    def identifier(self, what):
        token = self.current
        if token.kind == "escaped":
            return self.advance().text
        if token.kind == "name":
            if token.text in _KEYWORDS:
                self.error(f"expected {what}, a keyword stands there")
            return self.advance().text
        self.error(f"expected {what}")

    def number(self, what):
        if self.current.kind != "number":
            self.error(f"expected {what}")
        return int(self.advance().text)

    # file

    def modules(self):
        modules = {}
        while self.current.kind != "eof":
            if not self.is_keyword("module"):
                self.refuse("outside a module")
            module = self.module()
            if module.name in modules:
                raise VerilogError("module defined twice", self.file, module.line, module.name)
            modules[module.name] = module
        return modules

    def refuse(self, where):
        token = self.current
        if token.kind == "name" and token.text in _REFUSED:
            self.error("behavioural code is not read")
        if token.kind == "other" and token.text == "`":
            self.error("compiler directives are not read")
        self.error(f"unexpected text {where}")

    def module(self):
        start = self.advance()
        module = _Module(self.identifier("a module name"), start.line)
        if self.current.kind == "other" and self.current.text == "#":
            self.error("module parameters are not read")
        if self.is_punct("("):
            self.advance()
            self.header(module)
        self.expect(";", "after the module header")
        while not self.is_keyword("endmodule"):
            if self.current.kind == "eof":
                self.error(f"module {module.name} has no endmodule")
            self.statement(module)
        end = self.advance()
        for name in module.header:
            declaration = module.declarations.get(name)
            if declaration is None or declaration.direction is None:
                raise VerilogError(f"port {name} of the header has no input, output or inout declaration",
                                   self.file, end.line, name)
        return module

    def header(self, module):
        if self.is_punct(")"):
            self.advance()
            return
        direction = None
        while True:
            token = self.current
            if token.kind == "name" and token.text in DIRECTIONS:
                direction = self.advance().text
                if self.is_keyword("wire"):
                    self.advance()
                width = self.range()
            if self.is_punct(".") or self.is_punct("{"):
                self.error("port expressions in the module header are not read")
            name_token = self.current
            name = self.identifier("a port name")
            if name in module.header:
                self.error("port listed twice in the module header", name_token)
            module.header.append(name)
            if direction is not None:
                # a name after an ANSI declaration takes the direction and range before it
                self.declare(module, name, width, name_token, direction=direction, wire=True)
            if self.is_punct(","):
                self.advance()
                continue
            self.expect(")", "or ',' in the module header")
            return

    def range(self):
        if not self.is_punct("["):
            return None
        self.advance()
        msb = self.number("the most significant index of a range")
        self.expect(":", "in a range")
        lsb = self.number("the least significant index of a range")
        self.expect("]", "to close a range")
        return (msb, lsb)

    # statements

    def statement(self, module):
        token = self.current
        if token.kind == "name" and token.text in DIRECTIONS:
            direction = self.advance().text
            wire = False
            if self.is_keyword("wire"):
                self.advance()
                wire = True
            self.declarations(module, direction=direction, wire=wire)
        elif token.kind == "name" and token.text == "wire":
            self.advance()
            self.declarations(module, direction=None, wire=True)
        elif token.kind == "name" and token.text == "assign":
            self.assign(module)
        elif token.kind == "name" and token.text in _REFUSED:
            self.error("behavioural code is not read")
        elif token.kind == "name" and token.text in _GATES:
            self.error("gate primitives are not read")
        elif token.kind == "name" and token.text == "module":
            self.error(f"module {module.name} has no endmodule")
        elif token.kind in ("name", "escaped"):
            self.instance(module)
        else:
            self.refuse(f"in module {module.name}")

    def declarations(self, module, direction, wire):
        width = self.range()
        while True:
            name_token = self.current
            name = self.identifier("a net name")
            if self.is_punct("="):
                self.error("a net declaration with an assignment is not read")
            if self.is_punct("["):
                self.error("arrays are not read")
            self.declare(module, name, width, name_token, direction=direction, wire=wire)
            if self.is_punct(","):
                self.advance()
                continue
            self.expect(";", "or ',' after a declaration")
            return

    def declare(self, module, name, width, token, direction, wire):
        found = module.declarations.get(name)
        if found is None:
            found = _Declaration(name, width, token.line)
            for bit in found.bits():
                if bit in module.bits:
                    self.error(f"net {bit} is declared twice (first on line {module.bits[bit].line})", token)
            module.declarations[name] = found
            for bit in found.bits():
                module.bits[bit] = found
        elif found.range != width:
            self.error(f"{name} is declared with another range on line {found.line}", token)
        if direction is not None:
            if found.direction is not None:
                self.error(f"{name} is declared a port twice (first on line {found.line})", token)
            if module.header and name not in module.header:
                self.error(f"{name} is declared {direction} but is not in the module header", token)
            if not module.header:
                self.error(f"{name} is declared {direction} but the module header lists no port", token)
            found.direction = direction
        if wire:
            if found.wire and direction is None:
                self.error(f"{name} is declared a wire twice (first on line {found.line})", token)
            found.wire = True

    def assign(self, module):
        start = self.advance()
        left_token = self.current
        left = self.expression(module, constants=False)
        self.expect("=", "in an assign")
        right_token = self.current
        right = self.expression(module, constants=True)
        right_text = self.since(right_token)
        if self.current.kind == "other":
            self.error("operators are not read in an assign")
        self.expect(";", "after an assign")
        if len(left) != len(right):
            raise VerilogError(f"assign of {len(right)} bits to {len(left)} bits", self.file, right_token.line,
                               right_text)
        for bit, value in zip(left, right):
            declaration = module.bits[bit]
            if declaration.direction == "input":
                self.error(f"assign drives the input port {bit}", left_token)
            if bit in module.aliases:
                self.error(f"net {bit} is driven by a second assign (first on line {module.assign_lines[bit]})",
                           left_token)
            module.aliases[bit] = value
            module.assign_lines[bit] = start.line

    def instance(self, module):
        if self.quick_instance(module):
            return
        cell_token = self.advance()
        if self.current.kind == "other" and self.current.text == "#":
            self.error("instance parameters are not read")
        name_token = self.current
        name = self.identifier("an instance name")
        if self.is_punct("["):
            self.error("instance arrays are not read")
        if name in module.instances:
            self.error(f"instance {name} is defined twice (first on line {module.instances[name].line})", name_token)
        self.expect("(", "to open the connections of an instance")
        pins = {}
        listed = set()
        if not self.is_punct(")"):
            while True:
                if not self.is_punct("."):
                    self.error("positional connections are not read, pins are connected by name")
                self.advance()
                pin_token = self.current
                pin = self.identifier("a pin name")
                if pin in listed:
                    self.error(f"pin {pin} of {name} is connected twice", pin_token)
                listed.add(pin)
                self.expect("(", f"after pin {pin}")
                if self.is_punct(")"):
                    self.advance()
                else:
                    value_token = self.current
                    bits = self.expression(module, constants=True)
                    # refused once the top is known, since a module of the same file may take a vector here
                    if len(bits) != 1:
                        module.wide.append(VerilogError(f"pin {pin} of {name} takes one bit and is given {len(bits)}",
                                                        self.file, value_token.line, self.since(value_token)))
                    pins[pin] = bits[0]
                    if self.current.kind == "other":
                        self.error("operators are not read in a connection")
                    self.expect(")", f"to close the connection of pin {pin}")
                if self.is_punct(","):
                    self.advance()
                    continue
                break
        self.expect(")", "or ',' after a connection")
        if self.is_punct(","):
            self.error("several instances in one statement are not read")
        self.expect(";", "after an instance")
        module.instances[name] = Instance(name, cell_token.text, pins, cell_token.line)

    def quick_instance(self, module):
        """Read an instance in Yosys's form in one match, where the token parser would read the same;
        False, with nothing taken, for any other instance."""
        token = self.current
        match = _INSTANCE.match(self.text, token.start)
        if match is None or match.group(2) in _KEYWORDS or match.group(2) in module.instances:
            return False
        pins = {}
        listed = set()
        for pin, net, index in _CONNECTIONS.findall(match.group(3)):
            if pin in _KEYWORDS or pin in listed:
                return False
            listed.add(pin)
            if not net:
                continue
            declaration = module.declarations.get(net)
            if declaration is None or (declaration.range is None) != (not index):
                return False
            if index:
                msb, lsb = declaration.range
                if not min(msb, lsb) <= int(index) <= max(msb, lsb):
                    return False
                net = f"{net}[{int(index)}]"
            pins[pin] = net
        module.instances[match.group(2)] = Instance(match.group(2), token.text, pins, token.line)
        line = token.line + self.text.count("\n", token.start, match.end())
        self.current = _token_at(self.text, match.end(), line, self.file)
        return True

    # expressions: the bits of a net, a bit or part select, a constant or a concatenation, msb first

    def expression(self, module, constants):
        token = self.current
        if self.is_punct("{"):
            self.advance()
            if self.is_punct("}"):
                self.error("empty concatenation")
            bits = []
            while True:
                if self.current.kind == "number" and self.peek().text == "{":
                    self.error("replications are not read")
                bits += self.expression(module, constants)
                if self.is_punct(","):
                    self.advance()
                    continue
                if not self.is_punct("}"):
                    if self.current.kind == "other":
                        self.error("operators are not read in a concatenation")
                    self.expect("}", "or ',' in a concatenation")
                self.advance()
                return bits
        if token.kind == "constant":
            if not constants:
                self.error("a constant cannot be assigned to")
            self.advance()
            return self.constant(token)
        if token.kind == "number":
            self.error("an unsized number is not read, constants are written 1'b0 or 1'b1")
        if token.kind == "other":
            self.error("operators are not read")
        name = self.identifier("a net, a bit select, a constant or a concatenation")
        declaration = module.declarations.get(name)
        if declaration is None:
            self.error("undeclared net", token)
        if not self.is_punct("["):
            return declaration.bits()
        self.advance()
        if declaration.range is None:
            self.error(f"bit select of the scalar net {name}")
        first = self.number("an index")
        last = first
        if self.is_punct(":"):
            self.advance()
            last = self.number("an index")
        self.expect("]", "to close a select")
        msb, lsb = declaration.range
        for index in (first, last):
            if not min(msb, lsb) <= index <= max(msb, lsb):
                self.error(f"index {index} is outside {name}[{msb}:{lsb}]", token)
        if first != last and (first > last) != (msb > lsb):
            self.error(f"part select [{first}:{last}] runs against {name}[{msb}:{lsb}]", token)
        step = -1 if first > last else 1
        return [f"{name}[{index}]" for index in range(first, last + step, step)]

    def constant(self, token):
        match = re.fullmatch(r"(\d*)\s*'\s*[sS]?([bBoOdDhH])\s*([0-9a-fA-F_xXzZ?]+)", token.text)
        size, base, digits = match.groups()
        if not size:
            self.error("an unsized constant is not read", token)
        width = int(size)
        digits = digits.replace("_", "")
        if re.search(r"[xXzZ?]", digits):
            self.error("an undefined or floating constant is not read", token)
        try:
            value = int(digits, _BASES[base.lower()])
        except ValueError:
            self.error("digits outside the base of a constant", token)
        if width == 0 or value >> width:
            self.error(f"constant does not fit in {width} bits", token)
        return [(value >> index) & 1 for index in reversed(range(width))]


def _check_aliases(module, filename):
    for start in module.aliases:
        seen = []
        name = start
        while isinstance(name, str) and name in module.aliases:
            if name in seen:
                line = module.assign_lines[start]
                raise VerilogError(f"assigns form a loop through {', '.join(seen)}", filename, line, start)
            seen.append(name)
            name = module.aliases[name]


def read_verilog(path, top=None):
    """The top module of a flat structural netlist; top may be left out when the file holds one module."""
    filename = str(path)
    with open(filename, encoding="utf-8", errors="replace") as stream:
        text = stream.read()
    modules = _Parser(text, filename).modules()
    if not modules:
        raise VerilogError("no module in the file", filename, text.count("\n") + 1, "end of file")
    listed = list(modules.values())
    if top is None:
        if len(listed) > 1:
            raise VerilogError("several modules and no top given", filename, listed[1].line,
                               ", ".join(modules))
        module = listed[0]
    elif top not in modules:
        raise VerilogError(f"no module named {top}", filename, listed[0].line, ", ".join(modules))
    else:
        module = modules[top]
    for instance in module.instances.values():
        if instance.cell in modules:
            raise VerilogError(f"instance {instance.name} is of module {instance.cell} of the same file; "
                               "hierarchy is not read, flatten it with Yosys first", filename,
                               instance.line, instance.cell)
    if module.wide:
        raise module.wide[0]
    _check_aliases(module, filename)
    ports = []
    for name in module.header:
        declaration = module.declarations[name]
        ports += [Port(bit, declaration.direction, declaration.line) for bit in declaration.bits()]
    return Netlist(module.name, filename, ports, list(module.instances.values()), set(module.bits),
                   dict(module.aliases))
