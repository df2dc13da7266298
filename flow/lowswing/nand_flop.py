#!/usr/bin/env python3
"""CSL or CBL flop schematic from a flop's gate-level topology description
(flow/lowswing/<function>.gates) and the family's hand-written gates.

Each line `OUT = nand|inv IN...` of the description becomes one gate of the family:
  load    CSL: pfet VPWR -> OUT on VBP (the current source MS); CBL: pfet VPWR -> OUT with its
          gate on the cell's tie-low node TL (the pseudo-NMOS load M1);
  stack   one nfet per input in series from OUT (first input) to VGND;
  diode   the nfet OUT -> VGND with gate = drain = OUT that sets the high level.
The W/L of the load and the diode, and the stack width for one and two inputs, are read from
the library's <family>_inv_1 and <family>_nand2_1 schematics; for three inputs from the
family's NAND3 topology study/<family>/<family>_nand3_1.spice (not a library cell). A CBL flop
has one tie-low (MTP, MTN of cbl_inv_1) for all its loads.

The flops are wider than the tap pitch, so the generator draws them with tap columns inside
(LU.2/LU.3): bodies are on VPWR/VGND and the cell has no VPB/VNB pins (as the CS flops).

usage: nand_flop.py FAMILY TOPOLOGY.gates INV.spice NAND2.spice NAND3.spice OUT.spice NAME
Writes OUT through a temporary file; one-line error and exit 1 on bad input."""
import os
import re
import sys

INPUT_ORDER = ["CLK", "D", "RESET_B", "SET_B"]  # port order as the library's static flops
OUTPUT_ORDER = ["Q", "Q_N"]


def die(msg):
    print("nand_flop: " + msg, file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        return open(path).read()
    except OSError as e:
        die(f"{path}: {e.strerror}")


def devices(path):
    text = read(path)
    m = re.search(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        die(f"{path}: no .subckt ... .ends")
    devs = []
    for ln in m.group(3).splitlines():
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        if len(f) < 8 or f[0][0] not in "xX":
            die(f"{path}: cannot read device line '{ln.strip()}'")
        devs.append(f)
    return m.group(2).split(), devs


def size(f):
    return " ".join(f[5:])


def gate_roles(path, k):
    """load, diode and stack sizes of a family gate with k inputs (output pin Y)."""
    ports, devs = devices(path)
    if "Y" not in ports:
        die(f"{path}: no output pin Y")
    load = [f for f in devs if "pfet" in f[5] and {f[1], f[3]} == {"Y", "VPWR"}]
    diode = [f for f in devs if "nfet" in f[5] and f[1] == f[2] == "Y"]
    stack = [f for f in devs if "nfet" in f[5] and f[2] in ports and f[2] not in ("Y",)]
    if len(load) != 1 or len(diode) != 1 or len(stack) != k:
        die(f"{path}: expected one load pfet, one diode and {k} stack nfets on Y "
            f"(found {len(load)}, {len(diode)}, {len(stack)})")
    if len({size(f) for f in stack}) != 1:
        die(f"{path}: the stack nfets differ in size")
    tie = [f for f in devs if f[2] == "TH" or f[1] == "TH"]
    return {"load": size(load[0]), "load_gate": load[0][2], "diode": size(diode[0]),
            "stack": size(stack[0]), "tie": tie}


def parse_gates(path):
    gates = []
    for n, ln in enumerate(read(path).splitlines(), 1):
        ln = ln.split("#", 1)[0].strip()
        if not ln:
            continue
        m = re.fullmatch(r"(\w+)\s*=\s*(nand|inv)\s+(.+)", ln)
        if not m:
            die(f"{path}:{n}: cannot read '{ln}' (want OUT = nand|inv IN...)")
        out, kind, ins = m.group(1), m.group(2), m.group(3).split()
        if (kind == "inv") != (len(ins) == 1) or len(ins) > 3:
            die(f"{path}:{n}: {kind} with {len(ins)} inputs")
        gates.append((out, ins))
    if not gates:
        die(f"{path}: no gates")
    outs = [g[0] for g in gates]
    if len(set(outs)) != len(outs):
        die(f"{path}: a node is driven by two gates")
    return gates


def main():
    if len(sys.argv) != 8:
        die("usage: nand_flop.py FAMILY TOPOLOGY.gates INV.spice NAND2.spice NAND3.spice OUT.spice NAME")
    fam, topo, inv, nand2, nand3, out, name = sys.argv[1:]
    if fam not in ("csl", "cbl"):
        die(f"unknown family '{fam}' (csl or cbl)")
    roles = {1: gate_roles(inv, 1), 2: gate_roles(nand2, 2), 3: gate_roles(nand3, 3)}
    gates = parse_gates(topo)
    driven = {g[0] for g in gates}
    used = {i for g in gates for i in g[1]}
    inputs = [p for p in INPUT_ORDER if p in used - driven]
    outputs = [p for p in OUTPUT_ORDER if p in driven]
    stray = (used - driven) - set(INPUT_ORDER)
    if stray or not outputs:
        die(f"{topo}: inputs {sorted(stray)} undriven, or no output Q/Q_N")
    load_gate = "VBP" if fam == "csl" else "TL"
    lines = []
    for o, ins in gates:
        r = roles[len(ins)]
        kind = "inverter" if len(ins) == 1 else f"NAND{len(ins)}"
        lines.append(f"* gate {o} = {kind}({', '.join(ins)})")
        lines.append(f"XL_{o} {o} {load_gate} VPWR VPWR {r['load']}")
        node = o
        for k, i in enumerate(ins):
            nxt = "VGND" if k == len(ins) - 1 else f"{o}_S{k + 1}"
            lines.append(f"XN{k + 1}_{o} {node} {i} {nxt} VGND {r['stack']}")
            node = nxt
        lines.append(f"XD_{o} {o} {o} VGND VGND {r['diode']}")
    if fam == "cbl":
        tie = roles[1]["tie"]
        if len(tie) != 2:
            die(f"{inv}: no tie-low (MTP, MTN on TH/TL) to copy")
        lines.append("* tie-low for every load's gate (as in cbl_inv_1)")
        for f in tie:
            well = {"VPB": "VPWR", "VNB": "VGND"}
            lines.append(" ".join(f[:4] + [well.get(f[4], f[4])] + f[5:]))
    long = {"csl": "CSL (current-steering logic, CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Fig. 2)",
            "cbl": "CBL (current-balanced logic, CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits, Fig. 3)"}[fam]
    head = [f"* {name}: {long} flop (GENERATED by flow/lowswing/nand_flop.py; do not edit).",
            f"* Topology: {os.path.relpath(topo)} ({len(gates)} gates, one bias current each);",
            f"* load, diode and stack sizes from {os.path.relpath(inv)},",
            f"* {os.path.relpath(nand2)} and {os.path.relpath(nand3)}.",
            f"* {fam}-ib: 10u  (per gate, as in the family's gates; CBL at tt)",
            "* Wells: tied to the rails inside the cell by its tap columns (it is wider than the tap",
            "* pitch), so bodies are on VPWR/VGND and there are no VPB/VNB pins.",
            f".subckt {name} {' '.join(inputs + outputs + ['VGND', 'VPWR', 'VBP'])}"]
    tmp = out + ".tmp"
    with open(tmp, "w") as fo:
        fo.write("\n".join(head + lines + [".ends", ""]))
    os.replace(tmp, out)


if __name__ == "__main__":
    main()
