"""SDC reader: the constraints the calculator needs, in Tcl syntax as OpenSTA reads them.

Options, their abbreviations and the way a later command replaces or merges an earlier one follow
OpenSTA 3.1.0. Where OpenSTA would warn and drop part of a command, the read stops instead.
"""

import re
from dataclasses import dataclass
from decimal import Decimal

from sourceslew.timing.design import EDGES, PASSES, Clock, Constraints, InputError


class SdcError(InputError):
    pass


# Tcl words and commands


@dataclass
class _Word:
    parts: list       # str for literal text, list of _Command for a [command substitution]
    line: int
    text: str         # as written, for messages


@dataclass
class _Command:
    words: list
    line: int

    @property
    def text(self):
        return " ".join(word.text for word in self.words)


_BRACKETS = " (brackets in a name are Tcl command substitution, write {a[1]})"
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_ESCAPES = {"n": "\n", "t": "\t", "r": "\r"}


class _Script:
    def __init__(self, text, filename):
        self.text = text
        self.file = filename
        self.position = 0
        self.line = 1

    def error(self, message, line, text):
        raise SdcError(message, self.file, line, text)

    def peek(self, offset=0):
        index = self.position + offset
        return self.text[index] if index < len(self.text) else ""

    def take(self):
        character = self.text[self.position]
        self.position += 1
        if character == "\n":
            self.line += 1
        return character

    def continuation(self):
        """Skips a backslash, newline and the blanks after it, which Tcl reads as one space."""
        if self.peek() == "\\" and self.peek(1) == "\n":
            self.take()
            self.take()
            while self.peek() in (" ", "\t"):
                self.take()
            return True
        return False

    def blanks(self):
        while True:
            if self.peek() in (" ", "\t", "\r"):
                self.take()
            elif not self.continuation():
                return

    def commands(self, nested=False):
        commands = []
        while True:
            if self.peek() and self.peek() in " \t\r\n;":
                self.take()
                continue
            if self.continuation():
                continue
            if not self.peek():
                if nested:
                    self.error("unclosed '['", self.line, "end of file")
                return commands
            if nested and self.peek() == "]":
                self.take()
                return commands
            if self.peek() == "#":
                self.comment()
                continue
            commands.append(self.command(nested))

    def comment(self):
        while self.peek() and self.peek() != "\n":
            if self.peek() == "\\" and self.peek(1) == "\n":
                self.take()
            self.take()

    def command(self, nested):
        words = []
        line = self.line
        while True:
            self.blanks()
            character = self.peek()
            if not character or character in "\n;":
                break
            if nested and character == "]":
                break
            words.append(self.word(nested))
        return _Command(words, line)

    def word(self, nested):
        start, line = self.position, self.line
        character = self.peek()
        if character == "{":
            parts = [self.braced()]
        elif character == '"':
            self.take()
            parts = self.substituted(stop='"', line=line)
            self.take()
        else:
            parts = self.substituted(stop=None, line=line, nested=nested)
        if character in '{"':
            following = self.peek()
            if following and following not in " \t\r\n;" and not (nested and following == "]") \
                    and not (following == "\\" and self.peek(1) == "\n"):
                self.error(f"extra characters after the closing {'brace' if character == '{' else 'quote'}",
                           self.line, self.text[start:self.position + 1])
        return _Word(parts, line, self.text[start:self.position])

    def braced(self):
        line = self.line
        self.take()
        depth = 1
        value = []
        while True:
            character = self.peek()
            if not character:
                self.error("unclosed '{'", line, "end of file")
            if character == "\\":
                if self.continuation():
                    value.append(" ")
                    continue
                value.append(self.take())
                if self.peek():
                    value.append(self.take())
                continue
            self.take()
            if character == "{":
                depth += 1
            elif character == "}":
                depth -= 1
                if depth == 0:
                    return "".join(value)
            value.append(character)

    def substituted(self, stop, line, nested=False):
        parts = []
        text = []
        while True:
            character = self.peek()
            if not character:
                if stop:
                    self.error("unclosed '\"'", line, "end of file")
                break
            if stop and character == stop:
                break
            if not stop and (character in " \t\r\n;" or (nested and character == "]")):
                break
            if character == "\\":
                if self.continuation():
                    if not stop:
                        break
                    text.append(" ")
                    continue
                self.take()
                escaped = self.take() if self.peek() else "\\"
                text.append(_ESCAPES.get(escaped, escaped))
            elif character == "$":
                start = self.position
                self.take()
                while self.peek() and (self.peek().isalnum() or self.peek() in "_:{}"):
                    self.take()
                self.error("Tcl variables are not read", self.line, self.text[start:self.position])
            elif character == "[":
                if text:
                    parts.append("".join(text))
                    text = []
                self.take()
                parts.append(self.commands(nested=True))
            else:
                text.append(self.take())
        if text or not parts:
            parts.append("".join(text))
        return parts


