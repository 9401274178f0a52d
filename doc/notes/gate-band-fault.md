# Gate band under a planted circuit fault

## 1 Problem

The planted fault that must move a model row reruns the whole blocks bench at three corners, because it loads the delay line's exit node and is caught by the timing margin. A fault on the gate band bench would cost a few CPU minutes in all, but it must bring gate.band_ps below 250 ps with a clean figure at every corner and temperature, because signoff counts a bench that stops as a crash and not as a catch. A slip in a cell that other work does not change (the pad, or the output of dqs_rx) was looked for first.

## 2 Why the gate band deck limits such a fault

model_strobe.sp opens the gate once, in slot 0, and kg_params takes every gate key from that opening. The deck only measures when its own opening is legal: the strobe must read low at the check, and the gate must open, with its strobe gates enabled, before the first gated edge. The model's band is the run of open times from the settled preamble plus the retiming (open less check) up to the first gated edge less the setup. The deck's own open time therefore lies inside the band, and a fault that moves one end of the band stops the deck before the band gets narrower than the distance from the deck's open time to the other end.

The distances are given in the table below, from the recorded parameter files (tests/cases/model, transistors, each corner at its own temperature), with the check 60 ps before beat 0 leaves the DRAM.

| Corner | Check less settled preamble (ps) | First gated edge less open time (ps) | Band (ps) |
|---|---|---|---|
| tt | 224 | 260 | 480 |
| slow | 210 | 252 | 455 |
| fast | 230 | 264 | 490 |

A slip in the pad or in dqs_rx moves the preamble end, because the first gated edge cannot come earlier than the strobe itself. Such a fault stops the deck before the band falls below the second column, which exceeds 250 ps at every corner, so no such slip can be caught cleanly on this deck. A slip inside the gate that delays its opening or the enable of its strobe gates narrows the band towards the first column, and it reads below 250 ps only inside a window of 20 to 40 ps of added delay. That window is a narrow target for a slip that must hold at three corners and three temperatures.

Until the change in section 4 the close played no part in the band. gate_band in the link model took only the settled preamble, the check, the opening, the setup and the first gated edge, and unlike gate_slot it never asked whether the gate closes before the strobe release. kg_params gate stopped when the gate had not closed by the time the released strobe read high, or when the gate passed other than eight even and eight odd edges. A slip in the close logic therefore either left the band where it was or stopped the bench.

## 3 Slips tried

Each slip was run on the deck without the delay line at tt unless the folder names another corner, then through kg_params gate and kg_model band (runs/fault, transistors and model).

| Run folder | Slip | Result |
|---|---|---|
| c1 | dqs_rx strobe output NMOS at 1 fin instead of 15 | the gate does not open after the slot and kg_params stops |
| c2 | 15 fF in place of the 0.15 fF wire on dqs_rx's strobe output | band 435 ps against 480 ps |
| c3 | pad weak leg at 10 ohm instead of 10 kohm | kg_params finds fewer than eight rising and eight falling pad crossings after beat 0 and stops |
| g1 | 30 fF on gate_closed inside dqs_gate | band 225 ps, with the opening 179 ps after the slot and the setup 115 ps, close to the deck's own limit |
| g1_fast | the same | band 325 ps, not caught |
| g1_slow | the same | the gate does not open within 250 ps of the slot and kg_params stops |

Slips in the close logic of dqs_gate were then run on a copy of the tree with the slip applied, through benches/read_slice.sh gate at each corner's header temperature (runs/fault, transistors and model). The results are listed in the table below, with the CPU seconds of the ngspice run of model_strobe.sp.

| Run folder | Corner | Slip in dqs_gate | Result | CPU (s) |
|---|---|---|---|---|
| base_slow | slow, 110 C | none | band 455 ps | 39.8 |
| base_tt | tt, 25 C | none | band 465 ps | 51.5 |
| base_fast | fast, -40 C | none | band 475 ps | 50.2 |
| xcls_slow | slow, 110 C | Xcls takes strobe_b in place of strobe | the gate never closes and kg_params stops | 41.1 |
| xcls_tt | tt, 25 C | the same | the gate never closes and kg_params stops | 61.8 |
| xcls_fast | fast, -40 C | the same | the gate never closes and kg_params stops | 67.6 |
| leg_slow | slow, 110 C | Xtpo counts on gstrobe in place of gstrobe_b | band 455 ps, not caught | 69.0 |
| decode_slow | slow, 110 C | Xc7b takes count1 in place of count2 | four even and four odd gated edges, and kg_params stops | 61.7 |

