#!/usr/bin/env python3
"""The routed block's SDC: written from spec/block.txt, and read back from what OpenSTA wrote.

usage: sdc.py OUT.sdc      write the SDC the block flow reads (temp file, then renamed)

The spec is read from $SH_SPEC_ROOT (default: this repository). Every key of spec/block.txt
must be one the flow applies (KEYS); a missing or unknown key, a value that is not a number or a
unit that does not fit the key gives one line naming spec/block.txt and the cause, and exit 1.
The block has no clock port, so the IO delays refer to a virtual clock `clk`.

block_spec (tests/checks) imports KEYS, spec_values(), si() and parse() to compare the SDC
OpenSTA wrote back in the flow's run (write_sdc) with the spec.
"""
import os
import sys
from decimal import Decimal, InvalidOperation

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec"))
import spec  # noqa: E402

CLOCK = "clk"
# key: (kind of value, the SDC command that applies it). One command a key, so a value read back
# names its key.
KEYS = {
    "clock_period":    ("time",  "create_clock -name " + CLOCK + " -period {v}"),
    "input_delay":     ("time",  "set_input_delay {v} -clock " + CLOCK + " [all_inputs]"),
    "output_delay":    ("time",  "set_output_delay {v} -clock " + CLOCK + " [all_outputs]"),
    "max_transition":  ("time",  "set_max_transition {v} [current_design]"),
    "max_capacitance": ("cap",   "set_max_capacitance {v} [current_design]"),
    "max_fanout":      ("count", "set_max_fanout {v} [current_design]"),
    "derate_early":    ("ratio", "set_timing_derate -early {v}"),
    "derate_late":     ("ratio", "set_timing_derate -late {v}"),
}
# Units a kind may be written in (power of ten to the SI unit); `-` for plain numbers.
UNITS = {
    "time":  {"s": 0, "ms": -3, "us": -6, "ns": -9, "ps": -12, "fs": -15},
    "cap":   {"F": 0, "mF": -3, "uF": -6, "nF": -9, "pF": -12, "fF": -15},
    "count": {"-": 0},
    "ratio": {"-": 0},
}
SDC_UNIT = {"time": "-time", "cap": "-capacitance"}


class SdcError(Exception):
    pass


def si(value, unit, kind):
    """A value written with `unit` as an exact Decimal in SI units (or a plain number)."""
    if unit not in UNITS[kind]:
        raise SdcError(f"unit {unit!r} does not fit a {kind} value (one of {', '.join(UNITS[kind])})")
    try:
        d = Decimal(value)
    except InvalidOperation:
        raise SdcError(f"value {value!r} is not a number")
    if not d.is_finite():
        raise SdcError(f"value {value!r} is not a number")
    return d.scaleb(UNITS[kind][unit])


def spec_values(s):
    """{key: (value text, unit)} of the spec, every key checked against KEYS."""
    where = os.path.join(s.dir, "block.txt")
    missing = [k for k in KEYS if k not in s.block]
    if missing:
        raise SdcError(f"{where}: no key {', '.join(missing)}")
    unknown = [k for k in s.block if k not in KEYS]
    if unknown:
        raise SdcError(f"{where}: key {', '.join(unknown)}: the block flow has no use for it")
    for k, (v, u) in s.block.items():
        try:
            if si(v, u, KEYS[k][0]) <= 0:
                raise SdcError(f"value {v} is not positive")
        except SdcError as e:
            raise SdcError(f"{where}: {k}: {e}")
    return dict(s.block)


def text(s):
    """The SDC for spec `s`, values as the spec writes them. One time and one capacitance unit for
    the file (set_units): those of clock_period and max_capacitance; a value written in another
    unit is converted exactly."""
    vals = spec_values(s)
    unit = {"time": vals["clock_period"][1], "cap": vals["max_capacitance"][1]}
    lines = [f"# The block's constraints, written by flow/block/sdc.py from {s.dir}/block.txt.",
             "set_units " + " ".join(f"{SDC_UNIT[k]} {u}" for k, u in unit.items())]
    for k, (kind, cmd) in KEYS.items():
        v, u = vals[k]
        if kind in unit and u != unit[kind]:
            v = format(si(v, u, kind).scaleb(-UNITS[kind][unit[kind]]).normalize(), "f")
        lines.append(cmd.format(v=v))
    return "\n".join(lines) + "\n"


def tokens(line):
    """Words of one Tcl command line; [..] and {..} stay one word (braces stripped)."""
    out, cur, depth = [], "", 0
    for ch in line:
        if ch in "[{":
            depth += 1
        elif ch in "]}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        out.append(cur)
    return [t[1:-1] if t.startswith("{") and t.endswith("}") else t for t in out]


def parse(lines):
    """Commands of an SDC text as (name, flags {flag: value or True}, positional words)."""
    cmds = []
    for ln in lines:
        ln = ln.strip()
        if not ln or ln.startswith("#"):
            continue
        w = tokens(ln)
        flags, pos, i = {}, [], 1
        while i < len(w):
            # The flags that take a value in what write_sdc gives back for KEYS' commands.
            if w[i].startswith("-") and not _number(w[i]):
                name = w[i][1:]
                if i + 1 < len(w) and name in ("name", "period", "clock", "waveform"):
                    flags[name] = w[i + 1]
                    i += 2
                    continue
                flags[name] = True
            else:
                pos.append(w[i])
            i += 1
        cmds.append((w[0], flags, pos))
    return cmds


def _number(w):
    try:
        Decimal(w)
        return True
    except InvalidOperation:
        return False


def main(argv):
    if len(argv) != 1:
        sys.stderr.write("usage: sdc.py OUT.sdc\n")
        return 2
    out = argv[0]
    try:
        body = text(spec.load(os.environ.get("SH_SPEC_ROOT", spec.ROOT)))
    except (spec.SpecError, SdcError) as e:
        sys.stderr.write(f"sdc.py: {e}\n")
        return 1
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out + ".tmp", "w") as f:
        f.write(body)
    os.replace(out + ".tmp", out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
