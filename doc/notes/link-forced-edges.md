# Centre stage against the forced gate's spurious edges

## 1 Failure

On the link model the logic's centre stage ended in class 3 (no eye) at every code, so no later stage ran. The offset stage passed, because its ones count does not depend on beat alignment. The failure was met with kg_train on the synthetic tt and slow sets from `kg_model synth` (model, not transistors).

## 2 Cause

The offset and centre stages run with force_open high, and the logic issues each centre trial as two reads 3 clk apart, with about 17 clk cycles between trials. Between trials the DRAM releases the strobe. With the gate forced open, the model passes the released strobe's return to high as a spurious rising edge and the next preamble fall as a spurious falling edge (gate_forced). The deser4 and word_clock counters are cleared only by burst_start, which pulses on a gated opening and never on force_open, so each gap adds one even and one odd sampler edge.

The first word of every trial then held two decisions taken in the gap. With the aligned pattern it read 8'h54 or 8'h50 in place of 8'h55, because the released DQ decides low. Every later word was moved by two beats and straddled two bursts. The 8'h55 words still read right after that shift, but a PRBS7 word compared bit-aligned does not. kg_read_engine compared the first word and every PRBS7 word bit-aligned, so no code passed.

A copy of the harness that dropped the spurious edges (a scratch build, not part of the project) got through every stage on the synthetic sets once the word capture fault described in the note on word capture in the model was also worked around, which showed that the rest of the flow worked.

## 3 Fix

The fix belongs in the logic, because the forced gate's behaviour is that of the transistor gate (architecture, section 3, dqs_gate). kg_read_engine now starts each centre run with a lead-in read whose words are not scored, and compares the PRBS7 part of the centre stage self-synchronised, with its history loaded from the first two scored words. The aligned pattern still picks the lowest run, so beat n is still the one trained (design review, DR4). With these changes and the present harness, which passes the spurious edges as the model gives them, training passes every stage on the recorded and synthetic sets at slow and tt, and the logic bench reads no failure on any of them (section 7 of the note on the link loop).
