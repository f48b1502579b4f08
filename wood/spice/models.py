"""SPICE model text reader"""

import math
import os
import re


class ModelError(Exception):
    pass


# Expressions

TOKEN = re.compile(r"""\s*(?:
    (?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[A-Za-z]*)
  | (?P<name>[A-Za-z_][\w.]*)
  | (?P<operator>\*\*|==|!=|<=|>=|&&|\|\||[-+*/^%()<>!?:,{}'])
)""", re.X)
MANTISSA = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
COMPARE = {
    "==": lambda x, y: x == y, "!=": lambda x, y: x != y, "<": lambda x, y: x < y,
    ">": lambda x, y: x > y, "<=": lambda x, y: x <= y, ">=": lambda x, y: x >= y,
}


def number(text):
    """Return the value of a SPICE number with its scale suffix (1.5k, 3meg, 10u)."""
    mantissa = MANTISSA.match(text)
    suffix = text[mantissa.end():].lower()
    value = float(mantissa.group())
    if suffix.startswith("meg"):
        return value * 1e6
    return value * SCALE.get(suffix[:1], 1.0)


def power(base, exponent):
    # ngspice rounds the exponent of a negative base to a whole number
    if base < 0:
        exponent = math.copysign(math.floor(abs(exponent) + 0.5), exponent)
    if base == 0 and exponent < 0:
        raise ZeroDivisionError
    return float(base) ** exponent


def nominal(value, *spread):
    return value


FUNCTIONS = {
    "sqrt": (1, math.sqrt), "exp": (1, math.exp), "ln": (1, math.log), "log": (1, math.log),
    "log10": (1, math.log10), "abs": (1, abs), "floor": (1, math.floor),
    "ceil": (1, math.ceil), "int": (1, math.trunc), "nint": (1, round),
    "sgn": (1, lambda x: float((x > 0) - (x < 0))),
    "sin": (1, math.sin), "cos": (1, math.cos), "tan": (1, math.tan), "atan": (1, math.atan),
    "sinh": (1, math.sinh), "cosh": (1, math.cosh), "tanh": (1, math.tanh),
    "min": (2, min), "max": (2, max), "pow": (2, power),
    "ternary_fcn": (3, lambda test, yes, no: yes if test else no),
    # Random functions give their nominal value, since the kits call them only
    # behind Monte Carlo switches that the deck header sets to 0
    "gauss": (3, nominal), "agauss": (3, nominal), "unif": (2, nominal),
    "aunif": (2, nominal), "limit": (2, nominal),
}


class Parser:
    """Recursive descent over one expression's tokens, giving a nested tuple tree."""

    def __init__(self, text):
        self.tokens = []
        position = 0
        stripped = text.rstrip()
        while position < len(stripped):
            match = TOKEN.match(stripped, position)
            if not match:
                raise ValueError(f"can't read '{stripped[position:].strip()}'")
            kind = match.lastgroup
            self.tokens.append((kind, match.group(kind)))
            position = match.end()
        self.index = 0

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, *expected):
        token = self.peek()
        if token is None or (expected and token not in expected):
            wanted = " or ".join(f"'{item}'" for item in expected) or "more"
            raise ValueError(f"expected {wanted} at the end" if token is None
                             else f"expected {wanted} before '{token}'")
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ValueError("empty expression")
        tree = self.ternary()
        if self.index < len(self.tokens):
            raise ValueError(f"unexpected '{self.peek()}'")
        return tree

    def ternary(self):
        test = self.either()
        if self.peek() != "?":
            return test
        self.take("?")
        yes = self.ternary()
        self.take(":")
        return ("?", test, yes, self.ternary())

    def binary(self, operators, operand):
        tree = operand()
        while self.peek() in operators:
            tree = (self.take(), tree, operand())
        return tree

    def either(self):
        return self.binary(("||",), self.both)

    def both(self):
        return self.binary(("&&",), self.comparison)

    def comparison(self):
        return self.binary(tuple(COMPARE), self.sum)

    def sum(self):
        return self.binary(("+", "-"), self.product)

    def product(self):
        return self.binary(("*", "/", "%"), self.unary)

    def unary(self):
        if self.peek() in ("-", "+", "!"):
            return ("unary" + self.take(), self.unary())
        return self.power()

    # Powers bind tighter than a leading minus and group from the left, as in
    # ngspice (-2**2 is -4, 2**3**2 is 64)
    def power(self):
        tree = self.primary()
        while self.peek() in ("**", "^"):
            self.take()
            tree = ("**", tree, self.exponent())
        return tree

    def exponent(self):
        if self.peek() in ("-", "+"):
            return ("unary" + self.take(), self.exponent())
        return self.primary()

    def primary(self):
        kind, token = self.tokens[self.index] if self.index < len(self.tokens) else (None, None)
        if token is None:
            raise ValueError("expression ends early")
        self.index += 1
        if kind == "number":
            return ("number", number(token))
        if kind == "name":
            name = token.lower()
            if self.peek() != "(":
                return ("name", name)
            if name not in FUNCTIONS:
                raise ValueError(f"unknown function '{token}'")
            self.take("(")
            arguments = [self.ternary()]
            while self.peek() == ",":
                self.take(",")
                arguments.append(self.ternary())
            self.take(")")
            count = FUNCTIONS[name][0]
            if len(arguments) != count:
                raise ValueError(f"{token}() takes {count} arguments, not {len(arguments)}")
            return ("call", name, arguments)
        closing = {"(": ")", "{": "}", "'": "'"}.get(token)
        if closing:
            tree = self.ternary()
            self.take(closing)
            return tree
        raise ValueError(f"unexpected '{token}'")


