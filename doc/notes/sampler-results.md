# Sampler block results

## 1 Design

The sampler is a PMOS-input StrongARM comparator. A local clock inverter drives the 12-fin tail PMOS and four reset NMOS devices, so the clock pin carries only that inverter. While clk is low the integrating nodes (xq, xqb) and the outputs are pulled to 0 V, and q = qb = 0. On the rising clk edge the 8-fin input pair integrates onto xq and xqb, and the cross-coupled PMOS and NMOS pairs regenerate, so q rises when in > ref. q and qb drive the capture latch directly.

The offset trim is a capacitive DAC of binary-weighted PMOS varactors (1 to 32 fins) on the integrating nodes. Each bit moves its varactor from the xqb side to the xq side, and a fixed 1-fin pair balances code 32. Each bit node has a decoupling capacitor and drivers in proportion to its weight, as described in the note on trim monotonicity. With cal high, 2-fin series switches disconnect the pad and tie the in gate to ref.

## 2 Testbenches

Every deck uses a 4 GHz source through 100 ohm and two bench inverters for clk, the pad through 40 ohm, ref from 125 mV through 1 kohm with 2 pF on die, and the stand-in NOR SR capture latch as the load. Each run reached its stop time (kg_tend checked) and every measure was checked for success.

| Deck | Measures |
|------|----------|
| sampler_tb.sp | decision time at ±2, ±10 and ±50 mV, clock pin capacitance, energy per decision, kickback on ref |
| sampler_cal.sp | decisions with cal high and a 250 mV pad toggle, pad step seen at the gates, input switch delay |
| sampler_offset.sp | input-referred offset of all 64 codes by an 11-step successive approximation (0.125 mV resolution), with a known-answer search on an ideal comparator in the same run |

## 3 Results

The overdrive in sampler_tb.sp is in - ref at code 32, whose offset is -0.4 mV at tt and +0.1 mV at slow. Decision time is clk 50 % to q or qb 50 %.

| Figure | tt | slow | fast |
|--------|----|------|------|
| Decision at +2 / -2 mV (ps) | 29.8 / 30.2 | 39.1 / 40.4 | 23.0 / 23.1 |
| Decision at +10 / -10 mV (ps) | 27.1 / 26.9 | 35.6 / 35.5 | 20.9 / 20.7 |
| Decision at +50 / -50 mV (ps) | 24.3 / 23.4 | 31.7 / 30.7 | 18.9 / 18.1 |
| Clock pin capacitance (fF) | 0.31 | 0.27 | 0.37 |
| Clock 20-80 % rise at the pin (ps) | 24 | 39 | 14 |
| Energy per decision, sampler supply (fJ) | 4.3 | 3.8 | 5.2 |
| Clock pin energy per cycle (fJ) | 0.15 | 0.12 | 0.20 |
| Kickback on ref, one sampler, peak to peak (µV) | 127 | 109 | 155 |
| Input switch delay, pad to in gate (ps) | 1.9 | 4.3 | 0.9 |
| Pad 250 mV step seen at the gates with cal high (µV) | 13 | 77 | 0.3 |

The trim figures come from sampler_offset.sp. The LSB is the code-0 to code-63 span over 63.

| Figure | tt | slow | fast |
|--------|----|------|------|
| Offset at code 0 (mV) | -150.7 | -125.6 | -187.4 |
| Offset at code 32 (mV) | -0.4 | +0.1 | -0.4 |
| Offset at code 63 (mV) | +104.5 | +93.5 | +117.4 |
| Mean LSB (mV) | 4.05 | 3.48 | 4.84 |
| Smallest and largest step (mV) | 2.5 / 6.7 | 2.0 / 6.3 | 3.2 / 8.5 |
| Monotonic | yes | yes | yes |

The steps are largest near code 0, because lowering the in side's threshold needs less capacitance than raising it. Decisions with cal high followed the trim code alone in every checked cycle at all three corners.

## 4 Limits of these runs

The load is the stand-in capture latch, not the capture latch netlist. ref carries one sampler here, while sixteen share it in the lane, so the kickback there is up to sixteen times the figure above. No mismatch was run, and wire_scale = 2 was not run. The tt and slow sweeps ran before the deck gained `.option rshunt=1e12`, and only the fast sweep ran with it.
