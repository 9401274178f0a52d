# Sampler trim DAC monotonicity

## 1 Failure

The first trim DAC put binary-weighted PMOS varactors (1 to 32 fins) on the two integrating nodes, with the xq side driven straight from the t pins and the xqb side from 1-fin inverters. At code 32 the sampler showed an offset between +10 and +50 mV, so the ±10 mV decisions came out wrong. With inverters of the same size on both sides the code-32 offset fell to about -4 mV, but the offset sweep (sampler_offset.sp, tt) was not monotonic: the carries at codes 7 to 8, 15 to 16, 31 to 32, 39 to 40, 47 to 48 and 55 to 56 stepped down by 2.3 to 4.7 mV.

## 2 Cause

The integrating nodes swing from 0 V to the supply on every decision, and the on-state varactor couples that swing onto its source and drain terminal. A 1-fin inverter holds a 1-fin varactor far better than a 4-fin inverter holds a 32-fin one, so the large bits lost a larger fraction of their capacitance than the small ones. A 2 % shortfall on bit 5 is already more than one LSB at the 31-to-32 carry. Replacing the drivers by ideal sources (a 10 pF capacitor on every bit node) gave a monotonic curve with a 3.4 mV step at the 31-to-32 carry, which confirmed the cause. Instance multipliers in place of fin counts changed nothing, so the varactor capacitance itself scales linearly with the fin count.

## 3 Fix

Every bit node now has its own decoupling capacitor of 1 fF per varactor fin (1 to 32 fF*cscale), and bits 3 to 5 have drivers of 1 fin per 4 varactor fins (2, 4 and 8 fins), the same on both sides. The big bits now lose the same fraction as the small ones. With the final 12-fin tail the carries are monotonic at tt and slow. At tt the steps at the 7-to-8, 15-to-16 and 31-to-32 carries are 5.3, 4.0 and 3.3 mV, against 3.7 mV from code 32 to 33. The decoupling capacitors sit on static nets, so they cost area but no energy per decision.

The decoupling capacitors were later removed and every driver made 1 fin per 2 varactor fins, because the capacitors made a code change take about 300 ps to settle at slow (sampler-trim-settling.md). The stronger drivers hold the bit nodes without them, and the full sweeps stay monotonic at every corner (sampler-results.md).
