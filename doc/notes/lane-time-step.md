# Lane stops with a time step that is too small

## Failure

Lanes stopped with "Timestep too small; timestep = 6.25e-24" at points that moved with the codes and the solver settings: 3.749 ns, 4.25 ns, 4.75 ns and 4.98 ns at tt, 0.119 ns at fast, with the trouble reported at agga_pad, inside the channel, at rst or inside the gate. A step that fails at every size down to 6e-24 s means Newton cannot continue from the last accepted point at all.

## Cause

Two faults were found. The channel's modal T-line blocks, B-source transforms around five mode T lines, stopped the fast lane within the supply ramp, and coupled LC sections in their place ran on (doc/notes/channel-design.md). The remaining stops came from the step ceiling. One failing case (one burst, gate slot 1, run folders runs/integrate/bp_* and it_*) was tried to 5 ns in these forms:

| Setting | Result |
|---|---|
| trap, KLU, 5 ps | stopped at 4.75 ns |
| trap, sparse, 5 ps, no minbreak | stopped at 4.75 ns |
| trap, sparse, 5 ps, minbreak 1 ps | stopped at 3.75 ns |
| trap, sparse, 5 ps, stimulus as B-source pwl() without breakpoints | stopped at 4.97 ns |
| trap, sparse, 5 ps, itl4 = 100 | stopped at 4.75 ns |
| gear, sparse, 5 ps, with or without itl4 = 100 | stopped at 3.97 ns |
| trap, sparse, 2 ps | ran to its end |

KLU alone also stopped runs that the sparse solver finished, and the gear method with KLU fails on the fast corner's PMOS card (doc/notes/fast-corner-solver.md).

## Fix

Every transistor bench now uses the trapezoidal method, the sparse solver and a step ceiling of 2 ps, with breakpoints closer than 0.1 ps merged. A lane costs about 55 CPU seconds per simulated ns on a loaded machine, twice the 5 ps figure.

## Fast corner

With these settings the lane still stops at the fast corner, at 8.207 ns with the trouble at xdqs_gate.latch_b, and a repeated run stopped at the same point (run folder runs/integrate/fl_F1). The gate's own bench passes at fast with the same settings. A 3-fin PMOS in place of every 4-fin one in the gate stopped sooner, at 4.933 ns (fl_F3). A 1 ps step ceiling carried the same fast lane past that point to the end of its 9 ns window (fl_F2, 1,027 CPU seconds, about twice the 2 ps cost). A whole fast lane at 1 ps was not run, and the fast lane rows stay open in signoff/pending.
