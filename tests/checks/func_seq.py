"""Stimulus for sequential cells in the functional check (func_spice.py): seeded random
steps that must cover capture of both data values, assertion and release of each
asynchronous control, and (with clear and preset) both active and leaving that state by
either control first.

A step is one vector string over cell.inputs (schematic order). The data and control pins
take their step value at the start of the step; the clock pin takes its column's value at
mid-step, so the clock never moves together with another input. Two controls are never
released in the same step (that is a race in the circuit and X in the model).
"""
import random

from cellfunc import evaluate

SEQ_STEPS = 48
MAX_TRIES = 200
P_CLOCK_TOGGLE = 0.7
P_ASSERT, P_RELEASE = 0.12, 0.5


class CoverageError(Exception):
    pass


def _levels(cell, vec):
    return {p: int(b) for p, b in zip(cell.inputs, vec)}


def random_steps(cell, rng, steps=SEQ_STEPS):
    ff = cell.ff
    clk, clk_act = ff.clock
    ctl = [(pin, act) for _, pin, act in ff.asyncs]
    data = [p for p in cell.inputs if p != clk and p not in {c[0] for c in ctl}]
    lv = {p: rng.randrange(2) for p in data}
    lv[clk] = 1 - clk_act                       # before step 0 the clock is idle
    for i, (pin, act) in enumerate(ctl):        # step 0: the first control sets the state
        lv[pin] = act if i == 0 else 1 - act
    out = []
    for k in range(steps):
        if k:
            for p in data:
                lv[p] = rng.randrange(2)
            active = [c for c in ctl if lv[c[0]] == c[1]]
            released = False
            for pin, act in ctl:
                if lv[pin] == act:
                    # keep at least one control of a multi-active set for this step
                    if rng.random() < P_RELEASE and not (released and len(active) > 1):
                        lv[pin] = 1 - act
                        released = True
                elif rng.random() < P_ASSERT:
                    lv[pin] = act
        if rng.random() < P_CLOCK_TOGGLE:
            lv[clk] = 1 - lv[clk]
        out.append("".join(str(lv[p]) for p in cell.inputs))
    return out


def coverage(cell, vecs, expected):
    """Events the steps exercise, judged with the model's outputs. expected holds two
    output samples per step: before the mid-step clock move, and at the end of the step."""
    ff = cell.ff
    clk, clk_act = ff.clock
    ctl = [(role, pin, act) for role, pin, act in ff.asyncs]
    got = set()
    prev_clk, prev_end = 1 - clk_act, None
    prev_act = {role: False for role, _, _ in ctl}
    pending = set()   # controls released, waiting for a capture that changes the output
    for k, vec in enumerate(vecs):
        lv = _levels(cell, vec)
        a, b = expected[2 * k], expected[2 * k + 1]
        act = {role: lv[pin] == level for role, pin, level in ctl}
        for role, _, _ in ctl:
            if act[role] and not prev_act[role]:
                pending.discard(role)
                if not any(act[r] for r in act if r != role) and prev_end not in (None, a):
                    got.add(f"assert {role}")
            if prev_act[role] and not act[role]:
                if not any(act.values()):
                    pending.add(role)
                elif all(prev_act.values()) and len(ctl) > 1:
                    got.add(f"leave both-active by releasing {role}")
        if len(ctl) > 1 and all(act.values()):
            got.add("both active")
        edge = prev_clk != clk_act and lv[clk] == clk_act
        if edge and not any(act.values()) and a != b:
            got.add(f"capture {evaluate(ff.next_state, lv)}")
            for role in pending:
                got.add(f"release {role}")
            pending.clear()
        prev_clk, prev_end, prev_act = lv[clk], b, act
    return got


def wanted(cell):
    w = {"capture 0", "capture 1"}
    roles = [r for r, _, _ in cell.ff.asyncs]
    for r in roles:
        w |= {f"assert {r}", f"release {r}"}
    if len(roles) > 1:
        w.add("both active")
        w |= {f"leave both-active by releasing {r}" for r in roles}
    return w


def covering_steps(cell, seed, expect_fn):
    """First seeded random step list whose model outputs (expect_fn(vecs) -> samples)
    cover every wanted event. Returns (vecs, expected, covered events)."""
    want = wanted(cell)
    best = None
    for t in range(MAX_TRIES):
        rng = random.Random(f"{cell.name}/{seed}/{t}")
        vecs = random_steps(cell, rng)
        exp = expect_fn(vecs)
        got = coverage(cell, vecs, exp)
        if want <= got:
            return vecs, exp, sorted(got)
        if best is None or len(got & want) > len(best & want):
            best = got
    raise CoverageError(f"{cell.name}: no random stimulus in {MAX_TRIES} tries covers "
                        f"{', '.join(sorted(want - best))}")
