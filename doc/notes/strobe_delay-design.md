# strobe_delay: fold-back delay line

## 1 Design

Each phase has its own leg (in drives clk_even, in_b drives clk_odd, both non-inverting). A leg contains an input inverter, a fold-back line of 16 cells, an exit gate with a binary-weighted switched load, and one output inverter. Code bits 3 to 6 select the cell where the strobe turns back, and bits 0 to 2 switch 1, 2 and 4 load units onto the exit node. Code 0 passes the input inverter, the turn gate of cell 0, the exit gate and the driver. No bus or mux is placed in that path.

A cell holds a forward inverter, a turn gate and a return gate. Even cells use NAND gates and odd cells NOR gates, so an idle turn gate and the idle part of the return chain rest at the non-controlling level of the next return gate. The turn gates take the predecoded code directly (high-true selects for even cells, low-true for odd cells), so no separate one-hot decode is needed.

One strobe edge crosses every return gate through its series stack and the other edge through its single device. The return gates are sized so that both edges see the same drive (NAND 3n/2p, NOR 2n/2p), because an imbalance adds up over the chain and narrows one half period of the 4 GHz strobe at the long codes (the note on rise and fall imbalance in the return chain).

The fine load sits on the exit node because every code passes the same series stack there, which keeps the fine step the same on every tap. A unit is an NMOS switch with an explicit capacitor and a small MOS capacitor. The explicit share makes the fine step follow cscale as the wire-loaded tap does.

The fine switches, the exit pull-ups and cell 0 were later changed so that the first edge after an idle strobe steps like a burst edge (534 devices, 267 a leg). doc/notes/delay-first-edge.md gives the sizes and the figures that replace those of section 4. The switch gates were then driven from a local inverter, and odd cells given 0.40 fF and even cells 0.30 fF of forward load, so that no coarse seam steps back at fast (546 devices, 273 a leg, doc/notes/strobe_delay-seams-fast.md).

The block holds 516 devices (258 a leg), against 880 in the interpolator line it replaces. Every local net carries 0.15 fF*cscale*wire_scale.

## 2 Ports

The ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| in | input | gated strobe of the even phase (gstrobe) |
| in_b | input | gated strobe of the odd phase (gstrobe_b) |
| e0 to e6 | input | even phase code, e0 is the LSB |
| o0 to o6 | input | odd phase code, o0 is the LSB |
| clk_even | output | delayed in, drives the even phase clock |
| clk_odd | output | delayed in_b, drives the odd phase clock |
| vdd, vss | supply | |

## 3 Testbenches

Every bench loads each phase as the lane does, with eight sampler clock pins, one deser4 clock pin and the 12 fF*cscale*wire_scale spine (benches/stand_in/phase_load.sp). The eight pins share one node, so they are simulated as one copy of the sampler's clock network with eight times the fins and wire. The deser4 pin is a copy of that cell's first two clock stages and of the gates that its clk_p drives, with the wire estimate on every node. The lane also hangs the gate's last_odd input on clk_odd, which only strobe_stages.sp contains. Delays are taken between 50 % crossings, and every bench starts from zero with the supplies ramping, at the 2 ps step ceiling with the trapezoidal method and the sparse solver.

delay_table.sp measures all 128 codes in one run of 64 slots. The two legs are the same subcircuit with the same load, so each code is measured once: the even leg counts codes 0 to 63 and the odd leg codes 64 to 127, and each row of the table gives that leg's delay for both phases. Each 600 ps slot holds one strobe period. The strobe falls as its code changes and rises 125 ps later, so the measured rise follows a fall by half a period as in a burst. The codes reach the block through 1 kohm, and the strobes through 50 ohm with 20 ps edges. The odd phase runs 125 ps behind the even one. A measure that fails is counted and printed as failures, which must be 0, and build/bin/delay_table turns the table into the figures.

strobe_stages.sp holds dqs_gate with force_open high in front of the block at code 0. Each strobe leg is driven by a copy of the output inverter of dqs_rx (8p/12n fins) from a 15 ps source edge through 50 ohm. It prints the worst of the two phases for the gating stage (strobe_b to gstrobe, strobe to gstrobe_b), the delay path (gstrobe to the driver input r0) and the driver (r0 to the phase clock).

delay_pair.sp holds two blocks, one at code 0 and one at the codes of params.spice (even_code, odd_code), and measures one strobe pulse a phase. benches/read_slice.sh lane reads its four delays to refer the lane's sampling point to code 0. A failed measure in either deck prints an error line, so benches/ngrun.sh fails the run.

## 4 Results

Every figure below comes from transistors in ngspice on the netlist in cells/strobe_delay.sp, with wire_scale 1. The run folders are under runs/delay2 and are not kept. CPU times are user plus system seconds of the ngspice runs, on a machine shared with other runs.

The delay table gave the figures below (delay_table.sp through runs/delay2/table.sh, which runs the halves as benches/read_slice.sh blocks does, run folders table2_tt, table2_slow and table2_fast). Every run reached its stop time with no failed measure, and the even and odd columns agree within 0.1 ps.

| Corner | Range (ps) | Largest step (ps) | Backward steps | Code 0 (ps) | CPU s, both halves |
|---|---|---|---|---|---|
| tt | 241.1 | 2.33 | 0 | 23.1 | 795 |
| slow | 354.3 | 3.80 | 0 | 31.0 | 978 |
| fast | 168.6 | 2.20 | 0 | 17.8 | 1147 |

At slow the fine steps lie between 2.28 and 3.17 ps. The tap boundary steps alternate, 3.27 to 3.78 ps into an odd cell and 1.84 to 2.69 ps into an even one, so the largest step of the table is a boundary step into an odd cell.

The stage bench gave the delays below (strobe_stages.sp through benches/block_bench.sh, run folders stages2_tt, stages2_slow and stages2_fast). Each figure is the worse of the two phases.

| Corner | Gating (ps) | Delay path (ps) | Driver (ps) | CPU s |
|---|---|---|---|---|
| tt | 3.60 | 12.99 | 9.36 | 41.9 |
| slow | 4.55 | 16.91 | 13.74 | 43.8 |
| fast | 2.88 | 11.03 | 6.52 | 49.2 |

At tt the odd driver is 0.12 ps slower than the even one, which is the last_odd pin of the gate.

delay_pair.sp at tt gave the delays below (run folders pair2_tt_0 and pair2_tt_16).

| Codes (even, odd) | Even, code 0 (ps) | Even, code (ps) | Odd, code 0 (ps) | Odd, code (ps) | CPU s |
|---|---|---|---|---|---|
| 0, 0 | 23.14 | 23.16 | 23.09 | 23.10 | 29.0 |
| 16, 16 | 23.14 | 53.53 | 23.09 | 53.59 | 27.0 |

The two blocks of the pair deck read the same code 0 within 0.02 ps. Code 16 reads 0.1 ps longer than in the table, which measures a rise that follows a fall by half a period. A copy of the deck that stops at 0.45 ns, before the odd outputs cross, failed in benches/ngrun.sh with the deck's error line (run folder bug_pair).

The table costs 13 to 19 CPU minutes a corner, above the 10 minutes aimed at. The slot was cut from 750 to 600 ps, which leaves about 110 ps between the longest output rise at slow and the next strobe fall.

## 5 Not run

No run used wire_scale 2 or mismatch. The table and pair benches leave out the last_odd pin of the gate on clk_odd, which strobe_stages.sp puts at 0.12 ps of driver delay at tt. delay_quick.sp and delay_ends.sp still carry sixteen sampler clock pins a phase and have not run on this netlist.
