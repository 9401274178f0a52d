# Sampler clock pin load

## 1 Clock pin

The sampler clock pin drives only the gates of a local clock inverter (3 NMOS fins, 2 PMOS fins, SLVT). The inverter's output (clkb) drives the 20-fin tail PMOS and the four reset NMOS devices (1 fin on q and qb, 2 fins on xq and xqb), so none of that load reaches the pin. The pin carries no wire capacitor of its own, because the net belongs to the block that drives it.

The capacitance is the charge through the pin over one rising and one falling edge, divided by twice the supply, so it includes the Miller charge of the inverter. It was measured in the sampler testbench (sampler_tb.sp) with the pin driven by a bench inverter that also carries the other 15 pins and a 12 fF spine, which gives a delay-line-like edge at the pin, and with the capture latch as the sampler's load.

The following table gives the measured pin capacitance at each corner (run folders runs/sampler/tb_tt, tb_slow and tb_fast, transistors). The tail grew from 12 to 20 fins and the xq and xqb resets from 1 to 2 fins for the trim range (sampler-trim-range.md), and the pin figures did not move at the resolution shown. They did not move either when the latch PMOS went to 8 fins and the varactors were doubled (runs/sampler2/tb_CORNER, sampler-trim-coverage.md).

| Corner | Pin capacitance (fF) | Clock 20-80 % rise at the pin (ps) |
|--------|----------------------|------------------------------------|
| tt     | 0.31                 | 24                                 |
| slow   | 0.27                 | 39                                 |
| fast   | 0.37                 | 14                                 |

## 2 Load on a delay-line output

Sixteen pins at tt come to about 4.9 fF, against the 12 fF*cscale*wire_scale spine. benches/stand_in/sampler_clk_load.sp stands for one pin with the same clock inverter and the same clkb gate load, and must follow every change to those devices. Where a linear load is acceptable, a plain 0.31 fF*cscale capacitor also serves.
