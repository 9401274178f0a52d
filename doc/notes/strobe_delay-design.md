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
| nchain | 1 fin | chain inverters, one tap is an inverter pair |
| cmid | 0.45 fF*cscale | on each chain midpoint, sets the tap |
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
delay_ends measures codes 0, 126 and 127 in the same way, which gives the
range and the longest delay in about a minute. The slot leaves 437 ps for
the second measured edge to reach the output before the code changes, so a
delay longer than that would be read against the wrong code.

## 5 Results

The full sweep was run once at each corner with cmid at 0.3 fF, which was
the netlist default at the time. The figures below come from delay_table at
each corner (runs/strobe_delay/tt, slow and fast), each run reaching its stop
time with no failed measurement. The even and odd columns agree within 1 fs.
Run times are for the three corners in parallel with other jobs on the same
machine.

| Corner | Range (ps) | Largest step (ps) | Backward steps | Code 0 even (ps) | Code 0 odd (ps) | Supply (mA) | Run time (s) |
|---|---|---|---|---|---|---|---|
| tt | 207.8 | 2.14 | 0 | 57.0 | 57.0 | 0.302 | 2303 |
| slow | 299.9 | 3.10 | 0 | 76.9 | 76.9 | 0.301 | 1925 |
| fast | 147.7 | 1.48 | 0 | 43.6 | 43.6 | 0.321 | 2402 |

The fast corner missed the 156 ps range, because the tap delay falls by a
factor of 2.0 from slow to fast against 1.6 for the FO4. cmid was raised to
0.45 fF, the current default. Only delay_quick has run on that netlist, which
gives tap 0 and the first step of tap 1 (runs/strobe_delay/quick_slow_r2 and
quick_fast_r2).

| Corner | Tap 0 (ps) | Largest step, codes 0 to 9 (ps) | Code 0 (ps) |
|---|---|---|---|
| slow | 21.8 | 3.57 | 76.9 |
| fast | 11.3 | 1.78 | 43.6 |

Tap 0 grew by 13 % at both corners. delay_ends then measured the range of
the current netlist at every corner (runs/strobe_delay/ends2_tt, ends2_slow
and ends2_fast, each reaching its stop time with no failed measurement).

| Corner | Code 0 (ps) | Code 127 (ps) | Range (ps) | Step 126 to 127 (ps) |
|---|---|---|---|---|
| tt | 57.0 | 291.3 | 234.3 | 1.31 |
| slow | 76.9 | 417.4 | 340.5 | 1.78 |
| fast | 43.6 | 208.2 | 164.6 | 0.95 |

Both phases read the same to within 1 fs. The largest step at slow scales
from 3.10 ps to about 3.6 ps, and the longest delay at slow (417 ps) is 20 ps
short of the slot limit of delay_table. Neither the step count nor
monotonicity has been measured over all codes on this netlist.

The supply column of the first table is the average current of the block
supply over the sweep with both phases toggling at 4 GHz (0.302 mA at tt,
about 0.21 mW).

The code-0 insertion of 57 ps at tt and 77 ps at slow is well above the 40 ps
target of the strobe path (architecture, section 4). Most of it is the slow
bus edge that the interpolator needs for even steps (strobe_delay
interpolator note, section 2).

## 6 Not run

The full sweep has not run on the 0.45 fF netlist at any corner, so its
largest step and backward count rest on the 0.3 fF tables. No run used
wire_scale 2, mismatch or the real sampler load. The step limit of the
transient is 2 ps rather than 1 ps to keep the sweep under an hour.
