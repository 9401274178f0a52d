# Scan case with short_burst at every close

## Failure

The first version of the logic bench case scan_short_burst_alone ran the self-test twice on one trained slice, first as it was and then with short_burst raised at every close, and required the two margin scans to match. It passed at seed 1 on the recorded slow set but failed on the recorded tt set and the synthetic tt set with one changed scan point, and at seeds 2 and 8 on the recorded slow set with two. The logic was not at fault (model, not transistors, runs/logic_sets).

## Cause

The second self-test drew later values from the loop's seeded noise and met other aggressor bits, because its reads came later in the run. A scan point scores 2 gapped reads, 128 bits a phase, so a point near the edge of the eye, or a lone passing point beside it, passes or fails on the noise. Ignoring points at the edge of a run was tried and still failed at seeds 2 and 8, where the point that changed was a lone one.

## Fix

The case now trains two slices alike with the same seed and runs one self-test on each, the second with short_burst at every close. The flag changes neither the words nor the order of the reads before the gate sweep, so the two scans draw the same noise and must match bit for bit. The case passed at seeds 1 to 9 on the recorded slow and tt sets, and a copy of the logic that fails a scan point on short_burst still changed 12 points and failed it (runs/mut/scan).
