# Capture: stale value in slot 0 and the word_clk delay

## 1 Failure

With a slot latch transparent for the whole clk high phase, even slot 0 opens at the clk_even rise after odd beat 7, while the even capture latch still holds beat 6. Slot 0 then changes about one gate stage after that rise, not when beat 8 is decided. The stable word window after the odd done edge is only about 125 ps less the decision delay. A word_clk rise 80 to 110 ps after done, as first planned, would leave less than 20 ps of hold at a 60 ps decision delay, and none at the slow corner.

## 2 Fix

The slot window now opens two inverter stages after clk rises and still closes with clk, so slot 0 takes its stale value about 60 ps after clk_even rises (tt). The window remains inside pointer == k AND clk high. The done to word_clk delay was then set to 70 ps at tt (100 ps slow, 52 ps fast) to centre the rise. The worst setup and hold over both decision delays and all corners are 36 ps and 36.5 ps. The 70 ps at tt is below the 80 to 110 ps first planned, which did not allow for the stale value.

## 3 Check fixes

The first runs of the checks counted the word_clk rise caused by the power-up clear at 0.3 ns, so every word was shifted by one. Rises are now counted only after the first strobe edge. In the known-answer testbench a B-source comparison of a parameter (`case == 6`) inside an expression evaluated to 0, so the dip case passed silently. The selections are now made in `.param` lines.
