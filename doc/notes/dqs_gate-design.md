# dqs_gate design notes

## 1 Design

The gate is static CMOS on SLVT devices. Every flop is a static master-slave flop with transmission gates and clocked feedback inverters, clocked on its rising input. Flops that act on the falling clk4g edge take the inverted clock `ckf`, and the others take `ckr`.

A request is sampled on the clk4g falling edge that follows its launch. The request flop and the first chain stage share that edge, and the first stage captures `open_req AND NOT req_seen`, so one request makes one 250 ps pulse. Seven more half-cycle stages carry the pulse, and stage k captures it at t_s + k*125 ps. The slot flop for phase ph takes the input that stage ph would take. Two slot flops are used, one on each clk4g edge, each fed by a 4:1 pass-gate mux on {ph2,ph1} and enabled by ph0. Their D input is `mux AND NOT strobe`, so the strobe is sampled at the slot edge itself and a high strobe cancels the opening.

The gate is a NOR latch in which the clear wins. It is cleared by rst, by the count of last_odd edges and by the time-out. The circuits behind each function are listed below.

| Function | Circuit |
|---|---|
| gstrobe | NOR2 of strobe_b and gate_closed (4-fin PMOS, 2-fin NMOS) |
| gstrobe_b | NOR2 of strobe and odd_closed (same size) |
| odd_open | NOR latch set by strobe high while the gate is open, cleared by gate_closed |
| close by count | 3-bit ripple counter on last_odd, then a flop that captures count 7 on the 8th edge, then two stacked inverters |
| time-out | 4-bit ripple counter on clk4g edges of the slot polarity from slot + 250 ps, then a flop on the other edge that captures count 10 half a cycle later (21 half-cycles) |
| burst_start | latch AND NOT (latch delayed through five stacked and two plain inverters) |
| counter clear | the latch, inverted through five stages, so a close leaves a clear pulse of about 50 ps |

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

With gear the fast corner run still stopped at 8.62 ns ("timestep too small" on the vss source, at a clk4g edge), while tt and slow reached their end. After the time-out change the tt run stopped the same way at 11.99 ns, so the stop depends on the netlist and is not cured by gear. It is still open. Every stop has come at a clk4g edge breakpoint.

### 2.8 Run time

A 16 ns run with a 1 ps step limit took over three minutes at tt. The cases were packed into seven 5 ns windows, the step limit was dropped and gear was used.

## 3 Runs

Each figure below comes from dqs_gate_tb.sp run to its end, before the time-out change of section 2.6 (the time-out figures are from the counter that counted from slot + 125 ps).

| Figure | tt | slow |
|---|---|---|
| opening delay from the slot edge, ph = 0 (ps) | 83.7 | 114.5 |
| opening delay from the slot edge, ph = 5 (ps) | 90.7 | 123.8 |
| close delay after the 8th last_odd edge (ps) | 83.9 | 115.5 |
| burst_start width (ps) | 56.8 | 79.2 |
| time-out after opening, 14 edges (ps) | 2632 | 2884 |
| time-out after opening, no strobe (ps) | 2623 | 2872 |
| opening shift, launch 40 ps against 0 ps (ps) | 0.06 | 0.11 |
| supply current during the burst (uA) | 94.5 | 93.4 |
| supply current while idle, clk4g running (uA) | 35.9 | 43.6 |

In those runs cases a, d and e passed at tt and slow. The failures were testbench windows (the gstrobe_b quiet window after the time-out and the forced falling-edge count, both corrected since) and the late time-out at the slow corner. The fast corner has not run to its end. The current netlist has not completed a run at any corner.