With the polarity slip in Xcls the close is held off while the strobe is low, so after the eighth count the gate waits for the released strobe to read high. dqs_rx applies its idle offset only while gate_open is low, so with the gate still open the released strobe sits near the middle of the supply on both outputs (0.61 V on strobe and 0.52 V on strobe_b of 0.735 V at fast, 660 ps after the release). When the run ended, 800 ps after the release, strobe_b still read above half the supply at every corner (0.43 V of 0.665 V at slow, 0.47 V of 0.70 V at tt and 0.51 V of 0.735 V at fast), so the close was not let through. This is a real failure that leaves the gate open on the idle strobe, but the gate band bench reports it as a stop.

With the count taken from the wrong leg, the eighth rise of gstrobe comes on edge 14 while the strobe is high, and the close is held off until the strobe falls on edge 15. The deck measured eight even and eight odd edges and a close 30 ps after the last odd edge (86 ps without the slip), so the band did not move. The decode on the wrong bit fires at a count of 3, and the close after the fourth odd edge cuts the burst in half.

A slip that delays the opening cannot close the band either, for the reason given in section 2. The deck's own open time must lie within 250 ps of the slot, and the band falls below 250 ps only when the measured enable comes later than about 266 ps (slow) to 273 ps (fast) after the slot, while the opening itself stays earlier than 250 ps. These figures are estimated from the recorded parameter files and were not run. A slip that only loads or slows the gate moves this by a factor of about 1.8 between fast and slow, A slip of one clk4g half-cycle (125 ps) would leave a band near 340 ps at slow, and a full cycle puts the opening beyond 250 ps. Neither was run.

## 4 Close in the band

The architecture defines the band by its opening and requires the gate to close inside the postamble, so the model now applies both. kg_params gate records the fall of gate_open after the eighth rise of gstrobe_b as before. When gate_open is still high at the end of the run, it writes gate_close_ps as never, with a note line, instead of stopping. release_high_ps is then taken with the gate open, and it is also written as never when the released strobe does not read high before the end of the run. Every other failure to measure still stops kg_params, and a gate_on that falls before the eighth rise and ends low is one of them. The parameter reader accepts never on these two keys only.

gate_band times the close as gate_slot does, gate_close_ps after gated edge 15, and keeps no open time when that close comes after the strobe release of any burst (beat 0 plus 2375 ps). Every open time inside the preamble window counts the same eight rises, so the close either leaves the band unchanged or empties it. A close that never came gives a band of 0 ps. The unit tests hold a known answer on each side of the release at four strobe phases, a parameter file with never read back, and a garbled never that fails.

## 5 Planted fault

tests/faults/gate_close_polarity.patch plants the Xcls slip of section 3 and is listed in the sign-off configuration with fails = "spec:gate_band", in place of the delay-line exit load fault. It was applied to a copy of the tracked files (runs/fault/tree_pol) and run through benches/read_slice.sh gate one corner at a time. The results are listed in the table below (transistors for the deck, model for the band). The CPU minutes are those that the script prints for the whole run, and model_strobe_cpu_s is the ngspice run alone.

| Run folder | Corner | Tree | gate_close_ps | release_high_ps | band_ps | model_strobe_cpu_s | CPU (min) |
|---|---|---|---|---|---|---|---|
| pol_slow | slow, 110 C | patched | never | 783.9 | 0.0 | 54.80 | 0.91 |
| pol_tt | tt, 25 C | patched | never | 566.8 | 0.0 | 54.07 | 0.90 |
| pol_fast | fast, -40 C | patched | never | 441.5 | 0.0 | 59.03 | 0.98 |
| pol_slow_m40 | slow, -40 C | patched | never | never | 0.0 | 63.10 | 1.05 |
| fix_slow | slow, 110 C | unpatched | 85.8 | 301.3 | 455.0 | 63.22 | 1.05 |

In every patched run the gate stayed open on the idle strobe, and release_high_ps was taken with the gate open. Where the strobe read high it came at 441 to 784 ps, against 292 to 337 ps with the gate closed in the recorded parameter files, and at slow and -40 C it did not read high before the run ended. The unpatched deck at slow and 110 C reads the same 455 ps as before the change (base_slow), with the count close 186.1 ps ahead of the release in the worst burst.

## 6 Status

The fault was run through the bench script, not through signoff, at each corner's header temperature and at slow and -40 C. It was not run at the other temperatures that signoff covers. The delay-line exit load patch was removed with its entry.
