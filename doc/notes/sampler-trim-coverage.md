# Sampler trim coverage with dq_rx in front

## 1 Failure

The sampler's 6-bit trim must cover 5 sigma of the combined offset of dq_rx and the sampler at every corner (design review, LR13). The combined loop (dq_rx_mismatch.sh, 32 seeds, transistors) read 5.12, 4.82 and 5.74 at tt, slow and fast, against a trim range typed into the bench from the sampler's offset testbench at a 125 mV common mode (dq_rx-trim-coverage.md).

When the bench was made to measure the range itself, the figure at slow fell further. With the sampler held at code 0 and code 63 behind an unshifted dq_rx, the trim cancelled -154.6 and +102.9 mV at the pad at slow, and -84.6 and +67.9 mV at tt (runs/sampler2/base, transistors). Against the pad-referred offset sigma of the earlier seeds that is a ratio of about 4.5 at slow and 4.6 at tt.

## 2 Cause

Two effects made the typed-in range optimistic. dq_rx drives the sampler at about 0.14 V through its 2 kohm loads, and at that common mode the sampler's own range is smaller (outp - outn of -118.8 / +114.5 mV at the ends at slow, against -133.75 / +129.75 mV at 125 mV). dq_rx also compresses at the large pad swings that the range ends need, and more for a pad below Vref, so the range at the pad is lopsided.

The sampler's own offset was the larger share of the combined offset. Fixed-code runs with one sampler device shifted by its 1-sigma threshold mismatch (runs/sampler2/sens, slow, transistors) gave these pad-referred offsets per device pair: input pair 11.3 mV, latch PMOS 12.0 mV, latch NMOS 4.2 mV and xq reset 1.4 mV. The q reset, the in switch and the varactors of bits 0, 4 and 5 that were tried each gave under 1 mV. The 4-fin latch PMOS therefore counted as much as the 8-fin input pair.

## 3 Screening

Each candidate was run at slow with the cells held at codes 0, 32 and 63, and with the input pair, latch PMOS and latch NMOS each shifted by 1 sigma at code 32 (runs/sampler2/var/NAME/slow, about 60 CPU seconds each, transistors). The estimated sigma at the pad adds those three pairs, 2 mV for the rest and 7 mV for dq_rx. It reads lower than the 32-seed figures, so only its change between candidates was used.

| Candidate | Pad at code 0 / 63 (mV) | outp - outn at code 0 / 63 (mV) | Estimated sigma (mV) | Estimated ratio |
|---|---|---|---|---|
| Sampler as it was | -154.6 / +102.9 | -118.8 / +114.5 | 18.3 | 5.62 |
| Latch PMOS 8 fins | -147.6 / +99.4 | -116.2 / +111.3 | 16.4 | 6.05 |
| Latch PMOS 8 fins, latch NMOS 4 fins | -146.4 / +99.4 | -115.8 / +111.3 | 16.7 | 5.97 |
| Latch PMOS 16 fins | -144.1 / +96.9 | -114.9 / +109.0 | 16.2 | 5.99 |
| Latch PMOS 8 fins, input pair 16 fins, tail 40 fins | -85.4 / +68.1 | -82.6 / +79.3 | 13.8 | 4.95 |
| Latch PMOS 8 fins, tail 28 fins | -148.1 / +99.6 | -116.4 / +111.5 | 16.3 | 6.10 |
| Latch PMOS 8 fins, varactors and bit drivers doubled | -187.6 / +113.4 | -129.0 / +123.4 | 16.2 | 6.98 |

A larger input pair loads the integrating nodes and lowers the pair's overdrive, so it cost more range than it saved in offset. A wider tail gave almost nothing, as before (sampler-trim-range.md). A latch PMOS beyond 8 fins shifted the offset onto the latch NMOS.

## 4 Attempt 1

The latch PMOS went from 4 to 8 fins, and every varactor and trim bit driver was doubled (2 to 64 fins, the fixed pair 2 fins, drivers still one fin per two varactor fins). The tail, input pair, resets and clock inverter are unchanged, so the clock pin load is unchanged and benches/stand_in/sampler_clk_load.sp stays as it was. benches/stand_in/sampler_load.sp follows the new latch PMOS and the 64-fin varactor groups.

