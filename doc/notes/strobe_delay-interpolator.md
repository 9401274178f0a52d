# strobe_delay: interpolator linearity and bench cost

## 1 Step bits wired to the tap decode

The first netlist of the leg used code bit 0 as the tap parity and bits 0 to 2
as the step, so each LSB moved the delay by about a whole tap. The delay_quick
sweep at tt showed 14 ps steps for codes 0 to 7, 0.8 ps from code 7 to 8 and
58 ps from code 15 to 16. The cause was a bit map that put the tap field at
the bottom of the code. The fix takes the step from bits 0 to 2 and the tap
from bits 3 to 6 (parity on bit 3), as the code map requires.

## 2 Uneven steps with a strong tap select

With 2-fin tap select tri-states and 0.8 fF on each chain midpoint, one tap
was 20.7 ps at tt and the eight steps of tap 0 ran 2.9, 3.9, 4.1, 3.2, 2.4, 1.7,
1.3 and 1.0 ps (delay_quick, tt). The bus edges were fast against the tap
delay, so the late tap only moved the mix node once the early tap had nearly
switched it. Scaled to the slow corner the largest step would reach about
5.5 ps against the 4 ps limit.

The select tri-states were cut to 1 fin, which slows the bus edges to well
over one tap, and the midpoint capacitor to 0.3 fF. The same sweep then gave a
13.9 ps tap with steps between 1.1 and 2.1 ps. The cost is insertion delay,
which rose from 47 to 57 ps at tt.

## 3 Net and device name clash

A midpoint capacitor named Cd1 clashed with the wire capacitor of the decode
net d1, and ngspice stopped with "device already exists". The midpoint
capacitors are now named Cm1 to Cm16.

## 4 Bench run time

The leg holds about 460 devices and the bench adds 32 stand-in clock pins,
about 1,060 BSIM-CMG devices in all. With a 1 ps step limit, 20 code slots ran
about 11 minutes, which would put the full sweep past an hour. The table
bench uses a 2 ps step limit (ngspice still takes about 1 ps steps across
edges), which brought 10 slots to about 2.3 minutes on an idle machine.

## 5 Range short at the fast corner

The full sweep with 0.3 fF midpoint capacitors gave a range of 147.7 ps at
the fast corner against the 156 ps limit, with 299.9 ps at slow and 207.8 ps
at tt (delay_table at each corner). The tap delay moved by a factor of 2.0
from slow to fast, more than the FO4 ratio of 1.6 that the tap was sized
with. The midpoint capacitors were raised to 0.45 fF, which lengthened tap 0
by 13 % at slow and at fast (delay_quick at both corners). delay_ends then
measured a range of 164.6 ps at fast, 234.3 ps at tt and 340.5 ps at slow.
The full sweep has not yet run on this netlist.
