# dqs_rx mirror amplifier swing

## 1 Failure

With the mirror-loaded second stage and no clamp, the receiver missed its stage budget of 12 ps at tt by about 1.5 ps. The nominal run of benches/dqs_rx_mismatch.sp at tt (runs/rx/explore/tr_B3_tt, transistors) gave 13.4 ps from the pad crossing to the rise of strobe and 14.6 ps to the fall of strobe_b. Raising the amplifier tails from 16 to 48 fins, shrinking the pairs and mirrors, or changing the inverter ratio moved the rise and the fall against each other, and their mean stayed at 13.5 ps or more (runs/rx/explore/tr_B*_tt).

## 2 Cause

The amplifier output swung from 0.01 to 0.55 V, so after each input crossing it had to slew about 0.27 V back to the inverter threshold. Its input changes slowly, because the channel's strobe reaches the pad at about 4 mV/ps, so the output moves as the integral of a ramp. The differential output of the second stage crossed zero 6.4 ps after the first stage's output.

## 3 Fix

A resistor from each amplifier output to its own mirror node (Rcl_a, Rcl_b) limits the swing to about the tail current times the resistor around the mirror voltage. The crossing of the second stage moved to 2.7 ps after the first stage, and with 3 kohm the receiver gave 12.3 ps to the rise of strobe and 12.4 ps to the fall of strobe_b at tt (runs/rx/explore/tr_C1_tt). Note that the output now idles at the mirror voltage, so the inverter ratio must put its threshold there. A clamp of 2.2 kohm with a stronger tail shifted that point and gave 26.9 ps against 6.5 ps at slow, so the tail, mirror and clamp are scaled together (the tail current times the clamp is kept, and the mirror keeps its current density).
