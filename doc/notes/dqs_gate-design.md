# dqs_gate design notes

## 1 Design

The gate is static CMOS on SLVT devices. Its storage runs on shared clock buffers: `ckf` and `ckr` (4 fins each) give the true and complement clock of every element on clk4g, and each element takes its clock and any clear as a pair, so no flop carries clock or clear inverters of its own. A flop with a clear is a static master-slave pair with transmission gates, clocked feedback inverters, a NAND in the master and a NOR at the output (20 devices). A flop without a clear uses inverters there (16 devices), and a latch is one such half (8 devices). The cell holds 575 devices, 320 of them in 12 flops with a clear, 2 without and 6 latches.

A request is sampled on the clk4g falling edge that follows its launch. The request flop and the first chain flop share that edge, and the first flop captures `open_req AND NOT req_seen`, so one request makes one 250 ps pulse. Six latches of alternate phase carry the pulse, and stage k changes at t_s + k*125 ps, as a chain of half-cycle flops would. Every latch inverts, so the even taps (edge_b, pipe1, pipe3, pipe5) carry inverted levels and the odd taps true ones. For phase ph a two-level transmission-gate tree on ph1 and ph2 selects the signal that stage ph would take, with one tree for each clk4g edge, and ph0 picks the tree. The selected signal arms the slot. It is valid from one half-cycle before the slot edge to one half-cycle after it.

The strobe-low check sits in the last clocked stage of the open path. For each clk4g edge a NOR4 of the clock, a copy of the clock delayed by five inverters, the inverted arm and the strobe gives a set pulse about five inverter delays wide after the slot edge, and only while the strobe is low. The pulse sets the gate latch directly, so the check is one clock-to-output delay ahead of the opening. A strobe that is still high in the window cancels the opening, and a strobe that falls inside the window opens the gate late. In slot 0 the arm is the request edge itself, so open_req must not rise inside the window that follows a falling clk4g edge.

The gate is a NOR latch in which the clear wins. It is cleared by rst at once, and by the count close, the no-edge close and the time-out only while the strobe is low, so gate_open falls only with the strobe low. The count and time-out counters are held clear while the gate is closed, through a slow chain from the latch. The circuits behind each function are listed below.

| Function | Circuit |
|---|---|
| strobe check and set | NOR4 per clk4g edge (clock, delayed clock, arm, strobe), into the latch's NOR3 |
| gstrobe | NOR2 of strobe_b and gate_closed (4-fin PMOS, 2-fin NMOS) |
| gstrobe_b | NOR2 of strobe and odd_closed (same size) |
| odd_open | NOR latch set by strobe high while the gate is open, cleared by gate_closed |
| count taps | 1-fin inverter on gstrobe_b, and a matching one on gstrobe |
| close by count | 3-bit ripple counter on the rises of gstrobe_b, then a flop that captures count 7 on the eighth rise and drives the close gate |
| no-edge close | armed while any count bit is set, disarmed by the eighth rise, two flops with D high on opposite clk4g edges, held clear while the strobe is high and for about 45 ps after it falls (slow corner), the second edge firing through an AOI22 of flop and clock level |
| time-out | 4-bit ripple counter on clk4g edges of the slot polarity from slot + 250 ps, then a flop on the other edge that captures count 10 half a cycle later (21 half-cycles) |
| close gate | A2O1A1I of the count and time-out requests, the no-edge request, the strobe and rst |
| short_burst | NOR latch set by the time-out or the no-edge close, cleared by rst or burst_start |
| window | flop clocked by the latch rise, toggling, cleared by rst |
| burst_start | NOR2 of latch_b and latch_b delayed through 110 kohm into a 4-fin MOS capacitor and an inverter, then a 4-fin and a 12-fin inverter |

The count runs on the gate's own gstrobe_b, ahead of strobe_delay, so the close comes a fixed time after the eighth rise at every delay code (note on the close counted at the gate). short_burst and window belong to one window each. short_burst is set at a close by the no-edge rule or the time-out and cleared by the next opening's burst_start, and window flips at every opening, so the logic samples both with that window's words and rst is needed only for training and reset.

