# Fast corner and the gear method

## Failure

At the fast corner the gate bench stopped early with a singular matrix at the internal drain node of a 4-fin PMOS (xlat.npb#di), and a plain inverter with a 4-fin or larger SLVT PMOS stopped at 0.21 ns.

## Cause

The inverter fails only with the 7nm_FF card, with the gear method and KLU together, whether the run starts from an operating point or from zero, and at 25 C as well as -40 C. With 3 fins, with the RVT flavour, with the sparse solver or with the trapezoidal method it runs to its end (runs in /tmp/probe/sing, not kept). The fault lies in the simulation of that model card, not in the circuits.

## Fix

Every bench that uses KLU runs the trapezoidal method. With it the gate bench passes every case at tt and slow. At the fast corner it still stops, at 1.21 ns with "Timestep too small ... trouble with node clk4g", with either solver, so the gate has no fast-corner figures of its own. That stop is not understood and stays open (signoff/pending, gate_cases at fast).
