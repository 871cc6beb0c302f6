"""Liberty function strings: parse and evaluate."""

import itertools
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text):
    out = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            break
        name, constant, symbol = match.groups()
        if name:
            out.append(("name", name))
        elif constant:
            out.append(("const", int(constant)))
        elif symbol.strip():
            out.append(("op", symbol))
        position = match.end()
    return out


class Function:
    """A Boolean expression tree over named inputs.

    Operators follow Liberty: ! and postfix ' for not, ^ for xor, & * or a space for and,
    | + for or, in that order of binding.
    """

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        if not self._tokens:
            raise FunctionError(f"empty function {text!r}")
        self.tree = self._or()
        if self._position != len(self._tokens):
            raise FunctionError(f"unexpected {self._tokens[self._position][1]!r} in function {text!r}")
        self.inputs = sorted(self._names(self.tree))

    def _peek(self):
        if self._position < len(self._tokens):
            return self._tokens[self._position]
        return (None, None)

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
                node = ("and", node, self._xor())
            elif kind in ("name", "const") or (kind, value) in (("op", "!"), ("op", "(")):
                node = ("and", node, self._xor())
            else:
                return node

    def _xor(self):
        node = self._unary()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._unary())
        node = self._primary()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _primary(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise FunctionError(f"missing ) in function {self.text!r}")
            return node
        raise FunctionError(f"unexpected {value!r} in function {self.text!r}")

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def evaluate(self, values):
        return self._evaluate(self.tree, values)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise FunctionError(f"no value for {node[1]} in function {self.text!r}")
            return 1 if values[node[1]] else 0
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self._evaluate(node[1], values)
        left = self._evaluate(node[1], values)
        right = self._evaluate(node[2], values)
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right


def vectors(inputs):
    """Every assignment of the inputs, in counting order with the first input as the high bit."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def sensitising_states(function, pin, inputs):
    """Side-input assignments in which pin changes the output, grouped by sense.

    Returns {"positive_unate": [state, ...], "negative_unate": [...]}, a state being a dict of the
    other inputs' levels. A sense with no state is left out.
    """
    others = [name for name in inputs if name != pin]
    groups = {}
    for state in vectors(others):
        low = function.evaluate({**state, pin: 0})
        high = function.evaluate({**state, pin: 1})
        if low == high:
            continue
        sense = "positive_unate" if high > low else "negative_unate"
        groups.setdefault(sense, []).append(state)
    return groups


def when_text(state):
    """Liberty's when of a side state ((pin, level), ...), as A1&!A2."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state)


def sdf_cond_text(state):
    """SDF's condition of a side state, as A1 == 1'b1 && A2 == 1'b0."""
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in state)


_SDF_TERM = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*==\s*1'b([01])\s*")


def sdf_cond_state(text):
    """The side state of an sdf_cond written as sdf_cond_text writes it, as ((pin, level), ...) sorted by
    pin; FunctionError for any other form."""
    found = {}
    for term in text.split("&&"):
        match = _SDF_TERM.fullmatch(term)
        if match is None:
            raise FunctionError(f"sdf_cond {text!r}: {term.strip()!r} is not PIN == 1'b0 or 1'b1")
        pin, level = match.group(1), int(match.group(2))
        if pin in found:
            raise FunctionError(f"sdf_cond {text!r} names {pin} twice")
        found[pin] = level
    return tuple(sorted(found.items()))


def when_state(text, pins, side):
    """The one side state in which a when holds, as ((pin, level), ...) sorted by pin.

    pins are the cell's pins and side the inputs that the when must name, each of them. FunctionError
    when it does not parse, names another pin, leaves out a side input or holds in more or fewer than
    one assignment of the side inputs.
    """
    function = Function(text)
    lacking = [name for name in function.inputs if name not in pins]
    if lacking:
        raise FunctionError(f"when {text!r} names {', '.join(lacking)}, which the cell lacks")
    other = [name for name in function.inputs if name not in side]
    if other:
        raise FunctionError(f"when {text!r} names {', '.join(other)}, which is no side input of the group")
    missing = [name for name in side if name not in function.inputs]
    if missing:
        raise FunctionError(f"when {text!r} leaves out the side input {', '.join(missing)}")
    held = [vector for vector in vectors(side) if function.evaluate(vector)]
    if len(held) != 1:
        raise FunctionError(f"when {text!r} holds in {len(held)} assignments of {', '.join(side)}, not in one")
    return tuple(sorted(held[0].items()))