PARSED = {}


def parse(text):
    if text not in PARSED:
        PARSED[text] = Parser(text).parse()
    return PARSED[text]


def evaluate(tree, resolve):
    kind = tree[0]
    if kind == "number":
        return tree[1]
    if kind == "name":
        return resolve(tree[1])
    if kind == "call":
        return float(FUNCTIONS[tree[1]][1](*(evaluate(item, resolve) for item in tree[2])))
    if kind == "?":
        return evaluate(tree[2] if evaluate(tree[1], resolve) else tree[3], resolve)
    if kind == "unary-":
        return -evaluate(tree[1], resolve)
    if kind == "unary+":
        return evaluate(tree[1], resolve)
    if kind == "unary!":
        return float(not evaluate(tree[1], resolve))
    left = evaluate(tree[1], resolve)
    if kind == "&&":
        return float(bool(left) and bool(evaluate(tree[2], resolve)))
    if kind == "||":
        return float(bool(left) or bool(evaluate(tree[2], resolve)))
    right = evaluate(tree[2], resolve)
    if kind in COMPARE:
        return float(COMPARE[kind](left, right))
    if kind == "+":
        return left + right
    if kind == "-":
        return left - right
    if kind == "*":
        return left * right
    if kind == "/":
        return left / right
    if kind == "%":
        return math.fmod(left, right)
    return power(left, right)


# Parameters and scopes

class Entry:
    """One name = expression, evaluated once and only when asked for."""

    def __init__(self, name, text, where, scope):
        self.name, self.text, self.where, self.scope = name, text, where, scope
        self.value = None
        self.busy = False

    def get(self):
        if self.value is not None:
            return self.value
        if self.busy:
            raise ModelError(f"{self.where}: {self.name} depends on itself")
        self.busy = True
        try:
            self.value = self.scope.evaluate(self.text, self.where, self.name)
        finally:
            self.busy = False
        return self.value


class Scope:
    """Parameters of the deck or of one subcircuit instance, above its caller's."""

    def __init__(self, parent=None):
        self.parent = parent
        self.entries = {}

    def define(self, name, text, where, scope=None):
        self.entries[name.lower()] = Entry(name.lower(), text, where, scope or self)

    def find(self, name):
        scope = self
        while scope is not None:
            if name in scope.entries:
                return scope.entries[name]
            scope = scope.parent
        return None

    def evaluate(self, text, where, name=None):
        def resolve(word):
            entry = self.find(word)
            if entry is None:
                raise ModelError(f"{where}: unknown name '{word}' in {label}")
            return entry.get()

        label = f"{name} = {text.strip()}" if name else text.strip()
        try:
            value = evaluate(parse(text), resolve)
        except ValueError as error:
            raise ModelError(f"{where}: can't read {label}: {error}")
        except ZeroDivisionError:
            raise ModelError(f"{where}: division by zero in {label}")
        except OverflowError:
            raise ModelError(f"{where}: overflow in {label}")
        if not math.isfinite(value):
            raise ModelError(f"{where}: {label} is not a finite number")
        return value


