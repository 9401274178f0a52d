# strobe_delay: per-phase strobe delay line

## 1 Design

Each phase has its own leg: in drives clk_even and in_b drives clk_odd, both
non-inverting. A leg contains a chain of 16 inverter pairs, whose input and
pair outputs are taps 0 to 16, two tap buses, an 8-slice phase interpolator
and a two-stage output driver. Tap selection is merged into the interpolator
inputs. Tri-state inverters put the even taps (0, 2 .. 16) on bus a and the
odd taps (1, 3 .. 15) on bus b, and each of the eight interpolator slices is a
pair of 1-fin tri-state inverters that drives the mix node from one bus. Code
0 therefore passes through one select tri-state, one slice and the driver.

A code is tap*8 + step. Code t*8 + s mixes tap t and tap t+1 with s of the
eight slices on tap t+1. On an odd tap the roles of the buses swap, so the
step bits are inverted and slice 7 moves to bus b. The count of slices on the
later tap then rises by one at every code, across tap boundaries too.

All devices are SLVT. The code logic is static CMOS with 1-fin devices. Every
net the block drives carries 0.15 fF*cscale*wire_scale.

## 2 Ports

The ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| in | input | gated strobe of the even phase (gstrobe), idles low |
| in_b | input | gated strobe of the odd phase (gstrobe_b), idles low |
| e0 to e6 | input | even phase code, e0 is the LSB |
| o0 to o6 | input | odd phase code, o0 is the LSB |
| clk_even | output | delayed in, drives 16 sampler clock pins and the spine |
| clk_odd | output | delayed in_b, same load |
| vdd, vss | supply | |

## 3 Sizes

The sizes that set the timing are given in the next table. They are
parameters of the leg with these defaults.

| Parameter | Value | Reason |
|---|---|---|
| nchain | 1 fin | chain inverters, about 14 ps a tap at tt |
| cmid | 0.3 fF*cscale | on each chain midpoint, trims the tap |
| nsel | 1 fin | tap select, its slow bus edge keeps the steps even |
| nslice | 1 fin | interpolator slice tri-states |
| ndrv1 | 4 fins | first driver stage |
| ndrv2 | 16 fins | last driver stage, about 20 fF of load |

## 4 Testbench

The testbench delay_table drives in and in_b with 4 GHz square waves (25 ps
edges, 50 ohm source), in_b 125 ps behind in. Both codes count from 0 to 127
in one transient, one code per 1 ns slot (four strobe cycles), through 1 kohm
from the bench sources. The odd code changes 125 ps after the even one, in
step with its strobe. Each output is loaded with 16 stand-in sampler clock
pins and 12 fF*cscale*wire_scale of spine.

The delay of a code is the time from the input rising through vdd/2 to the
output rising through vdd/2, averaged over the second and third rising edges
of the slot. The output edge is searched from half a cycle before the
previous code's delay, which keeps delays longer than one strobe cycle tied
to their own input edge. A failed measurement is counted and printed as
failures, which must be 0. The table (code, even delay, odd delay in ps) is
written to delay_table.txt in the run folder, and the tool delay_table turns
it into the figures. The block supply is separate from the bench and load
supplies, and its average current over the sweep is printed as iblock_ma.

The stand-in clock pin is an inverter of 4 fins each side and two 2-fin NMOS
gates. The sampler netlist has a clock pin of an inverter of 3 NMOS and 2 PMOS
fins, so the stand-in load is heavier than the real one. The bench will move
to 16 real samplers once the sampler's clock load note exists.

delay_quick is the same bench for codes 0 to 9 only, for design work.

## 5 Results

RESULTS

## 6 Not run

No run used wire_scale 2, mismatch or the real sampler load. The step limit
of the transient is 2 ps rather than 1 ps to keep the sweep under an hour.
