# Sampler stand-in for the other seven DQs

## 1 Design

The lane simulates one DQ of eight, but Vref and both phase clocks must carry all sixteen samplers and their kickback (design review, DR16). The first lane did this with fourteen full samplers and capture latches on the aggressor pads, 994 of its 3,100 devices. They are now fourteen stand-ins (sampler_load in benches/stand_in/sampler_load.sp), two for each of the seven other DQs, four DQs on AGG_A and three on AGG_B as before.

A stand-in holds the sampler's own devices on every path that reaches its pins. The table below lists what it keeps and what it drops.

| Part of the sampler | Stand-in |
|---|---|
| Clock inverter, tail, input pair, regenerative latch, reset devices | copied with their sizes and wire loads |
| Input switches | copied, with cal held low, so the pad switch is on and the calibration switch off |
| Trim DAC | folded to the lane's code 32: on each integrating node a 32-fin varactor with source and drain high and one with them low |
| Trim bit drivers and decoupling capacitors | dropped, their levels are static at a fixed code |
| Capture latch on q and qb | dropped |

A stand-in has 21 devices against 71 for a sampler with its capture latch, so the fourteen hold 294 devices and the lane 2,400 in all.

## 2 Match bench

The match bench (benches/stand_in/load_match.sp, run by `benches/read_slice.sh stand_in`) drives one DQ of full cells (two samplers at code 32 and two capture latches) and one DQ of stand-ins side by side. Each side has its own pad (20 ohm and 200 fF), its own Vref network and its own phase drivers. The DQ is the same on both sides, 24 beats with 100 ps ramps after 4 beats of settling, with transitions half a UI before each clock edge.

All eight DQs of a byte carry the same data in this comparison, so each injects the same current into Vref. One DQ on an eighth of the network (8 kohm and 0.25 pF) therefore moves its node exactly as eight DQs move 1 kohm and 2 pF. A run with all eight DQs of each side simulated in full gave the same figures within 0.2% (runs/lane/M1, 293 CPU seconds against 17). Each phase driver is two bench inverters behind 100 ohm, loaded by the 12 fF spine and the other seven DQs' pins at 0.31 fF each, and an ammeter between the spine and the measured pin gives the pin current.

lane_measure `--match` compares six quantities and prints the worst difference as `load_match_error_pct`. They are listed in the table below.

| Quantity | Definition |
|---|---|
| clk_even_rise_fc, clk_even_fall_fc, clk_odd_rise_fc, clk_odd_fall_fc | pin charge over half a UI either side of each clock crossing of vdd/2, mean over the edges inside the DQ pattern |
| vref_dq_rise_mv, vref_dq_fall_mv | peak-to-peak Vref over the UI after each DQ crossing, mean over the rising and over the falling transitions |

The error of a quantity is |load - full| / |full|. The net charge per cycle on Vref is near zero, so Vref is matched on its disturbance per transition instead (design review, LR15). The measurement refuses a DQ that does not switch, fewer than two transitions either way, fewer than two clock edges of a kind, a run that ends within a UI of the last transition, a full-side charge of the wrong sign (a reversed ammeter) and a Vref that does not move.

## 3 Results

The figures below come from transistors. The first three columns are `benches/read_slice.sh stand_in` with the sampler as it stood when this note was written, with its 20-fin tail, RVT latch PMOS and 2-fin reset of the integrating nodes (run folders runs/lane/stand_in_CORNER). The last column is the earlier sampler with its own stand-in, the pair that the trimmed lanes in doc/notes/lane-cpu-budget.md used (runs/lane/M_snap_CORNER, same deck). Each run took about 18 CPU seconds.

| Quantity (error %) | tt | slow | fast | earlier sampler, tt / slow / fast |
|---|---|---|---|---|
| Clock pin charge, worst of four | 0.01 | 0.04 | 0.01 | 0.01 / 0.03 / 0.01 |
| Vref on rising DQ transitions | 1.71 | 1.57 | 2.12 | 1.07 / 0.99 / 1.38 |
| Vref on falling DQ transitions | 2.95 | 0.80 | 3.17 | 1.64 / 1.60 / 2.12 |
| load_match_error_pct | 2.95 | 1.57 | 3.17 | 1.64 / 1.60 / 2.12 |