def depths(text, where):
    """Return the bracket and quote depth before each character of a line."""
    levels, level, quoted = [], 0, False
    for char in text:
        if char == "'":
            quoted = not quoted
            levels.append(level + 1)
            continue
        if not quoted and char in "({":
            level += 1
        levels.append(level + quoted)
        if not quoted and char in ")}":
            level -= 1
            if level < 0:
                raise ModelError(f"{where}: unbalanced '{char}' in {text.strip()}")
    if level or quoted:
        raise ModelError(f"{where}: unclosed bracket or quote in {text.strip()}")
    return levels


ASSIGNMENT = re.compile(r"(?<![\w.])([A-Za-z_][\w.]*)\s*=(?!=)")


def assignments(statement):
    """Split 'a = 1 b = {a*2}' into (name, value, where), each value running to the next name =."""
    text = statement.text
    levels = depths(text, statement.where())
    found = [match for match in ASSIGNMENT.finditer(text) if levels[match.start()] == 0]
    if text.strip() and (not found or text[:found[0].start()].strip()):
        raise ModelError(f"{statement.where()}: expected name = value in '{text.strip()}'")
    result = []
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(text)
        value = text[match.end():end].strip()
        where = statement.where(match.start())
        if not value:
            raise ModelError(f"{where}: no value for {match.group(1)} in '{text.strip()}'")
        result.append((match.group(1).lower(), value, where))
    return result


def words(text, where):
    """Split an element line on blanks outside brackets and quotes, joining name = value."""
    text = re.sub(r"\s*=\s*", "=", text)
    levels = depths(text, where)
    result, current = [], ""
    for char, level in zip(text, levels):
        if char.isspace() and level == 0:
            if current:
                result.append(current)
            current = ""
        else:
            current += char
    if current:
        result.append(current)
    return result


def split_word(word):
    """Return (name, value) of a name=value word, or (None, word)."""
    match = re.match(r"([A-Za-z_][\w.]*)=(?!=)", word)
    if match:
        return match.group(1).lower(), word[match.end():]
    return None, word


# Files

class Statement:
    """The text of one statement with its + lines, and the file and line of each part."""

    def __init__(self, text, places):
        self.text, self.places = text, places

    def where(self, offset=0):
        found = self.places[0][1]
        for start, where in self.places:
            if start <= offset:
                found = where
        return found

    def tail(self, start):
        return Statement(self.text[start:], [(offset - start, where)
                                             for offset, where in self.places])


class Source:
    """The lines of one model file, read once."""

    def __init__(self, path, text=None):
        self.path = path
        if text is None:
            with open(path, errors="replace") as handle:
                text = handle.read()
        self.lines = text.split("\n")
        self.sections = None

    def where(self, index):
        return f"{self.path}:{index + 1}"

    def statement(self, index, stop):
        """Return the statement that starts at index with its + lines, and the index after it."""
        text = strip_comment(self.lines[index]).strip()
        places = [(0, self.where(index))]
        index += 1
        while index < stop:
            line = self.lines[index].lstrip()
            if line.startswith("+"):
                places.append((len(text) + 1, self.where(index)))
                text += " " + strip_comment(line[1:])
            elif line and not line.startswith("*"):
                break
            index += 1
        return Statement(text, places), index

    def section(self, name, where):
        """Return the line range inside .lib NAME ... .endl."""
        if self.sections is None:
            self.sections = {}
            opened = None
            for index, line in enumerate(self.lines):
                head = line.lstrip()[:5].lower()
                if head == ".lib " or head == ".lib\t":
                    fields = line.split()
                    if len(fields) == 2:
                        opened = (fields[1].lower(), index)
                elif head == ".endl" and opened:
                    self.sections.setdefault(opened[0], (opened[1] + 1, index))
                    opened = None
        if name.lower() not in self.sections:
            raise ModelError(f"{where}: no section '{name}' in {self.path}")
        return self.sections[name.lower()]


def strip_comment(line):
    for mark in (" $", "\t$", ";"):
        if mark in line:
            line = line[:line.index(mark)]
    return line


HEAD = re.compile(r"\s*(\.?[^\s(]*)")


def first_word(text):
    return HEAD.match(text).group(1).lower()


