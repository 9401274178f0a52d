# Sampler trim bit settling

## 1 Failure

After a code change from 32 to 31 through 1 kohm with a 45 ps edge, the bit 5 varactor terminal (ta5) of the sampler with the 20-fin tail had settled by only 3 % at the next rising clock edge, 65 ps later, and by 99 % only 300 ps after the change at slow (runs/sampler/settle_slow). A search that takes one decision per code step, as the mismatch bench does, would have judged bit 5 mostly at its old value.

## 2 Cause

Every bit node carried a decoupling capacitor of 1 fF per varactor fin behind drivers of 1 fin per 4 varactor fins (sampler-trim-monotonic.md). That holds the node against the kick from the integrating node, but it gives each of the two driver stages a time constant near 90 ps at slow.

## 3 Fix

The decoupling capacitors were removed and every driver was made 1 fin per 2 varactor fins (bits 0 and 1 keep 1 fin). The driver now holds the node on its own. In the same settling run, every bit node was within 0.6 % of its final level 15 ps after the edge and within 0.03 % at the next clock edge, and the kick of the following decision moved them by at most 0.3 % of the supply (runs/sampler/settle_A2). The drivers keep the same size on both sides and stay in proportion to their varactors, so the carries are still monotonic and more even than before (step spread at tt 4.25 to 5.0 mV with differential drive, sampler-results.md).
