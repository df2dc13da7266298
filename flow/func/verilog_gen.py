#!/usr/bin/env python3
"""Writes the library's behavioural Verilog from per-cell data.

usage: verilog_gen.py [--liberty TT.lib] OUT.v LIBNAME CELL_DIR...

Each logic cell's function comes from cells/<c>/<c>.func, its pins from the .subckt line of
cells/<c>/<c>.spice. Physical cells (no signal pins) become empty modules with their power
ports. Power/bias pins are ports only under `ifdef USE_POWER_PINS, as in the kit; with them
the outputs are X unless VPWR=1 and VGND=0. Sequential cells (an `ff` line in the .func)
get a state reg pair driven by a clocked always block and a level-sensitive one for
clear/preset, and $setup/$hold/$recovery/$removal/$width checks whose notifier makes the
state X.

Specify values come from the tt Liberty file given with --liberty (cells it lacks keep a
placeholder of 0.1 ns, said in a comment): each path's (rise, fall) delay at input slew
SLEW_NS and load LOAD_PF, interpolated as STA does; each timing check's limit is the
largest value of its Liberty table (Verilog checks take one value), and limits below 0 are
written as 0 (plain $setup/$hold/$recovery/$removal take no negative limit); $width is the
Liberty minimum pulse width.
Output is deterministic (make regenerates it
byte-identical) and written via a temp file.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cellfunc import FuncError, load_cell, support, to_verilog  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "char"))
import liberty  # noqa: E402


class Timing:
    """Specify values of one cell from a parsed Liberty file (None: placeholders)."""

    def __init__(self, lib, cell):
        self.lib, self.cell = lib, cell

    def path(self, frm, to, kind):
        """'(rise, fall)' of the arc frm -> to with timing_type kind."""
        if self.cell is None:
            return f"({PLACEHOLDER_DELAY}, {PLACEHOLDER_DELAY})"
        vals = []
        for t in self.cell.one("pin", to).sub("timing"):
            if t.attrs.get("related_pin", "").strip('"') != frm or t.attrs.get("timing_type", "combinational") != kind:
                continue
            for tab in ("cell_rise", "cell_fall"):
                g = t.sub(tab)
                vals.append(f"{liberty.Table(self.lib, g[0]).at(SLEW_NS, LOAD_PF):.4f}" if g else None)
        if not vals:
            raise FuncError(f"{self.cell.args[0]}: Liberty has no {kind} arc {frm} -> {to}")
        r, f = vals[0], vals[1]
        # A clear arc only falls and a preset arc only rises: that one value both ways.
        return f"({r or f}, {f or r})"

    def check(self, pin, kind, floor_zero):
        if self.cell is None:
            return PLACEHOLDER_CHECK
        for t in self.cell.one("pin", pin).sub("timing"):
            if t.attrs.get("timing_type") != kind:
                continue
            v = []
            for tab in ("rise_constraint", "fall_constraint"):
                for g in t.sub(tab):
                    if g.args and g.args[0] == "scalar":
                        v += liberty.nums(g.attrs["values"][0].strip('"'))
                    else:
                        v += [x for row in liberty.Table(self.lib, g).v for x in row]
            m = max(v)
            return f"{max(m, 0.0) if floor_zero else m:.4f}"
        raise FuncError(f"{self.cell.args[0]}: Liberty has no {kind} check on {pin}")

    def width(self, pin, high):
        if self.cell is None:
            return PLACEHOLDER_CHECK
        key = "min_pulse_width_high" if high else "min_pulse_width_low"
        p = self.cell.one("pin", pin)
        if key not in p.attrs:
            raise FuncError(f"{self.cell.args[0]}: Liberty has no {key} on {pin}")
        return f"{float(str(p.attrs[key]).strip(chr(34))):.4f}"

# Placeholder rise/fall path delay and timing-check limit in ns (timescale 1ns/1ps), for
# cells the Liberty file does not have.
PLACEHOLDER_DELAY = "0.1"
PLACEHOLDER_CHECK = "0.1"
# Point of the NLDM tables the specify delays are taken at: a moderate edge into about
# two gate loads of this library.
SLEW_NS, LOAD_PF = 0.06, 0.005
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


def specify_block(cell, tm):
    ff = cell.ff
    lines = []
    state = {ff.state, ff.state_n} if ff else set()
    for o in cell.outputs:
        sup = support(o[2])
        for i in cell.inputs:
            if i in sup:
                lines.append(f"        ({i} => {o[0]}) = {tm.path(i, o[0], 'combinational')};")
        if sup & state:
            c = ff.clock[0]
            lines.append(f"        ({edge(ff.clock)} => ({o[0]} : {to_verilog(ff.next_state)})) = {tm.path(c, o[0], 'rising_edge')};")
            for kind, pin, active in ff.asyncs:
                # The pin clears or presets the state; Q_N sees the opposite kind.
                is_n = o[1].strip() == ff.state_n
                arc = ("preset" if is_n else "clear") if kind == "clear" else ("clear" if is_n else "preset")
                lines.append(f"        ({edge((pin, active))} => ({o[0]} : {pin})) = {tm.path(pin, o[0], arc)};")
    if ff:
        c = edge(ff.clock)
        data = sorted(support(ff.next_state))
        for p in data:
            lines.append(f"        $setup({p}, {c}, {tm.check(p, 'setup_rising', True)}, notifier);")
            lines.append(f"        $hold({c}, {p}, {tm.check(p, 'hold_rising', True)}, notifier);")
        for _, pin, active in ff.asyncs:
            release = edge((pin, 1 - active))
            lines.append(f"        $recovery({release}, {c}, {tm.check(pin, 'recovery_rising', True)}, notifier);")
            lines.append(f"        $removal({release}, {c}, {tm.check(pin, 'removal_rising', True)}, notifier);")
            lines.append(f"        $width({edge((pin, active))}, {tm.width(pin, active == 1)}, 0, notifier);")
        lines.append(f"        $width(posedge {ff.clock[0]}, {tm.width(ff.clock[0], True)}, 0, notifier);")
        lines.append(f"        $width(negedge {ff.clock[0]}, {tm.width(ff.clock[0], False)}, 0, notifier);")
    if not lines:
        return []
    head = ["    specify"]
    if tm.cell is None:
        head.append("        // placeholder values: the cell is not in the Liberty file")
    return head + lines + ["    endspecify"]


def module(cell, tm):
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
    v += specify_block(cell, tm)
    v.append("endmodule")
    v.append("`endcelldefine")
    return v


def main(argv):
    args = argv[1:]
    libpath = None
    if args[:1] == ["--liberty"]:
        if len(args) < 2:
            sys.exit("usage: verilog_gen.py [--liberty TT.lib] OUT.v LIBNAME CELL_DIR...")
        libpath, args = args[1], args[2:]
    if len(args) < 3:
        sys.exit("usage: verilog_gen.py [--liberty TT.lib] OUT.v LIBNAME CELL_DIR...")
    out, lib, dirs = args[0], args[1], args[2:]
    try:
        plib = liberty.parse(libpath) if libpath else None
        lcells = liberty.cells(plib) if plib else {}
    except (liberty.LibertyError, OSError) as e:
        sys.exit(f"verilog_gen: {libpath}: {e}")
    try:
        cells = [load_cell(d) for d in sorted(dirs, key=lambda d: os.path.basename(d.rstrip("/")))]
        modules = [module(c, Timing(plib, lcells.get(c.name))) for c in cells]
    except (FuncError, liberty.LibertyError) as e:
        sys.exit(f"verilog_gen: {e}")
    timing_note = (f"// Specify values: {os.path.basename(libpath)}, delays at {SLEW_NS} ns slew and {LOAD_PF} pF;"
                   if libpath else "// Specify delays are placeholders.")
    text = [
        f"// {lib}: behavioural Verilog models.",
        "// Generated by flow/func/verilog_gen.py from cells/*/*.func and the cell schematics;",
        "// do not edit (run `make verilog`).",
        timing_note,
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