def _split_list(text, file, line):
    """The elements of a Tcl list held in a string. A backslash is kept, since OpenSTA doubles every
    backslash before it splits a list of names and hands the escapes to its pattern matcher."""
    script = _Script(text, file)
    script.line = line
    elements = []
    while True:
        while script.peek() and script.peek() in " \t\r\n":
            script.take()
        if not script.peek():
            return elements
        character = script.peek()
        if character == "{":
            elements.append(script.braced())
        elif character == '"':
            script.take()
            value = []
            while script.peek() != '"':
                if not script.peek():
                    script.error("unclosed '\"' in a list", line, text)
                if script.peek() == "\\" and script.peek(1):
                    value.append(script.take())
                value.append(script.take())
            script.take()
            elements.append("".join(value))
        else:
            value = []
            while script.peek() and script.peek() not in " \t\r\n":
                if script.peek() == "\\" and script.peek(1):
                    value.append(script.take())
                value.append(script.take())
            elements.append("".join(value))


# design objects


@dataclass(frozen=True)
class _Objects:
    kind: str          # port, net or pin
    names: tuple


def _pattern(text):
    """A regular expression for an OpenSTA name pattern: * and ? are wildcards, a backslash takes the
    next character as written, and brackets are plain characters."""
    pieces = []
    characters = iter(text)
    for character in characters:
        if character == "*":
            pieces.append(".*")
        elif character == "?":
            pieces.append(".")
        elif character == "\\":
            pieces.append(re.escape(next(characters, "\\")))
        else:
            pieces.append(re.escape(character))
    return re.compile("".join(pieces), re.DOTALL)


_BIT = re.compile(r"(.+)\[(\d+)\]")
_RANGE = re.compile(r"(.+)\[(\d+):(\d+)\]")


def _match_bits(names, pattern):
    """Names that match a pattern; a bus bit also matches through its bus name, and a bus range
    name[from:to] gives the bits in it, as get_ports and get_nets do."""
    ranged = _RANGE.fullmatch(pattern)
    if ranged:
        base = _pattern(ranged.group(1))
        low, high = sorted((int(ranged.group(2)), int(ranged.group(3))))
        found = []
        for name in names:
            bit = _BIT.fullmatch(name)
            if bit and base.fullmatch(bit.group(1)) and low <= int(bit.group(2)) <= high:
                found.append(name)
        return found
    expression = _pattern(pattern)
    found = []
    for name in names:
        bit = _BIT.fullmatch(name)
        if expression.fullmatch(name) or (bit and expression.fullmatch(bit.group(1))):
            found.append(name)
    return found


def _split_pin(pattern):
    """(instance pattern, pin pattern) at the last divider that no backslash escapes, or None."""
    escaped = False
    last = None
    for index, character in enumerate(pattern):
        if escaped:
            escaped = False
        elif character == "\\":
            escaped = True
        elif character == "/":
            last = index
    if last is None:
        return None
    return pattern[:last], pattern[last + 1:]


# commands: OpenSTA's keys (options with a value) and flags in its order, which decides abbreviations,
# and the ones read here

_OPTIONS = {
    "create_clock": (("-name", "-period", "-waveform", "-comment"), ("-add",)),
    "set_input_delay": (("-clock", "-reference_pin"),
                        ("-rise", "-fall", "-max", "-min", "-clock_fall", "-add_delay",
                         "-source_latency_included", "-network_latency_included")),
    "set_input_transition": (("-clock",), ("-rise", "-fall", "-max", "-min", "-clock_fall")),
    "set_load": ((), ("-rise", "-fall", "-min", "-max", "-subtract_pin_load", "-pin_load", "-wire_load")),
    "set_case_analysis": ((), ()),
    "get_ports": (("-of_objects", "-filter"), ("-regexp", "-nocase", "-quiet")),
    "get_nets": (("-hsc", "-of_objects", "-filter"), ("-hierarchical", "-regexp", "-nocase", "-quiet")),
}
_OPTIONS["set_output_delay"] = _OPTIONS["set_input_delay"]
_OPTIONS["get_pins"] = _OPTIONS["get_nets"]