class Model:
    """A .model card whose values are evaluated in the scope where it is defined."""

    def __init__(self, statement, scope):
        self.where = statement.where()
        match = re.match(r"\.model\s+(\S+)\s+([A-Za-z]\w*)\s*(.*?)\s*$", statement.text,
                         re.I | re.S)
        if not match:
            raise ModelError(f"{self.where}: can't read the .model line")
        self.name, self.kind = match.group(1).lower(), match.group(2).lower()
        body = statement.tail(match.start(3))
        if body.text.startswith("(") and body.text.endswith(")"):
            body = body.tail(1)
            body.text = body.text[:-1]
        self.entries = {}
        self.given = []
        for name, value, where in assignments(body):
            self.entries[name] = Entry(name, value, where, scope)
            self.given.append(name)

    def has(self, *names):
        return any(name in self.given for name in names)

    def value(self, names, default=None):
        """Return the last given of a parameter's aliases, else the default."""
        for name in reversed(self.given):
            if name in names:
                return self.entries[name].get()
        if default is None:
            raise ModelError(f"{self.where}: model {self.name} gives no {names[0]}")
        return default


class Subckt:
    """A .subckt definition, read no further than its name until an instance needs it."""

    def __init__(self, library, source, start, stop, where):
        self.library, self.source, self.start, self.stop = library, source, start, stop
        self.where = where
        fields = source.lines[start].split()
        if len(fields) < 2 or "=" in fields[1]:
            raise ModelError(f"{where}: .subckt without a name")
        self.name = fields[1].lower()
        self.items = None
        self.locals = {}

    def body(self):
        """Read the header and body once, adding .param lines to the defaults as ngspice does."""
        if self.items is not None:
            return self.items

        # Read ports and defaults from the header
        header, index = self.source.statement(self.start, self.stop)
        header.text = re.sub(r"(?i)\bparams:", lambda match: " " * len(match.group()),
                             header.text)
        levels = depths(header.text, self.where)
        start = next((match.start() for match in ASSIGNMENT.finditer(header.text)
                      if levels[match.start()] == 0), len(header.text))
        self.ports = [field.lower() for field in header.text[:start].split()[2:]]
        self.defaults = assignments(header.tail(start))

        # Read the body, keeping .if blocks as nested branches
        stack = [[]]
        while index < self.stop:
            line = self.source.lines[index].lstrip()
            if not line or line.startswith("*") or line.startswith("+"):
                index += 1
                continue
            where = self.source.where(index)
            head = first_word(line)
            if head == ".subckt":
                end = self.library.subckt_end(self.source, index, self.stop)
                local = Subckt(self.library, self.source, index, end, where)
                self.locals[local.name] = local
                index = end + 1
                continue
            statement, index = self.source.statement(index, self.stop)
            text = statement.text
            if head in (".param", ".params"):
                if len(stack) > 1:
                    raise ModelError(f"{where}: .param inside .if is not handled")
                self.defaults += assignments(statement.tail(len(head)))
            elif head == ".if":
                block = {"branches": [(text[3:], where, [])], "where": where}
                stack[-1].append(block)
                stack.append(block["branches"][0][2])
            elif head in (".elseif", ".else", ".endif"):
                if len(stack) < 2:
                    raise ModelError(f"{where}: {head} without .if")
                stack.pop()
                block = stack[-1][-1]
                if head == ".elseif":
                    block["branches"].append((text[7:], where, []))
                    stack.append(block["branches"][-1][2])
                elif head == ".else":
                    block["branches"].append((None, where, []))
                    stack.append(block["branches"][-1][2])
            elif head in (".include", ".inc", ".lib"):
                raise ModelError(f"{where}: {head} inside a subcircuit is not handled")
            elif head.startswith(".") and head not in (".model", ".ends"):
                continue
            else:
                stack[-1].append((head, statement, where))
        if len(stack) > 1:
            raise ModelError(f"{stack[-2][-1]['where']}: .if without .endif")
        self.items = stack[0]
        return self.items

    def active(self, scope):
        """Return the statements of the body that an instance with this scope keeps."""
        kept = []

        def keep(items):
            for item in items:
                if isinstance(item, tuple):
                    kept.append(item)
                    continue
                for test, where, branch in item["branches"]:
                    if test is None or scope.evaluate(test, where):
                        keep(branch)
                        break

        keep(self.body())
        return kept


