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

With these settings the lane still stopped at the fast corner, at 8.207 ns with the trouble reported at xdqs_gate.latch_b. The cause is not in the gate. A nearly unloaded word_clk edge lets one Newton iterate leave the rails, and ngspice then restarts every smaller step from that iterate, because OSDI devices are evaluated at the last iterate. The lane must load word_clk with the FIFO clock and its wire (4 fF) and give its load inverter's output a wire estimate. A 1 ps ceiling had carried the lane past that point before (run folder runs/integrate/fl_F2, 1,027 CPU seconds for a 9 ns window), but it only hides the stop at twice the cost. With those two loads the two-burst and the eight-burst fast lanes ran to their end at the same 2 ps ceiling. The runs and the figures are in the note on the fast lane stop at a word_clk edge.

## Trimmed lane

The lane with sampler stand-ins was tried again above 2 ps on the three-burst piece of its plan at tt, before word_clk carried its FIFO clock load (run folders runs/lane/E3p, E4p, X3p, X4p and Ebs). Every run used the trapezoidal method and the sparse solver, and the table below gives the result.

| Setting | Result |
|---|---|
| 3 ps | stopped at 4.09 ns, trouble at xchannel.d19 |
| 4 ps | stopped at 4.00 ns, trouble at xchannel.c19 |
| 3 ps, xmu = 0.45 | stopped at 6.50 ns, trouble at rst |
| 4 ps, xmu = 0.45 | stopped at 3.34 ns, trouble at xchannel.b18 |
| 2 ps, every stimulus source as a B-source pwl() without breakpoints | ran to its end with 15% fewer time points and 21% less CPU, but xdqs_gate.short_burst went to -5 V at 1.52 ns and stayed there, vdd_strobe delivered up to 1.46 W and the gate never closed again, with no error from ngspice |
| 2 ps | ran to its end |

The stimulus keeps its PWL breakpoints. The B-source run shows that a state no circuit can hold can be accepted without an error, so lane_measure's energy (14.5 pJ/bit in that run) and gate margins are the figures that expose it. The node named in a stop is only the last one that failed the convergence test (section on the fast corner).

Most of those stops fell near a word_clk edge. With word_clk loaded by its FIFO clock and wire, the longer ceilings were tried once more on the cells at the start of this work, with the results in the table below (run folders runs/lane/W2, W4, F4_tt, F4_slow, F4_fast and F3_fast).

| Run | Result |
|---|---|
| three bursts, tt, 4 ps against 2 ps | ran to its end, 34% fewer time points and 29% fewer iterations, eye width 0.54 ps and sampling point 0.43 ps or less from the 2 ps run |
| eight bursts, tt, 4 ps | ran to its end, 0 errors in 128 bits, 31% fewer iterations than at 2 ps, eye width 0.54 ps and sampling point 0.44 ps or less from the 2 ps lane |
| eight bursts, slow, 4 ps | ran to its end, the same 4 errors, 30% fewer iterations, eye width 0.45 ps and sampling point 0.30 ps or less from the 2 ps lane |
| eight bursts, fast, 4 ps | stopped at 0.22 ns in the supply ramp, trouble at xchannel.a13 |
| eight bursts, fast, 3 ps | ran to its end, 0 errors in 128 bits |
| eight bursts, tt, 3 ps | ran to its end, 0 errors, 23% fewer iterations than at 2 ps, eye width 0.28 ps and sampling point 0.28 ps or less from the 2 ps lane |
| eight bursts, slow, 3 ps | ran to its end, the same 4 errors, 21% fewer iterations, eye width 0.28 ps and sampling point 0.16 ps or less from the 2 ps lane |

A 3 ps ceiling is therefore the next setting for the lane (run folders F3_tt, F3_slow and F3_fast), and 4 ps is ruled out because it stops the fast lane before its first burst. These runs used the cells from before the sampler's trim change, and the sign-off run of this tree was made at 2 ps, so the deck keeps 2 ps until a sign-off run confirms 3 ps on the current cells. The other benches keep 2 ps.

With the DQ front end, the fold-back delay line and the revised receiver and gate, the lane was tried at a 3 ps ceiling. In the recorded code sweeps (benches/code_sweep.sh, one-burst lanes) every point ran to its end at tt and slow. At fast, gate slot 6 stopped at 2.49 ns with a time step that was too small (trouble at xchannel.d15, runs/me/sweeproot/runs/sweep/fast/gate/6), just as the first strobe edges reach a gate that opens after them, and the same netlist ran to its end at 2 ps (runs/me/sweeproot/runs/slot6_2ps). The eight-burst lanes at 3 ps ran to their ends at tt and slow with 0 errors in 128 bits, about 22 CPU minutes each on a loaded machine, but the fast lane stopped at 18.64 ns (trouble at xchannel.t18, runs/me/int/lane_fast). The deck therefore keeps 2 ps, and the code sweeps recorded at 3 ps stand as they are, because they choose codes to the nearest code and slot, not to a fraction of a picosecond.

## Scaled stand-ins

The 3 ps ceiling was tried again on the deck with the scaled stand-ins (doc/notes/lane-stand-in.md, section 6) and the recorded codes of tests/cases/lane_codes_CORNER.txt. At tt the eight-burst lane ran to its end with 0 errors in 128 bits, and against the 2 ps lane on the full deck it moved the eye width by 0.1 ps and the sampling point by 0.5 ps or less (run folders runs/lane/C_tt and A_tt). At fast it stopped at 18.642 ns with a time step that was too small, trouble at xchannel.x20.s4 (runs/lane/C_fast), the same point at which the lane with seven full dq_rx copies had stopped. At that time the odd leg carries the first falling strobe edge of burst 5 towards the samplers and the gate counts it. The step that failed was a 2.4 ps step growing back towards the ceiling after the DQS breakpoint at 18.640 ns, and every smaller retry failed as well, as with the earlier stops. The deck therefore keeps 2 ps until the 3 ps fast lane runs to its end on the revised gate.
