"""Per-cell function data: the .func file (one `PIN = expr` line per output) and the
pin list of the hand schematic (.subckt line). Shared by the Verilog generator and the
functional checks so both read the cells the same way.

.func grammar: lines `OUT = expr`; expr uses pin names, constants 0/1, ! (not), & (and),
^ (xor), | (or), parentheses; precedence ! > & > ^ > | as in Verilog. '#' starts a comment.

Sequential cells add one state line before the output lines (Liberty's ff group, one line):
  ff IQ IQ_N clocked_on=CLK next_state=D [clear=!RESET_B] [preset=!SET_B]
     [clear_preset_var1=L|H|X clear_preset_var2=L|H|X]
IQ, IQ_N name the state and its complement; outputs may then read them (`Q = IQ`,
`Q_N = IQ_N`). clocked_on is PIN (rising edge) or !PIN (falling edge); next_state is an
expression of inputs; clear (state -> 0) and preset (state -> 1) are asynchronous and are
PIN (active high) or !PIN (active low). When both clear and preset are given,
clear_preset_var1/2 (required) are IQ / IQ_N while both are active, as in Liberty. No
spaces inside a key=value. Lines without a leading `ff` keyword are unchanged.

A bias cell has no logic: its .func holds one line `analog PIN...` naming its analog pins
(e.g. the bias mirror's reference-current input IREF); they become plain inputs of an
empty model.
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec"))
import spec  # noqa: E402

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


def evaluate(node, env):
    """Value 0/1 of an expression with pin values env {name: 0|1}."""
    k = node[0]
    if k == "id":
        return env[node[1]]
    if k == "const":
        return int(node[1])
    if k == "!":
        return 1 - evaluate(node[1], env)
    a, b = evaluate(node[1], env), evaluate(node[2], env)
    return {"&": a & b, "|": a | b, "^": a ^ b}[k]


class FlipFlop:
    """State of a sequential cell (the `ff` line). clock/clear/preset are (pin, active)
    with active 1 for PIN (rising edge / active high) and 0 for !PIN; clear/preset None
    when absent. next_state is an AST; var1/var2 are 'L' 'H' 'X' or None."""

    def __init__(self, state, state_n, clock, next_text, next_state, clear, preset, var1, var2):
        self.state, self.state_n, self.clock = state, state_n, clock
        self.next_text, self.next_state = next_text, next_state
        self.clear, self.preset, self.var1, self.var2 = clear, preset, var1, var2

    @property
    def asyncs(self):
        """[(role, pin, active)] for clear then preset, those present."""
        return [(r, *v) for r, v in (("clear", self.clear), ("preset", self.preset)) if v]


class Cell:
    """name, pins (schematic order), outputs [(pin, text, ast)], inputs, power, ff."""

    def __init__(self, name, pins, outputs, inputs, power, ff=None):
        self.name, self.pins, self.outputs = name, pins, outputs
        self.inputs, self.power, self.ff = inputs, power, ff

    @property
    def is_logic(self):
        return bool(self.outputs)

    @property
    def is_sequential(self):
        return self.ff is not None


_FF_KEYS = ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1",
            "clear_preset_var2")


def _pin_literal(text, where, key):
    """PIN or !PIN -> (PIN, active level)."""
    m = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", text)
    if not m:
        raise FuncError(f"{where}: {key} must be PIN or !PIN, got {text!r}")
    return m.group(2), 0 if m.group(1) else 1


def _parse_ff(ln, where):
    tok = ln.split()
    if len(tok) < 3 or "=" in tok[1] or "=" in tok[2]:
        raise FuncError(f"{where}: expected 'ff STATE STATE_N key=value...'")
    state, state_n = tok[1], tok[2]
    kv = {}
    for t in tok[3:]:
        k, eq, v = t.partition("=")
        if not eq or not v:
            raise FuncError(f"{where}: expected key=value, got {t!r}")
        if k not in _FF_KEYS:
            raise FuncError(f"{where}: unknown ff key {k!r} (known: {' '.join(_FF_KEYS)})")
        if k in kv:
            raise FuncError(f"{where}: ff key {k} given twice")
        kv[k] = v
    for k in ("clocked_on", "next_state"):
        if k not in kv:
            raise FuncError(f"{where}: ff needs {k}=")
    clock = _pin_literal(kv["clocked_on"], where, "clocked_on")
    nxt = _Parser(_tokenize(kv["next_state"], where), where).parse()
    clear = _pin_literal(kv["clear"], where, "clear") if "clear" in kv else None
    preset = _pin_literal(kv["preset"], where, "preset") if "preset" in kv else None
    var = [kv.get("clear_preset_var1"), kv.get("clear_preset_var2")]
    if clear and preset and None in var:
        raise FuncError(f"{where}: clear and preset both given: clear_preset_var1 and "
                        "clear_preset_var2 (state while both are active) are required")
    if not (clear and preset) and var != [None, None]:
        raise FuncError(f"{where}: clear_preset_var* needs both clear and preset")
    for v in var:
        if v is not None and v not in ("L", "H", "X"):
            raise FuncError(f"{where}: clear_preset_var must be L, H or X, got {v!r}")
    return FlipFlop(state, state_n, clock, kv["next_state"], nxt, clear, preset, *var)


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
    outputs, ff, analog = [], None, []
    for n, ln in enumerate(lines, 1):
        where = f"{func}:{n}"
        ln = ln.split("#", 1)[0].strip()
        if not ln:
            continue
        if ln.split()[0] == "analog":
            bad = [p for p in ln.split()[1:] if p not in signals]
            if bad or len(ln.split()) < 2:
                raise FuncError(f"{where}: 'analog' needs signal pins of {spice}" + (f" (not: {' '.join(bad)})" if bad else ""))
            analog += ln.split()[1:]
            continue
        if ln.split()[0] == "ff":
            if ff:
                raise FuncError(f"{where}: second ff line (one state per cell)")
            if outputs:
                raise FuncError(f"{where}: the ff line must come before the output lines")
            ff = _parse_ff(ln, where)
            for s in (ff.state, ff.state_n):
                if s in pins:
                    raise FuncError(f"{where}: state name {s} is also a pin of {spice}")
            continue
        if ln.count("=") != 1:
            raise FuncError(f"{where}: expected 'PIN = expression'")
        lhs, rhs = (s.strip() for s in ln.split("="))
        if lhs not in signals:
            raise FuncError(f"{where}: output {lhs!r} is not a signal pin of {spice}")
        if any(o[0] == lhs for o in outputs):
            raise FuncError(f"{where}: output {lhs} defined twice")
        outputs.append((lhs, rhs, _Parser(_tokenize(rhs, where), where).parse()))
    if analog:
        if outputs or ff or set(analog) != set(signals):
            raise FuncError(f"{func}: a bias cell lists every signal pin as analog and has no logic")
        return Cell(name, pins, [], analog, power)
    if not outputs:
        raise FuncError(f"{func}: no 'PIN = expression' line")
    outs = {o[0] for o in outputs}
    inputs = [p for p in signals if p not in outs]
    used = set().union(*(support(o[2]) for o in outputs))
    readable = set(inputs) | ({ff.state, ff.state_n} if ff else set())
    for o in outputs:
        bad = support(o[2]) - readable
        if bad:
            raise FuncError(f"{func}: {o[0]} reads {' '.join(sorted(bad))}, not an input pin"
                            + (" or state" if ff else ""))
    if ff:
        ffpins = {ff.clock[0]} | support(ff.next_state) | {a[1] for a in ff.asyncs}
        bad = ffpins - set(inputs)
        if bad:
            raise FuncError(f"{func}: ff reads {' '.join(sorted(bad))}, not an input pin")
        if ff.clock[0] in support(ff.next_state) | {a[1] for a in ff.asyncs}:
            raise FuncError(f"{func}: clock {ff.clock[0]} also used as data or control")
        if not used & {ff.state, ff.state_n}:
            raise FuncError(f"{func}: no output reads the state {ff.state}/{ff.state_n}")
        used |= ffpins
    unused = [p for p in inputs if p not in used]
    if unused:
        raise FuncError(f"{func}: input pin(s) {' '.join(unused)} used by no output")
    return Cell(name, pins, outputs, inputs, power, ff)


def uses_vbp(cell_dir):
    """True if a device of the cell's hand schematic has a terminal on VBP (a biased cell)."""
    name = os.path.basename(os.path.normpath(cell_dir))
    path = os.path.join(cell_dir, name + ".spice")
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise FuncError(f"{path}: cannot read ({e.strerror})")
    return any(f and f[0][0] in "xXmM" and "VBP" in f[1:5] for f in (ln.split() for ln in lines))


