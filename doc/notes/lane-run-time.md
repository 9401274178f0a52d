# Lane run time

## Failure

The first transistor lane ran at about 165 CPU seconds per simulated ns with the sparse solver and a fixed 1 ps step, so the eight-burst lane (about 36 ns) would have taken about 95 minutes a corner. The CPU budget of the architecture allows about 5 minutes.

## Cause

The lane holds about 2,300 BSIM-CMG devices, most of them in the sixteen samplers of the byte. Short 0.6 ns runs of the same netlist showed that the channel costs little (183 s without it against 209 s with it), so the devices and the step count set the time. KLU was four times faster per step but its operating point diverged to NaN in the gate's flops (xdqs_gate.count_clear), as the kit notes warn.

## Fix

The lane now starts from zero with `uic` and supplies that ramp from 0 to vdd in the first 100 ps, and lets the truncation error set the step. With KLU and a 5 ps ceiling the 0.6 ns window fell from 209 s to 34 s, but those settings stopped lanes at random points (doc/notes/lane-time-step.md), so the lane runs the sparse solver with a 2 ps ceiling at about 55 CPU seconds per simulated ns.

## Solver on the trimmed lane

With the scaled stand-ins the lane runs KLU at the same 2 ps ceiling. On the first 6 ns of the tt lane it took the same time points and iterations as the sparse solver at 24% less CPU, and the eight-burst lanes ran to their end at every corner (doc/notes/lane-cpu-budget.md, section 7).
