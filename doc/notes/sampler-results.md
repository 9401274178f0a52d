# Sampler block results

## 1 Design

The sampler is a PMOS-input StrongARM comparator. A local clock inverter drives the 20-fin tail PMOS and four reset NMOS devices, so the clock pin carries only that inverter. While clk is low the integrating nodes (xq, xqb) and the outputs are pulled to 0 V, and q = qb = 0. On the rising clk edge the 8-fin input pair integrates onto xq and xqb, and the cross-coupled RVT PMOS and SLVT NMOS pairs regenerate, so q rises when in > ref. q and qb drive the capture latch directly.

The offset trim is a capacitive DAC of binary-weighted PMOS varactors (1 to 32 fins) on the integrating nodes. Each bit moves its varactor from the xqb side to the xq side, and a fixed 1-fin pair balances code 32. Each bit has two inverters of 1 fin per 2 varactor fins, the same on both sides (sampler-trim-settling.md). With cal high, 2-fin series switches disconnect the pad and tie the in gate to ref. The tail, latch PMOS and xq reset sizes come from the trim range (sampler-trim-range.md).

## 2 Testbenches

Every deck clocks the sampler at 4 GHz through 100 ohm and two bench inverters and loads it with the capture latch netlist, whose done output drives the 1-fin inverter at word_clock's input. Each run reached its stop time (kg_tstop and kg_tend checked by benches/ngrun.sh) and every measure was checked for success.

| Deck | Measures |
|------|----------|
| sampler_tb.sp | decision time at ±2, ±10 and ±50 mV, clock pin capacitance, energy per decision, kickback on ref, ref on 1 kohm and 2 pF |
| sampler_cal.sp | decisions with cal high and a 250 mV pad toggle, pad step seen at the gates, input switch delay |
| sampler_offset.sp | input-referred offset of all 64 codes by an 11-step successive approximation (0.25 mV), first with in moved alone and ref on 1 kohm and 2 pF, then with in and ref moved by half each through 40 ohm, and a known-answer search on an ideal comparator in the same runs |
| sampler_mismatch.sh | trim code search and residual offset over 32 mismatch seeds (sampler-mismatch-bench.md) |

## 3 Results

All figures come from transistors. The decision and cal figures come from sampler_tb.sp and sampler_cal.sp (run folders runs/sampler/tb_CORNER and cal_CORNER). The overdrive is in - ref at code 32, whose single-ended offset is +0.75, +0.25 and +1.25 mV at tt, slow and fast, so at fast the +2 mV case has only about 0.75 mV of real overdrive. Decision time is clk 50 % to q or qb 50 %.

| Figure | tt | slow | fast |
|--------|----|------|------|
| Decision at +2 / -2 mV (ps) | 36.8 / 35.4 | 48.5 / 48.5 | 28.4 / 26.3 |
| Decision at +10 / -10 mV (ps) | 31.7 / 31.3 | 42.3 / 42.0 | 24.1 / 23.6 |
| Decision at +50 / -50 mV (ps) | 28.0 / 27.1 | 37.0 / 36.0 | 21.3 / 20.6 |
| Clock pin capacitance (fF) | 0.31 | 0.27 | 0.37 |
| Clock 20-80 % rise at the pin (ps) | 24 | 39 | 14 |
| Energy per decision, sampler supply (fJ) | 4.8 | 4.3 | 5.8 |
| Clock pin energy per cycle (fJ) | 0.15 | 0.12 | 0.20 |
| Kickback on ref, one sampler, peak to peak (µV) | 127 | 110 | 155 |
| Input switch delay, pad to in gate (ps) | 1.7 | 4.8 | 0.9 |
| Pad 250 mV step seen at the gates with cal high (µV) | 4.6 | 50 | 0.3 |

The trim figures come from sampler_offset.sp (run folders runs/sampler/offset_CORNER). The differential curve is the trim range at the sampler input, because dq_rx drives in and ref in opposite directions in the slice. The LSB is the code-0 to code-63 span over 63.

| Figure | tt | slow | fast |
|--------|----|------|------|
| Differential, offset at code 0 / 32 / 63 (mV) | -149.25 / +1.25 / +146.25 | -133.75 / +0.25 / +129.75 | -174.75 / +1.75 / +171.75 |
| Differential, mean LSB (mV) | 4.69 | 4.18 | 5.50 |
| Differential, smallest and largest step (mV) | 4.5 / 5.0 | 3.5 / 4.5 | 5.0 / 6.0 |
| Single-ended, offset at code 0 / 32 / 63 (mV) | -200.75 / +0.75 / +120.75 | -165.75 / +0.25 / +111.25 | -269.25 / +1.25 / +135.75 |
| Single-ended, smallest and largest step (mV) | 3.5 / 9.0 | 3.0 / 7.0 | 3.5 / 15.5 |
| Single-ended, largest step within ±100 mV (mV) | 6.5 | 5.5 | 7.5 |
| Monotonic, both curves | yes | yes | yes |
| Known-answer search, worst error (mV) | 0.25 | 0.25 | 0.25 |
| CPU time of the deck, both curves (s) | 524 | 570 | 514 |

The single-ended steps grow toward code 0, where the threshold lies more than 125 mV below ref and the input is driven below ground. The 15.5 mV step at fast lies between codes 0 and 1 at about -260 mV. Decisions with cal high followed the trim code alone in every checked cycle at all three corners.

The mismatch figures come from sampler_mismatch.sh (run folders runs/sampler_mismatch/CORNER), 32 seeds with 27 mV of threshold offset for one fin, falling as 1/sqrt(fins), on every sampler device. The residual row of the specification allows at most 12 mV.

| Figure | tt | slow | fast |
|--------|----|------|------|
| Worst residual offset (mV) | 6.25 | 5.25 | 6.25 |
| Residual range (mV) | -6.25 to -0.25 | -5.25 to +1.25 | -6.25 to -0.25 |
| Raw offset sigma at code 32 (mV) | 23.3 | 23.7 | 22.3 |
| Worst raw offset (mV) | -68.0 | -68.0 | -60.0 |
| Trim codes used | 22 to 46 | 19 to 49 | 24 to 43 |
| Seeds completed | 32 | 32 | 32 |
| CPU time, all seeds (s) | 216.9 | 214.2 | 231.3 |
| Load average on 8 cores during the run | 3.7 to 4.4 | 4.0 to 4.3 | 3.5 to 4.2 |

The raw offsets are resolved to 4 mV and the residuals to 0.25 mV. The raw sigma is about 23 mV, above the architecture's estimate of 18 mV, and the seeds used codes up to 17 steps from 32. The CPU time exceeds the 3 minute budget at every corner with the machine loaded by other simulations. A single seed took 3.9 CPU seconds at the lightest load seen, so an unloaded run is estimated near 135 seconds, which was not measured.

The planted fault tests/faults/sampler_trim_swap.patch swaps the varactor weights of bits 2 and 3. On a patched copy of the tree (runs/sampler/faultcopy) the same bench read a worst residual of 15.75 mV at every corner, the end of the residual search range, so that figure is a bound. Three seeds at tt, three at slow and four at fast ended above 12 mV (CPU time 214.1, 215.8 and 233.7 s).

## 4 Limits of these runs

ref carries one sampler here, while sixteen share it in the lane, so the kickback there is up to sixteen times the figure above. wire_scale = 2 was not run. The mismatch bench runs the sampler alone with ref on the Vref network, so it does not cover dq_rx's offset, and the range at the sampler input in the slice also depends on dq_rx's output common mode, which was not simulated here (125 mV was used).
