# Lane CPU budget

## 1 Cost of the lane

The transient lane costs device evaluations, that is devices times Newton iterations, and the matrix work adds little (doc/notes/lane-run-time.md). About 90% of the simulated time runs at the 2 ps step ceiling, and most of the other time points follow the stimulus breakpoints, so the time points grow with the simulated time at about 585 a nanosecond. A point takes about 3.5 iterations.

The device count of the lane by block is given in the table below, from the expanded netlist of the cells at the start of this work (runs/lane/probe).

| Block | First lane | Trimmed lane |
|---|---|---|
| strobe_delay | 880 | 880 |
| dqs_gate | 720 | 720 |
| deser4, two | 256 | 256 |
| word_clock | 66 | 66 |
| sampler and capture latch, victim | 142 | 142 |
| dqs_rx, pads, FIFO loads | 42 | 42 |
| Other seven DQs | 994 (full samplers and latches) | 294 (stand-ins) |
| Total | 3,100 | 2,400 |

## 2 Cuts

Two cuts were made. The fourteen dummy samplers and capture latches became sampler stand-ins (doc/notes/lane-stand-in.md), and the plan became eight bursts with a first beat at 2.25 ns, reads 3 word clocks apart except before burst 4 (4 word clocks), and a stop 500 ps after the last strobe release, 27.1 ns in all against 34.4 ns. Bursts 0 and 4 follow a released strobe (doc/notes/measure-lane.md, section 2.1). The step ceiling stays at 2 ps and the stimulus keeps its breakpoints, because every other setting tried stopped or reached a false state (doc/notes/lane-time-step.md).

Each cut was compared with the untrimmed deck on a piece of the same traffic: the first three bursts, the same bits and the same aggressor slots, at tt, with the cells at the start of this work. Three bursts hold 22 eye crossings and 48 sampler clock edges, which is a fair but not a full comparison. The table below gives the figures from transistors. A_old3 and B_old3 ran before the Vref start was fixed (doc/notes/lane-vref-start.md), R0 and R2 after it.

| Run folder (runs/lane) | Deck | Plan | eye_width_ui | eye_centre_offset_ps | sampling_left_ps | sampling_right_ps |
|---|---|---|---|---|---|---|
| A_old3 | first lane | 3 ns first beat, 4 ns spacing, 1 ns tail, continuous aggressors | 0.7359 | 9.46 | 56.97 | 35.34 |
| B_old3 | stand-ins | same | 0.7359 | 9.47 | 56.98 | 35.33 |
| R0 | first lane, Vref started | same, slotted aggressors | 0.6722 | 10.10 | 50.42 | 31.72 |
| R2 | stand-ins, Vref started | 2.25 ns first beat, 3 ns spacing, 500 ps tail | 0.6786 | 10.01 | 50.42 | 31.78 |

The stand-ins moved every figure by 0.01 ps or less. Both cuts together moved the eye width by 0.8 ps (0.0064 UI) and the sampling point by 0.1 ps or less. The bit errors, captures, gate margins, strobe paths and energy stayed within 0.15 ps and 1%, and the word hold moved by 1.0 ps. The channel delay, the median delay of the first strobe edge that lane_measure takes as its time reference, moved by 1.35 ps, because bursts 1 and 2 now follow 125 ps of released strobe instead of 1125 ps. A shorter tail cannot move any figure, since every event that lane_measure reads ends when the last strobe release crosses half its level, which came 258 ps before the stop at tt and 267 ps at slow in the full lanes below.

## 3 CPU time

CPU seconds are user time of the ngspice process on this machine, which other jobs shared, and repeated runs of one deck differed by up to 5%. The three-burst pieces are given in the table below.

