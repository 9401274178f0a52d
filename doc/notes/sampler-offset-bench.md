# Sampler offset testbench operating point

## 1 Failure

The offset testbench (sampler_offset.sp) stopped at its first operating point at the fast corner with "timestep too small" on the clock input node, while tt and slow ran.

## 2 Cause

The cause was not isolated. The search registers are capacitors fed only by behavioural current sources and 1 Tohm leak resistors, and the operating point converges once every node has a shunt.

## 3 Fix

The deck sets `.option rshunt=1e12`, which puts a shunt on every node. The known-answer search in the same run still returns the planted offsets within 0.125 mV.