The figures below come from transistors, dq_rx_mismatch.sh with two seeds side by side (run folders runs/sampler2/mm/CORNER). The ratio is the smaller pad end of the trim range over the sigma of the raw pad offsets, both referred to the sampler input by the unshifted dq_rx's DC gain. outp - outn at the range ends is also printed, and its smaller end over the same sigma is given as a check.

| Figure | tt | slow | fast |
|---|---|---|---|
| Trim range at the pad, code 0 / 63 (mV) | -105.37 / +78.62 | -187.62 / +113.38 | -77.37 / +61.37 |
| outp - outn at code 0 / 63 (mV) | -151.85 / +146.18 | -128.98 / +123.36 | -173.79 / +166.84 |
| DC gain of the unshifted dq_rx | 1.938 | 1.180 | 2.799 |
| Trim range at the sampler input (mV) | 152.38 | 133.80 | 171.76 |
| Combined offset at the sampler input, rms (mV) | 25.95 | 24.39 | 28.72 |
| Trim range over that rms, at least 5 (dq_rx_trim_ratio) | 5.87 | 5.48 | 5.98 |
| outp - outn end over that rms | 5.63 | 5.06 | 5.81 |
| Worst residual at the pad (mV) | -2.625 | -3.625 | -2.375 |
| Trim codes used | 21 to 42 | 21 to 42 | 21 to 42 |
| CPU time, 34 runs (s) | 376.2 | 335.1 | 349.2 |

The sampler's own benches were rerun on the same cell (transistors, run folders under runs/sampler2). Every run reached its stop time and passed its own checks. The offset testbench drives in and ref in opposite directions at a 125 mV common mode, so its differential range is wider than the range seen behind dq_rx above.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Worst residual offset, 32 seeds, sampler_mismatch.sh (mV) | 12 | 5.75 | 4.75 | 6.75 |
| Raw offset sigma of the sampler alone (mV) | | 20.1 | 20.8 | 18.7 |
| Decision at +10 / -10 mV, sampler_tb.sp (ps) | 60 at slow | 40.4 / 40.0 | 52.0 / 51.7 | 31.2 / 30.8 |
| Clock pin capacitance (fF) | | 0.31 | 0.27 | 0.37 |
| Differential offset at code 0 / 63, sampler_offset.sp (mV) | | -168.75 / +162.75 | -144.25 / +138.75 | -198.25 / +192.75 |
| Differential smallest and largest step (mV) | | 4.5 / 6.0 | 3.0 / 6.0 | 5.5 / 7.0 |
| Monotonic, both curves | yes | yes | yes | yes |
| Stand-in match, read_slice.sh stand_in (%) | 5 | 0.01 | 0.01 | 0.01 |

The CPU times were 151.6, 160.0 and 155.6 s for the 32 sampler seeds, 515.6, 469.0 and 465.4 s for the offset testbench, and 13.5, 15.7 and 16.8 s for the stand-in match, at tt, slow and fast.

The planted fault tests/faults/sampler_trim_swap.patch was regenerated for the doubled weights (it now swaps the 8-fin and 16-fin varactors of bits 2 and 3) and applies to the cell. On a patched copy of the tree (runs/sampler2/faultcopy) the sampler bench read a worst residual of 15.75 mV at tt and at slow, the end of its search range, with three and two seeds above 12 mV (172.4 and 180.9 CPU seconds). The fault was not run at fast.

Attempt 1 meets the ratio of 5 at every corner, so no second attempt was made.

## 5 Caveats

A 32-seed sigma carries about 13% of sampling error, so a ratio of 5.48 shows coverage with a small margin, not proof of it. The device count of both cells did not change, so every seed draws the same standard normal numbers as in the earlier runs, and only the resized devices get smaller shifts.

The combined bench now costs 34 runs a corner, and at tt it took 376 CPU seconds against about 360 before, with the machine shared by other simulations. The range runs carry their own known answer (an ideal comparator held at the same code must read its planted offset within 0.125 mV), but the script's parsing of the range lines has no unit test of its own. The stand-in match reads 0.01% because the clock devices did not change and the load match bench sees the sampler's input only through dq_rx.
