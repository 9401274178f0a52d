# dq_rx supply current

## 1 Failure

The architecture's energy budget gives dq_rx about 400 µA at 0.7 V for its two stages (0.04 pJ/bit at 8 Gb/s). With the strobe receiver's first first stage, dq_rx drew 502 µA at tt, 391 µA at slow and 658 µA at fast in its testbench (dq_rx_tb.sp, run folders runs/dq/tb1_CORNER, transistors, averaged over one PRBS7 period). With the revised first stage it draws 648 µA at tt (runs/dq/final_tb_CORNER).

## 2 Cause

The first stage must be built exactly like dqs_rx's, and dqs_rx spends its current there to meet its own delay and skew rows. The first version of that stage took about 360 µA at tt with its bias, and the revised one about 505 µA (a 460 µA tail and 45 µA of bias). The second stage takes about 150 µA at tt.

## 3 Attempts

The table below lists the second stages that were tried with the first version of the first stage. Each figure comes from transistors.

| Second stage | Current at tt (µA) | Combined offset ratio at tt | Run folders |
|---|---|---|---|
| 16-fin tail, 1 kohm source resistors, 2 kohm loads, 4 fF | 502 | 4.93 | runs/dq/tb1_tt, mm_tt |
| 8-fin tail, 2 kohm source resistors, 2.5 kohm loads, 2 fF | 433 | 4.95 | runs/dq/tb2_tt, mm2_tt |
| 8-fin tail, 1.5 kohm source resistors, 3 kohm loads, 1.5 fF | 435 | 4.59 | runs/dq/tb3_tt, mm3_tt |

The third stage met the gain and saved 67 µA, but the higher load resistance raised the sampler's own offset behind it, and the trim coverage fell from 4.93 to 4.59 with the same seeds. The second kept the coverage only by giving up a third of the gain. The first one stays.

The energy line is therefore not met, and it cannot be met while the first stage alone draws more than the whole budget. At 648 µA the figure is 0.057 pJ/bit a DQ at 8 Gb/s, and the slice stays far below the specification's 0.6 pJ/bit. A cut has to start in dqs_rx's first stage.
