# strobe_delay: rise and fall imbalance in the return chain

## 1 Failure

The first full delay table of the fold-back line at the slow corner (delay_table.sp, both halves, run folder runs/delay2/table_slow_first) gave a range of 319.6 ps, a largest step of 16.88 ps and 18 backward steps. Up to code 39 every step was below 4 ps. Above it the tap boundary steps grew to 16.9 ps and the fine steps of the long taps turned negative, down to -9.4 ps from code 126 to 127.

## 2 Cause

One strobe edge crosses every return gate through the series stack (the NAND's NMOS pair, the NOR's PMOS pair) and the other edge through the single device of the same gate, so any difference adds up over the return chain. With the first sizes (NAND 2n/1p, NOR 1n/2p) the single 1-fin devices were the slower side. At code 120 at slow the falling output edge came 432.2 ps after the input and the rising edge 362.2 ps after it, and at code 64 the two were 250.3 ps and 207.0 ps (development deck in runs/delay2/diag and diag64, transistors). A 125 ps high half period of the strobe therefore left the line 195 ps wide at code 120, and the low half only 55 ps.

The table bench lets each measured rise follow a fall by half a strobe period, as in a burst. The narrowed low pulse then reached the long paths before the line had settled, which moved the rising edge by several ps from code to code. The earlier form of the bench, with a rise after a long low time, would not have shown it.

## 3 Fix

The return gates were resized so that both edges see the same drive: NAND 3n/2p in the even cells and NOR 2n/2p in the odd cells. Two other sizes were tried on the same deck at slow, code 120, with cu at 0.68 fF, and the table below gives the rise and fall delays of each.

| Return gates (even NAND, odd NOR) | Rise delay (ps) | Fall delay (ps) |
|---|---|---|
| 2n/1p, 1n/2p (first sizes) | 362.2 | 432.2 |
| 2n/2p, 2n/2p | 379.7 | 358.6 |
| 3n/2p, 2n/3p | 351.0 | 378.5 |
| 3n/2p, 2n/2p (chosen) | 367.1 | 367.2 |

With the chosen sizes the fast corner gave 17.8 ps at code 0 and 187.4 ps at code 127 for the rising edge (run folder runs/delay2/V3f), a range of 169.7 ps.

The slow table of the resized cell then had no backward step but a largest step of 4.29 ps, at the tap boundaries into odd cells (run folder runs/delay2/table2_slow_cu068). The fine unit capacitor cu was raised from 0.68 to 0.72 fF, which brought the largest slow step to 3.80 ps. The full tables of the final cell are in the design note.
