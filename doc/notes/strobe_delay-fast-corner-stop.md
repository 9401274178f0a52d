# strobe_delay: fast corner stop in development decks

## 1 Failure

Development decks with four to ten legs stopped at the fast corner with "Timestep too small" between 0.15 and 0.43 ns, at a 2 ps step ceiling. The node in the message moved from run to run (xleg0.a2, xleg0.a3, xleg1.x15, c0_0, sb2). The same decks ran at tt and slow, and at fast with a 1 ps ceiling.

## 2 Cause

The stop lies in the development deck's load, not in the cell. Each leg was loaded with a copy of the deser4 clock pin, a 1-fin inverter followed by a 2-fin inverter, and the output of the 2-fin inverter (cp) carried no capacitor at all. That output switches at the strobe rate with nothing but the devices' overlap charge on it, which is the pattern of the earlier lane stop at word_clk (the note on the fast lane stop at a word_clk edge). The more legs a deck held, the more of these nodes switched in each step, so the stop was met more often with more legs and stronger turn gates.

The eight-leg deck was run again at fast with the 2 ps ceiling, once as it was and once with a 0.15 fF wire estimate on cp and no other change. The first stopped at 0.400 ns ("trouble with node sb0"), and the second ran to its 1.2 ns end. A four-leg deck that had stopped at 0.18 ns also ran to its end with that one capacitor.

## 3 Fix

The stop needed no change in the cell, and the development runs above used its first-pass sizes. The deser4 clock pin in the project's benches (delay_table.sp, delay_pair.sp and strobe_stages.sp) copies that cell's first two clock stages together with the gates that clk_p drives, and every node of the copy carries its 0.15 fF wire estimate. All three benches ran at fast with the 2 ps ceiling on the final cell.

## 4 Runs

Every figure comes from transistors in ngspice at the fast corner with a 2 ps ceiling. The run folders are under runs/delay2 and are not kept.

The table below lists the runs behind this note.

| Run folder | Deck | Result | CPU s |
|---|---|---|---|
| f11 | development deck, eight legs, as first run | stopped at 0.400 ns | 40.6 |
| f11_cp | the same with 0.15 fF on cp | ran to 1.2 ns | 89.7 |
| f2_cp | four legs that had stopped at 0.18 ns, with 0.15 fF on cp | ran to 1.2 ns | 34.0 |
| pair2_fast_16 | delay_pair.sp, four legs, codes 16 and 16 | ran to 1.3 ns | 22.9 |
| stages2_fast | strobe_stages.sp | ran to 1.3 ns | 49.2 |
| table2_fast | delay_table.sp, both halves | ran to 39.4 ns each | 1147 |
