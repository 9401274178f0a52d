# dq_rx and sampler seed loop CPU time

## 1 Failure

The combined offset loop (benches/dq_rx_mismatch.sh, 32 seeds and two trim range runs, one ngspice run at a time) must cost at most 1.5 CPU minutes a corner. It cost 242.0, 244.6 and 190.2 CPU seconds at slow, tt and fast (run folders runs/base/mm_CORNER, transistors, load average 4 to 5 on 8 cores). The tt and fast runs shared the machine for a few minutes with another ngspice run started here, so they may read high.

## 2 Cause

Every seed run placed two unshifted copies of dq_rx beside the seeded dq_rx and sampler, only to measure the small-signal gain, which is the same in every seed. The rest of the cost is set by the step ceiling. One seed simulates 5.05 ns with about 90 transistors, and the 2 ps ceiling sets almost every step (2,770 time points and 8,551 Newton iterations).

## 3 Fix

The gain copies are now placed only in the two trim range runs, whose gains must agree within 0.1%, and each seed run includes an empty gain_copies.spice. Every seed read exactly the same code, raw offset and residual as before at all three corners. The table below gives the CPU time of the whole loop (run folders runs/final/mm_CORNER, transistors, load average about 4).

| Loop | tt | slow | fast |
|---|---|---|---|
| Gain copies in every seed (s) | 244.6 | 242.0 | 190.2 |
| Gain copies in the range runs only (s) | 170.4 | 159.2 | 182.4 |
| Trim ratio, both loops | 5.59 | 5.01 | 5.81 |
| Worst residual at the pad, both loops (mV) | 2.375 | 3.375 | 1.875 |

The loop still misses the 1.5 CPU minutes at every corner.

## 4 Step ceilings tried

Larger step ceilings were tried with the gain copies removed, and none was kept. The table below lists them against the 2 ps runs.

| Ceiling | CPU at slow (s) | Result |
|---|---|---|
| 3 ps | 148 (147.6 at tt) | the same codes at slow and tt, raw offsets within 0.003 mV, three residuals 0.25 to 0.5 mV apart, and seed 16 stopped at fast with a time step too small at 2.28 ns |
| 4 ps | 115 | two residuals and one raw offset one final step apart at slow, trim ratio 5.01 to 5.00 |
| 6 ps | 108 | seed 18 lost its decisions from cycle 7 at slow |
| 8 to 12 ps, trtol 1 to 3 | | the search windows are functions of time without breakpoints, so long steps skip them and the known answer fails |

A ceiling above 2 ps would need the search windows as breakpoints and a check of every decision at fast, which was not done.
