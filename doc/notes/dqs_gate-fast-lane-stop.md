# Fast lane stop at a word_clk edge

## 1 Failure

The two-burst transistor lane at the fast corner stopped at 8.207 ns with "Timestep too small; timestep = 2.5e-24: trouble with node xdqs_gate.latch_b", at the same time point as every earlier fast lane. The gate's own testbench passes every case at fast with the same solver settings.

## 2 Cause

The stop does not come from the gate. The node in the message is the last node that failed the ordinary convergence test, and ngspice does not update it once the solution turns to NaN. With `set ngdebug` every retry after 8.207 ns reported NaN at the first node of the matrix. A copy of the BSIM-CMG model, compiled from the kit's Verilog-A with a check that prints the biases of any device whose currents, charges or their derivatives are not finite, stopped the lane at the same time point, this time with the trouble reported inside the channel. Its first diverged Newton iterate sat on word_clock's output stage (out8 near 357 V, word_clk near 929 V) and on the output of the lane's one-inverter load on word_clk (near 2.8 kV). Every device of the gate stayed finite in that iterate.

At 8.207 ns word_clk is in the middle of its rising edge after the fourth odd decision of the second burst. The 6-fin driver of word_clock is sized for the FIFO clock of a DQ and its wire, about 4 fF, but the lane loads it with one 1-fin inverter and the 0.13 fF wire estimate only. At fast the edge rises 0.45 V within the last accepted 2 ps step (0.14 V at 8.205 ns, 0.59 V at 8.207 ns). The load inverter's output, which carries no wire capacitor, is kicked to 0.78 V by its gate-drain charge and then falls 0.53 V in the same step. The truncation-error check did not cut the step on this edge (the accepted points are 8.203, 8.205 and 8.207 ns), which fits its default charge tolerance (chgtol, 10 fC) against the 0.1 to 0.3 fC that these nodes move. The 2 ps ceiling spans the whole edge, and the first Newton iterate of the next step leaves the rails. The kit's BSIM-CMG has no voltage limiting, so nothing holds the iterate back.

A diverged iterate would normally cost only a smaller step. ngspice restarts a rejected step from the last iterate. Its built-in devices then predict their terminal voltages from the accepted history, but OSDI devices are always evaluated at the last iterate, so every smaller step starts from the diverged vector and fails as well, down to 2.5e-24 s. The stop therefore lies in the simulation, and what sets it off is a nearly unloaded fast edge in the lane bench.

The other stops fit the same picture. A copy of the gate with 3-fin PMOS devices in place of the 4-fin ones stopped at 4.207 ns, the first word_clk rise of the first burst, with word_clk going from 0.085 V to 0.547 V in the last step, and its first diverged iterate again lay in word_clock only. In the unmodified lane the rises at 4.207 ns and 5.209 ns pass, which points to where the 2 ps steps fall across each edge. A 1 ps ceiling halves the step across the edge, which fits the earlier fast lane that it carried past 8.2 ns.

No shorter bench shows the stop. The gate alone, the receiver, gate and delay line together, and word_clock with its load were each replayed with the lane's own waveforms, and word_clock with its load was run on a 2 ps breakpoint grid at 20 edge phases. All of them ran to their end, because their step sequences differ from the lane's. The two-burst lane at fast is the shortest run that stops.

## 3 Fix

The gate is unchanged. The lane must load word_clk with its next stage, the FIFO clock and its wire at the 4 fF estimate (`{4f*cscale*wire_scale}`), and the output of the one-inverter load must carry the 0.15 fF wire estimate like every other local net. The step ceiling stays at 2 ps.

With both lines added, the two-burst fast lane ran to its 10.375 ns stop time, and the eight-burst fast lane ran to 34.375 ns and compared its 128 bits without error.

## 4 Runs

Every figure comes from transistors in ngspice 45 on the sparse solver, trapezoidal method and 2 ps ceiling, at the fast corner unless stated. The run folders are under runs/gate and are not kept. The CPU times were taken on a machine shared with other runs. The instrumented model was compiled with the installed OpenVAF from a copy of the kit's Verilog-A (runs/gate/va).

The table below lists the runs behind this note.

| Run folder | Deck | Result | CPU s |
|---|---|---|---|
| lane_fast_orig | lane.sp as committed, 2 bursts | stopped at 8.207 ns | 714 |
| lane_dbg | the same with `set ngdebug` | stopped at 8.207 ns, NaN in every retry | 681 |
| lane_dbg2 | the same on the instrumented model | stopped at 8.207 ns, first diverged iterate in word_clock and its load | 906 |
| lane_wc | as lane_fast_orig, writing word_clock's nodes | stopped at 8.207 ns | 709 |
| lane_3fin | 3-fin PMOS in the gate, instrumented model | stopped at 4.207 ns at a word_clk rise | 520 |
| lane_wload | word_clk and load output with their wire loads, 2 bursts | ran to 10.375 ns | 911 |
| lane8_fast_fix | the same loads, 8 bursts, through benches/read_slice.sh | ran to 34.375 ns | 3376 |
| replay | gate alone, and receiver, gate and delay line, replayed from lane_fast_orig | ran to 8.3 ns | 487, 513 |
| lane_wc, chain | word_clock and its load, replayed, and on a 2 ps grid at 20 phases | ran to their end | 13, 650 |
| gtb_orig_fast | dqs_gate_tb.sp, committed gate | 0 cases failed | 503 |

Both lanes with the wire loads printed the figures below.

| Figure | 2 bursts (lane_wload) | 8 bursts (lane8_fast_fix) |
|---|---|---|
| Bit errors / bits compared | 0 / 32 | 0 / 128 |
| Sampler clocks outside the gate | 0 | 0 |
| Gate open / close margin (ps) | 225.8 / 56.2 | 225.8 / 55.9 |
| Eye width at the sampler input (UI) | 0.657 | 0.604 |
| Energy per bit (pJ) | 0.054 | 0.081 |
| Word setup / hold at word_clk (ps) | 151.3 / 99.4 | 30.1 / 96.3 |
| Strobe path at code 0, even / odd (ps) | 58.8 / 58.5 | 58.8 / 58.4 |
