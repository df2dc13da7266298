#!/usr/bin/env python3
"""Writes cells/<cell>/README.md for every cell folder and the library index doc/library.md
from the project's own data: .func, hand schematic, LEF, Liberty. Deterministic (no dates).

usage: gen_docs.py --lef LEF --lib CORNER=FILE [--lib ...] [--pending "CELL ..."]
                   --index doc/library.md CELLDIR...
Every text is built first; files are written (temp + rename) only when all cells succeeded."""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from docerr import DocError, read_text  # noqa: E402
import lef as lefmod  # noqa: E402
import liberty  # noqa: E402
import schematic  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec"))
import spec  # noqa: E402

DELAY_TABLES = ("cell_rise", "cell_fall")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


def func_lines(path):
    if not os.path.exists(path):
        return []
    return [l.strip() for l in read_text(path).splitlines()
            if l.strip() and not l.strip().startswith("#")]


def ps(v):
    return f"{float(v) * 1000:.1f}"


def arcs(cellgroup):
    """[(pin, related, timing_type, table, value, slew, load)] of every timing table of a cell."""
    out = []
    for pin in liberty.children(cellgroup, "pin"):
        for t in liberty.children(pin, "timing"):
            for tab in t[3]:
                if tab[0] in DELAY_TABLES + CONSTRAINT_TABLES:
                    mp = liberty.mid_point(tab)
                    if mp:
                        out.append((pin[1][0], t[2].get("related_pin", "?"),
                                    t[2].get("timing_type", "combinational"), tab[0]) + mp)
    return out


def worst_delay(cellgroup):
    d = [float(a[4]) for a in arcs(cellgroup) if a[3] in DELAY_TABLES]
    return max(d) if d else None


def swing_lines(cell):
    """The cell's stated output swing, its rows in spec/swings.txt (figures as written), or []."""
    rows = [f"| {w.corner} | {w.pin} | {w.text[0]} | {w.text[1]} |" for w in spec.load().swing(cell)]
    if not rows:
        return []
    return ["Stated output swing (`spec/swings.txt`), judged by the functional check and "
            "accepted by every logic input of the library (`swing_accept`). The outputs are not "
            "restored to full swing: the high level is the family's (the VOH below), not VPWR.", "",
            "| Corner | Pin | VOL max (V) | VOH min (V) |", "|---|---|---|---|"] + rows + [""]


def sizing_lines(report):
    """Vx per state and IB per corner from a shsize report (schematic level), or []."""
    if not report or not os.path.exists(report):
        return []
    rows = []
    for ln in read_text(report).splitlines():
        f = [x.strip() for x in ln.strip().strip("|").split("|")]
        if len(f) == 7 and f[0] in {c.name for c in spec.load().corners}:
            rows.append(f"| {f[0]} | {f[1]} | {f[2]} | {f[3]} | {abs(float(f[6])):.2f} |")
    if not rows:
        raise DocError(f"{report}: no per-corner Vx table")
    return [f"Static operating points from the sizing run (`{os.path.basename(report)}`, schematic level, "
            "inputs at 0 / VDD, bias from biasmirror_1): Vx is the high output level; the static "
            "supply current is IB in both states.", "",
            "| Corner | Vx target (V) | Vx out low (V) | Vx out high (V) | IB (uA) |", "|---|---|---|---|---|"] + rows + [""]


def flop_lines(report):
    """Operating points of a CS flop from flow/cs/flop_vx.py (extracted), or []."""
    if not report or not os.path.exists(report):
        return []
    m = re.search(r"```flop-data\n(.*?)```", read_text(report), re.S)
    if not m:
        raise DocError(f"{report}: no flop-data block")
    gates, rows = None, []
    for ln in m.group(1).splitlines():
        f = ln.split()
        if f and f[0] == "gates":
            gates = int(f[1])
        elif f and f[0] == "corner" and len(f) == 8:
            lo1, lo2, hi1, hi2, i1, i2 = map(float, f[2:])
            rows.append(f"| {f[1]} | {lo1:.3f}..{lo2:.3f} | {hi1:.3f}..{hi2:.3f} | {i1:.1f}..{i2:.1f} |")
    if not gates or not rows:
        raise DocError(f"{report}: flop-data block without gates or corners")
    return [f"Static operating points on the extracted layout (`{os.path.basename(report)}`): {gates} CS gates, "
            "each drawing IB; bias from an extracted biasmirror_1; ranges over held states (reset/set, "
            "capture 0 and 1, clock high and low). Vx out high is the high level of that gate's output.", "",
            "| Corner | Vx out low (V) | Vx out high (V) | Static current (uA) |", "|---|---|---|---|"] + rows + [""]


