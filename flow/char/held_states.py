"""Held-state benches (the CS flops' Vx, the CSL/CBL cells' operating points): every input held at
one level per state, each state HOLD long, the circuit read at the end of each."""

HOLD = 20e-9  # s: how long each state is held


def flop_states(ports):
    """[(label, {pin: 0/1})] of a flop with these ports: reset and set where present, then
    capture 0 and capture 1, each with the clock low and then high. D changes only with the
    clock low (at its fall or with it held), so no state asks for a capture with D moving at
    the rising edge: a slow flop (a CSL one's setup is nanoseconds) would keep the old value."""
    seq = []
    if "RESET_B" in ports:
        seq.append(("reset", {"CLK": 0, "D": 0, "RESET_B": 0, "SET_B": 1}))
    if "SET_B" in ports:
        seq.append(("set", {"CLK": 0, "D": 0, "RESET_B": 1, "SET_B": 0}))
    seq += [("capture 0, CLK low", {"CLK": 0, "D": 0, "RESET_B": 1, "SET_B": 1}),
            ("capture 0, CLK high", {"CLK": 1, "D": 0, "RESET_B": 1, "SET_B": 1}),
            ("capture 1, CLK low", {"CLK": 0, "D": 1, "RESET_B": 1, "SET_B": 1}),
            ("capture 1, CLK high", {"CLK": 1, "D": 1, "RESET_B": 1, "SET_B": 1})]
    return [(lab, {p: v for p, v in lv.items() if p in ports}) for lab, lv in seq]


def held_pwl(levels, vdd):
    """The PWL points of an input at levels[k] (0 or 1) times vdd in state k; a change takes the
    first 0.1 ns of its state."""
    pts = []
    for k, lv in enumerate(levels):
        v = lv * vdd
        pts += [f"{k * HOLD + (0.1e-9 if k else 0):.4g} {v}", f"{(k + 1) * HOLD:.4g} {v}"]
    return " ".join(pts)
