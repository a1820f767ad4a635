"""Boolean functions in Liberty syntax: parse, evaluate and write as Verilog."""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*|[01])|([!&|^()'*+])|(\S))")
BINARY = {"&": "&", "*": "&", "|": "|", "+": "|", "^": "^"}
# binding, loosest first
PRECEDENCE = ("|", "&", "^")


class LogicError(ValueError):
    pass


def tokens(text):
    found = []
    for name, symbol, other in TOKEN.findall(text):
        if other:
            raise LogicError(f"unexpected {other!r} in {text!r}")
        found.append(name or symbol)
    if not found:
        raise LogicError("empty function")
    return found


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        tree = self.binary(0)
        if self.peek() is not None:
            raise LogicError(f"unexpected {self.peek()!r} in {self.text!r}")
        return tree

    def binary(self, level):
        if level == len(PRECEDENCE):
            return self.unary()
        tree = self.binary(level + 1)
        while self.peek() in BINARY and BINARY[self.peek()] == PRECEDENCE[level]:
            self.take()
            tree = (PRECEDENCE[level], tree, self.binary(level + 1))
        return tree

    def unary(self):
        token = self.take()
        if token == "!":
            return ("!", self.unary())
        if token == "(":
            tree = self.binary(0)
            if self.take() != ")":
                raise LogicError(f"missing ')' in {self.text!r}")
            return self.postfix(tree)
        if token in ("0", "1"):
            return ("const", int(token))
        if token is None or not re.match(r"[A-Za-z_]", token):
            raise LogicError(f"expected a name in {self.text!r}")
        return self.postfix(("var", token))

    def postfix(self, tree):
        while self.peek() == "'":
            self.take()
            tree = ("!", tree)
        return tree


def parse(text):
    return Parser(text).parse()


def variables(text):
    found = []

    def walk(tree):
        if tree[0] == "var":
            if tree[1] not in found:
                found.append(tree[1])
        elif tree[0] != "const":
            for child in tree[1:]:
                walk(child)

    walk(parse(text))
    return found


def evaluate(text, values):
    def walk(tree):
        kind = tree[0]
        if kind == "var":
            if tree[1] not in values:
                raise LogicError(f"no value for {tree[1]} in {text!r}")
            return bool(values[tree[1]])
        if kind == "const":
            return bool(tree[1])
        if kind == "!":
            return not walk(tree[1])
        left, right = walk(tree[1]), walk(tree[2])
        return {"&": left and right, "|": left or right, "^": left != right}[kind]

    return walk(parse(text))


def verilog(text):
    def walk(tree, outer):
        kind = tree[0]
        if kind == "var":
            return tree[1]
        if kind == "const":
            return f"1'b{tree[1]}"
        if kind == "!":
            return f"~{walk(tree[1], '!')}"
        inner = f"{walk(tree[1], kind)} {kind} {walk(tree[2], kind)}"
        return inner if outer in (None, kind) else f"({inner})"

    return walk(parse(text), None)


def states(names):
    """Every assignment of 0 and 1 to names, in binary counting order."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def condition(values):
    """A Liberty when string for an assignment, in the order given."""
    return " & ".join(name if value else f"!{name}" for name, value in values.items())


def assignment(text):
    """The values of a condition written by condition(), such as "A & !S & SB"."""
    values = {}
    for term in text.split("&"):
        name = term.strip().lstrip("!")
        if name in values or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise LogicError(f"{text!r} is not a conjunction of names")
        values[name] = int(not term.strip().startswith("!"))
    return values


def unateness(function, pin, inputs):
    """positive_unate, negative_unate or non_unate of function in pin over every state of inputs."""
    others = [name for name in inputs if name != pin]
    rises = falls = False
    for state in states(others):
        low = evaluate(function, {**state, pin: 0})
        high = evaluate(function, {**state, pin: 1})
        rises |= high and not low
        falls |= low and not high
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    if falls:
        return "negative_unate"
    return None
