# dqs_gate fast corner transient stop

## 1 Failure

The testbench (dqs_gate_tb.sp) stops at the fast corner with "timestep too small" a few picoseconds after a clk4g edge, with the step cut to about 6e-24 s. The stop is reported on node clk4g with KLU and on the vss source with the sparse solver. The earlier tt stop at 11.99 ns (sparse solver, gear, 1 ps step, fixed supplies) came from the same failure.

## 2 Cause

The cause is not isolated. The following was established at the fast corner with the supplies ramped and `uic`, on a deck cut at 1.95 ns that stops within 22 s of CPU time.

| Change | Result |
|---|---|
| sparse instead of KLU | stops at the same time point |
| trapezoidal instead of gear | stops two clock cycles earlier |
| `maxord=1`, `itl4=100`, `reltol=1e-4` or `vntol=1e-5` | stops |
| `rshunt=1e9` on every node | stops |
| 1 fF on clk4g | stops one clock cycle earlier |
| clock source resistance cut to 1 mohm | stops at the same time point |
| clk4g edges of 30 ps | stops at the first clock edge |
| gate vss tied to ground (no vss source) | stops at the same time point |
| maximum step 4 ps or 1 ps | passes the cut deck, the 4 ps full run stops at 9.02 ns |
| the clock inverters alone, driven the same way | runs to its end |

The node values at the last accepted point are ordinary (clk4g within 0.1 mV of ground, no node outside the rails by more than 10 mV). The Newton iteration fails at every step size down to 6e-24 s, even with clk4g held by a 1 mohm source, which points to a non-finite device evaluation and not to a floating node. No node of the cell lacks capacitance, every pass gate has a driven side, and no flop node is driven from two sides in one clock phase. The same class of failure is likely behind the operating point that diverges under KLU.

## 3 Fix

The testbench now runs the trapezoidal method on the sparse solver with a 2 ps ceiling, and on these settings it passes every case at the fast corner with the netlist unchanged (run folder runs/gate/gtb_orig_fast, 503 CPU seconds, not kept). The cause above was not isolated on this deck. The symptoms in the table, Newton failing at every step size from ordinary node values, match the mechanism found in the lane (note on the fast lane stop at a word_clk edge): once one iterate diverges, ngspice restarts every smaller step from it, because OSDI devices are evaluated at the last iterate.
