# Sampler trim range

## 1 Failure

The trim must cover 5 sigma of the combined offset of dq_rx and the sampler, about ±130 mV at the sampler input at every corner (design review, LR13). The first sampler, with a 12-fin tail, spanned -125.6 to +93.5 mV at the slow corner in the offset testbench (sampler_offset.sp, ref held on the Vref network and in moved alone). Before that, an 8-fin tail had reached only +85.5 mV against the first plan's +90 mV, which the 12-fin tail fixed.

## 2 Cause

Three effects limit the range, and all three are worst at the slow corner.

The varactors count in proportion to the difference between their on and off capacitance, not to their on capacitance. A transient C-V run (runs/sampler/cv_slow) gave 56 aF a fin with source and drain at vdd and 21 aF a fin with them at 0 V at slow (85 and 24 aF at fast), so 38 % of every varactor is dead load on its node. Adding fins raises the capacitance ratio between the nodes only slowly, slows the integration and lowers the offset per unit of ratio, so the range saturates.

With ref fixed, a positive offset needs the in device weakened and a negative one needs it strengthened. For the same current ratio a square-law pair needs about 0.29 V0 up and 0.41 V0 down (V0 the pair's overdrive), which is the measured asymmetry. Driven differentially, as dq_rx drives in and ref in the slice, both ends need about 0.34 V0. With the 2-fin reset below, single-ended drive gave -136.6 / +98.5 mV at slow and differential drive -115.8 / +111.8 mV.

The 1-fin reset devices left 33 mV on the heavy integrating node at the next rising clock edge at slow (code 0), so every decision started with a memory of the last one that worked against the trim.

## 3 Attempts

The following table lists the variants tried at slow, with the first sampler's core unless stated. Each figure is the offset at code 0 and code 63 from transistors, in copies of the offset testbench run on code subsets (run folders runs/sampler/x*_slow), single-ended unless marked.

| Variant | Code 0 (mV) | Code 63 (mV) | Outcome |
|---------|-------------|--------------|---------|
| First sampler, 1-fin xq reset | -126.1 | +93.5 | short of +130 |
| 2-fin xq reset | -136.6 | +98.5 | memory gone, still short |
| 3-fin xq reset | -135.1 | +98.0 | no further gain |
| Varactors doubled, 2-fin reset | -146.9 | +103.5 | small gain |
| Varactors doubled, 4-fin reset | -155.8 | +108.8 | small gain |
| Varactors tripled, 2-fin reset | -117.6 | +85.5 | less range, integration too slow |
| xqb-side varactors doubled, 30 fixed fins on xq | -126.8 | +78.0 | code 32 off by -21 mV, no gain at code 63 |
| LVT varactors | -131.3 | +96.0 | less range |
| RVT varactors | -123.6 | +91.8 | less range |
| NMOS varactors | -58.4 | +47.7 | too weak before the latch fires |
| PMOS and NMOS varactors on each bit | -110.8 | +82.8 | the NMOS add dead load |
| Varactors on q and qb as well as xq and xqb | search failed | | q and qb no longer reset within the low phase |
| Varactors on q and qb only | below -256 | +161.1 | 7 mV steps at code 32, very uneven |
| 4 fF ideal capacitor on xq, code 32 | | +117.3 | upper bound of the node trim |
| Doubled varactors, RVT latch PMOS, 3-fin reset, differential | -138.8 | +133.8 | 59.8 ps decision at 10 mV, no margin |
| 16-fin tail, doubled varactors, RVT latch PMOS | -179.2 | +116.3 | |
| 24-fin tail, doubled varactors, RVT latch PMOS | -193.8 | +121.4 | |

The node trim alone cannot reach +130 mV single-ended at slow with a decision inside 60 ps. The range that matters in the slice is the differential one, and that scales with V0, which the tail sets.

## 4 Fix

The tail PMOS went from 12 to 20 fins, the latch PMOS from SLVT to RVT (they open later, and the change was worth 12 mV of range at slow), and the xq and xqb reset devices from 1 to 2 fins. The varactors are unchanged. The trim bit drivers were changed as well (sampler-trim-settling.md). With everything else final, a 12-fin tail gave -124.25 / +120.75 mV differential at slow and the 20-fin tail -133.75 / +129.75 mV (runs/sampler/xFin12d_slow, xFin20d_slow). A 24-fin tail added only 2 mV in an earlier variant. The 10 mV decision at slow is 42.3 ps (sampler_tb.sp, runs/sampler/tb_slow), against 35.5 ps for the first sampler and the 60 ps of the architecture.

The final figures are in sampler-results.md. The offset testbench now measures the trim curve both ways in one deck. The differential curve is the trim range at the sampler input, and it reaches about ±130 mV at slow. The single-ended positive end stays near +111 mV at slow, and that end is only reached with ref held still, which the slice never does.
