# Work in progress (not built)

`long_gate_neck.patch` (apply with `git apply`): generator changes towards the CS-CMOS flops.
It is not applied because it does not yet make them routable.
- **Long gates.** A long gate is drawn at full length only over its diffusion. A 0.15 um neck joins
  it to its pad.
- **Placement.** The placer then keeps only the 0.15 column rule between rows. The router is offered
  no pad within poly.2 of another gate's long body.
- **Pad room.** Cells with long gates keep a gate column beside an n finger wider than 0.555 um and a
  p finger wider than 0.895 um two columns away from another such column, so that both pads still
  have two tracks.
- **Effect.** With it, `tests/cases/gen/cs_buf2.spice` places compactly (the long M4s under p
  devices). The pads are assigned and the seed (maze) router succeeds. But the CP-SAT routing model is
  infeasible: see issue 4's note. cs_dfrtp_1 found no placement in 10 or 60 deterministic seconds
  without it.