class Diode:
    """A D element reached from the top instance, with its node voltages."""

    def __init__(self, path, where, nodes, voltages, model, values, scope):
        self.path, self.where, self.nodes, self.voltages = path, where, nodes, voltages
        self.model, self.values, self.scope = model, values, scope

    def has(self, name):
        return name in self.values

    def value(self, name, default):
        if name not in self.values:
            return default
        return self.scope.evaluate(self.values[name], self.where, name)


DIODE_KEYS = {"area", "pj", "perim", "m", "w", "l", "temp", "dtemp", "ic", "lm", "lp",
              "wm", "wp"}


class Library:
    """Parameters, models and subcircuits of a deck's model includes, read as ngspice does."""

    def __init__(self):
        self.scope = Scope()
        self.models = {}
        self.parsed = {}
        self.subckts = {}
        self.sources = {}

    @classmethod
    def from_text(cls, text, origin):
        """Read a deck's lines, named origin in messages, with relative paths from here."""
        library = cls()
        source = Source(origin, text)
        library.read(source, 0, len(source.lines), os.getcwd(), 0)
        return library

    def load(self, path, where):
        path = os.path.normpath(path)
        if path not in self.sources:
            try:
                self.sources[path] = Source(path)
            except OSError as error:
                raise ModelError(f"{where}: can't read {path}: {error.strerror}")
        return self.sources[path]

    def subckt_end(self, source, index, stop):
        level = 0
        while index < stop:
            head = first_word(source.lines[index].lstrip()[:8])
            if head == ".subckt":
                level += 1
            elif head == ".ends":
                level -= 1
                if level == 0:
                    return index
            index += 1
        raise ModelError(f"{source.where(index)}: .subckt without .ends")

    def read(self, source, start, stop, folder, depth):
        """Take in the statements of a file or section that a model library needs."""
        if depth > 40:
            raise ModelError(f"{source.where(start)}: includes nested too deep")
        index = start
        lines = source.lines
        while index < stop:
            line = lines[index].lstrip()
            if not line.startswith("."):
                index += 1
                continue
            head = first_word(line)
            where = source.where(index)

            # Skip subcircuit bodies until an instance needs them
            if head == ".subckt":
                end = self.subckt_end(source, index, stop)
                subckt = Subckt(self, source, index, end, where)
                self.subckts[subckt.name] = subckt
                index = end + 1
                continue

            # Skip sections that nobody asked for
            if head == ".lib" and len(line.split()) == 2:
                while first_word(lines[index].lstrip()[:6]) != ".endl":
                    index += 1
                    if index >= stop:
                        raise ModelError(f"{where}: .lib section without .endl")
                index += 1
                continue

            statement, index = source.statement(index, stop)
            text = statement.text
            if head in (".param", ".params"):
                for name, value, place in assignments(statement.tail(len(head))):
                    self.scope.define(name, value, place)
            elif head == ".model":
                name = text.split()[1].lower() if len(text.split()) > 1 else ""
                self.models[name] = statement
            elif head in (".include", ".inc"):
                self.include(text, where, folder, depth)
            elif head == ".lib":
                self.section(text, where, folder, depth)
            elif head == ".ends":
                raise ModelError(f"{where}: .ends without .subckt")
            elif head in (".if", ".elseif", ".else", ".endif", ".func"):
                raise ModelError(f"{where}: {head} outside a subcircuit is not handled")

    def target(self, text, where, folder):
        fields = text.split(None, 1)
        if len(fields) < 2:
            raise ModelError(f"{where}: {fields[0]} without a file")
        rest = fields[1].strip()
        if rest.startswith('"'):
            name, _, rest = rest[1:].partition('"')
        else:
            name, _, rest = rest.partition(" ")
        return os.path.join(folder, os.path.expanduser(name)), rest.split()

    def include(self, text, where, folder, depth):
        path, _ = self.target(text, where, folder)
        source = self.load(path, where)
        self.read(source, 0, len(source.lines), os.path.dirname(source.path), depth + 1)

    def section(self, text, where, folder, depth):
        path, rest = self.target(text, where, folder)
        if len(rest) != 1:
            raise ModelError(f"{where}: .lib needs a file and one section")
        source = self.load(path, where)
        start, stop = source.section(rest[0], where)
        self.read(source, start, stop, os.path.dirname(source.path), depth + 1)

    # Walk

    def diodes(self, name, voltages):
        """Return every D element under one instance of subcircuit NAME.

        voltages gives the DC voltage of each port in order; internal nodes are None.
        """
        subckt = self.subckts.get(name.lower())
        if subckt is None:
            raise ModelError(f"no subcircuit '{name}' in the deck or its model files")
        subckt.body()
        if len(voltages) != len(subckt.ports):
            raise ModelError(f"{subckt.where}: {name} has {len(subckt.ports)} ports,"
                             f" not {len(voltages)}")
        found = []
        self.enter(subckt, dict(zip(subckt.ports, voltages)), [], self.scope, name.lower(),
                   [], found, 0)
        return found

    def enter(self, subckt, voltages, given, caller, path, chain, found, depth):
        if depth > 20:
            raise ModelError(f"{subckt.where}: subcircuits nested too deep")

        # Build the instance scope: given values in the caller's scope, defaults in its own
        subckt.body()
        scope = Scope(caller)
        known = set()
        for name, value, where in subckt.defaults:
            scope.define(name, value, where)
            known.add(name)
        for name, value, where in given:
            if name not in known:
                raise ModelError(f"{where}: {subckt.name} has no parameter '{name}'")
            scope.define(name, value, where, caller)

        active = subckt.active(scope)
        models = {}
        for head, statement, where in active:
            if head == ".model":
                model = Model(statement, scope)
                models[model.name] = model
        chain = [(subckt, models)] + chain

        for head, statement, where in active:
            if head == ".model":
                continue
            if head.startswith("d"):
                found.append(self.diode(statement.text, where, voltages, scope, path, chain))
            elif head.startswith("x"):
                self.instance(statement.text, where, voltages, scope, path, chain, found, depth)
            else:
                raise ModelError(f"{where}: {head} in {subckt.name} is neither a diode"
                                 f" nor a subcircuit instance")

    def node(self, name, voltages):
        name = name.lower()
        if name in ("0", "gnd"):
            return 0.0
        return voltages.get(name)

    def instance(self, text, where, voltages, scope, path, chain, found, depth):
        fields = words(text, where)
        positional = [field for field in fields if split_word(field)[0] is None
                      and field.lower() != "params:"]
        if len(positional) < 2:
            raise ModelError(f"{where}: {fields[0]} names no subcircuit")
        name = positional[-1].lower()
        subckt = next((owner.locals[name] for owner, _ in chain if name in owner.locals),
                      self.subckts.get(name))
        if subckt is None:
            raise ModelError(f"{where}: no subcircuit '{positional[-1]}'")
        subckt.body()
        nodes = positional[1:-1]
        if len(nodes) != len(subckt.ports):
            raise ModelError(f"{where}: {subckt.name} has {len(subckt.ports)} ports,"
                             f" {fields[0]} gives {len(nodes)}")
        given = []
        for field in fields:
            key, value = split_word(field)
            if key is None:
                continue
            if key == "m" and "m" not in {item[0] for item in subckt.defaults}:
                raise ModelError(f"{where}: m on a subcircuit instance is not handled")
            given.append((key, value, where))
        inner = {port: self.node(node, voltages) for port, node in zip(subckt.ports, nodes)}
        self.enter(subckt, inner, given, scope, f"{path}.{fields[0].lower()}", chain, found,
                   depth + 1)

    def diode(self, text, where, voltages, scope, path, chain):
        fields = words(text, where)
        if len(fields) < 4:
            raise ModelError(f"{where}: diode line needs two nodes and a model")
        name = fields[3].lower()
        model = None
        for _, models in chain:
            if name in models:
                model = models[name]
                break
        if model is None:
            if name not in self.models:
                raise ModelError(f"{where}: no model '{fields[3]}'")
            if name not in self.parsed:
                self.parsed[name] = Model(self.models[name], self.scope)
            model = self.parsed[name]
        if model.kind != "d":
            raise ModelError(f"{model.where}: {model.name} is a '{model.kind}' model,"
                             f" not a diode")
        values = {}
        for field in fields[4:]:
            key, value = split_word(field)
            if key is None:
                if field.lower() == "off":
                    continue
                if "area" in values:
                    raise ModelError(f"{where}: unexpected '{field}'")
                key = "area"
            if key not in DIODE_KEYS:
                raise ModelError(f"{where}: unknown diode parameter '{key}'")
            values["pj" if key == "perim" else key] = value
        nodes = fields[1:3]
        return Diode(f"{path}.{fields[0].lower()}", where, nodes,
                     [self.node(node, voltages) for node in nodes], model, values, scope)
