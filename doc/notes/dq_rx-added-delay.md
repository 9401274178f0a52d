# dq_rx added delay for the eye's left edge

## 1 Failure

At slow the delay line cannot reach the left edge of the eye. On the recorded slow parameter file, `kg_model margin` at the trained codes 10 / 12 reads a low code of 0 in all four of its runs, because the sampler decides about 19 ps after its clock crosses and code 0's effective instant then lies inside the 1e-12 passing run. Codes 0 and 1 must fail at every corner, so the lowest passing code must be at least 2. dq_rx is the block that can move the eye later, and the delay must come from a stage of gain near 1 or a per-DQ deskew delay, never from load capacitance or more gain.

The item is not closed. The cell is unchanged, and the attempts below are recorded so that the next one starts from them.

## 2 Delay needed

The model takes dq_rx as the pad waveform delayed by dq_rx_delay_ps and passed through a static curve, so a rigid added delay is a shift of that one key. The recorded parameter files (tests/cases/model/params_CORNER.txt) were copied with dq_rx_delay_ps raised, trained with kg_train and measured with kg_model margin at the trained codes (run folder runs/delay_sweep, model). The table below gives the smallest of the four low codes and the largest of the four high codes.

| Added delay (ps) | tt low / high | slow low / high | fast low / high |
|---|---|---|---|
| 0 | 0 / 39 | 0 / 23 | 11 / 58 |
| 5 | 2 / 41 | 0 / 25 | 15 / 62 |
| 10 | 4 / 44 | 0 / 27 | 19 / 66 |
| 20 | 10 / 49 | 0 / 31 | 26 / 73 |
| 22 | | 1 / 31 | |
| 25 | 12 / 52 | 2 / 32 | 30 / 77 |
| 28 | | 3 / 33 | |
| 30 | 15 / 54 | 3 / 34 | 34 / 81 |

At slow the delay must grow by at least 25 ps, and by about 30 ps to leave one code of margin, more than the 10 to 20 ps that the plan estimated. At tt 5 ps is enough, and at fast code 0 already fails. The passing run at fast stays below code 81 with 30 ps added. The slow margin also grows, from 0.348 UI to about 0.5 UI, because the run no longer starts at code 0.

## 3 Attempts

Each candidate was first run in a step deck (run folder runs/design, the recorded pad step of each corner into dq_rx and two samplers, transistors), and the promising ones in benches/dq_rx_tb.sp with the channel's PRBS7 and build/bin/dq_eye (runs/design/tb_NAME_slow) and in benches/dq_rx_mismatch.sh at slow (runs/new). The base cell reads 25.75 / 27.16 ps (rise / fall) at slow in the step deck against 25.97 ps mean in its testbench, so the step deck tracks the testbench within 1 ps. The table below lists the figures at slow and the DC gain of the whole cell at slow and fast (base 1.275 and 2.917).

| Candidate | Delay added, step deck (ps) | Delay and eye in dq_rx_tb | DC gain slow / fast | Outcome |
|---|---|---|---|---|
| B2, two stages after the second, 96-fin pairs, 1.5 kohm sources, 2 kohm loads, the 4 fF kept on the second stage | 26.3 / 27.9 | 51.16 ps, 0.734 UI | 0.771 / 2.758 | delay short of 30 ps |
| B6n, 128-fin pairs, 3 kohm then 2 kohm loads, 2.3 and 1.5 kohm sources, 4 fF removed | 31.7 / 33.6 | 56.11 ps, 0.724 UI | 0.732 / 2.775 | trim range ends unreachable at slow |
| B9n, as B6n with 1.9 and 1.25 kohm sources | 31.4 / 33.5 | | 0.921 / 3.686 | trim range ends unreachable at slow |
| B7n, as B6n with 1.5 and 1 kohm sources | 31.1 / 33.4 | | 1.194 / 5.125 | fast gain far above the trim coverage |
| F1, one stage between the first and second, 256-fin pair, 3 kohm sources, 4.5 kohm loads, 8-fin tail, 4 fF removed | 33.1 / 35.1 | 56.88 ps, 0.716 UI | 1.230 / 3.428 | code 0's trim end unreachable at slow |
| G1, one stage between the first and second on a constant-gm bias, 64-fin pair, 6 kohm sources, 8 kohm loads, 4 fF removed | 20.0 / 20.9 | | 1.077 / 3.078 | delay short, gain low at slow |
| G2, as G1 with 7 kohm sources, 12 kohm loads and two thirds of the bias current | 31.7 / 33.0 | | 1.084 / 3.897 | gain low at slow, high at fast |
| G3, as G1 with a bias transistor ratio of 2, 8.5 kohm sources and 12 kohm loads | 32.6 / 35.1 | | 1.141 / 3.320 | -106 mV at slow with the pad 250 mV below Vref |
| F12, one stage between the first and second, 64-fin pair, 6.5 kohm sources, 10 kohm loads, 4-fin tail, 4 fF removed | 25.9 / 28.1 | | 1.259 / 3.475 | -119 mV at slow with the pad 250 mV below Vref |
| D1 to D3, two stages with NMOS diode loads | 15.4 to 27.8 | | 0.72 to 0.85 / 2.05 to 3.73 | gain too low at slow |

