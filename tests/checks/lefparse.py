"""Minimal LEF reader for the checks: SITEs skipped, MACRO SIZE/ORIGIN/FOREIGN, PIN ports, OBS.

Coordinates stay in microns (floats).  Raises LefError("file:line: cause") on malformed input.
"""
import re


class LefError(Exception):
    pass


class Shape:
    def __init__(self, layer, kind, coords, line):
        self.layer, self.kind, self.coords, self.line = layer, kind, coords, line  # kind RECT|POLYGON


class Pin:
    def __init__(self, name, line):
        self.name, self.line = name, line
        self.direction = self.use = None
        self.shapes = []


class Macro:
    def __init__(self, name, line):
        self.name, self.line = name, line
        self.size = self.origin = self.foreign = None
        self.pins = {}
        self.obs = []


def _tokens(text):
    for n, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0]
        for t in re.findall(r'"[^"]*"|;|[^\s;]+', line):
            yield t, n


def parse(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise LefError(f"{path}: cannot read ({e.strerror})")
    toks = list(_tokens(text))
    i = 0
    macros = {}

    def err(msg):
        ln = toks[min(i, len(toks) - 1)][1] if toks else 0
        raise LefError(f"{path}:{ln}: {msg}")

    def stmt():
        """Tokens up to the next ';' (consumed)."""
        nonlocal i
        out = []
        while i < len(toks) and toks[i][0] != ";":
            out.append(toks[i][0])
            i += 1
        if i >= len(toks):
            err("missing ';'")
        i += 1
        return out

    def nums(words, n=None):
        try:
            v = [float(w) for w in words]
        except ValueError:
            err(f"bad number in '{' '.join(words)}'")
        if n is not None and len(v) != n:
            err(f"expected {n} numbers, got '{' '.join(words)}'")
        return v

    def geometry(block_end):
        """LAYER/RECT/POLYGON statements until END; returns shapes."""
        nonlocal i
        shapes, layer = [], None
        while True:
            if i >= len(toks):
                err(f"unterminated {block_end}")
            t, ln = toks[i]
            if t == "END":
                i += 1
                return shapes
            s = stmt()
            if s[0] == "LAYER":
                layer = s[1]
            elif s[0] in ("RECT", "POLYGON"):
                if layer is None:
                    err(f"{s[0]} before LAYER")
                w = s[1:]
                if w and w[0] == "MASK":
                    w = w[2:]
                v = nums(w)
                if (s[0] == "RECT" and len(v) != 4) or len(v) % 2 or len(v) < 4:
                    err(f"bad {s[0]} coordinates")
                shapes.append(Shape(layer, s[0], v, ln))
            # WIDTH, VIA, CLASS ... are not needed here

    while i < len(toks):
        t, ln = toks[i]
        if t == "MACRO":
            name = toks[i + 1][0]
            i += 2
            m = Macro(name, ln)
            while True:
                if i >= len(toks):
                    err(f"MACRO {name} not closed")
                t, ln = toks[i]
                if t == "END":
                    if i + 1 < len(toks) and toks[i + 1][0] == name:
                        i += 2
                        break
                    err(f"unexpected END in MACRO {name}")
                if t == "PIN":
                    p = Pin(toks[i + 1][0], ln)
                    i += 2
                    while True:
                        if i >= len(toks):
                            err(f"PIN {p.name} not closed")
                        t, _ = toks[i]
                        if t == "END":
                            if i + 1 < len(toks) and toks[i + 1][0] == p.name:
                                i += 2
                                break
                            err(f"unexpected END in PIN {p.name}")
                        if t == "PORT":
                            i += 1
                            p.shapes += geometry("PORT")
                            continue
                        s = stmt()
                        if s[0] == "DIRECTION":
                            p.direction = s[1]
                        elif s[0] == "USE":
                            p.use = s[1]
                    if p.name in m.pins:
                        err(f"PIN {p.name} twice in MACRO {name}")
                    m.pins[p.name] = p
                    continue
                if t == "OBS":
                    i += 1
                    m.obs += geometry("OBS")
                    continue
                s = stmt()
                if s[0] == "SIZE":
                    if len(s) != 4 or s[2] != "BY":
                        err("bad SIZE")
                    m.size = nums([s[1], s[3]])
                elif s[0] == "ORIGIN":
                    m.origin = nums(s[1:3], 2)
                elif s[0] == "FOREIGN":
                    m.foreign = (s[1], nums(s[2:4], 2) if len(s) >= 4 else [0.0, 0.0])
            if name in macros:
                err(f"MACRO {name} twice")
            macros[name] = m
            continue
        i += 1
    return macros
