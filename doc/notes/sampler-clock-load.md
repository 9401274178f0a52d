# Sampler clock pin load

## 1 Clock pin

The sampler clock pin drives only the gates of a local clock inverter (3 NMOS fins, 2 PMOS fins, SLVT). The inverter's output (clkb) drives the tail PMOS and the four reset NMOS devices, so none of that load reaches the pin. The pin carries no wire capacitor of its own, because the net belongs to the block that drives it.

The capacitance is the charge through the pin over one rising and one falling edge, divided by twice the supply, so it includes the Miller charge of the inverter. It was measured in the sampler testbench (sampler_tb.sp) with the pin driven by a bench inverter that also carries the other 15 pins and a 12 fF spine, which gives a delay-line-like edge at the pin.

The following table gives the measured pin capacitance at each corner.

| Corner | Pin capacitance (fF) | Clock 20-80 % rise at the pin (ps) |
|--------|----------------------|------------------------------------|
| tt     | 0.31                 | 24                                 |
| slow   | 0.27                 | 39                                 |
| fast   | 0.37                 | 14                                 |

## 2 Load on a delay-line output

Sixteen pins at tt come to about 4.9 fF, against the 12 fF*cscale*wire_scale spine. A stand-in for one pin is a 3-fin NMOS and 2-fin PMOS SLVT inverter with its output loaded by 0.15 fF, or a plain 0.31 fF*cscale capacitor where a linear load is acceptable.