In the trim range runs the cells are held at codes 0 and 63 and the pad is searched until the sampler balances. The sampler's trim reaches about -131 / +126 mV at its input at slow, so dq_rx must drive outp - outn that far. B6n stopped at -64 / +84 mV with the pad 260 mV either side of Vref (runs/new/mm_slow), B9n at -77 / +99 mV (runs/new/mm9_slow) and F1 at -114 / +125 mV (runs/new/mmF1_slow), so the loop failed. G3 and F12 were not run in the loop, but the step deck's copy with the pad 250 mV below Vref gives -106 and -119 mV at slow, so they would fail the same way. F12 keeps the first stage's delay (9.1 ps at slow) and the slice's gain within 1.2 times at every corner, and it still loses 11% in its own stage and 12% in the second stage at that swing (operating point in runs/design/op, transistors).

## 4 Cause

Two properties of the slice limit every candidate above.

A degenerated PMOS pair with resistor loads has a gain of RL / (RS + 1/gm), and at an output common mode near 0.14 V the ratio of 1/gm to RL is set by the thermal voltage against that small load drop. At slow (110 C, a lower bias current) the 128-fin stages of B6n gave 0.77 and 0.74, at fast 0.96 and 0.99, so two of them multiply the slice's gain spread between slow and fast by about 1.65. Lower source resistors bring slow back to its base gain only by pushing fast above the 1.4 that the trim coverage allows (B7n).

The shared first stage limits the negative swing. With the pad 250 mV below Vref its differential output reaches 153 mV at slow, against 303 mV on the positive side (operating point in runs/design/op, transistors). The base second stage turns that into -136 mV, just past the -131 mV that code 0 needs. Every added stage compressed it further, so the trim range at slow cannot be measured and the combined offset loop fails. F1 also loads the first stage with 256 fins, which moves its delay from 9.1 to 13.5 ps at slow, so that stage no longer sees the load of dqs_rx's first stage.

At slow the two limits meet. The trim ratio there is 5.01 (124.18 mV over 24.78 mV rms, runs/final/mm_slow). Of the 24.78 mV, dq_rx's part is estimated at 8.7 mV (5.5 mV rms for each 48-fin pair, referred through the measured stage gains of 1.36 and 0.94), so the sampler's own is about 23 mV, and any added stage offset must be paid for by a lower gain. With the offset of F12's 64-fin pair and the base gain of 1.275, the ratio is estimated at about 4.92. A lower gain at slow in turn moves code 0's end of the trim range out of reach, because the base already reaches only -136 mV against -131 mV. By these estimates an added resistor-loaded stage cannot meet both at slow. Note that the seeds draw new shifts once devices are added, and a 32-seed sigma carries about 13% of sampling error.

## 5 Next step

An added stage needs a gain that does not move with temperature and bias current, and a linear range above the first stage's 153 mV at slow. The constant-gm bias of G1 and G2 came closest (G1 moved the gain by 0.85, 1.02 and 1.06 times at slow, tt and fast), but its output common mode rises with temperature (0.21 V at tt, 0.22 to 0.25 V at slow), which starves the second stage's tail at 0.665 V. A common mode held near 0.14 V at every corner, and more delay than G1's 20 ps, are still needed. The other routes lie outside dq_rx and were not tried: a sampler trim widened for the added stage, or a shared first stage with a larger negative swing, which dqs_rx would have to take as well. No candidate was run in the blocks bench or the lane.
