# Sampler trim range at the slow corner

## 1 Failure

With an 8-fin tail the offset testbench (sampler_offset.sp) gave -111.5 mV at code 0 and +85.5 mV at code 63 at the slow corner, short of the +90 mV the trim range needs.

## 2 Cause

The trim curve is asymmetric. Raising the in side's threshold lowers that device's gate overdrive, and its current falls more slowly than the other side's rises, so code 63 needs more capacitance per millivolt than code 0. A weak tail leaves little overdrive at the slow corner, which lowers the offset per varactor fin.

## 3 Fix

The tail PMOS was raised from 8 to 12 fins. Single-code runs at slow gave +90.5 mV at code 63 with 10 fins and +93.5 mV with 12 fins, and the full sweep at slow now spans -125.6 to +93.5 mV. The decision time at 10 mV and slow fell from 38.8 to 35.6 ps, and the energy per decision at tt rose from 4.1 to 4.3 fJ.
