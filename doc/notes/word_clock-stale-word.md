# word_clk rose at the clear after a short window

## Failure

With the link model carrying word_clock's count from one window to the next, kg_train on the recorded parameter files failed the gate stage in class 6 (no band) at tt and fast and trained at slow (model, not transistors). kg_logic_bench on the slow file failed gate_strobe_phases, where the +31 and +62 ps strobe phases ended in class 6, and reads_3_apart_eight_phases, where the host order after the 14-edge read was DDDDDDDDDDDDDDDDLDDLL against DDDDDDDDDDDDDDDDLDDDDDD at every phase. On transistors the capture testbench, with a window of 7 odd decisions (td 25 ps) and one of 6 (td 60 ps) each followed by a full burst 3 ns later, read word_clk_early_rises = 2 at tt, slow and fast, while capture_errors stayed 0.

## Cause

word_clk was the inverse of bit b of word_clock's two-stage Johnson counter, and burst_start clears b. A full burst leaves b at 0, so the clear did not move word_clk. A window that stops 2 or 3 odd decisions past a multiple of four leaves b at 1 and word_clk low, and the next opening's clear then raised word_clk about 54 ps after the clear (word_clock alone at tt), before any decision of the new window. The word FIFO wrote the old deser4 contents tagged with the new window, so every DQ held three words of that window and the first was wrong. Gate training meets such windows routinely, because a trial whose slot check falls in a low phase of the burst opens inside it and closes short.

The benches did not show it. The model started its count at zero at every opening and raised word_clk only on the 4th and 8th odd decision of a window, and no transistor bench ran a short window followed by another one through word_clock.

## Fix

A third flop, clocked by the decision tick and without a clear, registers the decode of counter state 01 and drives the output chain. word_clk rises on the 4th and 8th odd decision after a clear and falls on the next one. No tick comes while clr is high, so a clear never moves word_clk: a full burst leaves it high through the gap and a short window leaves it low. b's slave left the word_clk path and went to minimum size, and the tick buffers kept 2 fins. At the operating point the new flop comes up low, so word_clk starts low.

The capture testbench (transistors) then read word_clk_early_rises = 0 and capture_errors = 0 at every corner. Word setup / hold moved from 44 / 44 to 43 / 45 ps at tt, from 52 / 37 to 50 / 39 ps at slow and from 37 / 48 to 37 / 49 ps at fast, and done to word_clk from 67 to 68 ps to 66 to 67 ps at tt, 91 to 92 ps to 89 to 90 ps at slow and 52 to 53 ps to 52 ps at fast. model_capture.sp at slow moved from 53 / 37 to 51 / 39 ps. The bench's short window raised its cost from about 1.3 to about 1.7 CPU minutes a corner.

The link model follows the new cell (capture_window with CaptureState): the count, the slot pointers, the deser4 slots and the word_clk level carry across windows, and word_clk falls on the odd decision after each rise. kg_train on the recorded files then trained at tt, slow and fast (codes 17 / 19, 10 / 12 and 28 / 34, gate_offset 9), and kg_logic_bench on the slow, tt and fast files passed all 26 cases.

## Operating point under KLU

model_capture.sp then stopped at fast in the lane bench with a time step that was too small at the initial point, after gmin and source stepping failed under KLU. The same deck with the old cell converged, and with the new cell on the sparse solver it settled every word_clock node at a rail in 34.9 CPU seconds, against 33.6 for the old cell on KLU (runs under /tmp, not kept). The deck now uses the sparse solver, and the lane at fast then passed (0 errors in 128 bits, word setup / hold 38.4 / 83.6 ps, 11.5 CPU minutes). The lane itself starts with uic, so its own operating point is not solved.
