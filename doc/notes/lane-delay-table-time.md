# Delay table run time

## Failure

The first delay-table bench swept 128 codes in 1 ns slots with a continuous 4 GHz strobe and a step of 2 ps, and took 1,900 to 2,400 CPU seconds a corner, too long for the blocks bench in CI.

## Cause

A continuous strobe makes the first output edge after an input edge belong to an earlier input edge once the delay passes one period, so the bench needed a long slot and a search for the right edge, and the fixed step multiplied the cost.

## Fix

Each code slot was then 750 ps with one strobe period in it, so each output edge belongs to its own input edge, and the run uses the lane's solver settings. With the fold-back delay line each slot is 600 ps with one strobe period in it, and the strobe falls as the code changes and rises 125 ps later (doc/notes, strobe_delay-design.md). The sweep is split into two runs of 64 codes (bit 6 held), which the blocks bench starts side by side. One half took 395 CPU seconds at tt on a loaded machine. The stand-in clock pin load was also made an exact copy of the sampler's clock network, which is less than half the load of the earlier stand-in.
