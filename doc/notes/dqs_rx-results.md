# dqs_rx strobe receiver

## 1 Design

The receiver is a two-stage PMOS-input amplifier followed by CMOS inverters. The first stage is a 48-fin SLVT pair with one 48-fin LVT tail of about 460 uA at tt and 1 kohm loads to vss. Its DC gain at a 125 mV input common mode is 1.9 at tt and 1.4 at slow, and its outputs sit near 0.23 V at tt, where a second PMOS-input stage has headroom. Its bias is a 4-fin LVT diode on 6 kohm (times rscale), inside the cell. dq_rx carries an exact copy of the first stage and its bias, so that the two paths share that delay over corners.

The second stage is two mirror-loaded amplifiers with swapped inputs, one for each output. Each has a 32-fin SLVT pair, a 32-fin SLVT mirror and a 56-fin LVT tail, and a 1.5 kohm resistor from its output to its own mirror node limits the output swing. A 9P/15N SLVT inverter on each amplifier drives strobe and strobe_b. Because each phase leaves through its own amplifier, the gate's even phase (the fall of strobe_b) and odd phase (the fall of strobe) each see one amplifier's offset. The output stage has no positive feedback. The design failures met on the way are in the notes on the output threshold, the mirror swing, the skew at slow, the idle offset, its headroom and its switches.

While gate_open is low, a 4-fin NMOS pulls one_t towards vss and a 2-fin LVT PMOS feeds one_c, so a released strobe reads high (strobe high, strobe_b low) until DQS_C rises past the idle offset. The offset is removed as soon as the gate opens, which it does inside the preamble. The note on the idle offset gives its design and its spread over mismatch seeds.

## 2 Ports

The ports follow the architecture's block table.

| Port | Direction | Function |
|---|---|---|
| dqs_t, dqs_c | in | strobe pads, common mode 0 to 250 mV |
| gate_open | in | high while the gate is open, low adds the idle offset |
| strobe | out | high when dqs_t > dqs_c |
| strobe_b | out | complement of strobe |
| vdd, vss | supply | 0.7 V |

In the lane the instance is `Xdqs_rx dqst_pad dqsc_pad gate_open strobe strobe_b vdd_strobe 0 dqs_rx`, with gate_open the net that dqs_gate drives.

## 3 Results

The figures below come from transistors. The delays, skews and idle offsets are from benches/dqs_rx_mismatch.sh with the channel's own strobe (run folders runs/rx/final/mismatch/CORNER), and the thresholds, hysteresis and current from benches/dqs_rx_tb.sp (runs/rx/final/tb/CORNER). The gate in these runs is cells/dqs_gate.sp of the last commit, and pad_odt, the delay line and the samplers are also those of the last commit.

| Figure | tt | slow | fast |
|---|---|---|---|
| Delay, pad crossing to receiver output (ps) | 12.58 | 15.15 | 10.80 |
| Rising / falling outputs (ps) | 11.20 / 12.58 | 15.15 / 15.06 | 8.67 / 10.80 |
| Delay, pad crossing to gated strobe (ps) | 18.51 | 23.77 | 15.30 |
| First-edge lag at the receiver output (ps) | 0.56 | 0.52 | 0.58 |
| Even/odd skew, worst of 32 seeds (ps) | 6.56 | 9.41 | 6.94 |
| Even/odd skew, nominal (ps) | 1.86 | 3.02 | 1.23 |
| Idle offset, slow ramp on strobe (mV) | 94.0 | 96.6 | 92.5 |
| Idle offset margin over 32 seeds (mV) | 44.5 | 27.9 | 46.4 |
| Hysteresis on the idle ramp (mV) | 0.71 | 0.80 | 0.59 |
| Offset / hysteresis with the gate open (mV) | -3.30 / 0.71 | -1.37 / 0.81 | -4.10 / 0.60 |
| strobe / strobe_b 60 ps into the preamble (V) | 0.016 / 0.698 | 0.038 / 0.640 | 0.007 / 0.734 |
| Supply current in a burst (mA) | 1.35 | 1.06 | 1.78 |
| Own checks of benches/dqs_rx_tb.sp failed | 0 | 0 | 0 |

The delay is the larger of two means, one taken on the rising outputs and one on the falling outputs that the gate switches on. The stage budget of the architecture, section 4, is 12 ps at tt and 15 ps at slow, and the receiver misses it by 0.58 and 0.15 ps. On the same nominal run with 4 tCK the previous receiver read 12.63 and 15.22 ps and this one 12.58 and 15.15 ps (note on the idle offset's switches). The skew row is 10 ps at every corner and is met. One eighth of the burst current at tt is 0.015 pJ/bit.

The outputs do not reach the rails. The clamped amplifiers keep each inverter's input near its threshold, so the inverter conducts through both devices. At slow strobe_b settles at 0.640 V (96% of vdd) 60 ps after the preamble arrives, with the idle offset still on, which passes the bench's 90% check. The previous receiver settled at 0.59 V there, because its offset source on two_b held that node up. With 3 sigma of pair offset towards high and the gate closed, strobe_b sits at 0.606 V 100 ps into the preamble at slow (benches/gate_idle.sh).

## 4 Released strobe

With gate_open low and both legs at 0 V, strobe sits high and strobe_b low. As a released DQS_C decays after the postamble, strobe rises once, when DQS_C falls below the idle offset, and then stays high with the crosstalk of both aggressors present (benches/gate_idle_tb.sp, note on gate openings on an idle-high released strobe). The preamble, about -200 mV at the pads after the channel, reads low with the idle offset on at every corner, and gate_open switching inside the preamble leaves strobe below 10% of vdd. The largest idle offset of the 32 seeds is 109.5 mV, at slow.

With gate_open high and a released strobe, a nominal receiver rests between the thresholds of its two outputs, so strobe and strobe_b can both sit high. The gate never opens there, because the idle offset is on until it does.

The hysteresis printed by the slow ramps (below 1 mV) is the receiver's delay times the 20 mV/ns ramp, taken twice, and not a latch. The open offset of about -4 mV is the systematic threshold of strobe's own amplifier and inverter, which the even and odd phases share in sign.

## 5 Not run

The doubled wire load (wire_scale = 2) was not run. No lane was run with the new receiver. The receiver was not run with the gate that is being changed, and the stand-in of the gate's inputs in the seed run copies the gate of the last commit. The 250 mV input common mode was run only in benches/dqs_rx_tb.sp (the lifted run), not with the channel.