_READ = {
    "create_clock": {"-name", "-period", "-waveform"},
    "set_input_delay": {"-clock", "-rise", "-fall", "-max", "-min", "-clock_fall", "-add_delay"},
    "set_output_delay": {"-clock", "-rise", "-fall", "-max", "-min", "-clock_fall", "-add_delay"},
    "set_input_transition": {"-rise", "-fall", "-max", "-min"},
    "set_load": {"-rise", "-fall", "-min", "-max", "-pin_load", "-wire_load"},
    "set_case_analysis": set(),
    "get_ports": set(),
    "get_nets": set(),
    "get_pins": set(),
}


def _is_option(value):
    return isinstance(value, str) and len(value) >= 2 and value[0] == "-" and value[1].isalpha()


class _Reader:
    def __init__(self, path, netlist, time_unit, capacitance_unit):
        self.file = str(path)
        self.netlist = netlist
        self.time_scale = _scale(time_unit)
        self.capacitance_scale = _scale(capacitance_unit)
        self.constraints = Constraints(self.file, float(time_unit), float(capacitance_unit))
        self.ports = {port.name: port for port in netlist.ports}
        self.nets = sorted(netlist.nets)
        self.waveforms = {}          # clock -> (rise, fall) in SDC units
        self.clock_lines = {}        # clock -> line of its create_clock
        self.clocked_ports = {}      # port -> clock
        self.port_parts = {}         # port -> {"pin" or "wire": {(edge, pass): SDC units}}

    def error(self, message, line, text):
        raise SdcError(message, self.file, line, text)

    def run(self, text):
        for command in _Script(text, self.file).commands():
            self.execute(command, top=True)
        for port, parts in self.port_parts.items():
            total = {}
            for values in parts.values():
                for key, value in values.items():
                    total[key] = total.get(key, 0) + value
            self.constraints.port_loads[port] = {key: float(value * self.capacitance_scale)
                                                 for key, value in total.items()}
        return self.constraints

    # words

    def value(self, word):
        """A word's value: a str, an _Objects or a list (from [list ...])."""
        if len(word.parts) == 1 and isinstance(word.parts[0], str):
            return word.parts[0]
        if any(isinstance(part, str) for part in word.parts) or len(word.parts) > 1:
            self.error(f"text joined to a command result is not read{_BRACKETS}", word.line, word.text)
        result = ""
        for command in word.parts[0]:
            result = self.execute(command, top=False)
        return result

    def execute(self, command, top):
        if not command.words:
            return ""
        first = command.words[0]
        name = self.value(first)
        if not isinstance(name, str):
            self.error("a command name must be a word", first.line, first.text)
        if name == "set":
            self.error("Tcl variables are not read", first.line, command.text)
        if name == "list":
            return [self.value(word) for word in command.words[1:]]
        if name not in _OPTIONS:
            self.error(f"unknown command{_BRACKETS if name.isdigit() else ''}", first.line, name)
        if top is False and not name.startswith("get_"):
            self.error(f"{name} inside brackets is not read", first.line, command.text)
        keys, flags, positional = self.options(name, command)
        return getattr(self, name)(command, keys, flags, positional)

    def options(self, name, command):
        """OpenSTA's parse_key_args: exact keys and flags first, then the first that begins with the
        word; an option given twice keeps its last value."""
        key_names, flag_names = _OPTIONS[name]
        keys, flags, positional = {}, set(), []
        words = command.words[1:]
        index = 0
        while index < len(words):
            word = words[index]
            value = self.value(word)
            index += 1
            if not _is_option(value):
                positional.append((word, value))
                continue
            if value in key_names or value in flag_names:
                option = value
            else:
                option = next((key for key in key_names if key.startswith(value)), None) or \
                         next((flag for flag in flag_names if flag.startswith(value)), None)
            if option is None:
                self.error(f"unknown option of {name}", word.line, value)
            if option not in _READ[name]:
                self.error(f"option {option} of {name} is not read", word.line, value)
            if option in key_names:
                if index >= len(words):
                    self.error(f"{name} {option} has no value", word.line, value)
                keys[option] = (words[index], self.value(words[index]))
                index += 1
            else:
                flags.add(option)
        return keys, flags, positional

    def number(self, word, value, what, negative=True):
        if not isinstance(value, str) or not _NUMBER.fullmatch(value.strip()):
            self.error(f"{what} is not a number", word.line, word.text)
        number = Decimal(value.strip())
        if not negative and number < 0:
            self.error(f"{what} is negative", word.line, word.text)
        return number

    def count(self, command, positional, counts, takes):
        if len(positional) not in counts:
            self.error(f"{command.words[0].text} takes {takes}", command.line, command.text)

    def keys(self, flags, command, both_passes):
        """The (edge, pass) keys a command sets. -rise and -fall together or neither give both edges.
        -min and -max together are an error, except for set_load where they give both passes."""
        edges = [edge for edge in EDGES if f"-{edge}" in flags]
        passes = [pass_ for pass_ in PASSES if f"-{pass_}" in flags]
        if len(passes) == 2 and not both_passes:
            self.error("both -min and -max", command.line, command.text)
        return [(edge, pass_) for edge in (edges if len(edges) == 1 else EDGES)
                for pass_ in (passes if len(passes) == 1 else PASSES)]

    # objects

    def items(self, word, value):
        """The names and _Objects in an object list argument, lists flattened as OpenSTA does."""
        if isinstance(value, _Objects):
            return [value]
        if isinstance(value, list):
            return [item for element in value for item in self.items(word, element)]
        elements = _split_list(value, self.file, word.line)
        if len(elements) == 1 and elements[0] == value.strip():
            return [elements[0]] if elements[0] else []
        return [item for element in elements for item in self.items(word, element)]

    def find_ports(self, pattern):
        return _match_bits(self.ports, pattern)

    def find_nets(self, pattern):
        return _match_bits(self.nets, pattern)

    def find_pins(self, pattern, word):
        if pattern == "*":
            return [f"{instance.name}/{pin}" for instance in self.netlist.instances for pin in instance.pins]
        split = _split_pin(pattern)
        if split is None:
            return []
        instance_pattern, pin_pattern = _pattern(split[0]), _pattern(split[1])
        instances = [instance for instance in self.netlist.instances if instance_pattern.fullmatch(instance.name)]
        if not instances:
            self.error("no instance matches the pin's instance", word.line, pattern)
        return [f"{instance.name}/{pin}" for instance in instances for pin in instance.pins
                if pin_pattern.fullmatch(pin)]

    def objects(self, word, value, kinds, command):
        """(kind, name) of every object in an argument; a name is looked up as OpenSTA does for the
        command, the first kind in kinds that matches it."""
        found = []
        for item in self.items(word, value):
            if isinstance(item, _Objects):
                if item.kind not in kinds:
                    named = " or ".join(f"{kind}s" for kind in kinds)
                    self.error(f"{command} takes {named}, not {item.kind}s", word.line,
                               ", ".join(item.names))
                found += [(item.kind, name) for name in item.names]
                continue
            for kind in kinds:
                if kind == "port":
                    names = self.find_ports(item)
                elif kind == "net":
                    names = self.find_nets(item)
                else:
                    names = self.find_pins(item, word) if "/" in item or item == "*" else []
                if names:
                    found += [(kind, name) for name in names]
                    break
            else:
                self.error(f"no {' or '.join(kinds)} matches", word.line, item)
        return found

    def only_ports(self, found, word, command):
        for kind, name in found:
            if kind != "port":
                self.error(f"{command} on {kind} {name} is not read, only on ports", word.line, name)
        return [name for _, name in found]

    def get_ports(self, command, keys, flags, positional):
        return self.get_objects("port", command, positional, self.find_ports)

    def get_nets(self, command, keys, flags, positional):
        return self.get_objects("net", command, positional, self.find_nets)

    def get_pins(self, command, keys, flags, positional):
        return self.get_objects("pin", command, positional, None)

    def get_objects(self, kind, command, positional, find):
        self.count(command, positional, (0, 1), "at most one pattern list")
        word, value = positional[0] if positional else (command.words[0], "*")
        names = []
        for pattern in self.items(word, value):
            if isinstance(pattern, _Objects):
                if pattern.kind != kind:
                    self.error(f"get_{kind}s of {pattern.kind}s", word.line, ", ".join(pattern.names))
                matches = list(pattern.names)
            else:
                matches = find(pattern) if find else self.find_pins(pattern, word)
                if not matches:
                    self.error(f"no {kind} matches", word.line, pattern)
            names += [name for name in matches if name not in names]
        return _Objects(kind, tuple(names))

    # constraints

    def create_clock(self, command, keys, flags, positional):
        self.count(command, positional, (0, 1), "at most one port list")
        ports = []
        if positional:
            word, value = positional[0]
            ports = self.only_ports(self.objects(word, value, ("port", "pin"), "create_clock"), word, "create_clock")
        if "-name" in keys:
            word, name = keys["-name"]
            if not isinstance(name, str) or not name:
                self.error("a clock name must be a word", word.line, word.text)
        elif ports:
            name = ports[0]
        else:
            self.error("create_clock needs -name or ports", command.line, command.text)
        if "-period" not in keys:
            self.error("create_clock has no -period", command.line, command.text)
        word, value = keys["-period"]
        period = self.number(word, value, "the period", negative=False)
        waveform = (Decimal(0), period / 2)
        if "-waveform" in keys:
            word, value = keys["-waveform"]
            edges = [self.number(word, edge, "a waveform edge") for edge in self.items(word, value)]
            if len(edges) != 2:
                self.error("a waveform of other than two edges is not read", word.line, word.text)
            if edges[1] < edges[0]:
                self.error("waveform edges that decrease", word.line, word.text)
            if any(edge > 2 * period for edge in edges):
                self.error("a waveform edge past two periods", word.line, word.text)
            waveform = tuple(edges)
        if name in self.constraints.clocks:
            self.error(f"clock {name} is defined twice (first on line {self.clock_lines[name]})", command.line, name)
        for port in ports:
            if port in self.clocked_ports:
                self.error(f"port {port} already carries clock {self.clocked_ports[port]}", command.line, port)
            self.clocked_ports[port] = name
        self.constraints.clocks[name] = Clock(name, float(period * self.time_scale), ports,
                                              tuple(float(edge * self.time_scale) for edge in waveform))
        self.waveforms[name] = waveform
        self.clock_lines[name] = command.line

    def set_input_delay(self, command, keys, flags, positional):
        self.port_delay("set_input_delay", self.constraints.input_delays, self.constraints.input_clocks,
                        ("input", "inout"), command, keys, flags, positional)

    def set_output_delay(self, command, keys, flags, positional):
        self.port_delay("set_output_delay", self.constraints.output_delays, self.constraints.output_clocks,
                        ("output", "inout"), command, keys, flags, positional)

    def port_delay(self, name, table, references, directions, command, keys, flags, positional):
        """An input delay is kept as the arrival at the port: the time of the clock edge it refers to
        plus the delay, as report_checks starts the path. An output delay is kept as written.

        Without -add_delay a command replaces every delay of the port that refers to another clock
        edge and sets its own edges and passes. -add_delay keeps the larger value of a max pass and
        the smaller of a min pass; a second clock edge on one port is refused."""
        self.count(command, positional, (2,), "a value and an object list")
        (value_word, value), (objects_word, objects) = positional
        delay = self.number(value_word, value, "the delay")
        if "-clock" not in keys:
            self.error(f"{name} without -clock is not read", command.line, command.text)
        clock_word, clock = keys["-clock"]
        if not isinstance(clock, str) or clock not in self.constraints.clocks:
            self.error("no such clock", clock_word.line, clock_word.text)
        clock_edge = "fall" if "-clock_fall" in flags else "rise"
        ports = self.only_ports(self.objects(objects_word, objects, ("port", "pin"), name), objects_word, name)
        if name == "set_input_delay":
            rise, fall = self.waveforms[clock]
            seconds = float(((rise if clock_edge == "rise" else fall) + delay) * self.time_scale)
        else:
            seconds = float(delay * self.time_scale)
        keys_set = self.keys(flags, command, both_passes=False)
        for port in ports:
            direction = self.ports[port].direction
            if direction not in directions:
                self.error(f"{name} on the {direction} port {port}", objects_word.line, port)
            if port in self.constraints.clocks[clock].ports:
                self.error(f"{name} on port {port} relative to its own clock", objects_word.line, port)
            reference = (clock, clock_edge)
            earlier = references.get(port)
            values = table.setdefault(port, {})
            if "-add_delay" in flags:
                if earlier is not None and earlier != reference:
                    self.error(f"-add_delay on port {port} with a second clock edge is not read", command.line,
                               command.text)
                for key in keys_set:
                    if key not in values:
                        values[key] = seconds
                    elif key[1] == "max":
                        values[key] = max(values[key], seconds)
                    else:
                        values[key] = min(values[key], seconds)
            else:
                if earlier != reference:
                    values.clear()
                for key in keys_set:
                    values[key] = seconds
            references[port] = reference

    def set_input_transition(self, command, keys, flags, positional):
        self.count(command, positional, (2,), "a value and an object list")
        (value_word, value), (objects_word, objects) = positional
        seconds = float(self.number(value_word, value, "the transition", negative=False) * self.time_scale)
        ports = [name for _, name in self.objects(objects_word, objects, ("port",), "set_input_transition")]
        keys_set = self.keys(flags, command, both_passes=False)
        for port in ports:
            values = self.constraints.input_transitions.setdefault(port, {})
            for key in keys_set:
                values[key] = seconds

    def set_load(self, command, keys, flags, positional):
        """A port keeps its pin load and its wire load apart and counts both; -pin_load is the default,
        and with both flags OpenSTA sets the pin load alone. A net takes neither flag nor -rise or
        -fall, which OpenSTA ignores with a warning."""
        self.count(command, positional, (2,), "a value and an object list")
        (value_word, value), (objects_word, objects) = positional
        load = self.number(value_word, value, "the load", negative=False)
        found = self.objects(objects_word, objects, ("port", "net"), "set_load")
        part = "wire" if "-wire_load" in flags and "-pin_load" not in flags else "pin"
        keys_set = self.keys(flags, command, both_passes=True)
        for kind, name in found:
            if kind == "port":
                values = self.port_parts.setdefault(name, {}).setdefault(part, {})
                for key in keys_set:
                    values[key] = load
            else:
                refused = flags & {"-pin_load", "-wire_load"}
                if len(flags & {"-rise", "-fall"}) == 1:
                    refused |= flags & {"-rise", "-fall"}
                if refused:
                    flag = sorted(refused)[0]
                    self.error(f"set_load {flag} on net {name} is not read", command.line, flag)
                net = self.netlist.net(name)
                if not isinstance(net, str):
                    self.error(f"net {name} is tied to 1'b{net}", objects_word.line, name)
                values = self.constraints.net_loads.setdefault(net, {})
                for key in keys_set:
                    values[key] = float(load * self.capacitance_scale)

    def set_case_analysis(self, command, keys, flags, positional):
        """A constant on ports and pins. OpenSTA also takes zero, one, rise, rising, fall and falling,
        which are not read. A later command on the same object replaces the earlier one."""
        self.count(command, positional, (2,), "a value and an object list")
        (value_word, value), (objects_word, objects) = positional
        if value not in ("0", "1"):
            self.error("set_case_analysis takes 0 or 1", value_word.line, value_word.text)
        for kind, name in self.objects(objects_word, objects, ("port", "pin"), "set_case_analysis"):
            self.constraints.cases[kind, name] = int(value)


def _scale(unit):
    """A unit as a Decimal, a float taken at its shortest decimal form (1e-09 for 1 ns)."""
    return unit if isinstance(unit, Decimal) else Decimal(repr(float(unit)))


def read_sdc(path, netlist, time_unit, capacitance_unit):
    """Constraints of an SDC file on a netlist, time_unit being seconds and capacitance_unit farads per
    SDC unit (the first Liberty's)."""
    with open(path, encoding="utf-8", errors="replace") as stream:
        text = stream.read().replace("\r\n", "\n")
    return _Reader(path, netlist, time_unit, capacitance_unit).run(text)
