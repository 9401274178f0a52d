# strobe_delay stepped back at the coarse seams at fast

## Failure

At fast the steps into codes 32, 64 and 112 went backwards when the code pins were driven stiffly. benches/delay_seams.sp (codes through 100 ohm, 0.5 ps step ceiling, each phase loaded with the byte's eight sampler and eight deser4 clock pins and the spine) read -0.101, -0.123 and -0.098 ps on both legs (transistors), and -0.111, -0.133 and -0.109 ps at a 0.25 ps ceiling. tt and slow had no backward step (smallest 0.601 and 1.814 ps). delay_table.sp at its 2 ps step read the same seams at +0.30 to +0.41 ps, because its time-step error is larger than the seam, and it measures codes 63 and 64 in separate runs.

## Cause

Two effects added up. The step from code 63 to code 64 at fast, on a two-block static deck at a 0.5 ps step, depended on the code source.

| Code source | Step 63 to 64 (ps) |
|---|---|
| 100 ohm a pin | -0.122 |
| 1 kohm a pin | +0.013 |
| 1 kohm shared by the even and odd pin of a bit | -0.149 |
| 10 kohm a pin | +0.94 |

First, the NMOS gates of the fine switches sat on the code pins. The exit node drives a pin through the switch's gate capacitance, so the seven-unit fine range depended on whatever drives the code (at 10 kohm the four-unit gate swung between 0.58 and 1.05 V during a burst). Making bits 0 to 2 stiff alone gave the whole -0.122 ps. Second, on equal forward loads the tap into an even cell is the shorter one (2.03 to 2.21 ps into even cells and 3.36 to 3.61 ps into odd ones at slow, in the table), and at fast seven fine steps came within about 0.1 ps of it, so a stiff code source pushed those seams below zero.

## Fix

The switch NMOS gates are driven from a local inverter on cb0 to cb2 (1, 2 and 4 fins), and 100 ohm and 1 kohm sources then read the fast seams within 0.004 ps of each other. Odd cells carry 0.40 fF and even cells 0.30 fF of forward-node load in place of 0.35 fF each. The block holds 546 devices.

The seam bench then read 0 backward steps at every corner, with steps into 32, 64 and 112 of 0.456, 0.433 and 0.458 ps at fast, 1.358, 1.339 and 1.407 ps at tt and 2.845, 2.932 and 2.914 ps at slow, on both legs; all seven seams into even cells at fast lay between 0.437 and 0.583 ps with 1 kohm codes. The delay table (both halves as the blocks bench runs them) read range / largest step 241.1 / 2.50, 352.3 / 3.58 and 169.7 / 2.19 ps at tt, slow and fast with no backward step, code 0 within 0.005 ps of before and code 127 about 2 ps shorter at slow. strobe_stages.sp at slow read the code-0 delay path at 17.367 ps against 17.363. The first-edge seams at slow (delay_first_edge.sp) lie between 2.27 and 3.43 ps, within 0.34 ps of the burst edges as before. The output high time at codes 120 and 127 stayed within 1.6 ps of before at every corner. These runs were not kept.
