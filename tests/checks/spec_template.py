#!/usr/bin/env python3
"""The template the generator draws equals the brief's: `shgen template` against spec/library.txt
for every figure of the row template (tracks, track pitch, row height, site width, rail width,
VBP track). Lengths are compared in nm (the tool's unit), counts exactly; the track counts are
the tool's geometry (row height over track pitch, VBP centre over the first track), not its labels.
usage: spec_template.py [--spec ROOT] [--shgen PATH]   (ROOT holds spec/; default $SH_SPEC_ROOT,
       else this repository). Exit 0 equal, 1 a figure differs (one line each, naming it),
       2 bad input (one line naming the file and cause)."""
import argparse
import os
import subprocess
import sys

REPO = os.environ.get("REPO", os.getcwd())
sys.path.insert(0, os.path.join(REPO, "flow", "spec"))
import spec  # noqa: E402

# figure in library.txt -> its unit there ("-": a count)
FIGURES = {"tracks": "-", "track_pitch": "um", "row_height": "um", "site_width": "um",
           "rail_width": "um", "vbp_track": "-"}


class CheckError(Exception):
    pass


def nm(text, where):
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise CheckError(f"{where}: {text!r} is not a length")


def template(shgen):
    """{figure: value} from `shgen template`: lengths in nm, counts as integers."""
    if not os.access(shgen, os.X_OK):
        raise CheckError(f"{shgen}: missing (run make tool)")
    p = subprocess.run([shgen, "template"], capture_output=True, text=True)
    if p.returncode:
        raise CheckError(f"{shgen} template: exit {p.returncode}: {(p.stderr or p.stdout).strip()[:200]}")
    rows = {}
    for ln in p.stdout.splitlines():
        f = [x.strip() for x in ln.strip().strip("|").split("|")]
        if len(f) == 3:
            rows[f[0]] = f[1]

    def row(label, n):
        key = next((k for k in rows if k.startswith(label)), None)
        v = [nm(x, f"{shgen} template: {key}") for x in rows[key].split(" / ")] if key else []
        if len(v) != n:
            raise CheckError(f"{shgen} template: no row '{label}' with {n} figure(s)")
        return v

    height, = row("row height", 1)
    pitch, first = row("track pitch / first track", 2)
    site, = row("SITE width", 1)
    rail, = row("VPWR/VGND met1 rail width", 1)
    vbp, _ = row("VBP met1 track centre / width", 2)
    # A count is only a count on the grid: off it the figure is a fraction, which differs.
    return {"tracks": height / pitch, "track_pitch": pitch, "row_height": height, "site_width": site,
            "rail_width": rail, "vbp_track": (vbp - first) / pitch}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--spec", help="a folder holding spec/ (default $SH_SPEC_ROOT, else this repository)")
    ap.add_argument("--shgen", default=os.path.join(os.environ.get("BUILD", os.path.join(REPO, "build")), "tool", "shgen"))
    a = ap.parse_args()
    try:
        s = spec.load(a.spec)
        lib = os.path.join(s.dir, "library.txt")
        want = {}
        for fig, unit in FIGURES.items():
            if fig not in s.library:
                raise CheckError(f"{lib}: no row {fig}")
            value, u = s.library[fig]
            if u != unit:
                raise CheckError(f"{lib}: {fig} in {u}, expected {unit}")
            want[fig] = nm(value, f"{lib}: {fig}") if unit == "um" else int(value)
        got = template(a.shgen)
    except (CheckError, spec.SpecError, ValueError) as e:
        print(f"spec_template: {e}")
        return 2
    bad = 0
    for fig, unit in FIGURES.items():
        g = got[fig]
        shown = f"{g / 1000:.3f} um" if unit == "um" else f"{g:g}"
        spec_shown = f"{want[fig] / 1000:.3f} um" if unit == "um" else str(want[fig])
        if g != want[fig]:
            bad += 1
            print(f"spec_template: {fig}: {lib} says {spec_shown}, shgen template gives {shown}")
    if bad:
        print(f"spec_template: {bad} figure(s) of the template differ from {lib}")
        return 1
    print("spec_template: shgen template equals " + lib + ": "
          + ", ".join(f"{f} {s.library[f][0]}" for f in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