def lowswing_lines(report):
    """Operating points of a CSL or CBL cell from flow/lowswing/operating_points.py (extracted), or []."""
    if not report or not os.path.exists(report):
        return []
    m = re.search(r"```lowswing-data\n(.*?)```", read_text(report), re.S)
    if not m:
        raise DocError(f"{report}: no lowswing-data block")
    rows = []
    for ln in m.group(1).splitlines():
        f = ln.split()
        if len(f) != 7 or f[0] != "corner":
            raise DocError(f"{report}: bad lowswing-data line '{ln}'")
        vol, vh1, vh2, i1, i2 = map(float, f[2:])
        rows.append(f"| {f[1]} | {vol:.3f} | {vh1:.3f}..{vh2:.3f} | {i1:.2f}..{i2:.2f} |")
    if not rows:
        raise DocError(f"{report}: empty lowswing-data block")
    return [f"Static operating points on the extracted layout (`{os.path.basename(report)}`): bias from an "
            "extracted biasmirror_1 (VBP; a CBL cell does not use it), inputs at 0 / VDD, every held "
            "state (every input combination, or reset/set and capture 0/1 with the clock high and low). "
            "The static current is the cell's own supply current in those states.", "",
            "| Corner | VOL max (V) | VOH (V) | Static current (uA) |", "|---|---|---|---|"] + rows + [""]


def cell_doc(cdir, site, macros, libs, pending, size_dir=None):
    cell = os.path.basename(os.path.normpath(cdir))
    desc, spins, devs = schematic.parse(os.path.join(cdir, cell + ".spice"), cell)
    funcs = func_lines(os.path.join(cdir, cell + ".func"))
    macro = macros.get(cell)
    if macro is None and cell not in pending:
        raise DocError(f"{cdir}: cell has no MACRO in the LEF and is not in LAYOUT_PENDING_CELLS")
    cells_in = {c: l[1].get(cell) for c, l in libs.items()}
    L = [f"# {cell}", "", desc or "(no description in the schematic)", ""]

    L += ["## Function", ""]
    if funcs:
        L += ["From `" + cell + ".func`:", "", "```"] + funcs + ["```", ""]
    else:
        L += ["No logic function (physical cell).", ""]

    L += ["## Size", ""]
    info = {"cell": cell, "func": "; ".join(funcs) or "-"}
    if macro:
        w, h = macro["size"]
        sites = w / site[0]
        info.update(size=f"{w:.3f} x {h:.3f}", sites=f"{sites:g}", area=f"{w * h:.4f}")
        L += [f"Size: {w:.3f} x {h:.3f} um ({sites:g} sites of {site[0]:.2f} x {site[1]:.2f} um), "
              f"area {w * h:.4f} um^2 (LEF SIZE).", ""]
        L += ["Layout picture: `make png` writes `build/png/" + cell + ".png` (build/ is not committed).", ""]
    else:
        info.update(size="layout pending", sites="-", area="-")
        L += ["Size: layout pending (listed in LAYOUT_PENDING_CELLS; no LEF macro yet).", ""]

    L += ["## Pins", ""]
    if macro:
        L += ["Direction and use from the LEF; capacitance (pF) from Liberty.", ""]
        pins = macro["pins"]
    else:
        outs = {f.split("=")[0].strip() for f in funcs if "=" in f and not f.startswith("ff ")}
        words = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", " ".join(funcs)))
        L += ["Layout pending: pins from the schematic, signal direction from the .func.", ""]
        pins = [(p, "OUTPUT" if p in outs else "INPUT" if p in words else "-",
                 "SIGNAL" if p in outs | words else "supply/bias") for p in spins]
    head = "| Pin | Direction | Use |" + "".join(f" Cap {c} |" for c in libs)
    L += [head, "|" + "---|" * (3 + len(libs))]
    for name, d, u in pins:
        caps = []
        for c in libs:
            g = cells_in[c]
            p = [x for x in liberty.children(g, "pin") if x[1] == [name]] if g else []
            caps.append(p[0][2].get("capacitance", "-") if p else "-")
        L.append(f"| {name} | {d or '-'} | {u or '-'} |" + "".join(f" {x} |" for x in caps))
    L.append("")
    uses_vbp = any("VBP" in (x["d"], x["g"], x["s"], x["b"]) for x in devs)
    if "VBP" in spins:
        L += ["VBP: " + ("bias input, used by " + ", ".join(x["name"] for x in devs if "VBP" in
                                                            (x["d"], x["g"], x["s"], x["b"]))
                         if uses_vbp else "not used by any device (the track only runs through for abutment)" if devs
                         else "feed-through track only (no devices)") + ".", ""]

    L += ["## Devices", "", f"From the hand schematic `{cell}.spice` ({len(devs)} devices).", ""]
    flagged = [x for x in devs if x["model"] not in schematic.STANDARD_MODELS]
    if devs:
        L += ["| Device | Model | D | G | S | B | W (um) | L (um) | Note |", "|---|---|---|---|---|---|---|---|---|"]
        for x in devs:
            extra = " ".join(f"{k}={v}" for k, v in sorted(x["params"].items()) if k not in ("w", "l"))
            note = ("**non-standard device**" if x in flagged else "") + (" " + extra if extra else "")
            L.append(f"| {x['name']} | {x['model']} | {x['d']} | {x['g']} | {x['s']} | {x['b']} | "
                     f"{x['params'].get('w', '-')} | {x['params'].get('l', '-')} | {note.strip()} |")
        L.append("")
    if flagged:
        jf = os.path.join(cdir, "vt_justification.md")
        if not os.path.exists(jf):
            raise DocError(f"{jf}: missing; {cell} uses {flagged[0]['model']} ({flagged[0]['name']}), "
                           "which needs a hand-written threshold-voltage justification")
        L += ["## Threshold-voltage justification", "",
              "Devices other than nfet_01v8/pfet_01v8: " + ", ".join(x["name"] for x in flagged) + ".", "",
              read_text(jf).strip(), ""]

    short = cell.split("__", 1)[-1]
    bias = (swing_lines(cell) + sizing_lines(os.path.join(size_dir, f"size_{short}.md") if size_dir else None)
            + flop_lines(os.path.join(size_dir, f"cs_flop_{short}.md") if size_dir else None)
            + lowswing_lines(os.path.join(size_dir, f"lowswing_{short}.md") if size_dir else None))
    if bias:
        L += ["## Bias and output swing", ""] + bias
    L += ["## Timing and power", ""]
    have = [c for c in libs if cells_in[c] is not None]
    if not have:
        L += ["Not characterised yet (the cell is in no Liberty file).", ""]
    else:
        L += ["Middle point of each Liberty table, in ps; leakage in nW. Index 1 is the input slew "
              "(for a constraint, the constrained pin's slew), index 2 the output load (for a "
              "constraint, the clock's slew); a one-value table has neither.", ""]
        L += ["| Corner | Leakage (nW) |", "|---|---|"]
        L += [f"| {c} | {cells_in[c][2].get('cell_leakage_power', '-')} |" for c in have] + [""]
        per = {c: arcs(cells_in[c]) for c in have}
        keys = sorted({a[:4] for c in have for a in per[c]})
        if keys:
            L += ["| Pin | Related | Type | Table | Index 1 (ns) | Index 2 (pF or ns) |" + "".join(f" {c} |" for c in have),
                  "|" + "---|" * (6 + len(have))]
            for k in keys:
                vals = {c: next((a for a in per[c] if a[:4] == k), None) for c in have}
                ref = next(v for v in vals.values() if v)
                L.append(f"| {k[0]} | {k[1]} | {k[2]} | {k[3]} | {ref[5]} | {ref[6]} |"
                         + "".join(f" {ps(vals[c][4]) if vals[c] else '-'} |" for c in have))
            L.append("")
        else:
            L += ["No timing arcs.", ""]
    # The index's delay column: the typical corner's Liberty (spec/corners.txt), labelled by section.
    tt = spec.load().typical().section
    tt = tt if tt in libs else None
    wd = worst_delay(cells_in[tt]) if tt and cells_in[tt] is not None else None
    info["tt"] = ps(wd) if wd is not None else "-"
    L += ["_Generated by flow/doc/gen_docs.py (`make docs`); do not edit._", ""]
    return cell, "\n".join(L), info


