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

## 4 Status

No planted fault on the gate band bench was added, and the delay-line exit load fault stays on the blocks bench. The bound of section 2 would not hold if the gate keys did not all depend on one opening in the deck, for example with the preamble and gated edges taken from a run with the gate forced open, and the check, opening and setup from a separate opening. That needs a change to kg_params as well as to the deck.
