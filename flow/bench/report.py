#!/usr/bin/env python3
"""Clock-to-Q report of one corner: our flops beside the kit's, from the bench results.

  report.py --corner C --dir BUILD/bench/C --md OUT.md --csv OUT.csv
            [--kit-lib sky130_fd_sc_hd] CELL...

Reads, per our CELL (e.g. sky130_sh_sc_12t__dfrtp_1, kit counterpart: the same name after
'__' in --kit-lib, without a style prefix cs_/csl_/cbl_):
  DIR/ours/CELL.csv     bench result of our cell (source: extracted or schematic)
  DIR/ours/CELL.skip    one-line note when our cell was not benched (netlist missing)
  DIR/kit/KIT.csv       the kit cell from the kit's SPICE netlist (pre-layout)
  DIR/kitext/KIT.csv    the kit cell from its own layout extracted with C (as ours are)
  DIR/kit*/KIT.skip     note when the kit has no such cell / layout
The ratio column compares like with like: our schematic against the kit SPICE, our
extraction against the kit extraction.
"""
import argparse
import csv
import io
import os
import sys
import tempfile

KEY = ("arc", "from", "to", "edge", "load_ff")


class ReportError(Exception):
    pass


# Style prefixes of the low-noise families: their kit counterpart is the plain function.
STYLES = ("cs_", "csl_", "cbl_")


def kit_function(cell):
    """'sky130_sh_sc_12t__cs_dfbbp_1' -> 'dfbbp_1': the kit cell of the same function."""
    f = cell.split("__", 1)[-1]
    for s in STYLES:
        if f.startswith(s):
            return f[len(s):]
    return f

def read(path):
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise ReportError(f"{path}: cannot read ({e.strerror})")
    for r in rows:
        if any(k not in r or r[k] in (None, "") for k in KEY + ("delay_ps", "source")):
            raise ReportError(f"{path}: malformed row {r}")
    return {tuple(r[k] for k in KEY): r for r in rows}


def note(path):
    try:
        with open(path) as f:
            return f.read().strip() or "skipped"
    except OSError:
        return None


def load(d, cell):
    csvp, skip = os.path.join(d, cell + ".csv"), os.path.join(d, cell + ".skip")
    if os.path.exists(csvp):
        return read(csvp), None
    return None, note(skip) or f"no result ({csvp} missing)"


def write_atomic(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(path)), prefix=".report.")
    with os.fdopen(fd, "w", newline="") as f:
        f.write(text)
    os.replace(tmp, path)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--md", required=True)
    ap.add_argument("--csv", required=True)
    ap.add_argument("--kit-lib", default="sky130_fd_sc_hd")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args()
    try:
        md = [f"# Clock-to-Q at {a.corner}: our flops beside {a.kit_lib}", "",
              "One common ngspice bench (flow/bench/clk2q.py): input edges 0.1 ns 20-80 % "
              "(the kit Liberty's slew definition), delays 50 %-50 %, ideal load capacitors. "
              "*kit SPICE* is the kit's pre-layout netlist, *kit ext.* its layout extracted "
              "with C like ours; the ratio compares ours with the kit at the same level "
              "(schematic with kit SPICE, extracted with kit ext.).", ""]
        out_rows = []
        if not a.cells:
            md.append("No flops in the library.")
        for cell in a.cells:
            kit = f"{a.kit_lib}__{kit_function(cell)}"
            ours, why = load(os.path.join(a.dir, "ours"), cell)
            if ours is None:
                md += [f"## {cell}", "", f"Skipped: {why}", ""]
                continue
            ksp, ksp_why = load(os.path.join(a.dir, "kit"), kit)
            kex, kex_why = load(os.path.join(a.dir, "kitext"), kit)
            src = next(iter(ours.values()))["source"]
            vbp = next(iter(ours.values()))["vbp"]
            md += [f"## {cell} ({src}) vs {kit}", ""]
            if vbp:
                md.append(f"VBP: {vbp}.")
            for w, label in ((ksp_why, "kit SPICE"), (kex_why, "kit ext.")):
                if w:
                    md.append(f"{label}: {w}")
            md += ["", "| arc | edge | load fF | ours ps | kit SPICE ps | kit ext. ps | ours/kit |",
                   "|---|---|---:|---:|---:|---:|---:|"]
            same = kex if src == "extracted" else ksp
            order = {"clk2q": 0, "clear2q": 1, "preset2q": 2}
            for key, r in sorted(ours.items(), key=lambda kv: (
                    order.get(kv[0][0], 9), kv[0][0], kv[0][2], kv[0][3] != "rise",
                    float(kv[0][4]))):
                def val(t):
                    return float(t[key]["delay_ps"]) if t and key in t else None
                o, s, e, ref = val(ours), val(ksp), val(kex), val(same)
                ratio = o / ref if ref else None
                f = lambda v: f"{v:.1f}" if v is not None else "-"
                md.append(f"| {r['arc']} {r['from']}->{r['to']} | {r['edge']} | {r['load_ff']} "
                          f"| {f(o)} | {f(s)} | {f(e)} | "
                          f"{f'{ratio:.2f}' if ratio is not None else '-'} |")
                out_rows.append({"corner": a.corner, "cell": cell, "source": src, "kit_cell": kit,
                                 "arc": r["arc"], "from": r["from"], "to": r["to"],
                                 "edge": r["edge"], "slew_ns": r["slew_ns"],
                                 "load_ff": r["load_ff"], "ours_ps": r["delay_ps"],
                                 "ours_out_slew_ps": r["out_slew_ps"],
                                 "kit_spice_ps": f(s) if s is not None else "",
                                 "kit_ext_ps": f(e) if e is not None else "",
                                 "ratio_same_level": f"{ratio:.3f}" if ratio is not None else ""})
            md.append("")
    except ReportError as e:
        print(f"report: error: {e}", file=sys.stderr)
        return 2
    write_atomic(a.md, "\n".join(md) + "\n")
    fields = ["corner", "cell", "source", "kit_cell", "arc", "from", "to", "edge", "slew_ns",
              "load_ff", "ours_ps", "ours_out_slew_ps", "kit_spice_ps", "kit_ext_ps",
              "ratio_same_level"]
    buf = io.StringIO()
    w = csv.DictWriter(buf, fields)
    w.writeheader()
    w.writerows(out_rows)
    write_atomic(a.csv, buf.getvalue())
    print(f"report: {a.corner}: {len(out_rows)} rows -> {a.md}, {a.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