At tt the pin charge is 0.216 fC an edge (0.31 fF), and the Vref disturbance with all eight DQs switching is 0.45 mV peak to peak on a rising transition and 0.42 mV on a falling one.

The bench tells a poor stand-in from a good one. With the earlier sampler at tt (runs/lane/M2_novar, M2_nolatch and M2_noswitch), without the folded varactors the Vref disturbance read 97% high, and without the regenerative latch the error was 5.1%, so both stay. Dropping the two off switches changed the error by 0.3%, and they stay because they load the pad and Vref as in the sampler.

## 4 Keeping it in step

The stand-in copies sizes from cells/sampler.sp, so any change there (the trim DAC above all, whose varactors set most of the Vref disturbance) must be copied into sampler_load.sp. Since the scaled stand-ins of section 6, a change to cells/dq_rx.sp must also be copied into dq_rx_load in other_dqs.sp. The match bench then shows whether the copies hold, and it fails above 5%.

## 5 Behind dq_rx

With dq_rx in front of the samplers, Vref reaches only the eight dq_rx ref inputs, and each sampler's in and ref pins hang on its own dq_rx's outp and outn. Each of the seven other DQs is now a dq_rx on its aggressor pad driving two stand-ins, and sampler_load keeps its ports. The match bench puts a dq_rx in front of each side, so the samplers reach Vref only through it, and it still compares the clock pin charge and the Vref disturbance per DQ transition with lane_measure `--match`.

The table below gives the errors from transistors (`load_match.sp` with dq_rx, sampler and capture_latch from cells/, run folders runs/dq/match_CORNER, about 13 CPU seconds each).

| Quantity (error %) | tt | slow | fast |
|---|---|---|---|
| Clock pin charge, worst of four | 0.01 | 0.03 | 0.02 |
| Vref on rising DQ transitions | 0.01 | 0.01 | 0.00 |
| Vref on falling DQ transitions | 0.01 | 0.01 | 0.00 |
| load_match_error_pct | 0.01 | 0.03 | 0.02 |

The Vref disturbance with all eight DQs switching is now 0.59 mV peak to peak on a rising transition at tt and 0.51 mV on a falling one, nearly all of it from dq_rx's input pair, which both sides share. The bench therefore no longer tests the stand-in's Vref load, only its clock load and what reaches Vref back through dq_rx.

## 6 Scaled stand-ins

The seven other DQs are now two stand-ins, one for the four DQs on AGG_A and one for the three on AGG_B (other_dqs in benches/stand_in/other_dqs.sp). Each holds a copy of dq_rx with cal held low and the two sampler stand-ins behind it, with every fin count and wire load multiplied by the number of DQs it stands for and every resistor divided by it. The seven other DQs fall from 385 devices to 110, and the lane from 2,221 to 1,946.

The scaling is done on the fin counts because ngspice's instance multiplier does not scale the OSDI devices. An inverter instance with m=3 drew 20% too little supply charge per cycle and 89% too little input charge against three copies, while tripled fin counts matched the three copies within 0.01% (runs/probe/mtest, tt).

The match bench now compares one DQ of full cells (dq_rx, two samplers at code 32 and two capture latches) with both stand-ins as the lane uses them. The stand-ins share one pad of 20/7 ohm and 7 x 200 fF and sit on seven eighths of the Vref network (8/7 kohm and 1.75 pF), so with all eight DQs carrying the same data both sides move Vref as the whole byte does. Their clock driver carries the spine and one pin estimate, and their pin current is divided by seven. The full side keeps its own dq_rx from cells/, so the bench also tests the dq_rx copy.

The results from transistors are given in the table below (`load_match.sp` through the stand_in bench's steps, run folders runs/match/CORNER, 12 to 19 CPU seconds each).

| Quantity (error %) | tt | slow | fast |
|---|---|---|---|
| Clock pin charge, worst of four | 0.00 | 0.26 | 0.07 |
| Vref on rising DQ transitions | 0.00 | 0.01 | 0.00 |
| Vref on falling DQ transitions | 0.02 | 0.01 | 0.00 |
| load_match_error_pct | 0.02 | 0.26 | 0.07 |

Two deliberately wrong copies show that the bench sees the scaling (runs/probe/bad_sampler and bad_pair, tt). With the sampler stand-ins left at a count of one, the clock pin charge read 71% low. With dq_rx's input pair left at 48 fins, the Vref disturbance read 84% low.
