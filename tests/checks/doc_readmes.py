#!/usr/bin/env python3
"""Every cell folder has a README.md that names the cell and states the size the LEF gives
(um and sites), or 'layout pending' when the LEF has no macro for the cell.
Reads the LEF with the checks' own reader, not the doc generator's.
usage: doc_readmes.py CELLS_DIR LEF"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lefparse  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "flow", "spec"))
import spec  # noqa: E402


def main(cells_dir, lef):
    try:
        macros = lefparse.parse(lef)
        m = re.search(r"SITE\s+\S+.*?SIZE\s+([\d.]+)\s+BY", open(lef).read(), re.S)
    except (lefparse.LefError, OSError) as e:
        print(f"doc_readmes: {e}")
        return 1
    if not m:
        print(f"doc_readmes: {lef}: no SITE SIZE")
        return 1
    site_w = float(m.group(1))
    cells = sorted(d for d in os.listdir(cells_dir) if os.path.isdir(os.path.join(cells_dir, d)))
    if not cells:
        print(f"doc_readmes: {cells_dir}: no cell folders")
        return 1
    bad = 0
    try:
        s = spec.load()
        want = sorted(c.name for c in s.cells if c.has("datasheet"))
    except spec.SpecError as e:
        print(f"doc_readmes: {e}")
        return 1
    for cell in want:
        if cell not in cells:
            print(f"doc_readmes: {cells_dir}/{cell}: missing, but spec/cells.txt says its datasheet is built")
            bad += 1
    for cell in cells:
        if cell not in want:
            print(f"doc_readmes: {cells_dir}/{cell}: a cell folder whose datasheet spec/cells.txt does not list")
            bad += 1
            continue
        path = os.path.join(cells_dir, cell, "README.md")
        try:
            text = open(path).read()
        except OSError as e:
            print(f"doc_readmes: {path}: cannot read ({e.strerror})")
            bad += 1
            continue
        if not text.startswith(f"# {cell}\n"):
            print(f"doc_readmes: {path}: does not start with the heading '# {cell}'")
            bad += 1
        size = re.search(r"^Size: ([\d.]+) x ([\d.]+) um \((\d+) sites", text, re.M)
        if not s.cell(cell).has("lef"):
            if not re.search(r"^Size: layout pending", text, re.M):
                print(f"doc_readmes: {path}: spec/cells.txt has {cell}'s LEF pending, but the README does not "
                      "say 'layout pending'")
                bad += 1
            continue
        if cell not in macros:
            print(f"doc_readmes: {lef}: no MACRO {cell}, but spec/cells.txt says its LEF view is built")
            bad += 1
            continue
        w, h = macros[cell].size
        if not size:
            print(f"doc_readmes: {path}: no 'Size: W x H um (N sites' line")
            bad += 1
        elif (abs(float(size.group(1)) - w) > 5e-4 or abs(float(size.group(2)) - h) > 5e-4
              or int(size.group(3)) != round(w / site_w)):
            print(f"doc_readmes: {path}: size {size.group(1)} x {size.group(2)} um, {size.group(3)} sites; "
                  f"LEF says {w:.3f} x {h:.3f} um, {round(w / site_w)} sites")
            bad += 1
    if bad:
        print(f"doc_readmes: {bad} problem(s) in {len(cells)} cell READMEs")
        return 1
    print(f"doc_readmes: {len(cells)} cell READMEs name their cell and match the LEF size")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: doc_readmes.py CELLS_DIR LEF")
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
