#!/usr/bin/env python3
"""The Verilog models and the LEF describe the same cells: every LEF macro has a module and
vice versa; each module's ports (with USE_POWER_PINS) are exactly the macro's pins; signal
pins have the LEF direction (INPUT -> input, OUTPUT -> output); power pins (LEF USE
POWER/GROUND, and ANALOG for the VBP bias) are ports only under `ifdef USE_POWER_PINS.
A module without a macro is accepted (and listed as a NOTE) only while its cell's layout is
pending, i.e. cells/<c>/<c>.mag does not exist; its ports must then be the schematic's pins.

usage: func_verilog_ports.py [VERILOG] [LEF]   (defaults lib/sky130_sh_sc_12t.{v,lef})
Exit 0 agree, 1 disagreement (lines start with PORTS), 2 missing/unreadable input.
"""
import os
import re
import sys

REPO = os.environ.get("REPO", os.getcwd())
sys.path.insert(0, os.path.join(REPO, "flow", "spec"))
import spec  # noqa: E402
LIB = "sky130_sh_sc_12t"


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        print(f"func_verilog_ports: {path}: cannot read ({e.strerror})")
        sys.exit(2)


def schematic_pins(path, cell):
    for ln in read(path).splitlines():
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return [t for t in tok[2:] if "=" not in t]
    print(f"func_verilog_ports: {path}: no .subckt {cell}")
    sys.exit(2)


def lef_macros(text):
    macros = {}
    for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1\b", text, re.S | re.M):
        pins = {}
        for p in re.finditer(r"^\s*PIN (\S+)(.*?)^\s*END \1\b", m.group(2), re.S | re.M):
            d = re.search(r"DIRECTION (\w+)", p.group(2))
            u = re.search(r"USE (\w+)", p.group(2))
            pins[p.group(1)] = (d.group(1) if d else None, u.group(1) if u else "SIGNAL")
        macros[m.group(1)] = pins
    return macros


def verilog_modules(text):
    """name -> (header ports always, header ports under USE_POWER_PINS, {port: dir})."""
    mods = {}
    for m in re.finditer(r"^module (\S+) \((.*?)\);(.*?)^endmodule", text, re.S | re.M):
        always, power, inpp = [], [], False
        for ln in m.group(2).splitlines():
            ln = ln.strip()
            if ln.startswith("`ifdef USE_POWER_PINS"):
                inpp = True
            elif ln.startswith("`endif"):
                inpp = False
            else:
                for name in filter(None, (s.strip() for s in ln.split(","))):
                    (power if inpp else always).append(name)
        dirs = dict((n, d) for d, n in re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;",
                                                   m.group(3), re.M))
        mods[m.group(1)] = (always, power, dirs)
    return mods


def main():
    vpath = sys.argv[1] if len(sys.argv) > 1 else os.path.join(REPO, "lib", LIB + ".v")
    lpath = sys.argv[2] if len(sys.argv) > 2 else os.path.join(REPO, "lib", LIB + ".lef")
    macros, mods = lef_macros(read(lpath)), verilog_modules(read(vpath))
    if not macros:
        print(f"func_verilog_ports: {lpath}: no MACRO found")
        return 2
    bad = []
    for name in sorted(set(macros) ^ set(mods)):
        where = lpath if name in macros else vpath
        cdir = os.path.join(REPO, "cells", name)
        if name in mods and os.path.isdir(cdir) and not spec.load().cell(name).has("lef"):
            always, power, _ = mods[name]
            pins = schematic_pins(os.path.join(cdir, name + ".spice"), name)
            if sorted(always + power) != sorted(pins):
                bad.append(f"{name}: Verilog ports {' '.join(sorted(always + power))} != "
                           f"schematic pins {' '.join(sorted(pins))} (layout pending)")
            else:
                print(f"NOTE {name}: in {vpath} only (spec/cells.txt: LEF pending); ports equal "
                      "the schematic's")
            continue
        bad.append(f"{name} only in {where}")
    for name in sorted(set(macros) & set(mods)):
        pins, (always, power, dirs) = macros[name], mods[name]
        if sorted(always + power) != sorted(pins):
            bad.append(f"{name}: Verilog ports {' '.join(sorted(always + power))} != "
                       f"LEF pins {' '.join(sorted(pins))}")
            continue
        for p, (d, use) in pins.items():
            if use in ("POWER", "GROUND", "ANALOG"):  # ANALOG: the VBP bias pin
                if p not in power:
                    bad.append(f"{name}: power pin {p} is not under `ifdef USE_POWER_PINS")
            else:
                want = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}.get(d)
                if p not in always:
                    bad.append(f"{name}: signal pin {p} is under `ifdef USE_POWER_PINS")
                if dirs.get(p) != want:
                    bad.append(f"{name}: {p} is {dirs.get(p)} in Verilog, {d} in LEF")
    for b in bad:
        print(f"PORTS {b}")
    print(f"func_verilog_ports: {len(mods)} modules, {len(macros)} macros, "
          f"{len(bad)} disagreement(s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
