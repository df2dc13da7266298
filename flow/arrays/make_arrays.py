#!/usr/bin/env python3
"""Writes hierarchical Magic test layouts from the library's cells:

  sandwich_<cell>.mag   tap | cell | tap, for every row cell
  abut_<k>.mag          every cell next to every other (all ordered pairs,
                        also cells flipped in x), in a normal row, a mirrored
                        row above it sharing VPWR, and a normal row above that
                        sharing VGND; taps added where the latch-up reach needs them.
                        The pair sequence is cut into pieces of about CHUNK_UM of row
                        (consecutive pieces share one cell, so every pair stays in one
                        piece), each its own layout: the DRC runs them side by side.
  taprow_fill.mag       tap | fill ... | tap with the taps at the library's maximum distance
  taprow_inv.mag        the same span filled with inverters (real diffusion)
  taprow_far.mag        inverters with the taps one tap-pitch-and-a-half apart
                        (beyond the maximum: latch-up errors expected)

usage: make_arrays.py CELLDIR OUTDIR MAX_TAP_PITCH_UM
CELLDIR holds <cell>/<cell>.mag (the committed cells/ or a damaged copy).
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec"))
import spec  # noqa: E402

LIB = spec.load().lib
TAP = f"{LIB}__tapvpwrvgnd_1"
UNIT = 0.005  # um per .mag unit (magscale 1 2)
CHUNK_UM = 400  # row length of one abutment piece (DRC time grows faster than the length)


def die(msg):
    print(f"make_arrays: error: {msg}", file=sys.stderr)
    sys.exit(1)


def cell_size(path):
    try:
        text = open(path).read()
    except OSError as e:
        die(f"{path}: {e.strerror}")
    m = re.search(r"string FIXED_BBOX 0 0 (\d+) (\d+)", text)
    if not m:
        die(f"{path}: no FIXED_BBOX property")
    return int(m.group(1)), int(m.group(2))


def euler_pairs(cells):
    """A sequence of cells in which every ordered pair (a, b), a == b included,
    stands side by side once: an Euler circuit of the complete digraph with loops."""
    out_edges = {c: list(cells) for c in cells}
    stack, seq = [cells[0]], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            seq.append(stack.pop())
    return seq[::-1]


class Writer:
    def __init__(self, sizes):
        self.sizes = sizes
        self.uses = []
        self.n = 0

    def place(self, cell, x, y, flip_x=False, mirror_y=False):
        w, h = self.sizes[cell]
        a, e = (-1, x + w) if flip_x else (1, x)
        d, f = (-1, y + h) if mirror_y else (1, y)
        self.uses.append(f"use {cell} u{self.n}\ntimestamp 0\ntransform {a} 0 {e} 0 {d} {f}\nbox 0 0 {w} {h}\n")
        self.n += 1
        return w

    def write(self, path):
        tmp = path + ".tmp"
        with open(tmp, "w") as f:
            f.write("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n")
            f.write("".join(self.uses))
            f.write("<< end >>\n")
        os.replace(tmp, path)


def row(w, seq, y, mirror, max_pitch, flip_x=False):
    """Places seq from x=0 with a tap first and whenever the next cell would
    put diffusion farther than half the maximum pitch from the last tap."""
    x, last_tap = 0, None
    for cell in [TAP] + seq + [TAP]:
        cw = w.sizes[cell][0]
        if cell != TAP and last_tap is not None and x + cw - last_tap > max_pitch // 2:
            x += w.place(TAP, x, y, mirror_y=mirror)
            last_tap = x
        if cell == TAP:
            last_tap = x + cw
        x += w.place(cell, x, y, flip_x=flip_x and cell != TAP, mirror_y=mirror)
    return x


def main():
    if len(sys.argv) != 4:
        die("usage: make_arrays.py CELLDIR OUTDIR MAX_TAP_PITCH_UM")
    celldir, outdir, max_um = sys.argv[1], sys.argv[2], float(sys.argv[3])
    # The cells whose layout the spec says is built; a missing .mag fails.
    try:
        names = spec.laid_out(celldir)
    except spec.SpecError as e:
        die(f"FAIL {e}")
    if TAP not in names:
        die(f"{celldir}: no {TAP}")
    sizes = {n: cell_size(os.path.join(celldir, n, n + ".mag")) for n in names}
    height = sizes[TAP][1]
    max_pitch = int(round(max_um / UNIT))
    os.makedirs(outdir, exist_ok=True)
    row_cells = [n for n in names if n != TAP]
    for c in row_cells:
        w = Writer(sizes)
        x = w.place(TAP, 0, 0)
        x += w.place(c, x, 0)
        w.place(TAP, x, 0)
        w.write(os.path.join(outdir, f"sandwich_{c}.mag"))
    seq = euler_pairs(names)
    chunk = int(round(CHUNK_UM / UNIT))
    pieces, start, run = [], 0, 0
    for i in range(1, len(seq)):
        run += sizes[seq[i]][0]
        if run >= chunk or i == len(seq) - 1:
            pieces.append(seq[start:i + 1])  # shares seq[i] with the next piece
            start, run = i, 0
    for k, piece in enumerate(pieces):
        w = Writer(sizes)
        row(w, piece, 0, False, max_pitch)
        row(w, piece, height, True, max_pitch, flip_x=True)       # mirrored row, shares VPWR
        row(w, piece, 2 * height, False, max_pitch)               # normal row above, shares VGND
        w.write(os.path.join(outdir, f"abut_{k}.mag"))
    print(f"abut: {len(seq) - 1} ordered pairs in {len(pieces)} pieces")
    # Rows with the taps at the maximum stated distance (tap origin to tap origin).
    tap_w = sizes[TAP][0]
    for name, filler, span in (("taprow_fill", f"{LIB}__fill_1", max_pitch),
                               ("taprow_inv", f"{LIB}__inv_1", max_pitch),
                               ("taprow_far", f"{LIB}__inv_1", max_pitch * 3 // 2)):
        if filler not in sizes:
            die(f"{celldir}: no {filler}")
        w = Writer(sizes)
        x = w.place(TAP, 0, 0)
        fw = sizes[filler][0]
        while x + fw <= span:
            x += w.place(filler, x, 0)
        while x < span:  # pad to the exact pitch with one-site fill
            x += w.place(f"{LIB}__fill_1", x, 0)
        w.place(TAP, x, 0)
        w.write(os.path.join(outdir, f"{name}.mag"))
        print(f"{name}: taps {x * UNIT:.2f} um apart")


if __name__ == "__main__":
    main()
