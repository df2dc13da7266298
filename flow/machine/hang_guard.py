"""The hang guard: the one wall-clock limit the flow and the checks keep.

No result depends on seconds: every bench and check bounds its work by counts (vectors,
steps, bisection rounds, deterministic solver budgets). A guard stays only to stop a tool
that hangs. It is generous (SH_HANG_GUARD_S, default 7200 s for one tool run; CI's whole
budget is 3600 s), and hitting it is a machine fault naming the stage: exit 75, never a
failed cell or check. The C++ tool keeps the same guard (tool/src/solve/hang_guard.hpp).
"""
import os
import subprocess
import sys

MACHINE_FAULT_EXIT = 75  # EX_TEMPFAIL: the machine, not the input, failed
DEFAULT_S = 7200.0


class MachineFault(Exception):
    """A tool run outlived the hang guard: a slow or overloaded machine, not a result."""


def guard_s():
    v = os.environ.get("SH_HANG_GUARD_S", "")
    try:
        s = float(v) if v else DEFAULT_S
    except ValueError:
        s = DEFAULT_S
    return s if s > 0 else DEFAULT_S


def fault(stage):
    return MachineFault(
        f"machine fault: {stage} still running after the {guard_s():g} s hang guard "
        "(SH_HANG_GUARD_S); the machine is too slow or too loaded. Not a result of the "
        "cell or the check: their work is bounded by counts")


def run(cmd, stage, **kw):
    """subprocess.run under the guard; MachineFault when the guard stops it."""
    try:
        return subprocess.run(cmd, timeout=guard_s(), **kw)
    except subprocess.TimeoutExpired:
        raise fault(stage) from None


def communicate(proc, stage):
    """Popen.communicate under the guard; kills the process and raises MachineFault."""
    try:
        return proc.communicate(timeout=guard_s())
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.communicate()
        raise fault(stage) from None


def exit_on_fault(main):
    """Run main(); a MachineFault anywhere below it is one line and exit 75."""
    try:
        return main()
    except MachineFault as e:
        print(e, flush=True)
        return MACHINE_FAULT_EXIT
