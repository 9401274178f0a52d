# Aggressor patterns

## 1 Design

AGG_A and AGG_B carry PRBS15 (x^15 + x^14 + 1), each LFSR loaded with its own seed. AGG_A starts one third of a period (10923 bits) into its sequence and AGG_B two thirds (21846 bits). The offset is part of the stimulus definition, so a seed names the same stream in every run.

## 2 Failure found

Every nonzero state of one LFSR lies on the same maximal sequence, so two seeds give the same stream shifted in time. With the default seeds 1 and 2 and no offset, AGG_B was AGG_A one bit ahead, and the unit test that expects the two streams to differ in many bits read only 98 of 300. The low-weight seed 1 also starts with 13 zeros and holds only 31 % ones over the first 275 bits, which would weaken the crosstalk on the first bursts. A first fix that started only AGG_B half a period in still read a cross-correlation of 0.36 within 8 UI of lag, because AGG_A kept the sparse start.

## 3 Fix and check

The start offsets move the two streams a third of a period apart and past the sparse start of a low-weight seed. The results over the 275 bits of a default run are given in the table below.

| Quantity | No offset | With offset |
|---|---|---|
| ones in AGG_A, seed 1 | 86 | 135 |
| ones in AGG_B, seed 2 | 86 | 135 |
| worst cross-correlation, lag -8 to 8 UI | 1.0 at 1 UI | 0.10 |

The stimulus test requires a worst cross-correlation under 0.2 and between 110 and 165 ones in each stream.
