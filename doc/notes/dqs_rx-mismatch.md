# dqs_rx mismatch and the skew between the phases

## 1 Bench

benches/dqs_rx_mismatch.sh runs benches/dqs_rx_mismatch.sp twice at its corner, then the DC deck benches/dqs_rx_idle.sp once, and prints the figures of section 4. The strobe is the channel's own. The bench DRAM model (40 ohm LVSTL, 30 ps edges) drives DQS_T and DQS_C through the five-line coupled channel into pad_odt with the termination on. At the DRAM the strobe is released for 200 ps (the supplies ramp in the first 100 ps), held in the 2 tCK static preamble, toggled for 3 tCK and then held low for the postamble. The run stops 150 ps after the last falling edge reaches the pad, because nothing later can move a measured edge. AGG_A, AGG_B and the DQ are driven low throughout, so the skew is the receiver's own and carries no crosstalk pattern. The model adds crosstalk from the channel's pulse responses.

The two runs differ only in their receivers and loads, as listed below.

| Run | Pads | Receivers | Next stage |
|---|---|---|---|
| nominal | one pair | one, unshifted | cells/dqs_gate.sp held open |
| seeds | one pair shared by all | one unshifted and one shifted copy per seed | open_gate_inputs, a copy of the gate's strobe inputs |

In the nominal run force_open is tied high through 1 kohm, and clk4g, open_req, ph0 to ph2, rst and last_odd are tied low through 1 kohm each. The gate's outputs that the bench does not use (burst_start, short_burst and window, if the gate has it) are left on nets of their own. A whole dqs_gate costs about thirty times a receiver, because of its flops, so the seed run loads each receiver with open_gate_inputs instead. It holds the gates of dqs_gate that strobe and strobe_b drive (Xgs, Xgsb, Xoset, the checks Xse and Xso, the close gate Xcls and the quiet detect Xsd1, Xsd2 and Xqt) and the two count taps on gstrobe and gstrobe_b (Xtpe, Xtpo), at their sizes and at the levels they see while the gate is held open, with the slot muxes taken low. The taps were missing until the final CI run of the revised gate and were added after it. In both runs each gated output drives a 4-fin SLVT inverter (delay_line_input), which is the load that the gate's output NOR is sized for. It stands for the first stage of the delay line.

The unshifted receiver of the seed run must agree with the nominal run within 1 ps in each phase's delay and within 0.5 ps in skew, or the script fails. This holds the stand-in to the real gate, and it also covers the 33 receivers on one pad pair, which slowed the pad's slope by about 3.5% in a trial at tt without the gate (run folder runs/rx/try2, previous receiver). The skew hardly depends on that load. With the previous receiver at tt, seed 1 run alone beside the unshifted receiver (runs/rx/check1) gave -2.30 ps, and -2.31 ps with all 32 seeds on the pads.

