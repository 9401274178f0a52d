# dqs_gate close after a short burst

## 1 Failure

The first no-edge close held two flops clear while the strobe was high and for two stacked inverters and a single-fin NOR4 after it fell. The flops captured a high level on opposite clk4g edges, and a NAND2, an inverter, a NOR3 and the close OAI21 took their AND to the latch. In the testbench at tt (runs/gate/v2/tt, transistors) the 14-edge cases closed 325 ps after the last strobe edge, inside the 375 ps postamble, and every case passed. The close came 83 ps after the clk4g edge that fired it. A later strobe phase moves the firing edge one half-cycle on, to 250 ps plus the clear delay after the last edge, and with those 83 ps the close would pass the end of the postamble at tt and further at the slow corner (an estimate, the later phase was not run).

## 2 Cause

The no-edge close is quantised to clk4g half-cycles. Its clear delay must exceed the stretch of a strobe half-period, or two clk4g edges fit into one low time of a running burst. After the last edge it then fires between 125 and 250 ps after the clear is released, and the postamble leaves only 125 ps for the clear delay and the path to gate_open together. The first version spent 83 ps at tt on the path alone, on the flop's clock-to-output delay and five gates.

## 3 Fix

The second edge now fires through the clock level and not through a flop. An AOI22 takes the flop set on a rising edge with the inverted clock, and the flop set on a falling edge with clk4g, so the firing edge reaches the close gate in two gates. The no-edge request enters an A2O1A1I that also takes the count and time-out requests, the strobe and rst, and drives the latch. The clear delay is now two plain inverters and the single-fin NOR4, 45.5 ps at the slow corner from the strobe fall to the flops' clear. A single-fin NOR3 alone gave 24.3 ps there (mb.sp with that cell, 323 CPU s), which left too little margin against a stretched strobe low time.

The runs below were made at the slow corner on transistors with the final cell. Each burst was a short one of 4 edges, moved in six steps across one clk4g half-cycle (runs/gate/v2/mb, mb.sp, 331 CPU s).

| Strobe phase (ps) | 0 | 20.8 | 41.7 | 62.5 | 83.3 | 104.2 |
|---|---|---|---|---|---|---|
| gate_open fall after the last strobe edge (ps) | 290.7 | 269.9 | 249.0 | 228.1 | 344.1 | 323.2 |

The firing edge moves between phases 62.5 and 83.3 ps, so the latest close at the slow corner lies between 344 and 365 ps after the last strobe edge, inside the postamble by 10 to 31 ps. The phase of the worst case was not run.

A 16-edge burst whose strobe low time was stretched by 20 ps and by 30 ps closed by count 114 ps after the eighth last_odd edge at the slow corner, with short_burst low (dcd.sp, same folder, 109 CPU s). Only one strobe phase was run for each.

A variant that also held the no-edge close off until last_odd and a delayed copy of it were high was run with an odd path of 348 ps at the slow corner (long12.sp, same folder, 166 CPU s). The full burst closed by count 114.8 ps after the eighth last_odd edge with short_burst low, and a 14-edge burst closed 277 ps after its seventh last_odd edge with short_burst set. With the testbench's odd path of about 70 ps at the slow corner it releases the close about 120 ps after the last strobe edge, which by estimate puts the close past the postamble at some strobe phases, so the variant was not kept. The limit it would have removed is given in the design note, section 1.1.
