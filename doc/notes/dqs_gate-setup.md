# dqs_gate setup of the strobe gates

## 1 Problem

The link model held gate_setup_ps at 0. model_strobe.sp measured the fall of gate_closed (at 10 % of the supply) less the rise of gate_open, which is negative, and kg_params clamped it. The model then let an opening that came after the first strobe rise pass a runt rising edge at the opening, which sampled beat 0, so openings up to 17.7 ps after edge 0 passed training at slow and the gate band counted them (design review, TR8). A setup judged by the width of the runt would pass openings up to about 76 ps after edge 0 at slow (TR15).

## 2 Measurement

gstrobe is a NOR2 of strobe_b and gate_closed, so the strobe gates are enabled when gate_closed falls. The setup is taken by timing. The enable is the fall of gate_closed at half the supply, the first rise is the rise of strobe at the gate input at half the supply, and edge 0 is the first rise of gstrobe. Edge 0 has moved when its lag behind the strobe rise differs by 1 ps or more from the lag of a reference opening whose enable comes about 170 ps ahead of the rise, or when the gate does not open. gate_setup_ps is the first rise less the enable of the last trial, in falling order of setup, before the first trial that moves edge 0, and that trial must come exactly 1 ps later.

The trials run on the cell with the input pins of both delay line legs on gstrobe and gstrobe_b, the byte's 24 clear inputs on burst_start and 1 fF on the logic wires, as in model_strobe.sp. clk4g, strobe and strobe_b come from the bench through 100 ohm with 15 ps edges. Each trial is one opening in slot 0 (ph = 0), 500 ps after the one before, and rst closes the gate 300 ps after its slot edge while the strobe falls back, so the enable always comes from the cell's own retiming and enable path, and the strobe is moved against clk4g. The sweep takes three transients, each re-placing the strobe rises through alterparam and reset, as listed in the table below.

| Run | Trials | Strobe rise |
|---|---|---|
| 0 | 1 | 200 ps after the slot edge (the reference) |
| 1 | 5 | 12, 8, 4, 0 and -4 ps of setup, placed from the reference's enable |
| 2 | 3 | 1, 2 and 3 ps less setup than the last run-1 trial that left edge 0 in place |

The deck prints a trial line for each opening (run, trial, target, found, then enable, rise, gstrobe rise and gate_open rise in ps after the slot edge) and gate_setup_ps. A crossing is taken only where the minimum or maximum of the net shows one, because a failed meas stops the run. The same sweep is written by tools/dqs_gate_tb.py into model_setup.sp, which the blocks, lane and gate modes of benches/read_slice.sh run, and into the second half of dqs_gate_tb.sp. There setup_sweep selects the setup trials in place of the six reads once the reads have been measured. kg_params recomputes the setup from the trial lines (model/lib/gate_setup.cpp) and stops when the sweep does not bracket the setup within 1 ps or when the deck's printed figure differs from its own by more than 0.01 ps.

## 3 Results

The figures below come from transistors, dqs_gate_tb.sp through benches/block_bench.sh at each corner (runs/dqs_gate/CORNER). The CPU minutes are block_bench.sh's cpu_minutes for the whole bench, on a machine shared with other sessions.

| Figure | tt | slow | fast |
|---|---|---|---|
| gate_setup_ps | 1.20 | 2.39 | 0.10 |
| Edge 0's move at the setup above (ps) | 0.89 | 0.87 | 0.98 |
| Enable to gate_open (ps) | 8.33 | 12.63 | 5.55 |
| Reference lag, strobe rise to gstrobe rise (ps) | 4.99 | 6.13 | 4.27 |
| ngspice transient time of the six reads (s) | 204 | 207 | 189 |
| Bench CPU (minutes) | 3.82 | 3.89 | 3.56 |

The six reads gave the same figures as before the change (gate_check_to_open_ps 41.1, 56.0 and 31.2 ps). The three setup transients cost about 25 CPU seconds a corner, and model_setup.sp alone took 24.5 s at tt (runs/setup_try/tt). `signoff sim signoff/read_slice.toml dqs_gate --corner tt` printed the same figures, held gate_setup_ps to the own row and printed 3.52 CPU minutes. The setup is far inside the 40 ps of the gate budget, because the enable is the last gate of the open path and leads gate_open by 6 to 13 ps.

## 4 Model

The parameter file carries the check, the enable and the opening as three times after the slot edge (gate_check_ps, gate_enable_ps and gate_open_ps from model_strobe.sp), gate_setup_ps from model_setup.sp, and gate_pass_ps, the fall of strobe_b at the gate input to edge 0 of gstrobe in model_strobe.sp. gstrobe follows strobe_b, and in the sweep strobe and strobe_b cross together, so the first rise of the setup is the fall of strobe_b in the model. The model's strobe times are gated times, so that edge comes strobe_gated_ps[0] less gate_pass_ps after beat 0.

