# Sampler offset testbench at the fast corner

## 1 Failure

The offset testbench (sampler_offset.sp) stopped at its first operating point at the fast corner with "timestep too small" on the clock input node, while tt and slow ran. After the capture latch netlist replaced the stand-in and its done output was loaded by a 1-fin inverter, the fast run stopped again on the same node (ck1), 1.6 ns into the transient (runs/sampler/xf_orig6_cli). With 1 fF on ck1 alone it stopped at the first time point, and with the inverter output loaded but ck1 bare, a run with differential input drive stopped at its operating point (runs/sampler/xf_base_c, xY1diff_fast).

## 2 Cause

Two bench nodes carried nothing but device capacitance: ck1, between the 100 ohm clock source resistor and the first bench inverter, and the output of the done load inverter. The search registers, capacitors fed only by behavioural current sources, also had no DC path. The stop is reported on ck1 whichever of the first two nodes is bare.

## 3 Fix

The deck sets `.option rshunt=1e12` for the registers, and every bench node carries at least 0.15 fF*cscale, as the cell nets do. With both, the fast corner runs in every sampler deck, with either input drive. The known-answer search in the same run still returns the planted offsets within 0.125 mV.
