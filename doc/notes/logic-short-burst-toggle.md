# short_burst sampled as a level

## Failure

A copy of the logic with the read accounting took short_burst through a two-flop synchroniser and counted a short window on the rise of the synchronised level, as the logic had done for training. In reads_3_apart_eight_phases on the recorded slow set (model, not transistors, runs/mut/short_level) it missed the read whose window was flagged short at ph 6 and handed its two words to the host, while it caught the same read at the other seven phases.

## Cause

short_burst is latched at a short close and cleared by the next opening's burst_start. With host reads 3 word clocks apart the next opening follows 520 to 800 ps later, less than one period of clk, so at some phases no clk edge falls inside the high time. gate_open cannot serve either, for the same reason.

## Fix

The rise of short_burst now clocks a toggle flop, reset by rst_n, and the toggle crosses to clk through kg_sync2. Every short window gives one change of the toggle whatever its width, and the change is seen no later than the window toggle of the next opening, because the close comes first. The same event sets STATUS bit 14, so the bit is set once per window and a write of 1 clears it. The flow must treat short_burst as a clock of one flop. The logic bench passed all 26 cases with the toggle at seeds 1 to 9 on the slow and tt sets.
