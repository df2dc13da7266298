# Work in progress (not built)

`long_gate_neck.patch` (apply with `git apply`) holds generator changes towards the CS-CMOS flops.
It is not applied: it makes two CS gates in a row routable, but not yet a flop.

**What it changes.**
- **Long gates.** A long gate is drawn at full length only over its diffusion (and end cap). A
  0.15 um neck joins it to its pad.
- **Placement between rows.** The placer keeps only the 0.15 column rule between rows. The router is
  offered no pad within poly.2 of another gate's long body.
- **Pad room.** In cells with long gates, a gate column beside an n finger wider than 0.555 um and a
  p finger wider than 0.895 um has only tracks 4 and 5 for its pad. Two such columns are kept more
  than two columns apart.
- **VGND strap.** Beside a p-on-VGND strap column, no contact of another net may stand in the column
  next to it, in either row (li.3). Without this, the CP-SAT router proved the cell infeasible.

**What it gives, measured.**
- `tests/cases/gen/cs_buf2.spice` (two CS inverters): 29 sites, placed in 12.9 s and routed in
  30.5 s. Two separate cs_inv_1 take 34 sites. DRC and LVS of that layout were not run.
- cs_dfrtp_1 (80 units) still finds no placement: not in 10 or 60 deterministic seconds, and not with
  the density limit raised to 9 (at 10 s).

`size_vx_flop.py` is a drafted check (not registered: no CS flop layout exists yet). It reads the
Vx of every gate inside an extracted CS flop through held states and compares it with the sizing bands.

**Next step.** Give the placer a constructive feasible start (a hint), for example the gates laid out
one after another, each gate's devices together.
