# dqs_gate burst_start width with the byte's clear load

## 1 Failure

burst_start drives the clear inputs of the byte's 16 deser4 and 8 word_clock cells and their spine, but every bench loaded it with 4 fF, and the lane with three real cells (design review, TR3). Its pulse came from the latch through five stacked and two plain inverters and was 78 ps wide at the slow corner and 42 ps at fast, 2 ps inside the 40 to 80 ps bounds of the testbench at each end. The pulse must keep 10 ps to either bound at every corner.

## 2 Cause

A gate chain stretches about 1.8 times from the fast corner to the slow one, while the bounds allow a ratio of 1.4 with 10 ps kept at each end. No chain length can meet both ends. The full load (benches/burst_start_load.sp, 24 clear inputs and the 12 fF spine estimate of the phase clocks) also moved the rise of burst_start 30.4 ps behind gate_open at tt (runs/tb1/tt), against the 30 ps of the testbench's check.

## 3 Fix

The width is now set by a resistor into a MOS capacitor. The resistor follows rscale (0.85 to 1.15), and the gate capacitance of the 4-fin NMOS holds nearly steady over the corners. The first version fed the RC from latch and started the pulse from latch_b. It read 76 ps at slow and 54 ps at fast in the testbench (runs/tb2), because the slow rise of the heavily loaded latch sat inside the width at slow. Both edges now start from latch_b, through a NOR2 of latch_b and the delayed latch_b, and a 4-fin and a 12-fin inverter drive the load. The pulse then rises with gate_open.

The resistor was chosen on a bench of the pulse stage alone with the full load (runs/bs/bsc2.sp, transistors), whose widths are listed below.

| Resistor, capacitor fins | tt (ps) | slow (ps) | fast (ps) |
|---|---|---|---|
| 100 kohm, 4 | 55.6 | 55.7 | 53.2 |
| 130 kohm, 4 | 70.1 | 73.3 | 66.4 |
| 160 kohm, 4 | 83.7 | 89.1 | 79.0 |
| 100 kohm, 6 | 67.2 | 68.3 | 64.9 |

The cell uses 110 kohm and 4 fins. The testbench figures are in the design note, section 3.
