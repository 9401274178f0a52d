# dqs_rx mismatch and the skew between the phases

## 1 Bench

benches/dqs_rx_mismatch.sh runs benches/dqs_rx_mismatch.sp twice at its corner and prints the figures of section 4. The strobe is the channel's own. The bench DRAM model (40 ohm LVSTL, 30 ps edges) drives DQS_T and DQS_C through the five-line coupled channel into pad_odt with the termination on. At the DRAM the strobe is released for 300 ps (the supplies ramp in the first 100 ps), held in the 2 tCK static preamble, toggled for 4 tCK and then held low for the postamble. The run stops 150 ps after the last falling edge reaches the pad, because nothing later can move a measured edge. AGG_A, AGG_B and the DQ are driven low throughout, so the skew is the receiver's own and carries no crosstalk pattern. The model adds crosstalk from the channel's pulse responses.

The two runs differ only in their receivers and loads, as listed below.

| Run | Pads | Receivers | Next stage |
|---|---|---|---|
| nominal | one pair | one, unshifted | cells/dqs_gate.sp held open |
| seeds | one pair shared by all | one unshifted and one shifted copy per seed | open_gate_inputs, a copy of the gate's strobe inputs |

In the nominal run force_open is tied high through 1 kohm, and clk4g, open_req, ph0 to ph2, rst and last_odd are tied low through 1 kohm each. A whole dqs_gate costs about thirty times a receiver, because of its flops, so the seed run loads each receiver with open_gate_inputs instead. It holds the five gates of dqs_gate that strobe and strobe_b drive (Xgs, Xgsb, Xoset, Xde, Xdo), at their sizes and at the levels they see while the gate is held open, with the slot muxes taken low. In both runs each gated output drives a 4-fin SLVT inverter (delay_line_input), which is the load that the gate's output NOR is sized for. It stands for the first stage of the delay line.

The unshifted receiver of the seed run must agree with the nominal run within 1 ps in each phase's delay and within 0.5 ps in skew, or the script fails. This holds the stand-in to the real gate, and it also covers the 33 receivers on one pad pair, which slowed the pad's slope by about 3.5% in a trial at tt without the gate (run folder runs/rx/try2). The skew hardly depends on that load. At tt, seed 1 run alone beside the unshifted receiver (runs/rx/check1) gave -2.30 ps, and -2.31 ps with all 32 seeds on the pads.

The instance lines are written from the port names of the dqs_rx and dqs_gate subcircuits, so a reordered port list needs no edit. The receiver's known ports are dqs_t, dqs_c, gate_open, strobe, strobe_b, vdd and vss, and the gate's are those of the architecture's block table. A receiver with a gate_open port gets the real gate's gate_open in the nominal run and a 1 kohm tie to vdd in the seed run. A port that the bench does not know fails the run. A dqs_rx that instantiates subcircuits also fails it, because kg_mismatch shifts only the devices of the subcircuit that it is given.

## 2 Mismatch

Each seed N from 1 to 32 gets a copy of dqs_rx made by `kg_mismatch --seed N --subckt dqs_rx`, at 27 mV for one fin, renamed dqs_rx_sN. Every device of the receiver is shifted: bias, tails, input pairs, mirrors, output inverters and the cross-coupled pair. The draws are the same as kg_mismatch gives on the whole netlist, so a seed can be repeated in the lane with the same command. Each run folder keeps the shifts of every seed in seeds/shifts_N.txt.

## 3 Measurement

build/bin/strobe_skew (benches/src/strobe_skew.cpp) reads each receiver's waveforms. The even delay runs from the rising crossing of DQS_T - DQS_C at the pad to the 50% rising crossing of gstrobe, and the odd delay from the falling crossing to the 50% rising crossing of gstrobe_b. Each phase's delay is the mean over the edges after the first. The skew is the odd delay less the even delay, and the first-edge lag of a phase is its first edge's delay less that mean. Because the delays start at the pad, the lag is the share of the receiver and gate only, and the channel's share of the first-edge lag lies in the pad crossing itself.

A crossing counts again only after the signal has left a band around its threshold (50 mV at the pad, 10% of vdd at the outputs). The tool fails unless it finds exactly one rising and one falling pad crossing a cycle, alternating from a rise, exactly one rise a cycle on each output, and every output rise between its own pad crossing and the next one. Its unit tests are in tests/unit/test_strobe_skew.cpp. A copy of the script with dqs_t and dqs_c swapped at the receiver was run once at tt, and it failed at the first edge (runs/rx/planted). build/bin/seed_summary takes the worst skew over the seeds.

## 4 Results

All figures come from transistors, in the run folders runs/rx/final/tt, slow and fast, made with benches/dqs_rx_mismatch.sh as it stands. Every run reached its stop time and every measure was found.

