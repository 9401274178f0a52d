# dq_rx gain over corners

## 1 Failure

The first second stage was a plain PMOS pair with 2 kohm loads on the shared first stage. Its gain followed the bias current and the pair's gm/I over the corners, so the gain from the pad to outp - outn, taken from ±10 mV steps about Vref in a step testbench with two sampler loads (runs/dq/proto, option A, transistors), was 3.19 at tt, 1.67 at slow and 5.38 at fast. The first stage alone gave 2.14, 1.50 and 2.81.

At fast that gain multiplies dq_rx's own offset (about 5.5 mV rms at the pad from the first stage) to about 30 mV rms at the sampler input. With the sampler's 22 mV rms the combined offset is near 39 mV rms, and the sampler's trim range of ±172 mV at fast covers only 4.4 sigma against the 5 that the design review asks for (LR13).

## 2 Cause

A resistor-loaded pair in moderate inversion has a gain of gm R, and gm rises with the current and falls with temperature. Both stages run from one mirror of a resistor-set bias, so at fast their gains rise together and at slow they fall together.

## 3 Fix

The second stage carries a 1 kohm source resistor on each side of its pair, fed from one 16-fin tail, with 2 kohm loads. Its gain then leans on the ratio of its loads to the source resistors, which rscale does not move, and the spread comes mostly from the first stage. The same testbench gave 2.33, 1.40 and 3.39 in total (option E). Separate tails with a resistor between the sources were rejected without a run, because the tail mismatch would turn into an offset of its own. An 8-fin LVT tail has about 9.5 mV of threshold spread, which would move each side's current by several percent.

The first stage was later replaced by the strobe receiver's revised one (48-fin tail, 800 ohm loads), and with the same second stage the testbench gave 1.94, 1.19 and 2.81 (runs/dq/proto, G_new). Two lighter second stages were also tried (options J and K2, 8-fin tail with 2 kohm and 1.5 kohm source resistors) for the energy budget and the trim coverage. Neither was kept (dq_rx-energy.md, dq_rx-trim-coverage.md).