The idle offsets come from the DC deck, which holds the unshifted receiver and every seed with gate_open low, DQS_T at 0 V through 40 ohm and DQS_C swept from -100 to 250 mV through 40 ohm, as a released leg decays. The note on the idle offset describes it. The transient decks once carried these copies unpowered, which more than doubled their cost (note on the seed loop's cost).

The instance lines are written from the port names of the dqs_rx and dqs_gate subcircuits, so a reordered port list needs no edit. The receiver's known ports are dqs_t, dqs_c, gate_open, strobe, strobe_b, vdd and vss, and the gate's are those of the architecture's block table. The receiver gets the real gate's gate_open in the nominal run and a 1 kohm tie to vdd in the seed run, so the measured edges never carry the idle offset. A port that the bench does not know, or a receiver without gate_open, fails the run. A dqs_rx that instantiates subcircuits also fails it, because kg_mismatch shifts only the devices of the subcircuit that it is given.

## 2 Mismatch

Each seed N from 1 to 32 gets a copy of dqs_rx made by `kg_mismatch --seed N --subckt dqs_rx`, at 27 mV for one fin, renamed dqs_rx_sN (benches/dqs_rx_seeds.sh). Every device of the receiver is shifted, which covers the bias, tails, pairs, mirrors, idle offset switches and their inverter, and the output inverters. The draws are the same as kg_mismatch gives on the whole netlist, so a seed can be repeated in the lane with the same command. Each run folder keeps the shifts of every seed in seeds/shifts_N.txt.

## 3 Measurement

build/bin/strobe_skew (benches/src/strobe_skew.cpp) reads each receiver's waveforms. The even delay runs from the rising crossing of DQS_T - DQS_C at the pad to the 50% rising crossing of gstrobe, and the odd delay from the falling crossing to the 50% rising crossing of gstrobe_b. Each phase's delay is the mean over the edges after the first. The skew is the odd delay less the even delay, and the first-edge lag of a phase is its first edge's delay less that mean. Because the delays start at the pad, the lag is the share of the receiver and gate only, and the channel's share of the first-edge lag lies in the pad crossing itself.

The stage delay of the receiver itself comes from the nominal run, measured twice on its own outputs. The rising measure takes strobe's rise for the even phase and strobe_b's rise for the odd one. The falling measure takes strobe_b's fall for the even phase and strobe's fall for the odd one, which are the edges that the gate's output NORs switch on. dqs_rx_delay_ps is the larger of the two means, and dqs_rx_first_edge_lag_ps the larger of the two lags. dqs_rx_gated_delay_ps keeps the old measure to gstrobe and gstrobe_b.

A crossing counts again only after the signal has left a band around its threshold (50 mV at the pad, 10% of vdd at the outputs). The tool fails unless it finds exactly one rising and one falling pad crossing a cycle, alternating from a rise, exactly one output edge of the chosen direction a cycle, and every such edge between its own pad crossing and the next one. Its unit tests are in model/tests/test_strobe_skew.cpp. A copy of the script with dqs_t and dqs_c swapped at the receiver was run once at tt on the previous receiver, and it failed at the first edge (runs/rx/planted). It was not repeated on the new one. build/bin/seed_summary takes the worst skew over the seeds.

## 4 Results

All figures come from transistors, in the run folders runs/rx/final/mismatch/tt, slow and fast, made with benches/dqs_rx_mismatch.sh on the receiver of the note on the idle offset and the other cells of the last commit. Every run reached its stop time, every measure was found, and the unshifted receiver of the seed run agreed with the nominal run within 0.12 ps a phase.

| Figure | tt | slow | fast |
|---|---|---|---|
| dqs_rx_skew_ps, worst of 32 seeds | 6.56 | 9.41 | 6.94 |
| Worst seed | 11 | 16 | 23 |
| Skew sigma over the seeds (ps) | 3.29 | 4.20 | 3.10 |
| Skew mean over the seeds (ps) | 1.37 | 2.29 | 0.85 |
| dqs_rx_skew_nominal_ps | 1.86 | 3.02 | 1.23 |
| Pad to receiver output, rising outputs (ps) | 11.20 | 15.15 | 8.67 |
| Pad to receiver output, falling outputs (ps) | 12.58 | 15.06 | 10.80 |
| dqs_rx_delay_ps, the larger of the two | 12.58 | 15.15 | 10.80 |
| dqs_rx_gated_delay_ps, pad to gated strobe | 18.51 | 23.77 | 15.30 |
| dqs_rx_first_edge_lag_ps | 0.56 | 0.52 | 0.58 |
| dqs_rx_idle_offset_mv, unshifted | 88.5 | 96.5 | 83.0 |
| dqs_rx_idle_margin_mv | 44.5 | 27.9 | 46.4 |
| CPU seconds of the whole script | 105 | 108 | 95 |

The skew row (10 ps at every corner) is met, with 0.59 ps to spare at slow. The stage budget of 12 ps at tt and 15 ps at slow is missed by 0.58 and 0.15 ps, as it was by the previous receiver, which read 12.63, 15.22 and 10.84 ps on the same nominal run with two seeds (runs/rx/x/sp_t0 at tt, sp_t0_slow and sp_t0_fast), against 12.58, 15.15 and 10.80 ps for this one (sp_t17). The CPU times were taken on a shared machine, and the note on the seed loop's cost discusses them.

## 5 Previous receiver

The receiver before the redesign (two mirror-loaded amplifiers driven from the pads, 16-fin pairs, 6-fin mirrors and a cross-coupled output pair) gave a worst skew of 18.4, 21.3 and 16.6 ps at tt, slow and fast on this bench. Shifting one group of devices at a time at tt gave the skew sigmas below.

| Devices shifted | Skew sigma (ps) |
|---|---|
| Input pairs (16 fins) | 4.94 |
| Mirror loads (6 fins) | 5.93 |
| Bias and tails | 1.70 |
| Output inverters and cross-coupled pair | 2.06 |
| All, measured | 8.27 |

The redesign answers this with a 48-fin input pair, resistor loads in the first stage (the project's models give resistors no mismatch), and a second stage whose offset is divided by the first stage's gain. The worst of the 32 seeds now lies 1.9 to 2.5 sigma from the mean.

## 6 Not run

The doubled wire load (wire_scale = 2) was not run. The gate's devices carry no mismatch. No lane was run with the worst seed. The copy of the gate's inputs follows cells/dqs_gate.sp of the last commit, and the seed loop was not run on the gate that is being changed.