gate.band_ps keeps an open time when the check and the opening lie between the settled preamble and the first rise at the gate input, the enable comes at least gate_setup_ps before that rise, and the count close comes by the strobe release. In gate_slot a strobe rise after the check and no later than enable plus setup (on gated times, plus gate_pass_ps) makes the opening late. A late opening passes no edge, reads as a short burst and closes as the count would close it (GateClose::Late), so training fails the trial and no runt reaches a sampler. Unit tests in test_link_model_gate.cpp cover an opening after edge 0, the slot 0.5 ps either side of the limit, a doubled setup and a setup of the wrong sign.

The gate band bench (benches/read_slice.sh gate, model on transistor parameters) was run at every corner and temperature on the tree before the change (runs/band_before) and after it (runs/band_final). The table below gives the band, the setup that the bench swept, and the bench's CPU minutes on a machine shared with other sessions.

| Corner | Temp (C) | Band before (ps) | Band after (ps) | gate_setup_ps | CPU before / after (min) |
|---|---|---|---|---|---|
| tt | -40 | 480 | 475 | 1.160 | 0.52 / 1.09 |
| tt | 25 | 465 | 460 | 1.196 | 0.47 / 0.90 |
| tt | 110 | 435 | 430 | 2.262 | 0.53 / 0.84 |
| slow | -40 | 475 | 470 | 1.204 | 0.51 / 0.83 |
| slow | 25 | 470 | 465 | 1.286 | 0.54 / 0.84 |
| slow | 110 | 455 | 445 | 2.391 | 0.57 / 0.86 |
| fast | -40 | 475 | 470 | 0.100 | 0.51 / 0.82 |
| fast | 25 | 460 | 455 | 1.156 | 0.51 / 0.95 |
| fast | 110 | 385 | 380 | 1.217 | 0.52 / 0.94 |

The band loses 5 to 10 ps, because the opening must now come before the first rise at the gate input rather than before the gated edge less a setup of 0. The low end is unchanged at every point. kg_train on the recorded slow file at a DRAM latency of 5,170 ps passed gate offsets 7 to 10 before the change and 7 to 9 after it, where offset 10 opens after edge 0 and now passes no word (runs/train_latency, model). The trained offset moved from 9 to 8 at 5,160 to 5,180 ps and stayed at 9 at 5,190 ps.

## 5 Problems met

### 5.1 Cost of the first sweep

The first trial deck held twelve trials at fixed strobe times in one 6.9 ns transient and cost 34 CPU seconds at tt (runs/proto, transistors). A 5 ps step ceiling halved that but moved edge 0's lag by up to 0.25 ps between trials that should agree, against 0.01 ps at 2 ps, so the ceiling stayed at 2 ps. The trials are now placed from the reference's own enable, so nine trials cover every corner, and the first slot edge moved from 625 to 375 ps.

### 5.2 A failed meas stops the bench

ngrun.sh fails a run whose log holds an error line, and a trial whose gate does not open leaves no crossing to meas. Each crossing is now taken only after min and max of the same window show one.

### 5.3 Values between transients

The first run of the fine trials stopped with "no such variable", because let vectors belong to the plot of one transient. Every value carried from one transient to the next is now a set variable.

### 5.4 kg_params and the log

kg_params first stopped on model_setup.log because kg_tstop is printed once for each transient with a different value. It now reads the gate_setup_ps line alone.

### 5.5 First trial of a transient

The first trial of each transient enables 0.1 to 0.3 ps later than the trials after it, and at slow its edge 0 moved 0.98 ps at a setup of 3.08 ps while the next trial moved 0.87 ps at 2.39 ps (runs/dqs_gate/slow). The reference and the first trial of each run share that history, and the answer is taken from the measured setup of each trial. The effect is under a third of the 1 ps criterion and is not removed. A leading opening in each transient would remove it for about 7 more CPU seconds a corner.

### 5.6 Delay through the strobe gate

gate_pass_ps was first taken from the rise of strobe to the rise of gstrobe. In the gate band runs at nine points (runs/band_after) it read from 0.46 ps at slow and -40 C to 20.3 ps at fast and 110 C, because dqs_rx's two legs do not cross together and gstrobe follows strobe_b. It is now taken from the fall of strobe_b.

### 5.7 Cost in the other benches

model_setup.sp took 23.4 CPU seconds in the blocks bench at tt (runs/blocks_tt), which printed 12.77 CPU minutes against its 12, and 27.5 s in the lane bench at tt (runs/lane_tt), which printed 12.05 against its 12. Both parameter files hold the setup of their own run (1.196 ps), and the lane gave the same codes and figures as the CI run named in the README. These runs shared the machine with other sessions, and their delay table and lane transient alone read 5 to 10 % above that CI run. The blocks and lane benches were not run at slow or fast.

### 5.8 Not run

No mismatch is applied in the sweep, and the strobe edge is the bench's 15 ps linear edge through 100 ohm rather than dqs_rx's. The gate bench sweeps at each corner's own temperature only, and the gate band bench sweeps again at -40, 25 and 110 C.
