# dqs_rx strobe receiver

## 1 Design

The receiver contains two PMOS-input amplifiers with NMOS mirror loads, one for each output, with their inputs swapped. Each has a 16-fin SLVT input pair and an 18-fin LVT tail of about 100 uA at tt, mirrored from a 30 kohm (times rscale) reference. Each amplifier drives a 6P/9N SLVT inverter, and a 2-fin cross-coupled pair on strobe and strobe_b ties the two outputs together. The reasons for the output stage are given in the note on the duty-cycle error over corners.

## 2 Testbench

benches/dqs_rx_tb.sp drives each leg from a 40 ohm source (VDDQ of the corner) through an RC that gives 45 to 46 ps 20-80% edges at the pad. Each pad carries its own pad_odt with en high. Each output is loaded by one NAND2 and one NOR2 input of 2 fins N and P. The pattern is 1 ns released with three 25 mV bumps on dqs_t, a 2 tCK static preamble, 16 edges at 4 GHz, a 1.5 tCK postamble and release. The run is repeated with the driven levels lifted by 50 mV (50 to 300 mV at the pad). Delay is taken from the crossing of dqs_t and dqs_c at the pad to the 50% point of the output. The duty-cycle error is the output high time less the input high time, worst of 8 pulses, and the skew is strobe_b less strobe at each of the 16 crossings, worst case. Every measure is checked, and a deck with dqs_t and dqs_c swapped at the receiver was run once at tt to confirm that the checks fail it (6 failures reported).

## 3 Results

The figures below come from benches/dqs_rx_tb.sp at each corner, with the pad swinging 0 to 250 mV. Every run reached its stop time and reported no failure.

| Figure | tt | slow | fast |
|---|---|---|---|
| Rise delay | 15.6 ps | 20.6 ps | 12.1 ps |
| Fall delay | 16.2 ps | 19.7 ps | 13.4 ps |
| Duty-cycle error, worst pulse | 0.5 ps | 0.9 ps | 1.3 ps |
| strobe to strobe_b skew, worst edge | 0.5 ps | 0.9 ps | 1.3 ps |
| Outputs settled, time after the preamble's 50% point | 3 ps | 11 ps | -1 ps |
| Supply current, preamble | 199 uA | 164 uA | 253 uA |
| Supply current, burst | 233 uA | 195 uA | 295 uA |
| Supply current, released | 356 uA | 279 uA | 480 uA |
| Burst power | 163 uW | 129 uW | 217 uW |

The same bench with the driven levels lifted by 50 mV gives the figures below.

| Figure | tt | slow | fast |
|---|---|---|---|
| Rise delay | 14.7 ps | 18.5 ps | 11.9 ps |
| Fall delay | 15.4 ps | 18.5 ps | 13.1 ps |
| Duty-cycle error, worst pulse | 0.7 ps | 0.1 ps | 1.2 ps |
| strobe to strobe_b skew, worst edge | 0.7 ps | 0.1 ps | 1.2 ps |

## 4 Released strobe

While both legs sit at 0 V, both amplifiers rest at their balance point and the cross-coupled pair holds the last state. After the postamble strobe stays low (0.08 V at tt) and strobe_b stays at a weak high (0.56 V at tt, 0.48 V at slow). The bench starts the released interval in the opposite state (strobe high) to measure the worst settling, and the three 25 mV bumps on dqs_t moved strobe by less than 20 mV without changing the state. Note that the state held at power-up is set by mismatch, so dqs_gate must not rely on either level before the preamble. The released current is higher than the driven one because both amplifier outputs rest near 0.31 V, where the output inverters conduct.

## 5 Not run

No mismatch seeds were run on this bench. The even and odd skew over 32 seeds is measured by benches/dqs_rx_mismatch.sh in the blocks bench (doc/notes/dqs_rx-mismatch.md). The doubled wire load (wire_scale = 2) was not run.
