#!/usr/bin/env python3
"""block_spec: the routed block was timed with what the spec says.

usage: block_spec.py [USED.json]   (default $BUILD/block/used.json)

Compares what OpenROAD reported it used (flow/block/sta.tcl: OpenSTA's write_sdc, its units,
per scene the Liberty, the PVT of its delay calculation, the RC rules OpenRCX read and the
parasitics' annotation) with the spec read from $SH_SPEC_ROOT (default: this repository): every
key of spec/block.txt, and every corner that has a Liberty (uses char) with its RC pair, Liberty
file, VDD and temperature. Each difference is one line `block_spec: KEY: ...`, exit 1.
"""
import json
import os
import sys
from decimal import Decimal, InvalidOperation

REPO = os.environ.get("REPO", os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..")))
sys.path.insert(0, os.path.join(REPO, "flow", "spec"))
sys.path.insert(0, os.path.join(REPO, "flow", "block"))
import spec  # noqa: E402
import sdc  # noqa: E402

# OpenSTA's report_units names for the kinds of sdc.KEYS.
UNIT_NAME = {"time": "time", "cap": "capacitance"}


def used_value(text, kind, units):
    """A number of OpenSTA's write_sdc, which is in the units report_units gives, in SI."""
    if kind not in UNIT_NAME:
        return sdc.si(text, "-", kind)
    u = units.get(UNIT_NAME[kind], "")
    num = u.rstrip("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ")
    try:
        scale = Decimal(num or "1")
    except InvalidOperation:
        raise sdc.SdcError(f"report_units gives {UNIT_NAME[kind]} unit {u!r}")
    return sdc.si(text, u[len(num):], kind) * scale


def sdc_diffs(vals, used):
    """(key, message) for each key of spec/block.txt that the SDC OpenSTA held does not match."""
    cmds = sdc.parse(used["sdc"])
    units = used["units"]
    out = []

    def want(key):
        v, u = vals[key]
        return sdc.si(v, u, sdc.KEYS[key][0]), f"{v} {u}".replace(" -", "")

    def compare(key, found, what):
        """found: the values OpenSTA holds for key (text); each must be the spec's."""
        exp, shown = want(key)
        kind = sdc.KEYS[key][0]
        if not found:
            out.append((key, f"spec {shown}, but OpenSTA holds no {what}"))
            return
        bad = sorted({f for f in found if used_value(f, kind, units) != exp})
        if bad:
            unit = units.get(UNIT_NAME.get(kind), "")
            unit = unit[1:] if unit.startswith("1") and not unit[1:2].isdigit() else f"x {unit}" if unit else ""
            out.append((key, f"spec {shown}, used {', '.join(f'{b} {unit}'.strip() for b in bad)} ({what})"))

    clocks = [c for c in cmds if c[0] == "create_clock" and c[1].get("name") == sdc.CLOCK]
    if len(clocks) != 1 or clocks[0][2]:
        out.append(("clock_period", f"OpenSTA holds {len(clocks)} clock(s) {sdc.CLOCK}"
                    + (" on a port, not a virtual clock" if clocks and clocks[0][2] else "")))
    else:
        compare("clock_period", [clocks[0][1]["period"]], f"create_clock -name {sdc.CLOCK}")

    for key, cmd, ports in (("input_delay", "set_input_delay", used["inputs"]),
                            ("output_delay", "set_output_delay", used["outputs"])):
        by_port = {}
        for name, flags, pos in cmds:
            if name == cmd and flags.get("clock", "").replace("get_clocks ", "").strip("[]{} ") == sdc.CLOCK:
                for p in _objects(pos[1:], "get_ports"):
                    by_port.setdefault(p, []).append(pos[0])
        missing = [p for p in ports if p not in by_port]
        if missing:
            out.append((key, f"no {cmd} against {sdc.CLOCK} on port(s) {' '.join(missing)}"))
        compare(key, [v for p in ports for v in by_port.get(p, [])], f"{cmd} on {len(by_port)} port(s)")

    for key, cmd in (("max_transition", "set_max_transition"), ("max_capacitance", "set_max_capacitance"),
                     ("max_fanout", "set_max_fanout")):
        found = [pos[0] for name, flags, pos in cmds if name == cmd and pos[1:] == ["[current_design]"]]
        compare(key, found, f"{cmd} on the design")

    for key, flag in (("derate_early", "early"), ("derate_late", "late")):
        lines = [(flags, pos) for name, flags, pos in cmds if name == "set_timing_derate" and flags.get(flag)]
        # No type flag means cell and net delays both (OpenSTA's default); both must be derated.
        types = set()
        for flags, _ in lines:
            t = {k for k in ("cell_delay", "net_delay", "cell_check") if flags.get(k)}
            types |= t or {"cell_delay", "net_delay"}
        if lines and not {"cell_delay", "net_delay"} <= types:
            out.append((key, f"set_timing_derate -{flag} covers {', '.join(sorted(types))}, not cell and net delays"))
        compare(key, [pos[0] for _, pos in lines], f"set_timing_derate -{flag}")
    return out


def _objects(words, getter):
    """Object names of `[getter {a b}]` words."""
    names = []
    for w in words:
        w = w.strip()
        if w.startswith("[" + getter):
            names += w[len(getter) + 1:-1].replace("{", " ").replace("}", " ").split()
    return names


def corner_diffs(s, used):
    """(key, message) for each char corner whose scene differs from the spec."""
    out = []
    pdk_root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not pdk_root or not pdk:
        raise sdc.SdcError("PDK_ROOT and PDK must be set (the RC rules are the kit's)")
    rules_dir = os.path.join(pdk_root, pdk, "libs.tech", "openlane")
    corners = s.corners_for("char")
    scenes = used["scenes"]
    for c in corners:
        sc = scenes.get(c.name)
        if sc is None:
            out.append((f"{c.name}", "a corner with a Liberty (uses char), but the block was not timed at it"))
            continue
        rules = os.path.join(rules_dir, f"rules.openrcx.{pdk}.{c.rc}.calibre")
        if os.path.realpath(sc["rc_rules"]) != os.path.realpath(rules):
            out.append((f"{c.name} rc", f"spec {c.rc} ({rules}), OpenRCX read {sc['rc_rules']}"))
        lib = os.path.join(REPO, "lib", f"{s.lib}__{c.name}.lib")
        if os.path.realpath(sc["liberty"]) != os.path.realpath(lib):
            out.append((f"{c.name} liberty", f"expected {lib}, the scene used {sc['liberty']}"))
        for key, want, got, unit in (("vdd", c.vdd, sc["pvt"]["voltage"], "V"),
                                     ("temp", c.temp, sc["pvt"]["temperature"], "C")):
            if Decimal(str(want)) != Decimal(got):
                out.append((f"{c.name} {key}", f"spec {want:g} {unit}, OpenSTA's delay calculation used {got} {unit}"))
        if sc["unannotated_drivers"] or sc["partially_unannotated_drivers"]:
            out.append((f"{c.name} parasitics", f"{sc['unannotated_drivers']} drivers without and "
                        f"{sc['partially_unannotated_drivers']} partly without parasitics ({sc['spef']})"))
    for name in scenes:
        if name not in [c.name for c in corners]:
            out.append((name, "timed, but not a corner with a Liberty (uses char) in the spec"))
    return out


def main(argv):
    path = argv[0] if argv else os.path.join(os.environ.get("BUILD", os.path.join(REPO, "build")), "block", "used.json")
    try:
        with open(path) as f:
            used = json.load(f)
    except OSError as e:
        print(f"block_spec: {path}: {e.strerror} (run make block)")
        return 1
    except ValueError as e:
        print(f"block_spec: {path}: not JSON ({e})")
        return 1
    root = os.environ.get("SH_SPEC_ROOT", spec.ROOT)
    try:
        s = spec.load(root)
        diffs = sdc_diffs(sdc.spec_values(s), used) + corner_diffs(s, used)
    except (spec.SpecError, sdc.SdcError) as e:
        print(f"block_spec: {e}")
        return 1
    except (KeyError, TypeError, IndexError) as e:
        print(f"block_spec: {path}: lacks {e} (written by an older flow/block/sta.tcl?)")
        return 1
    for key, msg in diffs:
        print(f"block_spec: {key}: {msg}")
    if diffs:
        print(f"block_spec: {len(diffs)} difference(s) between {root}/spec and what the block flow used ({path})")
        return 1
    print(f"block_spec: the block flow used every value of {root}/spec/block.txt and, at "
          f"{len(s.corners_for('char'))} corners, the spec's Liberty, RC rules, VDD and temperature ({path})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
