# dqs_rx second stage into single-ended inverters

## 1 Failure

The first trial of the redesigned receiver had a resistor-loaded PMOS-input second stage, with 1.6 to 2.2 kohm loads to vss, and one inverter on each of its outputs. Its differential output crossed zero only 5.8 ps after the pad at tt, but the gated strobe came far later than the receiver's own rising output at the slow corner. In the nominal run of benches/dqs_rx_mismatch.sp (runs/rx/explore/tr_s1d_slow, transistors) strobe rose 9.6 ps after the pad crossing while gstrobe rose 33 ps after it. The gate times the even phase on the fall of strobe_b, which came late.

## 2 Cause

Each inverter compares one output leg with its own threshold, not with the other leg. The resistor loads set the common mode of the second stage at I·R/2, which does not follow the inverter threshold over corners. With the inputs balanced, both outputs sat at 0.24 V at slow, below the threshold of a 4P/8N inverter, so both strobe outputs idled high. A rising edge then switched early and a falling edge late. A variant with its loads returned to a self-biased inverter replica and NMOS current sinks held the common mode within 15 mV of the threshold, but its gain at slow was below 1.2 and the inverters took over 15 ps.

## 3 Fix

The second stage was rebuilt as two mirror-loaded amplifiers with swapped inputs, one for each output. A mirror amplifier compares its two inputs itself, so its output crosses the inverter threshold within a few millivolts of a balanced input at every corner (3.9 mV at tt on the slow ramp of benches/dqs_rx_tb.sp). The mirror's own swing then needed a clamp, which is described in the note on the mirror swing.
