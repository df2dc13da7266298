#!/usr/bin/env python3
"""VBP abutment: one row holding taps at both ends, one biasmirror_1 and every other row cell
once (fill and tap cells included, in the middle of the row), abutted. Magic extracts the row hierarchically; every cell instance's VBP
port must be on one net, and that net must be driven by the row's single biasmirror_1 (the
only instance whose VBP is a device terminal on the p diffusion of its diode). The VBP gate
count on the net (the CS cells' M5 fingers) is printed.

usage: vbp_row.py CELLDIR OUTDIR [--gap-after CELL]
--gap-after (planted fault): leaves one empty site after CELL, which breaks the track.
Exit 0 one driven net, 1 the track is broken or undriven, 2 bad input or tool failure."""
import argparse
import os
import re
import subprocess
import sys

REPO = os.environ.get("REPO", os.getcwd())
sys.path.insert(0, os.path.join(REPO, "flow", "arrays"))
import make_arrays as ma  # noqa: E402

LIB = ma.LIB
MIRROR = f"{LIB}__biasmirror_1"
SITE = 92  # 0.46 um in .mag units


def die(msg, code=2):
    print(f"vbp_row: {msg}")
    sys.exit(code)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("celldir")
    ap.add_argument("outdir")
    ap.add_argument("--gap-after")
    a = ap.parse_args()
    celldir, out = os.path.abspath(a.celldir), os.path.abspath(a.outdir)
    os.makedirs(out, exist_ok=True)
    # The cells whose layout the spec says is built (layout-pending ones have nothing to place);
    # a missing .mag fails.
    try:
        cells = ma.spec.laid_out(celldir)
    except ma.spec.SpecError as e:
        die(f"FAIL {e}", 1)
    sizes = {c: ma.cell_size(os.path.join(celldir, c, c + ".mag")) for c in cells}
    if MIRROR not in cells:
        die(f"{celldir}/{MIRROR}: missing (a row needs its bias cell)")
    if a.gap_after and f"{LIB}__{a.gap_after}" not in cells:
        die(f"{celldir}: no cell {a.gap_after} for --gap-after")
    # The bias cell first, then every other cell; a tap in the middle too, so that the
    # device-less cells (tap, fill) stand between cells with devices.
    rest = [c for c in cells if c not in (MIRROR, ma.TAP)]
    seq = [MIRROR] + rest[:len(rest) // 2] + [ma.TAP] + rest[len(rest) // 2:] + [ma.TAP]
    w = ma.Writer(sizes)
    x = w.place(ma.TAP, 0, 0)
    for c in seq:
        x += w.place(c, x, 0)
        if a.gap_after and c == f"{LIB}__{a.gap_after}":
            x += SITE
    w.write(os.path.join(out, "vbp_row.mag"))
    tcl = os.path.join(out, "extract.tcl")
    with open(tcl, "w") as f:
        f.write("".join(f"addpath {os.path.join(celldir, c)}\n" for c in cells))
        f.write(f"addpath {out}\nload vbp_row\nextract do local\nextract all\next2spice lvs\next2spice hierarchy on\n"
                f"ext2spice -o {out}/vbp_row.spice\nquit -noprompt\n")
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, tcl], cwd=out, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    net = os.path.join(out, "vbp_row.spice")
    if p.returncode or not os.path.exists(net):
        die(f"magic extraction failed (see {out}): {(p.stderr or p.stdout).strip().splitlines()[-1:]}")
    text = open(net).read()
    # Port order of every cell's subckt, then the top-level instance lines.
    ports = {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.M)}
    joined = re.sub(r"\n\+", " ", text)
    top = re.search(r"^\.subckt\s+vbp_row\b[^\n]*\n(.*?)^\.ends", joined, re.M | re.S)
    body = top.group(1) if top else joined  # a top cell may be written without a .subckt
    vbp = {}
    for ln in body.splitlines():
        f = ln.split()
        if not f or f[0][0] not in "xX" or f[-1] not in ports:
            continue
        pr = ports[f[-1]]
        conn = dict(zip(pr, f[1:1 + len(pr)]))
        if "VBP" in conn:
            vbp[f[0]] = (f[-1], conn["VBP"])
    want = len([c for c in seq if c in ports])  # device-less cells are not instances
    if len(vbp) != want:
        die(f"{net}: {len(vbp)} cell instances with a VBP port, expected {want}")
    nets = {}
    for inst, (cell, n) in vbp.items():
        nets.setdefault(n, []).append(cell.split("__", 1)[-1])
    drivers = [i for i, (c, _) in vbp.items() if c == MIRROR]
    gates = sum(len(re.findall(r"^X\S*\s+\S+\s+VBP\s", re.search(
        rf"^\.subckt\s+{c}\b.*?^\.ends", text, re.M | re.S).group(0), re.M)) for c, _ in vbp.values()
        if re.search(rf"^\.subckt\s+{c}\b", text, re.M))
    print(f"vbp_row: {len(vbp)} cells in one row, {len(nets)} VBP net(s); {len(drivers)} bias cell; "
          f"{gates} VBP gate fingers")
    if len(nets) != 1:
        for n, cs in nets.items():
            print(f"  net {n}: {' '.join(cs)}")
        die("FAIL: the VBP track is broken along the row", 1)
    if len(drivers) != 1:
        die(f"FAIL: {len(drivers)} bias cells on the row's VBP net (one expected)", 1)
    print("vbp_row: the VBP track runs unbroken through every cell and the single biasmirror_1 drives it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
