# dq_rx and sampler trim coverage

## 1 Failure

The sampler's trim must cover 5 sigma of the combined offset of dq_rx and the sampler at every corner (design review, LR13). The combined loop over 32 seeds (dq_rx_mismatch.sh, transistors) read a ratio of trim range to combined offset below 5 at tt in the first three attempts, and the final design reads 4.82 at slow. The trim range at the sampler input is ±146.25 mV at tt and ±129.75 mV at slow.

## 2 Attempts

The table below lists the recorded attempts at tt. Every run uses the same 32 seeds, and each seed draws the same threshold shifts in every run because the device count of the two cells did not change.

| dq_rx | DC gain | Combined offset at the sampler input, rms (mV) | Ratio | Run folder |
|---|---|---|---|---|
| First first stage, 16-fin second stage, 2 kohm loads | 2.33 | 29.68 | 4.93 | runs/dq/mm_tt |
| First first stage, 8-fin second stage, 2.5 kohm loads | 1.63 | 29.52 | 4.95 | runs/dq/mm2_tt |
| First first stage, 8-fin second stage, 3 kohm loads | 2.31 | 31.89 | 4.59 | runs/dq/mm3_tt |
| Revised first stage, 16-fin second stage, 2 kohm loads | 1.94 | 28.56 | 5.12 | runs/dq/final_mm_tt |

## 3 Cause

The first two runs separate the two cells seed by seed. dq_rx's offset, taken from the difference of the runs, is about 7 mV rms at the pad (search resolution included), and the sampler's own offset is about 30 mV rms at its input. The sampler's own bench read 23.3 mV rms with other draws. The sampler's share dominates, so a third less gain moved the ratio by only 0.02. The third run shows that the sampler's offset also grows with the resistance that drives its inputs.

The trim range typed into the bench comes from the sampler's offset testbench at a 125 mV input common mode. The trim steps seen in the loop agree with it: a straight-line fit of the raw offset against the code found gives 4.68 mV a code at the sampler input at tt in the second run, against the sampler's measured mean LSB of 4.69 mV.

## 4 Outcome

The first three attempts stayed below 5 at tt, and the best of them read 4.95. The design keeps the gain of about 2 and the 2 kohm loads, and with the strobe receiver's revised first stage, whose gain is lower, the ratio reached 5.12 at tt and 5.74 at fast. At slow it reads 4.82 (26.93 mV rms against ±129.75 mV, runs/dq/final_mm_slow), with a dq_rx gain of only 1.18 there, so that miss belongs to the sampler's offset and trim range as well. With 32 seeds the sigma itself carries about 13% of sampling error, so a ratio this close to 5 neither proves nor disproves coverage. A wider trim range in the sampler (a 5.2 mV LSB would give about ±164 mV at tt) or a smaller sampler offset would leave a margin.

The range typed into the bench overstated the coverage. Measured with dq_rx in front, the earlier sampler read about 4.6 at tt and 4.5 at slow. A sampler with an 8-fin latch PMOS and doubled varactors reads 5.87, 5.48 and 5.98 (sampler-trim-coverage.md).