def index_doc(infos, libname):
    tt = spec.load().typical().section
    L = [f"# {libname} cell library", "",
         "One folder per cell under `cells/`, each with a README. Size and area from the LEF; "
         f"{tt} delay is the largest middle-table-point cell delay (ps) over the cell's arcs.", "",
         f"| Cell | Function | Size (um) | Sites | Area (um^2) | {tt} delay (ps) |", "|---|---|---|---|---|---|"]
    for i in infos:
        L.append(f"| [{i['cell']}](../cells/{i['cell']}/README.md) | `{i['func']}` | {i['size']} | "
                 f"{i['sites']} | {i['area']} | {i['tt']} |")
    L += ["", "_Generated by flow/doc/gen_docs.py (`make docs`); do not edit._", ""]
    return "\n".join(L)


def write(path, text):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--lef", required=True)
    ap.add_argument("--lib", action="append", default=[], help="CORNER=FILE")
    ap.add_argument("--pending", default="")
    ap.add_argument("--index", required=True)
    ap.add_argument("--libname", default="sky130_sh_sc_12t")
    ap.add_argument("--size-reports", help="folder of shsize reports size_<gate>.md")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args()
    try:
        site, macros = lefmod.parse(a.lef)
        libs = {}
        for spec in a.lib:
            corner, _, path = spec.partition("=")
            libs[corner] = (path, liberty.parse(path))
        docs, infos = [], []
        dirs = sorted(a.cells, key=os.path.basename)
        for n, d in enumerate(dirs, 1):
            cell, text, info = cell_doc(d, site, macros, libs, set(a.pending.split()), a.size_reports)
            print(f"docs: cell {n} of {len(dirs)}: {cell}")
            docs.append((os.path.join(d, "README.md"), text))
            infos.append(info)
        docs.append((a.index, index_doc(infos, a.libname)))
        for path, text in docs:
            write(path, text)
    except (DocError, spec.SpecError) as e:
        print(f"gen_docs: {e}", file=sys.stderr)
        return 1
    print(f"docs: wrote {len(docs) - 1} READMEs and {a.index}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
