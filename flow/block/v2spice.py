#!/usr/bin/env python3
"""Convert a flat structural Verilog netlist into an LVS reference SPICE netlist.

usage: v2spice.py NETLIST.v CELLS.cdl OUT.spice [PIN=NET ...]

Each instance becomes an X line whose pins follow the cell's subckt in CELLS.cdl; pins the
Verilog leaves implicit (supplies and wells) take the net given by PIN=NET (e.g. VPB=VPWR).
Those nets also become ports of the top subckt. The CDL subckts are copied into OUT so netgen
gets one self-contained file. Written to a temp file and renamed.
"""
import os
import re
import sys


def die(msg):
    sys.stderr.write(f"v2spice.py: {msg}\n")
    sys.exit(1)


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        die(f"{path}: {e.strerror}")


def cdl_pins(text):
    pins = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s*([^\n]*)$", text, re.M | re.I):
        pins[m.group(1)] = m.group(2).split()
    return pins


def parse_verilog(path, text):
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    mods = re.findall(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.S)
    if len(mods) != 1:
        die(f"{path}: expected exactly one module, found {len(mods)}")
    name, ports, body = mods[0]
    ports = [p.strip() for p in ports.split(",") if p.strip()]
    insts = []
    for stmt in body.split(";"):
        stmt = stmt.strip()
        if not stmt or re.match(r"(input|output|inout|wire)\b", stmt):
            continue
        m = re.match(r"(\w+)\s+(\w+)\s*\((.*)\)\s*$", stmt, re.S)
        if not m:
            die(f"{path}: cannot parse statement '{stmt[:60]}'")
        conns = re.findall(r"\.(\w+)\s*\(\s*([\w\[\]]*)\s*\)", m.group(3))
        if not conns and m.group(3).strip():
            die(f"{path}: instance {m.group(2)}: only named connections are supported")
        insts.append((m.group(1), m.group(2), dict(conns)))
    for p in ports:
        if not re.fullmatch(r"\w+", p):
            die(f"{path}: port '{p}' is not a plain identifier")
    return name, ports, insts


def main():
    if len(sys.argv) < 4:
        die("usage: v2spice.py NETLIST.v CELLS.cdl OUT.spice [PIN=NET ...]")
    vpath, cdlpath, out = sys.argv[1:4]
    implicit = {}
    for a in sys.argv[4:]:
        if "=" not in a:
            die(f"bad PIN=NET argument '{a}'")
        k, v = a.split("=", 1)
        implicit[k] = v
    cdl = read(cdlpath)
    pins = cdl_pins(cdl)
    top, ports, insts = parse_verilog(vpath, read(vpath))
    supplies = sorted(set(implicit.values()))
    lines = [f"* LVS reference for {top}, from {os.path.basename(vpath)}", "",
             f".subckt {top} {' '.join(ports + [s for s in supplies if s not in ports])}"]
    for cell, inst, conns in insts:
        if cell not in pins:
            die(f"{vpath}: instance {inst}: cell {cell} is not in {cdlpath}")
        nets = []
        for p in pins[cell]:
            if p in conns:
                nets.append(conns[p])
            elif p in implicit:
                nets.append(implicit[p])
            else:
                die(f"{vpath}: instance {inst}: pin {p} of {cell} is not connected")
        for p in conns:
            if p not in pins[cell]:
                die(f"{vpath}: instance {inst}: {cell} has no pin {p}")
        lines.append(f"X{inst} {' '.join(nets)} {cell}")
    lines += [".ends", "", cdl]
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(lines) + "\n")
    os.replace(tmp, out)


if __name__ == "__main__":
    main()