| Figure | tt | slow | fast |
|---|---|---|---|
| dqs_rx_skew_ps, worst of 32 seeds | 18.36 | 21.31 | 16.65 |
| Worst seed | 26 | 26 | 26 |
| Skew sigma over the seeds (ps) | 8.27 | 9.66 | 7.72 |
| Skew mean over the seeds (ps) | 1.24 | 2.11 | 0.72 |
| dqs_rx_skew_nominal_ps | -0.42 | -0.37 | -0.37 |
| dqs_rx_delay_ps, pad to gated strobe | 26.14 | 33.19 | 20.95 |
| dqs_rx_first_edge_lag_ps, even phase | 1.88 | 2.57 | 1.09 |
| Unshifted receiver, even delay, nominal / seed run (ps) | 26.35 / 26.47 | 33.37 / 33.48 | 21.13 / 21.34 |
| Unshifted receiver, odd delay, nominal / seed run (ps) | 25.93 / 26.11 | 33.00 / 33.13 | 20.76 / 20.96 |
| CPU seconds of the whole script | 100 | 98 | 92 |

The CPU times were taken with every core of the machine busy. Runs of the same deck made earlier (runs/rx/tt32, slow32 and fast32, with the same figures) took 87, 81 and 101 CPU seconds, so the time moves by about 15% with the load of the machine. At tt the nominal run took 22 CPU seconds and the seed run 48.

The skews at the slow corner are given below for each seed.

| Seed | ps | Seed | ps | Seed | ps | Seed | ps |
|---|---|---|---|---|---|---|---|
| 1 | -0.01 | 9 | -4.11 | 17 | -13.20 | 25 | -9.34 |
| 2 | 12.94 | 10 | -2.52 | 18 | -15.40 | 26 | 21.31 |
| 3 | -8.07 | 11 | -6.26 | 19 | -8.31 | 27 | 6.45 |
| 4 | 5.67 | 12 | -4.71 | 20 | 19.02 | 28 | 21.08 |
| 5 | 7.36 | 13 | 2.24 | 21 | 12.41 | 29 | 11.19 |
| 6 | 5.33 | 14 | -5.85 | 22 | -6.83 | 30 | 7.40 |
| 7 | 2.00 | 15 | -3.48 | 23 | 4.27 | 31 | 2.74 |
| 8 | 15.45 | 16 | 2.81 | 24 | 0.68 | 32 | -4.76 |

The worst of these 32 seeds lies 2.2 sigma from zero at every corner (worst over sigma 2.22, 2.21 and 2.16). The design review's 14 ps at 3 sigma (DR3) therefore corresponds to about 10 ps on dqs_rx_skew_ps, not 14 ps.

### 4.1 Settling

Four cycles were chosen to fit the CPU budget. One run at tt with eight cycles (KG_RX_CYCLES=8, runs/rx/tt32_c8, 128 CPU seconds) gave a worst skew of 18.35 ps, a nominal skew of -0.21 ps, a delay of 25.97 ps and a lag of 2.15 ps. Each seed's skew moved by -0.09 to +0.48 ps from the four-cycle run. The even delay still falls by about 0.1 ps a cycle after the fourth edge, while the odd delay is flat.

## 5 Failure

The receiver's skew is far above the design review's figure. DR3 took 4.8 ps a sigma and 14 ps at 3 sigma, and the architecture's budget (section 4) takes 2.4 ps a sigma on each edge, with the later phase up to 7 ps late at 3 sigma. Measured over the 32 seeds, the skew sigma is 8.3 ps at tt and 9.7 ps at slow, and each phase's own delay moves with a sigma of 4.3 ps at tt and 5.3 to 5.6 ps at slow. These phase figures are taken against the unshifted receiver of the same run, from each folder's delay_seeds.txt. At slow the later phase comes up to 12.6 ps late (seed 20), so the 13.5 ps left in the sampling offset budget at slow does not hold it with the quantisation.

## 6 Cause

The shifts were kept on one group of devices at a time, in copies of the tt seed run that were made for this note only (runs/rx/diag). The skew sigma of each group is given below.

| Devices shifted | Skew sigma (ps) |
|---|---|
| Input pairs (16 fins) | 4.94 |
| Mirror loads (6 fins) | 5.93 |
| Bias and tails | 1.70 |
| Output inverters and cross-coupled pair | 2.06 |
| All, root sum of squares of the above | 8.17 |
| All, measured | 8.27 |

The input pairs alone agree with DR3. The 6-fin NMOS mirror loads, which DR3 did not count, give the largest share. The two phases move in opposite directions (correlation -0.82 at tt and -0.59 at slow), as an amplifier's offset moves the rising and falling crossings of its output apart.

## 7 Fix

Not made here, because the receiver is to be redesigned. Threshold offset falls as one over the square root of the fins, so four times the fins halves a group's share. The bench takes a redesigned receiver without edits as long as its ports keep the names of section 1 and it holds no subcircuit instances.

## 8 Not run

The doubled wire load (wire_scale = 2) was not run. The gate's devices carry no mismatch. The eight-cycle burst was run at tt only. No lane was run with the worst seed.