| Run folder (runs/lane) | Simulated ns | Devices | Time points | Iterations | CPU s |
|---|---|---|---|---|---|
| A_old3 | 14.375 | 3,100 | 8,374 | 28,990 | 1,098 |
| B_old3 | 14.375 | 2,400 | 8,378 | 29,184 | 803 |
| R0 | 14.375 | 3,100 | 8,388 | 28,918 | 1,171 |
| R2 | 11.125 | 2,400 | 6,525 | 23,428 | 763 |
| S_R0, slow | 14.375 | 3,100 | 8,388 | 27,602 | 1,221 |
| S_R2, slow | 11.125 | 2,400 | 6,525 | 22,158 | 737 |

The stand-ins cut the cost of an iteration by 27%, close to the device count, and the plan cut the time points by 22%. The same pair at the slow corner (S_R0 and S_R2) moved the eye width by 0.8 ps and the sampling point by 0.2 ps or less, and both lost the same two bits.

The full eight-burst lane on the trimmed deck, with the cells at the start of this work and the stand-in that matched their sampler, was run once at tt and once at slow with `benches/read_slice.sh lane --insertion` (run folders runs/lane/final_tt and final_slow). The parts of its CPU time are given in the table below.

| Corner | Simulated ns | Time points | Iterations | ngspice s | lane_measure s | set-up s |
|---|---|---|---|---|---|---|
| tt | 27.125 | 15,881 | 57,973 | 1,928 | 0.13 | 0.05 |
| slow | 27.125 | 15,874 | 54,462 | 1,848 | 0.16 | 0.04 |

The lane's blocks part is not built yet, so none was measured. The stand-in match bench that proves the stand-ins costs about 18 CPU seconds a corner. At R0's rate the untrimmed deck would have taken about 46 CPU minutes for its 34.4 ns on this machine, an estimate that was not run.

## 4 Budget

The budget of the architecture, section 4, allows 15 CPU minutes a corner for the lane bench with its blocks and model, and about 8 to 10 of them were meant for the lane transient. The trimmed lane transient takes 32 minutes at tt and 31 at slow, so the budget is not met.

The lane's own levers are spent. Eight bursts of BL16 at the 3 word clock read spacing need 27 ns, about 15,900 time points at the 2 ps ceiling. The strobe path holds 1,600 of the 2,400 devices (strobe_delay 880, dqs_gate 720), and an iteration costs about 33 ms. A 10-minute lane would need about a third of the device evaluations. The levers left are outside the lane deck and were not tried here:

- a step ceiling of 4 ps, which stopped in the channel's last segments (doc/notes/lane-time-step.md) and would remove about 40% of the time points if the channel and the gate ran at it,
- fewer devices in strobe_delay and dqs_gate, whose device counts the lane pays at every time point,
- the seven other DQs as two stand-ins of four and three times the fins, about 210 devices (9%) fewer, which needs the match bench to cover that scaling.

## 5 Sign-off run and the delay table

The clean-clone CI run of commit a99e5ab printed the CPU minutes of every command bench (README, CPU time). The lane bench took 35 to 36 CPU minutes a corner and the blocks bench 41 to 50, of which the two halves of the delay table take about 33 at slow. The whole run took 305 CPU minutes and 56 minutes on 8 cores, with two other lane runs on the machine for most of it.

The delay table was tried at other settings on one half (codes 64 to 127) at slow, each against the same half at 750 ps a code and a 2 ps ceiling (988 CPU seconds, run folder runs/me/dt750). The results are given in the table below, from transistors.

| Run folder (runs/me) | Setting | CPU s | Largest change of a delay |
|---|---|---|---|
| dt500 | 500 ps a code | 692 | 0.43 ps, and the last odd edge fell past the stop time |
| dt750c4 | 4 ps ceiling | 812 | 2.63 ps |

Neither was taken, because a step of the table is 2 to 4 ps. The lane itself was run once more with a 4 ps ceiling and the word_clk load on a copy of this tree (runs/me/t4). It ran to its end at tt in 1,523 CPU seconds (against 1,928 at 2 ps) with 0 errors, and at slow in 1,466 seconds with 4 errors, and it stopped at 0.22 ns at fast.