The no-edge close needs two clk4g edges after its clear is released, so a 125 ps strobe half-period can never fire it unless its low time stretches by more than the clear delay less the clock-to-fire delay (about 40 ps at the slow corner by estimate, and stretches of 20 and 30 ps were run on the earlier cell). After the last edge of a short burst it fires between 125 and 250 ps after the clear is released.

### 1.1 Known limitations

A 14-edge burst followed by a spurious strobe edge while the gate is still open is closed by the count without short_burst, as in problem 2.5. The time-out is clocked, so the testbench checks it against the slot edge, and the close must come 40 to 150 ps after the 21st half-cycle edge, which tells that edge from the 20th and the 22nd at every corner. The burst_start width rests on an ideal 110 kohm resistor with the passive spread of the corners (rscale).

## 2 Problems met

### 2.1 Trapezoidal rule stops at a clock edge

The first testbench runs stopped at a clk4g edge with "timestep too small" on the vss source (at 11.37 ns and 11.99 ns, tt). The same deck runs to its end with `method=gear`, and it also takes fewer time points. The testbench sets gear.

### 2.2 burst_start width

With seven stacked inverters in the pulse chain the pulse was 70 ps wide at tt, which would exceed 80 ps at the slow corner. With five it was 49.7 ps, too close to 40 ps for the fast corner. Two plain inverters were added to the five stacked ones.

### 2.3 Close delay near its upper bound

With four stacked inverters after the count flop the close came 104.7 ps after the 8th last_odd edge at tt, close to the 120 ps bound. Two stacked inverters were removed to centre it in the 50 to 120 ps window.

### 2.4 Skew between even and odd slots

The opening delay was 85.2 ps from a falling slot edge (ph = 0) and 96.5 ps from a rising one (ph = 5), because the rising-edge flops see one more clock inverter. The two clock inverters were upsized (ckf 3 fins, ckr 2 fins) to cut the extra delay.

### 2.5 A short burst can be closed by the count

In the first 14-edge case the released strobe toggled at random after the burst. The gate was still open, so a spurious edge became the 8th last_odd edge and the gate closed by count 2520 ps after opening, without setting short_burst. This follows from counting edges and cannot be told apart inside the gate. The time-out only covers a quiet line. The 14-edge case of the testbench keeps the released strobe low, and the logic must not take a clear short_burst as proof of a full burst.

### 2.6 Time-out one cycle late at the slow corner

The first time-out counter counted the edges of the other polarity from slot + 125 ps. At the slow corner the counter clear was released after that first edge (opening delay 115 ps plus the clear chain), so the time-out came one cycle late (2872 ps after opening against 2623 ps at tt). The counter now counts edges of the slot polarity from slot + 250 ps and a last flop on the other edge adds the half-cycle, which leaves the clear a full cycle to release.

### 2.7 Fast corner run stops at a clock edge

With gear the fast corner run still stopped at 8.62 ns ("timestep too small" on the vss source, at a clk4g edge), while tt and slow reached their end. After the time-out change the tt run stopped the same way at 11.99 ns, so the stop depends on the netlist and is not cured by gear. It is still open, and the tests made since are listed in the note on the fast corner transient stop.

### 2.8 Run time

A 16 ns run with a 1 ps step limit took over three minutes at tt. The cases were packed into seven 5 ns windows, the step limit was dropped and gear was used.

### 2.9 Opening delay

The opening delay was 84 ps from a falling slot edge at tt and 124 to 126 ps from a rising one at slow, past the half-cycle. Most of it was the rise of `latch`, a one-fin PMOS stack driving about 16 fins. The latch NOR2 now has a 4-fin PMOS and a 2-fin NMOS, which cut the opening by 18 ps at tt and 25 ps at slow.

### 2.10 Time-out after a faster opening

With the faster opening the time-out came 2657 to 2661 ps after opening at slow, because the close runs through three more gates (the tick NANDs and the close NOR3) than the opening. The larger latch input also slowed the close inverter. The close NOR3 and inverter now have two fins, which brought the slow time-out to 2648 to 2652 ps.

