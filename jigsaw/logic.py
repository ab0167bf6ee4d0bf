"""Cell functions in Liberty syntax and the side states of each arc."""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(Exception):
    pass


# EXPRESSIONS
class Expression:
    """A Liberty function ('!', '&' or '*', '|' or '+', '^', parentheses, 0 and 1)."""

    def __init__(self, text):
        self.text = text
        self.tokens = self._tokens(text)
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"function '{text}': unexpected '{self.tokens[self.position][1]}'")
        self.names = sorted(self._names(self.tree))

    @staticmethod
    def _tokens(text):
        tokens = []
        for match in TOKEN.finditer(text.rstrip()):
            name, constant, other = match.groups()
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("constant", int(constant)))
            elif other in "!&*|+^()'":
                tokens.append(("op", other))
            else:
                raise LogicError(f"function '{text}': cannot read '{other}'")
        if not tokens:
            raise LogicError("empty function")
        return tokens

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        if token[0] is None:
            raise LogicError(f"function '{self.text}' ends too early")
        self.position += 1
        return token

    # Liberty binds '^' tighter than AND and OR, as OpenSTA reads it
    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            token = self._peek()
            if token in (("op", "&"), ("op", "*")):
                self._take()
                node = ("and", node, self._xor())
            elif token[0] in ("name", "constant") or token in (("op", "!"), ("op", "(")):
                node = ("and", node, self._xor())        # juxtaposition is AND in Liberty
            else:
                return node

    def _xor(self):
        node = self._not()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._not())
        return node

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if value == "(":
            node = self._or()
            if self._take() != ("op", ")"):
                raise LogicError(f"function '{self.text}': missing ')'")
            return node
        raise LogicError(f"function '{self.text}': unexpected '{value}'")

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "constant":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def __call__(self, values):
        return self._evaluate(self.tree, values)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise LogicError(f"function '{self.text}': no value for {node[1]}")
            return int(bool(values[node[1]]))
        if kind == "constant":
            return node[1]
        if kind == "not":
            return 1 - self._evaluate(node[1], values)
        left, right = self._evaluate(node[1], values), self._evaluate(node[2], values)
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


# STATES
def states(pins):
    """Every assignment of the pins, in binary order with the first pin as the high bit."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


@dataclass(frozen=True)
class SideState:
    values: tuple                  # ((pin, level), ...) of the side inputs
    sense: str                     # positive_unate or negative_unate

    def as_dict(self):
        return dict(self.values)


def side_states(function, inputs, pin):
    """The states of the other inputs in which the output follows pin, with the sense of each."""
    if pin not in inputs:
        raise LogicError(f"{pin} is not an input ({', '.join(inputs)})")
    unknown = set(function.names) - set(inputs)
    if unknown:
        raise LogicError(f"function '{function.text}' reads {', '.join(sorted(unknown))}, which are not inputs")
    side = [name for name in inputs if name != pin]
    found = []
    for state in states(side):
        low, high = function({**state, pin: 0}), function({**state, pin: 1})
        if low != high:
            sense = "positive_unate" if high else "negative_unate"
            found.append(SideState(tuple(state.items()), sense))
    return found


def when(side):
    """The Liberty condition that allows exactly the given side states."""
    terms = []
    for state in side:
        literals = [name if level else f"!{name}" for name, level in state.values]
        if literals:
            terms.append("&".join(literals))
    if not terms:
        return ""
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" if "&" in term else term for term in terms)
