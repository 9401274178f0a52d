# dqs_gate design notes

## 1 Design

The gate is static CMOS on SLVT devices. Every flop is a static master-slave flop with transmission gates and clocked feedback inverters, clocked on its rising input. Flops that act on the falling clk4g edge take the inverted clock `ckf`, and the others take `ckr`.

A request is sampled on the clk4g falling edge that follows its launch. The request flop and the first chain stage share that edge, and the first stage captures `open_req AND NOT req_seen`, so one request makes one 250 ps pulse. Seven more half-cycle stages carry the pulse, and stage k captures it at t_s + k*125 ps. For phase ph a 4:1 pass-gate mux on {ph2,ph1} selects the chain signal that stage ph would capture, with one mux for each clk4g edge, and ph0 picks the mux. The selected signal arms the slot. It is valid from one half-cycle before the slot edge to one half-cycle after it.

The strobe-low check sits in the last clocked stage of the open path. For each clk4g edge a NOR4 of the clock, a copy of the clock delayed by five inverters, the inverted arm and the strobe gives a set pulse about five inverter delays wide after the slot edge, and only while the strobe is low. The pulse sets the gate latch directly, so the check is one clock-to-output delay ahead of the opening. A strobe that is still high in the window cancels the opening, and a strobe that falls inside the window opens the gate late. In slot 0 the arm is the request edge itself, so open_req must not rise inside the window that follows a falling clk4g edge.

The gate is a NOR latch in which the clear wins. It is cleared by rst at once, and by the count of last_odd edges, the no-edge close and the time-out only while the strobe is low, so gate_open falls only with the strobe low. The circuits behind each function are listed below.

| Function | Circuit |
|---|---|
| strobe check and set | NOR4 per clk4g edge (clock, delayed clock, arm, strobe), into the latch's NOR3 |
| gstrobe | NOR2 of strobe_b and gate_closed (4-fin PMOS, 2-fin NMOS) |
| gstrobe_b | NOR2 of strobe and odd_closed (same size) |
| odd_open | NOR latch set by strobe high while the gate is open, cleared by gate_closed |
| close by count | 3-bit ripple counter on last_odd, then a flop that captures count 7 on the 8th edge, then two stacked inverters |
| no-edge close | armed by the first last_odd edge, disarmed by the 8th, two flops with D high on opposite clk4g edges, held clear while the strobe is high and for about 45 ps after it falls (slow corner), the second edge firing through an AOI22 of flop and clock level |
| time-out | 4-bit ripple counter on clk4g edges of the slot polarity from slot + 250 ps, then a flop on the other edge that captures count 10 half a cycle later (21 half-cycles) |
| close gate | A2O1A1I of the count and time-out requests, the no-edge request, the strobe and rst |
| short_burst | NOR latch set by the time-out or the no-edge close, cleared by rst |
| burst_start | latch AND NOT (latch delayed through five stacked and two plain inverters) |
| counter clear | the latch, inverted through five stages, so the counters stay clear while the gate is closed |

The no-edge close needs two clk4g edges after its clear is released, so a 125 ps strobe half-period can never fire it unless its low time stretches by more than the clear delay less the clock-to-fire delay (about 40 ps at the slow corner by estimate, and stretches of 20 and 30 ps were run). After the last edge of a short burst it fires between 125 and 250 ps after the clear is released, and gate_open falls 48 to 60 ps after the firing edge at the slow corner.

### 1.1 Known limitations

The eighth last_odd edge must disarm the no-edge close before its second clk4g edge, which comes at least 125 ps plus the clear delay after the last strobe edge. A full burst therefore closes by count only while the odd path from gstrobe_b to last_odd is shorter than about 140 ps at the slow corner (an estimate from the clear delay and the count flop, not a run). With a longer odd path, which the present delay line reaches above about code 20 at the slow corner (an estimate from its delay table), a full burst is closed by the no-edge close before its last odd edge reaches the samplers and short_burst is set. The edges already in the delay line should still reach the samplers, because the close only ends the last high pulse of gstrobe_b, but this was not run. A second edge counter on gstrobe_b, which counts at the gate and not after the delay line, would remove this limit. A variant that also held the no-edge close off until last_odd had been high for a delay of its own closed a full burst by count with a 348 ps odd path at the slow corner. By estimate it would move the short burst's close in this testbench past the postamble at some strobe phases at the slow corner, so it was not kept and was not run on the testbench (note on the short-burst close).

The time-out is clocked. After the faster opening it closes 2678 ps after gate_open rises at tt, so the testbench checks it against the slot edge instead. The close must come 40 to 150 ps after the 21st half-cycle edge, which tells that edge from the 20th and the 22nd at every corner.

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

## 3 Runs

Each figure below comes from transistors, dqs_gate_tb.sp run to its end through benches/ngrun.sh on the trapezoidal method, the sparse solver and a 2 ps ceiling, with the gate netlist included on its own (run folders runs/gate/v2/final_tt, final_slow and final_fast). Every case (a_ph0, a_ph5, b_short, e_late, d_high, c_none, f_force, g_high, i_early) passed at all three corners. The CPU times were taken on a machine shared with other runs.

| Figure | tt | slow | fast |
|---|---|---|---|
| gate_check_to_open_ps, worst over the opening cases (ps) | 39.9 | 53.5 | 30.8 |
| opening after a falling slot edge, ph = 0, 4, 6 (ps) | 34.2 | 45.6 to 45.7 | 26.6 to 26.7 |
| opening after a rising slot edge, ph = 1, 3, 5 (ps) | 39.9 | 53.2 to 53.5 | 30.8 |
| close after the 8th last_odd edge (ps) | 83.2 to 83.9 | 114.1 | 63.7 to 64.3 |
| close after the last strobe edge, 14 edges (ps) | 278.6 | 290.5 | 270.6 |
| close after the 7th last_odd edge, 14 edges (ps) | 224.7 | 215.4 | 231.0 |
| time-out close after the slot edge, no strobe (ps) | 2718 | 2750 | 2697 |
| time-out close after opening, no strobe (ps) | 2678 | 2697 | 2667 |
| burst_start width (ps) | 56.1 to 57.3 | 78.0 to 78.2 | 42.4 to 43.7 |
| opening shift, launch 40 ps against 0 ps (ps) | 0.03 | 0.10 | 0.05 |
| supply current during the burst (uA) | 117.8 | 116.0 | 129.2 |
| supply current while idle, clk4g running (uA) | 50.1 | 55.2 | 51.2 |
| CPU time of the testbench (s) | 683 | 806 | 787 |

The opening from a rising slot edge is slower by the inverter that makes the odd window. A strobe that falls 67 ps after the slot edge (d_high) cancels the opening at every corner. The 14-edge cases close at one strobe phase only, and the latest phase at the slow corner is covered in the note on the short-burst close. The burst_start width leaves about 2 ps to the 80 ps bound of the testbench at slow and about 2 ps to its 40 ps bound at fast, as before.
