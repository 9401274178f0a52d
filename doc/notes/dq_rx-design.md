# dq_rx, the DQ front end

## 1 Design

dq_rx sits between each DQ pad and that DQ's two samplers. Its first stage is dqs_rx's first stage device for device (a 48-fin SLVT PMOS pair on a 48-fin LVT tail, 1 kohm loads to vss and the same 6 kohm bias branch), with dq on the dqs_t side and ref on the dqs_c side. The strobe path and the DQ path therefore share that stage's delay over corners. The second stage is a 48-fin SLVT PMOS pair on a 16-fin LVT tail mirrored from the same bias, with 1 kohm source resistors from the shared tail and 2 kohm loads. The source resistors flatten its gain over corners (dq_rx-gain-spread.md). It drives the samplers at a common mode of about 0.14 V, which their NMOS input switches pass easily. Two 4 fF capacitors on the outputs hold the delay near its line.

Four 4-fin NMOS switches isolate the pad in calibration. With cal high the dq gate is fed from ref, and the ref gate always sees the same switch resistance as the dq gate. In the slice the offset stage drives dq_rx's cal and holds the sampler's own cal low, so one trim search covers both cells.

The ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| dq | in | pad, 0 to 250 mV |
| ref | in | Vref, 125 mV |
| cal | in | high ties the dq gate to ref and cuts off the pad |
| outp | out | to the in pin of both samplers, rises with dq |
| outn | out | to the ref pin of both samplers |
| vdd, vss | supply | 0.7 V |

## 2 Results

The testbench (benches/dq_rx_tb.sp) drives PRBS7 (seed 127, one whole period of 127 bits in the window) through the DRAM model, the channel and pad_odt into dq_rx, with both aggressors toggling the lane's PRBS15 streams. dq_rx drives two full samplers at code 32 with their capture latches, clocked at 4 GHz, and Vref carries all eight dq_rx ref inputs, the other seven on the aggressor pads with two sampler stand-ins each. build/bin/dq_eye takes the delay from every pad crossing of Vref to the matching zero crossing of outp - outn, the eye from those zero crossings folded on the UI, and the gain from the ratio of their slopes. The figures below come from transistors, run with benches/ngrun.sh and build/bin/dq_eye after the first stage's loads were set to dqs_rx's 1 kohm (run folders runs/me/dqrx/CORNER; the earlier figures with 800 ohm loads are in runs/dq/final_tb_CORNER).

| Figure | Target | tt | slow | fast |
|---|---|---|---|---|
| Delay, pad to outp - outn, mean of 64 crossings (ps) | at least 19 at slow, about 20 at tt and 25 at slow | 21.14 | 25.97 | 17.32 |
| Delay, smallest and largest crossing (ps) | | 19.20 / 22.86 | 23.31 / 28.67 | 15.40 / 18.28 |
| Eye at the output (UI) | at least 0.55 at slow | 0.719 | 0.768 | 0.636 |
| Eye at the pad, against Vref (UI) | | 0.733 | 0.790 | 0.652 |
| Gain, slope ratio at the crossings | about 2 | 1.75 | 1.06 | 2.55 |
| Supply current (uA) | about 400 at tt | 635 | 491 | 837 |
| CPU time of the deck, user and system (s) | about 300 | 235 | 268 | 273 |

The slope ratio reads below the DC gain because the stages' time constants round the crossings. The DC gain of the unshifted cell is printed by the mismatch bench. The supply current misses its budget line because the shared first stage alone draws about 505 µA at tt (dq_rx-energy.md).

## 3 Offset trim with the sampler

benches/dq_rx_mismatch.sh runs 32 fixed seeds at one corner with 27 mV of threshold mismatch for one fin on every device of dq_rx and of the sampler. Each seed searches the raw offset at the pad with dq_rx's cal low (from 64 mV down to 2 mV), then the sampler's 6-bit trim with dq_rx's cal high, then the residual offset at the pad at the code found (from 4 mV down to 0.125 mV), one decision a cycle on the capture latch. An ideal comparator with a known offset runs the same search logic in every seed. The offset at the sampler input is the raw pad offset times the DC gain of an unshifted dq_rx, which the two trim range runs measure on their own copies (both must agree within 0.1%), and its spread is compared with the trim range that the same bench measures at that corner, with the unshifted cells held at codes 0 and 63 (sampler-trim-coverage.md). The figures below come from transistors, with the sampler's doubled trim and 8-fin latch PMOS and the 800 ohm first-stage loads (run folders runs/sampler2/mm/CORNER). The blocks bench prints the same figures on every run.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Worst residual at the pad (mV) | | -2.625 | -3.625 | -2.375 |
| Trim codes used | 0 to 63 | 21 to 42 | 21 to 42 | 21 to 42 |
| Combined offset at the sampler input, rms (mV) | | 25.95 | 24.39 | 28.72 |
| Trim range at the sampler input (mV) | | 152.38 | 133.80 | 171.76 |
| Trim range over that rms | at least 5 (LR13) | 5.87 | 5.48 | 5.98 |

The residual row of the specification (12 mV) is judged at the sampler's own bench. The residual here is referred to the pad, so at the sampler input it is larger by the gain. A 32-seed sigma carries about 13% of sampling error, so a ratio near 5 is not proof of coverage.

## 4 Caveats

The eye and delay runs hold one PRBS7 period, so they show no low error rate. wire_scale = 2 was not run.
