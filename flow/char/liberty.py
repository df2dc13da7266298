"""Minimal Liberty reader (groups, simple and complex attributes) and NLDM bilinear
interpolation, shared by the characterisation report and checks. Reads this library's
files and the kit's; not a full Liberty implementation."""
import bisect
import re

_TOK = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+)', re.S)


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs = {}      # simple `a : v;` -> v ; complex `a(x, y);` -> [x, y]
        self.groups = []

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        g = self.sub(kind, name)
        if len(g) != 1:
            raise LibertyError(f"expected one {kind}({name or ''}) in {self.kind}({','.join(self.args)}), found {len(g)}")
        return g[0]


def _tokens(text, path):
    pos = 0
    out = []
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise LibertyError(f"{path}: cannot tokenise at offset {pos}")
        if m.group(1) is not None:
            out.append(("s", m.group(1)[1:-1]))
        elif m.group(2) is not None:
            out.append(("p", m.group(2)))
        elif m.group(3) is not None:
            out.append(("w", m.group(3)))
        pos = m.end()
    return out


def parse(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise LibertyError(f"{path}: cannot read ({e.strerror})")
    t = _tokens(text, path)
    i = 0

    def expect(p):
        nonlocal i
        if i >= len(t) or t[i] != ("p", p):
            got = t[i][1] if i < len(t) else "end of file"
            raise LibertyError(f"{path}: expected '{p}', got '{got}'")
        i += 1

    def body(g):
        nonlocal i
        while True:
            if i >= len(t):
                raise LibertyError(f"{path}: unexpected end of file inside {g.kind}")
            if t[i] == ("p", "}"):
                i += 1
                return
            name = t[i][1]
            i += 1
            if t[i] == ("p", ":"):
                i += 1
                val = []
                while t[i] != ("p", ";"):
                    val.append(t[i][1])
                    i += 1
                    if i >= len(t):
                        raise LibertyError(f"{path}: missing ';' after {name}")
                i += 1
                g.attrs[name] = " ".join(val)
            elif t[i] == ("p", "("):
                i += 1
                args = []
                while t[i] != ("p", ")"):
                    if t[i] != ("p", ","):
                        args.append(t[i][1])
                    i += 1
                    if i >= len(t):
                        raise LibertyError(f"{path}: missing ')' after {name}")
                i += 1
                if i < len(t) and t[i] == ("p", "{"):
                    i += 1
                    sg = Group(name, args)
                    body(sg)
                    g.groups.append(sg)
                else:
                    if i < len(t) and t[i] == ("p", ";"):
                        i += 1
                    g.attrs[name] = args
            else:
                raise LibertyError(f"{path}: unexpected '{t[i][1]}' after {name}")

    if len(t) < 4 or t[0][1] != "library":
        raise LibertyError(f"{path}: not a Liberty library")
    i = 1
    expect("(")
    lib = Group("library", [t[i][1]])
    i += 1
    expect(")")
    expect("{")
    body(lib)
    return lib


def nums(s):
    return [float(x) for x in s.replace("\\", " ").split(",") if x.strip()]


class Table:
    """An NLDM table (index_1 = slew, index_2 = load), indices from the table or its template."""

    def __init__(self, lib, g):
        tmpl = None
        if g.args and g.args[0] != "scalar":
            for kind in ("lu_table_template", "power_lut_template"):
                tt = lib.sub(kind, g.args[0])
                if tt:
                    tmpl = tt[0]
        def idx(k):
            if k in g.attrs:
                return nums(g.attrs[k][0])
            if tmpl is not None and k in tmpl.attrs:
                return nums(tmpl.attrs[k][0])
            raise LibertyError(f"table {g.kind} has no {k}")
        self.i1, self.i2 = idx("index_1"), idx("index_2")
        self.v = [nums(r) for r in g.attrs["values"]]
        if len(self.v) != len(self.i1) or any(len(r) != len(self.i2) for r in self.v):
            raise LibertyError(f"table {g.kind}: values are not {len(self.i1)}x{len(self.i2)}")

    def at(self, x, y):
        """Bilinear interpolation (linear extrapolation outside), as STA tools do."""
        def seg(ax, v):
            k = min(max(bisect.bisect_right(ax, v) - 1, 0), len(ax) - 2)
            return k, (v - ax[k]) / (ax[k + 1] - ax[k])
        i, fx = seg(self.i1, x)
        j, fy = seg(self.i2, y)
        v = self.v
        return ((1 - fx) * (1 - fy) * v[i][j] + fx * (1 - fy) * v[i + 1][j]
                + (1 - fx) * fy * v[i][j + 1] + fx * fy * v[i + 1][j + 1])


def cells(lib):
    return {c.args[0]: c for c in lib.sub("cell")}


def arcs(lib, cell):
    """[(input, output, timing group)] of a cell."""
    out = []
    for p in cell.sub("pin"):
        for tg in p.sub("timing"):
            out.append((tg.attrs.get("related_pin", ""), p.args[0], tg))
    return out