### 2.11 Solver settings of the lane

The testbench now uses the settings of the transistor lane: `method=gear klu`, a 5 ps step limit, `uic` and supplies ramped from zero over the first 100 ps. The strobe and rst drivers ramp with the supply. The same deck with the sparse solver gives the same figures at tt to the printed precision. The fast corner still stops, as described in the note on the fast corner transient stop.

### 2.12 gstrobe_b check window after the close

At slow the gstrobe_b quiet check began at a fixed 3500 ps, before the close had reached `odd_closed`. gstrobe_b follows strobe_b until then by design, so each check now starts 100 ps after the close of its case.

### 2.13 Strobe check at the slot edge

The strobe entered the slot flop's D, and the gate opened after the flop, a NOR3, the latch NOR2 and the gate_closed NOR2, 65 to 72 ps after the slot edge at tt and 88 to 97 ps at slow. That delay is lost from the gate band (design review, LR7). The slot flops were removed and the strobe now enters the NOR4 that sets the latch, clocked by the slot edge itself. The opening came 34 to 40 ps after the slot edge at tt in the first run of the new cell (runs/gate/v2/tt).

### 2.14 Close of a short burst

A short burst left the gate open until the time-out, on a released strobe. The gate now closes inside the postamble once no strobe edge has come for two clk4g half-cycles (design review, LR8 and LR15). The first version came too close to the end of the postamble, which is described in the note on the short-burst close. Problem 2.5 no longer arises in the testbench, because the close comes before the strobe is released.

### 2.15 Time-out reading after the faster opening

The opening path lost four gates and the time-out path none, so close less opening grew from 2641 to 2678 ps at tt and failed the old check of 2625 ps within 30 ps. The time-out is a clocked event, so the testbench now takes it from the slot edge, as section 1.1 gives. A first bound at the 22nd half-cycle edge passed the slow corner by 0.04 ps, because the close path from the 21st edge is 125 ps long there, so the bound was set to 150 ps.

### 2.16 last_odd check window after the close

The first slow run of the final cell failed b_short, g_high and i_early on the check that last_odd stays low from 100 ps after the close (runs/gate/v2/slow_first_checks.log). last_odd follows the fall of gstrobe_b through the odd stand-in, about 75 ps at slow, so it was still falling at that point and no edge was involved. The last_odd check now starts 250 ps after the close, and gstrobe_b, which would carry any late edge first, is still checked from 100 ps.

### 2.17 Close timed after the delay line

Both closes were timed from last_odd, after strobe_delay, so a long odd path let the no-edge close cut a full burst and would have moved the count close past the postamble (design review, TR2). The close now counts the rises of gstrobe_b at the gate, which the note on the close counted at the gate describes.

### 2.18 burst_start width over the corners

With the byte's full clear load a gate chain could not keep the pulse 10 ps inside both bounds at every corner, and its rise came 30.4 ps after gate_open at tt. The pulse is now timed by a resistor into a MOS capacitor from latch_b, as the note on the burst_start width describes.

### 2.19 Phase clock pulse at a code change

In the testbench the delay code moves from 0 to 127 while the gated strobes rest low, and strobe_delay then put a full-swing pulse of about 200 ps on clk_even and on clk_odd at the slow corner (runs/tb2/slow, transistors). The gate is not involved. The testbench changes the code after the close of one burst and before the preamble of the next, and keeps its clock checks clear of that pulse. In the slice such a pulse would clock every sampler and move the deser4 and word_clock counters, which the next burst_start clears. It is reported for strobe_delay.

## 3 Runs

Each figure below comes from transistors, dqs_gate_tb.sp run through `signoff sim signoff/read_slice.toml dqs_gate` at each corner on the trapezoidal method, the sparse solver and a 2 ps ceiling, with cells/dqs_gate.sp and cells/strobe_delay.sp of this tree (run folder build/signoff/read_slice.sim.dqs_gate/spec, whose logs are kept in runs/so_logs). Every case (a_ph0, i_early, full_code0, b_short, short_code0, a_ph5, sb_clear, full_code127, d_high, f_force, e_late, g_high, short_code127, c_none, window) passed at all three corners. The decision time is the sampler's at 2 mV of the worse sign at that corner (44.7, 58.4 and 34.7 ps, note on the sampler results). The CPU times were taken on a machine shared with other runs.

