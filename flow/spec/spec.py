#!/usr/bin/env python3
"""The one reader of spec/ (the brief as data) for the Python flow, the checks, the Makefile
(flow/spec.mk) and CMake (tests/spec.cmake), which call its command line.

usage: spec.py lib
       spec.py corners [--use USE] [--role ROLE] [--field FIELD]
       spec.py cells [--release R] [--kind K] [--with VIEW] [--without VIEW] [--full]
       spec.py cell NAME FIELD
       spec.py block KEY
       spec.py swings [--full]        the reduced-swing cells (rows in swings.txt)
Each command prints its answer on one line, names separated by spaces. A malformed spec file
gives one line naming the file, the line and the cause, and exit 2.
"""
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
VIEWS = ("schematic", "cdl", "mag", "lef", "liberty", "verilog", "datasheet")
KINDS = ("logic", "flop", "tie", "physical", "bias")


class SpecError(Exception):
    pass


def rows(path, ncols, text=False):
    """Rows of a spec file: `ncols` whitespace columns, then free text after `|` if `text`."""
    out = []
    try:
        with open(path) as f:
            lines = f.readlines()
    except OSError as e:
        raise SpecError(f"{path}: cannot read ({e.strerror})")
    for i, ln in enumerate(lines, 1):
        body, _, rest = ln.partition("|") if text else (ln, "", "")
        body = body.split("#", 1)[0].split()
        if not body:
            continue
        if len(body) != ncols:
            raise SpecError(f"{path}:{i}: expected {ncols} columns, found {len(body)}")
        out.append((i, body, rest.strip()))
    return out


class Corner:
    def __init__(self, f, where):
        self.name, self.section = f[0], f[1]
        try:
            self.temp, self.vdd = float(f[2]), float(f[3])
        except ValueError:
            raise SpecError(f"{where}: temperature and VDD must be numbers")
        self.rc, self.role, self.uses = f[4], f[5], set(f[6].split(","))


class Swing:
    """A reduced-swing cell's stated output levels on one pin at one corner (volts). `text` keeps
    the two figures as written, for the datasheets."""
    def __init__(self, f, where):
        self.cell, self.corner, self.pin = f[:3]
        self.where = where
        try:
            self.vol_max, self.voh_min = float(f[3]), float(f[4])
        except ValueError:
            raise SpecError(f"{where}: vol_max and voh_min must be numbers")
        if self.vol_max >= self.voh_min:
            raise SpecError(f"{where}: vol_max {f[3]} is not below voh_min {f[4]}")
        self.text = (f[3], f[4])


class Cell:
    def __init__(self, lib, f, where, why=""):
        self.short, self.style, self.function, self.kind, self.release = f[:5]
        self.why = why  # why the pending views are not built
        self.name = f"{lib}__{self.short}"
        if self.kind not in KINDS:
            raise SpecError(f"{where}: kind {self.kind!r} is not one of {', '.join(KINDS)}")
        p = f[5]
        self.pending = set(VIEWS) if p == "all" else set() if p == "-" else set(p.split(","))
        bad = self.pending - set(VIEWS)
        if bad:
            raise SpecError(f"{where}: unknown view(s) {', '.join(sorted(bad))} (views: {', '.join(VIEWS)})")

    def has(self, view):
        """The spec says this view is built (so it must exist and pass its checks)."""
        return view not in self.pending


