# Fast corner and the gear method

## Failure

At the fast corner the gate bench stopped early with a singular matrix at the internal drain node of a 4-fin PMOS (xlat.npb#di), and a plain inverter with a 4-fin or larger SLVT PMOS stopped at 0.21 ns.

## Cause

The inverter fails only with the 7nm_FF card, with the gear method and KLU together, whether the run starts from an operating point or from zero, and at 25 C as well as -40 C. With 3 fins, with the RVT flavour, with the sparse solver or with the trapezoidal method it runs to its end (runs in /tmp/probe/sing, not kept). The fault lies in the simulation of that model card, not in the circuits.

## Fix

Every bench now runs the trapezoidal method with the sparse solver and a step of at most 2 ps (doc/notes/lane-time-step.md). With those settings the gate bench passes every case at the fast corner too, with its 4-fin PMOS unchanged (run folder runs/integrate/gfast/G1, not kept). Before, with the trapezoidal method and a 5 ps step, it stopped at 1.21 ns with "Timestep too small ... trouble with node clk4g" with either solver.
