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

The close plays no part in the band. gate_band in the link model takes only the settled preamble, the check, the opening, the setup and the first gated edge, and unlike gate_slot it never asks whether the gate closes before the released strobe reads high. kg_params gate measures the close but stops when the gate has not closed by the time the released strobe reads high, or when the gate passes other than eight even and eight odd edges. A slip in the close logic therefore either leaves the band where it was or stops the bench.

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

With the polarity slip in Xcls the close is held off while the strobe is low, so after the eighth count the gate waits for the released strobe to read high. dqs_rx applies its idle offset only while gate_open is low, so with the gate still open the released strobe sits near the middle of the supply on both outputs (0.61 V on strobe and 0.52 V on strobe_b of 0.735 V at fast, 660 ps after the release). At slow and tt the strobe output had not reached half the supply when the run ended, 800 ps after the release, and at fast strobe_b stayed near 0.52 V, so the close was never let through. This is a real failure that leaves the gate open on the idle strobe, but the gate band bench reports it as a stop.

With the count taken from the wrong leg, the eighth rise of gstrobe comes on edge 14 while the strobe is high, and the close is held off until the strobe falls on edge 15. The deck measured eight even and eight odd edges and a close 30 ps after the last odd edge (86 ps without the slip), so the band did not move. The decode on the wrong bit fires at a count of 3, and the close after the fourth odd edge cuts the burst in half.

A slip that delays the opening cannot close the band either, for the reason given in section 2. The deck's own open time must lie within 250 ps of the slot, and the band falls below 250 ps only when the measured enable comes later than about 266 ps (slow) to 273 ps (fast) after the slot, while the opening itself stays earlier than 250 ps. These figures are estimated from the recorded parameter files and were not run. A slip that only loads or slows the gate moves this by a factor of about 1.8 between fast and slow, A slip of one clk4g half-cycle (125 ps) would leave a band near 340 ps at slow, and a full cycle puts the opening beyond 250 ps. Neither was run.

## 4 Status

No planted fault on the gate band bench was added, and the delay-line exit load fault stays on the blocks bench. The slips were run through the bench script at the header temperature of each corner, not through signoff over three temperatures, because every slip either stopped the bench or left the band unchanged at the first corner run.

Two changes would give the gate band bench a clean catch. The first takes the preamble and the gated edges from a run with the gate forced open, and the check, opening and setup from a separate opening. The second lets kg_params record a close that comes after the released strobe reads high as a key instead of stopping, and makes gate_band drop every open time whose close falls after the release, so that the polarity slip in Xcls would give a band of 0 ps. Both are changes to kg_params and the link model, and neither was made here.
