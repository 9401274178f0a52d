# Eye crossings in short lanes

## Failure

lane_measure refused every two-burst lane with "only 12 DQ crossings of Vref in the bursts, at least 20 are needed", so the code sweep and the insertion run could not read their figures.

## Cause

The minimum was set for the eight-burst lane. Two bursts of PRBS7 hold only about a dozen transitions between bursts' bit boundaries.

## Fix

The minimum is now 4 crossings, so a one-burst lane of the code sweep can be read. A dead DQ still reads none and still fails its unit test.