def read_swing(cell_dir, outputs):
    """The stated output swing of a reduced-swing cell, its rows in spec/swings.txt (a planted
    copy's under $SH_SPEC_ROOT): {corner: {pin: (vol_max, voh_min)}} in volts, or None for a
    full-swing cell (no rows)."""
    name = os.path.basename(os.path.normpath(cell_dir))
    try:
        rows = spec.load().swing(name)
    except spec.SpecError as e:
        raise FuncError(str(e))
    sw = {}
    for w in rows:
        if w.pin not in outputs:
            raise FuncError(f"{w.where}: {w.pin} is not an output of {name} ({', '.join(outputs)})")
        sw.setdefault(w.corner, {})[w.pin] = (w.vol_max, w.voh_min)
    return sw or None


MIRROR = "sky130_sh_sc_12t__biasmirror_1"  # the row bias cell


def mirror_iref(cells_dir):
    """IREF (A) stated in the bias cell's hand schematic (`* mirror-iref: 10u`)."""
    path = os.path.join(cells_dir, MIRROR, MIRROR + ".spice")
    try:
        m = re.search(r"mirror-iref:\s*([0-9.]+)u", open(path).read())
    except OSError as e:
        raise FuncError(f"{path}: cannot read ({e.strerror})")
    if not m:
        raise FuncError(f"{path}: no 'mirror-iref:' header")
    return float(m.group(1)) * 1e-6
