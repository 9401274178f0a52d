# Gate openings on an idle-high released strobe

## 1 Bench

benches/gate_idle_tb.sp holds dqs_rx and dqs_gate fed from the channel, in the block bench style, so benches/block_bench.sh replaces its cell includes with the netlist under test. The bench DRAM model drives DQS_T and DQS_C through the five-line coupled channel into pad_odt with the termination on. AGG_A and AGG_B carry PRBS from the lane's generator (kg::aggressor_bits, seeds 1 and 2) for the whole run, and the DQ is held low.

The strobe is released for 300 ps, held in the static preamble, toggled for 4 tCK (BL8) and held low for the 1.5 tCK postamble. It is then released for 2.3 ns, preambled again and toggled for 2 tCK. The run stops at 5.85 ns.

Three receiver and gate pairs share the pads, each gate_open driving its own receiver's gate_open, as in the slice. Their input pairs are shifted in the control section with `alter` on delvtrand, by 8.27 mV on each device in opposite directions, which is 3 sigma of the pair offset (27 mV / sqrt(48) per device). The three copies are listed below.

| Copy | Input pair offset | force_open | Open requests |
|---|---|---|---|
| plus | 3 sigma towards high | low | slots at 3375, 3875, 4375 and 4875 ps |
| minus | 3 sigma towards low | low | the same |
| force | 3 sigma towards high | high | the same, ignored |

clk4g falls at 375 ps + k x 250 ps, and ph0 to ph2 are tied low, so each request is checked at the falling edge after its launch. The first three slots fall 1.0, 1.5 and 2.0 ns after the release reaches the pads, once DQS_C has decayed, and the last one 175 ps into the second preamble. Each gated strobe drives a 4-fin inverter, and the odd one continues through three inverters to last_odd. rst clears every gate in the first 600 ps.

## 2 Cases

Pad times are taken from the first driven rise at the pads, which puts the flight time through the channel at about 217 ps. The gap runs from the release at the pads to 50 ps before the second preamble, because its leading edge turns the strobe low before the pad crossing. Every crossing is counted on the samples, so no measure can fail silently or stop the run. Each case prints a pass or fail line, and `idle_cases_failed` counts the failed ones.

| Case | Passes when |
|---|---|
| plus gap, minus gap | gate_open, gstrobe, gstrobe_b and burst_start stay below 10% of vdd in the gap, and strobe rises exactly once there and never falls |
| offset order | the minus copy's strobe rises later in the decay than the plus copy's, which checks the sign of the shifts |
| force_open gap | gstrobe or gstrobe_b rises at least once in the gap (the negative control) |
| plus preamble, minus preamble | gate_open rises between 100 ps into the second preamble and its first pad crossing, strobe stays below 10% and strobe_b above 90% of vdd there, and gstrobe rises after the opening |

The force copy carries the plus offset, because a nominal receiver with its idle offset off rests between the thresholds of its two outputs on a released strobe (-3.9 and +2.8 mV at tt), and a first version of the bench with a nominal force copy saw no gated edge in the gap at tt (runs/rx/final2/gate_idle/tt).

## 3 Results

The figures below come from transistors, in the run folders runs/rx/final4/gate_idle/tt, slow and fast, made with benches/block_bench.sh benches/gate_idle_tb.sp idle_cases_failed on the receiver of the datasheet note and the other cells of the last commit. Every run reached its stop time.

| Case | tt | slow | fast |
|---|---|---|---|
| plus gap | pass | pass | pass |
| minus gap | pass | pass | pass |
| offset order | pass | pass | pass |
| force_open gap | pass | pass | pass |
| plus preamble | pass | pass | pass |
| minus preamble | pass | pass | pass |
| idle_cases_failed | 0 | 0 | 0 |
| Decay crossing after the release, plus / minus copy (ps) | 68 / 124 | 72 / 130 | 54 / 97 |
| Gated edges in the gap, force copy | 4 | 1 | 6 |
| Opening before the first pad crossing, plus copy (ps) | 272 | 250 | 286 |
| strobe_b 100 ps into the preamble, plus / minus copy (V) | 0.675 / 0.684 | 0.503 / 0.555 | 0.732 / 0.733 |
| CPU seconds, user and system | 285 | 274 | 326 |

Every case passed at every corner. The preamble levels show the receiver's weak high level at slow, which the datasheet note on dqs_rx describes.

## 4 Not run

The doubled wire load was not run. The gate's devices carry no mismatch, and only the receiver's input pair is shifted. The bench was run on the gate of the last commit (cells/dqs_gate.sp at HEAD), not on the gate that is being changed.
