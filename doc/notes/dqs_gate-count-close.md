# dqs_gate close counted at the gate

## 1 Failure

Both closes were timed from last_odd, the odd sampler clock after strobe_delay. The no-edge close fired about 170 ps after the last strobe fall at the slow corner and was disarmed only by the eighth last_odd edge, so it cut a full burst and set short_burst once the odd path exceeded about 115 to 140 ps (design review, TR2). The count close came 114 ps after the eighth last_odd edge at slow and would have left the 375 ps postamble once the odd path exceeded about 220 ps. Both limits lie well inside the delay range, and the testbench never saw them because its odd path was a 75 ps stand-in.

## 2 Cause

The close depended on the delay code. The gate had no edge count of its own, so every close time carried the odd path, and a long code pushed the count past the no-edge close and the count close past the postamble.

## 3 Fix

The gate now counts the rising edges of its own gstrobe_b, ahead of strobe_delay. These are the eight sampling edges of the odd leg in a BL16 burst. gstrobe_b falls only seven times inside a burst, because the eighth fall is the one that the close makes, so the falls cannot be counted (design review, TR11). A 1-fin inverter taps gstrobe_b and a second one taps gstrobe, so both legs see the same load. The count runs through a 3-bit ripple counter, and a flop on the same edge captures count 7 on the eighth rise. That flop closes the gate through the close gate and the latch with no added delay, and the close also ends the last high pulse of gstrobe_b.

The close time after the eighth rise is fixed by the gate alone. The falling edge that it puts on the odd leg reaches the samplers one odd path after the rising edge before it, so the last odd clock keeps its high time at every code, less only the duty-cycle distortion of the delay line.

The no-edge close is armed while any count bit is set and disarmed by the eighth rise, which also wraps the counter to zero. The eighth rise now follows the last strobe fall by one gate instead of one odd path, so the disarm comes long before the second clk4g edge. The clear delay of the no-edge flops and the firing through the clock level are unchanged (note on the short-burst close).

The table below lists the closes that the cell now makes.

| Close | Armed by | Fires | Sets short_burst |
|---|---|---|---|
| count | count clear released after opening | eighth gstrobe_b rise, one flop and the close path later | no |
| no edge | first gstrobe_b rise | second clk4g edge after the strobe has stayed low for its clear delay | yes |
| time-out | count clear released after opening | 21 clk4g half-cycles after the slot | yes |

## 4 Runs

The testbench now holds the real strobe_delay behind the gate, with the phase loads of model_strobe.sp and the byte's clear load on burst_start. Every figure below comes from transistors, dqs_gate_tb.sp through benches/ngrun.sh (`signoff sim signoff/read_slice.toml dqs_gate` at each corner, logs kept in runs/so_logs).

The table below gives the close figures of the three runs.

| Figure | tt | slow | fast |
|---|---|---|---|
| gate_cases_failed | 0 | 0 | 0 |
| gate_close_ps, eighth gstrobe_b rise to gate_open fall (ps) | 61.9 | 84.0 | 47.7 |
| last odd clock high at the sampler pins, code 0 / code 127 (ps) | 100.5 / 94.7 | 136.2 / 126.4 | 77.9 / 74.7 |
| odd_high_margin_ps, shortest last odd clock high less the decision (ps) | 50.0 | 68.0 | 40.0 |
| no-edge close after the last strobe edge, 14 edges, r2 (code 0) / r5 (code 127) (ps) | 277.7 / 287.7 | 290.4 / 302.9 | 269.4 / 277.7 |
| postamble_margin_ps, release less the latest close (ps) | 87.1 | 72.0 | 97.2 |

The latest close, a 14-edge burst at code 127 on the slow corner, came 302.9 ps after its last strobe edge, so both closes finish inside the postamble at both ends of the code range. The last odd clock at the sampler pins is 3 to 10 ps shorter at code 127 than at code 0, which is the duty-cycle distortion of strobe_delay, and still exceeds the sampler's decision by 40 ps or more. Codes between 0 and 127 were not run.
