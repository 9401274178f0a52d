# Sampler mismatch bench

## 1 Design

benches/sampler_mismatch.sh is the sign-off bench "sampler". For each of the 32 fixed seeds 1 to 32 it writes a copy of the sampler with seeded threshold mismatch (build/bin/kg_mismatch, 27 mV for one fin, falling as 1/sqrt(fins), on every device of the sampler, the capture latch nominal) and runs benches/sampler_mismatch.sp on it in a folder of its own. The deck takes the trim code by the offset stage's binary search and then measures the residual input-referred offset at that code. The script prints the worst |residual| over the seeds (through build/bin/seed_summary) and the number of seeds that completed, and exits non-zero if any seed fails.

The deck clocks the sampler at 4 GHz through 100 ohm and two bench inverters, the second loaded like a delay-line output. ref is 125 mV through 1 kohm with 2 pF, the pad drives in through 40 ohm, and the sampler drives the capture latch, whose done output drives the 1-fin inverter at word_clock's input. The search logic is behavioural: capacitor registers fed by current sources in a 30 ps window after each decision, while the capture latch holds it and the sampler is in reset. Its levels reach t0 to t5 and cal through 1 kohm with 50 ps edges.

The following table gives the schedule, one decision a clock cycle.

| Cycles | cal | Action |
|--------|-----|--------|
| 0 to 4 | low | raw offset at code 32, successive approximation of the input from 64 mV down to 4 mV |
| 5 to 10 | high | trim code search from the MSB: a q decision keeps the bit tried, a qb decision clears it |
| 11 to 16 | low | residual offset at the code found, from 8 mV down to 0.25 mV |

The offset stage counts the ones in 64 decisions at each step. In a noiseless transient every decision at a held code is the same once the trim bit nodes have settled, so the deck takes one, and the bit nodes settle within 15 ps of a code change (sampler-trim-settling.md). The raw offset is resolved to 4 mV over ±120 mV, and the residual to 0.25 mV over ±15.75 mV. A value at the end of either range is reported as a bound on standard error.

The same search logic runs in the same transient on an ideal comparator whose offset is -100 mV + 6.3 mV times the seed number at code 32 and rises 4.1 mV a code. Every seed's run must return the expected code exactly, the planted raw offset within 4 mV and the expected residual within 0.25 mV. The run also fails unless every cycle has exactly one of q and qb high and the capture latch holds that decision at the window, and unless every code register sits at 0 or 1.

The run folder holds seeds.txt (seed, code, raw and residual offsets), residual.txt and raw.txt. Standard error gets the raw offset sigma and worst case, the codes used and the CPU time of the script's children.

## 2 Cost

Each seed simulates 4.3 ns with about 80 devices, on the trapezoidal method, the sparse solver and a 2 ps step ceiling, which sets almost every step (about 550 time points and 1,700 Newton iterations a nanosecond). One seed took 3.9 CPU seconds at the lightest load seen (load average 4 on 8 cores) and 6 to 8 seconds at heavier load. The bench figures in sampler-results.md give the CPU time of each whole run.

## 3 Failures met while building it

### 3.1 Brace expressions in behavioural sources

Failure: the first runs changed code bits during the raw phase, and the known answer came back as code 45 against 54.

Cause: in a B-source expression ngspice substitutes the text of a brace expression, so `v(idx)-{raw_end+4}` became `v(idx)-6+4` and selected cycle 2 instead of 10.

Fix: every brace expression inside a B-source is wrapped in parentheses. The known answers then matched at every seed.

### 3.2 A larger step ceiling

Failure: to save CPU time a 4 ps ceiling was tried on seeds 17 and 20 at tt and fast. The residuals moved by 0.5 mV against the 2 ps runs, and seed 20 at fast lost every decision from cycle 6 on (runs/sampler/ceil).

Cause: the ceiling sets almost every step, so the regeneration near threshold is integrated more coarsely, and the fast corner's stiff nodes stop converging.

Fix: the deck keeps the 2 ps ceiling, and the cost was cut by taking one decision a step and by time functions in place of pulse sources for the windows, which removed about 14 % of the time points.

### 3.3 Operating point at fast

Failure: at the fast corner seeds 2, 26 and 27 stopped at the operating point with "timestep too small" reported on ck1, after gmin and source stepping had both failed (runs/sampler_mismatch/fast, first run).

Cause: from an all-zero first guess Newton diverged on the whole circuit, and the singular-matrix warnings named internal nodes of the varactors. Which seeds failed changed with every attempt to help it: nodesets on the clock chain, then on the sampler and its trim bits, then on the capture latch each let the failing seeds run and stopped others (seeds 11, 16, 17, 19, 26, 31 and 32 at various times). Higher iteration limits and a larger gmin did not help, and a 1 Gohm shunt on every node helped two seeds by chance (runs/sampler/opfix).

Fix: the transient skips the operating point (uic) and starts from initial conditions of the reset state at code 32: clock low, integrating and output nodes at 0 V, trim bit nodes at their code-32 levels, ref and the input gates at 125 mV and the capture latch holding a zero. Seeds 1, 11 and 17 at fast gave the same code, raw offset and residual as their runs from an operating point.

## 4 Search modes

The search decides with cal high and the residual is measured with cal low. The input switches carry their own mismatch, so the kickback residue on the in gate differs slightly between the two modes. At slow five seeds ended with a positive residual of up to 1.25 mV for that reason, where a perfect search would leave a residual between minus one step and zero.
