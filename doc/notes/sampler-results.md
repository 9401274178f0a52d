# Sampler block results

## 1 Design

The sampler is a PMOS-input StrongARM comparator. A local clock inverter drives the 20-fin tail PMOS and four reset NMOS devices, so the clock pin carries only that inverter. While clk is low the integrating nodes (xq, xqb) and the outputs are pulled to 0 V, and q = qb = 0. On the rising clk edge the 8-fin input pair integrates onto xq and xqb, and the cross-coupled RVT PMOS (8 fins) and SLVT NMOS pairs regenerate, so q rises when in > ref. q and qb drive the capture latch directly.

The offset trim is a capacitive DAC of binary-weighted PMOS varactors (2 to 64 fins) on the integrating nodes. Each bit moves its varactor from the xqb side to the xq side, and a fixed 2-fin pair balances code 32. Each bit has two inverters of 1 fin per 2 varactor fins, the same on both sides (sampler-trim-settling.md). With cal high, 2-fin series switches disconnect the pad and tie the in gate to ref. The tail, latch PMOS and xq reset sizes come from the trim range (sampler-trim-range.md), and the doubled varactors and 8-fin latch PMOS from the coverage of the combined offset with dq_rx in front (sampler-trim-coverage.md).

## 2 Testbenches

Every deck clocks the sampler at 4 GHz through 100 ohm and two bench inverters and loads it with the capture latch netlist, whose done output drives the 1-fin inverter at word_clock's input. Each run reached its stop time (kg_tstop and kg_tend checked by benches/ngrun.sh) and every measure was checked for success.

| Deck | Measures |
|------|----------|
| sampler_tb.sp | decision time at ±2, ±10 and ±50 mV, clock pin capacitance, energy per decision, kickback on ref, ref on 1 kohm and 2 pF |
| sampler_cal.sp | decisions with cal high and a 250 mV pad toggle, pad step seen at the gates, input switch delay |
| sampler_offset.sp | input-referred offset of all 64 codes by an 11-step successive approximation (0.25 mV), first with in moved alone and ref on 1 kohm and 2 pF, then with in and ref moved by half each through 40 ohm, and a known-answer search on an ideal comparator in the same runs |
| sampler_mismatch.sh | trim code search and residual offset over 32 mismatch seeds (sampler-mismatch-bench.md) |

## 3 Results

All figures come from transistors. The decision and cal figures come from sampler_tb.sp and sampler_cal.sp on the cell with doubled varactors and the 8-fin latch PMOS (run folders runs/sampler2/tb_CORNER and cal_CORNER). The overdrive is in - ref at code 32, so at fast the +2 mV case had only about 0.75 mV of real overdrive in the earlier cell's offset sweep. Decision time is clk 50 % to q or qb 50 %.

| Figure | tt | slow | fast |
|--------|----|------|------|
| Decision at +2 / -2 mV (ps) | 44.7 / 44.6 | 57.4 / 58.4 | 34.7 / 34.1 |
| Decision at +10 / -10 mV (ps) | 40.4 / 40.0 | 52.0 / 51.7 | 31.2 / 30.8 |
| Decision at +50 / -50 mV (ps) | 36.7 / 34.8 | 46.5 / 44.4 | 28.8 / 27.3 |
| Clock pin capacitance (fF) | 0.31 | 0.27 | 0.37 |
| Clock 20-80 % rise at the pin (ps) | 24 | 39 | 14 |
| Energy per decision, sampler supply (fJ) | 7.1 | 6.2 | 8.8 |
| Clock pin energy per cycle (fJ) | 0.15 | 0.12 | 0.20 |
| Kickback on ref, one sampler, peak to peak (µV) | 127 | 110 | 155 |
| Input switch delay, pad to in gate (ps) | 2.4 | 4.1 | 1.0 |
| Pad 250 mV step seen at the gates with cal high (µV) | 4.7 | 50 | 0.4 |
| CPU time, sampler_tb.sp / sampler_cal.sp (s) | 9.9 / 13.8 | 10.4 / 12.3 | 7.1 / 13.2 |

