# dqs_rx seed loop over its CPU line

## 1 Failure

The seed loop of the blocks bench (benches/dqs_rx_mismatch.sh) took 175 CPU seconds at tt (runs/rx/base/mm_tt), against its line of 1.5 CPU minutes a corner. Its nominal run took 35 s and its seed run 139 s.

## 2 Cause

Each receiver of both runs had an idle copy for the released-strobe offset, held unpowered through the transient and swept in DC after it. The 33 copies of the seed run are as many devices as the receivers they shadow, and unpowered devices are not cheap to solve. Without them the same seed transient took 58 s (runs/rx/e1). Two other cuts failed.

| Trial | Result |
|---|---|
| step ceiling of 4 ps on the seed run | stopped at 1.147 ns, time step too small inside the channel (runs/rx/e2) |
| nominal receiver and its real gate moved into the seed run | 108 CPU s at tt, and the nominal delay read 0.05 to 0.1 ps slower, because 34 receivers loaded the pads instead of one (runs/rx/mm1) |

## 3 Fix

The idle offsets come from a DC run of their own (benches/dqs_rx_idle.sp), 33 copies with gate_open low and no load, which costs about 6 CPU s. The nominal run keeps its own pads. The strobe is released for 200 ps before the preamble instead of 300 ps, and it toggles for 3 tCK instead of 4, so each phase's delay is the mean of two edges after the first. A run at tt with the shorter release and 4 tCK gave the figures of runs/rx/mm2/tt within 0.001 ps and 0.001 mV, and its folder was not kept. With 3 tCK the worst skew at tt read 6.56 ps against 6.64 ps with 4 tCK, and the delay 12.58 against 12.57 ps (runs/rx/final/mismatch/tt against runs/rx/mm2/tt). The loop then took the CPU times below, user and system of the whole script (runs/rx/final/mismatch_CORNER.time). They were measured while other simulations shared the 8-core machine (load average about 4.5), and at tt the loop took 89 CPU s with 1,076 time points a transient (runs/rx/mm2/tt) but 105 CPU s with 890 (runs/rx/final/mismatch/tt), so the spread between runs is larger than the cut of the last step. The line of 90 CPU s is not met under that load.

| Corner | tt | slow | fast |
|---|---|---|---|
| CPU seconds | 105 | 108 | 95 |
| Time points, nominal and seed run | 890 | 890 | 890 |