class Spec:
    def __init__(self, root=ROOT):
        d = os.path.join(root, "spec")
        self.dir = d
        self.library = {r[0]: (r[1], r[2]) for _, r, _ in rows(os.path.join(d, "library.txt"), 3, text=True)}
        if "library" not in self.library:
            raise SpecError(f"{d}/library.txt: no `library` row")
        self.lib = self.library["library"][0]
        p = os.path.join(d, "corners.txt")
        self.corners = [Corner(r, f"{p}:{i}") for i, r, _ in rows(p, 7)]
        p = os.path.join(d, "cells.txt")
        self.cells = [Cell(self.lib, r, f"{p}:{i}", t) for i, r, t in rows(p, 6, text=True)]
        self.views = {r[0]: r[1].split(",") for _, r, _ in rows(os.path.join(d, "views.txt"), 2)}
        missing = set(VIEWS) - set(self.views)
        if missing:
            raise SpecError(f"{d}/views.txt: no row for {', '.join(sorted(missing))}")
        self.usecases = [(r[0], r[1].split(","), t) for _, r, t in rows(os.path.join(d, "usecases.txt"), 2, text=True)]
        self.faults = [(r[0], r[1], t) for _, r, t in rows(os.path.join(d, "faults.txt"), 2, text=True)]
        self.figures = [(r[0], r[1], r[2], r[3], r[4], t) for _, r, t in rows(os.path.join(d, "figures.txt"), 5, text=True)]
        self.block = {r[0]: (r[1], r[2]) for _, r, _ in rows(os.path.join(d, "block.txt"), 3, text=True)}
        p = os.path.join(d, "budgets.txt")
        self.budgets = {}  # kind of stage (the cost table's) -> CPU-s
        cpu_figures = {f[0]: f[2] for f in self.figures if f[3] == "CPU-s"}
        for i, r, _ in rows(p, 2, text=True):
            if r[0] in self.budgets:
                raise SpecError(f"{p}:{i}: a second row for {r[0]}")
            v = r[1]
            if v.startswith("figure:"):
                if v[len("figure:"):] not in cpu_figures:
                    raise SpecError(f"{p}:{i}: {v}: figures.txt has no figure of that name in CPU-s")
                v = cpu_figures[v[len("figure:"):]]
            try:
                self.budgets[r[0]] = float(v)
            except ValueError:
                raise SpecError(f"{p}:{i}: the budget must be a number of CPU-s or figure:NAME")
        p = os.path.join(d, "widths.txt")
        self.widths = {}  # cell (short name) -> the most sites its layout may take
        for i, r, _ in rows(p, 2, text=True):
            if r[0] not in {c.short for c in self.cells}:
                raise SpecError(f"{p}:{i}: cell {r[0]} is not in cells.txt")
            try:
                self.widths[r[0]] = int(r[1])
            except ValueError:
                raise SpecError(f"{p}:{i}: sites must be a whole number")
        p = os.path.join(d, "swings.txt")
        self.swings, seen = [], set()
        corners, cells = {c.name for c in self.corners}, {c.short for c in self.cells}
        for i, r, _ in rows(p, 5):
            w = Swing(r, f"{p}:{i}")
            if w.corner not in corners:
                raise SpecError(f"{p}:{i}: corner {w.corner} is not in corners.txt")
            if w.cell not in cells:
                raise SpecError(f"{p}:{i}: cell {w.cell} is not in cells.txt")
            if (w.cell, w.corner, w.pin) in seen:
                raise SpecError(f"{p}:{i}: a second row for {w.cell} {w.pin} at {w.corner}")
            seen.add((w.cell, w.corner, w.pin))
            self.swings.append(w)

    def corners_for(self, use=None, role=None):
        # A step no corner names is a misspelling (it would select no corner at all).
        uses = set().union(*(c.uses for c in self.corners))
        if use is not None and use not in uses:
            raise SpecError(f"{self.dir}/corners.txt: no corner is used by {use!r} (uses: {', '.join(sorted(uses))})")
        return [c for c in self.corners if (use is None or use in c.uses) and (role is None or c.role == role)]

    def typical(self):
        t = self.corners_for(role="typical")
        if len(t) != 1:
            raise SpecError(f"{self.dir}/corners.txt: needs exactly one corner of role typical, has {len(t)}")
        return t[0]

    def corner(self, name):
        for c in self.corners:
            if c.name == name:
                return c
        raise SpecError(f"{self.dir}/corners.txt: no corner {name}")

    def swing_cells(self):
        """The reduced-swing cells (short names), in the order of swings.txt."""
        return list(dict.fromkeys(w.cell for w in self.swings))

    def swing(self, name):
        """A cell's stated swing rows (full or short name), in file order; [] for a full-swing cell."""
        short = name[len(self.lib) + 2:] if name.startswith(self.lib + "__") else name
        return [w for w in self.swings if w.cell == short]

    def cell(self, name):
        for c in self.cells:
            if name in (c.name, c.short):
                return c
        raise SpecError(f"{self.dir}/cells.txt: no cell {name}")


def laid_out(celldir, s=None):
    """Full names of the spec's cells whose layout is built, sorted. Every one must have
    CELLDIR/<cell>/<cell>.mag: a missing one is a SpecError naming it (never a silent skip)."""
    s = s or load()
    names = sorted(c.name for c in s.cells if c.has("mag"))
    missing = [n for n in names if not os.path.isfile(os.path.join(celldir, n, n + ".mag"))]
    if missing:
        raise SpecError(f"{celldir}/{missing[0]}/{missing[0]}.mag: missing, but spec/cells.txt says its "
                        f"layout is built" + (f" ({len(missing) - 1} more)" if len(missing) > 1 else ""))
    return names


_cached = None


def load(root=None):
    """The spec under `root`, else under $SH_SPEC_ROOT (a planted copy), else this repository's."""
    global _cached
    root = root or os.environ.get("SH_SPEC_ROOT") or ROOT
    if root != ROOT:
        return Spec(root)
    if _cached is None:
        _cached = Spec(root)
    return _cached


def main(argv):
    if not argv:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    cmd, args = argv[0], argv[1:]
    opts, pos = {}, []
    i = 0
    while i < len(args):
        if args[i] == "--full":
            opts["full"] = True
            i += 1
        elif args[i].startswith("--") and i + 1 < len(args):
            opts[args[i][2:]] = args[i + 1]
            i += 2
        else:
            pos.append(args[i])
            i += 1
    try:
        s = load()
        if cmd == "lib":
            out = [s.lib]
        elif cmd == "corners":
            cs = s.corners_for(opts.get("use"), opts.get("role"))
            out = [str(getattr(c, opts.get("field", "name"))) for c in cs]
        elif cmd == "cells":
            cs = [c for c in s.cells
                  if ("release" not in opts or c.release == opts["release"])
                  and ("kind" not in opts or c.kind == opts["kind"])
                  and ("with" not in opts or c.has(opts["with"]))
                  and ("without" not in opts or not c.has(opts["without"]))]
            out = [c.name if opts.get("full") else c.short for c in cs]
        elif cmd == "cell" and len(pos) == 2:
            v = getattr(s.cell(pos[0]), pos[1], None)
            if v is None:
                raise SpecError(f"no field {pos[1]} for a cell")
            out = [",".join(sorted(v)) if isinstance(v, set) else str(v)]
        elif cmd == "swings":
            out = [f"{s.lib}__{c}" if opts.get("full") else c for c in s.swing_cells()]
        elif cmd == "block" and len(pos) == 1:
            if pos[0] not in s.block:
                raise SpecError(f"{s.dir}/block.txt: no key {pos[0]}")
            out = [s.block[pos[0]][0]]
        else:
            print(f"spec.py: unknown command {' '.join(argv)}", file=sys.stderr)
            return 2
    except SpecError as e:
        print(f"spec: {e}", file=sys.stderr)
        return 2
    print(" ".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
