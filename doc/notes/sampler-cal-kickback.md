# Sampler input switch sizing for calibration

## 1 Failure

The first netlist fed the in gate during calibration through a 1-fin switch from ref, while the ref gate had a 2-fin switch. The calibration testbench (sampler_cal.sp, tt) showed the in gate kicked by up to +63 mV and -54 mV around each clock edge while cal was high, against a smaller kick on the ref gate.

## 2 Cause

The kickback through the input pair's gate-drain capacitance settles through the switch resistance. A weaker switch on one side leaves a different residue on each gate at the sampling instant, so the offset that calibration trims away (cal high) is not the offset seen in normal operation (cal low).

## 3 Fix

All four input switches (pad, calibration, ref and its off copy) are 2 fins. In both modes each gate now sees one 2-fin switch to a low-impedance source and one 2-fin off switch. With cal high the two gates differ by 11 µV at the sampling edge (tt), and a 250 mV pad step moves that difference by 12 µV.
