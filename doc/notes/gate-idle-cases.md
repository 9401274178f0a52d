# Gate openings on an idle-high released strobe

## 1 Bench

benches/gate_idle.sh runs benches/gate_idle_tb.sp, which holds dqs_rx and dqs_gate fed from the channel. Before the transient the script makes the 32 mismatch seeds of dqs_rx and runs the DC idle search of the dqs_rx seed loop on them (note on the idle offset), so it takes the same worst seed as that loop without sharing its results. The worst seed's receiver, renamed dqs_rx_worst, goes into the run folder's worst_seed.spice with its own gate and loads, whose instance lines are written from the port names of dqs_rx, dqs_gate and the deck's gate_loads. The deck's cell includes are replaced by the netlist under test, as benches/block_bench.sh does, and a deck run without the script fails for want of worst_seed.spice.

The bench DRAM model drives DQS_T and DQS_C through the five-line coupled channel into pad_odt with the termination on. AGG_A and AGG_B carry PRBS from the lane's generator (kg::aggressor_bits, seeds 1 and 2) for the whole run, and the DQ is held low. The strobe is driven to its static level (DQS_T low, DQS_C high) from 300 ps, released at 800 ps for 1.2 ns, preambled again and toggled for 2 tCK. The run stops 850 ps after the second preamble's first edge at the DRAM (3.35 ns). A BL8 burst ahead of the first release was dropped, because the release starts from the same static level, and one of the two gap slots after it, to save time points.

Four receiver and gate pairs share the pads, each gate_open driving its own receiver's gate_open, as in the slice. The plus, minus and force copies have their input pairs shifted in the control section with `alter` on delvtrand, by 8.27 mV on each device in opposite directions, which is 3 sigma of the pair offset (27 mV / sqrt(48) per device). The worst copy carries every device shift of its seed. The copies are listed below.

| Copy | Receiver offset | force_open | Open requests |
|---|---|---|---|
| plus | 3 sigma of the pair towards high | low | slots at 1875 and 2375 ps |
| minus | 3 sigma of the pair towards low | low | the same |
| worst | dqs_rx's worst idle seed, every device shifted | low | the same |
| force | 3 sigma of the pair towards high | high | the same, ignored |

clk4g falls at 375 ps + k x 250 ps, and ph0 to ph2 are tied low, so each request is checked at the falling edge after its launch. The first slot falls 0.86 ns after the release reaches the pads, once DQS_C has decayed, and the second 158 ps into the second preamble. Each gated strobe drives a 4-fin inverter, and the odd one continues through three inverters to odd_end, the first cells of the odd leg. rst clears every gate in the first 600 ps.

## 2 Cases

Pad times are taken from the first driven rise of the second burst at the pads, which puts the flight time through the channel at about 217 ps. The gap runs from the release at the pads to 50 ps before the second preamble, because its leading edge turns the strobe low before the pad crossing. Every crossing is counted on the samples, so no measure can fail silently or stop the run. Each case prints a pass or fail line, and `idle_cases_failed` counts the failed ones.

| Case | Passes when |
|---|---|
| plus gap, minus gap, worst gap | gate_open, gstrobe, gstrobe_b and burst_start stay below 10% of vdd in the gap, and strobe rises exactly once there and never falls |
| offset order | the minus copy's strobe rises later in the decay than the plus copy's, which checks the sign of the shifts |
| force_open gap | gstrobe or gstrobe_b rises at least once in the gap (the negative control) |
| plus preamble, minus preamble, worst preamble | gate_open rises between 100 ps into the second preamble and its first pad crossing, strobe stays below 10% and strobe_b above 90% of vdd there, and gstrobe rises after the opening |

The force copy carries the plus offset, because a nominal receiver with its idle offset off rests between the thresholds of its two outputs on a released strobe (-3.9 and +2.8 mV at tt), and a first version of the bench with a nominal force copy saw no gated edge in the gap at tt (runs/rx/final2/gate_idle/tt).

## 3 Results

The figures below come from transistors, in the run folders runs/rx/final/gate_idle/tt, slow and fast, made with benches/gate_idle.sh on the receiver of the note on the idle offset and the other cells of the last commit. Every run reached its stop time.

| Case | tt | slow | fast |
|---|---|---|---|
| plus gap | pass | pass | pass |
| minus gap | pass | pass | pass |
| worst gap | pass | pass | pass |
| offset order | pass | pass | pass |
| force_open gap | pass | pass | pass |
| plus preamble | pass | pass | pass |
| minus preamble | pass | pass | pass |
| worst preamble | pass | pass | pass |
| idle_cases_failed | 0 | 0 | 0 |
| Worst idle seed, its offset (mV) | 2, 73.5 | 5, 65.8 | 2, 70.0 |
| Decay crossing after the release, plus / minus / worst copy (ps) | 40 / 79 / 73 | 64 / 108 / 150 | 22 / 56 / 47 |
| Gated edges in the gap, force copy | 2 | 2 | 3 |
| Opening before the first pad crossing, plus copy (ps) | 307 | 298 | 312 |
| strobe_b 100 ps into the preamble, plus / minus / worst copy (V) | 0.689 / 0.696 / 0.697 | 0.606 / 0.627 / 0.622 | 0.734 / 0.735 / 0.735 |
| CPU seconds, user and system of the script | 223 | 210 | 230 |

Every case passed at every corner. The bench costs 3.5 to 3.8 CPU minutes a corner against its line of 1.5, down from 4.4 to 5.2 with one copy fewer in the CI run of 2f1ab03. The cost grows with the receiver and gate copies times the simulated time, about 15 CPU s per copy and ns at tt in the CI run and 17 in this one, and the gates' flops make most of it. Reaching the line with four copies needs a gate of about a third of today's device count or a shorter run than the released gap allows. The times were taken while other simulations shared the machine.

## 4 Not run

The doubled wire load was not run. The gate's devices carry no mismatch. The figures above were taken on the gate before its count close. The bench now runs on the revised gate (ports without last_odd and with window), and in the CI run named in the README it failed no case at tt, slow and fast.
