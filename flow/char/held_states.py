"""Held-state benches (the CS flops' Vx, the CSL/CBL cells' operating points): every input held at
one level per state, each state HOLD long, the circuit read at the end of each."""

HOLD = 20e-9  # s: how long each state is held


def held_pwl(levels, vdd):
    """The PWL points of an input at levels[k] (0 or 1) times vdd in state k; a change takes the
    first 0.1 ns of its state."""
    pts = []
    for k, lv in enumerate(levels):
        v = lv * vdd
        pts += [f"{k * HOLD + (0.1e-9 if k else 0):.4g} {v}", f"{(k + 1) * HOLD:.4g} {v}"]
    return " ".join(pts)
