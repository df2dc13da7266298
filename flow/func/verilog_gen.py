#!/usr/bin/env python3
"""Writes the library's behavioural Verilog from per-cell data.

usage: verilog_gen.py OUT.v LIBNAME CELL_DIR...

Each logic cell's function comes from cells/<c>/<c>.func, its pins from the .subckt line of
cells/<c>/<c>.spice. Physical cells (no signal pins) become empty modules with their power
ports. Power/bias pins are ports only under `ifdef USE_POWER_PINS, as in the kit; with them
the outputs are X unless VPWR=1 and VGND=0. Specify paths carry placeholder delays until
characterization provides real ones. Sequential cells (an `ff` line in the .func) get a
state reg pair driven by a clocked always block and a level-sensitive one for clear/preset,
and a specify block with clock-to-output and async-to-output paths and placeholder
$setup/$hold/$recovery/$removal/$width checks whose notifier makes the state X.
Output is deterministic (make regenerates it
byte-identical) and written via a temp file.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cellfunc import FuncError, load_cell, support, to_verilog  # noqa: E402

# Placeholder rise/fall path delay in ns (timescale 1ns/1ps).
PLACEHOLDER_DELAY = "0.1"
# Placeholder timing-check limits in ns, until characterization gives real ones.
PLACEHOLDER_CHECK = "0.1"
# Internal names used by sequential models; a cell pin of that name is an error.
FF_INTERNAL = ("notifier", "ff_next", "ff_clear", "ff_preset", "ff_both")


def port_block(cell):
    sig = [o[0] for o in cell.outputs] + cell.inputs
    lines = [f"    {p}" for p in sig]
    lines = [ln + "," for ln in lines[:-1]] + lines[-1:]
    out = lines[:]
    if cell.power:
        out.append("`ifdef USE_POWER_PINS")
        pw = [f"    {p}" for p in cell.power]
        if sig:
            out.append("    ,")
        out += [ln + "," for ln in pw[:-1]] + pw[-1:]
        out.append("`endif")
    return out


def edge(pin_active):
    """(PIN, 1) -> 'posedge PIN'; (PIN, 0) -> 'negedge PIN'."""
    return ("posedge " if pin_active[1] else "negedge ") + pin_active[0]


def level_expr(pin_active):
    """Verilog expression that is 1 while the control is active."""
    return pin_active[0] if pin_active[1] else "~" + pin_active[0]


def ff_body(cell):
    """State regs and always blocks of a sequential cell (IQ/IQ_N per the ff line)."""
    ff = cell.ff
    clash = set(FF_INTERNAL) & set(cell.pins)
    if clash:
        raise FuncError(f"{cell.name}: pin name(s) {' '.join(sorted(clash))} reserved by the "
                        "sequential model")
    q, qn = ff.state, ff.state_n
    lit = {"L": "1'b0", "H": "1'b1", "X": "1'bx"}
    v = [f"    reg {q}, {qn};",
         "    reg notifier;  // toggled by a timing-check violation: state becomes X",
         f"    wire ff_next = {to_verilog(ff.next_state)};"]
    act = []
    if ff.clear:
        v.append(f"    wire ff_clear = {level_expr(ff.clear)};")
        act.append("ff_clear")
    if ff.preset:
        v.append(f"    wire ff_preset = {level_expr(ff.preset)};")
        act.append("ff_preset")
    idle = " && ".join(f"{a} === 1'b0" for a in act) or "1'b1"
    v.append(f"    always @({edge(ff.clock)}) begin")
    v.append(f"        if ({idle}) begin")
    v.append(f"            {q} <= ff_next;")
    v.append(f"            {qn} <= ~ff_next;")
    if act:
        v.append("        end else if (!(" + " || ".join(f"{a} === 1'b1" for a in act) + ")) begin")
        v.append(f"            {q} <= 1'bx;  // unknown control at the clock edge")
        v.append(f"            {qn} <= 1'bx;")
    v.append("        end")
    v.append("    end")
    if ff.clear and ff.preset:
        v += ["    reg ff_both;  // both were active: releasing them together is a race",
              "    initial ff_both = 1'b0;",
              "    always @(ff_clear or ff_preset) begin",
              "        case ({ff_clear, ff_preset})",
              f"            2'b10: begin {q} = 1'b0; {qn} = 1'b1; end",
              f"            2'b01: begin {q} = 1'b1; {qn} = 1'b0; end",
              f"            2'b11: begin {q} = {lit[ff.var1]}; {qn} = {lit[ff.var2]}; end",
              f"            2'b00: if (ff_both) begin {q} = 1'bx; {qn} = 1'bx; end",
              f"            default: begin {q} = 1'bx; {qn} = 1'bx; end",
              "        endcase",
              "        ff_both = (ff_clear === 1'b1 && ff_preset === 1'b1);",
              "    end"]
    elif act:
        a = act[0]
        val = ("1'b0", "1'b1") if a == "ff_clear" else ("1'b1", "1'b0")
        v += [f"    always @({a}) begin",
              f"        if ({a} === 1'b1) begin {q} = {val[0]}; {qn} = {val[1]}; end",
              f"        else if ({a} !== 1'b0) begin {q} = 1'bx; {qn} = 1'bx; end",
              "    end"]
    v += ["    always @(notifier) begin",
          f"        {q} = 1'bx;",
          f"        {qn} = 1'bx;",
          "    end"]
    return v


def specify_block(cell):
    ff = cell.ff
    d = f"({PLACEHOLDER_DELAY}, {PLACEHOLDER_DELAY})"
    lines = []
    state = {ff.state, ff.state_n} if ff else set()
    for o in cell.outputs:
        sup = support(o[2])
        for i in cell.inputs:
            if i in sup:
                lines.append(f"        ({i} => {o[0]}) = {d};")
        if sup & state:
            lines.append(f"        ({edge(ff.clock)} => ({o[0]} : {to_verilog(ff.next_state)})) = {d};")
            for _, pin, active in ff.asyncs:
                lines.append(f"        ({edge((pin, active))} => ({o[0]} : {pin})) = {d};")
    if ff:
        c, lim = edge(ff.clock), PLACEHOLDER_CHECK
        data = sorted(support(ff.next_state))
        for p in data:
            lines.append(f"        $setup({p}, {c}, {lim}, notifier);")
            lines.append(f"        $hold({c}, {p}, {lim}, notifier);")
        for _, pin, active in ff.asyncs:
            release = edge((pin, 1 - active))
            lines.append(f"        $recovery({release}, {c}, {lim}, notifier);")
            lines.append(f"        $removal({release}, {c}, {lim}, notifier);")
            lines.append(f"        $width({edge((pin, active))}, {lim}, 0, notifier);")
        lines.append(f"        $width(posedge {ff.clock[0]}, {lim}, 0, notifier);")
        lines.append(f"        $width(negedge {ff.clock[0]}, {lim}, 0, notifier);")
    if not lines:
        return []
    return ["    specify"] + lines + ["    endspecify"]


def module(cell):
    v = []
    desc = "; ".join(f"{o[0]} = {o[1]}" for o in cell.outputs) or "physical cell, no logic"
    if cell.ff:
        ff = cell.ff
        parts = [f"{ff.state} <= {ff.next_text} on {edge(ff.clock)}"]
        parts += [f"{r} {'!' if a == 0 else ''}{p}" for r, p, a in ff.asyncs]
        if ff.var1:
            parts.append(f"both active: {ff.state}={ff.var1} {ff.state_n}={ff.var2}")
        desc = ", ".join(parts) + "; " + desc
    v.append(f"// {cell.name}: {desc}")
    v.append("`celldefine")
    v.append(f"module {cell.name} (")
    v += port_block(cell)
    v.append(");")
    for o in cell.outputs:
        v.append(f"    output {o[0]};")
    for p in cell.inputs:
        v.append(f"    input  {p};")
    if cell.ff:
        v += ff_body(cell)
    if cell.power:
        v.append("`ifdef USE_POWER_PINS")
        for p in cell.power:
            v.append(f"    input  {p};")
        if cell.outputs:
            v.append("    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);" if
                     {"VPWR", "VGND"} <= set(cell.power) else "    wire pwrgood = 1'b1;")
            for o in cell.outputs:
                v.append(f"    assign {o[0]} = pwrgood ? ({to_verilog(o[2])}) : 1'bx;")
        if cell.outputs:
            v.append("`else")
    for o in cell.outputs:
        v.append(f"    assign {o[0]} = {to_verilog(o[2])};")
    if cell.power:
        v.append("`endif")
    v += specify_block(cell)
    v.append("endmodule")
    v.append("`endcelldefine")
    return v


def main(argv):
    if len(argv) < 4:
        sys.exit("usage: verilog_gen.py OUT.v LIBNAME CELL_DIR...")
    out, lib, dirs = argv[1], argv[2], argv[3:]
    try:
        cells = [load_cell(d) for d in sorted(dirs, key=lambda d: os.path.basename(d.rstrip("/")))]
        modules = [module(c) for c in cells]
    except FuncError as e:
        sys.exit(f"verilog_gen: {e}")
    text = [
        f"// {lib}: behavioural Verilog models.",
        "// Generated by flow/func/verilog_gen.py from cells/*/*.func and the cell schematics;",
        "// do not edit (run `make verilog`). Specify delays are placeholders.",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
    ]
    for m in modules:
        text.append("")
        text += m
    text += ["", "`default_nettype wire", ""]
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    tmp = out + ".tmp"
    try:
        with open(tmp, "w") as f:
            f.write("\n".join(text))
        os.replace(tmp, out)
    except OSError as e:
        if os.path.exists(tmp):
            os.remove(tmp)
        sys.exit(f"verilog_gen: {out}: cannot write ({e.strerror})")


if __name__ == "__main__":
    main(sys.argv)