The table below gives the figures of the three runs.

| Figure | tt | slow | fast |
|---|---|---|---|
| gate_cases_failed | 0 | 0 | 0 |
| gate_check_to_open_ps, latest opening after its slot edge (ps) | 41.1 | 56.0 | 31.2 |
| opening after a falling slot edge, slots 0 and 2 (ps) | 35.4 | 48.3 | 27.1 |
| opening after a rising slot edge, slots 1, 3 and 5 (ps) | 41.1 | 56.0 | 31.2 |
| gate_close_ps, eighth gstrobe_b rise to gate_open fall (ps) | 61.9 | 84.0 | 47.7 |
| last odd clock high at the sampler pins, code 0 / code 127 (ps) | 100.5 / 94.7 | 136.2 / 126.4 | 77.9 / 74.7 |
| odd_high_margin_ps, shortest last odd clock high less the decision (ps) | 50.0 | 68.0 | 40.0 |
| no-edge close after the last strobe edge, 14 edges, r2 (code 0) / r5 (code 127) (ps) | 277.7 / 287.7 | 290.4 / 302.9 | 269.4 / 277.7 |
| postamble_margin_ps, release less the latest close (ps) | 87.1 | 72.0 | 97.2 |
| time-out close after the slot edge (ps) | 2712 | 2742 | 2693 |
| burst_start width, range over the five openings (ps) | 59.9 to 61.1 | 63.3 to 65.1 | 55.9 to 56.8 |
| burst_start_margin_ps, nearest bound (ps) | 18.9 | 14.9 | 15.9 |
| opening shift, launch 40 ps late against on time (ps) | -0.24 | -0.42 | -0.12 |
| supply current, full burst with the delay line and loads (uA) | 261.8 | 266.6 | 269.8 |
| supply current while idle, clk4g running (uA) | 46.0 | 53.0 | 49.3 |
| time points | 9624 | 9624 | 9624 |
| ngspice transient CPU time (s) | 358 | 318 | 280 |

The last odd clock is 3 to 10 ps shorter at code 127 than at code 0 because of the duty-cycle distortion of strobe_delay, and both codes keep it high well past the decision time. Slots 0, 1, 2, 3 and 5 open and slot 4 is cancelled, while slots 6 and 7 were not run. The late launch (r5, slot 1) is compared with r3 (slot 5), because slots 3 and 5 launched on time gave the same opening delay within 0.01 ps. The two 14-edge reads close at different times because their strobes sit at different phases of clk4g, not because of the code. The testbench printed 5.98, 5.30 and 4.68 CPU minutes (cpu_minutes of block_bench.sh) at tt, slow and fast, and 5.39 at tt with the same figures once five unused measurement lines were taken out of the deck, against the 4 CPU minutes a corner that the architecture, section 4, allows, for the reasons in section 4 below. Earlier runs of the same circuit with slot 5 in place of slot 1 for r5 printed 5.04 at tt, 5.68 and 6.37 at slow and 5.30 at fast, so the figure moves by about 20% with the load on the machine.

## 4 Testbench cost

The testbench holds 1,127 devices, of which strobe_delay holds 516, the gate 575 and the loads 36, and every window runs with the delay line in place. At the 2 ps ceiling its 16.5 ns take about 9,600 time points at 3.5 Newton iterations each. The four reads that need the delay line (full and 14-edge bursts at codes 0 and 127) take about 11 of its 16.5 ns and so about two thirds of its CPU time, 3.1 to 4.0 CPU minutes a corner in the runs above. The 4-minute line is therefore not met. It would need the cases without the delay line in a second deck of their own, which block_bench.sh does not run, or a coarser step ceiling, which the lane stopped on at the fast corner (note on the lane time step). The old testbench cost 8.4 to 9.2 CPU minutes a corner in the CI run named in the README.
