"""Per-cell function data: the .func file (one `PIN = expr` line per output) and the
pin list of the hand schematic (.subckt line). Shared by the Verilog generator and the
functional checks so both read the cells the same way.

.func grammar: lines `OUT = expr`; expr uses pin names, constants 0/1, ! (not), & (and),
^ (xor), | (or), parentheses; precedence ! > & > ^ > | as in Verilog. '#' starts a comment.
"""
import os
import re

# Supply and bias pins: never logic inputs; the Verilog lists them under USE_POWER_PINS
# in this order (the kit's order, VBP appended).
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB", "VBP")


class FuncError(Exception):
    """Bad cell data; the message names the file and the cause."""


def read_subckt_pins(path, cell):
    """Pins of `.subckt cell ...` in `path`, in order (handles '+' continuation lines)."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise FuncError(f"{path}: cannot read ({e.strerror})")
    joined = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    for ln in joined:
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return [t for t in tok[2:] if "=" not in t]
    raise FuncError(f"{path}: no .subckt {cell}")


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


def _tokenize(text, where):
    out, pos = [], 0
    text = text.rstrip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise FuncError(f"{where}: unexpected character {text[pos:].strip()[:1]!r}")
        if m.group(1):
            out.append(("id", m.group(1)))
        elif m.group(2):
            out.append(("const", m.group(2)))
        else:
            out.append(("op", m.group(3)))
        pos = m.end()
    return out


class _Parser:
    """Recursive descent; AST nodes are tuples: ('id',n) ('const','0'|'1') ('!',x) (op,a,b)."""

    LEVELS = ("|", "^", "&")  # lowest binding first

    def __init__(self, tokens, where):
        self.t, self.i, self.where = tokens, 0, where

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else (None, None)

    def parse(self):
        node = self.binary(0)
        if self.i != len(self.t):
            raise FuncError(f"{self.where}: unexpected {self.peek()[1]!r}")
        return node

    def binary(self, level):
        if level == len(self.LEVELS):
            return self.unary()
        node = self.binary(level + 1)
        while self.peek() == ("op", self.LEVELS[level]):
            self.i += 1
            node = (self.LEVELS[level], node, self.binary(level + 1))
        return node

    def unary(self):
        kind, val = self.peek()
        if kind is None:
            raise FuncError(f"{self.where}: expression ends early")
        self.i += 1
        if (kind, val) == ("op", "!"):
            return ("!", self.unary())
        if (kind, val) == ("op", "("):
            node = self.binary(0)
            if self.peek() != ("op", ")"):
                raise FuncError(f"{self.where}: missing ')'")
            self.i += 1
            return node
        if kind in ("id", "const"):
            return (kind, val)
        raise FuncError(f"{self.where}: unexpected {val!r}")


def support(node):
    """Pin names an expression reads."""
    if node[0] == "id":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(support(x) for x in node[1:]))


def to_verilog(node, top=True):
    if node[0] == "id":
        return node[1]
    if node[0] == "const":
        return "1'b" + node[1]
    if node[0] == "!":
        return "~" + to_verilog(node[1], False)
    s = f"{to_verilog(node[1], False)} {node[0]} {to_verilog(node[2], False)}"
    return s if top else f"({s})"


class Cell:
    """name, pins (schematic order), outputs [(pin, text, ast)], inputs, power."""

    def __init__(self, name, pins, outputs, inputs, power):
        self.name, self.pins, self.outputs = name, pins, outputs
        self.inputs, self.power = inputs, power

    @property
    def is_logic(self):
        return bool(self.outputs)


def load_cell(cell_dir):
    """Read cells/<c>/<c>.spice and, if present, cells/<c>/<c>.func. A cell with signal
    pins must have a .func; one without (tap, fill) is a physical cell."""
    name = os.path.basename(os.path.normpath(cell_dir))
    spice = os.path.join(cell_dir, name + ".spice")
    func = os.path.join(cell_dir, name + ".func")
    pins = read_subckt_pins(spice, name)
    power = [p for p in POWER_PINS if p in pins]
    signals = [p for p in pins if p not in POWER_PINS]
    if not os.path.exists(func):
        if signals:
            raise FuncError(f"{func}: missing (cell has signal pins {' '.join(signals)})")
        return Cell(name, pins, [], [], power)
    try:
        with open(func) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise FuncError(f"{func}: cannot read ({e.strerror})")
    outputs = []
    for n, ln in enumerate(lines, 1):
        where = f"{func}:{n}"
        ln = ln.split("#", 1)[0].strip()
        if not ln:
            continue
        if ln.count("=") != 1:
            raise FuncError(f"{where}: expected 'PIN = expression'")
        lhs, rhs = (s.strip() for s in ln.split("="))
        if lhs not in signals:
            raise FuncError(f"{where}: output {lhs!r} is not a signal pin of {spice}")
        if any(o[0] == lhs for o in outputs):
            raise FuncError(f"{where}: output {lhs} defined twice")
        outputs.append((lhs, rhs, _Parser(_tokenize(rhs, where), where).parse()))
    if not outputs:
        raise FuncError(f"{func}: no 'PIN = expression' line")
    outs = {o[0] for o in outputs}
    inputs = [p for p in signals if p not in outs]
    used = set().union(*(support(o[2]) for o in outputs))
    for o in outputs:
        bad = support(o[2]) - set(inputs)
        if bad:
            raise FuncError(f"{func}: {o[0]} reads {' '.join(sorted(bad))}, not an input pin")
    unused = [p for p in inputs if p not in used]
    if unused:
        raise FuncError(f"{func}: input pin(s) {' '.join(unused)} used by no output")
    return Cell(name, pins, outputs, inputs, power)
