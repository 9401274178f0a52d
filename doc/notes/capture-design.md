# Capture path (capture_latch, deser4, word_clock)

## 1 Design

Each sampler decision is held in a NOR SR latch (capture_latch), whose done output is the OR of the return-to-zero sampler outputs. Each phase has its own deser4. A deser4 is a two-stage Johnson counter (slot order 00, 10, 11, 01) that selects one of four transmission-gate latches. Slot k is transparent while the pointer equals k and a window signal is high. The window is clk AND clk delayed by two inverters, so it opens about 47 ps after clk rises and closes about 27 ps after clk falls (tt). The pointer flops are clocked by the falling window, so the pointer can only move after every slot is shut. The clear (burst_start) resets the pointer flops through their NAND and NOR stages and never reaches a slot latch.

word_clock is the same Johnson counter, clocked by the buffered done of the odd capture latch and cleared by burst_start. A third flop on the same tick, without a clear, registers the decode of counter state 01, and word_clk follows it, so word_clk rises after the 4th and 8th odd decisions and falls after the 5th. The clear resets the count alone and never moves word_clk, so a full burst leaves it high through the gap and a window that stops after 6 or 7 decisions leaves it low (doc/notes/word_clock-stale-word.md). A nine-inverter chain sets the done to word_clk delay. It has no clock port, because every odd decision gives exactly one done edge and the word timing must follow the decision.

Every device is SLVT at l = 20 nm, and every net a block drives, stack nodes included, carries 0.15 fF*cscale*wire_scale.

The chain and deser4's window and slot stacks were later redesigned so that a doubled wire load moves them by a few ps. word_clock now has three stacked stages, a taper and a 16-fin driver in place of the nine inverters, and doc/notes/capture-wires2x.md gives the cells and figures that replace those of section 2.

## 2 Timing

The delayed window keeps the held decision of the previous clock out of even slot 0 until about 60 ps after clk_even rises (tt). This sets the end of the stable word window, and the late settling of odd slot 3 sets its start. The chain was sized so that word_clk rises near the middle for both 25 ps and 60 ps decision delays.

The figures below come from the capture testbench (capture_tb.sp) at each corner, with both decision delays in the same run. Setup and hold are the worst over the four words of each run, and idd is the mean current of the capture path of one DQ.

| Corner | td (ps) | Errors | Setup (ps) | Hold (ps) | done to word_clk (ps) | idd burst (uA) | idd gap (uA) |
|--------|---------|--------|------------|-----------|-----------------------|----------------|--------------|
| tt     | 25      | 0      | 43.0       | 81.0      | 70 to 71              | 57.1           | 0.25         |
| tt     | 60      | 0      | 50.0       | 47.0      | 70 to 71              | 59.7           | 0.25         |
| slow   | 25      | 0      | 52.0       | 71.5      | 99.5 to 100           | 57.4           | 2.38         |
| slow   | 60      | 0      | 70.5       | 36.5      | 99.5 to 100           | 57.8           | 2.38         |
| fast   | 25      | 0      | 36.0       | 86.0      | 52                    | 61.9           | 0.02         |
| fast   | 60      | 0      | 37.0       | 52.0      | 52                    | 64.6           | 0.02         |

The burst currents give about 5 fJ a bit at tt for one DQ. Every run reached its 7.8 ns stop time, and the second word of each burst was held until the next burst wrote its first slot (at least 1.05 ns in the last burst, which is limited by the stop time).

## 3 Testbench

The testbench emulates both samplers with ideal sources behind 1 kohm (decisions) and 200 ohm (clocks and clear), with 20 ps edges. Two gapped BL16 bursts 4 ns apart carry different data. The odd clock falls td + 40 ps after its last rise (65 ps and 100 ps), as the gate does at close. The checks are in capture_check.sp, which is included into the control loop. They count two word_clk rises a burst, compare each word with the sent beats, take setup and hold from the last and first change of any word bit, and require the second word to hold at least 800 ps and through the next clear with word_clk above 0.8 vdd. They also require every slot to be shut 40 ps after each falling clock edge until the next rise, never two slots open at once, and eight slot openings a phase per burst. Times are resolved to the 1 ps maximum step.

capture_check_tb.sp feeds the checks ideal waveforms with known answers. These are a clean case (setup 30 ps, hold 45 ps), the same with setup and hold swapped, one wrong bit, a missing word_clk rise, slots shut 60 ps late, and a word_clk dip at the second clear. It prints `capture_check_failures = 0` when all six answers are right. capture_check_missing_tb.sp leaves out one word bit and must fail, naming the missing input.

## 4 Not run

The doubled-wire case (wire_scale = 2) and mismatch were not run. The sampler, strobe path and gate were emulated by ideal sources, not simulated.