The 10 mV decision at slow grew from 42.3 ps to 52.0 ps with the doubled varactors, against the architecture's 60 ps.

The trim figures come from sampler_offset.sp (run folders runs/sampler2/offset_CORNER). The differential curve is the trim range at the sampler input, because dq_rx drives in and ref in opposite directions in the slice. The LSB is the code-0 to code-63 span over 63.

| Figure | tt | slow | fast |
|--------|----|------|------|
| Differential, offset at code 0 / 32 / 63 (mV) | -168.75 / +0.25 / +162.75 | -144.25 / -0.25 / +138.75 | -198.25 / +0.75 / +192.75 |
| Differential, mean LSB (mV) | 5.26 | 4.49 | 6.21 |
| Differential, smallest and largest step (mV) | 4.5 / 6.0 | 3.0 / 6.0 | 5.5 / 7.0 |
| Single-ended, offset at code 0 / 32 / 63 (mV) | -242.25 / -0.25 / +131.75 | -181.75 / -0.75 / +117.25 | -351.75 / +0.25 / +148.25 |
| Single-ended, smallest and largest step (mV) | 3.5 / 12.5 | 2.5 / 8.0 | 4.0 / 22.5 |
| Single-ended, largest step within ±100 mV (mV) | 7.0 | 6.5 | 8.5 |
| Monotonic, both curves | yes | yes | yes |
| Known-answer search, worst error (mV) | 0.25 | 0.25 | 0.25 |
| CPU time of the deck, both curves (s) | 516 | 469 | 465 |

The single-ended steps grow toward code 0, where the threshold lies far below ref and the input is driven below ground. The 22.5 mV step at fast lies near code 0 at about -350 mV. These ranges are taken at a 125 mV common mode with ref held on the Vref network or moved through 40 ohm. Behind dq_rx, at about 0.14 V and through its 2 kohm loads, the range is smaller (sampler-trim-coverage.md). Decisions with cal high followed the trim code alone in every checked cycle at all three corners.

The mismatch figures come from sampler_mismatch.sh (run folders runs/sampler2/smm/CORNER), 32 seeds with 27 mV of threshold offset for one fin, falling as 1/sqrt(fins), on every sampler device. The residual row of the specification allows at most 12 mV.

| Figure | tt | slow | fast |
|--------|----|------|------|
| Worst residual offset (mV) | 5.75 | 4.75 | 6.75 |
| Residual range (mV) | -5.75 to -0.25 | -4.75 to +0.75 | -6.75 to -0.25 |
| Raw offset sigma at code 32 (mV) | 20.1 | 20.8 | 18.7 |
| Worst raw offset (mV) | -60.0 | -60.0 | -52.0 |
| Trim codes used | 24 to 43 | 22 to 46 | 26 to 41 |
| Seeds completed | 32 | 32 | 32 |
| CPU time, all seeds (s) | 151.6 | 160.0 | 155.6 |

The raw offsets are resolved to 4 mV and the residuals to 0.25 mV. The raw sigma fell from about 23 mV to about 20 mV with the 8-fin latch PMOS, still above the architecture's estimate of 18 mV.

The planted fault tests/faults/sampler_trim_swap.patch swaps the varactor weights of bits 2 and 3 (8 and 16 fins). On a patched copy of the tree (runs/sampler2/faultcopy) the same bench read a worst residual of 15.75 mV at tt and slow, the end of the residual search range, so that figure is a bound. Three seeds at tt and two at slow ended above 12 mV (CPU time 172.4 and 180.9 s). The fault was not rerun at fast on this cell.

## 4 Limits of these runs

ref carries one sampler here, while sixteen share it in the lane, so the kickback there is up to sixteen times the figure above. wire_scale = 2 was not run. The mismatch bench runs the sampler alone with ref on the Vref network, so it does not cover dq_rx's offset. The trim range at the common mode that dq_rx drives, and its coverage of the combined offset, are measured by dq_rx_mismatch.sh (sampler-trim-coverage.md).
