# dqs_rx skew at the slow corner

## 1 Failure

With 24-fin pairs and mirrors in the second stage and 800 ohm loads in the first, the worst even/odd skew over 32 seeds was 11.0 ps at the slow corner, against 10 ps (runs/rx/mm2/slow, benches/dqs_rx_mismatch.sh, transistors). The same receiver gave 7.5 ps at tt and 7.9 ps at fast. The skew sigma over the seeds was 5.2 ps at slow and 3.6 ps at tt.

## 2 Cause

An offset in the second stage reaches the pad divided by the gain of the first stage, which falls from 1.8 at tt to 1.3 at slow at a 125 mV common mode (DC sweeps in runs/rx/explore/dc_C13_tt and dc_C13_slow). The first stage's own offset is fixed by its 48-fin pair and does not depend on that gain.

## 3 Fix

Three changes were tried at slow over the same 32 seeds, in runs/rx/explore/mm_V*_slow. Each second-stage change scaled the tails and clamps with the pairs, so the mirror voltage stayed where it was.

| Trial | Worst skew (ps) | Delay (ps) |
|---|---|---|
| second stage at 32 fins | 10.28 | 14.22 |
| second stage at 40 fins | 9.80 | 14.53 |
| second stage at 32 fins, first-stage loads of 1 kohm, 8P/14N inverters | 8.40 | 14.92 |

The third was kept, because the larger loads raise the first stage's gain without loading it more. Its inverters were then set to 9P/15N to bring the rise and fall delays together at tt and slow. The first stage of dq_rx copies these loads.
