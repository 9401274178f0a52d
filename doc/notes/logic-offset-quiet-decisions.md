# Offset stage left trims at code 0 with quiet decisions

## Failure

The logic bench case offset_quiet_decisions trains over 8 seeds of random offsets (dq_rx 9.5 mV rms at the pad, each sampler 18 mV rms at its input) with the decision noise of the link model set to 0 and to 0.5 mV rms at the pad, and counts the samplers left beyond 12 mV at their input. On the recorded slow parameter file (model, not transistors) it found 128 of 128 samplers beyond 12 mV at 0 mV, the worst at 187 mV with every trim at code 0, and 47 of 128 at 0.5 mV. None of the 16 trainings completed, because the centre stage found no eye.

## Cause

kg_trainer kept a best code and best gap for every sampler and replaced them only when a measurement's ones count lay strictly closer to 32 than the best so far. The range-end check at code 0 reads 64 ones (gap 32) and is recorded first. When every later measurement reads 0 or 64 ones, which is what a sampler does when its noise is small against the trim step (5 mV at the sampler input), no measurement is strictly closer, and the last step of the successive approximation loaded code 0 and discarded the search. The stage still passed, with the sampler at the end of its trim range. The model had always added 2 mV rms at the pad to every decision, which gives counts between 0 and 64 near the threshold, and the sampler bench trims each seed with its own binary search, so neither showed it. 2 mV rms is an assumption of the timing-margin estimate, not a floor on a sampler's noise.

## Fix

A tie now goes to the later measurement. With counts of only 0 or 64 the stage keeps the search's last code, which lies next to the transition, and with noise it still keeps the code whose count lies nearest 32. offset_quiet_decisions then found 0 of 128 samplers beyond 12 mV at both noise levels on the slow file (worst 4.06 mV at 0 mV and 2.79 mV at 0.5 mV, 8 of 8 trainings done at each), and likewise on the tt and fast files (worst 4.87 and 5.86 mV). trim_out_of_range still ends in class 2. The trained codes on the recorded files did not move, and the logic bench passed all 27 cases on the slow, tt and fast files.
